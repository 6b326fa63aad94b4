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

| bench | figure | rule | worst of the six | where |
|---|---|---|---|---|
| bootsw | largest Vgs, Vgd, Vds | <= 2.08 V | 2.005 V (Vgs) | ff_cold_passives_high |
| clkgen | non-overlap gaps | 0.5 to 1.5 ns | 0.749 to 1.110 ns | ff_hot_low_supply, ss_cold_high_supply |
| clkgen | even/odd sampling skew | <= 10 ps | 0.1 ps | ss_cold_high_supply |
| quant | hold margin of the path registers | > 0 | 173 ps | ff_cold_passives_high |
| quant | wrong levels over the sequence | 0 | 0 | every crossing |
| stab | phase margin, OTA1 (extracted) | >= 60 deg | 64.2 deg | ss_cold_passives_low |
| stab | phase margin, OTA2 | >= 60 deg | 83.9 deg | ss_cold_passives_low |
| settle | OTA1 to 0.2% (extracted) | <= 25 ns | 5.97 ns | fs |

One case failed: the stab bench at ff_hot_low_supply stops at its first time step ("Timestep too
small" at 0.1 ps, on a pmos cascode finger of the extracted OTA1). The bench starts every node from
its .ic or from 0 V with uic, and at this crossing the extracted OTA's start is not solved; the
settle bench, which runs the same extracted OTA from its own start, settles in 5.4 ns there. It
stays listed in signoff/pending (crossed:stab:ff_hot_low_supply) until the bench starts there.

A scratch copy of that run's deck with the transient started from an operating point (the .ic
values held during the operating point, no uic) starts at this crossing and reads pm1 76.55 deg and
pm2 85.68 deg, with no stepping, singular matrix or time-step message in its log (ngspice by hand
on the deck of `signoff sim sweeps/crossed.toml stab --corner ff_hot_low_supply`). The same change
at tt reads pm1 76.87 against 76.91 deg, but leaves OTA2's output common mode 27.2 mV from vcm at the
step (3.6 mV with uic), so the phase margin check withholds pm2 there: the operating-point start is
not taken into the bench, and the crossing stays listed.

The stab bench at ss_cold_high_supply and ff_hot_low_supply was run again after its saturation check
moved to bias replicas (docs/notes/stab-extracted-ota1-probes.md); the figures above are from that
second run. No crossing was added as a row: every block that ran met its rule, and the crossings stay
outside CI's time.
