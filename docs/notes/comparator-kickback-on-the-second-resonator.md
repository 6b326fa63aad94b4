# Comparator kickback set the second OTA's common-mode error

After the bias fix (cmfb-reference-on-the-tail-gate.md) OTA2's error stayed at about 68 mV in a scratch
copy of the mod deck at tt. Its worst points sit at the rising clk edge (down by about 45 mV, before the
phase ends) and at the falling clk edge (up): the two StrongARM comparators on x2p and x2n discharge
their tails and reset their drains, and each input gate (5 um x 0.45 um, two comparators) couples about
8 fC onto each output. The OTA's common-mode loop cannot answer within the edge, so only capacitance on
the outputs divides the kick. This is also why the common mode at the phase ends read low in the whole
modulator: the ends come after the strobe.

Tried and not kept (scratch deck at tt, 1.1 to 1.3 us):
- 200 fF from each output to vss: 33 mV.
- 400 fF: 21 mV, but the unity-gain frequency fell from 266 to 108 MHz (stab at tt).

Fix: 800 fF from each output to vss, with the OTA's currents, devices and CMFB capacitors doubled (the
first OTA's sizes), so the unity-gain frequency stays near 136 MHz (stab at tt) and the kick near 10 mV.
Scratch deck at tt: 13.4 mV; startup bench: cm2_err_mv 14.09 (tt), 21.45 (ss_cold), 16.87 (ss_hot),
16.61 (ff_cold). The cost is about 0.36 mW and 1.6 pF of MIM; the mod bench at tt reads notch 24.2 dB
against 29.6 dB before, tone -5.91 dBFS against -5.7, swings 0.39 V against 0.38.

A comparator with less kickback (a preamplifier or input isolation in quant) would let OTA2 return to
its first-cut size.
