# Tail current off by 30% from unequal finger widths

The tail device (W = 48 um, one finger) mirrored a W = 2 um reference diode and carried 313 uA instead of
240 uA in the scratch transfer bench at tt.

Cause: narrow-width effects in the kit's nfet_01v8 make the threshold depend on finger width, so a wide
single finger does not match a 2 um reference.

Fix: every mirror copy is drawn in fingers of the reference's width (nf chosen so W/nf matches).
