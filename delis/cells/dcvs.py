# ---------------------------------------------------------------------------
# dcvs.py    DCVS up-shifter layout, pad-pitch block
# ---------------------------------------------------------------------------

from functools import cache

from delis import kit
from delis.layout import devices, draw, frame, ports
from delis.layout.devices import Size
from delis.layout.route import Router

PINS = ["A", "Y", "VDD", "VDDH", "VSS"]
LV_N, LV_P = "sg13_lv_nmos", "sg13_lv_pmos"
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"

# ---------------------------------------------------------------------------
# Sizes (W and L in um) by drive
# ---------------------------------------------------------------------------

SIZES = {
    1: {
        "MI_N": Size(LV_N, 1.00, 0.13, 1),
        "MI_P": Size(LV_P, 2.00, 0.13, 1),
        "MN1":  Size(LV_N, 4.00, 0.13, 2),
        "MN2":  Size(LV_N, 4.00, 0.13, 2),
        "MN3":  Size(HV_N, 6.00, 0.45, 2),
        "MN4":  Size(HV_N, 6.00, 0.45, 2),
        "MP3":  Size(HV_P, 3.00, 0.45, 2),
        "MP4":  Size(HV_P, 3.00, 0.45, 2),
        "MP1":  Size(HV_P, 0.75, 0.45, 1),
        "MP2":  Size(HV_P, 0.75, 0.45, 1),
        "MO_N": Size(HV_N, 1.00, 0.45, 1),
        "MO_P": Size(HV_P, 0.50, 0.45, 1),
    },
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

NMOS_Y = 3.20                 # Activ bottom of the NMOS row
PMOS_Y = 10.20                # Activ bottom of the PMOS row
LOW = [1.80, 1.30, 0.80]      # Metal3 tracks below the NMOS row, nearest first
MID = [7.10, 7.60, 8.10, 8.60]
HIGH = [13.10, 13.60, 14.10]
GAP = 1.00                    # between two devices
FEED = 0.80                   # width of a Metal2 feed column
WELL_GAP = 4.00               # between the VDDH well and the VDD well
Y_COLUMN = 0.60               # pad pin's left end to the output column
STAGGER = 0.60                # PMOS drains clear of the NMOS drains below


def ls_up_dcvs(drive: int = 1):
    """Y = A from VDD to VDDH through a cascoded DCVS latch."""
    if drive not in SIZES:
        raise ValueError(f"ls_up_dcvs has no drive {drive} (have {sorted(SIZES)})")
    return _draw(drive)


# a cell name may exist once in gdsfactory's layout, so a second call returns the first Component
@cache
def _draw(drive: int):
    sizes = SIZES[drive]
    gf = kit.activate_pdk()
    component = gf.Component(f"ls_up_dcvs_x{drive}")
    template = frame.template.default()
    top = template.height
    router = Router(component, {"low": LOW, "mid": MID, "high": HIGH})
    placed: dict[str, devices.Placed] = {}
    feeds: dict[str, float] = {}

    # -----------------------------------------------------------------------
    # Rows, placed from the output column outwards
    # -----------------------------------------------------------------------

    x_y = template.pad_span("out")[0] + Y_COLUMN

    def row(order, y, start):
        """Place devices and feed columns left to right from start."""
        cursor = start
        for item in order:
            if item.startswith("|"):
                feeds[item[1:]] = cursor + FEED / 2
                cursor += FEED
                continue
            name, flip = item.rstrip("^"), item.endswith("^")
            placed[name] = devices.place(component, name, sizes[name], cursor + devices.LEFT_REACH, y, flip)
            cursor = placed[name].right + GAP
        return cursor

    # NMOS: ^ marks a flipped device (gate and source above, drain below)
    left_n = ["MN1", "|N1", "MN3", "MO_N^"]
    right_n = ["MN4", "MN2^", "|A", "MI_N"]
    left_p = ["MO_P"]
    right_p = ["MP3^", "MP1", "|F", "|E", "MP2", "MP4^"]

    n_start = x_y - FEED / 2 - row_width(left_n, sizes)
    row(left_n, NMOS_Y, n_start)
    feeds["Y"] = x_y
    n_end = row(right_n, NMOS_Y, x_y + FEED / 2)

    tap = 1.5
    p_start = x_y - FEED / 2 - row_width(left_p, sizes)
    vddh_taps = [frame.ntap(component, p_start - tap, PMOS_Y, tap)]
    row(left_p, PMOS_Y, p_start)
    p_end = row(right_p, PMOS_Y, x_y + FEED / 2 + STAGGER)
    vddh_taps.append(frame.ntap(component, p_end, PMOS_Y, tap))

    finger = max(sizes[n].finger for n in ("MO_P", "MP1", "MP2", "MP3", "MP4"))
    well = (p_start - tap - 0.62, PMOS_Y - 0.62, p_end + tap + 0.62, PMOS_Y + finger + 0.62)
    draw.box(component, "NWell", *well)
    draw.box(component, "ThickGateOx", well[0] - 0.2, PMOS_Y - 1.30, well[2] + 0.2, PMOS_Y + finger + 1.30)

    # VDD well: input PMOS and its tap
    vdd_left = well[2] + WELL_GAP
    feeds["A_N"] = vdd_left + 0.31 + FEED / 2
    feeds["pin_A"] = frame.track_x(well[2] + WELL_GAP / 2, template)
    end = row(["MI_P"], PMOS_Y, vdd_left + 0.31 + FEED)
    vdd_tap = frame.ntap(component, end, PMOS_Y, 1.0)
    draw.box(component, "NWell", vdd_left, PMOS_Y - 0.31, end + 1.31,
             PMOS_Y + max(sizes["MI_P"].finger, 0.78) + 0.31)

    # thick oxide over each run of hv NMOS, gate contacts included
    n_finger = max(sizes[n].finger for n in ("MN3", "MN4", "MO_N"))
    for first, last in (("MN3", "MO_N"), ("MN4", "MN4")):
        draw.box(component, "ThickGateOx", placed[first].x - 0.95, NMOS_Y - 1.30,
                 placed[last].x + placed[last].width + 0.30, NMOS_Y + n_finger + 1.30)

    # -----------------------------------------------------------------------
    # Frame, taps and supplies
    # -----------------------------------------------------------------------

    s = lambda name: (placed[name].strip_x(0), placed[name].source_y)
    d = lambda name: (placed[name].strip_x(1), placed[name].drain_y)
    g = lambda name: placed[name].gate
    vss_riser = n_start - 0.8
    vdd_risers = [g("MN3"), s("MI_P"), vdd_tap]
    keep = [feeds["pin_A"], x_y, vss_riser] + [x for x, _ in vdd_risers]
    keep += [s(name)[0] for name in ("MN2", "MO_N")]
    frame.pad_pitch(component, router, keep_out=keep)
    frame.core_pin(component, router, "A", feeds["pin_A"], template)
    frame.pad_pin(component, router, "Y", "out", 1.0, template, middle=x_y)

    for x in (n_start, n_end - 1.0):
        frame.ptap(component, x, 0.60, 2.0)
        draw.box(component, "Metal1", x + 0.07, 0.2, x + 1.93, 1.0)
    for name in ("MN1", "MI_N"):
        x0, y0 = s(name)
        draw.box(component, "Metal1", x0 - 0.15, 0.2, x0 + 0.15, y0)
    for name in ("MN2", "MO_N"):
        router.riser("VSS", s(name)[0], s(name)[1], 0.22)
    for name in ("MO_P", "MP1", "MP2"):
        x0, y0 = s(name)
        frame.vddh_stack(component, router, x0 + 0.15, y0)
    for x0, y0 in vddh_taps:
        frame.vddh_stack(component, router, x0, y0)
    for x0, y0 in vdd_risers:
        router.riser("VDD", x0, y0, top - 0.22)

    # -----------------------------------------------------------------------
    # Signal nets
    # -----------------------------------------------------------------------

    router.connect("VDD", {"low": [g("MN3"), g("MN4")]})
    router.connect("VSS", {"high": [g("MP3"), g("MP4")]}, reach=[(vss_riser, "high", 0.22)])
    router.via("Metal1", "Metal2", vss_riser, 0.22)
    router.connect("A", {"low": [g("MN1"), g("MI_N")], "mid": [g("MI_P")]},
                   feeds=[(feeds["A"], "low", "mid")], reach=[(feeds["pin_A"], "mid", top - 0.5)])
    router.connect("A_N", {"mid": [d("MI_N"), g("MN2")], "high": [d("MI_P")]},
                   feeds=[(feeds["A_N"], "mid", "high")])
    router.connect("N1", {"mid": [d("MN1")], "low": [s("MN3")]}, feeds=[(feeds["N1"], "mid", "low")])
    router.connect("N2", {"low": [d("MN2"), s("MN4")]})
    router.connect("C", {"mid": [d("MN3"), g("MO_N"), g("MO_P"), d("MP3")]})
    router.connect("D", {"mid": [d("MN4"), d("MP4")]})
    router.connect("E", {"high": [s("MP3"), d("MP1")], "mid": [g("MP2")]}, feeds=[(feeds["E"], "mid", "high")])
    router.connect("F", {"high": [s("MP4"), d("MP2")], "mid": [g("MP1")]}, feeds=[(feeds["F"], "mid", "high")])
    router.connect("Y", {"low": [d("MO_N")], "high": [d("MO_P")]}, feeds=[(x_y, "low", "high")],
                   reach=[(x_y, "low", 0.5)])

    if vdd_tap[0] + 1.0 > template.width or n_start < 0.5:
        raise kit.KitError(f"ls_up_dcvs_x{drive} does not fit the {template.width} um pad pitch")
    return ports.add(component, PINS)


def row_width(order, sizes) -> float:
    """Width that row() takes for an order of devices and feeds."""
    total = 0.0
    for item in order:
        if item.startswith("|"):
            total += FEED
        else:
            size = sizes[item.rstrip("^")]
            total += devices.LEFT_REACH + devices.activ_width(size) + devices.RIGHT_REACH + GAP
    return total
