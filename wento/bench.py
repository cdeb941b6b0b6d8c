"""What the command benches share: the trim procedure on the simulated circuit, the restored-TC
setup, and the exit rule (any failed simulation exits non-zero, with the reason on stderr)."""

from __future__ import annotations

import sys
import traceback
import warnings
from dataclasses import replace

from . import measure, model, restore_tc, spice, trim

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 0.6
# f(RANGE 0)/f(RANGE 1) at a code: MP's 181 units against 121 (circuits/wento_dac.spice). With t_d
# the true ratio is a little lower, so a RANGE 1 frequency scaled from RANGE 0 errs low: a longer run.
RANGE_RATIO = 181 / 121


def figure(name: str, value: float) -> None:
    """The only stdout lines of a bench: "name = number"."""
    print(f"{name} = {value:.6g}", flush=True)


def simulated_trim(setup: spice.Setup, tag: str = "trim") -> tuple[trim.TrimResult, callable]:
    """The trim procedure with the whole circuit as its measurement; returns (result, f_of_setting).

    f_of_setting(range, code) runs each setting once and keeps its frequency, so a bench that needs
    more settings after the trim (code 128, the other range's ends) pays only for what is missing."""
    seen: dict[tuple[int, int], float] = {}

    def expected(range_bit: int, code: int) -> float:
        # from this range's end codes, else from the other range's scaled by RANGE_RATIO, else a
        # wide prior about the target; f of a range is about linear in code (k = (B + code)/MP)
        for source in (range_bit, 1 - range_bit):
            ends = seen.get((source, 0)), seen.get((source, 255))
            if None not in ends:
                return (ends[0] + (ends[1] - ends[0]) * code / 255) * RANGE_RATIO ** (source - range_bit)
        return trim.TARGET_HZ * (0.75 + 0.5 * code / 255) / RANGE_RATIO ** range_bit

    def f_of_setting(range_bit: int, code: int) -> float:
        if (range_bit, code) not in seen:
            # run length: long enough at a little below the frequency this setting is expected to give
            seen[range_bit, code] = spice.steady_frequency(setup, range_bit, code, tag,
                                                           0.95 * expected(range_bit, code))
        return seen[range_bit, code]

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", trim.TrimWarning)
        result = trim.trim(f_of_setting)
    for note in result.warnings:
        print(f"warning: {note}", file=sys.stderr)
    return result, f_of_setting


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
    except (spice.SimulationError, measure.WaveformError, trim.TrimError, restore_tc.RestoreError, model.ModelError,
            OSError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        raise SystemExit(1)
    except Exception:
        traceback.print_exc()
        raise SystemExit(1)
    raise SystemExit(0)
