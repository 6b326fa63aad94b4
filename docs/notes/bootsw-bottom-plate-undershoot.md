# Bootstrapped switch: bottom plate below vss at turn-on

At turn-on the gate charge was drawn from the boost capacitor while the bottom plate floated (the
precharge device had just opened and the input device was not yet on), so the bottom plate went to
-0.36 V and the control start device saw 2.16 V gate to source at tt (benches/bootsw.sp, tt).

Fix: a start device (gate on en) lifts the discharge node from vdd, and through the lvt cascode the
gate reaches vdd - vt without charge from the floating plate. The bottom plate's own parasitic to
substrate (about 5 fF) is simulated as cw_bottom. The undershoot fell to about -0.1 V, and the worst
gate to source voltage to 1.91 V at tt and 2.00 V at ff_cold.
