import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ardent_sizer import model, spice
from ardent_sizer.errors import SizerError

# Rb x 2Cb x tone spacing at or below this keeps the anode within a few mV of its steady value
# under the locked two-tone envelope ("Anode recovery under a two-tone envelope"). It is held
# at the corner where Rb x 2Cb is longest.
RECOVERY_LIMIT = 0.12

# The model meets ngspice to a few hundredths of a dB ("The paper's model and the network
# sizer", section "Model against the schematic"), so loss margins closer than this are taken
# as equal and the smaller network wins.
LOSS_RESOLUTION_DB = 0.05

# The model's expansion and phase deviation must agree with ngspice's at the chosen point
# within these. A predicted phase deviation of the wrong sign is caught wherever it is larger
# than a quarter of a degree.
CONFIRM_TOLERANCE_DB = 1.0
CONFIRM_TOLERANCE_DEG = 0.5


# LOCKED ROWS

@dataclass(frozen=True)
class Row:
    name: str
    bound: float
    sense: str                 # "max" or "min"
    vref: tuple[float, ...]

    def margin(self, value):
        """How far a value lies inside the bound, negative past it."""
        return self.bound - value if self.sense == "max" else value - self.bound


@dataclass(frozen=True)
class Limits:
    corners: dict
    loss: Row
    expansion: Row
    tone_spacing_hz: float
    dc_gain: Row | None = None
    phase_margin: Row | None = None
    current: Row | None = None


def _row(rows, name, where):
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise SizerError(f"{where}: no single [[spec]] row {name}")
    row = found[0]
    senses = [sense for sense in ("max", "min") if sense in row]
    if len(senses) != 1 or isinstance(row[senses[0]], bool) or not isinstance(row[senses[0]], (int, float)):
        raise SizerError(f"{where}: row {name} must have one numeric max or min")
    vref = row.get("at", {}).get("vref")
    vref = tuple(vref) if isinstance(vref, list) else (vref,)
    if not vref or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in vref):
        raise SizerError(f"{where}: row {name} names no VREF point")
    return Row(name, float(row[senses[0]]), senses[0], tuple(float(v) for v in vref))


def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SizerError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: not valid TOML ({error})") from None


def load_limits(limits_path, study_path):
    data = _toml(limits_path, "limits")
    corners = data.get("corner")
    if not corners or not all(isinstance(c, dict) and {"name", "process", "temp"} <= set(c) for c in corners):
        raise SizerError(f"{limits_path}: no [[corner]] with name, process and temp")
    rows = data.get("spec", [])
    study = _toml(study_path, "two-tone study")
    low, high = study.get("tone_low_ghz"), study.get("tone_high_ghz")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (low, high)) or not high > low:
        raise SizerError(f"{study_path}: tone_low_ghz and tone_high_ghz must be two rising numbers")
    currents = [row for row in rows if row.get("name") == "bias_current"]
    if currents and currents[0].get("unit") != "mA":
        raise SizerError(f"{limits_path}: row bias_current is in '{currents[0].get('unit')}', not mA")
    return Limits(corners={c["name"]: c for c in corners},
                  loss=_row(rows, "insertion_loss", limits_path),
                  expansion=_row(rows, "gain_expansion", limits_path),
                  tone_spacing_hz=(high - low) * 1e9,
                  dc_gain=_row(rows, "buffer_dc_gain", limits_path),
                  phase_margin=_row(rows, "phase_margin", limits_path),
                  current=_row(rows, "bias_current", limits_path))


# WORST CORNER

def worst(values, row):
    """The (point, value) that leaves the least margin on a row; the first listed wins a tie."""
    if not values:
        raise SizerError(f"no value to judge for {row.name}")
    chosen = None
    for point, value in values.items():
        if chosen is None or row.margin(value) < row.margin(chosen[1]):
            chosen = (point, value)
    return chosen


# SEARCH

@dataclass(frozen=True)
class Choice:
    anode_count: int
    rb_segments: int
    cb_units: int


@dataclass(frozen=True)
class Judged:
    choice: Choice
    loss_point: tuple           # (corner, vref)
    loss_db: float
    expansion_point: tuple
    expansion_db: float
    phase_dev_deg: float       # at the expansion's worst point
    rb_ohm: float
    cb_pf: float
    recovery: float


def worst_expansion(choice, evaluator, limits):
    """(point, expansion_db, phase_dev_deg) at the least expansion over the expansion row's corners and VREF.

    evaluator.expansion(choice, corner, vref) gives (expansion_db, phase_dev_deg).
    """
    expansions, phases = {}, {}
    for corner in limits.corners:
        for vref in limits.expansion.vref:
            expansions[corner, vref], phases[corner, vref] = evaluator.expansion(choice, corner, vref)
    point, expansion = worst(expansions, limits.expansion)
    return point, expansion, phases[point]


def worst_loss(choice, evaluator, limits):
    """(point, loss_db) at the greatest small-signal loss over the loss row's corners and VREF."""
    losses = {(corner, vref): evaluator.loss(choice, corner, vref)
              for corner in limits.corners for vref in limits.loss.vref}
    return worst(losses, limits.loss)


def judge(choice, evaluator, limits):
    """Worst loss and worst expansion of one network, with the phase deviation at the expansion's worst point."""
    expansion_point, expansion, phase = worst_expansion(choice, evaluator, limits)
    loss_point, loss = worst_loss(choice, evaluator, limits)
    return loss_point, loss, expansion_point, expansion, phase


@dataclass(frozen=True)
class Steps:
    """The drawable steps of the network, from the design specification."""
    anode_um: float
    max_anodes: int
    rb_segment_ohm: float      # at tt
    max_rb_segments: int
    rb_width_um: float
    rb_length_um: float
    cb_unit_pf: float          # at tt
    cb_side_um: float
    max_cb_units: int


def search(steps, target_db, evaluator, limits, ceiling=None):
    """The drawable network that reaches target_db of expansion at its worst point with the largest loss margin.

    For each array and Cb the expansion falls and the loss falls as Rb grows, so the largest Rb
    that still reaches the target is the best of that pair, and it is found by bisection over
    the segment count. Margins within LOSS_RESOLUTION_DB of the largest count as equal, and
    among them the smaller array, then the fewer Cb units, wins. Where the buffer hands down a
    ceiling on the diode current, a network over it at any point is refused; the largest Rb of
    a pair also draws the least current, so the pick alone is held to it.
    """
    if target_db < limits.expansion.bound:
        raise SizerError(f"the target expansion {target_db:g} dB lies below the row's "
                         f"{limits.expansion.bound:g} dB")
    feasible, closest, over = [], None, None
    for anode_count in range(1, steps.max_anodes + 1):
        for cb_units in range(1, steps.max_cb_units + 1):
            judged = {}

            def at(segments):
                if segments not in judged:
                    judged[segments] = _judge(Choice(anode_count, segments, cb_units), steps, evaluator, limits)
                return judged[segments]

            segments = [k for k in range(1, steps.max_rb_segments + 1)
                        if _recovery(Choice(anode_count, k, cb_units), evaluator, limits) <= RECOVERY_LIMIT]
            if not segments:
                continue
            low, high = 0, len(segments) - 1
            if at(segments[low]).expansion_db < target_db:
                pick = at(segments[low])
            else:
                while low < high:
                    middle = (low + high + 1) // 2
                    if at(segments[middle]).expansion_db >= target_db:
                        low = middle
                    else:
                        high = middle - 1
                pick = at(segments[low])
            for candidate in judged.values():
                if closest is None or _shortfall(candidate, target_db, limits) < _shortfall(closest, target_db, limits):
                    closest = candidate
            if pick.expansion_db >= target_db and limits.loss.margin(pick.loss_db) >= 0:
                if ceiling is None or _diode_current(pick.choice, evaluator, limits, ceiling)[1] <= ceiling.current_a:
                    feasible.append(pick)
                else:
                    over = pick
    if not feasible:
        if closest is None:
            raise SizerError("no drawable network keeps Rb x 2Cb x tone spacing at or below "
                             f"{RECOVERY_LIMIT:g}")
        if over is not None:
            point, current = _diode_current(over.choice, evaluator, limits, ceiling)
            raise SizerError(
                f"no drawable network reaches {target_db:g} dB of expansion within the buffer's ceiling of "
                f"{ceiling.current_a * 1e6:.1f} uA of diode current {_drive_name(ceiling)}; {_describe(over)} "
                f"reaches it and draws {current * 1e6:.1f} uA at {point_name(point)}")
        raise SizerError(
            f"no drawable network reaches {target_db:g} dB of expansion with the loss at or below "
            f"{limits.loss.bound:g} dB; the closest ({_describe(closest)}) gives {closest.expansion_db:.3f} dB "
            f"at {point_name(closest.expansion_point)} and loses {closest.loss_db:.3f} dB at "
            f"{point_name(closest.loss_point)}")
    largest = max(limits.loss.margin(pick.loss_db) for pick in feasible)
    return next(pick for pick in feasible if limits.loss.margin(pick.loss_db) >= largest - LOSS_RESOLUTION_DB)


def _diode_current(choice, evaluator, limits, ceiling):
    """(point, current) at the largest diode current of the ceiling's kind over every corner and the loss row's VREF."""
    from ardent_sizer.opamp import greatest

    return greatest({(corner, vref): evaluator.diode_a(choice, corner, vref, ceiling.drive_dbm)
                     for corner in limits.corners for vref in limits.loss.vref})


def _drive_name(ceiling):
    return "with no RF" if ceiling.drive_dbm is None else f"at {ceiling.drive_dbm:+g} dBm"


def _recovery(choice, evaluator, limits):
    """Rb x 2Cb x tone spacing at the corner where Rb x 2Cb is longest."""
    return max(evaluator.recharge_s(choice, corner) for corner in limits.corners) * limits.tone_spacing_hz


def _judge(choice, steps, evaluator, limits):
    loss_point, loss, expansion_point, expansion, phase = judge(choice, evaluator, limits)
    return Judged(choice, loss_point, loss, expansion_point, expansion, phase,
                  choice.rb_segments * steps.rb_segment_ohm, choice.cb_units * steps.cb_unit_pf,
                  _recovery(choice, evaluator, limits))


def _shortfall(judged, target_db, limits):
    return max(target_db - judged.expansion_db, 0.0) + max(-limits.loss.margin(judged.loss_db), 0.0)


def point_name(point):
    return f"{point[0]} at VREF {point[1]:g} V"


def _describe(judged):
    return (f"{judged.choice.anode_count} anodes, Rb {judged.rb_ohm / 1e3:g} kOhm, "
            f"Cb {judged.cb_pf:g} pF")


# WRITING

def write_sizes(path, record):
    """Write sizes.json whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.partial")
    try:
        partial.write_text(json.dumps(record, indent=2) + "\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def record(steps, judged, confirmation):
    return {
        "anode_um": steps.anode_um,
        "anode_count": judged.choice.anode_count,
        "rb_segments": judged.choice.rb_segments,
        "rb_segment_ohm": steps.rb_segment_ohm,
        "cb_units": judged.choice.cb_units,
        "cb_unit_pf": steps.cb_unit_pf,
        "predicted": {
            "loss_db": judged.loss_db, "loss_point": point_name(judged.loss_point),
            "expansion_db": judged.expansion_db, "expansion_point": point_name(judged.expansion_point),
            "phase_dev_deg": judged.phase_dev_deg, "rb_ohm": judged.rb_ohm, "cb_pf": judged.cb_pf,
            "recovery": judged.recovery},
        "confirmed": confirmation,
    }


# MODEL EVALUATION

class ModelEvaluator:
    """Predictions of the paper's model with the kit's diode card, Rb and Cb at each corner, kept once made."""

    def __init__(self, kit, steps, limits, frequency_hz):
        self.kit, self.steps, self.limits, self.frequency_hz = kit, steps, limits, frequency_hz
        self.made = {}

    def network(self, choice, corner, vref):
        corner = self.limits.corners[corner]
        branches = self.kit.diode(self.steps.anode_um, choice.anode_count, corner)
        rb = self.kit.rb_ohm(choice.rb_segments, self.steps.rb_length_um, self.steps.rb_width_um, corner)
        cb = self.kit.cb_f(choice.cb_units, self.steps.cb_side_um, corner)
        return model.Network(branches, rb, cb, vref, self.frequency_hz)

    def recharge_s(self, choice, corner):
        """Rb x 2Cb at one corner, the time constant of the anode's recovery."""
        network = self.network(choice, corner, 0.0)
        return network.rb_ohm * 2 * network.cb_f

    def expansion(self, choice, corner, vref):
        key = ("expansion", choice, corner, vref)
        if key not in self.made:
            prediction = model.predict(self.network(choice, corner, vref))
            self.made[key] = (prediction.expansion_db, prediction.phase_dev_deg)
        return self.made[key]

    def loss(self, choice, corner, vref):
        return -self._small(choice, corner, vref).s21_db

    def diode_a(self, choice, corner, vref, drive_dbm=None):
        """Diode current with no RF (drive_dbm None) or at a drive, which the buffer's output stage carries."""
        if drive_dbm is None:
            return self._small(choice, corner, vref).diode_dc_a
        key = ("drive", choice, corner, vref, drive_dbm)
        if key not in self.made:
            self.made[key] = model.solve(self.network(choice, corner, vref), drive_dbm).diode_dc_a
        return self.made[key]

    def _small(self, choice, corner, vref):
        key = ("small", choice, corner, vref)
        if key not in self.made:
            self.made[key] = model.solve(self.network(choice, corner, vref))
        return self.made[key]


# SIZES FILE

@dataclass(frozen=True)
class Sizes:
    anode_count: int
    rb_segments: int
    cb_units: int


def load_sizes(path, spec):
    """The sizer's counts, refused if missing, garbled or made for other drawable steps."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise SizerError(f"missing {path}; run 'ardent-sizer size {spec.kit}' first") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise SizerError(f"{path}: not a table of sizes")
    network = spec.network
    for key, step in (("anode_um", network.anode_um), ("rb_segment_ohm", network.rb_segment_ohm),
                      ("cb_unit_pf", network.cb_unit_pf)):
        if data.get(key) != step:
            raise SizerError(f"{path}: made with {key} = {data.get(key)!r}, but {spec.path} has {step:g}; "
                             f"run 'ardent-sizer size {spec.kit}' again")
    counts = {}
    for key, most in (("anode_count", network.max_anodes), ("rb_segments", network.max_rb_segments),
                      ("cb_units", network.max_cb_units)):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= most:
            raise SizerError(f"{path}: '{key}' must be a whole number from 1 to {most}, not {value!r}")
        counts[key] = value
    return Sizes(**counts)


# CONFIRMATION

def confirmation_netlist(kit, steps, choice, rb_ohm, cb_f):
    """pd_network with the kit's diode array and ideal Rb and Cb at their corner values."""
    lines = [".subckt pd_network RFIN RFOUT BIAS VSS",
             f"C1 RFIN A {cb_f:.6g}",
             f"C2 A RFOUT {cb_f:.6g}",
             f"R1 A BIAS {rb_ohm:.6g}"]
    lines += [kit.diode_instance(f"XD{unit + 1}", "A", "VSS", steps.anode_um) for unit in range(choice.anode_count)]
    lines.append(".ends pd_network")
    return "\n".join(lines) + "\n"


def confirm(kit, evaluator, judged, limits, folder, bench="benches/tran.sp"):
    """One ngspice .tran of the chosen network at the expansion's worst point, against the model."""
    corner_name, vref = judged.expansion_point
    network = evaluator.network(judged.choice, corner_name, vref)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.bench_header(limits.corners[corner_name], vref))
    netlist = folder / "pd_network.spice"
    netlist.write_text(confirmation_netlist(kit, evaluator.steps, judged.choice, network.rb_ohm, network.cb_f))
    figures = spice.run_bench(bench, header, netlist, folder / "tran", ["expansion_db", "phase_dev_deg"],
                              card_as_is=not kit.series_term_rewrite, timeout_s=600)
    held = (abs(figures["expansion_db"] - judged.expansion_db) <= CONFIRM_TOLERANCE_DB
            and abs(figures["phase_dev_deg"] - judged.phase_dev_deg) <= CONFIRM_TOLERANCE_DEG
            and limits.expansion.margin(figures["expansion_db"]) >= 0)
    if not held:
        raise SizerError(
            f"ngspice gives {figures['expansion_db']:.3f} dB of expansion and {figures['phase_dev_deg']:+.3f} deg "
            f"at {point_name(judged.expansion_point)} where the model predicts {judged.expansion_db:.3f} dB and "
            f"{judged.phase_dev_deg:+.3f} deg; see {folder / 'tran'}")
    return {"point": point_name(judged.expansion_point), "expansion_db": figures["expansion_db"],
            "phase_dev_deg": figures["phase_dev_deg"], "rb_ohm": network.rb_ohm, "cb_pf": network.cb_f * 1e12}


# SIZER

def steps_of(spec, kit):
    from ardent_sizer.network import cb_side_um, rb_segment_length_um

    network = spec.network
    return Steps(anode_um=network.anode_um, max_anodes=network.max_anodes,
                 rb_segment_ohm=network.rb_segment_ohm, max_rb_segments=network.max_rb_segments,
                 rb_width_um=network.rb_width_um, rb_length_um=rb_segment_length_um(kit, network),
                 cb_unit_pf=network.cb_unit_pf, cb_side_um=cb_side_um(kit, network),
                 max_cb_units=network.max_cb_units)


def model_of(spec, kit, limits_path=None, study_path="signoff/imd3_study.toml"):
    """The locked limits and the model's evaluator for the specification's drawable steps."""
    limits = load_limits(limits_path or f"signoff/predistorter_{kit.name}.limits.toml", study_path)
    return limits, ModelEvaluator(kit, steps_of(spec, kit), limits, spec.frequency_ghz * 1e9)


def size(spec, kit, folder, limits_path=None, study_path="signoff/imd3_study.toml"):
    """Pick and confirm the network's counts, size the buffer for it, and write both; nothing is
    written unless all of it succeeds.

    An earlier sizes.json is removed first, so a failed run never leaves the build on old counts.
    """
    (Path(folder) / "sizes.json").unlink(missing_ok=True)
    from ardent_sizer import opamp as miller

    limits, evaluator = model_of(spec, kit, limits_path, study_path)
    steps = evaluator.steps
    bare = buffer_conditions(spec, kit, evaluator, None, limits, folder)
    ceiling = miller.diode_ceiling(bare, kit.mos.finger_um, limits.current.bound * 1e-3)
    judged = search(steps, spec.target_expansion_db, evaluator, limits, ceiling)
    confirmation = confirm(kit, evaluator, judged, limits, Path(folder) / "sizing")
    chosen = record(steps, judged, confirmation)
    point, current = _diode_current(judged.choice, evaluator, limits, ceiling)
    chosen["predicted"].update(diode_ma=current * 1e3, diode_point=point_name(point),
                               diode_ceiling_ma=ceiling.current_a * 1e3,
                               diode_ceiling_point=point_name(ceiling.point), diode_drive=_drive_name(ceiling))
    conditions = buffer_conditions(spec, kit, evaluator, judged.choice, limits, folder)
    plan, chosen["buffer"] = _opamp(conditions, kit, limits)
    chosen["ripple"] = ripple_prediction(plan, conditions, evaluator, judged.choice)
    write_sizes(Path(folder) / "sizes.json", chosen)
    return chosen


# BIAS BUFFER

def _tables(kit, corner_name, folder):
    from ardent_sizer import gmid

    return {"nfet" if polarity > 0 else "pfet": gmid.load(kit, device, corner_name, folder)
            for device, polarity in kit.mos.devices.items()}


def buffer_conditions(spec, kit, evaluator, choice, limits, folder):
    """A Condition at every corner and VREF point, with the chosen network as load, or none where choice is None."""
    from ardent_sizer import opamp
    from ardent_sizer.network import drawn

    if kit.buffer is None:
        raise SizerError(f"{kit.name} has no choices for the bias buffer yet, so pd_buffer can't be sized")

    cdec_side = drawn(spec, Sizes(1, 1, 1), kit).cdec_side_um
    conditions = {}
    for name, corner in limits.corners.items():
        tables = _tables(kit, name, folder)
        mim = kit.mim_at(corner.get("cap"))
        cdec = kit.cb_f(spec.network.cdec_units, cdec_side, corner)
        for vref in spec.vref_v:
            load = None if choice is None else opamp.network_load(evaluator.network(choice, name, vref), cdec)
            conditions[(name, vref)] = opamp.Condition(
                name=name, vdd=corner["vdd"], vref=vref, nfet=tables["nfet"], pfet=tables["pfet"],
                resistor=kit.res_high_po_at(corner.get("res"), corner["process"]), temp_c=corner["temp"],
                resistor_widths_um=kit.res_high_po_widths_um,
                farad_per_um2=mim.farad_per_um2, mim_grow_um=mim.grow_um, load=load, grid_um=kit.tech.grid_um,
                choices=kit.buffer)
    return conditions


def opamp(spec, kit, evaluator, choice, limits, folder):
    """Size pd_buffer from the ss_hot tables and predict it at every corner and VREF."""
    return _opamp(buffer_conditions(spec, kit, evaluator, choice, limits, folder), kit, limits)[1]


def _opamp(conditions, kit, limits):
    from ardent_sizer import buffer, opamp as miller

    some = next(iter(conditions.values()))
    target = miller.target(kit.buffer, limits.dc_gain.bound, limits.phase_margin.bound, limits.current.bound * 1e-3)
    plan = miller.design(conditions, target, kit.mos.finger_um, some.nfet.lengths_um)

    predicted = {}
    for (name, vref), condition in conditions.items():
        result, loop = miller.predict(plan, condition)
        predicted[point_name((name, vref))] = {
            "dc_gain_db": loop.dc_gain_db, "phase_margin_deg": loop.phase_margin_deg, "unity_hz": loop.unity_hz,
            "gain_margin_db": loop.gain_margin_db,
            "first_stage_db": miller.first_stage_db(result),
            "second_stage_db": miller.second_stage_db(result, condition),
            "supply_ma": result.supply_a * 1e3,
            "load_ma": condition.load.quiescent_a * 1e3, "drive_ma": condition.load.drive_a * 1e3,
            "currents_ua": {device: value.current_a * 1e6 for device, value in result.devices.items()},
            "nodes_v": result.nodes, "warnings": result.warnings}
    return plan, {**buffer.plan_record(plan), "predicted": predicted}


# SUPPLY RIPPLE

def ripple_prediction(plan, conditions, evaluator, choice):
    """The ripple sidebands of the sized block at every corner and VREF point."""
    from ardent_sizer import ripple

    networks = {point: evaluator.network(choice, *point) for point in conditions}
    return ripple.prediction(plan, conditions, networks, point_name)
