import math
from dataclasses import replace
import re
import shutil

import numpy as np
import pytest

from ardent_sizer import buffer, opamp, sizing
from ardent_sizer.errors import SizerError
from ardent_sizer.kits import sky130
from ardent_sizer.spec import load_spec
from conftest import LIMITS, ROOT

STUDY = ROOT / "signoff" / "imd3_study.toml"
CHOICE = sizing.Choice(anode_count=1, rb_segments=2, cb_units=5)
BUFFER = sky130.BUFFER
LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)


def target(dc_gain_db, phase_margin_deg=55.0, current_a=1.5e-3):
    return opamp.target(BUFFER, dc_gain_db, phase_margin_deg, current_a)


@pytest.fixture(scope="module")
def setting(kit):
    spec = load_spec(ROOT / "spec" / "sky130.toml")
    limits = sizing.load_limits(LIMITS, STUDY)
    evaluator = sizing.ModelEvaluator(kit, sizing.steps_of(spec, kit), limits, spec.frequency_ghz * 1e9)
    return spec, limits, evaluator


@pytest.fixture(scope="module")
def conditions(kit, setting, sky130_tables):
    spec, limits, evaluator = setting
    return sizing.buffer_conditions(spec, kit, evaluator, CHOICE, limits, sky130_tables)


@pytest.fixture(scope="module")
def record(kit, setting, sky130_tables):
    spec, limits, evaluator = setting
    return sizing.opamp(spec, kit, evaluator, CHOICE, limits, sky130_tables)


# WORST POINT

@pytest.mark.parametrize("values, chosen", [({"a": 61.0, "b": 58.0}, ("b", 58.0)),
                                            ({"b": 58.0, "a": 61.0}, ("b", 58.0)),
                                            ({"a": 58.0, "b": 58.0}, ("a", 58.0))])
def test_least_picks_the_lowest_in_either_order(values, chosen):
    assert opamp.least(values) == chosen


def test_least_of_nothing_fails():
    with pytest.raises(SizerError, match="nothing to judge"):
        opamp.least({})


# LOOP FIGURES

def two_pole(dc_gain, first_hz, second_hz, frequencies=opamp.FREQUENCIES_HZ):
    s = 2j * math.pi * frequencies
    return dc_gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def test_stability_of_a_two_pole_loop_against_its_closed_form():
    dc_gain, first, second = 2000.0, 1e3, 3e6
    unity = math.sqrt((math.sqrt((first ** 2 + second ** 2) ** 2 + 4 * (dc_gain * first * second) ** 2)
                       - first ** 2 - second ** 2) / 2)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    figures = opamp.stability(two_pole(dc_gain, first, second))
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(dc_gain), abs=0.01)
    assert figures.unity_hz == pytest.approx(unity, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.3)


def test_stability_without_a_crossing_fails():
    with pytest.raises(SizerError, match="never falls to 0 dB"):
        opamp.stability(two_pole(1e12, 1e3, 1e15))
    with pytest.raises(SizerError, match="loop gain is -6.0 dB"):
        opamp.stability(two_pole(0.5, 1e3, 1e6))


def test_loop_gain_of_a_plain_follower_is_the_stage_gain(conditions, record):
    """With the current injection, the gate's load on BIAS takes nothing at DC."""
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    condition = conditions[("tt", 1.5)]
    result = opamp.estimate(plan, condition)
    gains = opamp.loop_gain(plan, condition, result, np.array([0.1]))
    expected = opamp.first_stage_db(result) + opamp.second_stage_db(result, condition)
    assert 20 * math.log10(abs(gains[0])) == pytest.approx(expected, abs=0.5)


# SIZER

def test_sized_buffer_holds_its_targets_at_every_point(record):
    predicted = record["predicted"]
    assert set(predicted) == {sizing.point_name((corner, vref)) for corner in ("tt", "ss_hot", "ff_cold")
                              for vref in (0.9, 1.5)}
    for figures in predicted.values():
        assert figures["dc_gain_db"] >= 60 + BUFFER.dc_gain_margin_db
        assert figures["phase_margin_deg"] >= 55 + 10
        assert figures["supply_ma"] < 1.5
        assert not figures["warnings"]
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    assert buffer.plan_record(plan) == {key: record[key] for key in ("devices", "resistors", "capacitors")}


def test_output_device_sources_the_largest_drive_at_ss_hot(conditions, record):
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    condition = conditions[("ss_hot", 1.5)]
    output = plan.devices["M6"]
    across = condition.vdd - condition.vref
    largest = condition.load.drive_a + BUFFER.output_sink_a
    point = opamp.at_current(condition.pfet, largest / output.width_um, output.length_um, across)
    assert point.vdsat_v <= across - BUFFER.output_headroom_v + 1e-3


def test_first_stage_just_past_the_tables_fails(conditions):
    condition = conditions[("ss_hot", 1.5)]
    half = BUFFER.tail_fingers * BUFFER.unit_current_a / 2
    arguments = (condition, half, BUFFER.unit_current_a, 0.9, 4.0, [2.0, 3.0, 4.0, 6.0, 8.0])
    with pytest.raises(SizerError) as caught:
        opamp.first_stage(*arguments, 80.0)
    best = float(re.search(r"the best gives ([\d.]+) dB", str(caught.value)).group(1))
    assert 40 < best < 50
    assert opamp.first_stage(*arguments, best - 0.05).gain_db >= best - 0.05
    with pytest.raises(SizerError, match=rf"reaches {best + 0.05:.1f} dB; the best gives {best:.1f} dB"):
        opamp.first_stage(*arguments, best + 0.05)


def test_gain_row_past_reach_fails_the_sizer(conditions):
    with pytest.raises(SizerError, match="no first stage in the ss_hot tables reaches"):
        opamp.design(conditions, target(80.0), 4.0, (0.5, 1.0, 2.0, 4.0, 8.0))


def test_missing_table_fails(kit, setting, sky130_tables, tmp_path):
    spec, limits, evaluator = setting
    shutil.copytree(sky130_tables, tmp_path, dirs_exist_ok=True)
    (tmp_path / "gmid" / "sky130_fd_pr__pfet_01v8_ff_cold.npz").unlink()
    with pytest.raises(SizerError, match="pfet_01v8_ff_cold"):
        sizing.buffer_conditions(spec, kit, evaluator, CHOICE, limits, tmp_path)


def test_garbled_table_fails(kit, setting, sky130_tables, tmp_path):
    spec, limits, evaluator = setting
    shutil.copytree(sky130_tables, tmp_path, dirs_exist_ok=True)
    (tmp_path / "gmid" / "sky130_fd_pr__nfet_01v8_tt.npz").write_bytes(b"not a table")
    with pytest.raises(SizerError, match="nfet_01v8_tt"):
        sizing.buffer_conditions(spec, kit, evaluator, CHOICE, limits, tmp_path)


def test_gain_margin_of_a_three_pole_loop_against_its_closed_form():
    """Three equal poles at p pass -180 deg at sqrt(3) p, where the gain has fallen by 8."""
    s = 2j * math.pi * opamp.FREQUENCIES_HZ
    figures = opamp.stability(5.0 / (1 + s / (2 * math.pi * 1e4)) ** 3)
    assert figures.gain_margin_db == pytest.approx(20 * math.log10(8 / 5.0), abs=0.1)
    assert figures.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(5 ** (2 / 3) - 1))),
                                                     abs=0.3)


def test_gain_margin_of_a_two_pole_loop_is_unbounded():
    assert opamp.stability(two_pole(2000.0, 1e3, 3e6)).gain_margin_db == math.inf


@pytest.mark.parametrize("row_db", [60.9, 61.5])
def test_gain_row_just_past_reach_fails_the_sizer(conditions, row_db):
    with pytest.raises(SizerError, match=rf"under the {row_db:g} dB row|no first stage in the ss_hot tables reaches"):
        opamp.design(conditions, target(row_db), 4.0, (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0))


def test_a_vref_that_starves_the_tail_fails_the_sizer(kit, setting, sky130_tables):
    spec, limits, evaluator = setting
    low = sizing.buffer_conditions(replace(spec, vref_v=(0.8, 1.5)), kit, evaluator, CHOICE, limits, sky130_tables)
    with pytest.raises(SizerError, match="leaves a device out of saturation: M5"):
        opamp.design(low, target(60.0), 4.0, (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0))


def test_resistor_widths_come_from_the_kit(kit):
    assert kit.res_high_po_widths_um[0] == 0.35
    assert load_spec(ROOT / "spec" / "sky130.toml").network.rb_width_um in kit.res_high_po_widths_um
    assert list(kit.res_high_po_widths_um) == sorted(set(kit.res_high_po_widths_um))


def test_an_estimate_that_does_not_settle_fails(conditions, record, monkeypatch):
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})

    def drifting(table, mos, current, vds, vsb, what):
        return opamp.Device(current_a=current, vgs=vds + 0.1, vds=vds, vsb=vsb, gm=1e-4, gds=1e-6, gmb=0.0,
                            cgg=1e-13, cdg=3e-14, gm_id=15.0, vdsat=0.1)

    monkeypatch.setattr(opamp, "_device", drifting)
    with pytest.raises(SizerError, match="reference's gate voltage does not settle at tt, VREF 1.5 V"):
        opamp.estimate(plan, conditions[("tt", 1.5)])


# LEAST AND GREATEST

@pytest.mark.parametrize("values, chosen", [({"a": 1.2, "b": 1.7}, ("b", 1.7)), ({"b": 1.7, "a": 1.2}, ("b", 1.7)),
                                            ({"a": 1.7, "b": 1.7}, ("a", 1.7))])
def test_greatest_picks_the_highest_in_either_order(values, chosen):
    assert opamp.greatest(values) == chosen


@pytest.mark.parametrize("values", [{"a": 1.0, "b": math.nan}, {"a": "1.0"}, {"a": True}])
def test_least_and_greatest_of_a_garbled_value_fail(values):
    for pick in (opamp.least, opamp.greatest):
        with pytest.raises(SizerError, match="not a number"):
            pick(values)


# LIMITS THE SIZER HOLDS

def designed(conditions, chosen=None, **changes):
    if changes:
        conditions = {key: replace(condition, choices=replace(BUFFER, **changes))
                      for key, condition in conditions.items()}
    return opamp.design(conditions, chosen or target(60.0), 4.0, LENGTHS_UM)


def test_current_row_just_past_the_block_fails_the_sizer(conditions, record):
    largest = max(figures["supply_ma"] for figures in record["predicted"].values()) * 1e-3
    assert designed(conditions, target(60.0, current_a=largest * 1.001)) is not None
    with pytest.raises(SizerError, match=r"draws 0\.\d+ mA from VDDA at ff_cold, VREF 1.5 V, over the"):
        designed(conditions, target(60.0, current_a=largest * 0.999))


def test_phase_margin_just_past_the_design_takes_more_miller_capacitance(conditions, record):
    least_margin = min(figures["phase_margin_deg"] for figures in record["predicted"].values())
    units = record["capacitors"]["CC"]["units"]
    assert designed(conditions, target(60.0, least_margin - 10.0 - 0.01)).capacitors["CC"].units == units
    try:
        moved = designed(conditions, target(60.0, least_margin - 10.0 + 0.01)).capacitors["CC"].units
    except SizerError as error:
        assert "no Miller capacitor" in str(error)
    else:
        assert moved > units


def test_gain_margin_just_past_the_design_takes_more_miller_capacitance(conditions, record):
    least_margin = min(figures["gain_margin_db"] for figures in record["predicted"].values())
    units = record["capacitors"]["CC"]["units"]
    assert designed(conditions, gain_margin_least_db=least_margin - 0.01).capacitors["CC"].units == units
    try:
        moved = designed(conditions, gain_margin_least_db=least_margin + 0.01).capacitors["CC"].units
    except SizerError as error:
        assert "no Miller capacitor" in str(error)
    else:
        assert moved > units


def test_saturation_margin_past_every_first_stage_fails_the_sizer(conditions):
    with pytest.raises(SizerError, match="holds every device in saturation"):
        designed(conditions, saturation_margin_v=0.6)


def test_diode_ceiling_leaves_the_row_less_the_sized_block(kit, setting, sky130_tables, conditions, record):
    spec, limits, evaluator = setting
    bare = sizing.buffer_conditions(spec, kit, evaluator, None, limits, sky130_tables)
    ceiling = opamp.diode_ceiling(bare, 4.0, 1.5e-3)
    assert ceiling.drive_dbm is None
    worst = record["predicted"][sizing.point_name(ceiling.point)]
    overhead = (worst["supply_ma"] - worst["load_ma"]) * 1e-3
    assert 1.5e-3 - ceiling.current_a == pytest.approx(overhead, rel=0.03)


# CHOICES

@pytest.mark.parametrize("change, message", [
    ({"pair": "xfet"}, "pair 'xfet'"),
    ({"output": "push_pull"}, "output 'push_pull'"),
    ({"pair": "pfet"}, "a PMOS pair puts M6 on VSS, so its output stage must be class_a"),
    ({"output": "class_a"}, "an NMOS pair puts M6 on VDDA, so its output stage must be sourcing"),
    ({"unit_current_a": -2e-6}, "unit_current_a must be positive"),
    ({"pair_gm_id": ()}, "pair_gm_id must be positive"),
    ({"most_cc_units": None}, "most_cc_units must be positive"),
    ({"sizing_corner": ""}, "no sizing corner"),
])
def test_garbled_choices_fail(change, message):
    with pytest.raises(SizerError, match=message):
        replace(BUFFER, **change)


def test_a_kit_without_buffer_choices_cannot_size_the_buffer(setting, sky130_tables):
    from ardent_sizer.kits import get_kit

    spec, limits, evaluator = setting
    with pytest.raises(SizerError, match="sg13g2 has no choices for the bias buffer"):
        sizing.buffer_conditions(spec, get_kit("sg13g2"), evaluator, CHOICE, limits, sky130_tables)


def test_the_sizer_does_not_import_the_layout():
    import subprocess
    import sys

    code = ("import sys; import ardent_sizer.sizing, ardent_sizer.opamp, ardent_sizer.ripple; "
            "print(sorted(m for m in sys.modules if 'layout' in m))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


# A PMOS PAIR, THE MIRROR IMAGE

MIRRORED = replace(BUFFER, pair="pfet", output="class_a")


def mirror_world(condition, load=None):
    """The condition of a made-up kit whose NMOS is SKY130's PMOS and back, so that a PMOS-pair buffer in it
    is the mirror image of the NMOS-pair one, with VREF as far under VDDA as it was over VSS."""
    return replace(condition, nfet=condition.pfet, pfet=condition.nfet, vref=condition.vdd - condition.vref,
                   choices=MIRRORED, load=load or condition.load)


def mirrored_plan(plan):
    other = {"nfet": "pfet", "pfet": "nfet"}
    return buffer.Plan({name: replace(mos, kind=other[mos.kind]) for name, mos in plan.devices.items()},
                       plan.resistors, plan.capacitors)


def test_the_pmos_pair_topology_is_the_mirror_image():
    nmos, pmos = buffer.topology("nfet"), buffer.topology("pfet")
    rails = {"VDDA": "VSS", "VSS": "VDDA"}
    for name, (kind, *nets) in nmos.mos.items():
        assert pmos.mos[name] == ({"nfet": "pfet", "pfet": "nfet"}[kind], *(rails.get(net, net) for net in nets))
    assert pmos.resistors["RREF"] == ("VSS", "NB")
    assert pmos.capacitors == nmos.capacitors


def test_without_the_level_shift_the_pair_drains_drive_the_mirror():
    plain = buffer.topology("pfet", level_shift=False)
    assert not {"MS1", "MS2", "RLS1", "RLS2", "CBYP1", "CBYP2"} & {*plain.mos, *plain.resistors, *plain.capacitors}
    assert plain.mos["M3"] == ("nfet", "D1", "D1", "VSS", "VSS")
    assert plain.mos["M6"] == ("nfet", "BIAS", "D2", "VSS", "VSS")
    assert plain.mos["M7"] == ("pfet", "BIAS", "NB", "VDDA", "VDDA")


def test_the_mirror_image_estimate_mirrors_every_node(conditions, record):
    # With no load, a class-A M7 carries what a sink M7 does, so the two estimates must agree.
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    condition = conditions[("ss_hot", 1.5)]
    idle = replace(condition.load, quiescent_a=0.0, drive_a=0.0)
    nmos = opamp.estimate(plan, replace(condition, load=idle))
    pmos = opamp.estimate(mirrored_plan(plan), mirror_world(condition, idle))
    for name, device in nmos.devices.items():
        assert pmos.devices[name].current_a == pytest.approx(device.current_a, rel=1e-6), name
        assert pmos.devices[name].gm == pytest.approx(device.gm, rel=1e-6), name
    for node in ("NB", "TAIL", "D1", "G3", "D2", "G6", "BIAS"):
        assert pmos.nodes[node] == pytest.approx(condition.vdd - nmos.nodes[node], abs=1e-6), node
    assert pmos.supply_a == pytest.approx(nmos.supply_a, rel=1e-6)


def test_the_mirror_image_loop_is_the_same_loop(conditions, record):
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    condition = conditions[("ff_cold", 0.9)]
    idle = replace(condition.load, quiescent_a=0.0, drive_a=0.0)
    _, nmos = opamp.predict(plan, replace(condition, load=idle))
    _, pmos = opamp.predict(mirrored_plan(plan), mirror_world(condition, idle))
    assert pmos.dc_gain_db == pytest.approx(nmos.dc_gain_db, abs=1e-6)
    assert pmos.phase_margin_deg == pytest.approx(nmos.phase_margin_deg, abs=1e-6)


def test_a_class_a_source_under_the_load_fails(conditions, record):
    plan = buffer.plan_from({key: record[key] for key in ("devices", "resistors", "capacitors")})
    condition = conditions[("ss_hot", 1.5)]
    heavy = replace(condition.load, quiescent_a=1e-3)
    with pytest.raises(SizerError, match=r"M7 carries [\d.]+ uA, no more than the load's 1000\.0 uA"):
        opamp.estimate(mirrored_plan(plan), mirror_world(condition, heavy))


@pytest.fixture(scope="module")
def mirrored(conditions):
    # In this made-up kit the first stage reaches 45.2 dB where a 60 dB row would need 45.6 dB, so the
    # row is set at 55 dB.
    world = {key: mirror_world(condition) for key, condition in conditions.items()}
    return world, opamp.design(world, target(55.0), 4.0, LENGTHS_UM)


def test_a_pmos_pair_with_a_class_a_source_is_sized(mirrored):
    world, plan = mirrored
    assert plan.devices["M1"].kind == "pfet" and plan.devices["M3"].kind == "nfet"
    assert plan.devices["M6"].kind == "nfet" and plan.devices["M7"].kind == "pfet"

    # M7 carries the largest drive at the sizing corner and M6's least current
    drive = max(condition.load.drive_a for (corner, _), condition in world.items() if corner == "ss_hot")
    assert plan.devices["M7"].fingers * BUFFER.unit_current_a >= drive + BUFFER.output_sink_a
    assert (plan.devices["M7"].fingers - 1) * BUFFER.unit_current_a < drive + BUFFER.output_sink_a
    for condition in world.values():
        result, loop = opamp.predict(plan, condition)
        assert not result.warnings
        assert loop.phase_margin_deg >= 65.0
        assert result.supply_a < 1.5e-3


def test_a_class_a_ceiling_bounds_the_drive_current(mirrored):
    world, plan = mirrored
    bare = {key: replace(condition, load=None) for key, condition in world.items()}
    ceiling = opamp.diode_ceiling(bare, 4.0, 1.5e-3)
    assert ceiling.drive_dbm == 10.0
    assert ceiling.point[0] == "ff_cold"
    # The most fingers the row allows M7 at ff_cold, less M6's least current, at the ss_hot unit current
    assert 0.5e-3 < ceiling.current_a < 1.5e-3
