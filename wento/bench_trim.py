"""Command bench `trim`: the trim procedure on the whole circuit, then the spans of both ranges."""

from . import bench, spice, trim


def spans(f_of_setting, range_bit: int) -> tuple[float, float]:
    """(span_down_pct, span_up_pct) of one range about its code 128."""
    f0, f128, f255 = (f_of_setting(range_bit, code) for code in (0, 128, 255))
    return (1 - f0 / f128) * 100, (f255 / f128 - 1) * 100


def main() -> None:
    setup = spice.Setup.from_env()
    result, f_of_setting = bench.simulated_trim(setup)
    bench.figure("error_pct", abs(result.f_hz / trim.TARGET_HZ - 1) * 100)
    bench.figure("code", result.code)
    bench.figure("range", result.range)
    bench.figure("f_hz", result.f_hz)
    bench.figure("bracketed", int(result.bracketed))
    # The span rows hold the nominal corners; a mismatch sample stops at its trim.
    if spice.mismatch_sample(setup):
        return
    down, up = spans(f_of_setting, result.range)
    down_other, up_other = spans(f_of_setting, 1 - result.range)
    bench.figure("span_down_pct", down)
    bench.figure("span_up_pct", up)
    bench.figure("span_down_other_pct", down_other)
    bench.figure("span_up_other_pct", up_other)


if __name__ == "__main__":
    bench.run(main)
