# Crossed corners

The locked corners pair slow transistors with high passives and the low supply, and fast ones with
low passives and the high supply. The specification's ranges allow other crossings, and each block's
shortest bench was run once at six of them with `make crossed` (sweeps/crossed.toml, outside CI).
The first resonator's OTA, capacitor array and trim bank are simulated from their extraction, every
other block from its schematic. Every figure that the benches printed is in
docs/crossed-figures.md, written by the same command.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.89 V | -20 C | high |
| ff_hot_low_supply | ff | 1.71 V | 85 C | low |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ss_cold_passives_low | ss | 1.71 V | -20 C | low |
| ff_cold_passives_high | ff | 1.89 V | -20 C | high |

## Results

`make crossed` run again with the summing plates' transmission gates (the clock complements eab and
oab), the replica CMFB reference of OTA1 and the stab and settle benches' 1 ps start (the settle
bench at ff_hot_low_supply again after its start changed, the only run that failed the first time):

| bench | figure | rule | worst of the six | where |
|---|---|---|---|---|
| bootsw | largest Vgs, Vgd, Vds | <= 2.08 V | 2.005 V (Vgs) | ff_cold_passives_high |
| clkgen | non-overlap gaps | 0.5 to 1.5 ns | 0.795 to 1.163 ns | ff_hot_low_supply, ss_cold_high_supply |
| clkgen | even/odd sampling skew | <= 10 ps | 0.1 ps | sf, fs, ss_cold_passives_low |
| clkgen | lead of eab/oab over ea/oa | > 0 | 29.5 ps | ff_cold_passives_high |
| quant | hold margin of the path registers | > 0 | 177 ps | ff_cold_passives_high |
| quant | wrong levels over the sequence | 0 | 0 | every crossing |
| stab | phase margin, OTA1 (extracted) | >= 60 deg | 64.7 deg | ss_cold_passives_low |
| stab | phase margin, OTA2 | >= 60 deg | 83.9 deg | ss_cold_passives_low |
| stab | OTA1 common mode before the step | <= 25 mV | 20.4 mV | ss_cold_passives_low |
| settle | OTA1 to 0.2% (extracted) | <= 25 ns | 6.78 ns | fs |

Every block met its rule at the six crossings.

The stab bench did not start at ff_hot_low_supply before: "Timestep too small" at 0.1 ps on a pmos
cascode finger of the extracted OTA1, from its uic start. A start from an operating point was tried
and not taken (it left OTA2's output common mode 27.2 mV from vcm at the step at tt). The bench now
starts on a 1 ps step (`tran 1p ...`, the same initial state and uic, so the common-mode check of R7
is kept) and the phase margin fit reads the record every 10 ps as before (rione/phase_margin.py,
tests/test_phase_margin.py); at the four locked corners it reads the same margins as the 10 ps start
(pm1 76.9, 68.0, 77.0, 76.1 deg with the former OTA1 reference). With OTA1's replica reference the
settle bench stopped the same way at this crossing, and takes the same 1 ps start.

No crossing was added as a row: every block met its rule, and the crossings stay outside CI's time.

The quantizer's threshold ladder changed after this run (a quarter of its resistance and 1 pF on each
tap, docs/notes/comparator-trip-inside-threshold.md); the quant bench was not run at the crossings
with it. `make blocks` in CI runs it at tt and ff_cold.
