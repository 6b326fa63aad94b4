# Match bench: the fit is refined on the code visits

On the 32-code deck at tt (schematic, `signoff sim signoff/rione.toml match --corner tt --samples 0`)
the one-stage fit left 15.8 uV rms on the even path and 20.4 uV on the odd path. The residual sat
almost wholly on the DAC-only visits of the memory segment (26 to 84 uV), which swing the state by
0.2 V or more; on the code visits, whose state stays within a few mV, it was 0 to 7 uV. The shared
coefficients took up that misfit, and the bank's weights came out with about 0.002% of scatter a
step: step_max read 0.1013% where the weights gave 0.0999% as the largest real step.

Fix: rione/match.py fits twice. The first fit over every visit gives b, to which G is insensitive
(an error of b moves G by (1 - G) times as much). The second fit takes the code visits alone, with b
held, and refits the offsets, the previous packet and the gains, and k and m where the rows allow.
On the same deck the code visits then leave 0.8 uV (odd) and 1.6 uV (even), and step_max reads
0.09999%. tests/test_match.py holds a known 0.1% step within 0.001% under a 40 uV misfit of the
DAC-only visits and 0.75 uV of noise on the code visits. A corner deck now measures each held code
four times, and a seeded search takes one visit at each of twelve codes, so that the second fit has
more rows than unknowns.

The swing of the DAC-only visits was the source of that misfit: with a memory segment of four
visits whose states stay within 0.2 V (one level each way on each path, and a rest after each), the
first fit leaves 0.3 to 0.7 uV, code 16 moves by 0.001%, the 0.1% test of tests/test_match_transfer.py
reads 0.10013% against 0.10004%, and a deck is six items shorter (scratch decks of codes 15 and 16,
four visits each, at tt, 27 C, 1.8 V, schematic).
