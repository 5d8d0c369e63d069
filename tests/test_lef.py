import re
from types import SimpleNamespace

import klayout.db as db
import pytest

from ardent_sizer import SizerError
from ardent_sizer.cli import main
from ardent_sizer.kits import get_kit
from ardent_sizer.layout.lef import read_tech_lef, write_lef
from conftest import CASES

CELL = "lef_block"
PORTS = ["RFIN", "RFOUT", "VDDA", "VSS"]
LEF_NAMES = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}

# Metal of the block in nm, whose box starts at (-2000, -1000)
VSS_RAIL = db.Box(-2000, -1000, 8000, -500)
VDDA_RAIL = db.Box(-2000, 5000, 8000, 5500)
RFIN_STEM = db.Box(0, 0, 1000, 3000)
RFIN_ARM = db.Box(0, 2000, 3000, 3000)
RFOUT_PLATE = db.Box(4000, 0, 6000, 2000)
SPARE_M3 = db.Box(6500, 0, 7000, 2000)
LOCAL_LI = db.Box(-2000, -400, 0, 500)
INNER_M4 = db.Box(1000, 1000, 2000, 2000)     # in the subcell, placed at (3000, 3000)


# DRAWING

def block_shapes():
    return [("li", LOCAL_LI), ("m1", VSS_RAIL), ("m1", VDDA_RAIL), ("m2", RFIN_STEM), ("m2", RFIN_ARM),
            ("m3", RFOUT_PLATE), ("m3", SPARE_M3)]


def block_labels():
    return [("m1", "VSS", (0, -750)), ("m1", "VDDA", (3000, 5250)), ("m2", "RFIN", (500, 500)),
            ("m3", "RFOUT", (5000, 1000))]


def draw(path, kit, shapes, labels, inner=(("m4", INNER_M4),)):
    """Write a block of boxes and polygons with point labels, and a subcell of more metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for metal, shape in shapes:
        top.shapes(layout.layer(*kit.tech.layer(metal))).insert(shape)
    for metal, text, (x, y) in labels:
        top.shapes(layout.layer(*kit.tech.label(metal))).insert(db.Text(text, db.Trans(x, y)))
    if inner:
        sub = layout.create_cell(f"{CELL}_inner")
        for metal, shape in inner:
            sub.shapes(layout.layer(*kit.tech.layer(metal))).insert(shape)
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(3000, 3000)))
    layout.write(str(path))
    return path


def drawn_metal(path, kit):
    """Every metal of the GDS, merged, keyed by LEF layer."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    found = {}
    for metal, lef_name in LEF_NAMES.items():
        index = layout.find_layer(*kit.tech.layer(metal))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            found[lef_name] = region
    return found


# LEF READING

def nm(text):
    return int(round(float(text) * 1000))


def shapes_of(body):
    found = {}
    layer = None
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            found.setdefault(layer, db.Region()).insert(db.Box(*map(nm, words[1:5])))
        elif words[0] == "POLYGON":
            values = list(map(nm, words[1:-1]))
            points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
            found.setdefault(layer, db.Region()).insert(db.Polygon(points))
    return found


def read_lef(path):
    text = path.read_text()
    macro = re.search(rf"^MACRO {CELL}\n(.*?)^END {CELL}$", text, re.M | re.S).group(1)
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro, re.M | re.S):
        pins[name] = {"use": re.search(r"USE (\S+) ;", body).group(1),
                      "direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
                      "shapes": shapes_of(body)}
    obstructions = re.search(r"^  OBS\n(.*?)^  END$", macro, re.M | re.S)
    return {"text": text, "macro": macro, "pins": pins,
            "obstructions": shapes_of(obstructions.group(1)) if obstructions else {},
            "size": re.search(r"SIZE (\S+) BY (\S+) ;", macro).groups(),
            "origin": re.search(r"ORIGIN (\S+) (\S+) ;", macro).groups(),
            "foreign": re.search(r"FOREIGN (.*) ;", macro).group(1)}


def same(region, *shapes):
    return (region ^ db.Region(list(shapes))).is_empty()


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


@pytest.fixture
def block(tmp_path, kit):
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    out = tmp_path / f"{CELL}.lef"
    write_lef(gds, CELL, PORTS, out, kit)
    return gds, read_lef(out)


# KIT TABLE

def test_kit_table_names_routing_layers_of_the_technology_lef(kit):
    units, routing = read_tech_lef(kit.tech_lef)
    assert units == 1000
    assert set(kit.lef_metals.values()) <= routing
    assert kit.lef_metals == LEF_NAMES


def test_a_table_layer_that_the_technology_lef_lacks_fails(tmp_path, kit):
    tech_lef = tmp_path / "tech.lef"
    tech_lef.write_text(kit.tech_lef.read_text().replace("LAYER met5", "LAYER metal5").replace("END met5", "END metal5"))
    fake = SimpleNamespace(name="sky130", lef_metals=kit.lef_metals, tech_lef=tech_lef, tech=kit.tech)
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    with pytest.raises(SizerError, match="no routing layer met5"):
        write_lef(gds, CELL, PORTS, tmp_path / "out.lef", fake)


def test_a_kit_with_no_lef_table_fails(tmp_path, kit):
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    with pytest.raises(SizerError, match="kit sg13g2 has no LEF layer table"):
        write_lef(gds, CELL, PORTS, tmp_path / "out.lef", get_kit("sg13g2"))


# MACRO

def test_size_and_origin_follow_the_bounding_box(block):
    _, lef = block
    assert lef["size"] == ("10.000", "6.500")
    assert lef["origin"] == ("2.000", "1.000")
    assert lef["foreign"] == f"{CELL} 0 0"
    assert "CLASS BLOCK ;" in lef["macro"]
    assert "SYMMETRY X Y ;" in lef["macro"]
    assert lef["text"].startswith("VERSION 5.8 ;")


def test_pins_land_on_the_labelled_metal(block):
    _, lef = block
    pins = lef["pins"]
    assert list(pins) == PORTS
    assert {name: list(pin["shapes"]) for name, pin in pins.items()} == {
        "RFIN": ["met2"], "RFOUT": ["met3"], "VDDA": ["met1"], "VSS": ["met1"]}
    assert same(pins["VSS"]["shapes"]["met1"], VSS_RAIL)
    assert same(pins["VDDA"]["shapes"]["met1"], VDDA_RAIL)
    assert same(pins["RFOUT"]["shapes"]["met3"], RFOUT_PLATE)
    assert "RECT 4.000 0.000 6.000 2.000 ;" in lef["text"]


def test_a_pin_takes_the_whole_merged_shape_under_its_label(block):
    _, lef = block
    assert same(lef["pins"]["RFIN"]["shapes"]["met2"], RFIN_STEM, RFIN_ARM)


def test_uses_and_directions(block, tmp_path, kit):
    _, lef = block
    assert {name: pin["use"] for name, pin in lef["pins"].items()} == {
        "RFIN": "SIGNAL", "RFOUT": "SIGNAL", "VDDA": "POWER", "VSS": "GROUND"}
    assert {pin["direction"] for pin in lef["pins"].values()} == {"INOUT"}

    gds, out = block[0], tmp_path / "directed.lef"
    write_lef(gds, CELL, PORTS, out, kit, directions={"RFIN": "INPUT", "RFOUT": "OUTPUT"})
    pins = read_lef(out)["pins"]
    assert [pins[name]["direction"] for name in PORTS] == ["INPUT", "OUTPUT", "INOUT", "INOUT"]


def test_all_metal_is_under_a_pin_or_an_obstruction_and_nothing_more(block, kit):
    gds, lef = block
    metal = drawn_metal(gds, kit)
    assert set(metal) == {"li1", "met1", "met2", "met3", "met4"}
    for layer, region in metal.items():
        pinned = db.Region()
        for pin in lef["pins"].values():
            pinned += pin["shapes"].get(layer, db.Region())
        blocked = lef["obstructions"].get(layer, db.Region())
        assert (region - pinned - blocked).is_empty(), layer
        assert ((pinned + blocked) - region).is_empty(), layer
        assert (pinned & blocked).is_empty(), layer


def test_obstructions_hold_the_unlabelled_and_the_inner_metal(block):
    _, lef = block
    obstructions = lef["obstructions"]
    assert same(obstructions["li1"], LOCAL_LI)
    assert same(obstructions["met3"], SPARE_M3)
    assert same(obstructions["met4"], INNER_M4.moved(3000, 3000))
    assert "met1" not in obstructions and "met2" not in obstructions


def test_the_command_writes_the_lef(block, tmp_path, capsys):
    gds, lef = block
    out = tmp_path / "command.lef"
    assert main(["lef", "sky130", str(gds), "--cell", CELL, "--ports", " ".join(PORTS), "--out", str(out)]) == 0
    assert out.read_text() == lef["text"]
    assert "pins RFIN on met2, RFOUT on met3, VDDA on met1, VSS on met1" in capsys.readouterr().out


# CHOICES UNDER A LABEL

@pytest.mark.parametrize("small_first", [True, False])
@pytest.mark.parametrize("labelled", ["small", "large"])
def test_only_the_piece_under_the_label_is_pinned(tmp_path, kit, small_first, labelled):
    small, large = db.Box(0, 0, 500, 500), db.Box(1000, 0, 4000, 2000)
    pieces = [small, large] if small_first else [large, small]
    chosen, other = (small, large) if labelled == "small" else (large, small)
    point = chosen.center()
    gds = draw(tmp_path / f"{CELL}.gds", kit, [("m1", box) for box in pieces], [("m1", "VSS", (point.x, point.y))])
    write_lef(gds, CELL, ["VSS"], tmp_path / "out.lef", kit)
    lef = read_lef(tmp_path / "out.lef")
    assert same(lef["pins"]["VSS"]["shapes"]["met1"], chosen)
    assert same(lef["obstructions"]["met1"], other)


@pytest.mark.parametrize("small_first", [True, False])
def test_overlapping_shapes_under_a_label_are_pinned_whole(tmp_path, kit, small_first):
    small, large = db.Box(0, 0, 1000, 1000), db.Box(500, 500, 4000, 3000)
    pieces = [small, large] if small_first else [large, small]
    gds = draw(tmp_path / f"{CELL}.gds", kit, [("m2", box) for box in pieces], [("m2", "RFIN", (700, 700))])
    write_lef(gds, CELL, ["RFIN"], tmp_path / "out.lef", kit)
    lef = read_lef(tmp_path / "out.lef")
    assert same(lef["pins"]["RFIN"]["shapes"]["met2"], small, large)
    assert "met2" not in lef["obstructions"]


@pytest.mark.parametrize("small_first", [True, False])
def test_a_port_labelled_twice_is_pinned_on_both_pieces(tmp_path, kit, small_first):
    small, large = db.Box(0, 0, 500, 500), db.Box(0, 1000, 3000, 3000)
    labels = [("m1", "VSS", (250, 250)), ("m3", "VSS", (1500, 2000))]
    shapes = [("m1", small), ("m3", large)]
    if not small_first:
        labels, shapes = labels[::-1], shapes[::-1]
    gds = draw(tmp_path / f"{CELL}.gds", kit, shapes, labels)
    write_lef(gds, CELL, ["VSS"], tmp_path / "out.lef", kit)
    pin = read_lef(tmp_path / "out.lef")["pins"]["VSS"]["shapes"]
    assert same(pin["met1"], small)
    assert same(pin["met3"], large)


def test_a_shape_with_a_hole_is_written_without_one(tmp_path, kit):
    ring = db.Polygon(db.Box(0, 0, 4000, 4000))
    ring.insert_hole(db.Box(1000, 1000, 3000, 3000))
    gds = draw(tmp_path / f"{CELL}.gds", kit, [("m1", ring)], [("m1", "VSS", (500, 500))], inner=())
    write_lef(gds, CELL, ["VSS"], tmp_path / "out.lef", kit)
    lef = read_lef(tmp_path / "out.lef")
    assert same(lef["pins"]["VSS"]["shapes"]["met1"], ring)
    assert "POLYGON" not in lef["text"]


# FAILURES

def write_fails(tmp_path, kit, gds, message, cell=CELL, ports=PORTS, **options):
    out = tmp_path / "failed.lef"
    with pytest.raises(SizerError, match=message):
        write_lef(gds, cell, ports, out, kit, **options)
    assert not out.exists()


def test_a_missing_gds_fails(tmp_path, kit):
    write_fails(tmp_path, kit, tmp_path / "absent.gds", "no GDS at .*absent.gds")


def test_a_text_file_in_place_of_a_gds_fails(tmp_path, kit):
    write_fails(tmp_path, kit, CASES / "gds_garbled.txt", "is not a GDS stream")


def test_a_cut_off_gds_fails(tmp_path, kit):
    whole = draw(tmp_path / "whole.gds", kit, block_shapes(), block_labels())
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:200])
    write_fails(tmp_path, kit, cut, "cannot read .*cut.gds")


def test_a_missing_cell_fails(tmp_path, kit):
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    write_fails(tmp_path, kit, gds, f"holds no cell pd_network \\(it holds {CELL}, {CELL}_inner\\)", cell="pd_network")


def test_a_port_with_no_label_fails(tmp_path, kit):
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    write_fails(tmp_path, kit, gds, "port VREF has no label", ports=[*PORTS, "VREF"])


def test_a_label_on_no_metal_fails(tmp_path, kit):
    labels = [*block_labels(), ("m1", "BIAS", (3000, 4000))]
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), labels)
    write_fails(tmp_path, kit, gds, r"the label BIAS at \(3, 4\) um sits on no m1 shape", ports=[*PORTS, "BIAS"])


def test_a_label_over_metal_of_another_layer_fails(tmp_path, kit):
    labels = [label for label in block_labels() if label[1] != "RFOUT"] + [("m2", "RFOUT", (5000, 1000))]
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), labels)
    write_fails(tmp_path, kit, gds, r"the label RFOUT at \(5, 1\) um sits on no m2 shape")


def test_two_ports_on_one_shape_fail(tmp_path, kit):
    labels = [*block_labels(), ("m3", "BIAS", (4500, 500))]
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), labels)
    write_fails(tmp_path, kit, gds, "the labels RFOUT and BIAS sit on the same m3 shape", ports=[*PORTS, "BIAS"])


@pytest.mark.parametrize("ports, options, message", [
    ([], {}, "no port is named"),
    (["VSS", "VSS"], {}, "port VSS is named twice"),
    (["VSS;"], {}, "no plain LEF name"),
    (PORTS, {"directions": {"RFIN": "IN"}}, "DIRECTION IN is not one of"),
    (PORTS, {"directions": {"BIAS": "INPUT"}}, "DIRECTION is given for BIAS"),
    (PORTS, {"uses": {"VSS": "EARTH"}}, "USE EARTH is not one of"),
])
def test_bad_ports_fail(tmp_path, kit, ports, options, message):
    gds = draw(tmp_path / f"{CELL}.gds", kit, block_shapes(), block_labels())
    write_fails(tmp_path, kit, gds, message, ports=ports, **options)


def test_the_command_fails_with_a_reason(tmp_path, kit, capsys):
    out = tmp_path / "out.lef"
    assert main(["lef", "sky130", str(tmp_path / "absent.gds"), "--cell", CELL, "--ports", "VSS", "--out", str(out)]) == 2
    assert "no GDS at" in capsys.readouterr().err
    assert main(["lef", "nokit", str(tmp_path / "absent.gds"), "--cell", CELL, "--ports", "VSS", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()
