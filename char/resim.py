"""Independent re-simulation of every characterised cell, for checking the Liberty files.

Written apart from char/characterize.py on purpose: other decks, another walk, other
analyses, one off-grid (slew, load) point (check_point: the middle of a table cell).  Per cell
and corner one ngspice session (resim.cir) sources three or four decks, each runnable alone:
  tran.cir    (comb, seq) no .control: numeric PWL sources, one transient, .meas lines;
              tran_far.cir the same at the far point (far_point).  Every edge has its own
              window: its ramp and SETTLE_NS, the time step capped at TMAX_PS.  The
              walk (independent_walk) is greedy, inputs tried last
              first, and takes every arc and every toggle after every edge into its
              state (the characterisation takes a postman tour, inputs first first).
              Per edge: the output's level before and after, the supply charge, the
              charge drawn by the toggled pin; per arc: delay and output slew at
              the check point; per toggle that leaves the output unchanged: its supply
              energy (integral over its window), the largest over the edges
              into its state, as in the Liberty tables.
  tran_toggle.cir  (a walk with such toggles) the same walk at the smallest index_2 load,
              where the characterisation takes the input pins' energies: the toggles'
              energies come from it.
  static.cir  operating points of one instance: leakage of every reachable state at a
              tenth of spec.yaml's leak_gmin, with its own tolerances (and solver
              retries, STATIC_RETRIES); a tie cell's level unloaded and under a
              resistor to the other rail that draws the stated current (spec.yaml
              tie_dc) exactly when the output sits at the stated limit: the output
              beyond the limit voltage <=> the DC test passes.
  static_caps.cir  (a walk with toggles that leave the output unchanged) one instance
              and one supply per such toggle: its input capacitance as the quasi-static
              charge integral of the AC (1 MHz) capacitance over a DC sweep of the
              pin, the others held.
"""
import re
from collections import deque
from pathlib import Path

from char import logic
from char.common import (CharError, bench_nets, cell_of, char_settings, corner, instance_line, load_spec,
                         model_lib, parse_res, prepare_run_dir, run_ngspice, stage_netlist, unconverged)

# The check point: the middle (geometric) of the table cell holding 0.7 ns, 0.02 pF,
# where bilinear interpolation of the table is least exact; and for the arcs a second
# point, the middle of the table cell of the fastest input and the heaviest load, where
# the rising and falling edges of an output differ most (a swapped pair shows there).
REF_SLEW_NS, REF_LOAD_PF = 0.7, 0.02


def _mid(idx, x):
    idx = sorted(idx)
    for a, b in zip(idx, idx[1:]):
        if a <= x < b:
            return round((a * b) ** 0.5, 4)
    raise CharError(f"spec.yaml: {x} lies outside the table index {idx}")


def check_point(spec=None):
    """(slew ns, load pF) off the table grid: geometric mid of the index intervals
    [a, b) holding the reference point."""
    lib = (spec or load_spec())["liberty"]
    return _mid(lib["index_1_input_transition_ns"], REF_SLEW_NS), _mid(lib["index_2_output_load_pf"], REF_LOAD_PF)


def far_point(spec=None):
    """(slew ns, load pF): geometric mid of the first slew and the last load interval."""
    lib = (spec or load_spec())["liberty"]
    i1, i2 = sorted(lib["index_1_input_transition_ns"]), sorted(lib["index_2_output_load_pf"])
    return _mid(i1, i1[0]), _mid(i2, i2[-2])


# An edge's window: its ramp, then SETTLE_NS.  The slowest edge of the library settles in a
# few ns (the largest Liberty delay 2.7 ns, transition 1.9 ns: ss, 80 fF).  Against 25 ns
# windows at a 4 ps step, every cell at every corner: delays within 0.2 %, transitions
# 0.45 %, arc energies 1.3 % (at most 1.4 fJ), input-toggle energies 2.1 % (0.46 fJ; about the
# leakage over the shorter window), pin charge 0.4 %; leakage, AC capacitance and tie
# levels unchanged (the same static deck)
SETTLE_NS = 8.0
# time-step cap: ngspice's step control alone (reltol 1e-3, a large tmax) moved delays by
# up to 12 % and slews by 60 %; against a 4 ps cap (8 ns windows) 10 ps moved the C2's
# delays by < 0.02 %, transitions by < 0.08 %, energies by < 0.09 %, in half the time.
# A C-element's (kind seq) edges are slower: against 10 ps, 20 ps moved no figure of the
# folded symmetric C2 at tt, ss, ff, the asymmetric C2 at tt, ss, ff, and the van Berkel
# C2 and the folded F2N weak-feedback C2 at ff by more than 0.37 % (an arc energy), a
# transition by 0.32 %, a delay by 0.03 %: within a tenth of the gate this bench judges
# the Liberty with (tolerances.arc_resim 5 %), in 0.6x the CPU.  The buffer x4's output
# rise moved by 1.5 % at ff: the other kinds keep 10 ps
TMAX_PS = 10
TMAX_PS_SEQ = 20
# the transients' linear solver: KLU gave every figure of the folded symmetric C2 at ss to
# 3e-5 of the default solver's (a rail level of 1.6 nV moved by 0.05 pV; no delay, slew or
# energy by more than its sixth digit) in 0.73x the CPU.  The static deck keeps Sparse 1.3:
# at its tiny gmin KLU moved fA leakage figures (char/characterize.py)
TRAN_SOLVER = ".option klu"
FIRST_NS = 5.0
N_BIAS = 13           # DC points of the capacitance sweep
GMIN_FACTOR = 0.1     # leakage at a tenth of the characterisation's gmin
# reltol 1e-5 left some held states at ff, -40 C (fA currents, nodes floating between
# two off devices) without a DC solution; 1e-4 finds them all (as in char/characterize.py)
# and at ff, -40 C some operating points need more than ngspice's 100 Newton steps: the
# static symmetric C2 folded F2N at A = B = Y = 1 more than 1000 (every stepping failed
# there; at 5000 it converges, as on the C2 comparison bench)
STATIC_OPTIONS = "reltol=1e-4 abstol=1e-19 itl1=5000"
# a leakage point that finds no DC solution (ngspice falls back to a transient op) is
# solved again, in this order, and read from the first retry that converges; one that
# fails every retry fails.  yarcs_c2sym_x2_f4 at ff_n40C_3v60, A = B = Y = 1 (48 devices,
# about 500 extracted resistors): Sparse 1.3 fell back (2.85 uA at VGL), KLU converged
# (0.555 pA, as the characterisation's KLU retry), Sparse at reltol 1e-3 "converged" to
# 6.5 uA with the output 1.3 mV off its pin (caught by the pin source's current), KLU at
# reltol 1e-3 gave 0.555 pA.  Hence KLU first.
STATIC_RETRIES = (("k_", "option klu", None), ("kr_", "option klu", "reltol=1e-3"),
                  ("sr_", "option sparse", "reltol=1e-3"))
STATIC_ATTEMPTS = (("", "option sparse", None),) + STATIC_RETRIES
STATIC_PIN_MAX_A = 1e-6   # a held state's output pin source carries leakage (pA..nA), not mA


def independent_walk(lg):
    """[(pin, level)] from the start state that takes every arc and every pair (toggle i
    from state s, then toggle j): greedy, a pair or arc not taken yet first, inputs from
    the last to the first; when none is open where the walk stands, the shortest way
    (BFS over (state, last toggle)) to one."""
    n = len(lg.inputs)
    order = list(range(n))[::-1]
    states = lg.states()
    pairs = {(s, i, j) for s in states for i in range(n) for j in range(n)}
    arcs = {(s, i) for s in states for i in range(n) if lg.step(s, i)[1] != s[1]}
    walk, cur, last = [], states[0], None

    def open_at(s, l):
        return [j for j in order if l is not None and (l[0], l[1], j) in pairs] or \
               [j for j in order if (s, j) in arcs]

    def take(j):
        nonlocal cur, last
        if last is not None:
            pairs.discard((last[0], last[1], j))
        arcs.discard((cur, j))
        nxt = lg.step(cur, j)
        walk.append((lg.inputs[j], nxt[0][j]))
        cur, last = nxt, (cur, j)

    while pairs or arcs:
        cand = open_at(cur, last)
        if cand:
            take(cand[0])
            continue
        prev, todo, goal = {(cur, last): None}, deque([(cur, last)]), None
        while todo:
            node = todo.popleft()
            if open_at(*node):
                goal = node
                break
            for j in order:
                nxt = (lg.step(node[0], j), (node[0], j))
                if nxt not in prev:
                    prev[nxt] = (node, j)
                    todo.append(nxt)
        if goal is None:
            raise CharError(f"{lg.name}: the independent walk cannot reach {len(pairs)} pairs")
        path = []
        while prev[goal] is not None:
            goal, j = prev[goal]
            path.append(j)
        for j in reversed(path):
            take(j)
    return walk


def replay(lg, walk):
    """(pin, level, vec after, y before, y after, is_arc) per edge of a walk."""
    cur = lg.start()
    out = []
    for pin, lvl in walk:
        i = lg.inputs.index(pin)
        nxt = lg.step(cur, i)
        out.append((pin, lvl, nxt[0], cur[1], nxt[1], nxt[1] != cur[1]))
        cur = nxt
    return out


def window_ns(slew_ns, settle_ns=SETTLE_NS):
    """An edge's window: its 0-100 % ramp (20-80 % slew / 0.6) and the settling after it."""
    return round(slew_ns / 0.6 + settle_ns, 4)


def tran_deck(lg, netlist, cor, slew_ns, load_pf, tag="m", settle_ns=SETTLE_NS, tmax_ps=TMAX_PS):
    """The transient deck of the walk at (slew, load); its .meas names start with tag_."""
    vdd = float(cor["vdd"])
    ramp = slew_ns / 0.6
    period = window_ns(slew_ns, settle_ns)
    steps = replay(lg, independent_walk(lg))
    vec0, _ = lg.start()
    src = {p: [f"0 {v * vdd:.4f}"] for p, v in zip(lg.inputs, vec0)}
    level = dict(zip(lg.inputs, vec0))
    y = lg.out.lower()
    meas = []
    for k, (pin, lvl, vec, y0, y1, arc) in enumerate(steps):
        t0 = FIRST_NS + k * period
        src[pin].append(f"{t0:.4f}n {level[pin] * vdd:.4f} {t0 + ramp:.4f}n {lvl * vdd:.4f}")
        level[pin] = lvl
        t1 = t0 + period
        meas.append(f".meas tran {tag}_ybeg{k} find v({y}) at={t0 - 0.5:.4f}n")
        meas.append(f".meas tran {tag}_yend{k} find v({y}) at={t1 - 0.5:.4f}n")
        meas.append(f".meas tran {tag}_q{k} integ i(vsup) from={t0:.4f}n to={t1:.4f}n")
        meas.append(f".meas tran {tag}_qin{k} integ i(v{pin.lower()}) from={t0:.4f}n to={t1:.4f}n")
        if arc:
            e_in = "rise" if lvl else "fall"
            e_out = "rise" if y1 else "fall"
            meas.append(f".meas tran {tag}_d{k} trig v({pin.lower()}) val={vdd / 2:.4f} td={t0:.4f}n {e_in}=1 "
                        f"targ v({y}) val={vdd / 2:.4f} td={t0:.4f}n {e_out}=1")
            lo, hi = 0.2 * vdd, 0.8 * vdd
            first, second = (lo, hi) if y1 else (hi, lo)
            meas.append(f".meas tran {tag}_s{k} trig v({y}) val={first:.4f} td={t0:.4f}n {e_out}=1 "
                        f"targ v({y}) val={second:.4f} td={t0:.4f}n {e_out}=1")
    tstop = FIRST_NS + len(steps) * period
    dut = instance_line("X1", netlist, bench_nets(lg.cell, supply="sup"), lg.name)
    lines = [f"* independent transient bench for {lg.name}, {cor['name']}: one run, .meas in the netlist",
             f".lib {model_lib()} {cor['models']}",
             f".include {Path(netlist).name}",
             f".temp {cor['temp_c']}",
             TRAN_SOLVER,
             f"vsup sup 0 {vdd}",
             *[f"v{p.lower()} {p.lower()} 0 pwl({' '.join(src[p])})" for p in lg.inputs],
             dut,
             f"cload {y} 0 {load_pf}p",
             f".tran {tmax_ps:g}p {tstop:.4f}n 0 {tmax_ps:g}p",
             *meas,
             ".end"]
    return "\n".join(lines) + "\n", steps


def cap_cases(lg, steps):
    """(pin, other inputs' levels, y) of every toggle in the walk that leaves the output alone."""
    out = []
    for pin, lvl, vec, y0, y1, arc in steps:
        if not arc:
            others = tuple((p, v) for p, v in zip(lg.inputs, vec) if p != pin)
            if (pin, others, y0) not in out:
                out.append((pin, others, y0))
    return out


def static_deck(lg, netlist, cor, spec, caps=()):
    """(static.cir: leakage and tie levels, static_caps.cir or None: the pin capacitances,
    keys).  Two circuits: the leakage points solve the one instance they read (with the
    capacitance instances beside it, yarcs_c2sym_x2_f4 at ff_n40C_3v60 spent more than 8
    minutes in gmin stepping on one point; alone, every point and retry in 34 s)."""
    vdd = float(cor["vdd"])
    gmin = float(char_settings(spec)["leak_gmin"]) * GMIN_FACTOR
    out = lg.out.lower()
    head = [f".lib {model_lib()} {cor['models']}",
            f".include {Path(netlist).name}",
            f".temp {cor['temp_c']}",
            f".option gmin={gmin:g} {STATIC_OPTIONS}"]
    L = [f"* independent static bench for {lg.name}, {cor['name']}: leakage, tie levels"] + head
    C = [f"* independent static bench for {lg.name}, {cor['name']}: pin capacitance"] + head
    # leakage: one instance, one state after another, its output pinned at the state's
    # level by a source through 1 kohm.  A held state of a C-element is one of two
    # stable points (and a metastable third): a nodeset on the output alone let some fall
    # into the other, and with every state's instance in one circuit Newton, gmin and
    # source stepping all failed at ff, -40 C.  Pinned, the state is the one solution; the
    # leakage is the current returning at 0 V times VDD (the pin source carries part of
    # what the output stage would).  Through 1 ohm the fA currents fell below the voltage's
    # double-precision step and Newton failed.  A tie cell's level is what its test
    # reads: it is left free (1e18 ohm)
    nodes, keys = [], []
    states = lg.leak_states() if lg.kind != "tie" else [(lg.tie_level,)]
    L.append(f"vsl sl 0 {vdd}")
    ren = {lg.out: "yl"}
    for p in lg.inputs:
        L.append(f"vl{p.lower()} l{p.lower()} 0 0")
        ren[p] = f"l{p.lower()}"
    # its VGND and VNB return through vgl (0 V): the leakage is read where the nodes sit
    # at 0 V (char/characterize.py LEAK_GROUND says why)
    L.append("vgl gl 0 0")
    L.append(instance_line("XL", netlist, bench_nets(lg.cell, ren, "sl", ground="gl"), lg.name))
    L += [f"rforce yl force {'1e18' if lg.kind == 'tie' else '1k'}", "vforce force 0 0"]
    leak_ctl = []
    for n, key in enumerate(states):
        *vec, q = key
        for prefix, solver, override in STATIC_ATTEMPTS:
            opts = STATIC_OPTIONS if override is None else re.sub(r"\breltol=\S+", override, STATIC_OPTIONS)
            leak_ctl += [f"alter vl{p.lower()} dc={v * vdd}" for p, v in zip(lg.inputs, vec)]
            leak_ctl += [f"alter vforce dc={q * vdd}", f"option gmin={gmin:g} {opts}", solver, "op",
                         f'echo "RES {prefix}leak{n} l=$&i(vsl) f=$&i(vforce) g=$&i(vgl) y=$&v(yl)"',
                         "destroy all"]
        keys.append(key)
    if lg.kind == "tie":
        tdc = char_settings(spec)["tie_dc"]
        i = float(tdc["current_ua"]) * 1e-6
        d = float(tdc["max_drop_v"])
        # a resistor to the other rail carrying the stated current at the limit voltage
        r = (vdd - d) / i
        L.append(f"vsr sr 0 {vdd}")
        L.append(instance_line("XR", netlist, bench_nets(lg.cell, {lg.out: "yr"}, "sr"), lg.name))
        L.append(f"rload yr {'0' if lg.tie_level else 'sr'} {r:.6g}")
    cap_inst = []
    for c, (pin, others, y) in enumerate(caps):
        C.append(f"vsc{c} sc{c} 0 {vdd}")
        C.append(f"vp{c} p{c} 0 dc 0 ac 1")
        ren = {pin: f"p{c}", lg.out: f"yc{c}"}
        for p, v in others:
            C.append(f"vo{c}{p.lower()} o{c}{p.lower()} 0 {v * vdd}")
            ren[p] = f"o{c}{p.lower()}"
        C.append(instance_line(f"XC{c}", netlist, bench_nets(lg.cell, ren, f"sc{c}"), lg.name))
        nodes.append(f"v(yc{c})={y * vdd}")
        cap_inst.append(c)
    L.append(".control")
    L += leak_ctl
    if lg.kind == "tie":
        # the deck's own options again (the retries above set others)
        L += [f"option gmin={gmin:g} {STATIC_OPTIONS}", "option sparse", "op", 'echo "RES tie yr=$&v(yr)"']
    L += [".endc", ".end"]
    if not cap_inst:
        return "\n".join(L) + "\n", None, keys
    C.append(".nodeset " + " ".join(nodes))
    # sourced after static.cir in one session: its options as this deck's .option line gives
    C += [".control", f"option gmin={gmin:g} {STATIC_OPTIONS}", "option sparse", "op",
          'echo "RES ydc ' + " ".join(f"c{c}=$&v(yc{c})" for c in cap_inst) + '"']
    for i in range(N_BIAS):
        bias = vdd * i / (N_BIAS - 1)
        for c in cap_inst:
            C.append(f"alter vp{c} dc={bias:.6f}")
        C.append("ac lin 1 1e6 1e6")
        for c in cap_inst:
            C.append(f"let c_{c} = -imag(i(vp{c}))/(2*pi*1e6)")
        C.append(f'echo "RES c{i} ' + " ".join(f"c{c}=$&c_{c}" for c in cap_inst) + '"')
        C.append("destroy all")
    C += [".endc", ".end"]
    return "\n".join(L) + "\n", "\n".join(C) + "\n", keys


def _meas(stdout, deck, tag="m"):
    vals = {}
    for line in stdout.splitlines():
        m = re.match(rf"^\s*({tag}_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            vals[m.group(1)[len(tag) + 1:]] = float(m.group(2))
    if not vals:
        raise CharError(f"{deck}: no .meas results")
    return vals


STATIC_DECKS = ("static.cir", "static_caps.cir")


def pick_static(n_states, failed, where):
    """[tag of each leakage state's first attempt that converged] (STATIC_ATTEMPTS order);
    a state every attempt failed raises, naming it."""
    picked, bad = [], []
    for n in range(n_states):
        tag = next((p + f"leak{n}" for p, _, _ in STATIC_ATTEMPTS if p + f"leak{n}" not in failed), None)
        picked.append(tag)
        if tag is None:
            bad.append(f"leak{n}")
    if bad:
        raise CharError(f"{where}: the independent leakage bench found no DC solution for {', '.join(bad)}, "
                        f"nor any retry")
    return picked


def session_deck(lg, decks):
    """One ngspice session for the cell and corner: each deck sourced and run in turn (a
    deck with a .control section runs it when sourced); a RES line between them, so no
    solver note of a transient is read as the static deck's."""
    L = [f"* independent bench session for {lg.name}: " + ", ".join(d for d in decks), ".control"]
    for d in decks:
        L.append(f"source {d}")
        if d not in STATIC_DECKS:
            L += ["run", "destroy all", f'echo "RES done_{Path(d).stem} ok=1"']
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def arc_figures(m, k, load_pf, vdd, y1):
    energy = -m[f"q{k}"] * vdd * 1e12 - (load_pf * vdd * vdd if y1 else 0.0)
    return {"delay": m[f"d{k}"] * 1e9, "slew": m[f"s{k}"] * 1e9, "energy": energy}


def _toggles(lg, steps, m, vdd):
    """{(pin, edge, when): {edge into the state: supply energy pJ}} of every toggle of a walk
    that leaves the output unchanged."""
    toggles = {}
    for k, (pin, lvl, vec, y0, y1, arc) in enumerate(steps):
        if arc or k == 0:
            continue
        # the state before the toggle: the other inputs (unchanged) and, sequential, the output
        pairs = [(p, v) for p, v in zip(lg.inputs, vec) if p != pin]
        if lg.kind == "seq":
            pairs.append((lg.out, y0))
        when = logic.when_text(pairs)
        before = steps[k - 1]
        into = f"{before[0]} {'rise' if before[1] else 'fall'}" + (" (arc)" if before[5] else "")
        toggles.setdefault((pin, "rise" if lvl else "fall", when), {})[into] = -m[f"q{k}"] * vdd * 1e12
    return toggles


def run(cell, netlist, corner_name, run_dir, spec=None, point=None, settle_ns=SETTLE_NS, tmax_ps=None):
    """Independent results of one cell at one corner in Liberty units (ns, pF, pJ, nW).
    settle_ns and tmax_ps: the windows and step cap (other values for measuring them; the
    cap by default TMAX_PS_SEQ for a C-element, TMAX_PS for the rest)."""
    spec = spec or load_spec()
    slew_ns, load_pf = point or check_point(spec)
    fs, fl = far_point(spec)
    cell = cell_of(cell) if isinstance(cell, str) else cell
    lg = logic.Logic(cell)
    if tmax_ps is None:
        tmax_ps = TMAX_PS_SEQ if lg.kind == "seq" else TMAX_PS
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    res_nw = float(char_settings(spec)["leak_resolution_nw"])
    run_dir = prepare_run_dir(run_dir)
    staged = stage_netlist(netlist, run_dir, cell)
    out = {"cell": cell.name, "kind": lg.kind, "corner": cor, "slew_ns": slew_ns, "load_pf": load_pf,
           "arcs": {}, "steps": [], "pin_energy": {}, "pin_energy_after": {}, "caps": {}}
    steps, decks = [], []
    timed = lg.kind in ("comb", "seq")
    if timed:
        text, steps = tran_deck(lg, staged, cor, slew_ns, load_pf, "m", settle_ns, tmax_ps)
        (run_dir / "tran.cir").write_text(text)
        # the arcs again at the far point (fast input, heavy load)
        text, steps2 = tran_deck(lg, staged, cor, fs, fl, "f", settle_ns, tmax_ps)
        (run_dir / "tran_far.cir").write_text(text)
        decks += ["tran.cir", "tran_far.cir"]
        if any(not st[5] for st in steps[1:]):
            # the toggles that leave the output alone once more at the Liberty's load: the
            # characterisation takes input-pin energies at the smallest index_2 load (the
            # hold walk), and a node a toggle finds floating keeps what the arc before it
            # left, which that arc's load sets (the van Berkel C2 folded F2N at ff: 8 %
            # between 0.002 pF and 0.0245 pF on the arc before)
            tl = min(float(x) for x in spec["liberty"]["index_2_output_load_pf"])
            text, steps3 = tran_deck(lg, staged, cor, slew_ns, tl, "t", settle_ns, tmax_ps)
            (run_dir / "tran_toggle.cir").write_text(text)
            decks.append("tran_toggle.cir")
            out["toggle_load_pf"] = tl
    caps = cap_cases(lg, steps) if steps else []
    text, text_caps, keys = static_deck(lg, staged, cor, spec, caps)
    (run_dir / "static.cir").write_text(text)
    decks.append("static.cir")
    if text_caps:
        (run_dir / "static_caps.cir").write_text(text_caps)
        decks.append("static_caps.cir")
    (run_dir / "resim.cir").write_text(session_deck(lg, decks))
    stdout = run_ngspice(run_dir / "resim.cir", run_dir)
    log = run_dir / "resim.log"
    if timed:
        m = _meas(stdout, run_dir / "tran.cir", "m")
        toggles = _toggles(lg, steps, m, vdd)
        if "toggle_load_pf" in out:
            toggles = _toggles(lg, steps3, _meas(stdout, run_dir / "tran_toggle.cir", "t"), vdd)
        for k, (pin, lvl, vec, y0, y1, arc) in enumerate(steps):
            edge = "rise" if lvl else "fall"
            out["steps"].append({"vec": dict(zip(lg.inputs, vec)), "y_volts": m[f"yend{k}"],
                                 "y_before_volts": m[f"ybeg{k}"], "y_before": y0, "pin": pin, "edge": edge,
                                 "arc": arc, "pin_cap": abs(m[f"qin{k}"]) / vdd * 1e12})
            if arc:
                out_edge = "rise" if y1 else "fall"
                got = arc_figures(m, k, load_pf, vdd, y1)
                # an arc sensitised from several states: the largest of each figure (the
                # Liberty's unconditional arc is the worst case); every state's figures kept
                prev = out["arcs"].get((pin, out_edge))
                states = (prev["states"] if prev else []) + [dict(got, vec=dict(zip(lg.inputs, vec)))]
                out["arcs"][(pin, out_edge)] = {
                    **{q: max(v[q] for v in states) for q in got}, "states": states,
                    "in_edge": edge, "y_from_volts": m[f"ybeg{k}"], "y_to_volts": m[f"yend{k}"]}
        out["pin_energy"] = {k: max(v.values()) for k, v in toggles.items()}
        out["pin_energy_after"] = toggles
    res = parse_res(stdout, run_dir / "static.cir")
    picked = pick_static(len(keys), unconverged(stdout), f"{cell.name} at {corner_name} ({log})")
    leakage = {}
    for n, key in enumerate(keys):
        r = res[picked[n]]
        # the cell holds the state: its output at the level, and the pin source carries
        # no more than leakage (a cell driving the other way would draw mA from it)
        if abs(r["y"] - key[-1] * vdd) > 0.05 * vdd or abs(r["f"]) > STATIC_PIN_MAX_A:
            raise CharError(f"{run_dir}/static.cir: {cell.name} state {key} not held "
                            f"({lg.out} = {r['y']:.3f} V, {abs(r['f']):.3g} A through the pinning source)")
        # the current returning at 0 V: through vgl, and through the pinning source when it
        # holds the output at 0 (the inputs drive gates only)
        nw = (r["g"] + (r["f"] if not key[-1] else 0.0)) * vdd * 1e9
        leakage[tuple(key)] = 0.0 if abs(nw) < res_nw else nw
    out["leakage"] = leakage
    if timed:
        m = _meas(stdout, run_dir / "tran_far.cir", "f")
        out["far"] = {"slew_ns": fs, "load_pf": fl, "arcs": {}}
        for k, (pin, lvl, vec, y0, y1, arc) in enumerate(steps2):
            if arc:
                got = arc_figures(m, k, fl, vdd, y1)
                prev = out["far"]["arcs"].get((pin, "rise" if y1 else "fall"))
                out["far"]["arcs"][(pin, "rise" if y1 else "fall")] = \
                    {q: max(got[q], prev[q]) for q in got} if prev else got
    if lg.kind == "tie":
        out["tie"] = {"level_volts": res["leak0"]["y"], "y_resistor_volts": res["tie"]["yr"]}
    for c, case in enumerate(caps):
        # trapezoid integral of C(V) over the swing / swing = charge per volt
        cs = [res[f"c{i}"][f"c{c}"] for i in range(N_BIAS)]
        out["caps"][case] = 1e12 * (sum(cs) - 0.5 * (cs[0] + cs[-1])) / (N_BIAS - 1)
    return out
