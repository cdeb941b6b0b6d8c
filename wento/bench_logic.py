"""Command bench `logic` (rows logic_bench and logic_reset): the trim register in Icarus.

python3 -m wento.bench_logic, from the project's root, with SIGNOFF_DIR set (the sign-off sets it).
Compiles and runs two Icarus benches in SIGNOFF_DIR, each with rtl/wento_trim.sv and the oscillator's
model (model/wento_osc_model.sv):
  benches/logic/wento_trim_tb.sv        self-checking; ends with "failures = N" and "checks = N"
  benches/logic/wento_trim_reset_tb.sv  from power-up with every input x; ends with "reset_unknown_bits = N"
and prints those three figures alone on stdout. Each bench's own lines go to stderr. Exits non-zero
on a missing tool or file, a compile error, a non-zero exit of vvp, a line it cannot read, a final
line missing (a watchdog or a hang ended the bench), a tally that disagrees with the FAIL lines, a
bench that checked nothing, or a FAIL line from the reset test (it could not see x before reset).
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

SOURCES = ("rtl/wento_trim.sv", "model/wento_osc_model.sv")
BENCH_TB = "benches/logic/wento_trim_tb.sv"
RESET_TB = "benches/logic/wento_trim_reset_tb.sv"

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
FAIL = re.compile(r"^FAIL: .+")


class LogicError(Exception):
    """A bench that did not run to its end, or printed what this parser cannot read."""


@dataclass
class Output:
    figures: dict[str, int]
    fails: list[str]


def parse(text: str, names: tuple[str, ...]) -> Output:
    """The figures `names` of a bench's stdout, which must be its last lines in that order, each
    once, after any number of "FAIL: ..." lines; any other line is an error."""
    lines = text.splitlines()
    fails = []
    figures: dict[str, int] = {}
    for number, line in enumerate(lines, 1):
        if FAIL.match(line):
            if figures:
                raise LogicError(f"line {number}: a FAIL line after the final figures: {line!r}")
            fails.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"line {number}: cannot read {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise LogicError(f"line {number}: unknown figure {name!r}")
        if name in figures:
            raise LogicError(f"line {number}: {name} printed twice")
        figures[name] = value
    if tuple(figures) != names:
        missing = [n for n in names if n not in figures]
        if missing:
            last = fails[-1] if fails else "nothing"
            raise LogicError(f"final line(s) {', '.join(missing)} missing: the bench did not reach its "
                             f"end (last FAIL line: {last})")
        raise LogicError(f"figures in the order {', '.join(figures)}, expected {', '.join(names)}")
    return Output(figures, fails)


def check_bench(out: Output) -> None:
    """The self-checking bench: its tally agrees with its FAIL lines and it checked something."""
    if out.figures["failures"] != len(out.fails):
        raise LogicError(f"failures = {out.figures['failures']} but {len(out.fails)} FAIL lines")
    if out.figures["checks"] == 0:
        raise LogicError("checks = 0: the bench checked nothing")


def check_reset(out: Output) -> None:
    """The reset test: a FAIL line means it could not see x before reset, so its figure means nothing."""
    if out.fails:
        raise LogicError("the reset test failed itself: " + "; ".join(out.fails))


def simulate(root: Path, run_dir: Path, tb: str, tag: str) -> str:
    """Compile tb with the sources into run_dir and run it; its stdout. Each tool's stderr goes to ours."""
    for path in (tb, *SOURCES):
        if not (root / path).is_file():
            raise LogicError(f"missing {root / path}")
    image = run_dir / f"{tag}.vvp"
    compile_cmd = ["iverilog", "-g2012", "-o", str(image), str(root / tb), *(str(root / s) for s in SOURCES)]
    done = subprocess.run(compile_cmd, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stderr.write(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"iverilog exited {done.returncode} on {tb}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=run_dir, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    (run_dir / f"{tag}.log").write_text(done.stdout)
    sys.stderr.write(done.stderr)
    for line in done.stdout.splitlines():
        print(f"{tag}: {line}", file=sys.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exited {done.returncode} on {tb}")
    return done.stdout


def main() -> None:
    root = Path.cwd()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found on PATH")
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set (the sign-off sets it)")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)

    bench = parse(simulate(root, run_dir, BENCH_TB, "bench"), ("failures", "checks"))
    check_bench(bench)
    reset = parse(simulate(root, run_dir, RESET_TB, "reset"), ("reset_unknown_bits",))
    check_reset(reset)

    for name, value in (*bench.figures.items(), *reset.figures.items()):
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        raise SystemExit(1)
