# ---------------------------------------------------------------------------
# test_input_range.py    Input range of the IST buffers in ls_up_ist_x1
# ---------------------------------------------------------------------------

import importlib.util
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from delis.analysis import input_range, limits
from delis.analysis.input_range import InputRangeError
from delis.analysis.measure import figures
from delis.analysis.thresholds import Thresholds
from delis.char import corners
from delis.char.simulate import run

ROOT = Path(__file__).resolve().parent.parent
ROW = "ist_input_range"
VDDH = 3.3
NS = 1e-9

# an ist_hv at typ, rounded
FOUND = Thresholds(0.88, 1.22, 1.90, 2.28)
LEVELS = {"c_low": 0.05, "c_high": 3.25, "floor_c": 0.10, "floor_d": 0.08}


def bar() -> float:
    low, _ = limits.bound(ROW)
    return low * 1e-3


def bench():
    spec = importlib.util.spec_from_file_location("ist_dc_bench", ROOT / "benches" / "ist_dc" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# Gaps
# ---------------------------------------------------------------------------

def test_levels_of_a_healthy_cell():
    found = input_range.find(LEVELS, FOUND)
    assert found.gaps == pytest.approx((0.83, 0.97, 1.12))
    assert found.margin == pytest.approx(0.83)


@pytest.mark.parametrize("level", ["c_low", "c_high", "floor_c", "floor_d"])
@pytest.mark.parametrize("offset_mv, passes", [(-0.1, False), (0.1, True)])
def test_each_gap_just_past_the_limit(level, offset_mv, passes):
    gap = bar() + offset_mv * 1e-3
    levels = dict(LEVELS)
    levels[level] = {
        "c_low":   FOUND.schmitt_low - gap,
        "c_high":  FOUND.schmitt_high + gap,
        "floor_c": FOUND.low - gap,
        "floor_d": FOUND.low - gap,
    }[level]
    margin_mv = input_range.find(levels, FOUND).margin * 1e3
    assert margin_mv == pytest.approx(bar() * 1e3 + offset_mv, abs=1e-6)
    assert limits.holds(margin_mv, ROW) == passes


@pytest.mark.parametrize("gaps", list(itertools.permutations([0.1, 0.3, 0.5])))
def test_least_gap_is_picked_wherever_it_stands(gaps):
    low, high, floor = gaps
    levels = {"c_low": FOUND.schmitt_low - low, "c_high": FOUND.schmitt_high + high,
              "floor_c": FOUND.low - floor, "floor_d": 0.0}
    found = input_range.find(levels, FOUND)
    assert found.gaps == pytest.approx(gaps)
    assert found.margin == pytest.approx(0.1)


@pytest.mark.parametrize("floors", [(0.30, 0.10), (0.10, 0.30)])
def test_higher_floor_of_c_and_d_is_taken(floors):
    levels = {**LEVELS, "floor_c": floors[0], "floor_d": floors[1]}
    assert input_range.find(levels, FOUND).floor == pytest.approx(FOUND.low - 0.30)


@pytest.mark.parametrize("level", ["c_low", "c_high", "floor_c", "floor_d"])
@pytest.mark.parametrize("value", [None, math.nan, "absent"])
def test_missing_level_fails(level, value):
    levels = dict(LEVELS)
    if value == "absent":
        del levels[level]
    else:
        levels[level] = value
    with pytest.raises(InputRangeError, match=level):
        input_range.find(levels, FOUND)


def test_nan_threshold_fails():
    with pytest.raises(InputRangeError, match="Vth_L"):
        input_range.find(LEVELS, Thresholds(0.88, math.nan, 1.90, 2.28))


# ---------------------------------------------------------------------------
# Levels within one bit
# ---------------------------------------------------------------------------

TIME = [k * 0.1 * NS for k in range(61)]
START, STOP = 0.5 * NS, 5.5 * NS


def ramp(first, last, settle_ns=2.0):
    """From first to last, straight from START over settle_ns, then flat."""
    return [first + (last - first) * min(max((t - START) / (settle_ns * NS), 0.0), 1.0) for t in TIME]


@pytest.mark.parametrize("order", [0, 1])
def test_swing_takes_the_worse_node_in_either_order(order):
    lows, highs = [0.2, 0.4], [3.0, 2.8]
    if order:
        lows, highs = lows[::-1], highs[::-1]
    after_rise = {"c": ramp(VDDH, lows[0]), "d": ramp(0.0, highs[0])}
    after_fall = {"c": ramp(0.0, highs[1]), "d": ramp(VDDH, lows[1])}
    low, high = input_range.swing(TIME, after_rise, after_fall, START, STOP, VDDH)
    assert (low, high) == pytest.approx((0.4, 2.8))


def test_slow_node_is_read_where_the_bit_ends():
    # C is five sixths of the way down its 6 ns fall when the bit ends
    after_rise = {"c": ramp(VDDH, 0.0, settle_ns=6.0), "d": ramp(0.0, VDDH)}
    after_fall = {"c": ramp(0.0, VDDH), "d": ramp(VDDH, 0.0)}
    low, _ = input_range.swing(TIME, after_rise, after_fall, START, STOP, VDDH)
    assert low == pytest.approx(VDDH / 6)


def test_shifter_in_its_false_state_fails():
    after_rise = {"c": ramp(0.0, 0.0), "d": ramp(VDDH, VDDH)}
    after_fall = {"c": ramp(0.0, VDDH), "d": ramp(VDDH, 0.0)}
    with pytest.raises(InputRangeError, match="C starts the bit after a rising A"):
        input_range.swing(TIME, after_rise, after_fall, START, STOP, VDDH)


def test_missing_waveform_fails():
    after_rise = {"c": ramp(VDDH, 0.0)}
    after_fall = {"c": ramp(0.0, VDDH), "d": ramp(VDDH, 0.0)}
    with pytest.raises(InputRangeError, match="no waveform of D"):
        input_range.swing(TIME, after_rise, after_fall, START, STOP, VDDH)


# ---------------------------------------------------------------------------
# Netlist with one pull-up held on
# ---------------------------------------------------------------------------

FLAT = """\
* shifter, flat
.subckt shifter A Y VDD VDDH VSS
X0 c vg e VDDH sg13_hv_pmos w=1u l=0.45u
X1 e vg VDDH VDDH sg13_hv_pmos
+ w=1u l=0.45u ng=1
X2 f vh VDDH VDDH sg13_hv_pmos w=1u l=0.45u
X3 e vg VDDH VSS sg13_hv_nmos w=1u l=0.45u
X4 VDDH vg f VDDH sg13_hv_pmos w=1u l=0.45u
.ends
.subckt other A VDDH VSS
X9 e vg VDDH VDDH sg13_hv_pmos w=1u l=0.45u
.ends other
"""


def test_pull_up_is_found_once_and_its_gate_tied():
    copy = input_range.held_on(FLAT, "shifter", "VG", ("E", "VDDH"), "shifter_on")
    lines = copy.splitlines()
    assert lines[0] == ".subckt shifter_on A Y VDD VDDH VSS"
    assert lines[-1] == ".ends shifter_on"
    assert "X1 e VSS VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1" in lines
    assert sum(" vg " in line for line in lines) == 3
    assert "X9" not in copy


def test_source_and_drain_may_be_swapped():
    copy = input_range.held_on(FLAT, "shifter", "VG", ("F", "VDDH"), "shifter_on")
    assert "X4 VDDH VSS f VDDH sg13_hv_pmos w=1u l=0.45u" in copy


def test_no_pull_up_fails():
    with pytest.raises(InputRangeError, match="holds 0 sg13_hv_pmos from F to VDDH with gate VG"):
        input_range.held_on(FLAT.replace("X4 VDDH vg f", "X4 VDDH vh f"), "shifter", "VG", ("F", "VDDH"), "on")


def test_two_pull_ups_fail():
    doubled = FLAT.replace("X2 f vh", "X2 e vg")
    with pytest.raises(InputRangeError, match="holds 2 sg13_hv_pmos from E to VDDH"):
        input_range.held_on(doubled, "shifter", "VG", ("E", "VDDH"), "on")


def test_missing_subcircuit_fails():
    with pytest.raises(InputRangeError, match="0 subcircuits ls_up_ist_x1"):
        input_range.held_on(FLAT, "ls_up_ist_x1", "VG", ("E", "VDDH"), "on")


def test_subcircuit_without_ends_fails():
    with pytest.raises(InputRangeError, match="no .ends"):
        input_range.held_on(FLAT.split(".ends")[0], "shifter", "VG", ("E", "VDDH"), "on")


# ---------------------------------------------------------------------------
# Floor of C in the schematic at typ, against a transient
# ---------------------------------------------------------------------------

# At typ the floor is near 75 mV, so a factor of 2 either way moves it by
# 37 mV or more.
FLOOR_TOLERANCE = 0.005


def held_transient(corner, folder: Path, module) -> float:
    """C late in a transient after A rises, with MP1's gate on a port of its own held at VSS."""
    text = (ROOT / "schematics" / "ls_up_ist_x1.spice").read_text()
    text, swapped = re.subn(r"^(XMP1\s+E\s+)VG\b", r"\1HOLD", text, flags=re.M)
    text, widened = re.subn(r"^(\.subckt ls_up_ist_x1 A Y VDD VDDH VSS)$", r"\1 HOLD", text, flags=re.M)
    assert swapped == widened == 1
    netlist = folder / "held.spice"
    folder.mkdir(parents=True)
    netlist.write_text(text)

    deck = "\n".join([
        "MP1 held low through A's rise",
        *module.prelude(corner),
        f".include {netlist}",
        f".include {ROOT / 'schematics' / 'ist_hv.spice'}",
        f"VVDD  vdd  0 {corner.vdd:g}",
        f"VVDDH vddh 0 {corner.vddh:g}",
        f"VA    a    0 PWL(0 0 0.1n 0 0.18n {corner.vdd:g})",
        "XDUT a y vdd vddh 0 0 ls_up_ist_x1",
        ".control",
        "tran 5p 1.2n 0 50p",
        "meas tran late avg v(xdut.c) from=1n to=1.2n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    return figures(run(folder / "run", deck))["late"]


def test_floor_meets_a_transient_with_mp1_held_on(tmp_path):
    module = bench()
    corner = corners.load()["typ"]
    schematics = ROOT / "schematics"
    with ThreadPoolExecutor(2) as pool:
        floors = pool.submit(module.floor_run, module.prelude(corner), schematics / "ls_up_ist_x1.spice",
                             schematics / "ist_hv.spice", corner.vdd, corner.vddh, tmp_path / "floors")
        late = pool.submit(held_transient, corner, tmp_path / "held", module)
        floor_c = floors.result()["floor_c"]
        assert floor_c == pytest.approx(late.result(), abs=FLOOR_TOLERANCE)

    # a floor near 0 V would hide a factor of 2
    assert floor_c > 2 * FLOOR_TOLERANCE


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def test_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "VDDH"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench().main([]) == 1
    assert capsys.readouterr().err.strip() == "ist_dc: SIGNOFF_DIR is not set"


def test_bench_without_the_cell_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    module = bench()
    monkeypatch.setattr(module, "threshold_run", lambda *args: FOUND)
    assert module.main([]) == 1
    assert "netlist missing" in capsys.readouterr().err
