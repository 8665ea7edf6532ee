# ---------------------------------------------------------------------------
# ist.py    Inverse Schmitt trigger on VDDH, block of its own size
# ---------------------------------------------------------------------------

from functools import cache

from delis import kit, template
from delis.layout import devices, draw, frame, ports
from delis.layout.devices import Size
from delis.layout.route import PAD, SPACE, WIRE, Router

PINS = ["A", "Y", "VDDH", "VSS"]
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"

# ---------------------------------------------------------------------------
# Sizes (W and L in um); the schematic is written apart from this table
# ---------------------------------------------------------------------------

# MP6 and MN6 set the Schmitt window (Eq. (9)), MP8 against MN10 sets Vth_L
# and MN8 against MP10 sets Vth_H (Eq. (10)). MP8 is as wide as MN10 because
# Vth_L must stay above the floor of C in ls_up_ist_x1 at cross_low. The eight
# gates on A are kept near the least width, because they load C and D there.
SIZES = {
    "MP5":  Size(HV_P, 0.50, 0.45, 1),
    "MP7":  Size(HV_P, 0.50, 0.45, 1),
    "MP6":  Size(HV_P, 1.50, 0.45, 1),
    "MN5":  Size(HV_N, 0.30, 0.45, 1),
    "MN7":  Size(HV_N, 0.30, 0.45, 1),
    "MN6":  Size(HV_N, 0.60, 0.45, 1),
    "MP8":  Size(HV_P, 0.30, 0.45, 1),
    "MP10": Size(HV_P, 0.75, 0.45, 1),
    "MP9":  Size(HV_P, 1.00, 0.45, 1),
    "MN8":  Size(HV_N, 0.30, 1.00, 1),
    "MN10": Size(HV_N, 0.30, 0.45, 1),
    "MN9":  Size(HV_N, 1.00, 0.45, 1),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# Each column holds, bottom to top, a device on VSS, the stacked NMOS, the
# stacked PMOS and a device on VDDH. Within a column the lower device's drain
# and the stacked device's source are one net, so they are joined on Metal1.
COLUMNS = (
    ("MN8", "MN7", "MP7", "MP8"),       # gates on A, drains on S and Y
    ("MN5", "MN6", "MP6", "MP5"),       # SN, SP and the feedback pair
    ("MN10", "MN9", "MP9", "MP10"),     # YN, YP and the pair gated by S
)

EDGE = 0.15                   # device shapes and NWell inside the boundary
M1_SPACE = 0.18               # M1.b
WELL = 0.62                   # NW.c1 and NW.d1 inside ThickGateOx
PITCH = PAD + SPACE           # centres of Metal2 columns on two nets
STUB = 0.52                   # shortest Metal2 drop to a track (M2.d)
TGO_OVER = 0.27               # TGO.a, thick oxide over every Activ
TAP_LENGTH = 0.78             # ntap1 and ptap1 as frame draws them
TAP_METAL = 0.08              # their Metal1 inside the Activ
TAP_CLEAR = 0.21              # tap Activ to Activ of the other implant (pSD.d, pSD.d1)


# a cell name may exist once in gdsfactory's layout, so a second call returns the first Component
@cache
def ist_hv():
    """Y = !A on VDDH through an inverse Schmitt trigger, with S labelled for probing."""
    gf = kit.activate_pdk()
    component = gf.Component("ist_hv")
    spec = template.default()
    rail = spec["supply"]["rail_width"]
    finger = {name: size.finger for name, size in SIZES.items()}
    n1, n2, p2, p1 = zip(*COLUMNS)
    widest = lambda row: max(finger[name] for name in row)

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------

    drop = -devices.SOURCE_BAR[0]                      # Activ to the outer edge of its source bar
    rise = devices.DRAIN_GAP + devices.BAR_HEIGHT      # Activ to the outer edge of its drain bar

    # The sources of N1 and P1 lie on the rails. MN8 and MP8 have their Y
    # drains next to the SN and SP bars, and MN6 and MP6 their supply drains
    # next to each other.
    n1_bottom = drop
    n2_bottom = n1_bottom + drop + M1_SPACE + max(widest(n1), finger["MN8"] + rise)
    p2_top = n2_bottom + max(widest(n2) + 2 * WELL + widest(p2),
                             finger["MN6"] + finger["MP6"] + 2 * rise + M1_SPACE)
    p1_top = p2_top + drop + M1_SPACE + max(widest(p1), finger["MP8"] + rise)
    height = p1_top + drop

    def seat(name):
        """Activ bottom and flip of a device. The PMOS are flipped, so gates and sources face up."""
        if name in n1:
            return n1_bottom, False
        if name in n2:
            return n2_bottom, False
        return (p2_top if name in p2 else p1_top) - finger[name], True

    # -----------------------------------------------------------------------
    # Columns
    # -----------------------------------------------------------------------

    placed: dict[str, devices.Placed] = {}
    gate_reach = -devices.GATE_METAL[0]
    gate_x = sum(devices.GATE_CONT_X) / 2

    def column(index, x):
        """Place a column at x and return the right end of its Metal1."""
        right = x
        for name in COLUMNS[index]:
            device = placed[name] = devices.place(component, name, SIZES[name], x, *seat(name))
            right = max(right, device.bar("source")[2], device.bar("drain")[2], device.x + device.width)
        return right

    right = column(0, EDGE + gate_reach)
    right = column(1, right + M1_SPACE + gate_reach)

    # The VSS riser runs between MN6's drain and the gates of column 3, with
    # the ptap below it and the ntap beside MP5. Their Metal1 keeps clear of
    # the gate pads of column 3.
    x_vss = placed["MN6"].strip_x(1) + PITCH
    ptap_x = placed["MN5"].x + placed["MN5"].width + TAP_CLEAR
    ntap_x = placed["MP5"].x + placed["MP5"].width + TAP_CLEAR
    # a narrow MP5 has a drain bar longer than its Activ, which the ntap's Metal1 must clear
    ntap_x = max(ntap_x, placed["MP5"].bar("drain")[2] + M1_SPACE - TAP_METAL)
    tap_room = frame.NTAP_MIN - TAP_METAL + M1_SPACE + gate_reach
    x3 = max(right + M1_SPACE + gate_reach, x_vss + PITCH - gate_x, ptap_x + tap_room, ntap_x + tap_room)
    column(2, x3)
    tap_end = x3 - gate_reach - M1_SPACE + TAP_METAL
    width = max(placed[name].x + placed[name].width for name in COLUMNS[2]) + WELL + EDGE

    # -----------------------------------------------------------------------
    # Wells, thick oxide, rails and taps
    # -----------------------------------------------------------------------

    pmos = [placed[name] for name in p2 + p1]
    draw.box(component, "NWell", min(p.x for p in pmos) - WELL, p2_top - widest(p2) - WELL,
             max(p.x + p.width for p in pmos) + WELL, p1_top + WELL)
    draw.box(component, "ThickGateOx", 0, 0, width, height)
    draw.boundary(component, width, height)
    draw.pin(component, "VSS", "Metal1", 0, 0, width, rail)
    draw.pin(component, "VDDH", "Metal1", 0, height - rail, width, height)

    frame.ptap(component, ptap_x, TGO_OVER, tap_end - ptap_x)
    frame.ntap(component, ntap_x, p1_top - TAP_LENGTH, tap_end - ntap_x, TAP_LENGTH)
    draw.box(component, "Metal1", ntap_x + TAP_METAL, p1_top - TAP_LENGTH + TAP_METAL,
             tap_end - TAP_METAL, height - rail)

    # -----------------------------------------------------------------------
    # Metal1 joins
    # -----------------------------------------------------------------------

    def join(main, other):
        """Stretch the main bar over the other one and fill the gap between them."""
        a, b = placed[main[0]].bar(main[1]), placed[other[0]].bar(other[1])
        draw.box(component, "Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        draw.box(component, "Metal1", b[0], min(a[1], b[1]), b[2], max(a[3], b[3]))

    join(("MN6", "source"), ("MN5", "drain"))        # SN
    join(("MN9", "source"), ("MN10", "drain"))       # YN
    join(("MP6", "source"), ("MP5", "drain"))        # SP
    join(("MP9", "source"), ("MP10", "drain"))       # YP
    join(("MN7", "drain"), ("MP7", "drain"))         # S
    join(("MN9", "drain"), ("MP9", "drain"))         # Y
    join(("MN6", "source"), ("MN7", "source"))       # SN across columns 1 and 2
    join(("MP6", "source"), ("MP7", "source"))       # SP across columns 1 and 2

    # MP6's drain reaches over to the VSS riser
    x0, y0, _, y1 = placed["MP6"].bar("drain")
    draw.box(component, "Metal1", x0, y0, x_vss + PAD / 2, y1)

    # -----------------------------------------------------------------------
    # Routing
    # -----------------------------------------------------------------------

    gate = lambda name: placed[name].gate
    drain = lambda name: (placed[name].strip_x(1), placed[name].drain_y)
    x_a = gate("MN8")[0]
    x_y = placed["MN9"].strip_x(1)
    s_track = (n2_bottom + widest(n2) + p2_top - widest(p2)) / 2
    s_drain = max((drain("MN7"), drain("MP7")), key=lambda point: abs(point[1] - s_track))
    y_tracks = (drain("MN8")[1] + STUB, drain("MP8")[1] - STUB)
    router = Router(component, {
        "a_low":  [gate("MN5")[1] - STUB],
        "y_low":  [y_tracks[0]],
        "s":      [s_track],
        "y_high": [y_tracks[1]],
        "a_high": [gate("MP5")[1] + STUB],
    })

    router.riser("VDDH", placed["MN6"].strip_x(1), placed["MN6"].drain_y, height - rail / 2)
    router.riser("VSS", x_vss, placed["MP6"].drain_y, rail / 2)

    # A runs up column 1 over the gates of MN8, MN7, MP7 and MP8
    router.connect("A", {"a_low": [gate("MN5"), gate("MN10")], "a_high": [gate("MP5"), gate("MP10")]},
                   feeds=[(x_a, "a_low", "a_high")])
    for name in COLUMNS[0]:
        router.via("Metal1", "Metal2", *gate(name))

    router.connect("S", {"s": [s_drain, gate("MN6"), gate("MP6"), gate("MN9"), gate("MP9")]})
    router.connect("Y", {"y_low": [drain("MN8")], "y_high": [drain("MP8")]},
                   feeds=[(x_y, "y_low", "y_high")])
    router.via("Metal1", "Metal2", x_y, (drain("MN9")[1] + drain("MP9")[1]) / 2)

    # -----------------------------------------------------------------------
    # Pins and the probe label
    # -----------------------------------------------------------------------

    y_pin = sum(y_tracks) / 2
    half = spec["block"]["pin_width"] / 2
    router.keep("A", 0, y_pin - half, x_a, y_pin + half)
    draw.pin(component, "A", "Metal2", 0, y_pin - half, x_a + WIRE / 2, y_pin + half)
    router.keep("Y", x_y, y_pin - half, width, y_pin + half)
    draw.pin(component, "Y", "Metal2", x_y - WIRE / 2, y_pin - half, width, y_pin + half)
    draw.label(component, "S", "Metal2", gate("MN6")[0], s_track)
    return ports.add(component, PINS, inner=("S",))
