#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    Short-pulse sweep of ls_up_ist_x1 per corner
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis.analysis import short_pulse  # noqa: E402
from delis.char import corners as corner_table  # noqa: E402
from delis.char.simulate import run  # noqa: E402


def measured(corner, netlist: Path, polarity: str, width_ps: float, folder: Path) -> short_pulse.Outcome:
    log = run(folder, short_pulse.deck(corner, netlist, polarity, width_ps))
    try:
        return short_pulse.evaluate_run(folder, log, polarity, width_ps, corner.vdd, corner.vddh)
    except ValueError as error:
        raise short_pulse.ShortPulseError(f"{folder}: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Short input pulses of both polarities on ls_up_ist_x1.")
    parser.add_argument("--netlist", type=Path,
                        default=REPO / "build" / "extracted" / f"{short_pulse.CELL}.spice")
    parser.add_argument("--corner", action="append", help="default: typ, slow and cross_low")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "short_pulse")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        chosen = corner_table.lookup(args.corner or ["typ", "slow", "cross_low"])
        if not args.netlist.is_file():
            raise short_pulse.ShortPulseError(f"netlist missing: {args.netlist}")
        cases = [(corner, polarity, width) for corner in chosen
                 for polarity in short_pulse.POLARITIES for width in short_pulse.WIDTHS_PS]

        def one(case):
            corner, polarity, width = case
            folder = args.runs / corner.name / f"{polarity}_{width:g}ps"
            return measured(corner, args.netlist, polarity, width, folder)

        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(one, cases))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"short_pulse: {error}", file=sys.stderr)
        return 1

    # table
    print(f"# {args.netlist.relative_to(REPO) if args.netlist.is_relative_to(REPO) else args.netlist}")
    print(f"{'corner':<12}{'pulse':<6}{'width':>8}{'Y flips':>9}{'final Y':>10}"
          f"{'dI VDD':>10}{'dI VDDH':>10}  verdict")
    for (corner, _, _), outcome in zip(cases, found):
        shifts = [outcome.settled_na[s] - outcome.quiescent_na[s] for s in short_pulse.SUPPLIES]
        print(f"{corner.name:<12}{outcome.polarity:<6}{outcome.width_ps:>6g}ps{outcome.crossings:>9}"
              f"{outcome.final_y:>9.3f}V" + "".join(f"{shift:>8.1f}nA" for shift in shifts)
              + f"  {'pass' if outcome.passed else 'FAIL'}")

    # failures
    failed = [(corner, outcome) for (corner, _, _), outcome in zip(cases, found) if not outcome.passed]
    for corner, outcome in failed:
        for fault in outcome.faults:
            print(f"short_pulse: {corner.name} {outcome.polarity} {outcome.width_ps:g} ps: {fault}")
    widths = sorted({(corner.name, outcome.polarity, outcome.width_ps) for corner, outcome in failed})
    print(f"failing widths: {', '.join(f'{c} {p} {w:g} ps' for c, p, w in widths) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
