# Trim span on the extracted first resonator: attempts

trim_low and trim_high need the odd path's gain at codes 0 and 31 to reach -1.5% and +1.5% against
the even path, at every corner, and bank_step needs the drawn bank's largest step to stay at most
0.1% of 30 kit-model units. With the odd banks' half unit idle (the paths match at code 15.5 by unit
counts), both hold only if 15.5 x (in-loop step) >= 1.5% + |centre| while the bank's own step stays
under 0.1%.

| attempt | change | bank step (drawn bank alone) | in the loop | kept |
|---|---|---|---|---|
| 1 | the bank's resets and idle switches as transmission gates and one whole idle unit on the bridge node (docs/notes/trimbank-bridge-attenuation.md) | 0.0990% mean at every corner, extracted | predicted 0.0955% against the drawn Cs_in, whose wiring adds 3.7% | yes |
| 2 | one via3 at a corner of every trim unit and guarded top-plate trunks, so a drawn unit carries 1.0-1.5% over the model (docs/notes/layout-unit-excess-*.md); bridge collar to hold the step over corners | 0.0997-0.0999% (largest), every corner | predicted 0.0970%, span 1.501-1.505% | yes |
| 3 | both, measured in the modulator's first resonator (match bench, extracted) | as above | nominal circuit, CI run: code 0 at -1.460% and code 31 at +1.519% at tt (-1.387 and +1.610% at ss_cold), centre at code 15.19 (14.34 at ss_cold); on seed 2 at tt -1.539 and +1.419%, centre at 16.1 | measured |
| 4 | the half pair's outer plate 2.5 um wide and the bridge collar's run over the tab 0.75 um, so that the drawn replica holds 15.46-15.49 units where two units in series held 15.37-15.41 (docs/notes/trimbank-half-unit-middle-node.md); the bench's reading of the other path's concurrent sample as the even path's gain traced (docs/notes/match-concurrent-sample.md), not fixed in the bench | mean 0.09946-0.09982%, largest 0.09962-0.09994% (before 0.09952-0.09981%, 0.09967-0.09993%) | as the bench fits, tt: -1.4961 / +1.5371%, centre 15.29 (before -1.4882 / +1.5461%, 15.20); with the concurrent sample fitted out: -1.5047 / +1.5011% (tt), -1.5009 / +1.5072% (ss_hot), -1.5038 / +1.5014% (ff_cold), centre 15.52, 15.47, 15.51, mean step 0.0969-0.0970% | yes; trim_low is met only once the bench fits the concurrent sample |

What the third row shows: the loop's mean step is 0.0956% at tt, 1.4% below the prediction of the
two cell benches, and an even/odd offset that neither cell shows alone (the array's own ratio is
0.00000%, caps_centre) moves the centre by up to a step and changes with the die and the corner.
With the bank's step held under 0.1% of 30 model units, 15.5 in-loop steps reach at most about 1.50%,
so any centre offset leaves one of the two rows short: trim_low on the nominal circuit. It stays
pending with its best figure until the offset's cause is found at the resonator level.

Measured again with the sweep of two visits a code, the second fitted (docs/attempts/trim-step-extracted.md,
attempt 2), in the clean-clone CI run of this code: code 0 at -1.489, -1.410, -1.487 and -1.452%
and code 31 at +1.534, +1.618, +1.534 and +1.538% (tt, ss_cold, ss_hot, ff_cold), mean step 0.0965
to 0.0977%, centre at code 15.27, 14.44, 15.26 and 15.06. The centre's offset is still what leaves
trim_low short; the row stays pending with these figures.

With the two-deck sweep (docs/notes/ci-time-split-sweep.md), clean-clone CI run of commit ee4970f:
code 0 at -1.488, -1.414, -1.488 and -1.483% and code 31 at +1.546, +1.633, +1.545 and +1.551% (tt,
ss_cold, ss_hot, ff_cold), mean step 0.0978 to 0.0983%, centre at code 15.20, 14.39, 15.20 and
15.15. The centre's offset still leaves trim_low short; the row stays pending with these figures.

Attempt 4. Two terms made the offset. The even path's half unit read 0.39 of a unit on the drawn
bank (its middle node carries about 4 fF of wiring), and the match bench read a coupling of
0.023-0.028 fF from each path's input plates to the other path's summing plates as the even path's
gain, although in the modulator it adds the same -e u(n+1) to both paths. The second term is
-0.18 to -0.27 code of centre, +0.8 to +0.9% of mean step and the odd path's 10-17 uV of scatter;
it is the bench's, and its fit (rione/match.py) is not changed here. Better: the centre moves up by
0.083-0.090 code at tt, ss_hot and ff_cold (the replica alone by 0.084 at ss_cold); as the bench fits now, span_lo at tt goes from -1.4882 to
-1.4961% (ss_hot -1.4876 to -1.4948%, ff_cold -1.4831 to -1.4916%); with the concurrent sample
fitted out of the same sweeps, 15.5 x step - 1.5 - |centre| goes from -0.0032, -0.0063 and
-0.0049% to +0.0011, +0.0009 and +0.0014% (tt, ss_hot, ff_cold), and the largest step reads
0.0978-0.0979%. Worse: span_hi falls by 0.009% (tt +1.5461 to +1.5371% as the bench fits, +1.5102
to +1.5011% fitted out, 0.0011% above the limit); the bank's largest step at ff_cold goes from
0.09993 to 0.09994% and its mean at tt and ss falls by 0.03-0.06% of itself; the schematic's
replica now reads 15.566 units; the half pair's outer plate is not of the unit's geometry. Runs:
match at tt before (326 s of ngspice CPU) and after (263 s); the bench's two sweep decks alone at
ss_hot (230 s) and ff_cold (252 s) after; ss_cold not run (R28). trim_low stays pending until the
bench fits the concurrent sample; then every margin is about 0.001%.

Attempt 4 with the other changes of the same landing (the sweeps in Gray order with 20 codes a deck,
docs/attempts/trim-step-extracted.md, and the summing plates' transmission gates of R28), whole match
bench on the nominal circuit, `signoff sim signoff/rione.toml match --corner C --samples 0`:

| figure (tt / ss_cold / ss_hot / ff_cold) | attempt 4, whole bench |
|---|---|
| span_lo_pct | -1.4935 / -1.4928 / -1.4914 / -1.4925 |
| span_hi_pct | 1.5148 / 1.5146 / 1.5182 / 1.5151 |
| centre_code | 15.39 / 15.39 / 15.36 / 15.38 |
| mean step (%) | 0.0970 / 0.0970 / 0.0971 / 0.0970 |

What is left, and why it stays out of reach with this bank: with the bank's largest step held under
0.1% of 30 kit-model units (bank_step, met at 0.09994% at ff_cold), the loop steps 0.0970% on
average, so 15.5 steps reach 1.504%: both span rows hold only while the centre sits within 15.46 to
15.54, a window of +-0.04 code (+-0.004%). The bench reads the centre at 15.36-15.39. Two readings
of the same circuit disagree by more than that window: the Gray-order sweeps (the bench) and a refit
of the former sweeps with a column for the other path's concurrent sample, or the same netlist
without the five coupling capacitors, put the old bank's centre at 15.28 and 15.43 respectively. No
re-centring of the replica is taken on a reading whose own uncertainty is three times the window;
trim_low stays pending with its best figure, -1.4961% (tt, the former sweeps with the wider half
plate) and -1.4935% as the bench reads now. A wider window needs a larger in-loop step, which the
bank's locked step row does not allow.

In the clean-clone CI run of commit f03aee8: span_lo -1.4922 / -1.4898 / -1.4894 / -1.4933% and
span_hi 1.5159 / 1.5164 / 1.5187 / 1.5167% (tt / ss_cold / ss_hot / ff_cold), centre at code 15.38,
15.36, 15.35 and 15.38, mean step 0.0970-0.0971%. trim_low stays pending with these figures.
