# res1_caps: a via3 centred on a 5.435 um unit came out off size

The first drawing of the 5.435 um Ci1 units put the dummies' tab via3 at the unit's centre, which falls
between two 5 nm grid points; snapping each edge on its own made 14 via3 0.195 or 0.205 um wide
(KLayout via3.1_a, Magic's via3 width). Fix: snap the centre first, then draw the cut around it.
