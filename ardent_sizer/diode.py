import ast
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy

from ardent_sizer.errors import SizerError
from ardent_sizer.spec import NETWORK_FIELDS
from ardent_sizer.spice import INLINE_COMMENT

BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K
ZERO_CELSIUS_K = 273.15
REFERENCE_K = 300.15                       # ngspice REFTEMP, origin of the capacitance laws
NOMINAL_C = 27.0                           # circuit tnom, which our decks never change
SMALLEST = 1e-28                           # ngspice epsmin: floor of is, least knee it keeps
GRADING_LIMIT = 0.9                        # ngspice DIOgradingCoeffMax


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS_K)


@dataclass(frozen=True)
class Capacitance:
    """One depletion term of a junction, already scaled to the drawn size and temperature."""
    zero_bias_f: float
    grading: float
    potential_v: float
    fc: float

    def over(self, vj):
        """at() over an array of junction voltages."""
        vj = numpy.asarray(vj, dtype=float)
        knee = self.fc * self.potential_v
        below = numpy.minimum(vj, knee)
        law = self.zero_bias_f * (1.0 - below / self.potential_v) ** -self.grading
        f2 = (1.0 - self.fc) ** (1.0 + self.grading)
        f3 = 1.0 - self.fc * (1.0 + self.grading)
        line = self.zero_bias_f / f2 * (f3 + self.grading * vj / self.potential_v)
        return numpy.where(vj < knee, law, line)

    def at(self, vj):
        """SPICE depletion capacitance, with its linear extension above fc times the potential."""
        if vj < self.fc * self.potential_v:
            return self.zero_bias_f * (1.0 - vj / self.potential_v) ** -self.grading
        f2 = (1.0 - self.fc) ** (1.0 + self.grading)
        f3 = 1.0 - self.fc * (1.0 + self.grading)
        return self.zero_bias_f / f2 * (f3 + self.grading * vj / self.potential_v)


@dataclass(frozen=True)
class Recombination:
    """Recombination current that ngspice adds to a forward junction when the card gives isr."""
    saturation_a: float
    emission: float
    potential_v: float      # the junction's own potential and grading shape the generation factor
    grading: float

    def _factor(self, vj):
        return (1.0 - vj / self.potential_v) ** 2 + 0.005

    def current(self, vj, temp_c):
        slope = self.emission * thermal_voltage(temp_c)
        return self.saturation_a * math.expm1(vj / slope) * self._factor(vj) ** (self.grading / 2.0)

    def conductance(self, vj, temp_c):
        slope = self.emission * thermal_voltage(temp_c)
        factor = self._factor(vj)
        law = self.saturation_a * math.exp(vj / slope) / slope * factor ** (self.grading / 2.0)
        slope_of_factor = (-self.grading * (1.0 - vj / self.potential_v) / self.potential_v
                           * factor ** (self.grading / 2.0 - 1.0))
        return law + self.saturation_a * math.expm1(vj / slope) * slope_of_factor


@dataclass(frozen=True)
class Branch:
    """One SPICE diode of a kit card at a drawn size and temperature: a junction behind its series resistance."""
    saturation_a: float
    emission: float
    series_ohm: float
    knee_a: float | None            # forward knee current (ik), None where the card sets none
    transit_s: float
    capacitances: tuple[Capacitance, ...]
    temp_c: float
    recombination: Recombination | None = None

    @property
    def slope_v(self):
        return self.emission * thermal_voltage(self.temp_c)

    def ideal_current(self, vj):
        return self.saturation_a * math.expm1(vj / self.slope_v)

    def _forward(self, vj):
        """Current and its slope ahead of the knee, recombination included."""
        current = self.ideal_current(vj)
        slope = self.saturation_a * math.exp(vj / self.slope_v) / self.slope_v
        if self.recombination:
            current += self.recombination.current(vj, self.temp_c)
            slope += self.recombination.conductance(vj, self.temp_c)
        return current, slope

    def current(self, vj):
        """Junction current at the junction voltage, with the high-injection knee as ngspice applies it.

        Below -3 n VT ngspice leaves the exponential for its own reverse law, which
        this follows. Breakdown is left out.
        """
        if vj < -3.0 * self.slope_v:
            return -self.saturation_a * (1.0 + (3.0 * self.slope_v / (vj * math.e)) ** 3)
        current, _ = self._forward(vj)
        if self.knee_a and current > 1e-18:
            return current / (1.0 + math.sqrt(current / self.knee_a))
        return current

    def currents(self, vj):
        """current() over an array of junction voltages."""
        vj = numpy.asarray(vj, dtype=float)
        current = self.saturation_a * numpy.expm1(vj / self.slope_v)
        if self.recombination:
            term = self.recombination
            slope = term.emission * thermal_voltage(self.temp_c)
            factor = (1.0 - vj / term.potential_v) ** 2 + 0.005
            current = current + term.saturation_a * numpy.expm1(vj / slope) * factor ** (term.grading / 2.0)
        if self.knee_a:
            forward = current > 1e-18
            knee = numpy.sqrt(numpy.where(forward, current, 0.0) / self.knee_a)
            current = numpy.where(forward, current / (1.0 + knee), current)
        reverse = vj < -3.0 * self.slope_v
        if reverse.any():
            law = -self.saturation_a * (1.0 + (3.0 * self.slope_v / (numpy.where(reverse, vj, -1.0) * math.e)) ** 3)
            current = numpy.where(reverse, law, current)
        return current

    def conductance_s(self, vj):
        """Slope of current() at the junction voltage."""
        if vj < -3.0 * self.slope_v:
            cube = (3.0 * self.slope_v / (vj * math.e)) ** 3
            return self.saturation_a * 3.0 * cube / vj
        current, slope = self._forward(vj)
        if self.knee_a and current > 1e-18:
            root = math.sqrt(current / self.knee_a)
            return slope * (1.0 + root / 2.0) / (1.0 + root) ** 2
        return slope

    def depletion_f(self, vj):
        return sum(term.at(vj) for term in self.capacitances)

    def depletion_over(self, vj):
        """depletion_f() over an array of junction voltages."""
        return sum((term.over(vj) for term in self.capacitances), numpy.zeros_like(numpy.asarray(vj, dtype=float)))

    def capacitance_f(self, vj):
        """Depletion plus diffusion capacitance at the junction voltage.

        The diffusion term is the transit time times the conductance after the
        knee, as ngspice takes it.
        """
        return self.depletion_f(vj) + self.transit_s * self.conductance_s(vj)


def check_branches(branches, where):
    if not branches:
        raise SizerError(f"{where}: the diode card gave no branch")
    for branch in branches:
        if not (branch.saturation_a > 0 and branch.emission > 0 and branch.series_ohm >= 0):
            raise SizerError(f"{where}: a diode branch has no positive Is and n")
    return tuple(branches)


# DRAWN ARRAY

def check_array(anode_um, count):
    """Anode side and count within the ranges of the specification's network fields."""
    _, low, high = NETWORK_FIELDS["anode_um"]
    if isinstance(anode_um, bool) or not isinstance(anode_um, (int, float)) or not math.isfinite(anode_um):
        raise SizerError(f"anode side must be a number, not {anode_um!r}")
    if not low <= anode_um <= high:
        raise SizerError(f"anode side {anode_um} um lies outside {low} to {high} um")
    _, low, high = NETWORK_FIELDS["max_anodes"]
    if isinstance(count, bool) or not isinstance(count, int):
        raise SizerError(f"anode count must be a whole number, not {count!r}")
    if not low <= count <= high:
        raise SizerError(f"anode count {count} lies outside {low} to {high}")
    return float(anode_um), count


def corner_condition(corner, kit):
    """Process corner and temperature of one [[corner]] table."""
    name = corner.get("name", "?") if isinstance(corner, dict) else "?"
    if not isinstance(corner, dict) or not isinstance(corner.get("process"), str):
        raise SizerError(f"{kit} corner '{name}' names no process")
    temp = corner.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -60.0 <= temp <= 200.0:
        raise SizerError(f"{kit} corner '{name}' has no temperature between -60 C and 200 C")
    return corner["process"], float(temp)


# CARD TEXT

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*(?![\w.])")
_ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)", re.I)


def _mean(mean, *_):
    return mean


# The header switches the Monte Carlo terms off, so a Gaussian stands at its mean.
FUNCTIONS = {"exp": math.exp, "log": math.log, "ln": math.log, "sqrt": math.sqrt, "abs": abs,
             "min": min, "max": max, "pow": math.pow, "gauss": _mean, "agauss": _mean}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: math.pow}


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1) + (match.group(2) or "")) * SUFFIXES.get(match.group(3) or "", 1.0)


def evaluate(text, find, where):
    """Value of a SPICE parameter expression; find(name) gives a parameter's value or None."""
    source = text.strip().lower().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**")
    source = _NUMBER.sub(lambda match: repr(spice_number(match.group(0))), source)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise SizerError(f"{where}: cannot read '{text.strip()}'") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            found = find(node.id)
            if found is None:
                raise SizerError(f"{where}: no parameter '{node.id}' for '{text.strip()}'")
            return found
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id](*[value(argument) for argument in node.args]))
        raise SizerError(f"{where}: cannot read '{text.strip()}'")

    try:
        result = value(tree.body)
    except (ArithmeticError, ValueError, TypeError):
        raise SizerError(f"{where}: cannot evaluate '{text.strip()}'") from None
    if not math.isfinite(result):
        raise SizerError(f"{where}: '{text.strip()}' is not finite")
    return result


def assignments(text, where):
    """Leading words and the name = value pairs of a statement, values kept as text."""
    depth, quoted, outside = 0, False, []
    for character in text:
        outside.append(depth == 0 and not quoted)
        if character == "'":
            quoted = not quoted
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
    marks = [match for match in _ASSIGNMENT.finditer(text)
             if outside[match.start()] and (match.start() == 0 or text[match.start() - 1] in " \t,(")]
    leading = text[:marks[0].start()] if marks else text
    pairs = []
    for index, match in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise SizerError(f"{where}: '{match.group(1)}' has no value")
        pairs.append((match.group(1).lower(), value, where))
    return leading.split(), pairs


def statements(text):
    """Statements with their line numbers: comments dropped, '+' continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = INLINE_COMMENT.sub("", line).strip()
        if not stripped or stripped[0] in "*;":
            continue
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {stripped[1:].strip()}")
        else:
            joined.append((number, stripped))
    return joined


@dataclass
class Model:
    name: str
    kind: str
    parameters: list
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: list            # (name, value, where) from the .subckt line and then its own .param lines
    models: dict
    elements: list            # (where, words, pairs)
    where: str


@dataclass
class Section:
    name: str
    parameters: list = field(default_factory=list)
    includes: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    parameters: list = field(default_factory=list)
    models: dict = field(default_factory=dict)
    subckts: dict = field(default_factory=dict)
    sections: dict = field(default_factory=dict)


def read_text(path, what="kit model file"):
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"missing {what} {path}")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise SizerError(f"{path}: cannot read ({error.strerror})") from None


def _model(statement, where):
    match = re.match(r"\.model\s+(\S+)\s+([a-z]+)\s*(.*)$", statement, re.I | re.S)
    if not match:
        raise SizerError(f"{where}: cannot read '{statement[:60]}'")
    body = match.group(3).strip()
    if body.startswith("("):
        if not body.endswith(")"):
            raise SizerError(f"{where}: .model {match.group(1)} opens a parenthesis it never closes")
        body = body[1:-1]
    leading, pairs = assignments(body, where)
    if leading:
        raise SizerError(f"{where}: .model {match.group(1)} holds '{leading[0]}' outside name = value")
    return Model(match.group(1).lower(), match.group(2).lower(), pairs, where)


@lru_cache(maxsize=32)
def _parsed(path, stamp):
    path = Path(path)
    library = Library(path)
    subckt, section = None, None
    for number, statement in statements(read_text(path)):
        where = f"{path}:{number}"
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            leading, pairs = assignments(statement, where)
            leading = [word for word in leading if word.lower() != "params:"]
            if len(leading) < 2:
                raise SizerError(f"{where}: .subckt names no subcircuit")
            subckt = Subckt(leading[1].lower(), [port.lower() for port in leading[2:]], pairs, {}, [], where)
        elif head == ".ends":
            if subckt is None:
                raise SizerError(f"{where}: .ends without .subckt")
            library.subckts[subckt.name] = subckt
            subckt = None
        elif head == ".lib" and len(words) == 2:
            section = Section(words[1].lower())
        elif head == ".endl":
            if section is not None:
                library.sections[section.name] = section
            section = None
        elif head in (".param", ".params"):
            _, pairs = assignments(statement[len(words[0]):], where)
            target = subckt.defaults if subckt else section.parameters if section else library.parameters
            target.extend(pairs)
        elif head == ".model":
            model = _model(statement, where)
            (subckt.models if subckt else library.models)[model.name] = model
        elif head in (".include", ".inc", ".lib"):
            if section is not None and len(words) >= 2:
                section.includes.append(words[1].strip("\"'"))
        elif subckt is not None:
            leading, pairs = assignments(statement, where)
            subckt.elements.append((where, leading, pairs))
    if subckt is not None:
        raise SizerError(f"{subckt.where}: .subckt {subckt.name} has no .ends")
    return library


def read_library(path):
    """Parameters, models, subcircuits and .lib sections of one SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"missing kit model file {path}")
    return _parsed(str(path), path.stat().st_mtime_ns)


class Scope:
    """Parameters, evaluated on first use; a name not defined here is looked up in the parent."""

    def __init__(self, definitions=(), parent=None, values=None):
        self.definitions = {name: (value, where) for name, value, where in definitions}
        self.values = {name.lower(): float(value) for name, value in (values or {}).items()}
        self.parent = parent
        self.pending = set()

    def find(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.definitions:
            value, where = self.definitions[name]
            if name in self.pending:
                raise SizerError(f"{where}: parameter '{name}' refers to itself")
            self.pending.add(name)
            try:
                self.values[name] = evaluate(value, self.find, where)
            finally:
                self.pending.discard(name)
            return self.values[name]
        return self.parent.find(name) if self.parent else None


@dataclass(frozen=True)
class PlacedDiode:
    element: str          # name of the D line inside the subcircuit
    card: dict            # model parameters by ngspice's own names
    area: float
    perimeter: float
    where: str


# Other names that ngspice 45 takes for the same diode model parameter
ALIASES = {"js": "is", "tref": "tnom", "trs1": "trs", "cj0": "cjo", "cj": "cjo", "pb": "vj", "mj": "m",
           "cjsw": "cjp", "ik": "ikf", "ctc": "cta", "tvj": "tpb", "ib": "ibv"}


def place(library, name, given, scope):
    """Every diode of one subcircuit instance, with its evaluated card, area and perimeter factors."""
    subckt = library.subckts.get(name.lower())
    if subckt is None:
        raise SizerError(f"{library.path}: no subcircuit {name}")
    known = {parameter for parameter, _, _ in subckt.defaults}
    unknown = sorted(set(given) - known)
    if unknown:
        raise SizerError(f"{subckt.where}: {name} takes no parameter '{unknown[0]}'")

    local = Scope(parent=scope, values=given)
    for parameter, value, where in subckt.defaults:
        if parameter not in given:
            local.values[parameter] = evaluate(value, local.find, where)

    placed = []
    for where, words, pairs in subckt.elements:
        if not words or not words[0].lower().startswith("d"):
            raise SizerError(f"{where}: {name} holds '{words[0] if words else '?'}', not a diode")
        if len(words) != 4:
            raise SizerError(f"{where}: cannot read the diode line {' '.join(words)}")
        if [node.lower() for node in words[1:3]] != subckt.ports[:2]:
            raise SizerError(f"{where}: diode {words[0]} does not run from {subckt.ports[0]} to {subckt.ports[1]}")
        model = subckt.models.get(words[3].lower()) or library.models.get(words[3].lower())
        if model is None:
            raise SizerError(f"{where}: no .model {words[3]} in {library.path}")
        if model.kind != "d":
            raise SizerError(f"{model.where}: .model {model.name} is not a diode")
        card = {ALIASES.get(key, key): evaluate(value, local.find, at) for key, value, at in model.parameters}
        instance = {key: evaluate(value, local.find, where) for key, value, _ in pairs}
        extra = sorted(set(instance) - {"area", "pj", "m"})
        if extra:
            raise SizerError(f"{where}: diode {words[0]} sets '{extra[0]}', which the reader does not place")
        multiplier = instance.get("m", 1.0)
        area = instance.get("area", card.get("area", 1.0)) * multiplier
        perimeter = instance.get("pj", card.get("pj", 0.0)) * multiplier
        placed.append(PlacedDiode(words[0].lower(), card, area, perimeter, model.where))
    if not placed:
        raise SizerError(f"{subckt.where}: {name} holds no diode")
    return placed


# NGSPICE 45 TEMPERATURE AND SIZE LAWS

# Card features that the branch does not model. Each moves the current or the
# capacitance, so a card that sets one fails rather than give a wrong branch.
UNMODELLED = ("ns", "ikp", "rsw", "jtun", "jtunsw", "rth0", "lm", "lp", "wm", "wp", "xm", "xp", "xw")


def _saturation(value, emission, card, temp_k, nominal_k):
    vt = BOLTZMANN_OVER_CHARGE * temp_k
    ratio = temp_k / nominal_k
    eg, xti = card.get("eg", 1.11), card.get("xti", 3.0)
    return value * math.exp((ratio - 1.0) * eg / (emission * vt)) * ratio ** (xti / emission)


def _nominal_k(card):
    return card.get("tnom", NOMINAL_C) + ZERO_CELSIUS_K


def card_saturation(card, area, perimeter, temp_c):
    """Area and sidewall saturation currents at the temperature.

    ngspice 45 takes ns = 1 in the sidewall's temperature law when the card gives
    no ns, although the sidewall current itself follows n.
    """
    temp_k, nominal_k = temp_c + ZERO_CELSIUS_K, _nominal_k(card)
    saturation = max(card.get("is", 1e-14), SMALLEST)
    return (_saturation(saturation * area, card.get("n", 1.0), card, temp_k, nominal_k),
            _saturation(card.get("jsw", 0.0) * perimeter, 1.0, card, temp_k, nominal_k))


def _spice2_capacitance(zero_bias, potential, grading, card, temp_k):
    """The SPICE2 law of tlevc = 0 for one depletion term: capacitance and potential at temp_k."""
    nominal_k = _nominal_k(card)

    def gap_term(kelvin):
        vt = BOLTZMANN_OVER_CHARGE * kelvin
        gap = 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)
        return -2.0 * vt * (1.5 * math.log(kelvin / REFERENCE_K)
                            - gap / (2.0 * vt) + 1.1150877 / (2.0 * BOLTZMANN_OVER_CHARGE * REFERENCE_K))

    base = (potential - gap_term(nominal_k)) / (nominal_k / REFERENCE_K)
    old = (potential - base) / base
    capacitance = zero_bias / (1.0 + grading * (400e-6 * (nominal_k - REFERENCE_K) - old))
    hot_potential = gap_term(temp_k) + temp_k / REFERENCE_K * base
    new = (hot_potential - base) / base
    return capacitance * (1.0 + grading * (400e-6 * (temp_k - REFERENCE_K) - new)), hot_potential


def card_branch(card, area, perimeter, temp_c, where):
    """Branch of one placed diode at the temperature, by the laws of ngspice 45.

    ngspice scales area and pj by the scale option only where a level 3 instance
    gives w and l, so area and pj stay in the units the card is written for. The
    sidewall current joins the area current under one n and one knee.
    """
    level = int(card.get("level", 1))
    if level not in (1, 3):
        raise SizerError(f"{where}: diode level {level} is not modelled")
    tlev, tlevc = int(card.get("tlev", 0)), int(card.get("tlevc", 0))
    if tlev not in (0, 1) or tlevc not in (0, 1):
        raise SizerError(f"{where}: temperature laws tlev = {tlev}, tlevc = {tlevc} are not modelled")
    for name in UNMODELLED:
        if card.get(name):
            raise SizerError(f"{where}: the card sets {name}, which the diode branch does not model")
    if card.get("ikr", 0.0) >= SMALLEST:
        raise SizerError(f"{where}: the card sets ikr, which the diode branch does not model")
    if area <= 0 or perimeter < 0:
        raise SizerError(f"{where}: diode area {area:g} and perimeter {perimeter:g} must be positive")

    temp_k = temp_c + ZERO_CELSIUS_K
    step = temp_k - _nominal_k(card)
    emission = card.get("n", 1.0)
    bottom, sidewall = card_saturation(card, area, perimeter, temp_c)

    # size and temperature
    knee = card["ikf"] * area if card.get("ikf", 0.0) >= SMALLEST else None
    series = 0.0
    if card.get("rs", 0.0):
        series = card["rs"] * (1.0 + card.get("trs", 0.0) * step + card.get("trs2", 0.0) * step * step) / area
    transit = card.get("tt", 0.0) * (1.0 + card.get("ttt1", 0.0) * step + card.get("ttt2", 0.0) * step * step)
    grading = card.get("m", 0.5) * (1.0 + card.get("tm1", 0.0) * step + card.get("tm2", 0.0) * step * step)
    grading = min(grading, GRADING_LIMIT)
    sidewall_grading = card.get("mjsw", 0.33)

    # depletion terms
    above = temp_k - REFERENCE_K
    bottom_f, bottom_v = card.get("cjo", 0.0) * area, card.get("vj", 1.0)
    side_f, side_v = card.get("cjp", 0.0) * perimeter, card.get("php", 1.0)
    if tlevc == 1:
        bottom_f, bottom_v = bottom_f * (1.0 + card.get("cta", 0.0) * above), bottom_v - card.get("tpb", 0.0) * above
        side_f, side_v = side_f * (1.0 + card.get("ctp", 0.0) * above), side_v - card.get("tphp", 0.0) * above
    else:
        bottom_f, bottom_v = _spice2_capacitance(bottom_f, bottom_v, grading, card, temp_k)
        side_f, side_v = _spice2_capacitance(side_f, side_v, sidewall_grading, card, temp_k)
    fc, fcs = card.get("fc", 0.5), card.get("fcs", 0.5)
    bottom_v = min(bottom_v, 1.0 / fc)
    side_v = min(side_v, 1.0 / fcs)
    if (bottom_f > 0 or card.get("isr", 0.0) > 0) and bottom_v <= 0 or side_f > 0 and side_v <= 0:
        raise SizerError(f"{where}: junction potential falls to zero at {temp_c:g} C")
    terms = []
    if bottom_f > 0:
        terms.append(Capacitance(bottom_f, grading, bottom_v, fc))
    if side_f > 0:
        terms.append(Capacitance(side_f, sidewall_grading, side_v, fcs))

    recombination = None
    if card.get("isr", 0.0) > 0:
        recombination_n = card.get("nr", 2.0)
        recombination = Recombination(
            _saturation(card["isr"] * area, recombination_n, card, temp_k, _nominal_k(card)),
            recombination_n, bottom_v, grading)

    return Branch(saturation_a=bottom + sidewall, emission=emission, series_ohm=series, knee_a=knee,
                  transit_s=transit, capacitances=tuple(terms), temp_c=temp_c, recombination=recombination)
