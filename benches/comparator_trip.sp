Comparator trip points
* The quantizer's two comparators, strobed every clock period, search their trip points by halving
* in one transient: between strobes the control block sets x2 for the next one from the last
* decision, the + comparator's bracket on even strobes and the - comparator's on odd ones, so that
* each comparator last decided on the other side of its trip. rione.blocks writes
* conditions.sp (models, cells, quantizer, conditions) and schedule.sp (the search's limits) into the
* run folder, where ngspice runs this deck.

.include conditions.sp
.include schedule.sp

* supplies and references through their source impedance
vsupply vdd 0 {vdd}
vreference_p vrefp_source 0 1.4
rreference_p vrefp_source vrefp 10
vreference_n vrefn_source 0 0.4
rreference_n vrefn_source vrefn 10

* strobe through about the clock generator's driver
* The clock generator's strobe is the clock through two inverters. It is left out, and with it the
* phases, which took three quarters of the time. Its driver's edge moves the trips: through 50 ohm
* they sat 0.78 mV further out than with the clock generator at tt; through 2 kohm (284 ps from 10
* to 90% against its 264 ps) they agree within 1 uV at tt and 0.4 mV at ss_cold.
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclock clock_source stb 2k
cstrobe stb 0 30f

* register phases and reset held low
* Only the masters, which follow the comparators while stb is high, take part.
vphase phase_source 0 0
rphase_e phase_source e 50
rphase_o phase_source o 50
rphase_r phase_source r 50

* x2 through about the second OTA's output: 1 kohm closed loop and its 800 fF capacitors
vinput_p input_p_source 0 0.9
vinput_n input_n_source 0 0.9
rinput_p input_p_source inp 1k
rinput_n input_n_source inn 1k
cinput_p inp 0 800f
cinput_n inn 0 800f

* quantizer with its DAC gate loads
xquant inp inn vrefp vrefn stb e o r ue ueb de deb ze uo uob do dob zo dp dn vdd 0 quant
cload_ue ue 0 50f
cload_ueb ueb 0 50f
cload_de de 0 50f
cload_deb deb 0 50f
cload_ze ze 0 50f
cload_uo uo 0 50f
cload_uob uob 0 50f
cload_do do 0 50f
cload_dob dob 0 50f
cload_zo zo 0 50f
cload_dp dp 0 20f
cload_dn dn 0 20f

* A decision near the trip weighs two discharging nodes against each other: at the default reltol the
* trips moved by 0.4 to 1.2 mV with the time step; at 2e-5 they agree with a 50 ps step at 1e-5.
.options klu bypass=1 reltol=2e-5 trtol=50

.control
save v(inp) v(inn) v(dp) v(dn)

* brackets of each search, from schedule.sp
let low = vector(2)
let high = vector(2)
let low[0] = plus_low
let high[0] = plus_high
let low[1] = minus_low
let high[1] = minus_high

* strobes: the middle of each bracket, which then shrinks to the half that holds the trip
* The transient starts from zero (uic): an operating point of the quantizer's latches needs gmin
* stepping. The search starts at the second clock edge, when the ladder has long settled.
let strobe = 0
let count = 2*trials
let inputs = vector(count)
let ups = vector(count)
let downs = vector(count)
while strobe < count
  let which = strobe - 2*floor(strobe/2)
  let x = (low[which] + high[which])/2
  let positive = 0.9 + x/2
  let negative = 0.9 - x/2
  alter vinput_p dc = positive
  alter vinput_n dc = negative
  let edge = first_edge + strobe*period
  let readout = edge + read_delay
  delete all
  stop when time = $&readout
  if strobe = 0
    tran $&time_step $&stop_time uic
  else
    resume
  end
  let input = v(inp) - v(inn)
  meas tran at_input find input at=$&edge
  meas tran at_up find v(dp) at=$&readout
  meas tran at_down find v(dn) at=$&readout

* the comparator reads above its trip: + when dp is high, - when dn is low
  let inputs[strobe] = at_input
  let ups[strobe] = at_up
  let downs[strobe] = at_down
  let above = 0
  if which = 0
    if at_up > vdd_level/2
      let above = 1
    end
  else
    if at_down < vdd_level/2
      let above = 1
    end
  end
  if above = 1
    let high[which] = x
  else
    let low[which] = x
  end
  let strobe = strobe + 1
end

* record of the search, printed after the transient
let strobe = 0
while strobe < count
  let shown_input = inputs[strobe]
  let shown_up = ups[strobe]
  let shown_down = downs[strobe]
  echo "strobe $&strobe x = $&shown_input up = $&shown_up down = $&shown_down"
  let strobe = strobe + 1
end
.endc

.end
