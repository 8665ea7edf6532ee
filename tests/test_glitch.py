# ---------------------------------------------------------------------------
# test_glitch.py    Stray pulse detector and ripple tolerance, both cells
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from delis.analysis import glitch
from delis.analysis.glitch import GlitchError
from delis.analysis.waveform import crossings
from delis.analysis.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "glitch"
NS = 1e-9
VDD = 1.2
VDDH = 3.3

# an ist_hv at typ, rounded
SCHMITT_LOW  = 0.87
LOW          = 1.22
HIGH         = 1.94
SCHMITT_HIGH = 2.32
LEVELS       = (LOW, HIGH)

# a shifter with 20 mV of hysteresis on A
SHIFTER_RISE   = 0.64
SHIFTER_FALL   = 0.62
SHIFTER_LEVELS = (SHIFTER_RISE, SHIFTER_FALL)

# switching point of the recorded inverter, from the DC sweep in its header
INVERTER_SWITCHING = 1.4947


def pwl(points, time):
    """Values at each time of a waveform through (ns, V) corners."""
    values = []
    for t in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 * NS <= t <= t1 * NS:
                values.append(v0 + (v1 - v0) * (t - t0 * NS) / ((t1 - t0) * NS))
                break
        else:
            values.append(points[-1][1])
    return values


def wave(a_points, y_points, step=0.05 * NS):
    end = a_points[-1][0] * NS
    time = [k * step for k in range(round(end / step) + 1)]
    return time, pwl(a_points, time), pwl(y_points, time)


def case(name):
    lines = [line for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    assert lines[0].split() == ["time", "a", "y"]
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


# A up over 10 ns, held and down over 10 ns. It crosses LOW at 3.70 ns and HIGH at 5.88 ns
# on the way up, HIGH at 24.12 ns and LOW at 26.30 ns on the way down.
RAMP = [(0, 0), (10, VDDH), (20, VDDH), (30, 0), (40, 0)]


def output(*moves):
    """Y from VDDH through (start ns, level) steps of 0.5 ns."""
    points = [(0, VDDH)]
    for start, level in moves:
        points += [(start, points[-1][1]), (start + 0.5, level)]
    return points + [(40, points[-1][1])]


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def test_clean_ramp_has_no_stray_pulse():
    time, a, y = wave(RAMP, output((4, 0), (24, VDDH)))
    assert glitch.stray_pulses(time, a, y, LEVELS, VDDH) == []


def test_output_that_switches_before_the_input_is_one_stray_pulse():
    time, a, y = wave(RAMP, output((2, 0), (24, VDDH)))
    assert glitch.stray_pulses(time, a, y, LEVELS, VDDH) == [pytest.approx(2.25 * NS)]


def test_ringing_while_the_input_holds_is_several_stray_pulses():
    time, a, y = wave(RAMP, output((4, 0), (12, VDDH), (13, 0), (14, VDDH), (15, 0), (24, VDDH)))
    found = glitch.stray_pulses(time, a, y, LEVELS, VDDH)
    assert found == [pytest.approx(t * NS) for t in (12.25, 13.25, 14.25, 15.25)]


@pytest.mark.parametrize("peak, count", [(1.64, 0), (1.66, 2)])
def test_bounce_just_short_of_and_just_past_mid_rail(peak, count):
    time, a, y = wave(RAMP, output((4, 0), (12, peak), (13, 0), (24, VDDH)))
    assert len(glitch.stray_pulses(time, a, y, LEVELS, VDDH)) == count


def test_rising_output_needs_a_falling_input():
    # A falls from VDDH, Y rises at HIGH, then Y falls back while A keeps falling
    a_points = [(0, VDDH), (10, 0), (20, 0)]
    time, a, y = wave(a_points, [(0, 0), (4, 0), (4.5, VDDH), (7, VDDH), (7.5, 0), (20, 0)])
    assert glitch.stray_pulses(time, a, y, LEVELS, VDDH) == [pytest.approx(7.25 * NS)]


def test_buffer_output_is_explained_by_an_input_of_the_same_sense():
    a_points = [(0, 0), (10, VDD), (20, VDD), (30, 0), (40, 0)]
    y_points = [(0, 0), (6, 0), (6.5, VDDH), (26, VDDH), (26.5, 0), (40, 0)]
    time, a, y = wave(a_points, y_points)
    assert glitch.stray_pulses(time, a, y, SHIFTER_LEVELS, VDDH, inverting=False) == []
    # the same waveform read as an inverter's has both crossings unexplained
    assert len(glitch.stray_pulses(time, a, y, SHIFTER_LEVELS, VDDH)) == 2


def test_buffer_bounce_while_its_input_holds_is_a_stray_pulse():
    a_points = [(0, 0), (10, VDD), (20, VDD), (30, 0), (40, 0)]
    y_points = [(0, 0), (6, 0), (6.5, VDDH), (12, VDDH), (12.5, 0), (13, VDDH), (26, VDDH), (26.5, 0), (40, 0)]
    time, a, y = wave(a_points, y_points)
    found = glitch.stray_pulses(time, a, y, SHIFTER_LEVELS, VDDH, inverting=False)
    assert found == [pytest.approx(12.25 * NS), pytest.approx(12.75 * NS)]


def test_stopped_ramp_switches_at_the_low_threshold_without_a_stray_pulse():
    # A stops at 45% of VDDH, above LOW and below mid-rail, and turns back
    stop = 0.45 * VDDH
    a_points = [(0, 0), (1, 0), (5.5, stop), (15.5, stop), (20, 0), (30, 0)]
    y_points = [(0, VDDH), (4.8, VDDH), (5.3, 0), (16.4, 0), (16.9, VDDH), (30, VDDH)]
    time, a, y = wave(a_points, y_points)
    assert glitch.stray_pulses(time, a, y, LEVELS, VDDH) == []
    # a plain 50% rule fails this good cell twice
    assert len(glitch.stray_pulses(time, a, y, (VDDH / 2,), VDDH)) == 2


def test_recorded_inverter_explained_by_its_own_switching_point():
    time, a, y = case("inverter_ripple.txt")
    # the ripple turns A back across the switching point, so Y crosses three times per ramp
    assert [rising for _, rising in crossings(time, y, VDDH / 2)] == [False, True, False, True, False, True]
    levels = (INVERTER_SWITCHING, INVERTER_SWITCHING)
    assert glitch.stray_pulses(time, a, y, levels, VDDH) == []


@pytest.mark.parametrize("levels", [(1.0, 2.0), (2.0, 1.0)])
def test_recorded_inverter_judged_with_thresholds_away_from_its_switching_point(levels):
    time, a, y = case("inverter_ripple.txt")
    # A crosses 1.0 V and 2.0 V once per ramp, so only the first of the three crossings
    # of Y on each ramp is explained
    found = glitch.stray_pulses(time, a, y, levels, VDDH)
    assert [round(at / NS, 2) for at in found] == [9.62, 11.67, 37.49, 38.93]


# ---------------------------------------------------------------------------
# Judging one transient
# ---------------------------------------------------------------------------

STALL = glitch.stall("stall_rise", 0.0, 0.45)
STALL_A = [(0, 0), (1, 0), (5.5, 0.45 * VDDH), (15.5, 0.45 * VDDH), (20, 0), (30, 0)]


def test_stall_stimulus_is_judged_by_ramp():
    time, a, y = wave(STALL_A, [(0, VDDH), (4.8, VDDH), (5.3, 0), (16.4, 0), (16.9, VDDH), (30, VDDH)])
    verdict = glitch.judge(STALL, time, a, y, LEVELS, VDDH)
    assert (verdict.strays, verdict.first_ramp, verdict.second_ramp) == ([], 1, 1)


def test_stall_may_leave_the_shifter_where_it_is():
    a = [share * VDD / VDDH for share in pwl(STALL_A, [k * 0.05 * NS for k in range(601)])]
    time = [k * 0.05 * NS for k in range(601)]
    stall = next(stimulus for stimulus in glitch.stimuli() if stimulus.name == "stall_rise")
    verdict = glitch.judge(stall, time, a, [0.0] * len(time), SHIFTER_LEVELS, VDDH, glitch.SHIFTER)
    assert (verdict.strays, verdict.first_ramp, verdict.second_ramp) == ([], 0, 0)


def test_shifter_that_never_rises_on_a_stall_past_its_levels_fails():
    stall = next(stimulus for stimulus in glitch.stimuli() if stimulus.name == "stall_past_rise")
    time = [k * 0.05 * NS for k in range(round(stall.stop / (0.05 * NS)) + 1)]
    a = [VDD * share for share in pwl([(t / NS, share) for t, share in stall.points], time)]
    with pytest.raises(GlitchError, match="Y of ls_up_ist_x1 never rises on ramp 1"):
        glitch.judge(stall, time, a, [0.0] * len(time), SHIFTER_LEVELS, VDDH, glitch.SHIFTER)


def test_transient_without_an_output_crossing_fails():
    time, a, y = wave(STALL_A, [(0, VDDH), (30, VDDH)])
    with pytest.raises(GlitchError, match="Y of ist_hv never falls on ramp 1"):
        glitch.judge(STALL, time, a, y, LEVELS, VDDH)


def test_transient_whose_output_never_returns_fails():
    time, a, y = wave(STALL_A, [(0, VDDH), (4.8, VDDH), (5.3, 0), (30, 0)])
    with pytest.raises(GlitchError, match="Y of ist_hv never rises on ramp 2"):
        glitch.judge(STALL, time, a, y, LEVELS, VDDH)


def test_transient_cut_short_fails():
    time, a, y = wave(STALL_A[:-1], [(0, VDDH), (4.8, VDDH), (5.3, 0), (16.4, 0), (16.9, VDDH), (20, VDDH)])
    with pytest.raises(GlitchError, match="ends at 20 ns"):
        glitch.judge(STALL, time, a, y, LEVELS, VDDH)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def write_transient(path, time, a, y, shifter=None):
    """wrdata columns of ist_hv, and of the shifter when given as (A, Y)."""
    if shifter is None:
        rows = [f" {t:.8e}  {va:.8e}  {vy:.8e}" for t, va, vy in zip(time, a, y)]
        path.write_text("\n".join([" time            v(a)            v(y)"] + rows) + "\n")
        return
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(time, a, y, *shifter)]
    path.write_text("\n".join([" time v(a) v(y) v(aup) v(yup)"] + rows) + "\n")


def test_read_transient(tmp_path):
    write_transient(tmp_path / "t.txt", [0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [3.3, 3.3, 0.0])
    assert glitch.read(tmp_path / "t.txt") == ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [3.3, 3.3, 0.0])


def test_missing_transient_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        glitch.read(tmp_path / "ramp_1n.txt")


def test_garbled_transient_fails(tmp_path):
    path = tmp_path / "t.txt"
    write_transient(path, [0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [3.3, 3.3, 0.0])
    path.write_text(path.read_text().replace("1.00000000e+00", "1.0000O000e+00"))
    with pytest.raises(WaveformError, match="garbled"):
        glitch.read(path)


def test_transient_without_its_output_column_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(s)\n 0 0 3.3\n 1e-9 1 3.3\n 2e-9 2 0\n")
    with pytest.raises(GlitchError, match=r"no v\(y\) column"):
        glitch.read(path)


def test_transient_is_read_for_each_cell(tmp_path):
    path = tmp_path / "t.txt"
    write_transient(path, [0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [3.3, 3.3, 0.0], ([0.0, 0.5, 1.0], [0.0, 0.0, 3.3]))
    assert glitch.read(path, glitch.SHIFTER) == ([0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0], [0.0, 0.0, 3.3])
    write_transient(path, [0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [3.3, 3.3, 0.0])
    with pytest.raises(GlitchError, match=r"no v\(aup\) column"):
        glitch.read(path, glitch.SHIFTER)


# ---------------------------------------------------------------------------
# Switching levels of the shifter
# ---------------------------------------------------------------------------

def write_sweeps(folder, rise, fall, vdd=VDD, points=1001):
    """DC sweeps of a shifter whose Y switches at rise on the way up and fall on the way down."""
    shares = [k / (points - 1) for k in range(points)]
    for name, order, level in (("shifter_up.txt", shares, rise), ("shifter_down.txt", shares[::-1], fall)):
        rows = []
        for share in order:
            a = vdd * share
            rows.append(f"{share} {a} {VDDH if a > level else 0.0}")
        (folder / name).write_text("\n".join(rows) + "\n")
    return folder / "shifter_up.txt", folder / "shifter_down.txt"


@pytest.mark.parametrize("rise, fall", [(0.64, 0.58), (0.58, 0.64)])
def test_shifter_levels_keep_their_order(tmp_path, rise, fall):
    up, down = write_sweeps(tmp_path, rise, fall)
    found = glitch.shifter_levels(up, down, VDD, VDDH)
    assert found == (pytest.approx(rise, abs=1.3e-3), pytest.approx(fall, abs=1.3e-3))


def test_shifter_sweep_without_a_crossing_fails(tmp_path):
    up, down = write_sweeps(tmp_path, 0.64, 2 * VDD)
    with pytest.raises(GlitchError, match="shifter_down.txt: Y of ls_up_ist_x1 crosses mid-rail 0 times"):
        glitch.shifter_levels(up, down, VDD, VDDH)


def test_shifter_sweep_that_switches_twice_fails(tmp_path):
    up, down = write_sweeps(tmp_path, 0.64, 0.62)
    lines = up.read_text().splitlines()
    lines[900] = lines[900].rsplit(" ", 1)[0] + " 0.0"
    up.write_text("\n".join(lines) + "\n")
    with pytest.raises(GlitchError, match="crosses mid-rail 3 times"):
        glitch.shifter_levels(up, down, VDD, VDDH)


def test_shifter_sweep_in_the_wrong_direction_fails(tmp_path):
    up, down = write_sweeps(tmp_path, 0.64, 0.62)
    with pytest.raises(GlitchError, match="sweeps A down"):
        glitch.shifter_levels(down, up, VDD, VDDH)


def test_shifter_sweep_short_of_the_rail_fails(tmp_path):
    up, down = write_sweeps(tmp_path, 0.64, 0.62, vdd=0.9 * VDD)
    with pytest.raises(GlitchError, match="not rail to rail"):
        glitch.shifter_levels(up, down, VDD, VDDH)


def test_missing_shifter_sweep_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        glitch.shifter_levels(tmp_path / "shifter_up.txt", tmp_path / "shifter_down.txt", VDD, VDDH)


# ---------------------------------------------------------------------------
# Ripple tolerance
# ---------------------------------------------------------------------------

def test_tolerance_stops_at_the_first_failure_in_either_order():
    table = {40: True, 50: True, 60: False, 80: True}
    assert glitch.tolerance(table) == (50, False)
    assert glitch.tolerance(dict(reversed(table.items()))) == (50, False)


def test_tolerance_that_never_fails_is_a_lower_bound():
    assert glitch.tolerance({60: True, 40: True}) == (60, True)


def test_tolerance_failing_at_the_smallest_amplitude_is_zero():
    assert glitch.tolerance({40: False, 50: True}) == (0, False)
    with pytest.raises(GlitchError):
        glitch.tolerance({})


def test_thresholds_outside_the_tolerance_windows_fail():
    glitch.check_windows(LOW, HIGH, VDDH)
    with pytest.raises(GlitchError, match="Vth_L of 1.700 V"):
        glitch.check_windows(1.7, HIGH, VDDH)


def test_shifter_levels_outside_the_tolerance_windows_fail():
    glitch.check_shifter_windows(SHIFTER_RISE, SHIFTER_FALL, VDD)
    with pytest.raises(GlitchError, match="falling level of 0.500 V"):
        glitch.check_shifter_windows(SHIFTER_RISE, 0.5, VDD)


def test_tolerance_ramps_cross_both_cells_in_the_same_slow_windows():
    for stimulus in glitch.stimuli():
        if stimulus.gated:
            continue
        times = [[t for t, _ in stimulus.shares(cell)] for cell in glitch.CELLS_JUDGED]
        assert times[0] == times[1]
        assert stimulus.amplitude_mv(glitch.SHIFTER) == pytest.approx(0.4 * stimulus.amplitude_mv(glitch.IST))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    assert glitch.DECK.read_text() == glitch.deck()


def test_gated_ripple_keeps_the_ramp_monotonic_at_the_slow_supplies():
    gated = [stimulus for stimulus in glitch.stimuli() if stimulus.gated and stimulus.ripple]
    assert len(gated) == len(glitch.RIPPLE_FREQUENCIES) * len(glitch.PHASES)
    for stimulus in gated:
        assert math.pi * stimulus.frequency * stimulus.ripple < 3.0 / glitch.FULL_RAMP
        shifter = stimulus.ripple * glitch.SHIFTER_RIPPLE
        assert math.pi * stimulus.frequency * shifter < 1.08 / glitch.FULL_RAMP


def test_every_stimulus_has_its_own_file():
    files = [stimulus.file for stimulus in glitch.stimuli()]
    assert len(set(files)) == len(files)
    assert not {"up.txt", "down.txt", *glitch.SHIFTER_SWEEP_FILES} & set(files)


def test_deck_feeds_the_shifter_from_vdd_with_its_latch_set():
    deck = glitch.deck()
    assert "VVDD    vdd    0 {vdd}" in deck
    assert "XSHIFT  aup yup vdd vddh 0 ls_up_ist_x1" in deck
    assert ".nodeset v(xshift.c)={vddh} v(xshift.e)={vddh} v(xshift.d)=0" in deck


# ---------------------------------------------------------------------------
# Post step on a model cell
# ---------------------------------------------------------------------------

def ideal_cell(a):
    """S and Y of an ist_hv with the thresholds above, Y one sample late."""
    schmitt = a[0] < SCHMITT_HIGH
    s, y = [], []
    for value in a:
        if schmitt and value > SCHMITT_HIGH:
            schmitt = False
        elif not schmitt and value < SCHMITT_LOW:
            schmitt = True
        s.append(VDDH if schmitt else 0.0)
        y.append(0.0 if value > (LOW if schmitt else HIGH) else VDDH)
    return s, y[:1] + y[:-1]


def shifter_cell(a):
    """Y of a shifter with the levels above, one sample late."""
    high = a[0] > SHIFTER_RISE
    y = []
    for value in a:
        if not high and value > SHIFTER_RISE:
            high = True
        elif high and value < SHIFTER_FALL:
            high = False
        y.append(VDDH if high else 0.0)
    return y[:1] + y[:-1]


def input_of(stimulus, time, cell=glitch.IST, ripple=True):
    rail, scale = (VDD, glitch.SHIFTER_RIPPLE) if cell == glitch.SHIFTER else (VDDH, 1.0)
    shares = pwl([(t / NS, share) for t, share in stimulus.shares(cell)], time)
    if not ripple:
        return [rail * share for share in shares]
    return [rail * share + scale * stimulus.ripple / 2 * math.sin(2 * math.pi * stimulus.frequency * t
                                                                  + math.radians(stimulus.phase))
            for share, t in zip(shares, time)]


def add_pulse(y):
    """Y back across mid-rail for two samples just after its first crossing."""
    crossed = next(k for k, value in enumerate(y) if (value > VDDH / 2) != (y[0] > VDDH / 2))
    y[crossed + 2: crossed + 4] = [y[0], y[0]]


def write_run(folder, extra_pulse=None, shifter_pulse=None):
    """Sweeps and every transient of the bench for the ideal cells.

    The tolerance ramps switch Y on A without its ripple, so each crosses once
    per ramp unless extra_pulse(stimulus) or shifter_pulse(stimulus) adds a
    pulse on the first ramp of ist_hv or of the shifter.
    """
    shares = [k / 1000 for k in range(1001)]
    for name, order in (("up.txt", shares), ("down.txt", shares[::-1])):
        a = [VDDH * share for share in order]
        s, y = ideal_cell(a)
        (folder / name).write_text("".join(f"{share} {va} {vs} {vy}\n"
                                           for share, va, vs, vy in zip(order, a, s, y)))
    for name, order in zip(glitch.SHIFTER_SWEEP_FILES, (shares, shares[::-1])):
        a = [VDD * share for share in order]
        y = shifter_cell(a)
        (folder / name).write_text("".join(f"{share} {va} {vy}\n" for share, va, vy in zip(order, a, y)))
    for stimulus in glitch.stimuli():
        count = round(stimulus.stop / stimulus.step)
        time = [k * stimulus.stop / count for k in range(count + 1)]
        a = input_of(stimulus, time)
        _, y = ideal_cell(a if stimulus.gated else input_of(stimulus, time, ripple=False))
        a_up = input_of(stimulus, time, glitch.SHIFTER)
        y_up = shifter_cell(a_up if stimulus.gated else input_of(stimulus, time, glitch.SHIFTER, ripple=False))
        if extra_pulse and extra_pulse(stimulus):
            add_pulse(y)
        if shifter_pulse and shifter_pulse(stimulus):
            add_pulse(y_up)
        write_transient(folder / stimulus.file, time, a, y, (a_up, y_up))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_post_on_a_good_cell(run_folder, capsys):
    write_run(run_folder)
    assert glitch.post() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["glitches"] == "0"
    for frequency, amplitudes in glitch.TOLERANCE.items():
        name = f"ripple_tolerance_{glitch.megahertz(frequency)}mhz"
        assert printed[f"{name}_mv"] == f"{max(amplitudes):g}"
        assert printed[f"{name}_lower_bound"] == "1"
        assert printed[f"shifter_{name}_mv"] == f"{max(amplitudes) * glitch.SHIFTER_RIPPLE:g}"
        assert printed[f"shifter_{name}_lower_bound"] == "1"
    assert float(printed["shifter_rise_v"]) == pytest.approx(SHIFTER_RISE, abs=2e-3)
    assert float(printed["shifter_fall_v"]) == pytest.approx(SHIFTER_FALL, abs=2e-3)


def test_post_adds_the_shifter_stray_pulses_and_finds_its_tolerance(run_folder, capsys):
    def shifter_pulse(stimulus):
        if stimulus.name in ("ramp_100n", "stall_past_fall"):
            return True
        return stimulus.frequency == 100e6 and stimulus.ripple >= 0.2 and stimulus.phase == 0

    write_run(run_folder, shifter_pulse=shifter_pulse)
    assert glitch.post() == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["glitches"] == "4"
    assert "ls_up_ist_x1 ramp_100n" in captured.err and "ls_up_ist_x1 stall_past_fall" in captured.err
    assert printed["shifter_ripple_tolerance_100mhz_mv"] == "60"
    assert printed["shifter_ripple_tolerance_100mhz_lower_bound"] == "0"
    assert printed["ripple_tolerance_100mhz_lower_bound"] == "1"


def test_post_counts_stray_pulses_and_finds_the_tolerance(run_folder, capsys):
    def extra_pulse(stimulus):
        if stimulus.name == "ramp_10n":
            return True
        return stimulus.frequency == 400e6 and stimulus.ripple >= 0.06 and stimulus.phase == 90

    write_run(run_folder, extra_pulse)
    assert glitch.post() == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["glitches"] == "2"
    assert "stray crossing of Y in ist_hv ramp_10n" in captured.err
    assert printed["ripple_tolerance_400mhz_mv"] == "50"
    assert printed["ripple_tolerance_400mhz_lower_bound"] == "0"
    assert printed["ripple_tolerance_100mhz_lower_bound"] == "1"


def test_post_fails_on_a_missing_transient(run_folder, capsys):
    write_run(run_folder)
    (run_folder / "stall_fall.txt").unlink()
    assert glitch.post() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ist_tran:" in captured.err and "stall_fall.txt" in captured.err


def test_post_fails_on_a_garbled_sweep(run_folder, capsys):
    write_run(run_folder)
    path = run_folder / "up.txt"
    path.write_text(path.read_text().replace("\n", " x\n", 1))
    assert glitch.post() == 1
    assert "up.txt:1" in capsys.readouterr().err


def test_post_fails_on_a_transient_whose_output_never_switches(run_folder, capsys):
    write_run(run_folder)
    stimulus = next(stimulus for stimulus in glitch.stimuli() if stimulus.name == "ripple_75mhz_p90")
    time, a, _ = glitch.read(run_folder / stimulus.file)
    _, a_up, y_up = glitch.read(run_folder / stimulus.file, glitch.SHIFTER)
    write_transient(run_folder / stimulus.file, time, a, [VDDH] * len(time), (a_up, y_up))
    assert glitch.post() == 1
    assert "ripple_75mhz_p90: Y of ist_hv never falls on ramp 1" in capsys.readouterr().err


@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_post_without_a_supply_fails(run_folder, monkeypatch, capsys, supply):
    monkeypatch.delenv(f"SIGNOFF_{supply}")
    assert glitch.post() == 1
    assert f"SIGNOFF_{supply} is not set" in capsys.readouterr().err


def test_post_fails_on_a_missing_shifter_sweep(run_folder, capsys):
    write_run(run_folder)
    (run_folder / "shifter_down.txt").unlink()
    assert glitch.post() == 1
    assert "shifter_down.txt" in capsys.readouterr().err


def runner():
    import importlib.util

    spec = importlib.util.spec_from_file_location("ist_tran_run", ROOT / "benches" / "ist_tran" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("count, code", [(0, 0), (1, 1)])
def test_check_just_either_side_of_the_row(tmp_path, monkeypatch, capsys, count, code):
    bench = runner()
    strays = [f"ls_up_ist_x1 ramp_1n at {k:.3f} ns" for k in range(count)]
    tolerances = {frequency: (50.0, False) for frequency in glitch.TOLERANCE}
    result = glitch.Result(strays, {cell: tolerances for cell in glitch.CELLS_JUDGED}, (0.62, 0.61))
    monkeypatch.setattr(bench, "measured", lambda corner, netlist, shifter, folder: result)
    assert bench.main(["--netlist", __file__, "--shifter", __file__, "--corner", "typ",
                       "--check", "ist_glitches", "--runs", str(tmp_path)]) == code


@pytest.mark.parametrize("option", ["--netlist", "--shifter"])
def test_check_without_a_netlist_fails(tmp_path, capsys, option):
    # the other netlist exists, so only the one under test is missing, built tree or not
    other = "--shifter" if option == "--netlist" else "--netlist"
    assert runner().main([option, str(tmp_path / "none.spice"), other, __file__, "--check", "ist_glitches",
                          "--runs", str(tmp_path)]) == 1
    assert "netlist missing: " + str(tmp_path / "none.spice") in capsys.readouterr().err
