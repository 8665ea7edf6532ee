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


@pytest.mark.parametrize("old, new, words", [
    ("height     = 15.12", "height     = 15.00", "not 4 rows"),
    ("rail_width    = 0.44\n", "", "rail_width"),
])
def test_edited_template_fails(tmp_path, old, new, words):
    text = template.TEMPLATE.read_text()
    assert old in text
    bad = tmp_path / "template.toml"
    bad.write_text(text.replace(old, new))
    with pytest.raises(template.TemplateError, match=words):
        template.load(bad, lef=CASES / "pad_good.lef")
