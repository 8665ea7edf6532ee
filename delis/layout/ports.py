# ---------------------------------------------------------------------------
# ports.py    gdsfactory ports from a cell's labelled pins
# ---------------------------------------------------------------------------

import klayout.db as kdb

from delis import kit
from delis.layout import draw
from delis.views import lef

# edge name, gdsfactory orientation
EDGES = (("west", 180), ("east", 0), ("south", 270), ("north", 90))


def facing(shape: kdb.Box, frame: kdb.Box) -> tuple[str, int]:
    """Cell edge nearest to a pin shape, and the port's orientation.

    A rail or strap touches several edges. The one it runs along wins, so a
    VSS rail faces south rather than west.
    """
    gaps = {
        "west": shape.left - frame.left,
        "east": frame.right - shape.right,
        "south": shape.bottom - frame.bottom,
        "north": frame.top - shape.top,
    }
    along = {"west": shape.height(), "east": shape.height(),
             "south": shape.width(), "north": shape.width()}
    name, angle = min(EDGES, key=lambda edge: (gaps[edge[0]], -along[edge[0]]))
    return name, angle


def side(shape: kdb.Box, edge: str) -> tuple[int, int, int]:
    """Centre (x, y) and length in dbu of the side of a box that faces edge."""
    if edge == "west":
        return shape.left, shape.center().y, shape.height()
    if edge == "east":
        return shape.right, shape.center().y, shape.height()
    if edge == "south":
        return shape.center().x, shape.bottom, shape.width()
    return shape.center().x, shape.top, shape.width()


def outer_side(polygon: kdb.Polygon, edge: str) -> tuple[int, int, int]:
    """Longest side of a rectangle of the polygon that lies on its outline towards edge.

    An L-shaped pin's bounding box reaches past its metal, so the port goes on
    a rectangle of the polygon itself.
    """
    outline = polygon.bbox()
    axis = 0 if edge in ("west", "east") else 1
    limit = side(outline, edge)[axis]
    best = None
    for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
        box = piece.bbox()
        if kdb.Polygon(box).area() != piece.area():
            raise ValueError(f"pin shape at {outline} is not made of rectangles")
        found = side(box, edge)
        if found[axis] == limit and (best is None or found[2] > best[2]):
            best = found
    return best


def add(component, pin_order: list[str], inner: tuple[str, ...] = ()):
    """One electrical port per pin shape, named as the pin, or NAME_1, NAME_2 ... for several shapes."""
    frame = draw.region(component, "prBoundary.boundary", recursive=False).bbox()
    if frame.empty():
        raise ValueError(f"{component.name} has no prBoundary")
    pins = lef.pins_of(component.kdb_cell, inner)
    missing = [name for name in pin_order if name not in pins]
    if missing:
        raise ValueError(f"{component.name}: no labelled pin shape for {', '.join(missing)}")

    for name in pin_order:
        shapes = []
        for metal in kit.METALS:
            region = pins[name].get(metal)
            if region is None:
                continue
            for polygon in region.merged().each():
                shapes.append((metal, polygon))
        for number, (metal, shape) in enumerate(shapes, start=1):
            edge, angle = facing(shape.bbox(), frame)
            x, y, length = outer_side(shape, edge)
            # kfactory wants an even width in dbu
            width = length - length % 2
            component.add_port(
                name=name if len(shapes) == 1 else f"{name}_{number}",
                center=(x * draw.DBU, y * draw.DBU),
                width=width * draw.DBU,
                orientation=angle,
                layer=kit.layer(metal),
                port_type="electrical",
            )
    return component
