# Rione-trim

Rione-trim is a hard macro for the receiver of a wearable patch radio. It is a fourth-order bandpass
switched-capacitor sigma-delta modulator on SKY130 that digitizes an 8 MHz IF at 32 MS/s over an
800 kHz band (7.6 to 8.4 MHz), with a production trim of the mismatch between its even and odd
sampling paths. Every delay of a second-order loop is replaced by -z^-2, so the noise-transfer zeros
sit at fs/4, and each two-delay resonator shares one OTA between the even and odd samples at 16 MHz
each. A three-level quantizer (two StrongARM comparators at +-0.1 V) closes the loop through an
inherently linear three-level DAC. A 5-bit bridged MIM bank on the first resonator's odd input
capacitor trims the even/odd gain mismatch that would otherwise leave an image of the tone mirrored
about fs/4. A behavioural model of the loop, filled on each die from the first resonator's own
transfers, runs the production trim and gives the image and the peak SNDR after trim.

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
give the worst of 8 fixed seeds. The model's rows come from the behavioural model, filled on each die
by the match bench's own transfers of that die (its noise is an estimate from .noise). Rows that are
not met stand in signoff/pending with their reason.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | from | state |
|---|---|---|---|---|---|---|---|---|
| pm_ota1 | stab.pm1_deg | >= 60 deg | 78.4 | 68.1 | 77.3 | 76.9 | extracted OTA1 | met |
| pm_ota2 | stab.pm2_deg | >= 60 deg | 85.7 | 84.8 | 86.4 | 85.5 | schematic OTA2 | met |
| cmfb_ota1 | startup.cm1_err_mv | <= 25 mV | 16.8 | 15.4 | 14.1 | 20.9 | extracted OTA1 | met |
| cmfb_ota2 | startup.cm2_err_mv | <= 25 mV | 13.8 | 21.6 | 17.0 | 16.8 | schematic OTA2 | met |
| settle | settle.ts_ns | <= 25 ns | 6.20 | 6.71 | 7.90 | 5.09 | extracted OTA1 on the settle bench's one-path stand-in | met |
| notch | mod.notch_db | >= 10 dB at tt | 24.7 | | | | extracted first resonator | met |
| tone | mod.tone_dbfs | -7 to -5 dBFS | -5.84 | -5.92 | -5.98 | -5.90 | extracted first resonator | met |
| swing_res1 | mod.swing1_v | <= 0.5 V | 0.322 | 0.379 | 0.376 | 0.355 | extracted first resonator, one record | met |
| swing_res2 | mod.swing2_v | <= 0.5 V | 0.317 | 0.339 | 0.349 | 0.339 | extracted first resonator, one record | met |
| power | mod.power_mw | <= 9 mW at tt | 1.75 | | | | extracted first resonator | met |
| match_after | match.mis_after_pct | <= 0.1%, 8 seeds | 0.055 | 0.059 | 0.053 | 0.043 | extracted first resonator | met |
| match_before (printed) | match.mis_before_pct | printed | 0.226 | 0.220 | 0.212 | 0.227 | extracted first resonator | printed |
| drift (printed, no row) | match.drift_max_pct | budget 0.04% | 0 | 0.043 (0.047 nominal) | 0.042 (0.044 nominal) | 0.015 (0.030 nominal) | extracted first resonator | over the budget at ss |
| trim_low | match.span_lo_pct | <= -1.5% | -1.492 | -1.490 | -1.489 | -1.493 | extracted, nominal | missed (pending) |
| trim_high | match.span_hi_pct | >= 1.5% | 1.516 | 1.516 | 1.519 | 1.517 | extracted, nominal | met |
| trim_step | match.step_max_pct | <= 0.1% | 0.0987 | 0.0996 | 0.0991 | 0.0981 | extracted, nominal | met |
| trim_monotonic | match.step_min_pct | >= 0% | 0.0963 | 0.0959 | 0.0963 | 0.0960 | extracted, nominal | met |
| image_after | match.image_after_dbc | <= -58 dBc, 8 seeds | -64.4 | -67.3 | -70.8 | -66.9 | model | met |
| image_before (printed) | match.image_before_dbc | printed | -58.6 | -59.3 | -59.5 | -58.7 | model | printed |
| sndr | match.sndr_db | >= 52 dB, 8 seeds | 56.4 | 57.2 | 57.3 | 56.9 | model | met |
| sndr_stretch (printed) | match.sndr_db | >= 55 dB | 56.4 | 57.2 | 57.3 | 56.9 | model | stretch, met |
| agree | agree.delta_db | <= 1 dB at tt | 0.14 | | | | model against extracted first resonator | met |

The settle figures are measured on the settle bench's one-path stand-in (benches/settle.sp: the
extracted OTA with bench transmission gates and fixed capacitors, driven by ideal pulse phases); the
resonator's own switches, clock generator and loads are not in this figure, and settle more slowly.
The swing figures are each the largest of one 128-cycle record, which follows the loop's path: the
same mod deck at a 0.2 ns step read 0.419 V (swing_res1) and 0.445 V (swing_res2) at tt with the
first resonator extracted, in `signoff run signoff/rione.toml` of the clean-clone CI run of commit
489a2f7, an earlier state of the circuit (benches/mod.sp).

The project's own rows carry the planted faults:

| project row | figure | limit | corners | value | from | state |
|---|---|---|---|---|---|---|
| skew_image | skew.image_skew_dbc | <= -70 dBc | tt | -89.7 (skew -0.03 ps) | model, skew of the clkgen schematic | met |
| quant_levels | quant.wrong_levels | 0 | tt | 0 | schematic | met |
| pm_ota2_at_tt | stab.pm2_deg | >= 60 deg | tt | 85.7 | schematic OTA2 | met |

Every figure of the two tables above comes from `signoff run signoff/rione.toml` in the clean-clone
`.ci/run` of commit a55157f (the pending list, the documents and the datasheet were written from that run and committed
after it), with the first resonator's OTA, capacitor array and trim bank simulated from their
extracted layout. The match figures are the worst of 8 seeds, except the trim rows, which are the
nominal circuit's; the trim rows come from a sweep of all 32 codes at the corner's own supply and
temperature, two visits a code, in Gray order in two decks of 20 codes side by side (codes 0-15 and
24-27, and their complements), joined by one bank model, with a known 0.1% step of the odd path's
input read in the same fit (0.0992-0.1006%; docs/notes/match-sweep-sign-order.md). The match bench
also prints each path's summing-plate error as each sampling ends (plate_even_uv, plate_odd_uv):
0.3-4.1 uV on every die.

The one row not met is trim_low: the trim's span is wide enough (3.006-3.008%) but the loop centres
at code 15.35-15.38 where both span rows need 15.46-15.54 (R21 in docs/design.md, four attempts in
docs/attempts/trim-span-extracted.md).

The model's production trim picked the match bench's code on 32 of the 36 dies; on the nominal
circuit and seed 7 at ss_cold and at ss_hot it picked 16 where the match bench picked 15. The model's peak SNDR lies 0 to 2 dB
below the ideal loop's 58.7 dB: the .noise estimate adds 113-137 uV rms a transfer on x1 and
329-395 uV on x2, and the comparators of a seeded die trip up to 18 mV from +-0.1 V (within 0.7 mV on
the nominal circuit). The model takes one -x(n) coefficient for both paths, since the match decks do
not resolve the paths' difference (R34, docs/notes/model-kept-state-per-path.md).

Three planted faults are caught, each on a short run at tt: the second OTA's cascodes at L = 3.5 um
(tests/faults/ota2_cascode_length.patch) by pm_ota2_at_tt, where the stab bench withholds the margin;
the nmos of ea's final driver at a quarter of its width (tests/faults/clkgen_weak_edge.patch, about
100 ps of even/odd skew, -51.7 dBc in the model on an earlier scratch run of the patched copy) by
skew_image; and the even path register of the quantizer loaded in the odd phase
(tests/faults/quant_register_phase.patch, 16 wrong levels on an earlier scratch run) by quant_levels.
The CI run's faults check took 75 s for the three.

The drawn cells' own configurations judge zero DRC errors (KLayout and Magic), an LVS match and their
row on the extraction:

| configuration | cell | DRC (KLayout, Magic) | LVS | row | tt | ss_cold | ss_hot | ff_cold | area |
|---|---|---|---|---|---|---|---|---|---|
| signoff/ota1.toml | ota1 | 0 errors | match | settle_extracted, <= 25 ns (one-path stand-in, as settle) | 6.20 | 6.71 | 7.90 | 5.09 | 10482 um^2 |
| signoff/res1_caps.toml | res1_caps | 0 errors | match | caps_centre (project row), within +-0.02% | -0.0000024 | -0.0000020 | -0.0000020 | -0.0000030 | 20383 um^2 |
| signoff/trimbank.toml | trimbank | 0 errors | match | bank_step, <= 0.1% | 0.09969 | 0.09963 | 0.09962 | 0.09994 | 1819 um^2 |

Each verdict is SIGNOFF PASS (the same CI run, extracted). The layout fault (the array's column
order with one entry typed wrong, tests/faults/res1_caps_column_order.patch) is caught by LVS.
signoff/res1_caps.toml also prints the stretch row caps_ratio (-0.0000020 to -0.0000030%, extracted),
whose locked row gives the reason that the capacitor deck uses no supply.

![Spectrum of the 128-cycle record](docs/plots/spectrum_tt.png)

The spectrum is the Hann-windowed record of the whole modulator at tt from the same run, with the
first resonator extracted (`python -m rione.plots spectrum build/signoff/rione/spec/mod/tt
docs/plots/spectrum_tt.png`).

![Model spectrum after trim](docs/plots/datasheet_model_spectrum.png)

The model's spectrum after trim is the nominal die at tt at the model's code 15, an 8192-sample Hann
record of a -6 dBFS tone at 8.1875 MHz, from the model.json of the same run's match bench at tt
(model, drawn by `make datasheet`).

The datasheet (docs/datasheet.md, generated by `make datasheet` from the same run) gives the pins,
operating conditions, the trim procedure as an application note, every figure at each corner and the
model's curves. `make sweep` records the model's SNDR against input level from -60 to +3 dBFS for the
nominal die at tt and the worst die of the run (tt, seed 7) in docs/sweep-sndr.md.

![Layout of the first resonator's OTA](docs/plots/layout_ota1.png)

The layouts are drawn by layout/res1.py (`make plots`); the pictures are rendered from the GDS.
Crossed corners (slow and cold at the high supply, fast and hot at the low supply, sf, fs, and
passives against transistors) are recorded in docs/crossed.md: every block meets its rule there.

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
    make sweep    # the model's SNDR against input level from the last sign-off run (docs/sweep-sndr.md)

The match bench (rione/match.py) measures both paths of the first resonator on each die and fills
the behavioural model (rione/model.py) from the same transfers (rione/fill.py): the gains of each
path and the odd path's gain by code, OTA1's settling and the sampling skew from the match decks,
and the comparators' offsets, OTA2's transfer and a .noise estimate from short decks
(rione/blocks.py). Right after the 27 C search, the production trim (rione/trim.py) runs on the
model's bitstreams at all 32 codes and picks the model's code; the corner deck holds the match code,
the model's code and 16. Both choices give a tie to the code nearest 16, then to the lower code. The
bench prints trim_code and model_code, the model's rows and its parameters, and writes model.json
into its run folder (docs/design.md, Behavioural model). `signoff sim signoff/rione.toml blocks
--corner C` prints the short decks' figures alone.

`make test` is what `.ci/run` calls. It installs its Python packages (requirements.txt) into
build/venv, draws the layouts, runs `signoff run` on every configuration in signoff/ and prints each
one's wall and CPU time, runs the benches that print figures without locked rows (`make blocks`:
bootsw, clkgen and quant at their hardest corners) beside the unit tests, prints signoff/pending and
the total wall and CPU time. The drawn cells' configurations, the block benches and the unit tests
run beside signoff/rione.toml, whose benches take most of the time.

The clean-clone `.ci/run` of commit a55157f, the last change of code, with an empty HOME and the
locked files beside the clone (lock check passed), took 1331 s on 8 cores (22.2 minutes; 9940 s of
CPU in all; signoff/rione.toml 1331 s wall and 9233 s of user CPU, its spec check 1256 s and the
three faults 75 s; signoff/ota1.toml 175 s, res1_caps.toml 17 s, trimbank.toml 19 s; 183 unit tests
passed; exit 0). The run of commit f03aee8 before it took 1498 s and gave every transistor figure the
same; a55157f added the summing plates' pmos to the noise deck, which moved the seeded dies' noise
estimate by about 0.1 uV and with it the model's image after trim by up to 6.2 dB on dies whose image
lies below -75 dBc, where the record's noise sets it (0.6 dB at most on each corner's worst die), and
its SNDR by up to 1.0 dB. The run of commit 833eaf7, with the
former threshold ladder, took 1619 s and failed on swing_res2 at tt (0.5115 V, R35 of the review
table). The drawn cells' configurations, whose work did not change, took 0.70-0.76 times the CPU of
the clean-clone run of commit de711f0 (2218 s, 16460 s of CPU), so this machine ran about 1.35 times
as fast. Earlier clean-clone runs on the same kind of machine took 1.6 to 1.75 times the CPU of
de711f0's run for the same work; at that speed this work would take about 3000-3600 s, so CI's time
stays listed in signoff/pending (ci:time).
The 36 match runs take about half of that CPU, the whole modulator (mod, startup and agree) about a
third; the time steps and solver options of these benches were each checked against the run they
replaced (docs/notes/ci-time-step-and-bypass.md, docs/notes/match-cpu-trtol.md), and the nominal runs'
32-code sweeps run as two decks side by side (docs/notes/ci-time-split-sweep.md).

## Open items

Everything that is not met is listed, with its reason and best figure, in signoff/pending, which
`make test` prints; every part of the specification is built. In short: the trim span at code 0
(trim_low, four recorded attempts in docs/attempts/), whose centre the bench reads 0.1 code low with
a reading that two methods give 0.14 code apart; and CI's time on a slow machine. The review table
(doc/design_review.rst) also keeps open the paths' -x(n) coefficient in the model (R34); the drift of
the seeded dies between 27 C and the ss corners reads up to 0.043% against the plan's 0.04% (printed,
no row).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file: leaf cells (bootsw, ota1, ota2, comparator, clkgen, res1_caps, trimbank) and the upper levels that benches include (res1, res2, quant, rione) |
| layout/ | the klayout.db script of the drawn cells (res1.py) and its parts: layers, MOS and MIM primitives, one drawing a cell |
| benches/ | plain ngspice decks, one per bench, and the model's short decks (comparator trip, OTA2 transfer, noise) |
| rione/ | measurement code (demodulation, notch, settling, phase margin, common mode, path match, sampling skew), the ideal loop, the behavioural model (model.py), its parameters from the match bench (fill.py) and short decks (blocks.py), the agreement bench (agree.py), the production trim procedure (trim.py), the datasheet and sweep generators and the crossed-corner record |
| tests/ | unit tests of the measurement code; inputs the project wrote are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration of `make crossed` |
| doc/ | the design review table (design_review.rst) |
| docs/ | design guide, crossed corners, design notes (docs/notes/), attempts (docs/attempts/) and plots |
