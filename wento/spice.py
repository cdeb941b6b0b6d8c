"""Whole-circuit ngspice runs of wento_osc for the command benches."""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import measure

PORTS = "VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD"
# The stated start: latch Q high (ramp A charging), both ramps empty. Without the ramps' values the
# op charges CA to VDD through the open steer and the first half period is a glitch.
LATCH_STATE = "v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0"
# A guess for the op's Newton start, not a stated state: VR at VREF and VRP at VREF (1 + RS/R).
# Without it two of thirty mismatch samples sent the op through res_xhigh_po's body at absurd
# voltages ('Error: ... out of range for ^'); with it they converge.
LOOP_GUESS = "v(xdut.vr)={vref} v(xdut.vrp)={vref*4/3}"
# CLK's load: 20 fF of wire and one kit inverter on VDD, as the patch's sleep counter
# presents. The inverter's subcircuit comes in SIGNOFF_NETLIST: the bench lists it among its cells.
CLK_LOAD = "CCLK CLK VSS 20f\nXCLKLOAD CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1\n"
F_GUESS_HZ = 32768.0
MAX_STEP = "0.2u"          # max transient step: 150 points a period at 32.768 kHz
# Accuracy of the transient. At ngspice's defaults the simulated period of a ring of kit devices
# wandered by 0.1 % from cycle to cycle; with reltol = 1e-4 alone the whole-circuit-shaped assembly
# still had single periods 0.2 % short (spread 0.17 %, mean 0.05 % short), enough to fail the 0.05 %
# settling check on a settled run. reltol = 1e-4 with trtol = 1 gave a spread of 0.003 % and the
# same mean as reltol = 1e-5, for about 25 % more time (tt, 27 C, codes 0 and 255).
ACCURACY = ".options reltol=1e-4 trtol=1\n"
# A steady run keeps no waveform for its first 200 us: the op-amp's pair gate line, which the
# replica lifts fast and lowers slowly, takes that long after the operating point to follow the
# running ripple; with 3 cycles discarded alone, 7 of 30 mismatch samples failed the settling check
# at 0.05 to 0.07 % (VR still moving by 0.3 mV).
SETTLE_S = 200e-6
ABSURD_V = 10.0            # res_xhigh_po can give a false op of hundreds of volts
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"could not find a valid modelname|Too (few|many) parameters for subcircuit|"
                    r"unknown subckt|no such vector|on non-existent node", re.M | re.I)


class SimulationError(RuntimeError):
    """A run whose result cannot be used."""


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    run_dir: Path
    root: Path
    vdd: float
    temp: float
    vref: float
    vdig: float
    corner: str = ""
    osc: Path | None = None      # the top file; default <root>/circuits/wento_osc.spice
    extra: tuple[Path, ...] = () # files included between the header and the netlist

    @property
    def top(self) -> Path:
        return self.osc or self.root / "circuits" / "wento_osc.spice"

    @classmethod
    def from_env(cls, env=os.environ) -> "Setup":
        missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(n)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)} (the sign-off tool sets them)")
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        text = header.read_text() if header.is_file() else None
        if text is None:
            raise SimulationError(f"header {header} is missing")

        def number(name, pattern):
            # the header's value is the one ngspice uses; the environment's must agree with it
            found = re.search(pattern, text, re.M | re.I)
            if not found:
                raise SimulationError(f"{header} sets no {name}")
            value = float(found[1])
            given = env.get(f"SIGNOFF_{name.upper()}")
            if given and abs(float(given) - value) > 1e-9:
                raise SimulationError(f"SIGNOFF_{name.upper()} = {given} but {header} sets {name} = {value}")
            return value

        root = Path.cwd()
        setup = cls(header=header, netlist=Path(env["SIGNOFF_NETLIST"]).resolve(),
                    run_dir=Path(env["SIGNOFF_DIR"]).resolve(), root=root,
                    vdd=number("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                    temp=number("temp", r"^\.temp\s+(\S+)"),
                    vref=number("vref", r"^\.param\s+vref\s*=\s*(\S+)"),
                    vdig=number("vdig", r"^\.param\s+vdig\s*=\s*(\S+)"),
                    corner=env.get("SIGNOFF_CORNER", ""))
        for path in (setup.netlist, setup.top):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        setup.run_dir.mkdir(parents=True, exist_ok=True)
        return setup


def mismatch_sample(setup: Setup) -> bool:
    """Whether the header draws a mismatch sample (the kit's MC_MM_SWITCH = 1) or is a nominal corner."""
    found = re.findall(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", setup.header.read_text())
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise SimulationError(f"{setup.header}: expected one .param MC_MM_SWITCH of 0 or 1, found {found}")
    return found[0] == "1"


def header_at(setup: Setup, temp: float | None = None, vdd: float | None = None, tag: str = "") -> Setup:
    """A Setup whose header is the original with .temp and .param vdd rewritten (written into run_dir)."""
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    text = setup.header.read_text()
    text, n_temp = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, n_vdd = re.subn(r"(?mi)^(\.param\s+(?:.*\s)?vdd\s*=\s*)\S+", lambda m: f"{m[1]}{vdd:g}", text)
    if n_temp != 1 or n_vdd != 1:
        raise SimulationError(f"{setup.header}: expected one .temp line and one vdd parameter, found "
                              f"{n_temp} and {n_vdd}")
    path = setup.run_dir / f"header_{tag or f'{temp:g}c_{vdd * 1000:.0f}mv'}.spice"
    path.write_text(text)
    return replace(setup, header=path, temp=temp, vdd=vdd)


def _setting_sources(range_bit: int, code: int, vdig: str, ramp: str | None = None) -> str:
    """The trim register's outputs: RANGE and T0..T7, each at vdig (ramped, if given) or 0, through 1 kohm."""
    if range_bit not in (0, 1):
        raise SimulationError(f"range {range_bit} is not 0 or 1")
    if not 0 <= code <= 255:
        raise SimulationError(f"code {code} outside 0..255")
    high = ramp.format(level=vdig) if ramp else vdig
    lines = [f"VRANGE range_in 0 {high if range_bit else '0'}\nRRANGE range_in RANGE 1k"]
    for k in range(8):
        lines.append(f"VT{k} t{k}_in 0 {high if (code >> k) & 1 else '0'}\nRT{k} t{k}_in T{k} 1k")
    return "\n".join(lines) + "\n"


def deck(setup: Setup, range_bit: int, code: int, name: str, stop_s: float, startup: bool = False,
         guess: bool = True) -> str:
    """The deck text of one run. startup: every node from 0 V (uic), supplies and set bits ramped in 100 us.
    guess: a steady run's op starts from LOOP_GUESS."""
    head = (f"* wento_osc at RANGE {range_bit} code {code}, {'start-up from 0 V' if startup else 'steady run'}"
            f"{f', corner {setup.corner}' if setup.corner else ''}\n"
            f'.include "{setup.header}"\n'
            + "".join(f'.include "{path}"\n' for path in setup.extra)
            + f'.include "{setup.netlist}"\n.include "{setup.top}"\n')
    if startup:
        ramp = "PWL(0 0 100u {level})"
        supplies = (f"VDD VDD 0 {ramp.format(level='{vdd}')}\nVSS VSS 0 0\n"
                    f"VVREF vref_in 0 {ramp.format(level='{vref}')}\nRVREF vref_in VREF 10k\n"
                    f"VVDDD VDDD 0 {ramp.format(level='{vdig}')}\n")
        bits = _setting_sources(range_bit, code, "{vdig}", ramp)
    else:
        supplies = ("VDD VDD 0 {vdd}\nVSS VSS 0 0\nVVREF vref_in 0 {vref}\nRVREF vref_in VREF 10k\n"
                    "VVDDD VDDD 0 {vdig}\n")
        bits = _setting_sources(range_bit, code, "{vdig}")
    body = f"{ACCURACY}Xdut {PORTS} wento_osc\n{CLK_LOAD}"
    if startup:
        control = (f".control\nsave v(clk)\ntran {MAX_STEP} {stop_s:.6g} 0 {MAX_STEP} uic\n"
                   f"wrdata {name}.clk.txt v(clk)\n.endc\n")
    else:
        body += f".nodeset {LATCH_STATE}\n{f'.nodeset {LOOP_GUESS}' + chr(10) if guess else ''}.ic {LATCH_STATE}\n"
        control = (f".control\nset filetype=ascii\nop\nwrite {name}.op.raw\nsave v(clk)\n"
                   f"tran {MAX_STEP} {SETTLE_S + stop_s:.6g} {SETTLE_S:.6g} {MAX_STEP}\n"
                   f"wrdata {name}.clk.txt v(clk)\n.endc\n")
    return head + supplies + bits + body + control + ".end\n"


def _ensure_spiceinit(folder: Path) -> None:
    if not os.environ.get("SPICE_USERINIT_DIR") and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT)


def run_deck(setup: Setup, name: str, text: str) -> tuple[str, float]:
    """Write and run one deck in run_dir; returns (log text, seconds). Raises on any error line."""
    folder = setup.run_dir
    _ensure_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    for stale in (folder / f"{name}.clk.txt", folder / f"{name}.op.raw"):
        stale.unlink(missing_ok=True)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"run {name}: {seconds:.1f} s", file=sys.stderr)
    errors = [m.group(0).strip() for m in _ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {done.returncode}): "
                              f"{'; '.join(errors[:3]) or 'see the log'}")
    return log, seconds


def read_op(path: Path) -> dict[str, float]:
    """Node voltages of an ascii rawfile written after `op`."""
    if not path.is_file():
        raise SimulationError(f"no operating point: {path} was not written")
    lines = path.read_text().splitlines()
    try:
        n = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        start = next(i for i, line in enumerate(lines) if line.startswith("Variables:")) + 1
        names = [lines[start + i].split()[1] for i in range(n)]
        kinds = [lines[start + i].split()[2] for i in range(n)]
        at = next(i for i, line in enumerate(lines) if line.startswith("Values:")) + 1
        words = " ".join(lines[at:]).split()
        values = [float(w) for w in words[1:1 + n]]
    except (StopIteration, IndexError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable operating point ({error})") from None
    if len(values) != n:
        raise SimulationError(f"{path}: {len(values)} values for {n} variables")
    return {name: value for name, value, kind in zip(names, values, kinds) if kind == "voltage"}


def read_initial_solution(log: str) -> dict[str, float]:
    """Node voltages of the transient's own operating point ("Initial Transient Solution" in the log)."""
    at = log.find("Initial Transient Solution")
    if at < 0:
        raise SimulationError("the log shows no initial transient solution")
    lines = log[at:].splitlines()
    header = next((i for i, line in enumerate(lines[:8]) if line.split()[:2] == ["Node", "Voltage"]), None)
    if header is None:
        raise SimulationError("the initial transient solution has no table")
    values = {}
    for line in lines[header + 2:]:
        words = line.split()
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError:
            break
        if "#branch" not in words[0]:
            values[words[0]] = value
    if not values:
        raise SimulationError("the initial transient solution is empty")
    return values


def check_op(op: dict[str, float], where: str) -> None:
    bad = {k: v for k, v in op.items() if not abs(v) <= ABSURD_V}
    if bad:
        shown = ", ".join(f"{k} = {v:.4g} V" for k, v in list(bad.items())[:4])
        raise SimulationError(f"{where}: absurd operating point: {shown}")


def unique_name(setup: Setup, name: str) -> str:
    base, n = name, 1
    while (setup.run_dir / f"{name}.sp").exists():
        n += 1
        name = f"{base}_{n}"
    return name


def _checked_run(setup: Setup, range_bit: int, code: int, tag: str, stop: float) -> tuple[str, dict]:
    """One steady run whose op and transient start are sane: first from LOOP_GUESS, and once more
    without it if that op fails or is absurd (either start has failed on some mismatch samples)."""
    for guess in (True, False):
        name = unique_name(setup, f"{tag}_r{range_bit}_c{code:03d}")
        try:
            log, _ = run_deck(setup, name, deck(setup, range_bit, code, name, stop, guess=guess))
            check_op(read_op(setup.run_dir / f"{name}.op.raw"), f"{name} (op)")
            start = read_initial_solution(log)
            check_op(start, f"{name} (transient start)")
            return name, start
        except SimulationError as error:
            if not guess:
                raise
            print(f"run {name}: {error}; again without the loop guess", file=sys.stderr)
    raise AssertionError("unreachable")


def steady_frequency(setup: Setup, range_bit: int, code: int, tag: str = "run",
                     f_guess: float = F_GUESS_HZ) -> float:
    """f of wento_osc at a setting, from a checked op with the latch stated; one longer rerun if too short.

    f_guess sets the run length: it should not lie above the frequency the run will show."""
    cycles = measure.DISCARD_CYCLES + measure.MIN_CYCLES + 1.5
    stop = cycles / f_guess
    for attempt in (1, 2):
        name, start = _checked_run(setup, range_bit, code, tag, stop)
        for node, value in re.findall(r"v\((\S+?)\)=(\S+)", LATCH_STATE):
            want = setup.vdd if value == "{vdd}" else float(value)
            if start.get(node) is None or abs(start[node] - want) > 1e-3:
                raise SimulationError(f"{name}: {node} = {start.get(node)} V at the start, stated {want} V")
        try:
            t, v = measure.read_wrdata(setup.run_dir / f"{name}.clk.txt")
            if abs(v).max() > ABSURD_V:
                raise SimulationError(f"{name}: v(clk) reaches {abs(v).max():.4g} V")
            return measure.period(t, v).f_hz
        except measure.TooFewCycles as short:
            if attempt == 2 or not short.estimate_s > 0:
                raise SimulationError(f"{name}: {short}") from None
            stop = cycles * short.estimate_s * 1.1
            print(f"run {name}: {short}; again for {stop * 1e6:.0f} us", file=sys.stderr)
        except measure.WaveformError as error:
            raise SimulationError(f"{name}: {error}") from None
    raise AssertionError("unreachable")


def startup_waveform(setup: Setup, range_bit: int, code: int, stop_s: float = 3.5e-3, tag: str = "startup"):
    """(t, v(clk)) of a run from every node at 0 V with VDD, VREF, VDDD and the set bits ramped in 100 us."""
    name = unique_name(setup, f"{tag}_r{range_bit}_c{code:03d}")
    run_deck(setup, name, deck(setup, range_bit, code, name, stop_s, startup=True))
    try:
        t, v = measure.read_wrdata(setup.run_dir / f"{name}.clk.txt")
    except measure.WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    if abs(v).max() > ABSURD_V:
        raise SimulationError(f"{name}: v(clk) reaches {abs(v).max():.4g} V")
    return t, v
