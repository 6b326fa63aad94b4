* Bridged trim bank

.subckt trimbank b0 b1 b2 b3 b4 bh in sum rs vcm vdd vss

* code complements
xinvert_b0_p b0_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_b0_n b0_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin
xinvert_b1_p b1_bar b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_b1_n b1_bar b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin
xinvert_b2_p b2_bar b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_b2_n b2_bar b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin
xinvert_b3_p b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_b3_n b3_bar b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin
xinvert_b4_p b4_bar b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_b4_n b4_bar b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin
xinvert_bh_p bh_bar bh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter on a static code pin
xinvert_bh_n bh_bar bh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter on a static code pin

* far plate selection
* Enabled far plates follow the input-side plate of Cs_in through a gate, the rest sit at vcm.
* The gates are lvt: standard-threshold ones near mid-rail left the 16-unit plate 16 ns behind at ss_cold.
xselect_b0_n far_b0 b0 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_b0_p far_b0 b0_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b0 far_b0 b0_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds an idle plate at vcm
xselect_b1_n far_b1 b1 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_b1_p far_b1 b1_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b1 far_b1 b1_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds an idle plate at vcm
xselect_b2_n far_b2 b2 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_b2_p far_b2 b2_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b2 far_b2 b2_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds an idle plate at vcm
xselect_b3_n far_b3 b3 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_b3_p far_b3 b3_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b3 far_b3 b3_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds an idle plate at vcm
xselect_b4_n far_b4 b4 in vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units: wider to settle within 1 ns
xselect_b4_p far_b4 b4_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pmos at its minimum length
xidle_b4 far_b4 b4_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds an idle plate at vcm
xselect_bh_n far_bh bh in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_bh_p far_bh bh_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_bh far_bh bh_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds an idle plate at vcm

* binary units, top plates on the bridge node
* Each unit is its own instance, so that every unit draws its own mismatch.
xunit_b0_0 bridge far_b0 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ unit 1.7 um square, 6.8 fF; bottom plates on far nodes, about 0.5 fF each
xunit_b1_0 bridge far_b1 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b1_1 bridge far_b1 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b2_0 bridge far_b2 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b2_1 bridge far_b2 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b2_2 bridge far_b2 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b2_3 bridge far_b2 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_0 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_1 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_2 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_3 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_4 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_5 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_6 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b3_7 bridge far_b3 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_0 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_1 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_2 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_3 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_4 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_5 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_6 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_7 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_8 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_9 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_10 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_11 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_12 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_13 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_14 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xunit_b4_15 bridge far_b4 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* half unit, two units in series
xhalf_inner bridge half_middle sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xhalf_outer half_middle far_bh sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* idle half unit
* It sets the bridge attenuation near 1/33.3 and the step to 0.098% with Cs_in of 30 units.
xspare_inner bridge spare_middle sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xspare_outer spare_middle vcm sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* bridge to the summing plate
xbridge bridge sum sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ bottom plate on the summing plate
cw_bridge bridge vss 2f $ bridge node wiring over 36 units

* reset with the summing-side switch
xreset_bridge bridge rs vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xreset_half half_middle rs vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xreset_spare spare_middle rs vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends trimbank
