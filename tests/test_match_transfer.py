# Path match on the transistor netlist

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rione import match

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["bootsw", "ota1", "clkgen", "res1_caps", "trimbank"]
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not PDK.is_dir(),
                                reason="needs ngspice and the sky130A models")


def conditions(folder, dac_scale):
    """Typical models at 27 C and 1.8 V; the odd path's DAC arrays scaled in area by dac_scale."""
    match.prepare_folder(folder)
    header = folder / "header.spice"
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {PDK / name}" for name in MODEL_FILES]
    lines += [".temp 27", ".param vdd=1.8"]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    # unit edge bias 0.15 um: scale one side of the 1.7 um units so that the area scales exactly
    side = (1.7 + 0.15) * dac_scale - 0.15
    text, count = re.subn(r"^(xdac_odd_[pn]_\d+ .* w=1\.7) l=1\.7\b", rf"\1 l={side:.7f}", text, flags=re.M)
    assert count == 60
    netlist.write_text(text)
    return {"header": str(header), "netlist": str(netlist), "folder": folder, "root": str(ROOT),
            "vdd": 1.8, "temp": 27.0, "seeded": False}


def test_a_tenth_percent_reads_as_a_tenth_percent(tmp_path):
    print("odd DAC capacitors 0.1% smaller raise G_odd/G_even by 0.1% (two decks, run side by side)")
    visits = match.plan([15, 16], per_code=4)

    def mismatch(name, scale):
        even, odd, _ = match.run_deck(name, visits, conditions(tmp_path / name, scale), True)
        return match.mismatch_pct(odd[16], even[16])

    with ThreadPoolExecutor(max_workers=2) as pool:
        base, scaled = pool.map(mismatch, ("base", "scaled"), (1.0, 1 / 1.001))
    print(f"base mismatch {base:.5f}%, scaled {scaled:.5f}%")
    assert scaled - base == pytest.approx(0.1, abs=0.005)
