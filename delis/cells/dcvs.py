# ---------------------------------------------------------------------------
# dcvs.py    DCVS up-shifter layout, pad-pitch block
# ---------------------------------------------------------------------------

from delis import kit
from delis.layout import devices, draw, frame
from delis.layout.devices import Size
from delis.layout.route import Router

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

ROW_Y = 4.60                  # lower edge of every device's Activ
GAP = 1.00                    # between two devices
FEED = 0.80                   # width of a Metal2 feed column
WELL_GAP = 2.00               # from an n-well to an NMOS of the next group
TGO_GAP = 1.00                # from the thick-oxide region to a thin device
BOTTOM_TRACKS = [2.80, 2.30, 1.80, 1.30, 0.80]   # nearest first


def ls_up_dcvs(drive: int = 1):
    """Y = A from VDD to VDDH through a cascoded DCVS latch."""
    if drive not in SIZES:
        raise ValueError(f"ls_up_dcvs has no drive {drive} (have {sorted(SIZES)})")
    sizes = SIZES[drive]
    gf = kit.activate_pdk()
    component = gf.Component(f"ls_up_dcvs_x{drive}")
    template = frame.template.default()

    # -----------------------------------------------------------------------
    # Device row, left to right
    # -----------------------------------------------------------------------

    top_of_row = ROW_Y + max(size.finger for size in sizes.values()) + 0.56
    first_top = top_of_row + 0.45
    top_tracks = []
    while first_top + 0.5 * len(top_tracks) <= template.height - 0.44 - 0.45:
        top_tracks.append(round(first_top + 0.5 * len(top_tracks), 3))
    router = Router(component, BOTTOM_TRACKS, top_tracks)

    placed: dict[str, devices.Placed] = {}
    feeds: dict[str, float] = {}
    cursor = 0.6

    def device(name):
        nonlocal cursor
        placed[name] = devices.place(component, name, sizes[name], cursor + devices.LEFT_REACH, ROW_Y)
        cursor = placed[name].right + GAP

    def feed(net, x=None):
        nonlocal cursor
        feeds[net] = x if x is not None else cursor + FEED / 2
        cursor = max(cursor, feeds[net] - FEED / 2) + FEED

    # VDD well: tap and input PMOS
    vdd_well_left = cursor
    vdd_tap = frame.ntap(component, cursor + 0.3, ROW_Y, 1.0)
    cursor += 1.3 + GAP
    device("MI_P")
    vdd_well_right = placed["MI_P"].x + placed["MI_P"].width + 0.31
    draw.box(component, "NWell", vdd_well_left, ROW_Y - 0.31, vdd_well_right,
             ROW_Y + sizes["MI_P"].finger + 0.31)
    cursor = vdd_well_right + WELL_GAP

    # input and pull-down switches
    feed("A", frame.track_x(cursor + FEED / 2 + 0.2, template))
    device("MI_N")
    device("MN1")
    feed("N1")
    substrate_left = placed["MI_N"].left

    # output NMOS and the C-side cascode, beside the pad pin
    hv_left = cursor
    device("MO_N")
    feed("Y", max(cursor + FEED / 2, template.pad_span("out")[0] + 0.6))
    frame.pad_pin(component, router, "Y", "out", 1.0, template, middle=feeds["Y"])
    device("MN3")
    cursor += WELL_GAP - GAP

    # VDDH well: output PMOS, clamp and cross-coupled PMOS, a tap at each end
    well_left = cursor
    vddh_taps = [frame.ntap(component, cursor + 0.62, ROW_Y, 1.5)]
    cursor += 0.62 + 1.5 + GAP
    device("MO_P")
    feed("C")
    device("MP3")
    device("MP1")
    feed("E")
    device("MP2")
    feed("F")
    device("MP4")
    vddh_taps.append(frame.ntap(component, cursor, ROW_Y, 1.5))
    well_right = cursor + 1.5 + 0.62
    draw.box(component, "NWell", well_left, ROW_Y - 0.62, well_right,
             ROW_Y + max(sizes[n].finger for n in ("MP1", "MP2", "MP3", "MP4", "MO_P")) + 0.62)
    cursor = well_right + WELL_GAP

    # D-side cascode and its switch
    device("MN4")
    draw.box(component, "ThickGateOx", hv_left - 0.2, ROW_Y - 1.3, placed["MN4"].right + 0.2, top_of_row + 0.1)
    cursor += TGO_GAP
    feed("N2")
    feed("A_N")
    device("MN2")

    # -----------------------------------------------------------------------
    # Frame, taps and supplies
    # -----------------------------------------------------------------------

    s = lambda name, index=0: (placed[name].strip_x(placed[name].sources[index]), placed[name].source_y)
    d = lambda name, index=0: (placed[name].strip_x(placed[name].drains[index]), placed[name].drain_y)
    g = lambda name: placed[name].gate
    vdd_points = [g("MN3"), g("MN4"), s("MI_P"), vdd_tap]

    frame.pad_pitch(component, router, keep_out=[feeds["A"], feeds["Y"]] + [x for x, _ in vdd_points])
    frame.core_pin(component, router, "A", feeds["A"], template)

    for x in (substrate_left, placed["MO_N"].left, placed["MN4"].left):
        tap = frame.ptap(component, x, 0.60, 2.0)
        draw.box(component, "Metal1", x + 0.07, 0.2, x + 1.93, tap[1])

    for name in ("MI_N", "MN1", "MN2", "MO_N"):
        x0, _ = s(name)
        draw.box(component, "Metal1", x0 - 0.15, 0.2, x0 + 0.15, placed[name].source_y)
    for name in ("MP3", "MP4"):
        x0, y0 = g(name)
        draw.box(component, "Metal1", x0 - 0.2, 0.2, x0 + 0.2, y0)

    for name in ("MP1", "MP2", "MO_P"):
        x0, y0 = s(name)
        frame.vddh_stack(component, router, x0 + 0.15, y0)
    for tap in vddh_taps:
        frame.vddh_stack(component, router, *tap)

    # -----------------------------------------------------------------------
    # Signal nets
    # -----------------------------------------------------------------------

    top = template.height
    router.connect("A", [g("MI_P"), g("MI_N"), g("MN1")], [], feeds["A"], reach=(top - 0.5,))
    router.connect("A_N", [g("MN2")], [d("MI_P"), d("MI_N")], feeds["A_N"])
    router.connect("N1", [s("MN3")], [d("MN1")], feeds["N1"])
    router.connect("N2", [s("MN4")], [d("MN2")], feeds["N2"])
    for point in vdd_points:
        router.riser("VDD", point[0], point[1], top - 0.22)
    router.connect("C", [g("MO_P"), g("MO_N")], [d("MN3"), d("MP3")], feeds["C"])
    router.connect("D", [], [d("MN4"), d("MP4")])
    router.connect("E", [s("MP3"), g("MP2")], [d("MP1")], feeds["E"])
    router.connect("F", [s("MP4"), g("MP1")], [d("MP2")], feeds["F"])
    router.connect("Y", [], [d("MO_P"), d("MO_N")], feeds["Y"], reach=(0.5,))

    if cursor > template.width:
        raise kit.KitError(f"ls_up_dcvs_x{drive} needs {cursor:.2f} um, pad pitch is {template.width}")
    return component
