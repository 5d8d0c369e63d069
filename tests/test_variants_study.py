import importlib.util
import json
import shutil

import pytest

from conftest import CASES, ROOT
from ardent_sizer import SizerError

LOADER = importlib.util.spec_from_file_location("variants_study", ROOT / "studies" / "variants" / "run.py")
study = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(study)


def variant_folder(tmp_path, report=None, log=None):
    """A variant's folder as its signoff run leaves it, from the cases or from given text."""
    (tmp_path / "build" / "sky130").mkdir(parents=True)
    shutil.copy(CASES / "variant_sizes.json", tmp_path / "build" / "sky130" / "sizes.json")
    (tmp_path / study.CONFIGURATION).parent.mkdir(parents=True)
    shutil.copy(ROOT / study.CONFIGURATION, tmp_path / study.CONFIGURATION)
    (tmp_path / study.REPORT).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / study.REPORT).write_text(report if report is not None else (CASES / "variant_report.json").read_text())
    faulted = tmp_path / study.FAULTS / "added_rb_segments"
    faulted.mkdir(parents=True)
    (faulted / "build.log").write_text(log if log is not None else (CASES / "variant_build_log.txt").read_text())
    return tmp_path


def test_summary_of_a_signoff_run(tmp_path):
    found = study.summary(variant_folder(tmp_path))
    assert found["network"] == "1 x 25 um, Rb 3 x 2000 ohm, Cb 4 x 1.85 pF"
    assert found["verdict"] == "OPEN"
    assert found["rows"]["gain_expansion"] == "pass: 0.9044869 dB (at least 0.5) at tt vref=1.5"
    fault = found["faults"]["added_rb_segments"]
    assert fault["caught"]
    assert fault["network"] == "1 anodes of 25 um, Rb 30 segments of 0.69 x 3.125 um, Cb 4 units of 30.26 um"
    assert fault["text"] == "caught by spec:gain_expansion: 0.4019148 dB (at least 0.5) at ff_cold vref=1.5"
    assert found["faults"]["cb_tenth"]["network"] == "no build"


def test_fault_not_caught_is_shown(tmp_path):
    report = json.loads((CASES / "variant_report.json").read_text())
    report["checks"]["faults"]["items"][-1]["status"] = "fail"
    found = study.summary(variant_folder(tmp_path, json.dumps(report)))
    assert not found["faults"]["added_rb_segments"]["caught"]
    assert found["faults"]["larger_anodes"]["caught"]


def test_missing_report_fails(tmp_path):
    folder = variant_folder(tmp_path)
    (folder / study.REPORT).unlink()
    with pytest.raises(SizerError, match="missing signoff report"):
        study.summary(folder)


def test_garbled_report_fails(tmp_path):
    with pytest.raises(SizerError, match="not valid JSON"):
        study.summary(variant_folder(tmp_path, '{"verdict": "OPEN", "checks": {'))


@pytest.mark.parametrize("check", ["spec", "faults"])
def test_report_without_a_check_fails(tmp_path, check):
    report = json.loads((CASES / "variant_report.json").read_text())
    del report["checks"][check]
    with pytest.raises(SizerError, match=f"has no {check} check"):
        study.summary(variant_folder(tmp_path, json.dumps(report)))


def test_report_without_a_network_row_fails(tmp_path):
    report = json.loads((CASES / "variant_report.json").read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][:1]
    with pytest.raises(SizerError, match="has no row gain_expansion"):
        study.summary(variant_folder(tmp_path, json.dumps(report)))


def test_report_without_a_configured_fault_fails(tmp_path):
    report = json.loads((CASES / "variant_report.json").read_text())
    report["checks"]["faults"]["items"] = [item for item in report["checks"]["faults"]["items"]
                                           if item["name"] != "larger_anodes"]
    with pytest.raises(SizerError, match="not those of signoff/predistorter_sky130.toml"):
        study.summary(variant_folder(tmp_path, json.dumps(report)))


def test_fault_without_a_status_fails(tmp_path):
    report = json.loads((CASES / "variant_report.json").read_text())
    del report["checks"]["faults"]["items"][0]["status"]
    with pytest.raises(SizerError, match="lacks its name, status or text"):
        study.summary(variant_folder(tmp_path, json.dumps(report)))


def test_sizes_without_a_count_fails(tmp_path):
    folder = variant_folder(tmp_path)
    sizes = json.loads((CASES / "variant_sizes.json").read_text())
    del sizes["rb_segments"]
    (folder / "build" / "sky130" / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(SizerError, match="lacks one of"):
        study.summary(folder)


def test_fault_build_without_its_network_line_fails(tmp_path):
    log = (CASES / "variant_build_log.txt").read_text().replace("built pd_network", "drew pd_network")
    with pytest.raises(SizerError, match="holds 0 lines"):
        study.summary(variant_folder(tmp_path, log=log))


# MODEL FIGURE OF A FAULT

def test_model_figure_of_the_drawn_fault(tmp_path):
    # Thirty 2 kOhm segments on one 25 um anode: the model gave 0.394 dB at ff_cold when the
    # fault strength was probed, and signoff 0.402 dB after extraction.
    fault = study.summary(variant_folder(tmp_path))["faults"]["added_rb_segments"]
    assert study.predicted(CASES / "variants" / "sky130_anode_25.toml", fault) == "0.394 dB at ff_cold at VREF 1.5 V"


def test_model_figure_follows_the_drawn_cb(tmp_path):
    fault = {"text": "caught by spec:insertion_loss: 7.0 dB (at most 2) at ff_cold vref=1.5",
             "network": "1 anodes of 10 um, Rb 2 segments of 0.69 x 3.125 um, Cb 5 units of 9.465 um"}
    loss = float(study.predicted(ROOT / "spec" / "sky130.toml", fault).split()[0])
    assert loss > 5.0


def test_model_figure_of_an_unread_network_fails():
    fault = {"text": "caught by spec:gain_expansion: 0.3 dB (at least 0.5) at ss_hot vref=1.5",
             "network": "1 anodes of 10 um, Rb 2 x 2000 ohm"}
    with pytest.raises(SizerError, match="cannot read the drawn network"):
        study.predicted(ROOT / "spec" / "sky130.toml", fault)


def test_command_fault_has_no_model_figure():
    fault = {"text": "the command exited with 1 and printed '1 failed'", "network": "no build"}
    assert study.predicted(ROOT / "spec" / "sky130.toml", fault) == "-"
