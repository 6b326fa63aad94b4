Clock generator timing bench

* supply and bench drive
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vclock clock_source 0 PULSE(0 {vdd} 2n 100p 100p 15.525n 31.25n)
Rclock clock_source clk 50
Vreset reset_source 0 PWL(0 {vdd} 240.35n {vdd} 240.45n 0)
Rreset reset_source rst 50

* device under test
Xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd vss clkgen

* switch and gate loads
Cload_e e 0 60f
Cload_o o 0 60f
Cload_ea ea 0 60f
Cload_oa oa 0 60f
Cload_eab eab 0 40f
Cload_oab oab 0 40f
Cload_ep ep 0 60f
Cload_em em 0 60f
Cload_op op 0 60f
Cload_om om 0 60f
Cload_eb eb 0 40f
Cload_ob ob 0 40f
Cload_epb epb 0 40f
Cload_emb emb 0 40f
Cload_opb opb 0 40f
Cload_omb omb 0 40f
Cload_epa epa 0 40f
Cload_ema ema 0 40f
Cload_opa opa 0 40f
Cload_oma oma 0 40f
Cload_stb stb 0 30f
Cload_r r 0 40f

.save v(clk) v(rst) v(vdd) i(Vsupply) v(e) v(eb) v(o) v(ob) v(ep) v(epb) v(em) v(emb)
+ v(op) v(opb) v(om) v(omb) v(ea) v(oa) v(eab) v(oab) v(epa) v(ema) v(opa) v(oma) v(stb) v(r)
.tran 2p 515n 0 20p

.control
run
define mx(x, y) (x + y + abs(x - y))/2
define mn(x, y) (x + y - abs(x - y))/2
let vhalf = v(vdd)[0]/2
let period = 31.25e-9
let first_edge = 2.05e-9

* family activity, a complement counted as on while low
let even_advanced = mx(v(epa), v(ema))
let odd_advanced = mx(v(opa), v(oma))
let even_signed = mx(v(ep), v(em))
let odd_signed = mx(v(op), v(om))
let even_low = mx(mx(v(vdd) - v(eb), v(vdd) - v(epb)), v(vdd) - v(emb))
let odd_low = mx(mx(v(vdd) - v(ob), v(vdd) - v(opb)), v(vdd) - v(omb))
let even_active = mx(mx(mx(v(e), v(ea)), mx(even_signed, even_advanced)), even_low)
let odd_active = mx(mx(mx(v(o), v(oa)), mx(odd_signed, odd_advanced)), odd_low)
let minus_any = mx(mx(v(em), v(om)), mx(v(ema), v(oma)))

* frame held during rst
meas tran check_minus_max max minus_any from=100n to=240n
let frame_held = 0
if check_minus_max < 0.1*vhalf
  let frame_held = 1
end
meas tran check_minus_after max minus_any from=250n to=510n
if check_minus_after < vhalf
  let frame_held = 0
end
meas tran check_even_max max v(e) from=100n to=240n
meas tran check_odd_max max v(o) from=100n to=240n
if check_even_max < vhalf
  let frame_held = 0
end
if check_odd_max < vhalf
  let frame_held = 0
end

* every transition after rst
* lead: eab or oab a quarter up (the summing plates' pmos off near vcm) before ea or oa is a
* quarter down (their nmos off), so that the nmos sets the sampling instant
let gap_min = 1
let gap_max = 0
let adv_min = 1
let delay_min = 1
let delay_max = 0
let first_min = 1
let lead_min = 1
let k = 9
while k < 17
  let edge = first_edge + k*period
  let window = edge - 1n
  meas tran edge_clock when v(clk)=vhalf rise=1 td=window
  meas tran edge_state find v(e) at=edge
  * an edge that a measure does not find leaves its default, and the lead reads about -1 s
  let edge_plate_n = -1
  let edge_plate_p = 1
  if edge_state > vhalf
    meas tran edge_advanced when v(ea)=vhalf fall=1 td=window
    meas tran edge_advanced_signed when even_advanced=vhalf fall=1 td=window
    meas tran edge_main when v(e)=vhalf fall=1 td=window
    meas tran edge_main_signed when even_signed=vhalf fall=1 td=window
    meas tran edge_last when even_active=vhalf fall=1 td=window
    meas tran edge_next when odd_active=vhalf rise=1 td=window
    meas tran edge_plate_n when v(ea)=1.5*vhalf fall=1 td=window
    meas tran edge_plate_p when v(eab)=0.5*vhalf rise=1 td=window
  else
    meas tran edge_advanced when v(oa)=vhalf fall=1 td=window
    meas tran edge_advanced_signed when odd_advanced=vhalf fall=1 td=window
    meas tran edge_main when v(o)=vhalf fall=1 td=window
    meas tran edge_main_signed when odd_signed=vhalf fall=1 td=window
    meas tran edge_last when odd_active=vhalf fall=1 td=window
    meas tran edge_next when even_active=vhalf rise=1 td=window
    meas tran edge_plate_n when v(oa)=1.5*vhalf fall=1 td=window
    meas tran edge_plate_p when v(oab)=0.5*vhalf rise=1 td=window
  end
  let lead = edge_plate_n - edge_plate_p
  if lead < lead_min
    let lead_min = lead
  end
  let gap = edge_next - edge_last
  let advance = mn(edge_main - edge_advanced, edge_main_signed - edge_advanced_signed)
  let delay = edge_advanced - edge_clock
  let first = mn(edge_advanced, edge_advanced_signed) - edge_clock
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end
  if advance < adv_min
    let adv_min = advance
  end
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  if first < first_min
    let first_min = first
  end
  let k = k + 1
end

* supply power over eight clk periods
let power_start = first_edge + 9*period
let power_stop = first_edge + 17*period
meas tran check_supply_current avg i(Vsupply) from=power_start to=power_stop

* figures
let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let adv_min_ps = adv_min*1e12
let skew_ps = floor((delay_max - delay_min)*1e13 + 0.5)/10
let strobe_to_edge_ps = first_min*1e12
let complement_lead_ps = lead_min*1e12
let power_mw = -check_supply_current*v(vdd)[0]*1e3
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "adv_min_ps = $&adv_min_ps"
echo "skew_ps = $&skew_ps"
echo "strobe_to_edge_ps = $&strobe_to_edge_ps"
echo "complement_lead_ps = $&complement_lead_ps"
echo "power_mw = $&power_mw"
echo "frame_held = $&frame_held"
.endc

.end
