# Datasheet plots

import os
import sys

import numpy as np

from rione import spectrum
from rione.modpost import TONE_HZ


def spectrum_plot(folder, target, label=""):
    """Hann-windowed spectrum of a whole-modulator record (bitstream.txt in a mod run folder)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    v = spectrum.check_levels(np.loadtxt(os.path.join(folder, "bitstream.txt")))
    window = np.hanning(v.size)
    power = np.abs(np.fft.rfft(v * window)) ** 2
    power /= (np.sum(window) / 2) ** 2
    frequency = np.fft.rfftfreq(v.size, 1 / spectrum.FS)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency / 1e6, 10 * np.log10(power + 1e-12), drawstyle="steps-mid", linewidth=1)
    axis.axvspan(7.6, 8.4, color="0.9")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_ylim(-80, 5)
    axis.set_xlim(0, 16)
    tone = spectrum.tone_dbfs(v, TONE_HZ)
    title = f"{v.size}-sample record, tone {tone:.2f} dBFS at {TONE_HZ / 1e6:g} MHz"
    axis.set_title(f"{title} ({label})" if label else title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv):
    if len(argv) not in (4, 5) or argv[1] != "spectrum":
        raise SystemExit("usage: python -m rione.plots spectrum RUN_FOLDER TARGET.png [LABEL]")
    spectrum_plot(argv[2], argv[3], argv[4] if len(argv) == 5 else "")


if __name__ == "__main__":
    main(sys.argv)
