# First resonator capacitor array

import klayout.db as db

from layout import layers, mim
from layout.mim import pin, rect, snap

# path and side of each column pair; the order reads the same both ways (common centroid)
COLUMNS = ["even_p", "odd_p", "even_n", "odd_n", "odd_n", "even_n", "odd_p", "even_p"]
SIDES = ["even_p", "odd_p", "even_n", "odd_n"]

TAB = 0.28              # bottom plate below capm's 0.14 border: one row of via2 or via3
SAMPLE = 1.7            # trim unit of Cs_in and Cs_dac, 6.9 fF
INTEGRATE = 5.435       # 16 units of Ci1 give the 1.0 pF of one 22.2 um square at tt
FEEDBACK = 1.85         # Cg, 8 fF
GAP_X = 1.52            # capm to capm across: mim.gap() is 1.48
SHIELD = 0.3            # vss met4 lines: spines, gates and the line between two trunks
STUB = 0.33             # met4 of a unit's corner stub and of its column's trunk: one via3 and 0.065 each side
STUB_INSET = 0.24       # stub centre below capm's top: via3 0.14 in and half a cut
STUB_SPACE = 0.3        # stub to the gate and teeth around it
COVER = 0.14            # gates over the plates' borders
TRUNK_CLEAR = 3.0       # gate to trunk: the plate edges' fringe reaches a trunk through a gate, less with distance
TRUNK_SPACE = 0.5       # trunk to the vss line between two trunks
RISERS = (0.0, 0.5)     # input and DAC met2 under a column, from capm's edge away from the trunk
RISER_SHIELD = 1.1      # vss met2 beyond them: the met2 nearest the trunk takes its fringe
TRUNK_GAP = 0.28 + 2 * (SHIELD + TRUNK_CLEAR + STUB + TRUNK_SPACE) + SHIELD   # capm to capm
GAP_Y = 1.80            # capm to capm up: mim.gap(TAB) is 1.76
BUS_WIDTH = 0.4         # met1 buses of the bottom plates
BUS_PITCH = 0.8
SUM_WIDTH = 0.6         # met3 buses of the top plates
SUM_PITCH = 2.0          # 1.4 um between buses: the summing nodes of the two paths couple little
BUS_TOP = -1.5          # first met1 bus below the dummy row's capm
SUM_CLEAR = 1.45        # met3 bus to the top dummy row's capm: 1.34 and margin
RAIL_Y = -9.5           # vss rail on met4
LABEL_STUB = 3.0        # bus beyond the array's left edge, for its label
ARRAY_GAP = 5.0


class Grid:
    """Units on a pitch; column -1 and row -1 are the dummy ring's left column and bottom row."""

    def __init__(self, x0, y0, size, columns, rows):
        self.x0, self.y0, self.size = x0, y0, size
        self.columns, self.rows = columns, rows
        self.px = snap(size + GAP_X)
        self.py = snap(size + GAP_Y)

    def at(self, column, row):
        return snap(self.x0 + (column + 1) * self.px), snap(self.y0 + (row + 1) * self.py)

    def centre_x(self, column):
        return snap(self.at(column, 0)[0] + self.size / 2)

    def right(self):
        return self.at(self.columns, 0)[0] + self.size

    def top(self):
        return self.at(0, self.rows)[1] + self.size


class PairGrid(Grid):
    """A Grid whose columns pair up about a trunk gap: TRUNK_GAP inside a pair, GAP_X between pairs."""

    def __init__(self, x0, y0, size, columns, rows):
        super().__init__(x0, y0, size, columns, rows)
        self.xs = [x0]
        for column in range(columns + 1):
            gap = TRUNK_GAP if 0 < column < columns and column % 2 == 1 else GAP_X
            self.xs.append(snap(self.xs[-1] + size + gap))

    def at(self, column, row):
        return self.xs[column + 1], snap(self.y0 + (row + 1) * self.py)


def tab_via3(cell, x, y, size):
    """Join a dummy's bottom plate to its met4 through one via3 in the tab, centred."""
    cx = snap(x + size / 2)  # on the grid first: a 5.435 um unit's centre falls between grid points
    top = y - mim.VIA3_CAPM_SPACE
    return rect(cell, layers.VIA3, db.DBox(cx - 0.1, top - 0.2, cx + 0.1, top))


def tab_via2(cell, x0, x1, y):
    """Drop a bottom plate to met2 through via2 in its tab, across x0..x1."""
    top = y - mim.VIA2_CAPM_SPACE
    return mim.cut_array(cell, "met2", db.DBox(x0, top - 0.2, x1, top))


def dummy_ring(cell, grid):
    """Draw the ring's units, both plates joined; returns the met4 of the left and right columns."""
    strips = []
    for column in (-1, grid.columns):
        for row in range(-1, grid.rows + 1):
            x, y = grid.at(column, row)
            mim.mim_cap(cell, x, y, grid.size, grid.size, TAB)
            tab_via3(cell, x, y, grid.size)
    for column in range(grid.columns):
        x, y = grid.at(column, -1)
        mim.mim_cap(cell, x, y, grid.size, grid.size, TAB)
        tab_via3(cell, x, y, grid.size)
    # Join the ring's bottom row and side columns on met4 (vss).
    margin = _pad_margin(grid.size)
    bottom_y = grid.at(0, -1)[1] - mim.VIA3_CAPM_SPACE - 0.2 - 0.07
    top_y = grid.at(0, grid.rows)[1] + grid.size - margin
    for column in (-1, grid.columns):
        x, _ = grid.at(column, 0)
        strips.append(rect(cell, layers.MET4, db.DBox(x + margin, RAIL_Y, x + grid.size - margin, top_y)))
    left, _ = grid.at(-1, 0)
    right, _ = grid.at(grid.columns, 0)
    rect(cell, layers.MET4, db.DBox(left + margin, bottom_y, right + grid.size - margin,
                                    grid.at(0, -1)[1] + grid.size - margin))
    return strips


def _pad_margin(size):
    """Inset of a unit's met4 pad from its capm edge."""
    field = size - 2 * mim.CAPM_VIA3_ENCLOSURE
    pitch = 0.4
    count = int((field - 0.2) / pitch + 1e-6) + 1
    extent = (count - 1) * pitch + 0.2
    return snap((size - extent) / 2 - 0.065)


def shields(cell, grid, width):
    """Run a vss met4 line between every two columns, so that every column sees the same neighbours."""
    bottom = grid.at(0, -1)[1]
    top = grid.top() - _pad_margin(grid.size)
    for column in range(-1, grid.columns):
        x = snap((grid.centre_x(column) + grid.centre_x(column + 1)) / 2)
        rect(cell, layers.MET4, db.DBox(x - width / 2, bottom, x + width / 2, top))


STRIP = 0.33            # met4 over a unit's column of via3: one cut and 0.065 each side


def top_strip(cell, grid, column, bus_top):
    """Run a column's met4 up its units' via3 columns, over the top dummy, to bus_top."""
    x, y = grid.at(column, 0)
    cx = snap(x + grid.size / 2)
    return rect(cell, layers.MET4, db.DBox(cx - STRIP / 2, y + mim.CAPM_VIA3_ENCLOSURE - 0.065, cx + STRIP / 2, bus_top))


def top_dummy(cell, grid, column):
    """Draw a column's top dummy, both plates on the column's top-plate net (a shorted dummy)."""
    x, y = grid.at(column, grid.rows)
    mim.mim_cap(cell, x, y, grid.size, grid.size, TAB, strip="column")
    tab_via3(cell, x, y, grid.size)


def bus(cell, layer, y, width, x0, x1):
    return rect(cell, layer, db.DBox(x0, y - width / 2, x1, y + width / 2))


def sample_column(cell, grid, column):
    """Draw a Cs column's units, top dummy and shields; return its trunk's x span and stub heights.

    Even columns send their units' stubs right, odd ones left, into the trunk gap of their pair,
    each from the unit's upper corner on that side. A vss spine runs up the gap on the other
    side; a tooth from it fills every row gap and turns into a gate between the bottom plates
    and the trunk, open only where a stub passes. The trunk so sees its plates only through
    those openings and at a distance, and the teeth cover the met2 risers in the row gaps. A vss
    met2 line beside the risers on the trunk's side takes their fringe to the trunk and stubs.
    """
    x, _ = grid.at(column, 0)
    right = column % 2 == 0
    sign = 1 if right else -1
    plate_left = snap(x - mim.CAPM_M3_ENCLOSURE)
    plate_right = snap(x + SAMPLE + mim.CAPM_M3_ENCLOSURE)
    edge, back = (plate_right, plate_left) if right else (plate_left, plate_right)
    spine_x = snap(back - sign * (GAP_X - 2 * mim.CAPM_M3_ENCLOSURE) / 2)
    spine = rect(cell, layers.MET4, _span(spine_x - SHIELD / 2, spine_x + SHIELD / 2,
                                          grid.at(0, -1)[1] + SAMPLE - _pad_margin(SAMPLE),
                                          grid.at(0, grid.rows)[1] + SAMPLE / 2))
    gate = (edge - sign * COVER, edge + sign * SHIELD)
    stubs = [grid.at(column, row)[1] + SAMPLE - STUB_INSET for row in range(grid.rows)]
    for row in range(grid.rows + 1):
        _, y = grid.at(column, row)
        tab_bottom = y - TAB - mim.CAPM_M3_ENCLOSURE
        if row > 0:
            low = stubs[row - 1] + STUB / 2 + STUB_SPACE
        else:                   # from the ring's met4 over the bottom dummies
            low = spine.bottom
        rect(cell, layers.MET4, _span(spine_x, gate[1], low, tab_bottom))
        high = stubs[row] - STUB / 2 - STUB_SPACE if row < grid.rows else tab_bottom
        rect(cell, layers.MET4, _span(gate[0], gate[1], low, high))
    near = snap(gate[1] + sign * TRUNK_CLEAR)
    trunk = _span(near, near + sign * STUB, 0, 0)
    # units
    corner = "upper right" if right else "upper left"
    reach = abs(near + sign * STUB - edge)
    offsets = {kind: (RISERS[i] if right else SAMPLE - RISERS[i] - 0.3) for i, kind in enumerate(("input", "dac"))}
    outer = min(column, 15 - column) < 4
    for row in range(grid.rows):
        _, y = grid.at(column, row)
        mim.mim_cap(cell, x, y, SAMPLE, SAMPLE, TAB, strip="corner", corner=corner, exit="right" if right else "left",
                    reach=reach)
        kind = "input" if (row % 2 == 0) == outer else "dac"
        tab_via2(cell, x + offsets[kind], x + offsets[kind] + 0.3, y)
    # vss met2 beside the risers, on the trunk's side, from the bottom dummy's tab up
    shield_x = x + (RISER_SHIELD if right else SAMPLE - RISER_SHIELD - 0.3)
    _, y_dummy = grid.at(column, -1)
    rect(cell, layers.MET2, db.DBox(shield_x, y_dummy - mim.VIA2_CAPM_SPACE - 0.3, shield_x + 0.3,
                                    grid.at(column, grid.rows - 1)[1] - mim.VIA2_CAPM_SPACE + 0.1))
    tab_via2(cell, shield_x, shield_x + 0.3, y_dummy)
    # top dummy on vss, both plates joined and tied to the spine
    _, y = grid.at(column, grid.rows)
    pad = mim.mim_cap(cell, x, y, SAMPLE, SAMPLE, TAB)["top"]
    tab_via3(cell, x, y, SAMPLE)
    rect(cell, layers.MET4, _span(spine_x, pad.right if right else pad.left,
                                  y - TAB - mim.CAPM_M3_ENCLOSURE, pad.top))
    return (trunk.left, trunk.right), stubs, offsets


def _span(x1, x2, y1, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def sampling(cell, x0):
    """Cs_in and Cs_dac: 16 columns of 15 trim units, inputs and DAC units alternating by row.

    Columns follow COLUMNS twice, so each side's four columns mirror about the centre. In a
    side's outer pair the inputs sit on even rows, in its inner pair on odd rows: 8 + 8 + 7 + 7
    = 30 of each, and every group maps onto itself through the array's centre. Two columns
    share a trunk gap, with a vss line between their trunks.
    """
    grid = PairGrid(x0, 0.0, SAMPLE, 16, 15)
    order = COLUMNS + COLUMNS
    strips = dummy_ring(cell, grid)
    wires = {}
    trunks = {}
    for column, side in enumerate(order):
        trunks[column], stubs, offsets = sample_column(cell, grid, column)
        x = grid.at(column, 0)[0]
        # Run the input and DAC wires under the column on met2.
        top = grid.at(column, grid.rows - 1)[1] - mim.VIA2_CAPM_SPACE + 0.1
        for kind, offset in offsets.items():
            wires.setdefault(f"{kind}_{side}", []).append((x + offset, x + offset + 0.3, top))
        if column % 2 == 1:     # vss between the pair's trunks, from the ring up to the first bus
            middle = snap((trunks[column - 1][1] + trunks[column][0]) / 2)
            rect(cell, layers.MET4, db.DBox(middle - SHIELD / 2, grid.at(0, -1)[1] + SAMPLE - _pad_margin(SAMPLE),
                                            middle + SHIELD / 2, grid.top() + SUM_CLEAR))
    # Join each bottom-plate net on its met1 bus below the ring.
    names = [f"{kind}_{side}" for side in SIDES for kind in ("input", "dac")]
    left = grid.at(-1, 0)[0] - LABEL_STUB
    for index, name in enumerate(names):
        y = BUS_TOP - index * BUS_PITCH
        end = max(w[1] for w in wires[name])
        bus(cell, layers.MET1, y, BUS_WIDTH, left, end)
        pin(cell, "met1", db.DBox(left, y - BUS_WIDTH / 2, left + 1.0, y + BUS_WIDTH / 2), name)
        for wx0, wx1, top in wires[name]:
            rect(cell, layers.MET2, db.DBox(wx0, y - 0.3, wx1, top))
            mim.via_stack(cell, db.DBox(wx0, y - BUS_WIDTH / 2, wx1, y + BUS_WIDTH / 2), "met1", "met2")
    # Join each column's trunk to its summing plate's met3 bus above the ring.
    base = grid.top() + SUM_CLEAR + SUM_WIDTH / 2
    low = grid.at(0, 0)[1] + SAMPLE - STUB_INSET - STUB / 2
    for index, side in enumerate(SIDES):
        y = base + index * SUM_PITCH
        columns = [c for c, s in enumerate(order) if s == side]
        end = max(trunks[c][1] for c in columns) + 0.3
        bus(cell, layers.MET3, y, SUM_WIDTH, left, end)
        pin(cell, "met3", db.DBox(left, y - SUM_WIDTH / 2, left + 1.0, y + SUM_WIDTH / 2), f"sum_{side}")
        for column in columns:
            trunk_left, trunk_right = trunks[column]
            rect(cell, layers.MET4, db.DBox(trunk_left, low, trunk_right, y + SUM_WIDTH / 2))
            mim.via_stack(cell, db.DBox(trunk_left, y - SUM_WIDTH / 2, trunk_right, y + SUM_WIDTH / 2),
                          "met3", "met4")
    return grid, strips


def integrating(cell, x0):
    """Ci1: 8 columns of 8 units, two mirrored columns a side (16 units of 1/16 pF)."""
    grid = Grid(x0, 0.0, INTEGRATE, 8, 8)
    strips = dummy_ring(cell, grid)
    shields(cell, grid, 0.4)
    wires = {}
    for column, side in enumerate(COLUMNS):
        top_dummy(cell, grid, column)
        x = grid.at(column, 0)[0]
        cx = grid.centre_x(column)
        for row in range(grid.rows):
            _, y = grid.at(column, row)
            mim.mim_cap(cell, x, y, INTEGRATE, INTEGRATE, TAB, strip="column")
            tab_via2(cell, cx - 0.45, cx + 0.45, y)
        top = grid.at(column, grid.rows - 1)[1] - mim.VIA2_CAPM_SPACE + 0.1
        wires.setdefault(side, []).append((cx - 0.5, cx + 0.5, top))
    left = grid.at(-1, 0)[0] - LABEL_STUB
    for index, side in enumerate(SIDES):
        y = BUS_TOP - index * BUS_PITCH
        end = max(w[1] for w in wires[side])
        bus(cell, layers.MET1, y, BUS_WIDTH, left, end)
        pin(cell, "met1", db.DBox(left, y - BUS_WIDTH / 2, left + 1.0, y + BUS_WIDTH / 2), f"ci_{side}_right")
        for wx0, wx1, top in wires[side]:
            rect(cell, layers.MET2, db.DBox(wx0, y - 0.3, wx1, top))
            mim.via_stack(cell, db.DBox(wx0, y - BUS_WIDTH / 2, wx1, y + BUS_WIDTH / 2), "met1", "met2")
    base = grid.top() + SUM_CLEAR + SUM_WIDTH / 2
    for index, side in enumerate(SIDES):
        y = base + index * SUM_PITCH
        columns = [c for c, s in enumerate(COLUMNS) if s == side]
        end = grid.centre_x(max(columns)) + 1.0
        bus(cell, layers.MET3, y, SUM_WIDTH, left, end)
        pin(cell, "met3", db.DBox(left, y - SUM_WIDTH / 2, left + 1.0, y + SUM_WIDTH / 2), f"ci_{side}_left")
        for column in columns:
            strip = top_strip(cell, grid, column, y + SUM_WIDTH / 2)
            mim.via_stack(cell, db.DBox(strip.left, y - SUM_WIDTH / 2, strip.right, y + SUM_WIDTH / 2),
                          "met3", "met4")
    return grid, strips


def feedback(cell, x0):
    """Cg: one row of eight units, each ping-pong pair mirrored about the centre."""
    order = [f"gplus_{s}" for s in SIDES] + [f"gminus_{s}" for s in reversed(SIDES)]
    grid = Grid(x0, 0.0, FEEDBACK, 8, 1)
    strips = dummy_ring(cell, grid)
    shields(cell, grid, 0.3)
    for column, name in enumerate(order):
        top_dummy(cell, grid, column)
        x, y = grid.at(column, 0)
        cx = grid.centre_x(column)
        mim.mim_cap(cell, x, y, FEEDBACK, FEEDBACK, TAB, strip="column")
        tab_via2(cell, cx - 0.15, cx + 0.15, y)
        # Bring the bottom plate (left) down on met2 and the top plate (right) up on met4.
        wire = rect(cell, layers.MET2, db.DBox(cx - 0.15, BUS_TOP - 1.0, cx + 0.15, y - mim.VIA2_CAPM_SPACE + 0.1))
        pin(cell, "met2", db.DBox(wire.left, wire.bottom, wire.right, wire.bottom + 1.0), f"{name}_left")
        strip = top_strip(cell, grid, column, grid.top() + 2.0)
        pin(cell, "met4", db.DBox(strip.left, strip.top - 1.0, strip.right, strip.top), f"{name}_right")
    return grid, strips


def draw(layout):
    """Draw res1_caps into layout and return the cell."""
    cell = layout.create_cell("res1_caps")
    sample_grid, strips = sampling(cell, 0.0)
    integrate_grid, more = integrating(cell, sample_grid.right() + ARRAY_GAP + LABEL_STUB)
    strips += more
    feedback_grid, more = feedback(cell, integrate_grid.right() + ARRAY_GAP)
    strips += more
    # Tie the rings to the substrate: met4 rail, a stack down to a p+ tap.
    left = min(s.left for s in strips)
    right = max(s.right for s in strips)
    rail = rect(cell, layers.MET4, db.DBox(left, RAIL_Y, right, RAIL_Y + 1.0))
    tap_x, tap_y = left + 0.1, RAIL_Y + 0.2
    mim.ptap(cell, tap_x, tap_y)
    mim.via_stack(cell, db.DBox(left, RAIL_Y, left + 1.0, RAIL_Y + 1.0), "met1", "met4")
    pin(cell, "met4", db.DBox(left + 1.5, rail.bottom, left + 2.5, rail.top), "vss")
    return cell
