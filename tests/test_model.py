import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ardent_sizer import SizerError, model, spice
from ardent_sizer.diode import Branch, Capacitance
from ardent_sizer.spec import locked_corners

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "predistorter_sky130.limits.toml"
OMEGA = 2 * math.pi * 2.4e9


def branch(knee=None, series=0.0):
    return Branch(saturation_a=1e-14, emission=1.3, series_ohm=series, knee_a=knee, transit_s=0.0,
                  capacitances=(Capacitance(1e-13, 0.35, 0.66, 0.5),), temp_c=27.0)


# MODIFIED BESSEL FUNCTIONS

@pytest.mark.parametrize("order, x, value", [
    (0, 1.0, 1.2660658777520082), (1, 1.0, 0.5651591039924851),
    (0, 10.0, 2815.716628466254), (1, 10.0, 2670.988303701255),
    (0, 30.0, 781672297823.9775), (1, 30.0, 768532038938.9570)])
def test_bessel_against_tabulated_values(order, x, value):
    assert model.scaled_bessel_i(order, x) * math.exp(x) == pytest.approx(value, rel=1e-12)


def test_bessel_past_its_reach_fails():
    with pytest.raises(SizerError, match="beyond the quadrature"):
        model.scaled_bessel_i(0, model.QUADRATURE_POINTS)


def test_bessel_form_equals_the_sampled_law():
    # A knee far above every current leaves the sampled law equal to the plain one.
    for v0, v1 in ((0.7, 0.0), (0.7, 0.05), (0.3, 0.6), (-0.2, 0.9)):
        ideal = model.ideal_drive(branch(), v0, v1)
        sampled = model.sampled_drive(branch(knee=1e15), v0, v1)
        assert sampled.dc_a == pytest.approx(ideal.dc_a, rel=1e-6, abs=1e-20)
        assert sampled.conductance_s == pytest.approx(ideal.conductance_s, rel=1e-5)


def test_rectified_current_grows_with_the_swing():
    currents = [model.ideal_drive(branch(), 0.6, v1).dc_a for v1 in (0.0, 0.1, 0.3)]
    assert currents[0] < currents[1] < currents[2]


# SERIES RESISTANCE

def test_series_resistance_takes_its_share_of_the_swing():
    state = model.branch_state(branch(series=200.0), 0.75, 0.2, OMEGA)
    junction = (model.ideal_drive(branch(), state.junction_v0, state.junction_v1).conductance_s
                + 1j * OMEGA * branch().capacitance_f(state.junction_v0))
    assert state.junction_v1 == pytest.approx(0.2 * abs(1 / (1 + 200.0 * junction)), rel=1e-6)
    assert state.junction_v0 + 200.0 * state.dc_a == pytest.approx(0.75, abs=1e-8)


def test_no_series_resistance_leaves_the_junction_at_the_terminals():
    state = model.branch_state(branch(), 0.75, 0.2, OMEGA)
    assert (state.junction_v0, state.junction_v1) == (0.75, 0.2)


# EQUATION (1)

def t_network(omega, r, cj, cb, z0=50.0):
    """S21 of the same T network from its impedances, as a second calculation."""
    series = 1 / (1j * omega * cb)
    shunt = 1 / (1 / r + 1j * omega * cj)
    # Source z0 + Cb into the shunt node, then Cb + z0 as the load.
    load = series + z0
    node = 1 / (1 / shunt + 1 / load)
    v_node = node / (z0 + series + node)          # per volt of EMF
    return 2 * v_node * z0 / load


@pytest.mark.parametrize("r, cj, cb", [(500.0, 0.15e-12, 7.4e-12), (4e3, 0.9e-12, 3.7e-12), (80.0, 2e-12, 1e-12)])
def test_equation_one_equals_the_t_network(r, cj, cb):
    magnitude, phase = model.equation_one(OMEGA, r, cj, cb)
    expected = t_network(OMEGA, r, cj, cb)
    assert magnitude == pytest.approx(abs(expected), rel=1e-12)
    assert phase == pytest.approx(math.atan2(expected.imag, expected.real), abs=1e-12)


def ac_deck(r, cj, cb):
    return f"""* equation (1) against .ac: the T network with ideal parts
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
C1 rfin a {cb:.9g}
R1 a 0 {r:.9g}
CJ a 0 {cj:.9g}
C2 a rfout {cb:.9g}
Rload rfout 0 50
.control
ac lin 9 1e9 5e9
let s21 = 2 * v(rfout) / v(source)
set wr_singlescale
set numdgt=12
wrdata s21.dat real(s21) imag(s21)
.endc
.end
"""


@pytest.fixture(scope="module")
def figure2_points():
    from ardent_sizer.kits import get_kit

    kit = get_kit("sky130")
    tt = locked_corners(LIMITS)["tt"]
    points = []
    for anode_um, rb in ((10.0, 1000.0), (25.0, 1000.0), (10.0, 4000.0)):
        network = model.Network(kit.diode(anode_um, 1, tt), rb, 7.4e-12, 1.5, 2.4e9)
        for drive in (-20.0, 10.0):
            point = model.solve(network, drive)
            points.append((point.r_ohm, point.cj_f, network.cb_f))
    return points


def test_equation_one_against_ac(figure2_points, tmp_path):
    for index, (r, cj, cb) in enumerate(figure2_points):
        folder = tmp_path / f"point{index}"
        spice.run(ac_deck(r, cj, cb), folder, [])
        rows = [[float(field) for field in line.split()] for line in (folder / "s21.dat").read_text().splitlines()]
        assert len(rows) == 9
        for frequency, real, imag in rows:
            magnitude, phase = model.equation_one(2 * math.pi * frequency, r, cj, cb)
            assert 20 * math.log10(magnitude) == pytest.approx(20 * math.log10(math.hypot(real, imag)), abs=1e-3)
            assert math.degrees(phase) == pytest.approx(math.degrees(math.atan2(imag, real)), abs=0.01)


# NETWORK

def test_expansion_grows_as_rb_falls():
    # The plan's first estimates: less Rb draws more diode current, so more loss and more expansion.
    figures = []
    for rb in (1e3, 4e3, 8e3):
        network = model.Network((branch(),), rb, 7.4e-12, 1.5, 2.4e9)
        prediction = model.predict(network)
        figures.append((prediction.loss_db, prediction.expansion_db))
    assert figures[0][0] > figures[1][0] > figures[2][0]
    assert figures[0][1] > figures[1][1] > figures[2][1] > 0


def test_dc_balance_holds_under_drive():
    network = model.Network((branch(),), 4e3, 7.4e-12, 1.5, 2.4e9)
    point = model.solve(network, 10.0)
    assert (1.5 - point.anode_v0) / 4e3 == pytest.approx(point.diode_dc_a, rel=1e-6)


def test_emf_of_zero_dbm():
    # 1 mW into 50 ohm is 0.316 V peak at the load, so the EMF is twice that.
    assert model.emf_amplitude(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3), rel=1e-12)


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ardent_sizer", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_predict_prints_the_three_figures():
    result = run_cli("predict", "sky130", "--anode-um", "10", "--rb-ohm", "4000", "--cb-pf", "7.4",
                     "--bias-v", "1.5", "--json")
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout)
    assert set(figures) >= {"loss_db", "expansion_db", "phase_dev_deg"}
    assert 0.5 < figures["loss_db"] < 2.0 and 0.5 < figures["expansion_db"] < 1.2


@pytest.mark.parametrize("arguments, message", [
    (("nokit", "--anode-um", "10", "--rb-ohm", "4000", "--cb-pf", "7.4", "--bias-v", "1.5"), "unknown kit 'nokit'"),
    (("sky130", "--anode-um", "50.1", "--rb-ohm", "4000", "--cb-pf", "7.4", "--bias-v", "1.5"), "--anode-um 50.1 lies outside"),
    (("sky130", "--anode-um", "10", "--rb-ohm", "99", "--cb-pf", "7.4", "--bias-v", "1.5"), "--rb-ohm 99 lies outside"),
    (("sky130", "--anode-um", "10", "--rb-ohm", "4k", "--cb-pf", "7.4", "--bias-v", "1.5"), "'4k' is not a number"),
    (("sky130", "--anode-um", "10", "--rb-ohm", "4000", "--cb-pf", "nan", "--bias-v", "1.5"), "'nan' is not a finite number"),
    (("sky130", "--anode-um", "10", "--rb-ohm", "4000", "--cb-pf", "7.4"), "required: --bias-v"),
    (("sky130", "--anode-um", "10", "--rb-ohm", "4000", "--cb-pf", "7.4", "--bias-v", "1.5", "--corner", "hot"), "unknown corner 'hot'"),
])
def test_predict_refuses_in_one_line(arguments, message):
    result = run_cli("predict", *arguments)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ardent-sizer: error:"), result.stderr
    assert message in lines[0]


# AGAINST THE SCHEMATIC

def test_prediction_meets_ngspice_on_the_schematic_at_tt(kit, netlist, tmp_path):
    # Our goal is 0.2 dB; the sizer is held to 1 dB.
    from conftest import REFERENCE, corner_header
    from ardent_sizer import sizing
    from ardent_sizer.spec import load_spec

    spec = load_spec(ROOT / "spec" / "sky130.toml")
    limits = sizing.load_limits(LIMITS, ROOT / "signoff" / "imd3_study.toml")
    evaluator = sizing.ModelEvaluator(kit, sizing.steps_of(spec, kit), limits, 2.4e9)
    choice = sizing.Choice(REFERENCE.anode_count, REFERENCE.rb_segments, REFERENCE.cb_units)
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    loss = spice.run_bench(ROOT / "benches" / "sparam.sp", header, netlist, tmp_path / "sparam", ["il_db"])
    tran = spice.run_bench(ROOT / "benches" / "tran.sp", header, netlist, tmp_path / "tran", ["expansion_db"])
    assert evaluator.loss(choice, "tt", 1.5) == pytest.approx(loss["il_db"], abs=0.2)
    assert evaluator.expansion(choice, "tt", 1.5)[0] == pytest.approx(tran["expansion_db"], abs=0.2)


RC_DECK = """* kit Rb and Cb at one corner
Vr top 0 dc 1
XR1 top m1 0 sky130_fd_pr__res_high_po_0p69 L={length} mult=1
XR2 m1 m2 0 sky130_fd_pr__res_high_po_0p69 L={length} mult=1
XR3 m2 0 0 sky130_fd_pr__res_high_po_0p69 L={length} mult=1
Vc plate 0 dc 0 ac 1
XC1 plate 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1
XC2 plate 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1
.control
op
let rb_ohm = 1/abs(i(vr))
print rb_ohm
ac lin 1 1e6 1e6
let cb_f = abs(imag(i(vc)))/(2*pi*1e6)
print cb_f
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_rb_and_cb_at_each_corner_meet_ngspice(kit, corner, tmp_path):
    # The resistor body at the corner goes to VSS, so its parasitic capacitance stays out of Cb.
    from conftest import corner_header
    from ardent_sizer.kits import mim_side_um, segment_length_um

    length, side = segment_length_um(kit, 2000.0, 0.69), mim_side_um(kit, 1.85e-12)
    header = corner_header(kit, corner, 1.5, tmp_path / "header.spice")
    deck = f"* rc\n.include {header}\n" + RC_DECK.format(length=length, side=side).split("\n", 1)[1]
    figures = spice.run(deck, tmp_path / "run", ["rb_ohm", "cb_f"])
    tables = locked_corners(LIMITS)
    assert kit.rb_ohm(3, length, 0.69, tables[corner]) == pytest.approx(figures["rb_ohm"], rel=2e-3)
    assert kit.cb_f(2, side, tables[corner]) == pytest.approx(figures["cb_f"], rel=2e-3)


@pytest.mark.parametrize("kit_name, rb_ohm, bias_v", [("sg13g2", "1000", "3.6"), ("sg13g2", "100", "2.5"),
                                                      ("sky130", "100", "3.6")])
def test_predict_holds_at_the_ends_of_its_range(kit_name, rb_ohm, bias_v):
    result = run_cli("predict", kit_name, "--anode-um", "25", "--rb-ohm", rb_ohm, "--cb-pf", "7.4",
                     "--bias-v", bias_v, "--json")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout)["loss_db"] > 0
