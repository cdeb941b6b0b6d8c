"""Command bench `model` (row model_agreement)."""

from __future__ import annotations

import sys

from . import bench, model, spice


def main() -> None:
    blocks_only = "--blocks-only" in sys.argv[1:]
    setup = spice.Setup.from_env()
    params = model.block_params(setup)
    svh = params.svh()
    (setup.run_dir / "wento_osc_params.svh").write_text(svh)
    f_model = model.run_model(setup.root, setup.run_dir / "icarus", svh, model.SETTINGS)
    if blocks_only:
        for (r, c), f in f_model.items():
            bench.figure(f"f_model_r{r}_c{c:03d}", f)
        bench.figure("residual_pct", params.extra["residual_pct"])
        return
    f_tran = {}
    for r, c in model.SETTINGS:
        guess = 0.97 * f_model[r, c]   # the run's length: a little below the frequency expected
        f_tran[r, c] = spice.steady_frequency(setup, r, c, "model", guess)
    errors = {s: (f_model[s] / f_tran[s] - 1) * 100 for s in model.SETTINGS}
    bench.figure("error_pct", max(abs(e) for e in errors.values()))
    for (r, c), e in errors.items():
        bench.figure(f"f_model_r{r}_c{c:03d}", f_model[r, c])
        bench.figure(f"f_tran_r{r}_c{c:03d}", f_tran[r, c])
        bench.figure(f"err_r{r}_c{c:03d}_pct", e)
    bench.figure("r_mohm", params.r_ohm * 1e-6)
    bench.figure("vr_mv", params.vr_v * 1e3)
    bench.figure("k_base", params.k_base)
    for b, k in enumerate(params.k_bit):
        bench.figure(f"k_bit{b}", k)
    bench.figure("range_ratio", params.range_ratio)
    bench.figure("lambda_per_v", params.lambda_per_v)
    bench.figure("v_iout_ref_mv", params.v_iout_ref * 1e3)
    for i, (i_a, v) in enumerate(zip(params.i_points, params.v_iout)):
        bench.figure(f"i_point{i}_na", i_a * 1e9)
        bench.figure(f"v_iout{i}_mv", v * 1e3)
    for side in "AB":
        s = side.lower()
        bench.figure(f"c_{s}_pf", params.c_f[side] * 1e12)
        bench.figure(f"cp_{s}_ff", params.cp_f[side] * 1e15)
        bench.figure(f"vth_{s}_mv", params.vth_v[side] * 1e3)
        bench.figure(f"kick_{s}_mv", params.kick_v[side] * 1e3)
        for i, (slope, td) in enumerate(zip(params.slope[side], params.td_s[side])):
            bench.figure(f"sx_{s}{i}_mv_us", slope * 1e-3)
            bench.figure(f"td_{s}{i}_us", td * 1e6)
    for name, value in params.extra.items():
        bench.figure(name, value)


if __name__ == "__main__":
    bench.run(main)
