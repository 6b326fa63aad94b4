Design review findings
======================

The findings R1 to R12 come from the review of the plan, held before any circuit existed; R13 to R18
from the review of the whole modulator at typical; R19 to R23 from the review of the work on corners,
layout and the model. Each row gives the failing case, its severity, the fix or the reason for none,
the bench, row or test that covers it, and its state today. A state names the run that made it and
whether the figure comes from the model, the schematic or the extracted layout.

Severity: *high* breaks a row of the specification or the sign-off; *medium* leaves a row without
margin or a figure untrustworthy; *low* costs time or clarity only.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Swapping a Ci's own plates for the -x(n) term makes the coefficient alternate with the
       bottom-plate parasitic (1.5% of Ci: peak SNDR 58.8 to 55.2 dB)
     - high
     - each Ci is crossed between the half-circuits on alternate visits (cells/res1.spice,
       cells/res2.spice)
     - match bench prints the -x(n) coefficient of each path on + and - visits
       (xcoef_*_plus, xcoef_*_minus); mod notch
     - STATE_R1
   * - R2
     - Trim on the DAC capacitor runs backwards: trim_low, trim_high and trim_monotonic fail
     - high
     - bank on the odd path's input capacitor (cells/trimbank.spice)
     - trim_low, trim_high, trim_monotonic
     - STATE_R2
   * - R3
     - A DAC-side bank leaves a loop-gain difference and uneven steps (0.094-0.100%)
     - medium
     - input-side bank, linear in the code
     - trim_step; the model's image rows (model not built)
     - STATE_R3
   * - R4
     - The path register races the shared comparators at ff_cold with 0.4 V of overdrive
     - high
     - falling-edge register loaded only in the phase after its own strobe (cells/quant.spice)
     - quant bench at ff_cold (make blocks); mod at ff_cold
     - STATE_R4
   * - R5
     - Trim span and step leave no window (31 x 0.1% against a 3.0% span)
     - high
     - step near 0.099%, centre at 15.5 units by construction; see R15 and R21
     - trim rows, schematic and extracted; bank_step on the drawn bank
     - STATE_R5
   * - R6
     - The after-trim budget had no margin (half step 0.049% + drift 0.05%)
     - medium
     - drift budget 0.04%
     - match_after over 8 seeds at 4 corners; drift_max_pct printed on each die
     - STATE_R6
   * - R7
     - Phase margin read about a false operating point of the SC CMFB
     - high
     - stab bench checks the operating point and the log and withholds the figure otherwise; on the
       extracted OTA1 the saturation check reads bias replicas of its signal-path devices
     - stab bench; tests/test_phase_margin.py
     - STATE_R7
   * - R8
     - The model trimmed on parameters of no real die
     - high
     - model bench runs its block simulations on the same die at 27 C and at the corner
     - model bench (not built)
     - open: the model is not built
   * - R9
     - Reset froze the CMFB and bootstrap clocks; start-up from both rails was one start
     - high
     - phases run during reset; startup bench starts from each rail with uic at full supply
     - startup rows; mod and match decks start from reset with uic
     - STATE_R9
   * - R10
     - CI time and the match resolution were unbudgeted (default reltol gives about a step of error)
     - medium
     - one transient per condition with the code stepped by sources, reltol 1e-5
     - CI time printed by make test; tests/test_match_transfer.py (a 0.1% capacitor change reads
       0.1% +- 0.005%)
     - STATE_R10
   * - R11
     - The bootstrapped switch broke the voltage rule (gate at 3.04 V)
     - high
     - rule is Vgs, Vgd, Vds <= 2.08 V; Vgb above it only while the channel is on
     - bootsw bench at ff_cold (make blocks)
     - STATE_R11
   * - R12
     - Non-overlap window too narrow: delays spread 2.5-3x from ff_cold to ss_hot
     - high
     - gaps 0.5-1.5 ns at every corner
     - clkgen bench at ff_cold and ss_hot (make blocks)
     - STATE_R12
   * - R13
     - Path mismatch drifts with corner on some dies: code 16 read 0.095% at 27 C and 1.135% at
       ss_cold on one die
     - high
     - STATE_FIX_R13
     - match bench prints drift_max_pct on each die; match_after at every corner
     - STATE_R13
   * - R14
     - The match bench gave no value on 11 of 32 seeded runs (gmin fallback at ss_hot, DAC gates
       inside the non-overlap gap at ss_cold)
     - high
     - every deck starts from a reset with uic and refuses any homotopy message; DAC gates are opened
       by each path's own phase through a break-before-make decode (benches/match.sp); the bench is
       a plain deck that includes the schedule that rione/match.py writes
     - every figure at every corner and seed; tests/test_match.py (homotopy refusal, DAC gate check)
     - STATE_R14
   * - R15
     - The trim step sits on its limit (fitted 0.1009-0.1020%); span_lo -1.463% at ss_cold; the
       bench's scatter on one step about 0.002%
     - high
     - the bank's idle and reset switches are transmission gates (docs/notes/trimbank-idle-plates-at-ss-cold.md);
       its attenuation is set by a whole idle unit; the match fit is refined on the code visits
       alone, where the residual is about 1 uV
     - trim rows; bank_step on the drawn bank; tests/test_match.py (a known 0.1% step within 0.001%)
     - STATE_R15
   * - R16
     - References came from ideal 0 ohm sources in four benches
     - medium
     - vrefp, vrefn and vcm through 10 ohm in every bench
     - every bench deck
     - done in benches/*.sp; rows as in the README table
   * - R17
     - The review table's state cells of R10 to R12 repeated R1's text
     - low
     - each state written from its own run
     - this table
     - done
   * - R18
     - CI took 3930 s at the landing before any layout
     - high
     - leaner match decks (reset start of 9 clock periods, one search deck a seeded die); no row,
       corner or sample dropped
     - make test prints each configuration's wall time and the CPU time
     - STATE_R18
   * - R19
     - Trim rows were measured at 27 C and 1.8 V at every corner
     - high
     - the nominal run repeats the 32 codes at the corner's own supply and temperature
       (corner_all); the 27 C deck keeps choosing the code
     - trim rows at every corner
     - done in rione/match.py; figures in the README table
   * - R20
     - A CI budget of 4 core-hours cannot hold the model and the match runs
     - high
     - see R18; the model takes OTA figures from its own transfer decks (model not built)
     - make test prints the CPU time
     - STATE_R18
   * - R21
     - Step window and centre tolerance conflict; the centre leaned on a -0.034% parasitic (the odd
       banks held their half unit)
     - high
     - the odd banks' half unit is idle, so the paths match at code 15.5 by unit counts; joint
       budget per corner in docs/design.md
     - trim rows; caps_centre on the drawn array
     - STATE_R21
   * - R22
     - Circuit faults planted in drawn cells move no row
     - medium
     - the circuit fault is planted in ota2, which stays a schematic, and caught by pm_ota2
       (tests/faults/ota2_cascode_length.patch); the layout fault by LVS of the drawn array
     - [[fault]] entries of signoff/rione.toml and signoff/res1_caps.toml
     - STATE_R22
   * - R23
     - Crossed corners kept as corners would run every locked row there
     - medium
     - crossings run once by make crossed (sweeps/crossed.toml), recorded in docs/crossed.md
     - docs/crossed.md
     - STATE_R23
