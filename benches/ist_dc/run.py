#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    ist_hv thresholds at every corner, and by hand
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis import kit, template  # noqa: E402
from delis.analysis import limits, thresholds  # noqa: E402
from delis.analysis.waveform import read_sweep  # noqa: E402
from delis.cells.ist import SIZES  # noqa: E402
from delis.char import corners as corner_table  # noqa: E402
from delis.char.simulate import header, run  # noqa: E402

CELL = "ist_hv"
DECK = BENCH / "ist_dc.sp"
SHIFTER = "ls_up_ist_x1"
RANGE_CORNERS = ("typ", "slow", "cross_low", "cross_low_cold")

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


def command_bench():
    spec = importlib.util.spec_from_file_location("ist_dc_bench", BENCH / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sample_count(name: str) -> int:
    """Mismatch samples of a corner in spec/corners.toml, none where it gives no count."""
    entries = tomllib.loads(corner_table.CORNERS.read_text()).get("corner", [])
    return next((int(entry.get("samples", 0)) for entry in entries if entry.get("name") == name), 0)


def table_row(name: str, found: thresholds.Thresholds) -> str:
    values = (found.schmitt_low, found.low, found.high, found.schmitt_high)
    return f"{name:<16}" + "".join(f"{v:>9.3f}" for v in values) + f"{found.margin * 1e3:>10.0f}"


# ---------------------------------------------------------------------------
# Input range of ls_up_ist_x1
# ---------------------------------------------------------------------------

def range_row(name: str, found: thresholds.Thresholds, levels: dict, gaps) -> str:
    values = (found.schmitt_low, found.low, found.high, found.schmitt_high,
              levels["c_low"], levels["c_high"], levels["floor_c"], levels["floor_d"])
    return (f"{name:<24}" + "".join(f"{v:>9.3f}" for v in values)
            + f"{found.margin * 1e3:>8.0f}{gaps.margin * 1e3:>8.0f}")


def input_ranges(args) -> int:
    """Levels, floors and range margin beside the thresholds, with mismatch where a corner asks for it."""
    bench = command_bench()
    try:
        chosen = corner_table.lookup(args.corner or list(RANGE_CORNERS))
        for netlist in (args.netlist, args.cell_netlist):
            if not netlist.is_file():
                raise thresholds.ThresholdError(f"netlist missing: {netlist}")
        jobs = [(corner, None) for corner in chosen]
        jobs += [(corner, seed) for corner in chosen for seed in range(1, sample_count(corner.name) + 1)]

        def measured_range(job):
            corner, seed = job
            folder = args.runs / "range" / corner.name / ("nominal" if seed is None else f"seed_{seed}")
            return bench.measure(bench.prelude(corner, seed), args.cell_netlist, args.netlist,
                                 corner.vdd, corner.vddh, folder)

        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {job: pool.submit(measured_range, job) for job in jobs}
            try:
                results = {job: future.result() for job, future in futures.items()}
            except Exception:
                for future in futures.values():
                    future.cancel()
                raise
    except (ValueError, RuntimeError, OSError, kit.KitError, template.TemplateError) as error:
        print(f"ist_dc: {error}", file=sys.stderr)
        return 1

    def shown(path):
        return path.relative_to(REPO) if path.is_relative_to(REPO) else path

    print(f"# {shown(args.cell_netlist)} with {shown(args.netlist)}")
    print(f"{'corner':<24}{'Vth_ST_L':>9}{'Vth_L':>9}{'Vth_H':>9}{'Vth_ST_H':>9}"
          f"{'C_low':>9}{'C_high':>9}{'floor_C':>9}{'floor_D':>9}{'order':>8}{'range':>8}")
    summaries = []
    for corner in chosen:
        print(range_row(corner.name, *results[(corner, None)]))
        sampled = [(seed, result) for (owner, seed), result in results.items() if owner == corner and seed]
        if not sampled:
            continue
        seed, worst = min(sampled, key=lambda item: item[1][2].margin)
        print(range_row(f"{corner.name} seed {seed}", *worst))
        summaries.append(f"{corner.name}: least range margin over {len(sampled)} mismatch samples "
                         f"{worst[2].margin * 1e3:.1f} mV at seed {seed}")
    for line in summaries:
        print(line)
    return 0


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--corner", action="append", help="default: every corner of spec/corners.toml")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "ist_dc")
    parser.add_argument("--check", metavar="ROW", help="fail unless the order margin meets this spec row")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--range", action="store_true",
                        help=f"input range of {SHIFTER} beside the thresholds, "
                             f"by default at {', '.join(RANGE_CORNERS)}")
    parser.add_argument("--cell-netlist", type=Path, default=REPO / "build" / "extracted" / f"{SHIFTER}.spice",
                        help=f"{SHIFTER} netlist of --range")
    args = parser.parse_args(argv)

    if args.range:
        if args.check:
            parser.error("--check judges the threshold order and does not combine with --range")
        return input_ranges(args)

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
