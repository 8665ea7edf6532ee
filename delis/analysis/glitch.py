# ---------------------------------------------------------------------------
# glitch.py    Stray output pulses and ripple tolerance of ist_hv
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from delis.analysis import thresholds
from delis.analysis.thresholds import crossings
from delis.analysis.waveform import read_columns

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "ist_tran" / "ist_tran.sp"
SWEEPS = ROOT / "benches" / "ist_dc" / "ist_dc.sp"
NS = 1e-9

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
RISING_CENTRE  = 0.38       # Vth_L / VDDH at typ and slow
FALLING_CENTRE = 0.59       # Vth_H / VDDH at typ and slow
WINDOW         = 0.05       # share of VDDH each side of a centre, plus one ripple period


class GlitchError(ValueError):
    """A transient that can't be judged."""


@dataclass(frozen=True)
class Stimulus:
    """A as (time, share of VDDH) corners plus a sine ripple."""

    name: str
    points: tuple[tuple[float, float], ...]
    step: float
    ripple: float = 0.0         # V peak to peak
    frequency: float = 0.0
    phase: float = 0.0          # degrees at t = 0
    gated: bool = True

    @property
    def stop(self) -> float:
        return self.points[-1][0]

    @property
    def rising_first(self) -> bool:
        return self.points[0][1] < 0.5

    @property
    def turn(self) -> float:
        """Middle of the hold at the far end, where the first ramp gives way to the second."""
        shares = [share for _, share in self.points]
        far = max(shares) if self.rising_first else min(shares)
        times = [time for time, share in self.points if share == far]
        return (times[0] + times[-1]) / 2

    @property
    def file(self) -> str:
        return f"{self.name}.txt"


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


def stall(name: str, start: float, stop: float) -> Stimulus:
    """A ramp at the 10 ns slope that stops short of mid-rail and turns back."""
    edge = abs(stop - start) * 10 * NS
    points = _pwl(start, [(edge, stop), (HOLD, stop), (edge, start), (HOLD, start)])
    return Stimulus(name, points, 0.2 * NS)


def half_window(frequency: float) -> float:
    return WINDOW + 1 / frequency / FULL_RAMP


def window_ramp(frequency: float, amplitude_mv: float, phase: float) -> Stimulus:
    """The slope of a 100 ns ramp across each threshold, fast elsewhere, ending after the fall."""
    half = half_window(frequency)
    slow = 2 * half * FULL_RAMP
    points = _pwl(0.0, [(FAST, RISING_CENTRE - half), (slow, RISING_CENTRE + half), (FAST, 1.0),
                        (FAST, 1.0), (FAST, FALLING_CENTRE + half), (slow, FALLING_CENTRE - half)])
    name = f"tolerance_{megahertz(frequency)}mhz_{amplitude_mv:g}mv_p{phase:g}"
    return Stimulus(name, points, 1 / frequency / 8, amplitude_mv / 1000, frequency, phase, gated=False)


def megahertz(frequency: float) -> str:
    return f"{frequency / 1e6:g}"


def stimuli() -> list[Stimulus]:
    found = [
        ramp("ramp_1n", 1 * NS, 0.05 * NS),
        ramp("ramp_10n", 10 * NS, 0.2 * NS),
        ramp("ramp_100n", 100 * NS, 2 * NS),
        stall("stall_rise", 0.0, 0.45),
        stall("stall_fall", 1.0, 0.55),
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
    return [
        "",
        f"* {stimulus.name}",
        f"alter @vshare[pwl] = [ {_numbers(value for point in stimulus.points for value in point)} ]",
        f"alter @vripple[sin] = [ {_numbers(ripple)} ]",
        f"tran {stimulus.step:.6g} {stimulus.stop:.6g}",
        f"wrdata {stimulus.file} v(a) v(y)",
        "destroy all",
    ]


def sweeps() -> list[str]:
    """The DC sweep and wrdata lines of the ist_dc deck, so both benches find the same thresholds."""
    text = SWEEPS.read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(("dc ", "wrdata "))]
    if len(lines) != 4:
        raise GlitchError(f"{SWEEPS} holds {len(lines)} dc and wrdata lines, not 4")
    return lines


def deck() -> str:
    lines = [
        "delis ist_tran stray pulses and ripple tolerance of ist_hv",
        "* " + "-" * 75,
        "* ist_tran.sp    Transient glitch bench of ist_hv",
        "* " + "-" * 75,
        "* Generated by python -m delis.analysis.glitch deck; do not edit.",
        "",
        "* A is a share of VDDH plus a ripple, so .control sets every stimulus without {vddh}",
        "VVDDH   vddh   0 {vddh}",
        "VSHARE  share  0 DC 0 PWL(0 0 1n 0)",
        "VRIPPLE ripple 0 DC 0 SIN(0 0 1meg 0 0 0)",
        "BA      a      0 V = {vddh} * v(share) + v(ripple)",
        "XDUT    a y vddh 0 ist_hv",
        "",
        "* Without this hint every operating point falls back to gmin stepping, which",
        "* takes a quarter of each transient.",
        ".nodeset v(y)={vddh} v(xdut.s)={vddh}",
        "",
        ".control",
        "set wr_singlescale",
        "",
        "* thresholds, the sweeps of ist_dc",
        *sweeps(),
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
# Detector
# ---------------------------------------------------------------------------

def stray_pulses(time, a, y, levels, vddh: float) -> list[float]:
    """Times of the 50% crossings of Y that no crossing of A explains.

    Y falling is explained when A has risen through one of levels since the
    previous crossing of Y (or the start), and Y rising when A has fallen
    through one of them.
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
        if not (fallen if rising else risen):
            found.append(at)
        risen = fallen = False
    return found


@dataclass(frozen=True)
class Verdict:
    strays: list[float]
    first_ramp: int             # crossings of Y while A makes its first ramp
    second_ramp: int


def judge(stimulus: Stimulus, time, a, y, levels, vddh: float) -> Verdict:
    """Stray pulses and the crossings of Y on each ramp. A ramp that never switches Y fails."""
    if time[-1] < stimulus.stop * (1 - 1e-6):
        raise GlitchError(f"{stimulus.name} ends at {time[-1] / NS:.4g} ns, "
                          f"before {stimulus.stop / NS:.4g} ns")
    outputs = crossings(time, y, vddh / 2)
    halves = ([rising for at, rising in outputs if at <= stimulus.turn],
              [rising for at, rising in outputs if at > stimulus.turn])
    # Y falls while A rises and rises while A falls
    dues = (not stimulus.rising_first, stimulus.rising_first)
    for number, (senses, due) in enumerate(zip(halves, dues), start=1):
        if due not in senses:
            sense = "rises" if due else "falls"
            raise GlitchError(f"{stimulus.name}: Y never {sense} on ramp {number} of A")
    return Verdict(stray_pulses(time, a, y, levels, vddh), len(halves[0]), len(halves[1]))


def read(path: Path) -> tuple[list[float], list[float], list[float]]:
    columns = read_columns(path)
    for name in ("v(a)", "v(y)"):
        if name not in columns:
            raise GlitchError(f"{path} has no {name} column")
    return columns["time"], columns["v(a)"], columns["v(y)"]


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


# ---------------------------------------------------------------------------
# Post step
# ---------------------------------------------------------------------------

def evaluate(folder: Path, vddh: float) -> tuple[list[str], dict[float, tuple[float, bool]]]:
    """Stray crossings over the gated transients, and the ripple tolerance at each frequency."""
    found = thresholds.find(folder / thresholds.SWEEP_FILES[0], folder / thresholds.SWEEP_FILES[1], vddh)
    check_windows(found.low, found.high, vddh)
    levels = (found.low, found.high)

    strays = []
    passed: dict[float, dict[float, bool]] = {frequency: {} for frequency in TOLERANCE}
    for stimulus in stimuli():
        verdict = judge(stimulus, *read(folder / stimulus.file), levels, vddh)
        if stimulus.gated:
            strays += [f"{stimulus.name} at {at / NS:.3f} ns" for at in verdict.strays]
            continue
        amplitude = round(stimulus.ripple * 1000, 6)
        once = verdict.first_ramp == 1 and verdict.second_ramp == 1
        table = passed[stimulus.frequency]
        table[amplitude] = table.get(amplitude, True) and once
    return strays, {frequency: tolerance(table) for frequency, table in passed.items()}


def post() -> int:
    """signoff's post step of the ist_tran bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddh = float(os.environ["SIGNOFF_VDDH"])
    except KeyError:
        print("ist_tran: SIGNOFF_VDDH is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"ist_tran: SIGNOFF_VDDH of {os.environ['SIGNOFF_VDDH']!r}", file=sys.stderr)
        return 1
    try:
        strays, tolerances = evaluate(folder, vddh)
    except (OSError, ValueError) as error:
        print(f"ist_tran: {error}", file=sys.stderr)
        return 1

    for stray in strays:
        print(f"ist_tran: stray crossing of Y in {stray}", file=sys.stderr)
    print(f"glitches = {len(strays)}")
    for frequency, (amplitude, lower_bound) in tolerances.items():
        print(f"ripple_tolerance_{megahertz(frequency)}mhz_mv = {amplitude:g}")
        print(f"ripple_tolerance_{megahertz(frequency)}mhz_lower_bound = {int(lower_bound)}")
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
