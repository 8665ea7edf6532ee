# ---------------------------------------------------------------------------
# isolation.py    Isolation AND row cell, Y = A & EN
# ---------------------------------------------------------------------------

# One NMOS and one PMOS strip share three straight gates (A, EN and the
# inverter's Y_N). The series node between A and EN has no contact.
# Taps, wells and implants follow the kit's standard-cell frame.

from functools import cache

from delis import kit, template
from delis.layout import draw, ports

gf = kit.activate_pdk()

# ---------------------------------------------------------------------------
# Sizes (um); the schematic is written apart from this table
# ---------------------------------------------------------------------------

SIZES = {
    "nand_n": {"w": 0.74, "l": 0.13},   # A and EN in series, Y_N to VSS
    "nand_p": {"w": 1.12, "l": 0.13},   # A and EN in parallel, VDD to Y_N
    "inv_n": {"w": 0.74, "l": 0.13},    # Y_N in, Y out
    "inv_p": {"w": 1.12, "l": 0.13},
}

SITES = 5                               # cell width in CoreSite sites

# ---------------------------------------------------------------------------
# Kit rules used (um)
# ---------------------------------------------------------------------------

CONT = 0.16         # Cnt.a
CONT_SPACE = 0.18   # Cnt.b
ACT_ENC = 0.07      # Cnt.c
POLY_ENC = 0.07     # Cnt.d
CONT_GATE = 0.11    # Cnt.f
M1_END = 0.05       # M1.c1
TAP_PITCH = 0.48    # tap contacts, one per site as in the kit's cells

# frame of the kit's cells
NWELL_Y = 1.75
NWELL_OUT = 0.24
PSD_Y0, PSD_Y1 = 1.76, 3.60
PSD_OUT = 0.07
TAP_HALF = 0.15     # tap Activ, centred on each rail
PTAP_PSD = 0.18     # pSD over the p+ tap, centred on VSS

# device strips
NMOS_Y0 = 0.48      # pSD.j: 0.30 from the tap's pSD
PMOS_Y1 = 3.30      # pSD.i: 0.30 inside the top of pSD
ACT_X0 = 0.20       # left end of both strips


def _columns():
    """x of the four contact columns (left edges) and of the three gates."""
    l = SIZES["nand_n"]["l"]
    c0 = ACT_X0 + ACT_ENC
    g_a = c0 + CONT + CONT_GATE
    c1 = g_a + l + CONT_GATE
    g_en = c1 + CONT + CONT_GATE
    c2 = g_en + l + CONT_GATE
    g_inv = c2 + CONT + CONT_GATE
    # wider last diffusion so the Y column clears the inverter's gate pad
    c3 = g_inv + l + 0.195
    return (c0, c1, c2, c3), (g_a, g_en, g_inv)


def _contacts(c, x0: float, y0: float, y1: float, top_first: bool = False) -> tuple[float, float]:
    """A column of contacts between y0 and y1 (their outer edges), as many as
    fit, centred; returns the y span of the contacts."""
    n = max(1, int((y1 - y0 + CONT_SPACE + 1e-9) // (CONT + CONT_SPACE)))
    span = n * CONT + (n - 1) * CONT_SPACE
    start = y1 - span if top_first else y0 + ((y1 - y0) - span) / 2
    start = round(start, 3)
    for i in range(n):
        y = round(start + i * (CONT + CONT_SPACE), 3)
        draw.box(c, "Cont", x0, y, x0 + CONT, y + CONT)
    return start, round(start + span, 3)


@cache
def iso_and_lv() -> gf.Component:
    frame = template.default()
    height = frame["row"]["height"]
    width = round(SITES * frame["row"]["width"], 3)
    rail = frame["supply"]["rail_width"]

    wn = SIZES["nand_n"]["w"]
    wp = SIZES["nand_p"]["w"]
    if SIZES["inv_n"]["w"] != wn or SIZES["inv_p"]["w"] != wp:
        raise ValueError("one NMOS strip and one PMOS strip: NAND and inverter widths must agree")
    l = SIZES["nand_n"]["l"]

    c = gf.Component("iso_and_lv")
    (c0, c1, c2, c3), (g_a, g_en, g_inv) = _columns()
    act_x1 = round(c3 + CONT + ACT_ENC, 3)
    if act_x1 > width - 0.2:
        raise ValueError("strips do not fit the cell width")

    n_y0, n_y1 = NMOS_Y0, round(NMOS_Y0 + wn, 3)
    p_y1, p_y0 = PMOS_Y1, round(PMOS_Y1 - wp, 3)

    # Metal1 tracks between the strips
    low_y0, low_y1 = round(n_y1 + 0.16, 3), round(n_y1 + 0.42, 3)     # Y_N
    up_y0, up_y1 = round(low_y1 + 0.18, 3), round(low_y1 + 0.44, 3)   # A, EN
    col_bottom_p = round(up_y1 + 0.18, 3)   # PMOS columns that pass over a pad

    # frame, wells, implants, taps, rails
    draw.boundary(c, width, height)
    draw.box(c, "NWell", -NWELL_OUT, NWELL_Y, width + NWELL_OUT, height + TAP_HALF + NWELL_OUT)
    draw.box(c, "pSD", -PSD_OUT, PSD_Y0, width + PSD_OUT, PSD_Y1)
    draw.box(c, "pSD", -PSD_OUT, -PTAP_PSD, width + PSD_OUT, PTAP_PSD)
    for y in (0.0, height):
        draw.box(c, "Activ", 0, y - TAP_HALF, width, y + TAP_HALF)
        for k in range(SITES):
            x = k * TAP_PITCH + (TAP_PITCH - CONT) / 2
            draw.box(c, "Cont", x, y - CONT / 2, x + CONT, y + CONT / 2)
    draw.pin(c, "VSS", "Metal1", 0, -rail / 2, width, rail / 2)
    draw.pin(c, "VDD", "Metal1", 0, height - rail / 2, width, height + rail / 2)

    # strips and gates
    draw.box(c, "Activ", ACT_X0, n_y0, act_x1, n_y1)
    draw.box(c, "Activ", ACT_X0, p_y0, act_x1, p_y1)
    endcap = 0.18  # Gat.c
    for g in (g_a, g_en, g_inv):
        draw.box(c, "GatPoly", g, n_y0 - endcap, g + l, p_y1 + endcap)

    # gate pads: A and EN on the upper track, INV on the lower one
    up_cy0 = round(up_y0 + M1_END, 3)
    low_cy0 = round((low_y0 + low_y1 - CONT) / 2, 3)
    a_cx0 = round(c1 - 0.18 - CONT, 3)                  # left of the Y_N column
    en_cx0 = round(c1 + CONT + 0.18, 3)                 # right of the Y_N column
    inv_cx0 = round(g_inv + (l - CONT) / 2, 3)          # on the gate
    draw.box(c, "GatPoly", a_cx0 - POLY_ENC, up_cy0 - POLY_ENC, g_a + l, up_cy0 + CONT + POLY_ENC)
    draw.box(c, "GatPoly", g_en, up_cy0 - POLY_ENC, en_cx0 + CONT + POLY_ENC, up_cy0 + CONT + POLY_ENC)
    draw.box(c, "GatPoly", inv_cx0 - POLY_ENC, low_cy0 - POLY_ENC, inv_cx0 + CONT + POLY_ENC, low_cy0 + CONT + POLY_ENC)
    for x, y in ((a_cx0, up_cy0), (en_cx0, up_cy0), (inv_cx0, low_cy0)):
        draw.box(c, "Cont", x, y, x + CONT, y + CONT)

    # diffusion contacts
    ny = (n_y0 + ACT_ENC, n_y1 - ACT_ENC)
    py_full = (p_y0 + ACT_ENC, p_y1 - ACT_ENC)
    py_short = (col_bottom_p + M1_END, p_y1 - ACT_ENC)
    n_c0 = _contacts(c, c0, *ny)          # Y_N
    n_c2 = _contacts(c, c2, *ny)          # VSS
    n_c3 = _contacts(c, c3, *ny)          # Y
    p_c0 = _contacts(c, c0, *py_short, top_first=True)   # VDD
    p_c1 = _contacts(c, c1, *py_full)     # Y_N
    p_c2 = _contacts(c, c2, *py_short, top_first=True)   # VDD
    p_c3 = _contacts(c, c3, *py_full)     # Y

    # Metal1 supplies
    draw.box(c, "Metal1", c2, 0, c2 + CONT, n_c2[1] + M1_END)
    draw.box(c, "Metal1", c0, p_c0[0] - M1_END, c0 + CONT, height)
    draw.box(c, "Metal1", c2, p_c2[0] - M1_END, c2 + CONT, height)
    # Y_N: NMOS drain, PMOS drains, lower track, inverter gate
    draw.box(c, "Metal1", c0, n_c0[0] - M1_END, c0 + CONT, low_y1)
    draw.box(c, "Metal1", c1, low_y0, c1 + CONT, p_c1[1] + M1_END)
    draw.box(c, "Metal1", c0, low_y0, inv_cx0 + CONT, low_y1)
    # ports
    # Y: a column 0.18 um short of the right edge, wider over the PMOS strip
    # (clear of the EN pad) so that a Via1 lands on either 0.42 or 0.48 um x grid
    edge = 0.18
    y_x1 = round(width - edge, 3)
    draw.pin(c, "A", "Metal1", 0.12, up_y0, a_cx0 + CONT, up_y1)
    draw.pin(c, "EN", "Metal1", en_cx0, up_y0, round(c3 - 0.18, 3), up_y1)
    draw.pin(c, "Y", "Metal1", c3, n_c3[0] - M1_END, y_x1, p_c3[1] + M1_END)
    for name in ("Metal1", "Metal1.pin"):
        draw.box(c, name, round(c3 - 0.07, 3), col_bottom_p, y_x1, p_c3[1] + M1_END)
    return ports.add(c, ["A", "EN", "Y", "VDD", "VSS"])
