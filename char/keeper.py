"""Keeper margin of the ratioed cells (spec.yaml keeper_margin): the largest keeper W that
the input stacks still overpower, at every model corner, supply and temperature stated.

  python -m char.keeper [--out build/keeper/margin.json] [--run-dir build/run/keeper]
                        [--jobs N]

A ratioed cell names its keeper devices in cells/topologies.yaml (`keeper`).  Each
keeper device has its gate on the output and fights one output edge: a pfet keeper
conducts while the output is 0 and holds the internal node high, so the n stack must
overpower it for the output to rise ("rise" fight); an nfet keeper fights the fall.

Per cell and model corner one ngspice process (char/benches/keeper.sp.tmpl, one
thread, its own run folder), the model corners side by side.  Its .control part takes
every (vdd, temperature) condition in turn and runs the arc walk (char/logic.py, every
arc once) on one instance per fight, that fight's keeper W scaled by s (a factor on the
drawn W, at the drawn L), and on the extracted netlist at its drawn keeper: first s = 1
(the drawn cell must switch), then s = w_max_factor (the top of the search), then a
fixed number of bisection steps in log(s).  A later cell with the same keeper devices
(keeper_key: the folded cells keep the unfolded cell's keeper) starts from the first
one's bracket at each condition: after s = 1 it runs both ends, and the full search only
where the bracket does not hold (its lower end switching, its upper end not); on the
same grid of s that gives the search's limit from 3 runs instead of 12.  A fight
switches when each of its arcs takes the output from within rail_frac of its old rail at the input edge's start to
within rail_frac of its new rail within_ns after the edge's 50 % point.  Every run
prints its levels; the runs are judged here again (not by the .control loop that
steered the search), and switching must be monotonic in s.

The result, build/keeper/margin.json: per cell, condition and fight the limit W (the
largest switching W found), the first failing W above it, both W/L, the drawn W/L and
the ratio limit/drawn (where the drawn keeper does not switch: none, and why); the
worst (smallest ratio) condition; pass/fail against min_margin.  It is written only
when everything passes; otherwise the rejected result goes to margin.rejected.json
beside it, the previous result stays, and the exit code is 1 with every failure named.
"""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.characterize import ramp_ns
from char.common import (BENCHES, ROOT, SPEC, CharError, bench_nets, fill_template, instance_line, jobs, library,
                         kit_model_lib, load_spec, model_lib, parse_res, prepare_run_dir, rel, run_ngspice, stage_netlist)
from char.logic import Logic

OUT = ROOT / "build" / "keeper" / "margin.json"
RUN_DIR = ROOT / "build" / "run" / "keeper"
EXT_DIR = ROOT / "build" / "ext"
TEMPLATE = BENCHES / "keeper.sp.tmpl"
OPTIONS = "reltol=1e-3"
T_FIRST_NS = 2.0        # the walk's first edge
# ngspice's step cap (TSTEP, no tmax given): the limits are DC-bound (the stacks against
# the keeper); all 40 of yarcs_c2wf_f0 come out the same to the last digit with 20 ps
TSTEP_NS = 0.1
# after within_ns the output has either switched or is stuck: this much more before the
# next edge lets a slow edge finish without touching the next judgement's start level
SETTLE_EXTRA_NS = 2.0
# a toggle that leaves the output alone moves internal nodes only: its window is the ramp
# and this (with the arcs' full window instead, the 40 limits are the same to the last digit)
HOLD_NS = 2.0
FIGHT_OF = {"pfet": "rise", "nfet": "fall"}     # the output edge a keeper device fights
KEYS = ("cells", "models", "vdd", "temp_c", "input_slew_ns", "load_pf", "switch", "search", "min_margin")


def _where(path):
    return f"{rel(path)}: keeper_margin"


def kit_sections(lib=None):
    """Names of the `.lib` sections (model corners) of the kit's combined SPICE library."""
    lib = Path(lib or kit_model_lib())
    return {m.group(1) for m in re.finditer(r"^\.lib\s+(\S+)\s*$", lib.read_text(), re.M | re.I)}


def _num(where, key, v, lo=None, hi=None, whole=False):
    ok = isinstance(v, (int, float)) and not isinstance(v, bool) and (not whole or isinstance(v, int))
    if not ok or (lo is not None and v <= lo) or (hi is not None and v >= hi):
        rng = ("a whole number" if whole else "a number") + (f" > {lo}" if lo is not None else "") + \
              (f" and < {hi}" if hi is not None else "")
        raise CharError(f"{where}.{key}: {v!r} must be {rng}")
    return v


def settings(spec=None, path=SPEC, cells=None):
    """spec.yaml keeper_margin, checked: a broken entry raises CharError naming the file,
    the section and the key."""
    spec = spec if spec is not None else load_spec(path)
    where = _where(path)
    st = spec.get("keeper_margin") if isinstance(spec, dict) else None
    if not isinstance(st, dict):
        raise CharError(f"{rel(path)}: no keeper_margin section")
    missing = [k for k in KEYS if k not in st]
    if missing:
        raise CharError(f"{where}: missing {missing}")
    cells = cells if cells is not None else library()
    ratioed = [n for n, c in cells.items() if c.keeper]
    if not isinstance(st["cells"], list) or not st["cells"]:
        raise CharError(f"{where}.cells: a list of cell names, got {st['cells']!r}")
    for n in st["cells"]:
        if n not in cells:
            raise CharError(f"{where}.cells: {n} is not a cell of cells/topologies.yaml")
        if not cells[n].keeper:
            raise CharError(f"{where}.cells: {n} names no keeper devices in cells/topologies.yaml")
    unchecked = [n for n in ratioed if n not in st["cells"]]
    if unchecked:
        raise CharError(f"{where}.cells: ratioed cells {unchecked} (a keeper in cells/topologies.yaml) are not checked")
    for key in ("models", "vdd", "temp_c"):
        if not isinstance(st[key], list) or not st[key] or len(set(st[key])) != len(st[key]):
            raise CharError(f"{where}.{key}: a list of distinct values, got {st[key]!r}")
    sections = kit_sections()
    for m in st["models"]:
        if m not in sections:
            raise CharError(f"{where}.models: {m!r} is no model corner of the kit ({kit_model_lib()} has "
                            f"{', '.join(sorted(sections))})")
    for v in st["vdd"]:
        _num(where, "vdd", v, lo=0)
    for t in st["temp_c"]:
        _num(where, "temp_c", t, whole=True)
    _num(where, "input_slew_ns", st["input_slew_ns"], lo=0)
    _num(where, "load_pf", st["load_pf"], lo=0)
    sw, se = st["switch"], st["search"]
    if not isinstance(sw, dict) or not isinstance(se, dict):
        raise CharError(f"{where}: switch and search must be mappings")
    _num(where, "switch.rail_frac", sw.get("rail_frac"), lo=0, hi=0.5)
    _num(where, "switch.within_ns", sw.get("within_ns"), lo=0)
    _num(where, "search.w_max_factor", se.get("w_max_factor"), lo=1)
    _num(where, "search.steps", se.get("steps"), lo=0, whole=True)
    _num(where, "min_margin", st["min_margin"], lo=1)
    if st["min_margin"] >= se["w_max_factor"]:
        raise CharError(f"{where}: min_margin {st['min_margin']} must lie below search.w_max_factor "
                        f"{se['w_max_factor']}")
    return st


def condition_name(models, temp_c, vdd):
    """The kit's corner naming: tt_n40C_3v00, ss_100C_3v60."""
    t = f"n{abs(temp_c):02d}" if temp_c < 0 else f"{temp_c:03d}"
    mv = round(vdd * 100)
    return f"{models}_{t}C_{mv // 100}v{mv % 100:02d}"


def conditions(st):
    """[(name, models, temp_c, vdd)] in spec order: models, then vdd, then temperature."""
    return [(condition_name(m, t, v), m, t, v) for m in st["models"] for v in st["vdd"] for t in st["temp_c"]]


def fights(cell):
    """{fight: keeper Device} of a ratioed cell (see FIGHT_OF)."""
    where = f"cells/topologies.yaml: {cell.name}"
    if len(cell.outputs) != 1:
        raise CharError(f"{where}: a keeper margin needs one output, found {cell.outputs}")
    out = cell.outputs[0]
    devs = {d.name: d for d in cell.devices}
    res = {}
    for name in cell.keeper:
        d = devs[name]
        if d.g != out:
            raise CharError(f"{where}: keeper device {name} has its gate on {d.g}, not on the output {out}")
        f = FIGHT_OF[d.type]
        if f in res:
            raise CharError(f"{where}: keeper devices {res[f].name} and {name} both fight the output's {f}")
        res[f] = d
    return res


def staged_cdl(cell, cdl, run_dir):
    """Copy of the cell's CDL in the run folder as subckt <cell>__keeper with one parameter
    ks_<device> per keeper device, its W written as drawn W * ks (default 1)."""
    from cells.library import LibraryError, read_cdl
    cdl = Path(cdl)
    try:
        _, devs = read_cdl(cdl, cell.name)
    except LibraryError as e:
        raise CharError(str(e)) from None
    names = {d.name for d in devs}
    gone = [k for k in cell.keeper if k not in names]
    if gone:
        raise CharError(f"{rel(cdl)}: {cell.name}: keeper devices {gone} (cells/topologies.yaml) not in the CDL")
    text = re.sub(r"\n\+", " ", cdl.read_text())
    out, inside, done = [], False, set()
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT" and len(tok) > 1 and tok[1] == cell.name:
            inside = True
            line = " ".join([tok[0], f"{cell.name}__keeper"] + tok[2:] + [f"ks_{k}=1" for k in cell.keeper])
        elif tok and tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok and tok[0][1:] in cell.keeper:
            dev = tok[0][1:]
            line = re.sub(r"(?i)\bw=([0-9.eE+-]+)", lambda m: f"w={{{m.group(1)}*ks_{dev}}}", line)
            done.add(dev)
        out.append(line)
    dst = Path(run_dir) / "keeper_dut.cdl"
    dst.write_text(f"* staged copy of {cdl.resolve()}: keeper W scaled by ks_<device>\n" + "\n".join(out) + "\n")
    return dst, {d.name: d for d in devs}


# ---------------------------------------------------------------- the deck
def timing(st):
    """(ramp, window of an arc, window of a toggle that leaves the output alone) ns."""
    ramp = ramp_ns(float(st["input_slew_ns"]))
    return ramp, round(ramp + float(st["switch"]["within_ns"]) + SETTLE_EXTRA_NS, 4), round(ramp + HOLD_NS, 4)


def edges(lg, st):
    """[(Edge, t0, t_before, t_after)] of the arc walk: the edge starts at t0; the output
    is read at its start and within_ns after its 50 % point."""
    ramp, per, per_hold = timing(st)
    out, t0 = [], T_FIRST_NS
    for e in lg.arc_walk():
        out.append((e, t0, t0, t0 + ramp / 2 + float(st["switch"]["within_ns"])))
        t0 += per if e.arc else per_hold
    return out


def t_stop(lg, st):
    ramp, per, per_hold = timing(st)
    return T_FIRST_NS + sum(per if e.arc else per_hold for e in lg.arc_walk())


def sources(lg, st):
    """One PWL source per input: levels 0 and {vdd}."""
    ramp = timing(st)[0]
    lvl = dict(zip(lg.inputs, lg.start()[0]))
    pts = {p: [f"0 {'{vdd}' if lvl[p] else 0}"] for p in lg.inputs}
    for e, t0, _, _ in edges(lg, st):
        old, new = ("{vdd}" if lvl[e.pin] else "0"), ("{vdd}" if e.level else "0")
        pts[e.pin].append(f"{t0:.4f}n {old} {t0 + ramp:.4f}n {new}")
        lvl[e.pin] = e.level
    return [f"V{p.lower()} {p.lower()} 0 pwl({' '.join(pts[p])})" for p in lg.inputs]


def judged(lg, st, who):
    """[(k, Edge, t_before, t_after)] of the arcs an instance is judged on: a fight's own
    output edge, or every arc (ext)."""
    return [(k, e, tb, ta) for k, (e, _, tb, ta) in enumerate(edges(lg, st))
            if e.arc and (who == "ext" or e.out_edge == who)]


def _round(lg, st, who_list, temp_c, tag, lo_v, hi_v, out):
    """Control lines of one run: set the scales, reset, one transient, read the output of
    each instance at its judged arcs, `ok_<fight>` for the search, RES lines."""
    tstop = t_stop(lg, st)
    lines = [f"alterparam s_{f}=$&s_{f}" for f in who_list if f != "ext"]
    lines += ["reset", f"option temp={temp_c}",
              "save " + " ".join(f"v({out}_{w})" for w in who_list),
              f"tran {TSTEP_NS}n {tstop:.4f}n"]
    for w in who_list:
        keys, conds = [], []
        for k, e, tb, ta in judged(lg, st, w):
            lines.append(f"meas tran {w}_b{k} find v({out}_{w}) at={tb:.4f}n")
            lines.append(f"meas tran {w}_a{k} find v({out}_{w}) at={ta:.4f}n")
            keys += [f"b{k}=$&{w}_b{k}", f"a{k}=$&{w}_a{k}"]
            before, after = (f"{w}_b{k} lt {lo_v}", f"{w}_a{k} gt {hi_v}") if e.y_after else \
                (f"{w}_b{k} gt {hi_v}", f"{w}_a{k} lt {lo_v}")
            conds += [f"({before})", f"({after})"]
        if w != "ext":
            lines.append(f"let ok_{w} = {' and '.join(conds)}")
            keys = [f"s=$&s_{w}"] + keys
        lines.append(f'echo "RES {tag.format(w=w)} {" ".join(keys)}"')
    lines.append("destroy all")
    return lines


def control(lg, st, conds, fight_names, points=None, ext=True, seeds=None):
    """The .control part: per condition either the search (points None) or one run per
    {fight: s} of points.  seeds {condition: {fight: (s_lo, s_hi)}}: a condition whose
    every fight has one is run at s = 1, then at each end of its bracket; the full search
    runs only when a bracket does not hold (s_lo switches, s_hi does not)."""
    out = lg.out.lower()
    frac = float(st["switch"]["rail_frac"])
    top, steps = float(st["search"]["w_max_factor"]), int(st["search"]["steps"])
    who = list(fight_names) + (["ext"] if ext else [])
    # every vector the loop keeps lives in the const plot: made before the first run
    lines = [f"let s_{f} = 1" for f in fight_names] + [f"let lo_{f} = 1" for f in fight_names] + \
            [f"let hi_{f} = {top}" for f in fight_names] + [f"let ok_{f} = 0" for f in fight_names] + \
            [f"let glo_{f} = 0" for f in fight_names] + [f"let ghi_{f} = 0" for f in fight_names] + \
            ["let k = 0", "let unseeded = 0"]
    for name, _, temp_c, vdd in conds:
        lo_v, hi_v = round(frac * vdd, 6), round((1 - frac) * vdd, 6)
        lines += [f"* ---- {name}", f"alterparam vdd={vdd}"]
        if points is not None:
            for j, p in enumerate(points):
                lines += [f"let s_{f} = {p.get(f, 1)}" for f in fight_names]
                lines += _round(lg, st, who, temp_c, f"{name}__{{w}}__p{j}", lo_v, hi_v, out)
            continue
        lines += [f"let s_{f} = 1" for f in fight_names]
        lines += _round(lg, st, who, temp_c, f"{name}__{{w}}__d", lo_v, hi_v, out)
        search = [f"let s_{f} = {top}" for f in fight_names]
        search += _round(lg, st, list(fight_names), temp_c, f"{name}__{{w}}__t", lo_v, hi_v, out)
        search += [f"let lo_{f} = 1" for f in fight_names] + [f"let hi_{f} = {top}" for f in fight_names]
        search += ["let k = 0", f"repeat {steps}"]
        search += [f"  let s_{f} = sqrt(lo_{f}*hi_{f})" for f in fight_names]
        search += ["  " + x for x in _round(lg, st, list(fight_names), temp_c, f"{name}__{{w}}__b$&k", lo_v, hi_v,
                                            out)]
        for f in fight_names:
            search += [f"  if ok_{f}", f"    let lo_{f} = s_{f}", "  else", f"    let hi_{f} = s_{f}", "  end"]
        search += ["  let k = k + 1", "end"]
        sd = (seeds or {}).get(name) or {}
        if not all(f in sd for f in fight_names):
            lines += search
            continue
        # the bracket of a cell with the same keeper devices: both ends run, the search
        # only where it does not hold (the same grid point as the search's, the outcome
        # being monotonic in s; reduce() checks that over every run)
        for end, j in (("lo", 0), ("hi", 1)):
            lines += [f"let s_{f} = {sd[f][j]!r}" for f in fight_names]
            lines += _round(lg, st, list(fight_names), temp_c, f"{name}__{{w}}__g{j}", lo_v, hi_v, out)
            lines += [f"let g{end}_{f} = ok_{f}" for f in fight_names]
        lines += ["let unseeded = not (" + " and ".join(f"glo_{f} and not ghi_{f}" for f in fight_names) + ")",
                  "if unseeded"] + ["  " + x for x in search] + ["end"]
    return "\n".join(lines)


def write_deck(cell, models, conds, run_dir, st, cdl=None, ext=None, points=None, seeds=None):
    """The deck of one cell at one model corner; returns (deck, {fight: Device})."""
    run_dir = prepare_run_dir(run_dir)
    lg = Logic(cell)
    fd = fights(cell)
    staged, devs = staged_cdl(cell, cdl or cell.cdl, run_dir)
    fd = {f: devs[d.name] for f, d in fd.items()}          # the W and L of the CDL simulated
    out = lg.out
    inst, loads = [], []
    for f, d in fd.items():
        nets = bench_nets(cell, rename={out: f"{out.lower()}_{f}"})
        inst.append(instance_line(f"X{f}", staged, nets, f"{cell.name}__keeper") + f" ks_{d.name}={{s_{f}}}")
        loads.append(f"CL{f} {out.lower()}_{f} 0 {st['load_pf']}p")
    ext_inc = "* no extracted netlist"
    if ext:
        ext_staged = stage_netlist(ext, run_dir, cell)
        ext_inc = f".include {ext_staged.name}"
        nets = bench_nets(cell, rename={out: f"{out.lower()}_ext"})
        inst.append(instance_line("Xext", ext_staged, nets, cell.name))
        loads.append(f"CLext {out.lower()}_ext 0 {st['load_pf']}p")
    text = fill_template(TEMPLATE, {
        "CELL": cell.name, "MODEL_LIB": model_lib(), "MODELS": models, "DUT_CDL": staged.name,
        "EXT_INCLUDE": ext_inc, "OPTIONS": OPTIONS, "VDD0": conds[0][3],
        "SCALE_PARAMS": " ".join(f"s_{f}=1" for f in fd), "SOURCES": "\n".join(sources(lg, st)),
        "INSTANCES": "\n".join(inst + loads),
        "CONTROL": control(lg, st, conds, list(fd), points, ext=bool(ext), seeds=seeds)})
    deck = run_dir / "keeper.cir"
    deck.write_text(text)
    return deck, fd


# ---------------------------------------------------------------- judging
def switched(lg, st, who, rec, vdd):
    """True when every judged arc of `who` in one run's record went rail to rail in time."""
    frac = float(st["switch"]["rail_frac"])
    lo_v, hi_v = frac * vdd, (1 - frac) * vdd
    for k, e, _, _ in judged(lg, st, who):
        b, a = rec[f"b{k}"], rec[f"a{k}"]
        if e.y_after and not (b < lo_v and a > hi_v):
            return False
        if not e.y_after and not (b > hi_v and a < lo_v):
            return False
    return True


def fault(lg, st, who, rec, vdd):
    """None when `who` switched (see switched), else what went wrong at its first failing
    arc: the output not at its new rail within_ns after the edge, or not at its old rail at
    the edge's start (it never got there: the opposite edge is stuck from the start or an
    earlier arc, and this arc was not judged)."""
    frac, within = float(st["switch"]["rail_frac"]), st["switch"]["within_ns"]
    lo_v, hi_v = frac * vdd, (1 - frac) * vdd
    for k, e, _, _ in judged(lg, st, who):
        b, a = rec[f"b{k}"], rec[f"a{k}"]
        old_ok, new_ok = (b < lo_v, a > hi_v) if e.y_after else (b > hi_v, a < lo_v)
        old, new = ("low", "high") if e.y_after else ("high", "low")
        edge = f"{e.pin}{'+' if e.level else '-'}"
        if not old_ok:
            return (f"the output was not {old} ({b:.3g} V) at the start of the {edge} edge: it never got there "
                    f"(its {'fall' if e.y_after else 'rise'} is stuck), so this arc was not judged")
        if not new_ok:
            return f"the output was still at {a:.3g} V {within} ns after the {edge} edge (not {new})"
    return None


def reduce(raw, lg, st, conds, fd, deck, ext=True):
    """{condition: record} of one model corner's search from the RES lines."""
    res = {}
    for name, models, temp_c, vdd in conds:
        rec = {"models": models, "temp_c": temp_c, "vdd": vdd, "fights": {}}
        for f, d in fd.items():
            runs = [(v["s"], switched(lg, st, f, v, vdd)) for tag, v in raw.items()
                    if tag.startswith(f"{name}__{f}__")]
            drawn = raw.get(f"{name}__{f}__d")
            if drawn is None:
                raise CharError(f"{deck}: no drawn run of {f} at {name}")
            drawn_ok = switched(lg, st, f, drawn, vdd)
            ok = sorted(s for s, good in runs if good)
            bad = sorted(s for s, good in runs if not good)
            if drawn_ok and ok and bad and ok[-1] >= bad[0]:
                raise CharError(f"{deck}: {lg.name} at {name}: the {f} fight switches at s={ok[-1]} but not at "
                                f"s={bad[0]} below it (not monotonic in the keeper W)")
            lim = ok[-1] if drawn_ok and ok else None
            rec["fights"][f] = {
                "device": d.name, "type": d.type, "l_um": d.l, "drawn_w_um": d.w, "drawn_wl": round(d.w / d.l, 4),
                "drawn_switches": drawn_ok,
                "drawn_fault": fault(lg, st, f, drawn, vdd),
                "limit_w_um": round(d.w * lim, 4) if lim else None,
                "limit_wl": round(d.w * lim / d.l, 4) if lim else None,
                "fail_w_um": round(d.w * bad[0], 4) if bad else None,
                "ratio": round(lim, 4) if lim else None,
                "at_search_top": bool(lim and not bad),
                # the bracket in s (a factor on the drawn W, as ngspice printed it): another
                # cell with the same keeper devices starts from it (seeds())
                "limit_s": lim, "fail_s": bad[0] if bad else None,
                "runs": len(runs)}
        if ext:
            e = raw.get(f"{name}__ext__d")
            if e is None:
                raise CharError(f"{deck}: no extracted-netlist run at {name}")
            rec["ext_drawn_switches"] = switched(lg, st, "ext", e, vdd)
            rec["ext_fault"] = fault(lg, st, "ext", e, vdd)
        res[name] = rec
    return res


def run_corner(cell, models, st, run_dir, cdl=None, ext=None, conds=None, points=None, seeds=None):
    """One ngspice process: the search (or the given points) at every condition of one
    model corner, seeded where seeds says (control()).  Returns {condition: record}
    (search) or {condition: [{fight: ok}]}."""
    conds = conds or [c for c in conditions(st) if c[1] == models]
    deck, fd = write_deck(cell, models, conds, run_dir, st, cdl, ext, points, seeds)
    stdout = run_ngspice(deck, run_dir)
    raw = parse_res(stdout, deck)
    lg = Logic(cell)
    if points is not None:
        who = list(fd) + (["ext"] if ext else [])
        return {name: [{w: switched(lg, st, w, raw[f"{name}__{w}__p{j}"], vdd) for w in who}
                       for j in range(len(points))] for name, _, _, vdd in conds}
    return reduce(raw, lg, st, conds, fd, deck, ext=bool(ext))


def check_points(cell_name, condition, points, run_dir, spec=None, cdl=None, ext=None):
    """[{fight: switched}] of one cell at one condition (by name) for each {fight: s} of
    points (fights not given at s = 1): one ngspice process, no search."""
    st = settings(spec)
    cell = library()[cell_name]
    conds = [c for c in conditions(st) if c[0] == condition]
    if not conds:
        raise CharError(f"spec.yaml: keeper_margin has no condition {condition}")
    return run_corner(cell, conds[0][1], st, run_dir, cdl, ext, conds, points)[condition]


# ---------------------------------------------------------------- the whole check
def ext_netlist(cell_name):
    return EXT_DIR / f"{cell_name}.rc.spice"


def keeper_key(cell, cdl=None):
    """What a keeper search depends on besides the stacks: (fight, type, W, L) of each
    keeper device in the CDL simulated.  Cells with the same key search the same grid of
    keeper W."""
    from cells.library import LibraryError, read_cdl
    try:
        _, devs = read_cdl(Path(cdl or cell.cdl), cell.name)
    except LibraryError as e:
        raise CharError(str(e)) from None
    by = {d.name: d for d in devs}
    return tuple(sorted((f, by[d.name].type, by[d.name].w, by[d.name].l) for f, d in fights(cell).items()
                        if d.name in by))


def seeds(records):
    """{condition: {fight: (s_lo, s_hi)}} of a searched cell's records: each fight whose
    search ended in a bracket (a limit and a failing W above it)."""
    out = {}
    for name, rec in records.items():
        out[name] = {f: (r["limit_s"], r["fail_s"]) for f, r in rec["fights"].items()
                     if r.get("limit_s") is not None and r.get("fail_s") is not None}
    return out


def sweep(spec=None, run_dir=RUN_DIR, n_jobs=None, ext=True, cdls=None, exts=None):
    """{cell: {condition: record}} of every keeper_margin cell, the model corners side by side.
    The first cell of each keeper (keeper_key) is searched in full; the later ones with
    the same keeper devices start from its brackets (run_corner seeds: the same limits
    from 3 runs a condition instead of 12 where they hold; the folded cells keep the
    unfolded cell's keeper)."""
    st = settings(spec)
    cells = library()
    keys = {n: keeper_key(cells[n], (cdls or {}).get(n)) for n in st["cells"]}
    leader = {}
    for n in st["cells"]:
        leader.setdefault(keys[n], n)
    out = {n: {} for n in st["cells"]}

    def one(job):
        n, m = job
        e = (exts or {}).get(n) or ext_netlist(n) if ext else None
        lead = leader[keys[n]]
        sd = seeds(out[lead]) if lead != n else None
        return job, run_corner(cells[n], m, st, Path(run_dir) / f"{n}__{m}", (cdls or {}).get(n), e, seeds=sd)

    for phase in ([n for n in st["cells"] if leader[keys[n]] == n], [n for n in st["cells"] if leader[keys[n]] != n]):
        todo = [(n, m) for n in phase for m in st["models"]]
        if not todo:
            continue
        with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(todo)))) as ex:
            for (n, m), recs in ex.map(one, todo):
                out[n].update(recs)
    # spec order of the conditions
    order = [c[0] for c in conditions(st)]
    return {n: {c: out[n][c] for c in order} for n in out}, st


def verdict(results, st):
    """(summary per cell, [failure messages]): the drawn keeper switches everywhere
    (hand-written and extracted netlists) and the smallest limit/drawn ratio is at
    least min_margin."""
    fails, summary = [], {}
    k = float(st["min_margin"])
    for cell, conds in results.items():
        worst = None
        for name, rec in conds.items():
            for f, r in rec["fights"].items():
                if not r["drawn_switches"]:
                    why = r.get("drawn_fault")
                    if why and why.endswith("not judged"):
                        fails.append(f"{cell} at {name}: the {f} fight (keeper {r['device']}): {why} "
                                     f"(hand-written CDL)")
                    else:
                        fails.append(f"{cell} at {name}: the drawn keeper {r['device']} (W/L {r['drawn_wl']}) does "
                                     f"not let the output {f} (hand-written CDL)" + (f": {why}" if why else ""))
                    continue
                if worst is None or r["ratio"] < worst[2]:
                    worst = (name, f, r["ratio"])
            if rec.get("ext_drawn_switches") is False:
                why = rec.get("ext_fault")
                fails.append(f"{cell} at {name}: the extracted netlist (drawn keeper) does not switch" +
                             (f": {why}" if why else ""))
        margin = worst[2] if worst else None
        if margin is not None and margin < k:
            r = conds[worst[0]]["fights"][worst[1]]
            fails.append(f"{cell}: keeper margin {margin} < {k} (spec.yaml keeper_margin.min_margin) at {worst[0]}, "
                         f"{worst[1]} fight: {r['device']} switches up to W/L {r['limit_wl']}, drawn {r['drawn_wl']}")
        summary[cell] = {"worst": {"condition": worst[0], "fight": worst[1]} if worst else None,
                         "margin": margin, "required": k}
    return summary, fails


def document(results, st, summary, fails):
    return {"spec": {k: st[k] for k in KEYS},
            "cells": {n: {**summary[n], "conditions": results[n]} for n in results},
            "pass": not fails, "failures": fails}


def rejected_path(out=OUT):
    out = Path(out)
    return out.with_name(out.stem + ".rejected.json")


def write(doc, out=OUT):
    """A passing result to out (a rejected one left from before is removed); a failing
    one to rejected_path(out), out left as it was."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    target = out if doc["pass"] else rejected_path(out)
    tmp = target.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=1) + "\n")
    tmp.replace(target)
    if doc["pass"]:
        rejected_path(out).unlink(missing_ok=True)
    return target


def load_result(path=OUT):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{rel(path)}: missing (make keeper)") from None
    except json.JSONDecodeError as e:
        raise CharError(f"{rel(path)}: not a keeper margin result ({e})") from None


def current_result(out=OUT):
    """The latest result: out, or the rejected one when it is newer (the last run failed)."""
    out, rej = Path(out), rejected_path(out)
    if rej.exists() and (not out.exists() or rej.stat().st_mtime_ns > out.stat().st_mtime_ns):
        return load_result(rej)
    return load_result(out)


# ---------------------------------------------------------------- report
def report_lines(path=OUT):
    """Markdown lines of the keeper margin section, from build/keeper/margin.json (or the
    rejected result when the last run failed: its failures are listed)."""
    doc = current_result(path)
    st = doc["spec"]
    lines = ["## Keeper margin (ratioed cells)", "",
             f"Largest keeper W at the drawn L that the input stacks still overpower (output within "
             f"{st['switch']['rail_frac']:.0%} of its new rail {st['switch']['within_ns']} ns after the input edge; "
             f"input slew {st['input_slew_ns']} ns, load {st['load_pf']} pF), by bisection "
             f"({st['search']['steps']} steps in log W up to {st['search']['w_max_factor']} x drawn; a cell with the "
             f"keeper devices of one listed before it is first run at both ends of that cell's bracket, and searched "
             f"in full where that bracket does not hold) with the hand-written CDL. Required: limit/drawn >= "
             f"{st['min_margin']} at the worst condition.", ""]
    for cell, c in doc["cells"].items():
        ext_bad = [n for n, rec in c["conditions"].items() if rec.get("ext_drawn_switches") is False]
        ext = "switches at every condition" if not ext_bad else f"does NOT switch at {', '.join(ext_bad)}"
        first = next(iter(c["conditions"].values()))
        fl = list(first["fights"])
        dev = {f: first["fights"][f] for f in fl}
        head = " | ".join(f"{f} fight: {dev[f]['device']} limit W/L (drawn {dev[f]['drawn_wl']})" for f in fl)
        worst = c["worst"] or {"condition": "-", "fight": "no"}
        margin = "-" if c["margin"] is None else f"{c['margin']:.2f}"
        lines += [f"**{cell}**: worst {worst['condition']} ({worst['fight']} fight), margin "
                  f"{margin} x drawn W/L (required {c['required']}); the extracted netlist at its "
                  f"drawn keeper {ext}.", "",
                  f"| condition | {head} | margin |", "|---" * (len(fl) + 2) + "|"]
        for name, rec in c["conditions"].items():
            vals = []
            for f in fl:
                r = rec["fights"][f]
                if r["limit_wl"] is None:
                    vals.append("no switch")
                else:       # "+": still switches at the top of the search
                    vals.append(f"{r['limit_wl']:.3f}" + ("+" if r["at_search_top"] else ""))
            rs = [rec["fights"][f]["ratio"] for f in fl if rec["fights"][f]["ratio"] is not None]
            m = f"{min(rs):.2f}" if rs else "-"
            mark = " (worst)" if name == worst["condition"] else ""
            lines.append(f"| {name}{mark} | " + " | ".join(vals) + f" | {m} |")
        lines.append("")
    if not doc["pass"]:
        lines += ["Failures: " + "; ".join(doc["failures"]), ""]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--run-dir", default=str(RUN_DIR))
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    try:
        results, st = sweep(run_dir=a.run_dir, n_jobs=a.jobs)
        summary, fails = verdict(results, st)
        target = write(document(results, st, summary, fails), a.out)
    except CharError as e:
        print(f"char.keeper: {e}", file=sys.stderr)
        return 1
    for n, s in summary.items():
        print(f"char.keeper: {n}: margin {s['margin']} x drawn W/L at {s['worst']['condition']} "
              f"({s['worst']['fight']} fight), required {s['required']}")
    if fails:
        print("char.keeper: FAILED (" + rel(target) + "):\n  " + "\n  ".join(fails), file=sys.stderr)
        return 1
    print(f"char.keeper: wrote {rel(target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
