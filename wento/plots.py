"""The datasheet's plots from the runs (make plots).

    python3 -m wento.plots DATASHEET_RUNS SWEEP OUT
DATASHEET_RUNS is the folder of `signoff sim signoff/wento.toml drift startup model --corner
tt,ss_cold,ff_hot` (make datasheet-runs), SWEEP that of `python3 -m wento.records sweep` (make
model-sweep). Writes to OUT:
    f_vs_code.png   f against code in both ranges: the model's sweep at each corner, the transistor
                    circuit's points of the model bench (codes 0, 128, 255)
    drift.png       f/f_trim - 1 against temperature at each supply, code held (drift bench, stated
                    resistor TC restored), one panel a corner
    startup.png     f of each period against time after a 100 us supply ramp to 0.55 V, against the
                    separate steady run's f (startup bench); prints the time from which every
                    period stays within 1 % of it
"""

from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPS = (0, 27, 70)
VDDS_MV = (550, 600, 650)


class PlotError(RuntimeError):
    """A run the plots need is missing or unreadable."""


def _log(folder: Path) -> str:
    path = folder / "command.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def read_sweep(path: Path) -> dict[tuple[int, int], float]:
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    table = {(int(r["range"]), int(r["code"])): float(r["f_hz"]) for r in reader}
    if len(table) != 512:
        raise PlotError(f"{path}: {len(table)} settings, expected 512")
    return table


def f_vs_code(runs: Path, sweep: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        f = read_sweep(sweep / f"sweep_{corner}.csv")
        tran = model.figures(_log(runs / "spec" / "model" / corner),
                             [f"f_tran_r{r}_c{c:03d}" for r in (0, 1) for c in (0, 128, 255)])
        for r, style in ((0, "-"), (1, "--")):
            codes = np.arange(256)
            ax.plot(codes, [f[r, c] / 1e3 for c in codes], style, color=COLOURS[corner], lw=1.2,
                    label=f"{corner}, RANGE {r} (model)")
            ax.plot([0, 128, 255], [tran[f"f_tran_r{r}_c{c:03d}"] / 1e3 for c in (0, 128, 255)], "o",
                    color=COLOURS[corner], ms=4, mfc="none")
    ax.axhline(32.768, color="k", lw=0.6)
    ax.set_xlabel("code")
    ax.set_ylabel("f (kHz)")
    ax.set_title("f against code: model lines, transistor circles; each corner at its own supply and T", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "f_vs_code.png")
    plt.close(fig)


def drift(runs: Path, out: Path) -> None:
    fig, axes = plt.subplots(1, 3, figsize=(7.5, 3.0), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        names = [f"f_{t}c_{v}mv_khz" for t in TEMPS for v in VDDS_MV] + ["f_trim_khz", "drift_pct"]
        got = model.figures(_log(runs / "spec" / "drift" / corner), names)
        for v in VDDS_MV:
            ax.plot(TEMPS, [(got[f"f_{t}c_{v}mv_khz"] / got["f_trim_khz"] - 1) * 100 for t in TEMPS], "o-",
                    ms=3, label=f"{v / 1000:.2f} V")
        ax.axhspan(-7, 7, color="0.9", zorder=0)
        ax.set_title(f"{corner}: {got['drift_pct']:.1f} % worst", fontsize=9)
        ax.set_xlabel("T (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f / f_trim - 1 (%)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "drift.png")
    plt.close(fig)


def startup(runs: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        folder = runs / "spec" / "startup" / f"{corner}_vdd_0.55"
        f_final = model.figures(_log(folder), ["f_final_hz"])["f_final_hz"]
        waves = sorted(folder.glob("startup_r*_c*.clk.txt"))
        if len(waves) != 1:
            raise PlotError(f"{folder}: {len(waves)} start-up waveforms, expected 1")
        t, v = measure.read_wrdata(waves[0])
        edges, _ = measure.rising_crossings(t, v)
        if len(edges) < 3:
            raise PlotError(f"{waves[0]}: {len(edges)} rising edges")
        f = 1 / np.diff(edges)
        outside = np.nonzero(np.abs(f / f_final - 1) > 0.01)[0]
        settled = edges[1:][outside[-1] + 1] if len(outside) else edges[1]
        if len(outside) and outside[-1] + 1 >= len(f):
            raise PlotError(f"{waves[0]}: f never stays within 1 % of f_final")
        print(f"startup_1pct_ms_{corner} = {settled * 1e3:.3f}")
        ax.plot(edges[1:] * 1e3, (f / f_final - 1) * 100, ".-", ms=2, lw=0.8, color=COLOURS[corner], label=corner)
    ax.axvline(2.0, color="k", lw=0.6)
    ax.axhspan(-1, 1, color="0.9", zorder=0)
    ax.set_ylim(-5, 5)
    ax.set_xlabel("time after the supply ramp starts (ms)")
    ax.set_ylabel("f / f_final - 1 (%)")
    ax.set_title("start-up, 100 us ramp to 0.55 V, trimmed setting", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "startup.png")
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, sweep, out = (Path(a) for a in argv)
    try:
        out.mkdir(parents=True, exist_ok=True)
        f_vs_code(runs, sweep, out)
        drift(runs, out)
        startup(runs, out)
    except (PlotError, model.ModelError, measure.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
