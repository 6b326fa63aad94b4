# Sampling-edge skew with mismatch

## Cause
ea and oa fall through separate gates after the shared pulse: the pulse input of each enable NOR,
the enable inverter and the ea/oa driver. At minimum-like widths their threshold mismatch moved one
path's edge against the other by more than the 10 ps budget.

## Fix
The pulse device of each enable NOR is 3 um wide, the enable inverters 2/4 um and the ea/oa drivers
4/8 um, so each stage is faster and its threshold mismatch smaller.

## Run
Scratch runs of the clkgen deck at tt with mismatch on (seeds 1 to 6, not a sign-off figure):
skew_ps up to 13.1 (seed 5) before, up to 4.5 after.
