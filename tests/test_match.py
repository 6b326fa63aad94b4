# Path match measurement

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rione import match, trim

CASES = Path(__file__).parent / "cases"


def synthetic_path(k_plus, k_minus, c_plus, c_minus, b, gains, m=0.0, p=0.0, q=0.0, count=40, seed=3):
    """States of one path from the transfer equation, with inputs, DAC levels and the other path's
    outputs drawn at random."""
    generator = np.random.default_rng(seed)
    names = list(gains)
    states, others, inputs, levels, signs, groups = [0.0], [0.0], [0.0], [0.0], ["+"], [names[0]]
    for j in range(1, count):
        sign = "+" if j % 2 == 0 else "-"
        group = names[(j * len(names)) // count]
        u = float(generator.uniform(-1, 1))
        v = int(generator.integers(-1, 2))
        y = float(generator.uniform(-0.3, 0.3))
        k, c = (k_plus, c_plus) if sign == "+" else (k_minus, c_minus)
        states.append(-k * states[-1] + m * y - gains[group] * u + b * v + p * inputs[-1] + q * levels[-1] + c)
        others.append(y)
        inputs.append(u)
        levels.append(v)
        signs.append(sign)
        groups.append(group)
    return states, others, inputs, levels, signs, groups


def test_fit_recovers_known_coefficients():
    print("fit of a synthetic path with two codes")
    data = synthetic_path(0.9995, 0.9990, 2e-4, -3e-4, 0.2, {0: 0.19, 31: 0.21})
    result = match.fit_path(*data)
    assert result["k"]["+"] == pytest.approx(0.9995, abs=1e-9)
    assert result["k"]["-"] == pytest.approx(0.9990, abs=1e-9)
    assert result["c"]["+"] == pytest.approx(2e-4, abs=1e-9)
    assert result["c"]["-"] == pytest.approx(-3e-4, abs=1e-9)
    assert result["b"] == pytest.approx(0.2, rel=1e-9)
    assert result["a"][0] == pytest.approx(0.19, rel=1e-9)
    assert result["a"][31] == pytest.approx(0.21, rel=1e-9)
    assert result["rms"] < 1e-12


def test_fit_separates_the_previous_phase_and_packet():
    print("the other path's output and the previous packet, each with its sign")
    data = synthetic_path(1.008, 1.008, 0.0, 0.0, 0.2, {0: 0.2, 1: 0.21}, m=-0.007, p=6e-6, q=-5e-5)
    result = match.fit_path(*data)
    assert result["m"] == pytest.approx(-0.007, abs=1e-9)
    assert result["p"] == pytest.approx(6e-6, abs=1e-10)
    assert result["q"] == pytest.approx(-5e-5, abs=1e-10)
    assert result["k"]["+"] == pytest.approx(1.008, abs=1e-9)
    assert result["a"][1] / result["b"] == pytest.approx(1.05, rel=1e-9)


def test_fit_keeps_the_input_sign():
    print("an inverting input gives a positive coefficient, a non-inverting one a negative")
    data = synthetic_path(1.0, 1.0, 0.0, 0.0, 0.2, {"even": 0.2})
    assert match.fit_path(*data)["a"]["even"] == pytest.approx(0.2, rel=1e-9)
    data = synthetic_path(1.0, 1.0, 0.0, 0.0, 0.2, {"even": -0.2})
    assert match.fit_path(*data)["a"]["even"] == pytest.approx(-0.2, rel=1e-9)


def test_fit_rejects_a_reversed_dac():
    print("a DAC that moves the state the wrong way is an error")
    data = synthetic_path(1.0, 1.0, 0.0, 0.0, -0.2, {"even": 0.2})
    with pytest.raises(match.MatchError):
        match.fit_path(*data)


def test_fit_rejects_short_or_broken_records():
    print("too few visits, unequal lists and non-finite states are errors")
    states, others, inputs, levels, signs, groups = synthetic_path(1.0, 1.0, 0.0, 0.0, 0.2, {"even": 0.2})
    with pytest.raises(match.MatchError):
        match.fit_path(states[:5], others[:5], inputs[:5], levels[:5], signs[:5], groups[:5])
    with pytest.raises(match.MatchError):
        match.fit_path(states, others, inputs[:-1], levels, signs, groups)
    others[9] = float("nan")
    with pytest.raises(match.MatchError):
        match.fit_path(states, others, inputs, levels, signs, groups)
    others[9] = 0.0
    states[7] = float("nan")
    with pytest.raises(match.MatchError):
        match.fit_path(states, others, inputs, levels, signs, groups)


def test_fit_needs_every_coefficient():
    print("a record without DAC visits cannot give G")
    states, others, inputs, levels, signs, groups = synthetic_path(1.0, 1.0, 0.0, 0.0, 0.2, {"even": 0.2})
    levels = [0] * len(levels)
    states = [0.0]
    for j in range(1, len(inputs)):
        states.append(-states[-1] - 0.2 * inputs[j])
    with pytest.raises(match.MatchError):
        match.fit_path(states, others, inputs, levels, signs, groups)


def test_mismatch_known_values_and_sign():
    print("G_odd/G_even - 1 in percent, both orders")
    assert match.mismatch_pct(1.001, 1.0) == pytest.approx(0.1, abs=1e-9)
    assert match.mismatch_pct(1.0, 1.001) == pytest.approx(-0.0999001, abs=1e-6)
    assert match.mismatch_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(match.MatchError):
        match.mismatch_pct(1.0, 0.0)
    with pytest.raises(match.MatchError):
        match.mismatch_pct(float("nan"), 1.0)


def test_best_code_picks_least_magnitude_in_both_orders():
    print("least |mismatch| wins whichever code holds it; of equal ones the code nearest 16, then the lower, "
          "as the model's production trim chooses")
    assert match.best_code({3: 0.02, 4: -0.01}) == 4
    assert match.best_code({3: -0.01, 4: 0.02}) == 3
    assert match.best_code({5: 0.03, 6: -0.03}) == 6
    assert match.best_code({6: -0.03, 5: 0.03}) == 6
    assert match.best_code({15: 0.03, 17: -0.03, 20: 0.5}) == 15
    assert match.best_code({17: -0.03, 15: 0.03}) == 15
    assert trim.choose({15: -70.0, 17: -70.0}) == match.best_code({15: 0.03, 17: -0.03}) == 15
    with pytest.raises(match.MatchError):
        match.best_code({})


def test_bank_mismatches_extend_the_bit_model_to_every_code():
    print("a0 = 0.985, w = 0.001 x 2^i against an even gain of 1: code c reads (c - 15) x 0.1%")
    fit = {"a0": 0.985, "w": [0.001 * 2 ** bit for bit in range(5)], "b": 1.0}
    found = match.bank_mismatches({3: 1.0, 20: 1.0}, fit)
    assert sorted(found) == list(range(32))
    for code in (0, 15, 16, 31):
        assert found[code] == pytest.approx((code - 15) * 0.1, abs=1e-9)
    with pytest.raises(match.MatchError):
        match.bank_mismatches({3: 1.0, 20: 1.001}, fit)
    with pytest.raises(match.MatchError):
        match.bank_mismatches({3: 1.0}, {"b": 1.0, "a": {3: 1.0}})


def test_span_and_steps():
    print("span and steps from a line with one uneven step")
    mismatches = {code: (code - 15.5) * 0.099 for code in range(32)}
    mismatches[20] += 0.004
    low, high, largest, smallest = match.span_and_steps(mismatches)
    assert low == pytest.approx(-1.5345)
    assert high == pytest.approx(1.5345)
    assert largest == pytest.approx(0.103)
    assert smallest == pytest.approx(0.095)
    del mismatches[7]
    with pytest.raises(match.MatchError):
        match.span_and_steps(mismatches)


def test_read_measures_forms_differences():
    print("differential state and input from the two sides")
    values = match.read_measures((CASES / "match_measures.log").read_text())
    assert values[("state", 4)] == pytest.approx(0.1)
    assert values[("input", 3)] == pytest.approx(0.5)
    assert values[("main", 4)] == pytest.approx(1.8)


def test_read_measures_rejects_garbled_and_missing_input():
    print("a garbled number or a lone side is an error")
    with pytest.raises(match.MatchError):
        match.read_measures((CASES / "match_measures_garbled.log").read_text())
    with pytest.raises(match.MatchError):
        match.read_measures("statep_4 = 1.0\n")


def test_phase_check_rejects_a_wrong_phase():
    print("a visit whose phase was low stops the bench")
    visits = match.plan([0])
    values = {}
    for visit in visits:
        values[("main", visit.phase)] = 1.8
        values[("signed", visit.phase)] = 1.8
    match.check_phases(visits, values, 1.8)
    values[("signed", 5)] = 0.0
    with pytest.raises(match.MatchError):
        match.check_phases(visits, values, 1.8)
    del values[("main", 2)]
    with pytest.raises(match.MatchError):
        match.check_phases(visits, values, 1.8)


def test_dac_gate_check_catches_a_gate_of_the_wrong_phase():
    print("the quantizer's DAC gates must hold each visit's level at the middle of its phase")
    visits = match.plan([3])
    values = {}
    for visit in visits:
        values[("main", visit.phase)] = 1.8
        values[("signed", visit.phase)] = 1.8
        values[("up", visit.phase)] = 1.8 if visit.v > 0 else 0.0
        values[("down", visit.phase)] = 1.8 if visit.v < 0 else 0.0
    match.check_phases(visits, values, 1.8)
    plus = next(visit for visit in visits if visit.v > 0)
    values[("up", plus.phase)], values[("down", plus.phase)] = 0.0, 1.8
    with pytest.raises(match.MatchError, match="wants DAC level 1"):
        match.check_phases(visits, values, 1.8)
    values[("up", plus.phase)], values[("down", plus.phase)] = 0.0, 0.0
    with pytest.raises(match.MatchError):
        match.check_phases(visits, values, 1.8)


def test_plan_alternates_paths_and_signs():
    print("E+, O+, E-, O-; input visits fire the DAC of their own sign; ideal states stay near zero")
    visits = match.plan([0, 31])
    assert [(v.path, v.sign) for v in visits[:4]] == [("even", "+"), ("odd", "+"), ("even", "-"), ("odd", "-")]
    for path in ("even", "odd"):
        state = 0.0
        for visit in [v for v in visits if v.path == path]:
            state = -state - 0.2 * (visit.u - visit.v)
            assert abs(state) < 0.25
    inputs = [v for v in visits if v.u != 0]
    assert {v.code for v in inputs} == {0, 31}
    assert all(v.v == np.sign(v.u) and abs(v.u) == match.INPUT_LEVEL for v in inputs)
    assert [v.v for v in inputs if v.path == "odd"] == [1, -1, -1, 1]
    segment = [v.v for v in visits if v.u == 0][2 * match.WARM_VISITS:]
    assert segment[0::2] != segment[1::2]
    with pytest.raises(match.MatchError):
        match.plan([])
    with pytest.raises(match.MatchError):
        match.plan([32])
    with pytest.raises(match.MatchError):
        match.plan([3], per_code=3)


def test_one_visit_a_code_takes_the_parity_sign():
    print("one visit a code: + for an even number of ones, - for an odd number")
    visits = [v for v in match.plan(list(range(32)), per_code=1) if v.path == "odd" and v.u != 0]
    assert [v.code for v in visits] == list(range(32))
    assert [v.v for v in visits[:8]] == [1, -1, -1, 1, -1, 1, 1, -1]
    assert match.parity(7) == 1 and match.parity(6) == 0


def sweep_values(weights, offset=-0.015, k=1.004, m=-0.007, q=3e-5, noise=0.0, extra=None, seed=2,
                 per_code=1, kick=0.0, codes=None, dac=0.2, drift=0.0, known=False, memory=0.0):
    """Measures of a sweep over all codes (or the given codes, in their order) from the transfer
    equation with a bank of known weights, the previous phase's output and the previous packet; kick
    (V a unit changed) lands on the odd path's first visit at a new code; dac is b of both paths;
    drift is a change of the odd path's gain from the first visit to the last, linear in time; known
    adds the known step's visits, which sample their scaled input; memory (V) is an offset of the odd
    path's input visits times the product of the signs of its two input visits before."""
    generator = np.random.default_rng(seed)
    visits = match.plan(list(range(32)) if codes is None else codes, per_code=per_code, known=known)
    values, state, level = {}, {"even": 0.0, "odd": 0.0}, {"even": 0, "odd": 0}
    previous = visits[1].code
    # the signs before the first code visit as a code of the other parity would have left them
    first = next(float(np.sign(visit.u)) for visit in visits if visit.path == "odd" and visit.u != 0)
    history = [-first, first]
    for visit in visits:
        other = state["odd" if visit.path == "even" else "even"]
        gain = 1.0
        change = 0.0
        if visit.path == "odd":
            gain += offset + float(np.dot(weights, match.bits_of(visit.code)))
            gain += drift * visit.phase / visits[-1].phase
            gain += (extra or {}).get(visit.code, 0.0) if visit.u != 0 else 0.0
            change = kick * sum(abs(a - b) * 2 ** bit for bit, (a, b) in
                                enumerate(zip(match.bits_of(visit.code), match.bits_of(previous))))
            previous = visit.code
            if visit.u != 0:
                change += memory * history[0] * history[1]
                history = [history[1], float(np.sign(visit.u))]
        c = 1e-3 if visit.sign == "+" else -2e-3
        sampled = visit.u * visit.scale
        state[visit.path] = (-k * state[visit.path] + m * other - dac * gain * sampled + dac * visit.v
                             + q * level[visit.path] + c + change + generator.normal(0.0, noise))
        level[visit.path] = visit.v
        values[("state", visit.phase)] = state[visit.path]
        values[("input", visit.phase - 1)] = sampled
    return visits, values


def test_bank_model_recovers_bit_weights():
    print("five weights and the offset from one visit a code; a doubled or reversed bit would show")
    weights = [0.00098, 0.00197, 0.00395, 0.0079, 0.0158]
    visits, values = sweep_values(weights)
    even, odd, fits = match.path_gains(visits, values, bits=True)
    mismatches = match.mismatches(even, odd)
    assert mismatches[0] == pytest.approx(-1.5, abs=1e-6)
    assert mismatches[31] == pytest.approx(-1.5 + 100 * sum(weights), abs=1e-6)
    found = [w / fits["odd"]["b"] for w in fits["odd"]["w"]]
    assert found == pytest.approx(weights, abs=1e-8)
    low, high, largest, smallest = match.span_and_steps(mismatches)
    assert largest == pytest.approx(100 * (weights[4] - sum(weights[:4])), abs=1e-6)
    assert smallest == pytest.approx(100 * weights[0], abs=1e-6)


def test_bank_model_leaves_a_bad_unit_in_the_raw_figures():
    print("a code off the superposition shows in its raw value and in the residual")
    weights = [0.001, 0.002, 0.004, 0.008, 0.016]
    visits, values = sweep_values(weights, extra={12: 0.0004})
    even, odd, fits = match.path_gains(visits, values, bits=True)
    fitted = match.mismatches(even, odd)
    raw = match.mismatches(even, fits["odd"]["raw"])
    assert raw[12] - raw[11] > fitted[12] - fitted[11] + 0.02
    assert max(abs(raw[code] - fitted[code]) for code in raw) == pytest.approx(
        abs(raw[12] - fitted[12]))


def test_settled_visits_leave_out_the_kick_of_a_code_change():
    print("a kick of 2 uV a changed unit on the first visit at each code: two visits a code, the second fitted")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    visits, values = sweep_values(weights, per_code=2, kick=2e-6)
    even, _, fits = match.path_gains(visits, values, bits=True, settled=True)
    low, high, largest, smallest = match.span_and_steps(match.bank_mismatches(even, fits["odd"]))
    print(f"settled: steps {smallest:.6f} to {largest:.6f}%")
    assert largest == pytest.approx(0.1, abs=1e-5)
    assert smallest == pytest.approx(0.1, abs=1e-5)
    even, _, fits = match.path_gains(visits, values, bits=True)
    low, high, largest, smallest = match.span_and_steps(match.bank_mismatches(even, fits["odd"]))
    print(f"every visit: steps {smallest:.5f} to {largest:.5f}%")
    assert largest - smallest > 0.003


def test_settled_fit_needs_two_visits_a_code():
    print("one visit a code leaves no visit after one at the same code")
    visits, values = sweep_values([0.001 * 2 ** bit for bit in range(5)])
    with pytest.raises(match.MatchError):
        match.path_gains(visits, values, bits=True, settled=True)


def bank_parts(weights, offset, shifts, parts=match.SWEEP_PARTS, extra=None):
    """Raw mismatch by code of each deck of a split sweep, in %, from known weights (fractions), with
    each deck off by its shift (in %)."""
    result = []
    for shift, codes in zip(shifts, parts):
        result.append({code: 100 * (offset + float(np.dot(weights, match.bits_of(code)))) + shift
                       + (extra or {}).get((len(result), code), 0.0) for code in codes})
    return result


def test_joint_bank_recovers_weights_and_the_decks_offset():
    print("two decks of a split sweep, the second 0.004% above the first: weights, span and offset")
    weights = [0.00098, 0.00197, 0.00395, 0.0079, 0.0158]
    bank = match.joint_bank(bank_parts(weights, -0.015, [-0.002, 0.002]))
    assert bank["weights"] == pytest.approx([100 * w for w in weights], abs=1e-9)
    assert bank["model"][0] == pytest.approx(-1.5, abs=1e-9)
    assert bank["model"][31] == pytest.approx(-1.5 + 100 * sum(weights), abs=1e-9)
    assert bank["offsets"][1] - bank["offsets"][0] == pytest.approx(0.004, abs=1e-9)
    assert bank["raw"][15] == pytest.approx(bank["model"][15], abs=1e-9)
    assert sorted(bank["raw"]) == list(range(32))
    assert bank["residual_max"] < 1e-9
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    assert largest == pytest.approx(100 * (weights[4] - sum(weights[:4])), abs=1e-9)
    assert smallest == pytest.approx(100 * weights[0], abs=1e-9)


def test_joint_bank_shows_a_bad_reading_of_either_deck():
    print("a reading 0.03% off, in the first deck and then in the second: the residual and the raw value show it")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    # code 20 is read by the second deck alone (24 is in both, whose raw value is the mean of the two)
    for deck, code in ((0, 9), (1, 20)):
        bank = match.joint_bank(bank_parts(weights, -0.0155, [0.0, 0.0], extra={(deck, code): 0.03}))
        assert bank["residual_max"] > 0.02
        assert bank["raw"][code] - bank["model"][code] > 0.02
        others = [abs(bank["raw"][c] - bank["model"][c]) for c in range(32) if c != code]
        assert max(others) < 0.01


def test_joint_bank_refuses_decks_it_cannot_join():
    print("one deck, decks with no common code, a NaN, or codes that leave a bit undetermined")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    with pytest.raises(match.MatchError):
        match.joint_bank(bank_parts(weights, -0.0155, [0.0], parts=[list(range(32))]))
    with pytest.raises(match.MatchError):
        match.joint_bank(bank_parts(weights, -0.0155, [0.0, 0.0], parts=[list(range(16)), list(range(16, 32))]))
    parts = bank_parts(weights, -0.0155, [0.0, 0.0])
    parts[1][20] = float("nan")
    with pytest.raises(match.MatchError):
        match.joint_bank(parts)
    with pytest.raises(match.MatchError):
        match.joint_bank(bank_parts(weights, -0.0155, [0.0, 0.0], parts=[[0, 1, 2, 3], [3, 4, 5, 6, 7]]))


def test_split_sweep_gives_the_known_step_through_its_two_decks():
    print("a 0.1% step within 0.002%, a kick of 2 uV a changed unit, two decks with DAC gains 0.02% apart, settled fits")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    raw = []
    for codes, dac in zip(match.SWEEP_PARTS, (0.2, 0.20004)):
        visits, values = sweep_values(weights, per_code=2, kick=2e-6, codes=codes, dac=dac)
        even, _, fits = match.path_gains(visits, values, bits=True, settled=True)
        raw.append(match.mismatches(even, fits["odd"]["raw"]))
    bank = match.joint_bank(raw)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"steps {smallest:.6f} to {largest:.6f}%, span {low:.5f} to {high:.5f}%")
    assert largest == pytest.approx(0.1, abs=0.002)
    assert smallest == pytest.approx(0.1, abs=0.002)
    # a deck of 17 codes keeps k and m of its first fit, which the kick moves: the steps read
    # 0.0990 to 0.1001% here; the kick moves the whole curve by about 0.001%, in one deck as well
    assert low == pytest.approx(-1.5, abs=0.002)
    assert high == pytest.approx(1.6, abs=0.002)


def split_sweep(parts, **options):
    """The joint bank model of a sweep run as the given decks, two visits a code, settled fits."""
    raw = []
    for codes in parts:
        visits, values = sweep_values([0.001 * 2 ** bit for bit in range(5)], per_code=2, codes=codes,
                                      **options)
        even, _, fits = match.path_gains(visits, values, bits=True, settled=True)
        raw.append(match.mismatches(even, fits["odd"]["raw"]))
    return match.joint_bank(raw)


def test_decks_up_and_down_cancel_a_gain_drift_after_reset():
    print("the odd gain drifts by 0.02% over each deck: the Gray deck and its complement keep the 0.1% step")
    bank = split_sweep(match.SWEEP_PARTS, drift=0.0002)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"Gray and complement: steps {smallest:.5f} to {largest:.5f}%, residual {bank['residual_max']:.5f}%")
    assert largest == pytest.approx(0.1, abs=2e-5)
    assert smallest == pytest.approx(0.1, abs=2e-5)
    assert bank["residual_max"] > 0.005  # the drift stays visible in the raw readings
    # both decks up: the drift adds about 0.02% / 17 codes to every step
    bank = split_sweep((list(range(0, 17)), list(range(15, 32))), drift=0.0002)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"both up: steps {smallest:.5f} to {largest:.5f}%, residual {bank['residual_max']:.5f}%")
    assert smallest > 0.1 + 5e-4


def test_mismatches_by_code():
    print("code by code, and both paths at the same codes")
    result = match.mismatches({0: 1.0, 31: 1.0}, {0: 0.985, 31: 1.015})
    assert result[0] == pytest.approx(-1.5)
    assert result[31] == pytest.approx(1.5)
    with pytest.raises(match.MatchError):
        match.mismatches({0: 1.0}, {0: 0.985, 31: 1.015})


def test_fit_takes_up_a_slow_offset_drift():
    print("a cubic settling of the offset leaves the coefficients unchanged")
    states, others, inputs, levels, signs, groups = synthetic_path(1.0, 1.0, 0.0, 0.0, 0.2, {0: 0.19, 1: 0.2})
    count = len(states)
    drifted = [0.0]
    for j in range(1, count):
        drift = 5e-5 * (j / (count - 1)) - 3e-5 * (j / (count - 1)) ** 3
        step = -drifted[-1] - {0: 0.19, 1: 0.2}[groups[j]] * inputs[j] + 0.2 * levels[j] + drift
        drifted.append(step)
    result = match.fit_path(drifted, others, inputs, levels, signs, groups)
    assert result["a"][0] == pytest.approx(0.19, rel=1e-9)
    assert result["a"][1] == pytest.approx(0.2, rel=1e-9)


def test_first_edge_finds_the_first_even_plus_phase():
    print("E+ found at the third phase after reset; a frame without E+ is an error")
    values = {f"frame{name}_{index}": 0.0 for name in ("e", "ep") for index in range(match.FRAME_SEARCH)}
    values["framee_1"] = 1.8
    values["framee_3"] = 1.8
    values["frameep_3"] = 1.8
    assert match.first_edge(values, 1.8) == match.RESET_EDGES + 3
    values["frameep_3"] = 0.0
    with pytest.raises(match.MatchError):
        match.first_edge(values, 1.8)
    del values["framee_0"]
    with pytest.raises(match.MatchError):
        match.first_edge(values, 1.8)


def echo_deck(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"* homotopy messages\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n"


def test_every_deck_refuses_a_homotopy_fallback(tmp_path):
    print("decks start from a reset with uic: a completed or failed gmin fallback stops the bench")
    text = echo_deck("Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed")
    with pytest.raises(match.MatchError):
        match.simulate("strict", text, tmp_path)
    text = echo_deck("Warning: Dynamic gmin stepping failed", "Warning: source stepping failed")
    with pytest.raises(match.MatchError):
        match.simulate("frame", text, tmp_path)


def test_clean_deck_passes(tmp_path):
    print("a deck with no warning gives its log")
    assert "all clear" in match.simulate("clean", echo_deck("all clear"), tmp_path)


def test_code_visits_give_a_known_step_within_a_thousandth_of_a_percent():
    print("a 0.1% step when the DAC-only visits read b 0.02% high, code visits at 0.75 uV rms (tt deck)")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    visits, values = sweep_values(weights, noise=0.75e-6)
    for visit in visits:
        if visit.u == 0 and visit.v != 0:
            values[("state", visit.phase)] += 40e-6 * visit.v
    even, _, fits = match.path_gains(visits, values, bits=True)
    found = match.bank_mismatches(even, fits["odd"])
    low, high, largest, smallest = match.span_and_steps(found)
    print(f"steps {smallest:.5f} to {largest:.5f}%, code visits {fits['odd']['rms'] * 1e6:.2f} uV rms")
    assert largest == pytest.approx(0.1, abs=0.001)
    assert smallest == pytest.approx(0.1, abs=0.001)
    assert fits["odd"]["rms"] < 2e-6


def odd_path(visits, values):
    """The odd path's lists for fit_path, as path_gains forms them."""
    own = [visit for visit in visits if visit.path == "odd"]
    states = [values[("state", visit.phase)] for visit in own]
    others = [values.get(("state", visit.phase - 1), 0.0) for visit in own]
    inputs = [values[("input", visit.phase - 1)] if visit.u != 0 else 0.0 for visit in own]
    levels = [visit.v * match.DAC_LEVEL for visit in own]
    return states, others, inputs, levels, [visit.sign for visit in own], [visit.code for visit in own]


def test_refined_fit_keeps_k_and_m_of_the_first_fit():
    print("k- set 0.001 off in the first fit: the refined fit keeps it, on 32 settled visits and on the 17 of a split deck")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    for codes in (list(range(32)), match.SWEEP_PARTS[0]):
        visits, values = sweep_values(weights, per_code=2, codes=codes, k=1.004)
        data = odd_path(visits, values)
        stage = match.fit_path(*data, bits=True)
        assert stage["k"]["-"] == pytest.approx(1.004, abs=1e-9)
        wrong = dict(stage, k={"+": stage["k"]["+"], "-": 1.005})
        result = match.refine_path(wrong, *data, bits=True, codes=data[5])
        assert result["k"]["-"] == 1.005
        assert result["m"] == stage["m"]


def test_refined_fit_needs_enough_code_visits():
    print("two code visits a path cannot refine two gains and the offsets")
    states = [0.0] * 14
    inputs = [0.0] * 12 + [1.0, -1.0]
    levels = [0.0] * 12 + [1.0, -1.0]
    stage = {"b": 0.2, "k": {"+": 1.0, "-": 1.0}, "m": 0.0, "rms": 1e-6}
    with pytest.raises(match.MatchError):
        match.refine_path(stage, states, states, inputs, levels, ["+", "-"] * 7, [0] * 12 + [5, 6])


def synthetic_dynamics(visits, tau=1.2e-9, skew=4e-12, steps=(0.2, -0.4, 0.0, 0.4, -0.2)):
    """Measures of a deck whose memory segment steps by steps and settles with tau, edges skewed."""
    values = {}
    for k in range(max(visit.phase for visit in visits) + 1):
        values[("state", k)] = 0.0
    start = 2 * match.WARM_VISITS
    level = 0.0
    for offset, step in enumerate(steps):
        k = start + offset
        values[("state", k - 1)] = level
        final = level + step
        values[("state", k)] = final
        for index, time in enumerate(match.fill.SETTLE_TIMES):
            rest = step * np.exp(-max(time - 2e-9, 0.0) / tau)
            values[("settlep", k, index)] = 0.9 + (final - rest) / 2
            values[("settlen", k, index)] = 0.9 - (final - rest) / 2
        level = final
    for k in match.edge_phases(visits):
        fall = match.phase_start(k + 1) - 0.5e-9 + (skew if k % 2 == 0 else 0.0)
        values[("falloa" if k % 2 == 1 else "fallea", k)] = fall
    return values


def test_deck_dynamics_reads_settling_and_skew():
    print("memory segment steps of 0.2-0.4 V settling with tau 1.2 ns, odd edges 4 ps late: tau within 2%, "
          "skew 4 ps; the step of about nothing is passed over; a missing edge or sample fails")
    visits = match.plan([5, 6], per_code=4)
    values = synthetic_dynamics(visits)
    found = match.deck_dynamics(visits, values)
    print(found)
    assert found["tau1"] == pytest.approx(1.2e-9, rel=0.02)
    assert found["skew"] == pytest.approx(4e-12, abs=1e-15)
    early = match.deck_dynamics(visits, synthetic_dynamics(visits, skew=-4e-12))
    assert early["skew"] == pytest.approx(-4e-12, abs=1e-15)
    broken = dict(values)
    del broken[("fallea", match.edge_phases(visits)[0])]
    with pytest.raises(match.MatchError):
        match.deck_dynamics(visits, broken)
    broken = dict(values)
    del broken[("settlep", match.settle_phases(visits)[0], 3)]
    with pytest.raises(match.MatchError):
        match.deck_dynamics(visits, broken)
    flat = synthetic_dynamics(visits, steps=(0.2, 0.0, 0.0, 0.0, 0.0))
    with pytest.raises(match.MatchError):
        match.deck_dynamics(visits, flat)


def test_read_measures_takes_settling_samples_and_refuses_them_garbled():
    print("settlep_4_3 = 0.91 is sample 3 of phase 4; a settling sample without its index, or a state with one, "
          "is garbled")
    values = match.read_measures("settlep_4_3 = 0.91\nsettlen_4_3 = 0.89\nfallea_12 = 4.2e-07\n")
    assert values[("settlep", 4, 3)] == 0.91 and values[("settlen", 4, 3)] == 0.89
    assert values[("fallea", 12)] == 4.2e-07
    for garbled in ("settlep_4 = 0.91", "statep_4_3 = 0.91", "settlen_4_3 = fast"):
        with pytest.raises(match.MatchError):
            match.read_measures(garbled + "\n")


def test_the_bench_fails_plainly_outside_signoff(tmp_path):
    print("python -m rione.match with no signoff environment: exit 1 and the missing variable named")
    root = Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(root)
    done = subprocess.run([sys.executable, "-m", "rione.match"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "match: SIGNOFF_HEADER is not set" in done.stderr
    assert "Traceback" not in done.stderr


def synthetic_plates(visits, even_error, odd_error):
    """Plate and vcm levels at each sampling instant: each path's worst plate off vcm by its error once."""
    values = {}
    phases = match.edge_phases(visits)
    for k in phases:
        values[("platecm", k)] = 0.9001
        values[("platep", k)] = 0.9001 + 20e-6
        values[("platen", k)] = 0.9001 - 20e-6
    even_phase = next(k for k in phases if k % 2 == 1)
    odd_phase = next(k for k in phases if k % 2 == 0)
    values[("platen", even_phase)] = 0.9001 + even_error
    values[("platep", odd_phase)] = 0.9001 + odd_error
    return values


def test_plate_errors_read_each_path_against_vcm():
    print("odd phases end the even path's sampling, even phases the odd path's: an even plate 2.5 mV above "
          "vcm and an odd one 0.1 mV below read 2.5 and 0.1 mV, in both orders; a missing level fails")
    visits = match.plan([5, 6], per_code=4)
    found = match.plate_errors(visits, synthetic_plates(visits, 2.5e-3, -0.1e-3))
    print(found)
    assert found["even"] == pytest.approx(2.5e-3, abs=1e-9)
    assert found["odd"] == pytest.approx(0.1e-3, abs=1e-9)
    swapped = match.plate_errors(visits, synthetic_plates(visits, -0.1e-3, 2.5e-3))
    assert swapped["even"] == pytest.approx(0.1e-3, abs=1e-9)
    assert swapped["odd"] == pytest.approx(2.5e-3, abs=1e-9)
    quiet = match.plate_errors(visits, synthetic_plates(visits, 0.0, 0.0))
    assert quiet["even"] == pytest.approx(20e-6, abs=1e-9) and quiet["odd"] == pytest.approx(20e-6, abs=1e-9)
    for key in (("platecm", match.edge_phases(visits)[0]), ("platep", match.edge_phases(visits)[-1])):
        broken = synthetic_plates(visits, 2.5e-3, 0.0)
        del broken[key]
        with pytest.raises(match.MatchError):
            match.plate_errors(visits, broken)


def test_schedule_reads_the_sampling_plates_as_sampling_ends():
    print("the schedule reads the even plates at the end of odd phases and the odd plates at the end of "
          "even phases, at the clk edge that ends the phase")
    visits = match.plan([5, 6], per_code=4)
    text = match.schedule_text(visits, vdd=1.8)
    for k in match.edge_phases(visits)[:2]:
        sampler = "even" if k % 2 == 1 else "odd"
        end = f"at={match.phase_start(k + 1):.6e}"
        assert f".meas tran platep_{k} find v(xresonator.sum_{sampler}_p) {end}" in text
        assert f".meas tran platen_{k} find v(xresonator.sum_{sampler}_n) {end}" in text
        assert f".meas tran platecm_{k} find v(vcm) {end}" in text
    values = match.read_measures(f"platep_{k} = 0.9012\nplatecm_{k} = 0.9001\n")
    assert values[("platep", k)] == 0.9012

def test_sweep_parts_cover_every_code_in_gray_order():
    print("two decks of 20 codes: all 32 codes, 4-7 and 24-27 in both, one bit changed a code, parity "
          "alternating, the second deck the complement of the first at each time")
    first, second = match.SWEEP_PARTS
    assert len(first) == len(second) == 20
    assert sorted(set(first) | set(second)) == list(range(32))
    assert set(first) & set(second) == {4, 5, 6, 7, 24, 25, 26, 27}
    assert first[:6] == [0, 1, 3, 2, 6, 7]
    for part in (first, second):
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(part, part[1:]))
        assert all(match.parity(a) != match.parity(b) for a, b in zip(part, part[1:]))
    assert all(a ^ b == 31 for a, b in zip(first, second))


def odd_sign_histories(codes, depth=6):
    """The input signs of the odd path's visits before each fitted (second) visit, times its own sign."""
    own = [visit for visit in match.plan(codes, per_code=2) if visit.path == "odd" and visit.u != 0]
    histories = set()
    for j in range(depth + 1, len(own), 2):
        sign = np.sign(own[j].u)
        histories.add(tuple(int(np.sign(visit.u) * sign) for visit in own[j - depth:j]))
    return histories


def test_gray_order_gives_every_fitted_visit_one_history():
    print("in Gray order every fitted visit follows the same input signs (times its own); in binary order several")
    for part in match.SWEEP_PARTS:
        assert len(odd_sign_histories(part)) == 1
    binary = len(odd_sign_histories(list(range(17))))
    print(f"binary order: {binary} histories")
    assert binary > 2


def test_gray_order_keeps_a_memory_of_the_sign_order_out_of_the_steps():
    print("a 20 uV memory of the odd path's last two input signs: Gray decks read every step 0.1% within 0.001%, "
          "binary decks up and down spread the steps by more than 0.004%")
    bank = split_sweep(match.SWEEP_PARTS, memory=20e-6)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"Gray: steps {smallest:.6f} to {largest:.6f}%")
    # the memory segment's visits carry no memory, so the first fit's k, m, p and q, which a deck of 17
    # codes keeps, take up a little of it
    assert largest == pytest.approx(0.1, abs=0.001)
    assert smallest == pytest.approx(0.1, abs=0.001)
    bank = split_sweep((list(range(0, 17)), list(range(31, 14, -1))), memory=20e-6)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"binary: steps {smallest:.5f} to {largest:.5f}%")
    assert largest - smallest > 0.004


def test_known_step_scales_the_odd_visits_of_half_the_codes():
    print("known: the odd path's visits at codes whose bits 0 and 1 differ sample 1.001 times the input; "
          "the even path's and the other codes' do not; half of each deck, balanced against every bit")
    visits = match.plan([0, 1, 2, 3], per_code=2, known=True)
    plain = match.plan([0, 1, 2, 3], per_code=2)
    assert len(visits) == len(plain)
    odd = {(visit.code, visit.scale) for visit in visits if visit.path == "odd" and visit.u != 0}
    assert odd == {(0, 1.0), (1, 1.0 + match.KNOWN_STEP), (2, 1.0 + match.KNOWN_STEP), (3, 1.0)}
    assert all(visit.scale == 1.0 for visit in visits if visit.path == "even" or visit.u == 0)
    assert all(visit.scale == 1.0 for visit in plain)
    for part in match.SWEEP_PARTS:
        flags = np.array([match.known_code(code) for code in part[:16]])
        assert flags.sum() == 8
        for bit in range(4):
            assert sum(flags * np.array([(code >> bit) & 1 for code in part[:16]])) == 4
        assert sum(flags * np.arange(16)) == sum((1 - flags) * np.arange(16))
    with pytest.raises(match.MatchError):
        match.plan([5, 6], per_code=4, known=True)


def test_schedule_applies_the_known_scale_to_the_odd_path_input_alone():
    print("the p source steps to 0.9 + 1.001/2 = 1.4005 V (0.3995 V) in the phases the odd path samples at a "
          "known code, else to 1.4 V (0.4 V)")
    visits = match.plan([1, 3], per_code=2, known=True)
    text = match.schedule_text(visits)
    positive = next(line for line in text.splitlines() if line.startswith("vinput_p"))
    values = positive.split("(", 1)[1].rstrip(")").split()
    points = [(float(t), float(v)) for t, v in zip(values[0::2], values[1::2])]
    for visit in visits:
        if visit.u == 0:
            continue
        start = match.phase_start(visit.phase - 1) + match.INPUT_CHANGE + 2 * match.EDGE
        level = [v for t, v in points if t <= start][-1]
        wanted = 0.9 + visit.u * visit.scale / 2
        assert level == pytest.approx(wanted, abs=1e-9)
        assert (visit.scale != 1.0) == (visit.path == "odd" and visit.code == 1)


def known_reading(noise=0.0, seed=2, codes=None):
    """The known step read through a synthetic deck of the first sweep part (or the given codes)."""
    weights = [0.001 * 2 ** bit for bit in range(5)]
    visits, values = sweep_values(weights, per_code=2, codes=codes or match.SWEEP_PARTS[0], known=True,
                                  noise=noise, seed=seed)
    even, _, fits = match.path_gains(visits, values, bits=True, settled=True)
    return fits, match.mismatches(even, fits["odd"]["raw"])


def test_known_step_reads_a_tenth_of_a_percent():
    print("a 0.1% larger input at half the codes reads 0.1000% (noise-free within 1e-6%, with 0.7 uV rms within "
          "0.001% on five seeds); the steps and raw readings stay those of the bank")
    fits, raw = known_reading()
    print(f"known step {fits['odd']['known_pct']:.6f}%")
    assert fits["odd"]["known_pct"] == pytest.approx(0.1, abs=1e-6)
    assert "known_pct" not in fits["even"]
    for code in match.SWEEP_PARTS[0]:
        assert raw[code] == pytest.approx(-1.5 + 0.1 * code, abs=1e-6)
    for seed in range(5):
        fits, _ = known_reading(noise=0.7e-6, seed=seed)
        print(f"seed {seed}: {fits['odd']['known_pct']:.5f}%")
        assert fits["odd"]["known_pct"] == pytest.approx(0.1, abs=0.001)


def test_known_step_keeps_its_sign(monkeypatch):
    print("a 0.1% smaller input reads -0.1000%")
    monkeypatch.setattr(match, "KNOWN_STEP", -0.001)
    fits, _ = known_reading()
    assert fits["odd"]["known_pct"] == pytest.approx(-0.1, abs=1e-6)


def test_known_step_without_its_input_fails():
    print("a deck that lost the input measure of a known visit gives no figure")
    weights = [0.001 * 2 ** bit for bit in range(5)]
    visits, values = sweep_values(weights, per_code=2, codes=match.SWEEP_PARTS[0], known=True)
    scaled = next(visit for visit in visits if visit.scale != 1.0)
    del values[("input", scaled.phase - 1)]
    with pytest.raises(match.MatchError):
        match.path_gains(visits, values, bits=True, settled=True)


def test_schedule_holds_the_last_input_through_the_last_transfer_when_asked():
    print("hold_input: the p source ends at the last visit's level (1.4 V for a last input of +1 V, 0.4 V for "
          "-1 V), else at 0.9 V")
    for codes, last, held in (([0, 1], 1.0, 1.4), ([1, 3], -1.0, 0.4)):
        visits = match.plan(codes, per_code=2)
        assert [visit.u for visit in visits if visit.path == "odd"][-1] == last
        for hold, final in ((True, held), (False, 0.9)):
            text = match.schedule_text(visits, hold_input=hold)
            positive = next(line for line in text.splitlines() if line.startswith("vinput_p"))
            assert float(positive.rstrip(")").split()[-1]) == pytest.approx(final, abs=1e-9)


# the two decks of the tt sweep recorded in tests/cases, of 17 codes each (0-15 and 24 in Gray order,
# and their complements)
RECORDED_PARTS = ([match.gray(index) for index in range(17)], [match.gray(index) ^ 31 for index in range(17)])


def sweep_case(part, drop=None):
    """The fits of one tt sweep deck of the extracted resonator, from its measures in tests/cases."""
    text = (CASES / f"match_sweep_tt_codes{part[0]}_{part[-1]}.log").read_text()
    if drop is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    visits = match.plan(part, per_code=2, known=True)
    return match.path_gains(visits, match.read_measures(text), bits=True, settled=True)


def test_tt_sweep_decks_read_the_known_step():
    print("the tt sweep decks (extracted resonator): known step 0.1% within 0.001% as the bench reads it (mean of "
          "the two decks), each deck within 0.0015%; odd code visits under 1 uV rms; bank model within 0.002%")
    readings, parts = [], []
    for part in RECORDED_PARTS:
        even, _, fits = sweep_case(part)
        print(f"deck {part[0]}-{part[-1]}: known {fits['odd']['known_pct']:.5f}%, "
              f"odd code visits {fits['odd']['rms'] * 1e6:.2f} uV rms")
        assert fits["odd"]["known_pct"] == pytest.approx(0.1, abs=0.0015)
        assert fits["odd"]["rms"] < 1e-6
        readings.append(fits["odd"]["known_pct"])
        parts.append(match.mismatches(even, fits["odd"]["raw"]))
    assert np.mean(readings) == pytest.approx(0.1, abs=0.001)
    bank = match.joint_bank(parts)
    low, high, largest, smallest = match.span_and_steps(bank["model"])
    print(f"steps {smallest:.5f} to {largest:.5f}%, residual {bank['residual_max']:.5f}%")
    assert bank["residual_max"] < 0.002
    assert 0.09 < smallest <= largest < 0.1


def test_tt_sweep_deck_with_a_missing_state_fails():
    print("the same deck without the state of one code visit gives no figure")
    with pytest.raises(match.MatchError):
        sweep_case(RECORDED_PARTS[0], drop="statep_60 ")
