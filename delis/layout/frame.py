# ---------------------------------------------------------------------------
# frame.py    Pad-pitch frame: rails, straps, VDDH and pins
# ---------------------------------------------------------------------------

from delis import kit, template
from delis.layout import draw


def pad_pitch(component, router, keep_out: list[float]) -> template.Template:
    """Rails, straps and their stacks of a pad-pitch block."""
    frame = template.default()
    width, height = frame.width, frame.height
    supply = frame["supply"]
    rail = supply["rail_width"]
    strap = supply["strap_width"]
    metal, straps = supply["rail_layer"], supply["strap_layers"]

    draw.boundary(component, width, height)

    # Metal1 rails and their straps, stacked to the top strap layer
    for net, y0, y1, s0, s1 in (
        ("VSS", 0.0, rail, 0.0, strap),
        ("VDD", height - rail, height, height - strap, height),
    ):
        draw.pin(component, net, metal, 0.0, y0, width, y1)
        for upper in straps:
            draw.pin(component, net, upper, 0.0, s0, width, s1)
        y = (y0 + y1) / 2
        x = supply["via_pitch"] / 2
        while x < width - 0.5:
            if all(abs(x - other) > 1.2 for other in keep_out):
                router.via(metal, straps[-1], x, y, columns=3)
                router.keep(net, x - 0.56, y - 0.1, x + 0.56, y + 0.1)
            x += supply["via_pitch"]

    # VDDH on TopMetal1
    y_mid = supply["vddh_y"]
    half = supply["vddh_width"] / 2
    draw.pin(component, "VDDH", supply["vddh_layer"], 0.0, y_mid - half, width, y_mid + half)
    return frame


def core_pin(component, router, net: str, x: float, frame: template.Template):
    block = frame["block"]
    half = block["pin_width"] / 2
    top = frame.height
    draw.pin(component, net, block["pin_layer"], x - half, top - block["pin_length"], x + half, top)
    router.keep(net, x - half, top - block["pin_length"], x + half, top)


def pad_pin(component, router, net: str, direction: str, width: float, frame: template.Template,
            middle: float | None = None):
    """Metal2 pin at the pad edge, inside the x range of the pad's own pin."""
    block = frame["block"]
    x0, x1 = frame.pad_span(direction)
    half = min(width, x1 - x0) / 2
    if middle is None:
        middle = (x0 + x1) / 2
    if middle - half < x0 - 1e-6 or middle + half > x1 + 1e-6:
        raise template.TemplateError(f"pin {net} at x {middle:.2f} lies outside pad pin span {x0}..{x1}")
    draw.pin(component, net, block["pin_layer"], middle - half, 0.0, middle + half, block["pin_length"])
    router.keep(net, middle - half, 0.0, middle + half, block["pin_length"])
    return middle


def track_x(x: float, frame: template.Template) -> float:
    pitch = frame["block"]["track"]
    return round(x / pitch) * pitch


def vddh_stack(component, router, x: float, y: float):
    router.via("Metal1", "TopMetal1", x, y, columns=2, rows=2)
    router.keep("VDDH", x - 0.35, y - 0.305, x + 0.35, y + 0.305)


NTAP_MIN = 0.52    # the PCell's nBuLay grows 0.48 um, so shorter taps break NBL.a


def ntap(component, x: float, y: float, w: float, l: float = 0.78):
    if min(w, l) < NTAP_MIN:
        raise kit.KitError(f"ntap1 of {w} by {l} um is under {NTAP_MIN} um and breaks NBL.a")
    tap = kit.pcell("ntap1", w=w, l=l)
    draw.place(component, tap, x, y)
    return (x + w / 2, y + l / 2)


def ptap(component, x: float, y: float, w: float):
    tap = kit.pcell("ptap1", w=w, l=0.78)
    draw.place(component, tap, x, y)
    return (x + w / 2, y + 0.39)
