# ---------------------------------------------------------------------------
# test_limits.py    Bounds of the locked specification rows
# ---------------------------------------------------------------------------

import pytest

from delis.analysis import limits
from delis.analysis.limits import LimitError

ROWS = """
[[spec]]
name = "order"
figure = "bench.margin_mv"
min = 25

[[spec]]
name = "strays"
figure = "bench.count"
max = 0

[[spec]]
name = "study"
figure = "bench.error_pct"
stretch = true
"""


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(ROWS)
    return path


@pytest.mark.parametrize("value, met", [(24.9, False), (25.0, True), (25.1, True)])
def test_least_bound_just_either_side(rows, value, met):
    assert limits.holds(value, "order", rows) == met


@pytest.mark.parametrize("value, met", [(0, True), (1, False), (-1, True)])
def test_greatest_bound_just_either_side(rows, value, met):
    assert limits.holds(value, "strays", rows) == met


def test_nan_never_holds(rows):
    assert not limits.holds(float("nan"), "order", rows)


def test_row_without_a_bound_fails(rows):
    with pytest.raises(LimitError, match="no bound"):
        limits.bound("study", rows)


def test_unknown_row_fails(rows):
    with pytest.raises(LimitError, match="0 rows named nothing"):
        limits.bound("nothing", rows)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(LimitError, match="missing"):
        limits.bound("order", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(LimitError, match="garbled"):
        limits.bound("order", garbled)


def test_locked_rows_of_the_stand_in_checks():
    assert limits.bound("ist_order") == (25, None)
    assert limits.bound("ist_glitches") == (None, 0)
