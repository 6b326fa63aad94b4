# Low-threshold PMOS cascode limits the OTA gain

The first cut of ota1 used pfet_01v8_lvt cascodes (L = 0.35 and 0.5 um). In the scratch transfer bench at
tt, the settled input error of a 1 V output step gave a DC gain of about 54 dB, and the cascode's
gm/gds read 6 to 13 at 90 to 130 uA.

Cause: the kit's lvt PMOS has a much lower intrinsic gain than pfet_01v8 at the same length (about 13
against 60 at L = 0.5 um, W = 60 um, 90 uA, 0.33 V of Vds).

Fix: the cascodes are pfet_01v8, L = 0.35 um, biased by a pfet_01v8 diode (W = 1.5 um, L = 1 um). The
same bench then read about 61.6 dB, and the stab bench prints gain1_db = 62.0 at tt.
