# ---------------------------------------------------------------------------
# short_pulse.py    Short input pulses on ls_up_ist_x1, final state
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from delis.analysis import limits
from delis.analysis.measure import figures
from delis.analysis.waveform import WaveformError, crossings, integral, read_columns
from delis.cells import CELLS
from delis.char.arcs import evaluate
from delis.char.simulate import header

CELL = "ls_up_ist_x1"
NS = 1e-9
PS = 1e-12

# pulse widths at 50% of VDD
WIDTHS_PS = (20, 30, 50, 70, 100, 150, 200, 300, 500, 700, 1000, 1500, 2000)
POLARITIES = ("high", "low")      # high: A rests low and pulses high

# timing of each run, in ns
EDGE    = 0.05          # 0 to 100% of VDD
LEAD    = 0.1

# A pulse that moves C and D without flipping the latch leaves the VDDH
# current about 70 nA high 10 ns later at slow, so each run settles 50 ns.
SETTLE  = 50.0          # from the end of the pulse to the end of the run
AVERAGE = 1.0           # closing window of the settled current
STEP    = 0.1           # largest time step

# pass limits
LEVEL_SHARE = 0.10      # of VDDH, about the level of the final A
CURRENT_NA  = limits.bound("quiescent")[1]    # the quiescent row's bound, 100 nA

SUPPLIES = ("vdd", "vddh")
PROBES = ["v(a)", "v(y)", "i(vvdd)", "i(vvddh)"]


class ShortPulseError(ValueError):
    """A run that can't be judged."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def resting(polarity: str) -> int:
    if polarity not in POLARITIES:
        raise ShortPulseError(f"unknown polarity {polarity!r}")
    return 0 if polarity == "high" else 1


def pulse(width: float, low: float, high: float, start: float = LEAD,
          edge: float = EDGE) -> list[tuple[float, float]]:
    """Corners (ns, V) of a pulse from low to high and back, width taken at mid-level.

    A pulse narrower than its edge becomes a triangle that never reaches high.
    """
    if width <= 0:
        raise ShortPulseError(f"pulse width of {width:g} ns")
    points = [(0.0, low), (start, low)]
    if width > edge:
        points += [(start + edge, high), (start + width, high)]
    else:
        peak = (edge + width) / (2 * edge)
        points.append((start + (edge + width) / 2, low + (high - low) * peak))
    points.append((start + width + edge, low))
    return points


def stop_time(width: float) -> float:
    return LEAD + width + EDGE + SETTLE


def nodeset(level: int, vddh: float) -> str:
    """Latch state that A sets; ngspice can settle the shifter in the other one."""
    latch = CELLS[CELL].latch
    items = [f"v(xdut.{node.lower()})={vddh * evaluate(function, {'A': level}):g}"
             for node, function in latch.items()]
    return ".nodeset " + " ".join(items)


def deck(corner, netlist: Path, polarity: str, width_ps: float) -> str:
    """One pulse on A from the DC state, after an operating point of that state."""
    level = resting(polarity)
    width = width_ps * PS / NS
    rest, away = (corner.vdd, 0.0) if level else (0.0, corner.vdd)
    corners = " ".join(f"{time:.6g}n {value:.6g}" for time, value in pulse(width, rest, away))
    lines = header(f"delis short_pulse {CELL} {polarity} {width_ps:g} ps, {corner.name}", corner, netlist)
    lines += [
        f"VVDD  vdd  0 {corner.vdd:g}",
        f"VVDDH vddh 0 {corner.vddh:g}",
        f"VA    a    0 PWL({corners})",
        f"XDUT  a y vdd vddh 0 {CELL}",
        nodeset(level, corner.vddh),
        "",
        ".control",
        "op",
        *[f"let quiescent_{supply}_na = -i(v{supply}) * 1e9" for supply in SUPPLIES],
        "let quiescent_y_v = v(y)",
        "print " + " ".join([f"quiescent_{supply}_na" for supply in SUPPLIES] + ["quiescent_y_v"]),
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(PROBES)}",
        f"tran {STEP / 10:g}n {stop_time(width):.6g}n 0 {STEP:g}n",
        f"wrdata wave.txt {' '.join(PROBES)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    polarity: str
    width_ps: float
    final_y: float              # V at the end of the run
    crossings: int              # of Y through mid-rail
    settled_na: dict[str, float]
    quiescent_na: dict[str, float]
    faults: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.faults

    @property
    def excess_na(self) -> float:
        return max(abs(self.settled_na[s] - self.quiescent_na[s]) for s in SUPPLIES)


def settled(time, current, stop: float, window: float = AVERAGE * NS) -> float:
    """Mean of current over the closing window, in the units of current."""
    if time[0] > stop - window or time[-1] < stop * (1 - 1e-9):
        raise ShortPulseError(f"run covers {time[0]:.4g} to {time[-1]:.4g} s, "
                              f"not the window {stop - window:.4g} to {stop:.4g} s")
    return integral(time, current, stop - window, stop) / window


def judge(polarity: str, width_ps: float, waves: dict[str, list[float]], quiescent: dict[str, float],
          vdd: float, vddh: float) -> Outcome:
    """Y at the level of the final A, and each supply current back at its quiescent value."""
    level = resting(polarity)
    missing = [name for name in ["time"] + PROBES if name not in waves]
    if missing:
        raise ShortPulseError(f"no column {', '.join(missing)}")
    names = [f"quiescent_{supply}_na" for supply in SUPPLIES] + ["quiescent_y_v"]
    missing = [name for name in names if name not in quiescent]
    if missing:
        raise ShortPulseError(f"operating point lacks {', '.join(missing)}")

    time = waves["time"]
    stop = stop_time(width_ps * PS / NS) * NS
    want = vddh * level
    faults = []

    if abs(quiescent["quiescent_y_v"] - want) > LEVEL_SHARE * vddh:
        faults.append(f"operating point has Y at {quiescent['quiescent_y_v']:.3f} V, not {want:g} V")
    if abs(waves["v(a)"][-1] - vdd * level) > LEVEL_SHARE * vdd:
        raise ShortPulseError(f"A ends at {waves['v(a)'][-1]:.3f} V, not {vdd * level:g} V")

    final_y = waves["v(y)"][-1]
    if abs(final_y - want) > LEVEL_SHARE * vddh:
        faults.append(f"Y settles at {final_y:.3f} V, not {want:g} V")

    settled_na, quiescent_na = {}, {}
    for supply in SUPPLIES:
        settled_na[supply] = -settled(time, waves[f"i(v{supply})"], stop) * 1e9
        quiescent_na[supply] = quiescent[f"quiescent_{supply}_na"]
        excess = settled_na[supply] - quiescent_na[supply]
        if abs(excess) > CURRENT_NA:
            faults.append(f"{supply.upper()} current settles {excess:+.1f} nA from its quiescent value")

    count = len(crossings(time, waves["v(y)"], vddh / 2))
    return Outcome(polarity, width_ps, final_y, count, settled_na, quiescent_na, tuple(faults))


def evaluate_run(folder: Path, log: str, polarity: str, width_ps: float, vdd: float, vddh: float) -> Outcome:
    try:
        waves = read_columns(folder / "wave.txt")
    except WaveformError as error:
        raise ShortPulseError(str(error)) from None
    return judge(polarity, width_ps, waves, figures(log), vdd, vddh)
