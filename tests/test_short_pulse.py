# ---------------------------------------------------------------------------
# test_short_pulse.py    Judgement of the short-pulse sweep
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from delis.analysis import short_pulse
from delis.analysis.short_pulse import ShortPulseError
from delis.analysis.waveform import crossings
from delis.char.corners import Corner

NS = 1e-9
VDD = 1.2
VDDH = 3.3
WIDTH_PS = 100
STOP = short_pulse.stop_time(WIDTH_PS * 1e-3) * NS
QUIESCENT = {"quiescent_vdd_na": 0.3, "quiescent_vddh_na": 0.2, "quiescent_y_v": 0.0}


def waves(final_y=0.0, vdd_na=0.3, vddh_na=0.2, points=2001):
    """A run that rests low, with Y and both supply currents flat at the given values."""
    time = [STOP * k / (points - 1) for k in range(points)]
    return {
        "time": time,
        "v(a)": [0.0] * points,
        "v(y)": [final_y] * points,
        "i(vvdd)": [-vdd_na * 1e-9] * points,
        "i(vvddh)": [-vddh_na * 1e-9] * points,
    }


def judge(run, quiescent=QUIESCENT, polarity="high"):
    return short_pulse.judge(polarity, WIDTH_PS, run, quiescent, VDD, VDDH)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_good_run_passes():
    outcome = judge(waves())
    assert outcome.passed
    assert outcome.excess_na == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_final_y_just_either_side_of_the_level_limit(share, passed):
    outcome = judge(waves(final_y=share * VDDH))
    assert outcome.passed == passed
    if not passed:
        assert "Y settles at 0.333 V" in outcome.faults[0]


def test_y_left_high_after_a_low_pulse_is_judged_against_vddh():
    run = waves(final_y=VDDH * 0.905)
    run["v(a)"] = [VDD] * len(run["time"])
    quiescent = {**QUIESCENT, "quiescent_y_v": VDDH}
    assert judge(run, quiescent, polarity="low").passed
    run["v(y)"] = [VDDH * 0.895] * len(run["time"])
    assert not judge(run, quiescent, polarity="low").passed


@pytest.mark.parametrize("supply", ["vdd", "vddh"])
@pytest.mark.parametrize("excess, passed", [(99.0, True), (101.0, False), (-101.0, False)])
def test_settled_current_just_either_side_of_its_limit(supply, excess, passed):
    levels = {"vdd_na": 0.3, "vddh_na": 0.2}
    levels[f"{supply}_na"] += excess
    outcome = judge(waves(**levels))
    assert outcome.passed == passed
    if not passed:
        assert outcome.faults == (f"{supply.upper()} current settles {excess:+.1f} nA from its quiescent value",)


def test_operating_point_in_the_wrong_state_fails():
    outcome = judge(waves(), {**QUIESCENT, "quiescent_y_v": VDDH})
    assert not outcome.passed


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_current_column_fails():
    run = waves()
    del run["i(vvddh)"]
    with pytest.raises(ShortPulseError, match=r"no column i\(vvddh\)"):
        judge(run)


def test_missing_quiescent_figure_fails():
    quiescent = dict(QUIESCENT)
    del quiescent["quiescent_vdd_na"]
    with pytest.raises(ShortPulseError, match="quiescent_vdd_na"):
        judge(waves(), quiescent)


def test_run_cut_short_fails():
    run = waves()
    count = len(run["time"]) * 3 // 4
    run = {name: values[:count] for name, values in run.items()}
    with pytest.raises(ShortPulseError, match="not the window"):
        judge(run)


def test_input_left_high_fails():
    run = waves()
    run["v(a)"][-1] = VDD
    with pytest.raises(ShortPulseError, match="A ends at"):
        judge(run)


def write(path: Path, run: dict):
    names = list(run)
    rows = [" ".join(f"{run[name][k]:.10e}" for name in names) for k in range(len(run["time"]))]
    path.write_text("\n".join([" ".join(names)] + rows) + "\n")


LOG = "quiescent_vdd_na = 3.000000e-01\nquiescent_vddh_na = 2.000000e-01\nquiescent_y_v = 1.2e-08\n"


def test_run_folder_is_read_and_judged(tmp_path):
    write(tmp_path / "wave.txt", waves(points=101))
    assert short_pulse.evaluate_run(tmp_path, LOG, "high", WIDTH_PS, VDD, VDDH).passed


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ShortPulseError, match="missing"):
        short_pulse.evaluate_run(tmp_path, LOG, "high", WIDTH_PS, VDD, VDDH)


def test_garbled_waveform_fails(tmp_path):
    write(tmp_path / "wave.txt", waves(points=101))
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ShortPulseError, match="garbled"):
        short_pulse.evaluate_run(tmp_path, LOG, "high", WIDTH_PS, VDD, VDDH)


def test_log_without_the_operating_point_fails(tmp_path):
    write(tmp_path / "wave.txt", waves(points=101))
    with pytest.raises(ShortPulseError, match="operating point lacks"):
        short_pulse.evaluate_run(tmp_path, "Note: no op\n", "high", WIDTH_PS, VDD, VDDH)


# ---------------------------------------------------------------------------
# Settled current against a hand calculation
# ---------------------------------------------------------------------------

def test_average_of_a_current_that_swings_between_time_points():
    # 11 nA with 0.57 uA peak to peak swapping sign at each 10 ps point, so every
    # trapezoid over a pair of points holds exactly 11 nA
    step = 10e-12
    time = [k * step for k in range(1001)]
    current = [11e-9 + (0.285e-6 if k % 2 else -0.285e-6) for k in range(1001)]
    assert short_pulse.settled(time, current, time[-1]) == pytest.approx(11e-9, rel=1e-9)


def test_average_of_a_ramp_that_starts_inside_the_window():
    # 0 until 9.5 ns, then 200 nA per ns: over 9 ns to 10 ns the mean is
    # 0.5 * 0.5 ns * 100 nA / 1 ns = 25 nA
    time = [0.0, 9.5 * NS, 10 * NS]
    current = [0.0, 0.0, 100e-9]
    assert short_pulse.settled(time, current, 10 * NS) == pytest.approx(25e-9, rel=1e-12)


# ---------------------------------------------------------------------------
# Stimulus and deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.02, 0.05, 0.3, 2.0])
def test_pulse_width_at_mid_level(width):
    points = short_pulse.pulse(width, 0.0, VDD)
    time = [t for t, _ in points]
    assert time == sorted(time) and len(set(time)) == len(time)
    found = crossings(time, [v for _, v in points], VDD / 2)
    assert [rising for _, rising in found] == [True, False]
    assert found[1][0] - found[0][0] == pytest.approx(width)


def test_pulse_narrower_than_its_edge_is_a_runt():
    points = short_pulse.pulse(0.02, VDD, 0.0)
    assert min(v for _, v in points) == pytest.approx(VDD * 0.3)


def test_deck_starts_from_the_state_of_the_final_input_with_gear(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ls_up_ist_x1 A Y VDD VDDH VSS\n.ends\n")
    corner = Corner("typ", "tt", VDD, VDDH, 25)
    deck = short_pulse.deck(corner, netlist, "low", 20)
    assert "method=gear" in deck
    assert "v(xdut.c)=0 " in deck and "v(xdut.d)=3.3 " in deck
    assert deck.index("\nop\n") < deck.index("\ntran ")
    assert "VA    a    0 PWL(0n 1.2 " in deck


def test_unknown_polarity_fails():
    with pytest.raises(ShortPulseError):
        short_pulse.resting("both")
