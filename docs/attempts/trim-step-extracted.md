# Largest trim step on the extracted first resonator: attempts

trim_step needs the largest step between adjacent codes, G_odd/G_even - 1 at code n+1 minus that at
code n, at most 0.1% at every corner; the match bench takes it from the sweep over all 32 codes of
the nominal circuit at the corner's own supply and temperature (at tt the 27 C deck), through the
bank's bit model (offset and five bit weights). The drawn bank alone steps 0.0997-0.0999% at its
largest (bank_step, signoff/trimbank.toml), and the loop's mean step is 0.0964-0.0977%. The steps
that the sweep prints scatter far more than either: the five weights of one deck are not in the
ratio 1:2:4:8:16, and the largest step is the 15 to 16 or the 7 to 8 carry, or bit 0 alone.

| attempt | change | largest step tt / ss_cold / ss_hot / ff_cold | odd-path code visits | kept |
|---|---|---|---|---|
| before | one visit a code, every visit fitted (CI run of the previous commit) | 0.131 / 0.124 / 0.119 / 0.167% | 8-11 uV rms | - |
| 1 | the code changes early in the odd path's sampling phase, while the bridge node's reset holds it, in place of its transfer phase | 0.131% at tt (weights 0.0911, 0.1741, 0.3834, 0.7795, 1.5512%) | 9.1 uV | yes: no charge of a code change reaches the integrator |
| 2 | two visits a code, ordered by the code's parity, and only the visits that follow a visit at the same code fitted (tests/test_match.py: a 2 uV kick a changed unit moves the steps by 0.006% in a fit of every visit and leaves them within 1e-5% here) | 0.109 / 0.105 / 0.107 / 0.131% (weight of bit 0 0.1086, 0.1054, 0.1072, 0.0779%) | 10-13 uV | yes |
| 3 | the refined fit with a drift polynomial of order 1 to 5 (offline, on the decks of attempt 2 and of the CI run) | on the one-visit deck 0.131-0.134% at tt; on the two-visit deck the drift terms and bit 0 are not separable | 8-10 uV | no |
| 4 | the sweeps in Gray order, the second deck the complement of the first at each time; the input held through each deck's last transfer; k and m of the first fit kept; a known 0.1% step at half the codes read in the same fit (docs/notes/match-sweep-sign-order.md) | 0.0983 / 0.1058 / 0.0986 / 0.0984% (weights at tt 0.0967, 0.1941, 0.3882, 0.7774, 1.5546%); known step 0.1004 / 0.1005 / 0.0999 / 0.1001% | 0.6-1.4 uV (3.0-4.0 uV at ss_cold) | yes |

Runs: attempt 1 and the tt figure of attempt 2 from `signoff sim signoff/rione.toml match --corner tt
--samples 0`; the other corners of attempt 2 from the bench's command run by hand on the headers and
netlists of the last CI run (the same drawn cells), one folder a corner.

Diagnosis (scratch decks, tt, extracted first resonator, nominal circuit):

- Two decks of two codes, four visits a code with the code held between them: 15 to 16 reads
  0.0973% and 7 to 8 reads 0.0974% (the two carries that the one-visit sweep read at 0.123 and
  0.131%). The largest steps of the loop are near its mean step, as the bank's own bench says.
- The same 32-code one-visit sweep in a shuffled code order (seed 7) leaves 16.4 uV rms on the odd
  path against 9.1 uV in code order, and its weights move (bit 1 0.190 against 0.174%): the odd
  path carries memory of the previous code that the fit does not hold. Two visits a code take the
  part that a code change leaves on its first visit (attempt 2), but 10-13 uV remain on the odd
  path against 1.5-3.8 uV on the even path, whose bank never changes.

With a scatter of 10 uV on one visit, a weight is known to about 0.01% of G, ten times the 0.001%
that a step needs. The row stays pending with its best figures (attempt 2) until the odd path's
remaining memory is found; the held-code decks above are its best direct reading of the carries.

Measured again after the sweep became two decks side by side (codes 0 to 16 upward, 31 to 15
downward, one bank model over both, k and m of each deck's code-visit fit taken from its first fit;
docs/notes/ci-time-split-sweep.md), in the clean-clone CI run of commit ee4970f: step_max 0.1016,
0.1027, 0.1015 and 0.1035% (tt, ss_cold, ss_hot, ff_cold), each the bank's lowest bit weight, and
step_min 0.091 to 0.093%. This is a change of the measurement, not an attempt on the circuit: the
largest step now reads within 0.0035% of the limit at every corner, the raw readings still scatter
by about 0.03% about the model, and the row stays pending.

Attempt 4. Scratch decks at tt showed that the odd path's scatter follows the order of the input
signs, not the code: with the code held, the sweep's signs leave 18.5 uV rms, and about 22 uV a volt
of it is the input applied during the odd path's transfer. In Gray order every fitted visit has the
same signs about it, and the odd code visits fit to 0.8 uV rms at tt. Runs: tt from `signoff sim
signoff/rione.toml match --corner tt --samples 0` (233 s of ngspice CPU, longest deck 112 s, against
239 s and 113 s for the previous code's run on the same machine, which gave the CI figures
exactly); ss_cold, ss_hot and ff_cold from the bench's sweep function alone on the CI run's headers
and extracted netlists of those corners (the two sweep decks, 236-264 s of CPU, no search or model).

| figure | before (tt / ss_cold / ss_hot / ff_cold) | attempt 4 (tt / ss_cold / ss_hot / ff_cold) |
|---|---|---|
| step_max_pct | 0.1016 / 0.1027 / 0.1015 / 0.1035 | 0.0983 / 0.1058 / 0.0986 / 0.0984 |
| step_min_pct | 0.0930 / 0.0925 / 0.0934 / 0.0911 | 0.0967 / 0.0966 / 0.0969 / 0.0967 |
| bank model residual (%) | 0.029 / 0.029 / 0.024 / 0.033 | 0.0009 / 0.0059 / 0.0012 / 0.0017 |
| offset between the decks (%) | -0.013 / -0.015 / -0.011 / -0.010 | -0.002 / 0.000 / -0.003 / -0.003 |
| known step (%), mean of the decks (each deck) | - | 0.1004 (0.0997, 0.1011) / 0.1005 (0.0983, 0.1026) / 0.0999 (0.0994, 0.1005) / 0.1001 (0.0993, 0.1010) |
| span_lo_pct | -1.488 / -1.414 / -1.488 / -1.483 | -1.484 / -1.392 / -1.484 / -1.482 |
| span_hi_pct | 1.546 / 1.633 / 1.545 / 1.551 | 1.527 / 1.651 / 1.530 / 1.527 |
| centre_code | 15.20 / 14.39 / 15.20 / 15.15 | 15.28 / 14.18 / 15.27 / 15.27 |
| code visits, odd / even (uV rms) | 10.9-15.1 / 1.3-1.8 at tt | 0.8 / 1.2-2.1 at tt; 3.0-4.0 / 9.4-13.3 at ss_cold |

Better: at tt, ss_hot and ff_cold the largest step reads 0.0983-0.0986% and the smallest
0.0967-0.0969%, inside the window of R21, and the weights are in the ratio 1:2:4:8:16 within 0.0005%
a unit. Worse: the mean step reads 0.0971% in place of 0.0979% (the design's prediction for the
extracted loop is 0.0970%), so the span shrinks: span_lo moves 0.004% away from -1.5% and span_hi
keeps 0.027% of margin; trim_low stays missed. At ss_cold the largest step reads 0.1058% (bit 4
against the rest), span_lo -1.392%: there both paths' settled visits wander slowly by 3-13 uV (the
even path's more, R28's summing plates), which no order of codes removes. Each deck reads the known
step 0.0003-0.0011% off at tt, ss_hot and ff_cold (0.0017-0.0026% at ss_cold), the first deck low
and the second high at every corner; their mean, the sweep's reading, is within 0.0005%.

Attempt 4 with the other changes of the same landing (the summing plates' transmission gates of R28,
the trim bank's wider half plate, docs/attempts/trim-span-extracted.md), whole match bench on the
nominal circuit, `signoff sim signoff/rione.toml match --corner C --samples 0`: with one code in
common between the decks (7 and 24), the largest step read 0.0990 / 0.1001 / - / 0.1014% (tt /
ss_cold / - / ff_cold; the 15-to-16 carry, bit 4 against the rest), since bit 4's weight rested on two
single readings. Each deck now also takes the three next Gray codes of the other half (24-27 in the
first, 4-7 in the second): 20 codes a deck, 278-363 s of ngspice CPU a run in place of 250-317 s.

| figure (tt / ss_cold / ss_hot / ff_cold) | attempt 4, whole bench |
|---|---|
| step_max_pct | 0.0986 / 0.0982 / 0.0975 / 0.0994 |
| step_min_pct | 0.0967 / 0.0965 / 0.0970 / 0.0957 |
| known step (%) | 0.1006 / 0.1000 / 0.1001 / 0.1006 |
| bank model residual (%) | 0.0021 / 0.0017 / 0.0009 / 0.0037 |

trim_step and trim_monotonic are met at the four corners. The known step reads 0.1000-0.1006%; a
step of the odd path's input by 0.1% moves G_odd/G_even by 0.1% x G_odd/G_even, so each deck's
reading is 0.1% x (1 + its mean mismatch), about 0.0993% for the first deck and 0.1008% for the
second, which is the spread between the decks that the first runs of this attempt showed.

In the clean-clone CI run of commit f03aee8 (the same code with OTA1's replica CMFB reference and the
quantizer's stiffer ladder): step_max 0.0987 / 0.0996 / 0.0991 / 0.0981%, step_min 0.0963 / 0.0959 /
0.0963 / 0.0960% (tt / ss_cold / ss_hot / ff_cold), known step 0.1003 / 0.0996 / 0.0992 / 0.1006%,
bank model residual 0.004-0.012%, odd code visits 2.3-6.4 uV rms: trim_step and trim_monotonic met.
