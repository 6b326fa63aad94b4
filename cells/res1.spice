* First resonator

.subckt res1 inp inn x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb ea
+ oa eab oab epa ema opa oma r ue ueb de deb ze uo uob do dob zo trim0 trim1 trim2 trim3 trim4 vdd vss

* DAC rest complements
xzeb_n zeb ze vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter: the complement drives two gates
xzeb_p zeb ze vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, pmos twice the nmos
xzob_n zob zo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter: the complement drives two gates
xzob_p zob zo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, pmos twice the nmos

* amplifier, common-mode refresh on e and o
xamplifier summing_p summing_n x1p x1n vcm ibias e o vdd vss ota1

* capacitor array
xcapacitors ci_even_p_left ci_even_p_right sum_even_p input_even_p dac_even_p gplus_even_p_left
+ gplus_even_p_right gminus_even_p_left gminus_even_p_right ci_even_n_left ci_even_n_right
+ sum_even_n input_even_n dac_even_n gplus_even_n_left gplus_even_n_right gminus_even_n_left
+ gminus_even_n_right ci_odd_p_left ci_odd_p_right sum_odd_p input_odd_p dac_odd_p gplus_odd_p_left
+ gplus_odd_p_right gminus_odd_p_left gminus_odd_p_right ci_odd_n_left ci_odd_n_right sum_odd_n
+ input_odd_n dac_odd_n gplus_odd_n_left gplus_odd_n_right gminus_odd_n_left gminus_odd_n_right vss
+ res1_caps

* even path
* It samples during o and transfers during e. Its banks hold 15.5 units (b0..b3 and bh high).

* even input sampling, p side
xsample_even_p inp input_even_p o ob vdd vss bootsw
xbottom_even_p sum_even_p oa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens last on oa: sets the sampling instant
xbottom_even_p_p sum_even_p oab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input plate's jump kicks this plate to 1.46 V, where the nmos is off at ss_cold
xinput_rest_even_p input_even_p e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input-side plate to vcm for the transfer
xinput_rest_even_p_p input_even_p eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the plate comes down from up to 1.4 V, where the nmos is off
xtransfer_even_p sum_even_p e summing_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summing plate near vcm: lvt nmos alone
xbank_even_p vdd vdd vdd vdd vss vdd input_even_p sum_even_p oa vcm vdd vss trimbank

* even DAC, p side
xdac_up_even_p dac_even_p ueb vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p side to vrefp for v = +1
xdac_down_even_p dac_even_p de vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: an nmos sees 1.3 V of drive
xdac_rest_even_p dac_even_p ze vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefn
xdac_rest_even_p_p dac_even_p zeb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the plate from vrefp; the nmos alone left it 0.3 V high at ss_cold

* even x2 feedback, p side, crossed
xgplus_sample_even_p_n x2p ep gplus_even_p_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgplus_sample_even_p_p x2p epb gplus_even_p_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgplus_bottom_even_p gplus_even_p_right epa vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgplus_rest_even_p gplus_even_p_left em vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgplus_rest_even_p_p gplus_even_p_left emb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgplus_transfer_even_p gplus_even_p_right em summing_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop
xgminus_sample_even_p_n x2p em gminus_even_p_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgminus_sample_even_p_p x2p emb gminus_even_p_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgminus_bottom_even_p gminus_even_p_right ema vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgminus_rest_even_p gminus_even_p_left ep vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgminus_rest_even_p_p gminus_even_p_left epb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgminus_transfer_even_p gminus_even_p_right ep summing_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop

* even integrating capacitor, p side, crossed on alternate visits
xplus_left_even_p ci_even_p_left ep summing_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xminus_left_even_p ci_even_p_left em summing_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xplus_right_even_p_n ci_even_p_right ep x1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xplus_right_even_p_p ci_even_p_right epb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xminus_right_even_p_n ci_even_p_right em x1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xminus_right_even_p_p ci_even_p_right emb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xshort_even_p ci_even_p_left r ci_even_p_right vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset

* even input sampling, n side
xsample_even_n inn input_even_n o ob vdd vss bootsw
xbottom_even_n sum_even_n oa vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens last on oa: sets the sampling instant
xbottom_even_n_p sum_even_n oab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input plate's jump kicks this plate to 1.46 V, where the nmos is off at ss_cold
xinput_rest_even_n input_even_n e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input-side plate to vcm for the transfer
xinput_rest_even_n_p input_even_n eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the plate comes down from up to 1.4 V, where the nmos is off
xtransfer_even_n sum_even_n e summing_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near vcm: body effect halves the overdrive at ss_cold
xbank_even_n vdd vdd vdd vdd vss vdd input_even_n sum_even_n oa vcm vdd vss trimbank

* even DAC, n side
xdac_up_even_n dac_even_n deb vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: a pmos sees 1.4 V of drive; 2 um settles 200 fF in about 1 ns
xdac_down_even_n dac_even_n ue vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: an nmos sees 1.3 V of drive
xdac_rest_even_n dac_even_n ze vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefn
xdac_rest_even_n_p dac_even_n zeb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the plate from vrefp; the nmos alone left it 0.3 V high at ss_cold

* even x2 feedback, n side, crossed
xgplus_sample_even_n_n x2n ep gplus_even_n_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgplus_sample_even_n_p x2n epb gplus_even_n_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgplus_bottom_even_n gplus_even_n_right epa vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgplus_rest_even_n gplus_even_n_left em vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgplus_rest_even_n_p gplus_even_n_left emb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgplus_transfer_even_n gplus_even_n_right em summing_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop
xgminus_sample_even_n_n x2n em gminus_even_n_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgminus_sample_even_n_p x2n emb gminus_even_n_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgminus_bottom_even_n gminus_even_n_right ema vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgminus_rest_even_n gminus_even_n_left ep vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgminus_rest_even_n_p gminus_even_n_left epb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgminus_transfer_even_n gminus_even_n_right ep summing_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop

* even integrating capacitor, n side, crossed on alternate visits
xplus_left_even_n ci_even_n_left ep summing_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xminus_left_even_n ci_even_n_left em summing_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xplus_right_even_n_n ci_even_n_right ep x1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xplus_right_even_n_p ci_even_n_right epb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xminus_right_even_n_n ci_even_n_right em x1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xminus_right_even_n_p ci_even_n_right emb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xshort_even_n ci_even_n_left r ci_even_n_right vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset short, only while rst is high

* odd path
* It samples during e and transfers during o. Its banks follow the trim pins with the half unit idle,
* so the two paths match at code 15.5 by unit counts.

* odd input sampling, p side
xsample_odd_p inp input_odd_p e eb vdd vss bootsw
xbottom_odd_p sum_odd_p ea vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens last on ea: sets the sampling instant
xbottom_odd_p_p sum_odd_p eab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input plate's jump kicks this plate to 1.46 V, where the nmos is off at ss_cold
xinput_rest_odd_p input_odd_p o vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input-side plate to vcm for the transfer
xinput_rest_odd_p_p input_odd_p ob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the plate comes down from up to 1.4 V, where the nmos is off
xtransfer_odd_p sum_odd_p o summing_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near vcm: body effect halves the overdrive at ss_cold
xbank_odd_p trim0 trim1 trim2 trim3 trim4 vss input_odd_p sum_odd_p ea vcm vdd vss trimbank

* odd DAC, p side
xdac_up_odd_p dac_odd_p uob vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: a pmos sees 1.4 V of drive; 2 um settles 200 fF in about 1 ns
xdac_down_odd_p dac_odd_p do vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: an nmos sees 1.3 V of drive
xdac_rest_odd_p dac_odd_p zo vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefn
xdac_rest_odd_p_p dac_odd_p zob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the plate from vrefp; the nmos alone left it 0.3 V high at ss_cold

* odd x2 feedback, p side, crossed
xgplus_sample_odd_p_n x2p op gplus_odd_p_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgplus_sample_odd_p_p x2p opb gplus_odd_p_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgplus_bottom_odd_p gplus_odd_p_right opa vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgplus_rest_odd_p gplus_odd_p_left om vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgplus_rest_odd_p_p gplus_odd_p_left omb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgplus_transfer_odd_p gplus_odd_p_right om summing_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop
xgminus_sample_odd_p_n x2p om gminus_odd_p_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgminus_sample_odd_p_p x2p omb gminus_odd_p_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgminus_bottom_odd_p gminus_odd_p_right oma vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgminus_rest_odd_p gminus_odd_p_left op vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgminus_rest_odd_p_p gminus_odd_p_left opb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgminus_transfer_odd_p gminus_odd_p_right op summing_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop

* odd integrating capacitor, p side, crossed on alternate visits
xplus_left_odd_p ci_odd_p_left op summing_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xminus_left_odd_p ci_odd_p_left om summing_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xplus_right_odd_p_n ci_odd_p_right op x1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xplus_right_odd_p_p ci_odd_p_right opb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xminus_right_odd_p_n ci_odd_p_right om x1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xminus_right_odd_p_p ci_odd_p_right omb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xshort_odd_p ci_odd_p_left r ci_odd_p_right vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset short, only while rst is high

* odd input sampling, n side
xsample_odd_n inn input_odd_n e eb vdd vss bootsw
xbottom_odd_n sum_odd_n ea vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens last on ea: sets the sampling instant
xbottom_odd_n_p sum_odd_n eab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input plate's jump kicks this plate to 1.46 V, where the nmos is off at ss_cold
xinput_rest_odd_n input_odd_n o vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input-side plate to vcm for the transfer
xinput_rest_odd_n_p input_odd_n ob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the plate comes down from up to 1.4 V, where the nmos is off
xtransfer_odd_n sum_odd_n o summing_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near vcm: body effect halves the overdrive at ss_cold
xbank_odd_n trim0 trim1 trim2 trim3 trim4 vss input_odd_n sum_odd_n ea vcm vdd vss trimbank

* odd DAC, n side
xdac_up_odd_n dac_odd_n dob vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to vrefp, 1.4 V: a pmos sees 1.4 V of drive; 2 um settles 200 fF in about 1 ns
xdac_down_odd_n dac_odd_n uo vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vrefn, 0.4 V: an nmos sees 1.3 V of drive
xdac_rest_odd_n dac_odd_n zo vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the plate from vrefn
xdac_rest_odd_n_p dac_odd_n zob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the plate from vrefp; the nmos alone left it 0.3 V high at ss_cold

* odd x2 feedback, n side, crossed
xgplus_sample_odd_n_n x2n op gplus_odd_n_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgplus_sample_odd_n_p x2n opb gplus_odd_n_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgplus_bottom_odd_n gplus_odd_n_right opa vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgplus_rest_odd_n gplus_odd_n_left om vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgplus_rest_odd_n_p gplus_odd_n_left omb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgplus_transfer_odd_n gplus_odd_n_right om summing_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop
xgminus_sample_odd_n_n x2n om gminus_odd_n_left vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: x2 sits near mid-rail
xgminus_sample_odd_n_p x2n omb gminus_odd_n_left vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt pmos at its minimum length
xgminus_bottom_odd_n gminus_odd_n_right oma vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; near vcm it is slow at ss_cold (a hazard kept in the design guide)
xgminus_rest_odd_n gminus_odd_n_left op vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width, with its lvt pmos
xgminus_rest_odd_n_p gminus_odd_n_left opb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt pmos
xgminus_transfer_odd_n gminus_odd_n_right op summing_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF Cg: minimum width; g is 0.8% of the loop

* odd integrating capacitor, n side, crossed on alternate visits
xplus_left_odd_n ci_odd_n_left op summing_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xminus_left_odd_n ci_odd_n_left om summing_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with Ci1: body effect leaves 0.1 V of overdrive at ss_cold
xplus_right_odd_n_n ci_odd_n_right op x1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xplus_right_odd_n_p ci_odd_n_right opb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xminus_right_odd_n_n ci_odd_n_right om x1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: a standard-vt gate is nearly off at mid-rail at ss_cold
xminus_right_odd_n_p ci_odd_n_right omb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt needs L >= 0.35 um; with the nmos about 1 kohm in series with Ci1
xshort_odd_n ci_odd_n_left r ci_odd_n_right vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset short, only while rst is high

* estimated wire loads
cw_inp inp vss 10f
cw_inn inn vss 10f

cw_summing_p summing_p vss 5f
cw_summing_n summing_n vss 5f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f

.ends res1
