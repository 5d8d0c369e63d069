import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.gds import read_cell

USES = {"VDDA": "POWER", "VSS": "GROUND"}      # every other port is a SIGNAL
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USE_KINDS = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SYMMETRY = "X Y"
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]<>.]*")


@dataclass(frozen=True)
class Metal:
    name: str           # the DRC deck's name, such as m1
    drawn: tuple
    label: tuple
    lef: str            # the technology LEF's name, such as met1


@dataclass
class Macro:
    """A block's abstract in the GDS coordinates, which ORIGIN moves to start at 0 0."""
    name: str
    box: db.Box
    dbu: float
    pins: dict = field(default_factory=dict)            # port -> [(Metal, db.Polygon)]
    obstructions: list = field(default_factory=list)    # [(Metal, db.Polygon)]
    uses: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)


# KIT TABLES

def read_tech_lef(path):
    """Database units per micron and the routing layer names of a technology LEF."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizerError(f"{path}: cannot read the technology LEF ({error})") from None
    text = re.sub(r"#.*", "", text)
    units = re.search(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise SizerError(f"{path}: states no DATABASE MICRONS")
    routing = {name for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
               if re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M)}
    if not routing:
        raise SizerError(f"{path}: defines no routing layer")
    return int(units.group(1)), routing


def kit_metals(kit):
    """LEF units and the metals of a kit, from the bottom up."""
    table = getattr(kit, "lef_metals", None)
    if not table:
        raise SizerError(f"kit {kit.name} has no LEF layer table")
    units, routing = read_tech_lef(kit.tech_lef)
    metals = []
    for name, lef_name in table.items():
        if lef_name not in routing:
            raise SizerError(f"{kit.tech_lef}: no routing layer {lef_name}, which the kit table gives for {name}")
        metals.append(Metal(name, kit.tech.layer(name), kit.tech.label(name), lef_name))
    return units, metals


# LAYOUT

def read_block(gds_path, cell):
    layout, top = read_cell(gds_path, cell)
    if top.bbox().empty():
        raise SizerError(f"{gds_path}: cell {cell} draws nothing")
    return layout, top


def metal_regions(layout, top, metals):
    """Merged metal of the whole hierarchy by metal name, leaving out the layers that the cell never draws."""
    regions = {}
    for metal in metals:
        index = layout.find_layer(*metal.drawn)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[metal.name] = region
    return regions


def top_labels(layout, top, metals):
    """(text, metal, point) of every text on a metal's label layer in the top cell itself."""
    found = []
    for metal in metals:
        index = layout.find_layer(*metal.label)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text_pos))
    return found


def _at(point, dbu):
    return f"({point.x * dbu:g}, {point.y * dbu:g}) um"


def pin_shapes(port, labels, regions, dbu):
    """Each merged piece of metal that holds a label of the port, on the label's own metal."""
    placed = [(metal, point) for text, metal, point in labels if text == port]
    if not placed:
        raise SizerError(f"port {port} has no label on a metal label layer of the top cell")
    shapes = []
    for metal, point in placed:
        region = regions.get(metal.name, db.Region())
        pieces = [piece for piece in region.each() if piece.inside(point)]
        if not pieces:
            raise SizerError(f"the label {port} at {_at(point, dbu)} sits on no {metal.name} shape")
        shapes += [(metal, piece) for piece in pieces if (metal, piece) not in shapes]
    return shapes


def abstract(layout, top, ports, metals, uses, directions):
    dbu = layout.dbu
    regions = metal_regions(layout, top, metals)
    labels = top_labels(layout, top, metals)
    macro = Macro(top.name, top.bbox(), dbu, uses=uses, directions=directions)

    # PINS
    owners = {}
    for port in ports:
        macro.pins[port] = pin_shapes(port, labels, regions, dbu)
        for metal, piece in macro.pins[port]:
            other = owners.setdefault((metal.name, piece), port)
            if other != port:
                raise SizerError(f"the labels {other} and {port} sit on the same {metal.name} shape at "
                                 f"{_at(piece.bbox().center(), dbu)}, so the two ports are shorted")

    # OBSTRUCTIONS
    for metal in metals:
        if metal.name not in regions:
            continue
        pinned = db.Region([piece for (name, piece) in owners if name == metal.name])
        rest = sorted((regions[metal.name] - pinned).each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
        macro.obstructions += [(metal, piece) for piece in rest]
    return macro


# LEF TEXT

def _convex(polygon):
    """The polygon itself if it is a box, else its convex parts, so that no piece has a hole."""
    if polygon.is_box():
        return [polygon]
    return sorted(db.Region(polygon).decompose_convex_to_region(db.Polygon.PO_any).each(),
                  key=lambda part: (part.bbox().bottom, part.bbox().left))


class _Units:
    def __init__(self, units, dbu):
        self.units = units
        self.dbu = dbu
        self.digits = max(0, math.ceil(math.log10(units)))

    def __call__(self, value):
        exact = value * self.dbu * self.units
        whole = round(exact)
        if abs(exact - whole) > 1e-6:
            raise SizerError(f"{value * self.dbu:g} um is off the LEF grid of 1/{self.units} um")
        return f"{whole / self.units:.{self.digits}f}"


def _geometry(shapes, um, indent):
    lines = []
    last = None
    for metal, polygon in shapes:
        if metal.lef != last:
            lines.append(f"{indent}LAYER {metal.lef} ;")
            last = metal.lef
        for part in _convex(polygon):
            if part.is_box():
                box = part.bbox()
                lines.append(f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
            else:
                points = " ".join(f"{um(point.x)} {um(point.y)}" for point in part.each_point_hull())
                lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def lef_text(macro, units):
    um = _Units(units, macro.dbu)
    box = macro.box
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS",
             f"  DATABASE MICRONS {units} ;", "END UNITS", "",
             f"MACRO {macro.name}", "  CLASS BLOCK ;",
             # The shapes keep the GDS coordinates and ORIGIN moves them, so the GDS origin is the macro's.
             f"  FOREIGN {macro.name} 0 0 ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             f"  SYMMETRY {SYMMETRY} ;"]
    for port, shapes in macro.pins.items():
        lines += [f"  PIN {port}", f"    DIRECTION {macro.directions.get(port, 'INOUT')} ;",
                  f"    USE {macro.uses.get(port, 'SIGNAL')} ;"]
        order = sorted(shapes, key=lambda shape: (shape[0].lef, shape[1].bbox().bottom, shape[1].bbox().left))
        lines += ["    PORT", *_geometry(order, um, "      "), "    END", f"  END {port}"]
    if macro.obstructions:
        lines += ["  OBS", *_geometry(macro.obstructions, um, "    "), "  END"]
    lines += [f"END {macro.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# ENTRY

def _check_ports(ports, uses, directions):
    if not ports:
        raise SizerError("no port is named for the LEF")
    for port in ports:
        if not PORT_NAME.fullmatch(port):
            raise SizerError(f"port name '{port}' is no plain LEF name")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise SizerError(f"port {twice[0]} is named twice")
    for keyword, table, allowed in (("USE", uses, USE_KINDS), ("DIRECTION", directions, DIRECTIONS)):
        for port, value in table.items():
            if port not in ports:
                raise SizerError(f"{keyword} is given for {port}, which is not among the ports")
            if value not in allowed:
                raise SizerError(f"port {port}: {keyword} {value} is not one of {', '.join(allowed)}")


def write_lef(gds_path, cell, ports, out_path, kit, directions=None, uses=None):
    """Write the LEF 5.8 MACRO of a drawn block, with a PIN under each port's label and the rest of its metal as OBS."""
    ports = list(ports)
    uses, directions = dict(uses or {}), dict(directions or {})
    _check_ports(ports, uses, directions)
    uses = {**USES, **uses}
    units, metals = kit_metals(kit)
    layout, top = read_block(gds_path, cell)
    macro = abstract(layout, top, ports, metals, uses, directions)
    text = lef_text(macro, units)

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return macro
