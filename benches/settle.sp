First OTA largest-step settling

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

* dac levels of the even path
* The levels move during the odd phase before the measured even phase, while the plates sit at vcm.
.param tdac=266n
vdacp dacp_source 0 pwl(0 0.9 {tdac} 0.9 {tdac+0.1n} 0.4)
vdacn dacn_source 0 pwl(0 0.9 {tdac} 0.9 {tdac+0.1n} 1.4)
rdacp dacp_source dacp 50
rdacn dacn_source dacn 50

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

* sampling load of the next stage
.subckt bench_load outp outn vcm on onb vdd vss c=200
xgatep outp platep on onb vdd vss bench_gate
xgaten outn platen on onb vdd vss bench_gate
xcp platep vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
xcn platen vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
.ends

* first OTA in transfer
* The odd path holds x = +0.5 V and the even path x = -0.3 V; a full dac packet takes the even path to -0.5 V.
xota inp inn outp outn vcm ibias e o vdd vss ota1
xeven inp inn outp outn vcm dacp dacn e eb o ob vdd vss bench_path ci=1000 cfix=218 cdac=200
xodd inp inn outp outn vcm vcm vcm o ob e eb vdd vss bench_path ci=1000 cfix=218 cdac=200
xloade outp outn vcm e eb vdd vss bench_load c=200
xloado outp outn vcm o ob vdd vss bench_load c=200
cw_outp outp 0 20f
cw_outn outn 0 20f

* initial state
.ic v(e)=0 v(o)=0 v(eb)={vdd} v(ob)={vdd} v(e_source)=0 v(o_source)=0 v(eb_source)={vdd} v(ob_source)={vdd}
.ic v(vcm)=0.9 v(dacp)=0.9 v(dacn)=0.9 v(ibias)={vdd-1.26}
.ic v(inp)=0.9 v(inn)=0.9 v(outp)=0.9 v(outn)=0.9
.ic v(xota.cmfb)=0.757 v(xota.foldp)={vdd-0.28} v(xota.foldn)={vdd-0.28} v(xota.tail)=0.3 v(xota.sinkp)=0.24 v(xota.sinkn)=0.24
.ic v(xota.vbn)=0.76 v(xota.vbp)={vdd-1.075} v(xota.vbcp)={vdd-1.39} v(xota.vbcn)=1.01
* An initial value on xota.replica_fold stalls the first step of the extracted OTA1 at some corners.
.ic v(xota.vbcm)=0.76 v(xota.replica_tail)=0.3 v(xota.replica_sink)=0.24
.ic v(xota.p1b)={vdd} v(xota.p2b)={vdd}
.ic v(xota.biasap)=0.757 v(xota.biasan)=0.757 v(xota.biasbp)=0.757 v(xota.biasbn)=0.757
.ic v(xota.outap)=0.9 v(xota.outan)=0.9 v(xota.outbp)=0.9 v(xota.outbn)=0.9
.ic v(xeven.sump)=0.9 v(xeven.sumn)=0.9 v(xeven.fbp)=1.05 v(xeven.fbn)=0.75 v(xeven.platep)=0.9 v(xeven.platen)=0.9
.ic v(xodd.sump)=0.9 v(xodd.sumn)=0.9 v(xodd.fbp)=0.65 v(xodd.fbn)=1.15 v(xodd.platep)=0.9 v(xodd.platen)=0.9
.ic v(xloade.platep)=0.9 v(xloade.platen)=0.9 v(xloado.platep)=0.9 v(xloado.platen)=0.9

.options reltol=1e-4

.control
save v(outp) v(outn)

* run from the initial state, keep the measured even phase
* The first step from the initial state needs a 1 ps start: with 10 ps it did not converge at ff, 85 C,
* 1.71 V on the extracted OTA1 with its replica reference.
tran 1p 312n 279n 10p uic

* waveform for the settling measurement
echo "phase_start_ns = 281.8"
echo "phase_end_ns = 311.3"
let x = v(outp) - v(outn)
linearize x
set wr_singlescale
set wr_vecnames
wrdata settle.txt x
.endc

.end
