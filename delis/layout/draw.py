# ---------------------------------------------------------------------------
# draw.py    Shape, label and pin primitives on the kit's layers
# ---------------------------------------------------------------------------

import klayout.db as kdb

from delis import kit

DBU = 0.001


def _index(component, name: str) -> int:
    layer, datatype = kit.layer(name)
    return component.kcl.layout.layer(layer, datatype)


def nm(value: float) -> int:
    return int(round(value / DBU))


def box(component, name: str, x0: float, y0: float, x1: float, y1: float):
    """Rectangle in um on a layer such as 'Metal1' or 'Metal1.pin'."""
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    shape = kdb.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    component.shapes(_index(component, name)).insert(shape)
    return shape


def polygon(component, name: str, points: list[tuple[float, float]]):
    shape = kdb.Polygon([kdb.Point(nm(x), nm(y)) for x, y in points])
    component.shapes(_index(component, name)).insert(shape)
    return shape


def label(component, text: str, metal: str, x: float, y: float):
    component.shapes(_index(component, f"{metal}.text")).insert(kdb.Text(text, nm(x), nm(y)))


def pin(component, net: str, metal: str, x0: float, y0: float, x1: float, y1: float):
    """A port: metal, its pin shape, and its text label in the middle."""
    box(component, metal, x0, y0, x1, y1)
    box(component, f"{metal}.pin", x0, y0, x1, y1)
    label(component, net, metal, (x0 + x1) / 2, (y0 + y1) / 2)


def boundary(component, width: float, height: float):
    box(component, "prBoundary.boundary", 0, 0, width, height)


def place(component, device, x: float, y: float, rotation: int = 0, mirror: bool = False):
    """Instance of a device Component at (x, y) um."""
    instance = component.create_inst(device)
    instance.dtrans = kdb.DTrans(rotation, mirror, x, y)
    return instance


def region(component, name: str, recursive: bool = True) -> kdb.Region:
    index = _index(component, name)
    if recursive:
        return kdb.Region(component.kdb_cell.begin_shapes_rec(index))
    return kdb.Region(component.shapes(index))
