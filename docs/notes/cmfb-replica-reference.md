# First OTA's CMFB reference off the drains, and the gap at ff_cold

The startup bench read cm1_err_mv = 27.71 at ss_cold against 25 (tt 21.26, ss_hot 18.80, ff_cold 23.13).
Over 1.5 to 2.0 us OTA1's common mode sat 10.5 mV below vcm on average at ss_cold, with its worst points,
-27.7 and +7.8 mV, at the phase edges.

Cause of the static part: vbcm came from a diode at Vds = Vgs, while the sinks, the tail and the folding
sources it stands for work at 0.2 to 0.3 V. A DC deck of the extracted OTA1 (outputs held at 0.9 V, cmfb
swept) read V* - vbcm = -7.6 mV at ss_cold, -1.8 at ss_hot, -3.1 at tt and -3.7 at ff_cold. The schematic
reads -39.5 mV at ss_cold in the same deck, because a device with nf = 20 is not 20 single fingers in the
kit's model (the tail with nf = 20 gives 220 uA where 20 single fingers give 180 uA): judge the reference
on the extraction, which has one device a finger.

Fix, part 1 (cells/ota1.spice, layout/ota1.py): vbcm comes from one output branch at a tenth of the
current: four fingers of the folding source, an input device with its gate at vcm on one tail finger,
both cascodes, and one sink finger whose gate closes on its cascode's drain. The DC deck of the extraction
then reads -1.1, -1.2, -1.1 and -1.0 mV. The startup bench's mean at ss_cold moved from -10.5 to -0.5 mV
and the row read 16.91 mV, but ff_cold went from 23.13 to 25.95 mV: its worst point is positive.

Cause of the positive peak: in the non-overlap gap the transfer switches lower OTA1's floating inputs by
about 90 mV, the tail falls from 0.28 to 0.20 V and gives less current, and the outputs rise by about
25 mV in 0.9 ns (a scratch copy of the startup deck at ff_cold that saves OTA1's nodes). In the gap
neither refresh set is connected, so the sensing capacitors alone carry the outputs' common mode to cmfb
against the sinks' gate capacitance.

Fix, part 2: sensing capacitors from 80 to 120 fF and refresh capacitors from 40 to 60 fF (still half
of the sensing capacitor), so that cmfb follows more of the outputs' rise in the gap.
The outputs carry more load: settle.ts_ns of `signoff run signoff/ota1.toml` went from 5.45, 5.21,
6.62 and 4.49 ns to 6.20, 6.71, 7.90 and 5.09 ns at tt, ss_cold, ss_hot and ff_cold (limit 25).

cm1_err_mv of the startup bench (`signoff sim signoff/rione.toml startup --corner CORNER --samples 0`,
extracted OTA1), in mV; before is commit a742180 at ss_cold and the clean-clone CI run of commit
e3ddde7 at the other corners:

| corner | before | reference alone | reference and 120 fF |
|---|---|---|---|
| tt | 21.26 | 22.60 | 17.70 |
| ss_cold | 27.71 | 16.91 | 16.08 |
| ss_hot | 18.80 | 17.55 | 14.72 |
| ff_cold | 23.13 | 25.95 | 20.57 |

Benches: the replica's nodes start at their values in benches/stab.sp and benches/settle.sp, except
replica_fold. With an initial value there the settle bench stopped at its first step ("Timestep too
small" on the replica's PMOS cascode) at tt with vdd - 0.28 V and at ss_cold with vdd - 0.3 V. Without
one it starts at every corner. From uic, vbp starts near vdd and takes about 100 ns at ss_cold to come
down on its 10 uA, and the replica follows it, so the stab bench's common mode before the step is further
off than with the diode (cm1_offset_mv 18.8 against 8.3 at ss_cold, 11.5 against 8.4 at tt) but inside
its 25 mV check; pm1_deg reads 68.1 at ss_cold and 78.4 at tt (68.0 and 76.9 before).

The mod bench, before and after (commit a742180 against this change, extracted OTA1): tone -5.93 and
-5.93 dBFS at tt, -5.90 and -5.96 at ss_cold; swing2_v 0.448 and 0.457 V at tt, 0.437 and 0.421 V at
ss_cold; swing1_v 0.417 and 0.416 V at tt, 0.430 and 0.431 V at ss_cold; power 1.653 and 1.668 mW at tt
(the replica takes 20 uA where the diode took 10 uA).
