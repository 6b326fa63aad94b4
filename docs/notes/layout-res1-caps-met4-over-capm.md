# res1_caps: Magic counts the top-plate met4 over capm as plate-to-plate wiring

Extracted alone with Magic (the kit's magicrc, `ext2spice cthresh 0`), one MIM unit with the kit's
full via3 array and a met4 pad over it gave a top-to-bottom wiring capacitor beside the device: 2.70
fF on a 5.43 um unit (62.5 fF), 0.32 fF on a 1.7 um unit (6.9 fF). With met4 over one row of via3
only, the 5.43 um unit gave 0.57 fF. The extraction takes the met4 pad over capm as met4-to-met3
overlap (about 0.09 fF/um2), which capm, on the top plate's own net, screens, and which the kit's MIM
model already holds. Every extracted MIM so reads about 4.5% high.

Kept at first: the full via3 array, as the kit's own MIM generator draws it, since units of one
size carry the same excess and the array's ratios keep it out. But the trim span compares the
bank's step with the drawn Cs_in, whose absolute value the excess raises: the 1.7 um units of
Cs_in and Cs_dac now take one via3 in a capm corner (layout-unit-excess-contact.md) and read 1.20%
high at tt in the array (layout-unit-excess-array.md). Ci1 and Cg keep one column of via3 under a
0.33 um strip: only their ratios matter.
