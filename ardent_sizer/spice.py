import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from ardent_sizer.errors import SizerError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|could not find|timestep too small|no such|no matching instances or models", re.I)

STOP_S = 10             # how long a stopped run may keep its output open

# DC SOLUTION BOUNDS
DC_COUNTS = {"itl1": 100, "itl2": 50, "gminsteps": 10, "srcsteps": 10}

# When gmin and source stepping both fail, ngspice 45 falls back to a transient operating
# point that no count bounds, and a shortened one can end at a wrong point. Such a run is
# void whatever it printed, so it is stopped at the first of these lines.
VOID = re.compile(r"Transient op started|source stepping failed", re.I)

# SKY130 DIODE SERIES TERM
# The pd2nw_05v5 card gives a 10 um anode 6e-12 ohm in series, which leaves ngspice with no
# DC point or a wrong one. Every instance is placed with rs_int = 0, as the kit's own ESD
# wrapper places it.
DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
DIODE_STATEMENT = re.compile(rf"^x\S*\s.*\b{DIODE}\b", re.I)
SERIES_TERM = re.compile(r"\s+rs_int\s*=\s*\S+", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
INLINE_COMMENT = re.compile(r"\s+(\$|;|//).*$")


def statements(netlist_text):
    """Each statement as (first line, line after its last '+' continuation, lines joined without comments)."""
    lines = netlist_text.splitlines()
    start = 0
    while start < len(lines):
        end = start + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        pieces = [INLINE_COMMENT.sub("", lines[start])]
        pieces += [INLINE_COMMENT.sub("", line).lstrip()[1:] for line in lines[start + 1:end]]
        yield start, end, " ".join(piece.strip() for piece in pieces)
        start = end


def each_diode(netlist_text, replace):
    """The netlist with every pd2nw_05v5 statement replaced by replace(statement), and their count."""
    lines = netlist_text.splitlines()
    kept, count = [], 0
    for start, end, statement in statements(netlist_text):
        if DIODE_STATEMENT.match(statement):
            kept.append(replace(statement))
            count += 1
        else:
            kept += lines[start:end]
    return "\n".join(kept) + "\n", count


def without_series_term(netlist_text):
    """Place every pd2nw_05v5 diode with rs_int = 0 on one line, dropping any value it had."""
    rewritten, count = each_diode(netlist_text, lambda statement: SERIES_TERM.sub("", statement) + " rs_int=0")
    if count == 0:
        raise SizerError(f"the netlist holds no {DIODE}")
    return rewritten


def diode_statements(netlist_text):
    """The pd2nw_05v5 instances, each on one line without comments, in netlist order."""
    return [statement for _, _, statement in statements(netlist_text) if DIODE_STATEMENT.match(statement)]


def diode_instances(netlist_text):
    return [statement.split()[0] for statement in diode_statements(netlist_text)]


# RUNNER

def figures(text):
    """Every 'name = number' line that ngspice printed, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def dc_options():
    return ".options " + " ".join(f"{name}={value}" for name, value in DC_COUNTS.items()) + "\n"


def spiceinit(seed=1):
    return f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed={seed}\n"


def run(deck_text, folder, names, timeout_s=120, seed=1):
    """Run one deck in its own folder with one thread and return the named figures.

    The DC counts are placed under the title line. ngspice has no count for a .tran,
    so a deck bounds its own (the tran bench counts its windows), and the wall-clock
    guard is the backstop whose expiry fails the run.
    """
    if shutil.which("ngspice") is None:
        raise SizerError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = deck_text.partition("\n")
    deck = folder / "run.sp"
    # rndseed alone leaves the SKY130 mismatch draws unrepeatable; the seed option fixes them, and a
    # corner header included later (signoff's, with its sample's seed) overrides it.
    deck.write_text(f"{title}\n{dc_options()}.option seed={seed}\n{rest}")
    (folder / ".spiceinit").write_text(spiceinit(seed))
    log = folder / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Both streams share one pipe. ngspice writes its stepping notes to stderr, unbuffered,
    # so a void run is seen as it starts. ngspice runs in a session of its own, so that a stop
    # takes every process it started, which would otherwise hold the pipe open.
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace", env=env,
                               start_new_session=True)
    lines, void = [], []

    def stop():
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def read():
        for line in process.stdout:
            lines.append(line)
            if not void and VOID.search(line):
                void.append(line.strip())
                stop()

    reader = threading.Thread(target=read, daemon=True)
    reader.start()
    reader.join(timeout_s)
    timed_out = reader.is_alive()
    if timed_out:
        stop()
        reader.join(STOP_S)
        if reader.is_alive():
            raise SizerError(f"ngspice ran past {timeout_s} s and its output stayed open {STOP_S} s after the stop; "
                             f"see {folder}")
    process.wait()
    output = "".join(lines)
    log.write_text(output)

    if void:
        raise SizerError(f"void run: ngspice found no DC point ('{void[0]}'); see {log}")
    if timed_out:
        raise SizerError(f"ngspice ran past {timeout_s} s; see {log}")
    if process.returncode != 0:
        raise SizerError(f"ngspice exited with {process.returncode}; see {log}")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise SizerError(f"ngspice reported '{bad[0].strip()}'; see {log}")
    values = figures(output)
    missing = [name for name in names if name not in values]
    if missing:
        raise SizerError(f"ngspice printed no {missing[0]}; see {log}")
    return {name: values[name] for name in names}


# BENCHES

INCLUDE = re.compile(r"^\s*(\.include|\.inc)\s+[\"']?([^\s\"']+)[\"']?\s*$", re.I)


def bench_parts(bench_path):
    """Title line and body of a plain bench deck, without its .end.

    The deck runs as a copy in its run folder, so a file that it includes by a relative path
    is named by its absolute path beside the bench.
    """
    path = Path(bench_path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SizerError(f"missing bench {path}") from None
    if not lines or not lines[0].startswith("*"):
        raise SizerError(f"{path}: no title line")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        included = INCLUDE.match(line)
        if included and not Path(included.group(2)).is_absolute():
            target = (path.parent / included.group(2)).resolve()
            if not target.is_file():
                raise SizerError(f"{path}: includes {included.group(2)}, which is not beside it")
            line = f"{included.group(1)} {target}"
        body.append(line)
    return lines[0], "\n".join(body) + "\n"


def bench_deck(bench_path, header_path, netlist_path):
    title, body = bench_parts(bench_path)
    return (f"{title}\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n{body}.end\n")


def read_inputs(header_path, netlist_path):
    """Text of a netlist, once it and the corner header are both there."""
    try:
        text = Path(netlist_path).read_text()
    except OSError:
        raise SizerError(f"missing netlist {netlist_path}") from None
    if not Path(header_path).is_file():
        raise SizerError(f"missing header {header_path}")
    return text


def with_loads(text, loads):
    """A netlist with other netlists appended, each refused if missing or if it defines a cell again."""
    defined = {name.lower() for name in SUBCKT.findall(text)}
    for load in loads:
        try:
            added = Path(load).read_text()
        except OSError:
            raise SizerError(f"missing netlist to load {load}") from None
        cells = {name.lower() for name in SUBCKT.findall(added)}
        if not cells:
            raise SizerError(f"{load} defines no .subckt")
        again = sorted(defined & cells)
        if again:
            raise SizerError(f"{load} defines {again[0]}, which the netlist already holds")
        defined |= cells
        text = text.rstrip("\n") + "\n" + added
    return text


def run_bench(bench_path, header_path, netlist_path, folder, names, card_as_is=False, timeout_s=120, seed=1,
              loads=()):
    """Run a plain bench on a netlist, every pd2nw_05v5 placed with rs_int = 0 unless asked otherwise.

    The netlists in loads are appended first. The netlist that ngspice reads is written into
    the run folder as netlist.spice.
    """
    text = with_loads(read_inputs(header_path, netlist_path), loads)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    used = folder / "netlist.spice"
    used.write_text(text if card_as_is else without_series_term(text))
    return run(bench_deck(bench_path, header_path, used), folder, names, timeout_s, seed)
