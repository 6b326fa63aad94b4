# Match bench: corner decks fail at ss_cold and ss_hot

In the whole sign-off run (`make test`, schematic) the match bench gave every figure at tt and
ff_cold, nominal and on the 8 seeds, but 11 of its 32 seeded runs and the nominal run at ss_hot gave
no value, so match_after and the trim rows stand in signoff/pending.

What the logs in build/signoff/rione/spec/match/ show:

- ss_hot, nominal and 7 of 8 seeds: the corner deck (corner_held) reports "Dynamic gmin stepping
  failed" before its operating point converges by another route, and the bench refuses any log that
  says "failed" in a deck whose state it measures. The frame deck may take such an operating point,
  since every deck checks the phases again, but corner_held may not.
- ss_cold, seeds 1, 2, 5 and 8: the corner deck's fit leaves 790 uV rms (seed 1), or phase 0 is not
  driven as the frame deck predicted (seed 2). At ss_cold the old phase falls about 0.6 ns after the
  clk edge and the next one rises after the gap, about 2 ns after it (clkgen bench), while the bench's
  DAC gate sources switch 1.5 ns after the clk edge, inside the gap. The real decode gates the DAC with
  the phase itself, so this timing is the bench's, not the circuit's.
- ss_cold, seeds 3 and 6: the held code reads 0.28% at the corner, and code 16 reads 1.1% on some
  seeds against about 0.1% in the search at 27 C and 1.8 V on the same die.

Fix: every deck now starts from a reset of nine clock periods with uic (the startup bench shows
OTA1's common mode settled within 0.3 us) and refuses any log that mentions gmin or source stepping;
the DAC gates are opened by each path's own phase (match-bench-decode.md); the deck is a plain
ngspice file, benches/match.sp, that includes the schedule rione/match.py writes. The drift of code
16 at ss_cold is followed in docs/attempts/match-drift-ss-cold.md.
