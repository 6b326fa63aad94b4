# CI time: the 32-code sweeps in two decks, one up and one down

Two clean-clone CI runs of the same code took 3452 s and 3767 s on 8 cores, at the 60-minute limit.
From the second run's folders (signoff/rione.toml, file times of each run folder; a run's wall time
under a full machine, about 1.3 to 1.5 times its time alone):

| part | runs | wall a run | sum |
|---|---|---|---|
| stab | 4 | 339-386 s | 1431 s |
| startup | 4 | 698-785 s | 2925 s |
| settle | 4 | 140-155 s | 586 s |
| mod | 4 | 863-978 s | 3701 s |
| match, seeded at tt (search) | 8 | 224-280 s | 2000 s |
| match, seeded away from tt (search, then held codes at the corner) | 24 | 421-535 s | 11000 s |
| match, nominal (32-code sweep; away from tt beside a search) | 4 | 773-830 s | 3230 s |
| planted fault (stab, four corners) | 4 | about 220 s | 880 s |

signoff starts the runs in the order of the locked rows, eight at a time, so the nominal match
runs start last (2579-2675 s) and, from 2928 s, when the last seeded run ends, they alone hold the
machine until 3488 s, each on one or two cores: about 560 s with half the cores idle, then the
fault's four stab runs. The runs add up to about 25000 s, so 8 cores need at least about 3100 s
for them in any order: the 30-minute aim is far on this plan.

## Cause
Each nominal run's 32-code sweep (two visits a code, 149 clock periods after reset) is one ngspice
deck on one thread, about 800 s under a full machine.

## Fix
rione/match.py runs the sweep as two decks side by side, each with its own reset, warm-up and
memory segment, in its own folder with one ngspice thread: codes 0 to 16 upward and codes 31 to 15
downward. `joint_bank` fits the bank's bit model over both: the raw mismatch of every code of both
decks, least squares on the offset, the five bit weights and one offset between the decks, which
the codes that both decks hold (15 and 16) set. A gain that drifts slowly after reset adds to the
steps of the upward deck what it takes from the downward deck's, so the joint model keeps the
bank's step; the drift stays in the raw readings. Each deck runs 89 periods, 363 to 385 s alone at tt
and ss_cold (five ngspice threads on the machine), where the one 149-period deck would take about
630 s at the 4.2 s a period of a seeded search deck run the same way.

First cut, refused: both decks upward (codes 0-16 and 15-31), run by `signoff sim signoff/rione.toml
match --corner C --samples 0`. At tt it agreed with the one deck (offset between the decks
-0.003%), but at ss_cold the decks sat 0.13% apart and the bit model
left 0.077% at a reading: step_min -0.021% (trim_monotonic missed) and step_max 0.230%. The
ss_cold readings drift with the time since reset (the drift of R13, pending at ss_cold), and a
deck that reads codes 15-31 early takes a different share of it than one deck that reads them
late. In one upward deck that drift cannot be told from the bank's steps at all, since code and
time rise together.

Second cut, refused: the code-visit fit of each deck fitted k and m again, as one deck of all 32
codes does. A deck of 17 codes holds 17 such visits for 9 unknowns, and at ff_cold (clean-clone CI
run of d42cbd3) k and m took the bank's lowest weight to -0.049% in the upward deck and +0.239% in the
downward one: the joint model left 0.094% at a reading and code 0 read 0.07% off it. The fit now
frees k and m only where it has twice as many visits as unknowns (32-code decks do), and else takes
them from the first fit; on the same logs that gives 0.033% at worst and weights of 0.10% for bit 0
at every corner.

The unit tests (tests/test_match.py) check the joint fit with a known offset between decks, a bad
reading in either deck, decks that cannot be joined, a 0.02% gain drift over each deck, which the
up-and-down decks cancel (steps 0.1% within 0.00002%) and two upward decks do not (every step
0.1010%), the rule for freeing k and m, and a known 0.1% step through two simulated decks with a
code-change kick of 2 uV a changed unit and DAC gains 0.02% apart: the steps read 0.0990 to 0.1001%,
since the kick moves the first fit's k, which the 17-code decks keep.

Nominal circuit, extracted first resonator, clean-clone CI runs: one deck (e6e5b3f) against two
decks up and down with k and m from the first fit (ee4970f), tt / ss_cold / ss_hot / ff_cold:

| figure | one deck | two decks |
|---|---|---|
| span_lo_pct | -1.489 / -1.410 / -1.487 / -1.452 | -1.488 / -1.414 / -1.488 / -1.483 |
| span_hi_pct | 1.534 / 1.618 / 1.534 / 1.538 | 1.546 / 1.633 / 1.545 / 1.551 |
| step_max_pct | 0.109 / 0.105 / 0.107 / 0.131 | 0.102 / 0.103 / 0.102 / 0.104 |
| step_min_pct | 0.078 / 0.083 / 0.081 / 0.078 | 0.093 / 0.093 / 0.093 / 0.091 |
| centre_code | 15.27 / 14.44 / 15.26 / 15.06 | 15.20 / 14.39 / 15.20 / 15.15 |
| offset between the decks (%) | - | -0.013 / -0.015 / -0.011 / -0.010 |
| largest reading off the model (%) | 0.011 / 0.010 / 0.009 / 0.014 | 0.029 / 0.029 / 0.024 / 0.033 |
| odd-path code visits (uV rms) | 11.6 / 11.3 / 10.3 / 13.2 | 10.9-15.1 / 11.1-15.3 / 10.2-13.4 / 12.4-16.7 |
| mis_before_pct, code 16 | 0.069 / 0.152 / 0.070 / 0.105 | 0.079 / 0.160 / 0.079 / 0.081 |

With two decks bit 0 reads 0.1015 to 0.1035% at the four corners, where the one deck read it at 0.078
to 0.109%; the readings scatter more about the model, since each deck's fit keeps the first fit's k
and m. trim_step and trim_low stay pending; trim_high and
trim_monotonic stay met.

## Time
On 8 cores, the clean-clone .ci/run took 2774 s (make test 2744 s, 20515 s of CPU) on d42cbd3 and
3673 s (make test 3637 s, 26949 s of CPU) on ee4970f, whose benches run the same decks: the same
work took 31% more CPU on the second run (the two runs of e6e5b3f's code differed by 8%). A third
run, of 36199ed, took 3564 s (26770 s of CPU). The nominal runs now take 467 to 497 s (d42cbd3) and 620 to 681 s (ee4970f) under a full machine,
against 773 to 830 s with one deck. The machine's
own speed sets whether a run ends inside the 60 minutes: the runs' sum is about 19000 to 25000 s of
CPU for signoff/rione.toml, which 8 cores cannot finish in much under 2400 to 3200 s.

## Tried and not taken (tt, one thread, scratch copies of the CI run's decks)
- match, seeded search deck: trtol 200 to 300, 400 or 2000 (173 s, 158 s, 99 s against 191 s):
  states moved by 250 uV, 192 uV and 1.5 mV, codes by 0.008%, 0.011% and 0.065%. method=gear:
  251 s, slower. itl4=40: the same timepoints (every rejected step is one of truncation error).
- match, seeded search deck without its two warm-up visits, or with one: codes moved by 0.038% and
  0.027% (the same code chosen): the readings carry the visits' history at that level.
- startup and mod at a 2 ns largest step: 518 s against 544 s and 605 s against 620 s alone; the
  step cap no longer sets the time step there.
- stab: 1 ns largest step in the warm-up and a 10 ps grid of breakpoints over the kept phase:
  pm1 83.05 against 76.91 deg (each breakpoint restarts the integration at first order, which
  damps the step response). The step two even phases earlier (164.75 ns): the common mode is not
  settled there (cm1 offset 36.1 against 8.35 mV, no phase margin fitted).

The decks now run in Gray order, codes 0-15 and 24 and their complements at the same times, which
keeps the cancellation of a drift (docs/notes/match-sweep-sign-order.md).
