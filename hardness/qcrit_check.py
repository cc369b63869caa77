"""The critical-charge engine (hardness/qcrit.py) checked by a bench written apart from it.

Same cell, netlist, load, states and pulse; everything else its own:

  injection  a behavioural current (B source) of the double exponential written out,
             I = q (exp(-t'/tf) - exp(-t'/tr)) / (tf - tr), t' = time - ts from ts on,
             with a voltage source of breakpoints at the strike's start and through its
             rise, so the solver lands on them;
  terminals  its own operating point per state and its own choice of the reverse-biased
             terminals (which must be every one the engine found);
  search     a sweep refined around the crossing: charges[0] charges spaced evenly in log Q
             from the engine's figure / span to x span, then charges[i] more between the
             last charge that did not flip and the first that did, for each refinement i;
             each charge one transient of its own, run to its end, in one ngspice session
             per cell and corner (hardness/session.py), one circuit per state holding a
             source per vector (the others at zero); the critical charge is where the
             output's excursion (its extreme after the strike for a transient, its level
             upset_ns after the strike for an upset) crosses the threshold, interpolated
             linearly in log Q between those two for a transient (its extreme moves smoothly
             with Q), the bracket's middle for an upset (its final level steps).  A crossing
             outside the first sweep is a disagreement; an engine's "no flip" is checked at
             the search's top, "below" at its bottom.  Where the outcome is not monotonic in
             Q at the sweep's resolution (a no-flip above a flip: an upset near its critical
             charge rests at mid-rail until upset_ns), the middle of that band is the figure.

Vectors: for the cells of cells_all at corners_all (tt) every node of every state and
criterion, elsewhere each state's minimum over nodes and criteria (the figure the report
and the Liberty give), each at the terminal that gives the engine's figure for it
(a node's figure is the minimum over its terminals).  compare() judges the
engine's figures against these within hardening.check.rel per (state, node, criterion),
the engine's summary against its own vectors (exactly: the Liberty and the report read
the summary) and each state's minimum in that summary against the check's least figure
in that state.

  .venv/bin/python -m hardness.qcrit_check --cell C --corner K [--engine F] [--out F]
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from char import logic
from hardness import qcrit
from hardness.results import summary_disagreements
from hardness.session import Session
from char.common import (ROOT, CharError, NgspiceFailed, cell_of, corner, load_spec, model_lib, prepare_run_dir,
                         rel, run_ngspice)

OUT_DIR = ROOT / "build" / "study" / "qcrit_check"
RUN_DIR = ROOT / "build" / "run" / "qcrit_check"
WHERE = "spec.yaml hardening.check"


def settings(spec=None):
    spec = spec or load_spec()
    h = qcrit.settings(spec)
    c = h.get("check")
    if not isinstance(c, dict):
        raise CharError(f"{WHERE}: section missing (rel, span, charges, corners_all, cells_all)")
    rel_tol = c.get("rel")
    if not isinstance(rel_tol, (int, float)) or isinstance(rel_tol, bool) or not 0 < rel_tol < 1:
        raise CharError(f"{WHERE}.rel: needs a fraction between 0 and 1, got {rel_tol!r}")
    span = c.get("span")
    if not isinstance(span, (int, float)) or isinstance(span, bool) or span <= 1:
        raise CharError(f"{WHERE}.span: needs a number > 1, got {span!r}")
    ch = c.get("charges")
    if not isinstance(ch, list) or not ch or any(not isinstance(x, int) or isinstance(x, bool) for x in ch) \
            or ch[0] < 3 or any(x < 1 for x in ch[1:]):
        raise CharError(f"{WHERE}.charges: needs a list of whole numbers, the first sweep's (>= 3, its ends "
                        f"included) then each refinement's (>= 1, between the bracket's ends), got {ch!r}")
    if not isinstance(c.get("corners_all"), list) or any(x not in h["corners"] for x in c["corners_all"]):
        raise CharError(f"{WHERE}.corners_all: needs corners of {qcrit.SECTION}.corners, got {c.get('corners_all')!r}")
    measured = qcrit.cells(spec)
    if not isinstance(c.get("cells_all"), list) or any(x not in measured for x in c["cells_all"]):
        raise CharError(f"{WHERE}.cells_all: needs cells the engine measures, got {c.get('cells_all')!r}")
    return h, c


def last_bracket(c):
    """The ratio of the last bracket the sweeps leave: span^2 over (first - 1) x (each
    refinement + 1) intervals."""
    n = c["charges"][0] - 1
    for x in c["charges"][1:]:
        n *= x + 1
    return (float(c["span"]) ** 2) ** (1 / n)


# ---------------------------------------------------------------- which vectors
def every_node(engine, c):
    """Does the check measure every node of this result (a cell of cells_all at a corner of
    corners_all), or each state's minimum over nodes and criteria?"""
    return engine["cell"] in c["cells_all"] and engine["corner"] in c["corners_all"]


def chosen(engine, c):
    """[(state, node, terminal, type, criterion, engine's result)] the check measures, from
    the engine's result at the main pulse: for the cells of cells_all at corners_all every
    node of every state and criterion, elsewhere each state's minimum over its nodes and
    criteria (the figure the report and the Liberty give; on a tie the first criterion); a
    node by the terminal that gives its figure (the minimum over its terminals)."""
    main = engine["main_pulse"]
    keep = {}
    every = every_node(engine, c)
    for key, crits in engine["summary"][main].items():
        if every:
            for crit, x in crits.items():
                for node, fig in x["nodes"].items():
                    keep[(key, fig["terminal"], crit)] = node
            continue
        worst = None
        for crit, x in crits.items():
            if x["min"] is not None and (worst is None or qcrit.order(x["min"]) < qcrit.order(worst[1])):
                worst = (crit, x["min"])
        if worst is not None:
            keep[(key, worst[1]["terminal"], worst[0])] = worst[1]["node"]
    return [(v["state"], v["node"], v["terminal"], v["type"], v["criterion"], v["pulses"][main])
            for v in engine["vectors"] if (v["state"], v["terminal"], v["criterion"]) in keep]


# ---------------------------------------------------------------- the bench
RAILS = {"VPWR": "vdd_", "VPB": "vdd_", "VGND": "0", "VNB": "0"}


def _copy(dut, lg, st, tag, load):
    """(lines, node renamer, output node) of one copy of the cell in a state, its output on
    the fan-out load (load: the staged load's path, name and ports)."""
    ports = dict(RAILS)
    ports.update({p: ("vdd_" if v else "0") for p, v in st["inputs"].items()})
    ports[lg.out] = f"{tag}_y"
    body, ren = dut.copy(tag, ports)
    _, load_name, load_ports = load
    body.append(f"XLD{tag} " + " ".join({"A": ports[lg.out], "Y": f"{tag}_ly", **RAILS}[p] for p in load_ports)
                + f" {load_name}")
    return body, ren, ports[lg.out]


def _own_terminals(dut, lg, cor, h, run_dir, spec):
    """The check's own operating points and reverse-biased terminals: {(state, terminal, type)}."""
    vdd = float(cor["vdd"])
    thr = float(h["threshold_frac"]) * vdd
    lines = [f"* yarcs Qcrit check, DC states: {dut.name} at {cor['name']}", f".lib {model_lib()} {cor['models']}",
             f".temp {cor['temp_c']}", f"VSUP vdd_ 0 {vdd:g}"]
    load = qcrit.load_subckt(h, run_dir)
    lines.append(f".include {load[0].name}")
    sts = qcrit.states(lg)
    probe = {}
    for i, (key, st) in enumerate(sts):
        body, ren, out = _copy(dut, lg, st, f"d{i}", load)
        lines += body + [f".ic v({out})={st['y'] * vdd:g}"]
        probe[key] = {(n, t): ren(n) for n, t in dut.candidate_terminals()}
        probe[key][("__out", "")] = out
    # the state by another road than the engine's nodeset: the output forced by .ic for the
    # operating point, then released for 2 ns
    lines += [".control", "tran 10p 2n 0 10p"]
    for key, pr in probe.items():
        for (n, t), node in pr.items():
            lines += [f"let e = v({node})[length(time) - 1]", f'echo "OPV {key} {n} {t} $&e"']
    lines += [".endc", ".end"]
    deck = Path(run_dir) / "check_states.cir"
    deck.write_text("\n".join(lines) + "\n")
    out = run_ngspice(deck, run_dir)
    sens, outv = set(), {}
    for line in out.splitlines():
        m = re.match(r"^OPV (\S+) (\S+) (\S*) (\S+)$", line.strip())
        if not m:
            continue
        key, n, t, v = m.group(1), m.group(2), m.group(3), float(m.group(4))
        if n == "__out":
            outv[key] = v
        elif (t == "n" and v > thr) or (t == "p" and v < thr):
            sens.add((key, n, t))
    return sens, outv, deck


# a transient that ngspice aborts ("timestep too small": once, on the van Berkel C2 at tt,
# at 40-44 fC right after a breakpoint; at 4 ps, with gear or with a larger gmin it ran)
# is run again at this step cap, the 1 ps reference against which the pulses' caps were
# chosen (spec.yaml hardening tran_options)
RETRY_TMAX_PS = 1.0          # the record lists them (retried_at_1ps)


def state_deck(dut, lg, cor, h, run_dir, st, key, s_idx, vectors, pulse):
    """The check's circuit of one state: the cell in that state on its load, and per vector
    k of `vectors` [(k, terminal, type)] a behavioural current source of the double
    exponential written out, its charge the voltage of its own source VQ<k> in fC (0 until
    its runs set it: a source at zero adds no current), with a voltage source of
    breakpoints at the strike's start and through its rise so the solver lands on them.
    Returns (the file, the output node)."""
    vdd = float(cor["vdd"])
    ts, tr, tf = float(h["strike_ns"]) * 1e-9, float(pulse["tr_ps"]) * 1e-12, float(pulse["tf_ps"]) * 1e-12
    t_end = ts + float(pulse["upset_ns"]) * 1e-9
    load = qcrit.load_subckt(h, run_dir)
    lines = [f"* yarcs Qcrit check: {dut.name} at {cor['name']}, pulse {pulse['name']}, state {key}",
             f".lib {model_lib()} {cor['models']}", f".temp {cor['temp_c']}", f".option {h['tran_options']}",
             f"VSUP vdd_ 0 {vdd:g}", f".include {load[0].name}"]
    # breakpoints: the strike's start and its rise, for the solver to land on
    bp = [0.0, ts] + [ts + tr * f for f in (0.25, 0.5, 1, 2, 4, 8)] + [ts + tf * f for f in (0.5, 1, 2, 4)]
    bp = sorted(set(x for x in bp if x < t_end))
    lines.append("VBP bp_ 0 PWL(" + " ".join(f"{t:.6e} {k % 2}" for k, t in enumerate(bp)) + ")")
    lines.append("RBP bp_ 0 1k")
    body, ren, out = _copy(dut, lg, st, f"c{s_idx}", load)
    lines += body + [f".nodeset v({out})={st['y'] * vdd:g}"]
    for k, term, typ in vectors:
        expr = (f"v(qc{k}) * 1e-15 * (exp(-max(time - {ts:.6e}, 0) / {tf:.6e}) - exp(-max(time - {ts:.6e}, 0) / "
                f"{tr:.6e})) / {tf - tr:.6e} * u(time - {ts:.6e})")
        t = ren(term)
        # n: out of the node into the body (ground); p: into the node from the supply
        lines += [f"VQ{k} qc{k} 0 DC 0",
                  f"B{k} {t} 0 I = {expr}" if typ == "n" else f"B{k} vdd_ {t} I = {expr}"]
    lines.append(".end")
    deck = Path(run_dir) / f"check_{pulse['name']}_state{s_idx}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck, out, t_end


class Sweeper:
    """One vector's transients in the check's session: excursion(q) sets its source to q,
    runs the transient to its end and returns the output's excursion (its extreme after the
    strike for a transient, its level upset_ns after the strike for an upset)."""

    def __init__(self, sess, k, out, y, crit, t_end, tmax_ps, where, retried):
        self.s, self.k, self.out, self.y, self.crit = sess, k, out, y, crit
        self.t_end, self.tmax, self.where, self.retried, self.runs = t_end, tmax_ps, where, retried, 0

    def excursion(self, q):
        self.runs += 1
        try:
            return self._run(q, self.tmax)
        except NgspiceFailed as e:
            if "timestep too small" not in str(e).lower():
                raise
            self.s.send(["destroy all"])
            self.retried.append(f"{self.where} at {q * 1e15:.4g} fC")
            return self._run(q, RETRY_TMAX_PS)

    def _run(self, q, tmax_ps):
        ext = f"{'vecmin' if self.y else 'vecmax'}(v({self.out}))" if self.crit == "transient" else \
            f"v({self.out})[length(time) - 1]"
        got = self.s.send([f"alter VQ{self.k} dc = {q * 1e15:.9e}", f"tran 1p {self.t_end:.6e} 0 {tmax_ps:g}p",
                           "let tl = time[length(time) - 1]", f"let e = {ext}", 'echo "EXC $&tl $&e"',
                           "destroy all"])
        m = [l.split() for l in got.splitlines() if l.startswith("EXC ")]
        if len(m) != 1 or len(m[0]) != 3:
            raise CharError(f"{self.where}: the check's transient at {q * 1e15:.4g} fC gave no excursion "
                            f"(log {rel(self.s.log_path)})")
        if float(m[0][1]) < self.t_end * (1 - 1e-6):
            raise CharError(f"{self.where}: the check's transient stopped at {m[0][1]} s of {self.t_end:g} s")
        return float(m[0][2])

    def done(self):
        self.s.send([f"alter VQ{self.k} dc = 0"])


def sweep(exc, flips, fig, c, qmin, qmax, result):
    """The check's search for one vector: `charges[0]` charges spaced evenly in log Q from
    fig / span to fig x span (both ends struck), then each refinement's `charges[i]` charges
    between the last that did not flip and the first that did.  exc(q): the excursion;
    flips(e): its verdict.  The engine's 'no flip' is checked at q_max, its 'below' at
    q_min.  Returns (status, [(q, excursion, flipped)])."""
    if result == "no flip":
        e = exc(qmax)
        return ("no flip" if not flips(e) else "flips at the top"), [(qmax, e, flips(e))]
    if result == "below":
        e = exc(qmin)
        return ("below" if flips(e) else "no flip at the bottom"), [(qmin, e, flips(e))]
    span = float(c["span"])
    g = c["charges"][0]
    grid = [fig / span * span ** (2 * j / (g - 1)) for j in range(g)]
    seen = [(q, e, flips(e)) for q in grid for e in [exc(q)]]
    if not seen[-1][2]:
        return f"no flip up to {seen[-1][0] * 1e15:.4g} fC", seen
    if seen[0][2]:
        return f"flips at {seen[0][0] * 1e15:.4g} fC already", seen
    for n_in in c["charges"][1:]:
        lo, hi = _bracket(seen)
        if lo[0] >= hi[0]:
            # a no-flip above a flip: the outcome is not monotonic at this resolution (an
            # upset near its critical charge rests at mid-rail until upset_ns, where the
            # time steps tip it): the band between them is the answer
            return "band", seen
        pts = [lo[0] * (hi[0] / lo[0]) ** (i / (n_in + 1)) for i in range(1, n_in + 1)]
        seen += [(q, e, flips(e)) for q in pts for e in [exc(q)]]
    lo, hi = _bracket(seen)
    return ("band" if lo[0] >= hi[0] else "open"), seen


def measure(cell, netlist, corner_name, engine, run_dir, spec=None, cdl=None):
    """The check's figure of every chosen vector at the main pulse."""
    spec = spec or load_spec()
    h, c = settings(spec)
    cor = corner(corner_name, spec)
    cell_obj = cell_of(cell) if isinstance(cell, str) else cell
    lg = logic.Logic(cell_obj)
    run_dir = prepare_run_dir(run_dir)
    c0 = qcrit.child_cpu()
    dut = qcrit.Dut(cell_obj, netlist, cdl, "rails")
    vdd = float(cor["vdd"])
    thr = float(h["threshold_frac"]) * vdd
    sens, outv, sdeck = _own_terminals(dut, lg, cor, h, run_dir, spec)
    frac = float(spec["tolerances"]["hold_state_rail_frac"])
    for key, st in qcrit.states(lg):
        if abs(outv.get(key, math.inf) - st["y"] * vdd) > frac * vdd:
            raise CharError(f"{cell_obj.name} at {corner_name}: state {key} ({st['label']}) does not hold in the "
                            f"check: {lg.out} = {outv.get(key)} V ({rel(sdeck)})")
    # the engine's sensitive terminals: every one it found, each struck
    eng_sens = {(s_, n_, t_) for s_, n_, t_, _ in engine.get("sensitive_terminals", [])} or \
        {(v["state"], v["terminal"], v["type"]) for v in engine["vectors"]}
    struck = {(v["state"], v["terminal"], v["type"]) for v in engine["vectors"]}
    # a result of some vectors only (engine's `only`) must hold none the check does not
    if ((sens != eng_sens) if not engine.get("subset") else not eng_sens <= sens) or not struck <= sens:
        raise CharError(f"{cell_obj.name} at {corner_name}: the check finds other sensitive terminals than the "
                        f"engine: only the check {sorted(sens - eng_sens)[:6]}, only the engine "
                        f"{sorted(eng_sens - sens)[:6]} ({rel(sdeck)})")
    picked = chosen(engine, c)
    pulse = next(p for p in h["pulses"] if p["name"] == h["main_pulse"])
    qmin, qmax = float(h["search"]["q_min_fc"]) * 1e-15, float(h["search"]["q_max_fc"]) * 1e-15
    sts = dict(qcrit.states(lg))
    by_state = {}
    for k, v in enumerate(picked):
        by_state.setdefault(v[0], []).append((k, v))
    retried, res = [], [None] * len(picked)
    try:
        with Session(run_dir, "check") as sess:
            for s_idx, (key, group) in enumerate(by_state.items()):
                st = sts[key]
                deck, out, t_end = state_deck(dut, lg, cor, h, run_dir, st, key, s_idx,
                                              [(k, v[2], v[3]) for k, v in group], pulse)
                sess.send([f"source {deck.name}", "option noinit"])      # no initial-solution tables
                for k, (key_, node, term, typ, crit, r) in group:
                    where = f"{cell_obj.name} at {corner_name}, state {key}, {node} (terminal {term}), {crit}"
                    sw = Sweeper(sess, k, out, st["y"], crit, t_end, float(pulse["tmax_ps"]), where, retried)
                    flips = (lambda e: e < thr) if st["y"] else (lambda e: e > thr)
                    status, seen = sweep(sw.excursion, flips, (r["qcrit_fc"] or 0) * 1e-15, c, qmin, qmax, r["result"])
                    sw.done()
                    res[k] = _figure(key, node, term, typ, crit, status, seen, thr, sw.runs)
                sess.send(["remcirc"])
    except NgspiceFailed as e:
        raise CharError(f"{cell_obj.name} at {corner_name}: the check's session failed: {e}") from None
    return {"cell": cell_obj.name, "corner": corner_name, "pulse": pulse["name"], "netlist": rel(netlist),
            "engine": engine.get("source", ""), "charges": list(c["charges"]), "span": float(c["span"]),
            "last_bracket": round(last_bracket(c) - 1, 6), "vectors": res,
            "retried_at_1ps": retried, "cpu_s": round(qcrit.child_cpu() - c0, 3)}


def _figure(key, node, term, typ, crit, status, seen, thr, runs):
    rec = {"state": key, "node": node, "terminal": term, "type": typ, "criterion": crit, "charges": runs}
    if status not in ("open", "band"):
        rec.update({"result": status, "qcrit_fc": None})
        return rec
    (q0, e0, _), (q1, e1, _) = _bracket(seen)
    if crit == "transient" and q0 < q1 and e1 != e0:
        # the output's extreme moves smoothly with the charge: interpolated in log Q
        f = (thr - e0) / (e1 - e0)
        q = math.exp(math.log(q0) + f * (math.log(q1) - math.log(q0)))
    else:
        # an upset's final level steps with the charge: the bracket's middle
        q = math.sqrt(q0 * q1)
    rec.update({"result": "flip", "qcrit_fc": round(q * 1e15, 4),
                "bracket_fc": [round(min(q0, q1) * 1e15, 4), round(max(q0, q1) * 1e15, 4)],
                "band": status == "band"})
    return rec


def _bracket(runs):
    """((q, excursion, False) of the largest charge that did not flip, (q, excursion, True)
    of the smallest that did) over every run of a vector."""
    no = max((r for r in runs if not r[2]), key=lambda r: r[0])
    yes = min((r for r in runs if r[2]), key=lambda r: r[0])
    return no, yes


# ---------------------------------------------------------------- the verdict
def node_figures(vectors, result):
    """{(state, node, criterion): the minimum over the node's terminals} as qcrit.order() keys
    (below the search -1, no flip inf); result(v) gives a vector's result."""
    out = {}
    for v in vectors:
        key = (v["state"], v["node"], v["criterion"])
        val = qcrit.order(result(v))
        if key not in out or val < out[key]:
            out[key] = val
    return out


def engine_node_figures(engine, pulse=None):
    pulse = pulse or engine["main_pulse"]
    return node_figures(engine["vectors"], lambda v: v["pulses"][pulse])


def compare(engine, check, rel_tol):
    """[text] of every (state, node, criterion) the check measured where the engine's
    figure is off by more than rel_tol (or one flips where the other does not); empty when
    they agree.  The cells and corners must be the same."""
    if engine["cell"] != check["cell"] or engine["corner"] != check["corner"]:
        return [f"the engine's result is of {engine['cell']} at {engine['corner']}, the check's of "
                f"{check['cell']} at {check['corner']}"]
    eng = engine_node_figures(engine)
    bad = []
    for v in check["vectors"]:
        if v["result"] not in ("flip", "no flip", "below"):
            key = (v["state"], v["node"], v["criterion"])
            bad.append(f"{engine['cell']} at {engine['corner']}, state {key[0]}, node {key[1]} (terminal "
                       f"{v['terminal']}), {key[2]}: the check {v['result']}, the engine "
                       f"{_txt(eng.get(key, math.nan))}")
    chk = node_figures([v for v in check["vectors"] if v["result"] in ("flip", "no flip", "below")], lambda v: v)
    for key, cv in sorted(chk.items()):
        ev = eng.get(key)
        where = f"{engine['cell']} at {engine['corner']}, state {key[0]}, node {key[1]}, {key[2]}"
        if ev is None:
            bad.append(f"{where}: no engine figure")
        elif math.isinf(ev) or math.isinf(cv) or ev < 0 or cv < 0:
            if ev != cv:
                bad.append(f"{where}: engine {_txt(ev)}, check {_txt(cv)}")
        elif abs(ev - cv) > rel_tol * cv:
            bad.append(f"{where}: engine {ev:.4g} fC, check {cv:.4g} fC ({(ev / cv - 1) * 100:+.2f} %, limit "
                       f"{rel_tol * 100:g} %)")
    # the summary the Liberty and the report read: it must follow from the vectors, and each
    # state's minimum must be what the check's bench gives there (its least figure in that
    # state; a state whose node figures already disagree above is named once)
    where = f"{engine['cell']} at {engine['corner']}"
    bad += [f"{where}: the summary does not follow from the vectors: {x}" for x in summary_disagreements(engine)]
    named = {b_.split(", state ")[1].split(",")[0] for b_ in bad if ", state " in b_}
    for key, crits in (engine.get("summary") or {}).get(engine["main_pulse"], {}).items():
        mins = [x["min"] for x in crits.values() if x["min"] is not None]
        if not mins or key in named:
            continue
        m = min(mins, key=qcrit.order)
        sv = qcrit.order(m)
        mine = [v for k_, v in chk.items() if k_[0] == key]
        at = f"{where}, state {key}: its minimum ({m['node']}, {_txt(sv)})"
        if not mine:
            bad.append(f"{at}: the check has no figure in that state")
            continue
        cv = min(mine)
        if math.isinf(sv) or math.isinf(cv) or sv < 0 or cv < 0:
            if sv != cv:
                bad.append(f"{at}: the check's least {_txt(cv)}")
        elif abs(sv - cv) > rel_tol * cv:
            bad.append(f"{at}: the check's least {cv:.4g} fC ({(sv / cv - 1) * 100:+.2f} %, limit {rel_tol * 100:g} %)")
    return bad


def _txt(v):
    if v is None or math.isnan(v):
        return "no figure"
    return "no flip" if math.isinf(v) else "below the bracket" if v < 0 else f"{v:.4g} fC"


def out_path(cell_name, corner_name, out_dir=OUT_DIR):
    return Path(out_dir) / f"{cell_name}__{corner_name}.json"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist")
    ap.add_argument("--engine", help="the engine's result (default build/study/qcrit/<cell>__<corner>.json)")
    ap.add_argument("--out")
    ap.add_argument("--run-dir")
    a = ap.parse_args(argv)
    try:
        eng_path = Path(a.engine) if a.engine else qcrit.out_path(a.cell, a.corner)
        if not eng_path.exists():
            raise CharError(f"{rel(eng_path)}: the engine's result missing (make qcrit)")
        engine = json.loads(eng_path.read_text())
        netlist = Path(a.netlist) if a.netlist else ROOT / "build" / "ext" / f"{a.cell}.rc.spice"
        run_dir = Path(a.run_dir) if a.run_dir else RUN_DIR / f"{a.cell}__{a.corner}"
        rec = measure(a.cell, netlist, a.corner, engine, run_dir)
        rec["engine"] = rel(eng_path)
        print(qcrit.write(rec, a.out or out_path(a.cell, a.corner)))
    except CharError as e:
        print(f"hardness.qcrit_check: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
