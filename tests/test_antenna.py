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
Reading extract file.
Building flattened netlist.
Running antenna checks.
   100 gates analyzed.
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
    assert antenna.parse(GOOD) == [antenna.Violation("metal1", 412.459, 400.0, (64, 0, 94, 84))]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ANTENNA CHECK END\n", ""), "no begin or end mark"),
    (lambda text: text.replace("Reading \"antenna_case\".", "Error: cannot read"), "unknown line 2 before"),
    (lambda text: text.replace("Building flattened netlist.", "Building flattened netlist!"), "unknown line in the antenna"),
    (lambda text: text.replace("Gate rect (64 0) to (94 84)\n", ""), "cut short or garbled"),
    (lambda text: text.replace("ratio 412.459 >", "ratio 412,459 >"), "cut short or garbled"),
    (lambda text: text.replace("antennacheck finished.\n", ""), "did not finish"),
    (lambda text: text + "Segmentation fault\n", "printed after the antenna check"),
])
def test_garbled_magic_output_fails(change, message):
    with pytest.raises(SizerError, match=message):
        antenna.parse(change(GOOD))


def test_a_magic_that_cannot_read_its_technology_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="Magic|unknown line"):
        antenna.parse(antenna.run_magic(tmp_path / "absent.tech", cases.gate_wire(kit, tmp_path / "g.gds", 100).path,
                                        cases.CELL, tmp_path / "run"))


# KIT RULES

def test_the_kit_lines_of_each_stage(kit):
    rules = {rule.layer: rule for rule in antenna.rules_of(Path(kit.magic_tech).read_text(), kit.antenna_stages, "kit")}
    assert [rules[name].ratio for name in ("poly", "licon", "li", "mcon", "m1", "via", "via2")] == [50, 3, 75, 3, LIMIT, 3, 6]
    assert (rules["m1"].style, rules["m1"].thickness_um) == ("sidewall", 0.36)
    assert rules["via2"].style == "surface"


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.strip().startswith("antenna ")),
     "holds no antenna rule"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.strip().startswith("tiedown")),
     "names no tiedown"),
    (lambda text: text.replace(" antenna poly sidewall 50 none", " antenna poly sidewall fifty none"),
     "cannot read the antenna rule"),
    (lambda text: text.replace(" height allm1", " height somem1"), "no height of allm1"),
    (lambda text: text.replace(" antenna m1,m2,m3 sidewall", " antenna m2,m3 sidewall"), "no antenna rule names m1"),
])
def test_a_kit_file_without_its_rules_fails(kit, change, message):
    with pytest.raises(SizerError, match=message):
        antenna.rules_of(change(Path(kit.magic_tech).read_text()), kit.antenna_stages, "kit")


# DRAWN CASES
# Each ratio by hand: a sidewall layer's perimeter on the gate net times its thickness in the
# kit's file, or a cut layer's area, over the least gate's 0.42 um by 0.15 um.

def test_a_wire_just_under_the_limit_passes(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "under.gds", 0.97 * LIMIT)
    result = run(kit, drawn.path, tmp_path)
    assert drawn.ratio == pytest.approx(0.97 * LIMIT, rel=0.002)
    assert result.worst["m1"] == (pytest.approx(drawn.ratio, rel=0.01), LIMIT)


def test_a_wire_just_past_the_limit_fails_in_magic_and_in_the_stages(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "past.gds", 1.03 * LIMIT)
    with pytest.raises(SizerError, match="2 violations, the first Magic: metal1 at 0.97 of its limit"):
        run(kit, drawn.path, tmp_path)
    report = (tmp_path / "report.txt").read_text()
    found = float(report.split("violation         m1: ratio ")[1].split()[0])
    assert found == pytest.approx(drawn.ratio, rel=0.01)
    assert drawn.ratio == pytest.approx(412.0, rel=0.002)


def test_the_same_wire_with_a_diffusion_tie_passes(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "tied.gds", 1.03 * LIMIT, tie_um=1.0)
    result = run(kit, drawn.path, tmp_path)
    assert result.nets == 0 and "m1" not in result.worst


@pytest.mark.parametrize("length_um, fails", [(22.0, False), (26.0, True)])
def test_li_on_either_side_of_its_line(kit, tmp_path, length_um, fails):
    drawn = cases.gate_li_wire(kit, tmp_path / "li.gds", length_um)
    assert (drawn.ratio > 75) == fails
    if fails:
        with pytest.raises(SizerError, match="violations, the first Magic: locali"):
            run(kit, drawn.path, tmp_path)
    else:
        assert run(kit, drawn.path, tmp_path).worst["li"][0] == pytest.approx(drawn.ratio, rel=0.01)


def test_poly_past_its_line_fails_where_magic_checks_no_poly(kit, tmp_path):
    drawn = cases.gate_poly_wire(kit, tmp_path / "poly.gds", 20.0)
    with pytest.raises(SizerError, match=r"1 violations, the first poly: ratio ([0-9.]+) over 50") as caught:
        run(kit, drawn.path, tmp_path)
    assert float(str(caught.value).split("ratio ")[1].split()[0]) == pytest.approx(drawn.ratio, rel=0.01)


@pytest.mark.parametrize("count, fails", [(3, False), (10, True)])
def test_contacts_on_either_side_of_their_line(kit, tmp_path, count, fails):
    drawn = cases.gate_contacts(kit, tmp_path / "mcon.gds", count)
    assert (drawn.ratio > 3) == fails
    if fails:
        with pytest.raises(SizerError, match="violations"):
            run(kit, drawn.path, tmp_path)
        assert "violation         mcon: ratio" in (tmp_path / "report.txt").read_text()
    else:
        assert run(kit, drawn.path, tmp_path).worst["mcon"][0] == pytest.approx(drawn.ratio, rel=0.01)


def test_a_missing_gds_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="no GDS at"):
        run(kit, tmp_path / "absent.gds", tmp_path)
    assert "result            fail" in (tmp_path / "report.txt").read_text()


def test_a_garbled_gds_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="is not a GDS stream"):
        run(kit, CASES / "gds_garbled.txt", tmp_path)


def no_gate_command(path, report):
    command = [sys.executable, "-m", "ardent_sizer", "antenna", "sky130", str(path), "--cell", cases.CELL, "--no-gate",
               "--report", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_a_cell_with_no_gate_passes_only_as_such(kit, tmp_path):
    drawn = cases.gate_wire(kit, tmp_path / "gate.gds", 0.5 * LIMIT)
    done = no_gate_command(drawn.path, tmp_path / "gate.txt")
    assert done.returncode == 2 and "holds a MOS gate" in done.stderr
    bare = cases.wire_alone(kit, tmp_path / "bare.gds")
    done = no_gate_command(bare, tmp_path / "bare.txt")
    assert done.returncode == 0 and "no MOS gate, so no antenna rule applies" in done.stdout
    assert "no MOS gate" in (tmp_path / "bare.txt").read_text()
    with pytest.raises(SizerError, match="no MOS gate"):
        run(kit, bare, tmp_path)
