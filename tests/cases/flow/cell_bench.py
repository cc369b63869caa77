"""A small ngspice bench of an extracted cell (R+C netlist), read from the cell's entry:

  comb  every input vector, stepped one input at a time (Gray order, there and back);
        each output must settle to its `function`
  seq   a walk over the statetable that starts from a vector setting the state and visits
        every (state, input vector) pair it can reach by one-input steps; each output must
        settle to its node's next state (holding where the table holds)
  tie   the output at its rail with the inputs it has (none)
Each phase lasts PHASE_NS; the output is read 1 ns before the phase ends and must lie
within spec.yaml's hold_state_rail_frac of its rail.  Used by the extraction test and by
the damage tests (a cut wire must make it fail)."""
import re
import subprocess
from collections import deque
from pathlib import Path

from char.common import model_lib
from char.logic import Logic
from flow import common
from flow.lvs import read_subckt

PHASE_NS = 20.0
EDGE_NS = 0.2
LOAD_F = "10f"


def _gray(n):
    return [i ^ (i >> 1) for i in range(2 ** n)]


def comb_sequence(cell):
    """[(input vector, {output: expected})] over every input vector (Gray order, there and back)."""
    lg = Logic(cell)
    ins = lg.inputs
    order = _gray(len(ins))
    order = order + order[::-1][1:] if len(ins) else [0]
    out = []
    for code in order:
        vec = tuple((code >> (len(ins) - 1 - i)) & 1 for i in range(len(ins)))
        out.append((dict(zip(ins, vec)), {lg.out: lg.next(vec, 0)}))
    return out


def seq_sequence(cell):
    """Walk of one-input steps over the statetable from the first vector that sets the state,
    to the nearest state not yet seen by a shortest path each time, until every reachable
    (input vector, state) is visited."""
    lg = Logic(cell)
    states = set(lg.states())
    cur = lg.start()
    walk, seen = [cur], {cur}
    while len(seen) < len(states):
        prev, todo, goal = {cur: None}, deque([cur]), None
        while todo and goal is None:
            s = todo.popleft()
            for t in lg.succ(s):
                if t in prev:
                    continue
                prev[t] = s
                if t not in seen:
                    goal = t
                    break
                todo.append(t)
        if goal is None:
            break
        path, t = [], goal
        while prev[t] is not None:
            path.append(t)
            t = prev[t]
        for t in reversed(path):
            walk.append(t)
            seen.add(t)
        cur = walk[-1]
    return [(dict(zip(lg.inputs, vec)), {lg.out: q}) for vec, q in walk]


def sequence(cell):
    if cell.char_kind == "comb":
        return comb_sequence(cell)
    if cell.char_kind == "seq":
        return seq_sequence(cell)
    if cell.char_kind == "tie":
        return [({}, {o: int(v) for o, v in cell.tie.items()})] * 2
    raise ValueError(f"{cell.name}: kind {cell.kind} has no logic to simulate")


def _pwl(bits, vdd):
    pts = [f"0 {bits[0] * vdd}"]
    for i in range(1, len(bits)):
        t = i * PHASE_NS
        pts.append(f"{t}n {bits[i - 1] * vdd}")
        pts.append(f"{t + EDGE_NS}n {bits[i] * vdd}")
    return "PWL(" + " ".join(pts) + ")"


def run(rc_spice, cell, workdir, corner="tt_025C_3v30"):
    """Simulate the extracted `cell` (a cells.library.Cell) ->
    ([(phase, output, expected 0|1, measured volts)], vdd, rail fraction)."""
    spec = common.load_spec()
    c = spec["corners"][corner]
    vdd, frac = c["vdd"], spec["tolerances"]["hold_state_rail_frac"]
    lib = model_lib()
    ngspice = common.tool("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    seq = sequence(cell)
    ports, _ = read_subckt(rc_spice, cell.name)
    conn = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    conn.update({p: f"in_{p.lower()}" for p in cell.inputs})
    conn.update({p: f"out_{p.lower()}" for p in cell.outputs})
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{rc_spice}: ports {missing} are not pins of {cell.name}")
    srcs = "\n".join(f"V{p} {conn[p]} 0 {_pwl([s[0][p] for s in seq], vdd)}" for p in cell.inputs)
    loads = "\n".join(f"C{p} {conn[p]} 0 {LOAD_F}" for p in cell.outputs)
    meas, echo = [], []
    for i in range(len(seq)):
        for o in cell.outputs:
            meas.append(f"meas tran m{i}_{o} find v({conn[o]}) at={(i + 1) * PHASE_NS - 1}n")
            echo.append(f'echo "YARCS_OUT {i} {o} $&m{i}_{o}"')
    bench = f"""* yarcs: {cell.name} extracted-netlist logic table ({cell.char_kind})
.lib {lib} {c['models']}
.include {Path(rc_spice).resolve()}
.temp {c['temp_c']}
VDD vdd 0 {vdd}
{srcs}
X1 {' '.join(conn[p] for p in ports)} {cell.name}
{loads}
.tran 0.02n {len(seq) * PHASE_NS}n
.control
run
{chr(10).join(meas)}
{chr(10).join(echo)}
quit
.endc
.end
"""
    (workdir / "bench.sp").write_text(bench)
    proc = subprocess.run([ngspice, "-b", "bench.sp"], cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = proc.stdout.decode(errors="replace")
    (workdir / "bench.log").write_text(text)
    got = {(int(m.group(1)), m.group(2)): float(m.group(3))
           for m in re.finditer(r"YARCS_OUT (\d+) (\S+) ([-+0-9.eE]+)", text)}
    out = [(i, o, exp[o], got.get((i, o))) for i, (vec, exp) in enumerate(seq) for o in cell.outputs]
    return out, vdd, frac


def failures(result, vdd, frac):
    """Phases where an output is missing or not within frac*vdd of its expected rail."""
    return [f"phase {i} {o}={y} expected {e * vdd:.2f} V" for i, o, e, y in result
            if y is None or abs(y - e * vdd) > frac * vdd]
