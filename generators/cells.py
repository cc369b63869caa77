"""Cell generators: tap, fillers and the static symmetric C2, drawn with klayout.db.

Every number comes from the rule table (rules/sky130_hv.py) through the row template
(generators/template.py) and from the cell's topology entry (cells/topologies.yaml).
"""
import math

from rules.sky130_hv import v
from generators import template as T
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
    c.box("nwell", 0, row.nwell_bot, width, H)
    if logic_implants:
        c.box("nsdm", 0, 0, width, row.imp_y)
        c.box("psdm", 0, row.imp_y, width, H)
    if hvntm:
        c.box("hvntm", -T.HVNTM_EXT, row.hvntm_bot, r3(width + T.HVNTM_EXT), row.hvntm_top)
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
    c.box("nwell_pin", 0, row.nwell_bot, width, H)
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
def tap(layout, name, entry, row):
    """Separate tap cell: p-tap to VGND under the nwell, n-tap to VPWR inside it."""
    width = r3(entry["sites"] * T.SITE_W)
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
    for (x0, y0, y1, net_y) in ((px0, lv["ptap_bot"], lv["ptap_top"], 0.0),
                                (nx0, lv["ntap_bot"], lv["ntap_top"], H)):
        c.box("tap", x0, y0, r3(width - x0), y1)
        ys = licon_stack(r3(y0 + v("licon.7")), r3(y1 - v("licon.7")))
        contact_column(c, cx, ys)
        lo, hi = r3(ys[0] - LICON / 2 - LI_ENC), r3(ys[-1] + LICON / 2 + LI_ENC)
        if net_y == 0.0:
            c.box("li1", r3(cx - LI_HALF), r3(-LI_HALF), r3(cx + LI_HALF), hi)
        else:
            c.box("li1", r3(cx - LI_HALF), lo, r3(cx + LI_HALF), r3(H + LI_HALF))
    return c.cell, width


def fill(layout, name, entry, row):
    width = r3(entry["sites"] * T.SITE_W)
    c = Cell(layout, name)
    draw_row_frame(c, width, row=row)
    return c.cell, width


# ----------------------------------------------------------------------------- C2
# Diffusion order shared by the n and p rows (one Euler path, inverter first):
#   Y | YB | VS | A | X | B | VS | A | S | B | YB | Y | X
# where VS is VGND/VPWR, X is XN/XP (feedback branch node), S is N1/P1 (series node).
C2SYM_COLUMNS = [
    # (kind, n-net, p-net, contacted)
    ("d", "Y", "Y", True), ("g", "YB"),
    ("d", "VGND", "VPWR", True), ("g", "A"),
    ("d", "XN", "XP", True), ("g", "B"),
    ("d", "VGND", "VPWR", True), ("g", "A"),
    ("d", "N1", "P1", False), ("g", "B"),
    ("d", "YB", "YB", True), ("g", "Y"),
    ("d", "XN", "XP", True),
]


def place_columns(columns, x_left):
    """x of every diffusion-column centre and gate; returns (cols, diff_left, diff_right)."""
    L = v("hvpoly.13")
    out, x = [], x_left
    first = True
    for i, col in enumerate(columns):
        if col[0] == "g":
            out.append(dict(kind="g", net=col[1], x0=x, x1=r3(x + L), xc=r3(x + L / 2)))
            x = r3(x + L)
            continue
        last = i == len(columns) - 1
        if col[3]:
            pre = DIFF_ENC if first else LICON_GATE
            post = DIFF_ENC if last else LICON_GATE
            cx = r3(x + pre + LICON / 2)
            out.append(dict(kind="d", n=col[1], p=col[2], contacted=True, xc=cx))
            x = r3(x + pre + LICON + post)
        else:
            out.append(dict(kind="d", n=col[1], p=col[2], contacted=False, xc=r3(x + v("poly.2") / 2)))
            x = r3(x + v("poly.2"))
        first = False
    return out, x_left, x


def c2sym(layout, name, entry, row):
    from cells.library import load
    devs = {d.name: dict(type=d.type, w=d.w, l=d.l) for d in load()[name].devices}
    wn = {d["w"] for d in devs.values() if d["type"] == "nfet"}
    wp = {d["w"] for d in devs.values() if d["type"] == "pfet"}
    if len(wn) != 1 or len(wp) != 1:
        raise ValueError(f"cells/topologies.yaml: {name}: F0 static C2 draws one W per device type")
    if {d["l"] for d in devs.values()} != {v("hvpoly.13")}:
        raise ValueError(f"cells/topologies.yaml: {name}: L must be {v('hvpoly.13')} (rule hvpoly.13)")
    wn, wp = wn.pop(), wp.pop()
    if wn > row.wn + 1e-9 or wp > row.wp + 1e-9:
        raise ValueError(f"cells/topologies.yaml: {name}: W_N {wn} / W_P {wp} exceed the library row "
                         f"({row.wn} / {row.wp}); every cell shares the row's wells and implants")
    H = T.ROW_H

    # columns packed from the left; the site slack stays on the right, because the Y column
    # on the left must sit centred on its li1 pin track and keep li.3/2 from the cell side
    cols, dl, dr = place_columns(C2SYM_COLUMNS, T.DIFF_SIDE)
    width = site_width(dr + T.DIFF_SIDE)
    d = [col for col in cols if col["kind"] == "d"]
    g = [col for col in cols if col["kind"] == "g"]

    c = Cell(layout, name)
    draw_row_frame(c, width, row=row)

    # diffusions and gates
    c.box("diff", dl, row.ndiff_bot, dr, row.ndiff_top)
    c.box("diff", dl, row.pdiff_bot, dr, row.pdiff_top)
    for gc in g:
        c.box("poly", gc["x0"], row.poly_bot, gc["x1"], row.poly_top)

    # met1 tracks used inside the cell (the rest are the router's)
    k_x, k_y, k_yb = 2, 4, 5            # XN strap, Y feedback, YB to the inverter gate
    k_a, k_a2, k_b, k_b2 = 3, 1, 6, 7    # router access tracks of the A and B pins (two each)
    y_x, y_y, y_yb = T.met1_track(k_x), T.met1_track(k_y), T.met1_track(k_yb)
    y_a, y_a2, y_b, y_b2 = (T.met1_track(k) for k in (k_a, k_a2, k_b, k_b2))

    # gate contacts: A on level L1, B on L2, Y (feedback gate) on L1, YB (inverter gate) on L2
    l1 = r3((row.l1_bot + row.l1_top) / 2)
    l2 = r3((row.l2_bot + row.l2_top) / 2)
    g_yb, g_a1, g_b1, g_a2, g_b2, g_y = g
    pc = {}
    pc["yb"] = (g_yb["xc"], l2)
    pc["a1"] = (g_a1["xc"], l1)
    pc["b1"] = (g_b1["xc"], l2)
    pc["a2"] = (g_a2["xc"], l1)
    # B's second contact hugs the left of its gate: the YB column runs through the gap on its right
    pc["b2"] = (r3(g_b2["x0"] + POLY_ENC + LICON / 2), l2)
    pc["y"] = (g_y["xc"], l1)
    for (x, y) in pc.values():
        c.square("licon", x, y, LICON)
    xs = [x for x, _ in pc.values()]
    c.box("npc", r3(min(xs) - LICON / 2 - v("licon.15")), row.npc_bot,
          r3(max(xs) + LICON / 2 + v("licon.15")), row.npc_top)

    # diffusion contact stacks
    n_ys = licon_stack(r3(row.ndiff_bot + DIFF_ENC), r3(row.ndiff_top - DIFF_ENC))
    p_lo, p_hi = r3(row.pdiff_bot + DIFF_ENC), r3(row.pdiff_top - DIFF_ENC)
    p_ys = licon_stack(p_lo, p_hi)
    n_li = (r3(n_ys[0] - LICON / 2 - LI_ENC), r3(n_ys[-1] + LICON / 2 + LI_ENC))
    p_li = (r3(p_ys[0] - LICON / 2 - LI_ENC), r3(p_ys[-1] + LICON / 2 + LI_ENC))

    # pins A, B: li1 stubs on li1 pin tracks, reaching a free met1 track
    def stub_track(lo_col, hi_col):
        lo = r3(lo_col["xc"] + STUB_CLEAR)
        hi = r3(hi_col["xc"] - STUB_CLEAR)
        k = math.ceil(round((lo - T.LI_PIN_OFF) / T.LI_PIN_PITCH, 6))
        t = T.li_pin_track(k)
        if t > hi + 1e-9:
            raise ValueError(f"generators/cells.py: {name}: no li1 pin track between x={lo} and {hi}")
        return t
    t_a = stub_track(d[3], d[5])          # over the A gate, next to the uncontacted series node
    t_b = stub_track(d[2], d[5])
    if abs(t_b - t_a) < 1e-9:             # keep the two pins on different tracks
        t_b = r3(t_b + T.LI_PIN_PITCH) if t_b + T.LI_PIN_PITCH <= d[5]["xc"] - STUB_CLEAR else r3(t_b - T.LI_PIN_PITCH)

    # p-row horizontal XP strap (li1) sits above the B stub and the YB contact, below VPWR's
    b_stub_top = r3(max(y_b, y_b2) + T.MCON / 2)
    xp_bot = r3(max(b_stub_top + LI_S, p_ys[0] + LICON / 2 + LI_ENC + LI_S))
    xp_top = r3(xp_bot + T.LI_W)
    yb_p_ys = licon_stack(p_lo, r3(xp_bot - LI_S - LI_ENC))
    vp_inner_ys = licon_stack(r3(xp_top + LI_S + LI_ENC), p_hi)
    if not yb_p_ys or not vp_inner_ys:
        raise ValueError(f"generators/cells.py: {name}: W_P {row.wp} too small for the XP strap (rule li.3)")

    li = []   # (net, box) for li1 shapes
    for i, col in enumerate(d):
        if not col["contacted"]:
            continue
        x = col["xc"]
        nnet, pnet = col["n"], col["p"]
        # n row
        contact_column(c, x, n_ys)
        if nnet == "VGND":
            li.append(("VGND", (x - LI_HALF, -LI_HALF, x + LI_HALF, n_li[1])))
        elif nnet in ("Y", "YB"):
            pass   # drawn with the p side as one column through the gap
        else:
            li.append((nnet, (x - LI_HALF, n_li[0], x + LI_HALF, n_li[1])))
        # p row
        if pnet == "VPWR":
            ys = p_ys if i == 1 else vp_inner_ys       # inner VPWR column sits above the XP strap
            contact_column(c, x, ys)
            li.append(("VPWR", (x - LI_HALF, r3(ys[0] - LICON / 2 - LI_ENC), x + LI_HALF, r3(H + LI_HALF))))
        elif pnet == "YB":
            contact_column(c, x, yb_p_ys)
            li.append(("YB", (x - LI_HALF, n_li[0], x + LI_HALF, r3(yb_p_ys[-1] + LICON / 2 + LI_ENC))))
        elif pnet == "Y":
            contact_column(c, x, p_ys)
            # the Y column is also the Y pin: widen it over the nearest li1 pin track
            # (centred on the track so the pin's centre is the track's)
            t_y = T.li_pin_track(max(0, math.floor(round((x - T.LI_PIN_OFF) / T.LI_PIN_PITCH, 6))))
            half = r3(max(LI_HALF, abs(x - t_y) + LI_HALF))
            if t_y - half < LI_S / 2 - 1e-9:
                raise ValueError(f"generators/cells.py: {name}: Y column {t_y - half} um from the cell side "
                                 f"(rule li.3 across abutment needs {LI_S / 2})")
            li.append(("Y", (t_y - half, n_li[0], t_y + half, p_li[1]), "pin"))
        else:
            contact_column(c, x, p_ys)
            li.append((pnet, (x - LI_HALF, p_li[0], x + LI_HALF, p_li[1])))
    # XP strap between the two XP columns
    li.append(("XP", (d[2]["xc"] - LI_HALF, xp_bot, d[6]["xc"] + LI_HALF, xp_top)))

    # A: L1 strap from the first A contact to the stub, stub down to met1 track k_a
    ax0 = r3(pc["a1"][0] - LICON / 2 - LI_ENC)
    ax1 = r3(max(pc["a2"][0] + LICON / 2 + LI_ENC, t_a + LI_HALF))
    li.append(("A", (ax0, row.l1_bot, ax1, row.l1_top), "pin"))
    # (the stub runs down past the XN strap's track to a second free track, k_a2)
    li.append(("A", (t_a - LI_HALF, r3(min(y_a, y_a2) - T.MCON / 2), t_a + LI_HALF, row.l1_top), "pin"))
    # B: L2 strap, stub up to met1 track k_b
    bx0 = r3(min(pc["b1"][0], t_b) - LICON / 2 - LI_ENC)
    bx1 = r3(max(pc["b2"][0] + LICON / 2 + LI_ENC, t_b + LI_HALF))
    li.append(("B", (bx0, row.l2_bot, bx1, row.l2_top), "pin"))
    li.append(("B", (t_b - LI_HALF, row.l2_bot, t_b + LI_HALF, b_stub_top), "pin"))
    # YB inverter-gate pad (L2) and Y feedback-gate pad (L1): vertical pads carrying an mcon
    for net, key, ym in (("YB", "yb", y_yb), ("Y", "y", y_y)):
        x, y = pc[key]
        lo = min(y - LICON / 2 - LI_ENC, ym - T.MCON / 2)
        hi = max(y + LICON / 2 + LI_ENC, ym + T.MCON / 2)
        li.append((net, (x - LI_HALF, r3(lo), x + LI_HALF, r3(hi))))

    for net, (x0, y0, x1, y1), *pin in li:
        c.box("li1", r3(x0), r3(y0), r3(x1), r3(y1))
        if pin:
            c.box("li1_pin", r3(x0), r3(y0), r3(x1), r3(y1))

    # met1 straps inside the cell: XN (n row), Y feedback, YB to the inverter gate
    def strap(x_a, x_b, y):
        for x in (x_a, x_b):
            c.square("mcon", x, y, T.MCON)
        lo, hi = min(x_a, x_b), max(x_a, x_b)
        c.box("met1", r3(lo - T.MCON / 2 - T.M1_ENC_LONG), r3(y - T.MCON / 2 - T.M1_ENC_SHORT),
              r3(hi + T.MCON / 2 + T.M1_ENC_LONG), r3(y + T.MCON / 2 + T.M1_ENC_SHORT))
    strap(d[2]["xc"], d[6]["xc"], y_x)
    strap(d[0]["xc"], pc["y"][0], y_y)
    strap(pc["yb"][0], d[5]["xc"], y_yb)

    # pin labels on the router's tracks
    c.label("li1_label", "A", t_a, y_a)
    c.label("li1_label", "B", t_b, y_b)
    c.label("li1_label", "Y", t_y, T.met1_track(7))
    return c.cell, width


GENERATORS = {"tap": tap, "fill": fill, "logic": c2sym}
