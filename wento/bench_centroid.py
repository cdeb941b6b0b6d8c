"""Command bench `centroid`: each unit group's centroid and the dummy ring of the drawn DAC array.

python3 -m wento.bench_centroid, from the project's root, as the sign-off runs it (SIGNOFF_DIR,
SIGNOFF_NETLIST and PDK_ROOT set). Magic reads build/layout/wento_dac.gds, flattens and extracts it
in SIGNOFF_DIR, and every device of the extraction comes with a position and its terminals' nets.
The groups are told apart by those nets alone, and the slots by the positions alone, so a slip in
the map shows here although LVS and the merged netlist cannot see it. The units of each group are
also counted in SIGNOFF_NETLIST, so that a stale GDS cannot stand in for the layout extracted.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

GDS = "build/layout/wento_dac.gds"
TOP = "wento_dac"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
UNIT = "sky130_fd_pr__pfet_01v8_lvt"
SWITCH = "sky130_fd_pr__nfet_01v8"

# the switch gate that names each switched source net
SWITCHED = {"SR": "RANGE", **{f"S{k}": f"T{k}" for k in range(8)}}

# each group by its drain and source nets, in the order printed
GROUPS = {"base": ("IOUT", "VDD"), "pass": ("VRP", "VDD"), "range": ("VRP", "SR"),
          **{f"bit{k}": ("IOUT", f"S{k}") for k in range(8)}}

# records of a flat extraction that carry nothing this check needs
IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port",
           "node", "attr", "cap", "substrate", "subcap", "resist", "killnode"}

TOKEN = re.compile(r'"[^"]*"|\S+')
INTEGER = re.compile(r"-?\d+")

SCRIPT = """\
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
extract no all
extract all
set f [open units.txt w]
puts $f [cif scale out]
close $f
quit -noprompt
"""


class CentroidError(Exception):
    """A layout or an extraction that this check cannot read."""


@dataclass(frozen=True)
class Device:
    model: str
    x: int
    y: int
    gate: str
    diffusions: tuple[str, str]
    body: str
    count: int = 1      # units in parallel (a merged netlist's m)


@dataclass
class Extraction:
    devices: list[Device]
    aliases: dict[str, str]   # every node name to one name of its net

    def net(self, name: str) -> str:
        return self.aliases.get(name, name)


def _unquote(token: str, number: int) -> str:
    if len(token) < 2 or not (token.startswith('"') and token.endswith('"')):
        raise CentroidError(f"line {number}: expected a quoted node name, got {token!r}")
    return token[1:-1]


def _root(aliases: dict[str, str], name: str) -> str:
    while aliases.get(name, name) != name:
        name = aliases[name]
    return name


def parse_ext(text: str) -> Extraction:
    """The MOS devices of a flat Magic .ext file, with their reference point and terminal nets."""
    devices = []
    aliases: dict[str, str] = {}
    for number, line in enumerate(text.splitlines(), 1):
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        keyword = tokens[0]
        if keyword in IGNORED:
            continue
        if keyword == "equiv":
            if len(tokens) != 3:
                raise CentroidError(f"line {number}: cannot read {line!r}")
            a, b = (_root(aliases, _unquote(t, number)) for t in tokens[1:])
            if a != b:
                aliases[b] = a
            continue
        if keyword != "device":
            raise CentroidError(f"line {number}: unknown record {keyword!r} (a flat extraction was expected)")

        # device msubckt MODEL llx lly urx ury [name=value ...] "body" "gate" len attrs "d1" len attrs "d2" len attrs
        if len(tokens) < 7 or tokens[1] != "msubckt":
            raise CentroidError(f"line {number}: cannot read {line!r}")
        if not all(INTEGER.fullmatch(t) for t in tokens[3:7]):
            raise CentroidError(f"line {number}: device position is not four integers: {line!r}")
        rest = tokens[7:]
        while rest and "=" in rest[0] and not rest[0].startswith('"'):
            rest = rest[1:]
        if len(rest) != 10:
            raise CentroidError(f"line {number}: expected a body and three terminals, got {line!r}")
        body = _unquote(rest[0], number)
        gate, d1, d2 = (_unquote(rest[i], number) for i in (1, 4, 7))
        devices.append(Device(tokens[2], int(tokens[3]), int(tokens[4]), gate, (d1, d2), body))
    for name in list(aliases):
        aliases[name] = _root(aliases, name)
    return Extraction(devices, aliases)


def parse_netlist(text: str) -> Extraction:
    """The kit MOS instances of a SPICE netlist, each with its m (the netlist that the sign-off simulates)."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise CentroidError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    devices = []
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        at = [i for i, word in enumerate(words) if word in (UNIT, SWITCH)]
        if not at:
            continue
        if at[0] != 5:
            raise CentroidError(f"line {number}: expected four nodes before {words[at[0]]}: {line!r}")
        params = {}
        for word in words[6:]:
            name, sep, value = word.partition("=")
            if not sep:
                raise CentroidError(f"line {number}: cannot read {word!r}")
            params[name.lower()] = value
        m = params.get("m", "1")
        if not re.fullmatch(r"[1-9]\d*", m):
            raise CentroidError(f"line {number}: m={m} is not a count")
        drain, gate, source, body = words[1:5]
        devices.append(Device(words[5], 0, 0, gate, (drain, source), body, int(m)))
    return Extraction(devices, {})


def same_units(drawn: dict[str, int], simulated: dict[str, int]) -> None:
    """The GDS read here and the netlist that the sign-off simulates hold the same units."""
    differ = [f"{name} {drawn[name]} against {simulated[name]}" for name in drawn if drawn[name] != simulated[name]]
    if differ:
        raise CentroidError("the GDS and the netlist simulated differ in units (" + ", ".join(differ) +
                            "): the GDS read is not the layout extracted")


def parse_units(text: str) -> float:
    """Microns per database unit, as Magic's `cif scale out` printed it."""
    words = text.split()
    if len(words) != 1:
        raise CentroidError(f"cannot read the units file: {text!r}")
    try:
        value = float(words[0])
    except ValueError:
        raise CentroidError(f"cannot read the units file: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CentroidError(f"units of {value} um are not usable")
    # Magic prints a single-precision value (0.004999999888 for 5 nm): round it to the grid's own
    return round(value, 9)


@dataclass
class Result:
    offsets: dict[str, tuple[float, float]]   # group: (dx, dy) from the array centre, um
    worst_group: str
    worst_um: float
    worst_pitch: float                        # worst offset in row pitches
    row_pitch_um: float
    ring_active: int
    ring_empty: int


def _pitch(values: list[int], what: str) -> int:
    steps = {b - a for a, b in zip(values, values[1:])}
    if len(steps) != 1:
        raise CentroidError(f"unit {what} are not evenly spaced (steps {sorted(steps)}): off a regular grid")
    return steps.pop()


def classify(extraction: Extraction) -> list[tuple[Device, str | None]]:
    """Each unit with its group's name, "dummy" (every terminal on VDD) or None."""
    net = extraction.net
    # The source pull-downs are the same kit device, drawn below the array with a diffusion on VSS;
    # no unit touches VSS.
    units = [d for d in extraction.devices if d.model == UNIT and net("VSS") not in map(net, d.diffusions)]
    switches = [d for d in extraction.devices if d.model == SWITCH]
    if not units:
        raise CentroidError(f"no {UNIT} found")
    vdd = net("VDD")
    if not any(vdd in (net(d.gate), net(d.body), *map(net, d.diffusions)) for d in units):
        raise CentroidError("no unit has a terminal on VDD: the VDD label is missing")

    # switched sources: the switch's diffusion that is not on VDD
    source = {}
    for name, gate in SWITCHED.items():
        found = [d for d in switches if net(d.gate) == net(gate)]
        if len(found) != 1:
            raise CentroidError(f"{len(found)} switches with the gate on {gate}, expected one")
        others = [net(n) for n in found[0].diffusions if net(n) != vdd]
        if len(others) != 1:
            raise CentroidError(f"the switch on {gate} does not join VDD to one other net")
        source[name] = others[0]
    nets = {"VDD": vdd, "IOUT": net("IOUT"), "VRP": net("VRP"), **source}
    key = {frozenset((nets[drain], nets[src])): group for group, (drain, src) in GROUPS.items()}
    if len(key) != len(GROUPS):
        raise CentroidError("two groups share their drain and source nets")

    out = []
    for d in units:
        if all(net(n) == vdd for n in (d.gate, *d.diffusions, d.body)):
            out.append((d, "dummy"))
        elif net(d.gate) == net("VG"):
            out.append((d, key.get(frozenset(map(net, d.diffusions)))))
        else:
            out.append((d, None))
    return out


def counts(classified: list[tuple[Device, str | None]]) -> dict[str, int]:
    """Units of every group and dummies."""
    total = {name: 0 for name in (*GROUPS, "dummy")}
    for d, name in classified:
        if name:
            total[name] += d.count
    return total


def measure(extraction: Extraction, um: float) -> Result:
    """Group centroids against the centre of the array's slots, and the ring's state."""
    classified = classify(extraction)
    units = [d for d, _ in classified]

    # slots: every unit position, on one regular grid
    columns = sorted({d.x for d in units})
    rows = sorted({d.y for d in units})
    if len(columns) < 3 or len(rows) < 3:
        raise CentroidError(f"units on {len(columns)} columns and {len(rows)} rows: no ring around an array")
    _pitch(columns, "columns")
    row_pitch = _pitch(rows, "rows")
    taken = set()
    for d in units:
        if (d.x, d.y) in taken:
            raise CentroidError(f"two units at ({d.x * um:.3f}, {d.y * um:.3f}) um")
        taken.add((d.x, d.y))
    x_edge = (columns[0], columns[-1])
    y_edge = (rows[0], rows[-1])
    ring = {(x, y) for x in columns for y in rows if x in x_edge or y in y_edge}
    cx = (columns[0] + columns[-1]) / 2
    cy = (rows[0] + rows[-1]) / 2

    members: dict[str, list[Device]] = {group: [] for group in GROUPS}
    ring_active = 0
    unknown = []
    for d, name in classified:
        in_ring = (d.x, d.y) in ring
        if name in members:
            members[name].append(d)
        if in_ring and name != "dummy":
            ring_active += 1
        if not in_ring and name is None:
            unknown.append(d)
    if unknown:
        d = unknown[0]
        raise CentroidError(f"{len(unknown)} units inside the ring belong to no group, the first at "
                            f"({d.x * um:.3f}, {d.y * um:.3f}) um with gate {d.gate} and "
                            f"diffusions {d.diffusions[0]}, {d.diffusions[1]}")
    empty = [group for group, found in members.items() if not found]
    if empty:
        raise CentroidError(f"no unit found for {', '.join(empty)}")

    # offsets in database units, so that the ratio to the pitch is exact
    raw = {}
    for group, found in members.items():
        raw[group] = (sum(d.x for d in found) / len(found) - cx, sum(d.y for d in found) / len(found) - cy)
    worst_group = max(raw, key=lambda g: math.hypot(*raw[g]))
    worst = math.hypot(*raw[worst_group])
    offsets = {group: (dx * um, dy * um) for group, (dx, dy) in raw.items()}
    return Result(offsets, worst_group, worst * um, worst / row_pitch, row_pitch * um, ring_active,
                  len(ring - taken))


def figures(result: Result) -> list[tuple[str, float | int]]:
    out: list[tuple[str, float | int]] = []
    for group, (dx, dy) in result.offsets.items():
        out += [(f"{group}_dx_um", dx), (f"{group}_dy_um", dy)]
    out += [("worst_offset_um", result.worst_um), ("row_pitch_um", result.row_pitch_um),
            ("worst_offset_pitch", result.worst_pitch),
            ("ring_active", result.ring_active), ("ring_empty", result.ring_empty)]
    return out


def extract(root: Path, run_dir: Path) -> tuple[str, str]:
    """Magic's flat extraction of the GDS in run_dir: the .ext text and the units file's text."""
    gds = root / GDS
    if not gds.is_file():
        raise CentroidError(f"missing {gds} (make layout draws it)")
    rc = Path(os.environ["PDK_ROOT"]) / MAGICRC
    if not rc.is_file():
        raise CentroidError(f"missing {rc}")
    if shutil.which("magic") is None:
        raise CentroidError("magic not found on PATH")
    for stale in (run_dir / f"{TOP}_flat.ext", run_dir / "units.txt"):
        stale.unlink(missing_ok=True)
    script = run_dir / "centroid_extract.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), top=TOP))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "centroid_extract.log").write_text(done.stdout)
    if done.returncode != 0:
        raise CentroidError(f"magic exited {done.returncode} (centroid_extract.log)")
    ext = run_dir / f"{TOP}_flat.ext"
    units = run_dir / "units.txt"
    for path in (ext, units):
        if not path.is_file():
            raise CentroidError(f"magic wrote no {path.name} (centroid_extract.log)")
    return ext.read_text(), units.read_text()


def main() -> None:
    if not os.environ.get("SIGNOFF_DIR"):
        raise CentroidError("SIGNOFF_DIR is not set (the sign-off sets it)")
    if not os.environ.get("PDK_ROOT"):
        raise CentroidError("PDK_ROOT is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)

    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise CentroidError(f"SIGNOFF_NETLIST ({netlist}) is not a file (the sign-off sets it)")

    ext, units = extract(Path.cwd(), run_dir)
    extraction = parse_ext(ext)
    same_units(counts(classify(extraction)), counts(classify(parse_netlist(netlist.read_text()))))
    result = measure(extraction, parse_units(units))
    print(f"worst group: {result.worst_group}", file=sys.stderr)
    for name, value in figures(result):
        text = str(value) if isinstance(value, int) else f"{value:.4f}" if name.endswith("pitch") else f"{value:.3f}"
        print(f"{name} = {text}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (CentroidError, OSError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        raise SystemExit(1)
