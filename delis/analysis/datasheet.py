# ---------------------------------------------------------------------------
# datasheet.py    Datasheet figures from ngspice waveforms and prints
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from delis.analysis import waveform

RAIL_FRACTION = 0.10
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class BenchError(Exception):
    """A datasheet figure could not be measured."""


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_waveform(path) -> dict[str, list[float]]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return waveform.read_columns(path)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def _covers(times, start, stop):
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise BenchError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform")


# ---------------------------------------------------------------------------
# Crossings and edges
# ---------------------------------------------------------------------------

def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which values pass level in the given sense, or None."""
    try:
        return waveform.crossing(times, values, level, rising, start, stop)
    except waveform.WaveformError:
        return None


@dataclass
class Edge:
    rising: bool
    delay: float
    slew: float


def edge(times, vin, vout, in_supply, out_supply, rising, start, stop) -> Edge:
    """Delay and 20% to 80% slew of one output edge after one input edge.

    The input edge must start at or after start, and the output must finish its
    edge before stop, which is the next input edge.
    """
    _covers(times, start, stop)
    sense = "rising" if rising else "falling"
    t_in = crossing(times, vin, DELAY_LEVEL * in_supply, rising, start, stop)
    if t_in is None:
        raise BenchError(f"no {sense} input edge between {start:.4g} s and {stop:.4g} s")
    t_out = crossing(times, vout, DELAY_LEVEL * out_supply, rising, t_in, stop)
    if t_out is None:
        raise BenchError(f"no {sense} output edge after the input edge at {t_in:.4g} s")

    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    t_first = crossing(times, vout, first * out_supply, rising, start, t_out)
    t_last = crossing(times, vout, last * out_supply, rising, t_out, stop)
    if t_first is None or t_last is None:
        raise BenchError(f"{sense} output edge after {t_in:.4g} s does not span 20% to 80%")
    return Edge(rising, t_out - t_in, t_last - t_first)


def cycle_edges(times, vin, vout, in_supply, out_supply, start, period, cycles) -> list[Edge]:
    """Both edges of each cycle of a square wave that rises at the start of a cycle."""
    edges = []
    for cycle in range(cycles):
        begin = start + cycle * period
        edges.append(edge(times, vin, vout, in_supply, out_supply, True, begin, begin + period / 2))
        edges.append(edge(times, vin, vout, in_supply, out_supply, False, begin + period / 2, begin + period))
    return edges


# ---------------------------------------------------------------------------
# Worst and least
# ---------------------------------------------------------------------------

def _complete(values, what):
    values = list(values)
    if not values:
        raise BenchError(f"no {what} to compare")
    for value in values:
        if value is None or not isinstance(value, (int, float)) or math.isnan(value):
            raise BenchError(f"a {what} is missing")
    return values


def greatest(values, what="figure") -> float:
    return max(_complete(values, what))


def least(values, what="figure") -> float:
    return min(_complete(values, what))


def mismatch(rise, fall) -> float:
    """|tpLH - tpHL|."""
    rise, fall = _complete([rise, fall], "delay")
    return abs(rise - fall)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def charge(times, current, start, stop) -> float:
    """Integral of current over [start, stop], trapezoidal between time points."""
    _covers(times, start, stop)
    try:
        return waveform.integral(times, current, start, stop)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def supply_energy(times, current, voltage, start, stop) -> float:
    """Energy drawn from a supply source over [start, stop].

    ngspice gives a source's current into its positive node, so a supply that
    delivers power shows a negative current.
    """
    if not voltage > 0:
        raise BenchError(f"supply voltage {voltage!r} is not positive")
    return -voltage * charge(times, current, start, stop)


def energy_total(energies: dict[str, float]) -> float:
    return sum(_complete(energies.values(), "supply energy"))


# ---------------------------------------------------------------------------
# Rails and toggling
# ---------------------------------------------------------------------------

def rail_levels(times, values, start, period, cycles) -> list[tuple[float, float]]:
    """Lowest and highest output level within each cycle."""
    if cycles < 1:
        raise BenchError("no cycle to judge")
    _covers(times, start, start + cycles * period)
    levels = []
    for cycle in range(cycles):
        begin, end = start + cycle * period, start + (cycle + 1) * period
        window = [v for t, v in zip(times, values) if begin <= t <= end]
        if not window:
            raise BenchError(f"cycle {cycle + 1} holds no time point")
        levels.append((min(window), max(window)))
    return levels


def reaches_rails(levels, supply, fraction=RAIL_FRACTION) -> bool:
    """True when every cycle comes within fraction of supply of both rails."""
    if not levels:
        raise BenchError("no cycle to judge")
    return all(low <= fraction * supply and high >= (1 - fraction) * supply for low, high in levels)


@dataclass
class ToggleRate:
    rate: float | None
    above: bool = False
    trials: list[tuple[float, bool]] = field(default_factory=list)

    def text(self) -> str:
        if self.rate is None:
            low = self.trials[0][0] if self.trials else float("nan")
            return f"fails at {low / 1e6:.0f} MHz"
        prefix = "above " if self.above else ""
        return f"{prefix}{math.floor(self.rate / 1e6)} MHz"


def toggle_search(passes, low, high, steps) -> ToggleRate:
    """Highest rate that passes, bisected on a log scale between low and high.

    low must pass and high must fail; a cell that fails at low has no rate, and
    one that passes at high is reported as above it.
    """
    if not 0 < low < high or steps < 1:
        raise BenchError(f"bad search range {low!r} to {high!r} in {steps!r} steps")
    result = ToggleRate(None)

    def trial(rate):
        ok = passes(rate)
        if not isinstance(ok, bool):
            raise BenchError(f"toggle judge at {rate:.4g} Hz gave {ok!r}")
        result.trials.append((rate, ok))
        return ok

    if not trial(low):
        return result
    if trial(high):
        result.rate, result.above = high, True
        return result

    good, bad = low, high
    for _ in range(steps):
        middle = math.sqrt(good * bad)
        if trial(middle):
            good = middle
        else:
            bad = middle
    result.rate = good
    return result


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage(values: dict[str, float], source: str) -> float:
    """Current drawn from a supply source in an operating point."""
    key = f"i({source.lower()})"
    if key not in values:
        raise BenchError(f"{key} missing from the operating point")
    return -values[key]


def settled_level(values: dict[str, float], node: str, high: bool, supply: float,
                  fraction=RAIL_FRACTION) -> float:
    """Output level of an operating point, which must sit at the expected rail."""
    key = f"v({node.lower()})"
    if key not in values:
        raise BenchError(f"{key} missing from the operating point")
    level = values[key]
    if high and level < (1 - fraction) * supply or not high and level > fraction * supply:
        rail = "high" if high else "low"
        raise BenchError(f"{node} settled at {level:.3f} V, not {rail}")
    return level


# ---------------------------------------------------------------------------
# Drawn device region
# ---------------------------------------------------------------------------

DEVICE_LAYERS = ("Activ", "GatPoly", "NWell")


def device_region(gds, cell: str) -> tuple[float, float]:
    """Width and height in um of the box around a cell's diffusion, poly and wells."""
    import klayout.db as kdb

    from delis import kit

    gds = Path(gds)
    if not gds.is_file():
        raise BenchError(f"layout missing: {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise BenchError(f"{gds} holds no cell {cell}")
    region = kdb.Region()
    for name in DEVICE_LAYERS:
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            region += kdb.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise BenchError(f"{cell} in {gds} has no diffusion, poly or well")
    box = region.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu
