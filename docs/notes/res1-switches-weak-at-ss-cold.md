# Resonator switches too weak at ss_cold

The whole-modulator bench at ss_cold (`signoff sim signoff/rione.toml mod --corner ss_cold`, first
cut of every block) read tone_dbfs = -9.68 against the -7 to -5 dBFS row, while tt and ff_cold met it.
Three causes were found in turn, each with a 1.2 to 1.4 us copy of the mod deck (reset until 0.2 us)
that saves the resonators' inner nodes, and a least-squares fit of the loop equation to the states at
the phase ends (x1(n+2) + x1(n) against u, v and x2).

1. The output-side switches of each Ci1 were standard-threshold transmission gates (NMOS 2 um, PMOS
   4 um). Near mid-rail at 1.71 V and -20 C both devices are nearly off (a scratch operating point gave
   67 kohm at 0.9 V), in series with the 1 pF integrating capacitor, so x1 still crept 24 mV in the last
   18 ns of a phase. Fix: lvt gates (NMOS 6 um, PMOS 12 um at L = 0.35 um), 6 um lvt NMOS on the Ci1
   input side, 4 um lvt NMOS for the transfer and bottom-plate switches. Tone then read -7.99 dBFS.
2. Every plate that returns to vcm through an NMOS alone (the input-side plate of Cs_in, the DAC
   plates, the Cg and Cs2 left plates) stalls when it comes down from above vcm: the device's source is
   then the vcm side, so with body effect it has almost no overdrive. An even DAC plate left at vrefp was
   still at 1.19 V after a whole phase, so the next transfer took the wrong DAC charge. The fit gave
   a1 = 0.155 for the input and a spurious -0.43 x2 term. Fix: each of these switches is a transmission
   gate (lvt PMOS beside the NMOS; the DAC rest gates get their complements from a local inverter).
3. The bottom-plate switches of Cs2 (1 um lvt NMOS) could not hold the right plates at vcm while x1
   stepped at the start of each phase, so the fit gave c = -0.85 instead of -1.0. Fix: 4 um, and 4 um for
   the second resonator's transfer switches.

After 1 and 2 the bench at ss_cold reads tone_dbfs = -6.03, notch 29.8 dB, swing1 0.487 V, swing2
0.455 V. The figures after 3 are in the README's results table.
