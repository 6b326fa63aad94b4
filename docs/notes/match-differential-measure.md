# Match bench: differential find in .meas

`.meas tran NAME find v(x1p,x1n) at=T` fails in ngspice 45 ("failed!" for every line), so a first
match deck gave no state at all (scratch run of the match deck at tt, 1.2 us).

Fix: the deck measures each side (statep/staten, inputp/inputn) and the bench forms the
differences. rione.match raises when one side is missing.
