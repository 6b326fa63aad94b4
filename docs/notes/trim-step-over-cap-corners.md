# Trim step over the MIM edge bias

The kit's MIM model takes C = Ca (w + dw)(l + dw), with dw = 0.15 um nominal, 0.055 um at the low
and 0.245 um at the high corner. A 1.7 um unit against a 10 um square Cs_in moves the unit's share by
about 7.5% between corners, which would put the step near 0.106% at the high corner against the
specification's 0.1% (worked from the kit's parameters, not simulated).

Fix: Cs_in and Cs_dac are arrays of 30 trim units (mult), and the bridge, the binary units and the
half units all share that geometry, so the step depends on counts of units and on the bridge node's
wiring only.
