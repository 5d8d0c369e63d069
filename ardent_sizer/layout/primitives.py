import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.kits import segment_length_um
from ardent_sizer.kits.sky130 import CAP_MIM, DIODE, RES_HIGH_PO

DBU_UM = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


# GEOMETRY

@dataclass
class Block:
    """A drawn primitive: its cell, metal port boxes per net and the figures it was drawn to."""
    cell: db.Cell
    ports: dict = field(default_factory=dict)     # net -> [(layer name, db.Box)]
    figures: dict = field(default_factory=dict)

    @property
    def bbox(self):
        return self.cell.bbox()

    def port(self, net, layer=None):
        boxes = [box for name, box in self.ports.get(net, []) if layer is None or name == layer]
        if not boxes:
            raise SizerError(f"cell {self.cell.name} has no port {net}" + (f" on {layer}" if layer else ""))
        return boxes[0]

    def add_port(self, net, layer, box):
        self.ports.setdefault(net, []).append((layer, box))

    def extent(self, rules, layer):
        """Bounding box of all that is drawn on one layer."""
        box = db.Region(self.cell.begin_shapes_rec(rules.layer(layer))).bbox()
        if box.empty():
            raise SizerError(f"cell {self.cell.name} draws nothing on {layer}")
        return box


@dataclass
class Placed:
    block: Block
    trans: db.Trans

    @property
    def bbox(self):
        return self.block.bbox.transformed(self.trans)

    def port(self, net, layer=None):
        return self.block.port(net, layer).transformed(self.trans)


def place(top, block, dx, dy, mirror=False, quarter_turns=0):
    """Place a block moved by (dx, dy), mirrored about the x axis and then turned counter-clockwise first."""
    trans = db.Trans(int(quarter_turns) % 4, bool(mirror), int(dx), int(dy))
    top.insert(db.CellInstArray(block.cell.cell_index(), trans))
    return Placed(block, trans)


class Rules:
    """Kit rules and layers in database units, with the grid snapping the drawing needs."""

    def __init__(self, kit, layout):
        self.tech = kit.tech
        self.layout = layout
        self.grid = self.dbu(self.tech.grid_um)
        self._layers = {}

    def dbu(self, value_um):
        return int(round(value_um / DBU_UM))

    def um(self, value_dbu):
        return value_dbu * DBU_UM

    def __call__(self, *names):
        """The largest of the named rules, in database units, snapped up to the grid."""
        return self.up(max(self.dbu(self.tech.rule(name)) for name in names))

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return (value // self.grid) * self.grid

    def on_grid(self, value_um, what):
        value = self.dbu(value_um)
        if abs(value * DBU_UM - value_um) > 1e-9 or value % self.grid:
            raise SizerError(f"{what} of {value_um} um is off the {self.tech.grid_um} um grid")
        return value

    def layer(self, name):
        if name not in self._layers:
            self._layers[name] = self.layout.layer(*self.tech.layer(name))
        return self._layers[name]

    def label_layer(self, name):
        key = name + ".label"
        if key not in self._layers:
            self._layers[key] = self.layout.layer(*self.tech.label(name))
        return self._layers[key]

    def cut(self, name):
        """Size, space and the enclosures below and above of each cut layer."""
        if name == "licon":
            return self("licon.1", "licon.3"), self("licon.2"), 0, self("li.5")
        if name == "mcon":
            return self("ct.1_a", "mcon.1"), self("ct.2", "mcon.2"), 0, self("m1.4", "m1.5")
        if name == "via":
            return self("via.1a_a"), self("via.2"), self("via.4a", "via.5a"), self("m2.4", "m2.5")
        if name == "via2":
            return self("via2.1a_a"), self("via2.2"), self("via2.4", "via2.5"), self("m3.4", "via2.5")
        if name == "via3":
            return self("via3.1_a"), self("via3.2"), self("via3.4", "via3.5"), self("m4.3")
        raise SizerError(f"no cut layer {name}")


def rect(cell, rules, layer, box):
    if box.width() <= 0 or box.height() <= 0:
        raise SizerError(f"cell {cell.name}: empty {layer} box {box}")
    for value in (box.left, box.bottom, box.right, box.top):
        if value % rules.grid:
            raise SizerError(f"cell {cell.name}: {layer} box {box} is off the grid")
    cell.shapes(rules.layer(layer)).insert(box)
    return box


def _line(rules, low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + rules.down((high - low - used) // 2)
    return [start + i * (size + space) for i in range(count)]


def cuts(cell, rules, layer, region, size, space):
    """Fill a region with a centred array of cuts; size may be (width, height) for slots."""
    width, height = size if isinstance(size, tuple) else (size, size)
    xs = _line(rules, region.left, region.right, width, space)
    ys = _line(rules, region.bottom, region.top, height, space)
    if not xs or not ys:
        raise SizerError(f"cell {cell.name}: no {layer} cut fits in {region}")
    shapes = cell.shapes(rules.layer(layer))
    for x in xs:
        for y in ys:
            shapes.insert(db.Box(x, y, x + width, y + height))
    return db.Box(xs[0], ys[0], xs[-1] + width, ys[-1] + height)


def centred(x, y, side):
    half = side // 2
    return db.Box(x - half, y - half, x - half + side, y - half + side)


def cut_at(cell, rules, layer, x, y):
    """One cut of the layer's least size centred on (x, y)."""
    return rect(cell, rules, layer, centred(x, y, rules.cut(layer)[0]))


def via_stack_least(rules):
    """Smallest square that holds one cut of every via with its enclosures and meets each metal's area."""
    sizes = [rules.cut(via) for via in ("via", "via2", "via3")]
    cut = max(size + 2 * max(below, above) for size, _, below, above in sizes)
    area = max(rules.tech.rule(name) for name in ("m1.6", "m2.6", "m3.6", "m4.4a"))
    return max(cut, rules.up(math.ceil(math.sqrt(area) / DBU_UM)))


def via_stack(cell, rules, box, bottom, top):
    """Metal patches on every level from bottom to top over box, with a via array between each pair."""
    metals = ["m1", "m2", "m3", "m4"]
    vias = {"m1": "via", "m2": "via2", "m3": "via3"}
    low, high = metals.index(bottom), metals.index(top)
    for metal in metals[low:high + 1]:
        rect(cell, rules, metal, box)
    for metal in metals[low:high]:
        size, space, below, above = rules.cut(vias[metal])
        margin = max(below, above)
        cuts(cell, rules, vias[metal], box.enlarged(-margin, -margin), size, space)
    return box


def label(cell, rules, metal, box, text):
    center = box.center()
    cell.shapes(rules.label_layer(metal)).insert(db.Text(text, db.Trans(center.x, center.y)))


def write_flat(layout, rules, cell, ports, out_gds):
    """Label each port on its metal, flatten the cell and write it alone; its size in um."""
    for port, (metal, box) in ports.items():
        label(cell, rules, metal, box, port)
    cell.flatten(True)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(out_gds), options)
    box = cell.dbbox()
    return {"gds": out_gds, "width_um": round(box.width(), 3), "height_um": round(box.height(), 3)}


# DIODE ARRAY

def ring_lanes(outer, inner, inset, space):
    """Cut lanes along the four sides of a ring, the south and north ones kept clear of the corners."""
    west = db.Box(outer.left + inset, outer.bottom + inset, inner.left - inset, outer.top - inset)
    east = db.Box(inner.right + inset, outer.bottom + inset, outer.right - inset, outer.top - inset)
    south = db.Box(west.right + space, outer.bottom + inset, east.left - space, inner.bottom - inset)
    north = db.Box(west.right + space, inner.top + inset, east.left - space, outer.top - inset)
    return {"west": west, "east": east, "south": south, "north": north}


def diode_array(layout, kit, anode_um, count=1, exit_um=0.5, name="pd_diode"):
    """Square p+ anodes of the pd2nw diode in one n-well, ringed by an n+ tap that is the cathode.

    The metal 1 ring is left open on the east side, where a metal 1 stub carries the anode out.
    """
    rules = Rules(kit, layout)
    if DIODE not in rules.tech.devices:
        raise SizerError(f"the kit extracts no {DIODE}")
    if count < 1:
        raise SizerError(f"diode_array needs at least one anode, not {count}")
    side = rules.on_grid(anode_um, "anode side")
    licon, licon_space, _, li_over = rules.cut("licon")
    mcon, mcon_space, _, m1_over = rules.cut("mcon")
    inset = rules("licon.5a", "licon.5c", "li.5")
    least = max(rules("difftap.1"), licon + 2 * inset)
    if side < least:
        raise SizerError(f"anode side {anode_um} um is under {rules.um(least):.3f} um, "
                         f"the least that difftap.1 and a contact inside licon.5c and li.5 allow")
    cell = layout.create_cell(name)
    block = Block(cell)

    # ANODES
    pitch = side + rules("difftap.3")
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    for k in range(count):
        i, j = k % columns, k // columns
        anode = db.Box(i * pitch, j * pitch, i * pitch + side, j * pitch + side)
        rect(cell, rules, "diff", anode)
        rect(cell, rules, "areaid_de", anode)
        cuts(cell, rules, "licon", anode.enlarged(-inset, -inset), licon, licon_space)
    array = db.Box(0, 0, (columns - 1) * pitch + side, (rows - 1) * pitch + side)
    rect(cell, rules, "li", array)
    cuts(cell, rules, "mcon", array.enlarged(-m1_over, -m1_over), mcon, mcon_space)
    rect(cell, rules, "m1", array)
    block.add_port("anode", "m1", array)

    # CATHODE RING
    # The p+ and n+ implants meet halfway between anode and ring.
    half = max(rules("psd.5a"), rules("nsd.5a"), rules.up(rules("difftap.3") // 2))
    lane = rules("licon.7")
    inner = array.enlarged(2 * half, 2 * half)
    outer = inner.enlarged(licon + 2 * lane, licon + 2 * lane)
    rect(cell, rules, "psdm", array.enlarged(half, half))
    nsd = rules("nsd.5a")
    cell.shapes(rules.layer("nsdm")).insert(db.Region(outer.enlarged(nsd, nsd)) - db.Region(array.enlarged(half, half)))
    cell.shapes(rules.layer("tap")).insert(db.Region(outer) - db.Region(inner))
    well = rect(cell, rules, "nwell", outer.enlarged(rules("difftap.10"), rules("difftap.10")))
    for box in ring_lanes(outer, inner, lane, licon_space).values():
        cuts(cell, rules, "licon", box, licon, licon_space)
    li_outer = outer.enlarged(li_over - lane, li_over - lane)
    li_inner = inner.enlarged(lane - li_over, lane - li_over)
    cell.shapes(rules.layer("li")).insert(db.Region(li_outer) - db.Region(li_inner))

    # Metal 1 ring, open on the east side for the anode exit
    exit_width = rules.up(rules.dbu(exit_um))
    clearance = rules("m1.2", "m1.3ab")
    middle = rules.down(array.center().y - exit_width // 2)
    opening = db.Box(li_inner.right, middle - clearance, li_outer.right, middle + exit_width + clearance)
    ring = db.Region(li_outer) - db.Region(li_inner) - db.Region(opening)
    cell.shapes(rules.layer("m1")).insert(ring)
    lanes = ring_lanes(li_outer, li_inner, m1_over, mcon_space)
    east = lanes.pop("east")
    lanes["east_low"] = db.Box(east.left, east.bottom, east.right, opening.bottom - m1_over)
    lanes["east_high"] = db.Box(east.left, opening.top + m1_over, east.right, east.top)
    for box in lanes.values():
        if min(box.width(), box.height()) >= mcon:
            cuts(cell, rules, "mcon", box, mcon, mcon_space)
    block.add_port("cathode", "m1", db.Box(li_outer.left, li_outer.bottom, li_outer.right, li_inner.bottom))

    rect(cell, rules, "m1", db.Box(array.right - exit_width, middle, well.right, middle + exit_width))
    block.add_port("exit", "m1", db.Box(well.right - exit_width, middle, well.right, middle + exit_width))

    anodes = db.Region(cell.begin_shapes_rec(rules.layer("diff"))) & db.Region(cell.begin_shapes_rec(rules.layer("areaid_de")))
    block.figures = {"area_um2": anodes.area() * DBU_UM ** 2, "perim_um": anodes.perimeter() * DBU_UM,
                     "anodes": count, "side_um": anode_um}
    return block


# RESISTOR STRING

def res_high_po_device(kit, width_um):
    devices = {}
    for device in kit.tech.devices:
        found = re.fullmatch(re.escape(RES_HIGH_PO) + r"_(\d+)p(\d+)", device)
        if found:
            devices[round(float(f"{found.group(1)}.{found.group(2)}"), 3)] = device
    if round(width_um, 3) not in devices:
        widths = ", ".join(f"{w:g}" for w in sorted(devices))
        raise SizerError(f"res_high_po width {width_um} um is not one the kit extracts ({widths} um)")
    return devices[round(width_um, 3)]


def resistor_string(layout, kit, total_ohm, segments, width_um, name="pd_rb", length_um=None):
    """res_high_po segments standing side by side, joined head to head in metal 1 as a meander.

    The segment length follows from total_ohm, or is given as length_um where the sizer chose it.
    """
    rules = Rules(kit, layout)
    device = res_high_po_device(kit, width_um)
    if segments < 1:
        raise SizerError(f"resistor_string needs at least one segment, not {segments}")
    width = rules.on_grid(width_um, "resistor width")
    if length_um is None:
        length_um = segment_length_um(kit, total_ohm / segments, width_um)
    else:
        rules.on_grid(length_um, "resistor segment length")
    border, slot_width, slot_space, end_border, slot_length, _ = (rules.dbu(v) for v in rules.tech.contact_slots("xpc"))
    slot_length = max(slot_length, rules("licon.1c"))
    length = rules.dbu(length_um)
    # Magic takes the body between the heads, each grown by the slot border, and holds it to P+ poly.1a.
    least = 2 * end_border + rules("P+ poly.1a")
    if length < least:
        raise SizerError(f"a res_high_po segment of {length_um} um is under the {rules.um(least):.3f} um "
                         f"that P+ poly.1a leaves between the heads")
    cell = layout.create_cell(name)
    block = Block(cell)

    # SEGMENTS
    head = end_border + slot_length
    poly_length = length + 2 * head
    pitch = width + rules("poly.2", "poly.9")
    li_over = rules.cut("licon")[3]
    size, space, _, m1_over = rules.cut("mcon")
    heads = []
    for i in range(segments):
        x = i * pitch
        rect(cell, rules, "poly", db.Box(x, 0, x + width, poly_length))
        rect(cell, rules, "poly_rs", db.Box(x, head, x + width, head + length))
        pair = []
        for y in (end_border, head + length):
            across = db.Box(x + border, y, x + width - border, y + slot_length)
            row = cuts(cell, rules, "licon", across, (slot_width, slot_length), slot_space)
            li = rect(cell, rules, "li", row.enlarged(li_over, li_over))
            cuts(cell, rules, "mcon", li.enlarged(-m1_over, -m1_over), size, space)
            pair.append(rect(cell, rules, "m1", li))
        heads.append(pair)

    # Meander straps, top heads first
    for i in range(segments - 1):
        end = 1 - i % 2
        rect(cell, rules, "m1", heads[i][end] + heads[i + 1][end])
        block.add_port(f"node{i + 1}", "m1", heads[i][end])
    block.add_port("start", "m1", heads[0][0])
    block.add_port("end", "m1", heads[-1][segments % 2])

    # Implants and markers around the whole string
    body = db.Box(0, 0, (segments - 1) * pitch + width, poly_length)
    for mask, layer in (("RPM", "rpm"), ("PSDM", "psdm"), ("NPC", "npc")):
        grow = rules.up(rules.dbu(rules.tech.mask_grow(mask, "xhrpoly")))
        box = body.enlarged(grow, grow)
        if layer == "rpm" and box.width() < rules("rpm.1a"):
            box = box.enlarged(rules.up((rules("rpm.1a") - box.width()) // 2), 0)
        rect(cell, rules, layer, box)

    figures = kit.res_high_po
    block.figures = {"device": device, "length_um": length_um, "width_um": width_um, "segments": segments,
                     "segment_ohm": figures.ohms(width_um, length_um),
                     "total_ohm": segments * figures.ohms(width_um, length_um)}
    return block


# MIM CAPACITOR

def mim_cap(layout, kit, side_um, units, columns=None, landing="west", landing_um=2.0, name="pd_mim"):
    """Square MIM units on one metal 3 bottom plate, each with a via3 array up to one metal 4 top plate.

    The bottom plate reaches out on the landing side, clear of capm, for labels and vias to the net.
    """
    rules = Rules(kit, layout)
    if CAP_MIM not in rules.tech.devices:
        raise SizerError(f"the kit extracts no {CAP_MIM}")
    if units < 1:
        raise SizerError(f"mim_cap needs at least one unit, not {units}")
    side = rules.on_grid(side_um, "MIM unit side")
    if side < rules("capm.1"):
        raise SizerError(f"MIM unit side {side_um} um is under capm.1 ({rules.tech.rule('capm.1')} um)")
    size, space, _, m4_over = rules.cut("via3")
    inset = rules("capm.4")
    plate_over = rules("capm.3")
    land = rules.up(rules.dbu(landing_um))
    if land < plate_over:
        raise SizerError(f"MIM landing of {landing_um} um is under capm.3")
    grow = {"west": (land, plate_over, plate_over, plate_over), "east": (plate_over, plate_over, land, plate_over),
            "south": (plate_over, land, plate_over, plate_over), "north": (plate_over, plate_over, plate_over, land)}
    if landing not in grow:
        raise SizerError(f"MIM landing side must be one of {', '.join(grow)}, not {landing}")
    cell = layout.create_cell(name)
    block = Block(cell)

    # UNITS
    columns = columns or math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    pitch = side + rules("capm.2a", "capm.2b")
    for k in range(units):
        i, j = k % columns, k // columns
        unit = db.Box(i * pitch, j * pitch, i * pitch + side, j * pitch + side)
        rect(cell, rules, "capm", unit)
        cuts(cell, rules, "via3", unit.enlarged(-inset, -inset), size, space)
    bank = db.Box(0, 0, (columns - 1) * pitch + side, (rows - 1) * pitch + side)

    # PLATES
    top = rect(cell, rules, "m4", bank.enlarged(m4_over - inset, m4_over - inset))
    west, south, east, north = grow[landing]
    plate = rect(cell, rules, "m3", db.Box(bank.left - west, bank.bottom - south, bank.right + east, bank.top + north))
    strip = {"west": db.Box(plate.left, plate.bottom, bank.left - plate_over, plate.top),
             "east": db.Box(bank.right + plate_over, plate.bottom, plate.right, plate.top),
             "south": db.Box(plate.left, plate.bottom, plate.right, bank.bottom - plate_over),
             "north": db.Box(plate.left, bank.top + plate_over, plate.right, plate.top)}[landing]
    block.add_port("top", "m4", top)
    block.add_port("bottom", "m3", strip)
    block.add_port("bottom", "m3", plate)

    capm = db.Region(cell.begin_shapes_rec(rules.layer("capm")))
    side_um = rules.um(side)
    block.figures = {"units": units, "side_um": side_um, "capm_um2": capm.area() * DBU_UM ** 2,
                     "farads": units * kit.mim.farads(side_um, side_um)}
    return block


# SUBSTRATE RING

RING_SIDES = ("south", "west", "north", "east")


def substrate_ring(layout, kit, well, openings=(), name="pd_ring"):
    """A closed p+ tap ring in the substrate around a well box, contacted up to metal 1.

    Each opening is a (side, low, high) span of a metal 1 track that crosses the ring. Metal 1
    is left out around it, while tap, licon and li stay closed underneath. The tie ports are the
    metal 1 sides, south first.
    """
    rules = Rules(kit, layout)
    if well.empty() or min(well.width(), well.height()) < rules("nwell.1"):
        raise SizerError(f"substrate ring around {well} needs a well box at least "
                         f"{rules.um(rules('nwell.1')):.3f} um on each side (nwell.1)")
    for value in (well.left, well.bottom, well.right, well.top):
        if value % rules.grid:
            raise SizerError(f"substrate ring around {well}: the box is off the {rules.tech.grid_um} um grid")
    # An n+ tap in the well sits difftap.10 inside its edge, so difftap.3 to it may also bind.
    gap = max(rules("difftap.11"), rules.up(rules("difftap.3") - rules("difftap.10")))
    block = _tap_ring(layout, rules, well.enlarged(gap, gap), openings, name)
    block.figures.update({"well_width_um": round(rules.um(well.width()), 3),
                          "well_height_um": round(rules.um(well.height()), 3), "gap_um": round(rules.um(gap), 3)})
    block.figures["squares"] = gap / rules.dbu(block.figures["inner_perim_um"])
    return block


GUARD_GAP_UM = 1.0      # from whatever the ring encloses to its inner edge


def guard_ring(layout, kit, content, gap_um=GUARD_GAP_UM, name="pd_guard"):
    """A closed p+ substrate ring with contacts and a closed metal 1 band around a content box.

    The band is tied to VSS where a track lands on it; nothing crosses it below metal 2.
    """
    rules = Rules(kit, layout)
    if content.empty():
        raise SizerError("guard ring around an empty box")
    gap = rules.up(rules.dbu(gap_um))
    least = max(rules("difftap.3"), rules("difftap.11"), 2 * rules("psd.5a"))
    if gap < least:
        raise SizerError(f"guard ring gap of {gap_um} um is under {rules.um(least):.3f} um, the least that "
                         f"difftap.3, difftap.11 and the implant overlaps allow")
    inner = db.Box(rules.down(content.left) - gap, rules.down(content.bottom) - gap,
                   rules.up(content.right) + gap, rules.up(content.top) + gap)
    block = _tap_ring(layout, rules, inner, (), name)
    block.figures["gap_um"] = round(rules.um(gap), 3)
    return block


def _tap_ring(layout, rules, inner, openings, name):
    licon, licon_space, _, li_over = rules.cut("licon")
    mcon, mcon_space, _, m1_over = rules.cut("mcon")
    lane = rules("licon.7")
    width = licon + 2 * lane
    cell = layout.create_cell(name)
    block = Block(cell)

    # TAP AND IMPLANT
    outer = inner.enlarged(width, width)
    cell.shapes(rules.layer("tap")).insert(db.Region(outer) - db.Region(inner))
    over = rules("psd.5a", "psd.5b")
    cell.shapes(rules.layer("psdm")).insert(
        db.Region(outer.enlarged(over, over)) - db.Region(inner.enlarged(-over, -over)))

    # CONTACTS
    for box in ring_lanes(outer, inner, lane, licon_space).values():
        cuts(cell, rules, "licon", box, licon, licon_space)
    li_outer = outer.enlarged(li_over - lane, li_over - lane)
    li_inner = inner.enlarged(lane - li_over, lane - li_over)
    li = db.Region(li_outer) - db.Region(li_inner)
    cell.shapes(rules.layer("li")).insert(li)

    # Metal 1, opened where tracks cross
    clearance = rules("m1.2", "m1.3ab")
    sides = {"south": db.Box(li_outer.left, li_outer.bottom, li_outer.right, li_inner.bottom),
             "west": db.Box(li_outer.left, li_outer.bottom, li_inner.left, li_outer.top),
             "north": db.Box(li_outer.left, li_inner.top, li_outer.right, li_outer.top),
             "east": db.Box(li_inner.right, li_outer.bottom, li_outer.right, li_outer.top)}
    cleared = db.Region()
    for side, low, high in openings:
        if side not in sides:
            raise SizerError(f"substrate ring opening side must be one of {', '.join(RING_SIDES)}, not {side}")
        if high <= low:
            raise SizerError(f"substrate ring opening on the {side} side is empty ({low} to {high})")
        band = sides[side]
        if side in ("west", "east"):
            cleared.insert(db.Box(band.left, low - clearance, band.right, high + clearance))
        else:
            cleared.insert(db.Box(low - clearance, band.bottom, high + clearance, band.top))
    metal = li - cleared
    cell.shapes(rules.layer("m1")).insert(metal)
    lanes = db.Region()
    for box in ring_lanes(li_outer, li_inner, m1_over, mcon_space).values():
        lanes.insert(box)
    lanes -= cleared.sized(m1_over)
    for polygon in lanes.each():
        box = polygon.bbox()
        if min(box.width(), box.height()) >= mcon:
            cuts(cell, rules, "mcon", box, mcon, mcon_space)
    for side in RING_SIDES:
        for polygon in (db.Region(sides[side]) & metal).each():
            block.add_port("tie", "m1", polygon.bbox())

    perimeter = 2 * (inner.width() + inner.height())
    block.figures = {"width_um": round(rules.um(width), 3), "inner_perim_um": round(rules.um(perimeter), 3),
                     "inner": inner, "outer": outer, "metal_inner": li_inner, "metal_outer": li_outer}
    return block


# MOS FINGERS

MOS_DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BAR_UM = 0.5            # height of the metal bars that join the fingers


def landing_least(rules):
    """Least side of metal 2 around one via2, which a bar must offer where a riser lands on it."""
    size, _, below, _ = rules.cut("via2")
    return size + 2 * below


def source_drain_width(rules):
    """Diffusion between two gates: one contact with licon.11 to each gate, even in grid steps."""
    licon = rules.cut("licon")[0]
    sd = max(rules.up(licon + 2 * rules("licon.11")), rules("poly.7"))
    return sd + rules.grid if sd % (2 * rules.grid) else sd


def mos_fingers(layout, kit, kind, finger_um, length_um, fingers, tied=False, name="pd_mos"):
    """Gate fingers on one diffusion, sources and drains shared between neighbours.

    From the bottom up: the body tap bar, the source bar, the diffusion and the gate strap.
    Every source stripe runs down to the source bar in metal 1, the drain stripes are joined
    across the diffusion by a metal 2 bar, and the gate fingers meet in a contacted poly strap
    under a metal 1 bar. With tied set, the source and body bars are one piece of metal 1.
    """
    rules = Rules(kit, layout)
    if kind not in MOS_DEVICES:
        raise SizerError(f"mos_fingers draws nfet or pfet, not {kind!r}")
    device = MOS_DEVICES[kind]
    if device not in rules.tech.devices:
        raise SizerError(f"the kit extracts no {device}")
    if fingers < 1:
        raise SizerError(f"mos_fingers needs at least one finger, not {fingers}")
    width = rules.on_grid(finger_um, "finger width")
    length = rules.on_grid(length_um, "gate length")
    if width < rules("difftap.2"):
        raise SizerError(f"finger width {finger_um} um is under difftap.2 ({rules.tech.rule('difftap.2')} um)")
    if length < rules("poly.1a"):
        raise SizerError(f"gate length {length_um} um is under poly.1a ({rules.tech.rule('poly.1a')} um)")
    licon, licon_space, _, li_over = rules.cut("licon")
    mcon, mcon_space, _, _ = rules.cut("mcon")
    via, via_space, via_below, via_above = rules.cut("via")
    bar = rules.up(rules.dbu(BAR_UM))
    landing = landing_least(rules)
    m1_space, m1_end = rules("m1.2"), rules("m1.5")
    cell = layout.create_cell(name)
    block = Block(cell)

    # DIFFUSION
    sd = source_drain_width(rules)
    pitch = sd + length
    right = fingers * pitch + sd
    diffusion = rect(cell, rules, "diff", db.Box(0, 0, right, width))

    # SOURCE AND DRAIN STRIPES
    end_in = rules("licon.5c", "licon.5a")
    half = rules.up(max(mcon + 2 * rules("m1.4"), via + 2 * via_below) // 2)
    stripes = []
    for k in range(fingers + 1):
        middle = k * pitch + sd // 2
        column = cuts(cell, rules, "licon", db.Box(middle - licon // 2, end_in, middle + licon // 2, width - end_in),
                      licon, licon_space)
        li = rect(cell, rules, "li", column.enlarged(0, li_over))
        contacts = cuts(cell, rules, "mcon", db.Box(middle - mcon // 2, li.bottom, middle + mcon // 2, li.top),
                        mcon, mcon_space)
        stripes.append(db.Box(middle - half, contacts.bottom - m1_end, middle + half, contacts.top + m1_end))
    li_top = column.top + li_over
    sources, drains = stripes[0::2], stripes[1::2]

    # Source bar under the diffusion, every source stripe run down to it
    source_top = rules.down(min(s.bottom for s in drains) - m1_space)
    source = db.Box(0, source_top - bar, right, source_top)
    for stripe in sources:
        rect(cell, rules, "m1", db.Box(stripe.left, source.bottom, stripe.right, stripe.top))
    rect(cell, rules, "m1", source)
    for stripe in drains:
        rect(cell, rules, "m1", stripe)

    # Drain bar in metal 2 across the whole diffusion, so that a riser can land anywhere along it
    drain_height = max(bar, via + 2 * rules("m2.5"))
    low = rules.down(width // 2 - drain_height // 2)
    reach = max(half, rules.up(landing // 2))
    drain = rect(cell, rules, "m2", db.Box(min(0, drains[0].center().x - reach), low,
                                             max(right, drains[-1].center().x + reach), low + drain_height))
    for stripe in drains:
        region = db.Box(stripe.left + via_below, drain.bottom + rules("m2.5"),
                        stripe.right - via_below, drain.top - rules("m2.5"))
        cuts(cell, rules, "via", region, via, via_space)

    # GATES AND STRAP
    to_diffusion = rules("licon.14") if kind == "nfet" else rules("licon.14", "licon.9 + psdm.5a")
    strap_licon = rules.up(max(width + to_diffusion, li_top + rules("li.3"),
                               max(s.top for s in stripes) + m1_space + (bar - licon) // 2))
    poly_over = rules("licon.8a")
    first, last = sd, fingers * pitch
    need = licon + 2 * poly_over
    if last - first < need:
        grow = rules.up((need - (last - first)) // 2)
        first, last = first - grow, last + grow
    strap = rect(cell, rules, "poly", db.Box(first, strap_licon - poly_over, last, strap_licon + licon + poly_over))
    for k in range(fingers):
        left = k * pitch + sd
        rect(cell, rules, "poly", db.Box(left, -rules("poly.8"), left + length, strap.top))
    row = cuts(cell, rules, "licon", strap.enlarged(-poly_over, -poly_over), licon, licon_space)
    npc = rules.up(rules.dbu(rules.tech.mask_grow("NPC", "pc")))
    rect(cell, rules, "npc", row.enlarged(npc, npc))
    strap_li = rect(cell, rules, "li", row.enlarged(li_over, 0))
    contacts = cuts(cell, rules, "mcon", strap_li, mcon, mcon_space)
    middle_y = row.center().y
    gate = db.Box(contacts.left - m1_end, middle_y - bar // 2, contacts.right + m1_end, middle_y + bar // 2)
    if gate.width() < landing:
        grow = rules.up((landing - gate.width()) // 2)
        gate = gate.enlarged(grow, 0)
    rect(cell, rules, "m1", gate)

    # BODY TAP
    tap_m1_top = source.bottom - m1_space
    tap_row_middle = tap_m1_top - bar // 2
    lane = rules("licon.7")
    tap = rect(cell, rules, "tap", db.Box(0, tap_row_middle - licon // 2 - lane, right,
                                           tap_row_middle + licon - licon // 2 + lane))
    tap_row = cuts(cell, rules, "licon", tap.enlarged(-lane, -lane), licon, licon_space)
    tap_li = rect(cell, rules, "li", tap_row.enlarged(li_over, 0))
    cuts(cell, rules, "mcon", tap_li, mcon, mcon_space)
    body = db.Box(0, tap_m1_top - bar, right, tap_m1_top)
    rect(cell, rules, "m1", body)
    if tied:
        body = source = rect(cell, rules, "m1", db.Box(0, body.bottom, right, source.top))

    # IMPLANTS AND WELL
    channel_implant, tap_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    rect(cell, rules, channel_implant, diffusion.enlarged(rules("nsd.5a", "psd.5a"), rules("nsd.5a", "psd.5a")))
    rect(cell, rules, tap_implant, tap.enlarged(rules("nsd.5a", "psd.5a"), rules("nsd.5a", "psd.5a")))
    if kind == "pfet":
        rect(cell, rules, "nwell", db.Box(0, tap.bottom, right, width).enlarged(
            rules("difftap.8", "difftap.10"), rules("difftap.8", "difftap.10")))

    block.add_port("gate", "m1", gate)
    block.add_port("drain", "m2", drain)
    block.add_port("source", "m1", source)
    block.add_port("body", "m1", body)
    block.figures = {"device": device, "width_um": rules.um(width * fingers), "length_um": rules.um(length),
                     "fingers": fingers}
    return block
