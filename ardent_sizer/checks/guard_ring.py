import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.gds import read_cell



@dataclass(frozen=True)
class GuardRing:
    cell: str
    rings: int          # closed rings that count
    devices: int        # MOS gates, poly over diff
    enclosed: int
    least_um: float     # least distance from a gate to the inner edge of its ring

    def summary(self):
        rings = "ring" if self.rings == 1 else "rings"
        return (f"guard ring: {self.cell}: {self.enclosed} gates inside {self.rings} closed {rings}, "
                f"least distance {self.least_um:.3f} um")


@dataclass(frozen=True)
class _Ring:
    band: db.Polygon    # merged tap under psdm
    hole: db.Polygon    # the area it closes around
    fault: str          # why it does not count, empty when it does


TIE = "VSS"             # the net that a guard ring's metal 1 must carry


# GDS INPUT

def _read(path, cell_name):
    try:
        return read_cell(path, cell_name)
    except SizerError as error:
        raise SizerError(f"guard ring: {cell_name}: {error}") from None


def _region(layout, cell, tech, name):
    layer, datatype = tech.layer(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))


# GEOMETRY

def _point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def _boundary_distance(inner, outer):
    """Least distance between the edges of two polygons that do not cross, in database units."""
    inner_edges, outer_edges = list(inner.each_edge()), list(outer.each_edge())
    return min(min(_point_to_edge(edge.p1, other) for edge in inner_edges for other in outer_edges),
               min(_point_to_edge(edge.p1, other) for edge in outer_edges for other in inner_edges))


def _within(polygon, area):
    return (db.Region(polygon) - db.Region(area)).is_empty()


def _closes_around(metal, hole):
    for polygon in metal.each():
        for k in range(polygon.holes()):
            if _within(hole, db.Polygon(list(polygon.each_point_hole(k)))):
                return True
    return False


def _where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _at(polygon, dbu):
    center = polygon.bbox().to_dtype(dbu).center()
    return f"({round(center.x, 4):g}, {round(center.y, 4):g}) um"


# CONNECTIVITY
# Metal 1 to metal 4 with their vias and labels, so that the net of a ring's metal 1 is known.
METALS = ("m1", "m2", "m3", "m4")
VIAS = (("via", "m1", "m2"), ("via2", "m2", "m3"), ("via3", "m3", "m4"))


def _nets(layout, cell, tech):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for metal in METALS:
        layers[metal] = l2n.make_layer(layout.layer(*tech.layer(metal)), metal)
        labels = l2n.make_text_layer(layout.layer(*tech.label(metal)), f"{metal}_label")
        l2n.connect(layers[metal])
        l2n.connect(layers[metal], labels)
    # A via3 on a MIM's capm lands on the top plate, not on the metal 3 bottom plate under it.
    capm = l2n.make_layer(layout.layer(*tech.layer("capm")), "capm")
    for via, low, high in VIAS:
        cut = l2n.make_layer(layout.layer(*tech.layer(via)), via)
        if via == "via3":
            cut = cut - capm
            l2n.register(cut, "via3_off_capm")
        l2n.connect(cut)
        l2n.connect(layers[low], cut)
        l2n.connect(cut, layers[high])
    l2n.extract_netlist()
    return l2n, layers["m1"]


def _net_name(nets, metal, dbu):
    """Name of the net of one piece of metal 1, from a point inside a convex part of it."""
    l2n, layer = nets
    part = metal[0].decompose_convex()[0] if metal.count() else None
    if part is None:
        return None
    center = part.bbox().center()
    net = l2n.probe_net(layer, db.DPoint(center.x * dbu, center.y * dbu))
    return net.name if net is not None else None


# RINGS

def _rings(tap, licon, metal, nets, tie, dbu):
    rings = []
    for band in tap.each():
        band_region = db.Region(band)
        for k in range(band.holes()):
            hole = db.Polygon(list(band.each_point_hole(k)))
            fault = ""
            over = (metal & band_region).merged()
            if (licon & band_region).is_empty():
                fault = f"the p+ ring around {_where(hole.bbox(), dbu)} carries no licon"
            elif not _closes_around(over, hole):
                fault = f"the m1 over the p+ ring around {_where(hole.bbox(), dbu)} does not close"
            elif _net_name(nets, over, dbu) != tie:
                fault = (f"the m1 over the p+ ring around {_where(hole.bbox(), dbu)} is on net "
                         f"{_net_name(nets, over, dbu) or 'with no label'}, not {tie}")
            rings.append(_Ring(band, hole, fault))
    return rings


# CHECK

def _check(gds_path, cell_name, kit):
    tech = getattr(kit, "tech", None)
    if tech is None:
        raise SizerError(f"guard ring: {cell_name}: kit {getattr(kit, 'name', kit)} has no layer table")
    layout, cell = _read(gds_path, cell_name)
    dbu = layout.dbu
    regions = {name: _region(layout, cell, tech, name) for name in ("tap", "psdm", "poly", "diff", "licon", "m1")}

    # GATES
    gates = sorted((regions["poly"] & regions["diff"]).merged().each(),
                   key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y))
    if not gates:
        raise SizerError(f"guard ring: {cell_name}: no MOS gate (poly over diff), so there is nothing to enclose")

    # RINGS
    tap = (regions["tap"] & regions["psdm"]).merged()
    rings = _rings(tap, regions["licon"], regions["m1"].merged(), _nets(layout, cell, tech), TIE, dbu)
    counted = [ring for ring in rings if not ring.fault]
    if not rings:
        raise SizerError(f"guard ring: {cell_name}: no closed p+ ring (tap under psdm around a hole)")
    if not counted:
        raise SizerError(f"guard ring: {cell_name}: no closed ring, because {rings[0].fault}")
    bands = db.Region([ring.band for ring in counted]).merged()

    # ENCLOSURE
    least = None
    for gate in gates:
        gate_region = db.Region(gate)
        if not gate_region.overlapping(bands).is_empty():
            raise SizerError(f"guard ring: {cell_name}: the gate at {_at(gate, dbu)} crosses the ring")
        if not gate_region.interacting(bands).is_empty():
            raise SizerError(f"guard ring: {cell_name}: the gate at {_at(gate, dbu)} touches the ring")
        distances = [_boundary_distance(gate, ring.hole) for ring in counted if _within(gate, ring.hole)]
        if not distances:
            raise SizerError(f"guard ring: {cell_name}: the gate at {_at(gate, dbu)} lies outside every closed ring")
        distance = min(distances)
        if least is None or distance < least:
            least = distance

    return GuardRing(cell_name, len(counted), len(gates), len(gates), round(least * dbu, 6))


def _report(path, gds_path, cell_name, kit, result=None, error=None):
    lines = [f"guard ring check of {cell_name} in {gds_path} ({getattr(kit, 'name', kit)})"]
    if result is not None:
        lines += [f"closed rings      {result.rings}",
                  f"MOS gates         {result.devices}",
                  f"gates enclosed    {result.enclosed}",
                  f"least distance    {result.least_um:.3f} um",
                  "result            pass"]
    else:
        lines += ["result            fail", f"reason            {error}"]
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as failure:
        raise SizerError(f"guard ring: {cell_name}: cannot write the report {path} ({failure.strerror})") from None


def check(gds_path, cell, kit, report=None):
    """Every MOS gate of a cell must lie inside a closed p+ ring that is contacted up to a closed metal 1 loop.

    The report, when asked for, is written on a fail as well, so a pass from an earlier run never stays.
    """
    try:
        result = _check(gds_path, cell, kit)
    except SizerError as error:
        if report is not None:
            _report(report, gds_path, cell, kit, error=error)
        raise
    if report is not None:
        _report(report, gds_path, cell, kit, result=result)
    return result
