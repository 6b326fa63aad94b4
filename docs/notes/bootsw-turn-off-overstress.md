# Bootstrapped switch: cascode overstress at turn-off

The first bootstrapped switch discharged its gate through a cascode (nfet_01v8, gate at vdd) and a
discharge device of the same width. At turn-off the discharge device pulled its drain to about 0.4 V
while the gate still sat at vin + vdd, so the cascode saw 2.24 V drain to source at tt
(benches/bootsw.sp, tt, worst device of the stress figures).

The pass device also stayed on while the gate was pulled down, because its control node was held at
the bottom plate, so the gate discharge fought the boost capacitor.

Fix: the cascode is now an lvt device and the discharge device is long and narrow (0.42/0.5), so the
discharge node stays near vdd - 0.45 V until the gate has come down. A pfet (control release, gate on
en) lifts the control node to vdd at turn-off and the control hold device is made weak, so the pass
device opens first. The same bench then gave 1.88 V at tt.
