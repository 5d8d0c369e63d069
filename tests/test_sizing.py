import json
from dataclasses import replace
from pathlib import Path

import pytest

from ardent_sizer import SizerError
from ardent_sizer.sizing import (
    LOSS_RESOLUTION_DB, RECOVERY_LIMIT, Choice, Judged, Limits, Row, Sizes, Steps, judge, load_limits, load_sizes, search, size, worst,
    write_sizes)
from ardent_sizer.opamp import Ceiling
from ardent_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "predistorter_sky130.limits.toml"
STUDY = ROOT / "signoff" / "imd3_study.toml"

LOSS = Row("insertion_loss", 2.0, "max", (0.9, 1.5))
EXPANSION = Row("gain_expansion", 0.5, "min", (1.5,))
CORNERS = {"tt": {}, "ss_hot": {}, "ff_cold": {}}
LIMITS = Limits(CORNERS, LOSS, EXPANSION, tone_spacing_hz=1e6)
STEPS = Steps(anode_um=10.0, max_anodes=1, rb_segment_ohm=2000.0, max_rb_segments=4, rb_width_um=0.69,
              rb_length_um=3.125, cb_unit_pf=1.85, cb_side_um=30.26, max_cb_units=1)


class Table:
    """An evaluator that looks figures up by (segments, corner, vref), so the search sees known values."""

    def __init__(self, expansion, loss, steps=None, stretch=None, quiescent=None):
        self.expansion_table, self.loss_table, self.quiescent_table = expansion, loss, quiescent
        self.steps, self.stretch = steps or STEPS, stretch or {}

    def recharge_s(self, choice, corner):
        # Rb x 2Cb at the drawn values, times a factor per corner where a test gives one
        rb = choice.rb_segments * self.steps.rb_segment_ohm
        return rb * 2 * choice.cb_units * self.steps.cb_unit_pf * 1e-12 * self.stretch.get(corner, 1.0)

    def expansion(self, choice, corner, vref):
        return self.expansion_table(choice, corner, vref), 0.1

    def loss(self, choice, corner, vref):
        return self.loss_table(choice, corner, vref)

    def diode_a(self, choice, corner, vref, drive_dbm=None):
        return self.quiescent_table(choice, corner, vref) * (1.0 if drive_dbm is None else 2.0)


def by_corner(values):
    return lambda choice, corner, vref: values[corner]


# WORST CORNER

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_loss_is_the_greatest_in_either_order(order):
    values = {"a": 1.2, "b": 1.7}
    assert worst({key: values[key] for key in order}, LOSS) == ("b", 1.7)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_expansion_is_the_least_in_either_order(order):
    values = {"a": 0.81, "b": 0.62}
    assert worst({key: values[key] for key in order}, EXPANSION) == ("b", 0.62)


def test_worst_of_nothing_fails():
    with pytest.raises(SizerError, match="no value"):
        worst({}, LOSS)


@pytest.mark.parametrize("loss_order", [("ff_cold", "tt"), ("tt", "ff_cold")])
def test_judge_picks_the_worst_corner_of_each_row(loss_order):
    corners = {name: {} for name in loss_order + ("ss_hot",)}
    limits = replace(LIMITS, corners=corners)
    loss = {"tt": 1.2, "ss_hot": 1.1, "ff_cold": 1.6}
    expansion = {"tt": 0.8, "ss_hot": 0.7, "ff_cold": 0.9}
    found = judge(Choice(1, 2, 4), Table(by_corner(expansion), by_corner(loss)), limits)
    assert found[:4] == (("ff_cold", 0.9), 1.6, ("ss_hot", 1.5), 0.7)


def test_judge_takes_the_loss_at_the_worse_vref():
    loss = Table(by_corner({"tt": 0.8, "ss_hot": 0.8, "ff_cold": 0.8}),
                 lambda choice, corner, vref: 1.0 + vref / 10)
    assert judge(Choice(1, 2, 4), loss, LIMITS)[:2] == (("tt", 1.5), 1.15)


# SEARCH

def falling(values):
    """Figures that fall as Rb grows, one per segment count, the same at every corner."""
    return lambda choice, corner, vref: values[choice.rb_segments - 1]


def test_search_takes_the_largest_rb_that_reaches_the_target():
    table = Table(falling([1.2, 0.9, 0.69, 0.4]), falling([2.5, 1.7, 1.3, 1.0]))
    best = search(STEPS, 0.7, table, LIMITS)
    assert best.choice == Choice(1, 2, 1)
    assert best.expansion_db == 0.9 and best.loss_db == 1.7


def quiet(current_a):
    return Ceiling(current_a, ("ff_cold", 0.9), None)


# Quiescent diode current that falls as Rb grows, highest at ss_hot with VREF 1.5 V
def quiescent(choice, corner, vref):
    return 1e-3 / choice.rb_segments * (1.2 if corner == "ss_hot" else 1.0) * vref / 1.5


def test_diode_ceiling_just_above_the_pick_keeps_it():
    # The pick is the largest Rb that reaches 0.7 dB (three segments, 0.4 mA at ss_hot), which draws least.
    table = Table(falling([1.2, 0.9, 0.75, 0.4]), falling([2.5, 1.7, 1.3, 1.0]), quiescent=quiescent)
    assert search(STEPS, 0.7, table, LIMITS, quiet(0.4001e-3)).choice.rb_segments == 3


def test_diode_ceiling_moves_the_pick_to_another_array():
    # Two anodes would win on loss, but draw twice the current of one.
    steps = replace(STEPS, max_anodes=2)
    table = Table(falling([1.2, 0.9, 0.75, 0.4]),
                  lambda choice, corner, vref: (1.7 if choice.anode_count == 1 else 1.2) + 0.1 * choice.rb_segments,
                  steps=steps, quiescent=lambda choice, corner, vref: choice.anode_count * quiescent(choice, corner, vref))
    assert search(steps, 0.7, table, LIMITS, quiet(0.8001e-3)).choice.anode_count == 2
    assert search(steps, 0.7, table, LIMITS, quiet(0.7999e-3)).choice.anode_count == 1


def test_diode_ceiling_under_every_network_that_reaches_the_target_fails():
    table = Table(falling([1.2, 0.9, 0.75, 0.4]), falling([2.5, 1.7, 1.3, 1.0]), quiescent=quiescent)
    with pytest.raises(SizerError, match=r"ceiling of 399\.9 uA of diode current with no RF.*draws 400\.0 uA at ss_hot at VREF 1\.5 V"):
        search(STEPS, 0.7, table, LIMITS, quiet(0.3999e-3))


@pytest.mark.parametrize("ceiling_a, held", [(0.8001e-3, True), (0.7999e-3, False)])
def test_a_ceiling_at_full_drive_holds_the_drive_current(ceiling_a, held):
    # The table's evaluator doubles the current at a drive: three segments draw 0.8 mA at ss_hot.
    table = Table(falling([1.2, 0.9, 0.75, 0.4]), falling([2.5, 1.7, 1.3, 1.0]), quiescent=quiescent)
    ceiling = Ceiling(ceiling_a, ("ff_cold", 1.5), 10.0)
    if held:
        assert search(STEPS, 0.7, table, LIMITS, ceiling).choice.rb_segments == 3
    else:
        with pytest.raises(SizerError, match=r"diode current at \+10 dBm.*draws 800\.0 uA"):
            search(STEPS, 0.7, table, LIMITS, ceiling)


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_diode_current_is_the_greatest_in_either_order(order):
    from ardent_sizer.sizing import _diode_current

    limits = replace(LIMITS, corners={name: {} for name in order})
    table = Table(falling([1, 1, 1, 1]), falling([1, 1, 1, 1]), quiescent=quiescent)
    assert _diode_current(Choice(1, 2, 1), table, limits, quiet(1.0)) == (("ss_hot", 1.5), pytest.approx(0.6e-3))


def test_loss_just_past_the_limit_is_infeasible():
    table = Table(falling([1.2, 0.9, 0.69, 0.4]), falling([2.5, 2.0001, 1.3, 1.0]))
    with pytest.raises(SizerError, match="no drawable network reaches 0.7 dB.*loses 2.000 dB at ff_cold"):
        search(STEPS, 0.7, table, replace(LIMITS, corners={"ff_cold": {}}))


def test_loss_at_the_limit_is_feasible():
    table = Table(falling([1.2, 0.9, 0.69, 0.4]), falling([2.5, 2.0, 1.3, 1.0]))
    assert search(STEPS, 0.7, table, LIMITS).loss_db == 2.0


def test_expansion_just_short_of_the_target_is_infeasible():
    table = Table(falling([0.6999, 0.6, 0.5, 0.4]), falling([1.5, 1.4, 1.3, 1.0]))
    with pytest.raises(SizerError, match="gives 0.700 dB"):
        search(STEPS, 0.7, table, LIMITS)


def test_target_below_the_row_fails():
    with pytest.raises(SizerError, match="below the row's 0.5 dB"):
        search(STEPS, 0.49, Table(falling([1, 1, 1, 1]), falling([1, 1, 1, 1])), LIMITS)


@pytest.mark.parametrize("two_anode_loss, picked", [(1.651, 1), (1.649, 2)])
def test_margins_within_the_resolution_go_to_the_smaller_array(two_anode_loss, picked):
    assert LOSS_RESOLUTION_DB == 0.05
    # One anode loses 1.7 dB; two anodes win only when they lose more than 0.05 dB less.
    steps = replace(STEPS, max_anodes=2)
    loss = {1: 1.7, 2: two_anode_loss}
    table = Table(falling([1.2, 0.9, 0.69, 0.4]),
                  lambda choice, corner, vref: loss[choice.anode_count] + 0.1 * (choice.rb_segments - 2))
    assert search(steps, 0.7, table, LIMITS).choice.anode_count == picked


def test_recovery_limit_bars_a_slow_anode():
    # Rb x 2Cb x 1 MHz at 4 segments of 10 kOhm and 1.85 pF is 0.148, past the limit.
    steps = replace(STEPS, rb_segment_ohm=10e3)
    table = Table(falling([0.9, 0.8, 0.75, 0.72]), falling([1.9, 1.5, 1.2, 1.0]), steps)
    best = search(steps, 0.7, table, LIMITS)
    assert best.choice.rb_segments == 3
    assert best.recovery <= RECOVERY_LIMIT


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_recovery_is_held_at_the_slowest_corner(order):
    # Three 10 kOhm segments give 0.111 at tt; 10 % more at ss_hot is 0.122, past the limit.
    steps = replace(STEPS, rb_segment_ohm=10e3)
    limits = replace(LIMITS, corners={name: {} for name in order})
    table = Table(falling([0.9, 0.8, 0.75, 0.72]), falling([1.9, 1.5, 1.2, 1.0]), steps, {"ss_hot": 1.1})
    best = search(steps, 0.7, table, limits)
    assert best.choice.rb_segments == 2
    assert best.recovery == pytest.approx(2 * 10e3 * 2 * 1.85e-12 * 1.1 * 1e6)


# LOCKED LIMITS

def test_locked_limits_read():
    limits = load_limits(LOCKED, STUDY)
    assert set(limits.corners) == {"tt", "ss_hot", "ff_cold"}
    assert (limits.loss.bound, limits.loss.sense, limits.loss.vref) == (2.0, "max", (0.9, 1.5))
    assert (limits.expansion.bound, limits.expansion.sense, limits.expansion.vref) == (0.5, "min", (1.5,))
    assert limits.tone_spacing_hz == pytest.approx(1e6)


def test_limits_without_the_loss_row_fail(tmp_path):
    text = LOCKED.read_text().replace('name = "insertion_loss"', 'name = "other_loss"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SizerError, match="no single \\[\\[spec\\]\\] row insertion_loss"):
        load_limits(tmp_path / "limits.toml", STUDY)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SizerError, match="cannot read the limits"):
        load_limits(tmp_path / "absent.toml", STUDY)


# SIZES FILE

@pytest.fixture
def spec():
    return load_spec(ROOT / "spec" / "sky130.toml")


def sizes_file(tmp_path, spec, **changes):
    record = {"anode_um": spec.network.anode_um, "rb_segment_ohm": spec.network.rb_segment_ohm,
              "cb_unit_pf": spec.network.cb_unit_pf, "anode_count": 1, "rb_segments": 2, "cb_units": 4}
    record.update(changes)
    path = tmp_path / "sizes.json"
    write_sizes(path, record)
    return path


def test_sizes_read(tmp_path, spec):
    assert load_sizes(sizes_file(tmp_path, spec), spec) == Sizes(1, 2, 4)


def test_missing_sizes_fail(tmp_path, spec):
    with pytest.raises(SizerError, match="run 'ardent-sizer size sky130' first"):
        load_sizes(tmp_path / "sizes.json", spec)


def test_garbled_sizes_fail(tmp_path, spec):
    path = tmp_path / "sizes.json"
    path.write_text('{"anode_count": 1,')
    with pytest.raises(SizerError, match="not valid JSON"):
        load_sizes(path, spec)


def test_sizes_of_other_steps_fail(tmp_path, spec):
    with pytest.raises(SizerError, match="made with cb_unit_pf"):
        load_sizes(sizes_file(tmp_path, spec, cb_unit_pf=2.0), spec)


@pytest.mark.parametrize("key, value", [("anode_count", 0), ("rb_segments", 7), ("cb_units", 2.0)])
def test_count_out_of_its_steps_fails(tmp_path, spec, key, value):
    with pytest.raises(SizerError, match=f"'{key}' must be a whole number"):
        load_sizes(sizes_file(tmp_path, spec, **{key: value}), spec)


def test_sizes_are_written_whole(tmp_path):
    write_sizes(tmp_path / "sizes.json", {"anode_count": 1})
    assert json.loads((tmp_path / "sizes.json").read_text()) == {"anode_count": 1}
    assert [path.name for path in tmp_path.iterdir()] == ["sizes.json"]


# SIZER ON THE KIT

@pytest.fixture
def build_folder(tmp_path, sky130_tables):
    """An empty build folder but for the gm/ID tables, which the buffer's ceiling on the diode current needs first."""
    (tmp_path / "gmid").symlink_to(sky130_tables / "gmid")
    return tmp_path


def test_infeasible_target_fails_and_writes_nothing(kit, spec, build_folder):
    with pytest.raises(SizerError, match="no drawable network reaches 3 dB of expansion"):
        size(replace(spec, target_expansion_db=3.0), kit, build_folder, LOCKED, STUDY)
    assert [path.name for path in build_folder.iterdir()] == ["gmid"]


def test_sizing_without_tables_fails_and_writes_nothing(kit, spec, tmp_path):
    with pytest.raises(SizerError, match="missing gm/ID table"):
        size(spec, kit, tmp_path, LOCKED, STUDY)
    assert list(tmp_path.iterdir()) == []


def test_failed_confirmation_writes_no_sizes(kit, spec, build_folder, monkeypatch):
    import ardent_sizer.sizing as sizing

    def no_bench(*arguments, **keywords):
        raise SizerError("missing bench benches/absent.sp")

    monkeypatch.setattr(sizing.spice, "run_bench", no_bench)
    with pytest.raises(SizerError, match="missing bench"):
        size(spec, kit, build_folder, LOCKED, STUDY)
    assert not (build_folder / "sizes.json").exists()


# CONFIRMATION

@pytest.fixture(scope="module")
def kit_limits():
    return load_limits(LOCKED, STUDY)


def judged_at(expansion_db, phase_dev_deg, choice=Choice(1, 2, 5)):
    return Judged(choice, ("ff_cold", 1.5), 1.4, ("ss_hot", 1.5), expansion_db, phase_dev_deg, 4000.0, 9.25, 0.1)


@pytest.mark.parametrize("model, spice_figures, held", [
    ((0.7, 1.0), (0.500, 1.0), True),          # ngspice at the row's limit
    ((0.7, 1.0), (0.499, 1.0), False),         # just short of it
    ((1.7, 1.0), (0.701, 1.0), True),          # 0.999 dB from the model
    ((1.7, 1.0), (0.699, 1.0), False),         # 1.001 dB from it
    ((0.7, 1.0), (0.7, 0.51), True),           # 0.49 deg from the model
    ((0.7, 1.0), (0.7, 0.49), False),          # 0.51 deg from it
    ((0.7, -1.0), (0.7, 1.0), False),          # the sign swapped
])
def test_confirmation_holds_the_model_to_ngspice(kit, spec, kit_limits, tmp_path, monkeypatch, model, spice_figures, held):
    import ardent_sizer.sizing as sizing

    monkeypatch.setattr(sizing.spice, "run_bench", lambda *arguments, **keywords: {
        "expansion_db": spice_figures[0], "phase_dev_deg": spice_figures[1]})
    evaluator = sizing.ModelEvaluator(kit, sizing.steps_of(spec, kit), kit_limits, 2.4e9)
    judged = judged_at(*model)
    if held:
        assert sizing.confirm(kit, evaluator, judged, kit_limits, tmp_path)["expansion_db"] == spice_figures[0]
    else:
        with pytest.raises(SizerError, match="where the model predicts"):
            sizing.confirm(kit, evaluator, judged, kit_limits, tmp_path)


def test_model_phase_deviation_meets_ngspice_where_it_is_large(kit, spec, kit_limits, tmp_path):
    # Four anodes with 6 kOhm and 9.25 pF lead by several degrees at ss_hot.
    import ardent_sizer.sizing as sizing

    evaluator = sizing.ModelEvaluator(kit, sizing.steps_of(spec, kit), kit_limits, 2.4e9)
    choice = Choice(4, 3, 5)
    expansion, phase = evaluator.expansion(choice, "ss_hot", 1.5)
    assert phase > 2.0
    confirmed = sizing.confirm(kit, evaluator, judged_at(expansion, phase, choice), kit_limits, tmp_path)
    assert confirmed["phase_dev_deg"] == pytest.approx(phase, abs=0.5)


def test_failed_size_removes_earlier_sizes(kit, spec, build_folder):
    tmp_path = build_folder
    old = sizes_file(tmp_path, spec)
    with pytest.raises(SizerError, match="no drawable network"):
        size(replace(spec, target_expansion_db=3.0), kit, tmp_path, LOCKED, STUDY)
    assert not old.exists()


def test_interrupted_write_leaves_no_file(tmp_path, monkeypatch):
    import ardent_sizer.sizing as sizing

    def fail(*arguments):
        raise OSError("disk full")

    monkeypatch.setattr(sizing.os, "replace", fail)
    with pytest.raises(OSError):
        write_sizes(tmp_path / "sizes.json", {"anode_count": 1})
    assert list(tmp_path.iterdir()) == []
