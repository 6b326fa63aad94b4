# MIM top plate: met4 strip instead of a pad over capm

Magic takes met4 over capm as met4-to-met3 wiring between the plates, which capm (on the top
plate's net) screens and the kit's MIM model already holds. One 1.7 um unit alone, extracted by
`signoff extract` on a scratch configuration: 0.332 fF between the plates with the full via3 array
under a met4 pad, 0.197 fF with one row of via3 under a 0.33 um met4 strip, 0.191 fF with one
column. The strip takes away 0.135 fF of 0.33 (41%); the rest is the strip's own edges. Both
KLayout and Magic DRC pass on the lone units.

Drawn: layout/mim.py puts one row (the default) or column of via3 under a met4 strip. In the bank,
a unit then carried 0.457 fF to the bridge node's mesh and strip (about 0.54 fF before); res1_caps
ran one 0.33 um met4 strip up each column's via3 columns, its extracted wiring fell from 1074 fF to
809 fF and its even/odd ratio stayed within 0.0002%. The 1.7 um units of both cells have since
moved to one via3 in a capm corner (layout-unit-excess-contact.md); Ci1, Cg, the dummies and ota1
keep the strip.
