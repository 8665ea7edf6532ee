#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    VSS rail rise of a pad-pitch bank
# ---------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis import kit, template  # noqa: E402
from delis.analysis.measure import figures  # noqa: E402

TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# -----------------------------------------------------------------------------
# Bank and variants
# -----------------------------------------------------------------------------

BANK = ["pad"] + ["out"] * 8 + ["in"] * 4 + ["pad"]

FEEDS = {
    #  name    slots fed (0-based)
    "west": (0,),
    "both": (0, len(BANK) - 1),
    "east": (len(BANK) - 1,),
}
RAILS = ("m1", "m1_strap")
SHAPES = {
    #  name         ramp   top
    "trapezoid": (0.1e-9, 0.8e-9),
    "triangle":  (0.5e-9, 0.0),
}
STACK_CUTS = 3      # via_stack columns=3, rows=1 in delis/layout/frame.py
OPEN = 1e9

# Typical set of the kit's Magic extraction (ihp-sg13g2-extract.tech, default
# variant), only for --typical. The tech LEF holds the high-resistance set.
TYPICAL = {"Metal1": 0.110, "Metal4": 0.088, "Metal5": 0.088,
           "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0}



# -----------------------------------------------------------------------------
# Kit numbers
# -----------------------------------------------------------------------------

def tech_lef():
    try:
        return kit.kit_file(TECH_LEF)
    except kit.KitError as error:
        sys.exit(f"run.py: {error}")


def lef_resistances(lef):
    """RESISTANCE RPERSQ of routing layers and RESISTANCE of cut layers."""
    values, layer = {}, None
    for line in lef.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:1] == ["RESISTANCE"]:
            values[layer] = float(words[-2] if words[-1] == ";" else words[-1].rstrip(";"))
    for name in ("Metal1", "Metal4", "Metal5", "Via1", "Via2", "Via3", "Via4"):
        if name not in values:
            sys.exit(f"run.py: no RESISTANCE for {name} in {lef}")
    return values


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def sections(width, pitch):
    """(west, east) lengths of each via-pitch section, stacks as frame.py draws them."""
    stacks = []
    x = pitch / 2
    while x < width - 0.5:
        stacks.append(x)
        x += pitch
    edges = [0.0] + [(a + b) / 2 for a, b in zip(stacks, stacks[1:])] + [width]
    return [(x - edges[i], edges[i + 1] - x) for i, x in enumerate(stacks)], stacks


# -----------------------------------------------------------------------------
# Deck variants
# -----------------------------------------------------------------------------

def stack_levels(supply):
    """Via levels from the Metal1 rail to the top strap layer."""
    return ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5").index(supply["strap_layers"][-1])


def strap_sheet(sheet, supply):
    """Sheet resistance of the strap layers in parallel, all of one width."""
    return 1.0 / sum(1.0 / sheet[layer] for layer in supply["strap_layers"])


def bank_include(rail, feed, shape, sheet, frame):
    supply = frame["supply"]
    parts, stacks = sections(frame.width, supply["via_pitch"])
    middle = min(range(len(stacks)), key=lambda i: abs(stacks[i] - frame.width / 2))
    ramp, top = SHAPES[shape]
    stack = sum(sheet[f"Via{n}"] for n in range(1, stack_levels(supply) + 1)) / STACK_CUTS

    lines = [
        f"* bank.inc, rails {rail}, fed {feed}, {shape} pulse",
        "",
        f".param rsh_rail  = {sheet['Metal1']}",
        f".param rsh_strap = {strap_sheet(sheet, supply):g}",
        f".param w_rail    = {supply['rail_width']}",
        f".param w_strap   = {supply['strap_width']}",
        f".param r_stack   = {stack if rail == 'm1_strap' else OPEN:g}",
        f".param t_ramp    = {ramp:g}",
        f".param t_top     = {top:g}",
        "",
        f"* one {frame.width:g} um slot, {len(parts)} stacks, mid is the stack at "
        f"x = {stacks[middle]:g} um",
        ".subckt slot w1 w4 e1 e4 mid top",
    ]
    for i, (west, east) in enumerate(parts):
        left = ("w1", "w4") if i == 0 else (f"a{i}", f"b{i}")
        right = ("e1", "e4") if i == len(parts) - 1 else (f"a{i + 1}", f"b{i + 1}")
        tap, strap = ("mid", "top") if i == middle else (f"t{i}", f"u{i}")
        lines.append(f"X{i:02d} {left[0]} {left[1]} {right[0]} {right[1]} {tap} {strap} "
                     f"section west={west:g} east={east:g}")
    lines += [".ends", ""]

    for n, kind in enumerate(BANK, start=1):
        west = ("s00w1", "s00w4") if n == 1 else (f"j{n - 1}r", f"j{n - 1}s")
        east = (f"s{n:02d}e1", f"s{n:02d}e4") if n == len(BANK) else (f"j{n}r", f"j{n}s")
        lines.append(f"XS{n:02d} {west[0]} {west[1]} {east[0]} {east[1]} "
                     f"s{n:02d} s{n:02d}t slot   $ {kind}")
        if kind == "out":
            lines.append(f"XI{n:02d} s{n:02d} sink")
    lines.append("")

    for n in FEEDS[feed]:
        lines.append(f"VF{n + 1:02d} s{n + 1:02d} 0 0")
        lines.append(f"RF{n + 1:02d} s{n + 1:02d}t s{n + 1:02d} 1u")
    lines.append("")

    for n in range(1, len(BANK) + 1):
        lines.append(f".meas tran peak_s{n:02d} max v(s{n:02d})")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(folder, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCH / "rail_drop.cir", folder / "rail_drop.cir")
    (folder / "bank.inc").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "rail_drop.cir"], cwd=folder, env=env,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    values = figures((folder / "run.log").read_text(errors="replace"))
    peaks = {int(key[6:]): value for key, value in values.items() if key.startswith("peak_s")}
    if len(peaks) != len(BANK):
        sys.exit(f"run.py: {folder / 'run.log'} holds {len(peaks)} of {len(BANK)} peaks")
    return peaks


def worst(peaks):
    """Channel slot of the highest peak, the nearest to the west among equals."""
    channels = [n for n, kind in enumerate(BANK, start=1) if kind != "pad"]
    top = max(peaks[n] for n in channels)
    return next(n for n in channels if peaks[n] > top - 1e-5)


def ladder_sum(slot_ohms, feed_slot, peak):
    """Peak rise beyond the last sink, one feed: each sink's current over its shared path."""
    outs = [n for n, kind in enumerate(BANK) if kind == "out"]
    far = max(abs(n - feed_slot) for n in outs)
    squares = sum(min(abs(n - feed_slot), far) for n in outs)
    return peak * slot_ohms * squares, squares


def main():
    parser = argparse.ArgumentParser(description="VSS rail rise of a pad-pitch bank")
    parser.add_argument("out", nargs="?", default=Path("build/rail_drop"), type=Path)
    parser.add_argument("--typical", action="store_true",
                        help="typical sheet and via resistances instead of the tech LEF's")
    parser.add_argument("--strap-width", type=float,
                        help="strap width in um instead of the template's")
    args = parser.parse_args()

    frame = template.default()
    supply = frame["supply"]
    if args.strap_width:
        supply["strap_width"] = args.strap_width
    lef = tech_lef()
    sheet = TYPICAL if args.typical else lef_resistances(lef)
    source = "Magic extraction, typical variant" if args.typical else str(lef)

    # Sweep
    results = {}
    for feed in FEEDS:
        for rail in RAILS:
            for shape in SHAPES:
                folder = args.out / f"{feed}_{rail}_{shape}"
                results[feed, rail, shape] = simulate(folder, bank_include(rail, feed, shape, sheet, frame))

    # Table
    stack = sum(sheet[f"Via{n}"] for n in range(1, stack_levels(supply) + 1)) / STACK_CUTS
    lines = [
        f"resistances from {source}",
        f"  Metal1 {sheet['Metal1']} ohm/sq, straps {'+'.join(supply['strap_layers'])} "
        f"{strap_sheet(sheet, supply):.4f} ohm/sq, Via1 {sheet['Via1']:g} ohm/cut, stack {stack:.2f} ohm",
        f"  rail {supply['rail_width']} um, strap {supply['strap_width']} um, "
        f"slot {frame.width:g} um, stacks every {supply['via_pitch']} um",
        f"bank, west to east: {' '.join(BANK)}",
        "",
        f"{'feed':6s} {'rails':9s} {'worst slot':>10s} "
        + " ".join(f"{shape + ' (mV)':>15s}" for shape in SHAPES),
    ]
    for feed in FEEDS:
        for rail in RAILS:
            slot = worst(results[feed, rail, "trapezoid"])
            cells = [f"{results[feed, rail, shape][slot] * 1e3:15.1f}" for shape in SHAPES]
            lines.append(f"{feed:6s} {rail:9s} {slot:10d} " + " ".join(cells))

    # Hand check
    ramp, top = SHAPES["trapezoid"]
    peak = 0.86e-12 / (top + ramp)
    rail = sheet["Metal1"] * frame.width / supply["rail_width"]
    strap = strap_sheet(sheet, supply) * frame.width / supply["strap_width"]
    both = rail * strap / (rail + strap)
    lines.append("")
    lines.append(f"ladder sums, fed west, trapezoid peak {peak * 1e3:.3f} mA")
    for name, rail_name, ohms in (("Metal1", "m1", rail), ("Metal1 with straps", "m1_strap", both)):
        hand, slots = ladder_sum(ohms, FEEDS["west"][0], peak)
        peaks = results["west", rail_name, "trapezoid"]
        lines.append(f"  {name:18s} {ohms:6.2f} ohm/slot x {slots} slot lengths: {hand * 1e3:6.1f} mV, "
                     f"simulated {peaks[len(BANK) - 1] * 1e3:6.1f} mV at slot {len(BANK) - 1}, "
                     f"{peaks[worst(peaks)] * 1e3:6.1f} mV at slot {worst(peaks)}")

    text = "\n".join(lines) + "\n"
    (args.out / "table.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
