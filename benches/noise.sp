Transfer noise estimate
* The noise each transfer adds to x1 and x2, from .noise analyses about one operating point: the
* sampling networks of both resonators held in their sampling state, and each OTA in its transfer
* configuration. ngspice has no periodic noise analysis, so every figure here is an estimate.
* rione.blocks writes conditions.sp (models, cells, conditions) and schedule.sp (the frequency sweep)
* into the run folder, where ngspice runs this deck. No KLU: it breaks .noise.

.include conditions.sp
.include schedule.sp

* supplies, common mode and bias
* .noise asks for an input source with an AC value; it names vcm's, which no figure here uses.
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 dc 0.9 ac 1
rcm vcm_source vcm 10
ib1 ibias1 0 10u
ib2 ibias2 0 10u

* first resonator input and DAC sampling, odd path
* The input comes through half the 200 ohm differential source each side. Each switch's gate sits at
* its rail of the sampling state; the switches that are off in it are left out. The trim banks hold
* code 16, the untrimmed default, and the drawn array holds every plate that is not in use at vcm.
rinput_p vcm inp 100
rinput_n vcm inn 100
xsample_p inp input_p vdd vss vdd vss bootsw
xsample_n inn input_n vdd vss vdd vss bootsw
xbottom_p sum_p vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbottom_odd_p in res1
xbottom_p_p sum_p vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbottom_odd_p_p in res1
xbottom_n sum_n vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbottom_odd_n in res1
xbottom_n_p sum_n vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbottom_odd_n_p in res1
xrest_p dac_p vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdac_rest_odd_p in res1
xrest_p_p dac_p vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdac_rest_odd_p_p in res1
xrest_n dac_n vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdac_rest_odd_n in res1
xrest_n_p dac_n vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdac_rest_odd_n_p in res1
xbank_p vss vss vss vss vdd vss input_p sum_p vdd vcm vdd vss trimbank
xbank_n vss vss vss vss vdd vss input_n sum_n vdd vcm vdd vss trimbank
xcapacitors vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm sum_p input_p dac_p vcm vcm vcm vcm vcm vcm sum_n input_n dac_n vcm vcm vcm vcm vss
+ res1_caps

* second resonator x1 and DAC sampling, even path, one ping-pong capacitor a side
* x1 comes from vcm here: the first OTA's own noise is counted in its transfer below.
xtrack_p plate_p_left vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsep11 in res2
xtrack_p_p plate_p_left vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMsep12 in res2
xhold_p plate_p_right vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMsep13 in res2
xsampled_p plate_p_right plate_p_left sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 as in res2
cw_plate_p plate_p_left vss 3f
xtrack_n plate_n_left vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsen11 in res2
xtrack_n_p plate_n_left vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMsen12 in res2
xhold_n plate_n_right vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMsen13 in res2
xsampled_n plate_n_right plate_n_left sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 as in res2
cw_plate_n plate_n_left vss 3f
xlevel_p level_p_left vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMdep3 in res2
xlevel_p_p level_p_left vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMdep6 in res2
xlevel_hold_p level_p_right vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMdep5 in res2
xlevel_cap_p level_p_right level_p_left sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 as in res2
xlevel_n level_n_left vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMden3 in res2
xlevel_n_p level_n_left vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMden6 in res2
xlevel_hold_n level_n_right vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMden5 in res2
xlevel_cap_n level_n_right level_n_left sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 as in res2

* probes of the sampling: the charge that the summing-side plates keep, over Ci, as the state
* They read node voltages and load nothing. The ratios are the loop's: Cs_in and Cs_dac over Ci1
* (a1 for both), Cs2 over Ci2 (c) and Cdac2 over Ci2 (a2). The bank's own charge through its
* one-unit bridge is left out.
bsample1 sample1 0 v = {a1}*(v(sum_p) - v(input_p) - v(sum_n) + v(input_n))
+ + {a1}*(v(sum_p) - v(dac_p) - v(sum_n) + v(dac_n))
bsample2 sample2 0 v = {c}*(v(plate_p_right) - v(plate_p_left) - v(plate_n_right) + v(plate_n_left))
+ + {a2}*(v(level_p_right) - v(level_p_left) - v(level_n_right) + v(level_n_left))

* probes of the transfers: the voltage of each integrating capacitor, which holds the state
* The output voltage itself carries the switches' fast noise across the loads, which no charge keeps.
btransfer1 transfer1 0 v = v(xpath1.sump) - v(xpath1.fbp) - v(xpath1.sumn) + v(xpath1.fbn)
btransfer2 transfer2 0 v = v(xpath2.sump) - v(xpath2.fbp) - v(xpath2.sumn) + v(xpath2.fbn)

* transmission gate
.subckt bench_gate a b en enb vdd vss wn=4 wp=10
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={wp/5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* the transferring path of a resonator, its switches on
* Capacitances in fF: ci feedback, cfix input side held at vcm, cdac from the DAC level.
.subckt bench_path inp inn outp outn vcm dac vdd vss ci=1000 cfix=218 cdac=200
xsump inp sump vdd vss vdd vss bench_gate
xsumn inn sumn vdd vss vdd vss bench_gate
xfbp outn fbp vdd vss vdd vss bench_gate wn=8 wp=20
xfbn outp fbn vdd vss vdd vss bench_gate wn=8 wp=20
xcip sump fbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcin sumn fbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcfixp sump vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcfixn sumn vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcdacp sump platep sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xcdacn sumn platen sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xdacp platep dac vdd vss vdd vss bench_gate
xdacn platen dac vdd vss vdd vss bench_gate
cw_sump sump 0 20f
cw_sumn sumn 0 20f
.ends

* sampling load of the next stage, tracking
.subckt bench_load outp outn vcm vdd vss c=200
xgatep outp platep vdd vss vdd vss bench_gate
xgaten outn platen vdd vss vdd vss bench_gate
xcp platep vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
xcn platen vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
.ends

* DC paths of an OTA's floating nodes
* The summing nodes and the switched-capacitor common-mode node have no DC path, so each OTA gets
* 1 Gohm across its integrating capacitors and a divider of its outputs into its common-mode node
* that holds the outputs near vcm where that node sits near 0.757 V. Above a few kHz the capacitors
* carry everything, and the transfers' sweeps start at 1 MHz. The sampling networks have no such
* path, and their sweeps start at 1 Hz, below the corner of a switch that is slow about this
* operating point.
.subckt bench_bias inp inn outp outn cmfb vss
rfeedback_p outn inp 1g
rfeedback_n outp inn 1g
rsense_p outp cmfb 1g
rsense_n outn cmfb 1g
rground cmfb vss 2.647g $ cmfb at 0.757/0.9 of the outputs' common mode
.ends

* first OTA in transfer, as in benches/settle.sp; its e phase on (p1) and o off (p2)
xota1 inp1 inn1 outp1 outn1 vcm ibias1 vdd vss vdd vss ota1
xpath1 inp1 inn1 outp1 outn1 vcm vcm vdd vss bench_path ci=1000 cfix=218 cdac=200
xload1 outp1 outn1 vcm vdd vss bench_load c=200
cw_outp1 outp1 0 20f
cw_outn1 outn1 0 20f
xbias1 inp1 inn1 outp1 outn1 xota1.cmfb vss bench_bias

* second OTA in transfer, as in benches/stab.sp
xota2 inp2 inn2 outp2 outn2 vcm ibias2 vdd vss vdd vss ota2
xpath2 inp2 inn2 outp2 outn2 vcm vcm vdd vss bench_path ci=200 cfix=200 cdac=80
xgcapp2 outp2 vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xgcapn2 outn2 vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcompp2 outp2 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcompn2 outn2 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
cw_outp2 outp2 0 20f
cw_outn2 outn2 0 20f
xbias2 inp2 inn2 outp2 outn2 xota2.cmfb vss bench_bias

* starting guesses of the operating point
* Newton needs them for the boosted switches and the extracted OTA1, or it falls back on gmin stepping.
* At DC the boost capacitor holds no charge, so a switch's gate sits near vdd rather than vdd above
* its input: its resistance is higher than in operation, which moves the noise's bandwidth and not
* its kT/C total.
.nodeset v(xsample_p.gate)={vdd-0.04} v(xsample_p.top)={vdd-0.04} v(xsample_p.discharge)={vdd-0.24}
.nodeset v(xsample_p.control)=0.9 v(xsample_p.bottom)=0.9
.nodeset v(xsample_n.gate)={vdd-0.04} v(xsample_n.top)={vdd-0.04} v(xsample_n.discharge)={vdd-0.24}
.nodeset v(xsample_n.control)=0.9 v(xsample_n.bottom)=0.9
.nodeset v(inp1)=0.9 v(inn1)=0.9 v(outp1)=0.9 v(outn1)=0.9 v(xota1.cmfb)=0.757 v(xota1.tail)=0.28
.nodeset v(xota1.foldp)={vdd-0.28} v(xota1.foldn)={vdd-0.28} v(xota1.sinkp)=0.24 v(xota1.sinkn)=0.24
.nodeset v(xota1.vbn)=0.76 v(xota1.vbp)={vdd-1.075} v(xota1.vbcp)={vdd-1.39} v(xota1.vbcn)=1.01 v(xota1.vbcm)=0.76
.nodeset v(xota1.replica_fold)={vdd-0.28} v(xota1.replica_tail)=0.28 v(xota1.replica_sink)=0.24
.nodeset v(inp2)=0.9 v(inn2)=0.9 v(outp2)=0.9 v(outn2)=0.9 v(xota2.cmfb)=0.757 v(xota2.tail)=0.28
.nodeset v(xota2.foldp)={vdd-0.28} v(xota2.foldn)={vdd-0.28} v(xota2.sinkp)=0.24 v(xota2.sinkn)=0.24
.nodeset v(xota2.vbn)=0.76 v(xota2.vbp)={vdd-1.075} v(xota2.vbcp)={vdd-1.39} v(xota2.vbcn)=1.01 v(xota2.vbcm)=0.76

.control
* operating point: the OTAs' output common mode
op
let common1 = (v(outp1) + v(outn1))/2
let common2 = (v(outp2) + v(outn2))/2
echo "common1 = $&common1"
echo "common2 = $&common2"

* each probe's noise density, written for rione.blocks to integrate
set wr_singlescale
set wr_vecnames
noise v(sample1) vcm dec $&points $&sampling_start $&stop
setplot previous
wrdata sample1.txt onoise_spectrum
noise v(sample2) vcm dec $&points $&sampling_start $&stop
setplot previous
wrdata sample2.txt onoise_spectrum
noise v(transfer1) vcm dec $&points $&transfer_start $&stop
setplot previous
wrdata transfer1.txt onoise_spectrum
noise v(transfer2) vcm dec $&points $&transfer_start $&stop
setplot previous
wrdata transfer2.txt onoise_spectrum
.endc

.end
