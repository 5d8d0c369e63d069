import pytest

from conftest import ROOT, corner_header
from ardent_sizer import SizerError, anode_balance, spice

BENCH = ROOT / "benches" / "sparam.sp"
POINTS = [(corner, vref) for corner in ("tt", "ss_hot", "ff_cold") for vref in (0.9, 1.5)]


def bench_netlist(kit, netlist, folder, corner, vref):
    """Run the sparam bench as signoff's command does, and return the netlist that ngspice read."""
    header = corner_header(kit, corner, vref, folder / "header.spice")
    spice.run_bench(BENCH, header, netlist, folder / "bench", ["il_db"], timeout_s=60)
    return header, folder / "bench" / "netlist.spice"


# LIMIT
def test_just_past_one_percent_fails_in_either_order():
    assert anode_balance.holds(100e-6, 100.99e-6)
    assert anode_balance.holds(100e-6, 99.01e-6)
    assert not anode_balance.holds(100e-6, 101.01e-6)
    assert not anode_balance.holds(101.02e-6, 100e-6)
    assert not anode_balance.holds(100e-6, 98.99e-6)


def test_a_diode_current_of_the_wrong_sign_fails():
    assert not anode_balance.holds(257e-6, -5.1e-6)


@pytest.mark.parametrize("rb_current", [0.0, -1e-6])
def test_no_current_in_rb_proves_nothing(rb_current):
    with pytest.raises(SizerError, match="no current flows"):
        anode_balance.imbalance(rb_current, 0.0)


# INPUTS
def test_missing_or_diode_free_netlist_fails(tmp_path, kit):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    with pytest.raises(SizerError, match="missing netlist"):
        anode_balance.measure(header, tmp_path / "absent.spice", tmp_path / "run")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pd_network RFIN RFOUT BIAS VSS\nR1 RFIN VSS 50\n.ends\n")
    with pytest.raises(SizerError, match="holds no"):
        anode_balance.measure(header, empty, tmp_path / "run")


def test_missing_header_fails(tmp_path, netlist):
    with pytest.raises(SizerError, match="missing header"):
        anode_balance.measure(tmp_path / "absent.spice", netlist, tmp_path / "run")


# CURRENT LAW ON THE NETLIST THAT THE BENCH RAN
@pytest.mark.parametrize("corner, vref", POINTS)
@pytest.mark.parametrize("which", ["netlist", "ten_anode_netlist"])
def test_rb_current_equals_diode_current(tmp_path, kit, request, which, corner, vref):
    header, used = bench_netlist(kit, request.getfixturevalue(which), tmp_path, corner, vref)
    values = anode_balance.measure(header, used, tmp_path / "op")
    assert anode_balance.holds(values["rb_current"], values["diode_current"]), values


def test_rb_current_matches_a_hand_calculation(tmp_path, kit, ten_anode_netlist):
    # (VREF - anode) / Rb with Rb = 4 kOhm at tt; the scratch run gave
    # 0.726 V and 193.5 uA.
    header, used = bench_netlist(kit, ten_anode_netlist, tmp_path, "tt", 1.5)
    values = anode_balance.measure(header, used, tmp_path / "op")
    assert values["rb_current"] == pytest.approx((1.5 - values["anode_v"]) / 4000, rel=0.02)
    assert values["anode_v"] == pytest.approx(0.726, abs=0.005)
    assert values["rb_current"] == pytest.approx(193.5e-6, rel=0.02)


@pytest.mark.parametrize("corner, vref", POINTS)
@pytest.mark.parametrize("which", ["netlist", "ten_anode_netlist"])
def test_card_as_it_stands_breaks_the_law_or_is_void(tmp_path, kit, request, which, corner, vref):
    header = corner_header(kit, corner, vref, tmp_path / "header.spice")
    try:
        values = anode_balance.measure(header, request.getfixturevalue(which), tmp_path / "op")
    except SizerError as error:
        assert "void run" in str(error)
    else:
        assert not anode_balance.holds(values["rb_current"], values["diode_current"]), values


# FLAT TOP CELL
FLAT = """.subckt predistorter RFIN RFOUT VREF VDDA VSS
X1 bias mid VSS sky130_fd_pr__res_high_po_0p69 l=3.125
X2 xnetwork_a mid VSS sky130_fd_pr__res_high_po_0p69 l=3.125
X3 xnetwork_a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40
+ area=100 rs_int=0
X4 xnetwork_a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100 rs_int=0
.ends predistorter
.subckt other A B
R1 A B 1k
.ends other
"""


def test_each_diode_of_a_flat_top_cell_gets_its_own_probe_before_its_ends():
    text, anode, probes = anode_balance.probed(FLAT)
    assert anode == "xnetwork_a"
    assert probes == ["Vprobe1", "Vprobe2"]
    lines = text.splitlines()
    assert "X3 anode_probe1 VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100 rs_int=0" in lines
    assert "X4 anode_probe2 VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100 rs_int=0" in lines
    ends = lines.index(".ends predistorter")
    assert lines[ends - 2:ends] == ["Vprobe1 xnetwork_a anode_probe1 0", "Vprobe2 xnetwork_a anode_probe2 0"]
    assert text.count("Vprobe1 ") == 1
    assert "X2 xnetwork_a mid VSS" in text


def test_diodes_on_two_anode_nets_fail():
    with pytest.raises(SizerError, match="2 anode nets"):
        anode_balance.probed(FLAT.replace("X4 xnetwork_a", "X4 other_a"))


def test_a_flat_netlist_with_no_diode_fails():
    with pytest.raises(SizerError, match="holds no"):
        anode_balance.probed(".subckt predistorter A B\nR1 A B 1k\n.ends\n")


def test_a_netlist_of_another_cell_fails(tmp_path, kit):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    other = tmp_path / "other.spice"
    other.write_text(FLAT.replace("predistorter", "pd_top"))
    with pytest.raises(SizerError, match="neither pd_network nor predistorter"):
        anode_balance.measure(header, other, tmp_path / "run")
