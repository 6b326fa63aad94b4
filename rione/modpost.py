# Whole-modulator record

import os
import sys

import numpy as np

from rione import spectrum
from rione.waveform import WaveformError, crossings, largest_magnitude, read_table, sample

TONE_HZ = 8.25e6
PERIOD = 1 / spectrum.FS
RECORD_START = 2e-6 + 32 * PERIOD
RECORD_LENGTH = 128
END_OF_PHASE = 0.5e-9

COLUMNS = ["time", "v(clk)", "v(dp)", "v(dn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]


def levels(dp, dn, threshold):
    """Quantizer output v = dp - dn; both high at once is no code."""
    up = np.asarray(dp) > threshold
    down = np.asarray(dn) > threshold
    if np.any(up & down):
        raise WaveformError("dp and dn are both high: no quantizer code")
    return up.astype(float) - down.astype(float)


def record(table, start=RECORD_START, length=RECORD_LENGTH):
    """Codes at the falling clk edges and states at the ends of the phases, over the record."""
    time = table["time"]
    clock = table["v(clk)"]
    threshold = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 1.0:
        raise WaveformError("the clock does not swing")
    rising = crossings(time, clock, threshold, rising=True)
    rising = rising[rising >= start - END_OF_PHASE]
    if rising.size < length + 1:
        raise WaveformError(f"{rising.size} rising clk edges after the record start, {length + 1} needed")
    falling = crossings(time, clock, threshold, rising=False)
    ends = rising[1:length + 1] - END_OF_PHASE
    decisions = np.array([falling[falling > edge][0] for edge in rising[:length]])
    v = levels(sample(time, table["v(dp)"], decisions), sample(time, table["v(dn)"], decisions), threshold)
    x1 = sample(time, table["v(xdut.x1p)"], ends) - sample(time, table["v(xdut.x1n)"], ends)
    x2 = sample(time, table["v(xdut.x2p)"], ends) - sample(time, table["v(xdut.x2n)"], ends)
    return v, x1, x2


def figures(v, x1, x2, tone_hz=TONE_HZ):
    return {
        "tone_dbfs": spectrum.tone_dbfs(spectrum.check_levels(v), tone_hz),
        "notch_db": spectrum.notch_db(v, tone_hz),
        "swing1_v": largest_magnitude(x1),
        "swing2_v": largest_magnitude(x2),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("modpost: no run folder (SIGNOFF_DIR or an argument)")
    table = read_table(os.path.join(folder, "mod.dat"), COLUMNS)
    v, x1, x2 = record(table)
    np.savetxt(os.path.join(folder, "bitstream.txt"), v, fmt="%d")
    for name, value in figures(v, x1, x2).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, spectrum.RecordError) as error:
        print(f"modpost: {error}", file=sys.stderr)
        sys.exit(1)
