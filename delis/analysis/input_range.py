# ---------------------------------------------------------------------------
# input_range.py    Swing of the IST inputs in ls_up_ist_x1
# ---------------------------------------------------------------------------

import math
from collections.abc import Mapping
from dataclasses import dataclass

from delis.analysis.thresholds import Thresholds
from delis.analysis.waveform import value_at

LEVELS = ("c_low", "c_high", "floor_c", "floor_d")
PULL_UP = "sg13_hv_pmos"


class InputRangeError(ValueError):
    """A level that is missing, or a netlist that can't be cut."""


@dataclass(frozen=True)
class Range:
    """Gaps between the IST thresholds and the swing of C and D, each worst over both nodes."""

    low: float       # Vth_ST_L - C_low
    high: float      # C_high - Vth_ST_H
    floor: float     # Vth_L - floor with the node's own pull-up fully on

    @property
    def gaps(self) -> tuple[float, float, float]:
        return (self.low, self.high, self.floor)

    @property
    def margin(self) -> float:
        return min(self.gaps)


# ---------------------------------------------------------------------------
# Gaps
# ---------------------------------------------------------------------------

def find(levels: Mapping[str, float], found: Thresholds) -> Range:
    """The three gaps of the input-range rule from the levels of LEVELS, in V."""
    values = {}
    for name in LEVELS:
        value = levels.get(name)
        if value is None or not math.isfinite(value):
            raise InputRangeError(f"level {name} is missing" if value is None else f"level {name} is {value}")
        values[name] = value
    for name, value in zip(("Vth_ST_L", "Vth_L", "Vth_H", "Vth_ST_H"),
                           (found.schmitt_low, found.low, found.high, found.schmitt_high)):
        if not math.isfinite(value):
            raise InputRangeError(f"threshold {name} is {value}")

    floor = max(values["floor_c"], values["floor_d"])
    return Range(found.schmitt_low - values["c_low"], values["c_high"] - found.schmitt_high, found.low - floor)


# ---------------------------------------------------------------------------
# Levels within one bit
# ---------------------------------------------------------------------------

def reached(time, values, start: float, stop: float, falling: bool) -> float:
    """Lowest level of a falling node, or highest of a rising one, from start to stop."""
    if not stop > start:
        raise InputRangeError(f"empty bit from {start:.4g} to {stop:.4g} s")
    inside = [value_at(time, values, start), value_at(time, values, stop)]
    inside += [v for t, v in zip(time, values) if start < t < stop]
    return min(inside) if falling else max(inside)


def swing(time, after_rise: Mapping, after_fall: Mapping, start: float, stop: float,
          vddh: float) -> tuple[float, float]:
    """C_low and C_high over one bit, from C and D after a rising and after a falling A.

    A rising A takes C down and D up, a falling A the reverse. Each node must
    start from its own rail, or the shifter began the bit in its false state.
    """
    moves = [("rising", after_rise, "c", True), ("rising", after_rise, "d", False),
             ("falling", after_fall, "c", False), ("falling", after_fall, "d", True)]
    lows, highs = [], []
    for edge, waves, node, falling in moves:
        if node not in waves:
            raise InputRangeError(f"no waveform of {node.upper()} after a {edge} A")
        first = value_at(time, waves[node], start)
        if (first < 0.9 * vddh) if falling else (first > 0.1 * vddh):
            raise InputRangeError(f"{node.upper()} starts the bit after a {edge} A at {first:.3f} V, "
                                  f"not at its {'high' if falling else 'low'} rail")
        (lows if falling else highs).append(reached(time, waves[node], start, stop, falling))
    return max(lows), min(highs)


# ---------------------------------------------------------------------------
# Netlist with one pull-up held on
# ---------------------------------------------------------------------------

def subcircuit(text: str, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of a subcircuit, with continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    heads = [k for k, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise InputRangeError(f"netlist holds {len(heads)} subcircuits {cell}")
    start = heads[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] and
                lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise InputRangeError(f"subcircuit {cell} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def held_on(text: str, cell: str, gate: str, ends: tuple[str, str], name: str, tie: str = "VSS") -> str:
    """Copy of cell, named name, with the gate of its hv PMOS between ends moved from gate to tie.

    The device is found by its nets, so that a flat extracted netlist reads
    the same as the schematic.
    """
    ports, body = subcircuit(text, cell)
    tied = next((port for port in ports if port.lower() == tie.lower()), None)
    if tied is None:
        raise InputRangeError(f"{cell} has no port {tie}")

    found = []
    wanted = {end.lower() for end in ends}
    for number, line in enumerate(body):
        fields = line.split()
        if len(fields) < 6 or fields[0][0].lower() not in "xm" or fields[5].lower() != PULL_UP:
            continue
        if fields[2].lower() == gate.lower() and {fields[1].lower(), fields[3].lower()} == wanted:
            found.append(number)
    if len(found) != 1:
        raise InputRangeError(f"{cell} holds {len(found)} {PULL_UP} from {ends[0]} to {ends[1]} "
                              f"with gate {gate}, expected exactly one")

    fields = body[found[0]].split()
    fields[2] = tied
    body = body[:found[0]] + [" ".join(fields)] + body[found[0] + 1:]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"
