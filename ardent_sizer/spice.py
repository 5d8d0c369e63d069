import os
import re
import shutil
import subprocess
from pathlib import Path

from ardent_sizer.errors import SizerError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|could not find|timestep too small|no such", re.I)


def figures(text):
    """Every 'name = number' line that ngspice printed, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck_text, folder, names, timeout_s=120):
    """Run one deck in its own folder with one thread and return the named figures."""
    if shutil.which("ngspice") is None:
        raise SizerError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")
    log = folder / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise SizerError(f"ngspice ran past {timeout_s} s; see {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SizerError(f"ngspice exited with {result.returncode}; see {log}")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise SizerError(f"ngspice reported '{bad[0].strip()}'; see {log}")
    values = figures(output)
    missing = [name for name in names if name not in values]
    if missing:
        raise SizerError(f"ngspice printed no {missing[0]}; see {log}")
    return {name: values[name] for name in names}
