"""Command bench `startup` (row startup)."""

from . import bench, measure, spice

RAMP_S = 100e-6
STOP_S = 3.5e-3
AT_S = 2e-3


def main(setup: spice.Setup | None = None) -> None:
    setup = setup or spice.Setup.from_env()
    result, _ = bench.simulated_trim(spice.header_at(setup, bench.TRIM_TEMP_C, bench.TRIM_VDD_V, "trim"),
                                     "startup_trim")
    f_final = spice.steady_frequency(setup, result.range, result.code, "final", result.f_hz * 0.85)
    t, v = spice.startup_waveform(setup, result.range, result.code, STOP_S)
    f_2ms = measure.period_after(t, v, AT_S, threshold=0.5 * setup.vdd).f_hz
    bench.figure("error_pct", abs(f_2ms / f_final - 1) * 100)
    bench.figure("f_2ms_hz", f_2ms)
    bench.figure("f_final_hz", f_final)
    bench.figure("code", result.code)
    bench.figure("range", result.range)


if __name__ == "__main__":
    bench.run(main)
