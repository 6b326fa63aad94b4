First resonator path match
* Both paths of the first resonator in one transient, started from a reset with uic. rione.match
* writes conditions.sp (models, netlists, trim conditions) and schedule.sp (input, DAC level
* requests, trim code, measures, transient) into the run folder, where ngspice runs this deck.

.include conditions.sp

* supplies and references through their source impedance
vsupply vdd 0 {vdd}
vcommon vcm_source 0 0.9
rcommon vcm_source vcm 10
vreference_p vrefp_source 0 1.4
rreference_p vrefp_source vrefp 10
vreference_n vrefn_source 0 0.4
rreference_n vrefn_source vrefn 10
ibias ibias 0 10u

* clock with 100 ps edges and reset, through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + 1e-10} 0)
rreset reset_source rst 50
xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd 0 clkgen
cstrobe stb 0 30f

* input through half the differential source each
rinput_p inp_source inp 100
rinput_n inn_source inn 100

* DAC gates of each path from its own phase
* The schedule sets each path's level requests in the middle of the other path's phase; the gates
* below open them with the path's phase, break before make, as the quantizer's decode does. They
* stand in for the quantizer, whose comparators would slow every deck by two thirds.
xdecode_even e up_even down_even ue ueb de deb ze vdd 0 bench_decode
xdecode_odd o up_odd down_odd uo uob do dob zo vdd 0 bench_decode
rrequest_up_even up_even_source up_even 1k
rrequest_down_even down_even_source down_even 1k
rrequest_up_odd up_odd_source up_odd 1k
rrequest_down_odd down_odd_source down_odd 1k

.subckt bench_decode phase up down u ub d db z vdd vss
* z = not (phase and (up or down) or u or d)
xz_phase z phase z_middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_up z_middle up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_down z_middle down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_u z u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz_d z d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xz_phase_p z_top phase vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_up_p z_requests up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_down_p z_top down z_requests vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_u_p z_next u z_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_d_p z d z_next vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* zb = not z
xzb_n zb z vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzb_p zb z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ub = not (phase and up and zb), u = not ub
xub_n1 ub phase ub_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_n2 ub_1 up ub_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_n3 ub_2 zb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_p1 ub phase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_p2 ub up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_p3 ub zb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu_n u ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu_p u ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* db = not (phase and down and zb), d = not db
xdb_n1 db phase db_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_n2 db_1 down db_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_n3 db_2 zb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_p1 db phase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_p2 db down vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_p3 db zb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_n d db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_p d db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_decode

* odd bank code pins
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* second resonator output held at vcm
rstate_p vcm x2p 1k
rstate_n vcm x2n 1k

* first resonator, loaded by the second resonator's sampling capacitors
xresonator inp inn x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb
+ ea oa eab oab epa ema opa oma r ue ueb de deb ze uo uob do dob zo trim0 trim1 trim2 trim3 trim4 vdd 0 res1
xload_p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.include schedule.sp

* a step is 1e-3 of G: Newton tolerances tight; truncation error at trtol x reltol = 2e-3, which
* moved no code by more than 0.001% against 5e-4; KLU solves the same matrices faster
* bypass: a device whose terminals moved less than the tolerances keeps its last evaluation; on a
* seeded search deck at tt (extracted) 1.25 times less CPU, every code within 0.002% and every step
* within 0.0002% of the run without it
.options reltol=1e-5 vntol=1e-7 trtol=200 klu bypass=1
.save v(x1p) v(x1n) v(inp) v(inn) v(e) v(o) v(ep) v(em) v(op) v(om) v(ue) v(de) v(uo) v(do)
.save v(vcm) v(ea) v(oa) v(xresonator.sum_even_p) v(xresonator.sum_even_n) v(xresonator.sum_odd_p)
+ v(xresonator.sum_odd_n)

.end
