# ---------------------------------------------------------------------------
# well_cases.py    Small well layouts for the template deck tests
# ---------------------------------------------------------------------------

# Every tie is real geometry: Activ under nSD in NWell, Cont and Metal1, and
# for VDDH a via stack up to TopMetal1, where its label sits.

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

DBU = 0.001  # um

# (layer, datatype) from the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)

# kit rule values (rule_decks/sg13g2_tech_default.json)
NW_B1 = 1.80
NBL_C = 3.20
NBL_D = 2.20

WELL_W = 4.0   # well width (x), um
WELL_H = 4.0   # well height (y), um
NBL_OVER_ACTIV = 0.24  # ntap1: NWell and nBuLay drawn 0.24 um around Activ


class Cell:
    """Thin drawing helper in micrometres."""

    def __init__(self, name: str = "TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)

    def _li(self, ld):
        return self.layout.layer(ld[0], ld[1])

    def box(self, ld, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self._li(ld)).insert(kdb.DBox(x1, y1, x2, y2))

    def text(self, ld, s, x, y, cell=None):
        (cell or self.top).shapes(self._li(ld)).insert(kdb.DText(s, x, y))

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

    # ---- building blocks -------------------------------------------------

    def well(self, x0, y0, w=WELL_W, h=WELL_H, nbulay=False, cell=None):
        """NWell rectangle (optionally with nBuLay drawn identical to it)."""
        self.box(NWELL, x0, y0, x0 + w, y0 + h, cell)
        if nbulay:
            self.box(NBULAY, x0, y0, x0 + w, y0 + h, cell)

    def tap(self, cx, cy, cell=None):
        """n+ tie: Activ + nSD + 2 Cont + Metal1, centred at (cx, cy).

        Returns the Metal1 box (x1, y1, x2, y2)."""
        self.box(ACTIV, cx - 0.5, cy - 0.2, cx + 0.5, cy + 0.2, cell)
        self.box(NSD, cx - 0.6, cy - 0.3, cx + 0.6, cy + 0.3, cell)
        for dx in (-0.25, 0.25):
            self.box(CONT, cx + dx - 0.08, cy - 0.08, cx + dx + 0.08, cy + 0.08, cell)
        m1 = (cx - 0.45, cy - 0.15, cx + 0.45, cy + 0.15)
        self.box(METAL1, *m1, cell=cell)
        return m1

    def stack_to_topmetal1(self, cx, cy, cell=None):
        """Via stack Metal1 -> TopMetal1 centred at (cx, cy).

        Returns the TopMetal1 box."""
        self.box(METAL1, cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45, cell)
        for via, metal, hv, hm in (
            (VIA1, METAL2, 0.095, 0.45),
            (VIA2, METAL3, 0.095, 0.45),
            (VIA3, METAL4, 0.095, 0.45),
            (VIA4, METAL5, 0.095, 0.45),
        ):
            self.box(via, cx - hv, cy - hv, cx + hv, cy + hv, cell)
            self.box(metal, cx - hm, cy - hm, cx + hm, cy + hm, cell)
        self.box(TOPVIA1, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21, cell)
        tm = (cx - 0.9, cy - 0.9, cx + 0.9, cy + 0.9)
        self.box(TOPMETAL1, *tm, cell=cell)
        return tm

    def tied_well(self, x0, y0, supply, w=WELL_W, h=WELL_H, nbulay=False, label=True):
        """A well with a real tie to `supply` ('VDD', 'VSS' or 'VDDH')."""
        self.well(x0, y0, w, h, nbulay)
        cx, cy = x0 + w / 2, y0 + h / 2
        m1 = self.tap(cx, cy)
        if supply == "VDDH":
            # Metal1 strap from the tap up to a via stack above the tap
            sx, sy = cx, cy + 1.0
            self.box(METAL1, cx - 0.15, cy, cx + 0.15, sy)
            self.stack_to_topmetal1(sx, sy)
            if label:
                self.text(TOPMETAL1_TEXT, "VDDH", sx, sy)
        else:
            if label:
                self.text(METAL1_TEXT, supply, (m1[0] + m1[2]) / 2, (m1[1] + m1[3]) / 2)


# ---- cases -----------------------------------------------------------------
# Every case returns (Cell, expected) where expected maps violation class to
# "must be reported" (True) / "must not be reported" (False); classes not
# named must not be reported either.


def pair_case(gap, supply_a="VDD", supply_b="VDDH", nbl_a=False, nbl_b=False):
    """Two tied wells side by side, `gap` um apart (well edge to well edge)."""
    c = Cell()
    c.tied_well(0.0, 0.0, supply_a, nbulay=nbl_a)
    c.tied_well(WELL_W + gap, 0.0, supply_b, nbulay=nbl_b)
    return c


def nw_b1(gap):
    # No nBuLay at all: NBL.c and NBL.d cannot apply, NW.b1 alone decides.
    return pair_case(gap)


def nbl_c(gap):
    # Both wells carry nBuLay identical to the NWell (as ntap1 draws it):
    # NWell gap = nBuLay gap = nBuLay-to-NWell gap = `gap` ~ 3.2 um, which is
    # above NW.b1 (1.8) and NBL.d (2.2), so NBL.c alone decides.
    return pair_case(gap, nbl_a=True, nbl_b=True)


def nbl_d(gap):
    # Only the VDDH well has nBuLay (identical to its NWell); the VDD well has
    # none.  nBuLay(VDDH)-to-NWell(VDD) gap = NWell gap = `gap` ~ 2.2 um,
    # above NW.b1 (1.8); NBL.c needs two nBuLay regions: NBL.d alone decides.
    return pair_case(gap, nbl_a=False, nbl_b=True)


def same_supply(gap=1.0):
    """Two VDD wells 1.0 um apart, each with its own tie and VDD label."""
    return pair_case(gap, "VDD", "VDD")


def same_supply_nbl(gap=1.0):
    """Two VDDH wells with nBuLay 1.0 um apart."""
    return pair_case(gap, "VDDH", "VDDH", nbl_a=True, nbl_b=True)


def untied_well():
    """A correct VDD well plus, 10 um away, a bare NWell (no tie, no label)."""
    c = Cell()
    c.tied_well(0.0, 0.0, "VDD")
    c.well(WELL_W + 10.0, 0.0)
    return c


def tied_unlabelled_well():
    """A correct VDD well plus, 10 um away, a well tied to an unlabelled Metal1."""
    c = Cell()
    c.tied_well(0.0, 0.0, "VDD")
    c.tied_well(WELL_W + 10.0, 0.0, "VDD", label=False)
    return c


def no_labels():
    """A tied well, but the cell has no supply labels at all."""
    c = Cell()
    c.tied_well(0.0, 0.0, "VDD", label=False)
    return c


def empty_cell():
    """A top cell with nothing in it: no supply labels at all."""
    c = Cell()
    return c


def two_supplies():
    """One tie whose Metal1 is labelled VDD and also reaches VDDH on TopMetal1."""
    c = Cell()
    c.tied_well(0.0, 0.0, "VDDH")  # tie + stack + VDDH label
    # the very same Metal1 of the tie also carries a VDD label
    cx, cy = WELL_W / 2, WELL_H / 2
    c.text(METAL1_TEXT, "VDD", cx, cy)
    return c


def hierarchical(gap):
    """VDD/VDDH wells built from a child tap cell placed by instances.

    The wells and ties sit in a child cell, labels in the top cell."""
    c = Cell()
    child = c.layout.create_cell("NTAP")
    c.well(0.0, 0.0, cell=child)
    c.tap(WELL_W / 2, WELL_H / 2, cell=child)
    c.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(0.0, 0.0)))
    c.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(WELL_W + gap, 0.0)))
    c.text(METAL1_TEXT, "VDD", WELL_W / 2, WELL_H / 2)
    x1 = WELL_W + gap + WELL_W / 2
    c.box(METAL1, x1 - 0.15, WELL_H / 2, x1 + 0.15, WELL_H / 2 + 1.0)
    c.stack_to_topmetal1(x1, WELL_H / 2 + 1.0)
    c.text(TOPMETAL1_TEXT, "VDDH", x1, WELL_H / 2 + 1.0)
    return c


def ntap1_like(gap):
    """Two wells drawn as the ntap1 PCell draws them (ntap1_code.py): Activ,
    Cont, Metal1, and NWell and nBuLay both 0.24 um around the Activ; no nSD
    (n+ is the default implant for Activ outside pSD).  VDD on the left,
    VDDH (via stack) on the right; `gap` is the NWell (= nBuLay) gap."""
    c = Cell()
    tap = c.layout.create_cell("ntap1")
    w, l = 1.0, 0.4
    o = NBL_OVER_ACTIV
    c.box(ACTIV, 0.0, 0.0, w, l, cell=tap)
    for dx in (0.25, 0.75):
        c.box(CONT, dx - 0.08, l / 2 - 0.08, dx + 0.08, l / 2 + 0.08, cell=tap)
    c.box(METAL1, 0.05, 0.05, w - 0.05, l - 0.05, cell=tap)
    c.box(NWELL, -o, -o, w + o, l + o, cell=tap)
    c.box(NBULAY, -o, -o, w + o, l + o, cell=tap)
    pitch = w + 2 * o + gap
    c.top.insert(kdb.DCellInstArray(tap.cell_index(), kdb.DTrans(0.0, 0.0)))
    c.top.insert(kdb.DCellInstArray(tap.cell_index(), kdb.DTrans(pitch, 0.0)))
    c.text(METAL1_TEXT, "VDD", w / 2, l / 2)
    x1 = pitch + w / 2
    c.box(METAL1, x1 - 0.15, l / 2, x1 + 0.15, 3.0)
    c.stack_to_topmetal1(x1, 3.0)
    c.text(TOPMETAL1_TEXT, "VDDH", x1, 3.0)
    return c


def butted_tap(salblock=False):
    """A well tied only through a butted tap: one Activ polygon, p+ half
    (pSD) with the contact and the VDD label, n+ half (nSD) without contact.
    The salicide shorts the two halves (kit LVS: psd_ntap_abutt); under
    SalBlock there is no short and the well is not tied."""
    c = Cell()
    c.well(0.0, 0.0)
    c.box(ACTIV, 1.0, 1.8, 3.0, 2.2)
    c.box(PSD, 0.9, 1.7, 2.0, 2.3)
    c.box(NSD, 2.0, 1.7, 3.1, 2.3)
    c.box(CONT, 1.32, 1.92, 1.48, 2.08)
    c.box(METAL1, 1.2, 1.85, 1.6, 2.15)
    c.text(METAL1_TEXT, "VDD", 1.4, 2.0)
    if salblock:
        c.box((28, 0), 0.8, 1.6, 3.2, 2.4)
    return c


def signal_only_tie():
    """A correct VDD well plus, 10 um away, a well whose tie reaches only a
    Metal2 signal label (10/25): no supply, so not tied to a labelled supply."""
    c = Cell()
    c.tied_well(0.0, 0.0, "VDD")
    x0 = WELL_W + 10.0
    c.tied_well(x0, 0.0, "VDD", label=False)
    cx, cy = x0 + WELL_W / 2, WELL_H / 2
    c.box(VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    c.box(METAL2, cx - 0.5, cy - 0.2, cx + 0.5, cy + 0.2)
    c.text(METAL2_TEXT, "IN", cx, cy)
    return c


def two_top_cells():
    c = pair_case(5.0)
    c.layout.create_cell("OTHER_TOP")
    return c


CASES = {
    "nw_b1_fail": lambda: nw_b1(NW_B1 - 0.01),
    "nw_b1_pass": lambda: nw_b1(NW_B1 + 0.01),
    "nw_b1_trial_1p44": lambda: nw_b1(1.44),
    "nbl_c_fail": lambda: nbl_c(NBL_C - 0.01),
    "nbl_c_pass": lambda: nbl_c(NBL_C + 0.01),
    "nbl_d_fail": lambda: nbl_d(NBL_D - 0.01),
    "nbl_d_pass": lambda: nbl_d(NBL_D + 0.01),
    "same_supply": same_supply,
    "same_supply_nbl": same_supply_nbl,
    "untied_well": untied_well,
    "tied_unlabelled_well": tied_unlabelled_well,
    "no_labels": no_labels,
    "empty_cell": empty_cell,
    "two_supplies": two_supplies,
    "hier_fail": lambda: hierarchical(NW_B1 - 0.01),
    "hier_pass": lambda: hierarchical(NW_B1 + 0.01),
    "ntap1_like_pass": lambda: ntap1_like(NBL_C + 0.01),
    "ntap1_like_trial_1p44": lambda: ntap1_like(1.44),
    "butted_tap": butted_tap,
    "butted_tap_salblock": lambda: butted_tap(salblock=True),
    "signal_only_tie": signal_only_tie,
    "two_top_cells": two_top_cells,
}


def write_case(name: str, outdir: Path) -> Path:
    return CASES[name]().write(Path(outdir) / f"{name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: well_cases.py OUTDIR")
    out = Path(sys.argv[1])
    for n in CASES:
        print(write_case(n, out))
