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


# Ramp block figures from a made-up two-ramp waveform with known slopes and t_d

def _ramps(slope_a=20e3, slope_b=15e3, vth_a=0.302, vth_b=0.297, td_a=0.4e-6, td_b=0.6e-6, v0=0.0,
           cycles=model.RAMP_HALVES[1] + 2, dt=2e-9):
    """Ramps charged in turn, each from v0 at its steer on at its own slope, through its vth and on
    for its t_d, then held 0.1 us before its discharge; the next steer turns on as the last one
    turns off. Steer gates: 0 = on, 0.6 = off."""
    events, now, side = [], 0.0, 0
    for _ in range(2 * cycles):
        slope, vth, td = (slope_a, vth_a, td_a) if side == 0 else (slope_b, vth_b, td_b)
        events.append((side, now, now + (vth - v0) / slope + td))
        now = events[-1][2]
        side = 1 - side
    t = np.arange(0, now, dt)
    ca, cb = np.full_like(t, v0), np.full_like(t, v0)
    sa, sb = np.full_like(t, 0.6), np.full_like(t, 0.6)
    for side, start, stop in events:
        on = (t >= start) & (t < stop)
        ramp, steer, slope = (ca, sa, slope_a) if side == 0 else (cb, sb, slope_b)
        ramp[on] = v0 + slope * (t[on] - start)
        steer[on] = 0.0
        held = (t >= stop) & (t < stop + 0.1e-6)     # the top holds until its discharge turns on
        ramp[held] = v0 + slope * (stop - start)
    return t, ca, cb, sa, sb


def test_ramp_charges_give_the_made_up_figures():
    t, ca, cb, sa, sb = _ramps()
    a = model.mean_charge(model.ramp_charges(t, ca, sa, cb, sb, 0.302, 0.297, 0.6))
    b = model.mean_charge(model.ramp_charges(t, cb, sb, ca, sa, 0.297, 0.302, 0.6))
    assert a.slope == pytest.approx(20e3, rel=1e-3)
    assert b.slope == pytest.approx(15e3, rel=1e-3)
    assert a.td_s == pytest.approx(0.4e-6, abs=5e-9)
    assert b.td_s == pytest.approx(0.6e-6, abs=5e-9)
    # A's half runs from B's crossing: B's t_d, then A's charge to its own threshold
    assert a.half_s == pytest.approx(0.6e-6 + 0.302 / 20e3, rel=1e-3)
    assert b.half_s == pytest.approx(0.4e-6 + 0.297 / 15e3, rel=1e-3)


def test_ramp_charges_too_short_fails():
    t, ca, cb, sa, sb = _ramps(cycles=model.RAMP_HALVES[1] - 1)
    with pytest.raises(model.ModelError):
        model.ramp_charges(t, ca, sa, cb, sb, 0.3, 0.3, 0.6)


def test_mean_charge_refuses_an_unsettled_run():
    charges = [model.Charge(20e3, 4e-7, 0.0, 15e-6), model.Charge(20e3, 4e-7, 0.0, 15.1e-6)]
    with pytest.raises(model.ModelError):
        model.mean_charge(charges)


def test_trip_levels_read_the_ramp_at_the_output_edge():
    t = np.linspace(0, 10e-6, 10001)
    ramp = 0.03e6 * t                              # 30 mV/us
    out = np.where(t >= 6e-6, 0.6, 0.0)           # rises at 6 us, where the ramp is at 0.18 V
    assert model.trip_levels(t, ramp, out, 0.6) == pytest.approx([0.18], abs=1e-4)
    glitch = np.where((t >= 0.2e-6) & (t < 0.4e-6), 0.6, out)   # a pulse while the bias starts
    assert model.trip_levels(t, ramp, glitch, 0.6) == pytest.approx([0.006, 0.18], abs=1e-4)
    assert model.trip_levels(t, ramp, glitch, 0.6, after_s=1e-6) == pytest.approx([0.18], abs=1e-4)


def test_residuals_are_zero_on_the_equation_and_see_a_wrong_capacitance():
    p = _params()
    ramps = []
    for i_a in p.i_points:
        c = {s: p.c_f[s] + p.cp_f[s] for s in "AB"}
        half = {s: (c[s] * (p.kick_v[s] + p.vth_v[s]) + c[o] * 20e3 * 0.5e-6) / i_a for s, o in (("A", "B"), ("B", "A"))}
        ramps.append({s: model.Charge(20e3, 0.5e-6, 0.0, half[s]) for s in "AB"})
    assert max(abs(x) for x in model.residuals(p, ramps)) < 1e-12
    wrong = _params(ca=2.2e-12)
    assert max(model.residuals(wrong, ramps)) > 0.05


def test_check_refuses_a_negative_parameter():
    _params().check()
    p = _params()
    p.cp_f["B"] = -20e-15
    with pytest.raises(model.ModelError, match="cp_B"):
        p.check()
    p = _params()
    p.td_s["A"][0] = -1e-7
    with pytest.raises(model.ModelError, match="td_A0"):
        p.check()
    p = _params()
    p.kick_v["A"] = -1e-4
    with pytest.raises(model.ModelError, match="kick_A"):
        p.check()


# The model in Icarus against its equation

def _params(ca=2.0e-12, cb=2.1e-12, cp=(10e-15, 20e-15), td_scale=1.0, sx_scale=1.0):
    return model.Params(
        r_ohm=22.6e6, vr_v=0.298, k_base=2.87, k_bit=[0.00848 * 2 ** b for b in range(8)], range_ratio=1.49,
        lambda_per_v=0.14, v_iout_ref=0.36, i_points=[21e-9, 35e-9, 56e-9], v_iout=[0.34, 0.358, 0.376],
        c_f={"A": ca, "B": cb}, cp_f={"A": cp[0], "B": cp[1]}, vth_v={"A": 0.301, "B": 0.2985},
        kick_v={"A": 0.0004, "B": 0.0003},
        slope={"A": [x * sx_scale for x in (6e3, 10e3, 17e3)], "B": [x * sx_scale for x in (5.8e3, 9.6e3, 16e3)]},
        td_s={"A": [x * td_scale for x in (0.64e-6, 0.48e-6, 0.37e-6)],
              "B": [x * td_scale for x in (0.62e-6, 0.47e-6, 0.36e-6)]})


def _i_dac(p: model.Params, r: int, c: int) -> float:
    i_nom = p.k(r, c) * p.vr_v / p.r_ohm
    j = 0 if i_nom <= p.i_points[1] else 1
    v = p.v_iout[j] + (p.v_iout[j + 1] - p.v_iout[j]) * math.log(i_nom / p.i_points[j]) / math.log(p.i_points[j + 1] / p.i_points[j])
    return i_nom * (1 - p.lambda_per_v * (v - p.v_iout_ref))


def _equation(p: model.Params, r: int, c: int) -> float:
    """T = sum over both ramps of (C + C_p)(VK + VTH + s_x t_d)/I_DAC, s_x and t_d straight in ln(I),
    I_DAC = k VR/R less LAMBDA (V_IOUT - VIOUT_REF), V_IOUT straight in ln(current)."""
    i_dac = _i_dac(p, r, c)
    total = 0.0
    for s in "AB":
        j = 0 if i_dac <= p.i_points[1] else 1
        x = math.log(i_dac / p.i_points[j]) / math.log(p.i_points[j + 1] / p.i_points[j])
        sx = p.slope[s][j] + (p.slope[s][j + 1] - p.slope[s][j]) * x
        td = p.td_s[s][j] + (p.td_s[s][j + 1] - p.td_s[s][j]) * x
        total += (p.c_f[s] + p.cp_f[s]) * (p.kick_v[s] + p.vth_v[s] + sx * td) / i_dac
    return 1 / total


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


@needs_icarus
def test_icarus_model_follows_its_equation(tmp_path):
    p = _params()
    settings = [(0, 0), (0, 128), (0, 255), (1, 0), (1, 77), (1, 255)]
    got = model.run_model(model.Path(__file__).parents[1], tmp_path, p.svh(), settings, cycles=8)
    for s in settings:
        assert got[s] == pytest.approx(_equation(p, *s), rel=1e-6), s
        assert got[s] == pytest.approx(1 / sum(p.half_s(side, _i_dac(p, *s)) for side in "AB"), rel=1e-6), s


@needs_icarus
def test_icarus_model_known_answers(tmp_path):
    """Each parameter moves f by what the equation gives: every capacitance doubled halves f exactly;
    t_d or s_x scaled adds (C + C_p) s_x dt_d / I to each half."""
    root = model.Path(__file__).parents[1]
    setting = [(0, 128)]
    base = model.run_model(root, tmp_path / "base", _params().svh(), setting, cycles=8)[0, 128]
    doubled = model.run_model(root, tmp_path / "c2", _params(ca=4.0e-12, cb=4.2e-12, cp=(20e-15, 40e-15)).svh(),
                              setting, cycles=8)[0, 128]
    assert doubled == pytest.approx(base / 2, rel=1e-6)
    p = _params()
    i_dac = _i_dac(p, 0, 128)
    for scaled in (_params(td_scale=1.5), _params(sx_scale=1.5)):
        added = sum(scaled.half_s(s, i_dac) - p.half_s(s, i_dac) for s in "AB")
        assert added > 0.2e-6                    # a move of about 1 %, well over the model's own accuracy
        got = model.run_model(root, tmp_path / f"s{id(scaled)}", scaled.svh(), setting, cycles=8)[0, 128]
        assert 1 / got - 1 / base == pytest.approx(added, rel=1e-4)
    # a larger ramp B lowers f by its share
    slower = model.run_model(root, tmp_path / "b", _params(cb=2.3e-12).svh(), setting, cycles=8)[0, 128]
    assert 1 / slower - 1 / base == pytest.approx(p.half_s("B", i_dac) * (0.2e-12 / (2.1e-12 + 20e-15)), rel=1e-4)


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
