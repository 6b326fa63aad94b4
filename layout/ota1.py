# First resonator OTA layout

import klayout.db as db

from layout import layers, mim, mos

# Every device sits in a row of fingers over two bands of met2 tracks, one track per net: source
# and drain stripes rise to the band above, gate pads drop to the band below. Each track runs left
# to its net's met3 trunk in a channel down the left side. The MIMs stand in rows on top.

GAP = 0.6               # between footprints in a row
TRACK = 0.3             # met2 track height
PITCH = 0.5             # track pitch
ROW_SPACE = 0.5         # between one row's tracks and the next
TRUNK = 0.4             # met3 trunk width
SUPPLY_TRUNK = 1.2
TRUNK_SPACE = 0.4       # m3.3cd beside a supply trunk
MIM_SPACE = 2.2         # capm to capm: 1.2 between plates (capm.2b)
ISLAND = 1.6            # capm to a top plate's met3 island (Magic: 1.34)


def seg(nets, gates, w, l, lvt=False, dummies=False):
    """One diffusion: regions and fingers named by net."""
    return {"nets": nets.split(), "gates": gates.split(), "w": w, "l": l, "lvt": lvt, "dummies": dummies}


def alternate(source, pairs):
    """Regions of fingers in pairs about each drain, sharing the source: pairs of (drain, gate)."""
    nets, gates = [source], []
    for drain, gate in pairs:
        nets += [drain, source]
        gates += [gate, gate]
    return " ".join(nets), " ".join(gates)


TAP = "tap"
ABBA = [0, 1, 1, 0, 0, 1, 1, 0, 0, 1]
FOLD = ("foldn", "foldp")

# input pair: common centroid in finger pairs, ABBA twice
PAIR = alternate("tail", [(FOLD[k], ("inp", "inn")[k]) for k in ABBA[:8]])
# sinks: interdigitated pairs on one source
SINKS = alternate("vss", [(("sinkn", "sinkp")[k], "cmfb") for k in ABBA])
# folding sources: two rows of two mirrored halves, the upper row swapped
SOURCES = [[alternate("vdd", [(FOLD[k ^ swap], "vbp") for k in order]) for order in (ABBA, ABBA[::-1])]
           for swap in (0, 1)]
# tail: xmbn, twenty tail fingers, xmbcp_sink, all on vbn
TAIL = ("vbn vss " + "tail vss " * 10 + "vbcp", " ".join(["vbn"] * 22))

ROWS = [
    ("n", [TAP, seg(*PAIR, 5, 0.5, lvt=True, dummies=True), TAP,
           seg("replica_fold replica_tail", "vcm", 4, 0.5, lvt=True), seg("p1b vss p2b", "p1 p2", 0.5, 0.15),
           seg("vbcn vss", "vbcn", 0.5, 1), TAP]),
    ("n", [TAP, seg(*TAIL, 2, 0.5, dummies=True), TAP, seg("vbp vss replica_tail", "vbn vbn", 2, 0.5),
           seg("replica_sink vss", "vbcm", 2, 0.5), TAP,
           seg(*SINKS, 2, 0.5, dummies=True), TAP]),
    ("n", [TAP, seg("vcm outap outp outbp vcm", "p1 p2 p1 p2", 1, 0.15, lvt=True),
           seg("vbcm biasap cmfb biasbp vbcm", "p1 p2 p1 p2", 1, 0.15, lvt=True), TAP,
           seg("outp sinkp", "vbcn", 20, 0.3), TAP, seg("sinkn outn", "vbcn", 20, 0.3), TAP,
           seg("vbcm replica_sink", "vbcn", 2, 0.3),
           seg("vbcm biasbn cmfb biasan vbcm", "p2 p1 p2 p1", 1, 0.15, lvt=True),
           seg("vcm outbn outn outan vcm", "p2 p1 p2 p1", 1, 0.15, lvt=True), TAP]),
    # ibias's track runs last, beside vdd only: a few fF to vbn stalls the bench's start at ss_hot
    ("p", [TAP, seg("outap outp outbp", "p2b p1b", 1, 0.35, lvt=True),
           seg("outbn outn outan", "p1b p2b", 1, 0.35, lvt=True), seg("p1b vdd p2b", "p1 p2", 1, 0.15), TAP,
           seg("ibias vdd vbn", "ibias ibias", 4, 1, dummies=True),
           seg("vbcn vdd", "ibias", 4, 1, dummies=True), TAP,
           seg("vdd replica_fold vdd vbp vdd replica_fold vdd", " ".join(["vbp"] * 6), 4, 0.5),
           seg("vbcp vdd", "vbcp", 1.5, 1), TAP], ["vdd", "ibias"]),
    ("p", [TAP] + [seg(" ".join([fold, out] * 3 + [fold]), " ".join(["vbcp"] * 6), 5, 0.35, dummies=True)
                   for fold, out in (("foldp", "outp"), ("foldn", "outn"), ("foldn", "outn"), ("foldp", "outp"))]
     + [TAP, seg("replica_fold vbcm replica_fold", "vbcp vbcp", 3, 0.35), TAP]),
] + [
    ("p", [TAP, seg(*left, 4, 0.5, dummies=True), TAP, seg(*right, 4, 0.5, dummies=True), TAP])
    for left, right in SOURCES
]

# MIM rows from the bottom: top plate net, bottom plate net, side
MIMS = [
    [("outap", "biasap", 5.48), ("outbp", "biasbp", 5.48), ("outp", "cmfb", 7.75),
     ("outn", "cmfb", 7.75), ("outbn", "biasbn", 5.48), ("outan", "biasan", 5.48)],
    [("vbcm", "vss", 15.8), ("vbn", "vss", 15.8)],
]

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "p1", "p2", "vdd", "vss"]
# trunks from the left: bias beside vdd, clocks nearest the rows
TRUNKS = ["vdd", "ibias", "vbp", "vbcp", "vbn", "vbcn", "vbcm", "replica_fold", "replica_tail", "replica_sink",
          "vss", "tail", "inp", "inn", "foldp", "foldn", "sinkp", "sinkn", "cmfb", "outp", "outn", "outap", "outan",
          "outbp", "outbn", "biasap", "biasan", "biasbp", "biasbn", "vcm", "p1", "p1b", "p2", "p2b"]


def row(cell, kind, items, x0, base, tracks, last=()):
    """Draw one row with its two track bands from base up; returns the top of its upper band.

    The source and drain tracks follow the nets' first use from the left, then the nets in last.
    """
    supply = "vss" if kind == "n" else "vdd"
    segments = [item for item in items if item != TAP]
    gate_nets = list(dict.fromkeys(g for s in segments for g in s["gates"]))
    sd_nets = list(dict.fromkeys([n for s in segments for n in s["nets"]] + [supply]))
    sd_nets = [n for n in sd_nets if n not in last] + list(last)
    height = max(s["w"] for s in segments)
    y0 = mos.snap(base + 0.95 + (len(gate_nets) - 1) * PITCH + TRACK / 2)
    gate_y = {n: y0 - 0.95 - k * PITCH for k, n in enumerate(gate_nets)}
    sd_y = {n: y0 + height + 0.45 + k * PITCH for k, n in enumerate(sd_nets)}

    x = x0
    stripes, pads = [], []
    for item in items:
        if item == TAP:
            drawn = mos.tap(cell, x + mos.IMPLANT, y0, 0.41, height, "p" if kind == "n" else "n")
            stripes.append((supply, drawn["m1"]))
        else:
            margin = mos.reach(item["l"], item["lvt"], item["dummies"])
            drawn = mos.fingers(cell, x + margin, y0, item["w"], item["l"], item["nets"], item["gates"],
                                kind, item["lvt"], item["dummies"])
            stripes += list(zip(drawn["nets"], drawn["sd"])) + [(supply, tie) for tie in drawn["ties"]]
            pads += list(zip(drawn["gnets"], drawn["g"]))
        x = drawn["box"].right + GAP
    if kind == "p":
        mos.rect(cell, layers.NWELL, x0 - 0.3, y0 - 0.7, x - GAP + 0.3, y0 + height + 0.4)

    # rise and drop to the tracks
    for net, box in stripes:
        yc = sd_y[net]
        mos.rect(cell, layers.MET1, box.left, min(box.bottom, yc - 0.165), box.right, max(box.top, yc + 0.165))
        _via1(cell, box.center().x, yc)
        tracks.append((net, yc, box.center().x))
    for net, box in pads:
        yc = gate_y[net]
        cx = box.center().x
        mos.rect(cell, layers.MET1, cx - 0.13, yc - 0.165, cx + 0.13, box.top)
        _via1(cell, cx, yc)
        tracks.append((net, yc, cx))
    return max(sd_y.values()) + TRACK / 2


def _via1(cell, cx, cy):
    mos.rect(cell, layers.VIA1, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)


def _via(cell, layer, cx, cy):
    mos.rect(cell, layer, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def mim_row(cell, caps, x0, base, tracks):
    """Draw one row of MIMs over their track band from base up; returns the top of the plates."""
    nets = list(dict.fromkeys(n for cap in caps for n in cap[:2]))
    track_y = {n: base + TRACK / 2 + k * PITCH for k, n in enumerate(nets)}
    y = mos.snap(max(track_y.values()) + 0.5 + ISLAND + 0.6)
    x = x0
    top = y
    for top_net, bottom_net, side in caps:
        drawn = mim.mim_cap(cell, x, y, side, side)
        # bottom plate: a met3 tab down to its track
        bx = x + 0.3
        yc = track_y[bottom_net]
        mos.rect(cell, layers.MET3, bx - 0.25, yc - 0.25, bx + 0.25, drawn["bottom"].bottom + 0.01)
        _via(cell, layers.VIA2, bx, yc)
        tracks.append((bottom_net, yc, bx))
        # top plate: met4 down past the plate to a met3 island, then down to its track
        tx = x + side - 0.4
        yc = track_y[top_net]
        mos.rect(cell, layers.MET4, tx - 0.25, y - ISLAND - 0.6, tx + 0.25, drawn["top"].bottom + 0.5)
        _via(cell, layers.VIA3, tx, y - ISLAND - 0.3)
        mos.rect(cell, layers.MET3, tx - 0.25, yc - 0.25, tx + 0.25, y - ISLAND)
        _via(cell, layers.VIA2, tx, yc)
        tracks.append((top_net, yc, tx))
        x += side + MIM_SPACE
        top = max(top, drawn["bottom"].top)
    return top


def draw(layout):
    """Draw ota1 and return its cell."""
    cell = layout.create_cell("ota1")
    nets = TRUNKS
    trunk_x, x = {}, 0.0
    for net in nets:
        width = SUPPLY_TRUNK if net in ("vdd", "vss") else TRUNK
        trunk_x[net] = x + width / 2
        x += width + TRUNK_SPACE
    x0 = mos.snap(x + 1.0)

    tracks = []
    y = 0.0
    for kind, items, *last in ROWS:
        y = row(cell, kind, items, x0, y, tracks, *last) + ROW_SPACE
    for caps in MIMS:
        y = mim_row(cell, caps, x0 + 1.0, y, tracks) + 0.14 + 1.2

    # tracks, trunks and labels
    assert {t[0] for t in tracks} == set(nets)
    for net in nets:
        mine = [t for t in tracks if t[0] == net]
        tx = trunk_x[net]
        half = (SUPPLY_TRUNK if net in ("vdd", "vss") else TRUNK) / 2
        ys = sorted({t[1] for t in mine})
        for yc in ys:
            right = max(t[2] for t in mine if t[1] == yc)
            mos.rect(cell, layers.MET2, tx - half - 0.1, yc - TRACK / 2, right + 0.2, yc + TRACK / 2)
            for dx in ([-0.4, 0.0, 0.4] if half > 0.5 else [0.0]):
                _via(cell, layers.VIA2, tx + dx, yc)
        low, high = ys[0] - 0.3, max(ys[-1] + 0.3, ys[0] + 0.7)
        mos.rect(cell, layers.MET3, tx - half, low, tx + half, high)
        centre = db.DPoint(tx, mos.snap((low + high) / 2))
        if net in PORTS:
            mos.rect(cell, layers.PIN["met3"], tx - half, centre.y - 0.3, tx + half, centre.y + 0.3)
        cell.shapes(layout.layer(*layers.LABEL["met3"])).insert(db.DText(net, db.DTrans(db.DVector(centre.x, centre.y))))
    return cell
