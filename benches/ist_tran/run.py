#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    ist_hv and ls_up_ist_x1 stray pulses per corner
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

EXTRACTED = REPO / "build" / "extracted"


def deck(corner, netlist: Path, shifter: Path) -> str:
    """The signoff deck of ist_tran with the corner's models and supplies."""
    body = glitch.DECK.read_text().splitlines()[1:]
    lines = header(f"delis ist_tran {corner.name}", corner, netlist)
    lines.insert(lines.index(f".include {netlist.resolve()}") + 1, f".include {shifter.resolve()}")
    return "\n".join(lines + [f".param vdd={corner.vdd:g} vddh={corner.vddh:g}"] + body) + "\n"


def measured(corner, netlist: Path, shifter: Path, folder: Path) -> glitch.Result:
    run(folder, deck(corner, netlist, shifter))
    return glitch.evaluate(folder, corner.vdd, corner.vddh)


def relative(path: Path) -> Path:
    return path.relative_to(REPO) if path.is_relative_to(REPO) else path


def row(name: str, count, tolerances) -> str:
    cells = []
    for amplitude, lower_bound in tolerances.values():
        cells.append(f"{'>=' if lower_bound else ''}{amplitude:g} mV")
    return f"{name:<16}{count:>9}" + "".join(f"{cell:>12}" for cell in cells)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED / f"{glitch.IST}.spice")
    parser.add_argument("--shifter", type=Path, default=EXTRACTED / f"{glitch.SHIFTER}.spice")
    parser.add_argument("--corner", action="append", help="default: typ and slow")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "ist_tran")
    parser.add_argument("--check", metavar="ROW", help="fail unless the stray pulse count meets this spec row")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        chosen = corner_table.lookup(args.corner or ["typ", "slow"])
        if args.check:
            limits.bound(args.check)
        for netlist in (args.netlist, args.shifter):
            if not netlist.is_file():
                raise glitch.GlitchError(f"netlist missing: {netlist}")
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda c: measured(c, args.netlist, args.shifter, args.runs / c.name), chosen))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"ist_tran: {error}", file=sys.stderr)
        return 1

    print(f"# {relative(args.netlist)} and {relative(args.shifter)}")
    for cell in glitch.CELLS_JUDGED:
        print(f"\n{cell}, ripple tolerance peak to peak")
        print(f"{'corner':<16}{'glitches':>9}"
              + "".join(f"{glitch.megahertz(f) + ' MHz':>12}" for f in glitch.TOLERANCE))
        for corner, result in zip(chosen, found):
            count = sum(stray.startswith(f"{cell} ") for stray in result.strays)
            print(row(corner.name, count, result.tolerances[cell]))
    print(f"\n{glitch.SHIFTER} DC levels of A")
    print(f"{'corner':<16}{'rising':>9}{'falling':>9}")
    for corner, result in zip(chosen, found):
        rise, fall = result.shifter_levels
        print(f"{corner.name:<16}{rise:>8.4f}V{fall:>8.4f}V")
    for corner, result in zip(chosen, found):
        for stray in result.strays:
            print(f"ist_tran: stray crossing of Y in {stray} at {corner.name}")
    if not args.check:
        return 0

    misses = [corner.name for corner, result in zip(chosen, found)
              if not limits.holds(len(result.strays), args.check)]
    for name in misses:
        print(f"ist_tran: stray pulses at {name} miss row {args.check} ({limits.describe(args.check)})")
    if not misses:
        print(f"ist_tran: row {args.check} met at {', '.join(c.name for c in chosen)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
