"""wento/model.py: reading block results, the ramp block's figures, and the model in Icarus against
its own equation. No transistor simulation here (the model bench runs those)."""

import math
import shutil

import numpy as np
import pytest

from wento import model


# Reading figures

def test_figures_reads_each_name_once():
    log = "noise\nidac_r0_c000 = 3.9e-08\nir_r0_c000 = 1.3e-8\n"
    assert model.figures(log, ["idac_r0_c000", "ir_r0_c000"]) == {"idac_r0_c000": 3.9e-08, "ir_r0_c000": 1.3e-8}


@pytest.mark.parametrize("log", ["", "idac = 1\nidac = 2\n", "idac = nan\n", "idac = 1e400x\n"])
def test_figures_missing_doubled_or_garbled_fail(log):
    with pytest.raises(model.ModelError):
        model.figures(log, ["idac"])


# Crossings

def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(model.crossings(t, v, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(model.crossings(t, v, 0.25, rising=False), [1.75, 3.75])


# Ramp block figures from a made-up two-ramp waveform with known C + C_p, V0 and t_d

def _ramps(c_tot_a, c_tot_b, i_a=40e-9, vth=0.3, td_a=0.4e-6, td_b=0.6e-6, v0=0.002, cycles=8, dt=2e-9):
    """Ramps charged in turn by i_a: each from v0 at its steer on to vth, then on for its t_d;
    the next steer turns on as the last one turns off. Steer gates: 0 = on, 0.6 = off."""
    t = np.arange(0, 1, dt)[:1]
    events, now, side = [], 0.0, 0
    for _ in range(2 * cycles):
        c, td = (c_tot_a, td_a) if side == 0 else (c_tot_b, td_b)
        rise = c * (vth - v0) / i_a
        events.append((side, now, now + rise + td))
        now += rise + td
        side = 1 - side
    t = np.arange(0, now, dt)
    ca, cb = np.full_like(t, v0), np.full_like(t, v0)   # the residual level while idle
    sa, sb = np.full_like(t, 0.6), np.full_like(t, 0.6)
    for side, start, stop in events:
        c = c_tot_a if side == 0 else c_tot_b
        on = (t >= start) & (t < stop)
        ramp, steer = (ca, sa) if side == 0 else (cb, sb)
        ramp[on] = v0 + i_a * (t[on] - start) / c
        steer[on] = 0.0
    return t, ca, cb, sa, sb


def test_ramp_halves_give_the_made_up_figures():
    t, ca, cb, sa, sb = _ramps(2.03e-12, 1.99e-12)
    a = model.mean_half(model.ramp_halves(t, ca, sa, cb, sb, 40e-9, 0.3, 0.6))
    b = model.mean_half(model.ramp_halves(t, cb, sb, ca, sa, 40e-9, 0.3, 0.6))
    assert a.c_tot_f == pytest.approx(2.03e-12, rel=2e-3)
    assert b.c_tot_f == pytest.approx(1.99e-12, rel=2e-3)
    assert a.td_s == pytest.approx(0.4e-6, abs=5e-9)
    assert b.td_s == pytest.approx(0.6e-6, abs=5e-9)
    assert a.v0_v == pytest.approx(0.002, abs=2e-4)
    # A's half runs from B's crossing: B's t_d, then A's charge
    assert a.half_s == pytest.approx(0.6e-6 + 2.03e-12 * 0.298 / 40e-9, rel=1e-3)


def test_ramp_halves_too_short_fails():
    t, ca, cb, sa, sb = _ramps(2e-12, 2e-12, cycles=3)
    with pytest.raises(model.ModelError):
        model.ramp_halves(t, ca, sa, cb, sb, 40e-9, 0.3, 0.6)


def test_mean_half_refuses_an_unsettled_run():
    halves = [model.RampHalf(2e-12, 0.0, 4e-7, 15e-6), model.RampHalf(2e-12, 0.0, 4e-7, 15.1e-6)]
    with pytest.raises(model.ModelError):
        model.mean_half(halves)


# The model in Icarus against its equation

def _params(ca=2.0e-12, cb=2.1e-12):
    return model.Params(
        r_ohm=22.6e6, vr_v=0.298, k_base=2.87, k_bit=[0.00848 * 2 ** b for b in range(8)], range_ratio=1.49,
        lambda_per_v=0.14, v_iout_ref=0.36, i_points=[21e-9, 35e-9, 56e-9], v_iout=[0.34, 0.358, 0.376],
        c_f={"A": ca, "B": cb}, cp_f={"A": 10e-15, "B": 20e-15}, v0_v={"A": -0.0003, "B": 0.001}, vth_v=0.3,
        slope={"A": [10e3, 18e3, 30e3], "B": [9.5e3, 17e3, 28e3]},
        td_s={"A": [0.64e-6, 0.48e-6, 0.37e-6], "B": [0.62e-6, 0.47e-6, 0.36e-6]})


def _equation(p: model.Params, r: int, c: int) -> float:
    """T = sum over both ramps of (C + C_p)(VTH - V0)/I_DAC + t_d, t_d linear in 1/slope, I_DAC = k VR/R
    less LAMBDA (V_IOUT - VIOUT_REF), V_IOUT linear in ln(current)."""
    i_nom = p.k(r, c) * p.vr_v / p.r_ohm
    j = 0 if i_nom <= p.i_points[1] else 1
    v = p.v_iout[j] + (p.v_iout[j + 1] - p.v_iout[j]) * math.log(i_nom / p.i_points[j]) / math.log(p.i_points[j + 1] / p.i_points[j])
    i_dac = i_nom * (1 - p.lambda_per_v * (v - p.v_iout_ref))
    total = 0.0
    for s in "AB":
        c_tot = p.c_f[s] + p.cp_f[s]
        x = c_tot / i_dac
        xs = [1 / v for v in p.slope[s]]
        d = p.td_s[s]
        j = 0 if x >= xs[1] else 1
        td = d[j] + (d[j + 1] - d[j]) * (x - xs[j]) / (xs[j + 1] - xs[j])
        total += c_tot * (p.vth_v - p.v0_v[s]) / i_dac + td
    return 1 / total


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


@needs_icarus
def test_icarus_model_follows_its_equation(tmp_path):
    p = _params()
    settings = [(0, 0), (0, 128), (0, 255), (1, 0), (1, 77), (1, 255)]
    got = model.run_model(model.Path(__file__).parents[1], tmp_path, p.svh(), settings, cycles=8)
    for s in settings:
        assert got[s] == pytest.approx(_equation(p, *s), rel=1e-6), s
    # a larger ramp B lowers f
    slower = model.run_model(model.Path(__file__).parents[1], tmp_path / "b", _params(cb=2.3e-12).svh(), [(0, 128)], cycles=8)
    assert slower[0, 128] < got[0, 128] * 0.97


@needs_icarus
def test_icarus_model_bad_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(model.Path(__file__).parents[1], tmp_path, "`define WENTO_OSC_PARAMS .NO_SUCH(1.0)\n", [(0, 0)])


# Records on the model

from wento import records


def test_allan_deviation_of_white_period_noise_falls_as_one_over_root_m():
    rng = np.random.default_rng(3)
    periods = 30.5e-6 * (1 + 1e-3 * rng.standard_normal(200_000))
    assert records.allan_deviation(periods, 1) == pytest.approx(1e-3, rel=0.02)
    assert records.allan_deviation(periods, 100) == pytest.approx(1e-4, rel=0.1)


def test_allan_deviation_needs_three_blocks():
    with pytest.raises(records.RecordError):
        records.allan_deviation(np.ones(20), 10)


def test_range_figures_find_the_worst_step_and_falling_steps():
    f = {(0, c): 30000.0 * (1 + 0.002 * c) for c in range(256)}
    f[0, 100] = f[0, 99] * 0.999          # one falling step, then a 0.3 % rise back
    fig = records.range_figures(f, 0)
    assert fig["falling_steps"] == 1
    assert fig["step_code"] == 100 and fig["step_max_pct"] == pytest.approx((f[0, 101] / f[0, 100] - 1) * 100)
    assert fig["span_up_pct"] == pytest.approx((f[0, 255] / f[0, 128] - 1) * 100)


@pytest.mark.parametrize("text", ["", "cycle_jitter_ps = -3\n", "cycle_jitter_ps = 5\ncycle_jitter_ps = 6\n"])
def test_read_jitter_refuses_missing_negative_or_doubled(tmp_path, text):
    (tmp_path / "log").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_jitter_ps(tmp_path / "log")


def test_top_crossings_extrapolate_a_ramp_that_stops_below_vth():
    t = np.linspace(0, 20e-6, 20001)
    ramp = np.minimum(t * 20e3, 0.28)           # 20 mV/us, held at 0.28 V: 20 mV short of 0.3 V
    assert np.allclose(model.top_crossings(t, ramp, 0.3), [15e-6], atol=2e-9)
    assert len(model.crossings(t, ramp, 0.3, rising=True)) == 0
