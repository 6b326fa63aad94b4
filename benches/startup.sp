Rione common-mode start-up from both rails
* The mod bench's power-up and reset on the whole modulator, twice: one copy with both OTAs' outputs
* and CMFB control nodes started at vdd, the other at vss.

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice
.include $ROOT/cells/quant.spice
.include $ROOT/cells/rione.spice

* Copies under test, trim at the untrimmed default (code 16)
Xhigh vdd 0 inphigh innhigh vrefp vrefn vcm ibiashigh clkhigh rsthigh 0 0 0 0 vdd dphigh dnhigh rione
Xlow vdd 0 inplow innlow vrefp vrefn vcm ibiaslow clklow rstlow 0 0 0 0 vdd dplow dnlow rione

* Supply, and references through 10 ohm, shared
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.4
Rrefp refp_source vrefp 10
Vrefn refn_source 0 0.4
Rrefn refn_source vrefn 10
Vcm cm_source 0 0.9
Rcm cm_source vcm 10

* Bias, input, clock, reset and loads: one set a copy, as in the mod bench
Ibiashigh ibiashigh 0 20u
Vinphigh sinphigh 0 sin(0.9 0.25 8.25meg)
Vinnhigh sinnhigh 0 sin(0.9 -0.25 8.25meg)
Rinphigh sinphigh inphigh 100
Rinnhigh sinnhigh innhigh 100
Vclkhigh sclkhigh 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
Rclkhigh sclkhigh clkhigh 50
Vrsthigh srsthigh 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rrsthigh srsthigh rsthigh 50
Cdphigh dphigh 0 20f
Cdnhigh dnhigh 0 20f

Ibiaslow ibiaslow 0 20u
Vinplow sinplow 0 sin(0.9 0.25 8.25meg)
Vinnlow sinnlow 0 sin(0.9 -0.25 8.25meg)
Rinplow sinplow inplow 100
Rinnlow sinnlow innlow 100
Vclklow sclklow 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
Rclklow sclklow clklow 50
Vrstlow srstlow 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rrstlow srstlow rstlow 50
Cdplow dplow 0 20f
Cdnlow dnlow 0 20f

* Power-up state
* The supply and references start at their values, so that no node is kicked at t = 0 and each copy
* starts where its .ic puts it; every other node starts at 0 V, as in the mod bench.
.ic v(vdd)={vdd} v(vrefp)=1.4 v(vrefn)=0.4 v(vcm)=0.9 v(refp_source)=1.4 v(refn_source)=0.4 v(cm_source)=0.9
.ic v(xhigh.x1p)={vdd} v(xhigh.x1n)={vdd} v(xhigh.xres1.xamplifier.cmfb)={vdd}
.ic v(xhigh.x2p)={vdd} v(xhigh.x2n)={vdd} v(xhigh.xres2.xota.cmfb)={vdd}
.ic v(xlow.x1p)=0 v(xlow.x1n)=0 v(xlow.xres1.xamplifier.cmfb)=0
.ic v(xlow.x2p)=0 v(xlow.x2n)=0 v(xlow.xres2.xota.cmfb)=0

.save v(vdd) v(xhigh.x1p) v(xhigh.x1n) v(xhigh.x2p) v(xhigh.x2n) v(xlow.x1p) v(xlow.x1n) v(xlow.x2p) v(xlow.x2n)
* KLU: the same solution as Sparse, 1.7 times faster on this circuit
* No device bypass: with it, cm1 read 22.03 mV against 21.26 mV on this deck at tt (reltol 1e-3)
.options klu
* Largest step 1 ns: against 0.1 ns on this deck at tt (extracted), cm1 21.26 against 21.23 mV and
* cm2 13.71 against 13.75 mV (worst error of the window, phase-edge dips included); 2.6 times less CPU
.tran 0.1n 2.0u 0 1n uic

.control
set num_threads=1
run
* Outputs of each copy at every time point; rione.common_mode takes their common mode
echo "window_start_us = 1.5"
echo "window_end_us = 2.0"
let supply = v(vdd)
let x1phigh = v(xhigh.x1p)
let x1nhigh = v(xhigh.x1n)
let x2phigh = v(xhigh.x2p)
let x2nhigh = v(xhigh.x2n)
let x1plow = v(xlow.x1p)
let x1nlow = v(xlow.x1n)
let x2plow = v(xlow.x2p)
let x2nlow = v(xlow.x2n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply x1phigh x1nhigh x2phigh x2nhigh x1plow x1nlow x2plow x2nlow
.endc
.end
