"""One table of a listed run's figures against the project's limits (the make targets crossings,
vref-sequencing and tc-restored).

    python3 -m wento.listed_table crossings OUT
    python3 -m wento.listed_table vref_seq OUT [OUT ...]
    python3 -m wento.listed_table tc OUT [OUT ...]

OUT is a `signoff sim --out` folder: each run's log is OUT/spec/BENCH/RUN/run.log (a deck) or
command.log (a command bench), RUN the corner with any --at values. Figures are the log's
"name = number" lines. A run that is missing, whose log shows an ngspice error or a FAILED line,
or that lacks a figure, is a failure with its reason; so is a figure past its limit. Prints the
table in Markdown, writes it beside the first OUT as MODE.md, and exits 1 when anything failed.

vref_seq: f of each case against case 0 at the same corner and setting, within 1 %, and CLK
running in the measuring window (edges_end >= 11); f at 1 ms and 2 ms after the event, against the
same, is shown beside it and judged by no limit. tc: each run of BENCH beside the same run of
BENCH_tc (res_xhigh_po TC restored); a figure that moves by more than a third of its margin to the
limit is marked.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

from .spice import _ERROR

# (bench, figure): (sense, limit); sense "min" means figure >= limit
LIMITS = {
    ("loop", "gain_db"): ("min", 40.0),
    ("loop", "pm_deg"): ("min", 55.0),
    ("dac", "step_max_pct"): ("max", 0.3),
    ("dac", "span_down_pct"): ("min", 25.0),
    ("dac", "span_up_pct"): ("min", 25.0),
    ("cmp", "stage1_gain_db"): ("min", 20.0),
    ("cmp", "idle_na"): ("max", 40.0),
    ("cmp", "vref_load_na"): ("max", 1.0),
    ("ramp", "overlap_ns"): ("max", 0.0),
    ("bias_start", "settle_us"): ("max", 1000.0),
    ("body", "forward_mv"): ("max", 150.0),
    ("startup", "error_pct"): ("max", 1.0),
}
CROSSING_BENCHES = ("bias_start", "loop", "dac", "cmp", "ramp", "body")
CROSSING_CORNERS = ("ss_0c_550_rclow", "ff_70c_650_rchigh", "ff_70c_550_rclow", "ss_0c_650_rchigh")
VREF_CASES = {0: "normal", 1: "VREF 1 ms late", 2: "VREF before VDD", 3: "VREF dip to 0.1 V, 50 us"}
VREF_TOL_PCT = 1.0
VREF_MIN_EDGES = 11

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class Run:
    """One run's figures, or the reason it gave none."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.figures: dict[str, float] = {}
        self.error = ""
        logs = [folder / "command.log", folder / "run.log"]
        log = next((p for p in logs if p.is_file()), None)
        if log is None:
            self.error = f"no log in {folder}"
            return
        text = log.read_text(errors="replace")
        self.figures = {name: float(value) for name, value in _FIGURE.findall(text)}
        bad = [m.group(0).strip() for m in _ERROR.finditer(text)]
        bad += re.findall(r"^FAILED:.*$", text, re.M)
        if bad:
            self.error = "; ".join(dict.fromkeys(bad))[:200].replace("|", "/")

    def get(self, name: str) -> tuple[float | None, str]:
        """(value, '') or (None, reason)."""
        if self.error:
            return None, self.error
        if name not in self.figures:
            return None, f"no figure {name}"
        return self.figures[name], ""


def judge(bench: str, name: str, value: float) -> bool:
    sense, limit = LIMITS[bench, name]
    return value >= limit if sense == "min" else value <= limit


def limit_text(bench: str, name: str) -> str:
    sense, limit = LIMITS[bench, name]
    return f"{'>=' if sense == 'min' else '<='} {limit:g}"


def runs(out: Path, bench: str) -> dict[str, Run]:
    folder = out / "spec" / bench
    if not folder.is_dir():
        return {}
    return {p.name: Run(p) for p in sorted(folder.iterdir()) if p.is_dir()}


def crossings(outs: list[Path]) -> tuple[list[str], int]:
    out = outs[0]
    lines = ["| bench | corner | figure | value | limit | status |", "|---|---|---|---|---|---|"]
    failed = 0
    for bench in CROSSING_BENCHES:
        found = runs(out, bench)
        for corner in CROSSING_CORNERS:
            run = found.get(corner)
            for (b, name) in LIMITS:
                if b != bench:
                    continue
                value, why = run.get(name) if run else (None, "no run")
                ok = value is not None and judge(bench, name, value)
                failed += not ok
                shown = f"{value:.4g}" if value is not None else "-"
                status = "pass" if ok else f"FAIL{': ' + why if why else ''}"
                lines.append(f"| {bench} | {corner} | {name} | {shown} | {limit_text(bench, name)} | {status} |")
    return lines, failed


def vref_seq(outs: list[Path]) -> tuple[list[str], int]:
    lines = ["| corner | setting | case | f (Hz) | error vs normal (%) | at 1 ms after event (%) | at 2 ms after (%) | "
             "edges after event | edges in window | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for out in outs:
        groups: dict[str, dict[int, Run]] = {}
        for tag, run in runs(out, "vref_seq").items():
            corner = re.split(r"_(?:case|code|rng|tstop)_", tag)[0]
            case = re.search(r"_case_(\d+)", tag)
            groups.setdefault(corner, {})[int(case[1]) if case else 0] = run
        if not groups:
            lines.append(f"| - | - | - | - | - | - | - | - | - | FAIL: no vref_seq run in {out} |")
            failed += 1
        for corner, cases in sorted(groups.items()):
            base = cases[0].get("f_hz")[0] if 0 in cases else None
            for case, label in VREF_CASES.items():
                run = cases.get(case)
                if run is None:
                    lines.append(f"| {corner} | - | {case} {label} | - | - | - | - | - | - | FAIL: no run |")
                    failed += 1
                    continue
                f, why = run.get("f_hz")
                edges, window = run.figures.get("edges_after"), run.figures.get("edges_end")
                code, rng = run.figures.get("code"), run.figures.get("range")
                setting = f"RANGE {rng:g}, code {code:g}" if None not in (code, rng) else "-"
                err = (f / base - 1) * 100 if f and base else None
                early = [run.figures.get(k) for k in ("f_ev1_hz", "f_ev2_hz")]
                early = [(x / base - 1) * 100 if x and base else None for x in early]
                if not why:
                    if f <= 0 or window is None or window < VREF_MIN_EDGES:
                        why = f"CLK gives fewer than {VREF_MIN_EDGES} edges in the measuring window"
                    elif err is None:
                        why = "no normal case to compare with"
                    elif abs(err) > VREF_TOL_PCT:
                        why = f"error beyond {VREF_TOL_PCT:g} %"
                failed += bool(why)
                show = lambda x, form: format(x, form) if x is not None else "-"
                lines.append(f"| {corner} | {setting} | {case} {label} | {show(f, '.6g')} | {show(err, '+.3f')} | "
                             f"{show(early[0], '+.3f')} | {show(early[1], '+.3f')} | "
                             f"{show(edges, 'g')} | {show(window, 'g')} | {'FAIL: ' + why if why else 'pass'} |")
    return lines, failed


def tc(outs: list[Path]) -> tuple[list[str], int]:
    lines = ["| bench | run | figure | limit | without TC | TC restored | change | margin/3 | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for out in outs:
        benches = sorted(p.name for p in (out / "spec").iterdir() if p.is_dir()) if (out / "spec").is_dir() else []
        plain_benches = [b for b in benches if not b.endswith("_tc")]
        if not plain_benches:
            lines.append(f"| - | - | - | - | - | - | - | - | FAIL: no run in {out} |")
            failed += 1
        for bench in plain_benches:
            plain, restored = runs(out, bench), runs(out, f"{bench}_tc")
            for tag in sorted(set(plain) | set(restored)):
                for (b, name) in LIMITS:
                    if b != bench:
                        continue
                    a, why_a = plain[tag].get(name) if tag in plain else (None, "no run")
                    r, why_r = restored[tag].get(name) if tag in restored else (None, "no run")
                    limit = LIMITS[b, name][1]
                    reasons = []
                    if a is None:
                        reasons.append(f"without TC: {why_a}")
                    elif not judge(b, name, a):
                        reasons.append("without TC past the limit")
                    if r is None:
                        reasons.append(f"TC restored: {why_r}")
                    elif not judge(b, name, r):
                        reasons.append("TC restored past the limit")
                    third = abs(a - limit) / 3 if a is not None else None
                    move = r - a if a is not None and r is not None else None
                    if reasons:
                        failed += 1
                        status = "FAIL: " + "; ".join(reasons)
                    elif abs(move) > third:
                        status = "pass, MOVES > margin/3"
                    else:
                        status = "pass"
                    fmt = lambda x, s="": f"{x:{s}.4g}" if x is not None else "-"
                    lines.append(f"| {bench} | {tag} | {name} | {limit_text(b, name)} | {fmt(a)} | {fmt(r)} | "
                                 f"{fmt(move, '+')} | {fmt(third)} | {status} |")
    return lines, failed


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    modes = {"crossings": crossings, "vref_seq": vref_seq, "tc": tc}
    if len(args) < 2 or args[0] not in modes:
        print(f"usage: python3 -m wento.listed_table {{{'|'.join(modes)}}} OUT [OUT ...]", file=sys.stderr)
        return 2
    outs = [Path(a) for a in args[1:]]
    lines, failed = modes[args[0]](outs)
    lines.append("")
    lines.append(f"{failed} failure(s)" if failed else "no failure")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    outs[0].parent.mkdir(parents=True, exist_ok=True)
    (outs[0].parent / f"{args[0]}.md").write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
