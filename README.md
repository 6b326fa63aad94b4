# Rione-trim

Rione-trim is a hard macro for the receiver of a wearable patch radio. It is a fourth-order bandpass
switched-capacitor sigma-delta modulator on SKY130 that digitizes an 8 MHz IF at 32 MS/s over an
800 kHz band (7.6 to 8.4 MHz), with a production trim of the mismatch between its even and odd
sampling paths. Every delay of a second-order loop is replaced by -z^-2, so the noise-transfer zeros
sit at fs/4, and each two-delay resonator shares one OTA between the even and odd samples at 16 MHz
each. A three-level quantizer (two StrongARM comparators at +-0.1 V) closes the loop through an
inherently linear three-level DAC. A 5-bit bridged MIM bank on the first resonator's odd input
capacitor trims the even/odd gain mismatch that would otherwise leave an image of the tone mirrored
about fs/4.

```
            trim0..4 (static)
                  |
 inp,inn -->[bootsw x4]-->+--------------------+        +--------------------+
  (200 ohm diff)          |  res1: OTA1, Ci1   |  x1    |  res2: OTA2, Ci2   |  x2
                          |  crossed, Cs_in +  |------->|  crossed, Cs2      |-----+
                          |  trim bank, Cs_dac |        |  ping-pong, Cdac2  |     |
                          |  Cg (g*x2) <-------|--------|--------------------|<----+
                          +--------------------+        +--------------------+     |
                                  ^   DAC gates (ue de ze / uo do zo)  ^           v
                                  +-----------------+------------------+   +--------------+
                                                    |                      | quant: 2 x   |
 clk (32 MHz) -->[clkgen: E+ O+ E- O-, advanced]----+--------------------->| StrongARM,   |--> dp, dn
 rst ----------->[ edges, strobe, reset     ]      phases to every switch  | path regs,   |   (v = dp - dn)
                                                                           | DAC decode   |
 vrefp, vrefn, vcm, ibias: from outside                                    +--------------+
```

## Results

Figures of the sign-off run on the first resonator's extracted layout (OTA, capacitor array and trim
bank) and every other block's schematic, with junction areas and estimated wire loads. Corners: tt
(1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V, -20 C). Mismatch rows
give the worst of 8 fixed seeds. Rows that are not met stand in signoff/pending with their reason.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|---|
| pm_ota1 | stab.pm1_deg | >= 60 deg | 76.9 | 68.0 | 77.0 | 76.1 | met (extracted OTA1) |
| pm_ota2 | stab.pm2_deg | >= 60 deg | 85.7 | 84.8 | 86.4 | 85.5 | met |
| cmfb_ota1 | startup.cm1_err_mv | <= 25 mV | 21.3 | 27.5 | 18.8 | 23.1 | missed at ss_cold (pending) |
| cmfb_ota2 | startup.cm2_err_mv | <= 25 mV | 13.7 | 21.6 | 17.2 | 17.2 | met |
| settle | settle.ts_ns | <= 25 ns | 5.45 | 5.21 | 6.62 | 4.49 | met (extracted OTA1) |
| notch | mod.notch_db | >= 10 dB at tt | 27.3 | | | | met |
| tone | mod.tone_dbfs | -7 to -5 dBFS | -5.89 | -6.25 | -6.22 | -6.13 | met |
| swing_res1 | mod.swing1_v | <= 0.5 V | 0.418 | 0.400 | 0.411 | 0.409 | met |
| swing_res2 | mod.swing2_v | <= 0.5 V | 0.421 | 0.396 | 0.440 | 0.450 | met |
| power | mod.power_mw | <= 9 mW at tt | 1.65 | | | | met |
| match_after | match.mis_after_pct | <= 0.1%, 8 seeds | 0.044 | no value (8 of 8 corner decks refused) | 0.036 | 0.042 | pending at ss_cold |
| match_before (printed) | match.mis_before_pct | printed | 0.218 | no value | 0.218 | 0.238 | printed |
| drift (printed, no row) | match.drift_max_pct | budget 0.04% | 0 | 0.136 (nominal) | 0.009 | 0.015 | over budget at ss_cold |
| trim_low | match.span_lo_pct | <= -1.5% | -1.488 | -1.414 | -1.488 | -1.483 | missed (pending) |
| trim_high | match.span_hi_pct | >= 1.5% | 1.546 | 1.633 | 1.545 | 1.551 | met |
| trim_step | match.step_max_pct | <= 0.1% | 0.102 | 0.103 | 0.102 | 0.104 | missed (pending) |
| trim_monotonic | match.step_min_pct | >= 0% | 0.093 | 0.093 | 0.093 | 0.091 | met |
| image_after, image_before, sndr, sndr_stretch | model.* | -58 dBc, 52 dB (55 stretch) | | | | | model not built |
| agree | agree.delta_db | <= 1 dB at tt | | | | | model not built |

Every figure comes from `signoff run signoff/rione.toml` in the clean-clone `.ci/run` of commit
ee4970f (the pending list, the documents and the datasheet were written from that run and
committed after it), with the first resonator's OTA, capacitor array and trim bank simulated from
their extracted layout.
The match figures are the worst of 8 seeds, except the trim rows and the ss_cold drift, which are
the nominal circuit's; the trim rows come from a sweep of all 32 codes at the corner's own supply
and temperature, two visits a code, in two decks side by side (codes 0 to 16 upward and 31 to 15
downward) joined by one bank model (docs/notes/ci-time-split-sweep.md). The planted circuit fault (the second OTA's cascodes at
L = 3.5 um, tests/faults/ota2_cascode_length.patch) is caught by pm_ota2.

The drawn cells' own configurations judge zero DRC errors (KLayout and Magic), an LVS match and their
row on the extraction:

| configuration | cell | DRC (KLayout, Magic) | LVS | row | tt | ss_cold | ss_hot | ff_cold | area |
|---|---|---|---|---|---|---|---|---|---|
| signoff/ota1.toml | ota1 | 0 errors | match | settle_extracted, <= 25 ns | 5.45 | 5.21 | 6.62 | 4.49 | 9217 um^2 |
| signoff/res1_caps.toml | res1_caps | 0 errors | match | caps_centre (project row), within +-0.02% | -0.000002 | -0.000002 | -0.000002 | -0.000003 | 20383 um^2 |
| signoff/trimbank.toml | trimbank | 0 errors | match | bank_step, <= 0.1% | 0.09972 | 0.09969 | 0.09967 | 0.09993 | 1819 um^2 |

Each verdict is SIGNOFF PASS (the same CI run, extracted). The layout fault (the array's column
order with one entry typed wrong, tests/faults/res1_caps_column_order.patch) is caught by LVS.

![Spectrum of the 128-cycle record](docs/plots/spectrum_tt.png)

The datasheet (docs/datasheet.md, generated by `make datasheet` from the same run) gives the pins,
operating conditions, the trim procedure as an application note and every figure at each corner.

The spectrum is the Hann-windowed record of the whole modulator at tt from the same run, with the
first resonator extracted (`python -m rione.plots spectrum build/signoff/rione/spec/mod/tt
docs/plots/spectrum_tt.png`).

![Layout of the first resonator's OTA](docs/plots/layout_ota1.png)

The layouts are drawn by layout/res1.py (`make plots`); the pictures are rendered from the GDS.
Crossed corners (slow and cold at the high supply, fast and hot at the low supply, sf, fs, and
passives against transistors) are recorded in docs/crossed.md.

## Use

You need ngspice 45, Python 3 with venv, GNU make, KLayout, Magic and netgen, the sky130A PDK under
`$PDK_ROOT`, and the `signoff` command, which is the project's sign-off: it runs every bench of
`signoff/rione.toml` at the locked corners and holds each figure to the specification's locked
limits, and for each drawn cell (signoff/ota1.toml, res1_caps.toml, trimbank.toml) it also judges DRC
and LVS and simulates the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

    make layout   # the drawn cells into build/gds/ (layout/res1.py)
    make test     # CI: every configuration in signoff/ whole, the unit tests, then signoff/pending
    make sim BENCH=stab CORNER=ss_hot    # one bench at one corner while designing
    make demo     # the whole modulator at tt, and build/demo/spectrum.png of its record
    make crossed  # each block's shortest bench at the crossed corners (docs/crossed.md)
    make datasheet  # docs/datasheet.md and its plots from the last sign-off run (build/signoff/rione)

`make test` is what `.ci/run` calls. It installs its Python packages (requirements.txt) into
build/venv, draws the layouts, runs `signoff run` on every configuration in signoff/ and prints each
one's wall and CPU time, runs the benches that print figures without locked rows (`make blocks`:
bootsw, clkgen and quant at their hardest corners) beside the unit tests, prints signoff/pending and
the total wall and CPU time. The drawn cells' configurations, the block benches and the unit tests
run beside signoff/rione.toml, whose benches take most of the time. On 8 cores two clean-clone
`.ci/run` of the same decks took 2774 s (46.2 minutes; make test 2744 s, 20515 s of CPU in all,
signoff/rione.toml 2744 s wall and 19183 s of CPU; commit d42cbd3) and 3673 s (61.2 minutes; make
test 3637 s, 26949 s of CPU, signoff/rione.toml 3638 s wall and 25199 s of CPU; commit ee4970f, the
figures above): the same work took 31% more CPU on the second run. A third, of commit 36199ed
(the same decks, every figure the same), took 3564 s (59.4 minutes; make test 3517 s, 26770 s of
CPU, signoff/rione.toml 3517 s wall and 25007 s of CPU). signoff/ota1.toml took 255 and
319 s, res1_caps.toml 21 and 25 s, trimbank.toml 19 and 29 s. CI ends inside the 60-minute limit
or at it, as the machine's speed goes, and far from the 30-minute aim (listed in signoff/pending as
ci_time).
The 36 match runs take more than half of that CPU, the whole modulator (mod and startup, four
corners) about a third;
the time steps and solver options of these benches were each checked against the run they
replaced (docs/notes/ci-time-step-and-bypass.md, docs/notes/match-cpu-trtol.md), and the nominal
runs' 32-code sweeps run as two decks side by side (docs/notes/ci-time-split-sweep.md).

The stretch row caps_ratio of signoff/res1_caps.toml is printed by no run: signoff measures a row
only where its deck uses {vdd}, and the capacitor array has no supply. The same figure is judged by
the project's row caps_centre (within +-0.02%), whose reason says so.

## Open items

Everything that is not met or not built yet is listed, with its reason and best figure, in
signoff/pending, which `make test` prints. In short: OTA1's common-mode start-up at ss_cold, the
path mismatch after trim at ss_cold (a misfit of the seeded decks there that grows with the die's
mismatch, not traced yet), the trim span at code 0 and the largest trim step as the bench reads it,
the model bench (the block simulations that fill the behavioural model's parameters) with the
model's rows and the agree bench, the model and logic faults, the model's sections of the
datasheet, the stab bench's start at one crossed corner, and CI's time, which holds the 60 minutes
on a fast run and not on a slow one.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file: leaf cells (bootsw, ota1, ota2, comparator, clkgen, res1_caps, trimbank) and the upper levels that benches include (res1, res2, quant, rione) |
| layout/ | the klayout.db script of the drawn cells (res1.py) and its parts: layers, MOS and MIM primitives, one drawing a cell |
| benches/ | plain ngspice decks, one per bench |
| rione/ | measurement code (demodulation, notch, settling, phase margin, common mode, path match), the ideal loop, the behavioural model (model.py), the production trim procedure (trim.py), the datasheet generator and the crossed-corner record |
| tests/ | unit tests of the measurement code; inputs the project wrote are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration of `make crossed` |
| doc/ | the design review table (design_review.rst) |
| docs/ | design guide, crossed corners, design notes (docs/notes/), attempts (docs/attempts/) and plots |
