* First resonator OTA

.subckt ota1 inp inn outp outn vcm ibias p1 p2 vdd vss

* bias reference
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pin's diode, identical in both OTAs
xmbn_feed vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the pin's 10 uA
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the nmos density, 5 uA/um
xdvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF: holds the tail current through the phase edges
xmbcn_feed vbcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the pin's 10 uA
xmbcn vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ high overdrive: sink drains sit about 0.25 V up
* The folding sources take their gate from an internal diode, not from ibias, because the pin's
* density (2.5 uA/um at L = 1 um) leaves them 0.24 V of saturation voltage.
xmbp_sink vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the pmos reference
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/um at L = 0.5: low overdrive for the sources
xmbcp_sink vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the cascode bias
xmbcp vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ folding nodes about 0.28 V below vdd

* CMFB reference: one output branch at a tenth of its current
* A diode alone sets vbcm at Vds = Vgs, while the sinks, the tail and the folding sources work at 0.2 to
* 0.3 V, so the balance drifted with the corner. Here each device copies one finger of its signal-path
* device at the same drains, and the sink's gate closes on its cascode's drain: vbcm is the gate voltage
* at which the sinks take what the sources leave after the tail.
xmrsrc replica_fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA: four fingers of xmsrc
xmrin replica_fold vcm replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xmin's density, gate at vcm: the tail node follows
xmrtail replica_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA: one finger of xmtail, half of the tail's share
xmrcp vbcm vbcp replica_fold vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds replica_fold where foldp sits
xmrcn vbcm vbcn replica_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds replica_sink where sinkp sits
xmrsink replica_sink vbcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xmsink, gate on the cascode's drain
xdvbcm vbcm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF against the refresh switches' charge

* input pair and tail
xmin1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps the tail above 0.25 V at ss_cold; gm/Id about 15
xmin2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps the tail above 0.25 V at ss_cold; gm/Id about 15
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA in 2 um fingers to match xmbn

* folding sources
xmsrc1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 200 uA; carries the tail half and the output branch
xmsrc2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 200 uA; carries the tail half and the output branch

* pmos cascodes
xmcp1 outn vbcp foldn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ pfet_01v8: gm/gds about 40, lvt gives only 13
xmcp2 outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ pfet_01v8: gm/gds about 40, lvt gives only 13

* nmos cascodes
xmcn1 outn vbcn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short for speed, low overdrive for swing
xmcn2 outp vbcn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short for speed, low overdrive for swing

* sinks under common-mode control
xmsink1 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA at xmbn's density, so cmfb sits near vbn
xmsink2 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA at xmbn's density, so cmfb sits near vbn

* phase complements
xmp1b_p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small switch gates
xmp1b_n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four small switch gates
xmp2b_p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small switch gates
xmp2b_n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four small switch gates

* sensing capacitors
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 120 fF: holds the common mode through the non-overlap gaps, when only these load cmfb
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 120 fF: holds the common mode through the non-overlap gaps, when only these load cmfb

* switched capacitors refreshed in p1, applied in p2
* Two sets take turns, so the outputs see the same load in both phases and the even and odd paths match.
xcap outap biasap sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF: half of the sensing capacitor per refresh
xcan outan biasan sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF: half of the sensing capacitor per refresh
xmaref_p outap p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcm side: 60 fF charges within a phase
xmaref_n outan p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcm side: 60 fF charges within a phase
xmabias_p biasap p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side, vbcm
xmabias_n biasan p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side, vbcm
xmaout_pn outap p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos half of the output switch
xmaout_pp outap p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half: outputs swing to 1.2 V
xmaout_nn outan p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos half of the output switch
xmaout_np outan p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half: outputs swing to 1.2 V
xmacm_p biasap p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmfb side, near 0.76 V
xmacm_n biasan p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmfb side, near 0.76 V

* switched capacitors refreshed in p2, applied in p1
xcbp outbp biasbp sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF: half of the sensing capacitor per refresh
xcbn outbn biasbn sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF: half of the sensing capacitor per refresh
xmbref_p outbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcm side: 60 fF charges within a phase
xmbref_n outbn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcm side: 60 fF charges within a phase
xmbbias_p biasbp p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side, vbcm
xmbbias_n biasbn p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side, vbcm
xmbout_pn outbp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos half of the output switch
xmbout_pp outbp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half: outputs swing to 1.2 V
xmbout_nn outbn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos half of the output switch
xmbout_np outbn p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half: outputs swing to 1.2 V
xmbcm_p biasbp p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmfb side, near 0.76 V
xmbcm_n biasbn p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmfb side, near 0.76 V

.ends ota1
