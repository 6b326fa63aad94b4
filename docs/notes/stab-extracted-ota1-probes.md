# Stab bench: saturation of the extracted OTA1

With OTA1 simulated from its extraction, the stab bench's saturation check failed at every corner
("no such vector as 'margin'"): it read vds and vdsat of OTA1's devices by their schematic names,
and the extracted netlist has one device per finger under Magic's names (`signoff sim
signoff/rione.toml stab --corner tt`).

Fix: the bench holds a bias replica of one finger of each signal-path device of OTA1. Each replica's
drain, gate and source copy the real device's nets through unity voltage-controlled sources of the
bench, so it loads nothing and reports the vdsat of the real device's bias. The extraction labels
those nets with their schematic names. At tt the margin reads 107.6 mV and pm1 76.9 degrees.
OTA2 stays a schematic and keeps its direct probes.
