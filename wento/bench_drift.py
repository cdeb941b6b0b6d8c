"""Command bench `drift` (rows drift, drift_stretch; review finding R14).

python3 -m wento.bench_drift, with the sign-off tool's environment. Every res_xhigh_po of the circuit
is pointed at a copy with the kit's stated temperature coefficient restored (wento/restore_tc.py).
The trim procedure runs at 27 C, 0.6 V; then, with that setting (range and code) held, the
circuit runs at 0, 27, 70 C x 0.55, 0.6, 0.65 V (the header's .temp and vdd rewritten for each
point; the point 27 C, 0.6 V is the trim's own run at that setting). Prints drift_pct =
max |f/f_trim - 1| x 100, each point as f_<T>c_<mV>mv_khz, the code, the range and f_trim_khz.
"""

from . import bench, spice

TEMPS_C = (0, 27, 70)
VDDS_V = (0.55, 0.6, 0.65)


def main() -> None:
    setup = bench.with_restored_tc(spice.Setup.from_env())
    at_trim = spice.header_at(setup, bench.TRIM_TEMP_C, bench.TRIM_VDD_V, "trim")
    result, _ = bench.simulated_trim(at_trim, "drift_trim")
    points = {}
    for temp in TEMPS_C:
        for vdd in VDDS_V:
            if temp == bench.TRIM_TEMP_C and vdd == bench.TRIM_VDD_V:
                points[temp, vdd] = result.f_hz
                continue
            here = spice.header_at(setup, temp, vdd)
            points[temp, vdd] = spice.steady_frequency(here, result.range, result.code,
                                                       f"drift_{temp}c_{vdd * 1000:.0f}mv", result.f_hz * 0.85)
    drift = max(abs(f / result.f_hz - 1) * 100 for f in points.values())
    bench.figure("drift_pct", drift)
    for (temp, vdd), f in points.items():
        bench.figure(f"f_{temp}c_{vdd * 1000:.0f}mv_khz", f / 1e3)
    bench.figure("code", result.code)
    bench.figure("range", result.range)
    bench.figure("f_trim_khz", result.f_hz / 1e3)


if __name__ == "__main__":
    bench.run(main)
