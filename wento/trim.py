"""The trim procedure (review finding R8).

1. Measure the end codes 0 and 255.
2. Interpolate linearly in frequency against code to the target, 32.768 kHz, and round to a code,
   clamped to 0..255. A target outside [f(0), f(255)] gives the end code and its error.
3. Measure the predicted code and its neighbour toward the error (the code one step in the
   direction that moves f toward the target), and return the closer of the two.
4. Say when that pair does not bracket the target (a non-monotonic step, or a prediction more
   than one code out): the result's `bracketed` is False and a warning line is given.

A dead run (no crossings, f = 0, negative, NaN or inf) is refused, never turned into a code.
Frequencies per code come from a callable (a simulation) or from a measurement file of
"code frequency_hz" lines (the tester's input).
"""

from __future__ import annotations

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

TARGET_HZ = 32768.0
CODE_MIN, CODE_MAX = 0, 255


class TrimError(RuntimeError):
    """The procedure cannot give a code: a dead run, a flat table, or an unreadable measurement."""


class TrimWarning(UserWarning):
    """The returned pair does not bracket the target, or the target lies outside the range."""


@dataclass
class TrimResult:
    code: int
    f_hz: float
    error_pct: float                 # signed: (f/target - 1) x 100 at the returned code
    bracketed: bool                  # the predicted code and its neighbour lie on both sides of the target
    measured: dict[int, float]       # every code measured, in the order measured
    clamped: bool = False            # the target lies outside [f(0), f(255)]: an end code is returned
    warnings: list[str] = field(default_factory=list)


def checked(code: int, f) -> float:
    """f as a float, or TrimError for a dead run."""
    try:
        value = float(f)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: dead run, frequency {f!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"code {code}: dead run, frequency {value!r}")
    return value


def trim(f_of_code: Callable[[int], float], target: float = TARGET_HZ, walk: int = 0) -> TrimResult:
    """Run the procedure on f_of_code(code) -> Hz. Exceptions of f_of_code (a failed run) pass up.

    walk = 0 is the specified procedure. walk = N > 0 is an extension, not the specification's
    procedure: when the pair does not bracket, it goes on stepping one code at a time toward the
    error, at most N more codes, until two neighbours bracket the target, and returns the closest
    code measured on that path (bracketed then tells whether the last pair brackets)."""
    measured: dict[int, float] = {}

    def f(code: int) -> float:
        if code not in measured:
            measured[code] = checked(code, f_of_code(code))
        return measured[code]

    f_lo, f_hi = f(CODE_MIN), f(CODE_MAX)
    if f_hi == f_lo:
        raise TrimError(f"codes {CODE_MIN} and {CODE_MAX} both read {f_lo} Hz: the code does not act")
    slope = (f_hi - f_lo) / (CODE_MAX - CODE_MIN)
    ideal = CODE_MIN + (target - f_lo) / slope
    predicted = min(CODE_MAX, max(CODE_MIN, int(math.floor(ideal + 0.5))))
    notes: list[str] = []
    clamped = not (CODE_MIN <= ideal <= CODE_MAX)
    if clamped:
        notes.append(f"target {target} Hz lies outside f({CODE_MIN}) = {f_lo:.6g} Hz .. f({CODE_MAX}) = "
                     f"{f_hi:.6g} Hz: interpolation gives code {ideal:.1f}, clamped to {predicted}")

    f_pred = f(predicted)
    candidates = [predicted]
    if f_pred != target:
        toward = 1 if (f_pred < target) == (slope > 0) else -1
        neighbour = predicted + toward
        if CODE_MIN <= neighbour <= CODE_MAX:
            candidates.append(neighbour)
    if len(candidates) == 2:
        f_next = f(candidates[1])
        bracketed = (f_pred - target) * (f_next - target) <= 0
    else:
        bracketed = f_pred == target
    if not bracketed and not clamped:
        pair = " and ".join(f"f({c}) = {measured[c]:.6g} Hz" for c in candidates)
        notes.append(f"not bracketed: {pair} lie on one side of the target {target} Hz")
        step = candidates[-1] - candidates[0] if len(candidates) == 2 else 0
        for _ in range(walk if step else 0):
            following = candidates[-1] + step
            if not CODE_MIN <= following <= CODE_MAX:
                break
            candidates.append(following)
            bracketed = (measured[candidates[-2]] - target) * (f(following) - target) <= 0
            if bracketed:
                notes.append(f"walked to codes {candidates[-2]} and {following}, which bracket the target")
                break

    code = min(candidates, key=lambda c: abs(measured[c] - target))  # ties keep the prediction
    result = TrimResult(code, measured[code], (measured[code] / target - 1) * 100, bracketed, measured,
                        clamped, notes)
    for note in notes:
        warnings.warn(note, TrimWarning, stacklevel=2)
    return result


def read_table(path) -> dict[int, float]:
    """A measurement file: one "code frequency_hz" pair a line; '#' starts a comment. Anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"measurement file {path} is missing")
    table: dict[int, float] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise TrimError(f"{where}: expected 'code frequency_hz', got {line.strip()[:60]!r}")
        try:
            code = int(words[0])
            f = float(words[1])
        except ValueError:
            raise TrimError(f"{where}: expected 'code frequency_hz', got {line.strip()[:60]!r}") from None
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"{where}: code {code} outside {CODE_MIN}..{CODE_MAX}")
        if code in table:
            raise TrimError(f"{where}: code {code} given twice")
        table[code] = f
    if not table:
        raise TrimError(f"measurement file {path} holds no measurement")
    return table


def from_table(table: dict[int, float]) -> Callable[[int], float]:
    """f_of_code over a table; a code the procedure asks for and the table lacks is an error."""
    def f(code: int) -> float:
        if code not in table:
            raise TrimError(f"code {code} was not measured")
        return table[code]
    return f


def trim_file(path, target: float = TARGET_HZ) -> TrimResult:
    return trim(from_table(read_table(path)), target)


def main(argv=None) -> int:
    """python3 -m wento.trim FILE: the code for a tester's measurement file."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="measurement file of 'code frequency_hz' lines")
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
    print(f"code = {result.code}")
    print(f"f_hz = {result.f_hz:.6f}")
    print(f"error_pct = {abs(result.error_pct):.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
