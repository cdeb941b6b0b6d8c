"""wento/trim.py: the trim procedure (R8) on synthetic frequency-versus-code tables."""

import math
import warnings

import numpy as np
import pytest

from conftest import clock
from wento import measure, trim

TARGET = trim.TARGET_HZ


def linear(f0=24000.0, step=68.0):
    """f(code) = f0 + step * code: f(0) = 24 kHz, f(255) = 41.34 kHz; the target sits at 128.94."""
    return {code: f0 + step * code for code in range(256)}


def quiet(f_of_code):
    """trim.trim, failing the test on any TrimWarning."""
    with warnings.catch_warnings():
        warnings.simplefilter("error", trim.TrimWarning)
        return trim.trim(f_of_code)


def test_known_answer_with_one_non_monotonic_step():
    table = linear()
    table[64] = table[63] - 30.0          # one non-monotonic step, away from the answer
    result = quiet(trim.from_table(table))
    # predicted round(128.94) = 129: f = 32772 (+0.0122 %); its neighbour toward the error is 128
    assert result.code == 129
    assert result.f_hz == 32772.0
    assert result.error_pct == pytest.approx((32772 / TARGET - 1) * 100)
    assert result.bracketed and not result.clamped
    assert list(result.measured) == [0, 255, 129, 128]


def test_non_monotonic_step_at_the_answer():
    # the 127 -> 128 carry steps down: f(128) below f(127). Prediction 129 sits above the target,
    # its neighbour 128 below: the pair brackets and 129 is closer.
    table = linear()
    table[128] = table[127] - 50.0
    result = quiet(trim.from_table(table))
    assert result.code == 129 and result.bracketed


@pytest.mark.parametrize("below, above, expected", [
    (-60.0, +20.0, 130),   # prediction 129 below, neighbour 130 above and closer
    (-20.0, +60.0, 129),   # prediction closer
])
def test_unequal_errors_prediction_below(below, above, expected):
    table = linear()
    table[129], table[130] = TARGET + below, TARGET + above
    result = quiet(trim.from_table(table))
    assert result.code == expected and result.bracketed
    assert set(result.measured) == {0, 255, 129, 130}


@pytest.mark.parametrize("above, below, expected", [
    (+60.0, -20.0, 128),   # prediction 129 above, neighbour 128 below and closer
    (+20.0, -60.0, 129),   # prediction closer
])
def test_unequal_errors_prediction_above(above, below, expected):
    table = linear()
    table[129], table[128] = TARGET + above, TARGET + below
    result = quiet(trim.from_table(table))
    assert result.code == expected and result.bracketed
    assert set(result.measured) == {0, 255, 129, 128}


def test_falling_table():
    # frequency that falls with code: the neighbour toward the error is the other way
    table = {code: 41340.0 - 68.0 * code for code in range(256)}   # target at 126.06
    table[126], table[125] = TARGET - 30.0, TARGET + 10.0
    result = quiet(trim.from_table(table))
    assert result.code == 125 and result.bracketed
    assert set(result.measured) == {0, 255, 126, 125}


def test_not_bracketed_is_said():
    table = linear()
    table[129], table[130] = TARGET - 50.0, TARGET - 10.0   # both below: the prediction was 2 codes out
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        result = trim.trim(trim.from_table(table))
    assert result.code == 130 and not result.bracketed
    assert any("not bracketed" in note for note in result.warnings)


def test_out_of_range_low_end():
    # every code runs fast: the target lies below f(0); clamp to 0, no code -1, end error reported
    table = {code: 34000.0 + 60.0 * code for code in range(256)}
    with pytest.warns(trim.TrimWarning, match="outside"):
        result = trim.trim(trim.from_table(table))
    assert result.code == 0 and result.clamped and not result.bracketed
    assert result.error_pct == pytest.approx((34000.0 / TARGET - 1) * 100)
    assert set(result.measured) == {0, 255}


def test_out_of_range_high_end():
    table = {code: 20000.0 + 40.0 * code for code in range(256)}   # f(255) = 30.2 kHz
    with pytest.warns(trim.TrimWarning, match="outside"):
        result = trim.trim(trim.from_table(table))
    assert result.code == 255 and result.clamped and not result.bracketed
    assert result.error_pct == pytest.approx((30200.0 / TARGET - 1) * 100)
    assert set(result.measured) == {0, 255}


@pytest.mark.parametrize("dead", [0.0, -1.0, math.nan, math.inf, None, "n/a"])
@pytest.mark.parametrize("where", [0, 255, 129])
def test_dead_run_refused(dead, where):
    table = linear()
    table[where] = dead
    with pytest.raises(trim.TrimError, match=f"code {where}: dead run"):
        trim.trim(trim.from_table(table))


def test_no_crossings_refused():
    def f(code):
        t = np.linspace(0, 430e-6, 3000)
        return measure.period(t, np.zeros_like(t)).f_hz    # a run that never oscillates
    with pytest.raises(measure.TooFewCycles):
        trim.trim(f)


def test_drifting_run_refused():
    # the run at the predicted code has not settled: the procedure stops instead of using it
    def f(code):
        if code in (0, 255):
            return linear()[code]
        t, v, _ = clock(1 / TARGET, 16, drift=3e-4)
        return measure.period(t, v).f_hz
    with pytest.raises(measure.WaveformError, match="not settled"):
        trim.trim(f)


def test_code_that_does_not_act():
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.trim(lambda code: 30000.0)


def test_measurement_file(case):
    table = linear()
    lines = ["# tester run: code frequency_hz"] + [f"{c} {table[c]:.3f}" for c in (0, 255, 128, 129, 130)]
    result = trim.trim_file(case("tester_good.txt", "\n".join(lines) + "\n"))
    assert result.code == 129


def test_measurement_file_cli(case, capsys):
    table = linear()
    path = case("tester_cli.txt", "".join(f"{c} {table[c]}\n" for c in (0, 255, 128, 129)))
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "code = 129" in out


@pytest.mark.parametrize("name, text, message", [
    ("tester_garbled_word.txt", "0 24000\n255 fast\n", "expected 'code frequency_hz'"),
    ("tester_garbled_three.txt", "0 24000 1\n255 41340\n", "expected 'code frequency_hz'"),
    ("tester_garbled_code.txt", "0 24000\n2.5e2 41340\n", "expected 'code frequency_hz'"),
    ("tester_code_range.txt", "0 24000\n256 41340\n", "outside 0..255"),
    ("tester_twice.txt", "0 24000\n0 24100\n", "given twice"),
    ("tester_empty.txt", "# nothing measured\n", "holds no measurement"),
])
def test_garbled_measurement_file(case, name, text, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.trim_file(case(name, text))


def test_missing_measurement_file(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.trim_file(tmp_path / "absent.txt")
    assert trim.main([str(tmp_path / "absent.txt")]) == 1


def test_file_lacking_a_needed_code(case):
    path = case("tester_short.txt", "0 24000\n255 41340\n")
    with pytest.raises(trim.TrimError, match="code 129 was not measured"):
        trim.trim_file(path)


def test_walk_extension_off_by_default_and_bounded():
    # INL of a few codes (a binary array with mismatch): the crossing sits at 132.5, not at 129
    table = linear()
    for code in range(125, 140):
        table[code] = TARGET + 68.0 * (code - 132.5)
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        plain = trim.trim(trim.from_table(table))
    assert plain.code == 130 and not plain.bracketed           # the specified procedure stops here
    with pytest.warns(trim.TrimWarning) as record:
        walked = trim.trim(trim.from_table(table), walk=8)
    assert [str(w.message)[:12] for w in record] == ["not brackete", "walked to co"]
    assert "walked to codes 132 and 133" in walked.warnings[-1]
    assert walked.code in (132, 133) and walked.bracketed
    assert abs(walked.f_hz - TARGET) == 34.0
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        short = trim.trim(trim.from_table(table), walk=1)      # one more code is not enough
    assert short.code == 131 and not short.bracketed
