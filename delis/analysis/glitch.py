# ---------------------------------------------------------------------------
# glitch.py    Stray output pulses and ripple tolerance, ist_hv and ls_up_ist_x1
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from delis.analysis import thresholds
from delis.analysis.waveform import crossings, read_columns, read_sweep
from delis.cells import CELLS
from delis.char.arcs import evaluate as logic
from delis.char.simulate import OPTIONS

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "ist_tran" / "ist_tran.sp"
SWEEPS = ROOT / "benches" / "ist_dc" / "ist_dc.sp"
NS = 1e-9

IST     = "ist_hv"
SHIFTER = "ls_up_ist_x1"
CELLS_JUDGED = (IST, SHIFTER)

# nets of each cell in the deck: input, output
NETS = {IST: ("a", "y"), SHIFTER: ("aup", "yup")}
SHIFTER_SWEEP_FILES = ("shifter_up.txt", "shifter_down.txt")
SHIFTER_SWEEP_STEP  = 1e-3      # share of VDD

# The shifter's A takes 0.4 of the ripple on ist_hv's A, so the gated ripple
# (20 mV there) stays monotonic on a 100 ns ramp at VDD = 1.08 V.
SHIFTER_RIPPLE = 0.4
SHIFTER_CENTRE = 0.53       # both DC levels / VDD at typ and slow

# gated ripple, monotonic down to VDDH = 3.0 V on a 100 ns ramp
RIPPLE_PP          = 0.050
RIPPLE_FREQUENCIES = (25e6, 75e6, 150e6)
PHASES             = (0, 90, 180, 270)

# ripple tolerance, peak-to-peak amplitudes in mV
TOLERANCE = {
    100e6: (100, 150, 200, 250),
    400e6: (40, 50, 60, 80, 100),
    1e9:   (40, 50, 60, 80, 100, 150, 200),
}

# ramps of A
FULL_RAMP      = 100 * NS
HOLD           = 10 * NS
FAST           = 2 * NS
TAIL           = 3 * NS
RISING_CENTRE  = 0.38       # Vth_L / VDDH at typ and slow
FALLING_CENTRE = 0.59       # Vth_H / VDDH at typ and slow
WINDOW         = 0.05       # share of VDDH each side of a centre, plus one ripple period


class GlitchError(ValueError):
    """A transient that can't be judged."""


@dataclass(frozen=True)
class Stimulus:
    """A of each cell as (time, share of its rail) corners plus a sine ripple."""

    name: str
    points: tuple[tuple[float, float], ...]
    step: float
    ripple: float = 0.0         # V peak to peak on ist_hv's A
    frequency: float = 0.0
    phase: float = 0.0          # degrees at t = 0
    gated: bool = True
    shifter_points: tuple[tuple[float, float], ...] | None = None      # the same as points if None
    idle: tuple[str, ...] = ()  # cells whose Y may stay where it is

    def shares(self, cell: str = IST) -> tuple[tuple[float, float], ...]:
        if cell == SHIFTER and self.shifter_points is not None:
            return self.shifter_points
        return self.points

    @property
    def stop(self) -> float:
        return self.points[-1][0]

    def rising_first(self, cell: str = IST) -> bool:
        return self.shares(cell)[0][1] < 0.5

    def turn(self, cell: str = IST) -> float:
        """Middle of the hold at the far end, where the first ramp gives way to the second."""
        points = self.shares(cell)
        shares = [share for _, share in points]
        far = max(shares) if self.rising_first(cell) else min(shares)
        times = [time for time, share in points if share == far]
        return (times[0] + times[-1]) / 2

    @property
    def file(self) -> str:
        return f"{self.name}.txt"

    def amplitude_mv(self, cell: str) -> float:
        """Peak-to-peak ripple on the cell's own A."""
        scale = SHIFTER_RIPPLE if cell == SHIFTER else 1.0
        return round(self.ripple * scale * 1000, 6)


# ---------------------------------------------------------------------------
# Stimuli
# ---------------------------------------------------------------------------

def _pwl(start: float, moves: list[tuple[float, float]]) -> tuple[tuple[float, float], ...]:
    points = [(0.0, start), (1 * NS, start)]
    for duration, share in moves:
        points.append((points[-1][0] + duration, share))
    return tuple(points)


def ramp(name: str, edge: float, step: float, ripple: float = 0.0, frequency: float = 0.0,
         phase: float = 0.0) -> Stimulus:
    points = _pwl(0.0, [(edge, 1.0), (HOLD, 1.0), (edge, 0.0), (HOLD, 0.0)])
    return Stimulus(name, points, step, ripple, frequency, phase)


def stall(name: str, start: float, stop: float, idle: tuple[str, ...] = ()) -> Stimulus:
    """A ramp at the 10 ns slope that stops and turns back."""
    edge = abs(stop - start) * 10 * NS
    points = _pwl(start, [(edge, stop), (HOLD, stop), (edge, start), (HOLD, start)])
    return Stimulus(name, points, 0.2 * NS, idle=idle)


def half_window(frequency: float) -> float:
    return WINDOW + 1 / frequency / FULL_RAMP


def window_ramp(frequency: float, amplitude_mv: float, phase: float) -> Stimulus:
    """The slope of a 100 ns ramp across each threshold, fast elsewhere.

    The shifter's A crosses its own levels in the same slow windows, so one
    run gives the tolerance of both cells.
    """
    half = half_window(frequency)
    slow = 2 * half * FULL_RAMP

    # A returns to 0 and holds there, because at slow the shifter's Y falls up
    # to 3 ns after A leaves its window.
    def shares(rising: float, falling: float):
        return _pwl(0.0, [(FAST, rising - half), (slow, rising + half), (FAST, 1.0),
                          (FAST, 1.0), (FAST, falling + half), (slow, falling - half),
                          (FAST, 0.0), (TAIL, 0.0)])

    name = f"tolerance_{megahertz(frequency)}mhz_{amplitude_mv:g}mv_p{phase:g}"
    return Stimulus(name, shares(RISING_CENTRE, FALLING_CENTRE), 1 / frequency / 8, amplitude_mv / 1000,
                    frequency, phase, gated=False, shifter_points=shares(SHIFTER_CENTRE, SHIFTER_CENTRE))


def megahertz(frequency: float) -> str:
    return f"{frequency / 1e6:g}"


def stimuli() -> list[Stimulus]:
    found = [
        ramp("ramp_1n", 1 * NS, 0.05 * NS),
        ramp("ramp_10n", 10 * NS, 0.2 * NS),
        ramp("ramp_100n", 100 * NS, 2 * NS),
        # the shifter's levels lie just above mid-rail, so it may stay on the first two
        stall("stall_rise", 0.0, 0.45, idle=(SHIFTER,)),
        stall("stall_fall", 1.0, 0.55, idle=(SHIFTER,)),
        stall("stall_past_rise", 0.0, 0.6),
        stall("stall_past_fall", 1.0, 0.4),
    ]
    for frequency in RIPPLE_FREQUENCIES:
        for phase in PHASES:
            name = f"ripple_{megahertz(frequency)}mhz_p{phase:g}"
            found.append(ramp(name, FULL_RAMP, min(2 * NS, 0.1 / frequency), RIPPLE_PP, frequency, phase))
    for frequency, amplitudes in TOLERANCE.items():
        for amplitude in amplitudes:
            for phase in PHASES:
                found.append(window_ramp(frequency, amplitude, phase))
    return found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _numbers(values) -> str:
    return " ".join(f"{value:.6g}" for value in values)


def _run(stimulus: Stimulus) -> list[str]:
    ripple = [0, stimulus.ripple / 2, stimulus.frequency or 1e6, 0, 0, stimulus.phase]
    probes = " ".join(f"v({net})" for cell in CELLS_JUDGED for net in NETS[cell])
    return [
        "",
        f"* {stimulus.name}",
        f"alter @vshare[pwl] = [ {_numbers(value for point in stimulus.points for value in point)} ]",
        f"alter @vshift[pwl] = [ {_numbers(value for point in stimulus.shares(SHIFTER) for value in point)} ]",
        f"alter @vripple[sin] = [ {_numbers(ripple)} ]",
        f"tran {stimulus.step:.6g} {stimulus.stop:.6g}",
        f"wrdata {stimulus.file} {probes}",
        "destroy all",
    ]


def sweeps() -> list[str]:
    """The DC sweep and wrdata lines of the ist_dc deck, so both benches find the same thresholds."""
    text = SWEEPS.read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(("dc ", "wrdata "))]
    if len(lines) != 4:
        raise GlitchError(f"{SWEEPS} holds {len(lines)} dc and wrdata lines, not 4")
    return lines


def shifter_sweeps() -> list[str]:
    probes = " ".join(f"v({net})" for net in NETS[SHIFTER])
    return [f"dc VSHIFT 0 1 {SHIFTER_SWEEP_STEP:g}",
            f"wrdata {SHIFTER_SWEEP_FILES[0]} {probes}",
            f"dc VSHIFT 1 0 -{SHIFTER_SWEEP_STEP:g}",
            f"wrdata {SHIFTER_SWEEP_FILES[1]} {probes}"]


def shifter_nodeset() -> str:
    """Latch state of the shifter with A low, where every stimulus but the falling stalls starts."""
    latch = CELLS[SHIFTER].latch
    items = [f"v(xshift.{node.lower()})={'{vddh}' if logic(level, {'A': 0}) else 0}"
             for node, level in latch.items()]
    return ".nodeset " + " ".join(items)


def deck() -> str:
    lines = [
        "delis ist_tran stray pulses and ripple tolerance of ist_hv and ls_up_ist_x1",
        "* " + "-" * 75,
        "* ist_tran.sp    Transient glitch bench of ist_hv and ls_up_ist_x1",
        "* " + "-" * 75,
        "* Generated by python -m delis.analysis.glitch deck; do not edit.",
        "",
        "* A is a share of its rail plus a ripple, so .control sets every stimulus",
        "* without the supplies",
        "VVDD    vdd    0 {vdd}",
        "VVDDH   vddh   0 {vddh}",
        "VSHARE  share  0 DC 0 PWL(0 0 1n 0)",
        "VSHIFT  shift  0 DC 0 PWL(0 0 1n 0)",
        "VRIPPLE ripple 0 DC 0 SIN(0 0 1meg 0 0 0)",
        "BA      a      0 V = {vddh} * v(share) + v(ripple)",
        f"BAUP    aup    0 V = {{vdd}} * v(shift) + {SHIFTER_RIPPLE:g} * v(ripple)",
        "XDUT    a   y   vddh 0 ist_hv",
        "XSHIFT  aup yup vdd vddh 0 ls_up_ist_x1",
        "",
        "* Without this hint every operating point falls back to gmin stepping, which",
        "* takes a quarter of each transient.",
        ".nodeset v(y)={vddh} v(xdut.s)={vddh}",
        "",
        "* ngspice can settle the shifter's latch in the state that A does not set",
        shifter_nodeset(),
        "",
        "* with the default trapezoidal rule and tolerances ngspice stops at the",
        "* IST's switching points with a timestep too small; these are the options",
        "* of the project's characterisation",
        OPTIONS,
        "",
        ".control",
        "set wr_singlescale",
        "",
        "* thresholds, the sweeps of ist_dc",
        *sweeps(),
        "",
        "* levels of the shifter",
        *shifter_sweeps(),
        "",
        "* ramps, stalls and monotonic ripple, gated",
        "set wr_vecnames",
    ]
    runs = stimuli()
    for stimulus in runs:
        if stimulus.gated:
            lines += _run(stimulus)
    lines += [
        "",
        "* The tolerance ramps keep the 100 ns slope only across the thresholds, because",
        "* a ripple of up to 1 GHz on whole ramps makes the deck several times slower.",
    ]
    for stimulus in runs:
        if not stimulus.gated:
            lines += _run(stimulus)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Switching levels of the shifter
# ---------------------------------------------------------------------------

def shifter_levels(up: Path, down: Path, vdd: float, vddh: float) -> tuple[float, float]:
    """A where Y crosses mid-rail on the sweep up and on the sweep down.

    Y must cross exactly once in each sweep, rising on the way up and
    falling on the way down.
    """
    if not vdd > 0 or not vddh > 0:
        raise GlitchError(f"VDD of {vdd} V, VDDH of {vddh} V")
    found = []
    for path, upward in ((up, True), (down, False)):
        waves = read_sweep(path, ["a", "y"])
        sweep = waves["a"]
        if (sweep[-1] > sweep[0]) != upward:
            raise GlitchError(f"{path} sweeps A {'down' if upward else 'up'}")
        if min(sweep) > 0.05 * vdd or max(sweep) < 0.95 * vdd:
            raise GlitchError(f"{path} sweeps A over {min(sweep):.3f} to {max(sweep):.3f} V, not rail to rail")
        edges = crossings(sweep, waves["y"], vddh / 2)
        if len(edges) != 1:
            raise GlitchError(f"{path}: Y of {SHIFTER} crosses mid-rail {len(edges)} times, not once")
        at, rising = edges[0]
        if rising != upward:
            raise GlitchError(f"{path}: Y of {SHIFTER} {'rises' if rising else 'falls'} "
                              f"as A {'rises' if upward else 'falls'}")
        found.append(at)
    return found[0], found[1]


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def stray_pulses(time, a, y, levels, vddh: float, inverting: bool = True) -> list[float]:
    """Times of the 50% crossings of Y that no crossing of A explains.

    For an inverting cell, Y falling is explained when A has risen through
    one of levels since the previous crossing of Y (or the start), and Y
    rising when A has fallen through one of them. A buffer takes the same
    sense as A.
    """
    inputs = sorted(event for level in levels for event in crossings(time, a, level))
    found = []
    risen = fallen = False
    position = 0
    for at, rising in crossings(time, y, vddh / 2):
        while position < len(inputs) and inputs[position][0] <= at:
            if inputs[position][1]:
                risen = True
            else:
                fallen = True
            position += 1
        explained = (fallen if rising else risen) if inverting else (risen if rising else fallen)
        if not explained:
            found.append(at)
        risen = fallen = False
    return found


@dataclass(frozen=True)
class Verdict:
    strays: list[float]
    first_ramp: int             # crossings of Y while A makes its first ramp
    second_ramp: int


def judge(stimulus: Stimulus, time, a, y, levels, vddh: float, cell: str = IST) -> Verdict:
    """Stray pulses and the crossings of Y on each ramp.

    A ramp that never switches Y fails, unless the stimulus lets that cell stay.
    """
    if time[-1] < stimulus.stop * (1 - 1e-6):
        raise GlitchError(f"{stimulus.name} ends at {time[-1] / NS:.4g} ns, "
                          f"before {stimulus.stop / NS:.4g} ns")
    inverting = cell == IST
    turn = stimulus.turn(cell)
    outputs = crossings(time, y, vddh / 2)
    halves = ([rising for at, rising in outputs if at <= turn],
              [rising for at, rising in outputs if at > turn])
    # an inverter's Y falls while A rises, a buffer's rises
    first = stimulus.rising_first(cell) != inverting
    for number, (senses, due) in enumerate(zip(halves, (first, not first)), start=1):
        if cell not in stimulus.idle and due not in senses:
            sense = "rises" if due else "falls"
            raise GlitchError(f"{stimulus.name}: Y of {cell} never {sense} on ramp {number} of A")
    return Verdict(stray_pulses(time, a, y, levels, vddh, inverting), len(halves[0]), len(halves[1]))


def read(path: Path, cell: str = IST) -> tuple[list[float], list[float], list[float]]:
    columns = read_columns(path)
    names = [f"v({net})" for net in NETS[cell]]
    for name in names:
        if name not in columns:
            raise GlitchError(f"{path} has no {name} column")
    return columns["time"], columns[names[0]], columns[names[1]]


# ---------------------------------------------------------------------------
# Ripple tolerance
# ---------------------------------------------------------------------------

def tolerance(passed: dict[float, bool]) -> tuple[float, bool]:
    """Largest amplitude below the first that fails, and whether none failed.

    passed maps each amplitude to whether Y crossed once per ramp in every
    phase. With no failure the largest amplitude tried is only a lower bound;
    a failure at the smallest gives 0.
    """
    if not passed:
        raise GlitchError("no ripple amplitude to judge")
    best = 0.0
    for amplitude in sorted(passed):
        if not passed[amplitude]:
            return best, False
        best = amplitude
    return best, True


def check_windows(low: float, high: float, vddh: float):
    """Every threshold, with the largest ripple about it, inside the slow part of its tolerance ramps."""
    for frequency, amplitudes in TOLERANCE.items():
        reach = half_window(frequency) - max(amplitudes) / 2000 / vddh
        for name, level, centre in (("Vth_L", low, RISING_CENTRE), ("Vth_H", high, FALLING_CENTRE)):
            if abs(level / vddh - centre) > reach:
                raise GlitchError(f"{name} of {level:.3f} V lies outside the slow part of the "
                                  f"{megahertz(frequency)} MHz tolerance ramps")


def check_shifter_windows(rise: float, fall: float, vdd: float):
    """Both levels of the shifter, with the largest ripple about them, inside its tolerance windows."""
    for frequency, amplitudes in TOLERANCE.items():
        reach = half_window(frequency) - max(amplitudes) * SHIFTER_RIPPLE / 2000 / vdd
        for name, level in (("rising level", rise), ("falling level", fall)):
            if abs(level / vdd - SHIFTER_CENTRE) > reach:
                raise GlitchError(f"{SHIFTER} {name} of {level:.3f} V lies outside the slow part of the "
                                  f"{megahertz(frequency)} MHz tolerance ramps")


# ---------------------------------------------------------------------------
# Post step
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    strays: list[str]
    tolerances: dict[str, dict[float, tuple[float, bool]]]     # by cell, then frequency
    shifter_levels: tuple[float, float]


def evaluate(folder: Path, vdd: float, vddh: float) -> Result:
    """Stray crossings over the gated transients, and the ripple tolerance of each cell at each frequency."""
    found = thresholds.find(folder / thresholds.SWEEP_FILES[0], folder / thresholds.SWEEP_FILES[1], vddh)
    check_windows(found.low, found.high, vddh)
    rise, fall = shifter_levels(folder / SHIFTER_SWEEP_FILES[0], folder / SHIFTER_SWEEP_FILES[1], vdd, vddh)
    check_shifter_windows(rise, fall, vdd)
    levels = {IST: (found.low, found.high), SHIFTER: (rise, fall)}

    strays = []
    passed = {cell: {frequency: {} for frequency in TOLERANCE} for cell in CELLS_JUDGED}
    for stimulus in stimuli():
        for cell in CELLS_JUDGED:
            verdict = judge(stimulus, *read(folder / stimulus.file, cell), levels[cell], vddh, cell)
            if stimulus.gated:
                strays += [f"{cell} {stimulus.name} at {at / NS:.3f} ns" for at in verdict.strays]
                continue
            once = verdict.first_ramp == 1 and verdict.second_ramp == 1
            table = passed[cell][stimulus.frequency]
            amplitude = stimulus.amplitude_mv(cell)
            table[amplitude] = table.get(amplitude, True) and once
    tolerances = {cell: {frequency: tolerance(table) for frequency, table in tables.items()}
                  for cell, tables in passed.items()}
    return Result(strays, tolerances, (rise, fall))


def report(result: Result) -> list[str]:
    lines = [f"glitches = {len(result.strays)}"]
    for cell, prefix in ((IST, "ripple_tolerance"), (SHIFTER, "shifter_ripple_tolerance")):
        for frequency, (amplitude, lower_bound) in result.tolerances[cell].items():
            lines.append(f"{prefix}_{megahertz(frequency)}mhz_mv = {amplitude:g}")
            lines.append(f"{prefix}_{megahertz(frequency)}mhz_lower_bound = {int(lower_bound)}")
    lines.append(f"shifter_rise_v = {result.shifter_levels[0]:.4f}")
    lines.append(f"shifter_fall_v = {result.shifter_levels[1]:.4f}")
    return lines


def supply(name: str) -> float:
    key = f"SIGNOFF_{name}"
    if key not in os.environ:
        raise GlitchError(f"{key} is not set")
    try:
        return float(os.environ[key])
    except ValueError:
        raise GlitchError(f"{key} of {os.environ[key]!r}") from None


def post() -> int:
    """signoff's post step of the ist_tran bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = evaluate(folder, supply("VDD"), supply("VDDH"))
    except (OSError, ValueError) as error:
        print(f"ist_tran: {error}", file=sys.stderr)
        return 1

    for stray in result.strays:
        print(f"ist_tran: stray crossing of Y in {stray}", file=sys.stderr)
    print("\n".join(report(result)))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m delis.analysis.glitch")
    parser.add_argument("mode", choices=["deck", "post"])
    parser.add_argument("--out", type=Path, default=DECK)
    args = parser.parse_args(argv)
    if args.mode == "deck":
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(deck())
        return 0
    return post()


if __name__ == "__main__":
    sys.exit(main())
