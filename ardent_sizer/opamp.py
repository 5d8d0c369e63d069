import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from ardent_sizer import buffer, model
from ardent_sizer.errors import SizerError

# SMALL-SIGNAL SWEEP
FREQUENCIES_HZ = np.logspace(-1, 10, 441)


# TABLE LOOKUPS

def _meet(function, low, high, target, what):
    """The argument at which a monotonic function meets target."""
    ends = (function(low), function(high))
    if not min(ends) <= target <= max(ends):
        raise SizerError(f"{what}: {target:.4g} lies outside the table's {min(ends):.4g} to {max(ends):.4g}")
    if target in ends:
        return low if ends[0] == target else high
    return brentq(lambda x: function(x) - target, low, high, xtol=1e-14)


BODY_STEP_V = 0.05              # for gmb by difference across VSB


def at_current(table, id_per_um, length_um, vds, vsb=0.0, what="current density"):
    """Lookup point at a given drain current per um of width, by Brent's method on VGS."""
    low, high = float(table.vgs[1]), float(table.vgs[-1])
    reach = (table.at_vgs(low, length_um, vds, vsb).id_per_um, table.at_vgs(high, length_um, vds, vsb).id_per_um)
    if not reach[0] <= id_per_um <= reach[1]:
        raise SizerError(f"{what}: {id_per_um:.4g} A/um lies outside the {reach[0]:.4g} to {reach[1]:.4g} A/um "
                         f"that {table.device} reaches at L = {length_um:g} um, VDS = {vds:.3g} V ({table.corner})")
    vgs = brentq(lambda vgs: table.at_vgs(vgs, length_um, vds, vsb).id_per_um - id_per_um, low, high, xtol=1e-14)
    return table.at_vgs(vgs, length_um, vds, vsb)


def body_transconductance(table, point, length_um, vds, vsb, width_um):
    """gmb from the change of ID with VSB at the point's VGS."""
    step = BODY_STEP_V if vsb + BODY_STEP_V <= float(table.vsb[-1]) else -BODY_STEP_V
    moved = table.at_vgs(point.vgs, length_um, vds, vsb + step).id_per_um
    return max((point.id_per_um - moved) / step, 0.0) * width_um


# LOAD

@dataclass(frozen=True)
class Load:
    """pd_network seen from BIAS at one corner and VREF, from the paper's model."""
    quiescent_a: float          # drawn from BIAS with no RF (the -20 dBm point differs by nA)
    drive_a: float              # at +10 dBm
    rb_ohm: float
    diode_s: float              # small-signal conductance of the diode array at DC
    cj_f: float
    cb_f: float
    cdec_f: float


def network_load(network, cdec_f):
    prediction = model.predict(network)
    small = prediction.small
    conductance = sum(branch.conductance_s(small.anode_v0) for branch in network.branches)
    return Load(quiescent_a=small.diode_dc_a, drive_a=prediction.high.diode_dc_a, rb_ohm=network.rb_ohm,
                diode_s=conductance, cj_f=small.cj_f, cb_f=network.cb_f, cdec_f=cdec_f)


# CIRCUIT AT ONE CORNER

@dataclass
class Condition:
    """Everything the estimate needs at one corner and VREF."""
    name: str
    vdd: float
    vref: float
    nfet: object                # gm/ID tables of the corner
    pfet: object
    resistor: object            # res_high_po figures of the corner
    resistor_widths_um: tuple   # the kit's fixed res_high_po widths
    temp_c: float
    farad_per_um2: float
    mim_grow_um: float
    load: Load
    grid_um: float              # the kit's drawing grid, which a segment length keeps to
    choices: object             # the kit's BufferChoices

    def ohms(self, resistor):
        return resistor.segments * self.resistor.ohms(resistor.width_um, resistor.segment_length_um, self.temp_c)

    def farads(self, capacitor):
        side = capacitor.side_um + self.mim_grow_um
        return capacitor.units * self.farad_per_um2 * side * side


@dataclass
class Device:
    """Operating point and small-signal figures of one MOS."""
    current_a: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cdg: float                  # drain-gate transcapacitance, a magnitude
    gm_id: float
    vdsat: float


@dataclass
class Estimate:
    devices: dict
    nodes: dict
    resistors: dict
    capacitors: dict
    supply_a: float
    warnings: list = field(default_factory=list)


def _from_point(table, point, mos, vds, vsb):
    current = point.id_per_um * mos.width_um
    gm = point.gm_id * current
    gmb = body_transconductance(table, point, mos.length_um, vds, vsb, mos.width_um) if vsb > 0 else 0.0
    cgg = gm / (2 * math.pi * point.ft_hz)
    return Device(current_a=current, vgs=point.vgs, vds=vds, vsb=vsb, gm=gm, gds=gm / point.gm_gds, gmb=gmb,
                  cgg=cgg, cdg=point.cdg_cgg * cgg, gm_id=point.gm_id, vdsat=point.vdsat_v)


def _device(table, mos, current, vds, vsb, what):
    return _from_point(table, at_current(table, current / mos.width_um, mos.length_um, vds, vsb, what),
                       mos, vds, vsb)


def _mirror_copy(table, reference, mos, vds, what):
    """A current source at the reference's gate voltage."""
    return _from_point(table, table.at_vgs(reference.vgs, mos.length_um, vds, 0.0), mos, vds, 0.0)


def _reference(condition, mos, rref_ohm):
    """MB, fed from VDDA through rref_ohm."""
    c, vgs = condition, 0.6
    for _ in range(60):
        reference = _device(c.nfet, mos, (c.vdd - vgs) / rref_ohm, vgs, 0.0, "MB")
        if abs(reference.vgs - vgs) < 1e-7:
            break
        vgs = 0.5 * (vgs + reference.vgs)
    else:
        raise SizerError(f"the reference's gate voltage does not settle at {c.name}, VREF {c.vref:g} V")
    return _device(c.nfet, mos, (c.vdd - vgs) / rref_ohm, vgs, 0.0, "MB")


def _railed(condition):
    """The condition seen from the input pair's rail.

    For a PMOS pair every voltage becomes a height under VDDA, and the tables trade places, so
    that nfet holds the pair's polarity and pfet the mirror's, as they do for an NMOS pair.
    """
    if condition.choices.pair == "nfet":
        return condition
    return replace(condition, nfet=condition.pfet, pfet=condition.nfet, vref=condition.vdd - condition.vref)


def _output_current(choices, load_a, sink_a, where):
    """M6's current: M7's and the load's where M6 sources the load, M7's less the load's where M7 is a class-A source."""
    if choices.output == "sourcing":
        return load_a + sink_a
    if sink_a <= load_a:
        raise SizerError(f"M7 carries {sink_a * 1e6:.1f} uA, no more than the load's {load_a * 1e6:.1f} uA at {where}")
    return sink_a - load_a


def estimate(plan, condition):
    """DC operating point by table lookups, with BIAS at VREF as the closed loop holds it.

    The arithmetic runs from the pair's rail (see _railed), and the nodes are given as voltages.
    """
    d, c = plan.devices, _railed(condition)
    where = f"{c.name}, VREF {condition.vref:g} V"
    shifted = c.choices.level_shift
    resistors = {name: c.ohms(resistor) for name, resistor in plan.resistors.items()}
    capacitors = {name: c.farads(capacitor) for name, capacitor in plan.capacitors.items()}

    reference = _reference(c, d["MB"], resistors["RREF"])

    # MIRRORED CURRENTS, VDS REFINED BY FIXED POINT
    nodes = {"NB": reference.vgs, "BIAS": c.vref, "TAIL": c.vref - 0.6, "G3": c.vdd - 1.0, "G6": c.vdd - 1.0}
    devices, sinks, shifts = {}, {}, {"RLS1": 0.0, "RLS2": 0.0}
    for _ in range(40):
        tail = _mirror_copy(c.nfet, reference, d["M5"], max(nodes["TAIL"], 0.05), "M5")
        if shifted:
            sinks = {"MS1": _mirror_copy(c.nfet, reference, d["MS1"], max(nodes["G3"], 0.05), "MS1"),
                     "MS2": _mirror_copy(c.nfet, reference, d["MS2"], max(nodes["G6"], 0.05), "MS2")}
            shifts = {"RLS1": resistors["RLS1"], "RLS2": resistors["RLS2"]}
        sink1 = sinks["MS1"].current_a if shifted else 0.0
        sink2 = sinks["MS2"].current_a if shifted else 0.0
        sink7 = _mirror_copy(c.nfet, reference, d["M7"], c.vref, "M7")
        half = tail.current_a / 2

        # PAIR
        vsb = max(nodes["TAIL"], 0.0)
        vds1 = max(nodes.get("D1", c.vdd - 0.5) - nodes["TAIL"], 0.05)
        pair = _device(c.nfet, d["M1"], half, vds1, vsb, "M1")
        tail_v = c.vref - pair.vgs

        # MIRROR
        vsg3 = 1.0
        for _ in range(40):
            vsd3 = max(vsg3 - sink1 * shifts["RLS1"], 0.05)
            mirror = _device(c.pfet, d["M3"], half + sink1, vsd3, 0.0, "M3")
            if abs(mirror.vgs - vsg3) < 1e-7:
                break
            vsg3 = mirror.vgs
        else:
            raise SizerError(f"the mirror's gate voltage does not settle at {where}")
        g3 = c.vdd - mirror.vgs
        d1 = g3 + sink1 * shifts["RLS1"]

        # OUTPUT
        output_current = _output_current(c.choices, c.load.quiescent_a, sink7.current_a, where)
        output = _device(c.pfet, d["M6"], output_current, c.vdd - c.vref, 0.0, "M6")
        g6 = c.vdd - output.vgs
        d2 = g6 + sink2 * shifts["RLS2"]

        moved = max(abs(tail_v - nodes["TAIL"]), abs(g3 - nodes["G3"]), abs(g6 - nodes["G6"]),
                    abs(d1 - nodes.get("D1", 0.0)))
        nodes.update(TAIL=tail_v, G3=g3, D1=d1, G6=g6, D2=d2)
        if moved < 1e-6:
            break
    else:
        raise SizerError(f"the operating point estimate does not settle at {where}")

    devices["MB"] = reference
    devices["M5"] = tail
    devices.update(sinks)
    devices["M7"] = sink7
    devices["M1"] = pair
    devices["M2"] = _device(c.nfet, d["M2"], half, max(nodes["D2"] - nodes["TAIL"], 0.05), vsb, "M2")
    devices["M3"] = mirror
    devices["M4"] = _device(c.pfet, d["M4"], half + sink2, max(c.vdd - nodes["D2"], 0.05), 0.0, "M4")
    devices["M6"] = output
    if c.choices.pair == "pfet":
        nodes = {name: c.vdd - height for name, height in nodes.items()}
    nodes["VDDA"], nodes["VREF"], nodes["FB"] = c.vdd, condition.vref, condition.vref

    sourced = output_current if c.choices.output == "sourcing" else sink7.current_a
    supply = reference.current_a + tail.current_a + sink1 + sink2 + sourced
    result = Estimate(devices, nodes, resistors, capacitors, supply)
    for name, device in devices.items():
        if device.vds < device.vdsat:
            result.warnings.append(f"{name} has {device.vds:.3f} V across it, under its {device.vdsat:.3f} V "
                                   f"saturation voltage at {where}")
    return result


# SMALL-SIGNAL LOOP

NODES = ("FB", "TAIL", "D1", "G3", "D2", "G6", "CZ", "BIAS", "A", "RFIN", "RFOUT")

# The reference and the supply move under ripple on VDDA.
SUPPLY_NODES = NODES + ("NB", "VDDA")


def _admittance(plan, condition, estimate, frequency_hz, nodes=NODES):
    """Nodal admittance matrix of pd_buffer loaded by pd_network, with the nodes not listed at AC ground.

    A node that the topology merges away, such as G3 without the level shift, is left out.
    """
    choices = condition.choices
    shape = buffer.topology(choices.pair, choices.level_shift)
    used = {net for _, *nets in shape.mos.values() for net in nets}
    used |= {net for ends in (*shape.resistors.values(), *shape.capacitors.values()) for net in ends}
    used |= {"A", "RFIN", "RFOUT", "VDDA"}
    nodes = [node for node in nodes if node in used]
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    y = np.zeros((size, size), dtype=complex)
    s = 2j * math.pi * frequency_hz

    def branch(a, b, admittance):
        for one, other in ((a, b), (b, a)):
            if one in index:
                y[index[one], index[one]] += admittance
                if other in index:
                    y[index[one], index[other]] -= admittance

    def source(drain, gate, src, gm):
        """gm (v(gate) - v(src)) flowing from drain to src inside the device."""
        for node, sign in ((drain, 1.0), (src, -1.0)):
            if node not in index:
                continue
            if gate in index:
                y[index[node], index[gate]] += sign * gm
            if src in index:
                y[index[node], index[src]] -= sign * gm

    for name, (kind, drain, gate, src, body) in shape.mos.items():
        device = estimate.devices[name]
        source(drain, gate, src, device.gm)
        source(drain, body, src, device.gmb)

        # The channel charge that the drain takes moves with the gate, against the drain current
        source(drain, gate, src, -s * device.cdg)
        branch(drain, src, device.gds)
        branch(gate, src, s * device.cgg)

    for name, (a, b) in shape.resistors.items():
        branch(a, b, 1.0 / estimate.resistors[name])
    for name, (a, b) in shape.capacitors.items():
        branch(a, b, s * estimate.capacitors[name])

    load = condition.load
    branch("BIAS", "VSS", s * load.cdec_f)
    branch("BIAS", "A", 1.0 / load.rb_ohm)
    branch("A", "VSS", load.diode_s + s * load.cj_f)
    for port in ("RFIN", "RFOUT"):
        branch("A", port, s * load.cb_f)
        branch(port, "VSS", 1.0 / model.Z0_OHM)
    return y, index


def loop_gain(plan, condition, estimate, frequencies_hz=FREQUENCIES_HZ):
    """Loop gain in the feedback wire from BIAS to FB, by voltage and current injection (Middlebrook).

    The wire is opened between BIAS (the driving side) and FB (the gate of M1). With a
    voltage injected in series, Tv = -v(BIAS)/v(FB); with a current injected into BIAS,
    Ti = i(driver)/i(FB). T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    gains = []
    for frequency in frequencies_hz:
        y, index = _admittance(plan, condition, estimate, frequency)
        size = y.shape[0]
        fb, bias = index["FB"], index["BIAS"]

        # The probe is a voltage source v(FB) - v(BIAS) = vt carrying current j from BIAS to FB.
        matrix = np.zeros((size + 1, size + 1), dtype=complex)
        matrix[:size, :size] = y
        matrix[fb, size] -= 1.0
        matrix[bias, size] += 1.0
        matrix[size, fb], matrix[size, bias] = 1.0, -1.0

        voltage = np.zeros(size + 1, dtype=complex)
        voltage[size] = 1.0
        solved = np.linalg.solve(matrix, voltage)
        tv = -solved[bias] / solved[fb]

        current = np.zeros(size + 1, dtype=complex)
        current[bias] = 1.0
        solved = np.linalg.solve(matrix, current)
        into_fb = solved[size]
        ti = (1.0 - into_fb) / into_fb
        gains.append((tv * ti - 1.0) / (tv + ti + 2.0))
    return np.array(gains)


def supply_transfer(plan, condition, estimate, frequencies_hz):
    """v(BIAS)/v(VDDA) and v(A)/v(VDDA) at each frequency, with FB tied to BIAS as the top cell ties it."""
    bias_gains, anode_gains = [], []
    for frequency in frequencies_hz:
        y, index = _admittance(plan, condition, estimate, frequency, SUPPLY_NODES)
        size = y.shape[0]
        fb, bias, supply = index["FB"], index["BIAS"], index["VDDA"]

        # A zero-volt source from BIAS to FB, and a 1 V source on VDDA, each with its current as an unknown
        matrix = np.zeros((size + 2, size + 2), dtype=complex)
        matrix[:size, :size] = y
        matrix[fb, size] -= 1.0
        matrix[bias, size] += 1.0
        matrix[size, fb], matrix[size, bias] = 1.0, -1.0
        matrix[supply, size + 1] += 1.0
        matrix[size + 1, supply] = 1.0
        excitation = np.zeros(size + 2, dtype=complex)
        excitation[size + 1] = 1.0
        solved = np.linalg.solve(matrix, excitation)
        bias_gains.append(solved[bias])
        anode_gains.append(solved[index["A"]])
    return np.array(bias_gains), np.array(anode_gains)


@dataclass(frozen=True)
class Stability:
    dc_gain_db: float
    phase_margin_deg: float
    unity_hz: float
    gain_margin_db: float       # below 0 dB where the phase first passes -180 deg; inf if it never does


def stability(gains, frequencies_hz=FREQUENCIES_HZ):
    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    if magnitude[0] <= 0:
        raise SizerError(f"the loop gain is {magnitude[0]:.1f} dB at {frequencies_hz[0]:g} Hz")
    below = np.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise SizerError("the loop gain never falls to 0 dB in the sweep")
    k = below[0]
    fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = math.log10(frequencies_hz[k - 1]) + fraction * (math.log10(frequencies_hz[k]) - math.log10(frequencies_hz[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    turned = phase - 360.0 * round(phase[0] / 360.0)
    past = np.nonzero(turned[k:] <= -180.0)[0]
    gain_margin = math.inf
    if len(past):
        j = k + past[0]
        share = (turned[j - 1] + 180.0) / (turned[j - 1] - turned[j])
        gain_margin = -float(magnitude[j - 1] + share * (magnitude[j] - magnitude[j - 1]))
    return Stability(float(magnitude[0]), float(180.0 + crossing_phase - 360.0 * round(phase[0] / 360.0)),
                     10 ** log_f, gain_margin)


def predict(plan, condition):
    result = estimate(plan, condition)
    return result, stability(loop_gain(plan, condition, result))


# SIZING

def least(values):
    """The (key, value) with the lowest value; the first listed wins a tie."""
    return _extreme(values, lambda value, chosen: value < chosen)


def greatest(values):
    """The (key, value) with the highest value; the first listed wins a tie."""
    return _extreme(values, lambda value, chosen: value > chosen)


def _extreme(values, better):
    if not values:
        raise SizerError("nothing to judge")
    chosen = None
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise SizerError(f"{key}: {value!r} is not a number")
        if chosen is None or better(value, chosen[1]):
            chosen = (key, value)
    return chosen


@dataclass(frozen=True)
class Target:
    dc_gain_db: float           # the row's limit
    phase_margin_deg: float     # the row's limit and the choices' extra
    first_stage_least_db: float
    margin_db: float
    current_a: float            # the current row's limit, held at every condition


def target(choices, dc_gain_db, phase_margin_deg, current_a):
    """The sizer's targets from the rows' limits and the kit's choices."""
    return Target(dc_gain_db=dc_gain_db, phase_margin_deg=phase_margin_deg + choices.phase_margin_extra_deg,
                  first_stage_least_db=choices.first_stage_least_db, margin_db=choices.dc_gain_margin_db,
                  current_a=current_a)


def _segments(condition, ohms):
    """A res_high_po string of ohms at the condition's corner, in equal segments.

    The narrowest width whose segment is at least the choices' shortest segment is taken.
    """
    choices = condition.choices
    count = max(1, math.ceil(ohms / choices.resistor_segment_ohm))
    figures, temp = condition.resistor, condition.temp_c
    for width in condition.resistor_widths_um:
        short, long = figures.ohms(width, 1.0, temp), figures.ohms(width, 2.0, temp)
        length = 1.0 + (ohms / count - short) / (long - short)
        if length >= choices.shortest_segment_um:
            steps = round(length / condition.grid_um)
            return buffer.Resistor(width, count, round(steps * condition.grid_um, 6))
    raise SizerError(f"a res_high_po segment of {ohms / count:.4g} ohm is too short to draw at any width")


def _units(farads, condition):
    unit = condition.farads(buffer.Capacitor(1, condition.choices.mim_side_um))
    return max(1, math.ceil(farads / unit - 1e-9))


def first_stage_db(result):
    d = result.devices
    sink = 1.0 / (1.0 / d["MS2"].gds + result.resistors["RLS2"]) if "MS2" in d else 0.0
    return 20 * math.log10(d["M2"].gm / (d["M2"].gds + d["M4"].gds + sink))


def second_stage_db(result, condition):
    d, load = result.devices, condition.load
    network = 1.0 / (load.rb_ohm + 1.0 / load.diode_s)
    return 20 * math.log10(d["M6"].gm / (d["M6"].gds + d["M7"].gds + network))


def _second_stage_db(condition, output, sink_fingers, finger_um):
    c = _railed(condition)
    unit = c.choices.unit_current_a
    across = c.vdd - c.vref
    sink = at_current(c.nfet, unit / finger_um, c.choices.mirror_length_um, c.vref, 0.0, "M7")
    current = _output_current(c.choices, c.load.quiescent_a, sink_fingers * unit, c.name)
    drive = at_current(c.pfet, current / output.width_um, output.length_um, across, 0.0, "M6")
    network = 1.0 / (c.load.rb_ohm + 1.0 / c.load.diode_s)
    conductance = (current * drive.gm_id / drive.gm_gds + sink_fingers * unit * sink.gm_id / sink.gm_gds
                   + network)
    return 20 * math.log10(current * drive.gm_id / conductance)


@dataclass(frozen=True)
class FirstStage:
    gain_db: float
    area_um2: float
    level_shift_v: float
    pair: buffer.Mos
    load: buffer.Mos


def _fingers(current, point, finger_um):
    return max(1, math.ceil(current / point.id_per_um / finger_um - 1e-9))


def first_stage(condition, half, sink, output_vsg, finger_um, lengths_um, need_db):
    """The least gate area of pair and mirror that gives need_db at the condition.

    VDS of each device follows from the level shift: the pair drain D2 sits the level shift
    above G6, which M6 sets, and the mirror gate G3 the level shift below D1. The mirror is
    sized for the source-gate voltage of M6, so that D1 and D2 sit alike and both pair devices
    see one VDS. A supply step then moves both pair currents alike and the mirror cancels it,
    where a pair drain near its knee would leave the difference as offset.
    """
    c = _railed(condition)
    choices = c.choices
    best, reached = None, -math.inf
    g6 = c.vdd - output_vsg
    for level_shift in choices.level_shifts_v if choices.level_shift else (0.0,):
        d2 = g6 + level_shift
        for load_length in lengths_um:
            try:
                load_point = c.pfet.at_vgs(output_vsg, load_length, c.vdd - d2)
            except SizerError:
                continue
            load_gm_id = load_point.gm_id
            load_fingers = _fingers(half + sink, load_point, finger_um)
            if load_fingers > choices.most_load_fingers:
                continue
            if c.vdd - d2 < load_point.vdsat_v + choices.saturation_margin_v:
                continue
            for pair_length in lengths_um:
                for pair_gm_id in choices.pair_gm_id:
                    try:
                        tail = c.vref - c.nfet.lookup(pair_gm_id, pair_length, 0.4, max(c.vref - 0.7, 0)).vgs
                        pair_point = c.nfet.lookup(pair_gm_id, pair_length, d2 - tail, tail)
                        tail = c.vref - pair_point.vgs
                        pair_point = c.nfet.lookup(pair_gm_id, pair_length, d2 - tail, tail)
                    except SizerError:
                        continue
                    if d2 - tail < pair_point.vdsat_v + choices.saturation_margin_v:
                        continue
                    conductance = (pair_gm_id / pair_point.gm_gds
                                   + (half + sink) / half * load_gm_id / load_point.gm_gds
                                   + sink / half / choices.sink_early_v)
                    gain = 20 * math.log10(pair_gm_id / conductance)
                    reached = max(reached, gain)
                    if gain < need_db:
                        continue
                    pair_fingers = _fingers(half, pair_point, finger_um)
                    area = 2 * finger_um * (pair_fingers * pair_length + load_fingers * load_length)
                    if best is None or area < best.area_um2:
                        best = FirstStage(gain, area, level_shift,
                                          buffer.Mos(choices.pair, pair_length, finger_um, pair_fingers),
                                          buffer.Mos(choices.mirror, load_length, finger_um, load_fingers))
    if best is None:
        raise SizerError(f"no first stage in the {c.name} tables reaches {need_db:.1f} dB; the best gives "
                         f"{reached:.1f} dB" if reached > -math.inf else
                         f"no first stage in the {c.name} tables holds every device in saturation")
    return best


def _checked(plan, predicted, target, sizing_corner):
    """The plan, once every device is saturated at every condition and the gain row holds its margin.

    The first stage is sized at the headroom point alone, so the other points are checked here.
    """
    for (corner, vref), (result, _) in predicted.items():
        if result.warnings:
            raise SizerError(f"the sized buffer leaves a device out of saturation: {result.warnings[0]}")
    (corner, vref), current = greatest({key: result.supply_a for key, (result, _) in predicted.items()})
    if current > target.current_a:
        raise SizerError(f"the sized block draws {current * 1e3:.3f} mA from VDDA at {corner}, VREF {vref:g} V, "
                         f"over the {target.current_a * 1e3:g} mA row")
    (corner, vref), gain = least({key: loop.dc_gain_db for key, (_, loop) in predicted.items() if key[0] == sizing_corner})
    if gain < target.dc_gain_db + target.margin_db:
        raise SizerError(f"the sized buffer gives {gain:.2f} dB of loop gain at {corner}, VREF {vref:g} V, "
                         f"under the {target.dc_gain_db:g} dB row and its {target.margin_db:g} dB of margin")
    return plan


def _headroom(conditions):
    """The choices' sizing corner at the VREF point farthest from the pair's rail, where the output device has
    least voltage across it, and the sizing corner's VREF points."""
    choices = next(iter(conditions.values())).choices
    vrefs = sorted({vref for corner, vref in conditions if corner == choices.sizing_corner})
    if not vrefs:
        raise SizerError(f"no condition at the sizing corner {choices.sizing_corner}")
    heights = {vref: _railed(conditions[(choices.sizing_corner, vref)]).vref for vref in vrefs}
    return conditions[(choices.sizing_corner, max(vrefs, key=heights.get))], vrefs


def _reference_design(headroom, finger_um):
    """RREF's value, which sets one unit current per finger of the pair's polarity at the sizing corner."""
    c = _railed(headroom)
    choices = c.choices
    vgs = 0.6
    for _ in range(60):
        point = at_current(c.nfet, choices.unit_current_a / finger_um, choices.mirror_length_um, vgs, 0.0,
                           "mirror unit")
        if abs(point.vgs - vgs) < 1e-7:
            break
        vgs = point.vgs
    else:
        raise SizerError(f"the mirror unit's gate voltage does not settle at {c.name}")
    return (c.vdd - vgs) / (choices.reference_fingers * choices.unit_current_a)


def _sink_fingers(conditions):
    """M7's fingers: the output sink where M6 sources the load, else the largest drive and M6's least current."""
    choices = next(iter(conditions.values())).choices
    if choices.output == "sourcing":
        return round(choices.output_sink_a / choices.unit_current_a)
    drive = max(condition.load.drive_a for (corner, _), condition in conditions.items()
                if corner == choices.sizing_corner)
    return math.ceil((drive + choices.output_sink_a) / choices.unit_current_a - 1e-9)


@dataclass(frozen=True)
class Ceiling:
    """The most diode current that the current row leaves the network, at drive_dbm (None: no RF)."""
    current_a: float
    point: tuple                # (corner, vref) where the reference makes it least
    drive_dbm: float | None


def diode_ceiling(conditions, finger_um, current_a):
    """The network's share of the current row, found before the network is sized.

    Every current source of the pair's polarity copies MB, so the block draws MB's current times
    the fingers of MB, M5, MS1, MS2 and M7. Where M6 sources the load, it carries the
    quiescent diode current on top of M7's, so the ceiling is on that current. Where M7 is a
    class-A source, M7 carries the load whatever it is, so the most fingers that the row allows
    M7 at its worst corner, less M6's least current, bound the +10 dBm current at the sizing
    corner. The mirrors' VDS is left out here, and the sized block is held to the row itself.
    """
    headroom, _ = _headroom(conditions)
    choices = headroom.choices
    rref = _segments(headroom, _reference_design(headroom, finger_um))
    mos = buffer.Mos(choices.pair, choices.mirror_length_um, finger_um, choices.reference_fingers)
    per_finger = {key: _reference(_railed(condition), mos, condition.ohms(rref)).current_a / choices.reference_fingers
                  for key, condition in conditions.items()}
    fixed = choices.reference_fingers + choices.tail_fingers + (2 if choices.level_shift else 0)
    if choices.output == "sourcing":
        fingers = fixed + round(choices.output_sink_a / choices.unit_current_a)
        point, overhead = greatest({key: current * fingers for key, current in per_finger.items()})
        return Ceiling(current_a - overhead, point, None)
    point, most = least({key: current_a / current - fixed for key, current in per_finger.items()})
    return Ceiling(math.floor(most) * choices.unit_current_a - choices.output_sink_a, point, model.HIGH_DBM)


def design(conditions, target, finger_um, lengths_um):
    """pd_buffer sized from the tables of the choices' sizing corner, its compensation checked at every condition.

    conditions maps (corner, vref) to a Condition. The headroom case is the sizing corner at the
    VREF point farthest from the pair's rail, where the output device has least voltage across it.
    """
    headroom, vrefs = _headroom(conditions)
    choices = headroom.choices
    sizing_corner, unit, shifted = choices.sizing_corner, choices.unit_current_a, choices.level_shift
    railed = _railed(headroom)
    mirror_table = railed.pfet

    def mirror(fingers):
        return buffer.Mos(choices.pair, choices.mirror_length_um, finger_um, fingers)

    reference_ohm = _reference_design(headroom, finger_um)
    sink_fingers = _sink_fingers(conditions)
    half = choices.tail_fingers * unit / 2

    # OUTPUT STAGE
    # M6 carries most at +10 dBm where it sources the load, and with no RF under a class-A M7.
    if choices.output == "sourcing":
        largest = headroom.load.drive_a + choices.output_sink_a
        resting = headroom.load.quiescent_a + choices.output_sink_a
    else:
        largest = resting = _output_current(choices, headroom.load.quiescent_a, sink_fingers * unit,
                                            f"{headroom.name}, VREF {headroom.vref:g} V")
    across = railed.vdd - railed.vref
    length = choices.output_length_um
    low, high = mirror_table.gm_id_range(length, across)
    output_gm_id = _meet(lambda g: mirror_table.lookup(g, length, across).vdsat_v, low, high,
                         across - choices.output_headroom_v, "M6 saturation voltage")
    output_point = mirror_table.lookup(output_gm_id, length, across)
    output = buffer.Mos(choices.mirror, length, finger_um, _fingers(largest, output_point, finger_um))
    quiescent = at_current(mirror_table, resting / output.width_um, length, across, 0.0, "M6")

    # FIRST STAGE
    # The second stage is taken at the sizing corner's lowest gain of the VREF points.
    shape = buffer.topology(choices.pair, shifted)
    lengths = [length for length in lengths_um if length >= choices.least_first_stage_length_um]
    devices = {"MB": mirror(choices.reference_fingers), "M5": mirror(choices.tail_fingers)}
    if shifted:
        devices.update(MS1=mirror(1), MS2=mirror(1))
    devices.update(M6=output, M7=mirror(sink_fingers))
    placeholder = {name: buffer.Capacitor(1, choices.mim_side_um) for name in shape.capacitors}
    resistors = {"RREF": _segments(headroom, reference_ohm), "RZ": _segments(headroom, 3e3)}
    _, second = least({vref: _second_stage_db(conditions[(sizing_corner, vref)], output, sink_fingers, finger_um)
                       for vref in vrefs})
    need = max(target.first_stage_least_db, target.dc_gain_db + target.margin_db - second)
    stage = first_stage(headroom, half, unit if shifted else 0.0, quiescent.vgs, finger_um, lengths, need)
    devices.update(M1=stage.pair, M2=stage.pair, M3=stage.load, M4=stage.load)
    if shifted:
        level_shift = _segments(headroom, stage.level_shift_v / unit)
        resistors.update(RLS1=level_shift, RLS2=level_shift)
    plan = buffer.Plan(devices, resistors, placeholder)
    result = estimate(plan, headroom)
    if result.warnings:
        raise SizerError(f"the sized buffer leaves a device out of saturation: {result.warnings[0]}")

    # BYPASS
    d, side = result.devices, choices.mim_side_um
    capacitors = {}
    if shifted:
        capacitors = {"CBYP1": buffer.Capacitor(_units(choices.bypass_ratio * (d["M3"].cgg + d["M4"].cgg), headroom),
                                                side),
                      "CBYP2": buffer.Capacitor(_units(choices.bypass_ratio * d["M6"].cgg, headroom), side)}

    # COMPENSATION
    # The nulling resistor puts the zero on the output pole, gm6 / (Cdec + Cc), for each Cc tried.
    for cc_units in range(1, choices.most_cc_units + 1):
        miller = buffer.Capacitor(cc_units, side)
        rz = _segments(headroom, (1.0 + headroom.load.cdec_f / headroom.farads(miller)) / d["M6"].gm)
        candidate = buffer.Plan(plan.devices, {**plan.resistors, "RZ": rz}, {**capacitors, "CC": miller})
        try:
            predicted = {key: predict(candidate, condition) for key, condition in conditions.items()}
        except SizerError:
            continue
        _, worst = least({key: loop.phase_margin_deg for key, (_, loop) in predicted.items()})
        _, least_gain_margin = least({key: loop.gain_margin_db for key, (_, loop) in predicted.items()})
        if worst >= target.phase_margin_deg and least_gain_margin >= choices.gain_margin_least_db:
            return _checked(candidate, predicted, target, sizing_corner)
    raise SizerError(f"no Miller capacitor of up to {choices.most_cc_units} units holds {target.phase_margin_deg:g} "
                     f"deg of phase margin and {choices.gain_margin_least_db:g} dB of gain margin at every corner")
