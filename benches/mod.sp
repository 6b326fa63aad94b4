Rione whole modulator at -6 dBFS
* Power-up at full supply (uic), reset until 1 us, 2 us start-up window, 32 warm-up cycles, then the
* 128-cycle record that rione.modpost demodulates.

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice
.include $ROOT/cells/quant.spice
.include $ROOT/cells/rione.spice

* Device under test, trim at the untrimmed default (code 16)
Xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst 0 0 0 0 vdd dp dn rione

* Supply, references through 10 ohm as a reference buffer and its wiring, and bias
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.4
Rrefp refp_source vrefp 10
Vrefn refn_source 0 0.4
Rrefn refn_source vrefn 10
Vcm cm_source 0 0.9
Rcm cm_source vcm 10
Ibias ibias 0 20u

* Input: 8.25 MHz, 0.5 V differential peak, through 2 x 100 ohm
Vinp sinp 0 sin(0.9 0.25 8.25meg)
Vinn sinn 0 sin(0.9 -0.25 8.25meg)
Rinp sinp inp 100
Rinn sinn inn 100

* 32 MHz clock with 100 ps edges through 50 ohm; reset through 50 ohm
Vclk sclk 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
Rclk sclk clk 50
Vrst srst 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rrst srst rst 50

* Output loads
Cdp dp 0 20f
Cdn dn 0 20f

.save v(vdd) v(refp_source) v(refn_source) v(cm_source) v(clk) v(dp) v(dn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp) i(vrefn) i(vcm)
* KLU: the same solution as Sparse, 1.7 times faster on this circuit
* bypass (a device whose terminals moved less than the tolerances keeps its last evaluation): on
* 1.6 us of this deck at tt with the 1 ns step, the same 32 decisions, the power within 0.006% and x1
* within 0.6 mV; 1.29 times less CPU
.options klu bypass=1
* Largest step 1 ns: against 0.2 ns on 1.6 us of this deck at tt (extracted), the same 32 decisions
* on both outputs, the power within 0.004%, x1 within 0.6 mV; 1.46 times less CPU. Over the whole
* deck with bypass, the record's first 79 of 128 decisions are those of the 0.2 ns run, after which
* the loop takes another path, as after any change of the numerics (tt: tone -5.89 against
* -6.11 dBFS, notch 27.3 against 28.9 dB, swings 0.418 and 0.421 against 0.419 and 0.445 V)
.tran 0.1n 7.03u 2u 1n uic

.control
set num_threads=1
run
* Power over the 128-cycle record
let supply = -(v(vdd)*i(vdd) + v(refp_source)*i(vrefp) + v(refn_source)*i(vrefn) + v(cm_source)*i(vcm))
meas tran power_w avg supply from=3u to=7u
let power_mw = power_w*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata mod.dat v(clk) v(dp) v(dn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
