* Bootstrapped switch stress and resistance

* supplies
vsupply vdd_dut 0 {vdd}
vsupply_ron vdd_ron 0 {vdd}
vcm vcm_source 0 0.9
rcm vcm_source vcm 10

* phase drive, clkgen-like edges
ven en_source 0 pulse(0 {vdd} 1n 100p 100p 29n 62.5n)
venb enb_source 0 pulse({vdd} 0 1n 100p 100p 29n 62.5n)
ren en_source en 100
renb enb_source enb 100

* full-scale input through half the differential source
vinput in_source 0 sin(0.9 0.5 8.25meg)
rinput in_source in 100

* switch under stress with a sampling capacitor
xdut in out en enb vdd_dut 0 bootsw
xload out vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* resistance at three input levels, 10k to ground
vlevel level_source 0 pwl(0 0.4 495n 0.4 500n 0.9 995n 0.9 1000n 1.4 1500n 1.4)
rlevel level_source level 100
xron level ron_out en enb vdd_ron 0 bootsw
rsink ron_out 0 10k

.tran 20p 2.5u
.save v(in) v(out) v(en) v(enb) v(level) v(ron_out) v(vdd_dut) i(vsupply)
.save v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.control) v(xdut.discharge)

.control
run

* terminal voltages of every device
let g = v(xdut.gate)
let t = v(xdut.top)
let b = v(xdut.bottom)
let c = v(xdut.control)
let k = v(xdut.discharge)
let s = v(vdd_dut)

* largest magnitude over devices (drain, gate, source)
let vgs = 0 * time
let vgd = 0 * time
let vds = 0 * time
* switch
let pair = abs(g - v(out))
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(g - v(in))
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(v(in) - v(out))
let vds = vds + (pair - vds) * (pair gt vds)
* charge low
let pair = abs(v(enb))
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(v(enb) - b)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(b)
let vds = vds + (pair - vds) * (pair gt vds)
* charge high
let pair = abs(g - t)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(g - s)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(s - t)
let vds = vds + (pair - vds) * (pair gt vds)
* cascode
let pair = abs(s - k)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(s - g)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(g - k)
let vds = vds + (pair - vds) * (pair gt vds)
* discharge
let pair = abs(v(enb))
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(v(enb) - k)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(k)
let vds = vds + (pair - vds) * (pair gt vds)
* gate start
let pair = abs(v(en) - k)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(v(en) - s)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(s - k)
let vds = vds + (pair - vds) * (pair gt vds)
* input
let pair = abs(g - b)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(g - v(in))
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(v(in) - b)
let vds = vds + (pair - vds) * (pair gt vds)
* pass
let pair = abs(c - t)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(c - g)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(g - t)
let vds = vds + (pair - vds) * (pair gt vds)
* control start
let pair = abs(v(en) - b)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(v(en) - c)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(c - b)
let vds = vds + (pair - vds) * (pair gt vds)
* control hold
let pair = abs(g - b)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(g - c)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(c - b)
let vds = vds + (pair - vds) * (pair gt vds)
* control release
let pair = abs(v(en) - s)
let vgs = vgs + (pair - vgs) * (pair gt vgs)
let pair = abs(v(en) - c)
let vgd = vgd + (pair - vgd) * (pair gt vgd)
let pair = abs(c - s)
let vds = vds + (pair - vds) * (pair gt vds)

* skip the first microsecond while the boost capacitor charges
let settled = time gt 1u
let vgs_max_v = vecmax(vgs * settled)
let vgd_max_v = vecmax(vgd * settled)
let vds_max_v = vecmax(vds * settled)
print vgs_max_v vgd_max_v vds_max_v

* gate to body of the switch while its channel is off
let off = (g - v(in) lt 0.4) * (g - v(out) lt 0.4) * settled
let vgb_off_max_v = vecmax(g * off)
let vgb_on_max_v = vecmax(g * settled)
print vgb_off_max_v vgb_on_max_v

* resistance near the end of an on phase at 0.4, 0.9 and 1.4 V
meas tran vlo_in find v(level) at=465n
meas tran vlo_out find v(ron_out) at=465n
meas tran vmid_in find v(level) at=965n
meas tran vmid_out find v(ron_out) at=965n
meas tran vhi_in find v(level) at=1465n
meas tran vhi_out find v(ron_out) at=1465n
let ron_lo_ohm = 10k * (vlo_in - vlo_out) / vlo_out
let ron_mid_ohm = 10k * (vmid_in - vmid_out) / vmid_out
let ron_hi_ohm = 10k * (vhi_in - vhi_out) / vhi_out
print ron_lo_ohm ron_mid_ohm ron_hi_ohm

* supply power over whole periods after start-up
meas tran supply_avg avg i(vsupply) from=1001n to=2251n
let power_uw = -1e6 * supply_avg * v(vdd_dut)[0]
print power_uw
.endc

.end
