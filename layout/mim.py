# MIM capacitors and via stacks

import math

import klayout.db as db

from layout import layers

GRID = 0.005

# MIM rules (capm.1, capm.3, capm.4, capm.2b, Magic's capm.11)
CAPM_WIDTH = 1.0
CAPM_M3_ENCLOSURE = 0.14
CAPM_VIA3_ENCLOSURE = 0.14
PLATE_SPACE = 1.34      # met3 of another plate to capm (Magic); also 1.2 between plates plus 0.14
VIA2_CAPM_SPACE = 0.15  # via2 under a bottom plate keeps 0.14 from capm (Magic)
VIA3_CAPM_SPACE = 0.15  # via3 on a bottom plate outside capm keeps 0.14 (capm.5)

# metal rules: minimum width, minimum area
METAL = {
    "li1": (layers.LI1, 0.17, 0.0561),
    "met1": (layers.MET1, 0.14, 0.083),
    "met2": (layers.MET2, 0.14, 0.0676),
    "met3": (layers.MET3, 0.30, 0.24),
    "met4": (layers.MET4, 0.30, 0.24),
    "met5": (layers.MET5, 1.60, 4.0),
}
ORDER = ["li1", "met1", "met2", "met3", "met4", "met5"]

# cut between a metal and the next: layer, size, spacing, lower enclosure, upper enclosure
# An enclosure pair is (all sides, two opposite sides); stacks use the larger on every side.
CUT = {
    "li1": (layers.MCON, 0.17, 0.19, (0.0, 0.08), (0.03, 0.06)),
    "met1": (layers.VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": (layers.VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "met3": (layers.VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "met4": (layers.VIA4, 0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_out(box):
    """Grow a box outward to the grid."""
    def down(v):
        return math.floor(v / GRID + 1e-6) * GRID

    def up(v):
        return math.ceil(v / GRID - 1e-6) * GRID

    return db.DBox(down(box.left), down(box.bottom), up(box.right), up(box.top))


def rect(cell, layer, box):
    """Draw one rectangle in um and return it."""
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def pin(cell, metal, box, name):
    """Label a port: pin purpose over the metal and the text at its centre."""
    rect(cell, layers.PIN[metal], box)
    text = db.DText(name, db.DTrans(db.DVector(snap(box.center().x), snap(box.center().y))))
    cell.shapes(cell.layout().layer(*layers.LABEL[metal])).insert(text)


def cut_array(cell, metal, box, pitch=None):
    """Fill a box with the cuts above a metal, centred; at least one. Returns the cuts' extent."""
    layer, size, space, _, _ = CUT[metal]
    pitch = pitch or size + space
    nx = max(1, int((box.width() - size) / pitch + 1e-6) + 1)
    ny = max(1, int((box.height() - size) / pitch + 1e-6) + 1)
    x0 = snap(box.center().x - ((nx - 1) * pitch + size) / 2)
    y0 = snap(box.center().y - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, db.DBox(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
    return db.DBox(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)


def _pad(metal, cuts, enclosure, box):
    """A metal pad that encloses the cuts and covers box, with the metal's minimum width and area."""
    margin = max(enclosure)
    pad = db.DBox(cuts.left - margin, cuts.bottom - margin, cuts.right + margin, cuts.top + margin)
    if box is not None:
        pad = pad + box
    _, width, area = METAL[metal]
    grow_x = max(0.0, width - pad.width()) / 2
    grow_y = max(0.0, width - pad.height()) / 2
    pad = db.DBox(pad.left - grow_x, pad.bottom - grow_y, pad.right + grow_x, pad.top + grow_y)
    if pad.width() * pad.height() < area:
        side = math.sqrt(area) + GRID
        grow_x = max(0.0, side - pad.width()) / 2
        grow_y = max(0.0, area / max(side, pad.width()) - pad.height()) / 2 + GRID
        pad = db.DBox(pad.left - grow_x, pad.bottom - grow_y, pad.right + grow_x, pad.top + grow_y)
    return snap_out(pad)


def via_stack(cell, box, lower, upper):
    """Join metals lower..upper over box with cut arrays; returns each metal's pad by name."""
    lo, hi = ORDER.index(lower), ORDER.index(upper)
    if lo >= hi:
        raise ValueError(f"via_stack: {lower} is not below {upper}")
    # Shrink the cut region so that every pad stays inside the box where the box allows.
    pads = {}
    for level in range(lo, hi):
        metal = ORDER[level]
        _, size, _, below, above = CUT[metal]
        margin = max(max(below), max(above))
        inner = db.DBox(box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
        if inner.width() < size or inner.height() < size:
            centre = box.center()
            inner = db.DBox(centre.x - size / 2, centre.y - size / 2, centre.x + size / 2, centre.y + size / 2)
        cuts = cut_array(cell, metal, inner)
        for name, enclosure in ((metal, below), (ORDER[level + 1], above)):
            pad = _pad(name, cuts, enclosure, box)
            pads[name] = pads[name] + pad if name in pads else pad
    for name, pad in pads.items():
        rect(cell, METAL[name][0], pad)
    return pads


def mim_cap(cell, x, y, w, l, tab=0.0, strip="row", corner="upper right", exit="right", reach=0.3):
    """Draw sky130_fd_pr__cap_mim_m3_1 with capm's lower left at (x, y), w across and l up.

    The met3 bottom plate encloses capm by 0.14 and reaches tab further below it, where a
    caller may drop via2 (bottom plate down) or via3 (a dummy's bottom plate up). One row
    (strip "row", across the middle) or column (strip "column", up the middle) of via3 on capm
    and a met4 strip over it make the top plate. Strip "corner" takes one via3 in the given
    corner of capm and a met4 stub of one cut's width that leaves through the corner's side
    exit and runs reach beyond the bottom plate. Returns the terminal boxes: top (the met4
    strip or stub), bottom (met3), capm, and tab (the part of the plate below capm, None
    without a tab).
    """
    if w < CAPM_WIDTH or l < CAPM_WIDTH:
        raise ValueError("mim_cap: capm narrower than 1 um")
    capm = rect(cell, layers.CAPM, db.DBox(x, y, x + w, y + l))
    e = CAPM_M3_ENCLOSURE
    bottom = rect(cell, layers.MET3, db.DBox(x - e, y - e - tab, x + w + e, y + l + e))
    # Keep met4 off the rest of capm: extraction takes met4 over capm for wiring to the bottom
    # plate, which capm screens and the kit's model already holds.
    size = CUT["met3"][1]
    cx, cy = snap(x + w / 2), snap(y + l / 2)
    if strip == "row":
        field = db.DBox(x + CAPM_VIA3_ENCLOSURE, cy - size / 2, x + w - CAPM_VIA3_ENCLOSURE, cy + size / 2)
    elif strip == "column":
        field = db.DBox(cx - size / 2, y + CAPM_VIA3_ENCLOSURE, cx + size / 2, y + l - CAPM_VIA3_ENCLOSURE)
    elif strip == "corner":
        top = _corner_stub(cell, capm, bottom, size, corner, exit, reach)
        below = db.DBox(bottom.left, bottom.bottom, bottom.right, y) if tab > 0 else None
        return {"top": top, "bottom": bottom, "capm": capm, "tab": below}
    else:
        raise ValueError(f"mim_cap: strip {strip}")
    cuts = cut_array(cell, "met3", field)
    top = rect(cell, layers.MET4, _pad("met4", cuts, CUT["met3"][4], None))
    below = db.DBox(bottom.left, bottom.bottom, bottom.right, y) if tab > 0 else None
    return {"top": top, "bottom": bottom, "capm": capm, "tab": below}


def _corner_stub(cell, capm, bottom, size, corner, exit, reach):
    """One via3 in a corner of capm and the least met4 over the plates: a stub out of the near side.

    Magic takes every met4 edge over the bottom plate for plate-to-plate wiring, so the pad is
    the cut and its 0.065 enclosure, and the stub leaves through the nearer plate edge.
    """
    vertical, horizontal = corner.split()
    if exit not in (horizontal, {"upper": "up", "lower": "down"}[vertical]):
        raise ValueError(f"mim_cap: a stub from the {corner} corner cannot leave {exit}")
    inset = CAPM_VIA3_ENCLOSURE
    vx = capm.right - inset - size if horizontal == "right" else capm.left + inset
    vy = capm.top - inset - size if vertical == "upper" else capm.bottom + inset
    cut = rect(cell, layers.VIA3, db.DBox(vx, vy, vx + size, vy + size))
    margin = CUT["met3"][4][0]
    pad = db.DBox(cut.left - margin, cut.bottom - margin, cut.right + margin, cut.top + margin)
    if exit == "right":
        pad = db.DBox(pad.left, pad.bottom, bottom.right + reach, pad.top)
    elif exit == "left":
        pad = db.DBox(bottom.left - reach, pad.bottom, pad.right, pad.top)
    elif exit == "up":
        pad = db.DBox(pad.left, pad.bottom, pad.right, bottom.top + reach)
    else:
        pad = db.DBox(pad.left, bottom.bottom - reach, pad.right, pad.top)
    return rect(cell, layers.MET4, pad)


def gap(tab=0.0):
    """Least capm-to-capm gap between two units: a 0.14 um border (and tab) and 1.34 to capm."""
    return snap(CAPM_M3_ENCLOSURE + tab + PLATE_SPACE)


def tab_depth(via):
    """Extra depth of a bottom plate below its 0.14 um border for one row of via2 under or via3 over it."""
    if via == "via2":
        need = VIA2_CAPM_SPACE + CUT["met2"][1] + CUT["met2"][4][0]
    elif via == "via3":
        need = VIA3_CAPM_SPACE + CUT["met3"][1] + CUT["met3"][3][0]
    else:
        raise ValueError(via)
    return snap(max(0.0, need - CAPM_M3_ENCLOSURE) + GRID)


def ptap(cell, x, y, width=0.6, height=0.6):
    """Substrate tap with lower left (x, y): tap, p+ implant, licon, li1, mcon, met1. Returns met1."""
    tap = rect(cell, layers.TAP, db.DBox(x, y, x + width, y + height))
    rect(cell, layers.PSDM, db.DBox(x - 0.13, y - 0.13, x + width + 0.13, y + height + 0.13))
    cx, cy = tap.center().x, tap.center().y
    licon = rect(cell, layers.LICON, db.DBox(cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085))
    rect(cell, layers.LI1, db.DBox(licon.left - 0.08, licon.bottom - 0.08, licon.right + 0.08, licon.top + 0.08))
    rect(cell, layers.MCON, licon)
    return rect(cell, layers.MET1, db.DBox(licon.left - 0.07, licon.bottom - 0.07, licon.right + 0.07, licon.top + 0.07))
