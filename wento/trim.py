"""The trim procedure: the range bit and code for 32.768 kHz; each setting is measured 2 ms or more after its write."""

from __future__ import annotations

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

TARGET_HZ = 32768.0
CODE_MIN, CODE_MAX = 0, 255
BASE_UNITS = 336          # B: the DAC's fixed base mirror, in units; k = (B + code) / MP
RANGES = (0, 1)           # tried in this order: RANGE 0 is the trim register's reset value

FOfSetting = Callable[[int, int], float]


class TrimError(RuntimeError):
    """The procedure cannot give a setting: a dead run, a flat range, or an unreadable measurement."""


class TrimWarning(UserWarning):
    """The returned pair does not bracket the target, or the target lies outside both ranges."""


@dataclass
class TrimResult:
    code: int
    range: int                       # the range bit of the returned setting
    f_hz: float
    error_pct: float                 # signed: (f/target - 1) x 100 at the returned setting
    bracketed: bool                  # the predicted code and its neighbour lie on both sides of the target
    measured: dict[tuple[int, int], float]  # every (range, code) measured, in the order measured
    clamped: bool = False            # the target lies outside both ranges: an end setting is returned
    warnings: list[str] = field(default_factory=list)


def checked(range_bit: int, code: int, f) -> float:
    """f as a float, or TrimError for a dead run."""
    where = f"RANGE {range_bit} code {code}"
    try:
        value = float(f)
    except (TypeError, ValueError):
        raise TrimError(f"{where}: dead run, frequency {f!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{where}: dead run, frequency {value!r}")
    return value


def predicted_code(f_lo: float, f_hi: float, target: float) -> float:
    """The code, unrounded, at which 1/f reaches 1/target on the line through the end codes in x.

    1/f = 2 T/2 is linear in x = 1/(B + code): interpolate x, then code = 1/x - B."""
    x_lo, x_hi = 1 / (BASE_UNITS + CODE_MIN), 1 / (BASE_UNITS + CODE_MAX)
    x = x_lo + (1 / target - 1 / f_lo) * (x_hi - x_lo) / (1 / f_hi - 1 / f_lo)
    return 1 / x - BASE_UNITS


def trim(f_of_setting: FOfSetting, target: float = TARGET_HZ, walk: int = 0) -> TrimResult:
    """Run the procedure on f_of_setting(range, code) -> Hz. Exceptions of it (a failed run) pass up.

    walk = 0 is the specified procedure. walk = N > 0 is an extension, not the specification's
    procedure: when the pair does not bracket, it goes on stepping one code at a time toward the
    error within the chosen range, at most N more codes, until two neighbours bracket the target,
    and returns the closest code measured on that path (bracketed then tells whether the last pair
    brackets)."""
    measured: dict[tuple[int, int], float] = {}

    def f(range_bit: int, code: int) -> float:
        if (range_bit, code) not in measured:
            measured[range_bit, code] = checked(range_bit, code, f_of_setting(range_bit, code))
        return measured[range_bit, code]

    notes: list[str] = []
    chosen = None
    for range_bit in RANGES:
        f_lo, f_hi = f(range_bit, CODE_MIN), f(range_bit, CODE_MAX)
        if f_hi == f_lo:
            raise TrimError(f"RANGE {range_bit}: codes {CODE_MIN} and {CODE_MAX} both read {f_lo} Hz: "
                            f"the code does not act")
        if min(f_lo, f_hi) <= target <= max(f_lo, f_hi):
            chosen = range_bit
            break

    if chosen is None:
        # outside both ranges (or in a gap between them): the end setting closest to the target
        ends = list(measured)
        best = min(ends, key=lambda s: abs(measured[s] - target))     # ties keep the first measured
        spans = "; ".join(f"RANGE {r}: f({CODE_MIN}) = {measured[r, CODE_MIN]:.6g} Hz, f({CODE_MAX}) = "
                          f"{measured[r, CODE_MAX]:.6g} Hz" for r in RANGES)
        notes.append(f"target {target} Hz lies outside both ranges ({spans}): nearest end is RANGE {best[0]} "
                     f"code {best[1]}")
        return _result(best, measured, target, False, True, notes)

    range_bit = chosen
    f_lo, f_hi = measured[range_bit, CODE_MIN], measured[range_bit, CODE_MAX]
    rising = f_hi > f_lo
    ideal = predicted_code(f_lo, f_hi, target)
    predicted = min(CODE_MAX, max(CODE_MIN, int(math.floor(ideal + 0.5))))

    f_pred = f(range_bit, predicted)
    candidates = [predicted]
    if f_pred != target:
        toward = 1 if (f_pred < target) == rising else -1
        neighbour = predicted + toward
        if CODE_MIN <= neighbour <= CODE_MAX:
            candidates.append(neighbour)
    if len(candidates) == 2:
        f_next = f(range_bit, candidates[1])
        bracketed = (f_pred - target) * (f_next - target) <= 0
    else:
        bracketed = f_pred == target
    if not bracketed:
        pair = " and ".join(f"f({c}) = {measured[range_bit, c]:.6g} Hz" for c in candidates)
        notes.append(f"not bracketed: RANGE {range_bit} {pair} lie on one side of the target {target} Hz")
        step = candidates[-1] - candidates[0] if len(candidates) == 2 else 0
        for _ in range(walk if step else 0):
            following = candidates[-1] + step
            if not CODE_MIN <= following <= CODE_MAX:
                break
            candidates.append(following)
            bracketed = (measured[range_bit, candidates[-2]] - target) * (f(range_bit, following) - target) <= 0
            if bracketed:
                notes.append(f"walked to codes {candidates[-2]} and {following}, which bracket the target")
                break

    code = min(candidates, key=lambda c: abs(measured[range_bit, c] - target))  # ties keep the prediction
    return _result((range_bit, code), measured, target, bracketed, False, notes)


def _result(setting, measured, target, bracketed, clamped, notes) -> TrimResult:
    f_hz = measured[setting]
    result = TrimResult(code=setting[1], f_hz=f_hz, error_pct=(f_hz / target - 1) * 100, bracketed=bracketed,
                        measured=measured, clamped=clamped, warnings=notes, range=setting[0])
    for note in notes:
        warnings.warn(note, TrimWarning, stacklevel=3)
    return result


def read_table(path) -> dict[tuple[int, int], float]:
    """A measurement file: one "range code frequency_hz" line a setting; '#' starts a comment.

    Anything else fails: another number of words, a range other than 0 or 1, a code outside
    0..255, a setting given twice, a file with no measurement, a missing file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"measurement file {path} is missing")
    table: dict[tuple[int, int], float] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        garbled = f"{where}: expected 'range code frequency_hz', got {line.strip()[:60]!r}"
        if len(words) != 3:
            raise TrimError(garbled)
        try:
            range_bit, code, f = int(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise TrimError(garbled) from None
        if range_bit not in RANGES:
            raise TrimError(f"{where}: range {range_bit} is not 0 or 1")
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"{where}: code {code} outside {CODE_MIN}..{CODE_MAX}")
        if (range_bit, code) in table:
            raise TrimError(f"{where}: RANGE {range_bit} code {code} given twice")
        table[range_bit, code] = f
    if not table:
        raise TrimError(f"measurement file {path} holds no measurement")
    return table


def from_table(table: dict[tuple[int, int], float]) -> FOfSetting:
    """f(range, code) over a table; a setting the procedure asks for and the table lacks is an error."""
    def f(range_bit: int, code: int) -> float:
        if (range_bit, code) not in table:
            raise TrimError(f"RANGE {range_bit} code {code} was not measured")
        return table[range_bit, code]
    return f


def trim_file(path, target: float = TARGET_HZ) -> TrimResult:
    return trim(from_table(read_table(path)), target)


def main(argv=None) -> int:
    """python3 -m wento.trim FILE: the range and code for a tester's measurement file."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="measurement file of 'range code frequency_hz' lines")
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", TrimWarning)
            result = trim_file(args.file, args.target)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for note in result.warnings:
        print(f"warning: {note}", file=sys.stderr)
    print(f"range = {result.range}")
    print(f"code = {result.code}")
    print(f"f_hz = {result.f_hz:.6f}")
    print(f"error_pct = {abs(result.error_pct):.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
