# Trim bank: every unit must see the same bridge metal

With corner contacts and a bridge trunk in each pair's gap, the extracted bank still read steps
from 0.0945% to 0.0960% at tt: units differed by up to 0.007 fF of bridge coupling, and a bit whose
units are light by 0.01 fF in all moves a major carry by 0.0001%. Found, with each unit's plate
labelled apart in a scratch extraction: a unit takes 0.005 fF from the stub of the unit below (the
bottom row had none), 0.002 fF from the stub across its trunk (missing beside a dummy), 0.007 fF
from the next pair's trunk and stubs past the plain gap (the outer columns had none); each far
riser takes 0.01 to 0.04 fF from the stubs' edges across the row gaps and from the trunk below
it; and a far plate beside the half pair's inner unit feeds its middle node, which passes half of
it on (0.1 fF from b0 and b4).

Fix: phantom stubs (bridge met4 over no via3) on the dummies below and inside the core; a vss
met4 line down each plain gap; far risers on met1 at the column's far side under vss met2 (a guard
under the stubs and trunk, roofs over the row gaps); b0 moved to the top row so that no column
holds more than three far nets; the half pair's inner unit has only the idle unit, dummies and its
outer unit (now in the ring's upper left corner) around it, and the bridge capacitor moved to the
upper right corner. Extracted bridge coupling per unit: b0 0.1729, b1 0.1716, b2 0.1711, b3
0.1714, b4 0.1711 fF; steps at tt 0.09947% to 0.09972%.
