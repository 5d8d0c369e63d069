#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ardent_sizer import spice  # noqa: E402
from ardent_sizer.errors import SizerError  # noqa: E402
from ardent_sizer.kits import get_kit  # noqa: E402
from ardent_sizer.report import print_table  # noqa: E402
from ardent_sizer.sizing import write_sizes  # noqa: E402
from ardent_sizer.spec import load_spec, locked_corners  # noqa: E402

DECK = HERE / "single_tone.sp"
BUILD = ROOT / "build" / "studies" / "pnp_comparison"
CONFIG = ROOT / "signoff" / "predistorter_sky130.toml"
LIMITS = ROOT / "signoff" / "predistorter_sky130.limits.toml"
SPEC = ROOT / "spec" / "sky130.toml"

# STUDY POINTS
CORNER = "tt"
VREF = 1.5
CARRIER = 2.4e9
# The pnp card's diffusion charge needs a far finer step than the diode card. At 5 ps the
# ten-anode pnp expansion is 0.45 dB short of its value at 0.1 ps, while the diode card's
# moves by 0.001 dB, so every run takes 0.2 ps and the step check repeats three rows.
STEP = 0.2e-12
CHECK_STEPS = (5e-12, 1e-12, 0.5e-12, 0.1e-12)
SETTLE_PERIODS = 240                    # 100 ns, above the anode recovery time constant Rb x 2Cb
WINDOW_PERIODS = 24                     # 10 ns, a whole number of steps at every step above
LEVELS_DBM = (-20.0, 10.0)
SETTLED_DB = 0.01                       # two successive windows must agree this closely
TRAN_TIMEOUT_S = 900

# DEVICES
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_MODEL = "sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model"   # ngspice names each copy xdut.<unit>:<model>
PNP_DEVICE = "q" + PNP.lower()
DIODE_DEVICE = "d" + spice.DIODE
EMITTER_UM = 3.4
UNITS = 9                               # 104.04 um^2 against the 100 um^2 anode
TEN_ANODE_UNITS = 86                    # the review's count, 994.2 um^2 against 1000 um^2
RSUB_OHMS = (30.0, 100.0, 300.0, 1000.0)
TEN_ANODE_RSUB = 100.0                  # the review moved the expansion by about 0.5 dB with this
REVIEW = {"pd2nw": (2.86, 1.38), "pnp86": (8.97, 6.16), "pnp86_tf0": (3.09, 1.50)}   # loss, expansion in dB


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    label: str
    device: str                         # "pd2nw" or "pnp"
    units: int = 0
    area: float | None = None           # pd2nw area and perimeter in the card's um^2 and um
    perim: float | None = None
    rsub: float = 0.0                   # ohm from the collectors to VSS; 0 ties them to VSS
    tf_zero: bool = False


def signed_off_variants():
    squares = UNITS * EMITTER_UM ** 2
    return [
        Variant("pd2nw", "pd2nw_05v5, 10 um anode (signed off)", "pd2nw"),
        Variant("pd2nw_matched", f"pd2nw_05v5, {UNITS} x {EMITTER_UM:g} um squares", "pd2nw",
                area=round(squares, 4), perim=round(UNITS * 4 * EMITTER_UM, 4)),
        Variant(f"pnp{UNITS}", f"pnp_05v5, {UNITS} units", "pnp", units=UNITS),
        Variant(f"pnp{UNITS}_tf0", f"pnp_05v5, {UNITS} units, tf = 0", "pnp", units=UNITS, tf_zero=True),
    ]


def rsub_variant(ohms):
    if ohms == 0:
        return Variant(f"pnp{UNITS}", f"pnp_05v5, {UNITS} units", "pnp", units=UNITS)
    return Variant(f"pnp{UNITS}_rsub{ohms:g}", f"pnp_05v5, {UNITS} units, Rsub = {ohms:g} ohm", "pnp",
                   units=UNITS, rsub=ohms)


def ten_anode_variants():
    return [
        Variant("pd2nw", "pd2nw_05v5, 10 anodes", "pd2nw"),
        Variant(f"pnp{TEN_ANODE_UNITS}", f"pnp_05v5, {TEN_ANODE_UNITS} units", "pnp", units=TEN_ANODE_UNITS),
        Variant(f"pnp{TEN_ANODE_UNITS}_tf0", f"pnp_05v5, {TEN_ANODE_UNITS} units, tf = 0", "pnp",
                units=TEN_ANODE_UNITS, tf_zero=True),
        Variant(f"pnp{TEN_ANODE_UNITS}_rsub{TEN_ANODE_RSUB:g}",
                f"pnp_05v5, {TEN_ANODE_UNITS} units, Rsub = {TEN_ANODE_RSUB:g} ohm", "pnp",
                units=TEN_ANODE_UNITS, rsub=TEN_ANODE_RSUB),
    ]


STEP_CHECK = [  # rows repeated at CHECK_STEPS
    ("ten_anodes", ten_anode_variants()[1]), ("signed_off", signed_off_variants()[2]),
    ("signed_off", signed_off_variants()[0]),
]


# NETWORKS
def command(arguments, what):
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise StudyError(f"{what} failed: " + " | ".join(tail))
    return result.stdout


def build_python():
    venv = ROOT / ".venv" / "bin" / "python"
    return str(venv) if venv.is_file() else sys.executable


def signed_off_netlist():
    command(["make", "--no-print-directory", "build"], "make build")
    folder = BUILD / "signed_off" / "extracted"
    command(["signoff", "extract", str(CONFIG.relative_to(ROOT)), "pd_network", "--to", str(folder)],
            "signoff extract of the signed-off network")
    return folder / "pd_network.spice"


def ten_anode_netlist():
    folder = BUILD / "ten_anodes"
    layout = folder / "layout"
    layout.mkdir(parents=True, exist_ok=True)
    network = load_spec(SPEC).network
    if (network.rb_segment_ohm, network.cb_unit_pf) != (2000.0, 1.85):
        raise StudyError(f"{SPEC} no longer draws Rb in 2 kOhm segments and Cb in 1.85 pF units")
    write_sizes(layout / "sizes.json", {
        "anode_um": network.anode_um, "anode_count": 10, "rb_segment_ohm": network.rb_segment_ohm,
        "rb_segments": 2, "cb_unit_pf": network.cb_unit_pf, "cb_units": 4})

    # The ten-anode layout is drawn by our own build and extracted by signoff, from a
    # configuration that differs from the signed-off one only in where the layout lies.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    command([build_python(), "-m", "ardent_sizer", "build", "sky130", "--out", str(layout)],
            "build of the ten-anode network")
    config = folder / "extract.toml"
    where = layout.relative_to(ROOT)
    config.write_text(
        f'include = "{LIMITS.relative_to(ROOT)}"\n\n'
        f'[library]\ncells = ["pd_network"]\nlayout = "{where}/{{cell}}.gds"\nschematic = "{where}/{{cell}}.spice"\n\n'
        '[[cell]]\nname = "pd_network"\nports = "RFIN RFOUT BIAS VSS"\nparasitics = "c"\n')
    command(["signoff", "extract", str(config.relative_to(ROOT)), "pd_network", "--to", str(folder / "extracted")],
            "signoff extract of the ten-anode network")
    return folder / "extracted" / "pd_network.spice"


def corner_header(path):
    path.write_text(get_kit("sky130").bench_header(locked_corners(LIMITS)[CORNER], VREF))
    return path


# VARIANT NETLISTS
def diode_nodes(text):
    nodes = {tuple(statement.split()[1:3]) for statement in spice.diode_statements(text)}
    if len(nodes) != 1:
        raise StudyError(f"the diodes of the network do not share one anode and one cathode ({sorted(nodes)})")
    return nodes.pop()


def variant_netlist(text, variant):
    if variant.device == "pd2nw":
        if variant.area is not None:
            if len(spice.diode_instances(text)) != 1:
                raise StudyError("an area-matched diode needs a network with one diode")

            def resize(statement):
                line = re.sub(r"\barea\s*=\s*\S+", f"area={variant.area:g}", statement, flags=re.I)
                return re.sub(r"\bperim\s*=\s*\S+", f"perim={variant.perim:g}", line, flags=re.I)

            text, _ = spice.each_diode(text, resize)
        return spice.without_series_term(text)

    # Every diode is removed and the pnp units take the place of the first. Each unit is its
    # own instance, never m= on the subcircuit, whose card scales its mismatch by its own mult.
    anode, cathode = diode_nodes(text)
    collector = "substrate" if variant.rsub else cathode
    units = [f"XQ{k} {collector} {cathode} {anode} {PNP}" for k in range(1, variant.units + 1)]
    if variant.rsub:
        units.append(f"Rsubstrate substrate {cathode} {variant.rsub:g}")
    placed = []

    def replace(statement):
        placed.append(statement)
        return "\n".join(units) if len(placed) == 1 else "* diode removed for the pnp units"

    return spice.each_diode(text, replace)[0]


def model_changes(variant):
    if variant.device == "pnp" and variant.tf_zero:
        return [f"altermod xdut.xq{k}:{PNP_MODEL} tf = 0" for k in range(1, variant.units + 1)]
    return []


def device_figures(variant, netlist_text):
    """Control lines that print the capacitance at A at the operating point, and tf of every unit."""
    if variant.device == "pnp":
        lines = ["let tf_sum = 0", "let c_sum = 0"]
        for k in range(1, variant.units + 1):
            lines.append(f"let tf_sum = tf_sum + @xdut.xq{k}:{PNP_MODEL}[tf]")
            lines.append(f"let c_sum = c_sum + @q.xdut.xq{k}.{PNP_DEVICE}[cpi]")
        lines += [f"let tf_ps = 1e12*tf_sum/{variant.units}", "let c_anode_pf = 1e12*c_sum",
                  "print tf_ps c_anode_pf"]
        return lines
    lines = ["let c_sum = 0"]
    for name in spice.diode_instances(netlist_text):
        lines.append(f"let c_sum = c_sum + @d.xdut.{name.lower()}.{DIODE_DEVICE}[cd]")
    return lines + ["let c_anode_pf = 1e12*c_sum", "print c_anode_pf"]


def deck_text(variant, netlist_text, header, netlist, level_dbm, step):
    title, body = spice.bench_parts(DECK)
    params = {
        "drive_dbm": level_dbm,
        "step": step,
        "settle": SETTLE_PERIODS / CARRIER,
        "window": 2 * WINDOW_PERIODS / CARRIER,
    }
    for name, value in params.items():
        body, count = re.subn(rf"^(\.param {name} = )(\S+)", lambda m: f"{m.group(1)}{value:.12g}", body,
                              flags=re.M)
        if count != 1:
            raise StudyError(f"{DECK.name} has no single .param {name}")
    for marker, lines in (("* MODEL CHANGES", model_changes(variant)),
                          ("* DEVICE FIGURES", device_figures(variant, netlist_text))):
        if body.count(marker + "\n") != 1:
            raise StudyError(f"{DECK.name} has no single line '{marker}'")
        body = body.replace(marker + "\n", "\n".join([marker] + lines) + "\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}.end\n"


# RUNS
@dataclass
class Level:
    figures: dict
    gain: complex           # 2 v(rfout) / EMF at 2.4 GHz, second window
    settling_db: float      # second window against the first
    settling_deg: float
    anode_v: float
    anode_drift_mv: float


def fundamental(time_s, values):
    return 2 * np.mean(values * np.exp(-2j * np.pi * CARRIER * time_s))


def step_folder(step):
    return "" if step == STEP else f"step_{step * 1e12:g}ps"


def run_level(network, variant, netlist_text, header, level_dbm, step):
    folder = BUILD / network / variant.name / step_folder(step) / f"{'p' if level_dbm >= 0 else 'm'}{abs(level_dbm):g}dbm"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(variant_netlist(netlist_text, variant))
    names = ["anode_op_v", "diode_op_ma", "il_db", "il_deg", "il_low_db", "samples", "c_anode_pf"]
    if variant.device == "pnp":
        names.append("tf_ps")
    figures = spice.run(deck_text(variant, netlist_text, header, netlist, level_dbm, step), folder, names,
                        timeout_s=TRAN_TIMEOUT_S)

    data = np.loadtxt(folder / "tone.dat", skiprows=1)
    count = round(WINDOW_PERIODS / (CARRIER * step))
    shown = folder.relative_to(ROOT)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2 * count:
        raise SizerError(f"{shown}: tone.dat holds {data.shape}, not two windows of {count} samples")
    start = SETTLE_PERIODS / CARRIER
    if abs(data[0, 0] - start) > step / 100:
        raise SizerError(f"{shown}: saved data starts at {data[0, 0]:.6g} s, not at {start:.6g} s")

    emf = 2 * math.sqrt(2 * 50 * 10 ** ((level_dbm - 30) / 10))
    source = -1j * emf      # phasor of emf sin(wt)
    windows = [slice(0, count), slice(count, 2 * count)]
    gains = [2 * fundamental(data[window, 0], data[window, 2]) / source for window in windows]
    anodes = [data[window, 1].mean() for window in windows]
    return Level(
        figures=figures,
        gain=gains[1],
        settling_db=20 * math.log10(abs(gains[1]) / abs(gains[0])),
        settling_deg=math.degrees(np.angle(gains[1] / gains[0])),
        anode_v=anodes[1],
        anode_drift_mv=1e3 * (anodes[1] - anodes[0]),
    )


@dataclass
class Row:
    network: str
    variant: Variant
    step: float = STEP
    levels: dict | None = None
    error: str | None = None

    @property
    def settled(self):
        return all(abs(level.settling_db) <= SETTLED_DB for level in self.levels.values())

    def gain_db(self, level_dbm):
        return 20 * math.log10(abs(self.levels[level_dbm].gain))

    @property
    def expansion_db(self):
        return self.gain_db(LEVELS_DBM[1]) - self.gain_db(LEVELS_DBM[0])

    @property
    def phase_deviation_deg(self):
        high, low = (self.levels[level].gain for level in (LEVELS_DBM[1], LEVELS_DBM[0]))
        return math.degrees(np.angle(high / low))

    @property
    def small(self):
        return self.levels[LEVELS_DBM[0]]

    @property
    def run(self):
        return "/".join(part for part in (self.network, self.variant.name, step_folder(self.step)) if part)


def run_rows(jobs, plan):
    """plan: (network, variants, netlist path, step). Every level is one ngspice run."""
    header = corner_header(BUILD / "tt_header.spice")
    rows, futures = [], {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for network, variants, netlist, step in plan:
            text = netlist.read_text()
            for variant in variants:
                row = Row(network, variant, step)
                rows.append(row)
                for level in LEVELS_DBM:
                    futures[(id(row), level)] = pool.submit(run_level, network, variant, text, header, level, step)
        for row in rows:
            levels = {}
            for level in LEVELS_DBM:
                try:
                    levels[level] = futures[(id(row), level)].result()
                except SizerError as error:
                    row.error = str(error)
            if row.error is None:
                row.levels = levels
    return rows


# REPORT
def figure_cells(row):
    """Loss, expansion and phase deviation, or why they are missing."""
    if row.error:
        return ["failed"] * 3
    loss = f"{row.small.figures['il_db']:.3f}"
    if not row.settled:
        return [loss, "refused", "refused"]
    return [loss, f"{row.expansion_db:.3f}", f"{row.phase_deviation_deg:+.3f}"]


def operating_cells(row):
    if row.error:
        return ["-"] * 4
    figures = row.small.figures
    tf = f"{figures['tf_ps']:.0f}" if "tf_ps" in figures else "-"
    return [f"{figures['anode_op_v']:.4f}", f"{figures['diode_op_ma']:.4f}", f"{figures['c_anode_pf']:.3f}", tf]


def report(all_rows):
    rows = [row for row in all_rows if row.step == STEP]
    by_network = {}
    for row in rows:
        by_network.setdefault(row.network, []).append(row)

    header = ["variant", "anode V", "diode mA", "C at A pF", "tf ps", "loss dB", "loss 0.9 V dB",
              "gain -20 dBm dB", "gain +10 dBm dB", "expansion dB", "phase dev deg", "run"]
    for network, members in by_network.items():
        table = []
        for row in members:
            gains = ["-", "-"] if row.error else [f"{row.gain_db(level):.3f}" for level in LEVELS_DBM]
            low = "-" if row.error else f"{row.small.figures['il_low_db']:.3f}"
            loss, expansion, phase = figure_cells(row)
            table.append([row.variant.label] + operating_cells(row) + [loss, low] + gains
                         + [expansion, phase, row.run])
        print_table(f"{network}, {CORNER}, VREF = {VREF:g} V", header, table)

    rsub_rows = [row for row in rows if row.network == "signed_off" and row.variant.device == "pnp"
                 and not row.variant.tf_zero]
    if rsub_rows:
        table = [[f"{row.variant.rsub:g}"] + figure_cells(row)
                 + (["-"] if row.error else [f"{row.levels[LEVELS_DBM[1]].anode_v:.4f}"]) + [row.run]
                 for row in sorted(rsub_rows, key=lambda row: row.variant.rsub)]
        print_table(f"Substrate resistance in the collectors of the {UNITS} pnp units",
                    ["Rsub ohm", "loss dB", "expansion dB", "phase dev deg", "anode at +10 dBm V", "run"], table)

    check = []
    for row in by_network.get("ten_anodes", []):
        loss, expansion, _ = figure_cells(row)
        if row.variant.name not in REVIEW:
            check.append([row.variant.label, loss, "-", expansion, "-", "-", row.run])
            continue
        review_loss, review_expansion = REVIEW[row.variant.name]
        difference = "-" if row.error or not row.settled else (
            f"{row.small.figures['il_db'] - review_loss:+.2f} / {row.expansion_db - review_expansion:+.2f}")
        check.append([row.variant.label, loss, f"{review_loss:.2f}", expansion, f"{review_expansion:.2f}",
                      difference, row.run])
    if check:
        print_table("Ten-anode network against the review's scratch run",
                    ["variant", "loss dB", "review loss dB", "expansion dB", "review expansion dB",
                     "difference dB", "run"], check)

    steps = {}
    for row in all_rows:
        if (row.network, row.variant) in STEP_CHECK:
            steps.setdefault((row.network, row.variant.name), []).append(row)
    table = []
    for members in steps.values():
        reference = next((row for row in members if row.step == STEP), None)
        for row in sorted(members, key=lambda row: -row.step):
            if row.error or not row.settled or reference is None or reference.error or not reference.settled:
                table.append([row.run, f"{row.step * 1e12:g}"] + ["-"] * 5)
                continue
            table.append([row.run, f"{row.step * 1e12:g}"] + [f"{row.gain_db(level):.3f}" for level in LEVELS_DBM]
                         + [f"{row.expansion_db:.3f}", f"{row.expansion_db - reference.expansion_db:+.3f}",
                            f"{row.phase_deviation_deg:+.3f}"])
    if table:
        print_table(f"Step check, against the fixed step of {STEP * 1e12:g} ps",
                    ["run", "step ps", "gain -20 dBm dB", "gain +10 dBm dB", "expansion dB", "against fixed dB",
                     "phase dev deg"], table)

    settling = []
    for row in all_rows:
        if row.error:
            continue
        for level, result in row.levels.items():
            small = level == LEVELS_DBM[0]
            ac_check = "-"
            if small:
                ac = row.small.figures
                ac_check = (f"{-ac['il_db'] - 20 * math.log10(abs(result.gain)):+.3f} dB, "
                            f"{ac['il_deg'] - math.degrees(np.angle(result.gain)):+.2f} deg")
            settling.append([row.run, f"{level:+g}", f"{result.settling_db:+.4f}", f"{result.settling_deg:+.3f}",
                             f"{result.anode_v:.4f}", f"{result.anode_drift_mv:+.2f}", ac_check])
    print_table(f"Settling: second window against the first ({WINDOW_PERIODS} periods each, "
                f"after {SETTLE_PERIODS}), refused beyond {SETTLED_DB} dB",
                ["run", "dBm", "change dB", "change deg", "anode V", "anode drift mV", "ac minus tran"], settling)

    for row in all_rows:
        if row.error:
            print(f"\nfailed: {row.run}: {row.error}")


def source_commit():
    head = command(["git", "rev-parse", "--short", "HEAD"], "git rev-parse").strip()
    changed = command(["git", "status", "--porcelain", "--", "studies/pnp_comparison", "ardent_sizer", "spec",
                       "signoff"], "git status").strip()
    return head + (" with uncommitted changes" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="pd2nw_05v5 against pnp_05v5 units on pd_network, tt, VREF = 1.5 V.")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    parser.add_argument("--rsub", type=float, metavar="OHMS",
                        help="run only the pnp units with this substrate resistance on the signed-off network")
    arguments = parser.parse_args()
    if arguments.rsub is not None and arguments.rsub < 0:
        parser.error("--rsub must be 0 or more")

    started = time.monotonic()
    commit = source_commit()
    BUILD.mkdir(parents=True, exist_ok=True)
    signed_off = signed_off_netlist()
    if arguments.rsub is not None:
        plan = [("signed_off", [rsub_variant(arguments.rsub)], signed_off, STEP)]
    else:
        netlists = {"signed_off": signed_off, "ten_anodes": ten_anode_netlist()}
        variants = signed_off_variants() + [rsub_variant(ohms) for ohms in RSUB_OHMS]
        plan = [("signed_off", variants, signed_off, STEP), ("ten_anodes", ten_anode_variants(), netlists["ten_anodes"], STEP)]
        # slowest first, so the two workers finish together
        plan[:0] = [(network, [variant], netlists[network], step)
                    for step in sorted(CHECK_STEPS) for network, variant in STEP_CHECK]
    rows = run_rows(arguments.jobs, plan)

    report(rows)
    elapsed = time.monotonic() - started
    results = [{"network": row.network, "variant": asdict(row.variant), "step_s": row.step, "error": row.error,
                "levels": None if row.error else {
                    f"{level:g}": {"figures": result.figures, "gain_db": 20 * math.log10(abs(result.gain)),
                                   "phase_deg": math.degrees(np.angle(result.gain)),
                                   "settling_db": result.settling_db, "settling_deg": result.settling_deg,
                                   "anode_v": result.anode_v, "anode_drift_mv": result.anode_drift_mv}
                    for level, result in row.levels.items()}}
               for row in rows]
    (BUILD / "results.json").write_text(json.dumps({"commit": commit, "elapsed_s": elapsed, "rows": results},
                                                   indent=2) + "\n")
    print(f"\n{2 * len(rows)} ngspice runs on commit {commit}, {elapsed:.0f} s")

    if any(row.error for row in rows):
        raise StudyError("some runs failed, see above")
    if any(not row.settled for row in rows):
        raise StudyError(f"some figures were refused: the windows differ by more than {SETTLED_DB} dB")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, SizerError) as error:
        sys.exit(f"pnp_comparison: {error}")
