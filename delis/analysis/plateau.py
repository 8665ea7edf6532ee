# ---------------------------------------------------------------------------
# plateau.py    Plateau of a waveform, DCVS balance point
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from typing import Callable, Sequence

LEAST_POINTS = 3


@dataclass(frozen=True)
class Plateau:
    level: float
    start: float
    end: float

    @property
    def duration(self) -> float:
        return self.end - self.start


# ---------------------------------------------------------------------------
# Plateau finder
# ---------------------------------------------------------------------------

def find_plateau(time: Sequence[float], volts: Sequence[float], slope_limit: float,
                 least_duration: float, window: tuple[float, float] | None = None) -> Plateau | None:
    """Longest stretch where |dv/dt| < slope_limit for least_duration or longer.

    The slope is taken between neighbouring samples, so the samples may be
    unevenly spaced. The level is the time-weighted mean over the stretch. Of
    two equally long stretches the earlier one is returned.
    """
    time, volts = _checked(time, volts)
    _check_limits(slope_limit, least_duration)
    stretch = _flat_stretch(time, volts, slope_limit, least_duration, _span(time, window))
    if stretch is None:
        return None
    return Plateau(_mean(time, volts, *stretch), time[stretch[0]], time[stretch[1]])


def _flat_stretch(time, volts, slope_limit, least_duration, span):
    """First and last sample of the longest flat stretch within span, or None."""
    first, last = span
    best = None
    for start, end in _runs([abs((volts[i + 1] - volts[i]) / (time[i + 1] - time[i])) < slope_limit
                             for i in range(first, last)]):
        # a run of flat intervals ends one sample after its last interval
        stretch = (first + start, first + end + 1)
        if best is None or _length(time, stretch) > _length(time, best):
            best = stretch
    if best is None or _length(time, best) < least_duration:
        return None
    return best


def _runs(flags):
    """First and last index of every run of true flags."""
    runs, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


def _length(time, stretch):
    return time[stretch[1]] - time[stretch[0]]


def _checked(time, volts):
    time, volts = [float(t) for t in time], [float(v) for v in volts]
    if len(time) != len(volts):
        raise ValueError(f"{len(time)} times against {len(volts)} values")
    if len(time) < LEAST_POINTS:
        raise ValueError(f"{len(time)} samples, at least {LEAST_POINTS} are needed")
    for name, values in (("time", time), ("value", volts)):
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a {name} sample is nan or infinite")
    for index in range(len(time) - 1):
        if time[index + 1] <= time[index]:
            raise ValueError(f"time does not increase after sample {index} ({time[index]:g})")
    return time, volts


def _check_limits(slope_limit, least_duration):
    if not (slope_limit > 0 and math.isfinite(slope_limit)):
        raise ValueError(f"slope limit must be a positive number, not {slope_limit}")
    if not (least_duration > 0 and math.isfinite(least_duration)):
        raise ValueError(f"least duration must be a positive number, not {least_duration}")


def _span(time, window):
    if window is None:
        return 0, len(time) - 1
    start, end = window
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise ValueError(f"window {window} is not an interval")
    inside = [index for index, value in enumerate(time) if start <= value <= end]
    if len(inside) < 2:
        raise ValueError(f"window {window} holds {len(inside)} samples, at least 2 are needed")
    return inside[0], inside[-1]


def _mean(time, volts, first, last):
    area = sum((volts[i] + volts[i + 1]) / 2 * (time[i + 1] - time[i]) for i in range(first, last))
    return area / (time[last] - time[first])


# ---------------------------------------------------------------------------
# Plateau of two nodes that meet
# ---------------------------------------------------------------------------

def _meeting(time, first, second, tolerance):
    if not (tolerance > 0 and math.isfinite(tolerance)):
        raise ValueError(f"tolerance must be a positive number, not {tolerance}")
    best = None
    for stretch in _runs(abs(a - b) <= tolerance for a, b in zip(first, second)):
        if best is None or _length(time, stretch) > _length(time, best):
            best = stretch
    return best


def common_plateau(time: Sequence[float], first: Sequence[float], second: Sequence[float],
                   slope_limit: float, least_duration: float, tolerance: float) -> Plateau | None:
    """Plateau that two nodes share while they lie within tolerance of each other.

    Each node must hold its own plateau inside the longest stretch where the
    two meet, and the common part of the two plateaus must last
    least_duration. The level is the mean of the two nodes over that part.
    """
    time, first = _checked(time, first)
    _, second = _checked(time, second)
    _check_limits(slope_limit, least_duration)
    window = _meeting(time, first, second, tolerance)
    if window is None or window[0] == window[1]:
        return None

    stretches = [_flat_stretch(time, wave, slope_limit, least_duration, window) for wave in (first, second)]
    if None in stretches:
        return None
    start = max(s[0] for s in stretches)
    end = min(s[1] for s in stretches)
    if end <= start or time[end] - time[start] < least_duration:
        return None
    middle = [(a + b) / 2 for a, b in zip(first, second)]
    return Plateau(_mean(time, middle, start, end), time[start], time[end])


# ---------------------------------------------------------------------------
# Balance point of the clamped DCVS pull-up, Eq. (4) and Eq. (6)
# ---------------------------------------------------------------------------

def balance_point(vddh: float, vthp: float, beta_ratio: float = 1.0, vgndh: float = 0.0,
                  vthp_clamp: float | None = None) -> float:
    """Level where E = F with MP1 to MP4 saturated.

    beta_ratio is beta(MP1) / beta(MP3), vthp the magnitude of the PMOS
    threshold. vthp_clamp, when given, is MP3's own threshold in place of
    vthp. With beta_ratio = 1 and one threshold this is Eq. (6),
    (VDDH + VGNDH) / 2, whatever vthp is.
    """
    if not (beta_ratio > 0 and math.isfinite(beta_ratio)):
        raise ValueError(f"beta ratio must be a positive number, not {beta_ratio}")
    ratio = math.sqrt(beta_ratio)
    clamp = vthp if vthp_clamp is None else vthp_clamp
    return (ratio * (vddh - vthp) + vgndh + clamp) / (1 + ratio)


def balance_point_with_body(vddh: float, vthp: float, beta_ratio: float,
                            clamp_threshold: Callable[[float], float], vgndh: float = 0.0,
                            steps: int = 50) -> float:
    """Balance point with MP3's threshold taken at its own source-bulk bias.

    MP3's source sits at the balance point and its well at VDDH, so
    clamp_threshold(VDDH - V) gives its threshold. The level is found by
    bisection between VGNDH and VDDH in a fixed number of steps.
    """
    def excess(level):
        return level - balance_point(vddh, vthp, beta_ratio, vgndh, clamp_threshold(vddh - level))

    low, high = vgndh, vddh
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"no balance point between {low} V and {high} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def interpolate(points: Sequence[tuple[float, float]], x: float) -> float:
    """Linear interpolation in a table of (x, y), ascending in x, never beyond it.

    An x within 1e-9 of the table's span from one end is taken as that end, so
    that a rounding error in VDDH - V does not fail at the edge of a table.
    """
    if len(points) < 2:
        raise ValueError("a table needs two points or more")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if not x1 > x0:
            raise ValueError(f"table not ascending at x = {x1:g}")
    low, high = points[0][0], points[-1][0]
    slack = 1e-9 * (high - low)
    if not low - slack <= x <= high + slack:
        raise ValueError(f"{x:g} lies outside the table ({low:g} to {high:g})")
    x = min(max(x, low), high)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
