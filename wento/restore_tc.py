"""Restore the stated temperature coefficient of sky130_fd_pr__res_xhigh_po."""

from __future__ import annotations

import os
import re
from pathlib import Path

KIT_NAME = "sky130_fd_pr__res_xhigh_po"
COPY_NAME = "wento_res_xhigh_po_tc"
NGSPICE_TNOM = 27.0

_INSTANCE_NAME = re.compile(rf"(?<![\w$]){KIT_NAME}(?![\w$])", re.I)


class RestoreError(RuntimeError):
    pass


def kit_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RestoreError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"
    if not path.is_file():
        raise RestoreError(f"the kit's resistor models are missing: {path}")
    return path


def _statements(lines: list[str]) -> list[list[str]]:
    """Lines grouped into statements (a line and its '+' continuations)."""
    groups: list[list[str]] = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def restored_subckt(path: Path | None = None) -> str:
    """The renamed copy of the kit's subcircuit with its body resistor's TC restored."""
    path = path or kit_file()
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{KIT_NAME}\s.*?^\.ends\s+{KIT_NAME}[ \t]*$", text, re.S | re.M | re.I)
    if not found:
        raise RestoreError(f"{path}: no subcircuit {KIT_NAME}")
    block = found[0]
    card = re.search(r"^\.model\s+(\w+)\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
                     block, re.M | re.I)
    if not card:
        raise RestoreError(f"{path}: {KIT_NAME} has no body .model card with tc1, tc2 and tnom")
    model, tc1, tc2, tnom = card[1], card[2].strip(), card[3], float(card[4])
    d = NGSPICE_TNOM - tnom
    out, bodies = [], 0
    for statement in _statements(block.split("\n")):
        first = statement[0]
        words = first.split()
        if words and words[0].lower().startswith("r") and len(words) > 3 and words[3].lower() == model.lower():
            joined = " ".join([first] + [line.lstrip()[1:] for line in statement[1:]])
            body = re.match(r"(\s*\S+\s+\S+\s+\S+\s+\S+\s+r\s*=\s*)\{(.*)\}\s*$", joined, re.S)
            if not body:
                raise RestoreError(f"{path}: unexpected body line {first.strip()[:60]!r}")
            out.append(f"* body scaled from the card's tnom ({tnom:g} C) to ngspice's TNOM ({NGSPICE_TNOM:g} C); "
                       f"instance TCs from the card")
            out.append(f"{body[1]}{{({body[2].strip()})*(1+({tc1})*({d:g})+({tc2})*({d:g})*({d:g}))}}")
            out.append(f"+ tc1={{{tc1}}} tc2={tc2}")
            bodies += 1
        else:
            out.extend(statement)
    if bodies != 1:
        raise RestoreError(f"{path}: found {bodies} body resistors of model {model} in {KIT_NAME}, expected 1")
    result = "\n".join(out)
    result = re.sub(rf"^(\.subckt\s+){KIT_NAME}\b", rf"\g<1>{COPY_NAME}", result, flags=re.M | re.I)
    result = re.sub(rf"^(\.ends\s+){KIT_NAME}\b", rf"\g<1>{COPY_NAME}", result, flags=re.M | re.I)
    return (f"* {COPY_NAME}: generated at run time by wento/restore_tc.py from {path}\n"
            f"* (the kit's {KIT_NAME} with its body's stated temperature coefficient restored)\n"
            f"{result}\n")


def rewrite(text: str) -> tuple[str, int]:
    """Every instance of the kit resistor in a netlist's text pointed at the copy; (text, count)."""
    lines = text.split("\n")
    out, count = [], 0
    for statement in _statements(lines):
        if statement[0].lstrip()[:1].lower() == "x":
            new = []
            for line in statement:
                line, n = _INSTANCE_NAME.subn(COPY_NAME, line)
                count += n
                new.append(line)
            statement = new
        out.extend(statement)
    return "\n".join(out), count


def rewrite_file(source: Path, folder: Path, done: dict | None = None) -> tuple[Path, int]:
    """A rewritten copy of a netlist file in folder, following its .include lines (outside the kit)."""
    source = Path(source).resolve()
    done = {} if done is None else done
    if source in done:
        return done[source], 0
    target = folder / f"tc_{len(done)}_{source.name}"
    done[source] = target
    text, count = rewrite(source.read_text())
    kit_root = os.environ.get("PDK_ROOT", "/nonexistent")

    def include(match):
        nonlocal count
        name = match[2].strip("\"'")
        path = (source.parent / name).resolve()
        if str(path).startswith(kit_root) or not path.is_file():
            return match[0]
        copy, n = rewrite_file(path, folder, done)
        count += n
        return f'{match[1]}"{copy}"'

    text = re.sub(r"(?mi)^(\.inc(?:lude)?\s+)(\S+)", include, text)
    target.write_text(text)
    return target, count


def main(argv=None) -> int:
    """python3 -m wento.restore_tc [OUT]: write the restored copy (default: print it)."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    text = restored_subckt()
    if args:
        Path(args[0]).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
