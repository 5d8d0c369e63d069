import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.gds import read_cell

TIMEOUT_S = 300
BEGIN, END = "ANTENNA CHECK BEGIN", "ANTENNA CHECK END"

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract do local
extract all
puts "{begin}"
antennacheck debug
antennacheck
puts "{end}"
quit -noprompt
"""

# MAGIC OUTPUT
# Every line that Magic prints must match one of these, or the check fails.
BEFORE = [re.compile(pattern) for pattern in (
    r"^$", r"^Magic \d+\.\d+ revision \d+ - Compiled on .*$", r"^Starting magic under Tcl interpreter$",
    r"^Using the terminal as the console\.$", r"^WARNING: RLIMIT_NOFILE is above \d+ .*$",
    r"^Using NULL graphics device\.$", r"^Input style \S+: scaleFactor=\d+, multiplier=\d+$",
    r"^The following types are not handled by extraction and will be treated as non-electrical types:$",
    r"^    [\w ]+$", r"^Processing system \.magicrc file$", r"^Switching to \w+ tool\.$",
    r'^Loading "\S+" from command line\.$', r"^Warning: Calma reading is not undoable!  I hope that's OK\.$",
    r"^Library written using GDS-II Release [\d.]+$", r"^Library name: \S+$", r'^Reading "\S+"\.$',
    r"^CIF file read warning: Input off lambda grid by 1/2; grid redefined\.$",
    r"^Extracting \S+ into \S+\.ext:$", r"^Device has multiple lengths:  scaling all widths to length \d+$")]
CELL = re.compile(r"^Cell: (\S+)$")
PLANE = re.compile(r"^Antenna violation detected at plane (.+)$")
RATIO = re.compile(r"^Effective antenna ratio ([0-9.eE+-]+) > limit ([0-9.eE+-]+)$")
RECT = re.compile(r"^(Gate|Antenna) rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
STEPS = [re.compile(pattern) for pattern in (
    r"^Reading extract file\.$", r"^Building flattened netlist\.$", r"^Running antenna checks\.$",
    r"^\s*\d+ gates analyzed\.$")]
FINISHED = "antennacheck finished."


@dataclass(frozen=True)
class Violation:
    plane: str
    ratio: float                # Magic's figure, its sum of area over limit times its largest limit
    limit: float                # Magic's largest gate ratio, so limit / ratio is the net's margin
    gate: tuple                 # gate rectangle in Magic's internal units


def parse(text):
    """Every violation that Magic printed; a line that none of the known forms matches fails."""
    lines = text.splitlines()
    if BEGIN not in lines or END not in lines:
        raise SizerError("Magic stopped before the antenna check ran (no begin or end mark in its output)")
    begin, end = lines.index(BEGIN), lines.index(END)
    for number, line in enumerate(lines[:begin], start=1):
        if not any(pattern.match(line) for pattern in BEFORE):
            raise SizerError(f"Magic printed an unknown line {number} before the antenna check: {line!r}")
    if any(line.strip() for line in lines[end + 1:]):
        raise SizerError(f"Magic printed after the antenna check: {next(l for l in lines[end + 1:] if l.strip())!r}")
    body = lines[begin + 1:end]
    if FINISHED not in body:
        raise SizerError("Magic's antenna check did not finish")
    violations, k = [], 0
    while k < len(body):
        line = body[k]
        if any(pattern.match(line) for pattern in STEPS) or line == FINISHED or CELL.match(line):
            k += 1
            continue
        plane = PLANE.match(line)
        if plane is None:
            raise SizerError(f"Magic printed an unknown line in the antenna check: {line!r}")
        ratio = RATIO.match(body[k + 1]) if k + 1 < len(body) else None
        gate = RECT.match(body[k + 2]) if k + 2 < len(body) else None
        antenna = RECT.match(body[k + 3]) if k + 3 < len(body) else None
        if not (ratio and gate and antenna and gate.group(1) == "Gate" and antenna.group(1) == "Antenna"):
            raise SizerError(f"Magic's report of a violation at plane {plane.group(1)} is cut short or garbled")
        violations.append(Violation(plane.group(1), float(ratio.group(1)), float(ratio.group(2)),
                                    tuple(int(value) for value in gate.groups()[1:])))
        k += 4
    return violations


def run_magic(tech, gds, cell, folder, timeout_s=TIMEOUT_S):
    if shutil.which("magic") is None:
        raise SizerError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, begin=BEGIN, end=END))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-T", str(Path(tech).resolve()), script.name],
                              cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SizerError(f"Magic ran past {timeout_s} s; see {folder}") from None
    (folder / "magic.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SizerError(f"Magic exited with {done.returncode}; see {folder / 'magic.log'}")
    return done.stdout


# KIT RULES

@dataclass(frozen=True)
class Rule:
    layer: str                  # our layer
    style: str                  # surface or sidewall
    ratio: float                # the gate ratio of a net that reaches no diffusion
    thickness_um: float


def _section(tech_text, name, where):
    found = re.search(rf"^{name}\s*$(.*?)^end\s*$", tech_text, re.M | re.S)
    if found is None:
        raise SizerError(f"{where}: no {name} section")
    return [line.split("#")[0].strip() for line in found.group(1).splitlines() if line.split("#")[0].strip()]


def rules_of(tech_text, stages, where):
    """The kit's antenna line and height of every stage, read from the Magic technology file."""
    lines = [line.split() for line in _section(tech_text, "extract", where)]
    if not any(fields[0] == "tiedown" for fields in lines):
        raise SizerError(f"{where}: the extract section names no tiedown types")
    antennas, heights = {}, {}
    for fields in lines:
        if fields[0] == "antenna":
            if len(fields) < 4 or fields[2] not in ("surface", "sidewall"):
                raise SizerError(f"{where}: cannot read the antenna rule '{' '.join(fields)}'")
            try:
                ratio = float(fields[3])
            except ValueError:
                raise SizerError(f"{where}: cannot read the antenna rule '{' '.join(fields)}'") from None
            for name in fields[1].split(","):
                antennas[name] = (fields[2], ratio)
        elif fields[0] == "height" and len(fields) == 4:
            heights[fields[1]] = float(fields[3])
    if not antennas:
        raise SizerError(f"{where}: the extract section holds no antenna rule")
    rules = []
    for layer, name, height in stages:
        if name not in antennas:
            raise SizerError(f"{where}: no antenna rule names {name}")
        if height not in heights:
            raise SizerError(f"{where}: no height of {height}")
        rules.append(Rule(layer, *antennas[name], heights[height]))
    return rules


# STAGES
# At each stage only the layers patterned so far conduct, and a gate net is tied down once it
# reaches diffusion (a source or drain, a tap or a diode), as the kit's tiedown types declare.
# Resistor bodies (poly under poly_rs) and MIM dielectric carry nothing.
CUTS = {"licon": (("poly", "source_drain", "tap"), "li"), "mcon": (("li",), "m1"), "via": (("m1",), "m2"),
        "via2": (("m2",), "m3"), "via3": (("m3",), "m4")}


def _staged_nets(layout, top, kit, upto):
    """Connectivity of the layers up to one stage, with the poly, diffusion and gate regions."""
    tech = kit.tech
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name)
             for name in ("poly", "diff", "tap", "poly_rs", "capm")}
    layers = {"poly": drawn["poly"] - drawn["poly_rs"], "source_drain": drawn["diff"] - drawn["poly"],
              "tap": drawn["tap"]}
    for name in ("poly", "source_drain"):
        l2n.register(layers[name], f"{name}_conducting")
    for layer in upto:
        if layer not in layers:
            layers[layer] = l2n.make_layer(layout.layer(*tech.layer(layer)), layer)
            if layer == "via3":
                # A via3 on a MIM's capm lands on the top plate, not on the metal 3 under it.
                layers[layer] = layers[layer] - drawn["capm"]
                l2n.register(layers[layer], "via3_off_capm")
    for layer in layers.values():
        l2n.connect(layer)
    for cut, (below, above) in CUTS.items():
        if cut in layers:
            for name in below:
                l2n.connect(layers[name], layers[cut])
            if above in layers:
                l2n.connect(layers[cut], layers[above])
    l2n.extract_netlist()
    return l2n, layers, drawn["poly"] & drawn["diff"]


def _gate_nets(l2n, layers, gates):
    """Each gate net once: its net and the gate area on it."""
    nets = {}
    for gate in gates.each():
        point = gate.bbox().center()
        net = l2n.probe_net(layers["poly"], db.Point(point.x, point.y))
        if net is None:
            raise SizerError(f"the gate at {gate.bbox()} lies on no poly")
        if net.cluster_id not in nets:
            nets[net.cluster_id] = (net, 0)
        found, area = nets[net.cluster_id]
        nets[net.cluster_id] = (found, area + gate.area())
    return list(nets.values())


@dataclass(frozen=True)
class Ratio:
    layer: str
    ratio: float
    limit: float
    gate_um: tuple              # a corner of one gate of the net, in um


def staged_ratios(layout, top, kit, rules):
    """The ratio of every gate net that reaches no diffusion, at every stage of the kit's rules."""
    dbu = layout.dbu
    ratios, order = [], [rule.layer for rule in rules]
    for k, rule in enumerate(rules):
        l2n, layers, gates = _staged_nets(layout, top, kit, order[:k + 1])
        for net, gate_area in _gate_nets(l2n, layers, gates):
            tied = any(not l2n.shapes_of_net(net, layers[name], True).is_empty() for name in ("source_drain", "tap"))
            if tied:
                continue
            shapes = l2n.shapes_of_net(net, layers[rule.layer], True).merged()
            if rule.style == "surface":
                antenna = shapes.area() * dbu * dbu
            else:
                antenna = shapes.perimeter() * dbu * rule.thickness_um
            corner = l2n.shapes_of_net(net, layers["poly"], True).bbox().p1
            ratios.append(Ratio(rule.layer, antenna / (gate_area * dbu * dbu), rule.ratio,
                                (round(corner.x * dbu, 3), round(corner.y * dbu, 3))))
    return ratios


# CHECK

@dataclass
class Antenna:
    cell: str
    nets: int                                   # gate nets that reach no diffusion at the last stage
    worst: dict = field(default_factory=dict)   # layer -> (ratio, limit) of its least margin
    violations: list = field(default_factory=list)

    @property
    def margin(self):
        margins = [limit / ratio for ratio, limit in self.worst.values() if ratio > 0]
        return min(margins) if margins else None

    def summary(self):
        if self.margin is None:
            return f"antenna: {self.cell}: no violation; no gate net is left without diffusion"
        layer = min(self.worst, key=lambda name: self.worst[name][1] / max(self.worst[name][0], 1e-30))
        ratio, limit = self.worst[layer]
        return (f"antenna: {self.cell}: no violation; {self.nets} gate nets reach no diffusion; worst margin "
                f"{self.margin:.3g} on {layer} (ratio {ratio:.4g} against {limit:g})")


def check(gds, cell, kit, folder, report=None):
    """The kit's antenna rules on one cell, by Magic's antenna check and by each stage of the kit's lines.

    Magic's run with the kit's file must report nothing. Magic leaves out the poly and licon
    lines and counts a contact array as one cut, so every gate net is also held to each line
    stage by stage, where only the layers patterned so far conduct.
    """
    tech = getattr(kit, "magic_tech", None)
    stages = getattr(kit, "antenna_stages", None)
    if tech is None or stages is None:
        raise SizerError(f"antenna: {cell}: kit {getattr(kit, 'name', kit)} has no Magic technology file or stages")
    try:
        layout, top = read_cell(gds, cell)
        rules = rules_of(Path(tech).read_text(), stages, tech)
        if not _has_gate(layout, top, kit):
            raise SizerError("no MOS gate (poly over diff), so no antenna rule applies")
        magic = parse(run_magic(tech, gds, cell, Path(folder)))
        ratios = staged_ratios(layout, top, kit, rules)
    except SizerError as error:
        message = f"antenna: {cell}: {error}"
        if report is not None:
            _write(report, [f"antenna check of {cell} in {gds}", "result            fail", f"reason            {message}"])
        raise SizerError(message) from None

    last = [ratio for ratio in ratios if ratio.layer == rules[-1].layer]
    result = Antenna(cell, len(last))
    result.violations = [f"Magic: {v.plane} at {v.limit / v.ratio:.3g} of its limit, gate at {v.gate}" for v in magic]
    for ratio in ratios:
        if ratio.ratio > ratio.limit:
            result.violations.append(f"{ratio.layer}: ratio {ratio.ratio:.4g} over {ratio.limit:g}, "
                                     f"gate net at {ratio.gate_um} um")
        worst = result.worst.get(ratio.layer)
        if worst is None or ratio.ratio > worst[0]:
            result.worst[ratio.layer] = (ratio.ratio, ratio.limit)
    lines = [f"antenna check of {cell} in {gds}",
             f"gate nets         {result.nets} reach no diffusion once every layer is drawn",
             "layer             worst ratio of a net without diffusion, limit"]
    lines += [f"{rule.layer:<17} {result.worst[rule.layer][0]:.4g}, {rule.ratio:g}"
              for rule in rules if rule.layer in result.worst]
    lines += [f"violation         {violation}" for violation in result.violations]
    lines.append("result            " + ("fail" if result.violations else "pass"))
    if report is not None:
        _write(report, lines)
    if result.violations:
        raise SizerError(f"antenna: {cell}: {len(result.violations)} violations, the first {result.violations[0]}")
    return result


def no_gate(gds, cell, kit, report=None):
    """True where the cell holds no MOS gate; a missing or unreadable GDS fails."""
    layout, top = read_cell(gds, cell)
    empty = not _has_gate(layout, top, kit)
    if report is not None:
        _write(report, [f"antenna check of {cell} in {gds}",
                        "result            " + ("no MOS gate, so no antenna rule applies" if empty else "holds a gate")])
    return empty


def _has_gate(layout, top, kit):
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("diff"))))
    return not (poly & diff).is_empty()


def _write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
