# Bootstrapped switch: gate start device across the boosted gate

The first gate start device went from vdd straight to the boosted gate with its gate on en. When en
fell the gate was still at vin + vdd, so the device saw 2.76 V from gate to source at tt
(benches/bootsw.sp, tt).

Fix: the start device drives the discharge node instead, below the lvt cascode, so no terminal of it
sees more than vdd.
