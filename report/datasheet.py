"""A one-page datasheet of every cell of the cell list, in two steps.

  python -m report.datasheet data  [--out-dir build/datasheet] [--gds-dir build/gds]
      build/datasheet/<cell>.json: every number the cell's page shows.  From the committed
      Liberty of every spec.yaml corner (lib/liberty/<library>__<corner>.lib): area, pin
      capacitances, per corner and arc the delay and transition of each output edge and its
      internal energy at spec.yaml's datasheet point (input slew, load; bilinear in the
      tables, never extrapolated), leakage (cell_leakage_power = the mean over the
      reachable states, each state, their min and max), a tie cell's DC test; the cell's
      size from its GDS boundary; the function or statetable from its entry; the kit's
      nearest cells (the entry's `kit`, cells/kit.py) at the same point where the kit has
      a Liberty of that corner (n/a where it has none).  A C-element's and a spec.yaml
      hardening.references cell's hardness: per spec.yaml hardening corner and stable state
      the minimum critical charge at the main pulse with its node and criterion (or "no
      flip"), from the engine's results (hardness/qcrit.py, build/study/qcrit/<cell>__<corner>.json,
      `make qcrit`), and its drain area per node (n and p diffusion, um2) from
      build/study/drain_area/<cell>.json (hardness/drain_area.py, `make drain-area`).
  python -m report.datasheet data  ... [--qcrit-dir D] [--drain-area-dir D]
  python -m report.datasheet pages [--out-dir build/datasheet] [--gds-dir build/gds]
      build/datasheet/<cell>.pdf: one A4 page drawn from <cell>.json and build/gds/<cell>.gds
      ONLY (draw_page reads nothing else): the layout (nwell, diff/tap, poly, licon, li1,
      mcon, met1) with the pins named at their labels, the function, the tables.  The
      page's PDF metadata carries the sha256 of the JSON it was drawn from.

A corner's Liberty missing, or one lacking a cell or an arc, stops the step with the file
named; a page whose JSON or GDS is missing names it.  Files are written to a temporary
name and renamed, so nothing built before is lost on an error.
"""
import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells import kit as K  # noqa: E402
from hardness import drain_area as DA  # noqa: E402
from char import liberty as L  # noqa: E402
from hardness import results as R  # noqa: E402
from hardness import qcrit as Q  # noqa: E402
from char.area import gds_size  # noqa: E402
from char.common import COMMITTED_LIB, CharError, lib_name, library, load_spec, rel  # noqa: E402
from char.logic import Logic  # noqa: E402

OUT_DIR = ROOT / "build" / "datasheet"
GDS_DIR = ROOT / "build" / "gds"
QCRIT_DIR = Q.OUT_DIR
DRAIN_AREA_DIR = DA.OUT_DIR
TABLES = L.DELAY_TABLES + L.POWER_TABLES          # per arc, in this order on the page


class DatasheetError(RuntimeError):
    """Bad or missing input of a datasheet; the message names the file and the entry."""


# ---------------------------------------------------------------- the stated point
def point(spec):
    """(input slew ns, load pF) of spec.yaml's datasheet section."""
    try:
        ds = spec["datasheet"]
        return float(ds["slew_ns"]), float(ds["load_pf"])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError("spec.yaml: datasheet needs slew_ns and load_pf (numbers)") from None


def at(table, pt, where):
    """Bilinear value of a table (index_1, index_2, rows) at pt; a point outside either
    index is refused (a datasheet figure is never extrapolated)."""
    i1, i2, rows = table
    for idx, x, key in ((i1, pt[0], "slew_ns"), (i2, pt[1], "load_pf")):
        if not min(idx) <= x <= max(idx):
            raise DatasheetError(f"spec.yaml: datasheet.{key} = {x:g} lies outside the index "
                                 f"[{min(idx):g}, {max(idx):g}] of {where}")
    return L.bilinear(i1, i2, rows, *pt)


# ---------------------------------------------------------------- our Liberty
def load_libs(spec, lib_dir=COMMITTED_LIB):
    """{corner: (path, parsed library, text)} of every spec.yaml corner."""
    out = {}
    for corner in spec["corners"]:
        path = Path(lib_dir) / f"{lib_name(corner, spec)}.lib"
        if not path.is_file():
            raise DatasheetError(f"{rel(path)}: the Liberty of corner {corner} (spec.yaml corners) is missing "
                                 f"(make char lib-update)")
        try:
            out[corner] = (path, L.parse(path), path.read_text())
        except CharError as e:
            raise DatasheetError(str(e)) from None
    return out


def _cell_group(lib, path, name):
    found = lib.find("cell", name)
    if not found:
        raise DatasheetError(f"{rel(path)}: no cell {name} (cells/topologies.yaml lists it; make char lib-update)")
    return found[0]


def _leakage(cg, path):
    states = {g.attrs.get("when", "-"): float(g.attrs["value"]) for g in cg.find("leakage_power")}
    if not states or "cell_leakage_power" not in cg.attrs:
        raise DatasheetError(f"{rel(path)}: {cg.args[0]} has no leakage_power groups or cell_leakage_power")
    return {"mean": float(cg.attrs["cell_leakage_power"]), "min": min(states.values()),
            "max": max(states.values()), "states": states}


def _tie_dc(text, name, path):
    """The DC test of a tie cell, from the comment the Liberty writer puts in its cell."""
    m = re.search(rf"cell \({name}\) \{{.*?/\* DC test [^:]*: (sourcing|sinking) ([-\d.]+) uA, (\w+) = ([-\d.]+) V, "
                  rf"([-\d.]+) mV from (\w+) \(limit ([-\d.]+) mV\); the limit is reached at ([-\d.]+) uA", text, re.S)
    if not m:
        raise DatasheetError(f"{rel(path)}: {name} has no DC test comment")
    return {"load": m.group(1), "current_ua": float(m.group(2)), "output_v": float(m.group(4)),
            "drop_mv": float(m.group(5)), "rail": m.group(6), "limit_mv": float(m.group(7)),
            "limit_current_ua": float(m.group(8))}


def _arc(lib, path, name, out, rel_pin, pt):
    where = f"{rel(path)}: {name} {rel_pin}->{out}"
    try:
        tg = L.timing_group(lib, name, out, rel_pin)
    except CharError:
        raise DatasheetError(f"{where}: no timing group") from None
    arc = {"from": rel_pin, "to": out, "sense": tg.attrs.get("timing_sense", "")}
    for t in TABLES:
        try:
            tab = L.arc_table(lib, name, out, rel_pin, t)
        except CharError:
            tab = None          # an arc of one output edge only has no table of the other
        arc[t] = None if tab is None else at(tab, pt, f"{where} {t}")
    if all(arc[t] is None for t in L.DELAY_TABLES):
        raise DatasheetError(f"{where}: no delay table")
    return arc


def ours(cell, lg, corner, libs, pt):
    """The figures of our cell at one corner, from its Liberty."""
    path, lib, text = libs[corner]
    cg = _cell_group(lib, path, cell.name)
    d = {"liberty": rel(path), "area_um2": float(cg.attrs["area"])}
    if lg.kind is None:
        return d
    d["leakage_nw"] = _leakage(cg, path)
    if lg.kind == "tie":
        d["tie_dc"] = _tie_dc(text, cell.name, path)
        return d
    d["pin_cap_pf"] = {}
    for p in lg.inputs:
        pins = cg.find("pin", p)
        if not pins:
            raise DatasheetError(f"{rel(path)}: {cell.name} has no pin {p}")
        a = pins[0].attrs
        d["pin_cap_pf"][p] = {k: float(a[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    d["arcs"] = [_arc(lib, path, cell.name, lg.out, p, pt) for p in lg.inputs if p in lg.senses()]
    return d


def logic_view(cell, lg):
    """The function or statetable of the entry, as text lines and a table."""
    if lg.kind == "comb":
        rows = [[str(b) for b in vec] + [str(lg.next(vec, 0))] for vec in _vectors(lg)]
        return {"kind": "comb", "text": [f"{lg.out} = {lg.expr}"], "header": lg.inputs + [lg.out], "rows": rows}
    if lg.kind == "seq":
        rows = [r[:-2] + [r[-1]] for r in lg.statetable_rows()]
        st = cell.statetable
        return {"kind": "seq", "text": [f"statetable (\"{' '.join(lg.inputs)}\", \"{lg.node}\")",
                                        f"{lg.node}+ = {lg.expr}", f"{lg.out} = {lg.node}",
                                        "N: holds " + lg.node],
                "table": st["table"], "header": lg.inputs + [lg.node + "+"], "rows": rows}
    if lg.kind == "tie":
        return {"kind": "tie", "text": [f"{lg.out} = {lg.tie_level}  (tie-{'high' if lg.tie_level else 'low'})"]}
    what = {"tap": "well tap: nwell (VPB) to VPWR, substrate (VNB) to VGND",
            "fill": "filler: continues nwell, implants and rails"}[cell.kind]
    return {"kind": cell.kind, "text": [what, f"{cell.sites} site(s), no logic"]}


def _vectors(lg):
    import itertools
    return list(itertools.product((0, 1), repeat=len(lg.inputs)))


# ---------------------------------------------------------------- the kit's cells
def kit_data(name, corners, pt, kit=None):
    """A kit cell's size and, per corner, its figures at pt (None: no kit Liberty there)."""
    try:
        w, h = K.size(name, kit)
        out = {"cell": name, "lef": str(K.lef(name, kit).relative_to(K.root(kit))), "size_um": [w, h],
               "area_um2": w * h, "corners": {}}
        for corner in corners:
            kc = K.liberty(name, corner, kit)
            out["corners"][corner] = None if kc is None else _kit_corner(kc, pt, kit)
    except K.KitError as e:
        raise DatasheetError(str(e)) from None
    return out


def _kit_corner(kc, pt, kit):
    where = f"{kc.source}: {kc.name}"
    arcs = []
    for t, p in K.arcs(kc):
        a = {"from": t.related, "to": t.pin, "when": t.when, "sense": t.sense,
             "power_when": None if p is None else p.when}
        for name in L.DELAY_TABLES:
            a[name] = at(t.tables[name], pt, f"{where} {t.related}->{t.pin} {name}") if name in t.tables else None
        for name in L.POWER_TABLES:
            a[name] = (at(p.tables[name], pt, f"{where} {t.related}->{t.pin} {name}")
                       if p is not None and name in p.tables else None)
        arcs.append(a)
    states = kc.leakage_states_nw
    return {"source": str(Path(kc.source).relative_to(K.root(kit))), "area_um2": kc.area,
            "pin_cap_pf": {p: v["capacitance"] for p, v in kc.pins.items() if v["direction"] == "input"},
            "outputs": {p: v["function"] for p, v in kc.pins.items() if v["direction"] == "output"},
            "arcs": arcs,
            "leakage_nw": {"mean": kc.leakage_nw, "min": min(states.values()) if states else None,
                           "max": max(states.values()) if states else None, "states": states}}


# ---------------------------------------------------------------- hardness
def hardened_cells(spec):
    """The cells whose page shows their hardness: the C-elements and spec.yaml
    hardening.references (the engine's cells)."""
    try:
        return Q.cells(spec)
    except CharError as e:
        raise DatasheetError(str(e)) from None


def hardness(name, spec, qcrit_dir=QCRIT_DIR, drain_dir=DRAIN_AREA_DIR):
    """Per spec.yaml hardening corner and stable state: the main pulse's minimum critical
    charge with its node and criterion (hardness/results.py's reading of the engine's result);
    the drain area of every net with diffusion, n and p (um2, the extracted netlist's
    AD/AS, which agree with the GDS within spec.yaml hardening.drain_area)."""
    try:
        h = Q.settings(spec)
        pulse = next(p for p in h["pulses"] if p["name"] == h["main_pulse"])
        corners = {}
        for corner in h["corners"]:
            path = Q.out_path(name, corner, qcrit_dir)
            rec = R.load_qcrit(path, name, corner, spec)
            states = R.qcrit_states(rec, path)
            corners[corner] = {"source": rel(path), "states": states,
                               "min": min(states, key=Q.order) if states else None}
    except CharError as e:
        raise DatasheetError(str(e)) from None
    da = Path(drain_dir) / f"{name}.json"
    try:
        rec = json.loads(da.read_text())
        if rec.get("cell") != name or rec.get("agree") is not True:
            raise ValueError(f"holds {rec.get('cell')} (agree: {rec.get('agree')}), expected {name} agreeing")
        nets = {n: {"n": float(v["n"]["magic"]), "p": float(v["p"]["magic"]), "rail": bool(v["rail"])}
                for n, v in rec["nets"].items()}
    except FileNotFoundError:
        raise DatasheetError(f"{rel(da)}: drain areas of {name} missing (make drain-area)") from None
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise DatasheetError(f"{rel(da)}: not a drain-area record of {name} ({e}; make drain-area)") from None
    return {"pulse": {k: pulse[k] for k in ("name", "tr_ps", "tf_ps", "upset_ns")},
            "search_fc": [float(h["search"]["q_min_fc"]), float(h["search"]["q_max_fc"])],
            "corners": corners,
            "drain_area_um2": {"source": rel(da), "from": "the extracted netlist's AD/AS per net",
                               "nets": {n: v for n, v in nets.items() if v["n"] or v["p"]}}}


# ---------------------------------------------------------------- one cell's data
def cell_data(cell, spec, libs, pt, gds_dir=GDS_DIR, kit=None, qcrit_dir=QCRIT_DIR, drain_dir=DRAIN_AREA_DIR):
    lg = Logic(cell)
    corners = list(spec["corners"])
    size = gds_size(cell.name, gds_dir)
    if size is None:
        raise DatasheetError(f"{rel(Path(gds_dir) / (cell.name + '.gds'))}: GDS of {cell.name} missing (make cells)")
    per = {c: ours(cell, lg, c, libs, pt) for c in corners}
    hard = hardness(cell.name, spec, qcrit_dir, drain_dir) if cell.name in hardened_cells(spec) else None
    return {
        "cell": cell.name, "kind": cell.kind, "char_kind": lg.kind,
        "library": spec["library"],
        "point": {"slew_ns": pt[0], "load_pf": pt[1], "how": "bilinear in the Liberty tables"},
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW", "length": "um"},
        "pins": {k: list(v) for k, v in cell.pins.items()},
        "logic": logic_view(cell, lg),
        "size_um": [size[0], size[1]],
        "area_um2": per[corners[0]]["area_um2"],
        "corners": per,
        "kit_root": str(K.root(kit)),
        "kit": [kit_data(n, corners, pt, kit) for n in cell.kit],
        **({"hardness": hard} if hard else {}),
    }


def _write(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name("." + path.name + ".tmp")
    tmp.write_bytes(data if isinstance(data, bytes) else data.encode())
    tmp.replace(path)


def write_data(out_dir=OUT_DIR, spec=None, lib_dir=COMMITTED_LIB, gds_dir=GDS_DIR, cells=None, kit=None,
               qcrit_dir=QCRIT_DIR, drain_dir=DRAIN_AREA_DIR):
    """build/datasheet/<cell>.json of every cell (or of `cells`); returns the paths."""
    spec = spec or load_spec()
    pt = point(spec)
    libs = load_libs(spec, lib_dir)
    lib_cells = cells if cells is not None else _library()
    data = {n: cell_data(c, spec, libs, pt, gds_dir, kit, qcrit_dir, drain_dir) for n, c in lib_cells.items()}
    paths = []
    for n, d in data.items():           # written once every cell's figures are read
        paths.append(Path(out_dir) / f"{n}.json")
        _write(paths[-1], json.dumps(d, indent=1) + "\n")
    return paths


def _library():
    try:
        return library()
    except CharError as e:
        raise DatasheetError(str(e)) from None


# ---------------------------------------------------------------- the page
# GDS layer/datatype (the kit's, ../shared/notes/toolchain.md), drawn bottom to top
LAYERS = [  # name, (layer, datatype), face colour, alpha, hatch
    ("nwell", (64, 20), "#f2e394", 0.45, None),
    ("diff", (65, 20), "#3a9b3a", 0.55, None),
    ("tap", (65, 44), "#1f5f1f", 0.55, None),
    ("poly", (66, 20), "#d23c3c", 0.60, None),
    ("licon", (66, 44), "#202020", 0.90, None),
    ("li1", (67, 20), "#4a6fd8", 0.35, "////"),
    ("mcon", (67, 44), "#7a3db8", 0.90, None),
    ("met1", (68, 20), "#a77fd9", 0.30, "\\\\\\\\"),
]
LABELS = [(67, 5), (68, 5), (64, 5), (64, 59)]      # li1, met1, nwell, substrate text
BOUNDARY = (235, 4)


def layout_shapes(gds, cell):
    """({layer name: [[(x, y) ... hull], [hole] ...] per polygon}, [(text, x, y)], boundary
    box) of a cell's GDS, merged per layer, um."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise DatasheetError(f"{rel(gds)}: no top cell {cell}")
    dbu = ly.dbu
    shapes = {}
    for name, (l, d), *_ in LAYERS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        polys = []
        for p in db.Region(top.begin_shapes_rec(li)).merged().each():
            rings = [[(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hull()]]
            rings += [[(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hole(h)] for h in range(p.holes())]
            polys.append(rings)
        shapes[name] = polys
    labels = []
    for l, d in LABELS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                pos = it.trans() * s.text.trans.disp
                lab = (s.text.string, round(pos.x * dbu, 3), round(pos.y * dbu, 3))
                if lab not in labels:
                    labels.append(lab)
            it.next()
    li = ly.find_layer(*BOUNDARY)
    box = top.bbox_per_layer(li) if li is not None else top.bbox()
    return shapes, labels, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _fmt(v, kind):
    if v is None:
        return "-"
    return f"{v:.4f}" if kind == "t" else f"{v:#.4g}"


class _Page:
    """Text tables stacked down an A4 figure (figure coordinates).  fig=None measures
    only: y then counts the rows used, so the page can pick a row height that fits."""

    def __init__(self, fig, y, row_h):
        self.fig, self.y, self.h = fig, y, row_h

    def _text(self, *args, **kw):
        if self.fig is not None:
            self.fig.text(*args, **kw)

    def heading(self, text, x=0.05, size=8.5):
        self._text(x, self.y, text, fontsize=size, weight="bold", va="top")
        self.y -= self.h * 1.3

    def table(self, header, rows, widths, x=0.05, size=6.6):
        from matplotlib.lines import Line2D
        from matplotlib.patches import Rectangle
        fig, h = self.fig, self.h
        total = sum(widths)
        if fig is not None:
            fig.patches.append(Rectangle((x, self.y - h), total, h, transform=fig.transFigure,
                                         facecolor="#e4e4ec", edgecolor="none", zorder=0))
        for k, row in enumerate([header] + rows):
            cx = x
            for cell, w in zip(row, widths):
                self._text(cx + 0.004, self.y - h * 0.5, str(cell), fontsize=size, va="center",
                           weight="bold" if k == 0 else "normal")
                cx += w
            self.y -= h
        if fig is not None:
            fig.lines.append(Line2D([x, x + total], [self.y, self.y], transform=fig.transFigure,
                                    color="#888888", linewidth=0.5))
        self.y -= h * 0.6

    def note(self, text, x=0.05, size=6.2):
        self._text(x, self.y, text, fontsize=size, va="top", color="#333333")
        self.y -= self.h * (1 + text.count("\n"))


def draw_layout(ax, gds, cell):
    from matplotlib.patches import PathPatch, Rectangle
    from matplotlib.path import Path as MPath
    shapes, labels, (x0, y0, x1, y1) = layout_shapes(gds, cell)
    for name, _, colour, alpha, hatch in LAYERS:
        for rings in shapes.get(name, []):
            verts, codes = [], []
            for ring in rings:
                verts += ring + [ring[0]]
                codes += [MPath.MOVETO] + [MPath.LINETO] * (len(ring) - 1) + [MPath.CLOSEPOLY]
            ax.add_patch(PathPatch(MPath(verts, codes), facecolor=colour, alpha=alpha, hatch=hatch,
                                   edgecolor=colour, linewidth=0.4))
    ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=0.8,
                           linestyle="--"))
    for text, x, y in labels:
        ax.plot([x], [y], marker="+", color="black", markersize=5)
        ax.annotate(text, (x, y), xytext=(3, 3), textcoords="offset points", fontsize=7.5, weight="bold",
                    bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.85, "edgecolor": "none"})
    all_pts = [p for polys in shapes.values() for rings in polys for p in rings[0]]
    xs = [p[0] for p in all_pts] + [x0, x1]
    ys = [p[1] for p in all_pts] + [y0, y1]
    pad = 0.2
    ax.set_xlim(min(xs) - pad, max(xs) + pad)
    ax.set_ylim(min(ys) - pad, max(ys) + pad)
    ax.set_aspect("equal")
    ax.tick_params(labelsize=6)
    handles = [Rectangle((0, 0), 1, 1, facecolor=c, alpha=a, hatch=h, edgecolor=c) for _, _, c, a, h in LAYERS]
    # in page coordinates: the axes shrink to the cell's aspect
    ax.legend(handles, [f"{n} {l}/{d}" for n, (l, d), *_ in LAYERS], fontsize=5.2, loc="upper left",
              bbox_to_anchor=(0.53, 0.915), bbox_transform=ax.figure.transFigure, frameon=False)


def _tables(page, d):
    """The stacked tables of a page: input capacitance, arcs, DC test, leakage, the kit."""
    corners = list(d["corners"])
    pt = d["point"]
    if "arcs" in d["corners"][corners[0]]:
        page.note(f"Figures at input slew {pt['slew_ns']:g} ns and load {pt['load_pf']:g} pF ({pt['how']}); "
                  f"ns, pF, pJ, nW.", size=7)
    per = d["corners"]
    first = per[corners[0]]
    hd = d.get("hardness")
    if "pin_cap_pf" in first:
        def caps():
            page.heading("Input capacitance pF (capacitance = max of rise, fall)")
            rows = []
            for c in corners:
                for p, v in per[c]["pin_cap_pf"].items():
                    rows.append([c, p, _fmt(v["capacitance"], "c"), _fmt(v["rise_capacitance"], "c"),
                                 _fmt(v["fall_capacitance"], "c")])
            page.table(["corner", "pin", "capacitance", "rise", "fall"], rows, [0.16, 0.06, 0.1, 0.1, 0.1])
        _beside(page, caps, (lambda: _drain_table(page, hd, 0.62)) if hd else None)
    if "arcs" in first:
        page.heading("Delay, output transition (ns) and internal energy (pJ) per arc and output edge")
        rows = []
        for c in corners:
            for a in per[c]["arcs"]:
                rows.append([c, f"{a['from']}->{a['to']}", a["sense"].replace("_unate", "")]
                            + [_fmt(a[t], "t") for t in L.DELAY_TABLES] + [_fmt(a[t], "e") for t in L.POWER_TABLES])
        page.table(["corner", "arc", "sense", "cell_rise", "cell_fall", "rise_tr", "fall_tr", "E rise", "E fall"],
                   rows, [0.15, 0.07, 0.08, 0.09, 0.09, 0.09, 0.09, 0.09, 0.09])
    if "tie_dc" in first:
        page.heading("DC test (the output's drop from its rail under a load current)")
        rows = []
        for c in corners:
            t = per[c]["tie_dc"]
            rows.append([c, f"{t['load']} {t['current_ua']:g} uA", f"{t['output_v']:.4f}", f"{t['drop_mv']:.1f}",
                         f"{t['limit_mv']:g}", f"{t['limit_current_ua']:.1f}"])
        page.table(["corner", "load", "output V", f"from {t['rail']} mV", "limit mV", "limit reached at uA"], rows,
                   [0.15, 0.14, 0.1, 0.12, 0.1, 0.14])
    if "leakage_nw" in first:
        def leakage():
            # beside the critical charge: a narrower table under a shorter heading
            page.heading("Leakage nW (mean = cell_leakage_power)" if hd else
                         "Leakage nW (mean = cell_leakage_power over the reachable states)")
            states = list(first["leakage_nw"]["states"])
            rows = [[s if s != "-" else "(every state)"] + [_fmt(per[c]["leakage_nw"]["states"].get(s), "l")
                                                            for c in corners] for s in states]
            rows += [[k] + [_fmt(per[c]["leakage_nw"][k], "l") for c in corners] for k in ("mean", "min", "max")]
            page.table(["state"] + corners, rows, ([0.12] + [0.095] * len(corners)) if hd else
                       ([0.2] + [0.14] * len(corners)))
        _beside(page, leakage, (lambda: _qcrit_table(page, hd, 0.47)) if hd else None)
    elif hd:
        _qcrit_table(page, hd, 0.05)
    if not d["kit"]:
        page.heading("The kit's nearest cell")
        page.note("none near in sky130_fd_sc_hvl (its cells hold their own taps)", size=7)
    for k in d["kit"]:
        page.heading(f"Kit: {k['cell']}  ({k['size_um'][0]:.2f} x {k['size_um'][1]:.2f} um = "
                     f"{k['area_um2']:.4f} um2, {k['lef']})")
        rows = []
        for c, kc in k["corners"].items():
            if kc is None:
                rows.append([c, "n/a (no kit Liberty)"] + [""] * 7 + [""])
                continue
            caps = " ".join(f"{p} {_fmt(v, 'c')}" for p, v in kc["pin_cap_pf"].items())
            for i, a in enumerate(kc["arcs"]):
                arc = f"{a['from']}->{a['to']}" + (f" {a['when']}" if a["when"] else "")
                rows.append([c if i == 0 else "", arc] + [_fmt(a[t], "t") for t in L.DELAY_TABLES]
                            + [_fmt(a[t], "e") for t in L.POWER_TABLES]
                            + [_fmt(kc["leakage_nw"]["mean"], "l") if i == 0 else ""])
            if not kc["arcs"]:
                outs = " ".join(f"{p} = {f}" for p, f in kc["outputs"].items())
                rows.append([c, f"no arcs: {outs}"] + [""] * 6 + [_fmt(kc["leakage_nw"]["mean"], "l")])
            if caps:
                rows.append(["", f"pin C pF: {caps}"] + [""] * 7)
        if not k["corners"] or all(v is None for v in k["corners"].values()):
            rows = [[c, "n/a (no kit Liberty: area only)"] + [""] * 7 for c in k["corners"]]
        page.table(["corner", "arc", "cell_rise", "cell_fall", "rise_tr", "fall_tr", "E rise", "E fall", "leak nW"],
                   rows, [0.15, 0.17, 0.08, 0.08, 0.08, 0.08, 0.08, 0.08, 0.08])


def _beside(page, left, right):
    """left() and then right() drawn from the same height (right at its own x); the page
    goes on under the taller of the two."""
    y0 = page.y
    left()
    if right is None:
        return
    y1, page.y = page.y, y0
    right()
    page.y = min(page.y, y1)


def _q_text(s, hd):
    """A state's minimum critical charge as the page shows it: fC, node, criterion."""
    if s["result"] == "flip":
        return f"{s['qcrit_fc']:#.4g} {s['node']} {s['criterion']}"
    if s["result"] == "below":
        return f"< {hd['search_fc'][0]:g} {s['node']} {s['criterion']}"
    return {"no flip": "no flip", "no node": "-"}[s["result"]]


def _qcrit_table(page, hd, x):
    """Per state (rows) and hardening corner (columns): the main pulse's minimum critical
    charge, its node and criterion; the cell's minimum under them."""
    p = hd["pulse"]
    cs = list(hd["corners"])
    page.heading(f"Critical charge fC ({p['name']} pulse, tr {p['tr_ps']:g} / tf {p['tf_ps']:g} ps)", x=x)
    by = {c: {s["state"]: s for s in hd["corners"][c]["states"]} for c in cs}
    rows = [[k + (" hold" if s["kind"] == "hold" else "")] + [_q_text(by[c][k], hd) if k in by[c] else "?" for c in cs]
            for k, s in by[cs[0]].items()]
    rows.append(["minimum"] + [_q_text(hd["corners"][c]["min"], hd) if hd["corners"][c]["min"] else "-" for c in cs])
    page.table(["state"] + cs, rows, [0.095] + [0.125] * len(cs), x=x, size=6.2)
    page.note(f"each state's worst node and criterion; no flip: none up to {hd['search_fc'][1]:g} fC", x=x, size=5.8)


def _drain_table(page, hd, x):
    """Drain area per net (n and p diffusion) of the extracted netlist."""
    page.heading("Drain area um2 per node (AD/AS)", x=x)
    nets = hd["drain_area_um2"]["nets"]
    rows = [[n + (" (rail)" if v["rail"] else ""), f"{v['n']:.4f}", f"{v['p']:.4f}"]
            for n, v in sorted(nets.items(), key=lambda kv: (kv[1]["rail"], kv[0]))]
    page.table(["node", "n diff", "p diff"], rows, [0.12, 0.08, 0.08], x=x)


def draw_page(data, gds, out, digest=""):
    """The A4 page of one cell from its datasheet data (the JSON's dict) and its GDS;
    digest: the sha256 of the JSON file, written into the page's metadata."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.backends.backend_pdf import PdfPages
    import matplotlib.pyplot as plt

    d = data
    corners = list(d["corners"])
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.05, 0.978, d["cell"], fontsize=15, weight="bold", va="top")
    kit_names = " + ".join(k["cell"] for k in d["kit"]) or "none near"
    fig.text(0.05, 0.955, f"{d['library']} {d['kind']} cell ({d['char_kind'] or 'no logic'}), SKY130 4.07 um "
             f"thick-oxide row, g5v0d10v5 devices", fontsize=7.5, va="top")
    fig.text(0.05, 0.943, f"the kit's nearest: {kit_names}", fontsize=7.5, va="top")

    ax = fig.add_axes([0.07, 0.675, 0.44, 0.24])
    draw_layout(ax, gds, d["cell"])
    ax.set_title(f"layout ({Path(gds).name}); pins named at their labels; um", fontsize=7)

    # right of the layout: function, size, pins
    right = _Page(fig, 0.915, 0.0125)
    right.heading("Function", x=0.66)
    for line in d["logic"]["text"]:
        right.note(line, x=0.66, size=7)
    if d["logic"].get("rows"):
        right.table(d["logic"]["header"], d["logic"]["rows"], [0.05] * len(d["logic"]["header"]), x=0.66, size=7)
    right.heading("Size", x=0.66)
    w, h = d["size_um"]
    right.note(f"{w:.3f} x {h:.3f} um (GDS boundary)", x=0.66, size=7)
    right.note(f"area {d['area_um2']:.4f} um2 (Liberty)", x=0.66, size=7)
    right.heading("Pins", x=0.66)
    for k, v in d["pins"].items():
        right.note(f"{k}: {' '.join(v)}", x=0.66, size=7)

    # the tables under the layout, with the tallest row height that fits above the notes
    top, bottom = 0.64, 0.075
    dry = _Page(None, 0.0, 1.0)
    _tables(dry, d)
    _tables(_Page(fig, top, min(0.0135, (top - bottom) / max(-dry.y, 1.0))), d)
    fig.text(0.05, 0.06,
             "Energy: internal energy per output edge.  yarcs: the supply's energy in the edge's window less "
             "C_load VDD^2 on a rising output;\nthe kit takes C_load VDD^2 / 2 off each edge (compare rise + fall).  "
             "Kit leakage converted from its 1uW unit to nW (its ss file gives 0).  Kit cells hold their own taps; "
             "yarcs cells share yarcs_tap.\nKit E: the power group of the arc's pin pair (the kit's ss file "
             "conditions it apart from the timing groups).",
             fontsize=5.8, va="top", color="#333333")
    fig.text(0.95, 0.015, f"drawn by report/datasheet.py from {d['cell']}.json and {Path(gds).name}",
             fontsize=5.5, ha="right", color="#666666")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name("." + out.name + ".tmp")
    with PdfPages(tmp, metadata={"Title": f"{d['cell']} datasheet", "Creator": "yarcs report/datasheet.py",
                                 "Subject": f"drawn from {d['cell']}.json sha256 {digest}",
                                 "CreationDate": None}) as pdf:
        pdf.savefig(fig)
    plt.close(fig)
    tmp.replace(out)
    return out


def write_pages(out_dir=OUT_DIR, gds_dir=GDS_DIR, cells=None):
    """build/datasheet/<cell>.pdf of every cell (or of `cells`) from its JSON and GDS."""
    names = list(cells if cells is not None else _library())
    todo = []
    for n in names:
        j, g = Path(out_dir) / f"{n}.json", Path(gds_dir) / f"{n}.gds"
        if not j.is_file():
            raise DatasheetError(f"{rel(j)}: datasheet data of {n} missing (python -m report.datasheet data)")
        if not g.is_file():
            raise DatasheetError(f"{rel(g)}: GDS of {n} missing (make cells)")
        todo.append((n, j, g))
    out = []
    for n, j, g in todo:
        raw = j.read_bytes()
        try:
            data = json.loads(raw)
        except json.JSONDecodeError as e:
            raise DatasheetError(f"{rel(j)}: not datasheet data ({e}); python -m report.datasheet data") from None
        out.append(draw_page(data, g, Path(out_dir) / f"{n}.pdf", hashlib.sha256(raw).hexdigest()))
    return out


# ---------------------------------------------------------------- the report's section
def report_lines(out_dir=OUT_DIR):
    """Markdown lines of the report's datasheet section, from build/datasheet/*.json."""
    out = ["## Datasheets", ""]
    try:
        names = list(_library())
    except DatasheetError as e:
        return out + [f"Not built: {e}", ""]
    data = {}
    for n in names:
        p = Path(out_dir) / f"{n}.json"
        data[n] = json.loads(p.read_text()) if p.is_file() else None
    if not any(data.values()):
        return out + ["Not built in this run (`make datasheets` writes build/datasheet/).", ""]
    first = next(d for d in data.values() if d)
    c0 = next(iter(first["corners"]))
    pt = first["point"]
    out += [f"One A4 page per cell (`make datasheets`: build/datasheet/<cell>.pdf, drawn from <cell>.json and the "
            f"GDS). Figures at input slew {pt['slew_ns']:g} ns, load {pt['load_pf']:g} pF, bilinear in the Liberty "
            f"tables; below at {c0}: the slowest arc's delay, the mean leakage, beside the kit's nearest cells "
            "(their own taps included).", "",
            "| cell | area um2 | slowest delay ns | leakage nW | kit cell | kit area um2 | kit slowest delay ns |",
            "|---|---|---|---|---|---|---|"]

    def slowest(arcs):
        v = [a[t] for a in arcs for t in ("cell_rise", "cell_fall") if a.get(t) is not None]
        return f"{max(v):.4f}" if v else "-"

    for n, d in data.items():
        if d is None:
            out.append(f"| {n} | not built | | | | | |")
            continue
        c = d["corners"][c0]
        leak = c.get("leakage_nw", {}).get("mean")
        ours_ = [n, f"{d['area_um2']:.2f}", slowest(c.get("arcs", [])), "-" if leak is None else f"{leak:.4g}"]
        kits = d["kit"] or [None]
        for i, k in enumerate(kits):
            head = ours_ if i == 0 else ["", "", "", ""]
            if k is None:
                out.append("| " + " | ".join(head + ["-", "-", "-"]) + " |")
                continue
            kc = k["corners"].get(c0)
            out.append("| " + " | ".join(head + [k["cell"], f"{k['area_um2']:.2f}",
                                                 slowest(kc["arcs"]) if kc else "n/a"]) + " |")
    out.append("")
    return out


# ---------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("step", choices=("data", "pages"))
    ap.add_argument("--out-dir", default=str(OUT_DIR))
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--qcrit-dir", default=str(QCRIT_DIR), help="the critical-charge results (make qcrit)")
    ap.add_argument("--drain-area-dir", default=str(DRAIN_AREA_DIR), help="the drain areas (make drain-area)")
    args = ap.parse_args(argv)
    try:
        paths = (write_data(args.out_dir, gds_dir=args.gds_dir, qcrit_dir=args.qcrit_dir,
                            drain_dir=args.drain_area_dir) if args.step == "data"
                 else write_pages(args.out_dir, args.gds_dir))
    except (DatasheetError, CharError) as e:
        print(f"report/datasheet.py: {e}", file=sys.stderr)
        return 1
    print(f"report/datasheet.py {args.step}: {len(paths)} file(s) in {rel(args.out_dir)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
