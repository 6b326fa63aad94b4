First resonator capacitor array, even/odd input-to-DAC ratio

* The summing plates sit on 0 V sources that read their current. Each path's input plates take
* 1 V at 0 degrees and its DAC plates 1 V at 90 degrees, so at 1 MHz the imaginary part of the
* summing current is w*C(input to sum) and the real part is -w*C(DAC to sum). Every other plate
* is held at ground, so wiring to it loads no measured current.

* summing plates
vsum_even_p sum_even_p 0 0
vsum_even_n sum_even_n 0 0
vsum_odd_p sum_odd_p 0 0
vsum_odd_n sum_odd_n 0 0

* input and DAC plates
vinput_even_p input_even_p 0 dc 0 ac 1 0
vinput_even_n input_even_n 0 dc 0 ac 1 0
vinput_odd_p input_odd_p 0 dc 0 ac 1 0
vinput_odd_n input_odd_n 0 dc 0 ac 1 0
vdac_even_p dac_even_p 0 dc 0 ac 1 90
vdac_even_n dac_even_n 0 dc 0 ac 1 90
vdac_odd_p dac_odd_p 0 dc 0 ac 1 90
vdac_odd_n dac_odd_n 0 dc 0 ac 1 90

* 30 undrawn trim units, the kit's model of the drawn Cs_in and Cs_dac
vreference reference 0 dc 0 ac 1 0
vmeter_reference meter_reference 0 0
xreference reference meter_reference sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 m=30

xcaps 0 0 sum_even_p input_even_p dac_even_p
+ 0 0 0 0 0
+ 0 sum_even_n input_even_n dac_even_n 0 0
+ 0 0 0 0 sum_odd_p input_odd_p
+ dac_odd_p 0 0 0 0 0
+ 0 sum_odd_n input_odd_n dac_odd_n 0 0
+ 0 0 0
+ res1_caps

.control
ac lin 1 1meg 1meg

* path gains G = C(input to sum) / C(DAC to sum)
let w = 2*pi*1e6
let cin_even_p_ff = 1e15*imag(i(vsum_even_p))/w
let cin_even_n_ff = 1e15*imag(i(vsum_even_n))/w
let cin_odd_p_ff = 1e15*imag(i(vsum_odd_p))/w
let cin_odd_n_ff = 1e15*imag(i(vsum_odd_n))/w
let cdac_even_p_ff = -1e15*real(i(vsum_even_p))/w
let cdac_even_n_ff = -1e15*real(i(vsum_even_n))/w
let cdac_odd_p_ff = -1e15*real(i(vsum_odd_p))/w
let cdac_odd_n_ff = -1e15*real(i(vsum_odd_n))/w
let gain_even_p = cin_even_p_ff/cdac_even_p_ff
let gain_even_n = cin_even_n_ff/cdac_even_n_ff
let gain_odd_p = cin_odd_p_ff/cdac_odd_p_ff
let gain_odd_n = cin_odd_n_ff/cdac_odd_n_ff

* each side, and the path as the mean of its sides
let ratio_p_pct = 100*(gain_odd_p/gain_even_p - 1)
let ratio_n_pct = 100*(gain_odd_n/gain_even_n - 1)
let ratio_pct = 100*((gain_odd_p + gain_odd_n)/(gain_even_p + gain_even_n) - 1)
print ratio_pct ratio_p_pct ratio_n_pct

* each capacitor against 30 undrawn units: the drawn wiring between its plates
let kit_ff = 1e15*imag(i(vmeter_reference))/w
let cin_even_p_excess_pct = 100*(cin_even_p_ff/kit_ff - 1)
let cin_even_n_excess_pct = 100*(cin_even_n_ff/kit_ff - 1)
let cin_odd_p_excess_pct = 100*(cin_odd_p_ff/kit_ff - 1)
let cin_odd_n_excess_pct = 100*(cin_odd_n_ff/kit_ff - 1)
let cdac_even_p_excess_pct = 100*(cdac_even_p_ff/kit_ff - 1)
let cdac_even_n_excess_pct = 100*(cdac_even_n_ff/kit_ff - 1)
let cdac_odd_p_excess_pct = 100*(cdac_odd_p_ff/kit_ff - 1)
let cdac_odd_n_excess_pct = 100*(cdac_odd_n_ff/kit_ff - 1)
print kit_ff
print cin_even_p_ff cin_even_n_ff cin_odd_p_ff cin_odd_n_ff
print cdac_even_p_ff cdac_even_n_ff cdac_odd_p_ff cdac_odd_n_ff
print cin_even_p_excess_pct cin_even_n_excess_pct cin_odd_p_excess_pct cin_odd_n_excess_pct
print cdac_even_p_excess_pct cdac_even_n_excess_pct cdac_odd_p_excess_pct cdac_odd_n_excess_pct
.endc

.end
