import re
from dataclasses import replace
from pathlib import Path

import pytest

from ardent_sizer import SizerError, network, schematic
from ardent_sizer.kits import get_kit
from ardent_sizer.spec import load_spec
from conftest import REFERENCE

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "spec" / "sky130.toml")


@pytest.fixture(scope="module")
def netlist_text(kit, spec, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pd_network")
    plan = network.drawn(spec, REFERENCE, kit)
    cells = network.schematic(plan, kit)
    symbols = {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}
    sch, _ = schematic.write_schematic(cells, symbols, folder)
    return schematic.netlist(sch, kit, folder / "pd_network.spice").read_text()


def devices(text, model):
    return [line.split() for line in text.splitlines() if f" {model} " in f" {line} "]


def value(fields, key):
    for field in fields:
        if field.lower().startswith(key.lower() + "="):
            return float(field.split("=", 1)[1])
    raise AssertionError(f"no {key} in {fields}")


# DRAWN VALUES
def test_ports_in_order(netlist_text):
    assert re.search(r"^\.subckt pd_network RFIN RFOUT BIAS VSS$", netlist_text, re.M)


def test_cb_units_add_to_the_spec(kit, netlist_text):
    for bottom in ("RFIN", "RFOUT"):
        units = [fields for fields in devices(netlist_text, "sky130_fd_pr__cap_mim_m3_1")
                 if fields[1:3] == ["A", bottom]]
        assert len(units) == 4
        total = sum(kit.mim.farads(value(f, "W"), value(f, "L")) for f in units)
        # 4 x 2 fF/um^2 x (30.26 + 0.15)^2 um^2
        assert total == pytest.approx(4 * 2e-15 * 30.41 ** 2, rel=1e-9)
        assert total == pytest.approx(7.4e-12, rel=1e-3)


def test_cdec_units_add_to_the_spec(kit, netlist_text):
    units = [fields for fields in devices(netlist_text, "sky130_fd_pr__cap_mim_m3_1")
             if fields[1:3] == ["BIAS", "VSS"]]
    assert len(units) == 2
    total = sum(kit.mim.farads(value(f, "W"), value(f, "L")) for f in units)
    assert total == pytest.approx(3.6e-12, rel=1e-3)


def test_diode_in_kit_units(netlist_text):
    # The card takes um^2 and um; ngspice leaves area and pj as written.
    (diode,) = devices(netlist_text, "sky130_fd_pr__diode_pd2nw_05v5")
    assert diode[1:3] == ["A", "VSS"]
    assert value(diode, "area") == 100
    assert value(diode, "perim") == 40


def test_rb_string_adds_to_the_spec(kit, netlist_text):
    segments = devices(netlist_text, "sky130_fd_pr__res_high_po_0p69")
    assert len(segments) == 2
    ends = {net for fields in segments for net in fields[1:3]}
    assert {"A", "BIAS"} <= ends
    assert all(fields[3] == "VSS" for fields in segments)
    total = sum(kit.res_high_po.ohms(0.69, value(f, "L")) for f in segments)
    assert total == pytest.approx(4000, rel=2e-3)


# LIMITS
def test_rb_too_short_to_draw_fails(kit, spec):
    short = replace(spec, network=replace(spec.network, rb_segment_ohm=150.0))
    with pytest.raises(SizerError, match="leaves no body"):
        network.drawn(short, REFERENCE, kit)


def test_unconnected_symbol_pin_fails(kit, tmp_path):
    cells = schematic.Schematic("broken", [("A", "inout")])
    symbol = "sky130_fd_pr/diode.sym"
    cells.instances.append(schematic.Instance(symbol, "D1", {"d0": "A"}))
    with pytest.raises(SizerError, match="leaves pin d1 unconnected"):
        schematic.write_schematic(cells, {symbol: kit.xschem_lib / symbol}, tmp_path)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(SizerError, match="missing xschem symbol"):
        schematic.symbol_pins(tmp_path / "absent.sym")
