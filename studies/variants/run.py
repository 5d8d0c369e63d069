#!/usr/bin/env python3
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ardent_sizer import sizing  # noqa: E402
from ardent_sizer.errors import SizerError  # noqa: E402
from ardent_sizer.kits import get_kit  # noqa: E402
from ardent_sizer.report import print_table  # noqa: E402
from ardent_sizer.spec import load_spec  # noqa: E402

BUILD = ROOT / "build" / "variants"
CASES = ROOT / "tests" / "cases" / "variants"
CONFIGURATION = Path("signoff/predistorter_sky130.toml")
REPORT = Path("build/signoff/predistorter_sky130/report.json")
FAULTS = Path("build/signoff/predistorter_sky130/faults")
BUILT = re.compile(r"^built pd_network for \S+ in \S+: (.+)$", re.M)
DRAWN = re.compile(r"^(\d+) anodes of ([\d.]+) um, Rb (\d+) segments of ([\d.]+) x ([\d.]+) um, "
                   r"Cb (\d+) units of ([\d.]+) um$")
CAUGHT = re.compile(r"^caught by spec:(\w+): ")
ROWS = ("insertion_loss", "gain_expansion")


def variants():
    """The default specification and each variant of it in tests/cases/variants."""
    found = {"default": ROOT / "spec" / "sky130.toml"}
    found.update({path.stem.removeprefix("sky130_"): path for path in sorted(CASES.glob("sky130_*.toml"))})
    return found


def scratch_copy(name, spec):
    """The project's files, as git lists them, in a folder of the variant's own with its specification."""
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    for relative in filter(None, listed.split("\0")):
        source = ROOT / relative
        if source.is_file():
            (folder / relative).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / relative)
    shutil.copyfile(spec, folder / "spec" / "sky130.toml")
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise SizerError(f"missing {what} {path}") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None


def items(report, check, path):
    """A check's items by name, each with a name, a status and a text."""
    checks = report.get("checks") if isinstance(report, dict) else None
    section = checks.get(check) if isinstance(checks, dict) else None
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise SizerError(f"{path} has no {check} check")
    for item in section["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise SizerError(f"{path}: an item of the {check} check lacks its name, status or text")
    return {item["name"]: item for item in section["items"]}


def fault_names(folder):
    """The [[fault]] names of the configuration that the variant's run used."""
    try:
        faults = tomllib.loads((folder / CONFIGURATION).read_text()).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"cannot read {folder / CONFIGURATION} ({error})") from None
    return {fault["name"] if "name" in fault else Path(fault["patch"]).stem for fault in faults}


def fault_network(folder, fault):
    """The network that a fault's build drew, from the line that 'ardent-sizer build' prints."""
    log = folder / FAULTS / fault / "build.log"
    if not log.is_file():
        return "no build"
    found = BUILT.findall(log.read_text())
    if len(found) != 1:
        raise SizerError(f"{log} holds {len(found)} lines 'built pd_network', not one")
    return found[0]


def summary(folder):
    """The sized network, the two network rows, the verdict and every fault of one variant's signoff run."""
    sizes = read_json(folder / "build" / "sky130" / "sizes.json", "sizes")
    report = read_json(folder / REPORT, "signoff report")
    rows = items(report, "spec", folder / REPORT)
    faults = items(report, "faults", folder / REPORT)
    missing = [row for row in ROWS if row not in rows]
    if missing:
        raise SizerError(f"{folder / REPORT} has no row {missing[0]}")
    if set(faults) != fault_names(folder):
        raise SizerError(f"{folder / REPORT} lists the faults {', '.join(sorted(faults)) or 'none'}, "
                         f"not those of {CONFIGURATION}")
    keys = ("anode_count", "anode_um", "rb_segments", "rb_segment_ohm", "cb_units", "cb_unit_pf")
    if not isinstance(sizes, dict) or not all(isinstance(sizes.get(key), (int, float)) for key in keys):
        raise SizerError(f"{folder / 'build' / 'sky130' / 'sizes.json'} lacks one of {', '.join(keys)}")
    return {
        "network": (f"{sizes['anode_count']} x {sizes['anode_um']:g} um, Rb {sizes['rb_segments']} x "
                    f"{sizes['rb_segment_ohm']:g} ohm, Cb {sizes['cb_units']} x {sizes['cb_unit_pf']:g} pF"),
        "rows": {row: f"{rows[row]['status']}: {rows[row]['text'].split(';')[0]}" for row in ROWS},
        "verdict": report.get("verdict"),
        "faults": {name: {"caught": item["status"] == "pass", "text": item["text"].split(";")[0],
                          "network": fault_network(folder, name)} for name, item in sorted(faults.items())},
    }


def predicted(spec_path, fault):
    """The model's worst figure, on the row that caught the fault, for the network that the fault drew."""
    row, drawn = CAUGHT.match(fault["text"]), DRAWN.match(fault["network"])
    if row is None or row.group(1) not in ROWS:
        return "-"
    if drawn is None:
        raise SizerError(f"cannot read the drawn network '{fault['network']}'")
    anodes, anode_um, segments, width_um, length_um, units, side_um = drawn.groups()
    spec, kit = load_spec(spec_path), get_kit("sky130")
    limits, evaluator = sizing.model_of(spec, kit, ROOT / "signoff" / "predistorter_sky130.limits.toml",
                                        ROOT / "signoff" / "imd3_study.toml")
    steps = replace(evaluator.steps, anode_um=float(anode_um), rb_width_um=float(width_um),
                    rb_length_um=float(length_um), cb_side_um=float(side_um))
    evaluator = sizing.ModelEvaluator(kit, steps, limits, spec.frequency_ghz * 1e9)
    choice = sizing.Choice(int(anodes), int(segments), int(units))
    if row.group(1) == "insertion_loss":
        point, value = sizing.worst_loss(choice, evaluator, limits)
    else:
        point, value, _ = sizing.worst_expansion(choice, evaluator, limits)
    return f"{value:.3f} dB at {sizing.point_name(point)}"


def run(name, spec):
    started = time.time()
    folder = scratch_copy(name, spec)
    with (folder / "variant.log").open("w") as log:
        made = subprocess.run(["make", "--no-print-directory", "signoff"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    try:
        found = summary(folder)
        for fault in found["faults"].values():
            fault["model"] = predicted(spec, fault)
    except SizerError as error:
        found = {"error": f"{error}; make exited with {made.returncode}, see {folder / 'variant.log'}"}
    return {"variant": name, "seconds": round(time.time() - started), **found}


def main():
    parser = argparse.ArgumentParser(description="Each variant specification built and signed off in a copy of its own.")
    parser.add_argument("--jobs", type=int, default=2, help="variants at once (default 2)")
    arguments = parser.parse_args()
    if not (ROOT / ".venv" / ".installed").is_file():
        sys.exit("study: no .venv in the project; run make first")
    started = time.time()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), variants().items()))
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "summary.json").write_text(json.dumps({"commit": commit, "results": results}, indent=2) + "\n")

    done = [result for result in results if "error" not in result]
    print_table(f"Variants on {commit}", ["variant", "sized network", "insertion_loss", "gain_expansion", "verdict", "s"],
                [[r["variant"], r["network"], r["rows"]["insertion_loss"], r["rows"]["gain_expansion"], r["verdict"],
                  r["seconds"]] for r in done])
    print_table("Faults", ["variant", "fault", "drawn network", "caught", "signoff", "model"],
                [[r["variant"], name, fault["network"], "yes" if fault["caught"] else "NO", fault["text"], fault["model"]]
                 for r in done for name, fault in r["faults"].items()])
    for result in results:
        if "error" in result:
            print(f"{result['variant']}: {result['error']}")
    print(f"\n{len(results)} variants in {time.time() - started:.0f} s with {arguments.jobs} at once; "
          f"{BUILD / 'summary.json'}")
    failed = [r["variant"] for r in results if "error" in r or r["verdict"] not in ("OPEN", "PASS")
              or not all(fault["caught"] for fault in r["faults"].values())]
    if failed:
        sys.exit(f"study: {', '.join(failed)} not signed off as OPEN or PASS with every fault caught")


if __name__ == "__main__":
    main()
