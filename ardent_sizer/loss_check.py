import csv
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ardent_sizer import spice
from ardent_sizer.errors import SizerError

DIODE_LINE = re.compile(r"^(x\S*\s.*\bsky130_fd_pr__diode_pd2nw_05v5\b.*)$", re.I | re.M)


@dataclass(frozen=True)
class Point:
    corner: str
    vref: float


def read_row(limits_path, row_name="insertion_loss"):
    """The row's upper limit, its VREF points and the corners, from the locked limits."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizerError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: not valid TOML ({error})") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == row_name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SizerError(f"{path}: no row '{row_name}' with a max")
    vref = rows[0].get("at", {}).get("vref")
    vrefs = vref if isinstance(vref, list) else [vref]
    if not vrefs or not all(isinstance(v, (int, float)) for v in vrefs):
        raise SizerError(f"{path}: row '{row_name}' names no VREF")
    corners = data.get("corner", [])
    if not corners:
        raise SizerError(f"{path}: no [[corner]]")
    return float(rows[0]["max"]), [float(v) for v in vrefs], corners


def without_series_term(netlist_text):
    """Place every pd2nw_05v5 diode with rs_int = 0, as the kit's own ESD wrapper does."""
    rewritten, count = DIODE_LINE.subn(lambda m: m.group(1) + " rs_int=0", netlist_text)
    if count == 0:
        raise SizerError("the netlist holds no sky130_fd_pr__diode_pd2nw_05v5")
    return rewritten


def bench_body(bench_path):
    lines = Path(bench_path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SizerError(f"{bench_path}: no title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def deck(kit, corner, vref, netlist_path, body):
    header = kit.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))
    return (f"* loss check at {corner['name']}, VREF {vref:g} V\n{header}"
            f".param vdd={corner['vdd']:g} vref={vref:g}\n.include {netlist_path}\n{body}.end\n")


def worst(results):
    """The point of greatest loss."""
    if not results:
        raise SizerError("no loss was measured")
    return max(results.items(), key=lambda item: item[1])


def verdict(results, limit):
    """(met, point, value) for the point of greatest loss against an upper limit."""
    for point, value in results.items():
        if value <= 0:
            raise SizerError(f"il_db = {value:g} at {point.corner} vref={point.vref:g} is no loss; "
                             "the bench's sense is wrong")
    point, value = worst(results)
    return value <= limit, point, value


def read_signoff_values(path, row_name="insertion_loss"):
    """Signoff's figures of one row from its spec/values.csv, keyed like our points."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError:
        raise SizerError(f"missing signoff figures {path}") from None
    values = {}
    for row in rows:
        if row.get("row") != row_name:
            continue
        where = re.fullmatch(r"(\S+) vref=([0-9.]+)", row.get("where") or "")
        try:
            value = float(row.get("value") or "")
        except ValueError:
            raise SizerError(f"{path}: unreadable value in {row}") from None
        if not where:
            raise SizerError(f"{path}: unreadable place in {row}")
        values[Point(where.group(1), float(where.group(2)))] = value
    if not values:
        raise SizerError(f"{path}: no figure of row {row_name}")
    return values


def disagreements(ours, theirs, tolerance_db):
    """Points where the two runs differ by more than the tolerance, or that one run lacks."""
    found = []
    for point in sorted(set(ours) | set(theirs), key=lambda p: (p.corner, p.vref)):
        if point not in ours or point not in theirs:
            found.append(f"{point.corner} vref={point.vref:g} is missing from one run")
        elif abs(ours[point] - theirs[point]) > tolerance_db:
            found.append(f"{point.corner} vref={point.vref:g}: {ours[point]:.4f} dB here, "
                         f"{theirs[point]:.4f} dB in signoff")
    return found


def run(kit, netlist, limits, bench, folder, card_as_is=False, workers=2, timeout_s=120):
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError:
        raise SizerError(f"missing netlist {netlist}") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    used = folder / "netlist.spice"
    used.write_text(text if card_as_is else without_series_term(text))
    limit, vrefs, corners = read_row(limits)
    body = bench_body(bench)

    points = [(corner, vref) for corner in corners for vref in vrefs]

    def simulate(point):
        corner, vref = point
        run_folder = folder / f"{corner['name']}_vref_{vref:g}"
        values = spice.run(deck(kit, corner, vref, used, body), run_folder, ["il_db"], timeout_s)
        return Point(corner["name"], vref), values["il_db"]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(simulate, points))
    return limit, results
