"""Cell generators: tap and fillers here, every logic cell by generators/logic.py (klayout.db).

Every number comes from the rule table (rules/sky130_hv.py) through the row template
(generators/template.py) and from the cell's topology entry (cells/topologies.yaml).
"""
import math

from rules.sky130_hv import v
from generators import template as T
from generators.connect import Probe
from generators.draw import Cell

LICON = T.LICON
LI_HALF = T.LI_W / 2
LICON_GATE = v("licon.11")     # diff licon to HV gate
DIFF_ENC = v("licon.5c")       # diff around a diff licon
POLY_ENC = v("licon.8")        # poly around a poly licon (short side)
LI_ENC = v("li.5")             # li1 past a licon on two opposite sides
LI_S = T.LI_S
# li1 stub clearance from a diffusion-contact column (both 0.17 wide)
STUB_CLEAR = round(2 * LI_HALF + LI_S, 3)


def r3(x):
    return round(x, 3)


def site_width(extent):
    """Smallest whole number of sites holding `extent` um."""
    return r3(math.ceil(round(extent / T.SITE_W, 6)) * T.SITE_W)


# ----------------------------------------------------------------------------- common
def draw_row_frame(c: Cell, width, logic_implants=True, row=None, hvntm=True):
    """Layers every cell of the row carries edge to edge: hvi, nwell, rails, boundary."""
    H = T.ROW_H
    c.box("boundary", 0, 0, width, H)
    c.box("hvi", 0, 0, width, H)
    # a cell on levels of its own keeps the library row's within SIDE_STEP of each side
    steps = row.side_levels()
    nwell_side = steps.get("nwell", (row.nwell_bot,))[0]
    c.box("nwell", 0, nwell_side, width, H)
    if logic_implants:
        c.box("nsdm", 0, 0, width, row.imp_y)
        c.box("psdm", 0, row.imp_y, width, H)
    if hvntm:
        top = steps.get("hvntm", (row.hvntm_top,))[0]
        c.box("hvntm", -T.HVNTM_EXT, row.hvntm_bot, r3(width + T.HVNTM_EXT), top)
    inner = (T.SIDE_STEP, r3(width - T.SIDE_STEP))
    if "nwell" in steps:
        lo, hi = sorted(steps["nwell"])
        # the nwell edge between: higher cuts the library's nwell, lower adds to it
        if steps["nwell"][1] > steps["nwell"][0]:
            c.cut("nwell", inner[0], lo, inner[1], hi)
        else:
            c.box("nwell", inner[0], lo, inner[1], hi)
    if hvntm and "hvntm" in steps:
        lo, hi = sorted(steps["hvntm"])
        if steps["hvntm"][1] > steps["hvntm"][0]:
            c.box("hvntm", inner[0], lo, inner[1], hi)
        else:
            c.cut("hvntm", inner[0], lo, inner[1], hi)
    # rails: met1 (the LEF pins) over li1 strips joined by one mcon per site
    for y, net in ((0.0, "VGND"), (H, "VPWR")):
        c.box("met1", 0, r3(y - T.RAIL_W / 2), width, r3(y + T.RAIL_W / 2))
        c.box("met1_pin", 0, r3(y - T.RAIL_W / 2), width, r3(y + T.RAIL_W / 2))
        c.label("met1_label", net, r3(width / 2), y)
        c.box("li1", 0, r3(y - LI_HALF), width, r3(y + LI_HALF))
        k = 0
        while T.li_pin_track(k) + T.MCON / 2 <= width - 1e-9:
            c.square("mcon", T.li_pin_track(k), y, T.MCON)
            k += 1
    # bulk labels: nwell is VPB, the substrate is VNB
    c.label("nwell_label", "VPB", r3(width / 2), r3(H - 0.5))
    # the pin is the nwell itself (Magic reads 64/16 as nwell)
    for sh in c.cell.shapes(c.layer("nwell")).each():
        c.cell.shapes(c.layer("nwell_pin")).insert(sh.box)
    # the substrate port: a pwell pin (122/16) so Magic makes VNB a port, not just a name
    c.label("sub_label", "VNB", r3(width / 2), r3(row.hvntm_bot / 2))
    c.box("sub_pin", 0, 0, width, row.hvntm_bot)
    c.label("sub_pin", "VNB", r3(width / 2), r3(row.hvntm_bot / 2))


def licon_stack(lo, hi):
    """Centres of licons that fit in [lo, hi] (licon edges included), licon.2 pitch."""
    pitch = LICON + v("licon.2")
    ys, y = [], lo
    while y + LICON <= hi + 1e-9:
        ys.append(r3(y + LICON / 2))
        y = r3(y + pitch)
    return ys


def contact_column(c: Cell, cx, centres):
    for cy in centres:
        c.square("licon", cx, cy, LICON)


# ----------------------------------------------------------------------------- tap / fill
def tap_licons(y0, y1):
    """Centres of a tap contact column over the tap [y0, y1]: the most that fit at the
    licon.2 pitch with licon.7 of tap above and below."""
    return licon_stack(r3(y0 + v("licon.7")), r3(y1 - v("licon.7")))


def tap(layout, cell, row):
    """Separate tap cell: p-tap to VGND under the nwell, n-tap to VPWR inside it.
    Returns (cell, width, contact plan, connectivity probes) (see generators/logic.py)."""
    name = cell.name
    width = r3(cell.sites * T.SITE_W)
    lv = T.tap_levels(row)
    c = Cell(layout, name)
    draw_row_frame(c, width, logic_implants=False, row=row, hvntm=False)
    H = T.ROW_H
    c.box("nsdm", 0, 0, width, lv["band0"])
    c.box("psdm", 0, lv["band0"], width, lv["p_band_top"])
    c.box("nsdm", 0, lv["p_band_top"], width, lv["top_band"])
    c.box("psdm", 0, lv["top_band"], width, H)
    # taps keep hvntm.6a from the neighbours' hvntm, which reaches HVNTM_EXT into this cell
    # (the n-tap also keeps hvdifftap.19 inside the nwell, which ends on the cell side at a row end)
    px0 = r3(T.HVNTM_EXT + v("hvntm.6a"))
    nx0 = r3(max(px0, v("hvdifftap.19")))
    cx = r3(width / 2)
    plan, probes = [], []
    for (x0, y0, y1, net_y) in ((px0, lv["ptap_bot"], lv["ptap_top"], 0.0),
                                (nx0, lv["ntap_bot"], lv["ntap_top"], H)):
        c.box("tap", x0, y0, r3(width - x0), y1)
        ys = tap_licons(y0, y1)
        contact_column(c, cx, ys)
        net, row_ = ("VGND", "p") if net_y == 0.0 else ("VPWR", "n")
        plan.append({"column": 0, "row": row_, "net": net, "x_um": cx, "tap_um": [y0, y1], "licons": len(ys)})
        probes.append(Probe(net, "sd", round(x0 * 1000) + 1, round((y0 + y1) * 500), f"{row_}-tap"))
        lo, hi = r3(ys[0] - LICON / 2 - LI_ENC), r3(ys[-1] + LICON / 2 + LI_ENC)
        if net_y == 0.0:
            c.box("li1", r3(cx - LI_HALF), r3(-LI_HALF), r3(cx + LI_HALF), hi)
        else:
            c.box("li1", r3(cx - LI_HALF), lo, r3(cx + LI_HALF), r3(H + LI_HALF))
    return c.cell, width, {"sd": [], "tap": plan, "gate": []}, probes


def fill(layout, cell, row):
    width = r3(cell.sites * T.SITE_W)
    c = Cell(layout, cell.name)
    draw_row_frame(c, width, row=row)
    return c.cell, width, {"sd": [], "tap": [], "gate": []}, []


# ----------------------------------------------------------------------------- logic
def logic(layout, cell, row):
    """Every logic cell: the one generator (generators/logic.py) on its entry and CDL."""
    from generators import logic as L
    return L.generate(layout, cell, row, draw_row_frame)


GENERATORS = {"tap": tap, "fill": fill, "logic": logic}


def width_report(gds_dir=None):
    """{cell: (width um, lower bound um)} of the built logic cells (build/gds/<cell>.gen.json)."""
    import json
    from pathlib import Path
    d = Path(gds_dir or Path(__file__).resolve().parents[1] / "build" / "gds")
    out = {}
    for f in sorted(d.glob("*.gen.json")):
        rec = json.loads(f.read_text())
        out[rec["cell"]] = (rec["width_um"], rec["lower_bound_um"])
    return out
