# CI time: largest time step and device bypass in the long benches

The clean-clone CI run of the drawn first resonator took 5534 s on 8 cores, over the 60-minute
limit: signoff/rione.toml alone ran 4874 s wall and 33511 s of CPU. Its runs, from that run's logs:
mod about 1730 s a corner, startup about 1480 s, stab about 270 s, settle about 160 s, and the
match bench 36 runs (tt samples about 290 s of ngspice CPU, corner samples about 540 s, nominal
runs 518 to 831 s). signoff starts the runs in the order of the locked rows, so the deck benches
go first and the match runs after them, the nominal ones last.

Cause: the whole-modulator decks held the time step at 0.2 ns (mod) and 0.1 ns (startup), so
most timepoints came from the step limit and not from the circuit's edges.

Fix, each checked against the run it replaces on the same deck (scratch copies of the CI run's
decks, tt, extracted first resonator, one thread):

| deck | change | CPU | figures |
|---|---|---|---|
| mod, 1.6 us (reset to 0.3 us) | step 0.2 ns to 1 ns | 372 s to 255 s | the same 32 decisions on dp and dn, power 1.655175 to 1.655214 mW, x1 within 0.63 mV and x2 within 5.1 mV at the sampled instants |
| mod, 1.6 us | 1 ns and bypass=1 | 198 s | the same 32 decisions, power 1.655092 mW, x1 within 0.58 mV, x2 within 3.2 mV |
| startup, 2 us | step 0.1 ns to 1 ns | about 1480 s (its wall time in the CI run) to 563 s | cm1 21.23 to 21.26 mV, cm2 13.75 to 13.71 mV |
| startup, 2 us | 1 ns and bypass=1 | 487 s | cm1 22.03 mV (high copy) against 21.73 mV (low copy): bypass moves the worst error by 0.8 mV, so it is not taken |
| match, seeded search (tt, sample 1) | bypass=1 | 269 s to 215 s | codes within 0.002%, steps within 0.0002%, chosen code the same |
| match, seeded search | step 1 ns to 2 ns | 269 s to 249 s | codes moved by up to 0.0018%: not taken |
| match, seeded search | reset 9 to 6 edges and one warm-up visit | 215 s to 201 s | codes moved by up to 0.014%: not taken |

The benches now run mod at a 1 ns step with bypass, startup at a 1 ns step without bypass, and
match with bypass. The time that a clean-clone CI run takes with them is in the README.

On the whole mod deck at tt (`signoff sim signoff/rione.toml mod --corner tt`), the record's first
79 of 128 decisions are those of the CI run with the 0.2 ns step; from there the loop takes another
path, as it does after any change of the numerics, and the figures read tone -5.89 against
-6.11 dBFS, notch 27.3 against 28.9 dB, swing1 0.418 against 0.419 V, swing2 0.421 against 0.445 V
and power 1.650 against 1.652 mW. The startup deck at tt reads cm1 21.26 and cm2 13.71 mV.

Two more changes shorten the run without touching a figure: on the nominal circuit away from tt
the match bench runs its 27 C search and its 32-code corner sweep side by side (the sweep needs no
code from the search), and `make test` runs the drawn cells' configurations, the block benches and
the unit tests beside signoff/rione.toml instead of before and after it.
