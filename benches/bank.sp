Trim bank steps over all codes

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.9
rcm vcm_source vcm 10

* summing plate held at vcm; its current is the transferred charge
vsum sum_source 0 0.9
rsum sum_source sum 10

* code pins, static during a transfer
vb0 b0_source 0 0
vb1 b1_source 0 0
vb2 b2_source 0 0
vb3 b3_source 0 0
vb4 b4_source 0 0
vbh bh_source 0 0
rb0 b0_source b0 50
rb1 b1_source b1 50
rb2 b2_source b2 50
rb3 b3_source b3 50
rb4 b4_source b4 50
rbh bh_source bh 50

* resonator phases of one visit
* The bridge reset (rs) opens at 28 ns, 1 ns before the input plate leaves the sample level
* for vcm; the transfer then lasts 30 ns, as the odd path's phase does. The control section
* sets the sample level 0.5 V either side of vcm.
vrs rs_source 0 pulse({vdd} 0 28n 0.1n 0.1n 100n 200n)
rrs rs_source rs 50
vin in_source 0 pwl(0 0.9 2n 0.9 2.1n 1.4 29n 1.4 29.1n 0.9)
rin in_source in 50

* input capacitor of 30 trim units, its charge through a meter
vmeter sum meter 0
xinput meter in sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 m=30

* charge counters: each copies a current into 1 pF, a volt for every picocoulomb (1 Tohm for a DC path)
* A counter takes the same integration steps as the plates, so it keeps their charge exactly
* where a sum of sampled currents lost 0.5% at the breakpoints of the edges.
ftotal 0 total_charge vsum 1
ctotal total_charge 0 1p
rleak_total total_charge 0 1t
finput 0 input_charge vmeter 1
cinput input_charge 0 1p
rleak_input input_charge 0 1t

* bank under test, half unit idle
xbank b0 b1 b2 b3 b4 bh in sum rs vcm vdd vss trimbank

.options reltol=1e-5

.control
save v(total_charge) v(input_charge)
let supply = @vdd[dc]
let total = vector(64)
let input = vector(64)
* sample 0.5 V above vcm, then 0.5 V below: the bridge node swings to either side
let side = 0
while side < 2
  let level = 1.4 - side
  alter @vin[pwl] = [ 0 0.9 2n 0.9 2.1n $&level 29n $&level 29.1n 0.9 ]
  let code = 0
  while code < 32
    * set the code pins
    let bit = floor(code) - 2 * floor(code / 2)
    alter vb0 dc = supply * bit
    let bit = floor(code / 2) - 2 * floor(code / 4)
    alter vb1 dc = supply * bit
    let bit = floor(code / 4) - 2 * floor(code / 8)
    alter vb2 dc = supply * bit
    let bit = floor(code / 8) - 2 * floor(code / 16)
    alter vb3 dc = supply * bit
    let bit = floor(code / 16) - 2 * floor(code / 32)
    alter vb4 dc = supply * bit
    * keep from just before the reset opens to the end of the transfer
    tran 10p 59n 27.9n 0.5n
    * read both counters over the kept span
    let last = length(time) - 1
    let run = 32 * side + code
    let total[run] = v(total_charge)[last] - v(total_charge)[0]
    let input[run] = v(input_charge)[last] - v(input_charge)[0]
    destroy
    let code = code + 1
  end
  let side = side + 1
end

* the even path's replica (code 15 and the half unit) on both sides
* Its position in codes, 15 + (replica - code 15)/(code 16 - code 15), is where the two paths
* match by this bank alone; the half unit's middle node takes part of its charge.
let replica = vector(2)
alter vb0 dc = supply
alter vb1 dc = supply
alter vb2 dc = supply
alter vb3 dc = supply
alter vb4 dc = 0
alter vbh dc = supply
let side = 0
while side < 2
  let level = 1.4 - side
  alter @vin[pwl] = [ 0 0.9 2n 0.9 2.1n $&level 29n $&level 29.1n 0.9 ]
  tran 10p 59n 27.9n 0.5n
  let last = length(time) - 1
  let replica[side] = v(total_charge)[last] - v(total_charge)[0]
  destroy
  let side = side + 1
end

* steps between adjacent codes as a share of the input capacitor's charge, each side
let high = total[0,31]
let low = total[32,63]
let steps_high = 100 * (high[1,31] - high[0,30]) / (-mean(input[0,31]))
let steps_low = 100 * (low[1,31] - low[0,30]) / (-mean(input[32,63]))
let step_max = max(vecmax(steps_high), vecmax(steps_low))
let step_min = min(vecmin(steps_high), vecmin(steps_low))
let step_mean = (mean(steps_high) + mean(steps_low)) / 2
let span_lo = 50 * (high[0] / high[16] + low[0] / low[16] - 2)
let span_hi = 50 * (high[31] / high[16] + low[31] / low[16] - 2)
* A bank that moves no charge, or a step backwards, prints no largest step: the row then fails.
if step_min > 0
  echo "step_max_pct = $&step_max"
else
  echo "bank: not monotonic or not switching, no step_max_pct"
end
echo "step_min_pct = $&step_min"
echo "step_mean_pct = $&step_mean"
echo "span_lo_pct = $&span_lo"
echo "span_hi_pct = $&span_hi"
let position_high = 15 + (replica[0] - high[15]) / (high[16] - high[15])
let position_low = 15 + (replica[1] - low[15]) / (low[16] - low[15])
let replica_code = (position_high + position_low) / 2
echo "replica_code = $&replica_code"
.endc

.end
