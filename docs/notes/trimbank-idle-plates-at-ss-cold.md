# Trim bank: idle far plates left away from vcm at ss_cold

On the schematic at ss_cold (`signoff sim signoff/trimbank.toml bank --corner ss_cold --schematic`,
no mismatch) the steps ran from -0.141% to +0.225%. Side by side at codes 23 and 24 (the negative
step): at the end of sampling the bridge node still sat at 1.23 V, not 0.9 V, and the idle plate of
b3 at 1.07 V (0.97 to 1.07 V over codes 16 to 23); in the transfer that plate came down to vcm and
moved the charge of 2.7 units as if selected. The input plate's rise lifts the bridge node, idle
plates follow it through their units, and neither the bridge reset nor an idle switch (an lvt nmos
with its source at vcm: 0.81 V of gate drive with 0.9 V of body bias, 30 uS/um at vcm) pulls a node
down from above. Sampling 0.5 V below vcm, the transfer kicks the idle plates up instead. The select
gates were not the cause: selected plates ended within 40 uV of vcm.

Fix: the bridge and the half unit's middle node reset through transmission gates (lvt pmos on
rs_bar from an inverter inside the bank), and each idle switch is a transmission gate too (lvt pmos
on the code bit). A bit's select and idle gates share one size scaled to its plate (0.42/0.84 um up
to four units, 0.55/1.0 for b3, 1.0/2.0 for b4: about 1 ns at ss_cold near vcm). The bench now
samples 0.5 V on either side of vcm. Schematic at ss_cold: steps 0.09877% to 0.09896%; extracted:
0.09854% to 0.09944%.
