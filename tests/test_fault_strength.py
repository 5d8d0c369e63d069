import json
import shutil
import subprocess
import sys
from dataclasses import asdict

import pytest

from conftest import CASES, LIMITS, ROOT
from ardent_sizer import sizing
from ardent_sizer.spec import load_spec

STUDY = ROOT / "signoff" / "imd3_study.toml"
FAULTS = ROOT / "tests" / "faults"

# Each variant changes one setting of the default specification (anode_um 10 is the default).
VARIANTS = {
    "default": (ROOT / "spec" / "sky130.toml", set()),
    "anode_5": (CASES / "variants" / "sky130_anode_5.toml", {"anode_um"}),
    "anode_15": (CASES / "variants" / "sky130_anode_15.toml", {"anode_um"}),
    "anode_25": (CASES / "variants" / "sky130_anode_25.toml", {"anode_um"}),
    "one_anode": (CASES / "variants" / "sky130_one_anode.toml", {"max_anodes"}),
}

# Fault, the count it raises, the row it must miss, by how much in the model, and its largest count
FAULT_ROWS = {
    "added_anodes": ("anode_count", "loss", 0.5, 100),
    "added_rb_segments": ("rb_segments", "expansion", 0.2, 10),
}

# On a 25 um anode the expansion levels off near 0.4 dB as Rb grows, because the anode's
# junction capacitance alone still falls under drive, so no Rb string misses the row by 0.2 dB.
MISSES = {("anode_25", "added_rb_segments"): "misses:added_rb_segments_anode_25"}

# Prints the drawn plan of each variant from the copy that the driver runs in.
DRIVER = """
import json, sys
from dataclasses import asdict
from ardent_sizer import network
from ardent_sizer.kits import get_kit
from ardent_sizer.sizing import Sizes
from ardent_sizer.spec import load_spec
kit = get_kit("sky130")
jobs = json.loads(sys.argv[1])
plans = {name: asdict(network.drawn(load_spec(path), Sizes(*counts), kit)) for name, (path, counts) in jobs.items()}
print(json.dumps({"module": network.__file__, "plans": plans}))
"""


def model(variant, kit):
    spec = load_spec(VARIANTS[variant][0])
    return (spec, *sizing.model_of(spec, kit, LIMITS, STUDY))


@pytest.fixture(scope="module")
def sized(kit):
    """The sizer's pick on each variant, by the model alone."""
    picks = {}
    for variant in VARIANTS:
        spec, limits, evaluator = model(variant, kit)
        picks[variant] = sizing.search(evaluator.steps, spec.target_expansion_db, evaluator, limits).choice
    return picks


@pytest.fixture(scope="module")
def patched(sized, tmp_path_factory):
    """The drawn plan of every variant under each fault, from a patched copy of the package."""
    jobs = {variant: (str(VARIANTS[variant][0]), [choice.anode_count, choice.rb_segments, choice.cb_units])
            for variant, choice in sized.items()}
    plans = {}
    for fault in FAULT_ROWS:
        copy = tmp_path_factory.mktemp(fault)
        shutil.copytree(ROOT / "ardent_sizer", copy / "ardent_sizer")
        shutil.copytree(ROOT / "signoff", copy / "signoff")
        applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        run = subprocess.run([sys.executable, "-c", DRIVER, json.dumps(jobs)], cwd=copy, capture_output=True,
                             text=True, timeout=600)
        assert run.returncode == 0, run.stderr
        printed = json.loads(run.stdout)
        assert printed["module"].startswith(str(copy))
        plans[fault] = printed["plans"]
    return plans


def figure(row, choice, evaluator, limits):
    if row == "loss":
        return sizing.worst_loss(choice, evaluator, limits)[1]
    return sizing.worst_expansion(choice, evaluator, limits)[1]


def faulted(plan):
    return sizing.Choice(plan["anode_count"], plan["rb_segments"], plan["cb_units"])


def cases():
    for variant in VARIANTS:
        for fault in FAULT_ROWS:
            marks = ()
            if (variant, fault) in MISSES:
                marks = pytest.mark.xfail(strict=True, reason=f"listed miss {MISSES[variant, fault]} in signoff/pending")
            yield pytest.param(variant, fault, marks=marks, id=f"{variant}-{fault}")


# VARIANTS

@pytest.mark.parametrize("variant", VARIANTS)
def test_each_variant_changes_one_setting(variant):
    default, spec = load_spec(VARIANTS["default"][0]), load_spec(VARIANTS[variant][0])
    changed = {key for key, value in asdict(spec.network).items() if asdict(default.network)[key] != value}
    assert changed == VARIANTS[variant][1]
    assert (spec.kit, spec.vref_v, spec.target_expansion_db) == (default.kit, default.vref_v,
                                                                 default.target_expansion_db)


# FAULT STRENGTH

@pytest.mark.parametrize("variant, fault", list(cases()))
def test_fault_misses_its_row_by_a_clear_margin(variant, fault, sized, patched, kit):
    count, row, margin, _ = FAULT_ROWS[fault]
    _, limits, evaluator = model(variant, kit)
    plan = patched[fault][variant]
    assert plan[count] > getattr(sized[variant], count)
    assert getattr(limits, row).margin(figure(row, faulted(plan), evaluator, limits)) <= -margin


@pytest.mark.parametrize("variant, fault", [pytest.param(v, f, id=f"{v}-{f}") for v in VARIANTS for f in FAULT_ROWS])
def test_fault_draws_the_fewest_that_miss_or_its_largest(variant, fault, sized, patched, kit):
    count, row, margin, most = FAULT_ROWS[fault]
    _, limits, evaluator = model(variant, kit)
    plan = patched[fault][variant]
    clean = getattr(sized[variant], count)
    drawn = faulted(plan)
    missed = getattr(limits, row).margin(figure(row, drawn, evaluator, limits)) <= -margin
    fewer = sizing.Choice(**{**asdict(drawn), count: plan[count] - 1})
    if not missed:
        assert plan[count] == most * clean
    elif plan[count] - 1 > clean:
        assert getattr(limits, row).margin(figure(row, fewer, evaluator, limits)) > -margin


@pytest.mark.parametrize("fault", FAULT_ROWS)
def test_fault_changes_nothing_but_its_count(fault, sized, patched, kit):
    from ardent_sizer import network
    from ardent_sizer.sizing import Sizes

    count = FAULT_ROWS[fault][0]
    for variant, choice in sized.items():
        clean = asdict(network.drawn(load_spec(VARIANTS[variant][0]), Sizes(**asdict(choice)), kit))
        plan = patched[fault][variant]
        changed = {key for key in clean if clean[key] != plan[key]}
        assert changed <= {count, "diode_area_um2", "diode_perimeter_um"}, variant
        assert count in changed, variant


def test_every_fault_patch_says_it_is_a_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name
