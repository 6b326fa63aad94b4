# Match bench: the other path's sample read as the even path's gain

Failure: the nominal 32-code sweeps centred the trim at code 15.15-15.20 (tt, ss_hot, ff_cold),
read a mean step of 0.0978-0.0983% against the 0.0970% that the cell benches predict, a lowest bit
weight of 0.1015-0.1035%, decks 0.010-0.015% apart, and odd-path code visits at 10-17 uV rms
against 1-3 uV on the even path.

Cause: in the drawn array each path's input plates couple 0.023-0.028 fF into the other path's
summing plates (extracted res1_caps: input_odd_p to sum_even_p 0.0236 fF, input_even_p to
sum_odd_p 0.0278 fF, 0.0234 fF on the n side). While a path transfers, the other path's input
plate goes from vcm to the sample that it takes in the same phase, so each transfer adds -e u(n+1),
e about 0.011% of the input gain. In the modulator both paths pick up the sample that follows
their own, so the term is the same filter on both paths and makes no image. The bench's plan gives
the even and the odd visit of an item the same input: the even path's pick-up always has its own
input's sign and joins its gain (0.0114% low), while the odd path's has the next item's sign,
which scatters its visits and the bit weights.

Shown by (tt, extracted, nominal circuit, scratch decks of the bench's own functions):

| run | centre (code) | span_lo, span_hi (%) | mean step (%) | bit 0 (%) | odd visits (uV rms) |
|---|---|---|---|---|---|
| sweeps as landed | 15.204 | -1.4882, +1.5461 | 0.0979 | 0.1016 | 10.9-15.1 |
| same netlist without the five input-to-other-summing-plate capacitors | 15.426 | -1.4964, +1.5107 | 0.0970 | 0.0974 | 0.9-1.1 |
| landed sweep logs refitted with a column for the concurrent sample | 15.431 | -1.4968, +1.5102 | 0.0970 | 0.0982 | 0.9-1.2 |

Held decks of codes 15 and 16 with no trim bank on either path read the odd path 0.0107% above the
even one, and -0.0057% without the five capacitors. The refit takes e on the odd path (2.3e-5 of
the differential input, both decks) and holds it on the even path, where this plan makes it
collinear with the gain; the two paths' couplings are equal within 1% in the extraction.

What the bench does now: its sweeps run in Gray order (match-sweep-sign-order.md), so that the
visit after each fitted odd visit samples the same input as the fitted one; each path's concurrent
sample is then its own input, and both paths take the term into their gains alike, as the modulator
does. The odd visits' scatter is gone (0.6-1.4 uV rms), but the Gray-order sweeps centre the old bank
at 15.28 where the refit above puts it at 15.43: 0.14 code between two readings of one circuit, not
explained yet, against the +-0.04 code that the span rows leave (docs/design.md, R21). A plan whose
two visits of an item take independent inputs, so that the term is a column of its own on both
paths, was not built.
