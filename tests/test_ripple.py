import copy
import json
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from ardent_sizer import buffer, model, opamp, ripple, sizing, spice
from ardent_sizer.errors import SizerError
from ardent_sizer.spec import load_spec
from conftest import CASES, LIMITS, REFERENCE, ROOT, corner_header, drawn_cells

STUDY = ROOT / "signoff" / "imd3_study.toml"
CHOICE = sizing.Choice(REFERENCE.anode_count, REFERENCE.rb_segments, REFERENCE.cb_units)
CARRIER_HZ, RIPPLE_HZ, STEP_S = 2.4e9, 1e6, 5e-12


@pytest.fixture(scope="module")
def evaluator(kit):
    spec = load_spec(ROOT / "spec" / "sky130.toml")
    limits = sizing.load_limits(LIMITS, STUDY)
    return sizing.ModelEvaluator(kit, sizing.steps_of(spec, kit), limits, spec.frequency_ghz * 1e9)


# SIDEBAND FROM SLOPE AND SUPPLY GAIN

def test_sideband_of_a_known_modulation():
    # 1 Np/V on 0.25 V of BIAS per volt of VDDA, 10 mV peak: 1.25e-3 at each side
    assert ripple.sideband_dbc(1.0, 0.25, 10e-3) == pytest.approx(20 * math.log10(1.25e-3))


def test_a_phase_slope_alone_makes_the_same_sideband():
    assert ripple.sideband_dbc(1j, 0.25, 10e-3) == pytest.approx(ripple.sideband_dbc(1.0, 0.25, 10e-3))


def test_no_slope_gives_no_sideband():
    assert ripple.sideband_dbc(0.0, 0.25, 10e-3) == -math.inf


def test_a_network_whose_gain_ignores_bias_has_no_sideband(evaluator):
    network = replace(evaluator.network(CHOICE, "tt", 1.5), branches=())
    slope = ripple.sensitivity(network, model.LOW_DBM)
    assert slope == 0
    assert ripple.sideband_dbc(slope, 0.25) == -math.inf


@pytest.mark.parametrize("slope, gain, ripple_v", [(math.nan, 0.25, 0.01), (1.0, complex(math.inf, 0), 0.01),
                                                   (1.0, 0.25, 0.0), (1.0, 0.25, -0.01)])
def test_a_garbled_input_to_the_sideband_fails(slope, gain, ripple_v):
    with pytest.raises(SizerError):
        ripple.sideband_dbc(slope, gain, ripple_v)


def test_sensitivity_falls_with_bias_at_small_drive(evaluator):
    # More BIAS, more diode current and a lower shunt resistance, so less gain
    slope = ripple.sensitivity(evaluator.network(CHOICE, "tt", 1.5), model.LOW_DBM)
    assert slope.real < 0


def test_sensitivity_with_no_step_fails(evaluator):
    with pytest.raises(SizerError, match="step"):
        ripple.sensitivity(evaluator.network(CHOICE, "tt", 1.5), model.LOW_DBM, step_v=0.0)


# WORST POINT

def points_of(slopes, gain=0.25):
    return {name: {"sideband_dbc": {"-20 dBm": {"1 MHz": ripple.sideband_dbc(slope, gain)}}}
            for name, slope in slopes.items()}


@pytest.mark.parametrize("slopes", [{"tt at VREF 1.5 V": -0.14, "ss_hot at VREF 1.5 V": -0.09},
                                    {"ss_hot at VREF 1.5 V": -0.09, "tt at VREF 1.5 V": -0.14}])
def test_worst_is_the_greatest_sideband_in_either_order(slopes):
    found = ripple.worst(points_of(slopes))["-20 dBm"]["1 MHz"]
    assert found["point"] == "tt at VREF 1.5 V"
    assert found["sideband_dbc"] == pytest.approx(ripple.sideband_dbc(-0.14, 0.25))


def test_worst_keeps_a_point_with_no_sideband_below_the_others():
    found = ripple.worst(points_of({"a": 0.0, "b": -0.09}))["-20 dBm"]["1 MHz"]
    assert found["point"] == "b"


@pytest.mark.parametrize("points, message", [({}, "no point"),
                                             ({"a": {"sideband_dbc": {"-20 dBm": {"1 MHz": "loud"}}}}, "not a number"),
                                             ({"a": {"sideband_dbc": {"-20 dBm": {"1 MHz": math.nan}}}}, "not a number")])
def test_worst_of_a_garbled_table_fails(points, message):
    with pytest.raises(SizerError, match=message):
        ripple.worst(points)


def test_worst_of_a_first_point_without_a_table_fails():
    with pytest.raises(SizerError, match="a: no table of sidebands"):
        ripple.worst({"a": {"slope": {}}, "b": points_of({"b": -0.09})["b"]})


def test_worst_of_a_point_without_the_frequency_fails():
    points = points_of({"a": -0.14, "b": -0.09})
    del points["b"]["sideband_dbc"]["-20 dBm"]["1 MHz"]
    with pytest.raises(SizerError, match="b: no sideband"):
        ripple.worst(points)


# SUPPLY TRANSFER AND SLOPE AGAINST NGSPICE

@pytest.fixture(scope="module")
def condition(kit, evaluator, sky130_tables):
    spec = load_spec(ROOT / "spec" / "sky130.toml")
    conditions = sizing.buffer_conditions(spec, kit, evaluator, CHOICE, evaluator.limits, sky130_tables)
    return conditions[("tt", 1.5)]


@pytest.fixture(scope="module")
def plan():
    return buffer.plan_from(json.loads((CASES / "buffer_plan.json").read_text()))


def test_supply_transfer_meets_the_psrr_bench(kit, plan, condition, tmp_path):
    folder = drawn_cells(kit, plan, tmp_path / "cells")
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    found = spice.run_bench(ROOT / "benches" / "psrr.sp", header, folder / "predistorter.spice", tmp_path / "psrr",
                            ["psrr_dc_db", "psrr_1mhz_db"])
    # At DC the supply's path is a difference of mismatched terms, which the ripple table does not use
    bias, _ = opamp.supply_transfer(plan, condition, opamp.estimate(plan, condition), (1e6,))
    assert -20 * math.log10(abs(bias[0])) == pytest.approx(found["psrr_1mhz_db"], abs=0.5)


def test_slope_against_bias_meets_the_ac_bench(kit, netlist, evaluator, tmp_path):
    # The .ac gain at VREF 1.4 V and 1.6 V against the model's slope over the same step
    gains = {}
    for vref in (1.4, 1.6):
        header = corner_header(kit, "tt", vref, tmp_path / f"header_{vref}.spice")
        gains[vref] = -spice.run_bench(ROOT / "benches" / "sparam.sp", header, netlist, tmp_path / f"ac_{vref}",
                                       ["il_db"])["il_db"]
    found = (gains[1.6] - gains[1.4]) / 0.2
    slope = ripple.sensitivity(evaluator.network(CHOICE, "tt", 1.5), model.LOW_DBM, step_v=0.1)
    assert slope.real * 20 / math.log(10) == pytest.approx(found, rel=0.1)


# MEASUREMENT

def modulated(slope, bias_peak, drive=0.1, periods=3, bias_phase=0.3):
    """A carrier whose complex gain moves as exp(slope v(BIAS)), with BIAS and VDDA rippling at 1 MHz."""
    samples = int(round(periods / RIPPLE_HZ / STEP_S))
    time_s = (np.arange(samples) + 1) * STEP_S
    bias = bias_peak * np.cos(2 * np.pi * RIPPLE_HZ * time_s + bias_phase)
    output = np.real(drive * np.exp(slope * bias) * np.exp(2j * np.pi * CARRIER_HZ * time_s))
    supply = 10e-3 * np.sin(2 * np.pi * RIPPLE_HZ * time_s)
    return {"time": time_s, ripple.OUTPUT: output, ripple.BIAS: 1.5 + bias, ripple.SUPPLY: 1.8 + supply}


def window(vectors, start_s=0.0):
    return ripple.window_figures(vectors, start_s, 1 / RIPPLE_HZ, STEP_S, CARRIER_HZ, RIPPLE_HZ,
                                 ripple.OUTPUT, ripple.BIAS, ripple.SUPPLY)


@pytest.mark.parametrize("slope", [-0.14 + 0.023j, 0.14 + 0.023j, -0.14 - 0.023j])
def test_window_gives_the_sideband_and_slope_of_a_known_modulation(slope):
    found = window(modulated(slope, 2.6e-3))
    expected = ripple.sideband_dbc(slope, 2.6e-3 / 10e-3, 10e-3)
    assert found["upper_dbc"] == pytest.approx(expected, abs=0.01)
    assert found["lower_dbc"] == pytest.approx(expected, abs=0.01)
    assert found["psrr_db"] == pytest.approx(-20 * math.log10(0.26), abs=1e-6)
    assert found["db_per_v"] == pytest.approx(slope.real * 20 / math.log(10), rel=1e-3)
    assert found["deg_per_v"] == pytest.approx(math.degrees(slope.imag), rel=1e-3)


def test_a_window_off_whole_periods_fails():
    vectors = modulated(-0.14, 2.6e-3)
    with pytest.raises(SizerError, match="whole number of periods"):
        ripple.window_figures(vectors, 0.0, 1 / RIPPLE_HZ, STEP_S, CARRIER_HZ, 1.1e6, ripple.OUTPUT, ripple.BIAS,
                              ripple.SUPPLY)


def test_a_window_past_the_run_fails():
    with pytest.raises(SizerError, match="no 200000 samples"):
        window(modulated(-0.14, 2.6e-3, periods=1), start_s=0.5e-6)


def test_a_run_off_its_grid_fails():
    vectors = modulated(-0.14, 2.6e-3)
    vectors["time"] = vectors["time"].copy()
    vectors["time"][1000] += STEP_S / 2
    with pytest.raises(SizerError, match="grid"):
        window(vectors)


def test_a_run_without_the_bias_vector_fails():
    vectors = modulated(-0.14, 2.6e-3)
    del vectors[ripple.BIAS]
    with pytest.raises(SizerError, match="saved no"):
        window(vectors)


def test_a_run_without_ripple_fails():
    vectors = modulated(-0.14, 0.0)
    vectors[ripple.SUPPLY] = np.full_like(vectors["time"], 1.8)
    with pytest.raises(SizerError, match="no carrier or no ripple"):
        window(vectors)


def settled_windows(upper_step_db):
    first = {"upper_dbc": -74.0, "lower_dbc": -74.1, "psrr_db": 11.0, "db_per_v": -1.2, "deg_per_v": 1.3}
    return [first, {**first, "upper_dbc": -74.0 + upper_step_db}]


def test_two_windows_within_the_settling_bound_pass():
    assert ripple.measured(settled_windows(0.099))["sideband_dbc"] == pytest.approx(-73.901)


@pytest.mark.parametrize("step", [0.101, -0.101])
def test_two_windows_just_past_the_settling_bound_fail(step):
    with pytest.raises(SizerError, match="unsettled"):
        ripple.measured(settled_windows(step))


def test_one_window_alone_fails():
    with pytest.raises(SizerError, match="two windows"):
        ripple.measured(settled_windows(0.0)[:1])


# AGREEMENT

PREDICTED = {"sideband_dbc": -74.6, "db_per_v": -1.2}


@pytest.mark.parametrize("found, good", [(-73.61, True), (-75.59, True), (-73.59, False), (-75.61, False)])
def test_agreement_just_inside_and_just_past_one_db(found, good):
    assert ripple.agrees(PREDICTED, {"sideband_dbc": found, "db_per_v": -1.2})[0] is good


def test_a_slope_of_the_other_sign_fails_at_the_same_sideband():
    assert ripple.agrees(PREDICTED, {"sideband_dbc": -74.6, "db_per_v": +1.2})[0] is False


def test_twice_the_ripple_fails():
    assert ripple.agrees(PREDICTED, {"sideband_dbc": -74.6 + 20 * math.log10(2), "db_per_v": -1.2})[0] is False


# RAW FILES

def raw_bytes(vectors, flags="real", points=None, names=None):
    names = names or list(vectors)
    columns = np.column_stack([vectors[name] for name in names])
    header = ["Title: * ripple", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(columns)}",
              "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    return ("\n".join(header) + "\nBinary:\n").encode() + columns.astype("<f8").tobytes()


def test_raw_file_reads_back(tmp_path):
    vectors = modulated(-0.14, 2.6e-3, periods=1)
    path = tmp_path / "ripple_-20"
    path.write_bytes(raw_bytes(vectors))
    found = ripple.read_raw(path)
    assert list(found) == list(vectors)
    assert np.array_equal(found[ripple.OUTPUT], vectors[ripple.OUTPUT])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no 'Binary:' section"),
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not a real plot"),
    (lambda data: data.replace(b"No. Points:", b"Points:"), "no counts"),
    (lambda data: data.replace(b"\t0\ttime\ttime", b"\t0\tstep\ttime"), "none is time"),
])
def test_a_garbled_raw_file_fails(tmp_path, change, message):
    path = tmp_path / "ripple_-20"
    path.write_bytes(change(raw_bytes(modulated(-0.14, 2.6e-3, periods=1))))
    with pytest.raises(SizerError, match=message):
        ripple.read_raw(path)


def test_a_raw_file_with_a_value_that_is_not_finite_fails(tmp_path):
    vectors = modulated(-0.14, 2.6e-3, periods=1)
    vectors[ripple.OUTPUT][7] = math.nan
    path = tmp_path / "ripple_-20"
    path.write_bytes(raw_bytes(vectors))
    with pytest.raises(SizerError, match="not finite"):
        ripple.read_raw(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(SizerError, match="missing raw file"):
        ripple.read_raw(tmp_path / "ripple_-20")


DECK = {"carrier_hz": CARRIER_HZ, "ripple_hz": RIPPLE_HZ, "ripple_v": 10e-3, "step_s": STEP_S, "settle_s": 0.0,
        "window_s": 1 / RIPPLE_HZ, "windows": 2.0, "low_dbm": -20.0, "high_dbm": 10.0, "tones": 2.0}


def write_runs(folder, slopes):
    for drive, slope in slopes.items():
        ripple.raw_path(folder, drive).write_bytes(raw_bytes(modulated(slope, 2.6e-3, periods=2)))


def test_run_figures_of_both_tones(tmp_path):
    write_runs(tmp_path, {-20.0: -0.14, 10.0: -0.012})
    found = ripple.run_figures(DECK, tmp_path)
    assert found["-20 dBm"]["db_per_v"] == pytest.approx(-0.14 * 20 / math.log(10), rel=1e-3)
    assert found["+10 dBm"]["db_per_v"] == pytest.approx(-0.012 * 20 / math.log(10), rel=1e-3)


@pytest.mark.parametrize("change, message", [({"tones": 1.0}, "ran 1 tones"), ({"window_s": None}, "printed no")])
def test_a_deck_that_printed_too_little_fails(tmp_path, change, message):
    write_runs(tmp_path, {-20.0: -0.14, 10.0: -0.012})
    deck = {key: value for key, value in {**DECK, **change}.items() if value is not None}
    with pytest.raises(SizerError, match=message):
        ripple.run_figures(deck, tmp_path)


def test_a_tone_without_its_raw_file_fails(tmp_path):
    write_runs(tmp_path, {-20.0: -0.14})
    with pytest.raises(SizerError, match="missing raw file"):
        ripple.run_figures(DECK, tmp_path)


# COMPARISON AND TABLE

def record_of(sideband_low=-74.6, slope_low=-1.2):
    figures = {"psrr_db": {"1 MHz": 11.6}, "anode_db": {"1 MHz": -26.3},
               "slope": {"-20 dBm": {"db_per_v": slope_low, "deg_per_v": 1.3},
                         "+10 dBm": {"db_per_v": -0.1, "deg_per_v": 0.1}},
               "sideband_dbc": {"-20 dBm": {"1 MHz": sideband_low}, "+10 dBm": {"1 MHz": -95.9}}}
    points = {"tt at VREF 1.5 V": figures}
    return {"ripple_v": 10e-3, "points": points, "worst": ripple.worst(points)}


def run_of(low_dbc, high_dbc, low_slope=-1.2):
    return {"-20 dBm": {"sideband_dbc": low_dbc, "db_per_v": low_slope},
            "+10 dBm": {"sideband_dbc": high_dbc, "db_per_v": -0.1}}


def test_the_check_holds_at_small_drive_and_only_states_large_drive():
    rows, held = ripple.compared(record_of(), "tt at VREF 1.5 V", run_of(-74.3, -91.0), 1e6, 10e-3)
    assert held
    assert [row["agrees"] for row in rows] == [True, False]


def test_the_check_fails_at_small_drive_past_one_db():
    _, held = ripple.compared(record_of(), "tt at VREF 1.5 V", run_of(-73.5, -95.9), 1e6, 10e-3)
    assert not held


def test_the_check_of_an_unknown_point_fails():
    with pytest.raises(SizerError, match="no point"):
        ripple.compared(record_of(), "ss_hot at VREF 1.5 V", run_of(-74.3, -95.9), 1e6, 10e-3)


def test_the_check_of_another_ripple_fails():
    with pytest.raises(SizerError, match="ripple"):
        ripple.compared(record_of(), "tt at VREF 1.5 V", run_of(-74.3, -95.9), 1e6, 20e-3)


def test_the_check_at_a_frequency_without_prediction_fails():
    with pytest.raises(SizerError, match="no figure"):
        ripple.compared(record_of(), "tt at VREF 1.5 V", run_of(-74.3, -95.9), 1e7, 10e-3)


@pytest.mark.parametrize("change", [lambda record: record["points"]["tt at VREF 1.5 V"].pop("slope"),
                                    lambda record: record.pop("ripple_v"),
                                    lambda record: record.pop("worst"),
                                    lambda record: record["points"].clear()])
def test_table_of_a_garbled_prediction_fails(change):
    record = record_of()
    change(record)
    with pytest.raises(SizerError, match="garbled"):
        ripple.summary(record)


# COMMAND LINE

def command(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ardent_sizer", *arguments], cwd=cwd, capture_output=True,
                          text=True, env=dict(os.environ), timeout=120)


def sizes_with(tmp_path, ripple_record):
    sizes = {"anode_um": 10.0} if ripple_record is None else {"anode_um": 10.0, "ripple": ripple_record}
    (tmp_path / "sizes.json").write_text(json.dumps(sizes))
    return tmp_path


def test_the_command_prints_the_prediction(tmp_path):
    done = command("ripple", "sky130", "--out", str(sizes_with(tmp_path, record_of())))
    assert done.returncode == 0, done.stderr
    assert "tt at VREF 1.5 V  -20 dBm" in done.stdout
    assert "worst at -20 dBm: -74.6 dBc at 1 MHz (tt at VREF 1.5 V)" in done.stdout


@pytest.mark.parametrize("record, message", [(None, "no ripple prediction"), ({"points": {}}, "garbled")])
def test_the_command_without_a_whole_prediction_fails(tmp_path, record, message):
    done = command("ripple", "sky130", "--out", str(sizes_with(tmp_path, copy.deepcopy(record))))
    assert done.returncode == 2
    assert message in done.stderr


def test_the_command_without_sizes_fails(tmp_path):
    done = command("ripple", "sky130", "--out", str(tmp_path))
    assert done.returncode == 2
    assert "missing" in done.stderr


@pytest.mark.parametrize("points", ["tt", "tt:high", " "])
def test_the_check_with_garbled_points_fails(tmp_path, points):
    done = command("ripple", "sky130", "--out", str(sizes_with(tmp_path, record_of())), "--check",
                   str(tmp_path / "predistorter.spice"), "--points", points)
    assert done.returncode == 2
    assert "--points" in done.stderr
