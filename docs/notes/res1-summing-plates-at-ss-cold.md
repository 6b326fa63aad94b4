# Summing-side sampling plates kicked out of an nmos's reach at ss_cold

At the start of each sampling phase the input-side plate of Cs_in jumps from vcm to the input (up to
1.4 V) and kicks the summing-side plate of Cs_in and Cdac (sum_even_p and its kin, where the trim
bank's bridge capacitor also ends) up to 1.18-1.46 V. That plate was held at vcm by one lvt nmos on
ea or oa (xbottom_*, 4/0.15 um). At ss, -20 C, 1.71 V the nmos has almost no overdrive above 1.0 V
(a 6/0.15 um device reads 2.1 kohm at 0.9 V, 20 kohm at 1.0 V, 400 kohm at 1.1 V), so a plate kicked
up was still 1.8-2.5 mV above vcm 1-2 ns before its phase ended, while a plate kicked down settled.
The sampled charge then depended on the input and on the size of the kick: every seeded match deck
at ss_cold was refused by the fit (31.5-299 uV rms), and the nominal circuit there drifted by 0.136%
with the code held.

Fix: each of the four plates is held by a transmission gate, the nmos on ea or oa and an lvt pmos
(4/0.35 um) on new complements eab and oab. clkgen drives eab from the even enable through its own
inverter (1.5/3 um), the same depth as the inverter before ea's driver, so the pmos opens one stage
(42.6 ps at tt, 51 ps at ss_cold, clkgen bench, complement_lead_ps) before the nmos, and ea's nmos
still sets the sampling instant. Both paths' drivers are alike, so the even/odd skew is unchanged
(skew_ps 0.1 at tt, 0 at ss_cold).

The pmos's channel charge goes onto the plate while the nmos is still on, in a 40-50 ps window that
is short against the plate's time constant, so most of it stays: the plates read 0.66-1.15 mV off vcm
at the moment ea or oa is a quarter down (scratch match run at ss_cold, two seeds). The plate sits at
vcm at that moment, so this charge does not depend on the input: it is a common-mode offset of each
sample and a differential offset by the pmos's mismatch, both of which the loop takes as offsets.
The match bench therefore prints each path's plate error just before the edge, at the clk edge that
ends the sampling phase (plate_even_uv, plate_odd_uv and one pair for each deck), which shows what the
kick leaves.

Measured after the fix: see docs/attempts/match-drift-ss-cold.md, attempt 4.

Not changed: the summing-side plates of the 8 fF Cg capacitors (gplus_*_right, gminus_*_right) keep
a minimum lvt nmos alone on epa, ema, opa or oma. Their input plates jump from vcm to x2, which sits
within about +-0.35 V of vcm, so a kick there stays below the 1.46 V of the Cs_in plates, but it was
not measured; a transmission gate there needs the complements of the four signed advanced phases.
g is 0.8% of the loop and spreads only the noise-transfer zeros, so an error of a fraction of g moves
no image; the design guide keeps it as a known hazard.

