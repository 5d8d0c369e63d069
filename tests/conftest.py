from pathlib import Path

import pytest

from ardent_sizer import network, schematic
from ardent_sizer.kits import get_kit
from ardent_sizer.sizing import Sizes
from ardent_sizer.spec import load_spec, locked_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "predistorter_sky130.limits.toml"

# The plan's starting point (one 10 um anode, 4 kOhm, 7.4 pF), which the drawing and runner
# tests hold whatever the sizer picks.
REFERENCE = Sizes(anode_count=1, rb_segments=2, cb_units=4)


def schematic_netlist(kit, spec_path, folder, sizes=REFERENCE):
    """pd_network of a specification at given counts, written and netlisted by xschem."""
    plan = network.drawn(load_spec(spec_path), sizes, kit)
    cells = network.schematic(plan, kit)
    symbols = {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}
    sch, _ = schematic.write_schematic(cells, symbols, folder)
    return schematic.netlist(sch, kit, folder / "pd_network.spice")


def drawn_cells(kit, plan, folder):
    """pd_network at the reference counts, pd_buffer of a plan and predistorter, netlisted by xschem into one folder."""
    from ardent_sizer import buffer

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic_netlist(kit, ROOT / "spec" / "sky130.toml", folder)
    cells = buffer.schematic(plan, kit)
    sch, _ = schematic.write_schematic(
        cells, {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}, folder)
    schematic.netlist(sch, kit, folder / "pd_buffer.spice")
    top = buffer.top_schematic()
    sch, _ = schematic.write_schematic(top, {instance.symbol: folder / instance.symbol for instance in top.instances},
                                       folder)
    schematic.netlist(sch, kit, folder / "predistorter.spice", ("pd_network", "pd_buffer"))
    return folder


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
    return schematic_netlist(kit, ROOT / "spec" / "sky130.toml", folder, Sizes(10, 2, 4))


@pytest.fixture(scope="session")
def sky130_tables(kit, tmp_path_factory):
    """Every gm/ID table of SKY130 at the three locked corners, as make writes them."""
    from ardent_sizer import gmid

    folder = tmp_path_factory.mktemp("sky130_tables")
    gmid.build(kit, folder, report=lambda *_: None)
    return folder
