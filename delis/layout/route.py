# ---------------------------------------------------------------------------
# route.py    Channel router on Metal2 drops and Metal3 tracks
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
    channels: dict[str, list[float]]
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

    def reserve(self, owner: str, y: float, x0: float, x1: float):
        """Hold a stretch of one track, such as where a subcell has Metal3 of its own."""
        self.used.setdefault(y, []).append((x0, x1, owner))

    def track(self, net: str, tracks: list[float], x0: float, x1: float) -> float:
        for y in tracks:
            if all(x1 + TRACK_CLEAR <= a or b + TRACK_CLEAR <= x0 for a, b, _ in self.used.get(y, [])):
                self.used.setdefault(y, []).append((x0, x1, net))
                return y
        raise RouteError(f"no free track for {net} between x {x0:.2f} and {x1:.2f}")

    def connect(self, net: str, terminals: dict[str, list[tuple[float, float]]],
                feeds: list[tuple[float, str, str]] = (), reach: list[tuple[float, str, float]] = ()):
        """Join Metal1 terminals through the channels.

        terminals maps a channel to the (x, y) of Metal1 points that drop to
        it. feeds are Metal2 columns (x, channel, channel) that join two
        channels, and reach holds columns (x, channel, y) from a channel's
        track to a pin or rail.
        """
        spans: dict[str, list[float]] = {}
        for channel, points in terminals.items():
            spans.setdefault(channel, []).extend(x for x, _ in points)
        for x, first, second in feeds:
            spans.setdefault(first, []).append(x)
            spans.setdefault(second, []).append(x)
        for x, channel, _ in reach:
            spans.setdefault(channel, []).append(x)

        # a channel reached at one x only needs no track: its Metal2 runs on
        # through that height, and a lone Metal3 landing would break M3.d
        tracks, lone = {}, set()
        for channel, xs in spans.items():
            if channel not in self.channels:
                raise RouteError(f"{net}: no channel {channel}")
            if max(xs) - min(xs) < 1e-6:
                lone.add(channel)
                tracks[channel] = self.channels[channel][0]
                continue
            tracks[channel] = y = self.track(net, self.channels[channel], min(xs), max(xs))
            self.horizontal(net, y, min(xs), max(xs))

        def land(x, channel):
            if channel not in lone:
                self.via("Metal2", "Metal3", x, tracks[channel])

        for channel, points in terminals.items():
            for x, y in points:
                self.via("Metal1", "Metal2", x, y)
                self.vertical(net, x, y, tracks[channel])
                land(x, channel)
        for x, first, second in feeds:
            self.vertical(net, x, tracks[first], tracks[second])
            land(x, first)
            land(x, second)
        for x, channel, y in reach:
            self.vertical(net, x, tracks[channel], y)
            land(x, channel)
        return tracks
