from pathlib import Path

import klayout.db as db
import pytest

from ardent_sizer import SizerError, network
from ardent_sizer.kits import get_kit
from ardent_sizer.layout import (
    diode_array, mim_cap, mim_side_um, new_layout, resistor_string, segment_length_um, substrate_ring)
from ardent_sizer.layout import pd_network
from ardent_sizer.layout.primitives import Rules
from ardent_sizer.spec import load_spec
from conftest import REFERENCE

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


def drawn(tmp_path, draw):
    """Draw one primitive, write it and read it back, so every check sees the GDS."""
    layout = new_layout()
    block = draw(layout)
    path = tmp_path / f"{block.cell.name}.gds"
    layout.write(str(path))
    again = db.Layout()
    again.read(str(path))
    return block, again, again.cell(block.cell.name)


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


def boxes(layout, cell, pair):
    return [polygon.bbox() for polygon in region(layout, cell, pair).each()]


# TECHNOLOGY TABLE

def test_layers_come_from_the_deck_and_the_map(kit):
    tech = kit.tech
    assert tech.layer("diff") == (65, 20)
    assert tech.layer("areaid_de") == (81, 23)
    assert tech.layer("poly_rs") == (66, 13)
    assert tech.layer("nsdm") == (93, 44)
    assert tech.layer("m1") == (68, 20)
    assert [tech.label(name) for name in ("li", "m1", "m2", "m3", "m4")] == [
        (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]


def test_rules_are_read_by_name(kit):
    tech = kit.tech
    assert tech.rule("difftap.3") == pytest.approx(0.27)
    assert tech.rule("diff/tap.3") == pytest.approx(0.27)
    assert tech.rule("poly.9") == pytest.approx(0.48)
    assert tech.rule("licon.1c") == pytest.approx(2.0)
    assert tech.has_rule("nwell.4")


def test_the_strictest_statement_wins(kit):
    # The deck asks 0.5 um for capm.11, Magic 1.34 um.
    assert kit.tech.rule("capm.11") == pytest.approx(1.34)


def test_a_missing_rule_or_layer_raises(kit):
    with pytest.raises(SizerError, match="difftap.99"):
        kit.tech.rule("difftap.99")
    with pytest.raises(SizerError, match="nolayer"):
        kit.tech.layer("nolayer")


def test_device_figures_come_from_the_model_files(kit):
    assert kit.mim.farad_per_um2 == pytest.approx(2e-15)
    assert kit.mim.grow_um == pytest.approx(0.15)
    res = kit.res_high_po
    assert res.sheet_ohm == pytest.approx(325.0)
    assert res.head_ohm == pytest.approx(345.8312)
    assert res.effective_width(0.69) == pytest.approx(0.689)
    assert res.ohms(0.69, 3.0) == pytest.approx(345.8312 / 0.8448 + 325 * 3.247 / 0.689)


# DIODE ARRAY

def test_diode_area_and_perimeter_from_the_anodes(kit, tmp_path):
    block, layout, cell = drawn(tmp_path, lambda layout: diode_array(layout, kit, 10.0))
    anodes = region(layout, cell, (65, 20)) & region(layout, cell, (81, 23))
    assert anodes.area() * 1e-6 == pytest.approx(10.0 * 10.0)
    assert anodes.perimeter() * 1e-3 == pytest.approx(4 * 10.0)
    assert block.figures["area_um2"] == pytest.approx(100.0)
    assert block.figures["perim_um"] == pytest.approx(40.0)


def test_diode_array_of_four(kit, tmp_path):
    _, layout, cell = drawn(tmp_path, lambda layout: diode_array(layout, kit, 5.0, count=4))
    anodes = region(layout, cell, (65, 20)) & region(layout, cell, (81, 23))
    assert anodes.count() == 4
    assert anodes.area() * 1e-6 == pytest.approx(4 * 25.0)
    assert anodes.perimeter() * 1e-3 == pytest.approx(4 * 20.0)


def test_anodes_sit_in_one_well_inside_the_cathode_ring(kit, tmp_path):
    _, layout, cell = drawn(tmp_path, lambda layout: diode_array(layout, kit, 10.0))
    well = region(layout, cell, (64, 20))
    tap = region(layout, cell, (65, 44))
    anode = region(layout, cell, (65, 20))
    assert well.count() == 1
    assert (anode - well).is_empty() and (tap - well).is_empty()
    assert tap.count() == 1 and tap.holes().count() == 1
    assert (tap.holes() & anode).area() == anode.area()
    assert (region(layout, cell, (93, 44)) & anode).is_empty()


def test_anode_just_under_the_contact_width_raises(kit):
    # One licon (licon.1) with li.5 of li on each side: 0.17 + 2 x 0.08 um.
    least = kit.tech.rule("licon.1") + 2 * kit.tech.rule("li.5")
    diode_array(new_layout(), kit, round(least, 3))
    with pytest.raises(SizerError, match="licon.5c"):
        diode_array(new_layout(), kit, round(least - 0.005, 3))


def test_anode_off_the_grid_raises(kit):
    with pytest.raises(SizerError, match="grid"):
        diode_array(new_layout(), kit, 10.002)


# RESISTOR STRING

def test_resistor_squares_give_the_target_ohms(kit, tmp_path):
    block, layout, cell = drawn(tmp_path, lambda layout: resistor_string(layout, kit, 4000.0, 2, 0.69))
    bodies = boxes(layout, cell, (66, 13))
    assert len(bodies) == 2
    for body in bodies:
        width, length = body.width() * 1e-3, body.height() * 1e-3
        assert width == pytest.approx(0.69)
        # One head of 345.8312 ohm over weff + 0.1558 um, and 325 ohm a square over leff / weff
        weff = width - 0.001
        squares = (length + 0.247) / weff
        ohms = 345.8312 / (weff + 0.1558) + 325.0 * squares
        assert ohms == pytest.approx(2000.0, abs=1.0)
    assert block.figures["total_ohm"] == pytest.approx(4000.0, abs=2.0)
    assert block.figures["device"] == "sky130_fd_pr__res_high_po_0p69"


def test_resistor_heads_carry_the_kit_slots(kit, tmp_path):
    _, layout, cell = drawn(tmp_path, lambda layout: resistor_string(layout, kit, 4000.0, 2, 0.69))
    slots = boxes(layout, cell, (66, 44))
    assert len(slots) == 4
    for slot in slots:
        assert (slot.width() * 1e-3, slot.height() * 1e-3) == (pytest.approx(0.19), pytest.approx(2.0))
    poly = region(layout, cell, (66, 20))
    body = region(layout, cell, (66, 13))
    heads = poly - body
    assert heads.count() == 4
    for layer in ((86, 20), (94, 20), (95, 20)):
        assert (poly - region(layout, cell, layer)).is_empty()


def test_resistor_segment_length_from_the_model(kit):
    # 2000 ohm: (2000 - 345.8312 / 0.8448) x 0.689 / 325 - 0.247 = 3.1251 um, on the 5 nm grid
    assert segment_length_um(kit, 2000.0, 0.69) == pytest.approx(3.125)


def test_resistor_width_off_the_kit_list_raises(kit):
    with pytest.raises(SizerError, match="0.7 um"):
        resistor_string(new_layout(), kit, 4000.0, 2, 0.70)


def test_resistor_just_too_short_raises(kit):
    # The body between the heads must hold P+ poly.1a (0.35 um) plus the 0.08 um slot border each side.
    least = 0.35 + 2 * 0.08
    ohms = kit.res_high_po.ohms(0.69, least)
    resistor_string(new_layout(), kit, ohms, 1, 0.69)
    with pytest.raises(SizerError, match="P\\+ poly.1a"):
        resistor_string(new_layout(), kit, kit.res_high_po.ohms(0.69, least - 0.005), 1, 0.69)


def test_resistor_needs_a_segment(kit):
    with pytest.raises(SizerError, match="segment"):
        resistor_string(new_layout(), kit, 4000.0, 0, 0.69)


# MIM CAPACITOR

def test_mim_area_gives_the_farads(kit, tmp_path):
    side = mim_side_um(kit, 7.4e-12 / 4)
    assert side == pytest.approx(30.26)
    block, layout, cell = drawn(tmp_path, lambda layout: mim_cap(layout, kit, side, 4))
    units = boxes(layout, cell, (89, 44))
    assert len(units) == 4
    farads = 0.0
    for unit in units:
        width, length = unit.width() * 1e-3, unit.height() * 1e-3
        assert (width, length) == (pytest.approx(30.26), pytest.approx(30.26))
        farads += 2e-15 * (width + 0.15) * (length + 0.15)
    assert farads == pytest.approx(7.398e-12, rel=1e-4)
    assert block.figures["farads"] == pytest.approx(farads)


def test_mim_plates_and_vias(kit, tmp_path):
    _, layout, cell = drawn(tmp_path, lambda layout: mim_cap(layout, kit, 29.85, 2, columns=2))
    capm = region(layout, cell, (89, 44))
    bottom = region(layout, cell, (70, 20))
    top = region(layout, cell, (71, 20))
    vias = region(layout, cell, (70, 44))
    assert bottom.count() == 1 and top.count() == 1
    assert (capm - bottom.sized(-140)).is_empty()
    assert (vias - capm.sized(-140)).is_empty()
    assert (vias - top).is_empty()
    assert 2 * 2e-15 * (29.85 + 0.15) ** 2 == pytest.approx(3.6e-12)


def test_mim_unit_just_under_capm1_raises(kit):
    mim_cap(new_layout(), kit, 1.0, 1)
    with pytest.raises(SizerError, match="capm.1"):
        mim_cap(new_layout(), kit, 0.995, 1)


def test_mim_landing_under_capm3_raises(kit):
    with pytest.raises(SizerError, match="capm.3"):
        mim_cap(new_layout(), kit, 10.0, 1, landing_um=0.135)


# SUBSTRATE RING

def least_anode_um(kit):
    # One licon (licon.1) with li.5 of li on each side
    return round(kit.tech.rule("licon.1") + 2 * kit.tech.rule("li.5"), 3)


def ringed(tmp_path, kit, anode_um, count=1):
    """A diode array and a substrate ring around its well, written and read back as one cell."""
    layout = new_layout()
    diode = diode_array(layout, kit, anode_um, count)
    exit_box = diode.port("exit")
    ring = substrate_ring(layout, kit, diode.extent(Rules(kit, layout), "nwell"),
                          openings=[("east", exit_box.bottom, exit_box.top)])
    top = layout.create_cell("ringed")
    for block in (diode, ring):
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans()))
    path = tmp_path / "ringed.gds"
    layout.write(str(path))
    again = db.Layout()
    again.read(str(path))
    return ring, again, again.cell("ringed")


def ring_gaps(well, ring):
    """Spacing from the well to the ring on each side, in um."""
    outer, hole = well.bbox(), ring.holes().bbox()
    gaps = (outer.left - hole.left, outer.bottom - hole.bottom, hole.right - outer.right, hole.top - outer.top)
    return [gap * 1e-3 for gap in gaps]


def spec_diode():
    return load_spec(ROOT / "spec" / "sky130.toml").network.anode_um, REFERENCE.anode_count


@pytest.mark.parametrize("size", ["least", "drawn"])
def test_substrate_ring_is_closed_around_the_whole_well(kit, tmp_path, size):
    anode_um, count = (least_anode_um(kit), 1) if size == "least" else spec_diode()
    block, layout, cell = ringed(tmp_path, kit, anode_um, count)
    well = region(layout, cell, (64, 20))
    ring = (region(layout, cell, (65, 44)) - well).merged()
    assert well.count() == 1
    assert ring.count() == 1 and ring.holes().count() == 1
    assert (well - ring.holes()).is_empty()

    # We hold the spacing between difftap.11 and one 5 nm grid step more.
    rule = kit.tech.rule("difftap.11")
    assert rule == pytest.approx(0.13)
    assert well.separation_check(ring, round(rule * 1000)).is_empty()
    for gap in ring_gaps(well, ring):
        assert rule - 1e-9 <= gap <= rule + kit.tech.grid_um + 1e-9
    assert block.figures["gap_um"] == pytest.approx(rule)


def test_substrate_ring_is_contacted_on_every_side(kit, tmp_path):
    _, layout, cell = ringed(tmp_path, kit, 10.0)
    well = region(layout, cell, (64, 20))
    ring = (region(layout, cell, (65, 44)) - well).merged()
    outer, hole = ring.bbox(), ring.holes().bbox()
    sides = {"south": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             "north": db.Box(outer.left, hole.top, outer.right, outer.top),
             "west": db.Box(outer.left, outer.bottom, hole.left, outer.top),
             "east": db.Box(hole.right, outer.bottom, outer.right, outer.top)}
    for cut in ((66, 44), (67, 44)):
        cuts = region(layout, cell, cut)
        for side, box in sides.items():
            assert cuts.interacting(db.Region(box)).count() >= 4, (cut, side)


def test_substrate_ring_is_implanted_and_contacted(kit, tmp_path):
    _, layout, cell = ringed(tmp_path, kit, 10.0)
    well = region(layout, cell, (64, 20))
    ring = (region(layout, cell, (65, 44)) - well).merged()
    licon = region(layout, cell, (66, 44)) - well
    assert (ring - region(layout, cell, (94, 20))).is_empty()
    assert not licon.is_empty() and (licon - ring).is_empty()
    assert not (region(layout, cell, (67, 44)) - well).is_empty()


def test_substrate_ring_metal_opens_at_the_exit_while_li_stays_closed(kit, tmp_path):
    _, layout, cell = ringed(tmp_path, kit, 10.0)
    well = region(layout, cell, (64, 20))
    li = (region(layout, cell, (67, 20)) - well).merged()
    metal = (region(layout, cell, (68, 20)) - well).merged()
    assert li.count() == 1 and li.holes().count() == 1
    assert metal.count() == 1 and metal.holes().is_empty()


def test_substrate_ring_figures(kit, tmp_path):
    block, _, _ = ringed(tmp_path, kit, 10.0)
    figures = block.figures
    # One licon (licon.1) inside licon.7 of tap on each side
    assert figures["width_um"] == pytest.approx(0.41)
    inner = 2 * (figures["well_width_um"] + figures["well_height_um"]) + 8 * figures["gap_um"]
    assert figures["inner_perim_um"] == pytest.approx(inner)
    assert figures["squares"] == pytest.approx(figures["gap_um"] / inner)


def test_substrate_ring_around_a_box_under_nwell1_raises(kit):
    least = round(kit.tech.rule("nwell.1") * 1000)
    substrate_ring(new_layout(), kit, db.Box(0, 0, least, least))
    with pytest.raises(SizerError, match="nwell.1"):
        substrate_ring(new_layout(), kit, db.Box(0, 0, least - 5, 2 * least))
    with pytest.raises(SizerError, match="nwell.1"):
        substrate_ring(new_layout(), kit, db.Box())


def test_substrate_ring_opening_on_an_unknown_side_raises(kit):
    with pytest.raises(SizerError, match="south, west, north, east"):
        substrate_ring(new_layout(), kit, db.Box(0, 0, 5000, 5000), openings=[("middle", 1000, 1500)])


# ASSEMBLY

def test_pd_network_labels_sit_on_their_metal(kit, tmp_path):
    plan = network.drawn(load_spec(ROOT / "spec" / "sky130.toml"), REFERENCE, kit)
    result = pd_network.build(plan, kit, tmp_path / "pd_network.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pd_network.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["pd_network"]
    cell = layout.cell("pd_network")
    assert cell.child_cells() == 0
    found = {}
    for label, drawn_layer in (((68, 5), (68, 20)), ((70, 5), (70, 20))):
        metal = region(layout, cell, drawn_layer)
        for shape in cell.shapes(layout.layer(*label)).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))).count() == 1
            found[shape.text.string] = label
    assert found == {"RFIN": (70, 5), "RFOUT": (70, 5), "BIAS": (68, 5), "VSS": (68, 5)}
    assert result["cb_farads"] == pytest.approx(7.398e-12, rel=1e-4)
    assert result["rb_ohm"] == pytest.approx(4000.0, abs=2.0)


def test_pd_network_rings_the_diode_well_with_its_substrate_tie(kit, tmp_path):
    plan = network.drawn(load_spec(ROOT / "spec" / "sky130.toml"), REFERENCE, kit)
    result = pd_network.build(plan, kit, tmp_path / "pd_network.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pd_network.gds"))
    cell = layout.cell("pd_network")
    well = region(layout, cell, (64, 20))
    ring = (region(layout, cell, (65, 44)) - well).merged()
    assert well.count() == 1
    assert ring.count() == 1 and ring.holes().count() == 1
    assert (well - ring.holes()).is_empty()
    assert result["ring_gap_um"] == pytest.approx(kit.tech.rule("difftap.11"))
    assert result["well_width_um"] == pytest.approx(well.bbox().width() * 1e-3)
