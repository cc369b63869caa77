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
             geometry), and the sensitive drain area per state; their bounds over every
             single-strip arrangement (gen.json, generators/logic.py drain_bound) and the
             figures before spec.yaml placement (study/folding_before.yaml, main 1af442e)
  hardness   build/study/qcrit/<cell>__<corner>.json: the minimum critical charge per state
             (main pulse), per corner

  table(spec)          the figures, as data
  record(spec)         the figures study/folding_before.yaml keeps (`--record OUT`)
  report_lines(spec)   the report's section (report/make_report.py)
"""
import json
import math
from pathlib import Path

import yaml

from char.common import ROOT, library, load_spec, rel
from generators import logic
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
# the variants as main 1af442e drew them (width first), the report's "before"
BEFORE = ROOT / "study" / "folding_before.yaml"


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


def topology(cell):
    """A circuit apart from its W: the CDL devices' names, types, nets and L."""
    return tuple(sorted((d.name, d.type, d.d, d.g, d.s, d.b, d.l) for d in cell.devices))


def w_group(cell, spec=None):
    """The spec.yaml folding group (its dict) whose W_N and W_P every device of `cell` but
    its keeper has; None if none."""
    spec = spec or load_spec()
    ws = {(d.type, round(d.w, 4)) for d in cell.devices if d.name not in cell.keeper}
    for g in spec["folding"]["groups"]:
        if ws <= {("nfet", round(g["w_n_um"], 4)), ("pfet", round(g["w_p_um"], 4))}:
            return g
    return None


def families(cells=None, spec=None):
    """[(F0 cell, [(group infix, folding, cell), ...])]: each unfolded C2 of groups() with
    every cell of its topology (topology(): its circuit at any W) in a spec.yaml folding
    group, the groups in spec order, each group's variants in spec order."""
    spec = spec or load_spec()
    cells = cells or library()
    gs = spec["folding"]["groups"]
    out = []
    for f0, _ in groups(cells):
        key = topology(cells[f0])
        members = []
        for n, c in cells.items():
            g = w_group(c, spec) if c.kind == "logic" and c.statetable and topology(c) == key else None
            if g is not None and c.folding is not None:
                members.append((gs.index(g), g["infix"], c.folding, n))
        order = lambda m: (m[0], [v.upper() for v in gs[m[0]]["variants"]].index(m[2])  # noqa: E731
                           if m[2].lower() in gs[m[0]]["variants"] else 99, m[3])
        out.append((f0, [m[1:] for m in sorted(members, key=order)]))
    return out


def plan(spec=None, cells=None):
    """Every variant spec.yaml folding plans for every unfolded C2: [{"name", "f0",
    "group", "variant", "fingers" [n, p], "strips", "stacks_um" [n, p], "fits", "why",
    "row"}], a variant planned only where its diffusion stacks fit (generators/template.py
    fits; the stack of a device of W in N_F fingers laid in S strips is S x W / N_F +
    (S - 1) x hvdifftap.15a, an unfolded device's its W)."""
    from generators import template as T
    spec = spec or load_spec()
    cells = cells or library()
    base = T.LogicRow(**library_row_w())
    out = []
    for f0, _ in groups(cells):
        stem = f0[len("yarcs_"):-len("_f0")]
        for g in spec["folding"]["groups"]:
            for v in g["variants"]:
                vd = spec["folding"]["variants"][v]
                nf, pf = vd["fingers"]
                st = vd["strips"]
                stacks = [T.strip_stack(round(g["w_n_um"] / nf, 4), st if nf > 1 else 1),
                          T.strip_stack(round(g["w_p_um"] / pf, 4), st if pf > 1 else 1)]
                row, why = T.fits(*stacks, base)
                out.append({"name": f"yarcs_{stem}_{g['infix']}{v}", "f0": f0, "group": g["infix"], "variant": v,
                            "fingers": [nf, pf], "strips": st, "stacks_um": stacks, "fits": row is not None,
                            "why": why, "row": row})
    return out


def library_row_w():
    from cells import library as lib
    w = lib.row_w()
    return {"wn": w["n"], "wp": w["p"]}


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
    before = yaml.safe_load(BEFORE.read_text()) if BEFORE.exists() else {}
    out = {}
    refs = {g["infix"]: g["reference"].upper() for g in spec["folding"]["groups"]}
    for f0, members in families(cells, spec):
        g0 = _load(GDS_DIR / f"{f0}.gen.json")
        # each group's reference (its first group's F0; the x2 group's F2), and the first
        # group's member of that folding, through which a ratio reaches F0
        ref = {grp: _load(GDS_DIR / f"{next((n for g_, f, n in members if g_ == grp and f == fr), f0)}.gen.json")
               for grp, fr in refs.items()}
        first = spec["folding"]["groups"][0]["infix"]
        via = {grp: _load(GDS_DIR / f"{next((n for g_, f, n in members if g_ == first and f == fr), f0)}.gen.json")
               for grp, fr in refs.items()}
        rows = []
        for grp, folding, name in members:
            g = _load(GDS_DIR / f"{name}.gen.json")
            c = (cmp or {}).get("cells", {}).get(name)
            da = _load(DRAIN_DIR / f"{name}.json")
            q = hard.get(name, {})
            sens = hardness.sensitive_areas(da, q[corners[0]]) if da and corners[0] in q else None
            r_ref = g and ref[grp] and g["width_um"] / ref[grp]["width_um"]
            row = {"cell": name, "folding": folding, "group": grp, "reference": refs[grp],
                   "ratio_ref": r_ref and round(r_ref, 4),
                   # through the reference's twin in the first group to its F0
                   "ratio_f0": r_ref and via[grp] and g0 and round(r_ref * via[grp]["width_um"] / g0["width_um"], 4),
                   "strips": max(d.strips for d in cells[name].devices),
                   "fingers": {d.name: d.nf for d in cells[name].devices if d.nf > 1},
                   "unfolded": [d.name for d in cells[name].devices if d.nf == 1],
                   "width_um": g and g["width_um"], "sites": g and g["sites"],
                   "lower_bound_um": g and g["lower_bound_um"],
                   "drain_bound_um2": {n: g and g.get("drain_bound_um2", {}).get(n) for n in NODES},
                   "before": before.get(name),
                   "ratio": g and g0 and round(g["width_um"] / g0["width_um"], 4),
                   "area_um2": g and round(g["width_um"] * float(spec["row"]["height_um"]), 4),
                   "worst_delay_ns": {k: c and worst_edge(c["corners"][k]["arcs"]) for k in corners},
                   "energy_cycle_pj": {k: c and c["corners"][k]["energy_cycle_pj"] for k in corners},
                   "drain_um2": {n: da and {t: da["nets"][n][t]["geometry"] for t in ("n", "p")} for n in NODES},
                   "sensitive_um2": sens and {st: round(n + p, 4) for st, (n, p) in sens.items()},
                   "qcrit_fc": {k: {st: m for st, m in hardness.state_minima(q[k]).items()} if k in q else None
                                for k in corners},
                   "qcrit_least": {k: least(hardness.state_minima(q[k])) if k in q else None for k in corners}}
            rows.append(row)
        out[f0] = {"corners": corners, "variants": rows, "keeper": list(cells[f0].keeper)}
    return out


def least(minima):
    """The least of a cell's state minima at one corner (a state with no figure counts as
    none), the record as hardness.fig reads it; None when there is no state."""
    return min(minima.values(), key=lambda m: math.inf if m.get("qcrit_fc") is None else m["qcrit_fc"],
               default=None)


def _least_fc(m):
    return None if m is None else m.get("qcrit_fc")


def record(spec=None):
    """{cell: figures} of every C2 variant as the build gives them (width, sites, the Y and
    YB drain areas, the sensitive drain area per state at the first corner, the minimum
    critical charge per corner, the worst-edge delay and energy per cycle per corner): the
    form of study/folding_before.yaml (`python -m study.folding --record OUT`)."""
    spec = spec or load_spec()
    out = {}
    for f0, d in table(spec).items():
        for r in d["variants"]:
            qmin = {k: _least_fc(m) for k, m in r["qcrit_least"].items()}
            out[r["cell"]] = {"width_um": r["width_um"], "sites": r["sites"], "drain_um2": r["drain_um2"],
                              "sensitive_um2": r["sensitive_um2"],
                              "qcrit_min_fc": {k: None if q is None else round(q, 4) for k, q in qmin.items()},
                              "worst_delay_ns": {k: None if x is None else round(x, 4)
                                                 for k, x in r["worst_delay_ns"].items()},
                              "energy_cycle_pj": {k: None if x is None else round(x, 4)
                                                  for k, x in r["energy_cycle_pj"].items()}}
    return out


def _num(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


def _np(d, nd=4):
    return "-" if not d else f"{d['n']:.{nd}f} / {d['p']:.{nd}f}"


def _sites(um, spec):
    site = float(spec["row"]["site"]["width_um"])
    return None if um is None else math.ceil(round(um / site, 6))


def pairing_floor(cell, net, typ):
    """Least area (um2) any arrangement of fingers can give `net` on `typ` diffusion when
    every region serves two terminals: the contacted middle length (generators/logic.py
    shared_len of equal fingers) times half the total W of its terminals, which folding
    and splitting leave as they are (a device's fingers add up to its W)."""
    w = sum(d.w * ((d.d == net) + (d.s == net)) for d in cell.devices if d.type == typ + "fet")
    return round(logic.shared_len(1, 1, True) * w / 2 / 1000, 6)


def shrink_lines(data, cells):
    """A sentence per topology: which storage nodes folding can shrink in one strip (its
    F2 bound below its F0 bound), and which no arrangement of fingers can (F0 already at
    the pairing floor), each computed from the bounds the generator records."""
    out = []
    for f0, d in data.items():
        vs = {v["folding"]: v for v in d["variants"] if v["group"] == ""}
        v0, v2 = vs.get("F0"), vs.get("F2")
        if not v0 or not v2 or not all(v0["drain_bound_um2"].values()) or not all(v2["drain_bound_um2"].values()):
            continue
        parts = []
        for n in NODES:
            b0, b2 = v0["drain_bound_um2"][n], v2["drain_bound_um2"][n]
            floor = {t: pairing_floor(cells[f0], n, t) for t in ("n", "p")}
            at_floor = [t for t in ("n", "p") if abs(b0[t] - floor[t]) < 1e-6]
            shrinks = [t for t in ("n", "p") if b2[t] < b0[t] - 1e-6]
            txt = f"{n} (bound n / p {_np(b0)} um2 in F0, {_np(b2)} in F2)"
            if shrinks:
                txt += (" shrinks in one strip: folded, its fingers pair into regions between two gates "
                        f"(F2 / F0 n {b2['n'] / b0['n']:.2f}, p {b2['p'] / b0['p']:.2f})")
                if at_floor:
                    txt += f"; on {' and '.join(at_floor)} F0 is already at the pairing floor"
            if at_floor and not shrinks:
                txt += (f" does not shrink: in F0 its terminals already pair into regions between two gates, the "
                        f"floor of any arrangement ({_np(floor)} um2: the contacted middle length times half "
                        f"the W on the net); folding, diffusion splitting or a second strip cut the same W into "
                        f"more regions of the same total")
            elif not shrinks:
                txt += " does not shrink in one strip at these widths"
            parts.append(txt)
        out.append(f"- {f0.rsplit('_', 1)[0]}: " + "; ".join(parts) + ".")
    return out


def drain_lines(data, spec):
    """The storage-node drain of every variant beside its bound, before and after."""
    out = ["### Storage-node drain beside its bound", "",
           "The generator (spec.yaml placement) takes, among the column orders whose cell stays narrower than its "
           "column bound plus one site, the one with the least source/drain diffusion on the storage nets (Y, "
           "YB), then the least diffusion in all.  Bound: the least area any single-strip arrangement of the "
           "cell's fingers gives that net on that diffusion (generators/logic.py drain_bound, in "
           "build/gds/<cell>.gen.json); drawn: the GDS by geometry (hardness/drain_geometry.py), n / p um2.  "
           f"Before: main 1af442e, width first ({rel(BEFORE)}).  Qcrit: the least over states (main pulse), "
           "tt / ss.", "",
           "| cell | width um (sites) | column bound um (sites) | Y drawn | Y bound | Y before | YB drawn | "
           "YB bound | YB before | min Qcrit fC | before |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f0, d in data.items():
        cors = d["corners"][:2]
        for r in d["variants"]:
            b = r["before"] or {}
            w = "-" if r["width_um"] is None else f"{r['width_um']:.2f} ({r['sites']})"
            lb = "-" if r["lower_bound_um"] is None else \
                f"{r['lower_bound_um']:.3f} ({_sites(r['lower_bound_um'], spec)})"
            q = " / ".join(hardness.fig(r["qcrit_least"][k]) for k in cors)
            qb = " / ".join(_num((b.get("qcrit_min_fc") or {}).get(k), 1) for k in cors)
            out.append(f"| {r['cell']} | {w} | {lb} | {_np(r['drain_um2']['Y'])} | {_np(r['drain_bound_um2']['Y'])} | "
                       f"{_np((b.get('drain_um2') or {}).get('Y'))} | {_np(r['drain_um2']['YB'])} | "
                       f"{_np(r['drain_bound_um2']['YB'])} | {_np((b.get('drain_um2') or {}).get('YB'))} | {q} | {qb} |")
    out += ["", "Which storage nodes folding can shrink (the bounds above, F0 against F2):", ""]
    out += shrink_lines(data, library()) + [""]
    moved = changed_lines(data)
    out += ["Variants drawn otherwise than before (a storage net's drain moved), and what moved with it (tt / ss):",
            ""] + (moved or ["- none"]) + [""]
    return out


def changed_lines(data):
    """One line per variant whose storage-node drain differs from its before record: the
    drain areas, the least critical charge and the worst-edge delay, before and after."""
    out = []
    for f0, d in data.items():
        cors = d["corners"][:2]
        for r in d["variants"]:
            b = r["before"]
            if not b or not all(r["drain_um2"].values()):
                continue
            nets = [(n, t) for n in NODES for t in ("n", "p") if abs(r["drain_um2"][n][t] - b["drain_um2"][n][t]) > 1e-6]
            if not nets:
                continue
            out.append(f"- {r['cell']}: " + ", ".join(f"{n} {t} {b['drain_um2'][n][t]:.4f} -> {r['drain_um2'][n][t]:.4f}"
                                                    for n, t in nets) + " um2; "
                       f"min Qcrit {' / '.join(_num(b['qcrit_min_fc'].get(k), 1) for k in cors)} -> "
                       f"{' / '.join(hardness.fig(r['qcrit_least'][k]) for k in cors)} fC; worst-edge delay "
                       f"{' / '.join(_num(b['worst_delay_ns'].get(k)) for k in cors)} -> "
                       f"{' / '.join(_num(r['worst_delay_ns'][k]) for k in cors)} ns")
    return out


def row_lines(spec=None):
    """The row arithmetic, computed by generators/template.py: what each gate-contact
    layout of the gap leaves for W_N + W_P, each planned variant's diffusion stacks and
    the row it is drawn on, the x2 group's W_P range for F4S."""
    from generators import template as T
    from rules.sky130_hv import v
    spec = spec or load_spec()
    base = T.LogicRow(**library_row_w())
    one = T.LogicRow(0.42, 0.42, 1)
    out = ["### The row arithmetic", "",
           f"Computed by generators/template.py (LogicRow, split_row, fits) from the rule table.  The {T.ROW_H} um "
           f"row gives the diffusion {base.ndiff_bot} um (hvntm.2 / 2 + hvntm.3) to {round(T.ROW_H - v('hvdifftap.17'), 3)} "
           f"um (hvdifftap.17 under the cell edge).  Between n and p diffusion: two gate-contact levels "
           f"(licon.14 + 2 x licon.1 + licon.2 + licon.9 + psd.5a = {round(base.pdiff_bot - base.ndiff_top, 3)} um) "
           f"leave W_N + W_P <= {T.LogicRow.max_total_w(2)} um per column; one level is held to the well floor "
           f"(hvdifftap.18 + hvdifftap.17 = {round(one.pdiff_bot - one.ndiff_top, 3)} um, under which licon.14 + "
           f"licon.1 + licon.9 + psd.5a = {round(v('licon.14') + v('licon.1') + v('licon.9') + v('psd.5a'), 3)} um fit) "
           f"and leaves {T.LogicRow.max_total_w(1)} um.  The library row (cells/topologies.yaml row_w) is W_N "
           f"{base.wn} + W_P {base.wp} um with two levels: every cell's nwell edge at {base.nwell_bot} um, the implant "
           f"edge at {base.imp_y} um, hvntm to {base.hvntm_top} um.", ""]
    gs = {g["infix"]: g for g in spec["folding"]["groups"]}
    rows = [p for p in plan(spec) if p["f0"] == groups()[0][0]]
    out += ["| group | variant | W_N / W_P um | fingers n / p | strips | stack n / p um | drawn on |",
            "|---|---|---|---|---|---|---|"]
    for p in rows:
        g = gs[p["group"]]
        r = p["row"]
        where = ("does not fit: " + p["why"].split(": ", 1)[-1]) if r is None else \
            ("the library row, two levels" if r is base or r.base is None else
             f"its own levels, one gate-contact level (n {r.ndiff_bot}-{r.ndiff_top}, gate contacts "
             f"{r.l1_bot}-{r.l1_top}, p {r.pdiff_bot}-{r.pdiff_top} um; nwell {r.nwell_bot}, hvntm to "
             f"{r.hvntm_top} um, the library's within {T.SIDE_STEP} um of each side; diffusion {r.diff_side} um "
             f"from the sides)")
        out.append(f"| {g['infix'].rstrip('_') or 'library'} | {p['variant'].upper()} | {g['w_n_um']} / "
                   f"{g['w_p_um']} | {p['fingers'][0]} / {p['fingers'][1]} | {p['strips'] if max(p['fingers']) > 1 else 1} "
                   f"| {p['stacks_um'][0]} / {p['stacks_um'][1]} | {where} |")
    # the x2 group's W_P: four fingers of at least the smallest bin, at most what F4S fits
    x2 = next((g for g in spec["folding"]["groups"] if g["infix"] == "x2_"), None)
    if x2:
        fv = spec["folding"]["variants"]["f4s"]
        n_st = T.strip_stack(round(x2["w_n_um"] / fv["fingers"][0], 4), fv["strips"])
        wf, top = 0.42, None
        while T.fits(n_st, T.strip_stack(wf, fv["strips"]), base)[0] is not None:
            top, wf = wf, round(wf + 0.005, 3)
        out += ["", f"The x2 group: W_N {x2['w_n_um']} um, twice the library's, four fingers of 0.42 um (the "
                f"models' smallest bin).  F4S stacks two strips of W/4 hvdifftap.15a ({v('hvdifftap.15a')} um) apart: "
                f"n {n_st} um.  W_P may be {round(4 * 0.42, 2)} um (four 0.42 um fingers) to "
                f"{'-' if top is None else round(4 * top, 3)} um (the p stack that still fits beside the n stack with "
                f"one level); the group takes {x2['w_p_um']} um, every F4 and F4S finger at the smallest bin.  "
                f"Two levels would need {round(n_st + T.strip_stack(round(x2['w_p_um'] / 4, 4), 2), 3)} um of "
                f"{T.LogicRow.max_total_w(2)}: F4S draws one level and its own nwell and hvntm edges, the library's "
                f"kept within {T.SIDE_STEP} um (nwell.1) of its sides, so it abuts every cell as they do (the "
                f"abutment array).", ""]
    return out


def f4s_lines(data):
    """Per topology, F4S width over F4 (and each over the x2 group's F2 and, through F2,
    over F0) beside the folding paper's Table I ratios."""
    out = ["### F4S beside F4", "",
           f"Widths from build/gds/<cell>.gen.json; {PAPER}, Table I: F4 {PAPER_TABLE_I['F4']}, F4S "
           f"{PAPER_TABLE_I['F4S']} of the original cell, so F4S / F4 about 0.58-0.63 there (compared, never a "
           f"pass mark).  tests/test_folding.py holds F4S narrower than F4 for every topology.", "",
           "| topology | F4 um | F4S um | F4S / F4 | F4 / F0 (through F2) | F4S / F0 (through F2) |",
           "|---|---|---|---|---|---|"]
    for f0, d in data.items():
        vs = {(v["group"], v["folding"]): v for v in d["variants"]}
        f4, f4s = vs.get(("x2_", "F4")), vs.get(("x2_", "F4S"))
        if not f4 or not f4s or not f4["width_um"] or not f4s["width_um"]:
            continue
        out.append(f"| {f0.rsplit('_', 1)[0]} | {f4['width_um']:.2f} | {f4s['width_um']:.2f} | "
                   f"{f4s['width_um'] / f4['width_um']:.2f} | {_num(f4['ratio_f0'], 2)} | {_num(f4s['ratio_f0'], 2)} |")
    return out + [""]


def f4s_narrower(data):
    """Failures: each topology whose x2 F4S is not narrower than its x2 F4 (or lacks one)."""
    fails = []
    for f0, d in data.items():
        vs = {(v["group"], v["folding"]): v for v in d["variants"]}
        f4, f4s = vs.get(("x2_", "F4")), vs.get(("x2_", "F4S"))
        if not f4 or not f4s or f4["width_um"] is None or f4s["width_um"] is None:
            fails.append(f"{f0}: no built x2 F4 and F4S to compare")
        elif not f4s["width_um"] < f4["width_um"]:
            fails.append(f"{f4s['cell']}: {f4s['width_um']} um, not narrower than {f4['cell']} ({f4['width_um']} um)")
    return fails


def report_lines(spec=None):
    spec = spec or load_spec()
    data = table(spec)
    out = ["## Folding: each C-element beside its unfolded self", ""]
    if not data:
        return out + ["No C-element with folded variants in the cell list.", ""]
    out += [f"Each variant keeps every device's total W within its group (spec.yaml folding: the library's W, "
            f"and x2, twice the n W; the entry's `fingers` cut a device into N_F fingers of W_F = W / N_F, "
            f"`split` lays them in stacked strips): F2 folds every device into two fingers, F2N the n devices "
            f"only, F2P the p devices only, F4 every device into four fingers in one strip per network, F4S into "
            f"four fingers in two gate columns that each cross two stacked strips (diffusion splitting).  A "
            f"weak-feedback keeper (W 0.42 um, the models' smallest bin) cannot fold and stays one finger in "
            f"every variant.  Width over its group's reference (F0; the x2 group's F2) and over F0 (the x2 group "
            f"through its F2: x2 width / x2 F2 width x F2 width / F0 width) beside the area ratio of {PAPER}, "
            f"Table I (its designs in a 65 nm bulk row, compared, never a pass mark; it folds every device, so "
            f"F2N and F2P have no column there), and beside the generator's lower bound from the cell's own "
            f"columns.", ""] + row_lines(spec) + [
            "| cell | group | folding | fingers | width um (sites) | / reference | / F0 | Table I | column bound um | "
            "width / bound |",
            "|---|---|---|---|---|---|---|---|---|---|"]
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
            if r["strips"] > 1:
                fing += f" in {r['strips']} strips"
            grp = r["group"].rstrip("_") or "library"
            out.append(f"| {r['cell']} | {grp} | {r['folding']} | {fing} | {w} | {_num(r['ratio_ref'], 2)} "
                       f"({r['reference']}) | {_num(r['ratio_f0'], 2)} | {paper} | {_num(r['lower_bound_um'], 2)} | {wb} |")
    out.append("")
    out += f4s_lines(data)
    out += drain_lines(data, spec)
    for f0, d in data.items():
        cors = d["corners"]
        vs = d["variants"]
        out += [f"### {f0.rsplit('_', 1)[0]}: " + ", ".join(f"{v['group'].rstrip('_') + ' ' if v['group'] else ''}"
                                                           f"{v['folding']}" for v in vs), "",
                "Per corner " + " / ".join(cors) + ".  Delay: the worst of the four edges (rise and fall, A last and "
                "B last) and the energy per cycle, from the C2 comparison bench; drain area: n + p diffusion of "
                "the node (um2, by geometry); critical charge: each state's minimum over its nodes and criteria "
                "(main pulse).", "",
                "| figure | " + " | ".join(f"{v['cell']} ({v['folding']})" for v in vs) + " |",
                "|---|" + "---|" * len(vs)]

        def line(label, f):
            out.append(f"| {label} | " + " | ".join(f(v) for v in vs) + " |")
        line("area um2", lambda v: _num(v["area_um2"], 2))
        line("width / its group's reference", lambda v: f"{_num(v['ratio_ref'], 2)} ({v['reference']})")
        line("width / F0 (x2: through F2)", lambda v: _num(v["ratio_f0"], 2))
        line("worst-edge delay ns", lambda v: " / ".join(_num(v["worst_delay_ns"][k]) for k in cors))
        line("energy per cycle pJ", lambda v: " / ".join(_num(v["energy_cycle_pj"][k]) for k in cors))
        for n in NODES:
            line(f"drain area {n} n / p um2", lambda v, n=n: "-" if v["drain_um2"][n] is None else
                 f"{v['drain_um2'][n]['n']:.4f} / {v['drain_um2'][n]['p']:.4f}")
            line(f"its bound {n} n / p um2", lambda v, n=n: _np(v["drain_bound_um2"][n]))
        sts = []
        for v in vs:
            sts += [st for st in (v["sensitive_um2"] or {}) if st not in sts]
        for st in sts:
            line(f"sensitive drain {st} um2 ({cors[0]})", lambda v, st=st: _num((v["sensitive_um2"] or {}).get(st), 4))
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


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--record", metavar="OUT", help="write record() of the build as YAML to OUT")
    a = ap.parse_args(argv)
    if a.record:
        Path(a.record).write_text(yaml.safe_dump(record(), sort_keys=False))
        return
    print("\n".join(report_lines()))


if __name__ == "__main__":
    main()
