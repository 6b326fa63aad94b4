# res1_caps: wiring beside the trim units' plates

With the corner contact (layout-unit-excess-contact.md) each unit still read about 0.11 fF between
its plates in the array, Cs_in 1.6% above 30 undrawn units at tt. Three causes, each from the
extraction's edge fringe, which falls slowly with distance and is only partly stopped by metal in
between: the column's top-plate trunk beside the plates (0.015 fF a unit through a vss gate 0.7 um
away, 0.002 fF at 3.3 um), the next column's plates seen past the trunk, and the met2 riser
nearest the trunk, which couples to the stubs and trunk along the whole column (0.3 fF a side on
whichever of Cs_in and Cs_dac it carried); the riser behind it is screened by it.

Fix: two columns share a trunk gap with a vss line between their trunks, each trunk 3.3 um from
its plates behind a vss gate (teeth from a spine in the plain gap fill the row gaps and open only
where a stub passes), both risers keep to the far side and a vss met2 line lies between them and
the trunk. Extracted: 2.47 fF a side, the same for every path and side and for Cs_in and Cs_dac,
+1.20% at tt, +0.98% at ss, +1.50% at ff_cold (the MIM is 20% smaller there). Cost: the array is
231 um wide (was 215) and each summing node carries 45 to 50 fF to vss (was 26).
