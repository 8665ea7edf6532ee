#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    ist_hv thresholds at every corner, and by hand
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis.analysis import limits, thresholds  # noqa: E402
from delis.analysis.waveform import read_sweep  # noqa: E402
from delis.cells.ist import SIZES  # noqa: E402
from delis.char import corners as corner_table  # noqa: E402
from delis.char.simulate import header, run  # noqa: E402

CELL = "ist_hv"
DECK = BENCH / "ist_dc.sp"

# devices of the hand calculation, swept at |Vds| = VDDH/2 where an inverter
# crosses its threshold; W/L 1/0.45 um, fitted from 0.8 V of gate drive up
FIT_W, FIT_L = 1.0, 0.45
FIT_FROM = 0.8


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def threshold_deck(corner, netlist: Path) -> str:
    """The signoff deck of ist_dc with the corner's models and VDDH."""
    body = DECK.read_text().splitlines()[1:]
    lines = header(f"delis ist_dc {corner.name}", corner, netlist)
    return "\n".join(lines + [f".param vddh={corner.vddh:g}"] + body) + "\n"


def device_deck(corner) -> str:
    half = corner.vddh / 2
    lines = [line for line in header(f"delis hv devices {corner.name}", corner, DECK)
             if not line.startswith(".include")]
    lines += [
        f"VDN dn 0 {half:g}",
        f"VDP dp 0 {half:g}",
        f"VHP hp 0 {corner.vddh:g}",
        "VGN gn 0 0",
        "VGP gp 0 0",
        f"XN dn gn 0 0 sg13_hv_nmos w={FIT_W}u l={FIT_L}u ng=1",
        f"XP dp gp hp hp sg13_hv_pmos w={FIT_W}u l={FIT_L}u ng=1",
        ".control",
        "set wr_singlescale",
        f"dc VGN 0 {corner.vddh:g} 5m",
        "wrdata nmos.txt v(gn) i(VDN)",
        f"dc VGP {corner.vddh:g} 0 -5m",
        "wrdata pmos.txt v(gp) i(VDP)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def measured(corner, netlist: Path, folder: Path) -> thresholds.Thresholds:
    run(folder, threshold_deck(corner, netlist))
    return thresholds.find(folder / "up.txt", folder / "down.txt", corner.vddh)


def devices(corner, folder: Path) -> tuple[thresholds.Device, thresholds.Device]:
    run(folder, device_deck(corner))
    ratio = FIT_W / FIT_L
    nmos = read_sweep(folder / "nmos.txt", ["gate", "current"])
    pmos = read_sweep(folder / "pmos.txt", ["gate", "current"])
    return (thresholds.fit_device(nmos["gate"], nmos["current"], ratio, FIT_FROM, corner.vddh),
            thresholds.fit_device([corner.vddh - v for v in pmos["gate"]], pmos["current"], ratio,
                                  FIT_FROM, corner.vddh))


def by_hand(corner, folder: Path) -> thresholds.Thresholds:
    nmos, pmos = devices(corner, folder)
    return thresholds.by_hand(SIZES, corner.vddh, nmos, pmos)


def table_row(name: str, found: thresholds.Thresholds) -> str:
    values = (found.schmitt_low, found.low, found.high, found.schmitt_high)
    return f"{name:<16}" + "".join(f"{v:>9.3f}" for v in values) + f"{found.margin * 1e3:>10.0f}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--corner", action="append", help="default: every corner of spec/corners.toml")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "ist_dc")
    parser.add_argument("--check", metavar="ROW", help="fail unless the order margin meets this spec row")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        table = corner_table.load()
        chosen = corner_table.lookup(args.corner) if args.corner else list(table.values())
        if args.check:
            limits.bound(args.check)
        if not args.netlist.is_file():
            raise thresholds.ThresholdError(f"netlist missing: {args.netlist}")
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda c: measured(c, args.netlist, args.runs / c.name), chosen))
            hand = None if args.check else pool.submit(by_hand, table["typ"], args.runs / "devices_typ").result()
    except (ValueError, RuntimeError) as error:
        print(f"ist_dc: {error}", file=sys.stderr)
        return 1

    print(f"# {args.netlist.relative_to(REPO) if args.netlist.is_relative_to(REPO) else args.netlist}")
    print(f"{'corner':<16}{'Vth_ST_L':>9}{'Vth_L':>9}{'Vth_H':>9}{'Vth_ST_H':>9}{'margin':>10}")
    for corner, result in zip(chosen, found):
        print(table_row(corner.name, result))
    if hand:
        print(table_row("typ, by hand", hand))
    if not args.check:
        return 0

    misses = [(corner.name, result.margin * 1e3) for corner, result in zip(chosen, found)
              if not limits.holds(result.margin * 1e3, args.check)]
    for name, margin in misses:
        print(f"ist_dc: order margin {margin:.1f} mV at {name} misses row {args.check} "
              f"({limits.describe(args.check)} mV)")
    if not misses:
        print(f"ist_dc: row {args.check} met at {', '.join(c.name for c in chosen)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
