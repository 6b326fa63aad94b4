# Match bench: steps lost in the fit's scatter after the switch resizing

With res1's vcm-side and Ci1 output-side switches made larger lvt devices, the 32-code sweep (two
visits a code, random magnitudes and orders) read steps of 0.068% to 0.129% for a bank whose steps
are near 0.098%, and each path's fit left 16 to 18 uV rms (match command at tt, nominal circuit:
step_max_pct 0.12909, step_min_pct 0.06816). Extra terms in the previous state
(x^2, x^3) took the even path's rms from 17.9 to 10.4 uV: part of the error follows the state.

Fix, in two parts:
- Null visits. Every input visit samples u = +-1 V and fires the DAC of the same sign, so that
  x(j) = -k x(j-1) - a u + b v stays within about 12 mV of zero and each code is read from
  b v (1 - G) at the same state as every other code.
- Bank model. The sweep gives one visit a code (sign from the code's parity, which is orthogonal
  to the offset and to the five bits) and the odd path's input coefficient is fitted as
  a0 + sum w_i bit_i over all 32 codes. The bench prints the weights, the largest departure of a
  code from the model (bank_fit_residual_max_pct) and the raw figures of each code
  (span_*_raw_pct, step_*_raw_pct).

What is left: the first sweep of this kind (match command at tt, nominal circuit) still left
9 to 12 uV rms with the state near zero, on the even path too, whose gain does not change: this
part
does not follow the state or the code. Fitted steps read 0.0914% to 0.1130%, raw steps 0.0817% to
0.1279%, and the bank model's largest residual was 0.0098%. The steps are not yet resolved to
0.001%: see match-even-odd-xcoef.md for the coupling that a part of it may be.
