"""wento/spice.py and wento/bench.py: deck text, header rewriting, log and operating-point checks,
and the exit rule. No simulation here (the drivers' own runs need the whole circuit)."""

import re
from pathlib import Path

import pytest

from wento import bench, spice

HEADER = """* tt
.include /kit/models.spice
.option seed=1
.temp 27
.param vdd=0.6
.param vref=0.3
.param vdig=1.8
"""


@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "wento_osc.spice").write_text("* top\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.6", "SIGNOFF_TEMP": "27"}
    import os
    old = os.getcwd()
    os.chdir(tmp_path)
    try:
        yield spice.Setup.from_env(env), env
    finally:
        os.chdir(old)


def test_setup_reads_header(setup):
    s, _ = setup
    assert (s.vdd, s.temp, s.vref, s.vdig) == (0.6, 27.0, 0.3, 1.8)
    assert s.top.name == "wento_osc.spice" and s.run_dir.is_dir()


def test_setup_refuses_disagreement(setup):
    _, env = setup
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD = 0.55 but"):
        spice.Setup.from_env({**env, "SIGNOFF_VDD": "0.55"})
    with pytest.raises(spice.SimulationError, match="not set: SIGNOFF_DIR"):
        spice.Setup.from_env({k: v for k, v in env.items() if k != "SIGNOFF_DIR"})


def test_steady_deck(setup):
    s, _ = setup
    text = spice.deck(s, 0b10100101, "run_c165", 443e-6)
    assert f"\nXdut VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 CLK VDDD wento_osc\n" in text
    assert "\n" + spice.CLK_LOAD in text
    assert "\n.ic v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0\n" in text
    assert " uic" not in text
    assert "RVREF vref_in VREF 10k" in text and "VVREF vref_in 0 {vref}" in text
    bits = dict(re.findall(r"^VT(\d) t\d_in 0 (\S+)$", text, re.M))
    assert bits == {"0": "{vdig}", "1": "0", "2": "{vdig}", "3": "0", "4": "0", "5": "{vdig}", "6": "0",
                    "7": "{vdig}"}
    assert len(re.findall(r"^RT\d t\d_in T\d 1k$", text, re.M)) == 8
    includes = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert [Path(p).name for p in includes] == ["header.spice", "cells.spice", "wento_osc.spice"]
    assert "tran 0.2u 0.000443 0 0.2u\n" in text and "wrdata run_c165.clk.txt v(clk)" in text


def test_startup_deck(setup):
    s, _ = setup
    text = spice.deck(s, 1, "st", 3.5e-3, startup=True)
    assert ".ic" not in text and ".nodeset" not in text
    assert "tran 0.2u 0.0035 0 0.2u uic" in text
    assert "VDD VDD 0 PWL(0 0 100u {vdd})" in text
    assert "VT0 t0_in 0 PWL(0 0 100u {vdig})" in text and "VT1 t1_in 0 0\n" in text


def test_code_range(setup):
    s, _ = setup
    for code in (-1, 256):
        with pytest.raises(spice.SimulationError, match="outside 0..255"):
            spice.deck(s, code, "x", 1e-4)


def test_header_at(setup):
    s, _ = setup
    hot = spice.header_at(s, 70, 0.65)
    text = hot.header.read_text()
    assert ".temp 70\n" in text and ".param vdd=0.65\n" in text and ".param vref=0.3" in text
    assert (hot.temp, hot.vdd) == (70, 0.65)
    s.header.write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(spice.SimulationError, match="one .temp line"):
        spice.header_at(s, 0, 0.55)


LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.6
xdut.xlatch.q                              0.6
xdut.xlatch.qb                               0
xdut.vr                                  312.5
vdd#branch                        -1.05884e-07

"""


def test_initial_solution_and_absurd_op():
    values = spice.read_initial_solution(LOG)
    assert values == {"vdd": 0.6, "xdut.xlatch.q": 0.6, "xdut.xlatch.qb": 0.0, "xdut.vr": 312.5}
    with pytest.raises(spice.SimulationError, match="absurd operating point: xdut.vr = 312.5 V"):
        spice.check_op(values, "run")
    with pytest.raises(spice.SimulationError, match="no initial transient solution"):
        spice.read_initial_solution("no table here")


def test_read_op(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(xdut.vr)\tvoltage\n\t2\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t6.0e-01\n\t-4.2e+02\n\t1e-7\n")
    op = spice.read_op(raw)
    assert op == {"v(vdd)": 0.6, "v(xdut.vr)": -420.0}
    with pytest.raises(spice.SimulationError, match="absurd"):
        spice.check_op(op, "run")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        spice.read_op(tmp_path / "absent.raw")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(clk)", "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "tran simulation(s) aborted", "could not find a valid modelname",
])
def test_error_lines(line):
    assert spice._ERROR.search(f"ok\n{line}\nmore\n")


def test_exit_rule(capsys):
    def failing():
        raise spice.SimulationError("ngspice failed on x.sp")
    with pytest.raises(SystemExit) as stop:
        bench.run(failing)
    assert stop.value.code == 1
    out = capsys.readouterr()
    assert out.out == "" and "FAILED: ngspice failed on x.sp" in out.err

    def working():
        bench.figure("error_pct", 0.123456789)
    with pytest.raises(SystemExit) as stop:
        bench.run(working)
    assert stop.value.code == 0
    assert capsys.readouterr().out == "error_pct = 0.123457\n"
