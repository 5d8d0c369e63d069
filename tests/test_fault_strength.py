import json
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, replace

import pytest

from conftest import CASES, LIMITS, ROOT
from ardent_sizer import sizing
from ardent_sizer.spec import NETWORK_FIELDS, load_spec

STUDY = ROOT / "signoff" / "imd3_study.toml"
FAULTS = ROOT / "tests" / "faults"

# Each variant changes one setting of the default specification (anode_um 10 is the default).
VARIANTS = {
    "default": (ROOT / "spec" / "sky130.toml", set()),
    "anode_3": (CASES / "variants" / "sky130_anode_3.toml", {"anode_um"}),
    "anode_5": (CASES / "variants" / "sky130_anode_5.toml", {"anode_um"}),
    "anode_15": (CASES / "variants" / "sky130_anode_15.toml", {"anode_um"}),
    "anode_25": (CASES / "variants" / "sky130_anode_25.toml", {"anode_um"}),
    "anode_28": (CASES / "variants" / "sky130_anode_28.toml", {"anode_um"}),
    "one_anode": (CASES / "variants" / "sky130_one_anode.toml", {"max_anodes"}),
}

# Fault, the drawn quantity it raises, what else may follow it, the row it must miss and by how
# much in the model
FAULT_ROWS = {
    "larger_anodes": ("anode_um", {"diode_area_um2", "diode_perimeter_um"}, "loss", 0.5),
    "added_rb_segments": ("rb_segments", set(), "expansion", 0.2),
}

# On an anode of 25 um or more the expansion levels off near 0.4 dB as Rb grows, because the
# anode's junction capacitance alone still falls under drive, so no Rb string misses the row by 0.2 dB.
MISSES = {
    ("anode_25", "added_rb_segments"): "misses:added_rb_segments_anode_25",
    ("anode_28", "added_rb_segments"): "misses:added_rb_segments_anode_28",
}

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


def largest(fault, clean):
    """The most that a fault draws where no smaller step misses its row."""
    return NETWORK_FIELDS["anode_um"][2] if fault == "larger_anodes" else 10 * clean


def figure(variant, plan, row, kit):
    """The model's worst figure on a row for a drawn plan of a variant."""
    spec = load_spec(VARIANTS[variant][0])
    spec = replace(spec, network=replace(spec.network, anode_um=plan["anode_um"]))
    limits, evaluator = sizing.model_of(spec, kit, LIMITS, STUDY)
    choice = sizing.Choice(plan["anode_count"], plan["rb_segments"], plan["cb_units"])
    if row == "loss":
        value = sizing.worst_loss(choice, evaluator, limits)[1]
    else:
        value = sizing.worst_expansion(choice, evaluator, limits)[1]
    return getattr(limits, row).margin(value)


@pytest.fixture(scope="module")
def sized(kit):
    """The sizer's pick on each variant, by the model alone."""
    picks = {}
    for variant, (path, _) in VARIANTS.items():
        spec = load_spec(path)
        limits, evaluator = sizing.model_of(spec, kit, LIMITS, STUDY)
        picks[variant] = sizing.search(evaluator.steps, spec.target_expansion_db, evaluator, limits).choice
    return picks


@pytest.fixture(scope="module")
def clean(sized, kit):
    from ardent_sizer import network

    return {variant: asdict(network.drawn(load_spec(VARIANTS[variant][0]), sizing.Sizes(**asdict(choice)), kit))
            for variant, choice in sized.items()}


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


def cases():
    for variant in VARIANTS:
        for fault in FAULT_ROWS:
            marks = ()
            if (variant, fault) in MISSES:
                marks = pytest.mark.xfail(strict=True, raises=AssertionError,
                                          reason=f"listed miss {MISSES[variant, fault]} in signoff/pending")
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
def test_fault_misses_its_row_by_a_clear_margin(variant, fault, clean, patched, kit):
    key, _, row, margin = FAULT_ROWS[fault]
    plan = patched[fault][variant]
    assert plan[key] > clean[variant][key]
    assert figure(variant, plan, row, kit) <= -margin


@pytest.mark.parametrize("variant, fault", [pytest.param(v, f, id=f"{v}-{f}") for v in VARIANTS for f in FAULT_ROWS])
def test_fault_draws_the_least_that_misses_or_its_largest(variant, fault, clean, patched, kit):
    key, _, row, margin = FAULT_ROWS[fault]
    plan = patched[fault][variant]
    if figure(variant, plan, row, kit) > -margin:
        assert plan[key] == largest(fault, clean[variant][key])
    elif plan[key] - 1 > clean[variant][key]:
        assert figure(variant, {**plan, key: plan[key] - 1}, row, kit) > -margin


@pytest.mark.parametrize("fault", FAULT_ROWS)
def test_fault_changes_nothing_but_its_own_quantity(fault, clean, patched):
    key, follows, _, _ = FAULT_ROWS[fault]
    for variant in VARIANTS:
        plan = patched[fault][variant]
        changed = {name for name in plan if plan[name] != clean[variant][name]}
        assert key in changed and changed <= {key} | follows, variant


def test_every_listed_miss_stands_in_pending():
    pending = (ROOT / "signoff" / "pending").read_text()
    for key in MISSES.values():
        assert re.search(rf"^{re.escape(key)}\s", pending, re.M), key


def test_every_fault_patch_says_it_is_a_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name
