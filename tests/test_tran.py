import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, REFERENCE, ROOT, corner_header, schematic_netlist
from ardent_sizer import SizerError, spice
from ardent_sizer.sizing import Sizes

BENCH = ROOT / "benches" / "tran.sp"
FIGURES = ["expansion_db", "phase_dev_deg"]
TRACE = ["low_gain_db", "high_gain_db", "low_windows", "high_windows", "low_change_db", "high_change_db"]

# Three anodes with 6 kOhm is what the sizer picked when these tests were written, and the
# rb_16k fault, since replaced by added_rb_segments, drew Rb as eight segments on the sizer's pick.
NETWORKS = {
    "one_anode_4k": REFERENCE,
    "one_anode_16k": Sizes(anode_count=1, rb_segments=8, cb_units=4),
    "three_anodes_6k": Sizes(anode_count=3, rb_segments=3, cb_units=4),
    "three_anodes_16k": Sizes(anode_count=3, rb_segments=8, cb_units=4),
}


def bench_with(folder, **params):
    """A copy of the tran bench with some .param values replaced."""
    text = BENCH.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^(\.param {name} = )\S+", lambda match: f"{match.group(1)}{value}", text, flags=re.M)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tran.sp"
    path.write_text(text)
    shutil.copy(BENCH.parent / "single_tone.inc", folder)
    return path


def tran(bench, corner, netlist, folder, kit, names=FIGURES + TRACE):
    header = corner_header(kit, corner, 1.5, folder.parent / f"{folder.name}_header.spice")
    return spice.run_bench(bench, header, netlist, folder, names, timeout_s=120)


@pytest.fixture(scope="session")
def network_netlist(kit, tmp_path_factory):
    built = {}

    def netlist_of(name):
        if name not in built:
            built[name] = schematic_netlist(kit, ROOT / "spec" / "sky130.toml", tmp_path_factory.mktemp(name),
                                            NETWORKS[name])
        return built[name]
    return netlist_of


@pytest.fixture(scope="module")
def nominal_tt(kit, netlist, tmp_path_factory):
    return tran(BENCH, "tt", netlist, tmp_path_factory.mktemp("tran") / "tt", kit)


# FIGURES
def test_expansion_at_tt_matches_the_study(nominal_tt):
    # The anode recovery study gave 0.803 dB for the same network, tt and VREF.
    assert nominal_tt["expansion_db"] == pytest.approx(0.803, abs=0.03)
    assert nominal_tt["high_gain_db"] - nominal_tt["low_gain_db"] == pytest.approx(nominal_tt["expansion_db"], abs=1e-5)
    assert -180 < nominal_tt["phase_dev_deg"] <= 180


def test_phase_deviation_is_wrapped_across_180_degrees(tmp_path, kit):
    # The gain turns from +170.04 to -149.66 degrees, so the plain difference is -319.7 degrees.
    values = tran(BENCH, "tt", CASES / "turning_network.spice", tmp_path / "run", kit)
    gains = []
    for dbm in (-20, 10):
        emf = 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))
        gains.append(-np.exp(-1j * np.radians(10)) - 1j * 0.25 * 0.75 * emf ** 2)
    assert values["phase_dev_deg"] == pytest.approx(np.degrees(np.angle(gains[1] / gains[0])), abs=0.1)
    assert values["phase_dev_deg"] == pytest.approx(40.3, abs=0.1)
    assert values["expansion_db"] == pytest.approx(20 * np.log10(abs(gains[1] / gains[0])), abs=0.01)


def test_bench_command_prints_both_figures(tmp_path, kit, netlist):
    header = corner_header(kit, "ss_hot", 1.5, tmp_path / "header.spice")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, "-m", "ardent_sizer", "bench", str(BENCH), *FIGURES, "--anode-balance",
                             "--timeout-s", "60"], cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    assert result.returncode == 0, result.stderr
    values = spice.figures(result.stdout)
    assert list(values) == FIGURES
    assert values["expansion_db"] > 0.5


# SETTLE RULE
def test_the_first_agreeing_pair_is_taken(nominal_tt):
    # At -20 dBm the first window holds the start of the tone, so the first pair disagrees.
    assert nominal_tt["low_windows"] == 3
    assert nominal_tt["high_windows"] == 3
    assert nominal_tt["low_change_db"] <= 0.01
    assert nominal_tt["high_change_db"] <= 0.01


@pytest.mark.parametrize("scale, windows", [(1.02, 3), (0.98, 4)], ids=["just_inside", "just_outside"])
def test_a_pair_just_past_the_tolerance_is_refused(tmp_path, kit, netlist, nominal_tt, scale, windows):
    change = nominal_tt["high_change_db"]
    assert nominal_tt["low_change_db"] < 0.9 * change
    bench = bench_with(tmp_path, settled_db=f"{scale * change:.6g}")
    values = tran(bench, "tt", netlist, tmp_path / "run", kit)
    assert values["high_windows"] == windows
    assert values["low_windows"] == 3


@pytest.mark.parametrize("count, settles", [(3, True), (2, False)], ids=["enough_windows", "one_window_short"])
def test_the_window_count_bounds_the_run(tmp_path, kit, netlist, count, settles):
    bench = bench_with(tmp_path, windows=count)
    if settles:
        assert tran(bench, "tt", netlist, tmp_path / "run", kit)["expansion_db"] > 0.5
    else:
        with pytest.raises(SizerError, match="printed no expansion_db"):
            tran(bench, "tt", netlist, tmp_path / "run", kit)
        assert "unsettled: the -20 dBm tone" in (tmp_path / "run" / "run.log").read_text()


def test_a_network_that_cannot_settle_prints_no_figure(tmp_path, kit):
    # Cb of 5 nF leaves the anode falling through all 40 windows at +10 dBm.
    with pytest.raises(SizerError, match="printed no expansion_db"):
        tran(BENCH, "tt", CASES / "slow_anode.spice", tmp_path / "run", kit)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "unsettled: the 10 dBm tone" in log
    assert spice.figures(log)["high_windows"] == 40
    assert spice.figures(log)["high_change_db"] > 0.01


def test_a_window_of_part_periods_fails(tmp_path, kit, netlist):
    bench = bench_with(tmp_path, window="{47.5/carrier}")
    with pytest.raises(SizerError, match="error: the window of .* is not whole steps and whole carrier periods"):
        tran(bench, "tt", netlist, tmp_path / "run", kit)


# WEAKNESS OF THE RULE
# Two windows can agree while the anode still drifts. The figure at the first agreeing pair is
# held to a run of 30 windows that takes the last one.
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("network", list(NETWORKS))
def test_the_first_agreeing_pair_is_near_the_settled_figure(tmp_path, kit, network_netlist, network, corner):
    netlist = network_netlist(network)
    first = tran(BENCH, corner, netlist, tmp_path / "first", kit)
    settled = tran(bench_with(tmp_path / "long", windows=30, settled_db=-1), corner, netlist, tmp_path / "settled",
                   kit, names=TRACE)
    assert settled["high_windows"] == 30
    error = first["expansion_db"] - (settled["high_gain_db"] - settled["low_gain_db"])
    print(f"{network} {corner}: {first['expansion_db']:.4f} dB after {first['low_windows']:.0f} and "
          f"{first['high_windows']:.0f} windows, {error:+.4f} dB against the settled run")
    assert abs(error) <= (0.05 if network.endswith("16k") else 0.02)
