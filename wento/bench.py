"""What the command benches share: the trim procedure on the simulated circuit, the restored-TC
setup, and the exit rule (any failed simulation exits non-zero, with the reason on stderr)."""

from __future__ import annotations

import sys
import traceback
import warnings
from dataclasses import replace

from . import measure, restore_tc, spice, trim

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 0.6


def figure(name: str, value: float) -> None:
    """The only stdout lines of a bench: "name = number"."""
    print(f"{name} = {value:.6g}", flush=True)


def simulated_trim(setup: spice.Setup, tag: str = "trim") -> tuple[trim.TrimResult, callable]:
    """The trim procedure with the whole circuit as its measurement; returns (result, f_of_code)."""
    seen: dict[int, float] = {}

    def guess(code: int) -> float:
        # run length: long enough at the slowest frequency this code is expected to give
        if 0 in seen and 255 in seen:
            return 0.95 * (seen[0] + (seen[255] - seen[0]) * code / 255)
        return 0.95 * trim.TARGET_HZ * (0.75 + 0.5 * code / 255)

    def f_of_code(code: int) -> float:
        if code not in seen:
            seen[code] = spice.steady_frequency(setup, code, tag, guess(code))
        return seen[code]

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", trim.TrimWarning)
        result = trim.trim(f_of_code)
    for note in result.warnings:
        print(f"warning: {note}", file=sys.stderr)
    return result, f_of_code


def with_restored_tc(setup: spice.Setup) -> spice.Setup:
    """The setup with every res_xhigh_po of the netlist and the top pointed at the restored-TC copy."""
    copy = setup.run_dir / f"{restore_tc.COPY_NAME}.spice"
    copy.write_text(restore_tc.restored_subckt())
    done: dict = {}
    netlist, n1 = restore_tc.rewrite_file(setup.netlist, setup.run_dir, done)
    top, n2 = restore_tc.rewrite_file(setup.top, setup.run_dir, done)
    print(f"restored TC on {n1 + n2} res_xhigh_po instances", file=sys.stderr)
    if n1 + n2 == 0:
        raise spice.SimulationError("no res_xhigh_po instance found to restore the TC of")
    return replace(setup, netlist=netlist, osc=top, extra=setup.extra + (copy,))


def run(main) -> None:
    """Exit 0 only when main() ran every simulation it needed."""
    try:
        main()
    except (spice.SimulationError, measure.WaveformError, trim.TrimError, restore_tc.RestoreError,
            OSError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        raise SystemExit(1)
    except Exception:
        traceback.print_exc()
        raise SystemExit(1)
    raise SystemExit(0)
