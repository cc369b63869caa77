"""Characterise the cells of the cell list at the spec.yaml corners.

usage: python -m char.characterize --cell CELL --corner CORNER --netlist N --out R.json
           [--run-dir build/run/char/CELL__CORNER]        one cell at one corner
       python -m char.characterize --all [--source ext|cdl] [--corner C ...]
           [--out-dir build/char] [--jobs N]              every cell, a process pool

One run = one cell at one corner = one ngspice process in its own run folder (one
thread, .spiceinit).  What it runs is chosen by the cell's entry (cells.library
Cell.char_kind):
  comb, seq  char/benches/arcs.sp.tmpl, one circuit, two input walks (char/logic.py):
             ARC_WALK, one transient per (slew, load) of spec.yaml's index values:
               every arc (an input toggle that switches the output) from a settled
               state: delay, output slew, supply energy, charge drawn by the input;
             HOLD_WALK, one transient per slew: every input toggle from every reachable
               state after every edge into it; the toggles that leave the output
               unchanged give the input pins' internal power;
             leakage: one operating point per reachable state at spec.yaml's leak_gmin.
             The timing sense of each arc is derived from the function/statetable and
             confirmed by the simulated output levels.
  tie        char/benches/tie.sp.tmpl: the level, the leakage and the DC test of
             spec.yaml characterisation.tie_dc (no timing arcs).
  None       (tap, fill) nothing to simulate: the Liberty gets area and pg_pins.
The arc deck of a kind listed in spec.yaml characterisation.rest_step runs through
char/ngrest.py (ngspice's shared library: a longer time step where the cell rests); the
deck stays an ordinary one, `ngspice -b` runs it with the step cap everywhere.
The result of a run is a JSON file (build/char/cells/<cell>__<corner>.json); the
Liberty file of a corner merges the results of every cell in the cell list's order
(char/merge.py), so it is byte-identical from run to run.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from char import logic
from char.common import (BENCHES, ROOT, CharError, NgspiceFailed, bench_nets, cell_of, char_settings,
                         check_ports, corner, each_cell_corner, fill_template, instance_line, library, load_spec,
                         model_lib, netlist_of, parse_res, prepare_run_dir, rel, run_ngspice, stage_netlist,
                         unconverged)

T_START_NS = 2.0      # first edge
SETTLE_NS = 10.0      # after each ramp: the output edge at ss, 80 fF and the energy tail
# after a toggle that leaves Y alone only internal nodes move, and in the large C2s they
# keep drawing supply current for ns: on yarcs_c2vb_x2_f4 at ss (48 devices) a 3 ns window
# gave pin B's rise energy (!A & !Y, 0.66 ns) as -25.72 fJ, 5 ns -25.08, 8 ns -24.54, the
# independent bench's 8 ns windows (char/resim.py SETTLE_NS) -24.23 (6.2 % from the 3 ns
# figure, past tolerances.arc_resim; 1.3 % from the 8 ns one).  8 ns, as that bench: the run
# took 1.07x the CPU of the 3 ns one (591 s -> 632 s; the longer windows rest, char/ngrest.py)
SETTLE_HOLD_NS = 8.0
# ngspice caps the time step at TSTEP when no tmax is given: 10 ps keeps the 50 % and
# 20/80 % crossings within 0.5 % of a 1 ps-step run (an explicit tmax of 20 ps made
# the 3.75 ns ramp runs abort with "timestep too small" at a PWL corner).
TSTEP_NS = 0.01
# the hold walk measures energies only: a step cap of 1 % of the ramp (62 ps at 3.75 ns)
# keeps every toggle's energy within 0.03 fJ of a 10 ps-step run, in 2/3 of the time
HOLD_STEP_RAMP_FRAC = 0.01
ARC_OPTIONS = "reltol=1e-3"
# the transients' linear solver: KLU gives the same delays and slews to the printed digit
# as ngspice's default Sparse 1.3 and energies within 0.03 %, in 15 % less time.  The
# operating points keep Sparse 1.3: at leak_gmin KLU moved fA leakage figures by up to 100 %
TRAN_SOLVER, OP_SOLVER = "option klu", "option sparse"
# a leakage point Sparse 1.3 finds no DC solution for (Newton, gmin and source stepping all
# fail) is solved again, in this order, and read from the first retry that converges; one
# that fails every retry fails.  The x2 group's largest C2s (48 devices, about 1000
# extracted nodes) at ff_n40C_3v60, A = B = Y = 1: Sparse at reltol 1e-4 fell back to a
# transient op (1.2 uA) on yarcs_c2sym_x2_f4, where KLU converged (0.5552 pA at VGL, as
# Sparse with the inputs as plain sources); on yarcs_c2vb_x2_f4s both fell back and both
# converged at reltol 1e-3 (0.5551 pA).  Which attempt converges is not monotonic in the
# options (Sparse at 1e-3 failed on yarcs_c2sym_x2_f4): hence a ladder
RETRIES = (("r1_", "option klu", None), ("r2_", "option sparse", "reltol=1e-3"), ("r3_", "option klu", "reltol=1e-3"))
# leakage operating points: abstol 1e-18 A resolves fA currents; reltol 1e-6 made
# Newton, gmin and source stepping all fail on nodes floating between two off devices
# at gmin <= 1e-16 (the C2 with A = B = 1), and ngspice's transient-"op" fallback then
# returned 47 nW for a 0.012 nW state.  At 1e-4 every state converges and gives the
# same figures to 5 digits where both converge.  An op that still falls back fails.
# At ff, -40 C a state's op can take more than ngspice's 100 Newton steps (itl1): at 100
# the C2 with A = B = Y = 1 fell back to a transient op at a tenth of leak_gmin; at 1000
# the static symmetric C2 folded F2N did in that state (at 5000 it converges, the figure
# 0.28 pA at leak_gmin and at a tenth of it).
LEAK_TOLERANCES = "reltol=1e-4 abstol=1e-18 itl1=5000"
# Where a leakage point reads the supply current: VGND and VNB return through VGL, a 0 V
# source.  The current leaving VDD crosses the extracted resistor network of VPWR (down to
# 0.063 ohm) at 3.3 V, where double precision leaves about 1e-14 A of residual per node:
# i(vdd) of yarcs_c2asym_f2p at ff_n40C_3v60, A = B = Y = 0, read 7.4e-14 A or 8.1e-14 A
# as a source elsewhere in the deck was there or not, and 9.6e-15 to 9.9e-15 A with every
# extracted resistor x100 to x1e8.  At the return the nodes sit at 0 V: i(vgl) read
# 9.34e-15 A in every one of those decks.  A held state's current all returns there
# (the inputs drive gates, which draw no DC current in these models), so the leakage is
# VDD x i(vgl); i(vdd) still judges a broken supply (STATIC_CURRENT_MAX_A).
LEAK_GROUND = "gl"
GROUND_SOURCE = f"VGL {LEAK_GROUND} 0 0"
# a static cell draws no DC current in a settled state: more than this in the sanity
# operating point means the supplies are swapped or shorted (leakage is pA to nA)
STATIC_CURRENT_MAX_A = 1e-6
TIE_SWEEP_FACTOR = 100    # the tie's limit current is looked for up to 100 x the stated one
TIE_SWEEP_POINTS = 2000


def arc_settle(spec=None):
    """(window after an arc's ramp per output load of index_2, window after a toggle that
    leaves the output alone, rail fraction of the guard), ns, from spec.yaml
    characterisation.settle, checked: arc_ns a list as long as index_2, every window > 0
    and <= SETTLE_NS (the long window), the fraction in (0, 0.05)."""
    spec = spec or load_spec()
    st = char_settings(spec).get("settle")
    where = "spec.yaml: characterisation.settle"
    loads = spec["liberty"]["index_2_output_load_pf"]
    if not isinstance(st, dict) or any(k not in st for k in ("arc_ns", "toggle_ns", "rail_frac")):
        raise CharError(f"{where}: a mapping with arc_ns (one window per output load), toggle_ns and rail_frac")
    arc, tog, frac = st["arc_ns"], st["toggle_ns"], st["rail_frac"]
    if not isinstance(arc, list) or len(arc) != len(loads):
        raise CharError(f"{where}.arc_ns: {arc!r} must list one window per index_2 load ({len(loads)})")
    for key, v in [("arc_ns", v) for v in arc] + [("toggle_ns", tog)]:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v <= SETTLE_NS:
            raise CharError(f"{where}.{key}: {v!r} must be a number > 0 and <= {SETTLE_NS:g} ns (the long window)")
    if isinstance(frac, bool) or not isinstance(frac, (int, float)) or not 0 < frac < 0.05:
        raise CharError(f"{where}.rail_frac: {frac!r} must be a number > 0 and < 0.05 (the walk's own 5 % check)")
    return [float(v) for v in arc], float(tog), float(frac)


def settle_kinds(spec=None):
    """The cell kinds (comb, seq) whose arc walk runs with the short windows."""
    st = char_settings(spec).get("settle") or {}
    kinds = st.get("kinds", [])
    if not isinstance(kinds, list) or any(k not in ("comb", "seq") for k in kinds):
        raise CharError(f"spec.yaml: characterisation.settle.kinds: {kinds!r} must list kinds of comb, seq")
    return kinds


def rest_step(spec=None):
    """spec.yaml characterisation.rest_step, checked: {kinds, max_ns, margin_ns, rail_frac,
    slope_v_per_ns, current_a} (char/ngrest.py: the step where the cell rests)."""
    st = char_settings(spec).get("rest_step")
    where = "spec.yaml: characterisation.rest_step"
    keys = ("kinds", "max_ns", "margin_ns", "rail_frac", "slope_v_per_ns", "current_a")
    if not isinstance(st, dict) or any(k not in st for k in keys):
        raise CharError(f"{where}: a mapping with {', '.join(keys)}")
    kinds = st["kinds"]
    if not isinstance(kinds, list) or any(k not in ("comb", "seq") for k in kinds):
        raise CharError(f"{where}.kinds: {kinds!r} must list kinds of comb, seq")
    for k in keys[1:]:
        v = st[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise CharError(f"{where}.{k}: {v!r} must be a number > 0")
    if not st["margin_ns"] < SETTLE_NS:
        raise CharError(f"{where}.margin_ns: {st['margin_ns']!r} must be < {SETTLE_NS:g} ns (the long window)")
    if not st["rail_frac"] < 0.05:
        raise CharError(f"{where}.rail_frac: {st['rail_frac']!r} must be < 0.05 (the walk's own 5 % check)")
    return dict(st, kinds=list(kinds))


def rest_schedule(walk, wins, slew_ns, vdd, out, rest):
    """The `* REST` schedule of one walk transient (char/ngrest.py): per edge its window
    start, the end of its input ramp, the window end and the output's level after it, s
    and V; the output and the supply and input currents it watches."""
    tr = ramp_ns(slew_ns)
    return {"max": rest["max_ns"] * 1e-9, "margin": rest["margin_ns"] * 1e-9, "ytol": rest["rail_frac"] * vdd,
            "slope": rest["slope_v_per_ns"] * 1e9, "imax": rest["current_a"], "y": out.lower(),
            "i": ["vdd#branch"] + [f"v{p.lower()}#branch" for p in sorted({e.pin for e in walk})],
            "edges": [[a * 1e-9, (a + tr) * 1e-9, b * 1e-9, e.y_after * vdd] for e, (a, b) in zip(walk, wins)]}


def rests(lg, spec=None, walks=True):
    """rest_step() when this cell's walks run through char/ngrest.py (its kind listed), else None."""
    if not walks or lg.kind not in ("comb", "seq"):
        return None
    rest = rest_step(spec)
    return rest if lg.kind in rest["kinds"] else None


def leak_options(spec=None, gmin=None):
    g = gmin if gmin is not None else float(char_settings(spec)["leak_gmin"])
    return f"gmin={g:g} {LEAK_TOLERANCES}"


# ---------------------------------------------------------------- decks
def ramp_ns(slew_ns):
    """0-100 % length of a linear ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def period_ns(slew_ns, settle_ns):
    """Window of an edge: the ramp plus settling."""
    return round(ramp_ns(slew_ns) + settle_ns, 3)


def level_param(pin):
    return f"lv_{pin.lower()}"


def pwl(walk, pin, start, base=None):
    """PWL text for an input: its edges start at start + arcs*tper + others*tperh
    (parameters) and last tramp.  Without base: absolute levels, the first one the
    parameter lv_<pin> (the leakage states set it).  With base (the level of the source
    in series, held during this walk): levels relative to it, starting at 0."""
    def v(level):
        c = level - (base or 0)
        return {0: "0", 1: "{vdd}", -1: "{-vdd}"}[c]
    pts = ["0 {%s}" % level_param(pin)] if base is None else ["0 0"]
    for e, (na, nh) in zip(walk, edge_offsets(walk)):
        if e.pin == pin:
            t = f"{start}+{na}*tper+{nh}*tperh"
            pts.append(f"{{{t}}} {v(1 - e.level)} {{{t}+tramp}} {v(e.level)}")
    return " ".join(pts)


def _window_meas(tag, walk, wins, vdd, y):
    """meas lines and RES keys of one walk transient over the edge windows `wins`:
    per edge the supply and input charge, the output near the window's end (y), at its
    start (yb) and at its end (z); per arc of the arc walk the delay and output slew."""
    vmid, v20, v80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    L, keys = [], []
    for k, (e, (t, t_end)) in enumerate(zip(walk, wins)):
        win = f"from={t:g}n to={t_end:g}n"
        L.append(f"meas tran e{k} integ i(vdd) {win}")
        L.append(f"meas tran q{k} integ i(v{e.pin.lower()}) {win}")
        L.append(f"meas tran y{k} find v({y}) at={t_end - 0.05:g}n")
        keys += [f"e{k}", f"q{k}", f"y{k}"]
        if e.arc and tag == "arc":
            L.append(f"meas tran d{k} trig v({e.pin.lower()}) val={vmid:g} td={t:g}n {e.edge}=1 "
                     f"targ v({y}) val={vmid:g} td={t:g}n {e.out_edge}=1")
            a, b = (v20, v80) if e.y_after else (v80, v20)
            L.append(f"meas tran s{k} trig v({y}) val={a:g} td={t:g}n {e.out_edge}=1 "
                     f"targ v({y}) val={b:g} td={t:g}n {e.out_edge}=1")
            L.append(f"meas tran yb{k} find v({y}) at={t:g}n")
            L.append(f"meas tran z{k} find v({y}) at={t_end:g}n")
            keys += [f"d{k}", f"s{k}", f"yb{k}", f"z{k}"]
    return L, keys


def edge_offsets(walk):
    """(arcs, other toggles) before each edge: it starts at tstart + arcs*tper + others*tperh
    (tper: the ramp and an arc's settling, tperh: the ramp and a toggle's)."""
    out, na, nh = [], 0, 0
    for e in walk:
        out.append((na, nh))
        na, nh = (na + 1, nh) if e.arc else (na, nh + 1)
    return out


def edge_windows(walk, slew_ns, arc_settle_ns, toggle_settle_ns):
    """(start, end) ns of each edge's window: the ramp plus arc_settle_ns after an arc,
    plus toggle_settle_ns after a toggle that leaves the output alone; an edge's window
    ends where the next begins."""
    tper, tperh = period_ns(slew_ns, arc_settle_ns), period_ns(slew_ns, toggle_settle_ns)
    starts = [T_START_NS + na * tper + nh * tperh for na, nh in edge_offsets(walk)]
    ends = starts[1:] + [starts[-1] + (tper if walk[-1].arc else tperh)]
    return [(round(a, 6), round(b, 6)) for a, b in zip(starts, ends)]


def _guard_lines(walk, wins, vdd, rail_frac, y):
    """ngspice lines setting `unsettled` to the number of edges whose output is farther
    than rail_frac x vdd from its level at its window's end (the window was too short
    for its figures to be final).  Only `find ... at=` inside the run: no measurement
    here can fail, whatever the output did."""
    tol = rail_frac * vdd
    L = [f"meas tran g{k} find v({y}) at={t_end:g}n" for k, (_, t_end) in enumerate(wins)]
    L.append("let unsettled = 0")
    for k, e in enumerate(walk):
        L.append(f"let unsettled = unsettled + (abs(g{k} - {e.y_after * vdd:g}) gt {tol:g})")
    return L


def walk_control(tag, walk, hold_settle_ns, slews, loads, vdd, out, settle=None, rest=None):
    """The .control lines of one walk: alterparam + reset + tran + meas per (slew, load),
    the other walk moved to 1 s; results echo as `RES <tag>s<i>l<j> k=v ...`.
    Without settle every arc's window is SETTLE_NS long and every other toggle's
    hold_settle_ns.  settle = (window after an arc per load index, window after a toggle,
    rail_frac): each run first with those windows; when the output sits farther than rail_frac x vdd
    from its level at the end of any edge's window, its figures are not final and the run
    is done again with the long windows; the RES line says which (`long=0|1`).
    rest (rest_step()): each tran is preceded by its `* REST` schedule and an echo naming
    it, for char/ngrest.py (ngspice -b skips the comment)."""
    y = out.lower()
    L = []
    for si, s in enumerate(slews):
        tstep = TSTEP_NS if tag == "arc" else max(TSTEP_NS, round(HOLD_STEP_RAMP_FRAC * ramp_ns(s), 4))
        for li, c in enumerate(loads):
            def run(arc_ns, toggle_ns, rid):
                wins = edge_windows(walk, s, arc_ns, toggle_ns)
                meas, keys = _window_meas(tag, walk, wins, vdd, y)
                # one step past the last window: `find ... at=` its end lies inside the run
                stop = wins[-1][1] + tstep
                mark = [] if not rest else [
                    f"* REST {rid} " + json.dumps(rest_schedule(walk, wins, s, vdd, out, rest),
                                                  separators=(",", ":")), f'echo "REST {rid}"']
                return [f"alterparam tsl={s:g}e-9", f"alterparam tper={period_ns(s, arc_ns):g}e-9",
                        f"alterparam tperh={period_ns(s, toggle_ns):g}e-9", f"alterparam cl={c:g}e-12",
                        # the other walk starts 1 s later: its sources stay at their first level
                        f"alterparam tsa={f'{T_START_NS:g}e-9' if tag == 'arc' else '1'}",
                        f"alterparam tsh={f'{T_START_NS:g}e-9' if tag == 'hold' else '1'}",
                        "reset", TRAN_SOLVER] + mark + [f"tran {tstep:g}n {stop:g}n"], meas, keys, wins
            echo = f'echo "RES {tag}s{si}l{li} '
            short = settle and (settle[0][li] < SETTLE_NS or settle[1] < hold_settle_ns)
            if not short:
                head, meas, keys, _ = run(SETTLE_NS, hold_settle_ns, f"{tag}s{si}l{li}")
                L += head + meas + [echo + " ".join(f"{k}=$&{k}" for k in keys) + '"']
            else:
                # the short windows first; their figures are measured only when every edge's
                # output has settled by the end of its window, else the long windows' are
                head, meas, keys, wins = run(settle[0][li], settle[1], f"{tag}s{si}l{li}")
                L += head + _guard_lines(walk, wins, vdd, settle[2], y) + ["if unsettled"]
                head_l, meas_l, _, _ = run(SETTLE_NS, hold_settle_ns, f"{tag}s{si}l{li}long")
                L += ["  " + x for x in head_l + meas_l]
                L += ["  " + echo + " ".join(f"{k}=$&{k}" for k in keys) + ' long=1"', "else"]
                L += ["  " + x for x in meas]
                L += ["  " + echo + " ".join(f"{k}=$&{k}" for k in keys) + ' long=0"', "end"]
            L.append("destroy all")
    return "\n".join(L)


def _set_state(lg, key, vdd):
    *vec, q = key
    return [f"alterparam {level_param(p)}={v * vdd:g}" for p, v in zip(lg.inputs, vec)] + \
        [f"alterparam ys={q * vdd:g}", "reset"]


SANITY_EXIT = 3      # ngspice's exit code when the sanity point is off: the run stops there


def sanity_lines(out, level, vdd):
    """After the sanity `op`: echo it, and stop the run (exit SANITY_EXIT) when the output
    is more than 10 % of VDD off its level or the supply draws DC current."""
    y = out.lower()
    return [f'echo "RES sanity i=$&i(vdd) y=$&v({y})"',
            # (`>` would be an output redirection in ngspice's control language)
            f"let sanity_off = abs(v({y}) - {level * vdd:g}) gt {0.1 * vdd:g} or abs(i(vdd)) gt {STATIC_CURRENT_MAX_A:g}",
            "if sanity_off", f"  quit {SANITY_EXIT}", "end"]


def sanity_control(lg, vdd):
    """One operating point in the first state at the transient's options."""
    vec, q = lg.start()
    return "\n".join(_set_state(lg, (*vec, q), vdd) + [OP_SOLVER, "op"] + sanity_lines(lg.out, q, vdd) + ["destroy all"])


def leak_control(lg, vdd, options):
    """One operating point per reachable state: inputs at t = 0 and a nodeset on the output
    (the options after `reset`, which restores the deck's own); each state then once more
    per RETRIES (tag: its prefix + the state's), read only where the points before it found
    no DC solution (pick_leak)."""
    L = []
    for key in lg.leak_states():
        tag = "leak" + "".join(map(str, key))
        tries = [("", OP_SOLVER, None)] + list(RETRIES)
        for prefix, solver, override in tries:
            opts = options if override is None else re.sub(r"\breltol=\S+", override, options)
            L += _set_state(lg, key, vdd) + [
                f"option {opts}", solver, "op",
                f'echo "RES {prefix}{tag} i=$&i(vdd) g=$&i(vgl) y=$&v({lg.out.lower()})"', "destroy all"]
    return "\n".join(L)


def common_values(lg, netlist, source, cor, run_dir):
    vdd = float(cor["vdd"])
    return {"CELL": lg.name, "CORNER": cor["name"], "NETLIST": netlist.name, "NETLIST_NAME": rel(source),
            "MODEL_LIB": str(model_lib()), "MODELS": cor["models"], "TEMP": cor["temp_c"],
            "VDD": f"{vdd:g}", "OUT": lg.out.lower(), "GROUND": GROUND_SOURCE,
            "DUT": instance_line("XDUT", netlist, bench_nets(lg.cell, ground=LEAK_GROUND), lg.name)}


def write_arc_deck(lg, netlist, cor, run_dir, spec, gmin=None, walks=True):
    """The deck of a comb/seq cell; walks=False leaves the transients out (leakage only)."""
    run_dir = prepare_run_dir(run_dir)
    source = Path(netlist)
    staged = stage_netlist(source, run_dir, lg.cell)
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    arc_walk, hold_walk = (lg.arc_walk(), lg.hold_walk()) if walks else ([], [])
    # both walks start in the first state; during the hold walk the arc sources stay at
    # their first level (the start vector), and the hold sources add the difference
    vec0, q0 = lg.start()
    sources = []
    for p, b in zip(lg.inputs, vec0):
        n = p.lower()
        sources.append(f"V{n} {n} {n}h PWL({pwl(arc_walk, p, 'tsa')})")
        sources.append(f"V{n}H {n}h 0 PWL({pwl(hold_walk, p, 'tsh', base=b)})")
    rest = rests(lg, spec, walks)
    control = [sanity_control(lg, vdd)]
    if hold_walk:
        control.append(walk_control("hold", hold_walk, SETTLE_HOLD_NS, i1, i2[:1], vdd, lg.out, rest=rest))
    if arc_walk:
        # a combinational cell's every node follows its inputs: an edge's figures are final
        # once its output has settled.  A sequential cell's are not: how long it rested
        # before an arc moves the arc's delay (floating and slowly settling inner nodes),
        # and its inner nodes draw supply current long after the output settled, so its
        # windows stay SETTLE_NS (spec.yaml characterisation.settle says by how much)
        settle = arc_settle(spec) if lg.kind in settle_kinds(spec) else None
        control.append(walk_control("arc", arc_walk, SETTLE_NS, i1, i2, vdd, lg.out, settle=settle, rest=rest))
    control.append(leak_control(lg, vdd, leak_options(spec, gmin)))
    text = fill_template(BENCHES / "arcs.sp.tmpl", {
        **common_values(lg, staged, source, cor, run_dir), "OPTIONS": ARC_OPTIONS,
        "SLEW0": f"{i1[0]:g}n", "LOAD0": f"{i2[0]:g}p", "TSTART": f"{T_START_NS:g}n",
        "TPER0": f"{period_ns(i1[0], SETTLE_NS):g}n", "TPERH0": f"{period_ns(i1[0], SETTLE_HOLD_NS):g}n",
        "LEVEL_PARAMS": " ".join(f"{level_param(p)}={v * vdd:g}" for p, v in zip(lg.inputs, vec0)),
        "YS0": f"{q0 * vdd:g}", "SOURCES": "\n".join(sources), "CONTROL": "\n".join(control),
        # only what the meas lines read is stored (the figures are the same to the last
        # digit; char/ngrest.py reads the output and the currents at every step)
        "SAVE": " ".join([f"v({lg.out.lower()})"] + [f"v({p.lower()})" for p in lg.inputs] + ["i(vdd)", "i(vgl)"]
                         + [f"i(v{p.lower()})" for p in lg.inputs])})
    if hold_walk and dict(hold_walk[0].before) != dict(zip(lg.inputs, vec0)):
        raise CharError(f"{lg.name}: the hold walk does not start in the first state")
    deck = run_dir / "arcs.cir"
    deck.write_text(text)
    return deck, arc_walk, hold_walk


# ---------------------------------------------------------------- results
def _sanity(raw, lg, cor, source, where):
    """The first state's operating point: no DC supply current, the output at its level."""
    vdd = float(cor["vdd"])
    r = raw.get("sanity")
    if r is None:
        return
    vec, q = lg.start() if lg.kind != "tie" else ((), lg.tie_level)
    state = " ".join(f"{p}={v}" for p, v in zip(lg.inputs, vec)) or "unloaded"
    i = abs(r["i"])
    wrong = []
    if abs(r["y"] - q * vdd) > 0.1 * vdd:
        wrong.append(f"{lg.out} = {r['y']:.3f} V, expected {q * vdd:g} V")
    if i > STATIC_CURRENT_MAX_A:
        wrong.append(f"the supply draws {i * 1e6:.4g} uA (a static cell draws < {STATIC_CURRENT_MAX_A * 1e6:g} uA)")
    if wrong:
        raise CharError(
            f"{lg.name} at {cor['name']}: in its first state ({state}) " + " and ".join(wrong)
            + f" (supply current {i * 1e6:.3g} uA): supply pins swapped or shorted, or the netlist is not the "
            f"cell ({rel(source)}; {where})")


# the arc deck of a kind listed in spec.yaml characterisation.rest_step runs through
# ngspice's shared library: `ngspice -b` has one step cap per transient (10 ps: the
# edges need it), so a C-element's rests between edges cost as many steps as its edges;
# char/ngrest.py lets the steps grow there only (the folded C2: 182 k steps instead of
# 289 k at tt, 216 k instead of 365 k at ss; every figure within 0.07 %)
REST_RUNNER = [sys.executable, str(Path(__file__).resolve().parent / "ngrest.py")]


def run_deck(deck, run_dir, lg, cor, source, rest=False):
    """ngspice on the deck (through char/ngrest.py when rest); a failed run whose sanity
    point shows a broken supply is reported as that, naming the cell."""
    try:
        out = run_ngspice(deck, run_dir, runner=REST_RUNNER if rest else None)
    except NgspiceFailed as e:
        try:
            raw = parse_res(e.stdout, deck, only={"sanity"})
        except CharError:
            raw = {}
        _sanity(raw, lg, cor, source, f"the run stopped there: see {run_dir}")
        raise CharError(f"{lg.name} at {cor['name']}: {e}") from None
    raw = parse_res(out, deck)
    _sanity(raw, lg, cor, source, f"see {deck}")
    raw, failed = pick_leak(raw, unconverged(out))
    bad = sorted(t for t in failed if t.startswith("leak") or t in ("load", "sanity"))
    if bad:
        raise CharError(f"{lg.name} at {cor['name']}: no DC solution for {', '.join(bad)} (ngspice fell back to "
                        f"a transient op; see {Path(run_dir) / (Path(deck).stem + '.log')})")
    return raw


def pick_leak(raw, failed):
    """(raw, failed) with each leakage point's retries (RETRIES) taken out: the first
    retry that converged stands in for its point where the points before it found no DC
    solution; a point every attempt failed stays failed."""
    raw, failed = dict(raw), set(failed)
    for t in [t for t in raw if t.startswith("leak")]:
        retries = [(p + t, raw.pop(p + t, None)) for p, _, _ in RETRIES]
        if t not in failed:
            continue
        got = next(((rt, r) for rt, r in retries if r is not None and rt not in failed), None)
        if got is not None:
            raw[t] = got[1]
            failed.discard(t)
    return raw, failed


def _walk_record(raw, tag, walk, vdd, lg, deck, what):
    """RES record of one walk transient, after checking that the output did what the
    function/statetable says after every edge."""
    r = raw.get(tag)
    if r is None:
        raise CharError(f"{deck}: no result for {what}")
    for k, e in enumerate(walk):
        if abs(r[f"y{k}"] - e.y_after * vdd) > 0.05 * vdd:
            raise CharError(f"{lg.name}: after edge {k} ({e.pin} {e.edge}) {lg.out} = {r[f'y{k}']:.3f} V, "
                            f"expected {e.y_after * vdd:.2f} V ({what}; {deck})")
    return r


def simulated_senses(lg, r, walk, vdd):
    """{input: timing_sense} shown by the simulated output levels of one arc-walk run:
    the output level before and after each arc edge, as measured."""
    y0 = lg.start()[1] * vdd
    seen = {}
    for k, e in enumerate(walk):
        before = r[f"y{k - 1}"] if k else y0
        after = r[f"y{k}"]
        if e.arc:
            rose = after > before
            seen.setdefault(e.pin, set()).add("positive" if rose == bool(e.level) else "negative")
    return {p: ("non_unate" if len(v) > 1 else f"{v.pop()}_unate") for p, v in seen.items()}


def leak_value(i_ground, vdd, resolution_nw):
    """Leakage power (nW) of the current returning through VGL (LEAK_GROUND); below the
    bench's resolution it is 0."""
    nw = i_ground * vdd * 1e9
    return 0.0 if abs(nw) < resolution_nw else nw


def reduce_results(raw, lg, cor, spec, deck, arc_walk, hold_walk):
    """Raw RES records -> tables in Liberty units (ns, pF, pJ, nW)."""
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    senses = lg.senses()
    if any(s == "non_unate" for s in senses.values()):
        raise CharError(f"{lg.where}: non_unate arcs {senses} are not characterised (one arc per output edge)")
    # an arc sensitised from several states (the asymmetric C2's A fall, with B high or
    # low) is one unconditional Liberty arc: each table point takes the largest delay,
    # transition and energy over those states (the worst case a timer must see)
    arcs, charge = {}, {p: {"rise": [], "fall": []} for p in lg.inputs}
    for e in arc_walk:
        if e.arc:
            t = arcs.setdefault(e.pin, {"sense": senses[e.pin]})
            t.setdefault(e.out_edge, {q: np.full((len(i1), len(i2)), -np.inf) for q in ("delay", "slew", "energy")})
    sim_senses, long_runs = {}, []
    for si in range(len(i1)):
        for li, c in enumerate(i2):
            r = _walk_record(raw, f"arcs{si}l{li}", arc_walk, vdd, lg, deck, f"slew {i1[si]} ns, load {c} pF")
            if r.get("long"):
                long_runs.append([i1[si], c])
            for p, s in simulated_senses(lg, r, arc_walk, vdd).items():
                sim_senses.setdefault(p, set()).add(s)
            for k, e in enumerate(arc_walk):
                charge[e.pin][e.edge].append(abs(r[f"q{k}"]) / vdd * 1e12)  # pF
                if e.arc:
                    t = arcs[e.pin][e.out_edge]
                    # energy drawn from the cell's supply (VPWR + VPB) in the window; what
                    # a rising output puts into the load (C x VDD x its swing in the
                    # window, C VDD^2 once settled) belongs to switching power
                    swing = r[f"z{k}"] - r[f"yb{k}"]
                    got = {"delay": r[f"d{k}"] * 1e9, "slew": r[f"s{k}"] * 1e9,
                           "energy": -r[f"e{k}"] * vdd * 1e12 - (c * vdd * swing if e.y_after else 0.0)}
                    for q, val in got.items():
                        t[q][si, li] = max(t[q][si, li], val)
    # the sense is the function's, confirmed by the simulated output at every table point
    for p, s in senses.items():
        if sim_senses.get(p) != {s}:
            raise CharError(f"{lg.name}: {p} -> {lg.out} is {s} by the function, the simulation shows "
                            f"{sorted(sim_senses.get(p, []))} ({deck})")
    # input toggles that leave the output unchanged: supply energy per (pin, when, edge)
    # after each edge into the state; the table takes the largest (the first toggle of
    # the walk follows the DC operating point, not an edge: it gives pin charge only)
    seen = {}
    for si, s in enumerate(i1 if hold_walk else []):
        r = _walk_record(raw, f"holds{si}l0", hold_walk, vdd, lg, deck, f"slew {s} ns, hold walk")
        for k, e in enumerate(hold_walk):
            charge[e.pin][e.edge].append(abs(r[f"q{k}"]) / vdd * 1e12)
            if k == 0 or e.arc:
                continue
            prev = hold_walk[k - 1]
            after = f"{prev.pin} {prev.edge}" + (" (arc)" if prev.arc else "")
            seen.setdefault((e.pin, e.when(), e.edge), {}).setdefault(after, [None] * len(i1))[si] = \
                -r[f"e{k}"] * vdd * 1e12
    pin_energy, pin_energy_after = {}, {}
    for (pin, when, edge), by_prev in sorted(seen.items()):
        pin_energy.setdefault(pin, {}).setdefault(when, {})[edge] = \
            [max(v[si] for v in by_prev.values()) for si in range(len(i1))]
        pin_energy_after[f"{pin} {edge} when {when}"] = by_prev
    for pin, groups in pin_energy.items():
        for when, g in groups.items():
            # a toggle that leaves the output alone is undone by the opposite toggle
            if set(g) != {"rise", "fall"}:
                raise CharError(f"{lg.name}: pin {pin} when {when}: only {sorted(g)} in the hold walk")
    return {
        "out": lg.out,
        "arcs": {p: {k: ({q: t.tolist() for q, t in v.items()} if isinstance(v, dict) else v)
                     for k, v in a.items()} for p, a in arcs.items()},
        "senses_simulated": {p: sorted(v)[0] for p, v in sim_senses.items()},
        "pin_energy": pin_energy,
        "pin_energy_after": pin_energy_after,
        "pin_cap": {p: {e: float(np.max(v)) for e, v in d.items()} for p, d in charge.items()},
        "leakage": reduce_leakage(raw, lg, cor, spec, deck),
        # the (slew ns, load pF) points whose arc-walk run needed the long windows (an
        # output not settled at the end of a short one)
        "settle_long": long_runs,
    }


def reduce_leakage(raw, lg, cor, spec, deck):
    """[[when, state, nW], ...] of the leakage operating points, in leak_states order."""
    vdd = float(cor["vdd"])
    res_nw = float(char_settings(spec)["leak_resolution_nw"])
    leakage = []
    for key in lg.leak_states():
        tag = "leak" + "".join(map(str, key))
        lk = raw.get(tag)
        if lk is None:
            raise CharError(f"{deck}: no leakage result for state {key}")
        if abs(lk["y"] - key[-1] * vdd) > 0.05 * vdd:
            raise CharError(f"{lg.name}: leakage state {dict(zip(lg.inputs + [lg.out], key))} settled at "
                            f"{lg.out} = {lk['y']:.3f} V ({deck})")
        if abs(lk["i"]) > STATIC_CURRENT_MAX_A:
            raise CharError(f"{lg.name}: state {dict(zip(lg.inputs + [lg.out], key))} draws "
                            f"{abs(lk['i']) * 1e6:.4g} uA from the supply (a static cell draws no DC current)")
        leakage.append([lg.leak_when(key), list(key), leak_value(lk["g"], vdd, res_nw)])
    return leakage


# ---------------------------------------------------------------- tie cells
def tie_judge(level, vdd, y_unloaded, y_loaded, max_drop_v):
    """The tie DC test: the unloaded output at its rail and the loaded one within
    max_drop_v of it.  Returns failure texts (empty = pass)."""
    rail = level * vdd
    fails = []
    for what, y in (("unloaded", y_unloaded), ("loaded", y_loaded)):
        drop = abs(y - rail)
        if drop > max_drop_v * (1 + 1e-9):
            fails.append(f"{what} output {y:.4f} V is {drop * 1000:.1f} mV from its rail {rail:g} V "
                         f"(limit {max_drop_v * 1000:g} mV)")
    return fails


def tie_deck(lg, netlist, cor, run_dir, spec, current_ua=None, gmin=None):
    run_dir = prepare_run_dir(run_dir)
    source = Path(netlist)
    staged = stage_netlist(source, run_dir, lg.cell)
    vdd = float(cor["vdd"])
    tdc = char_settings(spec)["tie_dc"]
    i_ua = float(current_ua if current_ua is not None else tdc["current_ua"])
    out = lg.out.lower()
    # tie-high sources current (ILOAD from the output to ground), tie-low sinks it
    nodes = f"{out} 0" if lg.tie_level else f"0 {out}"
    v_limit = vdd - float(tdc["max_drop_v"]) if lg.tie_level else float(tdc["max_drop_v"])
    imax = TIE_SWEEP_FACTOR * float(tdc["current_ua"])
    text = fill_template(BENCHES / "tie.sp.tmpl", {
        **common_values(lg, staged, source, cor, run_dir), "OPTIONS": ARC_OPTIONS,
        "LEAK_OPTIONS": leak_options(spec, gmin), "RAIL": "VPWR" if lg.tie_level else "VGND",
        "DIRECTION": "sources current from" if lg.tie_level else "sinks current into",
        "ILOAD_NODES": nodes, "ILOAD": f"{i_ua:g}u", "ISWEEP_MAX": f"{imax:g}u",
        "ISWEEP_STEP": f"{imax / TIE_SWEEP_POINTS:g}u", "VLIMIT": f"{v_limit:g}",
        "SANITY": "\n".join(sanity_lines(lg.out, lg.tie_level, vdd))})
    deck = run_dir / "tie.cir"
    deck.write_text(text)
    return deck, i_ua


def characterise_tie(lg, netlist, cor, run_dir, spec, current_ua=None, gmin=None):
    vdd = float(cor["vdd"])
    tdc = char_settings(spec)["tie_dc"]
    deck, i_ua = tie_deck(lg, netlist, cor, run_dir, spec, current_ua, gmin)
    raw = run_deck(deck, run_dir, lg, cor, netlist)
    leak, load, lim = raw["leak"], raw["load"], raw["lim"]
    fails = tie_judge(lg.tie_level, vdd, leak["y"], load["y"], float(tdc["max_drop_v"]))
    res = {"out": lg.out, "tie": {
        "level": lg.tie_level, "current_ua": i_ua, "max_drop_v": float(tdc["max_drop_v"]),
        "y_unloaded_v": leak["y"], "y_loaded_v": load["y"], "drop_v": abs(load["y"] - lg.tie_level * vdd),
        "limit_current_ua": abs(lim["ilim"]) * 1e6, "fails": fails},
        "leakage": [["", [], leak_value(leak["g"], vdd, float(char_settings(spec)["leak_resolution_nw"]))]]}
    return res


# ---------------------------------------------------------------- one run
def characterise(cell, netlist, corner_name, run_dir, spec=None, gmin=None):
    """Result dict of one cell (name or Cell) at one corner, from `netlist`.  A tie cell
    that fails its DC test raises (a cell counts only when it meets its stated figures)."""
    spec = spec or load_spec()
    cell = cell_of(cell) if isinstance(cell, str) else cell
    cor = corner(corner_name, spec)
    lg = logic.Logic(cell)
    lib = spec["liberty"]
    res = {"cell": cell.name, "kind": lg.kind, "corner": cor, "netlist": rel(netlist) if lg.kind else None,
           "index_1": list(lib["index_1_input_transition_ns"]), "index_2": list(lib["index_2_output_load_pf"])}
    if lg.kind is None:
        return res
    check_ports(netlist, cell)         # fail early, naming the file
    if lg.kind == "tie":
        res.update(characterise_tie(lg, netlist, cor, run_dir, spec, gmin=gmin))
        if res["tie"]["fails"]:
            raise CharError(f"{cell.name} at {corner_name}: tie DC test (spec.yaml characterisation.tie_dc, "
                            f"{res['tie']['current_ua']:g} uA): " + "; ".join(res["tie"]["fails"]))
        return res
    deck, arc_walk, hold_walk = write_arc_deck(lg, netlist, cor, run_dir, spec, gmin)
    raw = run_deck(deck, run_dir, lg, cor, netlist, rest=rests(lg, spec) is not None)
    res.update(reduce_results(raw, lg, cor, spec, deck, arc_walk, hold_walk))
    return res


def leakage(cell, netlist, corner_name, run_dir, spec=None, gmin=None):
    """[[when, state, nW], ...] of one cell at one corner (the leakage operating points
    only, at gmin or spec.yaml's leak_gmin)."""
    spec = spec or load_spec()
    cell = cell_of(cell) if isinstance(cell, str) else cell
    cor = corner(corner_name, spec)
    lg = logic.Logic(cell)
    check_ports(netlist, cell)
    if lg.kind == "tie":
        return characterise_tie(lg, netlist, cor, run_dir, spec, gmin=gmin)["leakage"]
    deck, _, _ = write_arc_deck(lg, netlist, cor, run_dir, spec, gmin, walks=False)
    return reduce_leakage(run_deck(deck, run_dir, lg, cor, netlist), lg, cor, spec, deck)


def write_json(res, out):
    """The result as JSON (sorted keys, fixed float format: same run, same bytes),
    written to a temp file and renamed."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name("." + out.name + ".tmp")
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    return out


def result_path(out_dir, cell, corner_name):
    return Path(out_dir) / "cells" / f"{cell}__{corner_name}.json"


def run_all(cells=None, corners=None, source="ext", out_dir=ROOT / "build" / "char",
            run_dir=ROOT / "build" / "run" / "char", n_jobs=None, spec=None, netlists=None):
    """Every (cell, corner) run side by side in a pool of n_jobs ngspice processes;
    then one Liberty file per corner (char/merge.py).  Returns {corner: Liberty path}.
    netlists: {cell: path} overriding the source."""
    from char import merge
    spec = spec or load_spec()
    lib_cells = library()
    corners = corners or list(spec["corners"])

    def one(n, c):
        net = (netlists or {}).get(n) or netlist_of(lib_cells[n], source)
        res = characterise(lib_cells[n], net, c, Path(run_dir) / f"{n}__{c}", spec)
        return write_json(res, result_path(out_dir, n, c))

    each_cell_corner(one, cells, corners, n_jobs, spec)
    return {c: merge.write_corner(c, Path(out_dir) / "cells", Path(out_dir), spec, cells=cells) for c in corners}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", help="one cell of cells/topologies.yaml")
    ap.add_argument("--all", action="store_true", help="every cell, every (given) corner, a process pool")
    ap.add_argument("--netlist", help="SPICE netlist holding .subckt CELL (with --cell)")
    ap.add_argument("--source", default=os.environ.get("CHAR_SOURCE", "ext"), choices=("ext", "cdl"),
                    help="netlist of each cell with --all: extracted (build/ext) or its CDL")
    ap.add_argument("--corner", action="append", help="corner name from spec.yaml (default: all)")
    ap.add_argument("--out", help="result JSON (with --cell and one --corner)")
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "char"))
    ap.add_argument("--run-dir", help="run folder (default build/run/char/CELL__CORNER)")
    ap.add_argument("--jobs", type=int, help="parallel runs with --all (default: $CHAR_JOBS or the cores)")
    a = ap.parse_args(argv)
    spec = load_spec()
    try:
        if a.all:
            for c, p in run_all(corners=a.corner, source=a.source, out_dir=a.out_dir, n_jobs=a.jobs,
                                spec=spec).items():
                print(f"{p}")
            return 0
        if not a.cell or not a.corner or len(a.corner) != 1:
            ap.error("give --all, or --cell with one --corner")
        cell = cell_of(a.cell)
        net = a.netlist or netlist_of(cell, a.source)
        run_dir = a.run_dir or ROOT / "build" / "run" / "char" / f"{a.cell}__{a.corner[0]}"
        res = characterise(cell, net, a.corner[0], run_dir, spec)
        print(write_json(res, a.out or result_path(a.out_dir, a.cell, a.corner[0])))
    except CharError as e:
        print(f"char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
