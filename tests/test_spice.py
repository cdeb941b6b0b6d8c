"""wento/spice.py and wento/bench.py: deck text, header rewriting, log and operating-point checks,
and the exit rule; the command benches over a stand-in circuit. No simulation here (the drivers' own
runs need the whole circuit)."""

import re
from pathlib import Path

import pytest

from conftest import clock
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


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1\n", True), (".param MC_MM_SWITCH=0\n", False)])
def test_mismatch_sample_read_from_the_header(setup, line, sample):
    s, _ = setup
    s.header.write_text(HEADER + line)
    assert spice.mismatch_sample(s) is sample


@pytest.mark.parametrize("extra", ["", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=x\n"])
def test_mismatch_sample_missing_doubled_or_garbled_fails(setup, extra):
    s, _ = setup
    s.header.write_text(HEADER + extra)
    with pytest.raises(spice.SimulationError, match="MC_MM_SWITCH"):
        spice.mismatch_sample(s)


def test_setup_refuses_disagreement(setup):
    _, env = setup
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD = 0.55 but"):
        spice.Setup.from_env({**env, "SIGNOFF_VDD": "0.55"})
    with pytest.raises(spice.SimulationError, match="not set: SIGNOFF_DIR"):
        spice.Setup.from_env({k: v for k, v in env.items() if k != "SIGNOFF_DIR"})


def test_steady_deck(setup):
    s, _ = setup
    text = spice.deck(s, 1, 0b10100101, "run_r1_c165", 443e-6)
    assert text.startswith("* wento_osc at RANGE 1 code 165, steady run\n")
    assert f"\nXdut VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD wento_osc\n" in text
    assert "\n" + spice.CLK_LOAD in text
    assert "\n.ic v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0\n" in text
    assert " uic" not in text
    assert "RVREF vref_in VREF 10k" in text and "VVREF vref_in 0 {vref}" in text
    bits = dict(re.findall(r"^VT(\d) t\d_in 0 (\S+)$", text, re.M))
    assert bits == {"0": "{vdig}", "1": "0", "2": "{vdig}", "3": "0", "4": "0", "5": "{vdig}", "6": "0",
                    "7": "{vdig}"}
    assert len(re.findall(r"^RT\d t\d_in T\d 1k$", text, re.M)) == 8
    assert re.findall(r"^VRANGE range_in 0 (\S+)$", text, re.M) == ["{vdig}"]
    assert re.findall(r"^RRANGE range_in RANGE 1k$", text, re.M) == ["RRANGE range_in RANGE 1k"]
    includes = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert [Path(p).name for p in includes] == ["header.spice", "cells.spice", "wento_osc.spice"]
    assert "tran 0.2u 0.000643 0.0002 0.2u\n" in text and "wrdata run_r1_c165.clk.txt v(clk)" in text
    # the steady run keeps 200 us of settling out of its waveform and guesses VR and VRP for the op
    assert ".nodeset v(xdut.vr)={vref} v(xdut.vrp)={vref*4/3}\n" in text
    # RANGE 0 is the register's reset value: its source sits at 0 V, the bits as before
    zero = spice.deck(s, 0, 0b10100101, "run_r0_c165", 443e-6)
    assert re.findall(r"^VRANGE range_in 0 (\S+)$", zero, re.M) == ["0"]
    assert dict(re.findall(r"^VT(\d) t\d_in 0 (\S+)$", zero, re.M)) == bits


@pytest.mark.parametrize("range_bit, level", [(1, "PWL(0 0 100u {vdig})"), (0, "0")])
def test_startup_deck(setup, range_bit, level):
    s, _ = setup
    text = spice.deck(s, range_bit, 1, "st", 3.5e-3, startup=True)
    assert ".ic" not in text and ".nodeset" not in text
    assert "tran 0.2u 0.0035 0 0.2u uic" in text
    assert "VDD VDD 0 PWL(0 0 100u {vdd})" in text
    assert "VT0 t0_in 0 PWL(0 0 100u {vdig})" in text and "VT1 t1_in 0 0\n" in text
    assert f"\nVRANGE range_in 0 {level}\nRRANGE range_in RANGE 1k\n" in text


def test_setting_range(setup):
    s, _ = setup
    for code in (-1, 256):
        with pytest.raises(spice.SimulationError, match="outside 0..255"):
            spice.deck(s, 0, code, "x", 1e-4)
    for range_bit in (-1, 2):
        with pytest.raises(spice.SimulationError, match=f"range {range_bit} is not 0 or 1"):
            spice.deck(s, range_bit, 0, "x", 1e-4)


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


# ---- the command benches over a stand-in circuit (no ngspice) -------------------------------------

HALF = 1 / (2 * 32768.0)


class FakeCircuit:
    """steady_frequency's stand-in: T/2 = a_R/(336 + code) + t_d, a_1 = 1.5 a_0, t_d = 5 % of the
    target's T/2, the target at code `crossing` of RANGE `in_range`; every call is recorded."""

    def __init__(self, crossing, in_range):
        self.td = 0.05 * HALF
        self.a0 = (HALF - self.td) * (336 + crossing) / 1.5 ** in_range
        self.calls = []

    def f(self, range_bit, code):
        return 1 / (2 * (self.a0 * 1.5 ** range_bit / (336 + code) + self.td))

    def __call__(self, setup, range_bit, code, tag="run", f_guess=32768.0):
        self.calls.append((range_bit, code, tag, f_guess))
        return self.f(range_bit, code)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("crossing, in_range, setting, runs", [
    # RANGE 0 brackets the target: its four runs, then 128 of it and the other range's three
    (100.2, 0, (0, 100), [(0, 0), (0, 255), (0, 100), (0, 101), (0, 128), (1, 0), (1, 128), (1, 255)]),
    # RANGE 0 misses: RANGE 1's ends and pair; then only RANGE 1's 128 and RANGE 0's 128 are missing
    (150.8, 1, (1, 151), [(0, 0), (0, 255), (1, 0), (1, 255), (1, 151), (1, 150), (1, 128), (0, 128)]),
])
def test_bench_trim_figures(monkeypatch, capsys, crossing, in_range, setting, runs):
    from wento import bench_trim
    fake = FakeCircuit(crossing, in_range)
    monkeypatch.setattr(spice, "steady_frequency", fake)
    monkeypatch.setattr(spice.Setup, "from_env", classmethod(lambda cls, env=None: None))
    monkeypatch.setattr(spice, "mismatch_sample", lambda setup: False)
    with pytest.raises(SystemExit) as stop:
        bench.run(bench_trim.main)
    assert stop.value.code == 0
    out = figures(capsys.readouterr().out)
    assert [(r, c) for r, c, _, _ in fake.calls] == runs      # each setting simulated once
    for r, c, _, guess in fake.calls:                          # every run long enough
        assert guess < fake.f(r, c)
    bit, code = setting
    f = fake.f(bit, code)
    assert (out["range"], out["code"], out["bracketed"]) == (bit, code, 1)
    assert out["f_hz"] == pytest.approx(f, rel=1e-5)
    assert out["error_pct"] == pytest.approx(abs(f / 32768 - 1) * 100, rel=1e-5)
    for suffix, r in (("", bit), ("_other", 1 - bit)):
        f0, f128, f255 = (fake.f(r, c) for c in (0, 128, 255))
        assert out[f"span_down{suffix}_pct"] == pytest.approx((1 - f0 / f128) * 100, rel=1e-5)
        assert out[f"span_up{suffix}_pct"] == pytest.approx((f255 / f128 - 1) * 100, rel=1e-5)
    assert list(out) == ["error_pct", "code", "range", "f_hz", "bracketed", "span_down_pct", "span_up_pct",
                         "span_down_other_pct", "span_up_other_pct"]


def test_bench_trim_mismatch_sample_stops_at_its_trim(monkeypatch, capsys):
    from wento import bench_trim
    fake = FakeCircuit(100.2, 0)
    monkeypatch.setattr(spice, "steady_frequency", fake)
    monkeypatch.setattr(spice.Setup, "from_env", classmethod(lambda cls, env=None: None))
    monkeypatch.setattr(spice, "mismatch_sample", lambda setup: True)
    with pytest.raises(SystemExit) as stop:
        bench.run(bench_trim.main)
    assert stop.value.code == 0
    out = figures(capsys.readouterr().out)
    assert [(r, c) for r, c, _, _ in fake.calls] == [(0, 0), (0, 255), (0, 100), (0, 101)]
    assert list(out) == ["error_pct", "code", "range", "f_hz", "bracketed"]


def test_run_length_knows_range_1_is_slower(monkeypatch):
    # RANGE 1's ends are guessed from RANGE 0's, 1.5x slower: within 25 % below the truth, never above
    fake = FakeCircuit(150.8, 1)
    monkeypatch.setattr(spice, "steady_frequency", fake)
    result, f_of_setting = bench.simulated_trim(None)
    assert (result.range, result.code) == (1, 151)
    guesses = {(r, c): g for r, c, _, g in fake.calls}
    for setting in ((1, 0), (1, 255)):
        assert 0.75 * fake.f(*setting) < guesses[setting] < fake.f(*setting)
    assert f_of_setting(1, 151) == fake.f(1, 151) and len(fake.calls) == 6   # cached


def test_drift_and_startup_hold_the_range(monkeypatch, capsys):
    from wento import bench_drift, bench_startup
    fake = FakeCircuit(150.8, 1)
    monkeypatch.setattr(spice, "steady_frequency", fake)
    monkeypatch.setattr(spice.Setup, "from_env", classmethod(lambda cls, env=None: None))
    monkeypatch.setattr(spice, "header_at", lambda setup, temp=None, vdd=None, tag="": setup)
    monkeypatch.setattr(bench, "with_restored_tc", lambda setup: setup)
    bench_drift.main()
    held = [(r, c) for r, c, tag, _ in fake.calls if tag.startswith("drift_") and tag != "drift_trim"]
    assert held == [(1, 151)] * 8
    assert figures(capsys.readouterr().out)["range"] == 1

    fake.calls.clear()
    started = []
    monkeypatch.setattr(spice.Setup, "from_env", classmethod(lambda cls, env=None: type("S", (), {"vdd": 0.6})))

    def waveform(setup, range_bit, code, stop_s=3.5e-3, tag="startup"):
        started.append((range_bit, code))
        t, v, _ = clock(1 / fake.f(range_bit, code), 120)
        return t, v
    monkeypatch.setattr(spice, "startup_waveform", waveform)
    bench_startup.main()
    assert started == [(1, 151)]
    assert [(r, c) for r, c, tag, _ in fake.calls if tag == "final"] == [(1, 151)]
    out = figures(capsys.readouterr().out)
    assert (out["range"], out["code"]) == (1, 151)


def test_op_retried_without_the_loop_guess(setup, monkeypatch):
    s, _ = setup
    s.run_dir.mkdir(parents=True, exist_ok=True)
    texts = []

    def run(setup_, name, text):
        texts.append(text)
        (s.run_dir / f"{name}.sp").write_text(text)
        if spice.LOOP_GUESS in text:
            raise spice.SimulationError("ngspice failed: Error: out of range for ^")
        return "log", 1.0

    monkeypatch.setattr(spice, "run_deck", run)
    monkeypatch.setattr(spice, "read_op", lambda path: {"vr": 0.3})
    monkeypatch.setattr(spice, "read_initial_solution", lambda log: {"xdut.xlatch.q": 0.6})
    name, start = spice._checked_run(s, 0, 31, "trim", 400e-6)
    assert len(texts) == 2 and spice.LOOP_GUESS in texts[0] and spice.LOOP_GUESS not in texts[1]
    assert name == "trim_r0_c031_2" and start == {"xdut.xlatch.q": 0.6}


def test_absurd_op_without_the_guess_fails(setup, monkeypatch):
    s, _ = setup
    s.run_dir.mkdir(parents=True, exist_ok=True)

    def run(setup_, name, text):
        (s.run_dir / f"{name}.sp").write_text(text)
        return "log", 1.0

    monkeypatch.setattr(spice, "run_deck", run)
    monkeypatch.setattr(spice, "read_op", lambda path: {"xdut.xamp.xma#body": 1.012e4})
    with pytest.raises(spice.SimulationError, match="absurd operating point"):
        spice._checked_run(s, 0, 141, "drift_trim", 400e-6)
