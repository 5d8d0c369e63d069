import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.primitives import Rules, cuts, label, mos_fingers, new_layout, place, rect

CELL = "antenna_case"
FINGER_UM, LENGTH_UM = 0.42, 0.15     # the least nfet_01v8 gate
GATE_UM2 = FINGER_UM * LENGTH_UM


@dataclass
class Drawn:
    path: Path
    ratio: float                # by hand, from the drawn shapes


def thickness_um(kit, type_name):
    """Thickness of a type from the 'height' lines of the kit's Magic technology file."""
    found = re.search(rf"^\s*height\s+{type_name}\s+[0-9.]+\s+([0-9.]+)\s*$", Path(kit.magic_tech).read_text(), re.M)
    if found is None:
        raise SizerError(f"{kit.magic_tech}: no height of {type_name}")
    return float(found.group(1))


def _start(kit):
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(CELL)
    unit = mos_fingers(layout, kit, "nfet", FINGER_UM, LENGTH_UM, 1, tied=True, name="antenna_unit")
    at = place(top, unit, 0, 0)
    label(top, rules, "m1", at.port("source"), "VSS")
    return layout, rules, top, at


def _region(layout, top, kit, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer(name)))).merged()


def _write(layout, top, path):
    top.flatten(True)
    path = Path(path)
    layout.write(str(path))
    return path


def _gate_strap(layout, top, kit, name, bar):
    """The part of a layer of the gate strap, clear above the diffusion."""
    middle = (_region(layout, top, kit, "diff").bbox().top + bar.bottom) // 2
    above = db.Box(-10 ** 7, middle - middle % 5, 10 ** 7, 10 ** 7)
    pieces = [polygon for polygon in (_region(layout, top, kit, name) & db.Region(above)).each()]
    if not pieces:
        raise SizerError(f"the case's gate strap has no {name}")
    return max(pieces, key=lambda polygon: polygon.bbox().center().y).bbox()


def gate_wire(kit, path, ratio, tie_um=0.0):
    """The least gate with its metal 1 bar run on east as one rectangle, long enough for a metal 1
    ratio of ratio, and with an n+ diffusion tie of tie_um square under the far end where given."""
    layout, rules, top, at = _start(kit)
    bar = at.port("gate")
    perimeter = ratio * GATE_UM2 / thickness_um(kit, "allm1")
    width = rules.up(rules.dbu(perimeter / 2) - bar.height())
    wire = rect(top, rules, "m1", db.Box(bar.left, bar.bottom, bar.left + width, bar.top))
    if tie_um:
        side = rules.up(rules.dbu(tie_um))
        right = wire.right - rules.dbu(1.0)
        tie = rect(top, rules, "diff", db.Box(right - side, bar.top + rules.dbu(1.0), right, bar.top + rules.dbu(1.0) + side))
        rect(top, rules, "nsdm", tie.enlarged(rules("nsd.5a"), rules("nsd.5a")))
        licon, space, _, li_over = rules.cut("licon")
        inset = rules("licon.5c", "licon.5a")
        row = cuts(top, rules, "licon", tie.enlarged(-inset, -inset), licon, space)
        li = rect(top, rules, "li", row.enlarged(li_over, li_over))
        mcon, mcon_space, _, _ = rules.cut("mcon")
        contacts = cuts(top, rules, "mcon", li, mcon, mcon_space)
        rect(top, rules, "m1", db.Box(contacts.left - rules("m1.5"), bar.bottom, contacts.right + rules("m1.5"),
                                       contacts.top + rules("m1.5")))
    metal = _region(layout, top, kit, "m1").interacting(db.Region(wire))
    hand = metal.perimeter() * layout.dbu * thickness_um(kit, "allm1") / GATE_UM2
    return Drawn(_write(layout, top, path), hand)


def _strap_wire(kit, path, layer, height, length_um):
    layout, rules, top, at = _start(kit)
    strap = _gate_strap(layout, top, kit, layer, at.port("gate"))
    bottom = strap.bottom if layer == "li" else strap.top - rules("poly.1a")
    rect(top, rules, layer, db.Box(strap.left, bottom, strap.left + rules.dbu(length_um), strap.top))
    drawn = _region(layout, top, kit, layer).interacting(db.Region(strap))
    hand = drawn.perimeter() * layout.dbu * thickness_um(kit, height) / GATE_UM2
    return Drawn(_write(layout, top, path), hand)


def gate_li_wire(kit, path, length_um):
    """The least gate with an li wire of length_um run east from its gate strap."""
    return _strap_wire(kit, path, "li", "allli", length_um)


def gate_poly_wire(kit, path, length_um):
    """The least gate with a poly wire of length_um run east from its poly strap."""
    return _strap_wire(kit, path, "poly", "allpoly", length_um)


def gate_contacts(kit, path, count):
    """The least gate with its li strap run east into a pad that holds count mcons in one row,
    and no metal 1 over them but the gate bar's own."""
    layout, rules, top, at = _start(kit)
    bar = at.port("gate")
    strap = _gate_strap(layout, top, kit, "li", bar)
    mcon, space, _, _ = rules.cut("mcon")
    pitch = mcon + space
    left = bar.right + rules.dbu(1.0)
    pad = rect(top, rules, "li", db.Box(strap.left, strap.bottom, left + count * pitch + rules.dbu(0.2), strap.top))
    row = db.Box(left, pad.bottom, left + count * pitch - space, pad.top)
    cuts(top, rules, "mcon", row, mcon, space)
    rect(top, rules, "m1", row.enlarged(rules("m1.5"), rules("m1.4")))
    contacts = _region(layout, top, kit, "mcon")
    on_gate = contacts.interacting(_region(layout, top, kit, "li").interacting(db.Region(strap)))
    hand = on_gate.area() * layout.dbu ** 2 / GATE_UM2
    return Drawn(_write(layout, top, path), hand)


def wire_alone(kit, path):
    """A metal 1 wire and nothing else, a cell with no gate."""
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(CELL)
    rect(top, rules, "m1", db.Box(0, 0, rules.dbu(10.0), rules.dbu(0.5)))
    return _write(layout, top, path)
