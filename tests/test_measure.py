"""wento/measure.py: period from interpolated rising crossings, with its refusals."""

import numpy as np
import pytest

from conftest import clock, wrdata_text
from wento import measure

PERIOD = 1 / 32768.0


def test_known_period_tight(case):
    # 30 % duty, edges 1 us long, samples 0.15-0.31 us apart: only interpolation places them exactly
    t, v, mid = clock(PERIOD, 16, high=0.3)
    path = case("clock_32768hz_duty30.txt", wrdata_text(t, v))
    f = measure.frequency_of_file(path)
    assert f == pytest.approx(32768.0, rel=1e-6)   # a factor of 2 (or a raw-point edge) is far outside


def test_rising_not_falling_edges(case):
    # rising edges exactly periodic; falling edges 0.5 % of a period later each cycle, so a period
    # taken from falling edges would read 0.5 % long, and their times sit 30 % of a period away
    t, v, mid = clock(PERIOD, 16, high=0.3, duty_drift=0.005)
    path = case("clock_falling_edges_drift.txt", wrdata_text(t, v))
    t, v = measure.read_wrdata(path)
    edges, threshold = measure.rising_crossings(t, v)
    assert threshold == pytest.approx(0.3)
    assert np.allclose(edges, mid, atol=1e-12)
    assert measure.period(t, v).period_s == pytest.approx(PERIOD, rel=1e-6)


def test_second_vector_of_a_file(case):
    t, v, _ = clock(PERIOD, 16)
    t2, v2, _ = clock(PERIOD / 2, 32)   # another vector at twice the frequency
    n = min(len(t), len(t2))
    path = case("two_vectors.txt", wrdata_text(t[:n], v[:n], v2[:n]))
    assert measure.frequency_of_file(path, column=0) == pytest.approx(32768.0, rel=1e-5)
    with pytest.raises(measure.WaveformError, match="no vector 2"):
        measure.read_wrdata(path, column=2)


def test_discard_and_count():
    # 13 rising edges: 12 periods, 3 discarded, 9 left < 10
    t, v, _ = clock(PERIOD, 12)
    with pytest.raises(measure.TooFewCycles, match="need 10"):
        measure.period(t, v)
    t, v, _ = clock(PERIOD, 13)
    result = measure.period(t, v)
    assert result.cycles == 10


def test_start_transient_discarded():
    # the first three periods 5 % long (a start), the rest exact: discarded, then settled
    periods = [1.05 * PERIOD] * 3 + [PERIOD] * 13
    t, v, _ = clock(PERIOD, 16, periods=periods)
    assert measure.period(t, v).period_s == pytest.approx(PERIOD, rel=1e-6)
    t, v, _ = clock(PERIOD, 16, periods=[1.05 * PERIOD] * 4 + [PERIOD] * 12)   # one more: not settled
    with pytest.raises(measure.WaveformError, match="not settled"):
        measure.period(t, v)


def test_drifting_run_fails():
    t, v, _ = clock(PERIOD, 16, drift=2e-4)   # period grows 0.02 % a cycle: halves ~0.1 % apart
    with pytest.raises(measure.WaveformError, match=r"first-half mean period .* second-half .*differ"):
        measure.period(t, v)


def test_small_drift_passes():
    t, v, _ = clock(PERIOD, 16, drift=2e-5)
    measure.period(t, v)


def test_dead_run_fails():
    t = np.linspace(0, 400e-6, 2000)
    with pytest.raises(measure.TooFewCycles):
        measure.period(t, np.full_like(t, 0.6))
    with pytest.raises(measure.TooFewCycles):
        measure.period(t, 1e-3 * np.sin(2 * np.pi * 5e3 * t) + 0.3)   # slow wobble: too few cycles


def test_missing_file(tmp_path):
    with pytest.raises(measure.WaveformError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_empty_file(case):
    with pytest.raises(measure.WaveformError, match="empty"):
        measure.read_wrdata(case("empty.txt", "\n\n"))


@pytest.mark.parametrize("name, text, message", [
    ("garbled_word.txt", "0 0\n1e-6 0.1\n2e-6 oops\n", "not a row of numbers"),
    ("garbled_odd_columns.txt", "0 0 1\n1e-6 0.1 2\n", "pairs"),
    ("garbled_ragged.txt", "0 0\n1e-6 0.1\n2e-6\n", "columns where"),
    ("garbled_time_back.txt", "0 0\n2e-6 0.1\n1e-6 0.2\n", "time does not increase"),
    ("garbled_nan.txt", "0 0\n1e-6 nan\n2e-6 0.2\n", "NaN"),
])
def test_garbled_file(case, name, text, message):
    with pytest.raises(measure.WaveformError, match=message):
        measure.read_wrdata(case(name, text))


def test_period_after():
    t, v, mid = clock(PERIOD, 30)
    r = measure.period_after(t, v, 100e-6, cycles=10, threshold=0.3)
    assert r.cycles == 10 and r.period_s == pytest.approx(PERIOD, rel=1e-6)
    with pytest.raises(measure.TooFewCycles):
        measure.period_after(t, v, t[-1] - PERIOD, threshold=0.3)
