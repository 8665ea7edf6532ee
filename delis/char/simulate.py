# ---------------------------------------------------------------------------
# simulate.py    ngspice decks and runs for characterisation
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from delis import kit
from delis.cells import Cell
from delis.char.arcs import Arc, evaluate, vectors
from delis.char.corners import Corner

# delay thresholds 50%, slew thresholds 20% and 80%, each of the pin's own supply
DELAY_PCT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)     # straight ramp, 0 to 100%
LEAD_NS = 0.1
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"

FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                      r"simulation\(s\) aborted|could not find a valid modelname", re.I | re.M)


class CharError(RuntimeError):
    """A characterisation run that failed or gave no figure."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: Cell) -> list[str]:
    """Port order of the cell's subcircuit in a netlist, checked against the table."""
    if not netlist.is_file():
        raise CharError(f"netlist missing: {netlist} (run signoff extract first)")
    text = netlist.read_text(errors="replace")
    header = re.search(rf"^\s*\.subckt\s+{cell.name}\s+(.*)$", text, re.I | re.M)
    if not header:
        raise CharError(f"garbled netlist {netlist}: no .subckt {cell.name}")
    if not re.search(r"^\s*\.ends\b", text[header.end():], re.I | re.M):
        raise CharError(f"garbled netlist {netlist}: .subckt {cell.name} has no .ends")
    order = header.group(1).split()
    expected = [p["name"] for p in cell.ports]
    if sorted(name.upper() for name in order) != sorted(expected):
        raise CharError(f"garbled netlist {netlist}: ports {order} differ from {expected}")
    return [next(name for name in expected if name == port.upper()) for port in order]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def header(title: str, corner: Corner, netlist: Path) -> list[str]:
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    return [
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        OPTIONS,
    ]


def nodesets(cell: Cell, vector: dict[str, int], corner: Corner, instance: str) -> list[str]:
    """Start a latch in the state that the inputs set; ngspice can settle it in the other."""
    if not cell.latch:
        return []
    out_supply = cell.domains[cell.outputs[0]]
    high = corner.supply(out_supply)
    items = [f"v({instance}.{node.lower()})={high * evaluate(level, vector):g}"
             for node, level in cell.latch.items()]
    return [".nodeset " + " ".join(items)]


def supplies(cell: Cell, corner: Corner, suffix: str = "") -> list[str]:
    return [f"V{name}{suffix} {name.lower()}{suffix} 0 {corner.supply(name):g}"
            for name in cell.supplies + cell.grounds]


@dataclass(frozen=True)
class Timing:
    """One input edge after a lead-in from the DC state, in ns and pF."""
    slew: float
    load: float
    window: float                # from the start of the input ramp
    step: float                  # largest time step
    rising_out: bool

    @property
    def ramp(self) -> float:
        return self.slew * RAMP_PER_SLEW

    @property
    def start(self) -> float:
        return LEAD_NS

    @property
    def stop(self) -> float:
        return LEAD_NS + self.window


def arc_deck(cell: Cell, arc: Arc, corner: Corner, netlist: Path, order: list[str],
             timing: Timing) -> tuple[str, list[str]]:
    """Deck of one input edge from the DC state that the input before it sets.

    Every edge starts from DC because the DCVS stack nodes E and F drift for
    far longer than a bit, and their DC levels give the slowest edges.
    """
    pin_supply = corner.supply(cell.domains[arc.pin])
    rising_in = timing.rising_out == arc.positive
    before, after = (0.0, pin_supply) if rising_in else (pin_supply, 0.0)
    vector = {**dict(arc.side), arc.pin: 0 if rising_in else 1}

    edge = "rise" if timing.rising_out else "fall"
    lines = header(f"{cell.name} {arc.pin} to {arc.output} {edge}, {corner.name}, "
                   f"slew {timing.slew:g} ns, load {timing.load:g} pF", corner, netlist)
    lines += supplies(cell, corner)
    for name, level in arc.side:
        lines.append(f"V{name} {name.lower()} 0 {corner.supply(cell.domains[name]) * level:g}")
    lines.append(f"VIN {arc.pin.lower()} 0 PWL(0 {before:g} {timing.start:g}n {before:g} "
                 f"{timing.start + timing.ramp:g}n {after:g})")
    lines.append(f"XDUT {' '.join(port.lower() for port in order)} {cell.name}")
    lines.append(f"CLOAD {arc.output.lower()} 0 {timing.load:g}p")
    lines += nodesets(cell, vector, corner, "xdut")

    saved = [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vin)"]
    saved += [f"i(v{name.lower()})" for name in cell.supplies]
    lines += [
        ".control",
        "set wr_singlescale",
        f"save {' '.join(saved)}",
        f"tran {timing.step / 10:g}n {timing.stop:g}n 0 {timing.step:g}n",
        f"wrdata wave.txt {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), saved


def leakage_deck(cell: Cell, corner: Corner, netlist: Path, order: list[str]) -> tuple[str, list[dict]]:
    """One instance per input state, each on supplies of its own."""
    lines = header(f"{cell.name} leakage, {corner.name}", corner, netlist)
    states = list(vectors(cell.inputs))
    probes = []
    for number, vector in enumerate(states):
        suffix = f"_{number}"
        lines += supplies(cell, corner, suffix)
        for name, level in vector.items():
            lines.append(f"V{name}{suffix} {name.lower()}{suffix} 0 "
                         f"{corner.supply(cell.domains[name]) * level:g}")
        nets = [f"{port.lower()}{suffix}" for port in order]
        lines.append(f"X{number} {' '.join(nets)} {cell.name}")
        lines += nodesets(cell, vector, corner, f"x{number}")
        probes += [f"i(v{name.lower()}{suffix})" for name in cell.supplies + cell.inputs]
        probes += [f"v({name.lower()}{suffix})" for name in cell.outputs]
    lines += [".control", "op", f"print {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), states


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder: Path, deck: str) -> str:
    """Run one deck in a fresh folder with one ngspice thread; return its log."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit.spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    env = kit.spice_env()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise CharError(f"ngspice failed in {folder}: {reason}")
    return log
