"""Extracted netlist of every logic cell against its Verilog model, on the same input walk.

usage: python -m char.simcheck [--cell CELL ...] [--source ext|cdl] [--model lib/verilog/yarcs.v]
           [--corner NAME ...] [--run-dir build/simcheck]

The walk (char/stimulus.py, from the tt Liberty's function or statetable) toggles each
input once from every reachable state.  ngspice (one run per cell and corner) and
Icarus run it; the check passes when every sampled output agrees (SPICE level within
hold_state_rail_frac of a rail) and, after every edge into a hold state (a statetable
N row after a row that sets the output), the output stays within that fraction of its
rail for hold_state_ns (spec.yaml tolerances).  A tie cell's output is sampled once.
Each run also writes <run-dir>/<cell>__<corner>.json (walk, measured levels, the model's
samples, failures), which the tests judge again instead of simulating again.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from char import liberty, stimulus, vsim
from char.common import (BENCHES, COMMITTED_LIB, ROOT, CharError, bench_nets, cell_of, corner, fill_template,
                         each_cell_corner, instance_line, lib_name, library, load_spec, model_lib, netlist_of, parse_res,
                         prepare_run_dir, run_ngspice, stage_netlist, typical_corner)

MODEL = ROOT / "lib" / "verilog" / "yarcs.v"
LIB_TT = COMMITTED_LIB / f"{lib_name(typical_corner())}.lib"
MARGIN_NS = 20.0      # each step: hold window + margin before the sample
SAMPLE_BEFORE_NS = 1.0
TSTEP_NS = 0.05
# the time-step cap: ngspice caps at TSTEP_NS when none is given; the PWL corners and the
# truncation error set the steps around an edge either way.  Against the 0.05 ns cap, on
# all 72 runs (every logic cell at every corner), a 0.5 ns cap moved no sample and no hold
# window's min or max by more than 0.09 % of VDD (the gate: tolerances.hold_state_rail_frac,
# 10 %), in 0.13x the CPU (van Berkel F2 at ss: 12.4 s -> 1.6 s)
TMAX_NS = 0.5


def walk_from(cell, lib_path=LIB_TT):
    lgc = stimulus.LibLogic(liberty.parse(Path(lib_path)), cell)
    walk, _ = stimulus.covering_walk(lgc)
    return lgc, walk


def hold_steps(lgc, walk):
    """Steps whose edge enters a hold state (the output kept by the cell) from a state
    that sets it."""
    return [k for k in range(1, len(walk)) if lgc.held(walk[k]) and not lgc.held(walk[k - 1])]


def spice_deck(lgc, netlist, cor, walk, spec, source):
    tol = spec["tolerances"]
    sdc = spec["block_sdc"]
    vdd = float(cor["vdd"])
    hold_ns = float(tol["hold_state_ns"])
    step = hold_ns + MARGIN_NS
    ramp = sdc["input_transition_ns"] / 0.6     # linear ramp with that 20-80 % slew
    y = lgc.out.lower()

    def pwl(i):
        pts = [f"0 {walk[0][i] * vdd:g}"]
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                t = k * step
                pts.append(f"{t:g}n {walk[k - 1][i] * vdd:g} {t + ramp:g}n {walk[k][i] * vdd:g}")
        return " ".join(pts)

    meas, keys = [], []
    for k in range(len(walk)):
        meas.append(f"meas tran y{k} find v({y}) at={(k + 1) * step - SAMPLE_BEFORE_NS:g}n")
        keys.append(f"y{k}")
    for k in hold_steps(lgc, walk):
        win = f"from={k * step:g}n to={k * step + hold_ns:g}n"
        meas.append(f"meas tran lo{k} min v({y}) {win}")
        meas.append(f"meas tran hi{k} max v({y}) {win}")
        keys += [f"lo{k}", f"hi{k}"]
    cell = cell_of(lgc.cell)
    dut = instance_line("XDUT", netlist, bench_nets(cell), lgc.cell)
    return fill_template(BENCHES / "simcheck.sp.tmpl", {
        "CELL": lgc.cell, "CORNER": cor["name"], "NETLIST": Path(netlist).name,
        "NETLIST_NAME": source, "MODEL_LIB": str(model_lib()), "MODELS": cor["models"],
        "TEMP": cor["temp_c"], "VDD": f"{vdd:g}", "OUT": y,
        "SOURCES": "\n".join(f"V{p} {p.lower()} 0 PWL({pwl(i)})" for i, p in enumerate(lgc.inputs)),
        "DUT": dut, "LOAD": f"{sdc['output_load_pf']:g}", "STEP_NS": f"{step:g}", "HOLD_NS": f"{hold_ns:g}",
        "TSTEP": f"{TSTEP_NS:g}", "TMAX": f"{TMAX_NS:g}", "TSTOP": f"{len(walk) * step:g}", "MEAS": "\n".join(meas),
        "ECHO": 'echo "RES sim ' + " ".join(f"{k}=$&{k}" for k in keys) + '"'}), step


def check_corner(cell, netlist, corner_name, run_dir, model=MODEL, lib_path=LIB_TT, spec=None):
    """Returns (failures list, detail dict) for one cell at one corner."""
    spec = spec or load_spec()
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    frac = float(spec["tolerances"]["hold_state_rail_frac"])
    lgc, walk = walk_from(cell, lib_path)
    run_dir = prepare_run_dir(run_dir)
    staged = stage_netlist(netlist, run_dir, cell_of(cell))
    deck_text, step = spice_deck(lgc, staged, cor, walk, spec, str(Path(netlist).resolve()))
    deck = run_dir / "simcheck.cir"
    deck.write_text(deck_text)
    try:
        res = parse_res(run_ngspice(deck, run_dir), deck)["sim"]
    except CharError as e:
        raise CharError(f"{cell} at {corner_name}: {e}") from None
    samples, _ = vsim.run_model(model, cell, lgc.inputs, lgc.out, walk, step, run_dir / "icarus",
                                SAMPLE_BEFORE_NS)
    fails, detail = judge(f"{cell} {corner_name}", walk, res, samples, vdd, frac, spec["tolerances"]["hold_state_ns"],
                          hold_steps(lgc, walk), lgc.out)
    # what the gate was judged on, so a reader of the product can judge it again
    detail.update(cell=cell, corner=corner_name, netlist=str(Path(netlist).resolve()), model=str(Path(model).resolve()),
                  liberty=str(Path(lib_path).resolve()), res=res, samples=list(samples), out=lgc.out, step_ns=step)
    return fails, detail


def product_json(run_dir, cell, corner_name):
    """build/simcheck/<cell>__<corner>.json: one run's walk, measured levels, model samples
    and verdict, written beside make's <cell>__<corner>.txt."""
    return Path(run_dir) / f"{cell}__{corner_name}.json"


def write_product(run_dir, cell, corner_name, fails, detail):
    path = product_json(run_dir, cell, corner_name)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"fails": fails, **detail}) + "\n")
    tmp.replace(path)
    return path


def judge(where, walk, res, samples, vdd, frac, hold_ns, holds=(), out="Y"):
    """The gate: every sampled netlist output (res[yK]) within frac*vdd of the model's
    level, and every hold window's min/max (res[loK], res[hiK]) within frac*vdd of its rail."""
    fails = []
    rows_out = []
    for k, vec in enumerate(walk):
        v = res[f"y{k}"]
        lvl = "1" if v >= (1 - frac) * vdd else "0" if v <= frac * vdd else "x"
        rows_out.append((k, vec, samples[k], v))
        if lvl != samples[k]:
            fails.append(f"{where} step {k} inputs={vec}: netlist {out}={v:.3f} V ({lvl}), model {out}={samples[k]}")
    held_rows = []
    for k in holds:
        lo, hi = res[f"lo{k}"], res[f"hi{k}"]
        held = samples[k]
        held_rows.append((k, walk[k], held, lo, hi))
        if held == "1" and lo < (1 - frac) * vdd:
            fails.append(f"{where} hold step {k} inputs={walk[k]}: {out} fell to {lo:.3f} V "
                         f"(< {(1 - frac) * vdd:.2f} V) within {hold_ns} ns")
        if held == "0" and hi > frac * vdd:
            fails.append(f"{where} hold step {k} inputs={walk[k]}: {out} rose to {hi:.3f} V "
                         f"(> {frac * vdd:.2f} V) within {hold_ns} ns")
        if held not in "01":
            fails.append(f"{where} hold step {k}: model {out} is {held}")
    return fails, {"walk": walk, "rows": rows_out, "hold_steps": list(holds), "holds": held_rows, "vdd": vdd}


def cut_keeper(netlist_text, cell, out="Y"):
    """Copy of a netlist with the keeper's feedback cut: every transistor whose gate
    is on the output net (through any resistor of an R+C extraction) gets its gate on a
    new node tied to VGND through 1 Gohm (MNY off, MPY on).  Raises if none found."""
    text = re.sub(r"\n\+", " ", netlist_text)
    lines = text.splitlines()
    start = end = None
    for i, l in enumerate(lines):
        tok = l.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            start = i
        elif start is not None and tok and tok[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise CharError(f"netlist has no .subckt {cell} ... .ends")
    body = lines[start + 1:end]
    # nets joined by resistors form one electrical node
    group = {out}
    changed = True
    while changed:
        changed = False
        for l in body:
            tok = l.split()
            if tok and tok[0][0] in "Rr" and len(tok) >= 3:
                a, b = tok[1], tok[2]
                if (a in group) != (b in group):
                    group |= {a, b}
                    changed = True
    cut = 0
    for i, l in enumerate(body):
        tok = l.split()
        if tok and tok[0][0] in "XxMm" and len(tok) >= 6 and "fet" in tok[5]:
            if tok[2] in group:
                tok[2] = "ycut_keeper"
                body[i] = " ".join(tok)
                cut += 1
    if cut == 0:
        raise CharError(f"cut_keeper: no transistor gate on the {out} net of {cell}")
    body.append("Rcut_keeper ycut_keeper VGND 1e9")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", cut


def check_all(cells=None, source="ext", corners=None, run_dir=ROOT / "build" / "simcheck", model=MODEL,
              lib_path=LIB_TT, spec=None, n_jobs=None, netlists=None):
    """[(cell, corner, fails, detail)] of every logic cell (or `cells`) at every corner,
    the runs side by side."""
    spec = spec or load_spec()
    lib_cells = library()

    def one(n, c):
        net = (netlists or {}).get(n) or netlist_of(lib_cells[n], source)
        fails, detail = check_corner(n, net, c, Path(run_dir) / f"{n}__{c}", model, lib_path, spec)
        return n, c, fails, detail

    return each_cell_corner(one, cells, corners, n_jobs, spec)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", action="append", help="cell of cells/topologies.yaml (default: every logic cell)")
    ap.add_argument("--source", default="ext", choices=("ext", "cdl"))
    ap.add_argument("--model", default=str(MODEL))
    ap.add_argument("--liberty", default=str(LIB_TT), help="Liberty file whose function/statetable gives the walk")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--run-dir", default=str(ROOT / "build" / "simcheck"))
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    all_fails = []
    try:
        for n, c, fails, detail in check_all(a.cell, a.source, a.corner, a.run_dir, a.model, a.liberty,
                                             n_jobs=a.jobs):
            vdd = detail["vdd"]
            worst = max((((vdd - lo) if held == "1" else hi) / vdd for _, _, held, lo, hi in detail["holds"]),
                        default=None)
            print(f"{n} {c}: {len(detail['walk'])} steps, {len(detail['hold_steps'])} hold windows"
                  + (f", worst hold excursion {worst * 100:.3f} % of VDD" if worst is not None else "")
                  + f", {'PASS' if not fails else 'FAIL'}")
            write_product(a.run_dir, n, c, fails, detail)
            all_fails += fails
    except CharError as e:
        print(f"simcheck: {e}", file=sys.stderr)
        return 1
    for f in all_fails:
        print("  " + f)
    return 1 if all_fails else 0


if __name__ == "__main__":
    sys.exit(main())
