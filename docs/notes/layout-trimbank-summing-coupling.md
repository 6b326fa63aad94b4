# Trim bank layout: far plates coupled straight into the summing node

The first drawing put the bridge capacitor in the middle of the array and ran the summing node's
wire down a column under far plates and beside the far tracks of the channel. Extracted, the bank
read steps from -1.85% to +1.58% (mean 0.194%) against 0.1008% on the schematic (bank bench at tt):
a far plate's charge reaches the summing node through the bridge attenuated 33 times, but through a
stray capacitance it arrives whole, so 0.02 fF of wiring weighed as much as a tenth of a unit.

Fix: the bridge capacitor stands in a corner of the dummy ring with only dummies beside it, its
wire leaves upwards past no far net, and the half pair's middle node runs straight up to its reset
above the ring. The channel below the array carries only driven nets (far plates, vcm, vss). The
capacitor now takes the ring's upper right corner and its wire runs up to the pin at the cell's
top edge. Extracted, the summing node couples only to the bridge (0.52 fF, a gain term: the collar
of trimbank-bridge-attenuation.md), vcm, vdd, rs_bar and vss; to no far plate and not to the half
pair's middle node.
