# Match bench: the per-visit scatter is the previous phase and the previous packet

The nominal sweep's fit left 10 to 30 uV a visit, which kept the bank's steps from being read closer
than about 0.01%. The scatter is not numerical, and it is not noise: it is two terms of the transfer
that the fit did not carry.

Runs: scratch decks of the match deck at tt, 27 C, 1.8 V, nominal circuit, res1 with transmission
gates at the vcm-side switches and ota1 with its own CMFB reference (vbcm, 0.5 pF on vbn and vbcm),
as in the work tree of this note; one or two codes, 8 to 16 input visits a path; then the match
command at tt on the same cells.

| deck | change | result |
|---|---|---|
| code 16, pairs (+, -) | trtol 7 against 50 | residuals within 0.74 uV of each other, G within 0.0003%; 287 s against 170 s |
| same | read 1, 3 or 6 ns before the phase edge instead of 0.2 ns | residuals within 0.4 uV: settled |
| code 16, one sign throughout | reltol 1e-6 against 1e-5 | residuals within 0.6 uV, G within 0.0006%; 370 s against 151 s |
| code 16, one sign throughout | none | 1.7 and 1.2 uV rms (even, odd), a slow drift included |
| code 16, signs + - - + repeated | none | 17.6 and 19.3 uV rms, repeating with the sign pattern |
| codes 15 and 16 in turn, one sign | none | 7.6 and 16.0 uV rms |

Not run: method=gear, a smaller maximum step, and decks with ideal switches in place of the PWL
gate sources at the DAC and code pins.

So the error follows the history of the visits. Fitting the nominal sweep (match command at tt,
one visit a code) with three more terms,

    x(j) = -k[sign] x(j-1) + m y(j) - a u(j) + b v(j) + p u(j-1) + q v(j-1) + c[sign] + drift,

where y(j) is the amplifier's output at the end of the phase before visit j (the other path's state),
took the residuals from 20.6 and 28.2 uV rms to 3.5 and 1.7 uV:

| path | k+ | k- | m | p | q |
|---|---|---|---|---|---|
| even | 1.00804 | 1.00839 | -0.00681 | -1.6 uV | +29.2 uV |
| odd | 1.00802 | 1.00769 | -0.00674 | +7.3 uV | -56.3 uV |

(p and q per volt of the previous input and per DAC level; the DAC packet is about 0.2 V.)

- m: 0.68% of the previous phase's output enters each transfer, alike on both paths; this is the
  coupling of match-even-odd-xcoef.md, now larger. With states of a few mV it moves a visit by tens
  of microvolts. Its cause in the circuit is still not found.
- q: a memory of the path's own previous DAC packet, of opposite sign on the two paths. Whether it
  is the DAC plates' return to vcm or the bench's DAC gate sources (cleared 5 ns into the sampling
  phase) is not yet known. p is small.
- With m in the fit, k reads alike on + and - visits and on both paths (within 0.04%), so the -x(n)
  coefficients of R1 are again a property of the circuit.

Fix in the bench: the fit carries m, p and q. A memory segment of ten DAC-only visits, with its own
levels for each path and states within 0.2 V, replaces the four-visit DAC segment in every deck, so
that a path's own previous state and the previous phase's output are told apart even in the short
seeded and corner decks; the corner deck prints k+, k- and m of each path (xcoef_*, carry_*). Two
visits a code now alternate their order (+ -, then - +), so that the state no longer walks away by
the remainder b v (1 - G) each code.

Result and what is open (match command at tt, nominal circuit, 405 s of ngspice CPU): steps 0.0974%
to 0.1007% (b1 - b0), bank model residual up to 0.0056%, raw steps 0.0928% to 0.1046%. The code visits
fit to about 3 uV rms, but the memory segment's visits leave 16 and 23 uV rms (even, odd): with states
of 0.2 V on independent sequences the linear terms do not hold, and the segment pulls the shared
coefficients. The earlier sweep (four-visit DAC segment, same cells) refitted with m, p and q gave a
residual of 0.0011% and steps of 0.0980% to 0.0995% (offline refit, no new simulation). Next: keep the
four-visit DAC segment in the nominal sweep, or give the segment its own state terms.
