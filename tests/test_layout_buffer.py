import json

import klayout.db as db
import pytest

from ardent_sizer import SizerError, buffer, network
from ardent_sizer.checks import guard_ring as ring_check
from ardent_sizer.kits import get_kit
from ardent_sizer.layout import new_layout, pd_buffer, predistorter
from ardent_sizer.layout.pd_buffer import Slots
from ardent_sizer.layout.primitives import Rules, guard_ring, mos_fingers
from ardent_sizer.sizing import Sizes
from ardent_sizer.spec import load_spec
from conftest import CASES, ROOT

RECORD = json.loads((CASES / "buffer_sizes.json").read_text())
PLAN = buffer.plan_from(RECORD)
CURRENTS = buffer.largest_currents(RECORD)


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


def region(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.tech.layer(name)))).merged()


def gates(layout, cell, kit):
    return region(layout, cell, kit, "poly") & region(layout, cell, kit, "diff")


def labels(layout, cell, kit):
    found = {}
    for metal in ("m1", "m2", "m3", "m4"):
        iterator = cell.begin_shapes_rec(layout.layer(*kit.tech.label(metal)))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                found[shape.text.string] = metal
            iterator.next()
    return found


# MOS FINGERS

@pytest.mark.parametrize("kind, fingers, tied", [("nfet", 3, True), ("pfet", 2, True), ("nfet", 1, False)])
def test_mos_fingers_draws_its_gates_and_ports(kit, kind, fingers, tied):
    layout = new_layout()
    block = mos_fingers(layout, kit, kind, 4.0, 0.5, fingers, tied=tied, name="unit")
    found = gates(layout, block.cell, kit)
    assert found.count() == fingers
    assert all(abs(polygon.bbox().width() - 500) == 0 and polygon.bbox().height() == 4000
               for polygon in found.each())
    assert block.figures["width_um"] == pytest.approx(4.0 * fingers)
    assert [block.ports[port][0][0] for port in ("gate", "drain", "source", "body")] == ["m1", "m2", "m1", "m1"]
    assert (block.port("source") == block.port("body")) == tied
    well = region(layout, block.cell, kit, "nwell")
    assert (well.count() == 1) == (kind == "pfet")
    if kind == "pfet":
        assert (region(layout, block.cell, kit, "diff") - well).is_empty()


def test_mos_fingers_refuses_what_it_cannot_draw(kit):
    layout = new_layout()
    with pytest.raises(SizerError, match="nfet or pfet"):
        mos_fingers(layout, kit, "xfet", 4.0, 0.5, 1)
    with pytest.raises(SizerError, match="at least one finger"):
        mos_fingers(layout, kit, "nfet", 4.0, 0.5, 0)
    with pytest.raises(SizerError, match="difftap.2"):
        mos_fingers(layout, kit, "nfet", 0.4, 0.5, 1)
    with pytest.raises(SizerError, match="poly.1a"):
        mos_fingers(layout, kit, "nfet", 4.0, 0.145, 1)
    with pytest.raises(SizerError, match="off the"):
        mos_fingers(layout, kit, "nfet", 4.0, 0.502, 1)


# GUARD RING

def test_guard_ring_is_one_closed_band_of_tap_and_metal(kit):
    layout = new_layout()
    content = db.Box(0, 0, 20000, 10000)
    block = guard_ring(layout, kit, content)
    for name in ("tap", "m1", "li"):
        band = region(layout, block.cell, kit, name)
        assert band.count() == 1 and band[0].holes() == 1, name
    inner = block.figures["inner"]
    assert inner == content.enlarged(1000, 1000)


def test_guard_ring_gap_under_the_rules_fails(kit):
    with pytest.raises(SizerError, match="guard ring gap"):
        guard_ring(new_layout(), kit, db.Box(0, 0, 20000, 10000), gap_um=0.2)


# RISER SLOTS

def test_a_slot_keeps_one_pitch_from_every_other_in_either_order():
    for order in ([(0, 100), (50, 100)], [(50, 100), (0, 100)]):
        slots = Slots(700)
        first, second = (slots.claim(low, high + 5000, "riser") for low, high in order)
        assert abs(first - second) >= 700


def test_a_full_range_fails_with_the_riser_named():
    slots = Slots(700)
    slots.claim(1000, 1000, "one")
    with pytest.raises(SizerError, match="no riser position left for two"):
        slots.claim(800, 1500, "two")
    assert slots.claim(1700, 1700, "three") == 1700


# PD_BUFFER AND PREDISTORTER

@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("buffer")
    spec = load_spec(ROOT / "spec" / "sky130.toml")
    plan = network.drawn(spec, Sizes(1, 2, 5), kit)
    buffer_gds = pd_buffer.build(PLAN, kit, CURRENTS, folder / "pd_buffer.gds")["gds"]
    top_gds = predistorter.build(plan, PLAN, kit, CURRENTS, folder / "predistorter.gds")["gds"]
    return buffer_gds, top_gds


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def test_every_finger_of_the_plan_is_drawn(kit, drawn):
    fingers = sum(device.fingers for device in PLAN.devices.values())
    for path, name in zip(drawn, ("pd_buffer", "predistorter")):
        layout, cell = read(path, name)
        assert gates(layout, cell, kit).count() == fingers
        lengths = sorted({round(polygon.bbox().width() * layout.dbu, 3) for polygon in gates(layout, cell, kit).each()})
        assert lengths == sorted({device.length_um for device in PLAN.devices.values()})


def test_ports_are_labelled_on_metal(kit, drawn):
    layout, cell = read(drawn[0], "pd_buffer")
    assert labels(layout, cell, kit) == {port: "m3" for port, _ in buffer.PORTS}
    layout, cell = read(drawn[1], "predistorter")
    found = labels(layout, cell, kit)
    assert set(found) == {port for port, _ in buffer.TOP_PORTS} | {"BIAS"}
    assert found["BIAS"] == "m4"


def test_every_buffer_gate_is_inside_its_guard_ring(kit, drawn):
    fingers = sum(device.fingers for device in PLAN.devices.values())
    for path, name in zip(drawn, ("pd_buffer", "predistorter")):
        result = ring_check.check(path, name, kit)
        assert result.enclosed == fingers


# RISERS FOR THE CURRENT

def test_every_terminal_has_risers_enough_for_its_current(kit):
    drawn = pd_buffer.draw(new_layout(), PLAN, kit, CURRENTS)
    for terminal, (current, risers, limit) in drawn.em.items():
        assert current <= risers * limit, terminal
        assert risers == 1 or current > (risers - 1) * limit, terminal
    assert [len(drawn.risers[port]) for port in ("VREF", "FB", "BIAS", "VDDA", "VSS")] == [1, 1, 2, 3, 3]


def test_output_risers_against_a_hand_calculation(kit):
    # M6 at ff_cold with VREF = 1.5 V: 287.0 uA at rest and 0.418 mA less 0.163 mA more at +10 dBm,
    # split over two units of 52 and 51 fingers. Half of via's 0.29 mA is 0.145 mA a riser.
    point = RECORD["predicted"]["ff_cold at VREF 1.5 V"]
    m6 = point["currents_ua"]["M6"] * 1e-6 + (point["drive_ma"] - point["load_ma"]) * 1e-3
    assert m6 == pytest.approx(0.5423e-3, abs=1e-7)
    assert CURRENTS["M6"] == pytest.approx(m6)
    drawn = pd_buffer.draw(new_layout(), PLAN, kit, CURRENTS)
    current, risers, limit = drawn.em["M6.0 source"]
    assert current == pytest.approx(m6 * 52 / 103)
    assert (risers, limit) == (2, pytest.approx(0.145e-3))


def test_a_missing_current_fails(kit):
    currents = {name: value for name, value in CURRENTS.items() if name != "M7"}
    with pytest.raises(SizerError, match="no current is given for M7"):
        pd_buffer.draw(new_layout(), PLAN, kit, currents)


# OTHER SIZES
# M6 of 120, 180 and 250 fingers and M7 of 50 and 80 once left no riser position for a
# single-finger drain.

@pytest.mark.parametrize("device, fingers", [("M6", 120), ("M6", 180), ("M6", 250), ("M7", 50), ("M7", 80)])
def test_other_finger_counts_draw_every_finger(kit, device, fingers):
    record = json.loads(json.dumps(RECORD))
    record["devices"][device]["fingers"] = fingers
    plan = buffer.plan_from(record)
    layout = new_layout()
    drawn = pd_buffer.draw(layout, plan, kit, CURRENTS)
    assert gates(layout, drawn.cell, kit).count() == sum(unit.fingers for unit in plan.devices.values())


# GUARD RING TIE

def test_a_guard_ring_cut_off_from_vss_fails_the_check(kit, drawn, tmp_path):
    layout, cell = read(drawn[0], "pd_buffer")
    ring = region(layout, cell, kit, "tap") & region(layout, cell, kit, "psdm")
    band = db.Region([polygon for polygon in ring.each() if polygon.holes()])
    via = layout.layer(*kit.tech.layer("via"))
    over = db.Region(cell.shapes(via)) & region(layout, cell, kit, "m1").interacting(band)
    assert over.count() >= 10
    for shape in list(cell.shapes(via).each()):
        if not db.Region(shape.polygon).interacting(band.sized(2000)).is_empty():
            cell.shapes(via).erase(shape)
    path = tmp_path / "untied.gds"
    layout.write(str(path))
    with pytest.raises(SizerError, match="is on net with no label, not VSS"):
        ring_check.check(path, "pd_buffer", kit)
