# Model against transistors

import numpy as np
import pytest

from rione import agree, loop, modpost, spectrum

LENGTH = modpost.RECORD_LENGTH


def ideal_record(level_dbfs):
    u = loop.sine(10 ** (level_dbfs / 20), agree.TONE_HZ, agree.RECORD_START + LENGTH)
    v, _, _ = loop.run(u)
    return v[agree.RECORD_START:]


def test_known_difference_and_its_sign():
    print("ideal loop at -6 and -8 dBFS, 128 samples: the difference reads 2 dB within 0.6 dB, "
          "signed by which record is the model's, its magnitude the same both ways")
    high, low = ideal_record(-6), ideal_record(-8)
    forward = agree.figures(high, low)
    backward = agree.figures(low, high)
    print(f"model -6 against circuit -8: {forward['delta_signed_db']:+.2f} dB; swapped: "
          f"{backward['delta_signed_db']:+.2f} dB")
    assert forward["delta_signed_db"] == pytest.approx(2.0, abs=0.6)
    assert backward["delta_signed_db"] == pytest.approx(-forward["delta_signed_db"], abs=1e-12)
    assert forward["delta_db"] == backward["delta_db"] == pytest.approx(abs(forward["delta_signed_db"]))
    same = agree.figures(high, high)
    assert same["delta_db"] == 0.0
    assert same["notch_model_db"] == same["notch_circuit_db"] > 10


def test_garbled_or_short_records_fail():
    print("a level of 2, a record of 127 samples, a NaN: errors, never a figure")
    good = ideal_record(-6)
    bad = good.copy()
    bad[3] = 2.0
    with pytest.raises(spectrum.RecordError):
        agree.figures(bad, good)
    with pytest.raises(spectrum.RecordError):
        agree.figures(good, good[:-1])
    broken = good.copy()
    broken[0] = np.nan
    with pytest.raises(spectrum.RecordError):
        agree.figures(good, broken)
