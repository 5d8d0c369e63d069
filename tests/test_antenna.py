import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from ardent_sizer import SizerError
from ardent_sizer.checks import antenna
from ardent_sizer.kits import get_kit
from conftest import CASES, ROOT

LOADER = importlib.util.spec_from_file_location("antenna_cases", CASES / "antenna_cases.py")
cases = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(cases)

LIMIT = 400        # the kit's metal 1 line, ratio of a net that reaches no diffusion

GOOD = """Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Reading "antenna_case".
Extracting antenna_case into antenna_case.ext:
ANTENNA CHECK BEGIN
Scale 0.005
Reading extract file.
Building flattened netlist.
Running antenna checks.
Cell: antenna_case
Antenna violation detected at plane metal1
Effective antenna ratio 412.459 > limit 400
Gate rect (64 0) to (94 84)
Antenna rect (42 99) to (116 132)
antennacheck finished.
ANTENNA CHECK END
"""


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


def run(kit, path, folder):
    return antenna.check(path, cases.CELL, kit, folder, folder / "report.txt")


# MAGIC OUTPUT

def test_a_violation_is_read_whole():
    scale, found = antenna.parse(GOOD)
    assert scale == pytest.approx(0.005)
    assert found == [antenna.Violation("metal1", 412.459, 400.0, (64, 0, 94, 84))]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ANTENNA CHECK END\n", ""), "no begin or end mark"),
    (lambda text: text.replace("Reading \"antenna_case\".", "Error: cannot read"), "unknown line 2 before"),
    (lambda text: text.replace("Building flattened netlist.", "Building flattened netlist!"), "unknown line in the antenna"),
    (lambda text: text.replace("Gate rect (64 0) to (94 84)\n", ""), "cut short or garbled"),
    (lambda text: text.replace("ratio 412.459 >", "ratio 412,459 >"), "cut short or garbled"),
    (lambda text: text.replace("antennacheck finished.\n", ""), "did not finish"),
    (lambda text: text.replace("Scale 0.005\n", ""), "no scale"),
])
def test_garbled_magic_output_fails(change, message):
    with pytest.raises(SizerError, match=message):
        antenna.parse(change(GOOD))


# KIT RULES

def test_the_kit_lines_by_plane(kit):
    text = Path(kit.magic_tech).read_text()
    rules = antenna.rules_by_plane(antenna.rules_of(text, "kit"), *antenna.planes_of(text, "kit"))
    assert {plane: rule.ratio for plane, rule in rules.items() if plane in ("locali", "metal1", "metal2 contact")} == {
        "locali": 75, "metal1": LIMIT, "metal2 contact": 6}


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.strip().startswith("antenna ")),
     "holds no antenna rule"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.strip().startswith("tiedown")),
     "names no tiedown"),
    (lambda text: text.replace(" antenna poly sidewall 50 none", " antenna poly sidewall fifty none"),
     "cannot read the antenna rule"),
])
def test_a_kit_file_without_its_rules_fails(kit, change, message):
    with pytest.raises(SizerError, match=message):
        antenna.rules_of(change(Path(kit.magic_tech).read_text()), "kit")


# DRAWN CASES
# The ratio of a metal 1 wire on the least gate, by hand: its perimeter times the metal's
# thickness over the gate area, 0.42 um by 0.15 um.

def test_a_wire_just_under_the_limit_passes(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "under.gds", 0.97 * LIMIT)
    result = run(kit, drawn.path, tmp_path)
    ratio, limit = result.worst["metal1"]
    assert limit == LIMIT
    assert ratio == pytest.approx(drawn.ratio, rel=0.01)
    assert drawn.ratio == pytest.approx(0.97 * LIMIT, rel=0.002)


def test_a_wire_just_past_the_limit_fails_and_its_ratio_is_the_hand_one(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "past.gds", 1.03 * LIMIT)
    with pytest.raises(SizerError, match=r"Magic: metal1, ratio ([0-9.]+) over 400") as caught:
        run(kit, drawn.path, tmp_path)
    magic = float(str(caught.value).split("ratio ")[1].split()[0])
    assert magic == pytest.approx(drawn.ratio, rel=0.01)
    assert "kit line: metal1" in (tmp_path / "report.txt").read_text()


def test_the_same_wire_with_a_diffusion_tie_passes(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "tied.gds", 1.03 * LIMIT, tie_um=1.0)
    result = run(kit, drawn.path, tmp_path)
    assert (result.nets, result.tied) == (0, 1)


def test_an_li_wire_past_the_kit_line_fails_where_magic_alone_passes(kit, tmp_path):
    # 10 um of li gives a ratio near 174, past the kit's li line of 75 and under the 400 that
    # Magic applies on that plane.
    path = cases.gate_li_wire(kit, tmp_path / "li.gds", 10.0)
    with pytest.raises(SizerError, match="1 violations, the first kit line: locali, ratio") as caught:
        run(kit, path, tmp_path)
    assert "Magic:" not in str(caught.value)


def test_a_missing_gds_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="no GDS at"):
        run(kit, tmp_path / "absent.gds", tmp_path)
    assert "result            fail" in (tmp_path / "report.txt").read_text()


def test_a_garbled_gds_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="is not a GDS stream"):
        run(kit, CASES / "gds_garbled.txt", tmp_path)


def no_gate_command(path):
    command = [sys.executable, "-m", "ardent_sizer", "antenna", "sky130", str(path), "--cell", cases.CELL, "--no-gate"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_a_cell_with_no_gate_passes_only_as_such(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "gate.gds", 0.5 * LIMIT)
    done = no_gate_command(drawn.path)
    assert done.returncode == 2 and "holds a MOS gate" in done.stderr
    bare = cases.wire_alone(kit, tmp_path / "bare.gds")
    done = no_gate_command(bare)
    assert done.returncode == 0 and "no MOS gate, so no antenna rule applies" in done.stdout
    with pytest.raises(SizerError, match="no MOS gate"):
        run(kit, bare, tmp_path)
