Quantizer bench

* supply and references
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vreference_p reference_p_source 0 1.4
Rreference_p reference_p_source vrefp 50
Vreference_n reference_n_source 0 0.4
Rreference_n reference_n_source vrefn 50

* clock and reset through the clock generator
Vclock clock_source 0 PULSE(0 {vdd} 2n 100p 100p 15.525n 31.25n)
Rclock clock_source clk 50
Vreset reset_source 0 PWL(0 {vdd} 60.35n {vdd} 60.45n 0)
Rreset reset_source rst 50
Xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd vss clkgen
Cload_eb eb 0 40f
Cload_ob ob 0 40f
Cload_ea ea 0 60f
Cload_oa oa 0 60f
Cload_ep ep 0 60f
Cload_em em 0 60f
Cload_op op 0 60f
Cload_om om 0 60f
Cload_epb epb 0 40f
Cload_emb emb 0 40f
Cload_opb opb 0 40f
Cload_omb omb 0 40f
Cload_epa epa 0 40f
Cload_ema ema 0 40f
Cload_opa opa 0 40f
Cload_oma oma 0 40f
Cload_e e 0 50f
Cload_o o 0 50f
Cload_r r 0 30f

* second OTA outputs, one value a phase: +-0.5 V, then three levels, then 50 mV past th
Vinput_p input_p_source 0 PWL(0.000n 1.1500 34.750n 1.1500 35.250n 0.6500 66.000n 0.6500 66.500n 1.1500 97.250n 1.1500 97.750n
+ 0.6500 128.500n 0.6500 129.000n 1.1500 159.750n 1.1500 160.250n 0.6500 191.000n 0.6500 191.500n
+ 1.1500 222.250n 1.1500 222.750n 0.6500 253.500n 0.6500 254.000n 1.1500 284.750n 1.1500 285.250n
+ 0.6500 316.000n 0.6500 316.500n 0.6500 347.250n 0.6500 347.750n 0.9000 378.500n 0.9000 379.000n
+ 0.6500 409.750n 0.6500 410.250n 0.9000 441.000n 0.9000 441.500n 0.6500 472.250n 0.6500 472.750n
+ 0.9000 503.500n 0.9000 504.000n 0.9000 534.750n 0.9000 535.250n 1.1500 566.000n 1.1500 566.500n
+ 0.9000 597.250n 0.9000 597.750n 1.1500 628.500n 1.1500 629.000n 0.9000 659.750n 0.9000 660.250n
+ 1.1500 691.000n 1.1500 691.500n 0.9750 722.250n 0.9750 722.750n 0.8250)
Vinput_n input_n_source 0 PWL(0.000n 0.6500 34.750n 0.6500 35.250n 1.1500 66.000n 1.1500 66.500n 0.6500 97.250n 0.6500 97.750n
+ 1.1500 128.500n 1.1500 129.000n 0.6500 159.750n 0.6500 160.250n 1.1500 191.000n 1.1500 191.500n
+ 0.6500 222.250n 0.6500 222.750n 1.1500 253.500n 1.1500 254.000n 0.6500 284.750n 0.6500 285.250n
+ 1.1500 316.000n 1.1500 316.500n 1.1500 347.250n 1.1500 347.750n 0.9000 378.500n 0.9000 379.000n
+ 1.1500 409.750n 1.1500 410.250n 0.9000 441.000n 0.9000 441.500n 1.1500 472.250n 1.1500 472.750n
+ 0.9000 503.500n 0.9000 504.000n 0.9000 534.750n 0.9000 535.250n 0.6500 566.000n 0.6500 566.500n
+ 0.9000 597.250n 0.9000 597.750n 0.6500 628.500n 0.6500 629.000n 0.9000 659.750n 0.9000 660.250n
+ 0.6500 691.000n 0.6500 691.500n 0.8250 722.250n 0.8250 722.750n 0.9750)
Rinput_p input_p_source inp 1k
Rinput_n input_n_source inn 1k
Cinput_p inp 0 100f
Cinput_n inn 0 100f

* device under test
.include $ROOT/cells/quant.spice
Xquant inp inn vrefp vrefn stb e o r ue ueb de deb ze uo uob do dob zo dp dn vdd vss quant
Cload_ue ue 0 50f
Cload_ueb ueb 0 50f
Cload_de de 0 50f
Cload_deb deb 0 50f
Cload_ze ze 0 50f
Cload_uo uo 0 50f
Cload_uob uob 0 50f
Cload_do do 0 50f
Cload_dob dob 0 50f
Cload_zo zo 0 50f
Cload_dp dp 0 20f
Cload_dn dn 0 20f

* probe comparator at 1 mV past its threshold, sign alternating every strobe
Vprobe_reference_p probe_reference_p_source 0 0.95
Vprobe_reference_n probe_reference_n_source 0 0.85
Rprobe_reference_p probe_reference_p_source probe_refp 1k
Rprobe_reference_n probe_reference_n_source probe_refn 1k
Vprobe_p probe_p_source 0 PWL(0.000n 0.9505 34.750n 0.9505 35.250n 0.9495 66.000n 0.9495 66.500n 0.9505 97.250n 0.9505 97.750n
+ 0.9495 128.500n 0.9495 129.000n 0.9505 159.750n 0.9505 160.250n 0.9495 191.000n 0.9495 191.500n
+ 0.9505 222.250n 0.9505 222.750n 0.9495 253.500n 0.9495 254.000n 0.9505 284.750n 0.9505 285.250n
+ 0.9495 316.000n 0.9495 316.500n 0.9505 347.250n 0.9505 347.750n 0.9495 378.500n 0.9495 379.000n
+ 0.9505 409.750n 0.9505 410.250n 0.9495 441.000n 0.9495 441.500n 0.9505 472.250n 0.9505 472.750n
+ 0.9495 503.500n 0.9495 504.000n 0.9505 534.750n 0.9505 535.250n 0.9495 566.000n 0.9495 566.500n
+ 0.9505 597.250n 0.9505 597.750n 0.9495 628.500n 0.9495 629.000n 0.9505 659.750n 0.9505 660.250n
+ 0.9495 691.000n 0.9495 691.500n 0.9505 722.250n 0.9505 722.750n 0.9495)
Vprobe_n probe_n_source 0 PWL(0.000n 0.8495 34.750n 0.8495 35.250n 0.8505 66.000n 0.8505 66.500n 0.8495 97.250n 0.8495 97.750n
+ 0.8505 128.500n 0.8505 129.000n 0.8495 159.750n 0.8495 160.250n 0.8505 191.000n 0.8505 191.500n
+ 0.8495 222.250n 0.8495 222.750n 0.8505 253.500n 0.8505 254.000n 0.8495 284.750n 0.8495 285.250n
+ 0.8505 316.000n 0.8505 316.500n 0.8495 347.250n 0.8495 347.750n 0.8505 378.500n 0.8505 379.000n
+ 0.8495 409.750n 0.8495 410.250n 0.8505 441.000n 0.8505 441.500n 0.8495 472.250n 0.8495 472.750n
+ 0.8505 503.500n 0.8505 504.000n 0.8495 534.750n 0.8495 535.250n 0.8505 566.000n 0.8505 566.500n
+ 0.8495 597.250n 0.8495 597.750n 0.8505 628.500n 0.8505 629.000n 0.8495 659.750n 0.8495 660.250n
+ 0.8505 691.000n 0.8505 691.500n 0.8495 722.250n 0.8495 722.750n 0.8505)
Rprobe_p probe_p_source probe_inp 1k
Rprobe_n probe_n_source probe_inn 1k
Xprobe probe_inp probe_inn probe_refp probe_refn stb probe_q probe_qb vdd vss comparator
Cload_probe_q probe_q 0 5f
Cload_probe_qb probe_qb 0 5f

.save v(vdd) v(clk) v(stb) v(e) v(o) v(r) v(inp) v(inn) v(input_p_source) v(input_n_source)
+ v(ue) v(ueb) v(de) v(deb) v(ze) v(uo) v(uob) v(do) v(dob) v(zo) v(dp) v(dn) v(probe_q)
+ v(xquant.above_plus) v(xquant.below_minus) v(xquant.up_master_b) v(xquant.down_master_b)
+ v(xquant.even_load) v(xquant.even_load_b) v(xquant.odd_load) v(xquant.odd_load_b)
.tran 2p 765n 0 40p

.control
run
define mx(x, y) (x + y + abs(x - y))/2
define mn(x, y) (x + y - abs(x - y))/2
let vhalf = v(vdd)[0]/2
let quarter = v(vdd)[0]/4
let three_quarters = 3*quarter
let period = 31.25e-9
let first_edge = 2.05e-9
* expected level plus one, a phase each (compose reads "1 -1" as one difference)
compose expected values 2 0 2 0 2 0 2 0 2 0 0 1 0 1 0 1 1 2 1 2 1 2 2 0

* input disturbance from both comparators
let kick_difference = abs((v(inp) - v(inn)) - (v(input_p_source) - v(input_n_source)))
let kick_common = abs((v(inp) + v(inn)) - (v(input_p_source) + v(input_n_source)))/2

* DAC gates of each path, drive on when any is past a quarter of the swing
let even_drive = mx(v(ue), v(de))
let even_drive_b = mn(v(ueb), v(deb))
let odd_drive = mx(v(uo), v(do))
let odd_drive_b = mn(v(uob), v(dob))

let decide_max = 0
let decide_fast_min = 1
let setup_min = 1
let hold_min = 1
let bbm_min = 1
let kick_difference_max = 0
let kick_common_max = 0
let wrong = 0
let n = 2
while n < 22
  let strobe = first_edge + (n + 1)*period
  let before = strobe - 1n
  let after = strobe + 1.2n
  meas tran at_strobe when v(stb)=vhalf rise=1 td=before
  meas tran at_probe when v(probe_q)=vhalf cross=1 td=at_strobe
  let decide = at_probe - at_strobe
  if decide > decide_max
    let decide_max = decide
  end
  meas tran at_kick_difference max kick_difference from=at_strobe to=after
  meas tran at_kick_common max kick_common from=at_strobe to=after
  let kick_difference_max = mx(kick_difference_max, at_kick_difference)
  let kick_common_max = mx(kick_common_max, at_kick_common)

* register race while the +0.5/-0.5 pattern flips the comparator every strobe
  if n < 10
    meas tran at_decision when v(xquant.above_plus)=vhalf cross=1 td=at_strobe
    meas tran at_master when v(xquant.up_master_b)=vhalf cross=1 td=at_strobe
    meas tran at_ending find v(e) at=before
    if at_ending > vhalf
      meas tran at_close when v(xquant.odd_load)=vhalf fall=1 td=before
      meas tran at_close_b when v(xquant.odd_load_b)=vhalf rise=1 td=before
    else
      meas tran at_close when v(xquant.even_load)=vhalf fall=1 td=before
      meas tran at_close_b when v(xquant.even_load_b)=vhalf rise=1 td=before
    end
    let hold = at_master - mx(at_close, at_close_b)
    let hold_min = mn(hold_min, hold)
    let decide_fast_min = mn(decide_fast_min, at_decision - at_strobe)
    let later = strobe + 10n
    meas tran at_fall when v(stb)=vhalf fall=1 td=later
    let setup = at_fall - at_decision
    let setup_min = mn(setup_min, setup)
  end

* decisions on dp, dn around the falling edge
  let falling = strobe + period/2
  let early = falling - 1n
  let late = falling + 1n
  meas tran at_plus_early find v(dp) at=early
  meas tran at_minus_early find v(dn) at=early
  meas tran at_plus_late find v(dp) at=late
  meas tran at_minus_late find v(dn) at=late
  let level = expected[n] - 1
  let early_level = (at_plus_early - at_minus_early)/v(vdd)[0]
  let late_level = (at_plus_late - at_minus_late)/v(vdd)[0]
  if abs(early_level - level) > 0.25
    let wrong = wrong + 1
  end
  if abs(late_level - level) > 0.25
    let wrong = wrong + 1
  end

* the same path's next phase applies the decision
  let start = strobe + period
  let finish = start + period
  let middle = start + 10n
  let before_finish = finish - 1n
  meas tran at_family find v(e) at=middle
  if at_family > vhalf
    meas tran at_up find v(ue) at=middle
    meas tran at_down find v(de) at=middle
    meas tran at_zero find v(ze) at=middle
    meas tran at_up_b find v(ueb) at=middle
    meas tran at_down_b find v(deb) at=middle
  else
    meas tran at_up find v(uo) at=middle
    meas tran at_down find v(do) at=middle
    meas tran at_zero find v(zo) at=middle
    meas tran at_up_b find v(uob) at=middle
    meas tran at_down_b find v(dob) at=middle
  end
  let applied = (at_up - at_down)/v(vdd)[0]
  let zero_level = at_zero/v(vdd)[0]
  if abs(applied - level) > 0.25
    let wrong = wrong + 1
  end
  if abs(zero_level - (1 - abs(level))) > 0.25
    let wrong = wrong + 1
  end
  if abs((at_up_b + at_up)/v(vdd)[0] - 1) > 0.25
    let wrong = wrong + 1
  end
  if abs((at_down_b + at_down)/v(vdd)[0] - 1) > 0.25
    let wrong = wrong + 1
  end

* break before make at both ends of the applying phase
  if level <> 0
    let opening = start - 1n
    if at_family > vhalf
      meas tran at_zero_off when v(ze)=quarter fall=1 td=opening
      meas tran at_drive_on when even_drive=quarter rise=1 td=opening
      meas tran at_drive_b_on when even_drive_b=three_quarters fall=1 td=opening
      meas tran at_drive_off when even_drive=quarter fall=1 td=before_finish
      meas tran at_drive_b_off when even_drive_b=three_quarters rise=1 td=before_finish
      meas tran at_zero_on when v(ze)=quarter rise=1 td=before_finish
    else
      meas tran at_zero_off when v(zo)=quarter fall=1 td=opening
      meas tran at_drive_on when odd_drive=quarter rise=1 td=opening
      meas tran at_drive_b_on when odd_drive_b=three_quarters fall=1 td=opening
      meas tran at_drive_off when odd_drive=quarter fall=1 td=before_finish
      meas tran at_drive_b_off when odd_drive_b=three_quarters rise=1 td=before_finish
      meas tran at_zero_on when v(zo)=quarter rise=1 td=before_finish
    end
    let bbm_min = mn(bbm_min, mn(at_drive_on, at_drive_b_on) - at_zero_off)
    let bbm_min = mn(bbm_min, at_zero_on - mx(at_drive_off, at_drive_b_off))
  end
  let n = n + 1
end

* figures
let decide_1mv_ps = decide_max*1e12
let decide_fast_ps = decide_fast_min*1e12
let setup_min_ns = setup_min*1e9
let hold_min_ps = hold_min*1e12
let bbm_min_ps = bbm_min*1e12
let kick_diff_mv = kick_difference_max*1e3
let kick_cm_mv = kick_common_max*1e3
echo "decide_1mv_ps = $&decide_1mv_ps"
echo "decide_fast_ps = $&decide_fast_ps"
echo "setup_min_ns = $&setup_min_ns"
echo "hold_min_ps = $&hold_min_ps"
echo "bbm_min_ps = $&bbm_min_ps"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "wrong_levels = $&wrong"
.endc

.end
