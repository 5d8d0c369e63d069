import math
from dataclasses import asdict, dataclass

from ardent_sizer.errors import SizerError
from ardent_sizer.schematic import Instance, Schematic

PORTS = [("VREF", "in"), ("FB", "in"), ("BIAS", "out"), ("VDDA", "inout"), ("VSS", "inout")]

# TOPOLOGY
# MOS terminals are drain, gate, source, body. The inverting input M1 sits on the diode side
# of the PMOS mirror, because the PMOS output stage inverts. Each pair drain is lifted above
# the mirror gate that it drives by a level-shift resistor whose current comes from its own
# sink (MS1, MS2), and the output-side resistor is bypassed.
MOS = {
    "MB": ("nfet", "NB", "NB", "VSS", "VSS"),       # reference, fed by RREF
    "M5": ("nfet", "TAIL", "NB", "VSS", "VSS"),
    "M1": ("nfet", "D1", "FB", "TAIL", "VSS"),
    "M2": ("nfet", "D2", "VREF", "TAIL", "VSS"),
    "M3": ("pfet", "D1", "G3", "VDDA", "VDDA"),
    "M4": ("pfet", "D2", "G3", "VDDA", "VDDA"),
    "MS1": ("nfet", "G3", "NB", "VSS", "VSS"),
    "MS2": ("nfet", "G6", "NB", "VSS", "VSS"),
    "M6": ("pfet", "BIAS", "G6", "VDDA", "VDDA"),
    "M7": ("nfet", "BIAS", "NB", "VSS", "VSS"),
}
RESISTORS = {                                       # from, to; the body is tied to VSS
    "RREF": ("VDDA", "NB"),
    "RLS1": ("D1", "G3"),
    "RLS2": ("D2", "G6"),
    "RZ": ("D2", "CZ"),
}
CAPACITORS = {                                      # top plate, bottom plate
    "CBYP1": ("D1", "G3"),
    "CBYP2": ("D2", "G6"),
    "CC": ("CZ", "BIAS"),
}
LEVEL_SHIFT = {"MS1", "MS2", "RLS1", "RLS2", "CBYP1", "CBYP2"}


@dataclass(frozen=True)
class Topology:
    mos: dict
    resistors: dict
    capacitors: dict


def topology(pair="nfet", level_shift=True):
    """pd_buffer's devices and their nets for a pair polarity.

    A PMOS pair is the mirror image of the NMOS pair above: every MOS takes the other polarity
    and VDDA and VSS trade places. Without the level shift the pair drains drive the mirror
    gates directly, so G3 is D1 and G6 is D2.
    """
    if pair not in ("nfet", "pfet"):
        raise SizerError(f"unknown pair polarity '{pair}'")
    nets = {}
    if pair == "pfet":
        nets.update(VDDA="VSS", VSS="VDDA")
    if not level_shift:
        nets.update(G3="D1", G6="D2")
    kinds = {"nfet": "pfet", "pfet": "nfet"} if pair == "pfet" else {}

    def kept(table):
        return {name: entry for name, entry in table.items() if level_shift or name not in LEVEL_SHIFT}

    mos = {name: (kinds.get(kind, kind), *(nets.get(net, net) for net in terminals))
           for name, (kind, *terminals) in kept(MOS).items()}
    resistors = {name: tuple(nets.get(net, net) for net in ends) for name, ends in kept(RESISTORS).items()}
    capacitors = {name: tuple(nets.get(net, net) for net in plates) for name, plates in kept(CAPACITORS).items()}
    return Topology(mos, resistors, capacitors)


@dataclass(frozen=True)
class Mos:
    kind: str
    length_um: float
    finger_um: float
    fingers: int

    @property
    def width_um(self):
        return self.finger_um * self.fingers


@dataclass(frozen=True)
class Resistor:
    width_um: float
    segments: int
    segment_length_um: float


@dataclass(frozen=True)
class Capacitor:
    units: int
    side_um: float


@dataclass(frozen=True)
class Plan:
    """pd_buffer in drawable steps, shared by the schematic and the layout."""
    devices: dict
    resistors: dict
    capacitors: dict


def _positive(value, what, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizerError(f"{what} must be a positive number, not {value!r}")
    if whole and not isinstance(value, int):
        raise SizerError(f"{what} must be a whole number, not {value!r}")
    return value


def _entries(record, names, what):
    table = record.get(what)
    if not isinstance(table, dict):
        raise SizerError(f"the buffer record has no table '{what}'")
    missing = [name for name in names if name not in table]
    if missing:
        raise SizerError(f"the buffer record has no {what[:-1]} {missing[0]}")
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise SizerError(f"the buffer record names an unknown {what[:-1]} {unknown[0]}")
    return table


def plan_from(record):
    """The plan from the 'buffer' part of sizes.json; anything missing or garbled fails."""
    if not isinstance(record, dict):
        raise SizerError("sizes.json has no 'buffer' table")
    devices = {}
    for name, entry in _entries(record, MOS, "devices").items():
        where = f"buffer device {name}"
        if not isinstance(entry, dict):
            raise SizerError(f"{where} must be a table")
        if entry.get("kind") != MOS[name][0]:
            raise SizerError(f"{where} must be of kind '{MOS[name][0]}', not {entry.get('kind')!r}")
        devices[name] = Mos(MOS[name][0], _positive(entry.get("length_um"), f"{where} length_um"),
                            _positive(entry.get("finger_um"), f"{where} finger_um"),
                            _positive(entry.get("fingers"), f"{where} fingers", whole=True))
    resistors = {}
    for name, entry in _entries(record, RESISTORS, "resistors").items():
        where = f"buffer resistor {name}"
        if not isinstance(entry, dict):
            raise SizerError(f"{where} must be a table")
        resistors[name] = Resistor(_positive(entry.get("width_um"), f"{where} width_um"),
                                   _positive(entry.get("segments"), f"{where} segments", whole=True),
                                   _positive(entry.get("segment_length_um"), f"{where} segment_length_um"))
    capacitors = {}
    for name, entry in _entries(record, CAPACITORS, "capacitors").items():
        where = f"buffer capacitor {name}"
        if not isinstance(entry, dict):
            raise SizerError(f"{where} must be a table")
        capacitors[name] = Capacitor(_positive(entry.get("units"), f"{where} units", whole=True),
                                     _positive(entry.get("side_um"), f"{where} side_um"))
    return Plan(devices, resistors, capacitors)


def plan_record(plan):
    return {"devices": {name: asdict(device) for name, device in plan.devices.items()},
            "resistors": {name: asdict(resistor) for name, resistor in plan.resistors.items()},
            "capacitors": {name: asdict(capacitor) for name, capacitor in plan.capacitors.items()}}


# CURRENTS

def largest_currents(record):
    """The largest DC current of each device and supply port over the predicted points, in A.

    At +10 dBm M6 sources the network's whole drive current with M7 still conducting, so the
    rise of the network's current over its quiescent value is added to M6, VDDA and VSS.
    """
    predicted = record.get("predicted") if isinstance(record, dict) else None
    if not isinstance(predicted, dict) or not predicted:
        raise SizerError("the buffer record has no predictions, from which the risers are sized")
    largest = {}
    for point, figures in predicted.items():
        try:
            rise = (figures["drive_ma"] - figures["load_ma"]) * 1e-3
            currents = {name: figures["currents_ua"][name] * 1e-6 for name in MOS}
            supply = figures["supply_ma"] * 1e-3 + rise
            drive = figures["drive_ma"] * 1e-3
        except (KeyError, TypeError):
            raise SizerError(f"the buffer prediction at {point} lacks a current") from None
        currents["M6"] += rise
        currents.update({"VDDA": supply, "VSS": supply, "BIAS": drive, "RREF": currents["MB"],
                         "RLS1": currents["MS1"], "RLS2": currents["MS2"]})
        for name, value in currents.items():
            largest[name] = max(largest.get(name, 0.0), value)
    return largest


# SCHEMATICS

TOP_PORTS = [("RFIN", "in"), ("RFOUT", "out"), ("VREF", "in"), ("VDDA", "inout"), ("VSS", "inout")]


def _size(value):
    return f"{round(value, 6):.10g}"


def _resistor_tag(width_um):
    return f"{width_um:.2f}".replace(".", "p")


def schematic(plan, kit):
    """pd_buffer from the kit's own xschem symbols, one instance for every segment and unit."""
    cells = Schematic(name="pd_buffer", ports=PORTS)
    devices = kit.xschem_devices.name    # as the kit's xschemrc library path resolves it

    # MOS
    for name, (kind, drain, gate, source, body) in MOS.items():
        device = plan.devices[name]
        cells.instances.append(Instance(
            f"{devices}/{kind}_01v8.sym", name, {"D": drain, "G": gate, "S": source, "B": body},
            {"model": f"{kind}_01v8", "W": _size(device.width_um), "L": _size(device.length_um),
             "nf": str(device.fingers), "mult": "1", "spiceprefix": "X"}))

    # RESISTOR STRINGS
    for name, (start, end) in RESISTORS.items():
        resistor = plan.resistors[name]
        tag = _resistor_tag(resistor.width_um)
        nets = [start] + [f"{name}_{k}" for k in range(1, resistor.segments)] + [end]
        for k in range(resistor.segments):
            cells.instances.append(Instance(
                f"{devices}/res_high_po_{tag}.sym", f"{name}_{k + 1}",
                {"P": nets[k], "M": nets[k + 1], "B": "VSS"},
                {"model": f"res_high_po_{tag}", "L": _size(resistor.segment_length_um), "mult": "1",
                 "spiceprefix": "X"}))

    # MIM CAPACITORS
    for name, (top, bottom) in CAPACITORS.items():
        capacitor = plan.capacitors[name]
        for unit in range(capacitor.units):
            cells.instances.append(Instance(
                f"{devices}/cap_mim_m3_1.sym", f"{name}_{unit + 1}", {"c0": top, "c1": bottom},
                {"model": "cap_mim_m3_1", "W": _size(capacitor.side_um), "L": _size(capacitor.side_um), "MF": "1",
                 "spiceprefix": "X"}))
    return cells


def top_schematic():
    """predistorter: pd_network and pd_buffer, with the buffer's output fed back to FB on BIAS."""
    cells = Schematic(name="predistorter", ports=TOP_PORTS)
    cells.instances.append(Instance("pd_network.sym", "xnetwork",
                                    {"RFIN": "RFIN", "RFOUT": "RFOUT", "BIAS": "BIAS", "VSS": "VSS"}))
    cells.instances.append(Instance("pd_buffer.sym", "xbuffer",
                                    {"VREF": "VREF", "FB": "BIAS", "BIAS": "BIAS", "VDDA": "VDDA", "VSS": "VSS"}))
    return cells
