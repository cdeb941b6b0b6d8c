"""wento/bench_logic.py: reading the Icarus benches' stdout, with its refusals."""

import pytest

from wento import bench_logic
from wento.bench_logic import LogicError

BENCH = ("failures", "checks")
RESET = ("reset_unknown_bits",)


def read(case, name, text, names=BENCH):
    return bench_logic.parse(case(name, text).read_text(), names)


def test_known_answer_with_failures(case):
    out = read(case, "logic_two_failures.txt",
               "FAIL: t = 300.122 us, 1 MHz SCK: ends: outputs RANGE 0 code 2, expected RANGE 0 code 128\n"
               "FAIL: t = 459.715 us, 1 MHz SCK: ends: f = 29499.4758 Hz, expected 40244.5968 Hz\n"
               "failures = 2\nchecks = 1375\n")
    assert out.figures == {"failures": 2, "checks": 1375}
    assert len(out.fails) == 2
    bench_logic.check_bench(out)


def test_known_answer_clean(case):
    out = read(case, "logic_clean.txt", "failures = 0\nchecks = 17\n")
    assert out.figures == {"failures": 0, "checks": 17}
    assert out.fails == []
    bench_logic.check_bench(out)


def test_reset_figure(case):
    out = read(case, "logic_reset_three.txt", "reset_unknown_bits = 3\n", RESET)
    assert out.figures == {"reset_unknown_bits": 3}
    bench_logic.check_reset(out)


def test_watchdog_without_final_lines_fails(case):
    with pytest.raises(LogicError, match="missing.*watchdog"):
        read(case, "logic_watchdog.txt", "FAIL: t = 200000.000 us, 20 MHz SCK: watchdog: no end in 200 ms\n")


def test_reset_watchdog_without_final_line_fails(case):
    with pytest.raises(LogicError, match="reset_unknown_bits missing.*watchdog"):
        read(case, "logic_reset_watchdog.txt", "FAIL: watchdog: no end in 10 ms of simulated time\n", RESET)


@pytest.mark.parametrize("name, text", [
    ("logic_empty.txt", ""),
    ("logic_no_checks.txt", "failures = 0\n"),
    ("logic_no_failures.txt", "checks = 12\n"),
])
def test_missing_final_line_fails(case, name, text):
    with pytest.raises(LogicError, match="missing"):
        read(case, name, text)


@pytest.mark.parametrize("name, text, why", [
    ("logic_float.txt", "failures = 0\nchecks = 1e3\n", "cannot read"),
    ("logic_no_spaces.txt", "failures=0\nchecks = 5\n", "cannot read"),
    ("logic_negative.txt", "failures = -1\nchecks = 5\n", "cannot read"),
    ("logic_stray_line.txt", "VCD info: dumpfile wave.vcd opened\nfailures = 0\nchecks = 5\n", "cannot read"),
    ("logic_blank_line.txt", "failures = 0\n\nchecks = 5\n", "cannot read"),
    ("logic_unknown_figure.txt", "errors = 0\nfailures = 0\nchecks = 5\n", "unknown figure"),
    ("logic_twice.txt", "failures = 0\nfailures = 0\nchecks = 5\n", "twice"),
    ("logic_swapped.txt", "checks = 5\nfailures = 0\n", "order"),
    ("logic_fail_after.txt", "failures = 0\nchecks = 5\nFAIL: late\n", "after the final"),
])
def test_garbled_fails(case, name, text, why):
    with pytest.raises(LogicError, match=why):
        read(case, name, text)


def test_tally_against_fail_lines(case):
    # one FAIL line printed but the tally says none, and the other way round
    out = read(case, "logic_tally_low.txt", "FAIL: t = 1.000 us, 1 MHz SCK: x\nfailures = 0\nchecks = 5\n")
    with pytest.raises(LogicError, match="failures = 0 but 1 FAIL"):
        bench_logic.check_bench(out)
    out = read(case, "logic_tally_high.txt", "failures = 2\nchecks = 5\n")
    with pytest.raises(LogicError, match="failures = 2 but 0 FAIL"):
        bench_logic.check_bench(out)


def test_nothing_checked_fails(case):
    out = read(case, "logic_zero_checks.txt", "failures = 0\nchecks = 0\n")
    with pytest.raises(LogicError, match="checked nothing"):
        bench_logic.check_bench(out)


def test_reset_test_that_saw_no_x_fails(case):
    out = read(case, "logic_reset_blind.txt",
               "FAIL: before reset only 0 of the 9 output bits are x or z: the test cannot tell\n"
               "reset_unknown_bits = 0\n", RESET)
    with pytest.raises(LogicError, match="cannot tell"):
        bench_logic.check_reset(out)


def test_no_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicError, match="SIGNOFF_DIR"):
        bench_logic.main()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))   # neither iverilog nor vvp there
    with pytest.raises(LogicError, match="iverilog not found"):
        bench_logic.main()
