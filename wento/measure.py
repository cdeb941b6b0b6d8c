"""Frequency of a simulated or measured clock waveform."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DISCARD_CYCLES = 3      # cycles dropped after the start (checked op, latch state stated)
MIN_CYCLES = 10         # whole periods that must be averaged
SETTLE_TOL_PCT = 0.05   # first-half against second-half mean period
HYSTERESIS = 0.1        # re-arm band below the threshold, as a share of the swing


class WaveformError(ValueError):
    """A waveform that cannot give a frequency: missing, empty, garbled, too short or unsettled."""


class TooFewCycles(WaveformError):
    """Fewer whole periods than needed; `estimate_s` is the mean of those seen (NaN with fewer than 2)."""

    def __init__(self, message: str, estimate_s: float = math.nan):
        super().__init__(message)
        self.estimate_s = estimate_s


@dataclass(frozen=True)
class Period:
    """Mean period over `cycles` whole periods, and the two half means of the settling check."""
    period_s: float
    cycles: int
    first_half_s: float
    second_half_s: float
    threshold: float

    @property
    def f_hz(self) -> float:
        return 1.0 / self.period_s


def read_wrdata(path, column: int = 0) -> tuple[np.ndarray, np.ndarray]:
    """Time and value of one vector (0 = the first) of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    rows = []
    width = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if width is None:
            width = len(values)
            if width < 2 or width % 2:
                raise WaveformError(f"{path}:{number}: {width} columns, expected pairs of time and value")
        elif len(values) != width:
            raise WaveformError(f"{path}:{number}: {len(values)} columns where earlier rows have {width}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"waveform file {path} is empty")
    data = np.array(rows)
    if not 0 <= column < width // 2:
        raise WaveformError(f"{path}: no vector {column}; the file holds {width // 2}")
    t, v = data[:, 2 * column], data[:, 2 * column + 1]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{path}: holds NaN or inf")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise WaveformError(f"{path}: time does not increase from row to row")
    return t, v


def rising_crossings(t, v, threshold: float | None = None, hysteresis: float = HYSTERESIS) -> tuple[np.ndarray, float]:
    """Times where v rises through the threshold (default: half way between its extremes).

    Each crossing is interpolated linearly between the samples on either side. After a crossing, v
    must fall below threshold - hysteresis * swing before the next one counts, so a slow edge with
    numerical ripple is counted once.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise WaveformError("waveform has fewer than two points")
    low, high = float(np.min(v)), float(np.max(v))
    swing = high - low
    if threshold is None:
        threshold = 0.5 * (low + high)
    if swing <= 0:
        return np.array([]), threshold
    rearm = threshold - hysteresis * swing
    times = []
    armed = v[0] < rearm
    for i in range(1, len(v)):
        if not armed:
            armed = v[i] < rearm
            continue
        if v[i - 1] < threshold <= v[i]:
            share = (threshold - v[i - 1]) / (v[i] - v[i - 1])
            times.append(t[i - 1] + share * (t[i] - t[i - 1]))
            armed = False
    return np.array(times), threshold


def period(t, v, threshold: float | None = None, discard: int = DISCARD_CYCLES, min_cycles: int = MIN_CYCLES,
           settle_tol_pct: float = SETTLE_TOL_PCT) -> Period:
    """Mean period of a steady run: drop `discard` cycles, average the rest (at least `min_cycles`),
    and check that the first and second halves of the averaged cycles agree within settle_tol_pct."""
    edges, threshold = rising_crossings(t, v, threshold)
    periods = np.diff(edges)[discard:]
    if len(periods) < min_cycles:
        estimate = float(np.mean(np.diff(edges)[1:])) if len(edges) >= 3 else math.nan
        raise TooFewCycles(f"too few cycles: {len(edges)} rising crossings of {threshold:.4g} give {len(periods)} "
                            f"whole periods after discarding {discard}, need {min_cycles}", estimate)
    half = len(periods) // 2
    first, second = float(np.mean(periods[:half])), float(np.mean(periods[-half:]))
    if abs(second / first - 1) * 100 > settle_tol_pct:
        raise WaveformError(f"not settled: first-half mean period {first * 1e6:.5f} us, second-half "
                            f"{second * 1e6:.5f} us, differ by {abs(second / first - 1) * 100:.3f} % "
                            f"(limit {settle_tol_pct} %)")
    mean = float((edges[-1] - edges[discard]) / len(periods))
    return Period(mean, len(periods), first, second, threshold)


def period_after(t, v, start: float, cycles: int = MIN_CYCLES, threshold: float | None = None,
                 min_cycles: int = 3) -> Period:
    """Mean of the first `cycles` whole periods that begin after `start` (fewer if the run ends, but at
    least min_cycles). No settling check: this is for judging settling against another run."""
    edges, threshold = rising_crossings(t, v, threshold)
    edges = edges[edges >= start][:cycles + 1]
    if len(edges) - 1 < min_cycles:
        raise TooFewCycles(f"too few cycles after {start * 1e6:.1f} us: {max(len(edges) - 1, 0)} whole periods, "
                            f"need {min_cycles}")
    n = len(edges) - 1
    mean = float((edges[-1] - edges[0]) / n)
    return Period(mean, n, math.nan, math.nan, threshold)


def frequency_of_file(path, column: int = 0, threshold: float | None = None, **checks) -> float:
    """Frequency in Hz of a steady run's wrdata file, with every check of `period`."""
    t, v = read_wrdata(path, column)
    return period(t, v, threshold, **checks).f_hz
