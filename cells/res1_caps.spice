* First resonator capacitor array

.subckt res1_caps ci_even_p_left ci_even_p_right sum_even_p input_even_p dac_even_p
+ gplus_even_p_left gplus_even_p_right gminus_even_p_left gminus_even_p_right ci_even_n_left
+ ci_even_n_right sum_even_n input_even_n dac_even_n gplus_even_n_left gplus_even_n_right
+ gminus_even_n_left gminus_even_n_right ci_odd_p_left ci_odd_p_right sum_odd_p input_odd_p
+ dac_odd_p gplus_odd_p_left gplus_odd_p_right gminus_odd_p_left gminus_odd_p_right ci_odd_n_left
+ ci_odd_n_right sum_odd_n input_odd_n dac_odd_n gplus_odd_n_left gplus_odd_n_right
+ gminus_odd_n_left gminus_odd_n_right vss

* Every unit is its own instance, so that each draws its own mismatch as drawn. Cs_in and Cs_dac
* are 30 trim units each, so that the trim step keeps its ratio to Cs_in when the MIM edge bias
* moves over corners. Ci1 is 16 units that share the array's gradient with the other side and path.
* Each bottom plate faces the low-impedance side; the extraction brings its parasitic.

* even path, p side
xintegrate_even_p_0 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435 $ 62.5 fF: 16 units of 5.435 um give the 1.0 pF of one 22.2 um square at tt
xintegrate_even_p_1 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_2 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_3 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_4 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_5 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_6 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_7 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_8 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_9 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_10 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_11 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_12 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_13 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_14 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_p_15 ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xinput_even_p_0 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ trim unit, 6.9 fF; 30 units give 206 fF
xinput_even_p_1 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_2 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_3 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_4 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_5 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_6 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_7 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_8 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_9 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_10 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_11 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_12 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_13 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_14 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_15 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_16 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_17 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_18 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_19 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_20 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_21 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_22 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_23 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_24 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_25 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_26 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_27 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_28 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_p_29 sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_0 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ as many trim units as Cs_in: the DAC and input gains match
xdac_even_p_1 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_2 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_3 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_4 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_5 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_6 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_7 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_8 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_9 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_10 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_11 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_12 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_13 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_14 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_15 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_16 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_17 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_18 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_19 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_20 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_21 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_22 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_23 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_24 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_25 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_26 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_27 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_28 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_p_29 sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xgplus_even_p gplus_even_p_right gplus_even_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF
xgminus_even_p gminus_even_p_right gminus_even_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF

* even path, n side
xintegrate_even_n_0 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435 $ 62.5 fF: 16 units of 5.435 um give the 1.0 pF of one 22.2 um square at tt
xintegrate_even_n_1 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_2 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_3 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_4 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_5 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_6 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_7 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_8 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_9 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_10 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_11 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_12 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_13 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_14 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_even_n_15 ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xinput_even_n_0 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ trim unit, 6.9 fF; 30 units give 206 fF
xinput_even_n_1 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_2 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_3 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_4 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_5 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_6 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_7 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_8 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_9 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_10 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_11 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_12 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_13 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_14 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_15 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_16 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_17 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_18 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_19 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_20 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_21 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_22 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_23 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_24 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_25 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_26 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_27 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_28 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_even_n_29 sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_0 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ as many trim units as Cs_in: the DAC and input gains match
xdac_even_n_1 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_2 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_3 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_4 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_5 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_6 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_7 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_8 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_9 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_10 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_11 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_12 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_13 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_14 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_15 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_16 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_17 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_18 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_19 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_20 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_21 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_22 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_23 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_24 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_25 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_26 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_27 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_28 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_even_n_29 sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xgplus_even_n gplus_even_n_right gplus_even_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF
xgminus_even_n gminus_even_n_right gminus_even_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF

* odd path, p side
xintegrate_odd_p_0 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435 $ 62.5 fF: 16 units of 5.435 um give the 1.0 pF of one 22.2 um square at tt
xintegrate_odd_p_1 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_2 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_3 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_4 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_5 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_6 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_7 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_8 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_9 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_10 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_11 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_12 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_13 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_14 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_p_15 ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xinput_odd_p_0 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ trim unit, 6.9 fF; 30 units give 206 fF
xinput_odd_p_1 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_2 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_3 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_4 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_5 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_6 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_7 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_8 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_9 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_10 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_11 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_12 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_13 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_14 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_15 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_16 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_17 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_18 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_19 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_20 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_21 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_22 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_23 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_24 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_25 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_26 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_27 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_28 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_p_29 sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_0 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ as many trim units as Cs_in: the DAC and input gains match
xdac_odd_p_1 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_2 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_3 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_4 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_5 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_6 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_7 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_8 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_9 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_10 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_11 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_12 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_13 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_14 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_15 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_16 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_17 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_18 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_19 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_20 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_21 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_22 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_23 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_24 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_25 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_26 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_27 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_28 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_p_29 sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xgplus_odd_p gplus_odd_p_right gplus_odd_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF
xgminus_odd_p gminus_odd_p_right gminus_odd_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF

* odd path, n side
xintegrate_odd_n_0 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435 $ 62.5 fF: 16 units of 5.435 um give the 1.0 pF of one 22.2 um square at tt
xintegrate_odd_n_1 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_2 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_3 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_4 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_5 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_6 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_7 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_8 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_9 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_10 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_11 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_12 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_13 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_14 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xintegrate_odd_n_15 ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=5.435 l=5.435
xinput_odd_n_0 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ trim unit, 6.9 fF; 30 units give 206 fF
xinput_odd_n_1 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_2 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_3 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_4 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_5 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_6 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_7 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_8 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_9 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_10 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_11 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_12 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_13 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_14 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_15 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_16 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_17 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_18 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_19 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_20 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_21 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_22 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_23 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_24 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_25 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_26 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_27 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_28 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xinput_odd_n_29 sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_0 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ as many trim units as Cs_in: the DAC and input gains match
xdac_odd_n_1 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_2 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_3 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_4 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_5 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_6 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_7 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_8 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_9 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_10 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_11 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_12 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_13 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_14 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_15 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_16 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_17 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_18 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_19 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_20 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_21 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_22 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_23 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_24 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_25 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_26 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_27 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_28 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xdac_odd_n_29 sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xgplus_odd_n gplus_odd_n_right gplus_odd_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF
xgminus_odd_n gminus_odd_n_right gminus_odd_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF

.ends res1_caps
