# Rione-trim design

This guide describes the circuit as built: the loop, the clock phases, every block's ports and the
conventions that the netlists follow. Figures quoted here are design targets unless a run is named.

## Loop

The modulator is a Boser-Wooley second-order loop in which every delay z^-1 is replaced by -z^-2. At
sample n, with every voltage differential:

    x1(n+2) = -x1(n) - [ a1*(u(n) - v(n)) - g*x2(n) ]      first resonator (OTA1)
    x2(n+2) = -x2(n) - [ c*x1(n) - a2*v(n) ]               second resonator (OTA2)
    v(n)    = +1 if x2(n) > +th, -1 if x2(n) < -th, else 0  quantizer (two comparators)

    a1 = 0.2   c = 1.0   a2 = 0.4   g = 0.008   th = 0.10 V   DAC level 1.0 V (vrefp - vrefn)

Even samples (n even) and odd samples form two interleaved loops at 16 MHz that share every OTA and
both comparators. The -x(n) term is made by crossing each integrating capacitor between the two
half-circuits on alternate visits of its path, so each plate keeps the same node type on every visit.

| capacitor | value | per |
|---|---|---|
| Ci1 (first resonator, integrating) | 1 pF | path and side, crossed on alternate visits |
| Cs_in (input) | about 200 fF, sized to the trim step | path and side |
| Cs_dac (first DAC) | 200 fF | path and side |
| Cg (x2 into the first resonator) | 8 fF | path and side, ping-pong pair |
| Ci2 | 200 fF | path and side, crossed |
| Cs2 (x1 into the second resonator) | 200 fF | path and side, ping-pong pair |
| Cdac2 | 80 fF | path and side |

## Sign conventions

x1 = x1p - x1n (OTA1 outputs) and x2 = x2p - x2n (OTA2 outputs). A capacitor whose left plate is on
the P side and whose right plate transfers into the OTA's inp adds +C/Ci times the differential step of
its left plates to the output (the feedback capacitor always closes inp to outn). Hence:

- Cs_in P samples inp and transfers into OTA1 inp (its left plate steps from u to vcm).
- Cs_dac P steps from vcm to the DAC level and transfers into OTA1 inp.
- Cg P samples x2p and transfers into OTA1 inn (crossed, for +g*x2).
- Cs2 P samples x1p and transfers into OTA2 inp; Cdac2 P transfers into OTA2 inp.
- DAC level for v = +1: P-side left plates to vrefp, N-side to vrefn; v = -1 swapped; v = 0 both vcm.

## Phases

A frame has four phases of one 32 MHz period each: E+, O+, E-, O- (n mod 4 = 0, 1, 2, 3). The
comparators strobe on every rising clk edge, and every phase edge is derived from that strobe.

| signal | high during | used by |
|---|---|---|
| e, o | E phases, O phases | transfer switches of each path; bootstrapped switches of the other path (o samples u for the even path) |
| ep, em, op, om | E+, E-, O+, O- | crossed Ci switches, ping-pong caps |
| eb, ob, epb, emb, opb, omb | complements | PMOS halves of transmission gates |
| ea, oa, epa, ema, opa, oma | as above, falling earlier | bottom-plate (summing-side) switches: they open first and set each sampling instant |
| eab, oab | complements of ea, oa, one stage ahead | PMOS halves of the summing-side sampling switches of Cs_in and Cdac (R28): the PMOS opens about 40-50 ps before the NMOS on ea or oa, which sets the instant |
| stb | clk, buffered | comparator strobe |
| r | rst, buffered | Ci shorts, register clear |

Timing targets at every corner: the falling edge of an advanced phase comes at least two gate delays
after the rising clk edge that ends the phase, and at least 150 ps before the falling edge of the
main phase; the next phase rises 0.5 to 1.5 ns after the last fall of the previous one; the even and
odd sampling edges (ea, oa falling) come through matched drivers, skew within 10 ps. During reset the
phases keep running and only the frame (sign) state is held.

The quantizer decides at each rising clk edge. Each path has a 2-bit register (up, down) that loads
only in the phase after its own strobe and closes on the falling clk edge inside that phase (a
falling-edge register with a phase enable), so a decision never reaches the other path's register.
The path's DAC is gated by its own phase.

## Blocks and ports

One block a file under cells/. Leaf cells are listed in signoff/rione.toml; the upper levels
(res1, res2, quant, rione) are netlists that the benches include.

| cell | ports |
|---|---|
| bootsw | in out en enb vdd vss |
| ota1, ota2 | inp inn outp outn vcm ibias p1 p2 vdd vss |
| comparator | inp inn refp refn clk q qb vdd vss |
| clkgen | clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd vss |
| res1_caps | see cells/res1_caps.spice (one port a plate) |
| trimbank | b0 b1 b2 b3 b4 bh in sum rs vcm vdd vss |
| quant | inp inn vrefp vrefn stb e o r ue ueb de deb ze uo uob do dob zo dp dn vdd vss |
| res1 | inp inn x1p x1n x2p x2n vcm vrefp vrefn ibias (phases) (DAC gates) trim0 trim1 trim2 trim3 trim4 vdd vss |
| res2 | x1p x1n x2p x2n vcm ibias (phases) (DAC gates) vdd vss |
| rione | vdd vss inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 dp dn |

- ibias of each OTA is the gate and drain of one PMOS diode, pfet_01v8 W = 4 um, L = 1 um, to vdd.
  The bench draws 10 uA from one OTA's ibias; the top ties both OTAs' ibias to its pin, from which the
  bench draws 20 uA (two identical diodes take half each).
- p1 and p2 of the OTAs are the CMFB phases; the resonators drive them with e and o.
- comparator: q is high when (inp - inn) > (refp - refn). The +th instance gets refp - refn = +0.1 V,
  the -th instance -0.1 V, both from a poly ladder between vrefp and vrefn inside quant (4.5, 1 and
  4.5 kohm, 100 uA; each tap bypassed by 1 pF, so that the strobes' kicks leave the trips within 0.7 mV
  of +-0.1 V, docs/notes/comparator-trip-inside-threshold.md).
- DAC gates of path E (O likewise): ue high when the path transfers with v = +1, de with v = -1, ze
  high whenever the DAC capacitors' left plates sit at vcm (the other path's phase, or v = 0); ueb and
  deb are complements for the PMOS switches to vrefp.
- dp and dn: v = dp - dn, valid at each falling clk edge; they carry the decision of the last strobe.
- trimbank: one bank for one side of one path. b0..b4 enable units of 1, 2, 4, 8, 16 Cu and bh a half
  unit (a unit in series with a 2.5 um plate, which makes up for the drawn middle node's wiring: the
  drawn replica holds 15.46-15.49 units over corners). The even path's banks hold 15.5 units, the
  built-in offset, with b0..b3 and bh high; the odd path's banks follow the trim pins with bh low, so
  the two paths match at code 15.5 by unit counts and G_odd/G_even - 1 = (code - 15.5) x step. The
  bank's node B meets the side's summing plate (sum) through the bridge capacitor, one whole idle unit
  from B to vcm sets the bridge attenuation, and rs resets B and the half unit's middle node through
  transmission gates. Enabled far plates follow in (Cs_in's input-side plate) and idle ones sit at
  vcm, each through a transmission gate sized to its plates.

## Conventions

- Devices: sky130_fd_pr__nfet_01v8, pfet_01v8 and their lvt variants, with junction areas for
  0.29 um of diffusion each side: ad = as = 0.29*W, pd = ps = 2*(W + 0.29). Matched devices are
  separate instances (a copy made with m shares one mismatch draw).
- Capacitors: sky130_fd_pr__cap_mim_m3_1 (about 2 fF/um^2 and 0.19 fF/um of perimeter in the model,
  6.85 fF for the 1.7 um trim unit at tt), top plate first. Cs_in and Cs_dac are 30 separate trim
  units each and Ci1 is 16 units of 5.435 um, so that every unit draws its own mismatch.
- Estimated wire loads on long nets of the upper levels are plain capacitors named cw_*. The drawn
  cells (ota1, res1_caps, trimbank) carry none: every bench simulates their extraction.
- Switches: lvt NMOS where the node stays at the virtual ground or near vcm, lvt transmission gates
  wherever a node swings or a plate returns to vcm from above (an NMOS whose source sits at vcm has
  almost no overdrive at ss_cold), and bootstrapped switches for the input.
- The whole modulator is about 850 MOSFETs, and ngspice runs its 7 us record in 12 to 15 minutes of one
  core: keep device counts small, and save only the nodes that a bench reads.
- The match bench (benches/match.sp, driven by rione/match.py) runs both paths of the first resonator
  in one transient from a reset with uic. A deck costs about 9 s of CPU a clock period at reltol 1e-5.

## Drawn cells

The first resonator's OTA, capacitor array and trim bank are drawn by layout/res1.py (`make layout`
writes build/gds/; `make plots` redraws docs/plots/layout_*.png). Each has a configuration of kind
analog (signoff/ota1.toml, res1_caps.toml, trimbank.toml) that judges DRC in KLayout and Magic, LVS
and its row on the extraction; signoff/rione.toml names their layouts, so every bench of the
modulator simulates their extracted netlists.

| cell | matching | extracted row |
|---|---|---|
| ota1 | input pair common-centroid (ABBA twice) with dummies; tail and sinks interdigitated; cascodes in ABBA segments; CMFB switches and capacitors mirrored about the outputs; the CMFB reference's branch in the same finger geometry as the devices it copies | settle_extracted |
| res1_caps | Cs_in and Cs_dac units of all four path sides interleaved in one common-centroid array with a ring of dummies; Ci1 and Cg the same way; one via3 at a corner of each trim unit, so a drawn unit carries 1.0-1.5% over the kit's model | caps_centre (the array's even/odd ratio, project row) and caps_ratio (printed) |
| trimbank | units, bridge, idle unit and the half pair's inner unit of one 1.7 um geometry, the half pair's outer plate 2.5 um wide; drawn once and used on both paths | bank_step |

## Trim budget

The span rows need 15.5 x step >= 1.5% + |centre| at every corner, and the largest step, scatter
included, at most 0.1%. The bank bench (benches/bank.sp) measures the step against 30 kit-model units;
in the loop the step is taken against the drawn Cs_in and the even path's gain (30 + 15.5/33.6
units), so in-loop step = bank step x (30 model units / drawn Cs_in) x 30/30.46. With the drawn
Cs_in 1.0-1.5% above the model, the bank step must lie between 0.0993% and 0.1000%, and the centre
within +-0.005%.

| figure | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| bank step, mean and largest (%) | 0.09960, 0.09969 | 0.09947, 0.09963 | 0.09946, 0.09962 | 0.09982, 0.09994 | extracted bank, `signoff sim signoff/trimbank.toml bank` |
| even path's replica (code) | 15.476 | 15.489 | 15.489 | 15.461 | the same runs (replica_code) |
| drawn Cs_in over 30 model units | +1.20% | +0.98% | +0.98% | +1.50% | extracted array, `signoff run signoff/res1_caps.toml` |
| predicted in-loop step (%) | 0.09693 | 0.09702 | 0.09701 | 0.09686 | from the rows above |
| predicted 15.5 x step (%) | 1.502 | 1.504 | 1.504 | 1.501 | from the rows above |

The measured span, step and centre of the modulator's first resonator at each corner are the match
bench's (README table, extracted). The margin left for the centre is a few thousandths of a percent,
so any systematic even/odd offset shows directly in trim_low or trim_high.

Joint condition after extraction (R21). Both span rows hold when 15.5 x step - 1.5% exceeds the
centre's offset from 15.5 codes, |centre - 15.5| x step. The match bench reads both on the nominal
circuit from its 32-code sweeps (Gray order, two decks of 20 codes, docs/notes/match-sweep-sign-order.md),
extracted first resonator, `signoff run signoff/rione.toml` in the clean-clone CI run of commit f03aee8 (the same figures in that of a55157f):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| mean step (%) | 0.09704 | 0.09698 | 0.09703 | 0.09710 |
| 15.5 x step - 1.5 (%) | +0.0041 | +0.0031 | +0.0040 | +0.0050 |
| centre (code) | 15.38 | 15.36 | 15.35 | 15.38 |
| abs(centre - 15.5) x step (%) | 0.0118 | 0.0133 | 0.0146 | 0.0117 |
| joint margin (%) | -0.0078 | -0.0102 | -0.0106 | -0.0067 |

So the condition misses by 0.007-0.011% at every corner, which is trim_low (span_lo -1.489 to
-1.493%) while trim_high keeps 0.016-0.019%. The window that the step leaves for the centre is
+-0.04 code. The centre's reading is not that good: the bench's former sweeps, refitted with a
column for the other path's concurrent sample (docs/notes/match-concurrent-sample.md), or run on a
netlist without the five coupling capacitors, put the same circuit's centre 0.14 code higher than
the Gray-order sweeps do. The replica is therefore left where the drawn bank alone puts it, 15.46-15.49
units (docs/notes/trimbank-half-unit-middle-node.md), and trim_low stays pending
(docs/attempts/trim-span-extracted.md).

## Behavioural model

The model (rione/model.py) is the loop of the section on the loop with each path's input and DAC
gains, the odd path's gain by trim code, the -x(n) coefficient, OTA1's settling (time constant and
slew rate), the even/odd sampling skew, the comparators' offsets and the noise of each transfer. Its
parameters come from the match bench on the same die (rione/fill.py). You get, on every corner and
mismatch seed:

| parameter | source |
|---|---|
| ain, adac of each path, odd gain by code | the match fits: G = a/b of each path, the odd path's bit model of the bank (27 C, 1.8 V) or its gain at each held code (corner) |
| k1 | k + m of each path's fit, the mean of the two paths (docs/notes/model-kept-state-per-path.md) |
| tau1, slew1 | OTA1's output sampled every 0.5 ns over the memory segment's steps of the match deck (1 ns time step at most) |
| skew | falling edges of oa and ea in the match deck, where clkgen drives the resonator |
| off_high, off_low | comparator trip points, a short deck of the quantizer (rione/blocks.py) |
| tau2, slew2 | OTA2 in its transfer, a short deck (rione/blocks.py) |
| noise1, noise2 | an estimate from .noise: kT/C of the sampling networks and each OTA's noise in its transfer (rione/blocks.py) |
| c, a2, g, k2 | design values |

Right after the 27 C search, the production procedure (rione/trim.py) runs on the model's bitstreams
at all 32 codes (8192 samples, 8.1875 MHz, -6 dBFS) and picks the model's code. The corner deck then
holds the match code, the model's code and code 16, so that the image after trim is the model's at
its own code with the gains measured at the corner. Both choices break ties the same way: of equal
figures, the code nearest 16 wins, then the lower code. At the corner the bench prints
image_before_dbc (code 16), image_after_dbc (the model's code) and sndr_db, the peak over input levels
of -20 to 0 dBFS with its level (sndr_level_dbfs), and writes model.json into its run folder, which
`make datasheet` and `make sweep` read. A die whose match fit is refused has no model either.

## Known hazards

- The 8 fF Cg capacitors use minimum lvt NMOS switches near vcm. At ss_cold such a switch has little
  overdrive, so the g term reads about half its design value in the whole-modulator fit at ff_cold
  (0.004 against 0.008) and is less certain at ss_cold. g only spreads the noise-transfer zeros, so the
  rows hold, but these switches are the next to become transmission gates.
- The bootstrapped switch's worst device voltage at ff_cold is 2.00 V against the 2.08 V rule.
