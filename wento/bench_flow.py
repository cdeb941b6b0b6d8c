"""The trim register through ORFS's stock sky130hd flow: python3 -m wento.bench_flow, from the
project's root, with SIGNOFF_DIR set (the sign-off's command bench "flow", no corners).

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with WORK_HOME in SIGNOFF_DIR, then
prints on stdout only:
  route_violations     detailed-route DRC violations: the router's final count in the route stage's
                       metrics (logs/.../5_2_route.json, detailedroute__route__drc_errors), which must
                       agree with the entries of its DRC report (reports/.../5_route_drc.rpt)
  setup_slack_slow_ns  worst slack, max paths (setup, recovery, max delay, output), and
  hold_slack_slow_ns   min paths (hold, removal, output), from OpenSTA on the routed 6_final.odb with
  setup_slack_fast_ns  6_final.spef and flow/constraint.sdc (5 % derate), one corner's Liberty loaded
  hold_slack_fast_ns   at a time (flow/sta_corner.tcl): slow ss 100 C 1.60 V, fast ff -40 C 1.95 V
Everything else goes to stderr. Exits non-zero when the flow fails, a report is missing, or a number
cannot be read."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta_corner.tcl"
DESIGN = "wento_trim"
PLATFORM = "sky130hd"
NUM_CORES = 2
# the corners of flow/config.mk (CORNERS = slow fast), each timed alone
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow failed, a report is missing, or a number could not be read."""


def figure(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def log(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def route_violations(metrics_json: Path, drc_report: Path) -> int:
    """Detailed-route violations: the route stage's final count, checked against its DRC report."""
    if not metrics_json.is_file():
        raise FlowError(f"no route metrics {metrics_json}")
    if not drc_report.is_file():
        raise FlowError(f"no route DRC report {drc_report}")
    try:
        metrics = json.loads(metrics_json.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_json}: not JSON ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics_json}: no count in detailedroute__route__drc_errors ({value!r})")
    listed = drc_report_count(drc_report.read_text())
    if listed != value:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics {value}")
    return value


def drc_report_count(text: str) -> int:
    """Entries of TritonRoute's DRC report: each begins with a line 'violation type: ...'; any other
    line must belong to an entry (srcs, bbox, comment, layer), and an empty report is no violation."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count == 0:
            raise FlowError(f"DRC report line {number} outside any entry: {stripped[:60]!r}")
    return count


def worst_slacks(sta_output: str) -> tuple[float, float]:
    """(setup, hold) worst slack in ns from flow/sta_corner.tcl's output: the lines 'worst slack max X'
    and 'worst slack min X', each exactly once."""
    found = {}
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind} ({_NUMBER})\s*$", sta_output, re.MULTILINE)
        if len(hits) != 1:
            raise FlowError(f"'worst slack {kind}' read {len(hits)} times in the STA output")
        found[kind] = float(hits[0])
    return found["max"], found["min"]


def run_flow(work: Path) -> Path:
    """The stock flow from synthesis to the final report; returns WORK_HOME."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is unset or has no Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    if shutil.which("make") is None or shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("make, yosys or openroad not found")
    if work.exists():
        shutil.rmtree(work)        # a fresh run each time: no results carried over
    work.mkdir(parents=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}"]
    log("flow: " + " ".join(command))
    with open(work / "make.log", "w") as out:
        # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long (known traps): a short TMPDIR
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, TMPDIR="/tmp"))
    if done.returncode != 0:
        tail = (work / "make.log").read_text().splitlines()[-30:]
        log("\n".join(tail))
        raise FlowError(f"the flow failed (make exit {done.returncode}; log {work / 'make.log'})")
    return work


def corner_slacks(corner: str, results: Path, out_dir: Path) -> tuple[float, float]:
    lib = Path(os.environ["PDK_ROOT"]) / LIB_DIR / CORNER_LIBS[corner]
    env = dict(os.environ, WENTO_LIB=str(lib), WENTO_ODB=str(results / "6_final.odb"),
               WENTO_SPEF=str(results / "6_final.spef"), WENTO_SDC=str(SDC))
    for need in (lib, results / "6_final.odb", results / "6_final.spef"):
        if not need.is_file():
            raise FlowError(f"missing {need}")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                          env=env, cwd=out_dir, capture_output=True, text=True)
    report = out_dir / f"sta_{corner}.rpt"
    report.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} exited {done.returncode} (report {report})")
    setup, hold = worst_slacks(done.stdout)
    log(f"{corner}: worst setup slack {setup} ns, worst hold slack {hold} ns ({report})")
    return setup, hold


def area_note(report_json: Path) -> None:
    """Cells and area of the final stage, to stderr (for the docs; no row judges them)."""
    try:
        metrics = json.loads(report_json.read_text())
        log(f"cells {metrics['finish__design__instance__count__stdcell']}, "
            f"cell area {metrics['finish__design__instance__area']} um2, "
            f"core {metrics['finish__design__core__area']} um2, die {metrics['finish__design__die__area']} um2")
    except (OSError, KeyError, json.JSONDecodeError) as error:
        log(f"no area figures in {report_json}: {error}")


def main() -> None:
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise FlowError("SIGNOFF_DIR is unset")
    work = run_flow(Path(run_dir).resolve() / "orfs")
    sub = Path(PLATFORM) / DESIGN / "base"
    results, logs, reports = work / "results" / sub, work / "logs" / sub, work / "reports" / sub
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    slacks = {corner: corner_slacks(corner, results, work) for corner in CORNER_LIBS}
    area_note(logs / "6_report.json")
    figure("route_violations", violations)
    for corner, (setup, hold) in slacks.items():
        figure(f"setup_slack_{corner}_ns", setup)
        figure(f"hold_slack_{corner}_ns", hold)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        log(f"FAILED: {error}")
        raise SystemExit(1)
