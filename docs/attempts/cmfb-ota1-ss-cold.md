# cmfb_ota1 at ss_cold: attempts

The row asks for a worst output common-mode error of at most 25 mV between 1.5 and 2.0 us after
power-up, from both rails, at every corner. OTA1 met it at tt, ss_hot and ff_cold and missed it at
ss_cold until attempt 4. Each attempt below was run with `signoff sim signoff/rione.toml startup
--corner ss_cold --samples 0 --out FOLDER` on the whole modulator (attempts 1 to 3 on OTA1's schematic,
attempt 4 on its extraction).

| attempt | change | cm1_err_mv at ss_cold | kept |
|---|---|---|---|
| 1 | CMFB reference on its own decoupled diode (vbcm, 0.5 pF), 0.5 pF on the tail gate, sensing and refresh capacitors doubled (docs/notes/cmfb-reference-on-the-tail-gate.md) | 29.22 | yes |
| 2 | reference from a replica of one output branch at a tenth of the current (docs/notes/cmfb-reference-offset-at-ss-cold.md) | 25.5 in a scratch copy of the deck; the replica also started too slowly for the stab bench | no |
| 3 | half-size dummy switches on both OTAs' summing nodes, against the charge that the transfer and Ci switches leave there in the non-overlap gaps | 30.4 | no |
| 4 | reference from one output branch at a tenth of the current, on the extraction's single fingers (sink gate on its cascode's drain); sensing capacitors 80 to 120 fF and refresh capacitors 40 to 60 fF against the rise in the gaps (docs/notes/cmfb-replica-reference.md) | 16.08, extracted OTA1 (tt 17.70, ss_hot 14.72, ff_cold 20.57; the reference alone read 16.91 at ss_cold but 25.95 at ff_cold) | yes |

Attempt 4 meets the row at every corner. What is left: the inputs still drop by about 90 mV in each gap
(a change to the switch networks of res1 and res2), and the stab bench starts the replica from uic with
vbp near vdd, so its common mode before the step is 18.8 mV off at ss_cold (8.3 mV with the diode),
inside the bench's 25 mV check.
In the clean-clone CI run of commit f03aee8 (with the quantizer's stiffer ladder as well): cm1_err_mv
16.83, 15.37, 14.06 and 20.91 mV at tt, ss_cold, ss_hot and ff_cold, met; settle 6.20, 6.71, 7.90 and
5.09 ns; pm1 78.4, 68.1, 77.3 and 76.9 deg.
