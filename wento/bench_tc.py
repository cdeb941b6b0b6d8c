"""Command bench: a deck or a command bench with every res_xhigh_po's stated TC restored."""

from __future__ import annotations

import importlib
import re
import sys
from pathlib import Path

from . import bench, restore_tc, spice

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
_INCLUDE = re.compile(r"(?mi)^(\.inc(?:lude)?\s+)(\S+)[ \t]*$")
_SUBCKT = re.compile(r"(?mi)^\.subckt\s+(\S+)")


def subckts(text: str) -> set[str]:
    return {name.lower() for name in _SUBCKT.findall(text)}


def tc_deck(deck: Path, setup: spice.Setup) -> tuple[str, int]:
    """The run deck's text with every res_xhigh_po pointed at the restored copy; (text, instances)."""
    deck = Path(deck)
    if not deck.is_file():
        raise spice.SimulationError(f"deck {deck} is missing")
    folder = setup.run_dir
    copy = folder / f"{restore_tc.COPY_NAME}.spice"
    copy.write_text(restore_tc.restored_subckt())
    done: dict = {}
    netlist, count = restore_tc.rewrite_file(setup.netlist, folder, done)
    listed = subckts(setup.netlist.read_text())
    title, _, body = deck.read_text().partition("\n")

    def include(match):
        nonlocal count
        name = match[2].strip("\"'")
        path = Path(name) if Path(name).is_absolute() else setup.root / name
        if not path.is_file():
            raise spice.SimulationError(f"{deck}: included file {name} is missing")
        defined = subckts(path.read_text())
        if defined and defined <= listed:
            return f"* {name}: its cells come in the netlist"
        rewritten, n = restore_tc.rewrite_file(path, folder, done)
        count += n
        return f'{match[1]}"{rewritten}"'

    body = _INCLUDE.sub(include, body)
    body, n = restore_tc.rewrite(body)
    count += n
    text = (f"{title} (res_xhigh_po TC restored)\n"
            f'.include "{setup.header}"\n.include "{copy}"\n.include "{netlist}"\n{body}')
    return text, count


def figures(log: str) -> dict[str, float]:
    """The "name = number" lines of an ngspice log, the last value of each name."""
    return {name: float(value) for name, value in _FIGURE.findall(log)}


def run_deck(deck: Path, setup: spice.Setup) -> dict[str, float]:
    text, count = tc_deck(deck, setup)
    print(f"restored TC on {count} res_xhigh_po instances", file=sys.stderr)
    if count == 0:
        raise spice.SimulationError("no res_xhigh_po instance found to restore the TC of")
    log, _ = spice.run_deck(setup, f"{Path(deck).stem}_tc", text)
    found = figures(log)
    if not found:
        raise spice.SimulationError(f"{deck} printed no figure")
    return found


def main(argv: list[str] | None = None) -> None:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        raise spice.SimulationError("usage: python3 -m wento.bench_tc DECK.sp | MODULE")
    target = args[0]
    setup = spice.Setup.from_env()
    if target.endswith((".sp", ".spice", ".cir")):
        for name, value in run_deck(setup.root / target, setup).items():
            bench.figure(name, value)
        return
    try:
        module = importlib.import_module(target)
    except ImportError:
        raise spice.SimulationError(f"{target}: neither a deck nor a bench module") from None
    module.main(bench.with_restored_tc(setup))


if __name__ == "__main__":
    bench.run(main)
