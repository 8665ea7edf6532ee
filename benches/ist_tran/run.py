#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    ist_hv stray pulses and ripple tolerance per corner
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis.analysis import glitch, limits  # noqa: E402
from delis.char import corners as corner_table  # noqa: E402
from delis.char.simulate import header, run  # noqa: E402

CELL = "ist_hv"


def deck(corner, netlist: Path) -> str:
    """The signoff deck of ist_tran with the corner's models and VDDH."""
    body = glitch.DECK.read_text().splitlines()[1:]
    lines = header(f"delis ist_tran {corner.name}", corner, netlist)
    return "\n".join(lines + [f".param vddh={corner.vddh:g}"] + body) + "\n"


def measured(corner, netlist: Path, folder: Path):
    run(folder, deck(corner, netlist))
    return glitch.evaluate(folder, corner.vddh)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--corner", action="append", help="default: typ and slow")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "ist_tran")
    parser.add_argument("--check", metavar="ROW", help="fail unless the stray pulse count meets this spec row")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        chosen = corner_table.lookup(args.corner or ["typ", "slow"])
        if args.check:
            limits.bound(args.check)
        if not args.netlist.is_file():
            raise glitch.GlitchError(f"netlist missing: {args.netlist}")
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda c: measured(c, args.netlist, args.runs / c.name), chosen))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"ist_tran: {error}", file=sys.stderr)
        return 1

    frequencies = list(glitch.TOLERANCE)
    print(f"# {args.netlist.relative_to(REPO) if args.netlist.is_relative_to(REPO) else args.netlist}")
    print(f"{'corner':<16}{'glitches':>9}" + "".join(f"{glitch.megahertz(f) + ' MHz':>12}" for f in frequencies))
    for corner, (strays, tolerances) in zip(chosen, found):
        cells = []
        for frequency in frequencies:
            amplitude, lower_bound = tolerances[frequency]
            cells.append(f"{'>=' if lower_bound else ''}{amplitude:g} mV")
        print(f"{corner.name:<16}{len(strays):>9}" + "".join(f"{cell:>12}" for cell in cells))
        for stray in strays:
            print(f"ist_tran: stray crossing of Y in {stray} at {corner.name}")
    if not args.check:
        return 0

    misses = [corner.name for corner, (strays, _) in zip(chosen, found) if not limits.holds(len(strays), args.check)]
    for name in misses:
        print(f"ist_tran: stray pulses at {name} miss row {args.check} ({limits.describe(args.check)})")
    if not misses:
        print(f"ist_tran: row {args.check} met at {', '.join(c.name for c in chosen)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
