"""Per-rule DRC test shapes: for every rule in rules/sky130_hv.py, a minimum
shape that must pass and a just-below one (value - one 0.005 um grid step; for
`exact` rules also just above) that must fail.

Every case is drawn in a legal context (HV shapes inside hvi, diff with its
implants, each nwell with a contacted n-tap, each tap contacted) so that a
passing case has zero errors from any rule of any checker.  Values come from the
rule table; only the context (sizes not under test) is drawn here.

build_gds(path) writes one GDS: top cell RULE_CASES holding one cell per case,
far apart, and returns {case_cell: Case}.
"""
from dataclasses import dataclass

import klayout.db as db

from rules import sky130_hv as T

GRID = T.GRID
PITCH = 25.0          # um between case origins: far beyond any rule distance
COLUMNS = 12
TOP = "RULE_CASES"


def um(x):
    return int(round(x * 1000))


def snap(x):
    return round(round(x / GRID) * GRID, 4)


def v(key):
    return T.v(key)


class Draw:
    """Rectangles on named layers of one cell (um)."""

    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.auto_hvi = True
        self.has_ndiff = False   # n-diff needs a p-tap within 15 um (Magic LU.2)
        self.has_ptap = False

    def box(self, layer, x1, y1, x2, y2):
        l, d = T.LAYERS[layer]
        li = self.ly.layer(l, d)
        self.cell.shapes(li).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))
        return (x1, y1, x2, y2)

    # --- implants ---------------------------------------------------------------
    def nplus(self, x1, y1, x2, y2):
        """n+ implants over the HV n-diff box: nsdm (nsd.5a) and hvntm (hvntm.3, >= hvntm.1 wide)."""
        e = v("nsd.5a")
        self.box("nsdm", x1 - e, y1 - e, x2 + e, y2 + e)
        self.hvntm_around(x1, y1, x2, y2)

    def hvntm_around(self, x1, y1, x2, y2):
        e, wmin = v("hvntm.3"), v("hvntm.1")
        hx1, hy1, hx2, hy2 = x1 - e, y1 - e, x2 + e, y2 + e
        if hx2 - hx1 < wmin:
            extra = wmin - (hx2 - hx1)
            hx1 -= snap(extra / 2)
            hx2 = hx1 + wmin
        if hy2 - hy1 < wmin:
            extra = wmin - (hy2 - hy1)
            hy1 -= snap(extra / 2)
            hy2 = hy1 + wmin
        self.box("hvntm", hx1, hy1, hx2, hy2)

    def pplus(self, x1, y1, x2, y2):
        e = v("psd.5a")
        self.box("psdm", x1 - e, y1 - e, x2 + e, y2 + e)

    # --- devices / contacts ---------------------------------------------------------
    def ndiff(self, x1, y1, x2, y2, implants=True):
        self.has_ndiff = True
        self.box("diff", x1, y1, x2, y2)
        if implants:
            self.nplus(x1, y1, x2, y2)

    def pdiff(self, x1, y1, x2, y2, implants=True):
        self.box("diff", x1, y1, x2, y2)
        if implants:
            self.pplus(x1, y1, x2, y2)

    def licon_li(self, x1, y1):
        """A 0.17 licon at (x1, y1) with li over it, 0.08 past it along x (li.5)."""
        s, e = v("licon.1"), v("li.5")
        self.box("licon", x1, y1, x1 + s, y1 + s)
        self.box("li1", x1 - e, y1, x1 + s + e, y1 + s)

    def tap_box(self, kind, x1, y1, size=None):
        """A contacted tap (ntap/ptap): licon enclosed by licon.7 on all sides."""
        s, e = v("licon.1"), v("licon.7")
        size = size or snap(s + 2 * e)
        x2, y2 = x1 + size, y1 + size
        self.box("tap", x1, y1, x2, y2)
        if kind == "n":
            self.box("nsdm", x1 - v("nsd.5a"), y1 - v("nsd.5a"), x2 + v("nsd.5a"), y2 + v("nsd.5a"))
        else:
            self.box("psdm", x1 - v("psd.5a"), y1 - v("psd.5a"), x2 + v("psd.5a"), y2 + v("psd.5a"))
        c = snap((size - s) / 2)
        self.licon_li(x1 + c, y1 + c)
        return (x1, y1, x2, y2)

    def ptap(self, x1, y1):
        self.has_ptap = True
        return self.tap_box("p", x1, y1)

    def tapped_nwell(self, x1, y1, x2=None, y2=None):
        """An HV nwell with a contacted n-tap (Magic nwell.4) enclosed by hvdifftap.19.

        Given only (x1, y1): the smallest such nwell.  Returns the nwell box."""
        e = v("hvdifftap.19")
        tsize = snap(v("licon.1") + 2 * v("licon.7"))
        if x2 is None:
            x2, y2 = x1 + tsize + 2 * e, y1 + tsize + 2 * e
        self.box("nwell", x1, y1, x2, y2)
        self.tap_box("n", x2 - e - tsize, y2 - e - tsize)
        return (x1, y1, x2, y2)

    def poly_contact(self, x1, y1, ex=None, ey=None, npc=None):
        """A poly licon at (x1, y1): poly pad (licon.8 along x, licon.8a along y), npc, li."""
        s = v("licon.1")
        ex = ex or (v("licon.8"), v("licon.8"))
        ey = ey or (v("licon.8a"), v("licon.8a"))
        n = npc or (v("licon.15"),) * 4
        self.box("licon", x1, y1, x1 + s, y1 + s)
        self.box("poly", x1 - ex[0], y1 - ey[0], x1 + s + ex[1], y1 + s + ey[1])
        self.box("npc", x1 - n[0], y1 - n[1], x1 + s + n[2], y1 + s + n[3])
        e = v("li.5")
        self.box("li1", x1 - e, y1, x1 + s + e, y1 + s)

    def nfet(self, x1, y1, w=0.5, l=None, sd=(None, None), endcap=(None, None)):
        """A bare HV nfet (no contacts): diff, poly gate, implants.  Returns gate box."""
        l = l or v("hvpoly.13")
        sdl = sd[0] if sd[0] is not None else v("poly.7")
        sdr = sd[1] if sd[1] is not None else v("poly.7")
        eb = endcap[0] if endcap[0] is not None else v("poly.8")
        et = endcap[1] if endcap[1] is not None else v("poly.8")
        dx2 = x1 + sdl + l + sdr
        self.ndiff(x1, y1, dx2, y1 + w)
        gx1 = x1 + sdl
        self.box("poly", gx1, y1 - eb, gx1 + l, y1 + w + et)
        return (gx1, y1, gx1 + l, y1 + w)

    def mcon_stack(self, x1, y1, size=None, m1=None):
        """mcon with li under it and met1 over it (met1 enclosure m1 = (l, b, r, t))."""
        s = size or v("ct.1")
        self.box("mcon", x1, y1, x1 + s, y1 + s)
        self.box("li1", x1 - 0.1, y1 - 0.1, x1 + s + 0.1, y1 + s + 0.1)
        m = m1 or (v("m1.5"), v("m1.5"), v("m1.5"), 0.2)
        self.box("met1", x1 - m[0], y1 - m[1], x1 + s + m[2], y1 + s + m[3])


# --- the cases: key -> function(d, x) drawing the shape with measured value x ---------
def _hvi_1(d, x):
    d.auto_hvi = False
    d.box("hvi", 0, 0, x, 2.0)


def _hvi_2a(d, x):
    d.auto_hvi = False
    d.box("hvi", 0, 0, 1.0, 1.0)
    d.box("hvi", 1.0 + x, 0, 2.0 + x, 1.0)


def _hvdifftap_22(d, x):
    d.auto_hvi = False
    d.ndiff(0, 0, 0.5, 0.5)
    d.ptap(0, -2.0)
    d.box("hvi", -x, -2.5, 1.0, 1.0)


def _nwell_1(d, x):
    nx1, ny1, nx2, ny2 = d.tapped_nwell(0, 0)
    d.box("nwell", nx2, ny1 + 0.1, nx2 + 2.0, ny1 + 0.1 + x)   # narrow arm of the same well


def _nwell_8(d, x):
    a = d.tapped_nwell(0, 0)
    d.tapped_nwell(a[2] + x, 0)


def _nwell_9(d, x):
    # value 0: nwell edge may coincide with the hvi edge; x < 0 pokes out of hvi
    d.auto_hvi = False
    n = d.tapped_nwell(0, 0)
    d.box("hvi", n[0] - x, n[1] - 0.5, n[2] + 0.5, n[3] + 0.5)


def _hvdifftap_14(d, x):
    d.ndiff(0, 0, x, 1.0)


def _hvdifftap_15a(d, x):
    d.ndiff(0, 0, 0.5, 1.0, implants=False)
    d.ndiff(0.5 + x, 0, 1.0 + x, 1.0, implants=False)
    d.nplus(0, 0, 1.0 + x, 1.0)


def _hvdifftap_15b(d, x):
    d.ndiff(0, 0, 0.5, 0.7)
    d.ptap(0.5 + x, 0.145)


def _hvdifftap_17(d, x):
    d.pdiff(0, 0, 0.5, 0.5)
    e = v("hvdifftap.19")
    t = snap(v("licon.1") + 2 * v("licon.7"))
    d.box("nwell", -x, -0.5, 1.3 + t + e, 1.0)
    d.tap_box("n", 1.3, 0.045)


def _hvdifftap_18(d, x):
    d.ndiff(0, 0, 0.5, 0.5)
    d.tapped_nwell(0.5 + x, -0.3)


def _hvdifftap_19(d, x):
    e = v("hvdifftap.19")
    t = snap(v("licon.1") + 2 * v("licon.7"))
    d.box("nwell", 0, 0, x + t + e, t + 2 * e)
    d.tap_box("n", x, e)


def _hvdifftap_20(d, x):
    p = d.ptap(0, 0)
    d.tapped_nwell(p[2] + x, -0.33)


def _difftap_3(d, x):
    e = v("hvdifftap.17")
    t = snap(v("licon.1") + 2 * v("licon.7"))
    d.box("diff", 0, 0, 0.5, 0.5)
    d.box("psdm", -0.125, -0.125, 0.5 + 0.13, 0.625)        # split the implants on grid
    d.box("tap", 0.5 + x, 0.045, 0.5 + x + t, 0.045 + t)
    d.box("nsdm", 0.5 + 0.13, -0.125, 0.5 + x + t + 0.125, 0.625)
    c = snap((t - v("licon.1")) / 2)
    d.licon_li(0.5 + x + c, 0.045 + c)
    d.box("nwell", -e, -e, 0.5 + x + t + e, 0.5 + e)


def _hvntm_1(d, x):
    d.box("hvntm", 0, 0, x, 2.0)


def _hvntm_2(d, x):
    d.box("hvntm", 0, 0, 1.0, 1.0)
    d.box("hvntm", 1.0 + x, 0, 2.0 + x, 1.0)


def _hvntm_3(d, x):
    d.ndiff(0, 0, 0.5, 0.5, implants=False)
    d.box("nsdm", -0.125, -0.125, 0.625, 0.625)
    e = v("hvntm.3")
    d.box("hvntm", -x, -e, 0.5 + e, 0.5 + e)


def _hvntm_5(d, x):
    e = v("hvdifftap.17")
    d.pdiff(0, 0, 0.5, 0.5)
    t = d.tap_box("n", 0, 0.5 + v("difftap.3"))
    d.box("nwell", -e, -e, 0.5 + e, t[3] + e)
    d.box("hvntm", 0.5 + x, -0.1, 0.5 + x + v("hvntm.1"), 0.6)


def _hvntm_6a(d, x):
    p = d.ptap(0, 0)
    d.box("hvntm", p[2] + x, -0.1, p[2] + x + v("hvntm.1"), 0.6)


def _nsd_1(d, x):
    d.box("nsdm", 0, 0, x, 2.0)


def _nsd_2(d, x):
    d.box("nsdm", 0, 0, 1.0, 1.0)
    d.box("nsdm", 1.0 + x, 0, 2.0 + x, 1.0)


def _psd_1(d, x):
    d.box("psdm", 0, 0, x, 2.0)


def _psd_2(d, x):
    d.box("psdm", 0, 0, 1.0, 1.0)
    d.box("psdm", 1.0 + x, 0, 2.0 + x, 1.0)


def _nsd_5a(d, x):
    d.ndiff(0, 0, 0.5, 0.5, implants=False)
    e = v("nsd.5a")
    d.box("nsdm", -x, -e, 0.5 + e, 0.5 + e)
    d.hvntm_around(0, 0, 0.5, 0.5)


def _psd_5a(d, x):
    e = v("hvdifftap.17")
    d.pdiff(0, 0, 0.5, 0.5, implants=False)
    p = v("psd.5a")
    d.box("psdm", -x, -p, 0.5 + p, 0.5 + p)
    t = d.tap_box("n", 0, 0.5 + v("difftap.3"))
    d.box("nwell", -e, -e, 0.5 + e, t[3] + e)


def _poly_1a(d, x):
    d.box("poly", 0, 0, x, 2.0)


def _hvpoly_13(d, x):
    d.nfet(0, 0, l=x)


def _poly_2(d, x):
    d.box("poly", 0, 0, 0.5, 2.0)
    d.box("poly", 0.5 + x, 0, 1.0 + x, 2.0)


def _poly_4(d, x):
    d.ndiff(0, 0, 1.0, 1.0)
    d.box("poly", 1.0 + x, 0, 1.5 + x, 1.0)


def _poly_7(d, x):
    d.nfet(0, 0, sd=(x, None))


def _poly_8(d, x):
    d.nfet(0, 0, endcap=(x, None))


def _licon_1(d, x):
    d.ndiff(0, 0, 0.4, 0.4)
    d.box("licon", 0.1, 0.1, 0.1 + x, 0.1 + x)
    e = v("li.5")
    d.box("li1", 0.1 - e, 0.1, 0.1 + x + e, 0.1 + max(x, v("li.1")))


def _licon_2(d, x):
    s = v("licon.1")
    d.ndiff(0, 0, 0.1 + 2 * s + x + 0.1, 0.37)
    d.box("licon", 0.1, 0.1, 0.1 + s, 0.1 + s)
    d.box("licon", 0.1 + s + x, 0.1, 0.1 + 2 * s + x, 0.1 + s)
    e = v("li.5")
    d.box("li1", 0.1 - e, 0.1, 0.1 + 2 * s + x + e, 0.1 + s)


def _licon_5c(d, x):
    s, e = v("licon.1"), v("licon.5c")
    d.ndiff(0, 0, x + s + 0.1, s + 2 * e)
    d.licon_li(x, e)


def _licon_7(d, x):
    s, e = v("licon.1"), v("licon.7")
    # tap enclosure x / e along x, only 0.06 along y: the x direction must carry licon.7
    x2, y2 = x + s + e, s + 2 * 0.06
    d.box("tap", 0, 0, x2, y2)
    d.box("psdm", -0.125, -0.125, x2 + 0.125, y2 + 0.125)
    d.licon_li(x, 0.06)


def _licon_8(d, x):
    d.poly_contact(0, 0, ex=(x, v("licon.8")))


def _licon_8a(d, x):
    # poly enclosure licon.8 along x (less than licon.8a), so the y direction must carry 8a
    d.poly_contact(0, 0, ey=(x, v("licon.8a")))


def _licon_11(d, x):
    s, e = v("licon.1"), v("licon.5c")
    sdl = e + s + x
    d.nfet(0, 0, sd=(sdl, None))
    d.licon_li(e, snap((0.5 - s) / 2))


def _licon_14(d, x):
    d.ndiff(0, 0, 0.5, 0.5)
    d.poly_contact(0.5 + x, 0.1)


def _licon_9(d, x):
    s = v("licon.1")
    d.poly_contact(0, 0)
    w = v("psd.1")
    d.box("psdm", s + x, -0.105, s + x + w, -0.105 + w)


def _licon_15(d, x):
    e = v("licon.15")
    d.poly_contact(0, 0, npc=(x, e, e, e))


def _npc_4(d, x):
    g = d.nfet(0, 0)
    d.box("npc", g[0] - 0.1, g[3] + x, g[2] + 0.1, g[3] + x + v("npc.1"))


def _li_1(d, x):
    d.box("li1", 0, 0, x, 1.0)


def _li_3(d, x):
    d.box("li1", 0, 0, 0.5, 0.5)
    d.box("li1", 0.5 + x, 0, 1.0 + x, 0.5)


def _li_5(d, x):
    s = v("licon.1")
    d.ndiff(0, 0, 0.41, 0.29)
    d.box("licon", 0.12, 0.06, 0.12 + s, 0.06 + s)
    d.box("li1", 0.12 - x, 0.06, 0.12 + s + 0.1, 0.06 + s)


def _area_box(key, w):
    """(w, h) of a rectangle of area value(key) on grid, width w."""
    h = snap(v(key) / w)
    if abs(w * h - v(key)) > 1e-9:
        raise ValueError(f"rules/sky130_hv.py: {key} area {v(key)} is not w*h on the grid "
                         f"with w={w}: update tests/cases/rules/rule_cases.py")
    return h


def _li_6(d, x):
    w = v("li.1")
    d.box("li1", 0, 0, w, x / w)


def _ct_1(d, x):
    d.mcon_stack(0, 0, size=x)


def _ct_2(d, x):
    s = v("ct.1")
    d.box("mcon", 0, 0, s, s)
    d.box("mcon", s + x, 0, 2 * s + x, s)
    d.box("li1", -0.1, -0.1, 2 * s + x + 0.1, s + 0.1)
    d.box("met1", -0.06, -0.06, 2 * s + x + 0.06, s + 0.2)


def _m1_1(d, x):
    d.box("met1", 0, 0, x, 1.0)


def _m1_2(d, x):
    d.box("met1", 0, 0, 0.5, 0.5)
    d.box("met1", 0.5 + x, 0, 1.0 + x, 0.5)


def _m1_4(d, x):
    d.mcon_stack(0, 0, m1=(x, v("m1.5"), v("m1.4"), 0.23))


def _m1_5(d, x):
    d.mcon_stack(0, 0, m1=(v("m1.4"), x, v("m1.4"), 0.23))


def _m1_6(d, x):
    w = 0.2
    d.box("met1", 0, 0, w, x / w)


CASES = {
    "hvi.1": _hvi_1, "hvi.2a": _hvi_2a, "hvdifftap.22": _hvdifftap_22,
    "nwell.1": _nwell_1, "nwell.8": _nwell_8, "nwell.9": _nwell_9,
    "hvdifftap.14": _hvdifftap_14, "hvdifftap.15a": _hvdifftap_15a,
    "hvdifftap.15b": _hvdifftap_15b, "hvdifftap.17": _hvdifftap_17,
    "hvdifftap.18": _hvdifftap_18, "hvdifftap.19": _hvdifftap_19,
    "hvdifftap.20": _hvdifftap_20, "difftap.3": _difftap_3,
    "hvntm.1": _hvntm_1, "hvntm.2": _hvntm_2, "hvntm.3": _hvntm_3,
    "hvntm.5": _hvntm_5, "hvntm.6a": _hvntm_6a,
    "nsd.1": _nsd_1, "nsd.2": _nsd_2, "psd.1": _psd_1, "psd.2": _psd_2,
    "nsd.5a": _nsd_5a, "psd.5a": _psd_5a,
    "poly.1a": _poly_1a, "hvpoly.13": _hvpoly_13, "poly.2": _poly_2, "poly.4": _poly_4,
    "poly.7": _poly_7, "poly.8": _poly_8,
    "licon.1": _licon_1, "licon.2": _licon_2, "licon.5c": _licon_5c, "licon.7": _licon_7,
    "licon.8a": _licon_8a, "licon.8": _licon_8, "licon.11": _licon_11,
    "licon.14": _licon_14, "licon.9": _licon_9, "licon.15": _licon_15,
    "npc.4": _npc_4, "npc.1": lambda d, x: d.box("npc", 0, 0, x, 1.0),
    "li.1": _li_1, "li.3": _li_3, "li.5": _li_5, "li.6": _li_6,
    "ct.1": _ct_1, "ct.2": _ct_2,
    "m1.1": _m1_1, "m1.2": _m1_2, "m1.4": _m1_4, "m1.5": _m1_5, "m1.6": _m1_6,
}

# area rules: the measured quantity is drawn as w * h; "just below" = h one grid step less
AREA_W = {"li.6": lambda: v("li.1"), "m1.6": lambda: 0.2}


@dataclass
class Case:
    key: str        # rule table key
    variant: str    # pass | fail | fail_hi
    drawn: float    # the drawn value of the measured quantity (um, or um2)
    cell: str
    origin: tuple   # um, in TOP
    bbox: tuple     # um, in TOP (x1, y1, x2, y2)

    @property
    def must_fail(self):
        return self.variant != "pass"


def cell_name(key, variant):
    return "R_" + key.replace(".", "_").replace("/", "_") + "__" + variant


def variants(key):
    r = T.R[key]
    val, g = r.value, GRID
    if r.kind == "area":
        w = AREA_W[key]()
        h = _area_box(key, w)
        return [("pass", round(w * h, 6)), ("fail", round(w * (h - g), 6))]
    out = [("pass", val), ("fail", round(val - g, 4))]
    if r.kind == "exact":
        out.append(("fail_hi", round(val + g, 4)))
    return out


def build_gds(path, keys=None):
    """Write all cases into one GDS; return {cell_name: Case}."""
    missing = [k for k in T.R if k not in CASES]
    if missing:
        raise KeyError("tests/cases/rules/rule_cases.py: no test case for rule(s) "
                       f"{missing} of rules/sky130_hv.py")
    keys = keys or list(T.R)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    cases = {}
    i = 0
    for key in keys:
        for variant, x in variants(key):
            name = cell_name(key, variant)
            c = ly.create_cell(name)
            d = Draw(ly, c)
            CASES[key](d, x)
            if d.has_ndiff and not d.has_ptap:
                b = c.dbbox()
                d.ptap(b.left, b.bottom - 1.0 - 0.41)
            if d.auto_hvi:
                b = c.dbbox()
                m = 0.5
                d.box("hvi", b.left - m, b.bottom - m, b.right + m, b.top + m)
            ox, oy = (i % COLUMNS) * PITCH, (i // COLUMNS) * PITCH
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(um(ox), um(oy)))))
            b = c.dbbox()
            cases[name] = Case(key, variant, x, name, (ox, oy),
                               (b.left + ox, b.bottom + oy, b.right + ox, b.top + oy))
            i += 1
    ly.write(str(path))
    return cases
