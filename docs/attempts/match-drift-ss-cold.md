# Path mismatch drift at ss_cold: attempts

match_after needs |G_odd/G_even - 1| <= 0.1% at every corner with the code chosen at 27 C and
1.8 V on the same die and held; the plan allows 0.04% of drift between the two conditions. In the
first landing, code 16 moved from about 0.1% to 1.1% at ss_cold on some dies.

Each attempt below was run on the schematic with the seeded run of the match bench (sample 4 of
`signoff sim signoff/rione.toml match --corner ss_cold --schematic --samples 4`), the corner deck
repeated by hand with the change in a scratch copy of the first resonator. The code chosen at 27 C
was 16 on each of samples 1 to 4, at -0.015% on sample 4.

| attempt | change | code 16 at ss_cold, sample 4 | drift | kept |
|---|---|---|---|---|
| 1 | the bank's bridge and half-unit resets and its idle far-plate switches as transmission gates (docs/notes/trimbank-idle-plates-at-ss-cold.md); the bank's own bench then is monotonic at ss_cold | 0.090% | 0.105% | yes: it mends the bank |
| 2 | the summing-side switches of each crossed Ci1 as transmission gates (lvt pmos, 12/0.35 um) | 0.169% | 0.184% | no |
| 3 | the input-side plates' return switches to vcm at twice the width | 0.089% | 0.104% | no |

The 1.1% of the first landing is gone (attempt 1 and the bench's reset start); 0.1% of drift is
left on some dies. What the fits show at ss_cold: on the even path the visits of the - sign that
carry an input leave +270 to +310 uV of residual, and its - visits without input -40 to -160 uV,
while the + visits stay within +-70 uV; at tt every visit leaves about 1 uV. The phase edges of e,
ep and em (and o, op, om) were within 20 ps of each other in the same deck, so the phases are not
the cause. Not yet examined: the right-side Ci1 switches at the OTA outputs and the OTA's own gain
at ss_cold with the common mode of the - visits. The row stays pending with its best figure.

## With the first resonator extracted

Scratch runs of the held-code corner deck (codes 15 and 16, four visits each) of seed 1 at ss_cold,
on the netlists and header of the last CI run:

| change | even / odd code visits | code 15 at ss_cold | code 16 at ss_cold |
|---|---|---|---|
| as in the CI run | 35.0 / 104.0 uV | -0.1078% | +0.0306% |
| the code changed in the odd path's sampling phase (now the bench's) | 35.2 / 102.3 uV | -0.1075% | +0.0298% |
| that, and a reset of 40 clock periods in place of 9 | 34.7 / 104.2 uV | -0.1103% | +0.0300% |
| the fit of the visits that follow one at the same code (offline, same deck) | 30.6 / 62.2 uV | -0.0920% | -0.0010% |

At 27 C the same die reads -0.0423% at code 15 and +0.0603% at 16. Neither the reset's length nor
the code change moves the deck, so the misfit is neither a start-up still settling nor the kick of
a code change. In the first fit every visit without an input fits within 2 uV while the visits
with an input leave -190 to +235 uV; at ss_hot and ff_cold the same deck leaves 1 to 18 uV. The
misfit changes from die to die (seed 3: 234 uV on the even path, 18 uV on the odd) while the
nominal circuit's 32-code deck at ss_cold leaves 3 uV: it grows with the die's mismatch. A common
mode that moves with the input and turns into a differential error through the die's mismatch
would do that, and OTA1's common mode is the row that misses at ss_cold (cmfb_ota1); that link is
a reading of these runs, not a measured cause.

In the clean-clone CI run of commit ee4970f, whose nominal sweep runs as two decks side by side
(docs/notes/ci-time-split-sweep.md), the nominal circuit at ss_cold reads 0.059% after trim and a
drift of 0.136% with the code held; the 8 seeded corner decks are refused as before (31.5 to 299 uV
rms), the seeded searches at 27 C being the same decks as before.

## Attempt 4: the summing-side sampling plates held by transmission gates

Cause (R28): at the start of each sampling phase the input plate's jump kicks the summing-side plate of
Cs_in and Cdac to 1.18-1.46 V, where its lvt nmos alone is nearly off at ss_cold, so plates kicked up
were still 1.8-2.5 mV above vcm near the end of the phase while plates kicked down settled; the sampled
charge depended on the input and on the kick (docs/notes/res1-summing-plates-at-ss-cold.md).

Change: each of the four plates (both paths, both sides, where the trim bank's bridge capacitor also
ends) held by a transmission gate, the nmos on ea or oa and a 4/0.35 um lvt pmos on the new complements
eab and oab from clkgen, which open one stage (42.6 ps at tt, 51 ps at ss_cold) before the nmos, so that
the nmos still sets the sampling instant.

Run: `signoff sim signoff/rione.toml match --corner ss_cold --samples 8` (the nominal circuit and 8
seeded dies, extracted first resonator), before any other change of this landing.

| figure at ss_cold | before (CI run of commit e3ddde7) | attempt 4 |
|---|---|---|
| seeded corner decks the fit refuses | 8 of 8 (31.5-299 uV rms) | none (code visits 0.8-7.6 uV rms even, 5.6-9.6 uV odd) |
| plate error as sampling ends, worst of a run | up to 2.5 mV (odd plate, seed 1, from saved nodes) | 1.2-3.4 uV |
| match_after, worst of 8 seeds | no value | 0.052% (0.0025-0.052%) |
| drift_max_pct, seeded dies | no value | 0.0055-0.012% |
| drift_max_pct, nominal circuit | 0.136% | 0.045% |
| image_after (model), worst of 8 seeds | no value | -69.6 dBc |
| sndr (model), worst of 8 seeds | no value | 54.1 dB |
| nominal centre code | 14.39 | 15.22 |

match_after, image_after and sndr are met at ss_cold with this change. The nominal circuit's drift of
0.045% against the plan's 0.04% is a difference of two readings of different decks (the 27 C search of
one visit a code against the corner's 32-code sweep), each good to about 0.01% (R26); the seeded dies,
whose corner deck holds their codes four visits each, drift by at most 0.012%.

In the clean-clone CI run of commit f03aee8, with the rest of that landing (OTA1's replica CMFB
reference, the quantizer's stiffer ladder, the sweeps in Gray order): every seeded corner deck is
accepted at every corner; match_after reads at worst 0.055, 0.059, 0.053 and 0.043% (tt, ss_cold,
ss_hot, ff_cold, 8 seeds), met; drift_max_pct on the seeded dies 0.016-0.043% at ss_cold, 0.015-0.042%
at ss_hot and 0.004-0.015% at ff_cold, and 0.047% on the nominal circuit at ss_cold, against the plan's
0.04% (printed, no row). The seeded dies at ss_cold drifted by at most 0.012% before OTA1's reference
changed (the scratch run above), so the larger drift goes with OTA1's heavier CMFB capacitors; it is
not traced further here. The plates read 0.3-4.1 uV off vcm as each sampling ends on every die.
