# Model: the -x(n) coefficient is not resolved per path

The first cut of the model took each path's -x(n) coefficient k1 from its own match fit, the mean of
the fit's k on + and - visits. On seed 1 at tt (search deck, then a held-code deck at the same
conditions, extracted first resonator, scratch run of `python3 -m rione.match` with the block figures
held fixed) the held-code deck gave k = 1.0061 on the even path and 1.0034 on the odd path, and the
model read the image at -52.8 dBc before trim and -54.8 dBc after, with a peak SNDR of 53.2 dB and
a model code two codes from the match bench's.

## Cause

The image of the loop is very sensitive to a difference of k between the paths: in the ideal loop
with equal input gains, k = 1.0061 and 1.0034 give -52.6 dBc, while k = 1.0034 on both gives -68.9 dBc
and k = 0.999 on both -72.8 dBc. The match decks do not measure that difference. The memory segment
drives the two paths to opposite states, so the other path's state y(j) is close to -x(j-1) wherever
the state is large, and the fit's k and its carry m of the other path's state are nearly collinear:
only k + m is set by the deck. The same tt decks (scratch `signoff sim signoff/rione.toml match
--corner tt --samples 2`) read k + m as follows.

| deck | even k, m, k + m | odd k, m, k + m |
|---|---|---|
| nominal sweep, codes 0-16 | 1.0055, -0.0059, 0.9996 | 0.9998, -0.0112, 0.9886 |
| nominal sweep, codes 31-15 | 1.0054, -0.0058, 0.9996 | 1.0015, -0.0094, 0.9921 |
| seed 1, search | 1.0064, -0.0059, 1.0005 | 1.0057, -0.0056, 1.0001 |
| seed 2, search | 1.0049, -0.0047, 1.0002 | 1.0061, -0.0037, 1.0024 |

The two decks of one sweep on one die read the odd path's k + m 0.35% apart, so a difference between
the paths of a few tenths of a percent is within the decks' scatter.

## Fix

The model takes k + m of each path's fit (the coefficient the deck does set) and keeps their mean on
both paths (rione/fill.py), so that the scatter of the fit does not become an image. The match bench
prints each path's k + m at the corner (kept_even, kept_odd) beside the model's k1. A difference of k
between the paths, if the circuit has one, is therefore not in the model's image; reading it needs a
segment that drives the paths to states in quadrature, which the deck does not have yet. This stays
open in the review table.
