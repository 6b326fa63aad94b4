# Match bench: truncation tolerance and the CPU budget

With reltol 1e-5 the truncation test ran at trtol x reltol = 7e-5, and most timepoints fell in the
first 3 ns after each rising clk edge (about 166 a period) and around the falling edge (about 45),
against one a ns between edges. A 1.22 us deck (one code) took 26968 timepoints and 185 s of CPU.

Fix: trtol = 50 (truncation at 5e-4 of the signal, Newton tolerances unchanged at reltol 1e-5,
vntol 1e-7): 14140 timepoints, 97 s on the same deck, and the mismatch at code 16 moved by
0.0016% (0.04439% to 0.04600%), within the per-code scatter of that deck. trtol = 200 cut
timepoints to 8126 but raised the fit rms from 6 to 10.5 uV, so it was not taken. method=gear took
237 s. (Scratch decks of one code at tt, 27 C, 1.8 V.)

With the shorter schedule (2 warm-up visits, a 4-visit DAC segment, one visit a code in the
nominal sweep, two in every other deck) the 32-code deck took 222 s of analysis at tt and the
R10 test (two one-code decks) 206 s in all, against 765 s and 354 s before.

With the first resonator simulated from its extraction, a seeded search deck (57 clock periods)
took 830 s under a full sign-off run, about 14.5 s a period. On that deck KLU gave exactly the
same codes (to 1e-5%) in 573 s against 610 s or more with Sparse, and trtol = 200 moved codes 0 and
31 by 0.0007% and 0.0008% and code 16 by 0.0001% in 544 s, with the code visits still at 1.5 and
3.9 uV rms after the refined fit (match-refined-fit.md). The bench now runs with both.
