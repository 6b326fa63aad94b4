# Trim bank layout

import klayout.db as db

from layout import layers, mim, mos
from layout.mim import pin, rect, snap

# far-plate gates of each bit: select and idle nmos width, select and idle pmos width (um)
GATES = {
    "b0": (0.42, 0.84),
    "b1": (0.42, 0.84),
    "b2": (0.42, 0.84),
    "b3": (0.55, 1.0),
    "b4": (1.0, 2.0),
    "bh": (0.42, 0.84),
}
BITS = ["b0", "b1", "b2", "b3", "b4", "bh"]
INVERTER = (0.42, 0.84)         # code and rs inverters, nmos and pmos
RESETS = {"bridge": (1.0, 2.0), "half_middle": (0.42, 0.84)}  # reset nmos and pmos widths
SELECT_P_LENGTH = 0.35          # lvt pmos at its minimum length

# unit array
UNIT = 1.7                      # every capacitor of the bank, 6.8 fF
TAB = 0.5                       # bottom plate below capm: via2 down, via3 up, met4 0.3 from the top pad
PITCH_X = 3.2                   # 0.14 border and 1.34 to the next capm (capm.11)
PITCH_Y = 3.7                   # border, tab and 1.34
SLOTS = [0.07, 0.53, 0.99]      # met1 risers under a column, from capm's edge away from the trunk
GUARD = (1.29, 1.84)            # vss met2 from the same edge: from here under the stubs and trunk; roofs to here
NARROW = 1.0                    # capm of a dummy below the core, pulled back from the trunk
STUB = (0.62, 0.95)             # met4 from a dummy's top pad down to its tab's via3
TRUNK = 0.33                    # bridge trunk up the middle of a pair's gap: one via3 wide
PAIRS = (1, 3, 5)               # gaps (left of these columns) that hold a bridge trunk
BUS = 0.4                       # met3 bridge bus above the ring
COLLAR = 0.3                    # bridge met4 over the bridge capacitor's top and right border, from capm out
COLLAR_TAB = 0.75               # and over its tab, from the right: sets the step at ff near 0.0998% with the wider half plate
HALF_LANDING = 0.69             # the half pair's outer top plate lands on met3 this far above the bus
HALF_OUTER_WIDTH = 2.5          # the half pair's outer plate, across: makes up for the middle node's 4 fF of wiring
LINE = 0.33                     # vss met4 down the plain gaps, one via3 wide
RISER = 0.28                    # met1 risers and met2 lines
TRACK = 0.4                     # met3 tracks of the channel
TRACK_PITCH = 0.8

# core rows from the top, columns from the left; dummies ring it
# Point symmetry about the centre (common centroid) for b1 and b2; b3 and b4 about the centre
# but the bottom row and one b4 unit of the top row; b0 in the top row, so that no column holds
# more than three far nets. The half pair's inner unit takes the top row's left corner with only
# the idle unit (sp, on vcm), dummies and the half pair's outer unit (in the ring's upper left
# corner) beside it: its bottom plate is the half pair's middle node, which takes half of any
# charge that a far plate couples into it. The bridge capacitor stands in the ring's upper right
# corner, where its bottom plate (the summing node) meets only dummies: a far plate beside it
# would couple straight into the summing node. Every unit on the bridge sends its top plate from
# one corner to the trunk in its pair's gap, so that each sees the same wiring
# (docs/notes/layout-unit-excess-bank.md).
PLAN = [
    "hi dm b4 b4 b0 b4",
    "sp b3 b2 b2 b3 b4",
    "b3 b4 dm b1 b4 b3",
    "b3 b4 b1 dm b4 b3",
    "b4 b3 b2 b2 b3 b4",
    "b4 b4 b4 b4 b4 b4",
][::-1]
BRIDGE = (6, 6)
HALF_OUTER = (-1, 6)

# bottom-plate net and top-plate net of each entry
PLATES = {
    "b0": ("far_b0", "bridge"),
    "b1": ("far_b1", "bridge"),
    "b2": ("far_b2", "bridge"),
    "b3": ("far_b3", "bridge"),
    "b4": ("far_b4", "bridge"),
    "hi": ("half_middle", "bridge"),
    "ho": ("far_bh", "half_middle"),
    "sp": ("vcm", "bridge"),
    "dm": ("vss", "vss"),
    "br": ("sum", "bridge"),
}
QUIET = ("half_middle", "sum")  # follow the bridge or take its charge: off the channel

# channel tracks between the array and the gates, top first; driven nets only
TRACKS = ["vss", "far_bh", "far_b3", "far_b4", "far_b2", "far_b0", "far_b1", "vcm"]

# gate rows, relative to the vss rail's bottom
ROW_INVERTER_N = 1.0
ROW_SWITCH_N = 3.1
BUS_IN = 4.7
BUS_VCM = 5.5
ROW_SWITCH_P = 6.4
ROW_IDLE_P = 9.4
ROW_INVERTER_P = 12.4
RAIL = 0.5
RAIL_VDD = 13.8
WELL = (6.22, 14.5)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def via(cell, metal, x, y):
    """One cut above a metal at (x, y); the wires on both sides enclose it."""
    layer, size, _, _, _ = mim.CUT[metal]
    x, y, h = snap(x), snap(y), size / 2
    rect(cell, layer, box(x - h, y - h, x + h, y + h))


def line(cell, x, y1, y2, layer=layers.MET2, width=RISER):
    """A vertical wire centred on x, reaching past a cut at either end point."""
    x = snap(x)
    return rect(cell, layer, box(x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2))


def jog(cell, pad, x):
    """Extend a met1 pad or stripe sideways to x at its centre height and drop via1 there."""
    y = snap(pad.center().y)
    h = max(0.16, min(pad.height(), 0.3) / 2)
    rect(cell, layers.MET1, box(min(pad.left, x - 0.16), y - h, max(pad.right, x + 0.16), y + h))
    via(cell, "met1", x, y)
    return y


class Array:
    """Unit capacitors on a grid; columns -1 and 6, rows -1 and 6 are the dummy ring."""

    def __init__(self, x0, y0):
        self.x0, self.y0 = x0, y0

    def at(self, column, row):
        return snap(self.x0 + column * PITCH_X), snap(self.y0 + row * PITCH_Y)

    def tab_y(self, row):
        return snap(self.at(0, row)[1] - 0.44)

    def gap_x(self, gap):
        """Centre of the gap left of column gap."""
        return snap(self.at(gap, 0)[0] - (PITCH_X - UNIT) / 2)

    def entry(self, column, row):
        if (column, row) == BRIDGE:
            return "br"
        if (column, row) == HALF_OUTER:
            return "ho"
        if 0 <= column <= 5 and 0 <= row <= 5:
            return PLAN[row].split()[column]
        return "dm"

    def bottom_net(self, column, row):
        return PLATES[self.entry(column, row)][0]


def _stub(cell, array, column, row, to_column=None):
    """Join a top pad to the tab of its own or a neighbour's bottom plate through via3."""
    x, y = array.at(column, row)
    to_column = column if to_column is None else to_column
    tx, _ = array.at(to_column, row)
    ty = array.tab_y(row)
    low, high = ty - 0.165, ty + 0.165
    rect(cell, layers.MET4, box(x + STUB[0], low, x + STUB[1], y + UNIT / 2))
    rect(cell, layers.MET4, box(min(x, tx) + STUB[0], low, max(x, tx) + STUB[1], high))
    via(cell, "met3", tx + (STUB[0] + STUB[1]) / 2, ty)


def _plain_side(column):
    """True where a column's plain gap (no trunk) lies to its right."""
    return column % 2 == 1 if 0 <= column <= 5 else column == -1


def _far_edge(array, column):
    """Capm's edge on the side away from the column's trunk (the plain gap's side)."""
    x, _ = array.at(column, 0)
    return x + UNIT if _plain_side(column) else x


def _from_far(array, column, offset):
    """A point offset from the far edge into the column."""
    return snap(_far_edge(array, column) + (-offset if _plain_side(column) else offset))


def _stub_y(array, row):
    """Centre height of a unit's corner stub."""
    return snap(array.at(0, row)[1] + UNIT - mim.CAPM_VIA3_ENCLOSURE - 0.1)


def _riser_via(cell, x, y):
    """Join a met1 riser to a tab through via1 and via2, with a met2 pad between."""
    via(cell, "met1", x, y)
    via(cell, "met2", x, y)
    rect(cell, layers.MET2, box(x - 0.15, y - 0.19, x + 0.15, y + 0.19))


def _narrow_dummy(cell, array, column, row, phantom, width=NARROW):
    """A dummy in a core column, width wide on its plain gap's side, both plates on that gap's vss line.

    With phantom, a bridge stub stands where a unit's would, joined to the trunk but over no
    plate: the units beside and above it see the bridge metal they would see next to a unit.
    """
    x, y = array.at(column, row)
    plain_right = _plain_side(column)
    left = x + UNIT - width if plain_right else x
    line_x = array.gap_x(column + 1 if plain_right else column)
    edge = left + width + mim.CAPM_M3_ENCLOSURE if plain_right else left - mim.CAPM_M3_ENCLOSURE
    unit = mim.mim_cap(cell, left, y, width, UNIT, tab=TAB, strip="corner",
                       corner="lower right" if plain_right else "lower left",
                       exit="right" if plain_right else "left", reach=abs(line_x - edge) + LINE / 2)
    cut_x = left + width - 0.24 if plain_right else left + 0.24      # under the corner's via3
    via(cell, "met3", cut_x, array.tab_y(row))
    rect(cell, layers.MET4, box(cut_x - 0.165, array.tab_y(row) - 0.165, cut_x + 0.165, unit["top"].top))
    if phantom:
        trunk = array.gap_x(column if plain_right else column + 1)
        near = x + 0.405 if plain_right else x + UNIT - 0.405
        far = trunk + (-TRUNK / 2 if plain_right else TRUNK / 2)
        y_stub = _stub_y(array, row)
        rect(cell, layers.MET4, box(near, y_stub - 0.165, far, y_stub + 0.165))


def _bridge_collar(cell, unit):
    """Bridge met4 over the bridge capacitor's plate border: wiring in parallel with it.

    The bridge node's stray to fixed nets (wiring, reset junctions) does not scale with the MIM
    over corners, and it takes the step down where the MIM is small (ff). A fixed wiring
    capacitance beside the bridge capacitor puts the same share back, so that the step follows
    the drawn Cs_in over corners (docs/notes/layout-unit-excess-bank.md).
    """
    capm, plate = unit["capm"], unit["bottom"]
    edge = capm.right + COLLAR
    rect(cell, layers.MET4, box(capm.left, capm.top, edge, capm.top + COLLAR))
    rect(cell, layers.MET4, box(capm.right, plate.bottom, edge, capm.top + COLLAR))
    rect(cell, layers.MET4, box(capm.right - COLLAR_TAB, plate.bottom, edge, capm.bottom))


def _draw_array(cell, array, y_bus, y_vss):
    """Draw units, dummies, trunks, guards and vss lines; return the met2 risers as (net, x, top y).

    Each pair of core columns shares a bridge trunk (met4) up the middle of its gap; its units'
    stubs leave their upper corners on that side, so every unit on the bridge meets the trunk
    alike. The far risers keep to the other side of their column, and a vss met2 guard lies
    under the stubs: a stub's edge couples to the met2 it sees across the row gap. A vss met4
    line down each plain gap screens a column from the next pair's trunk and stubs. The dummies
    below the core and inside it carry a phantom stub, and those below the core are pulled back
    from the trunk, where they would only load the bridge; every unit so sees the same bridge
    metal around it (docs/notes/layout-unit-excess-bank.md).
    """
    risers = []
    tops = {}
    for row in range(-1, 7):
        for column in range(-1, 7):
            x, y = array.at(column, row)
            entry = array.entry(column, row)
            core = 0 <= column <= 5
            if PLATES[entry][1] == "bridge" and core:
                right = column % 2 == 0
                trunk = array.gap_x(column + 1 if right else column)
                edge = x + UNIT + mim.CAPM_M3_ENCLOSURE if right else x - mim.CAPM_M3_ENCLOSURE
                unit = mim.mim_cap(cell, x, y, UNIT, UNIT, tab=TAB, strip="corner",
                                   corner="upper right" if right else "upper left",
                                   exit="right" if right else "left", reach=abs(trunk - edge) + TRUNK / 2)
            elif entry in ("br", "ho"):     # straight up above the ring, to the bus or past it
                end = y_bus + BUS / 2 if entry == "br" else y_bus + HALF_LANDING + 0.165
                reach = end - (y + UNIT + mim.CAPM_M3_ENCLOSURE)
                # the outer unit grows to the left, away from its corner stub and its column's riser
                width = UNIT if entry == "br" else HALF_OUTER_WIDTH
                unit = mim.mim_cap(cell, x + UNIT - width, y, width, UNIT, tab=TAB, strip="corner",
                                   corner="upper left" if entry == "br" else "upper right", exit="up", reach=reach)
                if entry == "br":
                    _bridge_collar(cell, unit)
            elif core:      # narrow below the core, where it would only load the bridge; whole elsewhere, as a unit
                _narrow_dummy(cell, array, column, row, phantom=row < 6, width=NARROW if row == -1 else UNIT)
                continue
            else:                           # ring column: pad, tab and the plain gap's vss line
                unit = mim.mim_cap(cell, x, y, UNIT, UNIT, tab=TAB)
                _stub(cell, array, column, row)
                pad = unit["top"]
                line_x = array.gap_x(column + 1 if _plain_side(column) else column)
                rect(cell, layers.MET4, box(pad.left if _plain_side(column) else line_x, pad.bottom,
                                            line_x if _plain_side(column) else pad.right, pad.top))
            tops[(column, row)] = unit["top"]

    # bottom plates down to risers from the far side; a quiet net going up shares the first slot
    for column in range(-1, 7):
        rows = [r for r in range(-1, 7) if array.entry(column, r) != "dm"]
        nets = []
        for row in rows:
            net = array.bottom_net(column, row)
            if net not in nets and net not in QUIET:
                nets.append(net)
        assert len(nets) <= len(SLOTS), f"column {column} holds {nets}"
        slots = {net: slot for slot, net in enumerate(nets)}
        for net in QUIET:
            if any(array.bottom_net(column, r) == net for r in rows):
                slots[net] = 0
        for net, slot in slots.items():
            x = _from_far(array, column, SLOTS[slot])
            used = [r for r in rows if array.bottom_net(column, r) == net]
            for row in used:
                if net in QUIET:
                    via(cell, "met2", x, array.tab_y(row))
                else:
                    _riser_via(cell, x, array.tab_y(row))
            risers.append((net, x, array.tab_y(max(used))))

    # bridge trunks, from the phantoms below the core to the bus
    low = _stub_y(array, -1) - 0.3
    for gap in PAIRS:
        x = array.gap_x(gap)
        rect(cell, layers.MET4, box(x - TRUNK / 2, low, x + TRUNK / 2, y_bus + BUS / 2))
        via(cell, "met3", x, y_bus)
    # a guard under each pair's stubs and trunk, roofs over the risers in the row gaps; down to the vss track
    top = _stub_y(array, 5) + 0.6
    for gap in PAIRS:
        left, right = _from_far(array, gap - 1, GUARD[0]), _from_far(array, gap, GUARD[0])
        rect(cell, layers.MET2, box(left, array.tab_y(-1), right, top))
        risers.append(("vss", array.gap_x(gap), array.tab_y(-1) + 0.2))
    for column in range(6):
        far = _from_far(array, column, GUARD[1])
        edge = _from_far(array, column, -mim.CAPM_M3_ENCLOSURE)
        for row in range(6):
            low = array.at(0, row - 1)[1] + UNIT + mim.CAPM_M3_ENCLOSURE
            high = array.tab_y(row) - 0.36               # clear of the tabs' met2 pads and quiet risers
            rect(cell, layers.MET2, box(edge, low, far, high))
    # vss lines down the plain gaps, from the vss track to the top of the ring
    for gap in range(0, 7, 2):
        x = array.gap_x(gap)
        rect(cell, layers.MET4, box(x - LINE / 2, y_vss - 0.2, x + LINE / 2, array.at(0, 6)[1] + UNIT))
        via(cell, "met3", x, y_vss)
    return risers, tops


def _inverter_slice(cell, x0, y0, bit, riser_top):
    """Code inverter and far-plate gates of one bit, with x0 at the nmos gates' diffusion."""
    wn, wp = GATES[bit]
    xb, xbar = snap(x0 - 0.6), snap(x0 + 1.7)
    # static inverter, nmos below with its gate on top
    n = mos.mos(cell, x0, y0 + ROW_INVERTER_N, INVERTER[0], 0.15, kind="n", gate_side="top")
    rect(cell, layers.MET1, box(n["s"][0].left, y0 + 0.2, n["s"][0].right, n["s"][0].top))
    jog(cell, n["g"], xb)
    jog(cell, n["d"][0], xbar)
    # select and idle nmos on one diffusion: in | b | far | b_bar | vcm
    strip = mos.fingers(cell, x0, y0 + ROW_SWITCH_N, wn, 0.15, ["in", "far", "vcm"], ["b", "bar"],
                        kind="n", lvt=True)
    jog(cell, strip["g"][0], xb)
    jog(cell, strip["g"][1], xbar)
    stripe_in, stripe_far, stripe_vcm = strip["sd"]
    # select pmos: its drain under the far line
    xf = stripe_far.center().x
    p = mos.mos(cell, snap(xf - 0.775), y0 + ROW_SWITCH_P, wp, SELECT_P_LENGTH, kind="p", lvt=True)
    jog(cell, p["g"], xbar)
    stripe_p_in, stripe_p_far = p["s"][0], p["d"][0]
    # idle pmos above it: far | b | vcm, its far region under the far line
    idle = mos.mos(cell, snap(xf - 0.145), y0 + ROW_IDLE_P, wp, SELECT_P_LENGTH, kind="p", lvt=True)
    jog(cell, idle["g"], xb)
    stripe_idle_far, stripe_idle_vcm = idle["s"][0], idle["d"][0]
    # static inverter, pmos above
    pp = mos.mos(cell, x0, y0 + ROW_INVERTER_P, INVERTER[1], 0.15, kind="p")
    rect(cell, layers.MET1, box(pp["s"][0].left, pp["s"][0].bottom, pp["s"][0].right, y0 + RAIL_VDD + 0.3))
    yg = jog(cell, pp["g"], xb)
    yd = jog(cell, pp["d"][0], xbar)

    # code line from the pin up, complement line
    bottom = y0 - 0.8
    line(cell, xb, bottom, yg)
    line(cell, xbar, n["d"][0].center().y, yd)
    pin(cell, "met2", box(xb - RISER / 2, bottom - 0.2, xb + RISER / 2, bottom + 0.4), bit)

    # input and vcm stubs to the met3 buses
    for stripe, y_bus in ((stripe_in, BUS_IN), (stripe_vcm, BUS_VCM)):
        x, y = stripe.center().x, stripe.center().y
        via(cell, "met1", x, y)
        line(cell, x, y, y0 + y_bus)
        via(cell, "met2", x, y0 + y_bus)
    x, y = stripe_p_in.center().x, stripe_p_in.center().y
    via(cell, "met1", x, y)
    line(cell, x, y, y0 + BUS_IN)       # meets the nmos input stub over the bus
    x, y = stripe_idle_vcm.center().x, stripe_idle_vcm.center().y
    via(cell, "met1", x, y)
    line(cell, x, y, y0 + BUS_VCM)      # meets the nmos vcm stub over the bus

    # far line up to the channel
    via(cell, "met1", xf, stripe_far.center().y)
    via(cell, "met1", xf, stripe_p_far.center().y)
    via(cell, "met1", xf, stripe_idle_far.center().y)
    line(cell, xf, stripe_far.center().y, riser_top)

    # substrate and well taps under the rails
    mos.tap(cell, x0 + 0.9, y0 + 0.045, 0.6, 0.41, kind="p")
    mos.tap(cell, x0 + 0.9, y0 + RAIL_VDD + 0.045, 0.6, 0.41, kind="n")
    return xf


def _reset(cell, net, x, y_top, y_bottom, nets):
    """Reset transmission gate of net: nmos (gate rs, on top) with its diffusion's top at y_top,
    lvt pmos (gate rs_bar, below) from y_bottom up; regions nets from the left, with the stripes
    of net at x in both. Returns both devices as fingers() does."""
    wn, wp = RESETS[net]
    first = nets.index(net)
    n = mos.fingers(cell, snap(x - (0.145 if first == 0 else 0.575)), y_top - wn, wn, 0.15, nets, ["rs"],
                    kind="n", lvt=True, gate_side="top")
    p = mos.fingers(cell, snap(x - (0.145 if first == 0 else 0.775)), y_bottom, wp, SELECT_P_LENGTH, nets,
                    ["rs_bar"], kind="p", lvt=True)
    return n, p


def _substrate_tap(cell, x, y, ring_bar):
    """A p tap with lower left (x, y), tied through a stack and met4 down to a ring's vss bar."""
    tap = mos.tap(cell, x, y, 0.6, 0.42, kind="p")["m1"]
    tx, ty = tap.center().x, tap.center().y
    via(cell, "met1", tx, ty)
    line(cell, tx, ty, ty - 0.3)
    rect(cell, layers.MET3, box(tx - 0.25, ty - 0.55, tx + 0.25, ty - 0.05))
    via(cell, "met2", tx, ty - 0.3)
    via(cell, "met3", tx, ty - 0.3)
    rect(cell, layers.MET4, box(tx - 0.3, ring_bar, tx + 0.3, ty))
    return tap


def draw(layout):
    """Draw the trim bank into layout and return its cell, named trimbank."""
    cell = layout.create_cell("trimbank")
    array = Array(0.0, 0.0)
    ring_top = array.at(0, 6)[1] + UNIT
    y_bus = snap(ring_top + 1.34 + BUS / 2)     # met3 1.34 clear of the ring's capm

    # channel of met3 tracks below the dummy row
    track_y = {}
    top = array.at(0, -1)[1] - 0.14 - TAB - 1.1
    for i, net in enumerate(TRACKS):
        track_y[net] = snap(top - i * TRACK_PITCH)
    channel_bottom = track_y[TRACKS[-1]] - TRACK / 2

    risers, tops = _draw_array(cell, array, y_bus, track_y["vss"])
    quiet = {net: (x, y) for net, x, y in risers if net in QUIET}
    risers = [r for r in risers if r[0] not in QUIET]

    # gates below the channel, one slice a bit under a free gap of the array
    y0 = snap(channel_bottom - 1.2 - RAIL_VDD - 0.6)
    ends = {net: [] for net in TRACKS}
    for net, x, y in risers:
        if net == "vss":            # guards: met2
            line(cell, x, y, track_y[net])
        else:                       # far risers: met1 under the guards' roofs, up to met3 at the track
            line(cell, x, y, track_y[net], layer=layers.MET1)
            _riser_via(cell, x, track_y[net])
        via(cell, "met2", x, track_y[net])
        ends[net].append(x)
    for index, bit in enumerate(BITS):
        x0 = snap((index - 1) * PITCH_X + 2.09 - 0.62)
        net = "far_" + bit
        xf = _inverter_slice(cell, x0, y0, bit, track_y[net])
        via(cell, "met2", xf, track_y[net])
        ends[net].append(xf)

    # rails, buses and the outer risers
    left = snap(-PITCH_X - 1.8)
    right = snap(6 * PITCH_X + UNIT + 3.2)
    vss_x, vcm_x, vdd_x = snap(left + 0.5), snap(right - 0.5), snap(right - 1.3)
    rect(cell, layers.MET1, box(left, y0, right, y0 + RAIL))
    rect(cell, layers.MET1, box(left, y0 + RAIL_VDD, right, y0 + RAIL_VDD + RAIL))
    for y in (BUS_IN, BUS_VCM):
        rect(cell, layers.MET3, box(left, y0 + y - TRACK / 2, right, y0 + y + TRACK / 2))
    well_right = snap(5 * PITCH_X + 2.09 - 0.62 + 2.2)
    rect(cell, layers.NWELL, box(left + 0.6, y0 + WELL[0], well_right, y0 + WELL[1]))
    line(cell, vss_x, y0 + RAIL / 2, track_y["vss"])
    via(cell, "met1", vss_x, y0 + RAIL / 2)
    via(cell, "met2", vss_x, track_y["vss"])
    ends["vss"].append(vss_x)
    via(cell, "met2", vcm_x, y0 + BUS_VCM)
    via(cell, "met2", vcm_x, track_y["vcm"])
    ends["vcm"].append(vcm_x)
    ends["vss"] += [array.gap_x(0), array.gap_x(6)]
    for net in TRACKS:
        y = track_y[net]
        rect(cell, layers.MET3, box(min(ends[net]) - 0.3, y - TRACK / 2, max(ends[net]) + 0.3, y + TRACK / 2))

    # resets above the ring, 1.34 um of metal3 clearance from its capm
    # Each reset is a transmission gate: nmos row (gates on top, on the rs line), lvt pmos row
    # (gates below, on the rs_bar line) in an nwell, and the rs inverter at the right end.
    ring_bar = array.at(0, 6)[1] + UNIT / 2
    y_half = snap(y_bus + HALF_LANDING)
    y_vcm = snap(y_half + 0.19 + 0.3 + TRACK / 2)
    y_ntop = snap(y_vcm + 1.9)
    y_p = snap(y_ntop + 1.55)     # npc of the two gate rows 0.27 apart
    spine_x = array.gap_x(3)
    half_x, half_y = quiet["half_middle"]
    x_inverter = snap(array.at(4, 0)[0] + 0.05)
    half_n, half_p = _reset(cell, "half_middle", half_x, y_ntop, y_p, ["half_middle", "vcm"])
    bridge_n, bridge_p = _reset(cell, "bridge", spine_x, y_ntop, y_p, ["vcm", "bridge"])
    # rs inverter, standard threshold: output left, supplies right
    inverter_n = mos.fingers(cell, x_inverter, y_ntop - INVERTER[0], INVERTER[0], 0.15, ["rs_bar", "vss"],
                             ["rs"], kind="n", gate_side="top")
    inverter_p = mos.fingers(cell, x_inverter, y_p, INVERTER[1], 0.15, ["rs_bar", "vdd"], ["rs"], kind="p")

    # rs line over the nmos gates, from its pin at the left edge; the inverter's pmos gate below it
    gate_n, gate_p = inverter_n["g"][0], inverter_p["g"][0]
    y_rs = snap(gate_n.center().y)
    rect(cell, layers.MET1, box(left, y_rs - 0.15, gate_n.right, y_rs + 0.15))
    rect(cell, layers.MET1, box(gate_n.left, gate_n.center().y, gate_n.right, gate_p.center().y))
    pin(cell, "met1", box(left, y_rs - 0.15, left + 1.0, y_rs + 0.15), "rs")
    # rs_bar line under the pmos gates, to the inverter's output
    x_out = snap(x_inverter - 0.45)
    y_rs_bar = snap(gate_p.center().y)
    rect(cell, layers.MET1, box(half_p["g"][0].left, y_rs_bar - 0.15, x_out + 0.16, y_rs_bar + 0.15))
    via(cell, "met1", x_out, y_rs_bar)
    y_low = jog(cell, inverter_n["sd"][0], x_out)
    y_high = jog(cell, inverter_p["sd"][0], x_out)
    line(cell, x_out, y_low, y_high)

    # vcm run under the resets, fed up the right side
    line(cell, vcm_x, y0 + BUS_VCM, y_vcm)
    via(cell, "met2", vcm_x, y_vcm)
    run_left = snap(half_x + 0.43 - 0.3)
    rect(cell, layers.MET3, box(run_left, y_vcm - TRACK / 2, vcm_x + 0.3, y_vcm + TRACK / 2))
    # Join each gate's nmos and pmos stripes of a net with one met2 line; vcm lines go down to the run.
    for n, p in ((half_n, half_p), (bridge_n, bridge_p)):
        for net, sn, sp in zip(n["nets"], n["sd"], p["sd"]):
            via(cell, "met1", sn.center().x, sn.center().y)
            via(cell, "met1", sp.center().x, sp.center().y)
            if net == "vcm":
                line(cell, sn.center().x, y_vcm, sn.center().y)
                line(cell, sp.center().x, y_vcm + 0.3, sp.center().y)   # merges with the nmos line
                via(cell, "met2", sn.center().x, y_vcm)
            else:
                line(cell, sn.center().x, sn.center().y, sp.center().y)
    # middle node straight up from its plate
    line(cell, half_x, half_y, half_n["sd"][0].center().y)
    # bridge: the centre gap's strap straight up to its reset
    stripe = bridge_n["sd"][1]
    bx, by = stripe.center().x, stripe.center().y
    rect(cell, layers.MET4, box(spine_x - TRUNK / 2, y_bus, spine_x + TRUNK / 2, by + 0.3))
    # bridge bus: the pairs' trunks and the bridge capacitor's top plate
    bridge = tops[BRIDGE]
    rect(cell, layers.MET3, box(array.gap_x(PAIRS[0]) - 0.3, y_bus - BUS / 2, bridge.right, y_bus + BUS / 2))
    via(cell, "met3", bridge.center().x, y_bus)
    # half pair: the outer unit's top plate onto the middle node's riser
    outer = tops[HALF_OUTER]
    via(cell, "met3", outer.center().x, y_half)
    rect(cell, layers.MET3, box(min(half_x, outer.center().x) - 0.39, y_half - 0.19,
                                max(half_x, outer.center().x) + 0.19, y_half + 0.19))   # 0.24 um2
    via(cell, "met2", half_x, y_half)
    line(cell, bx, by, by - 0.45)
    rect(cell, layers.MET3, box(bx - 0.25, by - 0.7, bx + 0.25, by - 0.2))
    rect(cell, layers.MET4, box(bx - 0.25, by - 0.7, bx + 0.25, by - 0.2))
    via(cell, "met2", bx, by - 0.45)
    via(cell, "met3", bx, by - 0.45)

    # supplies: substrate taps beside the nmos row, the inverter's source to one of them
    y_tap = snap(y_ntop - 0.42)
    # Their met4 lands on the vss lines of two plain gaps, clear of the trunks.
    _substrate_tap(cell, snap(array.gap_x(2) - 0.3), y_tap, ring_bar)
    tap = _substrate_tap(cell, snap(array.gap_x(6) - 0.3), y_tap, ring_bar)
    source = inverter_n["sd"][1]
    rect(cell, layers.MET1, box(source.left, tap.bottom, tap.right, tap.top))
    # vdd rail over the pmos row with well taps, fed up the right side
    y_vdd = snap(y_p + RESETS["bridge"][1] + 0.6)
    well_left = snap(half_p["box"].left - 0.5)
    well_right = snap(x_inverter + 2.0)
    rect(cell, layers.MET1, box(well_left, y_vdd, vdd_x + 0.2, y_vdd + RAIL))
    rect(cell, layers.NWELL, box(well_left, y_ntop + 0.45, well_right, y_vdd + RAIL + 0.3))
    for x in (well_left + 0.3, spine_x + 1.0, well_right - 1.0):
        mos.tap(cell, snap(x), snap(y_vdd + 0.045), 0.6, 0.41, kind="n")
    supply = inverter_p["sd"][1]
    rect(cell, layers.MET1, box(supply.left, supply.bottom, supply.right, y_vdd + 0.1))
    line(cell, vdd_x, y0 + RAIL_VDD + RAIL / 2, y_vdd + RAIL / 2)
    via(cell, "met1", vdd_x, y0 + RAIL_VDD + RAIL / 2)
    via(cell, "met1", vdd_x, y_vdd + RAIL / 2)
    # summing node: straight up from the bridge capacitor's plate to its pin at the top
    sum_x, sum_y = quiet["sum"]
    sum_top = snap(y_vdd + RAIL + 1.3)
    line(cell, sum_x, sum_y, sum_top - 0.2)

    # ports
    pin(cell, "met2", box(sum_x - RISER / 2, sum_top - 1.0, sum_x + RISER / 2, sum_top), "sum")
    pin(cell, "met3", box(left, y0 + BUS_IN - TRACK / 2, left + 1.0, y0 + BUS_IN + TRACK / 2), "in")
    pin(cell, "met3", box(right - 1.0, y0 + BUS_VCM - TRACK / 2, right, y0 + BUS_VCM + TRACK / 2), "vcm")
    pin(cell, "met1", box(left, y0, left + 1.0, y0 + RAIL), "vss")
    pin(cell, "met1", box(left, y0 + RAIL_VDD, left + 1.0, y0 + RAIL_VDD + RAIL), "vdd")
    return cell
