* Four-phase clock generator

.subckt clkgen clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd vss

* clock input and strobe
Xclock_inverter_n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stb stage and delay resistor
Xclock_inverter_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives stb stage and delay resistor
Xstrobe_driver_n stb clkb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 fF of comparator clocks
Xstrobe_driver_p stb clkb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF of comparator clocks

* strobe delay
* Make the first phase edge an RC delay after the strobe, so that the comparators read x2
* before any OTA moves; poly RC spreads far less over corners than a gate chain.
Xstrobe_resistor clkb strobe_slow vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 3.4048 kohm
Xstrobe_capacitor strobe_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, bottom plate on vss
Xstrobe_delayed_n delayed strobe_slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
Xstrobe_delayed_p delayed strobe_slow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xstrobe_delayed_b_n delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
Xstrobe_delayed_b_p delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load

* pulse on each rising clk edge
Xwidth1_n width1 delayed_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
Xwidth1_p width1 delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
Xwidth2_n width2 width1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
Xwidth2_p width2 width1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
Xwidth3_n width3 width2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
Xwidth3_p width3 width2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
Xpulse_gate_na pulse delayed_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both enables and the toggle
Xpulse_gate_nb pulse width3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both enables and the toggle
Xpulse_gate_pa pulse_gate_stack delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both enables and the toggle, series pair
Xpulse_gate_pb pulse width3 pulse_gate_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both enables and the toggle, series pair
Xpulse_inverter_n pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ toggle pass gates
Xpulse_inverter_p pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ toggle pass gates
Xtoggle_clock_n toggle_clock pulse_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ toggle pass gates
Xtoggle_clock_p toggle_clock pulse_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ toggle pass gates

* even/odd toggle
* The toggle takes its own copy of the pulse: its pass gates kick the clock by data, and
* on the shared pulse that made ea and oa fall 6 ps apart.
Xmaster_in_n master pulse_b toggle_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_in_p master toggle_clock toggle_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xmaster_inverter_n master_b master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_inverter_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmaster_keeper_n master_hold master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_keeper_p master_hold master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmaster_loop_n master toggle_clock master_hold vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_loop_p master pulse_b master_hold vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xslave_in_n slave toggle_clock master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_in_p slave pulse_b master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xslave_inverter_n toggle slave vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives odd enable
Xslave_inverter_p toggle slave vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives odd enable
Xslave_keeper_n toggle_b toggle vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives even enable and master
Xslave_keeper_p toggle_b toggle vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives even enable and master
Xslave_loop_n slave pulse_b toggle_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_loop_p slave toggle_clock toggle_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* frame sign
* Each sign latch is written only while the other family is on, so a family never sees its
* own sign move. rst forces the even sign to plus through the next odd phase.
Xsign_next_na sign_input sign_odd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
Xsign_next_nb sign_input rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
Xsign_next_pa sign_next_stack sign_odd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair
Xsign_next_pb sign_input rst sign_next_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair
Xeven_sign_in_n even_sign_node o sign_input vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_sign_in_p even_sign_node ob sign_input vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xeven_sign_inverter_n sign_even_b even_sign_node vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four decode inputs
Xeven_sign_inverter_p sign_even_b even_sign_node vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four decode inputs
Xeven_sign_keeper_n sign_even sign_even_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four decode inputs
Xeven_sign_keeper_p sign_even sign_even_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four decode inputs
Xeven_sign_loop_n even_sign_node ob sign_even vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xeven_sign_loop_p even_sign_node o sign_even vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xodd_sign_in_n odd_sign_node e sign_even vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_sign_in_p odd_sign_node eb sign_even vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate
Xodd_sign_inverter_n sign_odd_b odd_sign_node vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four decode inputs
Xodd_sign_inverter_p sign_odd_b odd_sign_node vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four decode inputs
Xodd_sign_keeper_n sign_odd sign_odd_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four decode inputs
Xodd_sign_keeper_p sign_odd sign_odd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four decode inputs
Xodd_sign_loop_n odd_sign_node eb sign_odd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xodd_sign_loop_p odd_sign_node e sign_odd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate

* phase enables
* The pulse ends both phases at once, so ea and oa fall through matched gates whatever the
* toggle does; each enable waits for the other family's sensed main phase.
Xeven_enable_na even_enable toggle_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two inverters of load
Xeven_enable_nb even_enable pulse vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for matched sampling edges
Xeven_enable_nc even_enable odd_sense vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two inverters of load
Xeven_enable_pa even_enable_upper toggle_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series
Xeven_enable_pb even_enable_lower pulse even_enable_upper vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series
Xeven_enable_pc even_enable odd_sense even_enable_lower vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series
Xodd_enable_na odd_enable toggle vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two inverters of load
Xodd_enable_nb odd_enable pulse vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for matched sampling edges
Xodd_enable_nc odd_enable even_sense vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two inverters of load
Xodd_enable_pa odd_enable_upper toggle vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series
Xodd_enable_pb odd_enable_lower pulse odd_enable_upper vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series
Xodd_enable_pc odd_enable even_sense odd_enable_lower vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two inverters of load, three in series

* even advanced phases
Xeven_advance_inverter_n even_enable_b even_enable vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for matched sampling edges
Xeven_advance_inverter_p even_enable_b even_enable vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matched sampling edges
Xeven_advance_driver_n ea even_enable_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF, wide for matched sampling edges
Xeven_advance_driver_p ea even_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF, wide for matched sampling edges
* The complement drives the summing plates' pmos. It comes from the enable, one stage ahead of ea,
* so that the pmos opens first and the nmos on ea sets the sampling instant.
Xeven_advance_complement_n eab even_enable vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two 4/0.35 pmos gates and wire, about 40 fF
Xeven_advance_complement_p eab even_enable vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 4/0.35 pmos gates and wire, about 40 fF
Xeven_plus_advance_na epa even_enable_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xeven_plus_advance_nb epa sign_even vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xeven_plus_advance_pa even_plus_advance_stack even_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xeven_plus_advance_pb epa sign_even even_plus_advance_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xeven_minus_advance_na ema even_enable_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xeven_minus_advance_nb ema sign_even_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xeven_minus_advance_pa even_minus_advance_stack even_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xeven_minus_advance_pb ema sign_even_b even_minus_advance_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair

* even main phases
Xeven_lag_n even_lag even_enable vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the advance
Xeven_lag_p even_lag even_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the advance
Xeven_lag_inverter_n even_delayed even_lag vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eb stage and two gates
Xeven_lag_inverter_p even_delayed even_lag vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eb stage and two gates
Xeven_complement_driver_n eb even_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF plus three gates
Xeven_complement_driver_p eb even_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF plus three gates
Xeven_main_driver_n e eb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF
Xeven_main_driver_p e eb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF
Xeven_plus_driver_na ep eb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xeven_plus_driver_nb ep sign_even vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xeven_plus_driver_pa even_plus_driver_stack eb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xeven_plus_driver_pb ep sign_even even_plus_driver_stack vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xeven_minus_driver_na em eb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xeven_minus_driver_nb em sign_even_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xeven_minus_driver_pa even_minus_driver_stack eb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xeven_minus_driver_pb em sign_even_b even_minus_driver_stack vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xeven_plus_complement_na epb even_delayed even_plus_complement_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xeven_plus_complement_nb even_plus_complement_stack sign_even_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xeven_plus_complement_pa epb even_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xeven_plus_complement_pb epb sign_even_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xeven_minus_complement_na emb even_delayed even_minus_complement_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xeven_minus_complement_nb even_minus_complement_stack sign_even vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xeven_minus_complement_pa emb even_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xeven_minus_complement_pb emb sign_even vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF

* even sense for non-overlap
Xeven_sense_inverter_n even_sense_b e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the gap resistor
Xeven_sense_inverter_p even_sense_b e vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gap resistor
Xeven_gap_resistor even_sense_b even_sense_slow vss sky130_fd_pr__res_high_po_0p35 l=12 $ about 14.5288 kohm
Xeven_gap_capacitor even_sense_slow vss sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ about 32 fF, bottom plate on vss
Xeven_sense_output_n even_sense even_sense_slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one NOR input
Xeven_sense_output_p even_sense even_sense_slow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one NOR input

* odd advanced phases
Xodd_advance_inverter_n odd_enable_b odd_enable vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for matched sampling edges
Xodd_advance_inverter_p odd_enable_b odd_enable vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matched sampling edges
Xodd_advance_driver_n oa odd_enable_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF, wide for matched sampling edges
Xodd_advance_driver_p oa odd_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF, wide for matched sampling edges
* The complement drives the summing plates' pmos. It comes from the enable, one stage ahead of oa,
* so that the pmos opens first and the nmos on oa sets the sampling instant.
Xodd_advance_complement_n oab odd_enable vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two 4/0.35 pmos gates and wire, about 40 fF
Xodd_advance_complement_p oab odd_enable vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 4/0.35 pmos gates and wire, about 40 fF
Xodd_plus_advance_na opa odd_enable_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xodd_plus_advance_nb opa sign_odd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xodd_plus_advance_pa odd_plus_advance_stack odd_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xodd_plus_advance_pb opa sign_odd odd_plus_advance_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xodd_minus_advance_na oma odd_enable_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xodd_minus_advance_nb oma sign_odd_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xodd_minus_advance_pa odd_minus_advance_stack odd_enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair
Xodd_minus_advance_pb oma sign_odd_b odd_minus_advance_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF, series pair

* odd main phases
Xodd_lag_n odd_lag odd_enable vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the advance
Xodd_lag_p odd_lag odd_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the advance
Xodd_lag_inverter_n odd_delayed odd_lag vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eb stage and two gates
Xodd_lag_inverter_p odd_delayed odd_lag vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eb stage and two gates
Xodd_complement_driver_n ob odd_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF plus three gates
Xodd_complement_driver_p ob odd_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF plus three gates
Xodd_main_driver_n o ob vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF
Xodd_main_driver_p o ob vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF
Xodd_plus_driver_na op ob vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xodd_plus_driver_nb op sign_odd vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xodd_plus_driver_pa odd_plus_driver_stack ob vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xodd_plus_driver_pb op sign_odd odd_plus_driver_stack vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xodd_minus_driver_na om ob vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xodd_minus_driver_nb om sign_odd_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF
Xodd_minus_driver_pa odd_minus_driver_stack ob vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xodd_minus_driver_pb om sign_odd_b odd_minus_driver_stack vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 fF, series pair
Xodd_plus_complement_na opb odd_delayed odd_plus_complement_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xodd_plus_complement_nb odd_plus_complement_stack sign_odd_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xodd_plus_complement_pa opb odd_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xodd_plus_complement_pb opb sign_odd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xodd_minus_complement_na omb odd_delayed odd_minus_complement_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xodd_minus_complement_nb odd_minus_complement_stack sign_odd vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF, series pair
Xodd_minus_complement_pa omb odd_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF
Xodd_minus_complement_pb omb sign_odd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF

* odd sense for non-overlap
Xodd_sense_inverter_n odd_sense_b o vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the gap resistor
Xodd_sense_inverter_p odd_sense_b o vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gap resistor
Xodd_gap_resistor odd_sense_b odd_sense_slow vss sky130_fd_pr__res_high_po_0p35 l=12 $ about 14.5288 kohm
Xodd_gap_capacitor odd_sense_slow vss sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ about 32 fF, bottom plate on vss
Xodd_sense_output_n odd_sense odd_sense_slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one NOR input
Xodd_sense_output_p odd_sense odd_sense_slow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one NOR input

* reset buffer
Xreset_inverter_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
Xreset_inverter_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xreset_driver_n r rst_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fF
Xreset_driver_p r rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF

.ends clkgen
