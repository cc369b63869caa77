"""Characterise the yarcs cells at one or more corners and write Liberty files.

usage: python -m char.characterize --netlist build/ext/yarcs_c2sym_f0.rc.spice \
           [--corner tt_025C_3v30 ...] [--out-dir build/char] [--run-dir build/run/char]

Per corner ONE ngspice process (session.cir) sources two decks written from the
templates in char/benches/:
  arcs.cir  one transient per (slew, load) pair of spec.yaml's index values, each
            walking SEQUENCE below: delay, output slew, supply energy of every
            edge, charge drawn by the toggled input;
  leak.cir  one operating point with one instance per reachable state.
The results become build/char/<library>__<corner>.lib (char/liberty.py).
"""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from char import liberty
from char.area import cell_areas
from char.common import (BENCHES, C2, ROOT, CharError, corner, fill_template, instance_line,
                         check_ports, lib_name, load_spec, model_lib, parse_res, prepare_run_dir,
                         run_ngspice, stage_netlist)

# The input walk of arcs.cir: (input, new level, expected Y after, what the edge measures).
# Each arc starts from a settled state with the other input at the level that makes Y
# follow (B=1 for A rising, B=0 for A falling, and the same for B); the edges in
# between toggle an input without changing Y: they reach every state and give the
# pin charge in both Y states (their energy goes to result.json, not the Liberty).
SEQUENCE = [
    ("B", 1, 0, "hold"),   # 00/0 -> 01/0
    ("A", 1, 1, "arc"),    # A rise -> Y rise, B=1
    ("B", 0, 1, "hold"),   # 11/1 -> 10/1
    ("A", 0, 0, "arc"),    # A fall -> Y fall, B=0
    ("A", 1, 0, "hold"),   # 00/0 -> 10/0
    ("B", 1, 1, "arc"),    # B rise -> Y rise, A=1
    ("A", 0, 1, "hold"),   # 11/1 -> 01/1
    ("B", 0, 0, "arc"),    # B fall -> Y fall, A=0
]
T_START_NS = 2.0      # first edge
SETTLE_NS = 10.0      # after each ramp: the output edge at ss, 80 fF and the energy tail
# ngspice caps the time step at TSTEP when no tmax is given: 10 ps keeps the 50 % and
# 20/80 % crossings within 0.5 % of a 1 ps-step run (an explicit tmax of 20 ps made
# the 3.75 ns ramp runs abort with "timestep too small" at a PWL corner).
TSTEP_NS = 0.01
ARC_OPTIONS = "reltol=1e-3"
LEAK_OPTIONS = "reltol=1e-6 abstol=1e-16"
LEAK_STATES = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]  # A B IQ


def ramp_ns(slew_ns):
    """0-100 % length of a linear ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def step_ns(slew_ns):
    """Edge spacing: the ramp plus settling."""
    return round(ramp_ns(slew_ns) + SETTLE_NS, 3)


def edge_times(slew_ns):
    return [T_START_NS + k * step_ns(slew_ns) for k in range(len(SEQUENCE))]


def pwl(pin):
    """PWL text for an input: edge k starts at tstart + k*tper and lasts tramp (parameters)."""
    level = 0
    pts = ["0 0"]
    for k, (p, v, _, _) in enumerate(SEQUENCE):
        if p != pin:
            continue
        lo, hi = ("0", "{vdd}") if v else ("{vdd}", "0")
        t = f"tstart+{k}*tper"
        pts.append(f"{{{t}}} {lo} {{{t}+tramp}} {hi}")
        level = v
    assert level == 0
    return " ".join(pts)


def arc_control(i1, i2, vdd):
    """The .control body: alterparam + reset + tran + meas per (slew, load)."""
    vmid, v20, v80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    L = []
    for si, s in enumerate(i1):
        per = step_ns(s)
        tstop = T_START_NS + len(SEQUENCE) * per
        for li, c in enumerate(i2):
            L += [f"alterparam tsl={s:g}e-9", f"alterparam tper={per:g}e-9", f"alterparam cl={c:g}e-12",
                  "reset", f"tran {TSTEP_NS:g}n {tstop:g}n"]
            keys = []
            for k, ((pin, v, y, kind), t) in enumerate(zip(SEQUENCE, edge_times(s))):
                edge = "rise" if v else "fall"
                win = f"from={t:g}n to={t + per:g}n"
                L.append(f"meas tran e{k} integ i(vdd) {win}")
                L.append(f"meas tran q{k} integ i(v{pin.lower()}) {win}")
                L.append(f"meas tran y{k} find v(y) at={t + per - 0.05:g}n")
                keys += [f"e{k}", f"q{k}", f"y{k}"]
                if kind == "arc":
                    L.append(f"meas tran d{k} trig v({pin.lower()}) val={vmid:g} td={t:g}n {edge}=1 "
                             f"targ v(y) val={vmid:g} td={t:g}n {edge}=1")
                    a, b = (v20, v80) if v else (v80, v20)
                    L.append(f"meas tran s{k} trig v(y) val={a:g} td={t:g}n {edge}=1 "
                             f"targ v(y) val={b:g} td={t:g}n {edge}=1")
                    keys += [f"d{k}", f"s{k}"]
            L.append(f'echo "RES s{si}l{li} ' + " ".join(f"{k}=$&{k}" for k in keys) + '"')
            L.append("destroy all")
    return "\n".join(L)


def leak_deck_parts(netlist, vdd):
    inst, nodesets, echo = [], [], []
    for n, (a, b, q) in enumerate(LEAK_STATES):
        nets = {"A": "hi" if a else "lo", "B": "hi" if b else "lo", "Y": f"yl{n}",
                "VGND": "0", "VNB": "0", "VPWR": f"vl{n}", "VPB": f"vl{n}"}
        inst.append(f"VL{n} vl{n} 0 {vdd:g}")
        inst.append(instance_line(f"XL{n}", netlist, nets))
        nodesets.append(f"v(yl{n})={vdd if q else 0:g}")
        echo.append(f"l{a}{b}{q}=$&i(vl{n}) y{a}{b}{q}=$&v(yl{n})")
    return "\n".join(inst), " ".join(nodesets), 'echo "RES leak ' + " ".join(echo) + '"'


def write_decks(netlist, cor, run_dir, spec):
    run_dir = prepare_run_dir(run_dir)
    source = Path(netlist).resolve()
    netlist = stage_netlist(source, run_dir)
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    common = {"CELL": C2, "CORNER": cor["name"], "NETLIST": netlist.name, "NETLIST_NAME": str(source),
              "MODEL_LIB": str(model_lib()), "MODELS": cor["models"], "TEMP": cor["temp_c"]}
    dut = instance_line("XDUT", netlist, {"A": "a", "B": "b", "Y": "y", "VGND": "0", "VNB": "0",
                                           "VPWR": "vpwr", "VPB": "vpwr"})
    arcs = fill_template(BENCHES / "arcs.sp.tmpl", {
        **common, "OPTIONS": ARC_OPTIONS, "VDD": f"{vdd:g}", "SLEW0": f"{i1[0]:g}n", "LOAD0": f"{i2[0]:g}p",
        "TSTART": f"{T_START_NS:g}n", "TPER0": f"{step_ns(i1[0]):g}n",
        "PWL_A": pwl("A"), "PWL_B": pwl("B"), "DUT": dut, "CONTROL": arc_control(i1, i2, vdd)})
    inst, nodesets, echo = leak_deck_parts(netlist, vdd)
    leak = fill_template(BENCHES / "leak.sp.tmpl", {
        **common, "OPTIONS": LEAK_OPTIONS, "VDD": f"{vdd:g}", "INSTANCES": inst, "NODESETS": nodesets,
        "ECHO": echo})
    session = fill_template(BENCHES / "session.sp.tmpl", {
        "CELL": C2, "CORNER": cor["name"], "SOURCES": "source arcs.cir\nsource leak.cir"})
    (run_dir / "arcs.cir").write_text(arcs)
    (run_dir / "leak.cir").write_text(leak)
    (run_dir / "session.cir").write_text(session)
    return run_dir / "session.cir"


def reduce_results(raw, cor, spec, deck):
    """Raw RES records -> tables in Liberty units (ns, pF, pJ, nW)."""
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    arcs = {}
    hold = {}
    charge = {"A": {"rise": [], "fall": []}, "B": {"rise": [], "fall": []}}
    for k, (pin, v, y, kind) in enumerate(SEQUENCE):
        edge = "rise" if v else "fall"
        if kind == "arc":
            arcs[(pin, edge)] = {q: np.zeros((len(i1), len(i2))) for q in ("delay", "slew", "energy")}
        else:
            hold[(pin, edge)] = np.zeros((len(i1), len(i2)))
    for si in range(len(i1)):
        for li, c in enumerate(i2):
            r = raw.get(f"s{si}l{li}")
            if r is None:
                raise CharError(f"{deck}: no result for slew {i1[si]} ns, load {c} pF")
            for k, (pin, v, y, kind) in enumerate(SEQUENCE):
                edge = "rise" if v else "fall"
                # the cell must have done what the statetable says before any number is used
                if abs(r[f"y{k}"] - y * vdd) > 0.05 * vdd:
                    raise CharError(f"{deck}: after edge {k} ({pin} {edge}) Y = {r[f'y{k}']:.3f} V, "
                                    f"expected {y * vdd:.2f} V (slew {i1[si]} ns, load {c} pF)")
                energy_pj = -r[f"e{k}"] * vdd * 1e12
                charge[pin][edge].append(abs(r[f"q{k}"]) / vdd * 1e12)  # pF
                if kind == "arc":
                    t = arcs[(pin, edge)]
                    t["delay"][si, li] = r[f"d{k}"] * 1e9
                    t["slew"][si, li] = r[f"s{k}"] * 1e9
                    # the load's C V^2 on a rising output belongs to switching power
                    t["energy"][si, li] = energy_pj - (c * vdd * vdd if v else 0.0)
                else:
                    hold[(pin, edge)][si, li] = energy_pj
    lk = raw.get("leak")
    if lk is None:
        raise CharError(f"{deck}: no leakage result")
    leakage = {}
    for a, b, q in LEAK_STATES:
        yv = lk[f"y{a}{b}{q}"]
        if abs(yv - q * vdd) > 0.05 * vdd:
            raise CharError(f"{deck}: leakage state A={a} B={b} IQ={q} settled at Y={yv:.3f} V")
        leakage[(a, b, q)] = -lk[f"l{a}{b}{q}"] * vdd * 1e9   # nW
    return {
        "index_1": list(i1), "index_2": list(i2),
        "arcs": {k: {q: t.tolist() for q, t in v.items()} for k, v in arcs.items()},
        # Y does not move on these edges: the load does not matter, take the mean over loads
        "hold_energy": {k: t.mean(axis=1).tolist() for k, t in hold.items()},
        "pin_cap": {p: {e: float(np.max(v)) for e, v in d.items()} for p, d in charge.items()},
        "leakage": leakage,
    }


def characterise(netlist, corner_name, run_dir, out_path, spec=None):
    spec = spec or load_spec()
    cor = corner(corner_name, spec)
    check_ports(netlist)  # fail early, naming the file
    deck = write_decks(netlist, cor, run_dir, spec)
    t0 = time.time()
    raw = parse_res(run_ngspice(deck, run_dir, "session.log"), deck)
    res = reduce_results(raw, cor, spec, deck)
    res.update(corner=cor, lib_name=lib_name(corner_name, spec), netlist_name=Path(netlist).name,
               area=cell_areas(), sim_seconds=time.time() - t0)
    liberty.write_library(res, out_path)
    (Path(run_dir) / "result.json").write_text(json.dumps(
        {k: ({str(kk): vv for kk, vv in v.items()} if isinstance(v, dict) else v) for k, v in res.items()},
        indent=1, default=str))
    return res


def main(argv=None):
    spec = load_spec()
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True, help="SPICE netlist holding .subckt " + C2)
    ap.add_argument("--corner", action="append", help="corner name from spec.yaml (default: all)")
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "char"))
    ap.add_argument("--run-dir", default=str(ROOT / "build" / "run" / "char"))
    a = ap.parse_args(argv)
    try:
        for cn in a.corner or list(spec["corners"]):
            out = Path(a.out_dir) / f"{lib_name(cn, spec)}.lib"
            res = characterise(a.netlist, cn, Path(a.run_dir) / cn, out, spec)
            print(f"{out}: ngspice {res['sim_seconds']:.1f} s")
    except CharError as e:
        print(f"char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
