# cmfb_ota1 at ss_cold: attempts

The row asks for a worst output common-mode error of at most 25 mV between 1.5 and 2.0 us after
power-up, from both rails, at every corner. OTA1 meets it at tt, ss_hot and ff_cold and misses it at
ss_cold. Each attempt below was run with `signoff sim signoff/rione.toml startup --corner ss_cold
--samples 0 --out FOLDER` on the whole modulator (schematic).

| attempt | change | cm1_err_mv at ss_cold | kept |
|---|---|---|---|
| 1 | CMFB reference on its own decoupled diode (vbcm, 0.5 pF), 0.5 pF on the tail gate, sensing and refresh capacitors doubled (docs/notes/cmfb-reference-on-the-tail-gate.md) | 29.22 | yes |
| 2 | reference from a replica of one output branch at a tenth of the current (docs/notes/cmfb-reference-offset-at-ss-cold.md) | 25.5 in a scratch copy of the deck; the replica also started too slowly for the stab bench | no |
| 3 | half-size dummy switches on both OTAs' summing nodes, against the charge that the transfer and Ci switches leave there in the non-overlap gaps | 30.4 | no |

What is left, from the notes: a static part of about -12 mV (the reference diode does not sit at the
sinks' and folding sources' drain voltages at ss_cold) and a transient part of about 19 mV in and just
after each gap, when the floating OTA inputs drop and the tail leaves saturation. The next attempt is a
tail with more headroom at ss_cold together with the replica reference.
