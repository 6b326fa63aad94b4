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
