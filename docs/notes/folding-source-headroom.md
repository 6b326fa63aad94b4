# Folding sources mirrored from the bias pin left no headroom

The PMOS folding sources were first mirrored straight from the ibias diode (pfet_01v8, W = 4 um, L = 1 um,
10 uA). In the scratch transfer bench at tt their saturation voltage read 0.24 V, and with the cascode on
top an output at 1.15 V pushed both devices to the edge of saturation (gds up to 120 uS).

Cause: the pin's diode fixes the current density at 2.5 uA/um for L = 1 um, which is a large overdrive.

Fix: an internal pfet_01v8 diode (W = 8 um, L = 0.5 um) fed with 10 uA from the NMOS reference sets the
sources' gate at a quarter of that normalised density. Their saturation voltage is now about 0.135 V.
