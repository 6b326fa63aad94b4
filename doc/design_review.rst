Design review findings
======================

The findings R1 to R12 come from the review of the plan, held before any circuit existed; R13 to R18
from the review of the whole modulator at typical; R19 to R23 from the review of the work on corners,
layout and the model; R24 to R28 from the review of the corners-and-layout work; R29 to R33 from the
review of the plan that fills the model from the match bench; R34 and R35 from the first runs of that model; R36 from a reading of the documents. Each row gives the failing case, its severity, the fix or the reason for none,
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
     - the -x(n) coefficients of each path agree on + and - visits within 0.0004 at tt on the extracted first resonator (match bench, sample 2: even 1.00516 and 1.00474, odd 1.00509 and 1.0054); notch: README table
   * - R2
     - Trim on the DAC capacitor runs backwards: trim_low, trim_high and trim_monotonic fail
     - high
     - bank on the odd path's input capacitor (cells/trimbank.spice)
     - trim_low, trim_high, trim_monotonic
     - the odd gain rises with the code: -1.460% at code 0 to +1.519% at code 31 at tt on the nominal extracted first resonator (CI run); trim rows: README table
   * - R3
     - A DAC-side bank leaves a loop-gain difference and uneven steps (0.094-0.100%)
     - medium
     - input-side bank, linear in the code
     - trim_step; the model's image rows (model not built)
     - weights of the bank 0.0995, 0.1995, 0.3975, 0.7946, 1.5890% at tt (schematic, nominal, 32-code deck); trim_step: README table; model rows open
   * - R4
     - The path register races the shared comparators at ff_cold with 0.4 V of overdrive
     - high
     - falling-edge register loaded only in the phase after its own strobe (cells/quant.spice)
     - quant bench at ff_cold (make blocks); mod at ff_cold
     - quant bench: hold margin 174.9 ps at ff_cold and 223 ps at tt, setup margin 15.37 ns (make blocks in the CI run, schematic); 173 ps at ff, -20 C, 1.89 V with high passives (docs/crossed.md)
   * - R5
     - Trim span and step leave no window (31 x 0.1% against a 3.0% span)
     - high
     - step near 0.099%, centre at 15.5 units by construction; see R15 and R21
     - trim rows, schematic and extracted; bank_step on the drawn bank
     - step and centre by unit counts; on the extracted first resonator trim_high is met and trim_low missed at every corner (-1.387 to -1.478%), pending
   * - R6
     - The after-trim budget had no margin (half step 0.049% + drift 0.05%)
     - medium
     - drift budget 0.04%
     - match_after over 8 seeds at 4 corners; drift_max_pct printed on each die
     - drift within 0.020% at ss_hot and ff_cold over 8 seeds, 0.124% on the nominal circuit at ss_cold (CI run, extracted); match_after pending
   * - R7
     - Phase margin read about a false operating point of the SC CMFB
     - high
     - stab bench checks the operating point and the log and withholds the figure otherwise; on the
       extracted OTA1 the saturation check reads bias replicas of its signal-path devices
     - stab bench; tests/test_phase_margin.py
     - the margin is withheld when the check fails; on the extracted OTA1 with its replica CMFB reference pm1 reads 78.4, 68.1, 77.3, 76.9 deg at tt, ss_cold, ss_hot, ff_cold (clean-clone CI run of commit f03aee8, stab, extracted OTA1); the bench now starts on a 1 ps step with the same initial state and uic, so the common-mode check is kept, and it starts at every crossed corner (docs/crossed.md)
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
     - startup bench from both rails at full supply with uic; cmfb_ota1 at ss_cold pending (docs/attempts/cmfb-ota1-ss-cold.md)
   * - R10
     - CI time and the match resolution were unbudgeted (default reltol gives about a step of error)
     - medium
     - one transient per condition with the code stepped by sources, reltol 1e-5
     - CI time printed by make test; tests/test_match_transfer.py (a 0.1% capacitor change reads
       0.1% +- 0.005%)
     - tests/test_match_transfer.py reads 0.10013% for a 0.1% change with the refined fit and the short memory segment (tt, schematic, scratch run; passed in the CI run); CI time: README
   * - R11
     - The bootstrapped switch broke the voltage rule (gate at 3.04 V)
     - high
     - rule is Vgs, Vgd, Vds <= 2.08 V; Vgb above it only while the channel is on
     - bootsw bench at ff_cold (make blocks)
     - bootsw worst terminal voltages at ff_cold: Vgs 2.002 V, Vgd 1.969 V, Vds 1.960 V (make blocks in the CI run, schematic); Vgs 2.005 V at ff, -20 C, 1.89 V with high passives (docs/crossed.md); rule 2.08 V
   * - R12
     - Non-overlap window too narrow: delays spread 2.5-3x from ff_cold to ss_hot
     - high
     - gaps 0.5-1.5 ns at every corner
     - clkgen bench at ff_cold and ss_hot (make blocks)
     - clkgen gaps 0.653 ns at ff_cold and 1.275 ns at ss_hot, skew 0.1 ps or less (make blocks in the CI run, schematic); 0.75 to 1.11 ns at the six crossings (docs/crossed.md)
   * - R13
     - Path mismatch drifts with corner on some dies: code 16 read 0.095% at 27 C and 1.135% at
       ss_cold on one die
     - high
     - found so far: the bank resets and idle far plates as transmission gates took the bank out of the drift (1.1% to 0.1%); the rest is a gain of the - visits that differs from the + visits at ss_cold, not yet traced to its device
     - match bench prints drift_max_pct on each die; match_after at every corner
     - open: drift 0.136% at ss_cold on the nominal circuit (two-deck sweep, clean-clone CI run of commit ee4970f, extracted; 0.127% with one deck), 0.105% on sample 4 (schematic); every seeded ss_cold deck refused by the fit's check, with a misfit that grows with the die's mismatch; three attempts and later runs in docs/attempts/match-drift-ss-cold.md; match_after pending
   * - R14
     - The match bench gave no value on 11 of 32 seeded runs (gmin fallback at ss_hot, DAC gates
       inside the non-overlap gap at ss_cold)
     - high
     - every deck starts from a reset with uic and refuses any homotopy message; DAC gates are opened
       by each path's own phase through a break-before-make decode (benches/match.sp); the bench is
       a plain deck that includes the schedule that rione/match.py writes
     - every figure at every corner and seed; tests/test_match.py (homotopy refusal, DAC gate check)
     - every run at tt, ss_hot and ff_cold and every nominal run gave every figure (clean-clone CI run of commit ee4970f, extracted); at ss_cold the 8 seeded corner decks are refused by the fit's own check (32 to 299 uV rms), which is the open case of R13, not a failure to run
   * - R15
     - The trim step sits on its limit (fitted 0.1009-0.1020%); span_lo -1.463% at ss_cold; the
       bench's scatter on one step about 0.002%
     - high
     - the bank's idle and reset switches are transmission gates (docs/notes/trimbank-idle-plates-at-ss-cold.md);
       its attenuation is set by a whole idle unit; the match fit is refined on the code visits
       alone, where the residual is about 1 uV
     - trim rows; bank_step on the drawn bank; tests/test_match.py (a known 0.1% step within 0.001%)
     - bank_step 0.0997-0.0999% at every corner on the extracted bank (signoff/trimbank.toml); a known 0.1% step reads within 0.001% (tests/test_match.py), within 1e-5% under a code-change kick with two visits a code in one deck, and within 0.002% through the two decks of a split sweep (same file); the nominal 32-code sweeps, two decks side by side (codes 0-16 up, 31-15 down) joined by one bank model, leave 10-17 uV on the odd path and read trim_step at 0.1015 to 0.1035% (clean-clone CI run of commit ee4970f, extracted; 0.105 to 0.131% with one deck), while held-code decks read the largest carries at 0.0973 and 0.0974% at tt; pending, three attempts in docs/attempts/trim-step-extracted.md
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
     - leaner match decks (reset start of 9 clock periods, one search deck a seeded die), the
       longest benches' time steps and solver options checked against the runs they replaced, and
       the short configurations run beside the long one; no row, corner or sample dropped
     - make test prints each configuration's wall time and the CPU time
     - inside the limit: the clean-clone CI runs of commits f03aee8 and a55157f took 1498 s and 1331 s (signoff/rione.toml 10474 s and 9233 s of user CPU), on a machine about 1.35 times as fast as that of the run of commit de711f0 (2218 s, 16460 s of CPU); at the slowest speed measured on this kind of machine the same work would take about 3300-3600 s, so it stays listed in signoff/pending (ci:time); mod and startup at a 1 ns step (mod with device bypass), match with bypass, the nominal search beside the 32-code sweep, whose two decks run side by side, and the drawn cells, block benches and unit tests beside signoff/rione.toml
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
     - see R18; the model takes its parameters from the match bench's own transfers and short decks
       (R24)
     - make test prints the CPU time
     - open: the clean-clone CI run of commit a55157f took 9940 s of CPU (2.8 core-hours) and 1331 s on 8 cores, on a fast machine; at the slowest speed measured so far the same work would take about 7 core-hours and 3300-3600 s (R18)
   * - R21
     - Step window and centre tolerance conflict; the centre leaned on a -0.034% parasitic (the odd
       banks held their half unit)
     - high
     - the odd banks' half unit is idle, so the paths match at code 15.5 by unit counts; joint
       budget per corner in docs/design.md
     - trim rows; caps_centre on the drawn array
     - the joint condition per corner after extraction is in docs/design.md: the loop's mean step is 0.0970% (15.5 steps reach 1.503-1.505%) and the centre reads 15.35-15.38 codes where both rows need 15.46-15.54, so the condition misses by 0.007-0.011% and trim_low stays pending with four attempts (clean-clone CI run of commit f03aee8, extracted, nominal)
   * - R22
     - Circuit faults planted in drawn cells move no row
     - medium
     - circuit faults are planted in blocks that stay schematics: the ota2 cascodes
       (tests/faults/ota2_cascode_length.patch, on the project row pm_ota2_at_tt) and a weak sampling
       edge driver in clkgen that moves a figure of the model (tests/faults/clkgen_weak_edge.patch, on
       skew_image); the logic fault in quant (tests/faults/quant_register_phase.patch, on
       quant_levels); the layout fault by LVS of the drawn array
     - [[fault]] entries of signoff/rione.toml and signoff/res1_caps.toml
     - all four are caught (clean-clone CI run of commit f03aee8): the ota2 fault by pm_ota2_at_tt (the stab bench withholds the margin at tt), the clkgen fault by skew_image, the quant fault by quant_levels, the layout fault by LVS; the clkgen and quant patches were regenerated on the changed cells
   * - R23
     - Crossed corners kept as corners would run every locked row there
     - medium
     - crossings run once by make crossed (sweeps/crossed.toml), recorded in docs/crossed.md
     - docs/crossed.md
     - six crossings run again with this landing's circuits (make crossed, outside CI); every block meets its rule there, the stab and settle benches included (docs/crossed.md); no crossing kept as a row
   * - R24
     - A model bench that simulated the first resonator's transfers again on every die would add
       10000-18000 s of CPU to CI
     - high
     - the match bench's transfers on each die fill the model in the same run (rione/fill.py), and
       the model's rows take match figures; its short decks (rione/blocks.py) and the model itself
       are its own share of a run, printed as model_cpu_s
     - model rows on every die; make test's CPU
     - built: image_after reads at worst -64.4, -67.3, -70.8 and -66.9 dBc and sndr 56.4, 57.2, 57.3 and 56.9 dB at tt, ss_cold, ss_hot and ff_cold over 8 seeds (model, clean-clone CI run of commit a55157f); the model's share of a match run is 7.1-17.8 s of CPU
   * - R25
     - The locked stretch row caps_ratio was printed by no run
     - low
     - a reason in the locked row, so signoff measures it on the capacitor deck
     - signoff run signoff/res1_caps.toml
     - done: caps_ratio printed at -0.0000020 to -0.0000030% (clean-clone CI run of commit e3ddde7, extracted)
   * - R26
     - The loop's step reading cannot resolve the step window (bit 0 at 0.1015-0.1035% where the
       drawn bank steps 0.0997-0.0999%)
     - high
     - resolve a step to better than 0.001% on the extracted resonator, shown by a known step
       through the same deck
     - trim_step
     - done: the sweeps run in Gray order in two decks of 20 codes that share 8 codes, and a known 0.1% step on the odd path's input is read in the same fit (docs/notes/match-sweep-sign-order.md, tests/test_match.py); the odd path's code visits scatter 2.3-6.4 uV rms in place of 10.9-15.1, the bank model fits within 0.004-0.012%, the known step reads 0.0992-0.1006%, and trim_step reads 0.0987, 0.0996, 0.0991 and 0.0981% (tt, ss_cold, ss_hot, ff_cold), met, with trim_monotonic 0.0959-0.0963% (clean-clone CI run of commit f03aee8, extracted, nominal); attempt 4 in docs/attempts/trim-step-extracted.md
   * - R27
     - The extracted loop centres at code 15.15-15.20 where the unit counts give 15.5
     - high
     - trace the +0.03% that the odd path carries and remove it, or re-centre the replica
     - trim_low
     - open: two terms found (docs/notes/trimbank-half-unit-middle-node.md, docs/notes/match-concurrent-sample.md): the replica's half unit read 0.39 unit on the drawn bank (its middle node's 4 fF), now 0.46-0.49 with a wider outer plate (bank alone 15.46-15.49 units, bank_step still met at 0.09994%); and the bench read the other path's concurrent sample as the even path's gain. With both, the loop centres at 15.35-15.38 (Gray-order sweeps) and trim_low reads -1.4922, -1.4898, -1.4894, -1.4933% (clean-clone CI run of commit f03aee8); a refit with the concurrent sample as its own column puts the centre 0.14 code higher, more than the +-0.04 code that the step leaves, so the replica is not moved further; pending with four attempts (docs/attempts/trim-span-extracted.md)
   * - R28
     - Bottom-plate sampling switches nearly off at ss_cold: a plate kicked to 1.35 V is still
       1.8-2.5 mV above vcm at the sampling instant
     - high
     - a switch that conducts over the whole kick (transmission gate, or a gate above vdd within
       the 2.08 V rule); each plate's error printed by the match bench
     - match_after, drift_max_pct and the model rows at ss_cold; cmfb_ota1 at ss_cold
     - done: the four summing-side plates held by transmission gates (pmos on the new complements eab and oab, opening 30-56 ps before the nmos, complement_lead_ps of the clkgen bench); every seeded ss_cold corner deck is accepted, the plates read 0.3-4.1 uV off vcm as each sampling ends (plate_even_uv, plate_odd_uv) on every die, and match_after reads at worst 0.055, 0.059, 0.053 and 0.043% at tt, ss_cold, ss_hot and ff_cold over 8 seeds, met (clean-clone CI run of commit f03aee8, extracted); drift_max_pct reads at most 0.043% on seeded dies at ss_cold and 0.042% at ss_hot, against the plan's 0.04% (printed, no row); cmfb_ota1 at ss_cold is met by the OTA1 reference of attempt 4 (15.4 mV; docs/attempts/cmfb-ota1-ss-cold.md); the 8 fF Cg plates keep an nmos alone (not measured; docs/notes/res1-summing-plates-at-ss-cold.md)
   * - R29
     - CI passes 60 minutes on the slower machine once the model is added
     - high
     - OTA1's settling and the sampling skew read inside the match decks; the pm_ota2 fault on a
       row at tt alone (one stab run, not four); rows run longest first; no row, corner, sample or
       code dropped
     - make test's wall and CPU time, clean clone
     - open: the clean-clone CI runs of commits e3ddde7 and de711f0 took 2452 and 2218 s on 8 cores (17250 and 15460 s of CPU for signoff/rione.toml), but earlier runs of the former decks took up to 1.6-1.75 times that CPU for the same work on the same kind of machine, which would give about 3800-3900 s; listed in signoff/pending (ci:time)
   * - R30
     - agree would start last in signoff's queue
     - medium
     - locked rows reordered longest run first: nominal match, agree, mod, startup, seeded match,
       stab, settle
     - the run folders' times in the CI log
     - done in the locked file (copied into signoff/)
   * - R31
     - A smaller seeded search breaks its own fit
     - medium
     - the seeded search keeps its twelve codes
     - tests/test_match.py
     - done: SEEDED_SEARCH holds 0, 31 and 11-20
   * - R32
     - A row pending at one corner leaves its other corners ungated
     - high
     - project rows on the same figure and limit, with the same samples, at the corners that give
       values: match_after_met_corners, image_after_met_corners, sndr_met_corners,
       cmfb_ota1_met_corners (signoff/rione.toml)
     - those rows in CI
     - done and withdrawn: the four locked rows that missed at one corner are met at every corner, so the project rows that gated their other corners are removed from signoff/rione.toml
   * - R33
     - The model's code was not measured at the corner
     - high
     - the model's production trim runs right after the 27 C search; the corner deck holds the
       match code, the model's code and 16; one tie rule (nearest 16, then lower) in both choices
     - model_code beside trim_code on each die; tests/test_match.py (ties)
     - built: the model's code equals the match code on every accepted seeded die and every nominal one (clean-clone CI run of commit e3ddde7)
   * - R34
     - The match decks do not resolve each path's -x(n) coefficient, to which the model's image is
       very sensitive: on seed 1 at tt, k of 1.0061 and 1.0034 from one deck gave -54.8 dBc after trim
     - medium
     - the model takes k + m of each path (what the memory segment sets) and their mean for both
       paths; a segment that drives the paths to states in quadrature would read the difference
     - kept_even and kept_odd printed beside model_k1 on every die
     - open: a difference of k between the paths is not in the model (docs/notes/model-kept-state-per-path.md)
   * - R35
     - The quantizer's comparators trip about 31 mV inside their +-100 mV thresholds (+68.5 and
       -68.5 mV at tt): each strobe kicks the shared threshold ladder, whose taps hold 100 fF
     - medium
     - the ladder at a quarter of its resistance (four strips in parallel for each resistor) and 1 pF
       on each tap (cells/quant.spice); the model carries the measured offsets on every die
     - the model's comparator deck on every die (model_off_high_mv, model_off_low_mv)
     - done: the ladder at a quarter of its resistance and 1 pF on each tap put both trips within 0.7 mV of +-0.1 V at every corner (docs/notes/comparator-trip-inside-threshold.md); with the trips inside, one CI run (commit 833eaf7) read swing_res2 0.5115 V at tt; with them at +-0.1 V swing_res2 read 0.317-0.349 V (one record a corner, extracted first resonator) and the model's SNDR 56.4 dB at worst (clean-clone CI runs of commits f03aee8 and a55157f)
   * - R36
     - The documents gave the settle figure as the resonator's and each swing as the loop's, wider
       than their runs
     - low
     - scope beside the figures (README, rione/datasheet.py)
     - none: words only
     - done: settle on a one-path stand-in; swing one record's
