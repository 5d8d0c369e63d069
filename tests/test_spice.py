import os
import subprocess
import sys
import time

import pytest

from conftest import CASES, LIMITS, ROOT, corner_header
from ardent_sizer import SizerError, spice
from ardent_sizer.spec import locked_corners

BENCH = ROOT / "benches" / "sparam.sp"
DIODE = spice.DIODE


def run_bench_command(folder, header, netlist, seed="", *figures):
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    return subprocess.run([sys.executable, "-m", "ardent_sizer", "bench", str(BENCH), *(figures or ["il_db"])],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)


# SERIES TERM
def test_series_term_is_set_on_every_diode():
    text = (f"X5 a VSS {DIODE} perim=40 area=100\nX6 b c res\n"
            f"x7 a VSS {DIODE} area=100 rs_int=600e-12 perim=40\n")
    lines = spice.without_series_term(text).splitlines()
    assert lines[0] == f"X5 a VSS {DIODE} perim=40 area=100 rs_int=0"
    assert lines[1] == "X6 b c res"
    assert lines[2] == f"x7 a VSS {DIODE} area=100 perim=40 rs_int=0"
    assert spice.diode_instances(text) == ["X5", "x7"]


def test_a_series_term_on_a_continuation_line_is_dropped():
    text = f"X1 a VSS {DIODE}\n+ area=100 perim=40\n+ rs_int=1e6\nR1 a b 1k\n+ tc1=0\n"
    assert spice.without_series_term(text).splitlines() == [
        f"X1 a VSS {DIODE} area=100 perim=40 rs_int=0", "R1 a b 1k", "+ tc1=0"]
    assert spice.diode_instances(text) == ["X1"]


@pytest.mark.parametrize("comment", ["$ drawn anode", "; drawn anode", "// drawn anode"])
def test_an_inline_comment_does_not_swallow_the_series_term(comment):
    text = f"X1 a VSS {DIODE} area=100 perim=40 {comment}\n"
    assert spice.without_series_term(text) == f"X1 a VSS {DIODE} area=100 perim=40 rs_int=0\n"


def test_other_diode_cards_are_left_alone():
    text = f"X1 a VSS {DIODE}_esd area=1 perim=4\nX2 a VSS {DIODE} area=1 perim=4\n"
    lines = spice.without_series_term(text).splitlines()
    assert lines[0] == f"X1 a VSS {DIODE}_esd area=1 perim=4"
    assert lines[1].endswith("rs_int=0")


def test_netlist_without_the_diode_fails():
    with pytest.raises(SizerError, match=f"no {DIODE}"):
        spice.without_series_term("X1 a b sky130_fd_pr__res_high_po_0p69 l=3\n")


# NGSPICE RUNNER
def test_dc_counts_reach_every_deck(tmp_path):
    spice.run((CASES / "silent.sp").read_text().replace("op\n", "op\nlet va = v(a)\nprint va\n"), tmp_path, ["va"])
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0] == "* deck that prints no figure"
    assert lines[1] == spice.dc_options().strip()
    for name, value in spice.DC_COUNTS.items():
        assert f" {name}={value}" in lines[1]


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SizerError, match="ngspice"):
        spice.run((CASES / "error.sp").read_text(), tmp_path, ["v(a)"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SizerError, match="printed no il_db"):
        spice.run((CASES / "silent.sp").read_text(), tmp_path, ["il_db"])


def test_figures_keep_the_last_value():
    assert spice.figures("il_db = 1.5\nnoise\nil_db = 1.25e+00\n") == {"il_db": 1.25}


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizerError, match="ngspice is not on PATH"):
        spice.run((CASES / "silent.sp").read_text(), tmp_path, ["il_db"])


def test_bench_without_a_title_or_file_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("Vsource source 0 dc 0 ac 1\n.end\n")
    with pytest.raises(SizerError, match="no title line"):
        spice.bench_parts(bench)
    with pytest.raises(SizerError, match="missing bench"):
        spice.bench_parts(tmp_path / "absent.sp")


# VOID RUNS
def stand_in_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs a shell script in place of a simulation."""
    tool = tmp_path / "bin"
    tool.mkdir()
    fake = tool / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    # The fallback ends "successfully", as a shortened real one did.
    ("echo 'Note: Transient op started' >&2\necho 'il_db = 1.43'\nexit 0", "void run"),
    ("echo 'Warning: source stepping failed' >&2\necho 'il_db = 1.43'\nexit 0", "void run"),
    ("echo 'il_db = 1.25'\nexit 3", "exited with 3"),
    # altermod on a name that matches no model copy goes on with the card unchanged.
    ("echo 'No matching instances or models'\necho 'il_db = 7.08'\nexit 0", "No matching instances or models"),
], ids=["transient_fallback", "source_stepping_failed", "non_zero_exit", "alter_matched_nothing"])
def test_a_run_that_printed_its_figure_still_fails(tmp_path, monkeypatch, script, message):
    stand_in_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SizerError, match=message):
        spice.run((CASES / "silent.sp").read_text(), tmp_path / "run", ["il_db"])


def test_failed_gmin_stepping_alone_is_no_void(tmp_path, monkeypatch):
    # Source stepping found the point after gmin stepping gave up.
    stand_in_ngspice(tmp_path, monkeypatch, "echo 'Warning: spice3 gmin stepping failed' >&2\necho 'il_db = 1.25'\nexit 0")
    assert spice.run((CASES / "silent.sp").read_text(), tmp_path / "run", ["il_db"]) == {"il_db": 1.25}


def test_every_run_has_one_thread_and_its_seed(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "cat .spiceinit\necho 'il_db = 1.25'")
    spice.run((CASES / "silent.sp").read_text(), tmp_path / "run", ["il_db"], seed=7)
    lines = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert "set rndseed=7" in lines


def test_ten_anodes_with_the_card_as_it_stands_are_void(tmp_path, kit, ten_anode_netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    with pytest.raises(SizerError, match="void run"):
        spice.run_bench(BENCH, header, ten_anode_netlist, tmp_path / "run", ["il_db"], card_as_is=True,
                        timeout_s=60)


def test_card_as_it_stands_at_ff_cold_is_void(tmp_path, kit, netlist):
    # This schematic point once hung with the card as it stands, until a time-out
    # (design review, B1); it must now stop as void.
    header = corner_header(kit, "ff_cold", 0.9, tmp_path / "header.spice")
    with pytest.raises(SizerError, match="void run"):
        spice.run_bench(BENCH, header, netlist, tmp_path / "run", ["il_db"], card_as_is=True, timeout_s=60)


def test_ten_anodes_settle_with_the_series_term_at_0(tmp_path, kit, ten_anode_netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    loss = spice.run_bench(BENCH, header, ten_anode_netlist, tmp_path / "run", ["il_db"], timeout_s=60)["il_db"]
    # The scratch run of the issue gave 2.864 dB on the same network.
    assert loss > 2.0
    assert loss == pytest.approx(2.86, abs=0.25)


# BENCH COMMAND FOR SIGNOFF
def test_bench_command_prints_the_figure_and_rewrites_the_netlist(tmp_path, kit, netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    result = run_bench_command(tmp_path, header, netlist)
    assert result.returncode == 0, result.stderr
    values = spice.figures(result.stdout)
    assert list(values) == ["il_db"]
    assert 0 < values["il_db"] < 2.0
    used = (tmp_path / "netlist.spice").read_text()
    assert f"{DIODE} " in used
    assert all(line.endswith("rs_int=0") for line in used.splitlines() if f" {DIODE} " in line)


def test_bench_command_holds_the_current_law_at_the_anode(tmp_path, kit, netlist):
    header = corner_header(kit, "ss_hot", 1.5, tmp_path / "header.spice")
    result = run_bench_command(tmp_path / "clean", header, netlist, "", "il_db", "--anode-balance")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "clean" / "anode_balance" / "run.log").is_file()

    # 10 kOhm from the anode to VSS takes about a quarter of the Rb current past the diode.
    leaky = tmp_path / "leaky.spice"
    leaky.write_text(netlist.read_text().replace(".ends", "Rleak A VSS 10k\n.ends", 1))
    result = run_bench_command(tmp_path / "leaky", header, leaky, "", "il_db", "--anode-balance")
    assert result.returncode == 2
    assert "the current law at the anode fails" in result.stderr
    assert "il_db" not in result.stdout


def test_bench_command_without_its_environment_fails(tmp_path, kit, netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_HEADER"] = str(header)
    result = subprocess.run([sys.executable, "-m", "ardent_sizer", "bench", str(BENCH), "il_db"], cwd=ROOT,
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 2
    assert result.stderr.strip() == ("ardent-sizer: error: SIGNOFF_NETLIST is not set; "
                                     "signoff sets it for a command bench")


def test_bench_command_fails_on_a_garbled_seed_or_a_missing_netlist(tmp_path, kit, netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    result = run_bench_command(tmp_path / "seed", header, netlist, "one")
    assert result.returncode == 2
    assert "SIGNOFF_SEED = 'one'" in result.stderr
    result = run_bench_command(tmp_path / "absent", header, tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "missing netlist" in result.stderr


def test_bench_command_fails_when_a_figure_is_not_printed(tmp_path, kit, netlist):
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    result = run_bench_command(tmp_path, header, netlist, "", "il_db", "gain_db")
    assert result.returncode == 2
    assert "printed no gain_db" in result.stderr


# SECOND SIMULATION
def test_loss_without_the_series_term_matches_the_card(tmp_path, kit, netlist):
    # At tt the card as it stands converges, and the series term moves the loss by
    # ngspice's rounding alone (design review, B1).
    header = corner_header(kit, "tt", 1.5, tmp_path / "header.spice")
    clean = spice.run_bench(BENCH, header, netlist, tmp_path / "clean", ["il_db"])["il_db"]
    card = spice.run_bench(BENCH, header, netlist, tmp_path / "card", ["il_db"], card_as_is=True)["il_db"]
    assert clean == pytest.approx(card, abs=0.15)
    # The plan's scratch run of the same network gave 1.25 dB at tt.
    assert clean == pytest.approx(1.25, abs=0.1)


def test_mismatch_draws_repeat_with_the_seed(kit, tmp_path):
    header = kit.bench_header(locked_corners(LIMITS)["tt"], 1.5).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    deck = (f"* mismatch draw of one nfet\n{header}"
            "Xm d g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1\nVd d 0 0.9\nVg g 0 0.6\n"
            ".control\nop\nlet current = -i(vd)\nprint current\n.endc\n.end\n")
    drawn = [spice.run(deck, tmp_path / f"run{index}", ["current"], seed=seed)["current"]
             for index, seed in enumerate((3, 3, 4))]
    assert drawn[0] == drawn[1]
    assert abs(drawn[2] - drawn[0]) > 1e-3 * drawn[0]


# TIME-OUT

@pytest.mark.parametrize("body", ["exec sleep 600", "sleep 600", "sleep 600 & wait"])
def test_a_run_that_never_ends_fails_at_its_guard(tmp_path, monkeypatch, body):
    # The second and third stand-ins keep a child that holds the output pipe open.
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\n{body}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    started = time.monotonic()
    with pytest.raises(SizerError, match=r"^ngspice ran past 2 s; see "):
        spice.run("* never ends\n.end\n", tmp_path / "run", ["il_db"], timeout_s=2)
    assert time.monotonic() - started < 2 + spice.STOP_S
