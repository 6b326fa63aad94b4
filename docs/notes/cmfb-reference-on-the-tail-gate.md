# Refresh switches kicked the tail's gate and the CMFB reference

With the startup bench on the whole modulator, the first cut of the OTAs read cm1_err_mv = 26.9 and
cm2_err_mv = 68.5 at tt (both copies alike after 1.5 us). A scratch copy of the mod deck that saves the
OTA nodes (tt, one copy, 1.1 to 1.6 us) showed where it comes from:

- vbn, the gate of the tail and the reference side of the switched-capacitor CMFB, jumped by 12 mV
  (OTA1) and 22 mV (OTA2) at every phase edge: the four refresh switches on it turn off into a node of
  about 150 fF. The tail current dropped with it, the folding nodes passed the difference to the
  outputs, and the refresh capacitors sampled the kicked value as their reference.
- cmfb fell about 8 mV at every phase end from its own switches. With the sensing capacitors a third of
  the cmfb node, the loop answers a step of cmfb or of the tail current with three times that at the
  output common mode, and in the non-overlap gap the outputs carry almost no load.
- In the gap the summing nodes float and the transfer switches' charge lowers the inputs (OTA1 by 45 mV,
  OTA2 by 115 mV), so the tail sinks less current and the outputs rise until the next phase.

Fix (cells/ota1.spice, cells/ota2.spice): the CMFB reference is its own diode, vbcm, a copy of xmbn with
0.5 pF to vss; vbn has 0.5 pF to vss; the sensing capacitors are doubled (OTA1 80 fF, refresh 40 fF)
so that they are half of the cmfb node. Scratch deck at tt, 1.1 to 1.3 us: vbn moves 1 mV instead of
12 to 22 mV, and OTA1's worst error is 13.8 mV. The startup bench, with OTA2's fix as well, reads
cm1_err_mv 17.81, 22.36 and 17.34 at tt, ss_hot and ff_cold, and 29.22 at ss_cold, which is still over
(cmfb-reference-offset-at-ss-cold.md).

Tried and not kept: the bias change alone (OTA1 18.6 mV, OTA2 unchanged, see
comparator-kickback-on-the-second-resonator.md); half-size dummy switches on cmfb driven by p1b and p2b
(13.8 mV with and without them: the cmfb step is small once the sensing capacitors are doubled).
