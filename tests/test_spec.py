import os
import subprocess
import sys
from pathlib import Path

import pytest

from ardent_sizer import SizerError
from ardent_sizer.kits import get_kit
from ardent_sizer.kits.sky130 import Sky130
from ardent_sizer.spec import NETWORK_FIELDS, load_spec, locked_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULT = ROOT / "spec" / "sky130.toml"


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "ardent_sizer", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=300)


def one_line_error(result):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ardent-sizer: error: ")
    return lines[0]


def with_network_value(tmp_path, key, value):
    text = DEFAULT.read_text()
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line
             for line in text.splitlines()]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# DEFAULT SPECIFICATION
def test_default_spec_loads():
    spec = load_spec(DEFAULT)
    assert spec.kit == "sky130"
    assert spec.network.anode_um == 10.0
    assert spec.network.cb_unit_pf == 1.85
    assert spec.target_expansion_db == 0.7
    assert spec.vref_v == (0.9, 1.5)


# GARBLED AND MISSING INPUT
def test_garbled_spec_fails_in_one_line():
    line = one_line_error(run_cli("build", "sky130", "--spec", str(CASES / "garbled.toml"),
                                  "--out", "build/test_garbled"))
    assert "not valid TOML" in line


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SizerError, match="cannot read"):
        load_spec(tmp_path / "absent.toml")


def test_missing_network_key_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(line for line in DEFAULT.read_text().splitlines()
                              if not line.startswith("rb_segment_ohm")))
    with pytest.raises(SizerError, match="missing key 'rb_segment_ohm'"):
        load_spec(path)


def test_text_for_number_fails(tmp_path):
    with pytest.raises(SizerError, match="must be a number"):
        load_spec(with_network_value(tmp_path, "cb_unit_pf", '"1.85"'))


def test_fraction_for_count_fails(tmp_path):
    with pytest.raises(SizerError, match="whole number"):
        load_spec(with_network_value(tmp_path, "max_cb_units", "4.5"))


@pytest.mark.parametrize("key", sorted(NETWORK_FIELDS))
def test_value_just_past_each_range_fails(tmp_path, key):
    kind, low, high = NETWORK_FIELDS[key]
    step = 1 if kind is int else 1e-6 * max(abs(low), abs(high))
    for value in (low - step, high + step):
        with pytest.raises(SizerError, match="lies outside"):
            load_spec(with_network_value(tmp_path, key, value))
    for value in (low, high):
        load_spec(with_network_value(tmp_path, key, value))


def test_falling_vref_pair_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(DEFAULT.read_text().replace("vref_v = [0.9, 1.5]", "vref_v = [1.5, 0.9]"))
    with pytest.raises(SizerError, match="must rise"):
        load_spec(path)


# KIT
def test_unknown_kit_fails():
    with pytest.raises(SizerError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_unknown_kit_fails_at_the_command_line():
    line = one_line_error(run_cli("build", "nokit", "--out", "build/test_nokit"))
    assert "unknown kit 'nokit'" in line


def test_spec_naming_another_kit_fails():
    line = one_line_error(run_cli("build", "sky130", "--spec", str(CASES / "nokit.toml"),
                                  "--out", "build/test_nokit"))
    assert "names kit 'nokit'" in line


def test_missing_model_file_fails(tmp_path):
    kit_files = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    copy = tmp_path / "sky130A" / "libs.tech"
    for folder in ("klayout", "magic", "xschem"):
        (copy / folder).mkdir(parents=True)
        (copy / folder).rmdir()
        (copy / folder).symlink_to(kit_files / folder)
    (copy / "combined").mkdir()
    with pytest.raises(SizerError, match="missing kit model library"):
        Sky130(tmp_path)

    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    line = one_line_error(run_cli("build", "sky130", "--out", str(tmp_path / "build"), env=env))
    assert "missing kit model library" in line


# CARRIER FREQUENCY
@pytest.mark.parametrize("value", [0.24, 4.8, 2.4001])
def test_a_carrier_other_than_2p4_ghz_is_refused(tmp_path, value):
    path = tmp_path / "spec.toml"
    path.write_text(DEFAULT.read_text().replace("frequency_ghz = 2.4", f"frequency_ghz = {value}"))
    with pytest.raises(SizerError, match="made for 2.4 GHz only"):
        load_spec(path)


def test_a_carrier_other_than_2p4_ghz_fails_at_the_command_line(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(DEFAULT.read_text().replace("frequency_ghz = 2.4", "frequency_ghz = 4.8"))
    line = one_line_error(run_cli("build", "sky130", "--spec", str(path), "--out", str(tmp_path / "out")))
    assert "'frequency_ghz' = 4.8" in line
    assert not (tmp_path / "out").exists()


def test_the_2p4_ghz_carrier_is_taken(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(DEFAULT.read_text().replace("frequency_ghz = 2.4", "frequency_ghz = 2.40"))
    assert load_spec(path).frequency_ghz == 2.4


# LOCKED CORNERS
def test_locked_corners_are_read_by_name():
    corners = locked_corners(ROOT / "signoff" / "predistorter_sky130.limits.toml")
    assert sorted(corners) == ["ff_cold", "ss_hot", "tt"]
    header = get_kit("sky130").bench_header(corners["ss_hot"], 1.5)
    assert header.startswith("* ss_hot vref=1.5\n")
    assert ".temp 125\n" in header
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert header.endswith(".param vdd=1.71 vref=1.5\n")


def test_garbled_missing_or_cornerless_limits_fail(tmp_path):
    with pytest.raises(SizerError, match="not valid TOML"):
        locked_corners(CASES / "garbled.toml")
    with pytest.raises(SizerError, match="cannot read the limits"):
        locked_corners(tmp_path / "absent.toml")
    with pytest.raises(SizerError, match=r"no \[\[corner\]\]"):
        locked_corners(CASES / "nokit.toml")
