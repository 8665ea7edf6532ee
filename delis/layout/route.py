# ---------------------------------------------------------------------------
# route.py    Two-channel router on Metal2 drops and Metal3 tracks
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from delis import kit
from delis.layout import draw

WIRE = 0.20
PAD = 0.29          # via_stack landing, wide side
SPACE = 0.21        # Metal2 and Metal3 spacing
TRACK_CLEAR = 0.60  # end-to-end clearance of two nets on one track


class RouteError(Exception):
    """Two nets of a channel would touch."""


@dataclass
class Segment:
    net: str
    x0: float
    y0: float
    x1: float
    y1: float

    def clashes(self, other: "Segment") -> bool:
        return (
            self.net != other.net
            and self.x0 < other.x1 + SPACE - 1e-6
            and other.x0 < self.x1 + SPACE - 1e-6
            and self.y0 < other.y1 + SPACE - 1e-6
            and other.y0 < self.y1 + SPACE - 1e-6
        )


@dataclass
class Router:
    component: object
    bottom: list[float]
    top: list[float]
    metal2: list[Segment] = field(default_factory=list)
    used: dict[float, list[tuple[float, float, str]]] = field(default_factory=dict)

    # -----------------------------------------------------------------------
    # Vias and wires
    # -----------------------------------------------------------------------

    def via(self, bottom: str, top: str, x: float, y: float, columns: int = 1, rows: int = 1):
        stack = kit.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        draw.place(self.component, stack, x, y)
        return stack

    def keep(self, net: str, x0: float, y0: float, x1: float, y1: float):
        """Reserve Metal2 that the router did not draw (pins, stacks)."""
        segment = Segment(net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for other in self.metal2:
            if segment.clashes(other):
                raise RouteError(f"Metal2 of {net} at ({x0:.2f}, {y0:.2f}) meets {other.net}")
        self.metal2.append(segment)

    def vertical(self, net: str, x: float, y0: float, y1: float):
        low, high = min(y0, y1) - WIRE / 2, max(y0, y1) + WIRE / 2
        self.keep(net, x - PAD / 2, low, x + PAD / 2, high)
        draw.box(self.component, "Metal2", x - WIRE / 2, low, x + WIRE / 2, high)

    def riser(self, net: str, x: float, y0: float, y1: float):
        """Metal2 from one Metal1 point straight to another, such as a rail."""
        self.via("Metal1", "Metal2", x, y0)
        self.via("Metal1", "Metal2", x, y1)
        self.vertical(net, x, y0, y1)

    def horizontal(self, net: str, y: float, x0: float, x1: float):
        draw.box(self.component, "Metal3", min(x0, x1) - PAD / 2, y - WIRE / 2, max(x0, x1) + PAD / 2, y + WIRE / 2)

    # -----------------------------------------------------------------------
    # Tracks
    # -----------------------------------------------------------------------

    def track(self, net: str, tracks: list[float], x0: float, x1: float, prefer: float | None = None) -> float:
        order = sorted(tracks, key=lambda y: abs(y - prefer)) if prefer is not None else tracks
        for y in order:
            if all(x1 + TRACK_CLEAR <= a or b + TRACK_CLEAR <= x0 for a, b, _ in self.used.get(y, [])):
                self.used.setdefault(y, []).append((x0, x1, net))
                return y
        raise RouteError(f"no free track for {net} between x {x0:.2f} and {x1:.2f}")

    def connect(self, net: str, bottom: list[tuple[float, float]], top: list[tuple[float, float]],
                feed: float | None = None, reach: tuple[float, ...] = ()):
        """Join Metal1 points below the devices to points above them.

        bottom and top hold (x, y) of Metal1 terminals. feed is the x of the
        Metal2 column that joins the two channels, and reach lists further
        heights that column runs to (a pin, a rail).
        """
        tracks = {}
        for side, points, choices in (("bottom", bottom, self.bottom), ("top", top, self.top)):
            if not points:
                continue
            xs = [x for x, _ in points] + ([feed] if feed is not None else [])
            y_track = self.track(net, choices, min(xs), max(xs))
            tracks[side] = y_track
            for x, y in points:
                self.via("Metal1", "Metal2", x, y)
                self.vertical(net, x, y, y_track)
                self.via("Metal2", "Metal3", x, y_track)
            if len(set(xs)) > 1:
                self.horizontal(net, y_track, min(xs), max(xs))

        if feed is not None:
            ends = list(tracks.values()) + list(reach)
            self.vertical(net, feed, min(ends), max(ends))
            for y in tracks.values():
                self.via("Metal2", "Metal3", feed, y)
        return tracks
