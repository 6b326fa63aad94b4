* Three-level quantizer

.subckt quant inp inn vrefp vrefn stb e o r ue ueb de deb ze uo uob do dob zo dp dn vdd vss

* threshold ladder
* res_high_po rather than res_xhigh_po, which loses its temperature coefficient in ngspice.
Xladder_top_0 vrefp threshold_high vss sky130_fd_pr__res_high_po_0p35 l=15.12 $ four 18 kohm strips in parallel: 4.5 kohm, 100 uA from 1 V
Xladder_top_1 vrefp threshold_high vss sky130_fd_pr__res_high_po_0p35 l=15.12
Xladder_top_2 vrefp threshold_high vss sky130_fd_pr__res_high_po_0p35 l=15.12
Xladder_top_3 vrefp threshold_high vss sky130_fd_pr__res_high_po_0p35 l=15.12
Xladder_middle_0 threshold_high threshold_low vss sky130_fd_pr__res_high_po_0p35 l=2.535 $ four 4 kohm strips: 0.1 V step
Xladder_middle_1 threshold_high threshold_low vss sky130_fd_pr__res_high_po_0p35 l=2.535
Xladder_middle_2 threshold_high threshold_low vss sky130_fd_pr__res_high_po_0p35 l=2.535
Xladder_middle_3 threshold_high threshold_low vss sky130_fd_pr__res_high_po_0p35 l=2.535
Xladder_bottom_0 threshold_low vrefn vss sky130_fd_pr__res_high_po_0p35 l=15.12 $ mirror of the top
Xladder_bottom_1 threshold_low vrefn vss sky130_fd_pr__res_high_po_0p35 l=15.12
Xladder_bottom_2 threshold_low vrefn vss sky130_fd_pr__res_high_po_0p35 l=15.12
Xladder_bottom_3 threshold_low vrefn vss sky130_fd_pr__res_high_po_0p35 l=15.12
* Each strobe kicks both comparators' reference gates; with 100 fF a tap and a 10 kohm ladder the trips
* sat 31 mV inside +-0.1 V (docs/notes/comparator-trip-inside-threshold.md). 1 pF takes a tenth of each
* kick, and the ladder at a quarter of that resistance returns it with a 2.5 ns time constant and
* holds the average of the kicks a quarter as far from the taps' levels.
Xhigh_bypass threshold_high vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ about 1 pF against kickback
Xlow_bypass threshold_low vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ about 1 pF against kickback

* comparators at +th and -th
Xplus inp inn threshold_high threshold_low stb above_plus below_plus vdd vss comparator
Xminus inp inn threshold_low threshold_high stb above_minus below_minus vdd vss comparator

* clock complements
Xstrobe_inverter_n stb_b stb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two masters
Xstrobe_inverter_p stb_b stb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two masters
Xeven_inverter_n eb_local e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xeven_inverter_p eb_local e vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
Xodd_inverter_n ob_local o vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xodd_inverter_p ob_local o vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate

* shared masters
* r clears a master while stb is low, so each path's slave loads v = 0 in its own phase.
* up master, open while stb is high
Xup_master_in_n up_master stb above_plus vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xup_master_in_p up_master stb_b above_plus vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xup_master_inverter_n up_master_b up_master vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two slaves and a buffer
Xup_master_inverter_p up_master_b up_master vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two slaves and a buffer
Xup_master_clear_na up_master_hold up_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xup_master_clear_nb up_master_hold r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xup_master_clear_pa up_master_clear_stack up_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper only, series pair
Xup_master_clear_pb up_master_hold r up_master_clear_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper only, series pair
Xup_master_loop_n up_master stb_b up_master_hold vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xup_master_loop_p up_master stb up_master_hold vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* down master, open while stb is high
Xdown_master_in_n down_master stb below_minus vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xdown_master_in_p down_master stb_b below_minus vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xdown_master_inverter_n down_master_b down_master vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two slaves and a buffer
Xdown_master_inverter_p down_master_b down_master vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two slaves and a buffer
Xdown_master_clear_na down_master_hold down_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xdown_master_clear_nb down_master_hold r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
Xdown_master_clear_pa down_master_clear_stack down_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper only, series pair
Xdown_master_clear_pb down_master_hold r down_master_clear_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper only, series pair
Xdown_master_loop_n down_master stb_b down_master_hold vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xdown_master_loop_p down_master stb down_master_hold vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* decision outputs
Xplus_output_n dp up_master_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pin
Xplus_output_p dp up_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pin
Xminus_output_n dn down_master_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pin
Xminus_output_p dn down_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pin

* even path: loads in o, drives in e

* even load clock, high while stb is low in its phase
Xeven_load_na even_load stb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xeven_load_nb even_load ob_local vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xeven_load_pa even_load_stack stb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates, series pair
Xeven_load_pb even_load ob_local even_load_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates, series pair
Xeven_load_inverter_n even_load_b even_load vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xeven_load_inverter_p even_load_b even_load vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates

* even up slave
Xeven_up_in_n even_up_node even_load up_master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_up_in_p even_up_node even_load_b up_master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xeven_up_inverter_n even_up even_up_node vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates
Xeven_up_inverter_p even_up even_up_node vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xeven_up_keeper_n even_up_b even_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xeven_up_keeper_p even_up_b even_up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
Xeven_up_loop_n even_up_node even_load_b even_up_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_up_loop_p even_up_node even_load even_up_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* even down slave
Xeven_down_in_n even_down_node even_load down_master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_down_in_p even_down_node even_load_b down_master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xeven_down_inverter_n even_down even_down_node vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates
Xeven_down_inverter_p even_down even_down_node vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xeven_down_keeper_n even_down_b even_down vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xeven_down_keeper_p even_down_b even_down vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
Xeven_down_loop_n even_down_node even_load_b even_down_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_down_loop_p even_down_node even_load even_down_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* even DAC decode
* ue and de wait for ze to fall, and ze waits for them to fall: break before make.
Xeven_up_gate_na ueb e even_up_gate_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_up_gate_nb even_up_gate_upper even_up even_up_gate_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_up_gate_nc even_up_gate_lower even_zero_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_up_gate_pa ueb e vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_up_gate_pb ueb even_up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_up_gate_pc ueb even_zero_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_up_driver_n ue ueb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 fF
Xeven_up_driver_p ue ueb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF
Xeven_down_gate_na deb e even_down_gate_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_down_gate_nb even_down_gate_upper even_down even_down_gate_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_down_gate_nc even_down_gate_lower even_zero_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xeven_down_gate_pa deb e vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_down_gate_pb deb even_down vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_down_gate_pc deb even_zero_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xeven_down_driver_n de deb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 fF
Xeven_down_driver_p de deb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF
* ze = not (e and (up or down) or ue or de)
Xeven_zero_gate_phase_n ze e even_zero_gate_middle vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down with one of up, down
Xeven_zero_gate_up_n even_zero_gate_middle even_up vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the phase
Xeven_zero_gate_down_n even_zero_gate_middle even_down vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the phase
Xeven_zero_gate_upgate_n ze ue vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds low only
Xeven_zero_gate_downgate_n ze de vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds low only
Xeven_zero_gate_phase_p even_zero_gate_top e vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xeven_zero_gate_up_p even_zero_gate_inner even_up vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel to the phase device
Xeven_zero_gate_down_p even_zero_gate_top even_down even_zero_gate_inner vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel to the phase device
Xeven_zero_gate_upgate_p even_zero_gate_next ue even_zero_gate_top vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xeven_zero_gate_downgate_p ze de even_zero_gate_next vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xeven_zero_sense_n even_zero_b ze vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xeven_zero_sense_p even_zero_b ze vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two gates

* odd path: loads in e, drives in o

* odd load clock, high while stb is low in its phase
Xodd_load_na odd_load stb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xodd_load_nb odd_load eb_local vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xodd_load_pa odd_load_stack stb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates, series pair
Xodd_load_pb odd_load eb_local odd_load_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates, series pair
Xodd_load_inverter_n odd_load_b odd_load vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
Xodd_load_inverter_p odd_load_b odd_load vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four pass gates

* odd up slave
Xodd_up_in_n odd_up_node odd_load up_master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_up_in_p odd_up_node odd_load_b up_master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xodd_up_inverter_n odd_up odd_up_node vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates
Xodd_up_inverter_p odd_up odd_up_node vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xodd_up_keeper_n odd_up_b odd_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xodd_up_keeper_p odd_up_b odd_up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
Xodd_up_loop_n odd_up_node odd_load_b odd_up_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_up_loop_p odd_up_node odd_load odd_up_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* odd down slave
Xodd_down_in_n odd_down_node odd_load down_master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_down_in_p odd_down_node odd_load_b down_master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xodd_down_inverter_n odd_down odd_down_node vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates
Xodd_down_inverter_p odd_down odd_down_node vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xodd_down_keeper_n odd_down_b odd_down vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
Xodd_down_keeper_p odd_down_b odd_down vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
Xodd_down_loop_n odd_down_node odd_load_b odd_down_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_down_loop_p odd_down_node odd_load odd_down_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* odd DAC decode
* uo and do wait for zo to fall, and zo waits for them to fall: break before make.
Xodd_up_gate_na uob o odd_up_gate_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_up_gate_nb odd_up_gate_upper odd_up odd_up_gate_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_up_gate_nc odd_up_gate_lower odd_zero_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_up_gate_pa uob o vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_up_gate_pb uob odd_up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_up_gate_pc uob odd_zero_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_up_driver_n uo uob vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 fF
Xodd_up_driver_p uo uob vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF
Xodd_down_gate_na dob o odd_down_gate_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_down_gate_nb odd_down_gate_upper odd_down odd_down_gate_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_down_gate_nc odd_down_gate_lower odd_zero_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, three in series
Xodd_down_gate_pa dob o vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_down_gate_pb dob odd_down vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_down_gate_pc dob odd_zero_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF
Xodd_down_driver_n do dob vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 fF
Xodd_down_driver_p do dob vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF
* zo = not (o and (up or down) or uo or do)
Xodd_zero_gate_phase_n zo o odd_zero_gate_middle vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down with one of up, down
Xodd_zero_gate_up_n odd_zero_gate_middle odd_up vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the phase
Xodd_zero_gate_down_n odd_zero_gate_middle odd_down vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the phase
Xodd_zero_gate_upgate_n zo uo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds low only
Xodd_zero_gate_downgate_n zo do vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds low only
Xodd_zero_gate_phase_p odd_zero_gate_top o vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xodd_zero_gate_up_p odd_zero_gate_inner odd_up vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel to the phase device
Xodd_zero_gate_down_p odd_zero_gate_top odd_down odd_zero_gate_inner vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel to the phase device
Xodd_zero_gate_upgate_p odd_zero_gate_next uo odd_zero_gate_top vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xodd_zero_gate_downgate_p zo do odd_zero_gate_next vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF through three in series
Xodd_zero_sense_n odd_zero_b zo vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates
Xodd_zero_sense_p odd_zero_b zo vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two gates

.ends quant
