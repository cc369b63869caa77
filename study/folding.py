"""What folding costs and buys: every C-element's folded variants beside its unfolded one.

The variants of a topology are the C2 cells of one circuit (cells.library Cell.circuit: the
same CDL devices, total W and L; only the entry's `fingers` differ), labelled by their
folding (Cell.folding: F0, F2, F2N, F2P, ...).  Per variant, from the build:

  width      build/gds/<cell>.gen.json: width and sites (area: width x the row's height), the
             lower bound the generator
             computes from the cell's columns; the ratio to its F0, beside the folding
             paper's area ratio for a two-finger layout (Exploiting Transistor Folding
             Layout as RHBD Technique against Single-Event Transients, Section IV, Table I:
             about 1.5x for the inverter, NAND2 and NOR2; compared, never a pass mark)
  timing     build/study/c2_compare.json: the worst of the four edges (rise and fall, A last
             and B last) and the energy per cycle, per corner
  drains     build/study/drain_area/<cell>.json: the diffusion of Y and YB (n and p, by
             geometry)
  hardness   build/study/qcrit/<cell>__<corner>.json: the minimum critical charge per state
             (main pulse), per corner

  table(spec)          the figures, as data
  report_lines(spec)   the report's section (report/make_report.py)
"""
import json
from pathlib import Path

from char.common import ROOT, library, load_spec, rel
from study import hardness

GDS_DIR = ROOT / "build" / "gds"
C2_COMPARE = ROOT / "build" / "study" / "c2_compare.json"
DRAIN_DIR = ROOT / "build" / "study" / "drain_area"
# the folding paper's Table I: area of each folded design over the original one
PAPER = "Exploiting Transistor Folding Layout as RHBD Technique against Single-Event Transients"
PAPER_TABLE_I = {"F2": "~1.5x (2-finger: inverter, NAND2, NOR2)",
                 "F4": "~2.4x inverter, ~2.6x NAND2 / NOR2 (4-finger)",
                 "F4S": "~1.5x (4-finger with diffusion splitting)"}
NODES = ("Y", "YB")


def _load(path):
    path = Path(path)
    return json.loads(path.read_text()) if path.exists() else None


def groups(cells=None):
    """[(F0 cell, [(folding, cell), ...] F0 first)] of every two-input C-element circuit of
    the list with an unfolded member, in list order."""
    cells = cells or library()
    c2 = [n for n, c in cells.items() if c.statetable and len(c.inputs) == 2]
    out = {}
    for n in c2:
        out.setdefault(cells[n].circuit, []).append((cells[n].folding, n))
    res = []
    for members in out.values():
        f0 = [n for f, n in members if f == "F0"]
        if f0:
            order = {"F0": 0}
            res.append((f0[0], sorted(members, key=lambda m: (order.get(m[0], 1), str(m[0]), m[1]))))
    return res


def worst_edge(arcs):
    """The largest delay of the four C2 edges (rise and fall, each input last), None if none."""
    d = [a["delay_ns"] for k, a in arcs.items() if k.split()[0] in ("rise", "fall") and k.endswith("last")]
    return max(d) if d else None


def table(spec=None, cells=None):
    """{F0 cell: {"variants": [...], ...}}: per variant its width, ratio, bound, timing,
    drains and minimum critical charge per state and corner (None where not built)."""
    spec = spec or load_spec()
    cells = cells or library()
    cmp = _load(C2_COMPARE)
    corners = list(cmp["bench"]["corners"]) if cmp else list(spec["corners"])
    hard = hardness.table(spec)
    out = {}
    for f0, members in groups(cells):
        g0 = _load(GDS_DIR / f"{f0}.gen.json")
        rows = []
        for folding, name in members:
            g = _load(GDS_DIR / f"{name}.gen.json")
            c = (cmp or {}).get("cells", {}).get(name)
            da = _load(DRAIN_DIR / f"{name}.json")
            q = hard.get(name, {})
            row = {"cell": name, "folding": folding,
                   "fingers": {d.name: d.nf for d in cells[name].devices if d.nf > 1},
                   "unfolded": [d.name for d in cells[name].devices if d.nf == 1],
                   "width_um": g and g["width_um"], "sites": g and g["sites"],
                   "lower_bound_um": g and g["lower_bound_um"],
                   "ratio": g and g0 and round(g["width_um"] / g0["width_um"], 4),
                   "area_um2": g and round(g["width_um"] * float(spec["row"]["height_um"]), 4),
                   "worst_delay_ns": {k: c and worst_edge(c["corners"][k]["arcs"]) for k in corners},
                   "energy_cycle_pj": {k: c and c["corners"][k]["energy_cycle_pj"] for k in corners},
                   "drain_um2": {n: da and {t: da["nets"][n][t]["geometry"] for t in ("n", "p")} for n in NODES},
                   "qcrit_fc": {k: {st: m for st, m in hardness.state_minima(q[k]).items()} if k in q else None
                                for k in corners}}
            rows.append(row)
        out[f0] = {"corners": corners, "variants": rows, "keeper": list(cells[f0].keeper)}
    return out


def _num(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


def report_lines(spec=None):
    spec = spec or load_spec()
    data = table(spec)
    out = ["## Folding: each C-element beside its unfolded self", ""]
    if not data:
        return out + ["No C-element with folded variants in the cell list.", ""]
    out += [f"Each variant keeps every device's total W (its CDL is the unfolded cell's, the entry's `fingers` "
            f"cut a device into N_F fingers of W_F = W / N_F): F2 folds every device into two fingers, F2N the n "
            f"devices only, F2P the p devices only.  A weak-feedback keeper (W 0.42 um, the models' smallest bin) "
            f"cannot fold and stays one finger in every variant.  Width over the F0 width beside the area ratio "
            f"of {PAPER}, Table I (its designs in a 65 nm bulk row, compared, never a pass mark; it folds every "
            f"device, so F2N and F2P have no column there), and beside the generator's lower bound from the "
            f"cell's own columns.", "",
            "| cell | folding | fingers | width um (sites) | / F0 | Table I | column bound um | width / bound |",
            "|---|---|---|---|---|---|---|---|"]
    for f0, d in data.items():
        for r in d["variants"]:
            fing = "none" if not r["fingers"] else \
                ("every device" if not [x for x in r["unfolded"] if x not in d["keeper"]] else
                 ", ".join(sorted(r["fingers"]))) + f" x{max(r['fingers'].values())}"
            if r["fingers"] and d["keeper"]:
                fing += f" (keeper {', '.join(d['keeper'])} one finger)"
            paper = "1 (original)" if r["folding"] == "F0" else PAPER_TABLE_I.get(r["folding"], "no column")
            w = "-" if r["width_um"] is None else f"{r['width_um']:.2f} ({r['sites']})"
            wb = "-" if r["width_um"] is None or not r["lower_bound_um"] else \
                f"{r['width_um'] / r['lower_bound_um']:.3f}"
            out.append(f"| {r['cell']} | {r['folding']} | {fing} | {w} | {_num(r['ratio'], 2)} | {paper} | "
                       f"{_num(r['lower_bound_um'], 2)} | {wb} |")
    out.append("")
    for f0, d in data.items():
        cors = d["corners"]
        vs = d["variants"]
        out += [f"### {f0.rsplit('_', 1)[0]}: " + ", ".join(v["folding"] for v in vs), "",
                "Per corner " + " / ".join(cors) + ".  Delay: the worst of the four edges (rise and fall, A last and "
                "B last) and the energy per cycle, from the C2 comparison bench; drain area: n + p diffusion of "
                "the node (um2, by geometry); critical charge: each state's minimum over its nodes and criteria "
                "(main pulse).", "",
                "| figure | " + " | ".join(f"{v['cell']} ({v['folding']})" for v in vs) + " |",
                "|---|" + "---|" * len(vs)]

        def line(label, f):
            out.append(f"| {label} | " + " | ".join(f(v) for v in vs) + " |")
        line("area um2", lambda v: _num(v["area_um2"], 2))
        line("width / F0", lambda v: _num(v["ratio"], 2))
        line("worst-edge delay ns", lambda v: " / ".join(_num(v["worst_delay_ns"][k]) for k in cors))
        line("energy per cycle pJ", lambda v: " / ".join(_num(v["energy_cycle_pj"][k]) for k in cors))
        for n in NODES:
            line(f"drain area {n} n / p um2", lambda v, n=n: "-" if v["drain_um2"][n] is None else
                 f"{v['drain_um2'][n]['n']:.4f} / {v['drain_um2'][n]['p']:.4f}")
        states = []
        for v in vs:
            for k in cors:
                for st in (v["qcrit_fc"][k] or {}):
                    if st not in states:
                        states.append(st)
        for st in states:
            line(f"min Qcrit {st} fC", lambda v, st=st: " / ".join(
                hardness.fig((v["qcrit_fc"][k] or {}).get(st)) for k in cors))
        out.append("")
    return out


def main():
    print("\n".join(report_lines()))


if __name__ == "__main__":
    main()
