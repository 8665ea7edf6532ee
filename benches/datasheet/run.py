#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    Datasheet figures of the cells and the kit's LevelUp
# ---------------------------------------------------------------------------

import argparse
import itertools
import json
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis import kit  # noqa: E402
from delis.analysis import datasheet as sheet  # noqa: E402
from delis.analysis.measure import figures  # noqa: E402

# ---------------------------------------------------------------------------
# Corners and conditions
# ---------------------------------------------------------------------------

CORNERS = {
    #  name   process  VDD   VDDH  temp
    "typ":  ("tt",    1.20, 3.30,   25),
    "slow": ("ss",    1.08, 3.00,  125),
}

SLEW = 50e-12
RAMP = SLEW / (sheet.SLEW_HIGH - sheet.SLEW_LOW)
RATE = 100e6

TRAN_LEAD = 10e-9
TRAN_CYCLES = 4
TRAN_MAX_STEP = 10e-12

TOGGLE_LEAD = 1e-9
TOGGLE_LEAD_CYCLES = 8
TOGGLE_CYCLES = 16
TOGGLE_POINTS = 200
TOGGLE_LOW = 100e6
TOGGLE_HIGH = 5e9
TOGGLE_STEPS = 8

# runs go on a little past the last window, so that it ends inside the waveform
TAIL = 100e-12

KIT_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUBSTRATE = "sub!"

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Cell:
    name: str
    pins: str                   # the cell's pins in the wrapper's node names
    output_supply: str
    supplies: tuple
    states: tuple               # label, suffix of the leak instance (A, EN), Y high
    latch: dict                 # node levels for each level of A
    from_kit: bool = False


SHIFTER_STATES = (("A low", "01", False), ("A high", "11", True))

CELLS = {
    "ls_up_dcvs_x1": Cell(
        "ls_up_dcvs_x1", "a y vdd vddh vss", "vddh", ("vdd", "vddh"), SHIFTER_STATES,
        {0: {"c": "{vddh}", "e": "{vddh}", "d": "0", "f": "0.9"},
         1: {"c": "0", "e": "0.9", "d": "{vddh}", "f": "{vddh}"}}),
    "ls_up_ist_x1": Cell(
        "ls_up_ist_x1", "a y vdd vddh vss", "vddh", ("vdd", "vddh"), SHIFTER_STATES,
        {0: {"c": "{vddh}", "e": "{vddh}", "d": "0", "f": "0.9", "vg": "0", "vh": "{vddh}"},
         1: {"c": "0", "e": "0.9", "d": "{vddh}", "f": "{vddh}", "vg": "{vddh}", "vh": "0"}}),
    "sg13g2_LevelUp": Cell(
        "sg13g2_LevelUp", "a vddh y vdd vss", "vddh", ("vdd", "vddh"), SHIFTER_STATES,
        {0: {"net3": "0", "net4": "{vddh}"},
         1: {"net3": "{vddh}", "net4": "0"}},
        from_kit=True),
    "iso_and_lv": Cell(
        "iso_and_lv", "a en y vdd vss", "vdd", ("vdd",),
        (("A low, EN low", "00", False), ("A low, EN high", "01", False),
         ("A high, EN low", "10", False), ("A high, EN high", "11", True)),
        {}),
}

# instances of each deck and the level of A that each starts from
INSTANCES = {
    "tran":   {"xdut": 0, "xheavy": 0},
    "toggle": {"xdut": 0},
    "leak":   {"x00": 0, "x01": 0, "x10": 1, "x11": 1},
}

# ---------------------------------------------------------------------------
# Kit netlist
# ---------------------------------------------------------------------------


def cdl_subckt(text, name):
    """One subcircuit of a kit CDL file, rewritten for ngspice.

    The kit's ngspice models are subcircuits, so each M line becomes an X call.
    The ptap1 line is dropped and sub! is merged into the net that it ties
    (vss), because our extracted netlists take the NMOS bulk from VSS directly
    and the tap's resistance only carries junction leakage.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body, ports, inside = [], None, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif inside and keyword == ".ends":
            inside = False
            break
        elif inside:
            body.append(line)
    if ports is None:
        raise sheet.BenchError(f"subcircuit {name} not found in the CDL")
    if inside:
        raise sheet.BenchError(f"subcircuit {name} has no .ENDS")

    devices, ties = [], set()
    for line in body:
        fields = line.split()
        if fields[0].startswith("*"):
            continue
        if fields[0][0] in "Mm":
            if len(fields) < 6 or fields[5] not in KIT_DEVICES:
                raise sheet.BenchError(f"unknown device line in {name}: {line!r}")
            if any("=" not in parameter for parameter in fields[6:]):
                raise sheet.BenchError(f"garbled parameters in {name}: {line!r}")
            devices.append(["X" + fields[0]] + fields[1:])
        elif fields[0][0] in "Xx" and fields[3:5] == ["/", "ptap1"] and SUBSTRATE in fields[1:3]:
            ties.update(node for node in fields[1:3] if node != SUBSTRATE)
        else:
            raise sheet.BenchError(f"line not handled in {name}: {line!r}")

    used = any(SUBSTRATE in device[1:5] for device in devices)
    if used and len(ties) != 1:
        raise sheet.BenchError(f"{SUBSTRATE} of {name} is tied to {sorted(ties) or 'no net'}")
    tie = next(iter(ties), None)
    out = [f".subckt {name} " + " ".join(ports)]
    for device in devices:
        nodes = [tie if node == SUBSTRATE else node for node in device[1:5]]
        out.append(" ".join([device[0]] + nodes + device[5:]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def kit_netlist(out, name):
    cdl = kit.kit_file(KIT_CDL)
    path = out / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {name}, from the kit's sg13g2_io CDL ({cdl})\n"
              f"* M lines called as the model subcircuits, ptap1 dropped, {SUBSTRATE} tied to vss\n")
    path.write_text(header + cdl_subckt(cdl.read_text(errors="replace"), name))
    return path


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------


def corner_include(corner, models):
    process, vdd, vddh, temp = CORNERS[corner]
    return "\n".join([
        f"* corner.inc, {corner}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".param vdd={vdd} vddh={vddh}",
        f".temp {temp}",
    ]) + "\n"


def dut_include(cell, netlist):
    return "\n".join([
        f"* dut.inc, {cell.name} from {netlist}",
        f".include {Path(netlist).resolve()}",
        ".subckt dut a en y vdd vddh vss",
        f"XCELL {cell.pins} {cell.name}",
        ".ends dut",
    ]) + "\n"


def nodeset_include(cell, deck):
    lines = [f"* nodeset.inc, {cell.name} latch state set by A"]
    for instance, level in INSTANCES[deck].items():
        nodes = cell.latch.get(level, {})
        if nodes:
            lines.append(".nodeset " + " ".join(f"v({instance}.xcell.{node})={value}"
                                                for node, value in nodes.items()))
    return "\n".join(lines) + "\n"


def timing_include(period, lead, stop, max_step):
    return "\n".join([
        f"* timing.inc, {1e-6 / period:.6g} MHz",
        f".param tr={RAMP:.12e} period={period:.12e} lead={lead:.12e}",
        f".csparam tstep={max_step:.12e}",
        f".csparam tstop={stop:.12e}",
        f".csparam tmax={max_step:.12e}",
    ]) + "\n"


def prepare(folder, deck, corner, cell, netlist, timing=None):
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCH / f"{deck}.cir", folder / f"{deck}.cir")

    # the kit's .spiceinit, with one thread per run
    kit.spiceinit(folder)

    (folder / "corner.inc").write_text(corner_include(corner, models))
    (folder / "dut.inc").write_text(dut_include(cell, netlist))
    (folder / "nodeset.inc").write_text(nodeset_include(cell, deck))
    if timing:
        (folder / "timing.inc").write_text(timing_include(*timing))
    return folder


FATAL = re.compile(r"^\s*(?:error\b|.*timestep too small|.*singular matrix|.*no such vector).*$", re.I | re.M)


def simulate(folder, deck):
    env = kit.spice_env()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{deck}.cir"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    problem = FATAL.search(text)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {result.returncode}"
        raise sheet.BenchError(f"ngspice failed in {folder}: {reason}")
    return text


# ---------------------------------------------------------------------------
# Figures of one cell at one corner
# ---------------------------------------------------------------------------


def supplies(corner):
    _, vdd, vddh, _ = CORNERS[corner]
    return {"vdd": vdd, "vddh": vddh}


def tran_figures(wave, corner, cell):
    volts = supplies(corner)
    vout = volts[cell.output_supply]
    times, vin = wave["time"], wave["v(a)"]
    period = 1 / RATE

    # the first cycle is part of the lead-in
    start, cycles = TRAN_LEAD + period, TRAN_CYCLES - 1
    result = {}
    for load, node, suffix in ((10, "v(y)", ""), (50, "v(y50)", "50")):
        levels = sheet.rail_levels(times, wave[node], start, period, cycles)
        if not sheet.reaches_rails(levels, vout):
            raise sheet.BenchError(f"Y misses a rail at 100 MHz with {load} fF")
        edges = sheet.cycle_edges(times, vin, wave[node], volts["vdd"], vout, start, period, cycles)
        rises = [e for e in edges if e.rising]
        falls = [e for e in edges if not e.rising]
        result[f"slew_rise_{load}ff_ps"] = sheet.greatest((e.slew for e in rises), "slew") * 1e12
        result[f"slew_fall_{load}ff_ps"] = sheet.greatest((e.slew for e in falls), "slew") * 1e12
        tag = "" if load == 10 else "_50ff"
        result[f"tplh{tag}_ps"] = sheet.greatest((e.delay for e in rises), "delay") * 1e12
        result[f"tphl{tag}_ps"] = sheet.greatest((e.delay for e in falls), "delay") * 1e12
        result[f"mismatch{tag}_ps"] = sheet.mismatch(result[f"tplh{tag}_ps"], result[f"tphl{tag}_ps"])

        energies = {}
        for supply in cell.supplies:
            current = wave[f"i(v{supply}{suffix})"]
            energy = sheet.supply_energy(times, current, volts[supply], start, start + cycles * period)
            energies[supply] = energy / cycles
        for supply, energy in energies.items():
            result[f"e_{supply}{tag}_fj"] = energy * 1e15
        result[f"e_total{tag}_fj"] = sheet.energy_total(energies) * 1e15
    return result


def leak_figures(text, corner, cell):
    volts = supplies(corner)
    values = figures(text)
    result = {}
    for label, state, high in cell.states:
        sheet.settled_level(values, f"y{state}", high, volts[cell.output_supply])
        for supply in cell.supplies:
            result[f"leak_{state}_{supply}_pa"] = sheet.leakage(values, f"v{supply}{state}") * 1e12
    return result


def run_tran(out, corner, cell, netlist):
    period = 1 / RATE
    stop = TRAN_LEAD + TRAN_CYCLES * period + TAIL
    folder = prepare(out / "tran", "tran", corner, cell, netlist,
                     (period, TRAN_LEAD, stop, TRAN_MAX_STEP))
    simulate(folder, "tran")
    return tran_figures(sheet.read_waveform(folder / "wave.txt"), corner, cell)


def run_leak(out, corner, cell, netlist):
    folder = prepare(out / "leak", "leak", corner, cell, netlist)
    return leak_figures(simulate(folder, "leak"), corner, cell)


def toggles(out, corner, cell, netlist, rate, index):
    period = 1 / rate
    vout = supplies(corner)[cell.output_supply]
    stop = TOGGLE_LEAD + (TOGGLE_LEAD_CYCLES + TOGGLE_CYCLES) * period + TAIL
    folder = prepare(out / f"toggle_{index:02d}_{rate / 1e6:.0f}MHz", "toggle", corner, cell, netlist,
                     (period, TOGGLE_LEAD, stop, period / TOGGLE_POINTS))
    simulate(folder, "toggle")
    wave = sheet.read_waveform(folder / "wave.txt")
    start = TOGGLE_LEAD + TOGGLE_LEAD_CYCLES * period
    levels = sheet.rail_levels(wave["time"], wave["v(y)"], start, period, TOGGLE_CYCLES)
    return sheet.reaches_rails(levels, vout)


def run_toggle(out, corner, cell, netlist):
    count = itertools.count(1)
    search = sheet.toggle_search(lambda rate: toggles(out, corner, cell, netlist, rate, next(count)),
                                 TOGGLE_LOW, TOGGLE_HIGH, TOGGLE_STEPS)
    return {"toggle_mhz": None if search.rate is None else search.rate / 1e6,
            "toggle_above": search.above,
            "toggle_text": search.text(),
            "toggle_trials": [(rate / 1e6, ok) for rate, ok in search.trials]}


TASKS = {"toggle": run_toggle, "tran": run_tran, "leak": run_leak}


def task(job):
    kind, out, corner, cell, netlist = job
    try:
        return TASKS[kind](out / cell.name / corner, corner, cell, netlist), None
    except (sheet.BenchError, kit.KitError, KeyError, ValueError, OSError) as error:
        return {}, f"{cell.name} {corner} {kind}: {error}"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

ROWS = (
    ("tpLH (ps)",                        "tplh_ps",            0),
    ("tpHL (ps)",                        "tphl_ps",            0),
    ("|tpLH - tpHL| (ps)",               "mismatch_ps",        0),
    ("tpLH / tpHL, 50 fF (ps)",          ("tplh_50ff_ps", "tphl_50ff_ps"), 0),
    ("|tpLH - tpHL|, 50 fF (ps)",        "mismatch_50ff_ps",   0),
    ("energy per cycle, VDD (fJ)",       "e_vdd_fj",           1),
    ("energy per cycle, VDDH (fJ)",      "e_vddh_fj",          1),
    ("energy per cycle, total (fJ)",     "e_total_fj",         1),
    ("highest toggle rate",              "toggle_text",        None),
    ("slew rise / fall, 10 fF (ps)",     ("slew_rise_10ff_ps", "slew_fall_10ff_ps"), 0),
    ("slew rise / fall, 50 fF (ps)",     ("slew_rise_50ff_ps", "slew_fall_50ff_ps"), 0),
)


def cell_value(cell, values, key, digits):
    if isinstance(key, tuple):
        return " / ".join(cell_value(cell, values, part, digits) for part in key)
    if key.startswith("e_vddh") and "vddh" not in cell.supplies:
        return "n/a"
    value = values.get(key)
    if value is None:
        return "FAILED"
    return value if digits is None else f"{value:.{digits}f}"


def cell_table(cell, results, corners):
    rows = [(label, [cell_value(cell, results.get(c, {}), key, digits) for c in corners])
            for label, key, digits in ROWS]
    for label, state, _ in cell.states:
        for supply in cell.supplies:
            key = f"leak_{state}_{supply}_pa"
            rows.append((f"leakage {supply.upper()}, {label} (pA)",
                         [cell_value(cell, results.get(c, {}), key, 1) for c in corners]))
    width = max(len(label) for label, _ in rows)
    print(f"{cell.name:<{width}}  " + "  ".join(f"{c:>14}" for c in corners))
    for label, values in rows:
        print(f"{label:<{width}}  " + "  ".join(f"{v:>14}" for v in values))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "unknown"


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures of the delis cells and the kit's LevelUp")
    parser.add_argument("out", nargs="?", default=Path("build/datasheet"), type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--cell", action="append", choices=sorted(CELLS))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--extracted", type=Path, default=REPO / "build" / "extracted",
                        help="folder of the extracted netlists CELL.spice")
    args = parser.parse_args()
    command = shlex.join([Path(sys.argv[0]).as_posix()] + sys.argv[1:])

    if shutil.which("ngspice") is None:
        sys.exit("run.py: ngspice not found")
    try:
        kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    except kit.KitError as error:
        sys.exit(f"run.py: {error}")
    names = args.cell or list(CELLS)
    corners = args.corner or list(CORNERS)
    args.out.mkdir(parents=True, exist_ok=True)

    # netlists
    netlists = {}
    for name in names:
        cell = CELLS[name]
        try:
            netlists[name] = kit_netlist(args.out, name) if cell.from_kit else args.extracted / f"{name}.spice"
        except (sheet.BenchError, kit.KitError) as error:
            sys.exit(f"run.py: {error}")
        if not netlists[name].is_file():
            sys.exit(f"run.py: netlist not found: {netlists[name]}")

    # toggle searches first, because each runs its trials one after another
    jobs = [(kind, args.out, corner, CELLS[name], netlists[name])
            for kind in TASKS for name in names for corner in corners]
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(task, jobs))
    minutes = (time.monotonic() - began) / 60

    results, errors = {}, []
    for (kind, _, corner, cell, _), (values, error) in zip(jobs, outcomes):
        results.setdefault(cell.name, {}).setdefault(corner, {}).update(values)
        if error:
            errors.append(error)

    # drawn device regions, ours from build/gds, the kit's from its GDS
    areas = {}
    for name in names:
        gds = kit.kit_file(KIT_GDS) if CELLS[name].from_kit else REPO / "build" / "gds" / f"{name}.gds"
        try:
            areas[name] = sheet.device_region(gds, name)
        except (sheet.BenchError, kit.KitError) as error:
            errors.append(f"{name} area: {error}")

    print(f"datasheet run: {command}")
    print(f"runs in {args.out}, {args.jobs} at a time, {minutes:.1f} min, {ngspice_version()}")
    for name in names:
        print()
        print(f"{name}: {netlists[name]}")
        cell_table(CELLS[name], results[name], corners)
        if name in areas:
            width, height = areas[name]
            print(f"drawn device region: {width:.2f} um by {height:.2f} um, {width * height:.1f} um2")
    dump = {"command": command, "ngspice": ngspice_version(), "minutes": round(minutes, 2),
            "netlists": {name: str(path) for name, path in netlists.items()},
            "corners": {name: CORNERS[name] for name in corners},
            "results": results, "areas_um": areas, "errors": errors}
    (args.out / "results.json").write_text(json.dumps(dump, indent=1))
    if errors:
        print()
        for error in errors:
            print(f"FAILED {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
