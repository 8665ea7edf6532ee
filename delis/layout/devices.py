# ---------------------------------------------------------------------------
# devices.py    Placed kit transistors with gate, source and drain access
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from delis import kit
from delis.layout import draw

# ---------------------------------------------------------------------------
# Access geometry, relative to the lower-left corner of the Activ
# ---------------------------------------------------------------------------

POLY_BAR = (-0.46, -0.16)      # gate strap below the Activ
GATE_CONT_X = (-0.58, -0.42)
GATE_POLY_X = (-0.65, -0.35)
GATE_METAL = (-0.75, -0.35, -0.43, -0.19)
SOURCE_BAR = (-1.10, -0.84)
DRAIN_GAP = 0.30               # drain bar starts this far above the Activ
BAR_HEIGHT = 0.26
BAR_END = 0.07                 # bar beyond its outer strips
BAR_MIN = 0.67                 # shortest bar
LEFT_REACH = 0.80              # gate pad side
RIGHT_REACH = 0.30

KINDS = {
    "sg13_lv_nmos": ("nmos", False),
    "sg13_lv_pmos": ("pmos", False),
    "sg13_hv_nmos": ("nmosHV", True),
    "sg13_hv_pmos": ("pmosHV", True),
}


@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float
    ng: int = 1

    @property
    def finger(self) -> float:
        return self.w / self.ng

    @property
    def hv(self) -> bool:
        return KINDS[self.model][1]

    @property
    def pmos(self) -> bool:
        return "pmos" in self.model


@dataclass
class Placed:
    name: str
    size: Size
    x: float
    y: float
    strips: list[tuple[float, float]] = field(default_factory=list)
    width: float = 0.0
    flip: bool = False

    # -----------------------------------------------------------------------
    # Terminals in cell coordinates
    # -----------------------------------------------------------------------

    def local_y(self, y: float) -> float:
        """Cell y of a height given against an unflipped device's Activ."""
        return self.y + (self.size.finger - y if self.flip else y)

    def strip_x(self, index: int) -> float:
        x0, x1 = self.strips[index]
        return self.x + (x0 + x1) / 2

    @property
    def sources(self) -> list[int]:
        return list(range(0, len(self.strips), 2))

    @property
    def drains(self) -> list[int]:
        return list(range(1, len(self.strips), 2))

    @property
    def gate(self) -> tuple[float, float]:
        x0, x1, y0, y1 = GATE_METAL
        return (self.x + sum(GATE_CONT_X) / 2, self.local_y((y0 + y1) / 2))

    @property
    def source_y(self) -> float:
        return self.local_y(sum(SOURCE_BAR) / 2)

    @property
    def drain_y(self) -> float:
        return self.local_y(self.size.finger + DRAIN_GAP + BAR_HEIGHT / 2)

    def bar(self, terminal: str) -> tuple[float, float, float, float]:
        """Metal1 bar of the 'source' or 'drain' strips as (x0, y0, x1, y1)."""
        indices = self.sources if terminal == "source" else self.drains
        left = min(self.strips[i][0] for i in indices) - BAR_END
        right = max(max(self.strips[i][1] for i in indices) + BAR_END, left + BAR_MIN)
        if terminal == "source":
            y0, y1 = SOURCE_BAR
        else:
            y0, y1 = self.size.finger + DRAIN_GAP, self.size.finger + DRAIN_GAP + BAR_HEIGHT
        low, high = sorted((self.local_y(y0), self.local_y(y1)))
        return (self.x + left, low, self.x + right, high)

    @property
    def bottom(self) -> float:
        return min(self.local_y(SOURCE_BAR[0]), self.local_y(self.size.finger + DRAIN_GAP + BAR_HEIGHT))

    @property
    def top(self) -> float:
        return max(self.local_y(SOURCE_BAR[0]), self.local_y(self.size.finger + DRAIN_GAP + BAR_HEIGHT))

    @property
    def left(self) -> float:
        return self.x - LEFT_REACH

    @property
    def right(self) -> float:
        return self.x + self.width + RIGHT_REACH


def place(component, name: str, size: Size, x: float, y: float, flip: bool = False) -> Placed:
    """Kit PCell with a gate strap, a gate contact and source and drain bars.

    Unflipped, the gate contact and the source bar lie below the Activ and
    the drain bar above it. A flipped device is mirrored about its Activ.
    """
    kind, _ = KINDS[size.model]
    device = kit.pcell(kind, w=size.w, l=size.l, ng=size.ng)
    finger = size.finger
    if flip:
        instance = component.create_inst(device)
        instance.dtrans = kdb.DTrans(0, True, x, y + finger)
    else:
        draw.place(component, device, x, y)

    strips = sorted({
        (box.left, box.right)
        for box in _boxes(device, "Metal1")
        if abs(box.bottom) < 1e-6 and abs(box.top - finger) < 1e-6
    })
    if len(strips) != size.ng + 1:
        raise kit.KitError(f"{name}: PCell {kind} gave {len(strips)} source/drain strips for ng={size.ng}")
    gates = sorted({(box.left, box.right) for box in _boxes(device, "GatPoly")})
    width = activ_width(size)
    placed = Placed(name, size, x, y, strips, width, flip)

    def rect(layer, x0, y0, x1, y1):
        draw.box(component, layer, x + x0, placed.local_y(y0), x + x1, placed.local_y(y1))

    # gate strap and contact
    rect("GatPoly", GATE_POLY_X[0], POLY_BAR[0], gates[-1][1], POLY_BAR[1])
    rect("Cont", GATE_CONT_X[0], -0.39, GATE_CONT_X[1], -0.23)
    gx0, gx1, gy0, gy1 = GATE_METAL
    rect("Metal1", gx0, gy0, gx1, gy1)

    # source bar below the Activ, drain bar above it
    for terminal, indices, (y0, y1) in (
        ("source", placed.sources, SOURCE_BAR),
        ("drain", placed.drains, (finger + DRAIN_GAP, finger + DRAIN_GAP + BAR_HEIGHT)),
    ):
        draw.box(component, "Metal1", *placed.bar(terminal))
        for i in indices:
            s0, s1 = strips[i]
            if y0 < 0:
                rect("Metal1", s0, y0, s1, 0)
            else:
                rect("Metal1", s0, finger, s1, y1)
    return placed


def activ_width(size: Size) -> float:
    device = kit.pcell(KINDS[size.model][0], w=size.w, l=size.l, ng=size.ng)
    return max(box.right for box in _boxes(device, "Activ"))


def _boxes(device, layer: str):
    index = device.kcl.layout.layer(*kit.layer(layer))
    iterator = device.kdb_cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            yield shape.dbbox().transformed(iterator.dtrans())
        iterator.next()
