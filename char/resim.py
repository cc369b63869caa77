"""Independent re-simulation of the C2, for checking the Liberty tables.

Written apart from char/characterize.py on purpose: other decks, other order of
edges, other analyses, one off-grid (slew, load) point.
  tran.cir    batch deck (no .control): numeric PWL sources, one transient, .meas
              lines; every arc A/B -> Y rise/fall at SLEW_NS, LOAD_PF: delay,
              output slew, supply energy, Y before/after each edge, charge drawn
              by the toggled pin on every edge; and every toggle that leaves Y
              unchanged after every edge into its state: its supply energy (the
              integral of the supply current over a PERIOD_NS window), the largest
              over those edges as in the Liberty tables;
  static.cir  operating points: leakage of every reachable state (own supply per
              instance) and the input capacitance as the quasi-static charge
              integral of the AC (1 MHz) capacitance over a DC sweep of the pin,
              with the other input held low (Y = 0) or high (Y = 1).
"""
import re
from pathlib import Path

from char.common import (C2, CharError, corner, instance_line, load_spec, model_lib,
                         prepare_run_dir, run_ngspice, stage_netlist)

SLEW_NS = 0.7         # off the index_1 grid (0.4 .. 1.2)
LOAD_PF = 0.02        # off the index_2 grid (0.01 .. 0.03)
PERIOD_NS = 25.0
FIRST_NS = 5.0
N_BIAS = 13           # DC points of the capacitance sweep
# (pin, new level) from A = B = Y = 0, B first where char/characterize.py takes A:
# every input toggled from each of the six states after each of the two edges
# into it (24 pairs; a greedy walk, not the characterisation's postman tour)
EDGES = [("B", 1), ("B", 0), ("B", 1), ("A", 1), ("B", 0), ("B", 1), ("B", 0), ("A", 0),
         ("B", 1), ("B", 0), ("A", 1), ("B", 1), ("B", 0), ("B", 1), ("A", 0), ("B", 0),
         ("B", 1), ("A", 1), ("A", 0), ("A", 1), ("B", 0), ("A", 0), ("A", 1), ("A", 0),
         ("B", 1), ("B", 0), ("A", 1), ("B", 1), ("A", 0), ("B", 0), ("A", 1), ("A", 0),
         ("A", 1), ("B", 1), ("A", 0), ("A", 1), ("A", 0)]
LEAK_STATES = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def _walk():
    """(pin, level, A, B, Y_before, Y_after, is_arc) per edge, from A=B=Y=0."""
    a = b = y = 0
    out = []
    for pin, lvl in EDGES:
        if pin == "A":
            a = lvl
        else:
            b = lvl
        y_new = 1 if a and b else 0 if not a and not b else y
        out.append((pin, lvl, a, b, y, y_new, y_new != y))
        y = y_new
    return out


def tran_deck(netlist, cor):
    vdd = float(cor["vdd"])
    ramp = SLEW_NS / 0.6
    walk = _walk()
    src = {"A": ["0 0"], "B": ["0 0"]}
    level = {"A": 0, "B": 0}
    meas = []
    for k, (pin, lvl, a, b, y0, y1, arc) in enumerate(walk):
        t0 = FIRST_NS + k * PERIOD_NS
        src[pin].append(f"{t0:.4f}n {level[pin] * vdd:.4f} {t0 + ramp:.4f}n {lvl * vdd:.4f}")
        level[pin] = lvl
        t1 = t0 + PERIOD_NS
        meas.append(f".meas tran m_yend{k} find v(y) at={t1 - 0.5:.4f}n")
        meas.append(f".meas tran m_q{k} integ i(vsup) from={t0:.4f}n to={t1:.4f}n")
        meas.append(f".meas tran m_qin{k} integ i(v{pin.lower()}) from={t0:.4f}n to={t1:.4f}n")
        if arc:
            e = "rise" if lvl else "fall"
            meas.append(f".meas tran m_d{k} trig v({pin.lower()}) val={vdd / 2:.4f} td={t0:.4f}n {e}=1 "
                        f"targ v(y) val={vdd / 2:.4f} td={t0:.4f}n {e}=1")
            lo, hi = 0.2 * vdd, 0.8 * vdd
            first, second = (lo, hi) if lvl else (hi, lo)
            meas.append(f".meas tran m_s{k} trig v(y) val={first:.4f} td={t0:.4f}n {e}=1 "
                        f"targ v(y) val={second:.4f} td={t0:.4f}n {e}=1")
    tstop = FIRST_NS + len(walk) * PERIOD_NS
    dut = instance_line("X1", netlist, {"A": "a", "B": "b", "Y": "y", "VGND": "0", "VNB": "0",
                                         "VPWR": "sup", "VPB": "sup"})
    lines = [f"* independent transient bench for {C2}, {cor['name']}: one run, .meas in the netlist",
             f".lib {model_lib()} {cor['models']}",
             f".include {Path(netlist).name}",
             f".temp {cor['temp_c']}",
             f"vsup sup 0 {vdd}",
             f"va a 0 pwl({' '.join(src['A'])})",
             f"vb b 0 pwl({' '.join(src['B'])})",
             dut,
             f"cload y 0 {LOAD_PF}p",
             f".tran 4p {tstop:.4f}n",
             *meas,
             ".end"]
    return "\n".join(lines) + "\n", walk


def static_deck(netlist, cor):
    vdd = float(cor["vdd"])
    L = [f"* independent static bench for {C2}, {cor['name']}: leakage and pin capacitance",
         f".lib {model_lib()} {cor['models']}",
         f".include {Path(netlist).name}",
         f".temp {cor['temp_c']}",
         ".option reltol=1e-6 abstol=1e-16"]
    nodes = []
    for n, (a, b, q) in enumerate(LEAK_STATES):
        L.append(f"vsl{n} sl{n} 0 {vdd}")
        L.append(f"val{n} al{n} 0 {a * vdd}")
        L.append(f"vbl{n} bl{n} 0 {b * vdd}")
        L.append(instance_line(f"XL{n}", netlist, {"A": f"al{n}", "B": f"bl{n}", "Y": f"yl{n}", "VGND": "0",
                                                    "VNB": "0", "VPWR": f"sl{n}", "VPB": f"sl{n}"}))
        nodes.append(f"v(yl{n})={q * vdd}")
    # capacitance instances: swept pin P, other pin O held at `other`
    cap_inst = []
    for pin in ("A", "B"):
        for other in (0, 1):
            tag = f"{pin.lower()}{other}"
            oth = "B" if pin == "A" else "A"
            L.append(f"vsc{tag} sc{tag} 0 {vdd}")
            L.append(f"vp{tag} p{tag} 0 dc 0 ac 1")
            L.append(f"vo{tag} o{tag} 0 {other * vdd}")
            L.append(instance_line(f"XC{tag}", netlist, {pin: f"p{tag}", oth: f"o{tag}", "Y": f"yc{tag}",
                                                         "VGND": "0", "VNB": "0", "VPWR": f"sc{tag}",
                                                         "VPB": f"sc{tag}"}))
            nodes.append(f"v(yc{tag})={other * vdd}")
            cap_inst.append(tag)
    L.append(".nodeset " + " ".join(nodes))
    L.append(".control")
    L.append("op")
    L.append('echo "RES leak ' + " ".join(f"l{a}{b}{q}=$&i(vsl{n}) y{a}{b}{q}=$&v(yl{n})"
                                         for n, (a, b, q) in enumerate(LEAK_STATES)) + '"')
    L.append('echo "RES ydc ' + " ".join(f"{t}=$&v(yc{t})" for t in cap_inst) + '"')
    for i in range(N_BIAS):
        bias = vdd * i / (N_BIAS - 1)
        for t in cap_inst:
            L.append(f"alter vp{t} dc={bias:.6f}")
        L.append("ac lin 1 1e6 1e6")
        for t in cap_inst:
            L.append(f"let c_{t} = -imag(i(vp{t}))/(2*pi*1e6)")
        L.append(f'echo "RES c{i} ' + " ".join(f"{t}=$&c_{t}" for t in cap_inst) + '"')
        L.append("destroy all")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", cap_inst


def _meas(stdout, deck):
    vals = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(m_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if not vals:
        raise CharError(f"{deck}: no .meas results")
    return vals


def run(netlist, corner_name, run_dir, spec=None):
    """Independent results in Liberty units (ns, pF, pJ, nW) for one corner."""
    from char.common import parse_res
    spec = spec or load_spec()
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    run_dir = prepare_run_dir(run_dir)
    staged = stage_netlist(netlist, run_dir)
    text, walk = tran_deck(staged, cor)
    (run_dir / "tran.cir").write_text(text)
    m = _meas(run_ngspice(run_dir / "tran.cir", run_dir), run_dir / "tran.cir")
    arcs, steps, toggles = {}, [], {}
    for k, (pin, lvl, a, b, y0, y1, arc) in enumerate(walk):
        y_end = m[f"m_yend{k}"]
        steps.append({"A": a, "B": b, "y_volts": y_end, "y_before": y0, "pin": pin,
                      "edge": "rise" if lvl else "fall", "arc": arc,
                      "pin_cap": abs(m[f"m_qin{k}"]) / vdd * 1e12})
        if not arc and k > 0:
            # the state before the toggle: the other input (unchanged) and Y
            other = "B" if pin == "A" else "A"
            when = f"{'' if (b if pin == 'A' else a) else '!'}{other} & {'' if y0 else '!'}Y"
            before = walk[k - 1]
            into = f"{before[0]} {'rise' if before[1] else 'fall'}" + (" (arc)" if before[6] else "")
            toggles.setdefault((pin, "rise" if lvl else "fall", when), {})[into] = -m[f"m_q{k}"] * vdd * 1e12
        if arc:
            energy = -m[f"m_q{k}"] * vdd * 1e12 - (LOAD_PF * vdd * vdd if lvl else 0.0)
            arcs[(pin, "rise" if lvl else "fall")] = {
                "delay": m[f"m_d{k}"] * 1e9, "slew": m[f"m_s{k}"] * 1e9, "energy": energy,
                "y_from": y0, "y_to_volts": y_end}
    text, cap_inst = static_deck(staged, cor)
    (run_dir / "static.cir").write_text(text)
    res = parse_res(run_ngspice(run_dir / "static.cir", run_dir), run_dir / "static.cir")
    leakage = {}
    for a, b, q in LEAK_STATES:
        if abs(res["leak"][f"y{a}{b}{q}"] - q * vdd) > 0.05 * vdd:
            raise CharError(f"{run_dir}/static.cir: state A={a} B={b} IQ={q} not held")
        leakage[(a, b, q)] = -res["leak"][f"l{a}{b}{q}"] * vdd * 1e9
    caps = {}
    for t in cap_inst:
        # trapezoid integral of C(V) over the swing / swing = charge per volt
        cs = [res[f"c{i}"][t] for i in range(N_BIAS)]
        caps[(t[0].upper(), int(t[1]))] = 1e12 * (sum(cs) - 0.5 * (cs[0] + cs[-1])) / (N_BIAS - 1)
    return {"corner": cor, "slew_ns": SLEW_NS, "load_pf": LOAD_PF, "arcs": arcs, "steps": steps,
            "leakage": leakage, "caps": caps,
            # pJ per toggle that leaves Y unchanged: (pin, edge, when) -> largest over the edges into the state
            "pin_energy": {k: max(v.values()) for k, v in toggles.items()}, "pin_energy_after": toggles}
