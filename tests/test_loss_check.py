from pathlib import Path

import pytest

from ardent_sizer import SizerError, loss_check, network, schematic, spice
from ardent_sizer.kits import get_kit
from ardent_sizer.loss_check import Point
from ardent_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "sparam.sp"


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("network")
    plan = network.drawn(load_spec(ROOT / "spec" / "sky130.toml"), kit)
    cells = network.schematic(plan, kit)
    symbols = {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}
    sch, _ = schematic.write_schematic(cells, symbols, folder)
    return schematic.netlist(sch, kit, folder / "pd_network.spice")


# WORST POINT AND LIMIT
def test_worst_is_the_greatest_loss_in_either_order():
    low, high = Point("tt", 0.9), Point("ff_cold", 1.5)
    assert loss_check.worst({low: 0.5, high: 1.6}) == (high, 1.6)
    assert loss_check.worst({high: 1.6, low: 0.5}) == (high, 1.6)
    assert loss_check.worst({low: 1.7, high: 1.6}) == (low, 1.7)


def test_limit_is_inclusive_and_a_step_past_fails():
    point = Point("ff_cold", 1.5)
    assert loss_check.verdict({point: 2.0}, 2.0)[0]
    assert not loss_check.verdict({point: 2.0 + 1e-9}, 2.0)[0]


def test_negative_loss_is_a_wrong_sense():
    with pytest.raises(SizerError, match="sense is wrong"):
        loss_check.verdict({Point("tt", 0.9): 0.6, Point("tt", 1.5): -1.3}, 2.0)


def test_no_result_fails():
    with pytest.raises(SizerError, match="no loss"):
        loss_check.worst({})


# INPUTS
def test_series_term_is_set_on_every_diode():
    text = "X5 a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100\nX6 b c res\n"
    assert loss_check.without_series_term(text).splitlines()[0].endswith("area=100 rs_int=0")


def test_netlist_without_the_diode_fails():
    with pytest.raises(SizerError, match="no sky130_fd_pr__diode_pd2nw_05v5"):
        loss_check.without_series_term("X1 a b sky130_fd_pr__res_high_po_0p69 l=3\n")


def test_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(SizerError, match="missing netlist"):
        loss_check.run(kit, tmp_path / "absent.spice", CASES / "limits_tt.toml", BENCH, tmp_path)


def test_garbled_limits_fail(kit, netlist, tmp_path):
    with pytest.raises(SizerError, match="not valid TOML"):
        loss_check.run(kit, netlist, CASES / "garbled.toml", BENCH, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "no row 'insertion_loss'"),
    ("limits_no_vref.toml", "names no VREF"),
    ("limits_no_corner.toml", r"no \[\[corner\]\]"),
])
def test_limits_without_what_the_check_needs_fail(kit, netlist, tmp_path, case, message):
    with pytest.raises(SizerError, match=message):
        loss_check.run(kit, netlist, CASES / case, BENCH, tmp_path)


# SIGNOFF'S FIGURES
def test_signoff_values_are_read_for_the_row():
    values = loss_check.read_signoff_values(CASES / "signoff_values.csv")
    assert values == {Point("tt", 0.9): 0.64235558172, Point("tt", 1.5): 1.333523978}


def test_garbled_or_missing_signoff_values_fail(tmp_path):
    with pytest.raises(SizerError, match="unreadable place"):
        loss_check.read_signoff_values(CASES / "signoff_values_garbled.csv")
    with pytest.raises(SizerError, match="missing signoff figures"):
        loss_check.read_signoff_values(tmp_path / "values.csv")
    with pytest.raises(SizerError, match="no figure of row"):
        loss_check.read_signoff_values(CASES / "signoff_values.csv", "psrr_dc")


def test_disagreement_just_past_the_tolerance_is_found():
    point, other = Point("tt", 1.5), Point("tt", 0.9)
    assert loss_check.disagreements({point: 1.30}, {point: 1.30 + 0.15 - 1e-9}, 0.15) == []
    assert len(loss_check.disagreements({point: 1.30}, {point: 1.30 + 0.15 + 1e-6}, 0.15)) == 1
    assert len(loss_check.disagreements({point: 1.30 + 0.15 + 1e-6}, {point: 1.30}, 0.15)) == 1
    assert loss_check.disagreements({point: 1.3}, {point: 1.3, other: 0.6}, 0.15) == [
        "tt vref=0.9 is missing from one run"]


# NGSPICE RUNNER
def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SizerError, match="ngspice"):
        spice.run((CASES / "error.sp").read_text(), tmp_path, ["v(a)"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SizerError, match="printed no il_db"):
        spice.run((CASES / "silent.sp").read_text(), tmp_path, ["il_db"])


def test_figures_keep_the_last_value():
    assert spice.figures("il_db = 1.5\nnoise\nil_db = 1.25e+00\n") == {"il_db": 1.25}


# SECOND SIMULATION
def test_loss_without_the_series_term_matches_the_card(kit, netlist, tmp_path):
    # Removing the card's series term moves the loss by ngspice's rounding alone (design review, B1).
    limits = CASES / "limits_tt.toml"
    _, clean = loss_check.run(kit, netlist, limits, BENCH, tmp_path / "clean")
    _, card = loss_check.run(kit, netlist, limits, BENCH, tmp_path / "card", card_as_is=True)
    point = Point("tt", 1.5)
    assert clean[point] == pytest.approx(card[point], abs=0.15)
    # The plan's scratch run of the same network gave 1.25 dB at tt.
    assert clean[point] == pytest.approx(1.25, abs=0.1)


# LISTED MISS
@pytest.mark.xfail(strict=True, raises=SizerError,
                   reason="listed miss misses:card_dc_point_ff_cold in signoff/pending")
def test_card_finds_a_dc_point_on_the_schematic_at_ff_cold(kit, netlist, tmp_path):
    # Only the time-out counts as the miss; any other fault fails the test.
    limits = CASES / "limits_ff_cold.toml"
    try:
        _, card = loss_check.run(kit, netlist, limits, BENCH, tmp_path, card_as_is=True, timeout_s=10)
    except SizerError as error:
        if "ran past" not in str(error):
            pytest.fail(f"the case could not run: {error}")
        raise
    assert card[Point("ff_cold", 0.9)] < 2.0


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizerError, match="ngspice is not on PATH"):
        spice.run((CASES / "silent.sp").read_text(), tmp_path, ["il_db"])


def test_bench_without_a_title_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("Vsource source 0 dc 0 ac 1\n.end\n")
    with pytest.raises(SizerError, match="no title line"):
        loss_check.bench_body(bench)
