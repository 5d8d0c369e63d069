import copy
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, REFERENCE, ROOT, corner_header, drawn_cells, schematic_netlist
from ardent_sizer import SizerError, buffer, schematic, spice
from ardent_sizer.spec import load_spec

PLAN_RECORD = json.loads((CASES / "buffer_plan.json").read_text())


@pytest.fixture(scope="module")
def plan():
    return buffer.plan_from(PLAN_RECORD)


@pytest.fixture(scope="module")
def netlists(kit, plan, tmp_path_factory):
    """pd_network, pd_buffer and predistorter written into one folder and netlisted by xschem."""
    folder = drawn_cells(kit, plan, tmp_path_factory.mktemp("cells"))
    return {name: (folder / f"{name}.spice").read_text() for name in ("pd_network", "pd_buffer", "predistorter")}


def cell_body(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert match, name
    return match.group(0)


def devices(text):
    """Each kit device of a netlist as (instance, nets, model, parameters, statement)."""
    found = []
    for _, _, statement in spice.statements(text):
        fields = statement.split()
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if models:
            at = models[0]
            parameters = dict(field.split("=", 1) for field in fields[at + 1:] if "=" in field)
            found.append((fields[0][1:], fields[1:at], fields[at], parameters, statement))
    return found


@pytest.mark.parametrize("cell", ["pd_buffer", "predistorter"])
def test_every_device_of_the_plan_is_drawn_at_its_size(netlists, plan, cell):
    drawn = {name: (nets, model, parameters, statement) for name, nets, model, parameters, statement in
             devices(cell_body(netlists[cell], "pd_buffer"))}
    expected = len(buffer.MOS) + sum(r.segments for r in plan.resistors.values()) + sum(
        c.units for c in plan.capacitors.values())
    assert len(drawn) == expected == 42

    for name, (kind, *nets) in buffer.MOS.items():
        device = plan.devices[name]
        found_nets, model, parameters, statement = drawn[name]
        assert found_nets == nets
        assert model == f"sky130_fd_pr__{kind}_01v8"
        assert float(parameters["W"]) == pytest.approx(device.finger_um * device.fingers)
        assert float(parameters["L"]) == pytest.approx(device.length_um)
        assert int(parameters["nf"]) == device.fingers
        assert "ad='int((nf+1)/2) * W/nf * 0.29'" in statement

    for name, (start, end) in buffer.RESISTORS.items():
        resistor = plan.resistors[name]
        segments = [drawn[f"{name}_{k + 1}"] for k in range(resistor.segments)]
        assert all(model == "sky130_fd_pr__res_high_po_0p35" for _, model, _, _ in segments)
        assert all(float(parameters["L"]) == pytest.approx(resistor.segment_length_um)
                   for _, _, parameters, _ in segments)
        assert all(nets[2] == "VSS" for nets, _, _, _ in segments)
        ends = [net for nets, _, _, _ in segments for net in nets[:2]]
        assert ends.count(start) == 1 and ends.count(end) == 1
        assert all(ends.count(net) == 2 for net in set(ends) - {start, end})

    for name, (top, bottom) in buffer.CAPACITORS.items():
        capacitor = plan.capacitors[name]
        for unit in range(capacitor.units):
            nets, model, parameters, _ = drawn[f"{name}_{unit + 1}"]
            assert nets == [top, bottom]
            assert model == "sky130_fd_pr__cap_mim_m3_1"
            assert float(parameters["W"]) == float(parameters["L"]) == capacitor.side_um


def test_a_resistor_string_is_in_series(netlists, plan):
    resistor = plan.resistors["RLS1"]
    segments = {name: nets for name, nets, _, _, _ in devices(netlists["pd_buffer"]) if name.startswith("RLS1_")}
    assert len(segments) == resistor.segments == 10
    path = ["D1"]
    while path[-1] != "G3":
        step = [nets for nets in segments.values() if path[-1] in nets[:2] and not set(nets[:2]) <= set(path)]
        assert len(step) == 1
        path.append(next(net for net in step[0][:2] if net != path[-1]))
    assert path == ["D1"] + [f"RLS1_{k}" for k in range(1, 10)] + ["G3"]


def test_buffer_ports_in_order(netlists):
    assert re.search(r"^\.subckt pd_buffer VREF FB BIAS VDDA VSS$", netlists["pd_buffer"], re.M)
    assert re.search(r"^\.subckt pd_buffer VREF FB BIAS VDDA VSS$", netlists["predistorter"], re.M)


def test_top_cell_ties_fb_to_bias(netlists):
    top = cell_body(netlists["predistorter"], "predistorter")
    assert re.search(r"^\.subckt predistorter RFIN RFOUT VREF VDDA VSS$", top, re.M)
    instances = {fields[0]: fields[1:] for fields in (line.split() for line in top.splitlines()[1:-1])
                 if fields and fields[0].startswith("x")}
    assert instances == {"xnetwork": ["RFIN", "RFOUT", "BIAS", "VSS", "pd_network"],
                         "xbuffer": ["VREF", "BIAS", "BIAS", "VDDA", "VSS", "pd_buffer"]}


def test_top_cell_netlist_holds_all_three_cells(netlists):
    assert sorted(spice.SUBCKT.findall(netlists["predistorter"])) == ["pd_buffer", "pd_network", "predistorter"]
    assert "\n.end\n" not in netlists["predistorter"]


# BENCHES ON THE DRAWN CELLS
def test_benches_run_on_the_drawn_cells(kit, netlists, tmp_path):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    for name, text in netlists.items():
        (tmp_path / f"{name}.spice").write_text(text)
    op = spice.run_bench(ROOT / "benches" / "op.sp", header, tmp_path / "predistorter.spice", tmp_path / "op",
                         ["ibias_ma", "bias_error_mv"])
    assert 0.2 < op["ibias_ma"] < 0.5
    assert op["bias_error_mv"] < 5
    loop = spice.run_bench(ROOT / "benches" / "loop.sp", header, tmp_path / "pd_buffer.spice", tmp_path / "loop",
                           ["dc_gain_db", "phase_margin_deg"], loads=[tmp_path / "pd_network.spice"])
    assert 60 < loop["dc_gain_db"] < 80
    assert loop["phase_margin_deg"] > 55


def test_the_runner_counts_alone_leave_the_loop_without_a_dc_point(kit, netlists, tmp_path):
    # At tt with VREF = 1.1 V both fixed ladders of the runner fail and ngspice falls back to
    # its transient operating point.
    header = corner_header(kit, "tt", 1.1, tmp_path / "header.spice")
    netlist = tmp_path / "predistorter.spice"
    netlist.write_text(netlists["predistorter"])
    bench = ROOT / "benches" / "op.sp"
    counts = re.compile(r"^\.options itl1=500 itl2=500 gminsteps=1 srcsteps=200$", re.M)
    assert len(counts.findall(bench.read_text())) == 1
    plain = tmp_path / "op.sp"
    plain.write_text(counts.sub("", bench.read_text()))
    with pytest.raises(SizerError, match="void run"):
        spice.run_bench(plain, header, netlist, tmp_path / "plain", ["ibias_ma"])
    assert spice.run_bench(bench, header, netlist, tmp_path / "bounded", ["ibias_ma"])["ibias_ma"] > 0.2


# PLAN RECORD
def broken(change):
    record = copy.deepcopy(PLAN_RECORD)
    change(record)
    return record


@pytest.mark.parametrize("change, message", [
    (lambda r: r["devices"].pop("M6"), "the buffer record has no device M6"),
    (lambda r: r["resistors"].pop("RZ"), "the buffer record has no resistor RZ"),
    (lambda r: r["capacitors"].pop("CC"), "the buffer record has no capacitor CC"),
    (lambda r: r.pop("capacitors"), "the buffer record has no table 'capacitors'"),
    (lambda r: r["devices"].update(M8=r["devices"]["M7"]), "the buffer record names an unknown device M8"),
    (lambda r: r["devices"]["M6"].update(kind="nfet"), "buffer device M6 must be of kind 'pfet', not 'nfet'"),
    (lambda r: r["devices"].update(M1="nfet"), "buffer device M1 must be a table"),
    (lambda r: r["devices"]["M1"].update(length_um=0), "buffer device M1 length_um must be a positive number, not 0"),
    (lambda r: r["devices"]["M1"].update(finger_um="5u"), "device M1 finger_um must be a positive number, not '5u'"),
    (lambda r: r["devices"]["M1"].update(fingers=2.5), "buffer device M1 fingers must be a whole number, not 2.5"),
    (lambda r: r["devices"]["M1"].update(fingers=True), "device M1 fingers must be a positive number, not True"),
    (lambda r: r["resistors"]["RREF"].update(segments=0), "buffer resistor RREF segments must be a positive number"),
    (lambda r: r["resistors"]["RREF"].pop("width_um"), "resistor RREF width_um must be a positive number, not None"),
    (lambda r: r["capacitors"]["CC"].update(side_um=float("nan")), "capacitor CC side_um must be a positive number"),
    (lambda r: r["capacitors"].update(CC=[3, 30]), "buffer capacitor CC must be a table"),
], ids=["missing_device", "missing_resistor", "missing_capacitor", "missing_table", "unknown_device", "wrong_kind",
        "bare_kind",
        "zero_length", "garbled_finger", "part_finger", "boolean_fingers", "no_segments", "no_width", "nan_side",
        "garbled_capacitor"])
def test_a_broken_plan_record_fails(change, message):
    with pytest.raises(SizerError, match=re.escape(message)):
        buffer.plan_from(broken(change))


def test_no_buffer_table_fails():
    with pytest.raises(SizerError, match="sizes.json has no 'buffer' table"):
        buffer.plan_from(None)


def test_plan_record_reads_back(plan):
    assert buffer.plan_from(buffer.plan_record(plan)) == plan


# BUILD COMMAND
def sizes_record(buffer_table):
    network = load_spec(ROOT / "spec" / "sky130.toml").network
    record = {"anode_um": network.anode_um, "rb_segment_ohm": network.rb_segment_ohm,
              "cb_unit_pf": network.cb_unit_pf, "anode_count": REFERENCE.anode_count,
              "rb_segments": REFERENCE.rb_segments, "cb_units": REFERENCE.cb_units}
    if buffer_table is not None:
        record["buffer"] = buffer_table
    return record


def build(folder, buffer_table):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.json").write_text(json.dumps(sizes_record(buffer_table)))
    return subprocess.run([sys.executable, "-m", "ardent_sizer", "build", "sky130", "--out", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=dict(os.environ))


def test_build_writes_every_cell(tmp_path):
    result = build(tmp_path, PLAN_RECORD)
    assert result.returncode == 0, result.stderr
    for name in ("pd_network", "pd_buffer", "predistorter"):
        assert (tmp_path / "xschem" / f"{name}.sch").is_file()
        assert (tmp_path / "xschem" / f"{name}.sym").is_file()
        assert (tmp_path / f"{name}.spice").is_file()
    for name in ("pd_network.gds", "pd_buffer.gds", "predistorter.gds", "predistorter.lef"):
        assert (tmp_path / name).is_file(), name
    text = (tmp_path / "predistorter.spice").read_text()
    assert sorted(spice.SUBCKT.findall(text)) == ["pd_buffer", "pd_network", "predistorter"]
    assert "PIN VREF" in (tmp_path / "predistorter.lef").read_text()


def test_a_buffer_table_without_predictions_fails_the_build(tmp_path):
    result = build(tmp_path, broken(lambda r: r.pop("predicted")))
    assert result.returncode == 2
    assert result.stderr.strip() == "ardent-sizer: error: the buffer record has no predictions, from which the risers are sized"


def test_a_segment_length_off_the_grid_fails_the_build(tmp_path):
    result = build(tmp_path, broken(lambda r: r["resistors"]["RLS1"].update(segment_length_um=24.122)))
    assert result.returncode == 2
    assert result.stderr.strip() == "ardent-sizer: error: resistor segment length of 24.122 um is off the 0.005 um grid"


def test_build_without_a_buffer_table_fails_after_the_network(tmp_path):
    result = build(tmp_path, None)
    assert result.returncode == 2
    assert result.stderr.strip() == (f"ardent-sizer: error: {tmp_path / 'sizes.json'} has no 'buffer' table, "
                                     "so pd_buffer and predistorter are not built")
    assert (tmp_path / "pd_network.spice").is_file() and (tmp_path / "pd_network.gds").is_file()
    assert not (tmp_path / "pd_buffer.spice").exists()
    assert not (tmp_path / "predistorter.spice").exists()


def test_build_with_a_garbled_buffer_table_fails(tmp_path):
    result = build(tmp_path, broken(lambda r: r["devices"]["M7"].update(fingers="fifty")))
    assert result.returncode == 2
    assert result.stderr.strip() == ("ardent-sizer: error: buffer device M7 fingers must be a positive number, "
                                     "not 'fifty'")
    assert not (tmp_path / "pd_buffer.spice").exists()
