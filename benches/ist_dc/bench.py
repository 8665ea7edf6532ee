#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py    ist_hv threshold order and ls_up_ist_x1 input range
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis import kit, template  # noqa: E402
from delis.analysis import input_range, thresholds  # noqa: E402
from delis.analysis.measure import figures  # noqa: E402
from delis.analysis.waveform import read_columns  # noqa: E402
from delis.cells import CELLS  # noqa: E402
from delis.char.arcs import evaluate  # noqa: E402
from delis.char.simulate import LEAD_NS, OPTIONS, RAMP_PER_SLEW, header, run  # noqa: E402

CELL = "ls_up_ist_x1"
IST = "ist_hv"
IST_NETLIST = REPO / "build" / "extracted" / f"{IST}.spice"
DECK = BENCH / "ist_dc.sp"
PORTS = ("A", "Y", "VDD", "VDDH", "VSS")

SLEW_NS  = 0.05          # input slew, 20% to 80%
STEP_PS  = 10            # largest time step of the bit runs

# pull-up held on for each floor: gate cut, its drain and source, node, level of A
FLOORS = {
    "floor_c": ("VG", ("E", "VDDH"), "c", 1),
    "floor_d": ("VH", ("F", "VDDH"), "d", 0),
}


class BenchError(RuntimeError):
    """A run that failed or left a figure out."""


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def prelude(corner, seed: int | None = None) -> list[str]:
    """Models, temperature and options of a corner; a seed selects the kit's mismatch sections."""
    lines = [line for line in header("", corner, DECK)[1:] if not line.startswith(".include")]
    if seed is not None:
        lines = [f"{line}_mismatch" if line.startswith(".lib") else line for line in lines]
        lines.append(f".option seed={seed}")
    return lines


def cell_includes(netlist: Path, ist: Path) -> list[str]:
    """The cell's netlist, and ist_hv's as well where the cell places it without defining it."""
    if not netlist.is_file():
        raise BenchError(f"netlist missing: {netlist}")
    text = netlist.read_text(errors="replace")
    lines = [f".include {netlist.resolve()}"]
    placed = re.search(rf"^\s*x\S*\s.*\s{IST}\s*$", text, re.I | re.M)
    if placed and not re.search(rf"^\s*\.subckt\s+{IST}\s", text, re.I | re.M):
        if not ist.is_file():
            raise BenchError(f"netlist missing: {ist}")
        lines.append(f".include {ist.resolve()}")
    return lines


def place(name: str, cell: str, order: list[str], nets: dict[str, str]) -> str:
    return f"{name} {' '.join(nets[port.upper()] for port in order)} {cell}"


def nodeset(instance: str, level: int, vddh: float) -> str:
    """Latch state that A sets; ngspice can settle a shifter in the other one."""
    latch = CELLS[CELL].latch
    if not latch:
        raise BenchError(f"the cell table gives no latch state of {CELL}")
    items = [f"v({instance}.{node.lower()})={vddh * evaluate(function, {'A': level}):g}"
             for node, function in latch.items()]
    return ".nodeset " + " ".join(items)


def port_order(netlist: Path) -> list[str]:
    try:
        ports, _ = input_range.subcircuit(netlist.read_text(errors="replace"), CELL)
    except input_range.InputRangeError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: ports {' '.join(ports)} of {CELL}, expected {' '.join(PORTS)}")
    return ports


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def threshold_deck(lines: list[str], ist: Path, vddh: float) -> str:
    body = DECK.read_text().splitlines()[1:]
    return "\n".join([f"delis ist_dc thresholds of {IST}", *lines, f".include {ist.resolve()}",
                      f".param vddh={vddh:g}", *body]) + "\n"


def bit_times(rate_mbps: float) -> tuple[float, float, float]:
    """Start of the input ramp, and start and end of the bit, in ns."""
    ramp = SLEW_NS * RAMP_PER_SLEW
    start = LEAD_NS + ramp / 2
    return LEAD_NS, start, start + 1e3 / rate_mbps


def levels_deck(lines: list[str], includes: list[str], order: list[str], vdd: float, vddh: float,
                rate_mbps: float) -> str:
    """One bit of each sense after a long run of the other.

    Each instance starts from DC, which is where a long run of the other
    value ends. A return to A's first level closes the bit.
    """
    ramp = SLEW_NS * RAMP_PER_SLEW
    edge, _, end = bit_times(rate_mbps)
    back = end - ramp / 2

    def pulse(first, second):
        return (f"PWL(0 {first:g} {edge:g}n {first:g} {edge + ramp:g}n {second:g} "
                f"{back:g}n {second:g} {back + ramp:g}n {first:g})")

    probes = ["v(rise)", "v(fall)", "v(xrise.c)", "v(xrise.d)", "v(xfall.c)", "v(xfall.d)"]
    return "\n".join([
        f"delis ist_dc one bit of {CELL}",
        *lines,
        *includes,
        f"VVDD  vdd  0 {vdd:g}",
        f"VVDDH vddh 0 {vddh:g}",
        f"VRISE rise 0 {pulse(0, vdd)}",
        f"VFALL fall 0 {pulse(vdd, 0)}",
        place("XRISE", CELL, order, {"A": "rise", "Y": "yrise", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}),
        place("XFALL", CELL, order, {"A": "fall", "Y": "yfall", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}),
        nodeset("xrise", 0, vddh),
        nodeset("xfall", 1, vddh),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}",
        f"tran {STEP_PS / 10:g}p {end:g}n 0 {STEP_PS:g}p",
        f"wrdata levels.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def floor_deck(lines: list[str], includes: list[str], text: str, order: list[str], vdd: float,
               vddh: float) -> str:
    """Copies of the cell with one pull-up held fully on, at their DC operating point."""
    copies, instances, probes = [], [], []
    for name, (gate, ends, node, level) in FLOORS.items():
        copy = f"{CELL}_{name}"
        copies.append(input_range.held_on(text, CELL, gate, ends, copy).rstrip())
        instance = f"x{name}"
        nets = {"A": "vdd" if level else "0", "Y": f"y_{name}", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
        instances += [place(instance, copy, order, nets), nodeset(instance, level, vddh)]
        probes.append(f"v({instance}.{node})")
    return "\n".join([
        f"delis ist_dc floors of C and D in {CELL}",
        *lines,
        *includes,
        *copies,
        f"VVDD  vdd  0 {vdd:g}",
        f"VVDDH vddh 0 {vddh:g}",
        *instances,
        ".control",
        "op",
        f"print {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def threshold_run(lines: list[str], ist: Path, vddh: float, folder: Path) -> thresholds.Thresholds:
    if not ist.is_file():
        raise BenchError(f"netlist missing: {ist}")
    run(folder, threshold_deck(lines, ist, vddh))
    return thresholds.find(folder / "up.txt", folder / "down.txt", vddh)


def level_run(lines: list[str], netlist: Path, ist: Path, vdd: float, vddh: float, rate_mbps: float,
              folder: Path) -> dict[str, float]:
    run(folder, levels_deck(lines, cell_includes(netlist, ist), port_order(netlist), vdd, vddh, rate_mbps))
    waves = read_columns(folder / "levels.txt")
    missing = [name for name in ("v(xrise.c)", "v(xrise.d)", "v(xfall.c)", "v(xfall.d)") if name not in waves]
    if missing:
        raise BenchError(f"{folder / 'levels.txt'}: no column {', '.join(missing)}")
    _, start, end = bit_times(rate_mbps)
    after_rise = {"c": waves["v(xrise.c)"], "d": waves["v(xrise.d)"]}
    after_fall = {"c": waves["v(xfall.c)"], "d": waves["v(xfall.d)"]}
    low, high = input_range.swing(waves["time"], after_rise, after_fall, start * 1e-9, end * 1e-9, vddh)
    return {"c_low": low, "c_high": high}


def floor_run(lines: list[str], netlist: Path, ist: Path, vdd: float, vddh: float,
              folder: Path) -> dict[str, float]:
    includes = cell_includes(netlist, ist)
    deck = floor_deck(lines, includes, netlist.read_text(errors="replace"), port_order(netlist), vdd, vddh)
    values = figures(run(folder, deck))
    found = {}
    for name, (_, _, node, _) in FLOORS.items():
        probe = f"v(x{name}.{node})"
        if probe not in values:
            raise BenchError(f"{folder / 'run.log'}: no value of {probe}")
        found[name] = values[probe]
    return found


def measure(lines: list[str], netlist: Path, ist: Path, vdd: float, vddh: float, folder: Path,
            rate_mbps: float | None = None):
    """Thresholds of ist_hv, levels of C and D, and the gaps between them."""
    if rate_mbps is None:
        rate_mbps = template.default()["bank"]["rate_mbps"]
    found = threshold_run(lines, ist, vddh, folder / "thresholds")
    levels = level_run(lines, netlist, ist, vdd, vddh, rate_mbps, folder / "levels")
    levels.update(floor_run(lines, netlist, ist, vdd, vddh, folder / "floors"))
    return found, levels, input_range.find(levels, found)


def report(found: thresholds.Thresholds, levels: dict[str, float], gaps: input_range.Range) -> list[str]:
    return [
        f"vth_st_l_v = {found.schmitt_low:.4f}",
        f"vth_l_v = {found.low:.4f}",
        f"vth_h_v = {found.high:.4f}",
        f"vth_st_h_v = {found.schmitt_high:.4f}",
        f"extra_crossings = {found.extra_crossings}",
        f"order_margin_mv = {found.margin * 1e3:.2f}",
        *[f"{name}_v = {levels[name]:.4f}" for name in input_range.LEVELS],
        f"range_margin_mv = {gaps.margin * 1e3:.2f}",
    ]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Threshold order of ist_hv and input range of ls_up_ist_x1, as a signoff command bench.")
    parser.add_argument("--ist", type=Path, default=IST_NETLIST, help="ist_hv netlist of the threshold sweeps")
    args = parser.parse_args(argv)

    try:
        folder, header_file, netlist = (Path(setting(name)) for name in ("DIR", "HEADER", "NETLIST"))
        vdd, vddh = float(setting("VDD")), float(setting("VDDH"))
        lines = [f".include {header_file.resolve()}", OPTIONS]
        found, levels, gaps = measure(lines, netlist, args.ist, vdd, vddh, folder)
    except (ValueError, RuntimeError, OSError, kit.KitError, template.TemplateError) as error:
        print(f"ist_dc: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(found, levels, gaps)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
