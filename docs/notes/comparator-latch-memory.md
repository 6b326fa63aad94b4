# Comparator remembered its last decision

## Cause
The StrongARM outputs drove a NAND set-reset latch directly. Each NAND input's gate charge depends on
the state that the latch holds (its stack node sits at ground on one side and floats on the other),
so the two outputs carried unequal loads that followed the last decision. The regeneration then
favoured a repeat of the last decision by more than 1 mV.

## Fix
One minimum inverter on each StrongARM output, both low during reset, feeds a NOR set-reset latch.
The outputs now see equal loads whatever the latch holds.

## Run
`signoff sim signoff/rione.toml quant --corner tt --samples 0`: the probe comparator at +-1 mV past
its threshold never flipped (decide_1mv_ps could not be measured); after the fix, 455 ps at tt.
