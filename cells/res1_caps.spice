* First resonator capacitor array

.subckt res1_caps ci_even_p_left ci_even_p_right sum_even_p input_even_p dac_even_p
+ gplus_even_p_left gplus_even_p_right gminus_even_p_left gminus_even_p_right ci_even_n_left
+ ci_even_n_right sum_even_n input_even_n dac_even_n gplus_even_n_left gplus_even_n_right
+ gminus_even_n_left gminus_even_n_right ci_odd_p_left ci_odd_p_right sum_odd_p input_odd_p
+ dac_odd_p gplus_odd_p_left gplus_odd_p_right gminus_odd_p_left gminus_odd_p_right ci_odd_n_left
+ ci_odd_n_right sum_odd_n input_odd_n dac_odd_n gplus_odd_n_left gplus_odd_n_right
+ gminus_odd_n_left gminus_odd_n_right vss

* Cs_in and Cs_dac are arrays of the trim unit (mult), so that the trim step keeps its ratio to
* Cs_in when the MIM edge bias moves over corners.

* even path, p side
xintegrate_even_p ci_even_p_left ci_even_p_right sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF; bottom plate on the output side, about 24 fF
cw_bottom_even_p ci_even_p_right vss 24f $ that bottom plate, simulated because it floats between visits
xinput_even_p sum_even_p input_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xdac_even_p sum_even_p dac_even_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xgplus_even_p gplus_even_p_right gplus_even_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF
xgminus_even_p gminus_even_p_right gminus_even_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF

* even path, n side
xintegrate_even_n ci_even_n_left ci_even_n_right sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF; bottom plate on the output side, about 24 fF
cw_bottom_even_n ci_even_n_right vss 24f $ that bottom plate, simulated because it floats between visits
xinput_even_n sum_even_n input_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xdac_even_n sum_even_n dac_even_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xgplus_even_n gplus_even_n_right gplus_even_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF
xgminus_even_n gminus_even_n_right gminus_even_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF

* odd path, p side
xintegrate_odd_p ci_odd_p_left ci_odd_p_right sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF; bottom plate on the output side, about 24 fF
cw_bottom_odd_p ci_odd_p_right vss 24f $ that bottom plate, simulated because it floats between visits
xinput_odd_p sum_odd_p input_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xdac_odd_p sum_odd_p dac_odd_p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xgplus_odd_p gplus_odd_p_right gplus_odd_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF
xgminus_odd_p gminus_odd_p_right gminus_odd_p_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF

* odd path, n side
xintegrate_odd_n ci_odd_n_left ci_odd_n_right sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF; bottom plate on the output side, about 24 fF
cw_bottom_odd_n ci_odd_n_right vss 24f $ that bottom plate, simulated because it floats between visits
xinput_odd_n sum_odd_n input_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xdac_odd_n sum_odd_n dac_odd_n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 mult=30 m=30 $ 205 fF of trim units; bottom plate about 8 fF
xgplus_odd_n gplus_odd_n_right gplus_odd_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF
xgminus_odd_n gminus_odd_n_right gminus_odd_n_left sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF; bottom plate about 1 fF

.ends res1_caps
