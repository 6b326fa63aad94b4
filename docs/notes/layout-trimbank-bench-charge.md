# Bank bench: charge lost by summing sampled currents

The first bank bench integrated the summing source's current by the trapezoid rule over the saved
points. The 30-unit capacitor's charge, the same at every code, then varied by 0.5% from run to run,
and the steps read from -0.45% to +0.29% on the schematic at tt: at each breakpoint of an edge
ngspice takes a first-order step whose current the trapezoid sum does not match. Starting the sum
at 20 ns also took in the end of the bridge node's reset, which the resonator sends to vcm.

Fix: a current-controlled source copies each meter's current into 1 pF, which takes the same
integration steps as the plates and so keeps their charge exactly, and the kept span starts at
27.9 ns, just before the reset opens. On the schematic at tt the steps then read 0.10075% to
0.10086% (mean 0.10082%), a spread of 0.0001% against a step of 0.1%.
