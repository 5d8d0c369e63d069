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

# The figures run divides every limit by this, so that Magic reports the ratio of every gate
# net that has antenna area on a plane. Its own verdict comes from the kit's file as it stands.
SHOWN = 1e6

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract do local
extract all
puts "{begin}"
puts "Scale [cif scale out]"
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
    r"^Reading extract file\.$", r"^Building flattened netlist\.$", r"^Running antenna checks\.$")]
SCALE = re.compile(r"^Scale ([0-9.eE+-]+)$")
FINISHED = "antennacheck finished."


@dataclass(frozen=True)
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple                 # gate rectangle in Magic's internal units


def parse(text):
    """Magic's scale in um and every violation that it printed; a line that none of the known forms matches fails."""
    lines = text.splitlines()
    if BEGIN not in lines or END not in lines:
        raise SizerError("Magic stopped before the antenna check ran (no begin or end mark in its output)")
    begin, end = lines.index(BEGIN), lines.index(END)
    for number, line in enumerate(lines[:begin], start=1):
        if not any(pattern.match(line) for pattern in BEFORE):
            raise SizerError(f"Magic printed an unknown line {number} before the antenna check: {line!r}")
    body = lines[begin + 1:end]
    if FINISHED not in body:
        raise SizerError("Magic's antenna check did not finish")
    scale = SCALE.match(body[0]) if body else None
    if scale is None or not float(scale.group(1)) > 0:
        raise SizerError("Magic printed no scale ahead of the antenna check")
    violations, k = [], 1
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
    return float(scale.group(1)), violations


# KIT RULES

@dataclass(frozen=True)
class Rule:
    types: tuple
    style: str                  # surface or sidewall
    ratio: float                # the gate ratio of a net that reaches no diffusion


def _section(tech_text, name, where):
    found = re.search(rf"^{name}\s*$(.*?)^end\s*$", tech_text, re.M | re.S)
    if found is None:
        raise SizerError(f"{where}: no {name} section")
    return [line.split("#")[0].strip() for line in found.group(1).splitlines() if line.split("#")[0].strip()]


def rules_of(tech_text, where):
    """The antenna lines of the Magic technology file's extract section."""
    rules = []
    for line in _section(tech_text, "extract", where):
        fields = line.split()
        if fields[0] == "antenna" and len(fields) >= 4 and fields[2] in ("surface", "sidewall"):
            try:
                rules.append(Rule(tuple(fields[1].split(",")), fields[2], float(fields[3])))
            except ValueError:
                raise SizerError(f"{where}: cannot read the antenna rule '{line}'") from None
    if not rules:
        raise SizerError(f"{where}: the extract section holds no antenna rule")
    if not any(line.split()[0] == "tiedown" for line in _section(tech_text, "extract", where)):
        raise SizerError(f"{where}: the extract section names no tiedown types")
    return rules


def planes_of(tech_text, where):
    """The plane on which Magic reports each type name, 'PLANE contact' for a contact type."""
    contacts = {line.split()[0] for line in _section(tech_text, "contact", where) if len(line.split()) >= 3}
    planes = {}
    for line in _section(tech_text, "types", where):
        fields = line.split()
        if len(fields) != 2:
            continue
        plane, names = fields[0].lstrip("-"), fields[1].split(",")
        key = f"{plane} contact" if contacts & set(names) else plane
        for name in names:
            planes.setdefault(name, key)
    aliases = {}
    for line in _section(tech_text, "aliases", where):
        fields = line.split()
        if len(fields) == 2:
            aliases[fields[0]] = fields[1].split(",")
    return planes, aliases


def rules_by_plane(rules, planes, aliases):
    """The kit's antenna line of each plane, the one with the strictest gate ratio where two name it."""
    def expand(name, seen=()):
        name = name.lstrip("*")
        if name in planes:
            return {planes[name]}
        if name in aliases and name not in seen:
            return set().union(*(expand(alias, seen + (name,)) for alias in aliases[name]))
        return set()

    chosen = {}
    for rule in rules:
        for name in rule.types:
            for plane in expand(name):
                if plane not in chosen or rule.ratio < chosen[plane].ratio:
                    chosen[plane] = rule
    return chosen


def shown_tech(tech_text):
    """The technology file with every antenna limit divided by SHOWN, for the figures run."""
    def divide(found):
        fields = found.group(0).split()
        return " " + " ".join(fields[:3] + [value if value == "none" else f"{float(value) / SHOWN:.6g}"
                                            for value in fields[3:]])
    return re.sub(r"^\s*antenna\s+\S+\s+(surface|sidewall)\s+.*$", divide, tech_text, flags=re.M)


# MAGIC

def run_magic(tech, gds, cell, folder, timeout_s=TIMEOUT_S):
    if shutil.which("magic") is None:
        raise SizerError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, begin=BEGIN, end=END))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-T", str(Path(tech).resolve()), script.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SizerError(f"Magic ran past {timeout_s} s; see {folder}") from None
    text = done.stdout
    (folder / "magic.log").write_text(text)
    if done.returncode != 0:
        raise SizerError(f"Magic exited with {done.returncode}; see {folder / 'magic.log'}")
    return text


# GATE NETS
# A gate net that reaches diffusion (a source or drain, a tap or a diode) is tied down.
CONDUCTORS = ("li", "m1", "m2", "m3", "m4")
CUTS = (("mcon", "li", "m1"), ("via", "m1", "m2"), ("via2", "m2", "m3"), ("via3", "m3", "m4"))


def diode_areas(layout, top, kit, rects_um):
    """Area in um^2 of the diffusion on the net of each gate rectangle, which none may miss."""
    tech = kit.tech
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    poly = l2n.make_layer(layout.layer(*tech.layer("poly")), "poly")
    diffusion = l2n.make_layer(layout.layer(*tech.layer("diff")), "diff") - poly
    l2n.register(diffusion, "source_drain")
    tap = l2n.make_layer(layout.layer(*tech.layer("tap")), "tap")
    licon = l2n.make_layer(layout.layer(*tech.layer("licon")), "licon")
    capm = l2n.make_layer(layout.layer(*tech.layer("capm")), "capm")
    metals = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in CONDUCTORS}
    for layer in (poly, diffusion, tap, licon, *metals.values()):
        l2n.connect(layer)
    for layer in (poly, diffusion, tap):
        l2n.connect(licon, layer)
    l2n.connect(licon, metals["li"])
    for cut, low, high in CUTS:
        # A via3 on a MIM's capm lands on the top plate, not on the metal 3 under it.
        layer = l2n.make_layer(layout.layer(*tech.layer(cut)), cut)
        if cut == "via3":
            layer = layer - capm
            l2n.register(layer, "via3_off_capm")
        l2n.connect(layer)
        l2n.connect(metals[low], layer)
        l2n.connect(layer, metals[high])
    l2n.extract_netlist()
    areas = []
    for rect in rects_um:
        net = l2n.probe_net(poly, rect.center())
        if net is None:
            raise SizerError(f"Magic's gate at {rect} lies on no poly of the layout")
        shapes = l2n.shapes_of_net(net, diffusion, True) + l2n.shapes_of_net(net, tap, True)
        areas.append(shapes.merged().area() * layout.dbu ** 2)
    return areas


# CHECK

@dataclass
class Antenna:
    cell: str
    nets: int                                   # gate nets that reach no diffusion, with antenna area
    tied: int = 0                               # gate nets that reach diffusion, which the kit ties down
    worst: dict = field(default_factory=dict)   # plane -> (ratio, limit) of its least margin
    violations: list = field(default_factory=list)

    @property
    def margin(self):
        """Least limit over ratio on any plane, or None where no gate net has antenna area."""
        margins = [limit / ratio for ratio, limit in self.worst.values() if ratio > 0]
        return min(margins) if margins else None

    def summary(self):
        if not self.worst:
            return f"antenna: {self.cell}: no violation; every one of {self.tied} gate nets reaches diffusion"
        plane = min(self.worst, key=lambda name: self.worst[name][1] / self.worst[name][0])
        ratio, limit = self.worst[plane]
        return (f"antenna: {self.cell}: no violation; {self.nets} gate nets checked, {self.tied} tied down; "
                f"worst margin {self.margin:.3g} at {plane} (ratio {ratio:.4g} against {limit:g})")


def check(gds, cell, kit, folder, report=None):
    """The kit's antenna rules on one cell, by Magic's antenna check and by the kit's lines.

    Magic's own run with the kit's file must report nothing. A second run with every limit
    divided by SHOWN reports the ratio of every gate net on every plane. A net that reaches
    diffusion is tied down, as the kit's file declares, and every other must hold the gate ratio
    of the kit's line for that plane, which Magic itself does not apply on li and contact planes.
    """
    tech = getattr(kit, "magic_tech", None)
    if tech is None:
        raise SizerError(f"antenna: {cell}: kit {getattr(kit, 'name', kit)} has no Magic technology file")
    try:
        layout, top = read_cell(gds, cell)
        tech_text = Path(tech).read_text()
        rules = rules_by_plane(rules_of(tech_text, tech), *planes_of(tech_text, tech))
        if not _has_gate(layout, top, kit):
            raise SizerError("no MOS gate (poly over diff), so no antenna rule applies")
        folder = Path(folder)
        _, magic = parse(run_magic(tech, gds, cell, folder / "kit"))
        shown = folder / "shown"
        shown.mkdir(parents=True, exist_ok=True)
        (shown / "shown.tech").write_text(shown_tech(tech_text))
        scale, figures = parse(run_magic(shown / "shown.tech", gds, cell, shown))
        for figure in figures:
            if figure.plane not in rules:
                raise SizerError(f"Magic reports plane {figure.plane}, which no antenna rule names")
        rects = [db.DBox(*(value * scale for value in figure.gate)) for figure in figures]
        diodes = diode_areas(layout, top, kit, rects)
    except SizerError as error:
        message = f"antenna: {cell}: {error}"
        if report is not None:
            _write(report, [f"antenna check of {cell} in {gds}", "result            fail", f"reason            {message}"])
        raise SizerError(message) from None

    checked = [(figure, rect) for figure, rect, diode in zip(figures, rects, diodes) if diode == 0]
    result = Antenna(cell, len({figure.gate for figure, _ in checked}),
                     tied=len({figure.gate for figure, _, diode in zip(figures, rects, diodes) if diode > 0}))
    result.violations = [f"Magic: {v.plane}, ratio {v.ratio:g} over {v.limit:g}, gate at {v.gate}" for v in magic]
    for figure, rect in checked:
        limit = rules[figure.plane].ratio
        if figure.ratio > limit:
            result.violations.append(f"kit line: {figure.plane}, ratio {figure.ratio:.4g} over {limit:g}, "
                                     f"gate at {rect} um")
        ratio, worst = result.worst.get(figure.plane, (None, None))
        if ratio is None or limit / figure.ratio < worst / ratio:
            result.worst[figure.plane] = (figure.ratio, limit)
    lines = [f"antenna check of {cell} in {gds}", f"gate nets checked {result.nets}",
             f"gate nets tied down {result.tied}",
             "plane             least margin: ratio, limit"]
    lines += [f"{plane:<17} {ratio:.4g}, {limit:.4g}" for plane, (ratio, limit) in sorted(result.worst.items())]
    lines += [f"violation         {violation}" for violation in result.violations]
    lines.append("result            " + ("fail" if result.violations else "pass"))
    if report is not None:
        _write(report, lines)
    if result.violations:
        raise SizerError(f"antenna: {cell}: {len(result.violations)} violations, the first {result.violations[0]}")
    return result


def no_gate(gds, cell, kit):
    """True where the cell holds no MOS gate; a missing or unreadable GDS fails."""
    layout, top = read_cell(gds, cell)
    return not _has_gate(layout, top, kit)


def _has_gate(layout, top, kit):
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.tech.layer("diff"))))
    return not (poly & diff).is_empty()


def _write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
