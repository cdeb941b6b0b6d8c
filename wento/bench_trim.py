"""Command bench `trim` (rows trim_typical, trim_every_corner, trim_span_down, trim_span_up).

python3 -m wento.bench_trim, from the project's root, with the sign-off tool's environment. Runs the
trim procedure (wento/trim.py) on the whole circuit at the header's corner, also measures code 128,
and prints:
    error_pct     |f/32768 - 1| x 100 at the returned code
    span_down_pct (1 - f(0)/f(128)) x 100
    span_up_pct   (f(255)/f(128) - 1) x 100
    code, f_hz, bracketed (1 or 0)
"""

from . import bench, spice, trim


def main() -> None:
    setup = spice.Setup.from_env()
    result, f_of_code = bench.simulated_trim(setup)
    f0, f255, f128 = f_of_code(0), f_of_code(255), f_of_code(128)
    bench.figure("error_pct", abs(result.f_hz / trim.TARGET_HZ - 1) * 100)
    bench.figure("span_down_pct", (1 - f0 / f128) * 100)
    bench.figure("span_up_pct", (f255 / f128 - 1) * 100)
    bench.figure("code", result.code)
    bench.figure("f_hz", result.f_hz)
    bench.figure("bracketed", int(result.bracketed))


if __name__ == "__main__":
    bench.run(main)
