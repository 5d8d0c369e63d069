import importlib.util
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from ardent_sizer import SizerError
from ardent_sizer.checks.guard_ring import check
from ardent_sizer.cli import main
from ardent_sizer.layout.primitives import DBU_UM
from conftest import CASES, ROOT

LOADER = importlib.util.spec_from_file_location("guard_ring_cases", CASES / "guard_ring_cases.py")
cases = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(cases)


def least_by_hand(drawn):
    """Rectangular gates in a rectangular hole: the least of the four gaps of every gate."""
    inner = drawn.inner
    return min(min(gate.left - inner.left, inner.right - gate.right, gate.bottom - inner.bottom, inner.top - gate.top)
               for gate in drawn.gates) * DBU_UM


def fails(drawn, kit, *expected):
    with pytest.raises(SizerError) as caught:
        check(drawn.path, drawn.cell, kit)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"guard ring: {drawn.cell}: ")
    for text in expected:
        assert text in message
    return message


def read_region(path, kit, *names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cases.CELL)
    region = None
    for name in names:
        layer = db.Region(cell.begin_shapes_rec(layout.layer(*kit.tech.layer(name))))
        region = layer if region is None else region & layer
    return region.merged()


# CLOSED RING

def test_closed_ring_around_two_gates_passes(kit, tmp_path):
    drawn = cases.closed_ring(kit, tmp_path / "closed.gds")
    report = tmp_path / "closed.txt"
    result = check(drawn.path, drawn.cell, kit, report)
    assert (result.cell, result.rings, result.devices, result.enclosed) == ("pd_buffer", 1, 2, 2)
    assert result.least_um == pytest.approx(least_by_hand(drawn), abs=1e-9)
    assert result.least_um == pytest.approx(kit.tech.rule("difftap.3"), abs=1e-9)
    least = f"{least_by_hand(drawn):.3f} um"
    assert result.summary() == f"guard ring: pd_buffer: 2 gates inside 1 closed ring, least distance {least}"
    text = report.read_text()
    assert "result            pass" in text
    assert f"least distance    {least}" in text


@pytest.mark.parametrize("near_first", [True, False])
def test_least_distance_is_the_nearer_gate_in_either_order(kit, tmp_path, near_first):
    drawn = cases.unequal(kit, tmp_path / "unequal.gds", near_first)
    inner = drawn.inner
    west, east = drawn.gates
    gaps = (west.left - inner.left, inner.right - east.right)
    near, far = gaps if near_first else gaps[::-1]
    assert near < far
    result = check(drawn.path, drawn.cell, kit)
    assert result.least_um == pytest.approx(near * DBU_UM, abs=1e-9)
    assert result.least_um == pytest.approx(least_by_hand(drawn), abs=1e-9)
    assert result.least_um == pytest.approx(kit.tech.rule("difftap.3") + kit.tech.rule("poly.7"), abs=1e-9)


def test_least_distance_to_a_corner_is_euclidean(kit, tmp_path):
    drawn = cases.ring_with_tooth(kit, tmp_path / "tooth.gds")
    east, tooth = drawn.gates[-1], drawn.tooth
    by_hand = math.hypot(tooth.left - east.right, tooth.bottom - east.top) * DBU_UM
    assert by_hand < least_by_hand(drawn)
    assert check(drawn.path, drawn.cell, kit).least_um == pytest.approx(by_hand, abs=1e-9)


def test_ring_placed_in_a_top_cell_is_read_flat(kit, tmp_path):
    flat = check(cases.closed_ring(kit, tmp_path / "flat.gds").path, cases.CELL, kit)
    drawn = cases.placed_in_top(kit, tmp_path / "top.gds")
    result = check(drawn.path, "predistorter", kit)
    assert (result.rings, result.devices, result.enclosed) == (1, 2, 2)
    assert result.least_um == pytest.approx(flat.least_um, abs=1e-9)


# OPEN RINGS

def test_tap_gap_that_drc_passes_fails(kit, tmp_path):
    drawn = cases.tap_gap(kit, tmp_path / "tap_gap.gds")
    band = db.Region(drawn.outer) - db.Region(drawn.inner)
    missing = band - read_region(drawn.path, kit, "tap")
    assert missing.count() == 1
    gap_um = missing.bbox().width() * DBU_UM
    assert gap_um == pytest.approx(kit.tech.rule("difftap.3") + kit.tech.grid_um, abs=1e-9)
    fails(drawn, kit, "no closed p+ ring")


def test_m1_gap_over_a_closed_tap_fails(kit, tmp_path):
    drawn = cases.m1_gap(kit, tmp_path / "m1_gap.gds")
    ring = read_region(drawn.path, kit, "tap", "psdm")
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    fails(drawn, kit, "no closed ring", "m1", "does not close")


def test_ring_without_licon_fails(kit, tmp_path):
    fails(cases.no_licon(kit, tmp_path / "no_licon.gds"), kit, "no closed ring", "carries no licon")


def test_ring_with_no_label_on_its_metal_fails(kit, tmp_path):
    fails(cases.untied(kit, tmp_path / "untied.gds"), kit, "no closed ring", "is on net with no label, not VSS")


def test_ring_on_another_net_fails(kit, tmp_path):
    fails(cases.untied(kit, tmp_path / "vdda.gds", tie="VDDA"), kit, "no closed ring", "is on net VDDA, not VSS")


# GATES OUTSIDE THE HOLE

def test_gate_one_grid_step_past_the_ring_fails(kit, tmp_path):
    drawn = cases.gate_past_ring(kit, tmp_path / "past.gds")
    outside = drawn.gates[-1]
    assert outside.left - drawn.outer.right == kit.tech.grid_um / DBU_UM
    message = fails(drawn, kit, "lies outside every closed ring")
    assert f"the gate at {drawn.center_um(outside)} " in message


@pytest.mark.parametrize("steps, verb", [(0, "touches"), (1, "crosses")])
def test_gate_on_the_inner_edge_fails(kit, tmp_path, steps, verb):
    grid = round(kit.tech.grid_um / DBU_UM)
    drawn = cases.gate_on_ring(kit, tmp_path / "on_ring.gds", steps * grid)
    east = drawn.gates[-1]
    assert east.right - drawn.inner.right == steps * grid
    fails(drawn, kit, f"the gate at {drawn.center_um(east)} {verb} the ring")


# INPUTS

def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(SizerError, match=r"^guard ring: pd_buffer: no GDS at .*absent\.gds$"):
        check(tmp_path / "absent.gds", "pd_buffer", kit)


def test_text_file_fails(kit, tmp_path):
    path = cases.garbled(tmp_path / "garbled.gds")
    with pytest.raises(SizerError, match="is not a GDS stream"):
        check(path, "pd_buffer", kit)


def test_truncated_gds_fails(kit, tmp_path):
    path = cases.truncated(kit, tmp_path / "truncated.gds")
    with pytest.raises(SizerError, match=r"^guard ring: pd_buffer: cannot read .*truncated\.gds"):
        check(path, "pd_buffer", kit)


def test_cell_not_in_the_gds_fails(kit, tmp_path):
    drawn = cases.closed_ring(kit, tmp_path / "closed.gds")
    with pytest.raises(SizerError, match="guard ring: predistorter: .* holds no cell predistorter"):
        check(drawn.path, "predistorter", kit)


def test_ring_without_a_gate_fails(kit, tmp_path):
    fails(cases.ring_alone(kit, tmp_path / "alone.gds"), kit, "no MOS gate")


def test_fail_replaces_an_earlier_pass_report(kit, tmp_path):
    report = tmp_path / "guard_ring_pd_buffer.txt"
    check(cases.closed_ring(kit, tmp_path / "closed.gds").path, "pd_buffer", kit, report)
    with pytest.raises(SizerError):
        check(cases.tap_gap(kit, tmp_path / "tap_gap.gds").path, "pd_buffer", kit, report)
    text = report.read_text()
    assert "result            fail" in text
    assert "no closed p+ ring" in text
    assert "pass" not in text


# COMMAND AND MAKE

def test_command_prints_one_line(kit, tmp_path, capsys):
    drawn = cases.closed_ring(kit, tmp_path / "closed.gds")
    report = tmp_path / "report.txt"
    assert main(["guard-ring", "sky130", str(drawn.path), "--cell", "pd_buffer", "--report", str(report)]) == 0
    least = f"{least_by_hand(drawn):.3f} um"
    assert capsys.readouterr().out == f"guard ring: pd_buffer: 2 gates inside 1 closed ring, least distance {least}\n"
    assert "result            pass" in report.read_text()


def test_command_fails_with_exit_2(kit, tmp_path, capsys):
    drawn = cases.gate_past_ring(kit, tmp_path / "past.gds")
    assert main(["guard-ring", "sky130", str(drawn.path), "--cell", "pd_buffer"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ardent-sizer: error: guard ring: pd_buffer: the gate at ")
    assert "outside every closed ring" in error


def test_command_of_nokit_fails_and_leaves_no_report(kit, tmp_path, capsys):
    drawn = cases.closed_ring(kit, tmp_path / "closed.gds")
    report = tmp_path / "report.txt"
    assert main(["guard-ring", "sky130", str(drawn.path), "--cell", "pd_buffer", "--report", str(report)]) == 0
    assert main(["guard-ring", "nokit", str(drawn.path), "--cell", "pd_buffer", "--report", str(report)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not report.exists()


def make_guard_ring(folder):
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run(["make", "--no-print-directory", "guard_ring", f"BUILD={folder}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)


def test_make_target_fails_without_the_gds(tmp_path):
    run = make_guard_ring(tmp_path)
    assert run.returncode != 0
    assert "ardent-sizer: error: guard ring: pd_buffer: no GDS at" in run.stderr


def test_make_target_checks_both_cells(kit, tmp_path):
    cases.closed_ring(kit, tmp_path / "pd_buffer.gds")
    cases.placed_in_top(kit, tmp_path / "predistorter.gds")
    run = make_guard_ring(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "guard ring: pd_buffer: 2 gates inside 1 closed ring" in run.stdout
    assert "guard ring: predistorter: 2 gates inside 1 closed ring" in run.stdout
    for cell in ("pd_buffer", "predistorter"):
        assert "result            pass" in (tmp_path / f"guard_ring_{cell}.txt").read_text()


# KIT DRC OF THE CASES
# The gaps must be legal to DRC, or the kit's deck would catch them and this check would add nothing.

def drc(kit, drawn, folder):
    """Categories of every item that the kit's KLayout deck reports, front and back end."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    report = folder / f"{drawn.path.stem}.lyrdb"
    run = subprocess.run([klayout, "-b", "-rd", f"input={drawn.path}", "-rd", f"top_cell={drawn.cell}",
                          "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "thr=1",
                          "-r", str(kit.drc_deck)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    database = ElementTree.parse(report).getroot()
    assert database.find("categories") is not None
    return [item.findtext("category").strip("'") for item in database.iter("item")]


@pytest.mark.parametrize("name", ["closed_ring", "tap_gap", "m1_gap"])
def test_cases_pass_the_kit_drc_deck(kit, tmp_path, name):
    assert drc(kit, getattr(cases, name)(kit, tmp_path / f"{name}.gds"), tmp_path) == []


@pytest.mark.parametrize("name, rule", [("tap_gap", "difftap.3"), ("m1_gap", "m1.2")])
def test_gap_a_grid_step_under_the_rule_fails_the_kit_drc_deck(kit, tmp_path, name, rule):
    drawn = getattr(cases, name)(kit, tmp_path / f"{name}.gds", steps=-1)
    assert set(drc(kit, drawn, tmp_path)) == {rule}
