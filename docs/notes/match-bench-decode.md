# Match bench: DAC gates from the phases

The match decks used to switch the DAC gates from PWL sources 1.5 ns after the clk edge, inside the
non-overlap gap at ss_cold. The first fix drove the quantizer itself (its registers and decode gate
each DAC with its own path's phase), with the decision set at its input before each strobe. That
worked at tt, but a one-code deck took 441 s against 240 s with PWL gates: the two comparators
regenerate at every strobe and cut the time step (scratch decks at tt, 27 C, 1.8 V).

Fix: benches/match.sp opens each DAC with a break-before-make decode of the bench (kit
transistors: z = not (phase and (up or down) or u or d), u = phase and up and not z), fed by level
requests that change in the middle of the other path's phase. The gates follow the clkgen phases as
the quantizer's decode does; the same deck took 339 to 361 s. The bench checks at the middle of
every visit that the gates hold the planned level.
