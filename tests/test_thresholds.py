# ---------------------------------------------------------------------------
# test_thresholds.py    Threshold finder and hand calculation of ist_hv
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from delis.analysis import thresholds
from delis.analysis.thresholds import Device, ThresholdError, Thresholds
from delis.analysis.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
VDDH = 3.3
STEP = 0.01


CELL = (0.87, 1.22, 1.94, 2.32)


def limit(row: str) -> float:
    specs = tomllib.loads((ROOT / "signoff" / "delis.limits.toml").read_text())["spec"]
    return next(spec["min"] for spec in specs if spec["name"] == row)


# ---------------------------------------------------------------------------
# Sweeps of an ideal IST
# ---------------------------------------------------------------------------

def ideal(folder: Path, schmitt_low, low, high, schmitt_high, up_extra=()) -> tuple[Path, Path]:
    """Sweep files of a cell that switches sharply at the given inputs.

    Points 1 uV either side of each threshold put the interpolated crossing
    exactly on it. up_extra lists further inputs at which Y toggles on the
    way up.
    """
    edges = [schmitt_low, low, high, schmitt_high, *up_extra]
    coarse = {round(k * STEP, 6) for k in range(round(VDDH / STEP) + 1)}
    coarse = {a for a in coarse if all(abs(a - edge) > 1e-5 for edge in edges)}
    grid = sorted(coarse | {edge + side * 1e-6 for edge in edges for side in (-1, 1)})

    def level(flag):
        return VDDH if flag else 0.0

    up_lines, down_lines = [], []
    for a in grid:
        toggles = sum(1 for x in up_extra if a > x)
        y = (a < low) != (toggles % 2 == 1)
        up_lines.append(f"{a / VDDH:.9e} {a:.9e} {level(a < schmitt_high):.6e} {level(y):.6e}")
    for a in reversed(grid):
        down_lines.append(f"{a / VDDH:.9e} {a:.9e} {level(a < schmitt_low):.6e} {level(a < high):.6e}")
    up, down = folder / "up.txt", folder / "down.txt"
    up.write_text("\n".join(up_lines) + "\n")
    down.write_text("\n".join(down_lines) + "\n")
    return up, down


def test_four_thresholds_in_order(tmp_path):
    values = CELL
    found = thresholds.find(*ideal(tmp_path, *values), VDDH)
    assert [found.schmitt_low, found.low, found.high, found.schmitt_high] == pytest.approx(values, abs=1e-8)
    assert found.extra_crossings == 0
    assert found.margin == pytest.approx(values[1] - values[0], abs=1e-8)


@pytest.mark.parametrize("gap", [0, 1, 2])
@pytest.mark.parametrize("offset_mv, passes", [(-0.1, False), (0.1, True)])
def test_each_gap_just_past_the_limit(tmp_path, gap, offset_mv, passes):
    bar = limit("ist_order") * 1e-3
    values = [0.8, 1.3, 1.8, 2.3]
    # move the upper threshold of one gap so that gap sits 0.1 mV from the bar
    values[gap + 1] = values[gap] + bar + offset_mv * 1e-3
    for k in range(gap + 2, 4):
        values[k] = max(values[k], values[k - 1] + 0.3)
    found = thresholds.find(*ideal(tmp_path, *values), VDDH)
    assert found.margin * 1e3 == pytest.approx(limit("ist_order") + offset_mv, abs=1e-5)
    assert (found.margin * 1e3 >= limit("ist_order")) == passes


def test_least_gap_is_picked_wherever_it_stands():
    for gaps in ([0.1, 0.3, 0.5], [0.5, 0.3, 0.1], [0.3, 0.1, 0.5], [0.5, 0.1, 0.3]):
        low = 1.0 + gaps[0]
        found = Thresholds(1.0, low, low + gaps[1], low + gaps[1] + gaps[2])
        assert found.margin == pytest.approx(0.1)


def test_broken_order_gives_a_negative_margin(tmp_path):
    # Schmitt window inside the inverter's: S flips below Vth_H on the way up,
    # so Y rises again there and falls once more at Vth_H
    values = [1.35, 1.22, 1.94, 1.90]
    up, down = ideal(tmp_path, *values, up_extra=(values[3], values[2]))
    found = thresholds.find(up, down, VDDH)
    assert found.margin < 0
    assert found.extra_crossings == 2


def test_sweep_without_a_crossing_fails(tmp_path):
    up, down = ideal(tmp_path, *CELL)
    down.write_text("\n".join(line.rsplit(" ", 1)[0] + f" {VDDH:.6e}" for line in down.read_text().splitlines()))
    with pytest.raises(ThresholdError, match="Y on the way down never crosses"):
        thresholds.find(up, down, VDDH)


def test_sweeps_in_the_wrong_direction_fail(tmp_path):
    up, down = ideal(tmp_path, *CELL)
    with pytest.raises(ThresholdError, match="sweeps A down"):
        thresholds.find(down, up, VDDH)


def test_partial_sweep_fails(tmp_path):
    up, down = ideal(tmp_path, *CELL)
    lines = up.read_text().splitlines()
    up.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(ThresholdError, match="not rail to rail"):
        thresholds.find(up, down, VDDH)


def test_missing_file_fails(tmp_path):
    up, _ = ideal(tmp_path, *CELL)
    with pytest.raises(WaveformError, match="missing"):
        thresholds.find(up, tmp_path / "none.txt", VDDH)


def test_garbled_line_fails(tmp_path):
    up, down = ideal(tmp_path, *CELL)
    lines = down.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    down.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="unparsed line"):
        thresholds.find(up, down, VDDH)


def test_post_prints_the_margin(tmp_path, monkeypatch, capsys):
    ideal(tmp_path, *CELL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    assert thresholds.post() == 0
    assert "order_margin_mv = 350.00" in capsys.readouterr().out


def test_post_without_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    assert thresholds.post() == 1


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

def test_fit_recovers_an_alpha_power_device():
    vgs = [0.5 + 0.01 * k for k in range(281)]
    ids = [2e-5 * 2.2 * (v - 0.65) ** 1.4 for v in vgs]
    device = thresholds.fit_device(vgs, ids, 2.2, 0.8, 3.3)
    assert device.vth == pytest.approx(0.65, abs=0.002)
    assert device.alpha == pytest.approx(1.4, abs=0.01)
    assert device.k == pytest.approx(2e-5, rel=0.02)


def test_fit_without_points_fails():
    with pytest.raises(ThresholdError, match="usable points"):
        thresholds.fit_device([0.1, 0.2, 0.3], [1e-9, 2e-9, 3e-9], 1.0, 0.8, 3.3)


def test_square_law_gives_the_closed_forms():
    """With alpha = 2 the hand calculation is Eq. (9) and Eq. (10) as printed."""
    from delis.layout.devices import Size

    nmos, pmos = Device(0.6, 100e-6, 2.0), Device(0.7, 40e-6, 2.0)
    sizes = {name: Size("sg13_hv_nmos" if name.startswith("MN") else "sg13_hv_pmos", w, 0.5)
             for name, w in {"MP5": 1, "MP6": 4, "MN5": 1, "MN6": 2, "MP8": 1, "MN8": 0.5,
                             "MN10": 1.5, "MP10": 3}.items()}
    found = thresholds.by_hand(sizes, VDDH, nmos, pmos)
    assert found.schmitt_low == pytest.approx((VDDH - 0.7) / (1 + math.sqrt(4)))
    r = math.sqrt(1 / 2)
    assert found.schmitt_high == pytest.approx((VDDH + r * 0.6) / (1 + r))
    r = math.sqrt(100 * (1.5 + 0.5) / (40 * 1))
    assert found.low == pytest.approx((VDDH - 0.7 + r * 0.6) / (1 + r), abs=1e-9)
    r = math.sqrt(100 * 0.5 / (40 * (3 + 1)))
    assert found.high == pytest.approx((VDDH - 0.7 + r * 0.6) / (1 + r), abs=1e-9)


# ---------------------------------------------------------------------------
# Hand calculation against the schematic at typ
# ---------------------------------------------------------------------------

# Eq. (9) and Eq. (10) land within 45 mV of the simulated thresholds at typ,
# and any one width of the equations off by a factor of 2 takes some
# threshold 70 mV or more away. MN9 and MP9 are not in the equations.
HAND_TOLERANCE = 0.060


def bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("ist_dc_run", ROOT / "benches" / "ist_dc" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def as_list(found: Thresholds) -> list[float]:
    return [found.schmitt_low, found.low, found.high, found.schmitt_high]


@pytest.fixture(scope="module")
def typ_runs(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor

    from delis.char import corners

    runner = bench()
    corner = corners.load()["typ"]
    folder = tmp_path_factory.mktemp("ist_dc")
    with ThreadPoolExecutor(2) as pool:
        simulated = pool.submit(runner.measured, corner, ROOT / "schematics" / "ist_hv.spice", folder / "cell")
        fitted = pool.submit(runner.devices, corner, folder / "devices")
        return corner, simulated.result(), fitted.result()


def worst_difference(first: Thresholds, second: Thresholds) -> float:
    return max(abs(a - b) for a, b in zip(as_list(first), as_list(second)))


def test_hand_calculation_meets_the_schematic(typ_runs):
    from delis.cells.ist import SIZES

    corner, simulated, (nmos, pmos) = typ_runs
    hand = thresholds.by_hand(SIZES, corner.vddh, nmos, pmos)
    assert worst_difference(hand, simulated) <= HAND_TOLERANCE


@pytest.mark.parametrize("device", ["MP5", "MP6", "MN5", "MN6", "MP8", "MN8", "MN10", "MP10"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_width_off_by_two_is_caught(typ_runs, device, factor):
    from dataclasses import replace

    from delis.cells.ist import SIZES

    corner, simulated, (nmos, pmos) = typ_runs
    sizes = dict(SIZES)
    sizes[device] = replace(SIZES[device], w=SIZES[device].w * factor)
    hand = thresholds.by_hand(sizes, corner.vddh, nmos, pmos)
    assert worst_difference(hand, simulated) > HAND_TOLERANCE


def test_swapped_thresholds_are_caught(typ_runs):
    from delis.cells.ist import SIZES

    corner, simulated, (nmos, pmos) = typ_runs
    hand = thresholds.by_hand(SIZES, corner.vddh, nmos, pmos)
    swapped = Thresholds(hand.schmitt_low, hand.high, hand.low, hand.schmitt_high)
    assert worst_difference(swapped, simulated) > HAND_TOLERANCE
    swapped = Thresholds(hand.schmitt_high, hand.low, hand.high, hand.schmitt_low)
    assert worst_difference(swapped, simulated) > HAND_TOLERANCE


def test_check_without_a_netlist_fails(tmp_path, capsys):
    assert bench().main(["--netlist", str(tmp_path / "none.spice"), "--corner", "typ", "--check", "ist_order",
                         "--runs", str(tmp_path)]) == 1
    assert "netlist missing" in capsys.readouterr().err


def test_check_against_an_unknown_row_fails(tmp_path, capsys):
    assert bench().main(["--corner", "typ", "--check", "no_such_row", "--runs", str(tmp_path)]) == 1
    assert "no_such_row" in capsys.readouterr().err


def test_check_of_a_broken_order_fails(tmp_path, monkeypatch, capsys):
    runner = bench()
    broken = Thresholds(1.35, 1.22, 1.94, 1.90)
    monkeypatch.setattr(runner, "measured", lambda corner, netlist, folder: broken)
    assert runner.main(["--netlist", __file__, "--corner", "typ", "--check", "ist_order",
                        "--runs", str(tmp_path)]) == 1
    assert "misses row ist_order" in capsys.readouterr().out
