# ---------------------------------------------------------------------------
# waveform.py    Crossings, slews and integrals of sampled waveforms
# ---------------------------------------------------------------------------

import math
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that can't be read or measured."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_wrdata(path, names: list[str]) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale.

    The first column is time, then one column per saved vector in the order
    of names.
    """
    data = _table(path, len(names) + 1)
    waves = {"time": data[0]}
    waves.update({name: column for name, column in zip(names, data[1:])})
    check(waves["time"], *[waves[name] for name in names])
    return waves


def read_sweep(path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a DC sweep written by wrdata with wr_singlescale, up or down.

    The first column is the swept source, and it must move one way only.
    """
    data = _table(path, len(names) + 1)
    sweep = data[0]
    steps = [b - a for a, b in zip(sweep, sweep[1:])]
    if len(sweep) < 3:
        raise WaveformError(f"sweep {path} has {len(sweep)} points")
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise WaveformError(f"sweep {path} does not move one way")
    if any(math.isnan(v) or math.isinf(v) for column in data for v in column):
        raise WaveformError(f"sweep {path} holds nan or inf")
    waves = {"sweep": sweep}
    waves.update({name: column for name, column in zip(names, data[1:])})
    return waves


def _table(path, columns: int) -> list[list[float]]:
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file missing: {path}")
    data: list[list[float]] = [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        for column, value in zip(data, values):
            column.append(value)
    return data


def read_columns(path) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform missing: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"waveform {path} holds fewer than two time points")

    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"waveform {path} has no usable header: {lines[0]!r}")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"waveform {path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise WaveformError(f"waveform {path} line {number} is garbled: {line!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise WaveformError(f"waveform {path} line {number} is not finite: {line!r}")
        for name, value in zip(names, values):
            columns[name].append(value)

    # ngspice may repeat a time point at a breakpoint
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"waveform {path}: time runs backwards")
    return columns


def check(time: list[float], *values: list[float]):
    if len(time) < 3:
        raise WaveformError(f"waveform has {len(time)} points")
    for column in values:
        if len(column) != len(time):
            raise WaveformError("waveform columns differ in length")
        if any(math.isnan(v) or math.isinf(v) for v in column):
            raise WaveformError("waveform holds nan or inf")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError("waveform time does not increase")


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def crossings(scale, values, level: float) -> list[tuple[float, bool]]:
    """Every crossing of level in the order of scale (time or a swept source), as (at, rising)."""
    found = []
    for k in range(1, len(scale)):
        before, after = values[k - 1], values[k]
        if (before < level) != (after < level):
            at = scale[k - 1] + (level - before) * (scale[k] - scale[k - 1]) / (after - before)
            found.append((at, after > before))
    return found


def crossing(time, values, level: float, rising: bool, start: float = -math.inf,
             stop: float = math.inf) -> float:
    """First time after start at which values cross level in the given sense."""
    for k in range(1, len(time)):
        if time[k] <= start or time[k - 1] > stop:
            continue
        before, after = values[k - 1], values[k]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            at = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
            if start <= at <= stop:
                return at
    sense = "rising" if rising else "falling"
    raise WaveformError(f"no {sense} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def transition(time, values, low: float, high: float, rising: bool, start: float = -math.inf,
               stop: float = math.inf) -> float:
    """Time between the low and high levels of one edge (rising: low first)."""
    if rising:
        first = crossing(time, values, low, True, start, stop)
        second = crossing(time, values, high, True, first, stop)
    else:
        first = crossing(time, values, high, False, start, stop)
        second = crossing(time, values, low, False, first, stop)
    return second - first


def _inside(time, at: float) -> float:
    """at, moved onto the waveform's ends where it misses them by rounding only."""
    slack = 1e-9 * (time[-1] - time[0])
    if at < time[0] - slack or at > time[-1] + slack:
        raise WaveformError(f"time {at:.4g} lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g})")
    return min(max(at, time[0]), time[-1])


def integral(time, values, start: float, stop: float) -> float:
    """Trapezoidal integral of values from start to stop, ends interpolated."""
    if stop <= start:
        raise WaveformError(f"empty integration window {start:.4g} to {stop:.4g}")
    start, stop = _inside(time, start), _inside(time, stop)
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def value_at(time, values, at: float) -> float:
    at = _inside(time, at)
    for k in range(1, len(time)):
        if time[k] >= at:
            if time[k] == time[k - 1]:
                return values[k]
            fraction = (at - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    return values[-1]
