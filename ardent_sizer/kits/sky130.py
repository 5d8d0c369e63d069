import math
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ardent_sizer.diode import (Scope, card_branch, check_array, check_branches, corner_condition, place,
                                read_library, spice_number)
from ardent_sizer.errors import SizerError
from ardent_sizer.kits import BufferChoices, MosDevice, MosTable, mos_polarity, single_element

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
CAP_MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_HIGH_PO = "sky130_fd_pr__res_high_po"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Parameters that every corner header sets ahead of the kit files
HEADER_PARAMS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
                 "mismatch_factor": 1}

# Every pd2nw_05v5 that the project simulates is placed with rs_int = 0 (see
# spice.without_series_term), so the card's rs, which is rs_int, is 0 in our runs.
DIODE_PLACEMENT = {"rs_int": 0.0}

# LEF VIEW
# Routing layer of the technology LEF for each metal of the DRC deck, from the bottom up
# ANTENNA STAGES
# Our GDS layers in the order the wafer is patterned, each with the type name of the Magic
# technology file's antenna line that governs it and of its height line.
ANTENNA_STAGES = (("poly", "poly", "allpoly"), ("licon", "allcont", "alldiffcont"), ("li", "li", "allli"),
                  ("mcon", "mcon", "mcon"), ("m1", "m1", "allm1"), ("via", "v1", "v1"), ("m2", "m2", "allm2"),
                  ("via2", "v2", "v2"), ("m3", "m3", "allm3"), ("via3", "v3", "v3"), ("m4", "m4", "allm4"))
LEF_METALS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
TECH_LEF = Path("sky130_fd_sc_hd") / "techlef" / "sky130_fd_sc_hd__nom.tlef"    # under libs.ref

# MOS DEVICES
# The W bins of both FET cards meet at 5 um, where ngspice's tie-break takes the lower bin and
# a drawn finger a hair wider takes the upper one. Fingers are 4 um, inside the 3 um to 5 um
# bin, so the table and the drawn device always use the same card. The swept lengths of 0.5, 1,
# 2, 4 and 8 um do sit on L bin edges, but the sizer draws exactly those and gets the same bin.
MOS = MosTable(devices={"sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__pfet_01v8": -1}, finger_um=4.0,
               gate_step_v=0.01, drain_step_v=0.05, body_bias_v=1.0, body_step_v=0.25,
               figures={"gm": "gm", "gds": "gds", "cgg": "cgg", "vdsat": "vdsat", "cdg": "cdg"})
MOS_CLASS = re.compile(r"_(\d\d)v(\d)$")       # 01v8 is a 1.8 V device

# BIAS BUFFER
# The input common mode reaches 1.5 V from a 1.71 V supply, so the pair is NMOS, and
# pfet_01v8 needs 1.0 V to 1.27 V of source-gate voltage, so each pair drain is lifted above the
# mirror gate that it drives. M6 sources the diode current on demand.
BUFFER = BufferChoices(
    pair="nfet", level_shift=True, output="sourcing",
    mirror_length_um=8.0, unit_current_a=2e-6, reference_fingers=5, tail_fingers=8,
    output_sink_a=80e-6, output_length_um=0.5, output_headroom_v=0.05,
    pair_gm_id=(10.0, 12.0, 15.0, 18.0, 21.0), level_shifts_v=(0.40, 0.45, 0.50, 0.55, 0.60, 0.65),
    least_first_stage_length_um=2.0, most_load_fingers=64, saturation_margin_v=0.05, sink_early_v=40.0,
    bypass_ratio=3.0, dc_gain_margin_db=3.0, first_stage_least_db=40.0, phase_margin_extra_deg=10.0,
    gain_margin_least_db=10.0, resistor_segment_ohm=30e3, shortest_segment_um=2.0, mim_side_um=30.0,
    most_cc_units=8, sizing_corner="ss_hot")


def _need(path, what):
    if not path.is_file():
        raise SizerError(f"missing {what}: {path}")
    return path


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise SizerError(f"{path}: cannot read ({error.strerror})") from None


# RULE NAMES

def canonical_rule(name):
    """Magic spells some rule groups apart from the KLayout deck (diff/tap.3, met1.6)."""
    name = name.strip().lower()
    name = re.sub(r"^diff/tap\.", "difftap.", name)
    return re.sub(r"^met(\d)\.", r"m\1.", name)


@dataclass(frozen=True)
class RuleValue:
    value: float | None
    maximum: bool     # a ceiling such as ct.1_b, where the smaller value is the stricter
    source: str


def _strictest(values):
    stated = [v for v in values if v.value is not None]
    if not stated:
        return values[0]
    ceilings = [v for v in stated if v.maximum]
    floors = [v for v in stated if not v.maximum]
    if floors:
        return max(floors, key=lambda v: v.value)
    return min(ceilings, key=lambda v: v.value)


# KLAYOUT DECK

_DECK_LAYER = re.compile(r"^\s*(\w+)\s*=\s*(?:input|polygons)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)
_DECK_WILDCARD = re.compile(r"^\s*(\w+_wildcard)\s*=\s*\"(\d+)/(\d+)\"", re.M)
_DECK_WILDCARD_LAYER = re.compile(r"^\s*(\w+)\s*=\s*(?:input|polygons)\(\s*(\w+_wildcard)\s*\)", re.M)
_DECK_OUTPUT = re.compile(r"\.output\(\s*([\"'])([^\"']+)\1\s*,\s*([\"'])([^\"']*)\3\s*\)")
_DECK_VALUE = re.compile(r":\s*(-?[0-9]*\.?[0-9]+)\s*um(?:²|\^2)?\s*$")


def read_deck_layers(text, where):
    layers = {}
    for name, layer, datatype in _DECK_LAYER.findall(text):
        layers[name] = (int(layer), int(datatype))
    wildcards = {name: (int(layer), int(datatype)) for name, layer, datatype in _DECK_WILDCARD.findall(text)}
    for name, wildcard in _DECK_WILDCARD_LAYER.findall(text):
        if wildcard not in wildcards:
            raise SizerError(f"{where}: layer {name} uses {wildcard}, which the deck never sets")
        layers[name] = wildcards[wildcard]
    return layers


def read_deck_rules(text, where):
    rules = {}
    for _, name, _, message in _DECK_OUTPUT.findall(text):
        found = _DECK_VALUE.search(message)
        value = float(found.group(1)) if found else None
        maximum = bool(re.search(r"\bmax", message, re.I))
        rules.setdefault(canonical_rule(name), []).append(RuleValue(value, maximum, where))
    return rules


# KLAYOUT LAYER MAP

def read_label_purposes(text):
    """Label layer of every drawn layer, keyed by the drawn (layer, datatype)."""
    drawn = {}
    labels = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            continue
        name, purposes, layer, datatype = fields[0], fields[1].split(","), int(fields[2]), int(fields[3])
        if name == "NAME":
            for purpose in purposes:
                owner, _, kind = purpose.partition("/")
                if kind == "LABEL":
                    labels[owner] = (layer, datatype)
        elif "NET" in purposes:
            drawn[name] = (layer, datatype)
    return {drawn[name]: label for name, label in labels.items() if name in drawn}


# MAGIC TECHNOLOGY FILE

# One name, as in (poly.9) or (P+ poly.1a), or a sum of two, as in (licon.9 + psdm.5a)
_MAGIC_NAME = re.compile(r"\(([A-Za-z0-9_./+]+(?: [A-Za-z0-9_./]+)?(?: \+ [A-Za-z0-9_./]+)?)\)\s*\"?\s*$")
_MAGIC_STATED = re.compile(r"<\s*([0-9]*\.?[0-9]+)\s*um\b")
_VALUE_FIELD = {      # field that holds the distance, after the keyword
    "width": 1, "spacing": 2, "surround": 2, "overhang": 2, "extend": 2,
    "area": 1, "widespacing": 3, "edge4way": 2, "maxwidth": 1,
    "cifwidth": 1, "cifspacing": 2, "cifmaxwidth": 1,
}
_NO_VALUE = {"rect_only", "exact_overlap"}


def _section(lines, opener):
    inside = False
    for line in lines:
        stripped = line.strip()
        if not inside:
            inside = stripped == opener
            continue
        if stripped == "end":
            return
        yield stripped


def _statements(lines):
    pending = ""
    for line in lines:
        if line.startswith("#") and not pending:
            continue
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        yield pending + line
        pending = ""


def _magic_unit_um(lines, where):
    """DRC distances are in CIF units divided by the DRC scale factor."""
    cif = next((line.split() for line in lines if re.match(r"\s*scalefactor\s+\d+\s+nanometers", line)), None)
    drc = [line.split() for line in _section(lines, "drc") if line.startswith("scalefactor")]
    if cif is None or not drc:
        raise SizerError(f"{where}: no scalefactor for the CIF or DRC section")
    return float(cif[1]) / float(drc[0][1]) / 1000.0


def read_magic_rules(text, where):
    lines = text.splitlines()
    unit = _magic_unit_um(lines, where)
    rules = {}
    active = True
    for statement in _statements(_section(lines, "drc")):
        head, quote, message = statement.partition('"')
        fields = head.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword in ("variants", "style"):
            chosen = fields[fields.index("variants") + 1:] if "variants" in fields else []
            active = not chosen or any(v in ("*", "(full)") for v in ",".join(chosen).split(","))
            continue
        if not quote or not active:
            continue
        named = _MAGIC_NAME.search(message)
        if not named:
            continue
        value = None
        stated = _MAGIC_STATED.search(message)
        if stated:
            value = float(stated.group(1))
        elif keyword in _VALUE_FIELD:
            index = 1 + _VALUE_FIELD[keyword]
            if len(fields) <= index or not re.fullmatch(r"\d+", fields[index]):
                raise SizerError(f"{where}: cannot read the value of '{statement.strip()}'")
            value = int(fields[index]) * (unit * unit if keyword == "area" else unit)
        elif keyword not in _NO_VALUE:
            continue
        maximum = keyword in ("maxwidth",)
        rules.setdefault(canonical_rule(named.group(1)), []).append(
            RuleValue(None if value is None else round(value, 9), maximum, where))
    return rules


# MAGIC MASK GENERATION

@dataclass(frozen=True)
class CifBlock:
    output: bool        # a GDS layer rather than a temporary one
    name: str
    types: tuple
    operations: tuple   # each a tuple of fields


def read_cif_blocks(text, where, style="gdsii"):
    """Blocks of one cifoutput style, which say how Magic builds each mask from its device types."""
    lines = [line.split("#")[0].strip() for line in _section(text.splitlines(), "cifoutput")]
    blocks = []
    unit = None
    inside = False
    current = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "style":
            if inside:
                break
            inside = fields[1] == style
            continue
        if not inside:
            continue
        if fields[0] == "scalefactor":
            unit = 0.001 if "nanometers" in fields else 0.01
        elif fields[0] in ("layer", "templayer"):
            types = tuple(fields[2].split(",")) if len(fields) > 2 else ()
            current = CifBlock(fields[0] == "layer", fields[1], types, [])
            blocks.append(current)
        elif current is not None:
            current.operations.append(tuple(fields))
    if unit is None or not blocks:
        raise SizerError(f"{where}: no cifoutput style {style}")
    return unit, [CifBlock(b.output, b.name, b.types, tuple(b.operations)) for b in blocks]


class Technology:
    """Layers and rules of the kit, read from its KLayout deck, layer map and Magic technology file."""

    def __init__(self, deck, layer_map, magic_tech):
        deck_text = "\n".join(line for line in _read(deck).splitlines() if not line.lstrip().startswith("#"))
        magic_text = _read(magic_tech)
        self.magic_tech = magic_tech
        self.layers = read_deck_layers(deck_text, deck)
        self.labels = read_label_purposes(_read(layer_map))
        found = {}
        for source in (read_deck_rules(deck_text, deck), read_magic_rules(magic_text, magic_tech)):
            for name, values in source.items():
                found.setdefault(name, []).extend(values)
        self.rules = {name: _strictest(values) for name, values in found.items()}

        grids = {float(value) for value in re.findall(r"\.ongrid\(\s*([0-9.]+)\s*\)", deck_text)}
        if not grids:
            raise SizerError(f"{deck}: states no manufacturing grid (ongrid)")
        self.grid_um = max(grids)
        self.cif_unit_um, self.cif_blocks = read_cif_blocks(magic_text, magic_tech)
        self.devices = set(re.findall(r"^\s*device\s+\w+\s+(\w+)", "\n".join(_section(magic_text.splitlines(), "extract")), re.M))

    def layer(self, name):
        if name not in self.layers:
            raise SizerError(f"kit layer '{name}' is not defined in the KLayout DRC deck")
        return self.layers[name]

    def label(self, name):
        drawn = self.layer(name)
        if drawn not in self.labels:
            raise SizerError(f"kit layer '{name}' ({drawn[0]}/{drawn[1]}) has no label purpose in the layer map")
        return self.labels[drawn]

    def mask_grow(self, mask, device_type):
        """How far Magic grows a mask around a device type, for example RPM around xhrpoly."""
        grow = self._grow_after(mask, device_type, output=True, seen=set())
        if grow is None:
            raise SizerError(f"{self.magic_tech}: no grow of mask {mask} around {device_type} in the GDS output")
        return grow

    def _grow_after(self, name, device_type, output, seen):
        for block in self.cif_blocks:
            if block.name != name or block.output != output or (name, output) in seen:
                continue
            mentioned = device_type in block.types
            for operation in block.operations:
                if mentioned and operation[0] == "grow":
                    return int(operation[1]) * self.cif_unit_um
                if operation[0] in ("or", "bloat-all", "bloat-or") and device_type in operation[1].split(","):
                    mentioned = True
            for source in block.types:
                grow = self._grow_after(source, device_type, False, seen | {(name, output)})
                if grow is not None:
                    return grow
        return None

    def contact_slots(self, contact_type):
        """Cut slots that Magic draws on a contact type: border, width, space across; border, length, space along."""
        for block in self.cif_blocks:
            if block.output and block.name == "CONT" and contact_type in block.types:
                for operation in block.operations:
                    if operation[0] == "slots" and len(operation) == 7:
                        values = [int(v) * self.cif_unit_um for v in operation[1:]]
                        return tuple(round(v, 9) for v in values)
        raise SizerError(f"{self.magic_tech}: no contact slots for {contact_type} in the GDS output")

    def has_rule(self, name):
        return canonical_rule(name) in self.rules

    def rule(self, name):
        key = canonical_rule(name)
        if key not in self.rules:
            raise SizerError(f"kit rule '{name}' is stated neither in the KLayout deck nor in the Magic tech file")
        found = self.rules[key]
        if found.value is None:
            raise SizerError(f"kit rule '{name}' states no value")
        return found.value


# DEVICE FIGURES

def _nominal_params(text, where):
    """Nominal value of each .param, the constant ahead of the corner term."""
    params = {}
    for name, body in re.findall(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}", text, re.M):
        number = re.match(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)", body)
        if number:
            params[name] = float(number.group(1))
    return params


def _corner_params(text, where):
    """Value of each .param at its corner, with corner_factor = 1 as every corner header sets it."""
    params = {}
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)"
    for name, body in re.findall(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}", text, re.M):
        found = re.fullmatch(rf"\s*{number}\s*(?:\+\s*corner_factor\s*\*\s*{number}\s*)?", body)
        if found:
            params[name] = float(found.group(1)) + float(found.group(2) or 0.0)
    return params


def _subckt(text, name, where):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SizerError(f"{where}: no subcircuit {name}")
    return found.group(1)


def _figure(pattern, text, where, what):
    found = re.search(pattern, text)
    if not found:
        raise SizerError(f"{where}: cannot read {what}")
    return float(found.group(1))


def _param(params, name, where):
    if name not in params:
        raise SizerError(f"{where}: no .param {name}")
    return params[name]


_NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class MimFigures:
    farad_per_um2: float
    grow_um: float          # wc = w + dw, lc = l + dw

    def farads(self, width_um, length_um):
        return self.farad_per_um2 * (width_um + self.grow_um) * (length_um + self.grow_um)


@dataclass(frozen=True)
class ResHighPoFigures:
    sheet_ohm: float
    head_ohm: float          # head sheet times its width multiplier, over a head of unit length
    head_grow_um: float      # the head is drawn weff + head_grow_um wide in the model
    body_grow_um: float      # weff = w + body_grow_um at and above the narrow width
    narrow_slope: float
    narrow_width_um: float
    length_grow_um: float    # leff = l + length_grow_um
    body_tc1: float          # the body's temperature terms about body_tnom_c; the head has none
    body_tc2: float
    body_tnom_c: float

    def effective_width(self, width_um):
        return width_um + self.body_grow_um - self.narrow_slope * max(self.narrow_width_um - width_um, 0.0)

    def ohms(self, width_um, length_um, temp_c=None):
        """Head and body in series, the body at temp_c (at its own tnom when None)."""
        weff = self.effective_width(width_um)
        rise = 0.0 if temp_c is None else temp_c - self.body_tnom_c
        body = self.sheet_ohm * (length_um + self.length_grow_um) / weff
        return self.head_ohm / (weff + self.head_grow_um) + body * (1 + self.body_tc1 * rise + self.body_tc2 * rise ** 2)

    def length(self, ohms, width_um):
        weff = self.effective_width(width_um)
        body = ohms - self.head_ohm / (weff + self.head_grow_um)
        return body * weff / self.sheet_ohm - self.length_grow_um


def check_finger(subckt, model, finger_um):
    """The finger must sit inside one W bin of the card, clear of every bin edge."""
    bins = set()
    for name, card in subckt.models.items():
        if not name.startswith(model + "."):
            continue
        values = {key: value for key, value, _ in card.parameters}
        try:
            bins.add((spice_number(values["wmin"]) * 1e6, spice_number(values["wmax"]) * 1e6))
        except (KeyError, ValueError):
            raise SizerError(f"{card.where}: {name} gives no plain wmin and wmax") from None
    if not bins:
        raise SizerError(f"{subckt.where}: no bins of {model} in {subckt.name}")
    edges = sorted({edge for low_high in bins for edge in low_high})
    near = [edge for edge in edges if math.isclose(edge, finger_um, rel_tol=1e-3)]
    if near or not any(low < finger_um < high for low, high in bins):
        raise SizerError(f"{subckt.name}: finger width {finger_um:g} um is not inside one W bin of {model} "
                         f"(edges {', '.join(f'{edge:g}' for edge in edges)} um)")


class Sky130:
    name = "sky130"
    mos = MOS
    buffer = BUFFER
    series_term_rewrite = True      # the project runner places every pd2nw_05v5 with rs_int = 0
    lef_metals = LEF_METALS
    antenna_stages = ANTENNA_STAGES

    def __init__(self, root):
        self.root = Path(root) / "sky130A"
        tech = self.root / "libs.tech"
        self.model_lib = _need(tech / "combined" / "sky130.lib.spice", "kit model library")
        self.model_dir = self.model_lib.parent / "continuous"
        self.drc_deck = _need(tech / "klayout" / "drc" / "sky130A_mr.drc", "kit KLayout DRC deck")
        self.layer_map = _need(tech / "klayout" / "tech" / "sky130A.map", "kit KLayout layer map")
        self.magic_tech = _need(tech / "magic" / "sky130A.tech", "kit Magic technology file")
        self.xschemrc = _need(tech / "xschem" / "xschemrc", "kit xschemrc")
        self.xschem_lib = tech / "xschem"
        self.xschem_devices = self.xschem_lib / "sky130_fd_pr"
        if not self.xschem_devices.is_dir():
            raise SizerError(f"missing kit xschem device symbols: {self.xschem_devices}")
        self.diode_models = self.model_dir / "models_diodes.spice"
        self.diode_subckt = DIODE

    @property
    def tech_lef(self):
        return _need(self.root / "libs.ref" / TECH_LEF, "kit technology LEF")

    @cached_property
    def em_limits(self):
        """Average current of each layer from the technology LEF: A per um of width, or A per cut."""
        limits = {}
        text = _read(self.tech_lef)
        for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text, re.M | re.S):
            found = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9]*\.?[0-9]+)\s*;", body)
            if found:
                limits[name] = float(found.group(1)) * 1e-3
        return limits

    def em_limit(self, layer):
        """The technology LEF's average current of one of our layers (m1, via2, ...), stated at Tj = 90 C."""
        name = LEF_METALS.get(layer, layer)
        if name not in self.em_limits:
            raise SizerError(f"{self.tech_lef}: no DCCURRENTDENSITY AVERAGE for {name}")
        return self.em_limits[name]

    def model_file(self, name):
        return _need(self.model_dir / name, "kit model file")

    @cached_property
    def tech(self):
        return Technology(self.drc_deck, self.layer_map, self.magic_tech)

    @cached_property
    def mim(self):
        return self.mim_at(None)

    def mim_at(self, cap):
        """MIM figures at a capacitor corner (None, "high" or "low")."""
        where = self.model_file(f"parameters_cap_{cap or 'nom'}.spice")
        params = _corner_params(_read(where), where)
        model = self.model_file("models_capacitors.spice")
        body = _subckt(_read(model), CAP_MIM, model)
        scale = _figure(r"wc\s*=\s*\{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*" + _NUMBER, body, model, "the MIM width grow")
        return MimFigures(farad_per_um2=_param(params, "sw_cap_mim_ca", where),
                          grow_um=_param(params, "sw_cap_mim_dw", where) * scale)

    @cached_property
    def res_high_po_widths_um(self):
        """The fixed widths of res_high_po, one xschem symbol of the kit each (res_high_po_0p35 is 0.35 um)."""
        widths = sorted(float(path.stem.rsplit("_", 1)[1].replace("p", "."))
                        for path in self.xschem_devices.glob(f"{RES_HIGH_PO[len('sky130_fd_pr__'):]}_*p*.sym"))
        if not widths:
            raise SizerError(f"no res_high_po symbols of fixed width in {self.xschem_devices}")
        return tuple(widths)

    @cached_property
    def res_high_po(self):
        return self.res_high_po_at(None, "tt")

    def res_high_po_at(self, res, process):
        """res_high_po figures at a resistor corner (None, "high" or "low") and a process corner."""
        where = self.model_file(f"parameters_res_{res or 'nom'}.spice")
        params = _corner_params(_read(where), where)
        fet = self.model_file(f"parameters_fet_{process}.spice")
        polycd = _param(_corner_params(_read(fet), fet), "sw_polycd", fet)
        model = self.model_file("models_resistors.spice")
        body = _subckt(_read(model), RES_HIGH_PO, model)
        head_sheet = _figure(r"rhead_ps\s*=\s*" + _NUMBER, body, model, "rhead_ps")
        body_dw = re.search(r"rbody_dw\s*=\s*\{\s*" + _NUMBER + r"\s*\+\s*sw_polycd\s*\*\s*" + _NUMBER, body)
        if not body_dw:
            raise SizerError(f"{model}: cannot read rbody_dw")
        narrow = re.search(r"weff\s*=\s*\{w\+rbody_dw-" + _NUMBER + r"\*max\(" + _NUMBER + r"-w,0\)", body)
        if not narrow:
            raise SizerError(f"{model}: cannot read the narrow-width term of weff")
        card = _read(model)
        body_model = re.search(r"^\.model\s+rbody_model\s+r\b(.*?)(?=^[^+])", body + "\n.", re.M | re.S)
        terms = body_model and re.search(r"tc1\s*=\s*\{(\w+)\}\s*tc2\s*=\s*\{(\w+)\}\s*tnom\s*=\s*" + _NUMBER,
                                         body_model.group(1))
        if not terms:
            raise SizerError(f"{model}: cannot read the temperature terms of rbody_model")
        coefficients = {name: float(value) for name, value in
                        re.findall(r"^\.param\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", card, re.M)}
        return ResHighPoFigures(
            body_tc1=_param(coefficients, terms.group(1), model),
            body_tc2=_param(coefficients, terms.group(2), model),
            body_tnom_c=float(terms.group(3)),
            sheet_ohm=_param(params, "sw_sky130_fd_pr__res_high_po_rs", where),
            head_ohm=head_sheet * params.get("sw_poly_head_res", 1.0),
            head_grow_um=_figure(r"rhead\s.*?w\s*=\s*\{\s*weff\s*\+\s*" + _NUMBER, body, model, "the head width"),
            body_grow_um=float(body_dw.group(1)) + polycd * float(body_dw.group(2)),
            narrow_slope=float(narrow.group(1)),
            narrow_width_um=float(narrow.group(2)),
            length_grow_um=_figure(r"leff\s*=\s*\{\s*l\s*\+\s*" + _NUMBER, body, model, "leff"))

    def rb_ohm(self, segments, length_um, width_um, corner):
        """Rb of drawn res_high_po segments in series at one locked corner."""
        figures = self.res_high_po_at(corner.get("res"), corner["process"])
        return segments * figures.ohms(width_um, length_um, corner["temp"])

    def cb_f(self, units, side_um, corner):
        """Capacitance of drawn square MIM units in parallel at one locked corner."""
        return units * self.mim_at(corner.get("cap")).farads(side_um, side_um)

    def corner_files(self, process, res=None, cap=None):
        """Kit files of one corner in the order the header includes them."""
        if process not in PROCESS_CORNERS:
            raise SizerError(f"unknown sky130 process corner '{process}'")
        for name, value in (("res", res), ("cap", cap)):
            if value not in (None, "high", "low"):
                raise SizerError(f"unknown sky130 {name} corner '{value}'")
        combined = self.model_lib.parent
        res_file, cap_file = res or "nom", cap or "nom"
        rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
        files = [self.model_file(f"parameters_fet_{process}.spice"),
                 self.model_file(f"parameters_res_{res_file}.spice"),
                 self.model_file(f"parameters_cap_{cap_file}.spice")]
        files += [self.model_file(f"models_{kind}.spice")
                  for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        files += [_need(combined / "corners" / f"{process}.spice", "kit corner file"),
                  _need(combined / "corners" / process / "specialized_cells.spice", "kit corner file"),
                  _need(combined / "rescap" / f"{rescap}.spice", "kit corner file"),
                  _need(combined / "rescap" / f"{rescap}__lin.spice", "kit corner file")]
        return files

    def corner_header(self, process, temp, res=None, cap=None):
        """Model includes of one corner, with the process, resistor and capacitor corners apart."""
        files = self.corner_files(process, res, cap)
        lines = [".param " + " ".join(f"{name}={value}" for name, value in HEADER_PARAMS.items())]
        lines += [f".include {path}" for path in files]
        lines.append(f".temp {temp:g}")
        return "\n".join(lines) + "\n"

    # MOS DEVICES

    def mos_device(self, name):
        """A FET of the gm/ID tables, with its finger width checked against the W bins of its card."""
        polarity = mos_polarity(MOS, name, self.name)
        path = self.model_file("models_fet.spice")
        subckt = read_library(path).subckts.get(name.lower())
        if subckt is None:
            raise SizerError(f"{path}: no subcircuit {name}")
        element = single_element(subckt, "m", subckt.where)
        words = next(words for _, words, _ in subckt.elements if words[0] == element)
        if len(words) < 6:
            raise SizerError(f"{subckt.where}: {element} names no model")
        check_finger(subckt, words[5].lower(), MOS.finger_um)
        rating = MOS_CLASS.search(name)
        if not rating:
            raise SizerError(f"{name}: the name gives no voltage class")
        return MosDevice(name, polarity, element.lower(), int(rating.group(1)) + int(rating.group(2)) / 10)

    def mos_header(self, corner):
        """Model includes and temperature of one [[corner]] for an own MOS deck."""
        return self.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))

    def mos_control(self):
        return []

    def mos_instance(self, name, drain, gate, source, body, device, length_um):
        """One finger; the kit's scale option makes w and l micrometres."""
        return f"{name} {drain} {gate} {source} {body} {device} w={MOS.finger_um:g} l={length_um:g}"

    def diode_instance(self, name, anode, cathode, anode_um):
        """One square pd2nw_05v5 anode as a netlist line, area and perimeter in the card's um."""
        return f"{name} {anode} {cathode} {DIODE} area={anode_um ** 2:g} perim={4 * anode_um:g}"

    def bench_header(self, corner, vref):
        """Header of one [[corner]] of the locked limits at one VREF, as signoff hands it to a bench."""
        header = self.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))
        return f"* {corner['name']} vref={vref:g}\n{header}.param vdd={corner['vdd']:g} vref={vref:g}\n"

    # DIODE CARD

    def parameter_scope(self, process, res=None, cap=None):
        """Global parameters of one corner: the header's own, then the kit's parameter files in header order.

        The large model files are left out. They define no parameter that the
        diode card reads, and a name that no file defines fails when it is read.
        """
        scope = Scope(values=HEADER_PARAMS)
        for path in self.corner_files(process, res, cap):
            if path.name.startswith("parameters_") or path.name == "models_global.spice":
                scope = Scope(read_library(path).parameters, scope)
        return scope

    def placed_diodes(self, anode_um, corner):
        """The diode of one anode's instance at one [[corner]], with its evaluated card.

        The anode is placed as the netlist places it: area = side squared in um^2,
        perim = 4 sides in um, and rs_int = 0.
        """
        process, _ = corner_condition(corner, self.name)
        library = read_library(self.diode_models)
        scope = Scope(library.parameters, self.parameter_scope(process, corner.get("res"), corner.get("cap")))
        given = {"area": anode_um * anode_um, "perim": 4.0 * anode_um, **DIODE_PLACEMENT}
        return place(library, self.diode_subckt, given, scope)

    def diode(self, anode_um, count, corner):
        """Branches of count square anodes of side anode_um at one [[corner]] of the locked limits.

        Each anode is its own instance, so each gives its own branch.
        """
        anode_um, count = check_array(anode_um, count)
        _, temp = corner_condition(corner, self.name)
        anode = [card_branch(diode.card, diode.area, diode.perimeter, temp, diode.where)
                 for diode in self.placed_diodes(anode_um, corner)]
        return check_branches(tuple(anode) * count, self.diode_models)
