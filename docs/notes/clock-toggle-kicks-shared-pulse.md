# Toggle pass gates skewed the sampling edges

## Cause
The even/odd toggle was clocked by the same pulse node that ends both phase enables. The toggle's
pass gates couple charge onto their clock that depends on the data they pass, and that data is
opposite at the end of an E phase and at the end of an O phase. The pulse edge therefore differed
between the two, and ea fell 720.5 ps after clk while oa fell 727.0 ps after clk.

## Fix
The toggle takes its own copy of the pulse (pulse_b and an inverter, toggle_clock), so the pulse node
that ends the enables carries only the two NOR inputs and one inverter.

## Run
`signoff sim signoff/rione.toml clkgen --corner ss_hot --samples 0`: skew_ps 6.5 before, 0.2 after
(ff_cold 3.8 before, 0.2 after).
