"""Independent check of the C2 comparison table (study/c2_compare.py), written apart.

Other decks and another measurement path, per C2 and corner (one ngspice session that
sources its two decks in turn, one thread, its own run folder; the sessions side by side,
--jobs or $CHAR_JOBS or the cores), nothing shared with char/characterize.py's benches:

  events   one copy of the C2 per input event of spec.yaml c2_compare.walk, each with
           its own supply, starting from the DC operating point of the state before its
           event (the inputs' DC levels, Y held by .ic) and taking that one event, all
           in one short transient; the waveforms written with wrdata and measured here
           in Python: 50 % crossings interpolated between time points (delay), 20/80 %
           crossings (transition), the supply current integrated by the trapezoid rule
           over the copy's whole run (energy of the event; the sum over the events / the
           cycles = energy per cycle);
  leakage  another deck: one copy, one DC analysis per state the walk reaches (after
           each event) at a tenth of characterisation.leak_gmin (another gmin: the
           figure must not depend on it), no nodeset (the bench's method): a held state
           is entered the way the walk enters it, its event's input swept from the
           state before (which the inputs set), the output following by continuation;
           the end point is the figure, written with wrdata.  (Copies of every state in
           one circuit, with nodesets or swept together, settled held states of the C2
           at ff_n40C_3v60 mid-rail, at 1.53 V; beside the event copies, switched off,
           the DC analyses did not converge there.)
  area     ours from the committed LEF (lib/lef/yarcs.lef SIZE), the kit pair's from its
           cells' GDS prBoundary (236/0): the other view each time.

The expected output level after each event comes from the cell's next_state (char/logic.py
evaluates it), the arc names ("rise A last", "fall A (B=1)") are made here again.
compare() judges the table against this with spec.yaml c2_compare.tolerance: rel, or
the absolute floor of the figure's kind.  Output build/study/c2_compare_check.json.

  .venv/bin/python -m study.c2_check [--out F] [--run-dir D] [--jobs N]
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from char.common import (ROOT, CharError, corner, instance_line, jobs, load_spec, model_lib, prepare_run_dir, rel,
                         run_ngspice, stage_netlist, unconverged)

OUT = ROOT / "build" / "study" / "c2_compare_check.json"
RUN_DIR = ROOT / "build" / "run" / "study" / "c2_check"
T_EVENT_NS = 0.5        # the event's ramp starts here; DC before it
# after the ramp: the energy of every event of the kit pair and the C2s at tt is within
# 0.1 % of its value at 20 ns by 6 ns (the slowest tail: a floating stack node)
SETTLE_NS = 6.0
# time-step cap: crossings are interpolated between points this close; a 4 ps cap moved
# no delay by more than 0.1 ps and ran 1.6 times longer
TMAX_PS = 10
# the transient's linear solver: KLU gave every figure of the folded symmetric and the
# weak-feedback F0 C2 at tt, ss and ff to 7e-7 of the default solver's, in 0.7x to 0.85x
# the CPU (one circuit of many copies); the static deck keeps Sparse 1.3 (fA leakage,
# char/characterize.py)
EVENTS_OPTIONS = "reltol=1e-4 klu"
GMIN_FACTOR = 0.1
# the characterisation's leakage tolerances; Newton's iteration limits (op, DC sweep
# points) raised from ngspice's 100 and 50 to the bench's 5000: at 1000 the folded static
# C2 (F2N) at ff_n40C_3v60, A = B = Y = 1, fell back to ngspice's transient op, which
# returned a point drawing 2 uA (the comparison with the table refused it).  At 5000 the
# van Berkel C2 folded F2 and F2P at ff_n40C_3v60 still fall back at the start of one
# sweep each (gminsteps or srcsteps 100 to 1000 do not help); their end points agree
# with the bench's figures
LEAK_OPTIONS = "reltol=1e-4 abstol=1e-18 itl1=5000 itl2=5000"
# each state's analysis again with other solvers, read from the first attempt that found
# its points without ngspice's transient-op fallback (one whose every attempt fell back
# fails).  The x2 group's F4 C2s at ff_n40C_3v60, A = B = Y = 1 (one point): Sparse 1.3
# fell back and ended at -10 uW to +12 uW; KLU converged (about 0.002 nW, the bench's)
LEAK_ATTEMPTS = (("", "option sparse", LEAK_OPTIONS), ("k_", "option klu", LEAK_OPTIONS),
                 ("kr_", "option klu", LEAK_OPTIONS.replace("reltol=1e-4", "reltol=1e-3")),
                 ("sr_", "option sparse", LEAK_OPTIONS.replace("reltol=1e-4", "reltol=1e-3")))
SWEEP_STEPS = 24        # DC sweep steps of a held state's entering input
KINDS = {"delay_ns": "abs_ns", "transition_ns": "abs_ns", "energy_cycle_pj": "abs_pj", "area_um2": "abs_um2",
         "leakage_nw": "abs_nw"}


# ---------------------------------------------------------------- the walk, again
def replay(lg, walk):
    """[(pin, level, levels before {pin: v}, y before, y after)] of the walk's events,
    from the levels its first toggles imply, by the cell's next_state."""
    events = [(ev[:-1], ev[-1] == "+") for ev in walk]
    levels = {}
    for pin, up in events:
        levels.setdefault(pin, int(not up))
    vec = tuple(levels[p] for p in lg.inputs)
    y = lg.next(vec, 0)
    if y != lg.next(vec, 1):
        raise CharError(f"spec.yaml c2_compare.walk: starts where {lg.name} holds Y")
    out = []
    for pin, up in events:
        before = dict(levels)
        levels[pin] = int(up)
        y2 = lg.next(tuple(levels[p] for p in lg.inputs), y)
        out.append((pin, int(up), before, y, y2))
        y = y2
    return out


def label(pin, before, y_after):
    others = {p: v for p, v in before.items() if p != pin}
    edge = "rise" if y_after else "fall"
    if set(others.values()) <= {y_after}:
        return f"{edge} {pin} last"
    return f"{edge} {pin} (" + ", ".join(f"{p}={v}" for p, v in sorted(others.items())) + ")"


# ---------------------------------------------------------------- the deck
def walk_states(lg, events):
    """{state (input levels..., Y): the first event that enters it}, sorted by state."""
    out = {}
    for k, (pin, up, before, y0, y1) in enumerate(events):
        out.setdefault(tuple(int(up) if p == pin else before[p] for p in lg.inputs) + (y1,), k)
    return dict(sorted(out.items()))


def _head(lg, staged, cor, what):
    return [f"* independent C2 check: {lg.name} at {cor['name']} (study/c2_check.py): {what}",
            f".lib {model_lib()} {cor['models']}", f".include {Path(staged).name}", f".temp {cor['temp_c']}"]


def events_deck(lg, staged, cor, s, events):
    """One copy per event, one transient, the waveforms to events.txt."""
    vdd = float(cor["vdd"])
    ramp = float(s["slew_ns"]) / 0.6
    tstop = T_EVENT_NS + ramp + SETTLE_NS
    L = _head(lg, staged, cor, "one copy per event, one transient") + [f".option {EVENTS_OPTIONS}"]
    # each copy from the DC state before its event: its inputs, and Y held at its level
    # by .ic while the operating point is found (a nodeset, a first guess only, let the
    # weak-feedback C2 at ff_n40C_3v60 start a copy at the other level)
    ic, probes = [], []
    for k, (pin, up, before, y0, y1) in enumerate(events):
        nets = {"VPWR": f"s{k}", "VPB": f"s{k}", "VGND": "0", "VNB": "0", lg.out: f"y{k}"}
        L.append(f"vs{k} s{k} 0 {vdd}")
        for p in lg.inputs:
            nets[p] = f"{p.lower()}{k}"
            v0 = before[p] * vdd
            if p == pin:
                L.append(f"v{p.lower()}{k} {p.lower()}{k} 0 pwl(0 {v0} {T_EVENT_NS}n {v0} "
                         f"{T_EVENT_NS + ramp:.6f}n {up * vdd})")
            else:
                L.append(f"v{p.lower()}{k} {p.lower()}{k} 0 {v0}")
        L.append(instance_line(f"xe{k}", staged, nets, lg.name))
        L.append(f"ce{k} y{k} 0 {float(s['load_pf'])}p")
        ic.append(f"v(y{k})={y0 * vdd}")
        probes += [f"v({pin.lower()}{k})", f"v(y{k})", f"i(vs{k})"]
    L += [".ic " + " ".join(ic), ".control", "set wr_singlescale", "set wr_vecnames",
          f"tran 1p {tstop:.6f}n 0 {TMAX_PS}p", "wrdata events.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(L) + "\n"


def static_deck(lg, staged, cor, events, states, spec, attempts=LEAK_ATTEMPTS[:1], only=None):
    """One copy of the cell, no nodeset, one DC analysis per state (wrdata leak<n>.txt): a
    state the inputs set is a one-point sweep of the supply; a held state is entered as
    the walk enters it, from the state before its event (which the inputs set), its
    event's input swept from its level before to its level after, the output following
    by continuation, and the sweep's end point is the figure.  Each state once per
    attempt of `attempts` (<prefix>leak<n>.txt); only: the state numbers to analyse (None:
    every one)."""
    vdd = float(cor["vdd"])
    gmin = float(spec["characterisation"]["leak_gmin"]) * GMIN_FACTOR
    # VGND and VNB return through 0 V sources of their own (vgl, vnbl): the leakage is read
    # where the nodes sit at 0 V (char/characterize.py LEAK_GROUND says why).  Both on one
    # node, the static symmetric C2's sweep into A = 1, B = 0, Y = 1 at ff_n40C_3v60 ended
    # at Y = 1.54 V: a sweep into a held state is sensitive to the circuit's matrix there
    nets = {"VPWR": "sup", "VPB": "sup", "VGND": "gl", "VNB": "nbl", lg.out: "y"}
    L = _head(lg, staged, cor, "one copy, one DC analysis per leakage state") + [
        f".option gmin={gmin:g} {LEAK_OPTIONS}", f"vsup sup 0 {vdd}", "vgl gl 0 0", "vnbl nbl 0 0"]
    for p in lg.inputs:
        nets[p] = p.lower()
        L.append(f"v{p.lower()} {p.lower()} 0 0")
    L += [instance_line("xl", staged, nets, lg.name), ".control", "set wr_singlescale", "set wr_vecnames"]
    for n, (st, k) in enumerate(states.items()):
        if only is not None and n not in only:
            continue
        pin, up, before, y0, _ = events[k]
        held = lg.next(st[:-1], 0) != lg.next(st[:-1], 1)
        if held and lg.next(tuple(before[p] for p in lg.inputs), 1 - y0) != y0:
            raise CharError(f"spec.yaml c2_compare.walk: enters the held state {st} of {lg.name} (event {k + 1}) "
                            f"from a held state: no DC path sets it")
        for prefix, solver, opts in attempts:
            L += [f"alter v{p.lower()} dc={v * vdd:g}" for p, v in zip(lg.inputs, st)]
            L += [f"option gmin={gmin:g} {opts}", solver]
            if held:
                a, b = (0.0, vdd) if up else (vdd, 0.0)
                L.append(f"dc v{pin.lower()} {a:g} {b:g} {(b - a) / SWEEP_STEPS:.6g}")
            else:
                L.append(f"dc vsup {vdd:g} {vdd:g} 1")
            L += [f"wrdata {prefix}leak{n}.txt i(vgl) i(vnbl) v(y)", f'echo "RES {prefix}leak{n} ok=1"',
                  "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- measuring
def crossing(t, v, level, rising, after=0.0):
    """First time after `after` where v crosses `level` going up (rising) or down,
    interpolated linearly between the two time points around it; None if never."""
    sign = 1 if rising else -1
    d = sign * (v - level)
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] > after))[0]
    if not len(idx):
        return None
    i = idx[0]
    return t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])


def read_wrdata(path):
    """{vector name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise CharError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def measure(lg, events, wave, vdd, where):
    t = wave["time"]
    arcs, energies = {}, []
    for k, (pin, up, before, y0, y1) in enumerate(events):
        vin, vy, isup = wave[f"v({pin.lower()}{k})"], wave[f"v(y{k})"], wave[f"i(vs{k})"]
        if abs(vy[0] - y0 * vdd) > 0.1 * vdd or abs(vy[-1] - y1 * vdd) > 0.1 * vdd:
            raise CharError(f"{where}: event {k + 1} ({pin}{'+' if up else '-'}): Y went {vy[0]:.2f} -> "
                            f"{vy[-1]:.2f} V, the next_state says {y0 * vdd:g} -> {y1 * vdd:g} V")
        energies.append(float(-np.trapezoid(isup, t) * vdd * 1e12))
        if y1 == y0:
            continue
        rising = bool(y1)
        t_in = crossing(t, vin, 0.5 * vdd, bool(up))
        t_out = crossing(t, vy, 0.5 * vdd, rising, t_in)
        lo, hi = crossing(t, vy, 0.2 * vdd, rising, t_in), crossing(t, vy, 0.8 * vdd, rising, t_in)
        if None in (t_in, t_out, lo, hi):
            raise CharError(f"{where}: event {k + 1}: a crossing of {pin} or Y not found")
        arcs[label(pin, before, y1)] = {"event": k + 1, "delay_ns": (t_out - t_in) * 1e9,
                                        "transition_ns": abs(hi - lo) * 1e9}
    return arcs, energies


def leak_values(run_dir, states, vdd, where, failed=()):
    """{state: nW} at each DC analysis's end point (its output checked), of the first
    attempt (LEAK_ATTEMPTS) not in `failed` (tags ngspice fell back on: unconverged)."""
    out = {}
    for n, st in enumerate(states):
        prefix = next((p for p, _, _ in LEAK_ATTEMPTS if f"{p}leak{n}" not in failed), None)
        if prefix is None:
            raise CharError(f"{where}: leakage state {st}: every attempt ({len(LEAK_ATTEMPTS)}) fell back to "
                            f"ngspice's transient op")
        f = Path(run_dir) / f"{prefix}leak{n}.txt"
        if not f.exists():
            raise CharError(f"{where}: no DC result for state {st} ({f.name})")
        wave = read_wrdata(f)
        i, y = wave["i(vgl)"][-1] + wave["i(vnbl)"][-1], wave["v(y)"][-1]
        if abs(y - st[-1] * vdd) > 0.05 * vdd:
            raise CharError(f"{where}: leakage state {st} not held (Y = {y:.3f} V at the DC end point)")
        out[st] = float(i * vdd * 1e9)
    return out


def check(cell, netlist, corner_name, run_dir, spec=None):
    """Independent figures of one C2 (a Cell) at one corner."""
    from study.c2_compare import c2_logic, settings, state_key
    spec = spec or load_spec()
    s = settings(spec)
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    lg = c2_logic(cell)
    run_dir = prepare_run_dir(run_dir)
    staged = stage_netlist(netlist, run_dir, lg.cell)
    events = replay(lg, s["walk"])
    states = walk_states(lg, events)
    deck, sdeck = run_dir / "c2_events.cir", run_dir / "c2_static.cir"
    deck.write_text(events_deck(lg, staged, cor, s, events))
    sdeck.write_text(static_deck(lg, staged, cor, events, states, spec))
    for f in [run_dir / "events.txt", *run_dir.glob("*leak*.txt")]:
        f.unlink(missing_ok=True)
    # one ngspice session: each deck sourced in turn runs its own .control section
    session = run_dir / "c2_session.cir"
    session.write_text(f"* independent C2 check: {lg.name} at {cor['name']}: {deck.name}, then {sdeck.name}\n"
                       f".control\nsource {deck.name}\ndestroy all\nsource {sdeck.name}\n.endc\n.end\n")
    stdout = run_ngspice(session, run_dir)
    arcs, energies = measure(lg, events, read_wrdata(run_dir / "events.txt"), vdd, deck)
    n_out = sum(y0 != y1 for *_, y0, y1 in events)
    failed = unconverged(stdout)
    # the states ngspice fell back on, once more with each retry (LEAK_ATTEMPTS), apart
    again = {n for n in range(len(states)) if f"leak{n}" in failed}
    if again:
        rdeck = run_dir / "c2_static_retry.cir"
        rdeck.write_text(static_deck(lg, staged, cor, events, states, spec, LEAK_ATTEMPTS[1:], again))
        failed |= unconverged(run_ngspice(rdeck, run_dir))
    leak = leak_values(run_dir, list(states), vdd, sdeck, failed)
    return {"arcs": arcs, "event_energy_pj": energies, "energy_cycle_pj": sum(energies) / (n_out / 2),
            "leakage_nw": {state_key(lg, st): v for st, v in leak.items()}}


def area(name, source, s):
    """(um2, source): ours from the committed LEF, the kit pair's from its GDS prBoundary."""
    if source == "kit":
        import klayout.db as db
        from study.kit_pair import kit_view
        total = 0.0
        for inst in s["kit_pair"]["instances"]:
            gds = kit_view(inst["cell"], "gds")
            ly = db.Layout()
            ly.read(str(gds))
            li = ly.find_layer(236, 0)
            if li is None:
                raise CharError(f"{gds}: no prBoundary 236/0")
            b = ly.top_cell().bbox_per_layer(li)
            total += b.width() * b.height() * ly.dbu ** 2
        return total, "kit GDS prBoundary 236/0"
    from char.area import LEF, lef_sizes
    sizes = lef_sizes(LEF)
    if name not in sizes:
        raise CharError(f"{rel(LEF)}: no MACRO {name} SIZE")
    w, h = sizes[name]
    return w * h, f"{rel(LEF)} SIZE"


def check_all(spec=None, run_root=RUN_DIR, n_jobs=None):
    from study.c2_compare import c2_cells, settings
    spec = spec or load_spec()
    s = settings(spec)
    todo, cells = [], {}
    for name, cell, net, source in c2_cells(s):
        if not Path(net).exists():
            raise CharError(f"{rel(net)}: netlist of {name} missing")
        a, src = area(name, source, s)
        cells[name] = {"source": source, "area_um2": a, "area_source": src, "corners": {}}
        todo += [(name, cell, net, c) for c in s["corners"]]

    def one(job):
        name, cell, net, c = job
        return job, check(cell, net, c, Path(run_root) / f"{name}__{c}", spec)

    with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(todo)))) as ex:
        for (name, _, _, c), res in ex.map(one, todo):
            cells[name]["corners"][c] = res
    return {"corners": s["corners"], "cells": cells}


# ---------------------------------------------------------------- the judge
def within(got, ref, rel_tol, abs_tol):
    """|got - ref| <= max(rel_tol |ref|, abs_tol)."""
    return abs(got - ref) <= max(rel_tol * abs(ref), abs_tol) * (1 + 1e-12)


def compare(table, ind, tol):
    """Failures (texts) of the table (c2_compare.json) against the independent check:
    the same cells, corners, arcs (an n/a on one side only fails) and leakage states;
    every figure within tol (spec.yaml c2_compare.tolerance)."""
    fails = []

    def judge(where, kind, got, ref):
        if not within(got, ref, tol["rel"], tol[KINDS[kind]]):
            fails.append(f"{where} {kind}: table {got:.6g}, independent {ref:.6g} "
                         f"(tolerance {tol['rel']:.0%} or {tol[KINDS[kind]]:g})")

    if sorted(table["cells"]) != sorted(ind["cells"]):
        fails.append(f"cells: table {sorted(table['cells'])}, independent {sorted(ind['cells'])}")
    for name in sorted(set(table["cells"]) & set(ind["cells"])):
        t, i = table["cells"][name], ind["cells"][name]
        judge(name, "area_um2", t["area_um2"], i["area_um2"])
        if sorted(t["corners"]) != sorted(i["corners"]):
            fails.append(f"{name}: corners {sorted(t['corners'])} vs {sorted(i['corners'])}")
        for c in sorted(set(t["corners"]) & set(i["corners"])):
            tc, ic = t["corners"][c], i["corners"][c]
            where = f"{name} {c}"
            if sorted(tc["arcs"]) != sorted(ic["arcs"]):
                fails.append(f"{where}: arcs {sorted(tc['arcs'])}, independent {sorted(ic['arcs'])}")
            for a in sorted(set(tc["arcs"]) & set(ic["arcs"])):
                for kind in ("delay_ns", "transition_ns"):
                    judge(f"{where} {a}", kind, tc["arcs"][a][kind], ic["arcs"][a][kind])
            judge(where, "energy_cycle_pj", tc["energy_cycle_pj"], ic["energy_cycle_pj"])
            if sorted(tc["leakage_nw"]) != sorted(ic["leakage_nw"]):
                fails.append(f"{where}: leakage states {sorted(tc['leakage_nw'])}, "
                             f"independent {sorted(ic['leakage_nw'])}")
            for st in sorted(set(tc["leakage_nw"]) & set(ic["leakage_nw"])):
                judge(f"{where} {st}", "leakage_nw", tc["leakage_nw"][st], ic["leakage_nw"][st])
    return fails


def main(argv=None):
    from char.characterize import write_json
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--run-dir", default=str(RUN_DIR))
    ap.add_argument("--jobs", type=int, help="parallel ngspice sessions (default $CHAR_JOBS or the cores)")
    ap.add_argument("--against", help="also judge this table (c2_compare.json) and exit 1 on a failure")
    a = ap.parse_args(argv)
    try:
        data = check_all(run_root=a.run_dir, n_jobs=a.jobs)
    except CharError as e:
        print(f"study.c2_check: {e}", file=sys.stderr)
        return 2
    print(write_json(data, a.out))
    if a.against:
        from study.c2_compare import settings
        fails = compare(json.loads(Path(a.against).read_text()), data, settings()["tolerance"])
        print("\n".join(fails) or f"{a.against}: every figure within tolerance")
        return 1 if fails else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
