"""Command bench `startup` (row startup; review findings R6, R9).

python3 -m wento.bench_startup, with the sign-off tool's environment (the row runs it at 0.55 V).
The setting (range and code) is found as the trim procedure finds it (27 C, 0.6 V, this corner).
Then every node starts at 0 V (uic, no .ic) while VDD, VREF, VDDD and the set range and trim bits
ramp from 0 in 100 us to their header values, for 3.5 ms. f(2 ms) is the mean of the first whole
periods (up to 10) that start after 2 ms, crossings at VDD/2; f_final comes from a separate steady
run at the same setting, corner and supply, started in the running state. Prints error_pct =
|f(2 ms)/f_final - 1| x 100, f_2ms_hz, f_final_hz, the code and the range, and exits non-zero when
the start-up run has too few crossings after 2 ms. main(setup) runs on a given setup (wento/bench_tc.py
passes the one with the resistor's TC restored).
"""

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
