# Trim bank step above 0.1% on the extraction

The bank bench (benches/bank.sp) reads each step as a share of a 30-unit input capacitor that is a
schematic instance. Measured steps at tt:

| netlist | step_mean_pct | step_max_pct |
|---|---|---|
| schematic with the old 2 fF cw_bridge estimate | 0.0999 | 0.1000 |
| schematic without it | 0.1008 | 0.1009 |
| extracted layout | 0.1030 | 0.1034 |

Cause, from the extraction: Magic puts 0.33 fF between the plates of a lone 1.7 um unit (the met4
pad's edge over the met3 plate; a one-unit test cell, extracted as signoff does), and the bridge
mesh adds about 0.21 fF more, so every drawn unit, the bridge capacitor included, is 7.9% larger
than the bench's undrawn input units (0.54 fF a unit at a 0.3 um mesh, 0.64 fF at 0.8 um). The
bridge node's stray capacitance to quiet nets (9 fF to vss, 0.5 fF to vcm) takes back about 4%. The
design's own margin was one part in a thousand (0.0999% with the 2 fF estimate).

Fix then: the top plate's met4 became a strip over one row of via3 (layout-trimbank-mim-top-strip.md)
and the idle element a whole unit: extracted, 0.0990% at tt, but 4% below that against the drawn
Cs_in, which carried the same kind of parasitic. Both cells now use a corner contact, and a collar
beside the bridge capacitor sets the step (trimbank-bridge-attenuation.md).
