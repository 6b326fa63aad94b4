# Design review findings and where they are shown

The plan was reviewed once before any circuit existed (R1 to R12 below; the failing cases and the
fixes are those of the design review). This table names, for each finding, the bench, row or test
that shows it stays fixed, and its state on the schematic today. A state names the run that made it.

| id | finding | fix in the circuit | shown by | state |
|---|---|---|---|---|
| R1 | swapping a Ci's own plates makes the -x(n) coefficient alternate | each Ci is crossed between the half-circuits (cells/res1.spice, cells/res2.spice) | match bench prints the -x(n) coefficient of each path on + and - visits; mod notch | STATE_R1 |
| R2 | trim ran backwards on the DAC capacitor | bank on the odd path's input capacitor (cells/trimbank.spice) | trim_low, trim_high, trim_monotonic | STATE_R2 |
| R3 | a DAC-side bank leaves uneven steps and a loop-gain difference | input-side bank, linear in the code | trim_step; the model's image rows (model not built) | STATE_R3 |
| R4 | path register races the shared comparators | falling-edge register loaded only in the phase after its own strobe (cells/quant.spice) | quant bench setup and hold margins at ff_cold; mod at ff_cold | STATE_R4 |
| R5 | trim span and step leave no window | step 0.099%, centre 15.5 units from a replica bridge on the even path | trim rows | STATE_R5 |
| R6 | after-trim budget had no margin | drift budget 0.04% | match_after over 8 seeds and 4 corners | STATE_R6 |
| R7 | phase margin read about a false operating point | stab bench checks its operating point and the log, and withholds the figure otherwise | stab bench; tests of the phase-margin code | STATE_R7 |
| R8 | model trimmed on parameters of no real die | model runs its block simulations on the same die at 27 C, 1.8 V and at the corner | model bench (not built) | open: the model is not built |
| R9 | reset froze the CMFB and bootstrap clocks | phases run during reset; startup bench starts from each rail with uic at full supply | startup rows; mod from reset | STATE_R9 |
| R10 | CI time and match resolution unbudgeted | one transient per condition with the code stepped inside it, reltol 1e-5 | CI time printed by make test; a 0.1% capacitor change reads 0.1% +- 0.005% in a test | STATE_R10 |
| R11 | bootstrapped switch broke the voltage rule | rule is Vgs, Vgd, Vds <= 2.08 V; Vgb above it only while the channel is on | bootsw bench at ff_cold | STATE_R11 |
| R12 | non-overlap window too narrow | gaps 0.5-1.5 ns at every corner | clkgen bench at ff_cold and ss_hot | STATE_R12 |
