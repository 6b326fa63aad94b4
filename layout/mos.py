# MOS transistors and taps

import klayout.db as db

from layout import layers

GRID = 0.005

# front-end rules, um
LICON = 0.17            # licon.1
LICON_PITCH = 0.34      # licon.2: 0.17 apart
LICON_GATE = 0.055      # licon.11: licon to gate
DIFF_LICON = 0.06       # licon.5c
POLY_LICON = 0.08       # licon.8a, across a gate bar; 0.05 along it
POLY_SPACE = 0.21       # poly.2
ENDCAP = 0.13           # poly.8
POLY_DIFF = 0.075       # poly.4
IMPLANT = 0.125         # nsd.5a, psd.5a
WELL = 0.18             # nwell enclosure of p+ diffusion
LVT = 0.18              # lvtn enclosure of gate
LI_LICON = 0.085        # li.5: 0.08, and li.6's area for one contact
MCON = 0.17             # ct.1
MCON_PITCH = 0.36       # ct.2: 0.19 apart
M1_MCON = 0.06          # m1.5
STRIPE = 0.26           # met1 over a diffusion: encloses via1 by 0.055
TAP_LICON = 0.12        # licon.7

# gate bar below the diffusion
BAR_GAP = 0.25          # diffusion to bar; keeps poly licon 0.33 from diffusion (licon.14: 0.19)
BAR = LICON + 2 * POLY_LICON
END = LICON_GATE + LICON + DIFF_LICON


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2):
    """Draw one rectangle in um on the grid and return it."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def _cuts(low, high, size, pitch, margin):
    """Centres of cuts of one size in a line from low to high, keeping margin from the ends."""
    n = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (n - 1) * pitch / 2
    return [snap(start + i * pitch) for i in range(n)]


def _poly_contact(add, left, right, cy, away):
    """Contacts along a poly bar from left to right at height cy; returns the met1 pad.

    The pad reaches 0.09 um further on the side away (+1 up, -1 down) for m1.6's area.
    """
    xs = _cuts(left, right, LICON, LICON_PITCH, 0.05)
    for cx in xs:
        add(layers.LICON, cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    li_left, li_right = xs[0] - LICON / 2 - LI_LICON, xs[-1] + LICON / 2 + LI_LICON
    add(layers.LI1, li_left, cy - LICON / 2, li_right, cy + LICON / 2)
    ms = _cuts(li_left, li_right, MCON, MCON_PITCH, 0)
    for cx in ms:
        add(layers.MCON, cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
    low = cy - MCON / 2 - (0.09 if away < 0 else 0.03)
    high = cy + MCON / 2 + (0.09 if away > 0 else 0.03)
    pad = (ms[0] - MCON / 2 - M1_MCON, low, ms[-1] + MCON / 2 + M1_MCON, high)
    add(layers.MET1, *pad)
    return pad


def fingers(cell, x, y, w, l, nets, gates, kind="n", lvt=False, dummies=False, gate_side="bottom"):
    """Draw one diffusion of len(gates) fingers, finger width w and length l, lower left at (x, y).

    nets names the len(gates) + 1 source/drain regions from left to right, gates the finger
    between each pair; each finger is a device between its two neighbours. Adjacent fingers
    with one gate net share a poly bar with contacts on gate_side ("bottom" or "top"), 0.25 um
    off the diffusion. kind "n" draws n+ implant, "p" p+ implant (the caller draws the nwell);
    lvt adds LVTN; dummies adds a poly line beyond each end, with a contact on the side away
    from the gates for the caller to tie to a supply.

    Returns a dict: sd, the met1 stripe over each region (over the diffusion's contacts);
    g, the met1 pad of each gate group and gnets its net; ties, the met1 pads of the dummies;
    diff, the diffusion; box, the extent of every drawn layer.
    """
    assert len(nets) == len(gates) + 1 and w >= 0.15 and l >= 0.15
    shapes = []

    def add(layer, x1, y1, x2, y2):
        shapes.append((layer, x1, y1, x2, y2))

    # group consecutive fingers on one gate net
    groups = []
    for i, g in enumerate(gates):
        if groups and groups[-1][0] == g:
            groups[-1][2] = i
        else:
            groups.append([g, i, i])
    head = max(l, LICON + 2 * 0.05)
    overhang = (head - l) / 2
    # widen a region between two groups so their heads keep poly and li spacing
    widths = []
    for i in range(len(nets)):
        if i == 0 or i == len(nets) - 1:
            widths.append(END)
        elif gates[i - 1] != gates[i]:
            widths.append(max(2 * LICON_GATE + LICON, POLY_SPACE + 2 * overhang + 0.01, 0.52 - l))
        else:
            widths.append(2 * LICON_GATE + LICON)
    widths = [snap(v) for v in widths]
    edges = [0.0]
    for i in range(len(gates)):
        edges.append(snap(edges[-1] + widths[i] + l))
    length = snap(edges[-1] + widths[-1])

    add(layers.DIFF, 0, 0, length, w)
    add(layers.NSDM if kind == "n" else layers.PSDM, -IMPLANT, -IMPLANT, length + IMPLANT, w + IMPLANT)
    if lvt:
        add(layers.LVTN, -LVT, -LVT, length + LVT, w + LVT)

    # source and drain contacts
    licons = _cuts(0, w, LICON, LICON_PITCH, DIFF_LICON)
    li_low, li_high = licons[0] - LICON / 2 - LI_LICON, licons[-1] + LICON / 2 + LI_LICON
    mcons = _cuts(li_low, li_high, MCON, MCON_PITCH, 0)
    m1_low = min(mcons[0] - MCON / 2 - M1_MCON, (li_low + li_high) / 2 - 0.2)
    m1_high = max(mcons[-1] + MCON / 2 + M1_MCON, (li_low + li_high) / 2 + 0.2)
    centres = []
    for i in range(len(nets)):
        if i == 0:
            cx = snap(END - LICON_GATE - LICON / 2)
        elif i == len(nets) - 1:
            cx = snap(edges[-1] + LICON_GATE + LICON / 2)
        else:
            cx = snap(edges[i] + widths[i] / 2)
        centres.append(cx)
        for cy in licons:
            add(layers.LICON, cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
        add(layers.LI1, cx - LICON / 2, li_low, cx + LICON / 2, li_high)
        for cy in mcons:
            add(layers.MCON, cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
        add(layers.MET1, cx - STRIPE / 2, m1_low, cx + STRIPE / 2, m1_high)

    # fingers and gate bars
    starts = [snap(edges[i] + widths[i]) for i in range(len(gates))]
    bar_top, bar_low = -BAR_GAP, -BAR_GAP - BAR
    for i in range(len(gates)):
        add(layers.POLY, starts[i], bar_top, starts[i] + l, w + ENDCAP)
    pads = []
    for net, first, last in groups:
        left, right = starts[first] - overhang, starts[last] + l + overhang
        add(layers.POLY, left, bar_low, right, bar_top)
        pads.append((net, _poly_contact(add, left, right, (bar_low + bar_top) / 2, -1)))
    add(layers.NPC, starts[0] - overhang - 0.1, bar_low - 0.02, starts[-1] + l + overhang + 0.1, bar_top + 0.02)

    low, high = bar_low - 0.02, w + max(ENDCAP, LVT if lvt else IMPLANT)
    left, right = -(LVT if lvt else IMPLANT), length + (LVT if lvt else IMPLANT)
    ties = []
    if dummies:
        # dummy lines, each with a contact beyond the diffusion on the far side from the gates
        for edge, side in ((0.0, -1), (length, 1)):
            near = edge + side * (POLY_DIFF + 0.175)
            far = near + side * l
            centre = (near + far) / 2
            add(layers.POLY, near, -ENDCAP, far, w + BAR_GAP + BAR)
            add(layers.POLY, centre - head / 2, w + BAR_GAP, centre + head / 2, w + BAR_GAP + BAR)
            ties.append(_poly_contact(add, centre - head / 2, centre + head / 2, w + BAR_GAP + BAR / 2, 1))
            add(layers.NPC, centre - head / 2 - 0.1, w + BAR_GAP - 0.02, centre + head / 2 + 0.1, w + BAR_GAP + BAR + 0.02)
        left, right = -reach(l, lvt, dummies), length + reach(l, lvt, dummies)
        high = w + BAR_GAP + BAR + 0.02

    # place, mirroring for gate contacts on top
    def place(x1, y1, x2, y2):
        if gate_side == "top":
            y1, y2 = w - y2, w - y1
        return x + x1, y + y1, x + x2, y + y2

    for layer, *coords in shapes:
        rect(cell, layer, *place(*coords))
    result = {
        "sd": [db.DBox(*[snap(v) for v in place(c - STRIPE / 2, m1_low, c + STRIPE / 2, m1_high)]) for c in centres],
        "nets": list(nets),
        "g": [db.DBox(*[snap(v) for v in place(*p[1])]) for p in pads],
        "gnets": [p[0] for p in pads],
        "ties": [db.DBox(*[snap(v) for v in place(*t)]) for t in ties],
        "diff": db.DBox(*[snap(v) for v in place(0, 0, length, w)]),
        "box": db.DBox(*[snap(v) for v in place(left, low, right, high)]),
    }
    return result


def reach(l, lvt=False, dummies=False):
    """How far the layers of fingers() reach beyond either end of the diffusion."""
    if dummies:
        return snap(POLY_DIFF + 0.175 + l / 2 + max(l, LICON + 0.1) / 2 + 0.1)
    return LVT if lvt else IMPLANT


def mos(cell, x, y, w, l, nf=1, kind="n", lvt=False, dummies=False, gate_side="bottom"):
    """Draw one transistor of nf fingers, each w / nf wide, lower left of the diffusion at (x, y).

    Regions alternate source and drain from the left (source first and last for even nf).
    Returns s and d (met1 stripes), g (met1 pad of the gate bar), ties, diff and box as fingers() does.
    """
    nets = ["s" if i % 2 == 0 else "d" for i in range(nf + 1)]
    drawn = fingers(cell, x, y, w / nf, l, nets, ["g"] * nf, kind, lvt, dummies, gate_side)
    return {
        "s": [b for b, n in zip(drawn["sd"], nets) if n == "s"],
        "d": [b for b, n in zip(drawn["sd"], nets) if n == "d"],
        "g": drawn["g"][0],
        "ties": drawn["ties"],
        "diff": drawn["diff"],
        "box": drawn["box"],
    }


def tap(cell, x, y, w, h, kind="p"):
    """Draw a tap with lower left (x, y): "p" ties the substrate (p+), "n" an nwell (n+).

    A column of contacts up the middle joins it to a met1 stripe; the caller draws the nwell
    around an n tap (0.18 um beyond it). Returns a dict: m1 (the stripe), tap, box.
    """
    w, h = max(w, LICON + 2 * TAP_LICON), max(h, LICON + 2 * TAP_LICON)
    rect(cell, layers.TAP, x, y, x + w, y + h)
    implant = layers.PSDM if kind == "p" else layers.NSDM
    box = rect(cell, implant, x - IMPLANT, y - IMPLANT, x + w + IMPLANT, y + h + IMPLANT)
    cx = snap(x + w / 2)
    licons = _cuts(y, y + h, LICON, LICON_PITCH, DIFF_LICON)
    for cy in licons:
        rect(cell, layers.LICON, cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    li_low, li_high = licons[0] - LICON / 2 - LI_LICON, licons[-1] + LICON / 2 + LI_LICON
    rect(cell, layers.LI1, cx - LICON / 2, li_low, cx + LICON / 2, li_high)
    mcons = _cuts(li_low, li_high, MCON, MCON_PITCH, 0)
    for cy in mcons:
        rect(cell, layers.MCON, cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
    m1 = rect(cell, layers.MET1, cx - STRIPE / 2, min(mcons[0] - MCON / 2 - M1_MCON, y + h / 2 - 0.2),
              cx + STRIPE / 2, max(mcons[-1] + MCON / 2 + M1_MCON, y + h / 2 + 0.2))
    return {"m1": m1, "tap": db.DBox(x, y, x + w, y + h), "box": box}


def nwell(cell, box, margin=WELL):
    """Draw an nwell over box grown by margin; returns it."""
    return rect(cell, layers.NWELL, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


# cuts between a metal and the one above: layer, size, spacing, enclosure (all sides)
CUTS = {
    "li1": (layers.MCON, 0.17, 0.19, 0.08),
    "met1": (layers.VIA1, 0.15, 0.17, 0.09),
    "met2": (layers.VIA2, 0.20, 0.20, 0.09),
    "met3": (layers.VIA3, 0.20, 0.20, 0.09),
}
METALS = {"li1": layers.LI1, "met1": layers.MET1, "met2": layers.MET2, "met3": layers.MET3, "met4": layers.MET4}
ORDER = ["li1", "met1", "met2", "met3", "met4"]


def via_stack(cell, box, bottom="met1", top="met2"):
    """Join the metals from bottom to top over box with centred cut arrays; returns the box.

    Each metal is drawn as box itself, so box must hold one cut plus 0.09 um each side
    (0.38 um square up to met3, 0.33 um for met1 to met2) and meet the metals' least area
    (0.24 um2 on met3 and met4).
    """
    lo, hi = ORDER.index(bottom), ORDER.index(top)
    for metal in ORDER[lo:hi]:
        layer, size, space, enclosure = CUTS[metal]
        pitch = size + space
        for cx in _cuts(box.left, box.right, size, pitch, enclosure):
            for cy in _cuts(box.bottom, box.top, size, pitch, enclosure):
                rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    for metal in ORDER[lo:hi + 1]:
        rect(cell, METALS[metal], box.left, box.bottom, box.right, box.top)
    return box
