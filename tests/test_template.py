# ---------------------------------------------------------------------------
# test_template.py    Template and pad LEF reading
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from delis import template

CASES = Path(__file__).parent / "cases" / "lef"


def test_kit_pad_width_is_read():
    frame = template.load()
    assert frame.width == pytest.approx(80.0)
    assert frame.height == pytest.approx(15.12)
    assert frame.pad_span("out") == (26.105, 50.875)
    assert frame.pad_span("in") == (57.46, 57.75)


def test_width_follows_the_lef():
    frame = template.load(lef=CASES / "pad_width_60.lef")
    assert frame.width == pytest.approx(60.0)


@pytest.mark.parametrize("case, words", [
    ("missing.lef", "not found"),
    ("pad_no_macro.lef", "not in"),
    ("pad_garbled_size.lef", "garbled SIZE"),
    ("pad_garbled_number.lef", "garbled SIZE"),
    ("pad_no_size.lef", "0 SIZE lines"),
    ("pad_garbled_rect.lef", "garbled RECT"),
])
def test_bad_lef_fails_in_one_line(case, words):
    with pytest.raises(template.TemplateError) as error:
        template.load(lef=CASES / case)
    assert words in str(error.value)
    assert "\n" not in str(error.value)


def test_garbled_template_fails(tmp_path):
    bad = tmp_path / "template.toml"
    bad.write_text("[block\nheight = 15.12\n")
    with pytest.raises(template.TemplateError, match="garbled template"):
        template.load(bad, lef=CASES / "pad_good.lef")


def test_height_must_be_whole_rows(tmp_path):
    text = template.TEMPLATE.read_text().replace("height     = 15.12", "height     = 15.00")
    bad = tmp_path / "template.toml"
    bad.write_text(text)
    with pytest.raises(template.TemplateError, match="not 4 rows"):
        template.load(bad, lef=CASES / "pad_good.lef")


def test_missing_key_fails(tmp_path):
    text = template.TEMPLATE.read_text().replace("rail_width    = 0.44\n", "")
    bad = tmp_path / "template.toml"
    bad.write_text(text)
    with pytest.raises(template.TemplateError, match="rail_width"):
        template.load(bad, lef=CASES / "pad_good.lef")
