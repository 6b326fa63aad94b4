# Trim bank: the drawn half unit held 0.39 of a unit

Failure: the even path's replica (b0 to b3 and the half unit) sat at code 15.39 on the drawn bank
alone (15.37-15.41 over corners, 15.477 on the schematic), where the plan centres the trim at 15.5
by unit counts. With the concurrent sample fitted out of the loop's sweeps
(match-concurrent-sample.md) the loop centred at 15.43, 15.38 and 15.42 (tt, ss_hot, ff_cold) and
missed 15.5 x step >= 1.5% + |centre| by 0.003-0.006%.

Cause: the half unit is two units in series, and its middle node carries about 4 fF to fixed nets
in the extraction: 2.55 fF to the substrate (the met2 riser up to its reset, about 13 um, and the
inner unit's bottom plate), 0.66 fF to vcm, 0.2 fF to rs, rs_bar and vdd, and the reset junctions.
Through it the pair passes C_inner C_outer / (C_inner + C_outer + C_middle) = 0.39 of a unit.
Cutting the middle node's wiring would also lower the bridge node's load and raise the step
(about 0.27% of it for 3 fF, estimated), and the bank's largest step at ff_cold (0.09993%) leaves
no room for that.

Fix: the half pair's outer plate is 2.5 um wide (9.9 fF), grown away from its corner stub, so
that the drawn pair passes 0.475 of a unit; the bridge collar's run over the tab goes from 0.65 to
0.75 um, which puts back most of the step that the larger half pair's load took (0.15% of it at 0.65 um). The replica reads
15.476, 15.489, 15.489 and 15.461 units (tt, ss_cold, ss_hot, ff_cold) on the drawn bank, and
15.566 on the schematic. Bank step, mean and largest: tt 0.09960 / 0.09969%, ss_cold 0.09947 /
0.09963%, ss_hot 0.09946 / 0.09962%, ff_cold 0.09982 / 0.09994%; `signoff run
signoff/trimbank.toml` passes. The loop then centres at 15.52, 15.47 and 15.51 with the concurrent
sample fitted out, and at 15.29, 15.29 and 15.24 as the bench reads it now. The half pair's outer
plate no longer has the unit's geometry; the pair's mismatch, about 0.001 unit at one sigma, is
small beside that of the replica's fifteen units (0.011 unit).
