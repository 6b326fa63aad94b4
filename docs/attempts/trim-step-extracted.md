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
