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
X1 VREF mid VSS sky130_fd_pr__res_high_po_0p69 l=3.125
X2 xnetwork_a mid VSS sky130_fd_pr__res_high_po_0p69 l=3.125
X3 xnetwork_a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40
+ area=100
X4 xnetwork_a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100
X5 xnetwork_a RFIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 xnetwork_a RFOUT sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends predistorter
.subckt other A B
R1 A B 1k
.ends other
"""
LEAK = FLAT.replace(".ends predistorter", "Rleak xnetwork_a VSS 10k\n.ends predistorter")
BUFFERED = FLAT.replace("X1 VREF mid", "X1 VREF xnetwork_a").replace(
    ".ends predistorter", "X7 VDDA VREF xnetwork_a VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5\n.ends predistorter")


def test_every_dc_branch_on_the_anode_meets_it_through_a_probe_before_its_ends():
    text, anode, probes = anode_balance.probed(LEAK)
    assert anode == "xnetwork_a"
    assert probes == [("Vprobe1", "rb"), ("Vprobe2", "other")]
    lines = text.splitlines()
    assert "X2 anode_probe1 mid VSS sky130_fd_pr__res_high_po_0p69 l=3.125" in lines
    assert "Rleak anode_probe2 VSS 10k" in lines
    assert "X5 xnetwork_a RFIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert "X4 xnetwork_a VSS sky130_fd_pr__diode_pd2nw_05v5 perim=40 area=100" in lines
    ends = lines.index(".ends predistorter")
    assert lines[ends - 2:ends] == ["Vprobe1 xnetwork_a anode_probe1 0", "Vprobe2 xnetwork_a anode_probe2 0"]
    assert text.count("Vprobe1 ") == 1


def test_a_mos_terminal_on_the_anode_leaves_rb_out_of_the_deck(tmp_path):
    text, anode, probes = anode_balance.probed(BUFFERED)
    assert [kind for _, kind in probes] == ["rb", "rb", "mos"]
    deck, names = anode_balance.top_deck(tmp_path / "header.spice", tmp_path / "probed.spice", ["X3"], anode, probes)
    assert names == ["fed_current"]
    assert "let fed_current = -(v.xdut.vprobe1#branch + v.xdut.vprobe2#branch + v.xdut.vprobe3#branch)" in deck
    assert "rb_current" not in deck


def test_an_element_of_unknown_kind_on_the_anode_fails():
    with pytest.raises(SizerError, match="cannot tell whether Q1 carries DC"):
        anode_balance.probed(FLAT.replace(".ends predistorter", "Q1 xnetwork_a VSS VSS npn\n.ends predistorter"))


def test_an_anode_with_no_other_dc_branch_fails():
    text = FLAT.replace("X2 xnetwork_a mid", "X2 other_net mid")
    with pytest.raises(SizerError, match="no branch but the diodes"):
        anode_balance.probed(text)


def test_diodes_on_two_anode_nets_fail():
    with pytest.raises(SizerError, match="2 anode nets"):
        anode_balance.probed(FLAT.replace("X4 xnetwork_a", "X4 other_a"))


def test_a_flat_netlist_with_no_diode_fails():
    with pytest.raises(SizerError, match="holds no"):
        anode_balance.probed(".subckt predistorter A B\nR1 A B 1k\n.ends\n")


@pytest.mark.parametrize("text, rb_holds", [(FLAT, True), (LEAK, False)])
def test_a_leak_at_the_anode_of_a_flat_top_cell_breaks_rb_against_the_diodes(tmp_path, kit, text, rb_holds):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    netlist = tmp_path / "flat.spice"
    netlist.write_text(spice.without_series_term(text))
    currents = anode_balance.measure(header, netlist, tmp_path / "run")
    assert anode_balance.holds(currents["fed_current"], currents["diode_current"])
    assert anode_balance.holds(currents["rb_current"], currents["diode_current"]) == rb_holds


def test_a_netlist_of_another_cell_fails(tmp_path, kit):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    other = tmp_path / "other.spice"
    other.write_text(FLAT.replace("predistorter", "pd_top"))
    with pytest.raises(SizerError, match="neither pd_network nor predistorter"):
        anode_balance.measure(header, other, tmp_path / "run")
