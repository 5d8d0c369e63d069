import bisect
import math
from dataclasses import dataclass, field

import klayout.db as db

from ardent_sizer import buffer
from ardent_sizer.errors import SizerError
from ardent_sizer.layout.primitives import (
    Rules, centred, cut_at, cuts, guard_ring, landing_least, mim_cap, mos_fingers, new_layout, place, rect,
    resistor_string, source_drain_width, write_flat)

TOP = "pd_buffer"
UNIT_UM = 60.0          # widest row of fingers drawn as one unit; a wider device is split
UNIT_GAP_UM = 1.5
ROW_GAP_UM = 1.5
CHANNEL_GAP_UM = 1.5    # between a row of units and the nearest track
TRACK_UM = 0.5
CAP_GAP_UM = 4.0        # between the capacitor banks and the guard ring
PORT_UM = 3.0           # port risers reach this far past the guard ring
TIE_UM = 2.0            # length of each via array that ties the guard ring to VSS

# The kit states its current limits at Tj = 90 C and the block is specified to 125 C, so every
# cut of a riser is held to half of the kit's limit, and a port or device terminal that needs
# more gets more risers.
EM_SHARE = 0.5
PORTS = [name for name, _ in buffer.PORTS]


# UNITS

@dataclass
class Unit:
    """One drawn piece of a device, with the net on each of its ports and the DC current of each."""
    name: str
    block: object
    nets: dict                  # port -> net
    side: str                   # "n" or "p" row, "r" for resistors in the n rows
    currents: dict              # port -> largest DC current in A
    quarter_turns: int = 0
    placed: object = None


def _split(fingers, most):
    count = math.ceil(fingers / most)
    return [fingers // count + (1 if k < fingers % count else 0) for k in range(count)]


def _units(layout, kit, plan, rules, currents):
    units = []
    sd = source_drain_width(rules)
    for name, (kind, drain, gate, source, body) in buffer.MOS.items():
        device = plan.devices[name]
        pitch = rules.dbu(device.length_um) + sd
        most = max(1, int(rules.dbu(UNIT_UM) // pitch))
        tied = source == body
        for k, fingers in enumerate(_split(device.fingers, most)):
            block = mos_fingers(layout, kit, kind, device.finger_um, device.length_um, fingers, tied=tied,
                                name=f"bf_{name.lower()}_{k}")
            nets = {"gate": gate, "drain": drain, "source": source}
            if not tied:
                nets["body"] = body
            share = _current(currents, name) * fingers / device.fingers
            units.append(Unit(f"{name}.{k}", block, nets, "n" if kind == "nfet" else "p",
                              {"drain": share, "source": share}))
    for name, (start, end) in buffer.RESISTORS.items():
        resistor = plan.resistors[name]
        block = resistor_string(layout, kit, None, resistor.segments, resistor.width_um,
                                length_um=resistor.segment_length_um, name=f"bf_{name.lower()}")
        share = currents.get(name, 0.0)
        units.append(Unit(name, block, {"start": start, "end": end}, "r", {"start": share, "end": share},
                          quarter_turns=1))
    return units


def _current(currents, name):
    if name not in currents:
        raise SizerError(f"pd_buffer: no current is given for {name}, so its risers can't be sized")
    return currents[name]


def _port_metal(block, port):
    layer, _ = block.ports[port][0]
    return layer


# RISERS

class Slots:
    """x positions of the vertical risers, each at least one pitch from every other."""

    def __init__(self, pitch):
        self.pitch = pitch
        self.taken = []

    def claim(self, low, high, what):
        x = low
        while True:
            i = bisect.bisect_left(self.taken, x - self.pitch + 1)
            clash = next((t for t in self.taken[i:i + 2] if abs(t - x) < self.pitch), None)
            if clash is None:
                break
            x = clash + self.pitch
        if x > high:
            raise SizerError(f"pd_buffer: no riser position left for {what} between "
                             f"{low / 1000:.3f} um and {high / 1000:.3f} um")
        bisect.insort(self.taken, x)
        return x


@dataclass
class Riser:
    net: str
    low: int                    # range of x where it may stand
    high: int
    start: tuple                # (metal, y, box) where it begins
    what: str
    x: int = 0


@dataclass
class Geometry:
    rules: Rules
    via1: tuple = field(init=False)
    via2: tuple = field(init=False)
    via3: tuple = field(init=False)

    def __post_init__(self):
        rules = self.rules
        self.via1 = rules.cut("via")
        self.via2 = rules.cut("via2")
        self.via3 = rules.cut("via3")
        self.m2_patch = landing_least(rules)
        size, _, below, above = self.via3
        self.m3_patch = rules.up(max(size + 2 * below, self.via2[0] + 2 * rules("m3.4")))
        self.m3_width = rules.up(max(rules("m3.1"), self.via2[0] + 2 * rules("m3.4")))
        self.m4_width = rules.up(max(rules("m4.1"), size + 2 * rules("m4.3")))
        widest = max(self.m2_patch, self.m3_patch, self.m3_width, self.m4_width)
        self.pitch = rules.up(widest + max(rules("m3.2"), rules("m2.2"), rules("m4.2")))
        # How far a landing keeps from the ends of the bar it stands on
        self.margin = {"m1": rules.up(self.via1[0] // 2 + max(self.via1[2], self.via1[3])),
                       "m2": rules.up(self.via2[0] // 2 + self.via2[2])}
        self.track = rules.up(rules.dbu(TRACK_UM))
        self.track_pitch = self.track + rules.up(max(rules("m2.2"), self.m2_patch - self.track + rules("m2.2")))


def _landing(cell, geometry, metal, x, y):
    """Vias from a bar on metal 1, 2, 3 or 4 at (x, y) to metal 3, drawing the patches between."""
    rules = geometry.rules
    if metal == "m1":
        cut_at(cell, rules, "via", x, y)
        rect(cell, rules, "m2", centred(x, y, geometry.m2_patch))
        cut_at(cell, rules, "via2", x, y)
    elif metal == "m2":
        cut_at(cell, rules, "via2", x, y)
    elif metal == "m4":
        # The metal 3 patch is drawn tall enough for m3.6.
        cut_at(cell, rules, "via3", x, y)
        side = geometry.m3_patch
        height = max(side, rules.up(rules.dbu(rules.tech.rule("m3.6") / rules.um(side))) + rules.grid)
        rect(cell, rules, "m3", db.Box(x - side // 2, y - height // 2, x - side // 2 + side, y - height // 2 + height))
    elif metal != "m3":
        raise SizerError(f"pd_buffer: no riser lands on {metal}")


def _vertical(cell, geometry, metal, x, y0, y1):
    rules = geometry.rules
    width = geometry.m3_width if metal == "m3" else geometry.m4_width
    end = rules.up(geometry.via2[0] // 2 + rules("m3.4"))
    low, high = min(y0, y1) - end, max(y0, y1) + end
    area = rules.tech.rule("m3.6" if metal == "m3" else "m4.4a")
    least = rules.up(rules.dbu(area / rules.um(width))) + rules.grid
    if high - low < least:
        grow = rules.up((least - (high - low) + 1) // 2)
        low, high = low - grow, high + grow
    half = width // 2
    return rect(cell, rules, metal, db.Box(x - half, low, x - half + width, high))


# FLOORPLAN

def _rows(units, limit, gap):
    rows, row, used = [], [], 0
    for unit in units:
        width = unit.block.bbox.transformed(db.Trans(unit.quarter_turns, False, 0, 0)).width()
        if row and used + gap + width > limit:
            rows.append(row)
            row, used = [], 0
        used += (gap if row else 0) + width
        row.append(unit)
    if row:
        rows.append(row)
    return rows


def _place_row(top, row, left, edge, gap, mirror, facing_up):
    """Units side by side from left; their bounding boxes meet the line edge from below or above."""
    x = left
    for unit in row:
        trans = db.Trans(unit.quarter_turns, mirror, 0, 0)
        box = unit.block.bbox.transformed(trans)
        dy = edge - box.top if facing_up else edge - box.bottom
        unit.placed = place(top, unit.block, x - box.left, dy, mirror=mirror, quarter_turns=unit.quarter_turns)
        x += box.width() + gap


def _row_height(row):
    return max(unit.block.bbox.transformed(db.Trans(unit.quarter_turns, False, 0, 0)).height() for unit in row)


@dataclass
class Drawn:
    cell: object
    ports: dict                 # port -> (metal, box) at the north edge
    risers: dict                # port -> x of each of its risers
    em: dict                    # terminal -> (largest DC current, risers, most current per riser)
    figures: dict


def riser_limit(kit, metal):
    """Most DC current for one riser from a bar on this metal, from the cuts in its stack."""
    cuts_of = {"m1": ("via", "via2"), "m2": ("via2",), "port": ("via2",)}
    if metal not in cuts_of:
        raise SizerError(f"pd_buffer: no riser carries DC from {metal}")
    return EM_SHARE * min(kit.em_limit(cut) for cut in cuts_of[metal])


def risers_for(kit, metal, current):
    if current <= 0.0:
        return 1
    return max(1, math.ceil(current / riser_limit(kit, metal) - 1e-9))


def draw(layout, plan, kit, currents, name=TOP):
    """pd_buffer in one cell: n rows under a channel of metal 2 tracks, p rows above it, the guard
    ring around all of them and the capacitor banks south of the ring. Every device port rises
    to its net's track on a metal 3 (capacitor top plates on metal 4) riser of its own."""
    rules = Rules(kit, layout)
    geometry = Geometry(rules)
    top = layout.create_cell(name)
    unit_gap, row_gap = rules.up(rules.dbu(UNIT_GAP_UM)), rules.up(rules.dbu(ROW_GAP_UM))
    channel_gap = rules.up(rules.dbu(CHANNEL_GAP_UM))

    # CAPACITOR BANKS
    banks = []
    for cap_name, (top_net, bottom_net) in buffer.CAPACITORS.items():
        capacitor = plan.capacitors[cap_name]
        block = mim_cap(layout, kit, capacitor.side_um, capacitor.units, columns=math.ceil(capacitor.units / 2),
                        landing="north", name=f"bf_{cap_name.lower()}")
        banks.append((cap_name, block, top_net, bottom_net))
    bank_gap = max(rules("capm.2b"), rules("capm.11"), rules("m3.2"))
    cap_width = sum(block.bbox.width() for _, block, _, _ in banks) + bank_gap * (len(banks) - 1)

    # ROWS
    units = _units(layout, kit, plan, rules, currents)
    widest = max(unit.block.bbox.transformed(db.Trans(unit.quarter_turns, False, 0, 0)).width() for unit in units)
    limit = max(widest, cap_width)
    n_rows = _rows([u for u in units if u.side == "r"] + [u for u in units if u.side == "n"], limit, unit_gap)
    p_rows = _rows([u for u in units if u.side == "p"], limit, unit_gap)

    nets = []
    for unit in units:
        nets += [net for net in unit.nets.values() if net not in nets]
    for _, _, top_net, bottom_net in banks:
        nets += [net for net in (top_net, bottom_net) if net not in nets]
    for port in PORTS:
        if port not in nets:
            nets.append(port)
    tracks = {net: k * geometry.track_pitch for k, net in enumerate(nets)}
    channel_top = (len(nets) - 1) * geometry.track_pitch + geometry.track

    edge = -channel_gap
    for row in n_rows:
        _place_row(top, row, 0, edge, unit_gap, mirror=False, facing_up=True)
        edge -= _row_height(row) + row_gap
    edge = channel_top + channel_gap
    for row in p_rows:
        _place_row(top, row, 0, edge, unit_gap, mirror=True, facing_up=False)
        edge += _row_height(row) + row_gap

    # One n-well over every p unit
    p_units = [u for u in units if u.side == "p"]
    well = db.Region()
    for unit in p_units:
        well.insert(unit.placed.block.extent(rules, "nwell").transformed(unit.placed.trans))
    rect(top, rules, "nwell", well.bbox())

    # GUARD RING
    content = top.bbox()
    ring = guard_ring(layout, kit, content, name=f"bf_guard")
    place(top, ring, 0, 0)
    outer = ring.figures["outer"]

    cap_top = outer.bottom - rules.up(rules.dbu(CAP_GAP_UM))
    x = 0
    bank_at = {}
    for cap_name, block, top_net, bottom_net in banks:
        bank_at[cap_name] = place(top, block, x - block.bbox.left, cap_top - block.bbox.top)
        x += block.bbox.width() + bank_gap

    # RISERS
    risers, em = [], {}
    for unit in units:
        for port, net in unit.nets.items():
            metal = _port_metal(unit.block, port)
            box = unit.placed.port(port)
            margin = geometry.margin[metal]
            current = unit.currents.get(port, 0.0)
            count = risers_for(kit, metal, current)
            if current > 0.0:
                em[f"{unit.name} {port}"] = (current, count, riser_limit(kit, metal))
            risers += [Riser(net, box.left + margin, box.right - margin, (metal, box.center().y, box),
                             f"{unit.name} {port}") for _ in range(count)]
    for cap_name, block, top_net, bottom_net in banks:
        at = bank_at[cap_name]
        plate = at.port("top", "m4")
        strip = at.port("bottom", "m3")
        half = geometry.m4_width // 2 + rules.grid
        risers.append(Riser(top_net, plate.left + half, plate.right - half, ("m4", plate.top, plate),
                            f"{cap_name} top plate"))
        half = geometry.m3_width // 2 + rules.grid
        risers.append(Riser(bottom_net, strip.left + half, strip.right - half, ("m3", strip.top, strip),
                            f"{cap_name} bottom plate"))

    # Ports rise to the north edge in the middle, each in a window of its own in the order of
    # the port list, so that the top cell finds them side by side.
    port_top = outer.top + rules.up(rules.dbu(PORT_UM))
    counts = {port: risers_for(kit, "port", currents.get(port, 0.0)) for port in PORTS}
    for port in PORTS:
        if currents.get(port, 0.0) > 0.0:
            em[f"port {port}"] = (currents[port], counts[port], riser_limit(kit, "port"))
    windows = {port: (counts[port] + 2) * geometry.pitch for port in PORTS}
    x = rules.down(content.center().x - sum(windows.values()) // 2)
    port_risers = []
    for port in PORTS:
        port_risers += [Riser(port, x, x + windows[port] - geometry.pitch, None, f"port {port}")
                        for _ in range(counts[port])]
        x += windows[port]

    # The narrowest windows are claimed first, then the rest by their east ends.
    slots = Slots(geometry.pitch)
    for riser in sorted(risers + port_risers, key=lambda r: (r.high - r.low > 4 * geometry.pitch, r.high, r.low)):
        riser.x = slots.claim(rules.up(riser.low), rules.down(riser.high), riser.what)
    # Where a port has more than one riser, a metal 3 bar joins their tops and carries the label.
    ports, port_xs = {}, {}
    width = geometry.m3_width
    for riser in port_risers:
        _vertical(top, geometry, "m3", riser.x, tracks[riser.net] + geometry.track // 2, port_top)
        cut_at(top, rules, "via2", riser.x, tracks[riser.net] + geometry.track // 2)
        port_xs.setdefault(riser.net, []).append(riser.x)
    for port, xs in port_xs.items():
        bar = db.Box(min(xs) - width // 2, port_top - width, max(xs) - width // 2 + width, port_top)
        ports[port] = ("m3", rect(top, rules, "m3", bar))

    spans = {}
    for riser in risers:
        metal, y, _ = riser.start
        track_y = tracks[riser.net] + geometry.track // 2
        if metal == "m4":
            _vertical(top, geometry, "m4", riser.x, y, track_y)
            _landing(top, geometry, "m4", riser.x, track_y)
        else:
            _landing(top, geometry, metal, riser.x, y)
            _vertical(top, geometry, "m3", riser.x, y, track_y)
        cut_at(top, rules, "via2", riser.x, track_y)
        spans.setdefault(riser.net, []).append(riser.x)
    for port, (_, box) in ports.items():
        spans.setdefault(port, []).append(box.center().x)

    # TRACKS
    # VSS runs on to both sides of the guard ring, where a patch of metal 2 with a via array on
    # each side ties the ring to it.
    reach = geometry.m2_patch // 2 + rules.grid
    metal_outer, metal_inner = ring.figures["metal_outer"], ring.figures["metal_inner"]
    bands = [db.Box(metal_outer.left, metal_outer.bottom, metal_inner.left, metal_outer.top),
             db.Box(metal_inner.right, metal_outer.bottom, metal_outer.right, metal_outer.top)]
    for net, xs in spans.items():
        low, high = min(xs) - reach, max(xs) + reach
        if net == "VSS":
            low, high = bands[0].left, bands[1].right
        rect(top, rules, "m2", db.Box(low, tracks[net], high, tracks[net] + geometry.track))
    size, space, below, above = geometry.via1
    inset = max(below, above, rules("m2.5"))
    middle = tracks["VSS"] + geometry.track // 2
    tie = rules.up(rules.dbu(TIE_UM))
    for band in bands:
        patch = rect(top, rules, "m2", db.Box(band.left, middle - tie // 2, band.right, middle + tie // 2))
        cuts(top, rules, "via", patch.enlarged(-inset, -inset), size, space)

    figures = {"units": len(units), "n_rows": len(n_rows), "p_rows": len(p_rows), "tracks": len(nets),
               "risers": len(risers) + len(port_risers)}
    return Drawn(top, ports, port_xs, em, figures)


def build(plan, kit, currents, out_gds):
    """Draw pd_buffer, label its ports at the north edge and write it as one flat GDS cell."""
    layout = new_layout()
    drawn = draw(layout, plan, kit, currents)
    return {**write_flat(layout, Rules(kit, layout), drawn.cell, drawn.ports, out_gds), **drawn.figures,
            "em": drawn.em}
