# ---------------------------------------------------------------------------
# test_ports.py    gdsfactory ports against the LEF pins of every cell
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from delis import cells, kit, template
from delis.layout import draw, ports

ROOT = Path(__file__).resolve().parent.parent
FRAME = kdb.Box(0, 0, 10000, 4000)


def lef_pins(cell: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    return template.read_macro(ROOT / "lef" / f"{cell}.lef", cell).pins


def on_rect(x: float, y: float, rect: tuple[float, ...]) -> bool:
    x0, y0, x1, y1 = rect
    return x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6


# ---------------------------------------------------------------------------
# Every cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_lef_pin_has_a_port_on_its_shape(name):
    component = cells.component(name)
    pins = lef_pins(name)
    layer_name = {kit.layer(metal): metal for metal in kit.METALS}

    by_pin: dict[str, list] = {}
    for port in component.ports:
        pin = re.sub(r"_\d+$", "", port.name) if port.name not in pins else port.name
        assert pin in pins, f"port {port.name} names no LEF pin"
        assert port.port_type == "electrical"
        by_pin.setdefault(pin, []).append(port)

        info = port.layer_info if hasattr(port, "layer_info") else component.kcl.get_info(port.layer)
        metal = layer_name[(info.layer, info.datatype)]
        x, y = port.dcenter
        rects = [rect for layer, rect in pins[pin] if layer == metal]
        assert any(on_rect(x, y, rect) for rect in rects), f"{port.name} at {x}, {y} lies on no {metal} shape of {pin}"

    assert sorted(by_pin) == sorted(pins)
    for pin, found in by_pin.items():
        metals = {layer for layer, _ in pins[pin]}
        assert len(found) >= len(metals), f"{pin} has shapes on {sorted(metals)} but {len(found)} ports"


def test_pin_names_of_a_single_shape_stay_plain():
    names = {port.name for port in cells.ls_up_dcvs(drive=1).ports}
    assert {"A", "Y", "VDDH"} <= names
    assert {"VDD_1", "VDD_2", "VDD_3", "VSS_1", "VSS_2", "VSS_3"} <= names


def test_ports_face_out_of_the_cell():
    found = {port.name: port for port in cells.ls_up_dcvs(drive=1).ports}
    assert found["A"].orientation == 90      # core edge at the top
    assert found["Y"].orientation == 270     # pad edge at the bottom
    assert found["VSS_1"].orientation == 270
    assert found["VDD_1"].orientation == 90
    assert found["Y"].dwidth == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Nearest edge
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shape, edge", [
    (kdb.Box(100, 1500, 300, 2500), "west"),
    (kdb.Box(9700, 1500, 9900, 2500), "east"),
    (kdb.Box(4000, 100, 5000, 300), "south"),
    (kdb.Box(4000, 3700, 5000, 3900), "north"),
])
def test_nearest_edge(shape, edge):
    assert ports.facing(shape, FRAME)[0] == edge


def test_nearest_of_two_unequal_gaps_in_either_order():
    assert ports.facing(kdb.Box(100, 1000, 300, 3000), FRAME)[0] == "west"   # 100 west, 1000 south
    assert ports.facing(kdb.Box(1000, 100, 3000, 300), FRAME)[0] == "south"  # 1000 west, 100 south


def test_rail_runs_along_its_edge():
    # touches west, east and south; its long side lies on the south edge
    assert ports.facing(kdb.Box(0, 0, 10000, 440), FRAME) == ("south", 270)
    # a strap across the cell touches west and east alike
    assert ports.facing(kdb.Box(0, 1800, 10000, 2200), FRAME)[0] in ("west", "east")


def test_port_of_an_l_shaped_pin_lies_on_its_metal():
    polygon = kdb.Polygon(kdb.Region([kdb.Box(0, 0, 200, 1000), kdb.Box(0, 800, 600, 1000)]).merged()[0])
    x, y, length = ports.outer_side(polygon, "east")
    assert (x, length) == (600, 200)
    assert kdb.Region(polygon).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1


def test_cell_without_boundary_fails():
    component = kit.activate_pdk().Component("ports_no_boundary")
    draw.pin(component, "A", "Metal1", 0.0, 0.0, 0.3, 1.0)
    with pytest.raises(ValueError, match="no prBoundary"):
        ports.add(component, ["A"])


def test_missing_pin_fails():
    component = kit.activate_pdk().Component("ports_missing_pin")
    draw.boundary(component, 2.0, 3.78)
    draw.pin(component, "A", "Metal1", 0.0, 1.0, 0.3, 2.0)
    with pytest.raises(ValueError, match="no labelled pin shape for Y"):
        ports.add(component, ["A", "Y"])


def test_second_call_returns_the_same_cell():
    from delis.cells import dcvs

    assert cells.ls_up_dcvs(drive=1) is dcvs.ls_up_dcvs(1)
    assert cells.iso_and_lv() is cells.component("iso_and_lv")
