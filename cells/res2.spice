* Second resonator
.subckt res2 x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb ea oa epa ema opa oma r
+ ue ueb de deb ze uo uob do dob zo vdd vss

* OTA2, CMFB on e and o
Xota sp sn x2p x2n vcm ibias e o vdd vss ota2

* DAC rest complements
XMzeb1 zeb ze vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMzeb2 zeb ze vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMzob1 zob zo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMzob2 zob zo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* Wire estimates
cw_sp sp vss 8f
cw_sn sn vss 8f
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f

* Even path integrating pair
XCea cea_i cea_o sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Ci2 200 fF, bottom plate on the output side
cw_ea cea_o vss 3f $ bottom-plate estimate, 1.5% of Ci2
XMea1 cea_i ep sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMea2 cea_i em sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMea3 cea_o ep x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMea4 cea_o epb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMea5 cea_o em x2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMea6 cea_o emb x2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMea7 cea_i r cea_o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset short, minimum
XCeb ceb_i ceb_o sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Ci2 200 fF, bottom plate on the output side
cw_eb ceb_o vss 3f $ bottom-plate estimate, 1.5% of Ci2
XMeb1 ceb_i ep sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMeb2 ceb_i em sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMeb3 ceb_o ep x2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMeb4 ceb_o epb x2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMeb5 ceb_o em x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMeb6 ceb_o emb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMeb7 ceb_i r ceb_o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset short, minimum

* Even path x1 sampling, ping-pong
XCsep1 sep1_r sep1_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sep1 sep1_l vss 3f $ bottom-plate estimate
XMsep11 sep1_l ep x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsep12 sep1_l epb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsep13 sep1_r epa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsep14 sep1_l em vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsep16 sep1_l emb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsep15 sep1_r em sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCsep2 sep2_r sep2_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sep2 sep2_l vss 3f $ bottom-plate estimate
XMsep21 sep2_l em x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsep22 sep2_l emb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsep23 sep2_r ema vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsep24 sep2_l ep vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsep26 sep2_l epb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsep25 sep2_r ep sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCsen1 sen1_r sen1_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sen1 sen1_l vss 3f $ bottom-plate estimate
XMsen11 sen1_l ep x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsen12 sen1_l epb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsen13 sen1_r epa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsen14 sen1_l em vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsen16 sen1_l emb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsen15 sen1_r em sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCsen2 sen2_r sen2_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sen2 sen2_l vss 3f $ bottom-plate estimate
XMsen21 sen2_l em x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsen22 sen2_l emb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsen23 sen2_r ema vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsen24 sen2_l ep vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsen26 sen2_l epb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsen25 sen2_r ep sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm

* Even path DAC
XCdep dep_r dep_l sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 80 fF: a2 = 0.4
XMdep1 dep_l ueb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: PMOS
XMdep2 dep_l de vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: NMOS
XMdep3 dep_l ze vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the plate from vrefn
XMdep6 dep_l zeb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefp
XMdep4 dep_r e sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XMdep5 dep_r o vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate at vcm while the left plate returns
XCden den_r den_l sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 80 fF: a2 = 0.4
XMden1 den_l deb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: PMOS
XMden2 den_l ue vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: NMOS
XMden3 den_l ze vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the plate from vrefn
XMden6 den_l zeb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefp
XMden4 den_r e sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XMden5 den_r o vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate at vcm while the left plate returns

* Odd path integrating pair
XCoa coa_i coa_o sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Ci2 200 fF, bottom plate on the output side
cw_oa coa_o vss 3f $ bottom-plate estimate, 1.5% of Ci2
XMoa1 coa_i op sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMoa2 coa_i om sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMoa3 coa_o op x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMoa4 coa_o opb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMoa5 coa_o om x2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMoa6 coa_o omb x2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMoa7 coa_i r coa_o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset short, minimum
XCob cob_i cob_o sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Ci2 200 fF, bottom plate on the output side
cw_ob cob_o vss 3f $ bottom-plate estimate, 1.5% of Ci2
XMob1 cob_i op sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMob2 cob_i om sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about 2.5 kohm at ss_cold near vcm, small beside the OTA's 1/gm
XMob3 cob_o op x2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMob4 cob_o opb x2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMob5 cob_o om x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS, 2 kohm over the output swing at ss_cold
XMob6 cob_o omb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMob7 cob_i r cob_o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset short, minimum

* Odd path x1 sampling, ping-pong
XCsop1 sop1_r sop1_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sop1 sop1_l vss 3f $ bottom-plate estimate
XMsop11 sop1_l op x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsop12 sop1_l opb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsop13 sop1_r opa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsop14 sop1_l om vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsop16 sop1_l omb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsop15 sop1_r om sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCsop2 sop2_r sop2_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_sop2 sop2_l vss 3f $ bottom-plate estimate
XMsop21 sop2_l om x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMsop22 sop2_l omb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMsop23 sop2_r oma vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMsop24 sop2_l op vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMsop26 sop2_l opb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMsop25 sop2_r op sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCson1 son1_r son1_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_son1 son1_l vss 3f $ bottom-plate estimate
XMson11 son1_l op x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMson12 son1_l opb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMson13 son1_r opa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMson14 son1_l om vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMson16 son1_l omb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMson15 son1_r om sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XCson2 son2_r son2_l sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2 200 fF: c = 1
cw_son2 son2_l vss 3f $ bottom-plate estimate
XMson21 son2_l om x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks x1 for a whole phase: 1.5 ns with the PMOS
XMson22 son2_l omb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt PMOS needs L >= 0.35 um; twice the NMOS width
XMson23 son2_r oma vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, opens first; holds the plate at vcm while x1 steps at the phase start
XMson24 son2_l op vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the transfer
XMson26 son2_l opb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the plate comes down from x1, where the nmos is off
XMson25 son2_r op sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm

* Odd path DAC
XCdop dop_r dop_l sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 80 fF: a2 = 0.4
XMdop1 dop_l uob vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: PMOS
XMdop2 dop_l do vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: NMOS
XMdop3 dop_l zo vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the plate from vrefn
XMdop6 dop_l zob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefp
XMdop4 dop_r o sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XMdop5 dop_r e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate at vcm while the left plate returns
XCdon don_r don_l sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ Cdac2 80 fF: a2 = 0.4
XMdon1 don_l dob vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: PMOS
XMdon2 don_l uo vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: NMOS
XMdon3 don_l zo vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the plate from vrefn
XMdon6 don_l zob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefp
XMdon4 don_r o sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the transfer; body effect at vcm
XMdon5 don_r e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate at vcm while the left plate returns

.ends res2
