# Match bench: transient step held at tstep

With `.tran 20p STOP` ngspice kept every step at or below 20 ps, so 500 ns of the first resonator took
about 62 s (26891 timepoints, scratch run with `.options acct`). A 32-code sweep would have taken about
10 minutes, far over the bench's budget.

Fix: the deck gives a maximum step of 1 ns (`.tran 100p STOP 0 1n`), so steps are short only around
the phase edges. The same 300 ns then needed 1970 timepoints, and the whole nominal run (two decks)
took 2 min 18 s of CPU at tt.
