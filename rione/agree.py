# Model against transistors

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rione import fill, match, model, modpost, spectrum, trim
from rione.waveform import WaveformError, read_table

TONE_HZ = modpost.TONE_HZ
LEVEL_DBFS = -6.0
MOD_CODE = 16
# the mod deck's record starts after the start-up window and 32 warm-up cycles
RECORD_START = int(round(modpost.RECORD_START * spectrum.FS))


def mod_text(header, netlist, root):
    """benches/mod.sp with the run's models and cells, as signoff would give it."""
    source = (Path(root) / "benches" / "mod.sp").read_text()
    title, _, body = source.partition("\n")
    body = body.replace("$ROOT", str(root))
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def transistors(conditions):
    """The mod deck's 128-sample record."""
    text = mod_text(conditions["header"], conditions["netlist"], conditions["root"])
    match.simulate("mod", text, conditions["folder"])
    table = read_table(str(conditions["folder"] / "mod" / "mod.dat"), modpost.COLUMNS)
    v, _, _ = modpost.record(table)
    return v


def modelled(conditions):
    """The model filled by the match bench's search deck and the short decks at tt, on the same record."""
    even, _, fits = match.run_deck("search", match.plan(match.SEEDED_SEARCH, per_code=1), conditions, True,
                                   bits=True)
    blocks, blocks_cpu = match.block_figures(conditions, True)
    params = match.model_parameters(fits, match.bank_mismatches(even, fits["odd"]), blocks)
    start = time.process_time()
    sine = model.Sine(10 ** (LEVEL_DBFS / 20), TONE_HZ)
    v, _, _ = model.run(params, sine, RECORD_START + modpost.RECORD_LENGTH, MOD_CODE)
    return v[RECORD_START:], params, blocks_cpu + time.process_time() - start


def figures(v_model, v_circuit, f=TONE_HZ):
    """Tone amplitudes, their difference in dB, and the image and notch of both records."""
    results = {}
    for name, v in (("model", v_model), ("circuit", v_circuit)):
        v = spectrum.check_levels(v)
        if v.size != modpost.RECORD_LENGTH:
            raise spectrum.RecordError(f"{name} record of {v.size} samples, {modpost.RECORD_LENGTH} expected")
        results[f"tone_{name}_dbfs"] = spectrum.tone_dbfs(v, f)
        results[f"image_{name}_dbc"] = float(trim.image_dbc(v, f, window=None))
        results[f"notch_{name}_db"] = spectrum.notch_db(v, f)
    signed = results["tone_model_dbfs"] - results["tone_circuit_dbfs"]
    if not np.isfinite(signed):
        raise spectrum.RecordError("a record holds no tone")
    results["delta_signed_db"] = signed
    results["delta_db"] = abs(signed)
    return results


def main():
    conditions = match.environment()
    if conditions["seeded"] or not match.at_trim_conditions(conditions):
        raise match.MatchError("agree runs at tt on the nominal circuit")
    with ThreadPoolExecutor(1) as pool:
        circuit = pool.submit(transistors, conditions)
        v_model, params, model_cpu = modelled(conditions)
        v_circuit = circuit.result()
    for name, value in figures(v_model, v_circuit).items():
        match.figure(name, value)
    match.figure("model_skew_ps", params.skew[1] * 1e12)
    match.figure("model_tau1_ns", params.tau1 * 1e9)
    match.figure("model_cpu_s", model_cpu)
    match.figure("ngspice_cpu_s", sum(sum(runs) for runs in match.CPU.values()))


if __name__ == "__main__":
    try:
        main()
    except (match.MatchError, fill.FillError, WaveformError, spectrum.RecordError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
