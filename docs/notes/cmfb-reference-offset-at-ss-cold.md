# First OTA's common mode 13 mV low at ss_cold

With the separate CMFB reference and the larger output capacitors of OTA2, the startup bench reads
cm1_err_mv = 29.22 at ss_cold against 25 (tt 17.81, ss_hot 22.36, ff_cold 17.34; OTA2 at most 21.45).

A scratch copy of the mod deck at ss_cold (one copy, 1.1 to 1.3 us) shows two parts:

- A static part. Through the phase OTA1's common mode sits at 0.887 V. The switched-capacitor CMFB puts
  the output common mode at vcm + (V* - vbcm), where V* is the sink gate voltage that balances the
  currents. A DC sweep of OTA1 with its outputs held at 0.9 V gives V* - vbcm = -12 mV at ss_cold and
  -3 mV at tt. The reference diode runs at Vds = Vgs (0.80 V) while the sinks sit at 0.23 V and the
  folding sources at 0.28 V, so the mirror ratios drift with the corner.
- A transient part. In the non-overlap gap the transfer switches' charge lowers OTA1's floating inputs
  by 75 mV, and the tail falls from 0.22 V to 0.16 V, into triode. After the next phase connects the
  loads, the common mode undershoots by about another 19 mV, about 2 ns into the phase.

Tried and not kept: vbcm from a replica of one output branch at a tenth of the current (folding source,
input device and tail copies, PMOS cascode, NMOS cascode 3 um and sink 2 um, the sink's gate on the
cascode's drain). In a DC sweep V* - vbcm became -5.1, -5.4, -1.4 and +2.6 mV at ss_cold, ss_hot, tt and
ff_cold, and the scratch deck at ss_cold read 25.5 mV instead of 32.2 mV, so the transient part alone
nearly fills the limit. The replica also starts slowly from uic: in the stab bench the output common
mode was still 26 mV (tt) and 38 mV (ss_cold) off at 279 ns, so the bench rightly refused the AC margin.

Fixed later by a replica judged on the extraction, with larger sensing capacitors against the gaps:
docs/notes/cmfb-replica-reference.md. The steps planned then:
- Stop the inputs dropping in the gap: half-size dummy switches on the summing side of the transfer
  switches in res1 and res2 (a change to the switch networks), or more tail headroom at ss_cold.
- Then the replica reference for the static part, with the stab and settle benches giving its nodes
  an initial value.
