Second OTA steps in transfer
* The second resonator's OTA at its feedback factor and load, after its common-mode loop has settled:
* a small DAC step of the even path 8 ns into an even phase for the linear time constant, then a
* large step of the odd path 8 ns into the next odd phase for the slew rate. The odd path's output
* and error at the ends of that phase and the one before give the DC gain. rione.blocks writes
* conditions.sp (models, cells, conditions) and schedule.sp (the steps and the transient) into the
* run folder, where ngspice runs this deck.

.include conditions.sp
.include schedule.sp

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ib ibias 0 10u

* resonator phases, 16 MHz, 100 ps edges through 50 ohm
ve e_source 0 pulse(0 {vdd} 31.75n 0.1n 0.1n 29.6n 62.5n)
vo o_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 29.6n 62.5n)
veb eb_source 0 pulse({vdd} 0 31.75n 0.1n 0.1n 29.6n 62.5n)
vob ob_source 0 pulse({vdd} 0 0.5n 0.1n 0.1n 29.6n 62.5n)
re e_source e 50
ro o_source o 50
reb eb_source eb 50
rob ob_source ob 50

* DAC levels through 50 ohm: the small step on the even path, the large one on the odd path
vsmallp smallp_source 0 pwl(0 0.9 {small_at} 0.9 {small_at + 0.1n} {0.9 - small/2})
vsmalln smalln_source 0 pwl(0 0.9 {small_at} 0.9 {small_at + 0.1n} {0.9 + small/2})
vlargep largep_source 0 pwl(0 0.9 {large_at} 0.9 {large_at + 0.1n} {0.9 - large/2})
vlargen largen_source 0 pwl(0 0.9 {large_at} 0.9 {large_at + 0.1n} {0.9 + large/2})
rsmallp smallp_source smallp 50
rsmalln smalln_source smalln 50
rlargep largep_source largep 50
rlargen largen_source largen 50

* transmission gate
.subckt bench_gate a b en enb vdd vss wn=4 wp=10
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={wp/5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* one path of a resonator
* Capacitances in fF: ci feedback, cfix input side held at vcm, cdac switched between vcm and the dac node.
.subckt bench_path inp inn outp outn vcm dacp dacn on onb off offb vdd vss ci=1000 cfix=218 cdac=200
xsump inp sump on onb vdd vss bench_gate
xsumn inn sumn on onb vdd vss bench_gate
xfbp outn fbp on onb vdd vss bench_gate wn=8 wp=20
xfbn outp fbn on onb vdd vss bench_gate wn=8 wp=20
xresetp sump vcm off offb vdd vss bench_gate
xresetn sumn vcm off offb vdd vss bench_gate
xcip sump fbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcin sumn fbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcfixp sump vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcfixn sumn vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcdacp sump platep sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xcdacn sumn platen sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xdacp platep dacp on onb vdd vss bench_gate
xdacn platen dacn on onb vdd vss bench_gate
xplatep platep vcm off offb vdd vss bench_gate
xplaten platen vcm off offb vdd vss bench_gate
cw_sump sump 0 20f
cw_sumn sumn 0 20f
.ends

* second OTA in transfer: Ci2 200 fF, Cs2 200 fF, Cdac2 80 fF as in res2
xota inp inn outp outn vcm ibias e o vdd vss ota2
xeven inp inn outp outn vcm smallp smalln e eb o ob vdd vss bench_path ci=200 cfix=200 cdac=80
xodd inp inn outp outn vcm largep largen o ob e eb vdd vss bench_path ci=200 cfix=200 cdac=80

* g-caps and comparator inputs
xgcapp outp vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xgcapn outn vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
cw_outp outp 0 20f
cw_outn outn 0 20f

* initial state
* Every capacitor starts at zero state around vcm.
.ic v(e)=0 v(o)=0 v(eb)={vdd} v(ob)={vdd} v(e_source)=0 v(o_source)=0 v(eb_source)={vdd} v(ob_source)={vdd}
.ic v(vcm)=0.9 v(smallp)=0.9 v(smalln)=0.9 v(largep)=0.9 v(largen)=0.9 v(ibias)={vdd-1.26}
.ic v(inp)=0.9 v(inn)=0.9 v(outp)=0.9 v(outn)=0.9
.ic v(xota.cmfb)=0.757 v(xota.foldp)={vdd-0.28} v(xota.foldn)={vdd-0.28} v(xota.tail)=0.3 v(xota.sinkp)=0.24 v(xota.sinkn)=0.24
.ic v(xota.vbn)=0.76 v(xota.vbp)={vdd-1.075} v(xota.vbcp)={vdd-1.39} v(xota.vbcn)=1.01
.ic v(xota.p1b)={vdd} v(xota.p2b)={vdd}
.ic v(xota.biasap)=0.757 v(xota.biasan)=0.757 v(xota.biasbp)=0.757 v(xota.biasbn)=0.757
.ic v(xota.outap)=0.9 v(xota.outan)=0.9 v(xota.outbp)=0.9 v(xota.outbn)=0.9
.ic v(xeven.sump)=0.9 v(xeven.sumn)=0.9 v(xeven.fbp)=0.9 v(xeven.fbn)=0.9 v(xeven.platep)=0.9 v(xeven.platen)=0.9
.ic v(xodd.sump)=0.9 v(xodd.sumn)=0.9 v(xodd.fbp)=0.9 v(xodd.fbn)=0.9 v(xodd.platep)=0.9 v(xodd.platen)=0.9

.options reltol=1e-5 vntol=1e-7

.control
save v(outp) v(outn) v(inp) v(inn)
run

* output and input of the OTA, differential
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
linearize output input
set wr_singlescale
set wr_vecnames
wrdata transfer.txt output input
.endc

.end
