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

Not made in this landing: a larger bypass of the taps (about 1 pF, so the kick falls about tenfold)
or a ladder tap of each comparator's own would move the trips back towards +-100 mV, and every
whole-modulator row would be run again with it. The model's SNDR rows take the offsets as they are,
and the review table keeps the finding open (R35).
