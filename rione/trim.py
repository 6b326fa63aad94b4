# Production trim

import sys
from collections.abc import Mapping

import numpy as np

from rione.spectrum import FS, RecordError, check_levels, check_record, quadrature, tone_and_image

CODES = 32
DEFAULT_CODE = 16
TONE = 8.1875e6
LEAST = 1024
NEAREST = 125e3
FARTHEST = 400e3
CLEAR_DB = 20.0
TIE_DB = 0.1
GUARD_BINS = 3


class CaptureError(RecordError):
    """A capture, or a set of captures, that cannot choose a code."""


def image_dbc(v, f=TONE, fs=FS, window=np.hanning):
    """Image about fs/4 of the tone at f, in dB relative to that tone.

    v may be any real record, quantized or not. A record whose larger tone sits at fs/4 - (f - fs/4)
    reads positive: a tone 40 dB above the one at f reads +40 dBc.
    """
    v = check_record(v)
    weight = None if window is None else window(v.size)
    tone, image = tone_and_image(v, f, fs, weight)
    if tone == 0:
        raise CaptureError(f"nothing at {f / 1e6:g} MHz")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(image / tone)


def check_capture(v, f=TONE, fs=FS, window=np.hanning):
    """A capture fit to trim on, else CaptureError.

    A capture holds at least LEAST (1024) samples, all of them -1, 0 or +1 (a two-level capture holds
    -1 and +1 only). The tone f lies 125 to 400 kHz from fs/4, and in the capture it stands at least
    CLEAR_DB (20 dB) above every other bin of the band within 400 kHz of fs/4, its own bins within
    three bins of f left out. A capture whose tone sits on the image side, at fs/4 - (f - fs/4), fails.
    """
    try:
        v = check_record(v, least=LEAST)
        v = check_levels(v)
    except RecordError as error:
        raise CaptureError(str(error)) from error
    if not NEAREST <= abs(f - fs / 4) <= FARTHEST:
        raise CaptureError(f"tone at {f / 1e6:g} MHz is not 125 to 400 kHz from fs/4")

    # band of the baseband
    weight = np.ones(v.size) if window is None else window(v.size)
    scale = 2 / np.sum(weight)
    spectrum = scale * np.abs(np.fft.fft(weight * quadrature(v)))
    offset = np.fft.fftfreq(v.size, 1 / fs)
    others = (np.abs(offset) <= FARTHEST) & (np.abs(offset - (f - fs / 4)) > GUARD_BINS * fs / v.size)

    # tone against the rest
    tone, _ = tone_and_image(v, f, fs, weight)
    rest = np.max(spectrum[others])
    if tone == 0 or 20 * np.log10(tone / max(rest, 1e-300)) < CLEAR_DB:
        raise CaptureError(f"no tone at {f / 1e6:g} MHz at least {CLEAR_DB:g} dB above the rest of the band")
    return v


def choose(table, tolerance=TIE_DB):
    """The code of lowest image in a table {code: dBc}.

    Codes within tolerance (0.1 dB) of the lowest image are tied; of those the code nearest the
    untrimmed default 16 wins, then the lower code. The order of the table does not matter.
    """
    if not table:
        raise CaptureError("no capture")
    lowest = min(table.values())
    tied = [code for code in table if table[code] <= lowest + tolerance]
    return min(tied, key=lambda code: (abs(code - DEFAULT_CODE), code))


def trim(captures, f=TONE, fs=FS, window=np.hanning):
    """The chosen code and the image table {code: dBc} of captures {code: bitstream}.

    A list is taken as codes 0, 1, 2 and so on. Every capture must pass check_capture and all must
    have the same length; else CaptureError, never a code.
    """
    if not isinstance(captures, Mapping):
        captures = dict(enumerate(captures))
    if not captures:
        raise CaptureError("no capture")

    # captures
    checked = {}
    for code, v in captures.items():
        if code not in range(CODES):
            raise CaptureError(f"trim code {code} is not one of 0..{CODES - 1}")
        try:
            checked[code] = check_capture(v, f, fs, window)
        except CaptureError as error:
            raise CaptureError(f"code {code}: {error}") from error
    lengths = {v.size for v in checked.values()}
    if len(lengths) > 1:
        raise CaptureError(f"captures of unequal length: {sorted(lengths)} samples")

    # image by code
    table = {code: image_dbc(checked[code], f, fs, window) for code in sorted(checked)}
    return choose(table), table


def main(argv):
    """Reads one capture a row (code 0 first) from a .npy or text file and prints the table and code."""
    if len(argv) not in (1, 2):
        raise SystemExit("usage: python -m rione.trim captures.npy|captures.txt [tone_hz]")
    path = argv[0]
    rows = np.load(path) if path.endswith(".npy") else np.loadtxt(path, ndmin=2)
    f = float(argv[1]) if len(argv) > 1 else TONE
    code, table = trim(list(rows), f)
    for each, dbc in table.items():
        print(f"code {each:2d}  image {dbc:7.2f} dBc")
    print(f"trim_code {code}")
    return code


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CaptureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
