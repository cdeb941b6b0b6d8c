"""Command bench `drift` (rows drift, drift_stretch)."""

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
