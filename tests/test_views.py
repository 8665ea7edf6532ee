# ---------------------------------------------------------------------------
# test_views.py    LEF, Verilog and CDL writers
# ---------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from delis import kit
from delis.layout import draw
from delis.views import cdl, lef, verilog

PORTS = [
    {"name": "A", "direction": "INPUT", "use": "SIGNAL"},
    {"name": "Y", "direction": "OUTPUT", "use": "SIGNAL"},
    {"name": "VSS", "direction": "INOUT", "use": "GROUND"},
]


def small_cell(name, label_a=True, a_on_pin=True):
    gf = kit.activate_pdk()
    component = gf.Component(name)
    draw.boundary(component, 4.0, 3.78)
    draw.pin(component, "VSS", "Metal1", 0, -0.22, 4.0, 0.22)
    draw.pin(component, "Y", "Metal1", 3.0, 1.0, 3.3, 2.5)
    draw.box(component, "Metal1", 1.0, 1.0, 1.3, 2.0)
    if label_a:
        draw.box(component, "Metal1", 0.3, 1.0, 0.6, 2.0)
        if a_on_pin:
            draw.box(component, "Metal1.pin", 0.3, 1.0, 0.6, 2.0)
        draw.label(component, "A", "Metal1", 0.45, 1.5)
    draw.box(component, "Metal2", 1.0, 2.5, 2.0, 2.8)
    return component


def test_pins_and_obs(tmp_path):
    cell = small_cell("lef_case_good")
    path = tmp_path / "cell.lef"
    lef.write(cell.kdb_cell, path, macro_class="CORE", size=(4.0, 3.78), ports=PORTS,
              site="CoreSite", abutment=("VSS",))
    text = path.read_text()
    assert "SIZE 4.000 BY 3.780 ;" in text
    assert re.search(r"PIN A\n.*?RECT 0.300 1.000 0.600 2.000 ;", text, re.S)
    assert re.search(r"PIN VSS\n.*?SHAPE ABUTMENT ;", text, re.S)
    obs = text.split("  OBS")[1]
    assert "RECT 1.000 1.000 1.300 2.000" in obs
    assert "LAYER Metal2" in obs and "RECT 1.000 2.500 2.000 2.800" in obs
    assert "0.300 1.000" not in obs


def test_label_without_pin_shape_fails(tmp_path):
    cell = small_cell("lef_case_nopin", a_on_pin=False)
    with pytest.raises(ValueError, match="label A on Metal1 lies on no pin shape"):
        lef.write(cell.kdb_cell, tmp_path / "c.lef", macro_class="CORE", size=(4.0, 3.78), ports=PORTS)


def test_port_without_label_fails(tmp_path):
    cell = small_cell("lef_case_nolabel", label_a=False)
    with pytest.raises(ValueError, match=r"ports without label \['A'\]"):
        lef.write(cell.kdb_cell, tmp_path / "c.lef", macro_class="CORE", size=(4.0, 3.78), ports=PORTS)


@pytest.mark.parametrize("function, gate", [("A", "buf (Y, A);"), ("!A", "not (Y, A);")])
def test_verilog_function(tmp_path, function, gate):
    path = tmp_path / "c.v"
    verilog.write("cell", PORTS, function, path, delays={"A": (0.3, 0.25)})
    text = path.read_text()
    assert gate in text
    assert "(A => Y) = (0.3000, 0.2500);" in text


def test_verilog_and(tmp_path):
    ports = PORTS[:1] + [{"name": "EN", "direction": "INPUT", "use": "SIGNAL"}] + PORTS[1:]
    verilog.write("cell", ports, "A & EN", tmp_path / "c.v")
    assert "and (Y, A, EN);" in (tmp_path / "c.v").read_text()


@pytest.mark.parametrize("function", ["A | B", "B", "A &"])
def test_verilog_unknown_function_fails(tmp_path, function):
    with pytest.raises(ValueError, match="unsupported function"):
        verilog.write("cell", PORTS, function, tmp_path / "c.v")


def test_cdl_ports_must_match(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* cell\n.subckt cell A Y VSS VDD\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError, match="differ from the cell table"):
        cdl.write(schematic, "cell", PORTS, tmp_path / "c.cdl")


def test_cdl_devices(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* cell\n.subckt cell A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    cdl.write(schematic, "cell", PORTS, tmp_path / "c.cdl")
    text = (tmp_path / "c.cdl").read_text()
    assert "*.PININFO A:I Y:O VSS:B" in text
    assert "MM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u" in text


def test_cdl_keeps_subcell_calls(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* cell\n.subckt cell A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                         "XIN A Y VSS inner\n.ends\n")
    cdl.write(schematic, "cell", PORTS, tmp_path / "c.cdl")
    text = (tmp_path / "c.cdl").read_text()
    assert "MM1 Y A VSS VSS sg13_lv_nmos" in text
    assert "XIN A Y VSS inner" in text


def test_cdl_missing_subckt_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit cell"):
        cdl.write(schematic, "cell", PORTS, tmp_path / "c.cdl")
