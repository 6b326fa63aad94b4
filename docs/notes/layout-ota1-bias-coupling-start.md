# Bias coupling stalls the settling bench's start

The first extraction of ota1 ran the settle bench at tt, ss_cold and ff_cold, but at ss_hot ngspice
stopped at the first step ("Timestep too small" at 0.1 ps on xmbn_feed's drain). The bench starts
with `uic` from set node voltages, and the only cause was a 2.8 fF coupling between the ibias and
vbn tracks, which ran side by side across the bias row: with it at 1 fF the run started, at 2 fF it
stalled. Fix: ibias's track now runs last in its row, next to vdd only, and its trunk stands next to
vdd's; the extraction gives 0.36 fF from ibias to vbn and the bench starts at every corner.
