"""Test inputs are written by the tests themselves into tests/cases/ (deterministic: rewriting one
gives the same bytes)."""

from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def case():
    def write(name: str, text: str) -> Path:
        CASES.mkdir(exist_ok=True)
        path = CASES / name
        path.write_text(text)
        return path
    return write


def clock(period, cycles, high=0.3, rise=1e-6, vdd=0.6, t0=7.3e-6, step=2.5e-6, drift=0.0, duty_drift=0.0,
          periods=None):
    """A trapezoid clock as ngspice wrdata text would hold it, sampled at irregular points (coarse on
    the flat parts, three at random inside each edge, on both sides of its middle), so that only interpolation finds
    an edge's middle.

    Rising edge k starts at t0 + sum of periods before it; period k = period * (1 + drift * k), or
    periods[k] when given.
    High time k = high * period + duty_drift * k * period (falling edges spaced unlike rising ones).
    """
    rng = np.random.default_rng(1)
    starts = [t0]
    for k in range(cycles):
        starts.append(starts[-1] + (periods[k] if periods is not None else period * (1 + drift * k)))
    end = starts[-1] + period
    falls = [s + rise + (high + duty_drift * k) * period for k, s in enumerate(starts)]
    # like a simulator's time points: coarse on the flat parts, a few inside every edge
    coarse = np.cumsum(rng.uniform(0.5, 1.0, int(end / (0.5 * step)) + 2) * step)
    fine = [e + rise * rng.uniform([0.05, 0.1, 0.55], [0.45, 0.45, 0.95]) for e in starts + falls]
    t = np.unique(np.concatenate([[0.0], coarse[coarse < end], *fine]))
    t = t[t < end]
    v = np.zeros_like(t)
    for s, fall in zip(starts, falls):
        up = np.clip((t - s) / rise, 0, 1)
        down = np.clip((t - fall) / rise, 0, 1)
        v = np.maximum(v, vdd * (up - down))
    rising_mid = np.array(starts) + rise / 2
    return t, v, rising_mid


def wrdata_text(t, *vs):
    cols = []
    for v in vs:
        cols += [t, v]
    return "\n".join(" ".join(f"{x:.10e}" for x in row) for row in zip(*cols)) + "\n"
