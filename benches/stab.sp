OTA small-step stability

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ib1 ibias1 0 10u
ib2 ibias2 0 10u

* resonator phases, 16 MHz, 100 ps edges through 50 ohm
ve e_source 0 pulse(0 {vdd} 31.75n 0.1n 0.1n 29.6n 62.5n)
vo o_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 29.6n 62.5n)
veb eb_source 0 pulse({vdd} 0 31.75n 0.1n 0.1n 29.6n 62.5n)
vob ob_source 0 pulse({vdd} 0 0.5n 0.1n 0.1n 29.6n 62.5n)
re e_source e 50
ro o_source o 50
reb eb_source eb 50
rob ob_source ob 50

* step sources
* The step comes 8 ns into the fifth even phase, after the CMFB has settled from its initial state.
.param tstep=289.75n step1=0.5 step2=0.25
vstep1p step1p_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1n} {0.9-step1/2})
vstep1n step1n_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1n} {0.9+step1/2})
vstep2p step2p_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1n} {0.9-step2/2})
vstep2n step2n_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1n} {0.9+step2/2})
rstep1p step1p_source step1p 50
rstep1n step1n_source step1n 50
rstep2p step2p_source step2p 50
rstep2n step2n_source step2n 50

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
xota1 inp1 inn1 outp1 outn1 vcm ibias1 e o vdd vss ota1
xeven1 inp1 inn1 outp1 outn1 vcm step1p step1n e eb o ob vdd vss bench_path ci=1000 cfix=218 cdac=200
xodd1 inp1 inn1 outp1 outn1 vcm vcm vcm o ob e eb vdd vss bench_path ci=1000 cfix=218 cdac=200
xload1e outp1 outn1 vcm e eb vdd vss bench_load c=200
xload1o outp1 outn1 vcm o ob vdd vss bench_load c=200
cw_outp1 outp1 0 20f
cw_outn1 outn1 0 20f

* bias replicas of OTA1's signal-path devices
* OTA1 is simulated from its extraction, whose devices have no schematic names to probe. Each replica
* is one finger of a signal-path device whose terminals copy that device's nodes through unity
* buffers of the bench, so that it loads nothing and reports the same vdsat.
ed_in1 replica_d_in1 0 xota1.foldn 0 1
eg_in1 replica_g_in1 0 inp1 0 1
es_in1 replica_s_in1 0 xota1.tail 0 1
xreplica_in1 replica_d_in1 replica_g_in1 replica_s_in1 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ed_in2 replica_d_in2 0 xota1.foldp 0 1
eg_in2 replica_g_in2 0 inn1 0 1
es_in2 replica_s_in2 0 xota1.tail 0 1
xreplica_in2 replica_d_in2 replica_g_in2 replica_s_in2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ed_tail replica_d_tail 0 xota1.tail 0 1
eg_tail replica_g_tail 0 xota1.vbn 0 1
es_tail replica_s_tail 0 0 0 1
xreplica_tail replica_d_tail replica_g_tail replica_s_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ed_src1 replica_d_src1 0 xota1.foldn 0 1
eg_src1 replica_g_src1 0 xota1.vbp 0 1
es_src1 replica_s_src1 0 vdd 0 1
xreplica_src1 replica_d_src1 replica_g_src1 replica_s_src1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_src2 replica_d_src2 0 xota1.foldp 0 1
eg_src2 replica_g_src2 0 xota1.vbp 0 1
es_src2 replica_s_src2 0 vdd 0 1
xreplica_src2 replica_d_src2 replica_g_src2 replica_s_src2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_cp1 replica_d_cp1 0 outn1 0 1
eg_cp1 replica_g_cp1 0 xota1.vbcp 0 1
es_cp1 replica_s_cp1 0 xota1.foldn 0 1
xreplica_cp1 replica_d_cp1 replica_g_cp1 replica_s_cp1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
ed_cp2 replica_d_cp2 0 outp1 0 1
eg_cp2 replica_g_cp2 0 xota1.vbcp 0 1
es_cp2 replica_s_cp2 0 xota1.foldp 0 1
xreplica_cp2 replica_d_cp2 replica_g_cp2 replica_s_cp2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
ed_cn1 replica_d_cn1 0 outn1 0 1
eg_cn1 replica_g_cn1 0 xota1.vbcn 0 1
es_cn1 replica_s_cn1 0 xota1.sinkn 0 1
xreplica_cn1 replica_d_cn1 replica_g_cn1 replica_s_cn1 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
ed_cn2 replica_d_cn2 0 outp1 0 1
eg_cn2 replica_g_cn2 0 xota1.vbcn 0 1
es_cn2 replica_s_cn2 0 xota1.sinkp 0 1
xreplica_cn2 replica_d_cn2 replica_g_cn2 replica_s_cn2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
ed_sink1 replica_d_sink1 0 xota1.sinkn 0 1
eg_sink1 replica_g_sink1 0 xota1.cmfb 0 1
es_sink1 replica_s_sink1 0 0 0 1
xreplica_sink1 replica_d_sink1 replica_g_sink1 replica_s_sink1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ed_sink2 replica_d_sink2 0 xota1.sinkp 0 1
eg_sink2 replica_g_sink2 0 xota1.cmfb 0 1
es_sink2 replica_s_sink2 0 0 0 1
xreplica_sink2 replica_d_sink2 replica_g_sink2 replica_s_sink2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second OTA in transfer
xota2 inp2 inn2 outp2 outn2 vcm ibias2 e o vdd vss ota2
xeven2 inp2 inn2 outp2 outn2 vcm step2p step2n e eb o ob vdd vss bench_path ci=200 cfix=200 cdac=80
xodd2 inp2 inn2 outp2 outn2 vcm vcm vcm o ob e eb vdd vss bench_path ci=200 cfix=200 cdac=80
* g-caps and comparator inputs
xgcapp2 outp2 vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xgcapn2 outn2 vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcompp2 outp2 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcompn2 outn2 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
cw_outp2 outp2 0 20f
cw_outn2 outn2 0 20f

* initial state
* Every capacitor starts at zero state around vcm.
.ic v(e)=0 v(o)=0 v(eb)={vdd} v(ob)={vdd} v(e_source)=0 v(o_source)=0 v(eb_source)={vdd} v(ob_source)={vdd}
.ic v(vcm)=0.9 v(step1p)=0.9 v(step1n)=0.9 v(step2p)=0.9 v(step2n)=0.9
.ic v(inp1)=0.9 v(inn1)=0.9 v(outp1)=0.9 v(outn1)=0.9 v(inp2)=0.9 v(inn2)=0.9 v(outp2)=0.9 v(outn2)=0.9
.ic v(ibias1)={vdd-1.26} v(ibias2)={vdd-1.26}
.ic v(xota1.cmfb)=0.757 v(xota1.foldp)={vdd-0.28} v(xota1.foldn)={vdd-0.28} v(xota1.tail)=0.3 v(xota1.sinkp)=0.24 v(xota1.sinkn)=0.24
.ic v(xota1.vbn)=0.76 v(xota1.vbp)={vdd-1.075} v(xota1.vbcp)={vdd-1.39} v(xota1.vbcn)=1.01
* An initial value on xota1.replica_fold stalls the first step of the extracted OTA1 at some corners.
.ic v(xota1.vbcm)=0.76 v(xota1.replica_tail)=0.3 v(xota1.replica_sink)=0.24
.ic v(xota2.cmfb)=0.757 v(xota2.foldp)={vdd-0.28} v(xota2.foldn)={vdd-0.28} v(xota2.tail)=0.3 v(xota2.sinkp)=0.24 v(xota2.sinkn)=0.24
.ic v(xota2.vbn)=0.76 v(xota2.vbp)={vdd-1.075} v(xota2.vbcp)={vdd-1.39} v(xota2.vbcn)=1.01
.ic v(xota1.p1b)={vdd} v(xota1.p2b)={vdd} v(xota2.p1b)={vdd} v(xota2.p2b)={vdd}
.ic v(xota1.biasap)=0.757 v(xota1.biasan)=0.757 v(xota1.biasbp)=0.757 v(xota1.biasbn)=0.757
.ic v(xota2.biasap)=0.757 v(xota2.biasan)=0.757 v(xota2.biasbp)=0.757 v(xota2.biasbn)=0.757
.ic v(xota1.outap)=0.9 v(xota1.outan)=0.9 v(xota1.outbp)=0.9 v(xota1.outbn)=0.9
.ic v(xota2.outap)=0.9 v(xota2.outan)=0.9 v(xota2.outbp)=0.9 v(xota2.outbn)=0.9
.ic v(xeven1.sump)=0.9 v(xeven1.sumn)=0.9 v(xeven1.fbp)=0.9 v(xeven1.fbn)=0.9 v(xeven1.platep)=0.9 v(xeven1.platen)=0.9
.ic v(xodd1.sump)=0.9 v(xodd1.sumn)=0.9 v(xodd1.fbp)=0.9 v(xodd1.fbn)=0.9 v(xodd1.platep)=0.9 v(xodd1.platen)=0.9
.ic v(xeven2.sump)=0.9 v(xeven2.sumn)=0.9 v(xeven2.fbp)=0.9 v(xeven2.fbn)=0.9 v(xeven2.platep)=0.9 v(xeven2.platen)=0.9
.ic v(xodd2.sump)=0.9 v(xodd2.sumn)=0.9 v(xodd2.fbp)=0.9 v(xodd2.fbn)=0.9 v(xodd2.platep)=0.9 v(xodd2.platen)=0.9
.ic v(xload1e.platep)=0.9 v(xload1e.platen)=0.9 v(xload1o.platep)=0.9 v(xload1o.platen)=0.9

.options reltol=1e-5 vntol=1e-7

.control
* signal nodes and signal-path devices
save v(outp1) v(outn1) v(inp1) v(inn1) v(outp2) v(outn2) v(inp2) v(inn2)
save @m.xreplica_in1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_in1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplica_in2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_in2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_src1.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_src1.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica_src2.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_src2.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica_cp1.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_cp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica_cp2.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_cp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica_cn1.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_cn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_cn2.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_cn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_sink1.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_sink1.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xota2.xmin1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota2.xmin1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xota2.xmin2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota2.xmin2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xota2.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xota2.xmtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xota2.xmsrc1.msky130_fd_pr__pfet_01v8[vds] @m.xota2.xmsrc1.msky130_fd_pr__pfet_01v8[vdsat] @m.xota2.xmsrc2.msky130_fd_pr__pfet_01v8[vds] @m.xota2.xmsrc2.msky130_fd_pr__pfet_01v8[vdsat] @m.xota2.xmcp1.msky130_fd_pr__pfet_01v8[vds] @m.xota2.xmcp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xota2.xmcp2.msky130_fd_pr__pfet_01v8[vds] @m.xota2.xmcp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xota2.xmcn1.msky130_fd_pr__nfet_01v8[vds] @m.xota2.xmcn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xota2.xmcn2.msky130_fd_pr__nfet_01v8[vds] @m.xota2.xmcn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xota2.xmsink1.msky130_fd_pr__nfet_01v8[vds] @m.xota2.xmsink1.msky130_fd_pr__nfet_01v8[vdsat] @m.xota2.xmsink2.msky130_fd_pr__nfet_01v8[vds] @m.xota2.xmsink2.msky130_fd_pr__nfet_01v8[vdsat]

* run from the initial state, keep the last even phase
* The first step from the initial state needs a 1 ps start: with 10 ps it did not converge at ff, 85 C,
* 1.71 V on the extracted OTA1. The record is then on a 1 ps grid; the fit reads it every 10 ps.
tran 1p 311n 279n 10p uic

* saturation margin and common mode, OTA1, from 1 ns before the step
let sat1 = 10
let margin = abs(@m.xreplica_in1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreplica_in1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_in2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreplica_in2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_src1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_src1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_src2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_src2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_cp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_cp1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_cp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_cp2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_cn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_cn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_cn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_cn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_sink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_sink1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let margin = abs(@m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat1
  let sat1 = worst
end
let sat1_mv = 1000*sat1
let cm_error = abs((v(outp1) + v(outn1))/2 - 0.9)
meas tran cm_worst max cm_error from=288.75n to=311n
let cm1_offset_mv = 1000*cm_worst
echo "sat1_mv = $&sat1_mv"
echo "cm1_offset_mv = $&cm1_offset_mv"

* saturation margin and common mode, OTA2, from 1 ns before the step
let sat2 = 10
let margin = abs(@m.xota2.xmin1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota2.xmin1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmin2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota2.xmin2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmsrc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xmsrc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmsrc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xmsrc2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xmcp1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmcp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xmcp2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmcn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xmcn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmcn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xmcn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmsink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xmsink1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let margin = abs(@m.xota2.xmsink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xmsink2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran worst min margin from=288.75n to=311n
if worst < sat2
  let sat2 = worst
end
let sat2_mv = 1000*sat2
let cm_error = abs((v(outp2) + v(outn2))/2 - 0.9)
meas tran cm_worst max cm_error from=288.75n to=311n
let cm2_offset_mv = 1000*cm_worst
echo "sat2_mv = $&sat2_mv"
echo "cm2_offset_mv = $&cm2_offset_mv"

* waveforms for the fit
* Feedback factors from the capacitors alone; the OTA input capacitance is left out.
echo "beta1 = 0.6954"
echo "beta2 = 0.4"
echo "step_start_ns = 289.75"
echo "phase_end_ns = 311"
let x1 = v(outp1) - v(outn1)
let d1 = v(inp1) - v(inn1)
let x2 = v(outp2) - v(outn2)
let d2 = v(inp2) - v(inn2)
linearize x1 d1 x2 d2
set wr_singlescale
set wr_vecnames
wrdata stab.txt x1 d1 x2 d2
.endc

.end
