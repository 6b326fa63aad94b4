# Stab and settle benches: the first step from the initial state

Failure: at the crossing ff, 85 C, 1.71 V (`signoff sim sweeps/crossed.toml stab --corner
ff_hot_low_supply`) the stab bench stopped at its first time step, "Timestep too small" at 0.1 ps on
a pmos cascode finger of the extracted OTA1, so it read no phase margin there. After OTA1's replica
CMFB reference went in, the settle bench stopped the same way at the same crossing.

Cause: both benches start from .ic values with uic, which are near but not at the circuit's state;
at this crossing Newton did not converge on the first step that a 10 ps tstep gives. In a scratch copy
of the stab deck the same start converged with a tstep of 1 or 2 ps. A start from an operating point
was tried before and not taken: it left OTA2's output common mode 27.2 mV from vcm at tt.

Fix: `tran 1p ...` in both benches, with the same initial state, uic and 10 ps largest step, so the
stab bench's common-mode and saturation checks (R7) see the same start. The record is then on a
1 ps grid; the phase-margin fit reads it every 10 ps (rione/phase_margin.py, FIT_INTERVAL), since a
prediction fit over finely interpolated samples sees almost no curvature, and
tests/test_phase_margin.py checks that 1 ps and 10 ps records of the same step give the same margin.
The settling time interpolates its band exit on any grid. The locked corners read the same margins
as with the 10 ps start (pm1 76.9, 68.0, 77.0, 76.1 deg and pm2 85.7, 84.8, 86.4, 85.5 deg with the
former OTA1 reference; `signoff sim signoff/rione.toml stab --corner C --samples 0`), and both benches
start at all six crossings (docs/crossed.md).
