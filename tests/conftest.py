from pathlib import Path

import pytest

from ardent_sizer import network, schematic
from ardent_sizer.kits import get_kit
from ardent_sizer.spec import load_spec, locked_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "predistorter_sky130.limits.toml"


def schematic_netlist(kit, spec_path, folder):
    """pd_network of a specification, written and netlisted by xschem."""
    plan = network.drawn(load_spec(spec_path), kit)
    cells = network.schematic(plan, kit)
    symbols = {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}
    sch, _ = schematic.write_schematic(cells, symbols, folder)
    return schematic.netlist(sch, kit, folder / "pd_network.spice")


def corner_header(kit, corner_name, vref, path):
    """Model includes and parameters of one locked corner, as signoff's header gives them."""
    path = Path(path)
    path.write_text(kit.bench_header(locked_corners(LIMITS)[corner_name], vref))
    return path


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130")


@pytest.fixture(scope="session")
def netlist(kit, tmp_path_factory):
    return schematic_netlist(kit, ROOT / "spec" / "sky130.toml", tmp_path_factory.mktemp("network"))


@pytest.fixture(scope="session")
def ten_anode_netlist(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ten_anodes")
    spec = folder / "spec.toml"
    text = (ROOT / "spec" / "sky130.toml").read_text()
    assert "anode_count = 1\n" in text
    spec.write_text(text.replace("anode_count = 1\n", "anode_count = 10\n"))
    return schematic_netlist(kit, spec, folder)
