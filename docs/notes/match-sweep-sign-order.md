# Match bench: the odd path remembers the order of its input signs

Failure: the nominal 32-code sweeps read the bank's lowest weight at 0.1015-0.1035% (trim_step
missed) while the drawn bank steps 0.0997-0.0999% at its largest. The fitted code visits left
10.9-15.1 uV rms on the odd path against 1.3-1.8 uV on the even path, and a step is about 100 uV of
remainder.

Cause: the odd path's transfer depends on the signs of the input visits around it, by about 25 uV
either way, which the fit's terms (the other path's output, the previous input and packet) do not
hold. In the sweep each code's pair of visits is ordered by the code's parity, and in binary order
the parity runs 0, 1, 1, 0, 1, 0, 0, 1, ..., so the fitted visits follow four or five different
orders of signs and each reading takes its own share. Most of it is the input that moves during the
odd path's transfer, when the bench applies the even path's next sample 5 ns into the phase: a term
in that input takes the odd path's second visits from 15.7 to 4.6 uV rms (about 22 uV a volt) on a
deck with the code held. The even path shows none of it; its own counterpart, the odd path's next
sample, always has its visit's sign, so a fit cannot see it there. Where in the extracted resonator
the input reaches the odd path's transfer is not traced.

Scratch decks of benches/match.sp at tt, 27 C, 1.8 V, on the extracted netlist of the CI run
(build/scratch/, one ngspice thread each):

| deck | odd-path code visits | even path |
|---|---|---|
| codes 15 and 16 in turn, six visits each (+ - - + + -) | visits 1 and 2 after each change -25 and -48 uV, the others within 5 uV | 1.9 uV rms |
| codes 0 and 1 in turn, the same | the same pattern (-26 and -48 uV) for a change of one unit | 1.4 uV rms |
| the same, bypass off, or trtol 7 in place of 200 | the same pattern within 3 uV | - |
| code 0 held, the same six signs repeated | -22, -24, +7, +7, +10, +22 uV by place in the six, every repeat | 1.5 uV rms |
| code 0 held, the sweep's signs (binary order) | 18.5 uV rms on the second visits | 1.0 uV rms |
| codes 0 to 15 and 24 in Gray order | 0.70 uV rms on the second visits | 1.7 uV rms |

So the scatter is not the code change, the bank's bit model or the solver: it follows the signs
with the code held, and it does not move with the tolerances. The last visit of every deck also
read 10-15 uV off, since the input returned to zero during its transfer.

Fix (rione/match.py):
- The sweeps visit the codes in Gray order (SWEEP_PARTS). Neighbours differ in one bit, so the
  parity alternates, and every fitted visit follows the same signs as every other, or their mirror,
  with the next code's first input, of its own sign, applied during its transfer. The memory then
  adds the same to every code's gain and leaves the steps. The first deck runs codes 0-15 and 24,
  the second their complements at the same times (31-16 and 7), so that a slow drift after reset
  still adds to each weight of one deck what it takes from the other's.
- In the sweeps the input holds the last visit's level through the last transfer (hold_input).
- The known step: at the codes whose bits 0 and 1 differ (half of each deck, balanced against each
  bit, the parity and a linear drift) the odd path samples the input 0.1% larger; the refined fit
  takes those visits at their planned level with one more term, a(code) s, and prints s as
  known_step_pct (the mean of the two decks, as the weights are read from both; each deck also
  printed).
- The refined fit keeps k and m of the first fit: in Gray order the settled visits' previous states
  follow their inputs, so a free k would follow a. No deck of the bench freed them otherwise.

Result (tt from `signoff sim signoff/rione.toml match --corner tt --samples 0`; ss_cold, ss_hot and
ff_cold from the bench's sweep function alone on the CI run's headers and extracted netlists):

| figure | before, tt | after: tt / ss_cold / ss_hot / ff_cold |
|---|---|---|
| step_max_pct | 0.1016 | 0.0983 / 0.1058 / 0.0986 / 0.0984 |
| step_min_pct | 0.0930 | 0.0967 / 0.0966 / 0.0969 / 0.0967 |
| odd code visits (uV rms) | 10.9-15.1 | 0.8 / 3.0-4.0 / 0.6-0.7 / 1.2-1.4 |
| bank model residual (%) | 0.029 | 0.0009 / 0.0059 / 0.0012 / 0.0017 |
| known step (%), mean of the decks | - | 0.1004 / 0.1005 / 0.0999 / 0.1001 |

The tt run took 233 s of ngspice CPU against 239 s for the previous code on the same machine; the
decks are as long as before. At ss_cold both paths' settled visits still wander slowly by 3-13 uV
(R28's summing plates), and the largest step there reads 0.1058%.

Open: the coupling itself, a property of the odd path; the seeded search (one visit a code) and the
corner decks (four visits a code) keep their orders of signs, so their readings still carry it.
