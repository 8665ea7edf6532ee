# ---------------------------------------------------------------------------
# test_measure.py    Figures read from ngspice output
# ---------------------------------------------------------------------------

import pytest

from delis.analysis.measure import figures


def test_measures_and_prints():
    text = "tplh                =  3.451e-10 targ=  2.3e-08 trig=  2.27e-08\n"
    text += "Tphl = 1.136e-09\nvc_bit = -2.5e-03\n"
    assert figures(text) == {
        "tplh": pytest.approx(3.451e-10), "tphl": pytest.approx(1.136e-09), "vc_bit": pytest.approx(-2.5e-3)}


def test_words_are_not_figures():
    assert figures("note = failed\ntplh = 3.4e-10 volts\nerror: tphl = failed\n") == {}


def test_same_name_twice_must_agree():
    assert figures("a = 1\na = 1.0\n") == {"a": 1.0}
    for text in ("a = 1\na = 2\n", "a = 2\na = 1\n"):
        with pytest.raises(ValueError, match="printed twice"):
            figures(text)
