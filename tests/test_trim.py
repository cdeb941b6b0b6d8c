"""wento/trim.py: the trim procedure, range bit and code, on synthetic frequency tables.

Most tables follow the circuit's form, T/2 = a_R/(336 + code) + t_d, with a_1 = 1.5 a_0 (RANGE 1
about 1.5 times slower) and t_d = 5 % of the target's T/2. `circuit(crossing, in_range)` places the
target at an unrounded code `crossing` of range `in_range`; the other range then crosses at
(336 + crossing) x 1.5^(+-1) - 336, so RANGE 0's codes 0..58 overlap RANGE 1's codes 168..255.
"""

import math
import warnings

import numpy as np
import pytest

from conftest import clock
from wento import measure, trim

TARGET = trim.TARGET_HZ
HALF = 1 / (2 * TARGET)          # the target's T/2
TD = 0.05 * HALF                 # comparator delay: 5 % of T/2
R = 1.5                          # RANGE 1 multiplies a by r
BASE = 336                       # the DAC's base mirror in units (circuits/wento_dac.spice), not trim's constant


def circuit(crossing, in_range=0, td=TD, r=R):
    """{(range, code): f} from T/2 = a_R/(336 + code) + td, with f = target at `crossing` of `in_range`."""
    a = (HALF - td) * (BASE + crossing) / r ** in_range
    return {(bit, code): 1 / (2 * (a * r ** bit / (BASE + code) + td))
            for bit in (0, 1) for code in range(256)}


def quiet(f_of_setting, **kw):
    """trim.trim, failing the test on any TrimWarning."""
    with warnings.catch_warnings():
        warnings.simplefilter("error", trim.TrimWarning)
        return trim.trim(f_of_setting, **kw)


def closest(table, bit):
    """The best code of a range, by looking at every code."""
    return min(range(256), key=lambda c: abs(table[bit, c] - TARGET))


# ---- the interpolation ---------------------------------------------------------------------------

@pytest.mark.parametrize("td", [0.0, TD, 0.1 * HALF])
@pytest.mark.parametrize("crossing", [0.0, 17.25, 128.3, 254.9])
def test_interpolation_is_exact_in_x(td, crossing):
    # T/2 = a/(336 + code) + t_d is a line in x = 1/(336 + code): the end codes alone find the crossing
    table = circuit(crossing, td=td)
    assert trim.predicted_code(table[0, 0], table[0, 255], TARGET) == pytest.approx(crossing, abs=1e-9)


def old_rule(table, bit):
    """The former rule, for comparison: interpolate f linearly in code, then the prediction and its
    neighbour toward the error, the closer of the two."""
    f_lo, f_hi = table[bit, 0], table[bit, 255]
    predicted = min(255, max(0, math.floor((TARGET - f_lo) / ((f_hi - f_lo) / 255) + 0.5)))
    neighbour = predicted + (1 if table[bit, predicted] < TARGET else -1)
    return predicted, min((predicted, neighbour), key=lambda c: abs(table[bit, c] - TARGET))


def test_known_answer_that_linear_in_frequency_misses():
    # t_d = 5 % of T/2 bends f(code) below its chord: crossing at 128.3, so the answer is code 128
    table = circuit(128.3)
    assert closest(table, 0) == 128
    linear_prediction, linear_answer = old_rule(table, 0)
    assert linear_prediction == 130                        # 1.75 codes high: 130 and 129 both above
    assert linear_answer == 129
    assert abs(table[0, 129] - TARGET) > 2 * abs(table[0, 128] - TARGET)   # 0.7 against 0.3 of a step
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (0, 128)
    assert result.f_hz == table[0, 128] and result.f_hz < TARGET
    assert result.error_pct == pytest.approx((table[0, 128] / TARGET - 1) * 100)
    assert result.bracketed and not result.clamped
    assert list(result.measured) == [(0, 0), (0, 255), (0, 128), (0, 129)]


# ---- which range -----------------------------------------------------------------------------------

def test_target_in_range_0_only():
    table = circuit(200.6)                                  # RANGE 1 would need code 468.9
    assert table[1, 255] < TARGET and table[0, 0] < TARGET < table[0, 255]
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (0, 201)          # 201 above by 0.4 step, 200 below by 0.6
    assert result.f_hz > TARGET and result.bracketed
    assert list(result.measured) == [(0, 0), (0, 255), (0, 201), (0, 200)]


def test_target_in_range_1_only():
    table = circuit(77.7, in_range=1)                       # RANGE 0 would need code -60.2
    assert table[0, 0] > TARGET
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (1, 78)
    assert result.f_hz == table[1, 78] and result.f_hz > TARGET and result.bracketed
    assert list(result.measured) == [(0, 0), (0, 255), (1, 0), (1, 255), (1, 78), (1, 77)]


def test_target_in_the_overlap_keeps_range_0():
    table = circuit(30.3)                                   # RANGE 1 brackets it too, at code 213.45
    assert table[1, 0] < TARGET < table[1, 255]
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (0, 30)
    assert list(result.measured) == [(0, 0), (0, 255), (0, 30), (0, 31)]   # RANGE 1 never measured


def test_target_below_both_ranges():
    table = circuit(-150.0)                                 # every setting runs fast; RANGE 1 at -57
    with pytest.warns(trim.TrimWarning, match="outside both ranges"):
        result = trim.trim(trim.from_table(table))
    assert (result.range, result.code) == (1, 0)            # the slowest setting
    assert result.clamped and not result.bracketed
    assert result.error_pct == pytest.approx((table[1, 0] / TARGET - 1) * 100) and result.error_pct > 0
    assert list(result.measured) == [(0, 0), (0, 255), (1, 0), (1, 255)]


def test_target_above_both_ranges():
    table = circuit(300.0)                                  # every setting runs slow
    with pytest.warns(trim.TrimWarning, match="outside both ranges"):
        result = trim.trim(trim.from_table(table))
    assert (result.range, result.code) == (0, 255)          # the fastest setting
    assert result.clamped and not result.bracketed
    assert result.error_pct == pytest.approx((table[0, 255] / TARGET - 1) * 100) and result.error_pct < 0
    assert list(result.measured) == [(0, 0), (0, 255), (1, 0), (1, 255)]


@pytest.mark.parametrize("side, expected", [
    (+1.0, (0, 0)),      # above the gap's middle: RANGE 0's slowest end is nearer the target
    (-1.0, (1, 255)),    # below it: RANGE 1's fastest end is nearer
])
def test_target_in_a_gap_between_the_ranges(side, expected):
    # ranges 2.5x apart do not overlap: f(1, 255) < target < f(0, 0); the nearest end is returned
    table = circuit(-50.0, r=2.5)
    gap = table[0, 0] - table[1, 255]
    assert gap > 0
    mid = (table[0, 0] + table[1, 255]) / 2
    with pytest.warns(trim.TrimWarning, match="outside both ranges"):
        result = trim.trim(trim.from_table(table), target=mid + side * 0.1 * gap)
    assert (result.range, result.code) == expected and result.clamped and not result.bracketed


# ---- non-monotonic steps -------------------------------------------------------------------------

@pytest.mark.parametrize("bit", [0, 1])
def test_non_monotonic_step_away_from_the_answer(bit):
    table = circuit(128.3, in_range=bit)
    table[bit, 64] = table[bit, 63] - 30.0                  # the 63 -> 64 carry steps down
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (bit, 128) and result.bracketed
    ends = [(0, 0), (0, 255)] + ([(1, 0), (1, 255)] if bit else [])
    assert list(result.measured) == ends + [(bit, 128), (bit, 129)]


@pytest.mark.parametrize("bit", [0, 1])
def test_non_monotonic_step_at_the_answer(bit):
    # crossing at 128.7: prediction 129 above; the 127 -> 128 carry steps down, f(128) below f(127).
    # The pair 129 / 128 still brackets and 129 is closer.
    table = circuit(128.7, in_range=bit)
    table[bit, 128] = table[bit, 127] - 30.0
    assert table[bit, 128] < table[bit, 127] < TARGET < table[bit, 129]
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (bit, 129) and result.bracketed
    assert list(result.measured)[-2:] == [(bit, 129), (bit, 128)]


# ---- unequal errors, both orders, in both ranges ------------------------------------------------

@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("below, above, expected", [
    (-60.0, +20.0, 129),   # prediction 128 below, neighbour 129 above and closer
    (-20.0, +60.0, 128),   # prediction closer
])
def test_unequal_errors_prediction_below(bit, below, above, expected):
    table = circuit(128.3, in_range=bit)
    table[bit, 128], table[bit, 129] = TARGET + below, TARGET + above
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (bit, expected) and result.bracketed
    assert result.f_hz == TARGET + min(below, above, key=abs)
    assert list(result.measured)[-2:] == [(bit, 128), (bit, 129)]


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("above, below, expected", [
    (+60.0, -20.0, 128),   # prediction 129 above, neighbour 128 below and closer
    (+20.0, -60.0, 129),   # prediction closer
])
def test_unequal_errors_prediction_above(bit, above, below, expected):
    table = circuit(128.7, in_range=bit)
    table[bit, 129], table[bit, 128] = TARGET + above, TARGET + below
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (bit, expected) and result.bracketed
    assert result.f_hz == TARGET + min(above, below, key=abs)
    assert list(result.measured)[-2:] == [(bit, 129), (bit, 128)]


def test_falling_table():
    # frequency that falls with code: the neighbour toward the error is the other way. This table is
    # not of the circuit's form; the line through its ends in x crosses the target at code 62.21.
    table = {(bit, code): (41340.0 - 68.0 * code) / R ** bit for bit in (0, 1) for code in range(256)}
    assert trim.predicted_code(table[0, 0], table[0, 255], TARGET) == pytest.approx(62.21, abs=0.005)
    table[0, 62], table[0, 61] = TARGET - 30.0, TARGET + 10.0
    result = quiet(trim.from_table(table))
    assert (result.range, result.code) == (0, 61) and result.bracketed
    assert list(result.measured) == [(0, 0), (0, 255), (0, 62), (0, 61)]


def test_not_bracketed_is_said():
    table = circuit(128.3)
    table[0, 129] = TARGET - 10.0            # 128 and 129 both below: the prediction was a code out
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        result = trim.trim(trim.from_table(table))
    assert (result.range, result.code) == (0, 129) and not result.bracketed and not result.clamped
    assert any("not bracketed" in note for note in result.warnings)
    assert list(result.measured) == [(0, 0), (0, 255), (0, 128), (0, 129)]


# ---- refused runs --------------------------------------------------------------------------------

@pytest.mark.parametrize("dead", [0.0, -1.0, math.nan, math.inf, None, "n/a"])
@pytest.mark.parametrize("in_range, where", [
    (0, (0, 0)), (0, (0, 255)), (0, (0, 128)),
    (1, (1, 0)), (1, (1, 255)), (1, (1, 128)),
])
def test_dead_run_refused(dead, in_range, where):
    table = circuit(128.3, in_range=in_range)
    table[where] = dead
    with pytest.raises(trim.TrimError, match=f"RANGE {where[0]} code {where[1]}: dead run"):
        trim.trim(trim.from_table(table))


def test_no_crossings_refused():
    def f(bit, code):
        t = np.linspace(0, 430e-6, 3000)
        return measure.period(t, np.zeros_like(t)).f_hz    # a run that never oscillates
    with pytest.raises(measure.TooFewCycles):
        trim.trim(f)


def test_drifting_run_refused():
    # the run at the predicted code has not settled: the procedure stops instead of using it
    table = circuit(128.3)

    def f(bit, code):
        if code in (0, 255):
            return table[bit, code]
        t, v, _ = clock(1 / TARGET, 16, drift=3e-4)
        return measure.period(t, v).f_hz
    with pytest.raises(measure.WaveformError, match="not settled"):
        trim.trim(f)


@pytest.mark.parametrize("bit", [0, 1])
def test_code_that_does_not_act(bit):
    # RANGE 0 is flat; or RANGE 0 misses the target and RANGE 1 is flat
    def f(r, code):
        return 30000.0 if r == bit else 40000.0 + 10.0 * code
    with pytest.raises(trim.TrimError, match=f"RANGE {bit}: codes 0 and 255 both read 30000.0 Hz"):
        trim.trim(f)


# ---- the tester's measurement file ---------------------------------------------------------------

def test_measurement_file(case):
    table = circuit(77.7, in_range=1)
    lines = ["# tester run: range code frequency_hz"] + [
        f"{bit} {code} {table[bit, code]:.3f}   # RANGE {bit}"
        for bit, code in ((0, 0), (0, 255), (1, 0), (1, 255), (1, 77), (1, 78), (1, 79))]
    result = trim.trim_file(case("tester_good.txt", "\n".join(lines) + "\n"))
    assert (result.range, result.code) == (1, 78)
    assert list(result.measured) == [(0, 0), (0, 255), (1, 0), (1, 255), (1, 78), (1, 77)]


def test_measurement_file_cli(case, capsys):
    table = circuit(128.3)
    path = case("tester_cli.txt", "".join(f"{bit} {code} {table[bit, code]:.4f}\n"
                                          for bit, code in ((0, 0), (0, 255), (0, 128), (0, 129))))
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    f128 = round(table[0, 128], 4)
    assert out == ["range = 0", "code = 128", f"f_hz = {f128:.6f}",
                   f"error_pct = {abs(f128 / TARGET - 1) * 100:.6f}"]


@pytest.mark.parametrize("name, text, message", [
    ("tester_garbled_word.txt", "0 0 24000\n0 255 fast\n", "expected 'range code frequency_hz'"),
    ("tester_garbled_two.txt", "0 24000\n255 41340\n", "expected 'range code frequency_hz'"),
    ("tester_garbled_four.txt", "0 0 24000 1\n0 255 41340\n", "expected 'range code frequency_hz'"),
    ("tester_garbled_code.txt", "0 0 24000\n0 2.5e2 41340\n", "expected 'range code frequency_hz'"),
    ("tester_garbled_range.txt", "0.0 0 24000\n", "expected 'range code frequency_hz'"),
    ("tester_range_2.txt", "0 0 24000\n2 0 16000\n", "range 2 is not 0 or 1"),
    ("tester_range_minus.txt", "-1 0 16000\n", "range -1 is not 0 or 1"),
    ("tester_code_range.txt", "0 0 24000\n0 256 41340\n", "code 256 outside 0..255"),
    ("tester_twice.txt", "0 0 24000\n1 0 16000\n0 0 24100\n", "RANGE 0 code 0 given twice"),
    ("tester_empty.txt", "# nothing measured\n\n", "holds no measurement"),
])
def test_garbled_measurement_file(case, name, text, message, capsys):
    path = case(name, text)
    with pytest.raises(trim.TrimError, match=message):
        trim.trim_file(path)
    assert trim.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_measurement_file(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.trim_file(tmp_path / "absent.txt")
    assert trim.main([str(tmp_path / "absent.txt")]) == 1


def test_file_lacking_a_needed_setting(case):
    table = circuit(77.7, in_range=1)                       # RANGE 0 misses: RANGE 1's ends are needed
    path = case("tester_short.txt", f"0 0 {table[0, 0]:.3f}\n0 255 {table[0, 255]:.3f}\n")
    with pytest.raises(trim.TrimError, match="RANGE 1 code 0 was not measured"):
        trim.trim_file(path)


# ---- the walk extension --------------------------------------------------------------------------

def test_walk_extension_off_by_default_and_bounded():
    # INL of a few codes (a binary array with mismatch): the crossing sits at 132.5, not at 128.3
    table = circuit(128.3)
    for code in range(124, 140):
        table[0, code] = TARGET + 68.0 * (code - 132.5)
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        plain = trim.trim(trim.from_table(table))
    assert (plain.range, plain.code) == (0, 129) and not plain.bracketed   # the specified procedure stops here
    with pytest.warns(trim.TrimWarning) as record:
        walked = trim.trim(trim.from_table(table), walk=8)
    assert [str(w.message)[:12] for w in record] == ["not brackete", "walked to co"]
    assert "walked to codes 132 and 133" in walked.warnings[-1]
    assert (walked.range, walked.code) == (0, 132) and walked.bracketed   # 132 and 133 tie: the first
    assert abs(walked.f_hz - TARGET) == 34.0
    assert [c for _, c in walked.measured][2:] == [128, 129, 130, 131, 132, 133]
    with pytest.warns(trim.TrimWarning, match="not bracketed"):
        short = trim.trim(trim.from_table(table), walk=1)      # one more code is not enough
    assert (short.range, short.code) == (0, 130) and not short.bracketed
