# ---------------------------------------------------------------------------
# thresholds.py    Switching thresholds of ist_hv, measured and by hand
# ---------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from delis.analysis.waveform import WaveformError, crossings, read_sweep

SWEEP_FILES = ("up.txt", "down.txt")     # written by the ist_dc and ist_tran decks
COLUMNS = ["a", "s", "y"]


class ThresholdError(ValueError):
    """A sweep that gives no threshold."""


@dataclass(frozen=True)
class Thresholds:
    """Condition (11) of the inverse-Schmitt-trigger paper holds when these rise in this order."""

    schmitt_low: float      # Vth_ST_L
    low: float              # Vth_L
    high: float             # Vth_H
    schmitt_high: float     # Vth_ST_H
    extra_crossings: int = 0

    @property
    def gaps(self) -> tuple[float, float, float]:
        return (self.low - self.schmitt_low, self.high - self.low, self.schmitt_high - self.high)

    @property
    def margin(self) -> float:
        """Least gap of condition (11); negative where the order breaks."""
        return min(self.gaps)


# ---------------------------------------------------------------------------
# Measured: DC sweeps of A up and down
# ---------------------------------------------------------------------------

def _first_fall_or_rise(sweep, values, level, rising: bool, what: str) -> tuple[float, int]:
    found = crossings(sweep, values, level)
    if not found:
        raise ThresholdError(f"{what} never crosses {level:.3f} V")
    at, sense = found[0]
    if sense != rising:
        raise ThresholdError(f"{what} first crosses {level:.3f} V {'rising' if sense else 'falling'}")
    return at, len(found) - 1


def find(up: Path, down: Path, vddh: float) -> Thresholds:
    """The four thresholds from a sweep of A up and one down.

    On the way up S and Y start high, Y falls at Vth_L and S at Vth_ST_H; on
    the way down they rise at Vth_H and Vth_ST_L. A cell that breaks the order
    switches Y more than once in a sweep. The first crossing still gives a
    negative gap then, and the others are counted.
    """
    if not vddh > 0:
        raise ThresholdError(f"VDDH of {vddh} V")
    rising = read_sweep(up, COLUMNS)
    falling = read_sweep(down, COLUMNS)
    for waves, name, upward in ((rising, up, True), (falling, down, False)):
        sweep = waves["a"]
        steps = [b - a for a, b in zip(sweep, sweep[1:])]
        if not all(step > 0 for step in steps) and not all(step < 0 for step in steps):
            raise ThresholdError(f"{name}: A does not move one way")
        if (sweep[-1] > sweep[0]) != upward:
            raise ThresholdError(f"{name} sweeps A {'down' if upward else 'up'}")
        if min(sweep) > 0.05 * vddh or max(sweep) < 0.95 * vddh:
            raise ThresholdError(f"{name} sweeps A over {min(sweep):.3f} to {max(sweep):.3f} V, not rail to rail")

    half = vddh / 2
    schmitt_high, extra_s_up = _first_fall_or_rise(rising["a"], rising["s"], half, False, "S on the way up")
    low, extra_y_up = _first_fall_or_rise(rising["a"], rising["y"], half, False, "Y on the way up")
    schmitt_low, extra_s_down = _first_fall_or_rise(falling["a"], falling["s"], half, True, "S on the way down")
    high, extra_y_down = _first_fall_or_rise(falling["a"], falling["y"], half, True, "Y on the way down")
    return Thresholds(schmitt_low, low, high, schmitt_high,
                      extra_s_up + extra_y_up + extra_s_down + extra_y_down)


def post() -> int:
    """signoff's post step of the ist_dc bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddh = float(os.environ["SIGNOFF_VDDH"])
        found = find(folder / SWEEP_FILES[0], folder / SWEEP_FILES[1], vddh)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"ist_dc: {error}", file=sys.stderr)
        return 1
    print(f"vth_st_l_v = {found.schmitt_low:.4f}")
    print(f"vth_l_v = {found.low:.4f}")
    print(f"vth_h_v = {found.high:.4f}")
    print(f"vth_st_h_v = {found.schmitt_high:.4f}")
    print(f"extra_crossings = {found.extra_crossings}")
    print(f"order_margin_mv = {found.margin * 1e3:.2f}")
    return 0


# ---------------------------------------------------------------------------
# By hand: Eq. (9) and Eq. (10) with alpha-power devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """I = k (W/L) (Vgs - vth)^alpha in saturation, fitted at |Vds| = VDDH/2."""

    vth: float
    k: float
    alpha: float

    def current(self, ratio: float, overdrive_gate: float) -> float:
        return self.k * ratio * max(overdrive_gate - self.vth, 0.0) ** self.alpha


def fit_device(vgs: list[float], ids: list[float], ratio: float, lowest: float, highest: float) -> Device:
    """Alpha-power fit of a gate sweep between lowest and highest Vgs.

    The threshold is searched on a 1 mV grid below lowest, and k and alpha
    follow from a straight line through log I against log (Vgs - vth).
    """
    points = [(v, abs(i)) for v, i in zip(vgs, ids) if lowest <= v <= highest]
    if len(points) < 5 or any(i <= 0 for _, i in points):
        raise ThresholdError(f"{len(points)} usable points between {lowest} and {highest} V")
    best = None
    for step in range(100, int(lowest * 1000)):
        vth = step / 1000
        xs = [math.log(v - vth) for v, _ in points]
        ys = [math.log(i) for _, i in points]
        slope, offset = _line(xs, ys)
        error = sum((y - slope * x - offset) ** 2 for x, y in zip(xs, ys))
        if best is None or error < best[0]:
            best = (error, vth, math.exp(offset) / ratio, slope)
    if best is None:
        raise ThresholdError(f"no threshold below {lowest} V to search")
    return Device(best[1], best[2], best[3])


def _line(xs, ys) -> tuple[float, float]:
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def balance(pull_down, pull_up, vddh: float) -> float:
    """Input at which pull_down(v) equals pull_up(v), by bisection."""
    low, high = 0.0, vddh
    if pull_down(high) - pull_up(high) <= 0 or pull_down(low) - pull_up(low) >= 0:
        raise ThresholdError("the two sides never balance between the rails")
    for _ in range(60):
        middle = (low + high) / 2
        if pull_down(middle) > pull_up(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def by_hand(sizes: dict, vddh: float, nmos: Device, pmos: Device) -> Thresholds:
    """Eq. (9) and Eq. (10) with the fitted devices.

    Eq. (9) keeps its closed form with 1/alpha in place of the square root.
    In Eq. (10) the narrow device of the other side conducts too (MN8 beside
    MN10 at Vth_L, MP8 beside MP10 at Vth_H), so it joins that side. The
    switches MN9 and MP9 are taken as closed, as in the paper.
    """
    ratio = {name: size.w / size.l for name, size in sizes.items()}
    vtp, vtn = pmos.vth, nmos.vth

    schmitt_low = (vddh - vtp) / (1 + (ratio["MP6"] / ratio["MP5"]) ** (1 / pmos.alpha))
    r = (ratio["MN5"] / ratio["MN6"]) ** (1 / nmos.alpha)
    schmitt_high = (vddh + r * vtn) / (1 + r)

    def inverter(n_ratio, p_ratio):
        return balance(lambda v: nmos.current(n_ratio, v), lambda v: pmos.current(p_ratio, vddh - v), vddh)

    low = inverter(ratio["MN10"] + ratio["MN8"], ratio["MP8"])
    high = inverter(ratio["MN8"], ratio["MP10"] + ratio["MP8"])
    return Thresholds(schmitt_low, low, high, schmitt_high)


if __name__ == "__main__":
    sys.exit(post())
