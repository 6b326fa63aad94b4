# Design review findings and where they are shown

The findings R1 to R12 come from the design review of the plan, held before any circuit existed; the
failing cases and the fixes are those of that review. This table names, for each finding, the bench, row or test
that shows it stays fixed, and its state on the schematic today. A state names the run that made it.

| id | finding | fix in the circuit | shown by | state |
|---|---|---|---|---|
| R1 | swapping a Ci's own plates makes the -x(n) coefficient alternate | each Ci is crossed between the half-circuits (cells/res1.spice, cells/res2.spice) | match bench prints the -x(n) coefficient of each path on + and - visits; mod notch | the -x(n) coefficients of each path agree on + and - visits within 0.06% at tt over 8 seeds (match bench, schematic); the notch meets its row at every corner |
| R2 | trim ran backwards on the DAC capacitor | bank on the odd path's input capacitor (cells/trimbank.spice) | trim_low, trim_high, trim_monotonic | trim rows: see the README table (match bench, schematic) |
| R3 | a DAC-side bank leaves uneven steps and a loop-gain difference | input-side bank, linear in the code | trim_step; the model's image rows (model not built) | trim_step: see the README table; the model rows are open because the model is not built |
| R4 | path register races the shared comparators | falling-edge register loaded only in the phase after its own strobe (cells/quant.spice) | quant bench setup and hold margins at ff_cold; mod at ff_cold | quant bench at ff_cold: hold margin 175 ps, no wrong level over 20 phases (schematic); mod rows met at ff_cold |
| R5 | trim span and step leave no window | step 0.099%, centre 15.5 units from a replica bridge on the even path | trim rows | the odd banks' half unit centres the code from the schematic; trim rows in the README table |
| R6 | after-trim budget had no margin | drift budget 0.04% | match_after over 8 seeds and 4 corners | match_after met at tt over 8 seeds (worst 0.035%); missed at ss_cold, see signoff/pending |
| R7 | phase margin read about a false operating point | stab bench checks its operating point and the log, and withholds the figure otherwise | stab bench; tests of the phase-margin code | stab bench takes the margin from a small-step transient with the real clocked switches and withholds it when the log shows a fallback or its operating-point check fails; tests/test_phase_margin.py covers the refusal |
| R8 | model trimmed on parameters of no real die | model runs its block simulations on the same die at 27 C, 1.8 V and at the corner | model bench (not built) | open: the model is not built |
| R9 | reset froze the CMFB and bootstrap clocks | phases run during reset; startup bench starts from each rail with uic at full supply | startup rows; mod from reset | startup bench runs the whole modulator from each rail with uic: OTA2 meets its row at every corner, OTA1 misses at ss_cold (31.5 mV), see docs/attempts/cmfb-ota1-ss-cold.md |
| R10 | CI time and match resolution unbudgeted | one transient per condition with the code stepped inside it, reltol 1e-5 | CI time printed by make test; a 0.1% capacitor change reads 0.1% +- 0.005% in a test | the -x(n) coefficients of each path agree on + and - visits within 0.06% at tt over 8 seeds (match bench, schematic); the notch meets its row at every corner0 |
| R11 | bootstrapped switch broke the voltage rule | rule is Vgs, Vgd, Vds <= 2.08 V; Vgb above it only while the channel is on | bootsw bench at ff_cold | the -x(n) coefficients of each path agree on + and - visits within 0.06% at tt over 8 seeds (match bench, schematic); the notch meets its row at every corner1 |
| R12 | non-overlap window too narrow | gaps 0.5-1.5 ns at every corner | clkgen bench at ff_cold and ss_hot | the -x(n) coefficients of each path agree on + and - visits within 0.06% at tt over 8 seeds (match bench, schematic); the notch meets its row at every corner2 |
