import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.primitives import Rules, cuts, label, mos_fingers, new_layout, place, rect

CELL = "antenna_case"
FINGER_UM, LENGTH_UM = 0.42, 0.15     # the least nfet_01v8 gate


@dataclass
class Drawn:
    path: Path
    gate_um2: float
    metal1_perimeter_um: float
    thickness_um: float

    @property
    def ratio(self):
        """Hand calculation of Magic's sidewall ratio on metal 1: perimeter times thickness over gate area."""
        return self.metal1_perimeter_um * self.thickness_um / self.gate_um2


def thickness_um(kit, type_name="allm1"):
    """Thickness of a type from the 'height' lines of the kit's Magic technology file."""
    found = re.search(rf"^\s*height\s+{type_name}\s+[0-9.]+\s+([0-9.]+)\s*$", Path(kit.magic_tech).read_text(), re.M)
    if found is None:
        raise SizerError(f"{kit.magic_tech}: no height of {type_name}")
    return float(found.group(1))


def gate_wire(kit, path, ratio, tie_um=0.0):
    """The least gate with its metal 1 bar run on east as one rectangle, long enough for a metal 1
    ratio of ratio (no other metal 1 is on the net), and with an n+ diffusion tie of tie_um square
    under the far end where tie_um is given."""
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(CELL)
    unit = mos_fingers(layout, kit, "nfet", FINGER_UM, LENGTH_UM, 1, tied=True, name="antenna_unit")
    at = place(top, unit, 0, 0)
    bar = at.port("gate")
    gate_um2 = FINGER_UM * LENGTH_UM
    thickness = thickness_um(kit)
    perimeter = ratio * gate_um2 / thickness
    width = rules.up(rules.dbu(perimeter / 2) - bar.height())
    wire = rect(top, rules, "m1", db.Box(bar.left, bar.bottom, bar.left + width, bar.top))
    label(top, rules, "m1", at.port("source"), "VSS")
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
    top.flatten(True)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("m1")))).merged()
    on_gate = metal.interacting(db.Region(wire))
    path = Path(path)
    layout.write(str(path))
    return Drawn(path, gate_um2, on_gate.perimeter() * layout.dbu, thickness)


def gate_li_wire(kit, path, length_um):
    """The least gate with an li wire of length_um run east from its gate strap."""
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(CELL)
    unit = mos_fingers(layout, kit, "nfet", FINGER_UM, LENGTH_UM, 1, tied=True, name="antenna_unit")
    at = place(top, unit, 0, 0)
    bar = at.port("gate")
    strap = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("li")))).each()
             if polygon.bbox().center().y > bar.bottom]
    if not strap:
        raise SizerError("the case's gate strap has no li")
    li = max(strap, key=lambda box: box.center().y)
    rect(top, rules, "li", db.Box(li.left, li.bottom, li.left + rules.dbu(length_um), li.top))
    label(top, rules, "m1", at.port("source"), "VSS")
    top.flatten(True)
    path = Path(path)
    layout.write(str(path))
    return path


def wire_alone(kit, path):
    """A metal 1 wire and nothing else, a cell with no gate."""
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(CELL)
    rect(top, rules, "m1", db.Box(0, 0, rules.dbu(10.0), rules.dbu(0.5)))
    path = Path(path)
    layout.write(str(path))
    return path
