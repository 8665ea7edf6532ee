# ---------------------------------------------------------------------------
# devices.py    Placed kit transistors with gate, source and drain access
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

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

    # -----------------------------------------------------------------------
    # Terminals in cell coordinates
    # -----------------------------------------------------------------------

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
        return (self.x + sum(GATE_CONT_X) / 2, self.y + (y0 + y1) / 2)

    @property
    def source_y(self) -> float:
        return self.y + sum(SOURCE_BAR) / 2

    @property
    def drain_y(self) -> float:
        return self.y + self.size.finger + DRAIN_GAP + BAR_HEIGHT / 2

    @property
    def top(self) -> float:
        return self.y + self.size.finger + DRAIN_GAP + BAR_HEIGHT

    @property
    def left(self) -> float:
        return self.x - LEFT_REACH

    @property
    def right(self) -> float:
        return self.x + self.width + RIGHT_REACH

    @property
    def activ(self) -> tuple[float, float, float, float]:
        return (self.x, self.y, self.x + self.width, self.y + self.size.finger)


def place(component, name: str, size: Size, x: float, y: float) -> Placed:
    """Kit PCell with a gate strap, a gate contact and source and drain bars."""
    kind, _ = KINDS[size.model]
    device = kit.pcell(kind, w=size.w, l=size.l, ng=size.ng)
    draw.place(component, device, x, y)

    finger = size.finger
    strips = sorted(
        (box.left, box.right)
        for box in _boxes(device, "Metal1")
        if abs(box.bottom) < 1e-6 and abs(box.top - finger) < 1e-6
    )
    strips = sorted(set(strips))
    if len(strips) != size.ng + 1:
        raise kit.KitError(f"{name}: PCell {kind} gave {len(strips)} source/drain strips for ng={size.ng}")
    gates = sorted({(box.left, box.right) for box in _boxes(device, "GatPoly")})
    width = max(box.right for box in _boxes(device, "Activ"))
    placed = Placed(name, size, x, y, strips, width)

    # gate strap and contact
    draw.box(component, "GatPoly", x + GATE_POLY_X[0], y + POLY_BAR[0], x + gates[-1][1], y + POLY_BAR[1])
    draw.box(component, "Cont", x + GATE_CONT_X[0], y - 0.39, x + GATE_CONT_X[1], y - 0.23)
    gx0, gx1, gy0, gy1 = GATE_METAL
    draw.box(component, "Metal1", x + gx0, y + gy0, x + gx1, y + gy1)

    # source bar below, drain bar above
    for indices, (y0, y1) in (
        (placed.sources, (y + SOURCE_BAR[0], y + SOURCE_BAR[1])),
        (placed.drains, (y + finger + DRAIN_GAP, y + finger + DRAIN_GAP + BAR_HEIGHT)),
    ):
        left = min(strips[i][0] for i in indices)
        right = max(strips[i][1] for i in indices)
        bar_left = left - 0.07
        draw.box(component, "Metal1", x + bar_left, y0, x + max(right + 0.07, bar_left + 0.67), y1)
        for i in indices:
            s0, s1 = strips[i]
            if y0 < y:
                draw.box(component, "Metal1", x + s0, y0, x + s1, y)
            else:
                draw.box(component, "Metal1", x + s0, y + finger, x + s1, y1)
    return placed


def _boxes(device, layer: str):
    index = device.kcl.layout.layer(*kit.layer(layer))
    iterator = device.kdb_cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            yield shape.dbbox().transformed(iterator.dtrans())
        iterator.next()
