# Initial conditions that disagree with the circuit corrupt the stored states

The settle bench starts with uic. With only the outputs and capacitor plates given, the OTA inputs were
kicked to about 1.9 V in the first 0.2 ns, the first odd phase connected its path to that, and the stored
states came out at +0.42 V and -0.23 V instead of +0.5 V and -0.3 V (scratch copy of the bench at tt).

Cause: the folding, tail, sink and bias nodes started at 0 V, so the first few hundred picoseconds carried
large currents through the gate capacitances into the floating inputs.

Fix: the stab and settle benches give every internal node of the OTA a value near its settled one
(written relative to vdd where it follows the supply) and run four clock periods before they measure.
A smaller kick remains, so the measured step is about 0.97 V instead of 1.0 V.

Note that the kit's combined MIM model is a plain capacitor, so an .ic on a MIM's inner node is an error
in the sign-off run.
