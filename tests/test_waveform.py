# ---------------------------------------------------------------------------
# test_waveform.py    Crossings, slews and integrals
# ---------------------------------------------------------------------------

import pytest

from delis.analysis import waveform
from delis.analysis.waveform import WaveformError

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 1.0, 1.0, 0.0]


def test_crossings_interpolate():
    assert waveform.crossing(TIME, RAMP, 0.25, True) == pytest.approx(1.25)
    assert waveform.crossing(TIME, RAMP, 0.25, False) == pytest.approx(3.75)


def test_crossing_after_start_only():
    assert waveform.crossing(TIME, RAMP, 0.5, False, start=2.5) == pytest.approx(3.5)
    with pytest.raises(WaveformError, match="no rising crossing"):
        waveform.crossing(TIME, RAMP, 0.5, True, start=2.5)


def test_crossing_outside_window_fails():
    with pytest.raises(WaveformError, match="no rising crossing"):
        waveform.crossing(TIME, RAMP, 0.9, True, stop=1.8)
    assert waveform.crossing(TIME, RAMP, 0.9, True, stop=1.95) == pytest.approx(1.9)


def test_transition_of_both_edges():
    assert waveform.transition(TIME, RAMP, 0.2, 0.8, True) == pytest.approx(0.6)
    assert waveform.transition(TIME, RAMP, 0.2, 0.8, False) == pytest.approx(0.6)


def test_integral_by_hand():
    # trapezoid 1 to 2, flat 2 to 3, ramp down 3 to 4: 0.5 + 1 + 0.5
    assert waveform.integral(TIME, RAMP, 0.0, 4.0) == pytest.approx(2.0)
    # from 1.5: 0.5 * (0.5 + 1) * 0.5 = 0.375, then 1 + 0.5
    assert waveform.integral(TIME, RAMP, 1.5, 4.0) == pytest.approx(1.875)


def test_integral_outside_the_waveform_fails():
    with pytest.raises(WaveformError, match="outside"):
        waveform.integral(TIME, RAMP, 0.0, 4.1)
    with pytest.raises(WaveformError, match="empty"):
        waveform.integral(TIME, RAMP, 2.0, 2.0)


def test_end_missed_by_rounding_only_is_taken():
    assert waveform.value_at(TIME, RAMP, 4.0 + 1e-12) == 0.0
    with pytest.raises(WaveformError):
        waveform.value_at(TIME, RAMP, 4.0 + 1e-6)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 1.0\n 1e-9 0.5 1.0\n 2e-9 1.0 1.0\n")
    waves = waveform.read_wrdata(path, ["v(a)", "i(v1)"])
    assert waves["time"] == [0.0, 1e-9, 2e-9]
    assert waves["v(a)"] == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("text, words", [
    (" 0.0 0.0\n 1e-9 0.5 1.0\n 2e-9 1.0 1.0\n", "columns"),
    (" 0.0 0.0 1.0\n 1e-9 x.5 1.0\n 2e-9 1.0 1.0\n", "unparsed"),
    (" 0.0 0.0 1.0\n 1e-9 nan 1.0\n 2e-9 1.0 1.0\n", "nan"),
    (" 0.0 0.0 1.0\n 2e-9 0.5 1.0\n 1e-9 1.0 1.0\n", "does not increase"),
    (" 0.0 0.0 1.0\n", "points"),
])
def test_garbled_wrdata_fails(tmp_path, text, words):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=words):
        waveform.read_wrdata(path, ["v(a)", "i(v1)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        waveform.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_every_crossing_in_order_with_its_sense():
    assert waveform.crossings(TIME, RAMP, 0.5) == [(1.5, True), (3.5, False)]
    assert waveform.crossings(TIME, RAMP, 2.0) == []
