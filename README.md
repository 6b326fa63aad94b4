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

Figures from `make test` (that is, `signoff run signoff/rione.toml`) on this commit's files, every
one on the schematic (transistor-level netlists with junction areas and estimated wire loads, no
layout yet). Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold
(1.89 V, -20 C). Mismatch rows give the worst of 8 fixed seeds. Rows that are not met stand in
signoff/pending with their reason.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|---|
| pm_ota1 | stab.pm1_deg | >= 60 deg | 77.9 | 69.0 | 78.1 | 77.7 | met |
| pm_ota2 | stab.pm2_deg | >= 60 deg | 85.7 | 84.8 | 86.4 | 85.5 | met |
| cmfb_ota1 | startup.cm1_err_mv | <= 25 mV | 14.8 | 31.5 | 20.4 | 18.9 | missed at ss_cold |
| cmfb_ota2 | startup.cm2_err_mv | <= 25 mV | 13.6 | 21.4 | 16.9 | 16.1 | met |
| settle | settle.ts_ns | <= 25 ns | 5.39 | 4.90 | 6.05 | 4.87 | met (schematic; extracted once drawn) |
| notch | mod.notch_db | >= 10 dB at tt | 28.5 | 24.0 | 33.4 | 25.0 | met |
| tone | mod.tone_dbfs | -7 to -5 dBFS | -6.13 | -5.78 | -5.94 | -5.79 | met |
| swing_res1 | mod.swing1_v | <= 0.5 V | 0.412 | 0.445 | 0.442 | 0.410 | met |
| swing_res2 | mod.swing2_v | <= 0.5 V | 0.420 | 0.456 | 0.452 | 0.431 | met |
| power | mod.power_mw | <= 9 mW at tt | 1.64 | 1.49 | 1.58 | 1.70 | met |
| match_after | match.mis_after_pct | <= 0.1% | 0.035 | 0.28 (4 of 8 seeds gave no value) | 0.008 (7 of 8 seeds gave no value: gmin fallback) | 0.059 | open |
| match_before (printed) | match.mis_before_pct | printed | 0.151 | 1.14 | 0.098 (one seed) | 0.140 | printed |
| trim_low | match.span_lo_pct | <= -1.5% | -1.512 | -1.463 | no value | -1.521 | missed at ss_cold |
| trim_high | match.span_hi_pct | >= 1.5% | 1.542 | 1.506 | no value | 1.529 | met where measured |
| trim_step | match.step_max_pct | <= 0.1% | 0.1009 | 0.1020 | no value | 0.1012 | missed |
| trim_monotonic | match.step_min_pct | >= 0% | 0.0969 | 0.0925 | no value | 0.0953 | met where measured |
| image_after, image_before, sndr, sndr_stretch | model.* | -58 dBc, 52 dB (55 stretch) | | | | | model not built |
| agree | agree.delta_db | <= 1 dB at tt | | | | | model not built |

![Spectrum of the 128-cycle record](docs/plots/spectrum_tt.png)

The spectrum is the Hann-windowed record of the whole modulator in transistors at tt, from the run
above (`python -m rione.plots spectrum build/signoff/rione/spec/mod/tt docs/plots/spectrum_tt.png`).
The ideal loop of the same equations (rione/loop.py) reads -6.08 dBFS and a 23 dB notch on its own
128-sample record, and a peak SQNR of about 58 dB on an 8192-sample record; these are checks of the
measurement code, not figures of the circuit.

## Use

You need ngspice 45, Python 3 with venv, GNU make, the sky130A PDK under `$PDK_ROOT`, and the
`signoff` command, which is the project's sign-off: it runs every bench of `signoff/rione.toml` at
the locked corners and holds each figure to the specification's locked limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending` with its reason.

    make demo     # the whole modulator in transistors at tt, and build/demo/spectrum.png of its record
    make test     # CI: every configuration in signoff/ whole, the unit tests, then signoff/pending
    make sim BENCH=stab CORNER=ss_hot    # one bench at one corner while designing

`make demo` takes about 12 minutes of one core. `make test` is what `.ci/run` calls; it installs its
Python packages (requirements.txt) into build/venv, runs `signoff run` on every configuration in
signoff/, runs the benches that print figures without locked rows (`make blocks`: bootsw, clkgen and
quant at their hardest corners), runs the unit tests, prints signoff/pending and the time it took.
On 8 cores a clean clone's `.ci/run` took 58 minutes (3495 s, of which 3014 s for the spec check),
against an aim of 30: the
match bench alone is 36 ngspice runs of 4 to 8 minutes each (4 corners, the nominal circuit and 8
seeds), and the startup bench runs the whole modulator twice at every corner.

## Open items

Everything that is not met or not built yet is listed, with its reason and best figure, in
signoff/pending, which `make test` prints. In short: OTA1's common-mode start-up at ss_cold, the
match bench's seeded runs at ss_cold and ss_hot and the trim step, the behavioural model and its
rows, the layout of the first resonator, and the planted faults.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file: leaf cells (bootsw, ota1, ota2, comparator, clkgen, res1_caps, trimbank) and the upper levels that benches include (res1, res2, quant, rione) |
| benches/ | plain ngspice decks, one per bench of signoff/rione.toml |
| rione/ | measurement code (demodulation, notch, settling, phase margin, common mode, path match) and the ideal loop |
| tests/ | unit tests of the measurement code; inputs the project wrote are in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design guide, review table, design notes (docs/notes/) and attempts (docs/attempts/) |
