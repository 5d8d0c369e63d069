import math
import re
from copy import copy
from dataclasses import dataclass

import pytest

from conftest import CASES, ROOT
from ardent_sizer import SizerError, model, spice
from ardent_sizer.diode import (Branch, Capacitance, Recombination, card_saturation, evaluate,
                                read_library)
from ardent_sizer.kits import get_kit
from ardent_sizer.spec import locked_corners

KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "ss_hot", "ff_cold")
ANODES_UM = (25.0, 10.0)
SUPPLY_V = 1.5
BIAS_OHM = 1000.0

# A factor of 2 in Is moves the anode by about 23 mV, and the sidewall law with
# ns = n in place of ngspice's ns = 1 by more than 10 mV away from tt, so 0.5 mV
# catches both. The branches meet ngspice to 1e-5 on current and capacitance, and
# 0.2 % still catches the capacitance temperature law taken from the card's tref,
# which is 1.06 % off at ss_hot.
ANODE_TOLERANCE_V = 0.5e-3
RELATIVE_TOLERANCE = 0.002


def limits(kit_name):
    return locked_corners(ROOT / "signoff" / f"predistorter_{kit_name}.limits.toml")


@pytest.fixture(scope="module")
def kits():
    return {name: get_kit(name) for name in KITS}


# OPERATING POINT

@dataclass(frozen=True)
class OperatingPoint:
    anode_v: float
    current_a: float
    capacitance_f: float


def branch_point(branches):
    """Anode of the branches fed from the supply through the bias resistor, by the model's own DC solve."""
    point = model.solve(model.Network(branches, BIAS_OHM, 7.4e-12, SUPPLY_V, 2.4e9))
    junctions = [model.branch_state(branch, point.anode_v0, 0.0, 2 * math.pi * 2.4e9).junction_v0
                 for branch in branches]
    return OperatingPoint(point.anode_v0, point.diode_dc_a,
                          sum(branch.capacitance_f(junction) for branch, junction in zip(branches, junctions)))


def instance(kit, index, anode_um):
    if kit.name == "sky130":
        return (f"X{index} anode{index} 0 {kit.diode_subckt} area={anode_um ** 2:g} "
                f"perim={4 * anode_um:g} rs_int=0")
    return f"X{index} anode{index} 0 {kit.diode_subckt} l={anode_um:g}u w={anode_um:g}u"


def vector_sum(kit, index, figure):
    """Sum of one figure over every diode inside instance X<index>."""
    subckt = read_library(kit.diode_models).subckts[kit.diode_subckt.lower()]
    return " + ".join(f"@d.x{index}.{words[0].lower()}[{figure}]" for _, words, _ in subckt.elements)


def deck(kit, corner):
    header = kit.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))
    lines = [f"* model-card test, {kit.name} {corner['name']}", header.rstrip()]
    control = [".control", "op"]
    names = []
    for index, anode_um in enumerate(ANODES_UM, 1):
        lines += [f"Vsupply{index} supply{index} 0 {SUPPLY_V:g}",
                  f"Rbias{index} supply{index} anode{index} {BIAS_OHM:g}",
                  instance(kit, index, anode_um)]
        control += [f"let anode_v{index} = v(anode{index})",
                    f"let diode_i{index} = {vector_sum(kit, index, 'id')}",
                    f"let diode_c{index} = {vector_sum(kit, index, 'cd')}",
                    f"print anode_v{index} diode_i{index} diode_c{index}"]
        names += [f"anode_v{index}", f"diode_i{index}", f"diode_c{index}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", names


def ngspice_points(kit, corner):
    text, names = deck(kit, corner)
    figures = spice.run(text, ROOT / "build" / "test_cards" / f"{kit.name}_{corner['name']}", names)
    return [OperatingPoint(figures[f"anode_v{index}"], figures[f"diode_i{index}"], figures[f"diode_c{index}"])
            for index in range(1, len(ANODES_UM) + 1)]


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("kit_name", KITS)
def test_branches_meet_ngspice_at_the_operating_point(kits, kit_name, corner_name):
    kit, corner = kits[kit_name], limits(kit_name)[corner_name]
    for anode_um, simulated in zip(ANODES_UM, ngspice_points(kit, corner)):
        predicted = branch_point(kit.diode(anode_um, 1, corner))
        assert abs(predicted.anode_v - simulated.anode_v) <= ANODE_TOLERANCE_V, anode_um
        assert math.isclose(predicted.current_a, simulated.current_a, rel_tol=RELATIVE_TOLERANCE), anode_um
        assert math.isclose(predicted.capacitance_f, simulated.capacitance_f, rel_tol=RELATIVE_TOLERANCE), anode_um


# DRAWN ARRAY

@pytest.mark.parametrize("kit_name", KITS)
def test_each_anode_is_its_own_branch_set(kits, kit_name):
    corner = limits(kit_name)["tt"]
    one = kits[kit_name].diode(10.0, 1, corner)
    assert kits[kit_name].diode(10.0, 3, corner) == one * 3


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("anode_um, count", [(1.0, 1), (50.0, 64)])
def test_array_at_its_limits_is_read(kits, kit_name, anode_um, count):
    assert kits[kit_name].diode(anode_um, count, limits(kit_name)["tt"])


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("anode_um, count, message", [
    (0.99, 1, "anode side 0.99 um lies outside"),
    (50.01, 1, "anode side 50.01 um lies outside"),
    (10.0, 0, "anode count 0 lies outside"),
    (10.0, 65, "anode count 65 lies outside"),
    (10.0, 2.0, "must be a whole number"),
])
def test_array_out_of_range_fails(kits, kit_name, anode_um, count, message):
    with pytest.raises(SizerError, match=message):
        kits[kit_name].diode(anode_um, count, limits(kit_name)["tt"])


# BAD INPUTS

@pytest.mark.parametrize("kit_name", KITS)
def test_unknown_process_corner_fails(kits, kit_name):
    corner = dict(limits(kit_name)["tt"], process="xx")
    with pytest.raises(SizerError, match=f"unknown {kit_name} process corner 'xx'"):
        kits[kit_name].diode(10.0, 1, corner)


@pytest.mark.parametrize("kit_name", KITS)
def test_corner_without_temperature_fails(kits, kit_name):
    corner = {key: value for key, value in limits(kit_name)["tt"].items() if key != "temp"}
    with pytest.raises(SizerError, match="has no temperature"):
        kits[kit_name].diode(10.0, 1, corner)


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_model_file_fails(kits, kit_name, tmp_path):
    kit = copy(kits[kit_name])
    kit.diode_models = tmp_path / "absent.lib"
    with pytest.raises(SizerError, match=r"missing kit model file .*absent\.lib"):
        kit.diode(10.0, 1, limits(kit_name)["tt"])


@pytest.mark.parametrize("kit_name, card, mangled", [
    ("sky130", "pd2nw_garbled.spice", "1.3.6"),
    ("sg13g2", "dpantenna_garbled.lib", "1.0.03"),
])
def test_garbled_card_fails(kits, kit_name, card, mangled):
    kit = copy(kits[kit_name])
    kit.diode_models = CASES / card
    with pytest.raises(SizerError, match=rf"{re.escape(card)}:\d+: cannot read '{re.escape(mangled)}'"):
        kit.diode(10.0, 1, limits(kit_name)["tt"])


def test_dpantenna_symbol_in_other_units_fails(kits):
    kit = copy(kits["sg13g2"])
    kit.diode_symbol = CASES / "dpantenna_micron.sym"
    with pytest.raises(SizerError, match="unit of l is unclear"):
        kit.diode(10.0, 1, limits("sg13g2")["tt"])


def test_missing_dpantenna_symbol_fails(kits, tmp_path):
    kit = copy(kits["sg13g2"])
    kit.diode_symbol = tmp_path / "absent.sym"
    with pytest.raises(SizerError, match=r"missing kit xschem symbol .*absent\.sym"):
        kit.diode(10.0, 1, limits("sg13g2")["tt"])


def test_diode_corner_without_the_card_fails(kits):
    kit = copy(kits["sg13g2"])
    kit.corner_libraries = dict(kit.corner_libraries, dio=CASES / "corner_dio_without_card.lib")
    with pytest.raises(SizerError, match="section dio_tt does not include diodes.lib"):
        kit.diode(10.0, 1, limits("sg13g2")["tt"])


# PARAMETER EXPRESSIONS

SIDE = {"l": 25e-6, "w": 25e-6, "dev_c": 4.0}


@pytest.mark.parametrize("expression, value", [
    ("(l*w)/1p", 625.0), ("(l+w)/0.5u", 100.0), ("780n", 7.8e-7), ("1meg", 1e6), ("2.5mil", 63.5e-6),
    ("{4.76e-008/1e-12}", 4.76e4), ("'dev_c*-2'", -8.0), ("{1.5+corner_factor*-0.5} + 0*gauss(0,1,1)", 1.0),
])
def test_expressions_read_as_ngspice_reads_them(expression, value):
    found = evaluate(expression, lambda name: {**SIDE, "corner_factor": 1.0}.get(name), "case")
    assert math.isclose(found, value, rel_tol=1e-12)


@pytest.mark.parametrize("expression, message", [
    ("1.3.6", "cannot read"), ("l*wide", "no parameter 'wide'"), ("l/0", "cannot evaluate"),
    ("(-l)**0.5", "cannot evaluate"), ("open(l)", "cannot read"),
])
def test_bad_expressions_fail(expression, message):
    with pytest.raises(SizerError, match=message):
        evaluate(expression, SIDE.get, "case")


# SG13G2 CORNER HEADER

def test_sg13g2_header_holds_the_three_corner_libraries(kits):
    lines = kits["sg13g2"].bench_header(limits("sg13g2")["ss_hot"], 1.5).splitlines()
    assert lines[0] == "* ss_hot vref=1.5"
    assert [line.split()[-1] for line in lines[1:4]] == ["dio_ss", "res_wcs", "cap_wcs"]
    assert lines[4:] == [".temp 125", ".param vdd=2.97 vref=1.5"]
    typical = kits["sg13g2"].corner_header("tt", 27).splitlines()
    assert [line.split()[-1] for line in typical[:3]] == ["dio_tt", "res_typ", "cap_typ"]


@pytest.mark.parametrize("res, cap, message", [
    ("high", None, "unknown sg13g2 res corner 'high'"),
    (None, "low", "unknown sg13g2 cap corner 'low'"),
])
def test_sg13g2_unknown_res_or_cap_corner_fails(kits, res, cap, message):
    with pytest.raises(SizerError, match=message):
        kits["sg13g2"].corner_header("tt", 27, res, cap)


def test_sg13g2_kit_is_registered():
    assert get_kit("sg13g2").name == "sg13g2"


# BRANCH LAWS

KNEED = Branch(saturation_a=1e-16, emission=1.05, series_ohm=0.0, knee_a=2e-4, transit_s=1e-12,
               capacitances=(Capacitance(5e-13, 0.32, 0.66, 0.5),), temp_c=27.0,
               recombination=Recombination(1.5e-16, 2.0, 0.66, 0.32))


@pytest.mark.parametrize("vj", [0.3, 0.7, 0.9])
def test_conductance_is_the_slope_of_the_kneed_current(vj):
    step = 1e-6
    slope = (KNEED.current(vj + step) - KNEED.current(vj - step)) / (2 * step)
    assert math.isclose(KNEED.conductance_s(vj), slope, rel_tol=1e-5)


def test_diffusion_capacitance_follows_the_knee():
    vj = 0.9
    unkneed = Branch(**{**KNEED.__dict__, "knee_a": None})
    assert KNEED.current(vj) < 0.5 * unkneed.current(vj)
    assert math.isclose(KNEED.capacitance_f(vj) - KNEED.depletion_f(vj), 1e-12 * KNEED.conductance_s(vj))
    assert KNEED.capacitance_f(vj) < unkneed.capacitance_f(vj)


# FIGURES FOR THE NOTES

def card_rows(kit, corner, anode_um):
    """Saturation currents, emission and zero-bias depletion terms of each diode of one anode."""
    rows = []
    placed = kit.placed_diodes(anode_um, corner)
    for diode, branch in zip(placed, kit.diode(anode_um, 1, corner)):
        bottom, sidewall = card_saturation(diode.card, diode.area, diode.perimeter, corner["temp"])
        terms = ", ".join(f"{term.zero_bias_f * 1e15:.2f} fF (m {term.grading:.4g}, {term.potential_v:.4f} V)"
                          for term in branch.capacitances) or "none"
        rows.append((diode.element, bottom, sidewall, branch.emission, terms, branch.series_ohm, branch.knee_a))
    return rows


def report():
    for kit_name in KITS:
        kit = get_kit(kit_name)
        print(f"\n{kit_name}, one 25 um anode")
        print("| corner | diode | Is area (A) | Is perimeter (A) | n | Cj0 terms | rs (ohm) | knee (A) |")
        print("|---|---|---|---|---|---|---|---|")
        for corner_name in CORNERS:
            corner = limits(kit_name)[corner_name]
            for element, bottom, sidewall, emission, terms, series, knee in card_rows(kit, corner, 25.0):
                knee_text = f"{knee:.3g}" if knee else "none"
                print(f"| {corner_name} | {element} | {bottom:.4g} | {sidewall:.4g} | {emission:g} | {terms} "
                      f"| {series:.4g} | {knee_text} |")
        print(f"\n{kit_name}, 1.5 V through 1 kOhm, ngspice against the branches")
        print("| corner | anode (um) | V ngspice (V) | V branches (V) | I ngspice (mA) | I branches (mA) "
              "| C ngspice (pF) | C branches (pF) |")
        print("|---|---|---|---|---|---|---|---|")
        for corner_name in CORNERS:
            corner = limits(kit_name)[corner_name]
            for anode_um, simulated in zip(ANODES_UM, ngspice_points(kit, corner)):
                predicted = branch_point(kit.diode(anode_um, 1, corner))
                print(f"| {corner_name} | {anode_um:g} | {simulated.anode_v:.6f} | {predicted.anode_v:.6f} "
                      f"| {simulated.current_a * 1e3:.5f} | {predicted.current_a * 1e3:.5f} "
                      f"| {simulated.capacitance_f * 1e12:.5f} | {predicted.capacitance_f * 1e12:.5f} |")


if __name__ == "__main__":
    report()
