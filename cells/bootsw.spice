* Bootstrapped input switch

.subckt bootsw in out en enb vdd vss

* main switch
xswitch in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 ohm class at vgs = vdd, tau with 250 fF near 0.1 ns

* boost capacitor
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 207 fF, about 10x the gate node, boost ratio near 0.9
cw_bottom bottom vss 5f $ bottom plate to substrate, not in the kit model
cw_gate gate vss 2f

* precharge while off
xcharge_low bottom enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the boost down first at turn-off
xcharge_high vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on top, so no junction forward-biases above vdd

* gate discharge
* The low-threshold cascode holds the discharge node near vdd - 0.45 V while the gate is still boosted,
* and the long discharge device is kept weak so that the cascode never sees more than about 1.8 V.
xcascode gate vdd discharge vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the discharge device's drain near vdd - vt
xdischarge discharge enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow gate discharge limits the turn-off kick

* gate start from vdd
* Lifting the gate to vdd - vt straight from vdd, through the cascode, keeps the gate charge off the
* floating bottom plate, which would otherwise undershoot vss at turn-on.
xgate_start vdd en discharge vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: only starts the boost

* boost path while on
xinput in gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the bottom plate to vin
xpass gate control top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well on top

* pass device control
* The control node follows the bottom plate while on, not vss, so that the pass device never sees more than vdd.
xcontrol_start control en bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: pulls the control node at turn-on
xcontrol_hold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to the release at turn-off
xcontrol_release vdd en control vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: releases the control node

.ends bootsw
