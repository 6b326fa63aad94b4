* StrongARM comparator with reference pair

.subckt comparator inp inn refp refn clk q qb vdd vss

* tail and input pairs
* The reference pair shares the tail, so the threshold is refp - refn whatever the common mode.
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the integration current
Xinput_p left inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for offset under 10 mV
Xinput_n right inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for offset under 10 mV
Xreference_n left refn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the input pair
Xreference_p right refp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the input pair

* regenerative latch
Xlatch_left_n left_out right_out left vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed
Xlatch_right_n right_out left_out right vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed
Xlatch_left_p left_out right_out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed
Xlatch_right_p right_out left_out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed

* reset to vdd
Xreset_left_out left_out clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a period
Xreset_right_out right_out clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a period
Xreset_left left clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a period
Xreset_right right clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a period

* set-reset latch
* Inverters isolate the latch: a NAND input's gate charge follows the held state, which
* loaded one output more than the other and gave the comparator a memory of its last decision.
Xset_inverter_n set left_out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on both outputs
Xset_inverter_p set left_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on both outputs
Xreset_inverter_n reset right_out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on both outputs
Xreset_inverter_p reset right_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on both outputs
Xq_gate_na q reset vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xq_gate_nb q qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xq_gate_pa q_gate_stack reset vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair
Xq_gate_pb q qb q_gate_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair
Xqb_gate_na qb set vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xqb_gate_nb qb q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
Xqb_gate_pa qb_gate_stack set vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair
Xqb_gate_pb qb q qb_gate_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load, series pair

.ends comparator
