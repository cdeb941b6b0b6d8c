"""Command bench `trim` (rows trim_typical, trim_every_corner, trim_every_seed, trim_span_down,
trim_span_up).

python3 -m wento.bench_trim, from the project's root, with the sign-off tool's environment. Runs the
trim procedure (wento/trim.py) on the whole circuit at the header's corner: it picks the range bit,
then the code. It then measures code 128 of the range it trimmed to, and codes 0, 128 and 255 of the
other range (each setting is simulated once; the trim's own runs are reused), and prints:
    error_pct            |f/32768 - 1| x 100 at the returned setting
    code, range, f_hz    the returned setting and its frequency
    bracketed            1 or 0
    span_down_pct        (1 - f(0)/f(128)) x 100 in the range the part trims to
    span_up_pct          (f(255)/f(128) - 1) x 100 in that range
    span_down_other_pct, span_up_other_pct   the same in the other range
"""

from . import bench, spice, trim


def spans(f_of_setting, range_bit: int) -> tuple[float, float]:
    """(span_down_pct, span_up_pct) of one range about its code 128."""
    f0, f128, f255 = (f_of_setting(range_bit, code) for code in (0, 128, 255))
    return (1 - f0 / f128) * 100, (f255 / f128 - 1) * 100


def main() -> None:
    setup = spice.Setup.from_env()
    result, f_of_setting = bench.simulated_trim(setup)
    down, up = spans(f_of_setting, result.range)
    down_other, up_other = spans(f_of_setting, 1 - result.range)
    bench.figure("error_pct", abs(result.f_hz / trim.TARGET_HZ - 1) * 100)
    bench.figure("code", result.code)
    bench.figure("range", result.range)
    bench.figure("f_hz", result.f_hz)
    bench.figure("bracketed", int(result.bracketed))
    bench.figure("span_down_pct", down)
    bench.figure("span_up_pct", up)
    bench.figure("span_down_other_pct", down_other)
    bench.figure("span_up_other_pct", up_other)


if __name__ == "__main__":
    bench.run(main)
