# Trim bank: the bridge reset cannot pull the bridge node down at ss_cold

At ss_cold the bank bench gave steps from -0.16% to +0.33% on the schematic as well as on the
extraction, and so no largest step. With every unit selected, the input plate's rise from vcm to
1.4 V at the start of the sample lifts the bridge node to 1.37 V; the reset (nfet_01v8_lvt,
w = 0.42, gate at 1.71 V, source at vcm) has almost no overdrive there, and after 26 ns the node
still sat at 1.31 V instead of 0.9 V (scratch deck of the schematic, code 31). The charge left on
it depends on the code, so the steps scatter. At tt and ff_cold it settles; at ss_hot the steps
spread from 0.093% to 0.113% on the schematic and from 0.099% to 0.106% on the extraction.

Fix: the bridge and middle-node resets and the idle far-plate switches are transmission gates (lvt
pmos on the complement of rs, made inside the bank, and on the code bit), as the design guide asks
wherever a plate returns to vcm from above; see trimbank-idle-plates-at-ss-cold.md.
