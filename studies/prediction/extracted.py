#!/usr/bin/env python3
import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ardent_sizer import sizing  # noqa: E402
from ardent_sizer.errors import SizerError  # noqa: E402
from ardent_sizer.kits import get_kit  # noqa: E402
from ardent_sizer.report import print_table  # noqa: E402
from ardent_sizer.spec import load_spec  # noqa: E402

VALUES = Path("build/signoff/predistorter_sky130/spec/values.csv")

# ROWS
# Each row of the table: signoff's row, the figure's name in the prediction, and its unit.
ROWS = [("insertion_loss", "loss", "dB"), ("gain_expansion", "expansion", "dB"),
        ("buffer_dc_gain", "dc_gain_db", "dB"), ("phase_margin", "phase_margin_deg", "deg")]


def read_values(path):
    """Every value that signoff judged on the extracted layout, keyed by (row, corner, vref)."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SizerError(f"missing {path}; run signoff first") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise SizerError(f"{path}: the header is {reader.fieldnames}, not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(reader, start=2):
        where = line["where"].split()
        if len(where) < 2 or not where[1].startswith("vref=") or None in line.values():
            raise SizerError(f"{path}, line {number}: cannot read {line}")
        if line["netlist"] != "layout" or len(where) > 2:
            continue
        try:
            values[(line["row"], where[0], float(where[1][5:]))] = float(line["value"])
        except ValueError:
            raise SizerError(f"{path}, line {number}: '{line['value']}' is not a number") from None
    return values


def predictions(spec, kit, sizes_path):
    """The model's loss and expansion and the op-amp sizer's gain and margin at every point."""
    limits, evaluator = sizing.model_of(spec, kit)
    sizes = sizing.load_sizes(sizes_path, spec)
    choice = sizing.Choice(sizes.anode_count, sizes.rb_segments, sizes.cb_units)
    buffer = json.loads(Path(sizes_path).read_text()).get("buffer", {}).get("predicted")
    if not buffer:
        raise SizerError(f"{sizes_path} holds no buffer predictions")
    predicted = {}
    for corner in limits.corners:
        for vref in limits.loss.vref:
            predicted[("insertion_loss", corner, vref)] = evaluator.loss(choice, corner, vref)
        for vref in limits.expansion.vref:
            predicted[("gain_expansion", corner, vref)] = evaluator.expansion(choice, corner, vref)[0]
        for vref in spec.vref_v:
            point = buffer.get(sizing.point_name((corner, vref)))
            if point is None:
                raise SizerError(f"{sizes_path} has no buffer prediction at {corner}, VREF {vref:g} V")
            predicted[("buffer_dc_gain", corner, vref)] = point["dc_gain_db"]
            predicted[("phase_margin", corner, vref)] = point["phase_margin_deg"]
    return predicted


def compare(predicted, values):
    """Rows of the table; a point that signoff did not judge fails."""
    rows = []
    for row, _, unit in ROWS:
        for (name, corner, vref), model_value in predicted.items():
            if name != row:
                continue
            if (name, corner, vref) not in values:
                raise SizerError(f"signoff judged {row} at {corner}, VREF {vref:g} V on no extracted netlist")
            extracted = values[(name, corner, vref)]
            rows.append([row, corner, f"{vref:g} V", f"{model_value:.3f} {unit}", f"{extracted:.3f} {unit}",
                         f"{model_value - extracted:+.3f} {unit}"])
    return rows


def main():
    parser = argparse.ArgumentParser(description="The sizer's predictions against signoff's figures after extraction.")
    parser.add_argument("kit", choices=["sky130"])
    parser.add_argument("--values", default=str(VALUES), help="signoff's spec/values.csv")
    arguments = parser.parse_args()
    kit = get_kit(arguments.kit)
    spec = load_spec(ROOT / "spec" / f"{kit.name}.toml")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    try:
        rows = compare(predictions(spec, kit, ROOT / "build" / kit.name / "sizes.json"),
                       read_values(ROOT / arguments.values))
    except SizerError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print_table(f"{kit.name}: predicted against signoff after extraction (python3 studies/prediction/extracted.py "
                f"{kit.name}, commit {commit})", ["row", "corner", "VREF", "predicted", "extracted",
                                                  "predicted - extracted"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
