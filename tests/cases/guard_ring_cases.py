from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ardent_sizer.layout.primitives import DBU_UM, Rules, cuts, label, new_layout, rect, ring_lanes

CELL = "pd_buffer"
TOP = "predistorter"


@dataclass
class Drawn:
    path: Path
    cell: str
    inner: db.Box                               # inner edge of the ring, database units
    outer: db.Box
    gates: list = field(default_factory=list)   # gate boxes in the order drawn
    tooth: db.Box = None

    def um(self, value):
        return round(value * DBU_UM, 6)

    def center_um(self, gate):
        center = gate.center()
        return f"({self.um(center.x):g}, {self.um(center.y):g}) um"


# DRAWING

def device(cell, rules, left, bottom):
    """An nfet_01v8 of least width and length with its diff's lower left corner at (left, bottom)."""
    length, width = rules("poly.1a"), rules("difftap.2")
    reach, endcap = rules("poly.7"), rules("poly.8")
    rect(cell, rules, "diff", db.Box(left, bottom, left + 2 * reach + length, bottom + width))
    gate = db.Box(left + reach, bottom, left + reach + length, bottom + width)
    rect(cell, rules, "poly", gate.enlarged(0, endcap))
    return gate


def implant(cell, rules):
    """One nsdm over the devices, closed across gaps under its spacing nsdm.1."""
    diff = db.Region(cell.begin_shapes_rec(rules.layer("diff")))
    close = rules.up(rules("nsdm.1") // 2)
    grow = rules("nsd.5a")
    cell.shapes(rules.layer("nsdm")).insert(diff.sized(close).sized(-close).sized(grow))


def device_width(rules):
    return 2 * rules("poly.7") + rules("poly.1a")


def _split(box, gap, clearance):
    """A cut lane with the span of a gap and its clearance taken out."""
    if gap is None or not box.overlaps(gap.enlarged(clearance, clearance)):
        return [box]
    return [part for part in (db.Box(box.left, box.bottom, gap.left - clearance, box.top),
                              db.Box(gap.right + clearance, box.bottom, box.right, box.top))
            if part.width() > 0]


def _fill(cell, rules, layer, lanes, size, space, gap, clearance):
    for lane in lanes:
        for part in _split(lane, gap, clearance):
            if min(part.width(), part.height()) >= size:
                cuts(cell, rules, layer, part, size, space)


def ring(cell, rules, inner, tap_gap=0, m1_gap=0, licon=True, tie="VSS"):
    """A p+ tap ring outside inner, contacted through licon, li and mcon up to an m1 band.

    A tap gap opens the tap alone and an m1 gap the m1 alone, both in the middle of the north side.
    The m1 band carries the label tie on its south side, none where tie is empty.
    """
    licon_size, licon_space, _, li_over = rules.cut("licon")
    mcon_size, mcon_space, _, m1_over = rules.cut("mcon")
    lane = rules("licon.7")
    width = licon_size + 2 * lane
    outer = inner.enlarged(width, width)
    middle = rules.down(inner.center().x)

    def opening(gap):
        left = middle - rules.down(gap // 2)
        return db.Box(left, inner.top, left + gap, outer.top) if gap else None

    # TAP AND IMPLANT
    tap_open = opening(tap_gap)
    tap = db.Region(outer) - db.Region(inner)
    if tap_open:
        tap -= db.Region(tap_open)
    cell.shapes(rules.layer("tap")).insert(tap)
    over = rules("psd.5a", "psd.5b")
    cell.shapes(rules.layer("psdm")).insert(
        db.Region(outer.enlarged(over, over)) - db.Region(inner.enlarged(-over, -over)))

    # CONTACTS
    if licon:
        lanes = ring_lanes(outer, inner, lane, licon_space)
        _fill(cell, rules, "licon", lanes.values(), licon_size, licon_space, tap_open, lane)
    li_outer = outer.enlarged(li_over - lane, li_over - lane)
    li_inner = inner.enlarged(lane - li_over, lane - li_over)
    band = db.Region(li_outer) - db.Region(li_inner)
    cell.shapes(rules.layer("li")).insert(band)

    # METAL 1
    m1_open = opening(m1_gap)
    metal = band.dup()
    if m1_open:
        metal -= db.Region(db.Box(m1_open.left, li_inner.top, m1_open.right, li_outer.top))
    cell.shapes(rules.layer("m1")).insert(metal)
    lanes = ring_lanes(li_outer, li_inner, m1_over, mcon_space)
    _fill(cell, rules, "mcon", lanes.values(), mcon_size, mcon_space, m1_open, m1_over)
    if tie:
        label(cell, rules, "m1", db.Box(middle - 100, li_outer.bottom, middle + 100, li_inner.bottom), tie)
    return outer


def _write(layout, path):
    path = Path(path)
    layout.write(str(path))
    return path


def _pair(rules):
    """Two devices side by side at difftap.3 and the inner edge of a ring at that spacing around them."""
    space = max(rules("difftap.3"), rules("poly.8") + rules("poly.4"))
    step = device_width(rules) + rules("difftap.3")
    corners = [(0, 0), (step, 0)]
    inner = db.Box(-space, -space, step + device_width(rules) + space, rules("difftap.2") + space)
    return corners, inner


def draw(kit, path, corners, inner, cell_name=CELL, tooth=None, **options):
    layout = new_layout()
    rules = Rules(kit, layout)
    cell = layout.create_cell(cell_name)
    gates = [device(cell, rules, x, y) for x, y in corners]
    implant(cell, rules)
    outer = ring(cell, rules, inner, **options)
    if tooth is not None:
        rect(cell, rules, "tap", tooth)
        rect(cell, rules, "psdm", tooth)
    return Drawn(_write(layout, path), cell_name, inner, outer, gates, tooth)


# CASES

def closed_ring(kit, path):
    corners, inner = _pair(Rules(kit, new_layout()))
    return draw(kit, path, corners, inner)


def tap_gap(kit, path, steps=1):
    """The tap opened by difftap.3 and a number of grid steps; one step over the rule passes DRC."""
    rules = Rules(kit, new_layout())
    corners, inner = _pair(rules)
    return draw(kit, path, corners, inner, tap_gap=rules("difftap.3") + steps * rules.grid)


def m1_gap(kit, path, steps=1):
    """The m1 opened by m1.2 and a grid step over a closed tap."""
    rules = Rules(kit, new_layout())
    corners, inner = _pair(rules)
    return draw(kit, path, corners, inner, m1_gap=rules("m1.2") + steps * rules.grid)


def no_licon(kit, path):
    corners, inner = _pair(Rules(kit, new_layout()))
    return draw(kit, path, corners, inner, licon=False)


def untied(kit, path, tie=""):
    """The closed ring with no label on its m1, or with a label of another net."""
    corners, inner = _pair(Rules(kit, new_layout()))
    return draw(kit, path, corners, inner, tie=tie)


def gate_past_ring(kit, path):
    """A third device whose gate starts one grid step past the ring's outer east edge."""
    rules = Rules(kit, new_layout())
    corners, inner = _pair(rules)
    width = rules.cut("licon")[0] + 2 * rules("licon.7")
    left = inner.right + width + rules.grid - rules("poly.7")
    return draw(kit, path, corners + [(left, 0)], inner)


def gate_on_ring(kit, path, overlap):
    """The east device moved until its gate reaches the ring's inner edge and goes overlap past it."""
    rules = Rules(kit, new_layout())
    (west, (_, bottom)), inner = _pair(rules)
    left = inner.right + overlap - rules("poly.7") - rules("poly.1a")
    return draw(kit, path, [west, (left, bottom)], inner)


def unequal(kit, path, near_first):
    """Two devices, one nearer the west or east inner edge, drawn west first."""
    rules = Rules(kit, new_layout())
    near = rules("difftap.3")
    far = near + 10 * rules.grid
    width = device_width(rules)
    west, east = (near, far) if near_first else (far, near)
    span = west + width + rules("difftap.3") + width + east
    margin = 2 * (rules("poly.7") + far)
    inner = db.Box(0, -margin, span, rules("difftap.2") + margin)
    corners = [(west, 0), (span - east - width, 0)]
    return draw(kit, path, corners, inner)


def ring_with_tooth(kit, path):
    """A p+ tooth hung from the north inner edge, its corner 3 by 4 units off the east gate's corner."""
    rules = Rules(kit, new_layout())
    corners, inner = _pair(rules)
    left, bottom = corners[-1]
    right, top = left + rules("poly.7") + rules("poly.1a"), bottom + rules("difftap.2")
    unit = 4 * rules.grid
    tooth = db.Box(right + 3 * unit, top + 4 * unit, right + 13 * unit, inner.top)
    return draw(kit, path, corners, inner, tooth=tooth)


def ring_alone(kit, path):
    _, inner = _pair(Rules(kit, new_layout()))
    return draw(kit, path, [], inner)


def placed_in_top(kit, path):
    """The closed ring's pd_buffer placed rotated and moved in a top cell predistorter."""
    layout = new_layout()
    rules = Rules(kit, layout)
    corners, inner = _pair(rules)
    block = layout.create_cell(CELL)
    for x, y in corners:
        device(block, rules, x, y)
    implant(block, rules)
    outer = ring(block, rules, inner)
    top = layout.create_cell(TOP)
    trans = db.Trans(1, False, 20 * rules.grid, 40 * rules.grid)
    top.insert(db.CellInstArray(block.cell_index(), trans))
    return Drawn(_write(layout, path), TOP, inner.transformed(trans), outer.transformed(trans))


def garbled(path):
    path = Path(path)
    path.write_text("pd_buffer guard ring\nthis file holds text, not a GDS stream\n")
    return path


def truncated(kit, path):
    """The closed ring's GDS cut off halfway."""
    whole = closed_ring(kit, Path(path).with_suffix(".whole.gds")).path
    data = whole.read_bytes()
    Path(path).write_bytes(data[:len(data) // 2])
    return Path(path)
