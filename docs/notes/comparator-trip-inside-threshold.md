# Quantizer: the comparators trip about 31 mV inside their thresholds

The model's comparator deck (benches/comparator_trip.sp, run by rione/blocks.py) finds each
comparator's trip point by halving a bracket of x2 at every strobe. On the nominal circuit the +th
comparator trips at +68.5 mV and the -th comparator at -68.5 mV at tt, where the plan puts both at
+-100 mV (`signoff sim signoff/rione.toml blocks --corner C --samples 0` at each corner):

| corner | off_high (mV) | off_low (mV) |
|---|---|---|
| tt | -31.5 | +31.5 |
| ss_cold | -30.4 | +30.4 |
| ss_hot | -28.0 | +28.0 |
| ff_cold | -35.8 | +35.8 |

## Cause

The two comparators share one resistor ladder (18 kohm, 4 kohm, 18 kohm off vrefp and vrefn) whose
tap nodes are bypassed by 100 fF each. Each strobe kicks charge into the reference inputs of both
comparators, and the taps do not recover within the comparator's decision. On scratch decks the trip
sat above 100 mV with the references stiff, at about 82 mV with the ladder and only its own
comparator strobed, and at 69 mV with both. benches/quant.sp reads the register timing and the
decode, not the trip point, so it did not show this.

## Effect

The dead zone of the three-level quantizer is narrower than planned. The loop stays stable (the mod
bench's tone, notch and swings are met at every corner), and the model carries the measured offsets:
on the ideal loop alone, offsets of -31.5 and +31.5 mV lower the peak SNDR from 58.7 to 55.2 dB.

## Fix

The taps' bypasses from 100 fF to 1 pF (22.4 um squares) and the ladder at a quarter of its
resistance (four strips in parallel for each of its three resistors, 100 uA from vrefp to vrefn).
1 pF alone took a tenth of each kick but left the average of the kicks on the taps: the trips read
+79.8 and -101.3 mV at tt. With the ladder at a quarter of its resistance as well they read within
0.66 mV of +-100 mV at every corner (`signoff sim signoff/rione.toml blocks --corner C --samples 0`):

| corner | off_high (mV) | off_low (mV) |
|---|---|---|
| tt | -0.66 | +0.66 |
| ss_cold | +0.52 | -0.52 |
| ss_hot | -0.65 | +0.65 |
| ff_cold | -0.66 | +0.66 |

A trap on the way: the kit's resistor subcircuits take a mult parameter that ngspice ignores (one
18 kohm strip with mult=4 still drew 55 uA from 1 V), so the ladder's strips are separate instances.

Why it mattered: with the trips 31 mV inside, the ideal loop's second resonator swings wider (largest
|x2| over 128-cycle windows at -6 dBFS, 8.25 MHz: median 0.42 V, largest 0.51 V over 1560 windows,
against 0.35 and 0.40 V with the trips at +-100 mV), and the whole modulator at tt read swing_res2
0.5115 V in one CI run after an unrelated change to OTA1.
