# ---------------------------------------------------------------------------
# test_quiescent.py    Static current bench: deck and worst figure
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from delis.analysis import quiescent
from delis.analysis.quiescent import QuiescentError
from delis.char.arcs import evaluate

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VDD": 1.2, "VDDH": 3.3}


def good_values() -> dict[str, float]:
    values = {}
    for cell, vector, stem in quiescent.states():
        for supply in cell.supplies:
            values[f"{stem}_{supply.lower()}_na"] = 1.0
        high = SUPPLIES[cell.domains[cell.outputs[0]]]
        values[f"{stem}_{cell.outputs[0].lower()}_v"] = high * evaluate(cell.function, vector)
    return values


def test_committed_deck_is_the_generated_one():
    assert quiescent.DECK.read_text() == quiescent.deck()


def test_every_state_of_every_cell_is_in_the_deck():
    deck = quiescent.deck()
    for cell, _, stem in quiescent.states():
        for supply in cell.supplies:
            assert f"{stem}_{supply.lower()}_na" in deck


def test_worst_of_two_unequal_currents_in_either_order():
    values = good_values()
    keys = [key for key in values if key.endswith("_na")]
    values[keys[0]], values[keys[-1]] = 12.5, 40.0
    assert quiescent.worst(values, SUPPLIES) == pytest.approx(40.0)
    values[keys[0]], values[keys[-1]] = 40.0, 12.5
    assert quiescent.worst(values, SUPPLIES) == pytest.approx(40.0)


def test_current_into_a_supply_counts_by_its_size():
    values = good_values()
    key = next(key for key in values if key.endswith("_vddh_na"))
    values[key] = -150.0
    assert quiescent.worst(values, SUPPLIES) == pytest.approx(150.0)


def test_missing_current_fails():
    values = good_values()
    del values[next(key for key in values if key.endswith("_na"))]
    with pytest.raises(QuiescentError, match="was not printed"):
        quiescent.worst(values, SUPPLIES)


@pytest.mark.parametrize("off, fails", [(0.099, False), (0.101, True)])
def test_output_level_just_inside_and_past_ten_percent(off, fails):
    values = good_values()
    key = "ls_up_dcvs_x1_a1_y_v"
    values[key] = SUPPLIES["VDDH"] * (1 - off)
    if fails:
        with pytest.raises(QuiescentError, match="not 3.300 V"):
            quiescent.worst(values, SUPPLIES)
    else:
        quiescent.worst(values, SUPPLIES)


def test_post_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("iso_and_lv_a0_en0_vdd_na = 1.2.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    assert quiescent.post() == 1
    assert "quiescent:" in capsys.readouterr().err


def test_post_prints_the_worst(tmp_path, monkeypatch, capsys):
    text = "\n".join(f"{key} = {value}" for key, value in good_values().items())
    (tmp_path / "run.log").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    assert quiescent.post() == 0
    assert capsys.readouterr().out.strip() == "worst_na = 1.0000"
