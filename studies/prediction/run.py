#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ardent_sizer import sizing, spice  # noqa: E402
from ardent_sizer.errors import SizerError  # noqa: E402
from ardent_sizer.kits import get_kit  # noqa: E402
from ardent_sizer.report import print_table  # noqa: E402
from ardent_sizer.spec import load_spec  # noqa: E402

BUILD = ROOT / "build" / "studies" / "prediction"
TIMEOUT_S = 600


def simulate(kit, limits, netlist, corner, vref, bench, names):
    folder = BUILD / kit.name / f"{corner}_{vref:g}V" / Path(bench).stem
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.bench_header(limits.corners[corner], vref))
    return spice.run_bench(ROOT / bench, header, netlist, folder / "run", names,
                           card_as_is=not kit.series_term_rewrite, timeout_s=TIMEOUT_S)


def main():
    parser = argparse.ArgumentParser(description="The sizer's predictions against ngspice on the built schematic.")
    parser.add_argument("kit", choices=["sky130"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    started = time.time()
    kit = get_kit(arguments.kit)
    spec = load_spec(ROOT / "spec" / f"{kit.name}.toml")
    folder = ROOT / "build" / kit.name
    netlist = folder / "pd_network.spice"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    try:
        sizes = sizing.load_sizes(folder / "sizes.json", spec)
        if not netlist.is_file():
            raise SizerError(f"missing {netlist}; run make build first")
        limits = sizing.load_limits(ROOT / "signoff" / f"predistorter_{kit.name}.limits.toml",
                                    ROOT / "signoff" / "imd3_study.toml")
        steps = sizing.steps_of(spec, kit)
        evaluator = sizing.ModelEvaluator(kit, steps, limits, spec.frequency_ghz * 1e9)
        choice = sizing.Choice(sizes.anode_count, sizes.rb_segments, sizes.cb_units)

        jobs = [(corner, vref, "benches/sparam.sp", ("il_db",)) for corner in limits.corners
                for vref in limits.loss.vref]
        jobs += [(corner, vref, "benches/tran.sp", ("expansion_db", "phase_dev_deg")) for corner in limits.corners
                 for vref in limits.expansion.vref]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            simulated = list(pool.map(lambda job: simulate(kit, limits, netlist, *job), jobs))
    except SizerError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1

    rows, record = [], []
    for (corner, vref, bench, _), figures in zip(jobs, simulated):
        if "il_db" in figures:
            predicted = evaluator.loss(choice, corner, vref)
            pairs = [("loss", predicted, figures["il_db"], "dB")]
        else:
            expansion, phase = evaluator.expansion(choice, corner, vref)
            pairs = [("expansion", expansion, figures["expansion_db"], "dB"),
                     ("phase deviation", phase, figures["phase_dev_deg"], "deg")]
        for name, model_value, spice_value, unit in pairs:
            rows.append([corner, f"{vref:g} V", name, f"{model_value:.3f} {unit}", f"{spice_value:.3f} {unit}",
                         f"{model_value - spice_value:+.3f} {unit}"])
            record.append({"corner": corner, "vref": vref, "figure": name, "model": model_value,
                           "ngspice": spice_value})

    title = (f"{kit.name}: {sizes.anode_count} x {steps.anode_um:g} um anodes, Rb {sizes.rb_segments} x "
             f"{steps.rb_segment_ohm:g} ohm, Cb {sizes.cb_units} x {steps.cb_unit_pf:g} pF, model against ngspice "
             f"on the schematic (python3 studies/prediction/run.py {kit.name}, commit {commit})")
    print_table(title, ["corner", "VREF", "figure", "model", "ngspice", "model - ngspice"], rows)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{kit.name}.json").write_text(json.dumps({"title": title, "rows": record}, indent=2) + "\n")
    print(f"\n{len(jobs)} ngspice runs in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
