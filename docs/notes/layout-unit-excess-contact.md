# MIM unit: the top-plate contact carries the unit's excess in the extraction

Magic takes met4 over capm for met4-to-met3 wiring (0.084 fF/um2) and adds each met4 edge's
fringe onto the bottom plate, out to 8 um. One 1.7 um unit alone (6.845 fF in the kit's model at
tt), extracted as signoff does, between its plates: 0.332 fF with the full via3 array under a met4
pad, 0.183 fF with one row or column of via3 under a 0.33 um strip, 0.054 fF for a lone via3 pad
in a capm corner, 0.0755 fF for that pad with a 0.33 um stub out through the nearer border (0.28
um tab below). The pad and its crossing of the 0.14 um border are the floor: a wider or taller
stub, or one leaving mid-edge, reads more.

Fix: mim_cap strip "corner" draws one via3 0.14 in from two capm edges and a stub of one cut's
width out of the side named; every 1.7 um unit of Cs_in, Cs_dac and the trim bank uses it. A
one-unit cell passes the KLayout deck and Magic's full rules. Ci1, Cg, the dummies and ota1 keep
their strip or pad.
