# Match bench: memory of the previous code in the 32-code sweeps

Failure: the sweep over all 32 codes, one visit a code, read the bank's bit weights out of the
ratio 1:2:4:8:16 (at tt 0.092, 0.173, 0.383, 0.779, 1.551%), so its largest step (the 15 to 16 or
7 to 8 carry) read 0.131% while the drawn bank alone steps 0.0997-0.0999% at its largest.

Cause, as far as the runs show it (scratch decks, tt, extracted first resonator, nominal circuit):
the first visit at a new code carries memory of the previous code. The same sweep in a shuffled
code order left 16.4 uV rms on the odd path against 9.1 uV in code order and moved the weights;
decks that hold each of two codes for four visits read the two carries at 0.0973 and 0.0974%.
Moving the code change from the odd path's transfer phase into its sampling phase moved the weights
by less than 0.002%, so the memory is not charge switched onto the summing node mid-transfer.

Fix: the sweeps take two visits a code, a + and - pair ordered by the code's parity, and fit only
the second visit of each code, with the previous packet carried by the first fit's p and q
(rione/match.py, refine_path; tests/test_match.py holds a known-kick case). The largest step then
read 0.109, 0.105, 0.107 and 0.131% at tt, ss_cold, ss_hot and ff_cold (clean-clone CI run,
extracted). What is left (10-13 uV on the odd path against 1.5-3.8 uV on the even path, whose bank
never changes) is not traced yet; trim_step stays pending (docs/attempts/trim-step-extracted.md).

Traced later: the odd path's remainder is the other path's concurrent sample, which this plan
leaves out of the odd path's fit (match-concurrent-sample.md).

Later scratch decks showed that this memory follows the order of the input signs, not the code:
with the code held, the sweep's signs leave the same scatter (docs/notes/match-sweep-sign-order.md).
