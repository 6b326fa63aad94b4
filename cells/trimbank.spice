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
* Idle plates are held by transmission gates: the bridge kicks them up to 0.45 V either side of
* vcm, and an nmos alone brings them back from above through almost no overdrive at ss_cold.
* The gates are lvt: standard-threshold ones near mid-rail left the 16-unit plate 16 ns behind at ss_cold.
* Each bit's four gates have one size, scaled to its plate: about 1 ns at ss_cold near vcm.
xselect_b0_n far_b0 b0 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: a unit is 6.8 fF
xselect_b0_p far_b0 b0_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b0_n far_b0 b0_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the select nmos
xidle_b0_p far_b0 b0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the select pmos
xselect_b1_n far_b1 b1 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: two units
xselect_b1_p far_b1 b1_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b1_n far_b1 b1_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the select nmos
xidle_b1_p far_b1 b1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the select pmos
xselect_b2_n far_b2 b2 in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: four units
xselect_b2_p far_b2 b2_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_b2_n far_b2 b2_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the select nmos
xidle_b2_p far_b2 b2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the select pmos
xselect_b3_n far_b3 b3 in vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ eight units: 55 fF in about 1 ns at ss_cold
xselect_b3_p far_b3 b3_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pmos at its minimum length
xidle_b3_n far_b3 b3_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as the select nmos
xidle_b3_p far_b3 b3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the select pmos
xselect_b4_n far_b4 b4 in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units: 110 fF in about 1 ns at ss_cold
xselect_b4_p far_b4 b4_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pmos at its minimum length
xidle_b4_n far_b4 b4_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the select nmos
xidle_b4_p far_b4 b4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the select pmos
xselect_bh_n far_bh bh in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: half unit
xselect_bh_p far_bh bh_bar in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xidle_bh_n far_bh bh_bar vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the select nmos
xidle_bh_p far_bh bh vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the select pmos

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

* half unit, a unit in series with a wider plate
* The drawn middle node carries about 4 fF of wiring and reset junctions, which left two units in
* series at 0.39 unit; the 2.5 um outer plate puts the drawn replica at 15.46-15.49 units, and this
* schematic alone reads 15.57 (docs/notes/trimbank-half-unit-middle-node.md).
xhalf_inner bridge half_middle sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xhalf_outer half_middle far_bh sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.7 $ 9.9 fF: half a unit through the drawn middle node

* idle unit
* One unit keeps the attenuation near 1/33.5. On the extracted bank a wiring collar beside the
* bridge capacitor sets the step near 0.0998% at ff, so that it follows the drawn Cs_in over
* corners; this schematic alone reads about 0.0985% (docs/notes/trimbank-bridge-attenuation.md).
xspare bridge vcm sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* bridge to the summing plate
xbridge bridge sum sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ bottom plate on the summing plate

* reset with the summing-side switch
* Transmission gates: the bridge node returns to vcm from up to 0.5 V either side, where an nmos
* alone has almost no overdrive at ss_cold (docs/notes/trimbank-idle-plates-at-ss-cold.md).
xinvert_rs_p rs_bar rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the two reset pmos gates, about 10 fF
xinvert_rs_n rs_bar rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xreset_bridge_n bridge rs vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the bridge up from vcm - 0.5 V
xreset_bridge_p bridge rs_bar vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF back to vcm within 1 mV in 18 ns at ss_cold, from above
xreset_half_n half_middle rs vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: two units
xreset_half_p half_middle rs_bar vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length

.ends trimbank
