# Output common mode leaves the window in every non-overlap gap

The startup bench at tt prints cm1_err_mv = 41.9 and cm2_err_mv = 49.8 against the 25 mV limit. Both
copies (started from vdd and from vss) reach the same state by 0.8 us, and the common mode at the ends
of the phases then sits 4 to 6 mV below vcm. The error comes from the 1.5 ns gaps: when a phase ends the
output common mode dips by about 40 mV, rises about 30 mV above vcm while no path is connected, and
returns within about 1 ns of the next phase's start.

Cause, as far as it was traced: at the end of a phase the outputs lose the path and sampling capacitors,
and the common-mode loop through the sensing capacitors alone is then lightly loaded and underdamped,
so the turn-off charge of the switches rings in the common mode.

Tried and not kept (startup bench at tt): transmission gates with equal NMOS and PMOS gate areas in the
bench (54.5 and 58.3 mV) and complementary switches on the cmfb side of the switched capacitors (61.2 and
70.6 mV). Open: lower the common-mode loop's bandwidth in the gap (part of each sink on vbn, or more
capacitance on cmfb), or a small capacitor that keeps each output loaded through the gap.
