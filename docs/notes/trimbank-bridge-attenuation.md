# Trim bank: bridge attenuation for the drawn bank

The bank's step must stay at most 0.1% of 30 undrawn units at every corner (bank_step), and 15.5
steps against the drawn Cs_in, times 30/30.46, must reach 1.5% (the trim span): the mean step must
be at least 0.098258% x (drawn Cs_in / 30 undrawn units). With Cs_in 1.50% high at ff_cold
(layout-unit-excess-array.md) the mean there must lie between 0.09974% and 0.1% less the spread
of the steps; a mean near 0.0990% holds the span only if Cs_in is within 0.75% of the kit.

First fix (units with a met4 strip): the idle element became one whole unit from the bridge to vcm,
and the bridge reset's pmos 2 um wide; mean 0.0990% at every corner, largest 0.0995%.

With the corner contact the extracted step fell to 0.0953% at tt and 0.0944% at ff_cold. The step
is (Cu + E_br) / (M Cu + S) of a unit, in units of 30: E_br is the wiring in parallel with the
bridge capacitor, M = 33.5 units on the bridge node, S its fixed stray (12.5 fF of wiring to vss,
2 fF to vcm, the reset junctions). The units' own excess cancels to first order; the fixed S takes
the step down where the MIM is small. No idle element of whole units reaches both corners.

Fix: the idle element stays one unit; a met4 collar of the bridge net over the bridge capacitor's
border (top, right, 0.65 um of its tab) adds 0.35 fF to E_br (0.52 fF in all), fixed like S, so the
step follows Cs_in. Extracted mean and largest step: tt 0.0996% / 0.0997%, ss_cold 0.0995% /
0.0997%, ss_hot 0.0995% / 0.0997%, ff_cold 0.0998% / 0.0999%. Against the drawn Cs_in the mean
step is 0.0970% (tt), 0.0971% (ss), 0.0968% (ff_cold): 15.5 of them give 1.503%, 1.505% and 1.501%.
The schematic alone reads 0.0987% to 0.0988%. Margins are small: 0.00007% to the 0.1% limit and
0.00007% to the span, both at ff_cold.

Later the collar's run over the tab became 0.75 um, with the half pair's wider outer plate
(trimbank-half-unit-middle-node.md).
