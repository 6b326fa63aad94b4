# res1_caps: 30 trim units as one instance share one mismatch draw

Cs_in and Cs_dac were written as one instance with `mult=30 m=30`. In ngspice this is 30 units, not 900
(206.5 fF at tt, against 6.88 fF for one unit): `mult` is no parameter of sky130_fd_pr__cap_mim_m3_1
and is ignored, and `m` multiplies. But the copies of one instance share one AGAUSS draw, whose sigma
the model scales by 1/sqrt(w*l*mf) of one unit: the whole 30-unit capacitor drew the mismatch of a
single 1.7 um unit, about sqrt(30) times too much, while the drawn array (and its extraction) has 30
independent units.

Fix: each unit is its own instance (30 for Cs_in, 30 for Cs_dac, 16 for Ci1 in each path and side), as
in the trim bank; LVS merges the parallel units and compares their sum.
