"""wento/bench_tc.py and wento/listed_table.py over stand-in files: deck rewriting, a missing file fails,
log figures, and the tables' failure rules. No simulation here."""

import os
from pathlib import Path

import pytest

from wento import bench_tc, listed_table, restore_tc, spice

HEADER = ".temp 70\n.param vdd=0.55\n.param vref=0.3\n.param vdig=1.95\n"
CELLS = """.subckt wento_bias VDD VSS VBP VBN
XRB NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1800
.ends wento_bias
"""
TOP = """.subckt wento_osc VDD VSS
XR VR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
.ends wento_osc
.param wento_r_l = 3067
"""
DECK = """* loop: a stand-in deck
.include circuits/wento_osc.spice
.include circuits/wento_bias.spice
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=2
.end
"""


@pytest.fixture
def setup(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits" / "wento_osc.spice").write_text(TOP)
    (tmp_path / "circuits" / "wento_bias.spice").write_text(CELLS)
    (tmp_path / "benches" / "loop.sp").write_text(DECK)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(restore_tc, "restored_subckt", lambda path=None: ".subckt wento_res_xhigh_po_tc 1 2 3\n.ends\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    return spice.Setup.from_env(env)


def test_deck_rewritten(setup):
    text, count = bench_tc.tc_deck(setup.root / "benches" / "loop.sp", setup)
    assert count == 3                                   # the deck's own, the top's, the bias cell's
    lines = text.splitlines()
    assert lines[0] == "* loop: a stand-in deck (res_xhigh_po TC restored)"
    assert lines[1] == f'.include "{setup.header}"'
    assert lines[2].endswith('wento_res_xhigh_po_tc.spice"')
    assert "sky130_fd_pr__res_xhigh_po" not in text
    assert "XR vr 0 0 wento_res_xhigh_po_tc w=0.35 l={wento_r_l}" in lines
    assert "XM d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=2" in lines
    # the listed cell's own file is dropped (it comes in the netlist); the top comes as a rewritten copy
    assert "* circuits/wento_bias.spice: its cells come in the netlist" in lines
    top = next(line for line in lines if "wento_osc" in line and line.startswith(".include"))
    copy = Path(top.split(None, 1)[1].strip('"'))
    assert copy.parent == setup.run_dir and "wento_res_xhigh_po_tc" in copy.read_text()
    netlist = Path(lines[3].split(None, 1)[1].strip('"'))
    assert "XRB NS VSS VSS wento_res_xhigh_po_tc" in netlist.read_text()


def test_missing_deck_fails(setup):
    with pytest.raises(spice.SimulationError, match="missing"):
        bench_tc.tc_deck(setup.root / "benches" / "nothing.sp", setup)
    with pytest.raises(spice.SimulationError, match="missing"):
        bench_tc.main(["benches/nothing.sp"])


def test_missing_include_fails(setup):
    (setup.root / "benches" / "bad.sp").write_text("* bad\n.include circuits/gone.spice\n.end\n")
    with pytest.raises(spice.SimulationError, match="gone.spice is missing"):
        bench_tc.tc_deck(setup.root / "benches" / "bad.sp", setup)


def test_deck_without_resistor_fails(setup, monkeypatch):
    (setup.root / "cells.spice").write_text(".subckt wento_bias VDD VSS VBP VBN\n.ends wento_bias\n")
    (setup.root / "benches" / "plain.sp").write_text("* plain\nR1 a 0 1k\n.end\n")
    monkeypatch.setattr(spice, "run_deck", lambda *a: pytest.fail("ngspice must not run"))
    with pytest.raises(spice.SimulationError, match="no res_xhigh_po"):
        bench_tc.run_deck(setup.root / "benches" / "plain.sp", setup)


def test_exit_nonzero_on_failure(setup, monkeypatch):
    monkeypatch.setattr("sys.argv", ["bench_tc", "benches/nothing.sp"])
    with pytest.raises(SystemExit) as done:
        bench_tc.bench.run(bench_tc.main)
    assert done.value.code == 1


def test_unknown_target_fails(setup):
    with pytest.raises(spice.SimulationError, match="neither a deck nor a bench module"):
        bench_tc.main(["wento.no_such_bench"])


def test_figures_from_log():
    log = "Circuit: * loop\nNo. of Data Rows : 520\ngain_db = 6.8243e+01\npm_deg = 87.02\ntd_us               =  4.657e-01\n"
    assert bench_tc.figures(log) == {"gain_db": 68.243, "pm_deg": 87.02, "td_us": 0.4657}


def write_run(out: Path, bench: str, tag: str, text: str, name: str = "run.log"):
    folder = out / "spec" / bench / tag
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_crossings_missing_and_failed_runs_fail(tmp_path):
    out = tmp_path / "crossings"
    write_run(out, "cmp", "ss_0c_550_rclow", "idle_na = 12.5\n")
    write_run(out, "cmp", "ff_70c_650_rchigh", "idle_na = 45\n")
    write_run(out, "cmp", "ff_70c_550_rclow", "Error: measure ih failed\nidle_na = 3\n")
    lines, failed = listed_table.crossings([out])
    cmp = [line for line in lines if line.startswith("| cmp |") and "| idle_na |" in line]
    assert [line.split("|")[-2].strip()[:4] for line in cmp] == ["pass", "FAIL", "FAIL", "FAIL"]
    assert "no run" in cmp[3]
    # every other bench at every corner has no run: each of its figures is a failure, none skipped
    n_rows = sum(len(listed_table.CROSSING_CORNERS) for key in listed_table.LIMITS if key[0] in
                 listed_table.CROSSING_BENCHES)
    assert failed == n_rows - 1


def test_tc_marks_large_moves(tmp_path):
    out = tmp_path / "tc_loop"
    write_run(out, "loop", "ss_cold", "gain_db = 70\npm_deg = 80\n")
    write_run(out, "loop_tc", "ss_cold", "restored TC on 6 res_xhigh_po instances\ngain_db = 69\npm_deg = 70\n",
              "command.log")
    lines, failed = listed_table.tc([out])
    assert failed == 0
    gain = next(line for line in lines if "| gain_db |" in line)
    pm = next(line for line in lines if "| pm_deg |" in line)
    assert gain.endswith("| pass |")                     # 1 dB against a margin of 30 dB
    assert pm.endswith("| pass, MOVES > margin/3 |")     # 10 deg against a margin of 25 deg


def test_tc_failed_command_fails(tmp_path):
    out = tmp_path / "tc_startup"
    write_run(out, "startup", "ss_cold_vdd_0.55", "error_pct = 0.1\n")
    write_run(out, "startup_tc", "ss_cold_vdd_0.55", "FAILED: no operating point\n", "command.log")
    lines, failed = listed_table.tc([out])
    assert failed == 1 and "TC restored: FAILED: no operating point" in lines[-1]


def test_vref_seq_errors_against_normal(tmp_path):
    out = tmp_path / "vref_seq_tt"
    for case, f in enumerate([32768.0, 32800.0, 0.0, 33500.0]):
        write_run(out, "vref_seq", f"tt_case_{case}.0_code_32.0_rng_0.0",
                  f"f_hz = {f}\nedges_after = 100\nedges_end = {11 if f else 0}\ncase = {case}\ncode = 32\nrange = 0\n"
                  f"f_ev2_hz = {33500.0 if case == 1 else f}\n")
    lines, failed = listed_table.vref_seq([out])
    status = [line.split("|")[-2].strip() for line in lines[2:]]
    assert status[0] == "pass" and status[1] == "pass"          # 2.2 % at 2 ms after the event is shown, not judged
    assert lines[3].split("|")[6:8] == [" - ", " +2.234 "]
    assert status[2].startswith("FAIL: CLK gives fewer than 11")
    assert status[3] == "FAIL: error beyond 1 %"
    assert failed == 2
