"""The routed ring's timing from the Liberty: OpenSTA's stage
delays and SDF, the ring in Icarus with that SDF, and the cycle time the stage delays
predict.

OpenSTA (block/ringsim/sta.tcl in openroad: the routed block's .odb, the corner's Liberty
and the corner's SPEF from OpenRCX) breaks the ring's loop: it disables one arc per
loop (report_disabled_edges, "loop").  Such an arc's delay is still calculated by
report_dcalc, but write_sdf writes 0 for it, and its output slew is missing downstream
(a pin whose one arc of an edge is the disabled one has no slew of that edge).  So:

  passes   PASSES runs of OpenSTA (a fixed count).  Each prints report_dcalc of every cell
           arc of the ring and report_edges of every wire; after each, the pins of each
           net driven through a loop-disabled arc get set_assigned_transition = the
           largest output slew (OpenSTA's driver waveform slew) that report_dcalc gives
           over every arc of that output and edge, for the next pass.
  SDF      write_sdf of the last pass, the loop-disabled arcs' IOPATHs replaced by their
           report_dcalc delays, the header's min::max triples given their typ (Icarus
           reads typ).
  delays   {arc: delay}: report_dcalc per cell arc (input edge -> output edge) and
           report_edges per wire (driver pin -> load pin), the last pass: the input of
           the formula.

The formula: the ring's event graph (block/ringsim/graph.py: each transition of a gate's
output caused by the input transitions it needs, from the netlist's logic) with arc
delay = the wire delay from the cause's driver to the gate's pin + the gate's cell
delay from that pin and edge to the output edge; the cycle time is the largest ratio
(sum of the arc delays) / (tokens) over the graph's simple cycles, its critical cycle
reported.

Icarus: the routed netlist (OpenROAD's write_verilog), lib/verilog/yarcs.v (iverilog
-gspecify -ginterconnect), $sdf_annotate of that SDF.  Icarus starts every net at x and
a C-element ring never leaves x by itself, so the testbench forces, for FORCE_NS with start
low, each sequential cell's input ports (ports only: -ginterconnect keeps them apart
from the nets) to a vector that sets its output to the held state's level, then
releases them; after hold_ns every net must sit at the held state; then start rises.
Cycle time: as in ngspice, the mean period of the observed net over `cycles` whole
cycles after `skip_cycles`.
"""
import json
import os
import re
import subprocess
from pathlib import Path

from block.ringsim import graph as ring_graph
from char.common import COMMITTED_LIB, ROOT, CharError, need_tool, rel

STA_TCL = Path(__file__).resolve().parent / "sta.tcl"
PASSES = 3
# Icarus: the held state is forced on the sequential cells' inputs this long, far more than
# any stage's delay (a factor 2 planted in one included), before it is released
FORCE_NS = 5.0
RF = {"^": "rise", "v": "fall"}
TB = """`timescale 1ns / 1ps
// yarcs ring in Icarus with OpenSTA's SDF (block/ringsim/timing.py); do not edit
module tb;
  reg {start};
  wire {outs};
  {module} dut ({conns});
{monitors}
  initial begin
    $sdf_annotate("{sdf}", dut);
    {start} = 1'b0;
{forces}
    #{force_ns:g};
{releases}
    #{hold_ns:g};
{checks}
    {start} = 1'b1;
    #{run_ns:g};
    $finish;
  end
endmodule
"""


# ---------------------------------------------------------------- OpenSTA
def pin(inst, p):
    return f"{inst}/{p}"


def loads(ring):
    """[(driver pin, load pin)] of every wire from a gate's output to a gate's input."""
    out = []
    for g in ring.gates:
        for p, n in ring.pins[g.inst].items():
            if p in g.lg.inputs:
                d = ring.driver(n)
                if d is not None:
                    out.append((pin(d.inst, d.lg.out), pin(g.inst, p)))
    return out


def queries(ring):
    """Tcl printing every cell arc's report_dcalc, every wire's report_edges."""
    lines = []
    for g in ring.gates:
        for p in g.lg.inputs:
            lines += [f'puts "## ARC {g.inst} {p} {g.lg.out}"',
                      f"report_dcalc -from {pin(g.inst, p)} -to {pin(g.inst, g.lg.out)} -max -digits 6"]
    for d, l in loads(ring):
        lines += [f'puts "## WIRE {d} {l}"', f"report_edges -from {d} -to {l} -digits 6"]
    return "\n".join(lines) + "\n"


def parse_sta(text, where):
    """{loop: [(inst, from, to)], arcs: {(inst, pin, in_rf, out_rf): {delay, slew}},
    wires: {(driver, load, rf): delay}} from one pass's output."""
    if "## DONE" not in text:
        raise CharError(f"{where}: OpenSTA did not finish (no '## DONE'); see the log")
    sections = re.split(r"^## ", text, flags=re.M)
    res = {"loop": [], "arcs": {}, "wires": {}}
    for sec in sections:
        head, _, body = sec.partition("\n")
        tok = head.split()
        if not tok:
            continue
        if tok[0] == "DISABLED":
            for line in body.splitlines():
                f = line.split()
                if len(f) == 4 and f[3] == "loop":
                    res["loop"].append(tuple(f[:3]))
        elif tok[0] == "ARC":
            inst, p, out = tok[1:4]
            blocks = re.split(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$", body, flags=re.M)
            for k in range(1, len(blocks) - 4, 5):
                a, ia, y, oa, blk = blocks[k:k + 5]
                d = re.search(r"^Delay = (\S+)", blk, re.M)
                s = re.search(r"^Driver waveform slew = (\S+)", blk, re.M) or re.search(r"^Slew = (\S+)", blk, re.M)
                if not d or not s or a != p or y != out:
                    raise CharError(f"{where}: report_dcalc of {inst} {p} -> {out}: cannot read {a} {ia} -> {y} {oa}")
                res["arcs"][(inst, p, RF[ia], RF[oa])] = {"delay": float(d.group(1)), "slew": float(s.group(1))}
            if not any(k[:2] == (inst, p) for k in res["arcs"]):
                raise CharError(f"{where}: report_dcalc printed no arc {inst} {p} -> {out}")
        elif tok[0] == "WIRE":
            d, l = tok[1:3]
            for m in re.finditer(r"^\s+([\^v]) -> ([\^v]) (\S+):(\S+)\s*$", body, re.M):
                res["wires"][(d, l, RF[m.group(1)])] = float(m.group(4))
            if not any(k[:2] == (d, l) for k in res["wires"]):
                raise CharError(f"{where}: report_edges printed no wire {d} -> {l}")
    return res


def assignments(ring, res):
    """set_assigned_transition Tcl for the pins of each net a loop-disabled arc drives:
    per edge the largest output slew over every arc of that output (report_dcalc)."""
    lines = []
    for inst, frm, to in res["loop"]:
        g = next((g for g in ring.gates if g.inst == inst), None)
        if g is None:
            raise CharError(f"OpenSTA disabled {inst} {frm} -> {to}: no gate {inst} in {rel(ring.path)}")
        net = ring.pins[inst][to]
        pins = [pin(inst, to)] + [l for d, l in loads(ring) if d == pin(inst, to)]
        ports = [net] if net in ring.outputs else []
        for rf in ("rise", "fall"):
            slews = [v["slew"] for (i, p, _, o), v in res["arcs"].items() if i == inst and o == rf]
            if slews:
                objs = f"[get_pins {{{' '.join(pins)}}}]" + (f" [get_ports {{{' '.join(ports)}}}]" if ports else "")
                lines.append(f"set_assigned_transition -{rf} {max(slews):.6f} {objs}")
    return "\n".join(lines) + "\n"


def sta_env(corner, lib, design, spef=None, load_pf=0.0):
    """(tool, environment) of block/ringsim/sta.tcl: openroad on the routed block's .odb,
    or sta on a netlist alone.  design: {"db": .odb} or {"verilog": path, "top": module};
    lib: one Liberty, or a list for a netlist alone."""
    libs = [Path(x) for x in (lib if isinstance(lib, (list, tuple)) else [lib])]
    env = dict(os.environ, RING_LIB=" ".join(str(x) for x in libs), RING_LOAD_PF=f"{load_pf:g}")
    for k in ("RING_DB", "RING_VERILOG", "RING_TOP", "RING_SPEF", "RING_ASSIGN", "RING_SDF", "RING_QUERIES",
              "RING_PERIOD", "RING_TOGGLE"):
        env.pop(k, None)
    if "db" in design:
        tool = "openroad"
        env["RING_DB"] = str(design["db"])
    else:
        tool = "sta"
        env.update(RING_VERILOG=str(design["verilog"]), RING_TOP=design["top"])
    if spef:
        env["RING_SPEF"] = str(spef)
    for f in libs + ([Path(spef)] if spef else []) + [Path(v) for k, v in design.items() if k != "top"]:
        if not f.exists():
            raise CharError(f"{rel(f)}: missing (OpenSTA input of the ring at {corner})")
    return tool, env


def sta_run(tool, env, out_dir, log_name, corner):
    """One run of block/ringsim/sta.tcl; its output (also in out_dir/log_name)."""
    need_tool(tool)
    cmd = ["openroad", "-no_init", "-no_splash", "-exit", str(STA_TCL)] if tool == "openroad" else \
        ["sta", "-no_init", "-no_splash", "-exit", str(STA_TCL)]
    log = Path(out_dir) / log_name
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env, cwd=out_dir)
    log.write_text(r.stdout)
    errs = [l for l in r.stdout.splitlines() if re.match(r"\[?(ERROR|Error)", l.strip())]
    if r.returncode != 0 or errs or "## DONE" not in r.stdout:
        raise CharError(f"{rel(log)}: OpenSTA failed at {corner} (rc={r.returncode}): {'; '.join(errs[:3])}")
    return r.stdout


def run_sta(ring, corner, lib, out_dir, design, spef=None, load_pf=0.0, passes=PASSES):
    """PASSES OpenSTA runs at one corner in out_dir; returns (delays, raw SDF path)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "queries.tcl").write_text(queries(ring))
    tool, env = sta_env(corner, lib, design, spef, load_pf)
    env["RING_QUERIES"] = str(out_dir / "queries.tcl")
    sdf = out_dir / "ring.raw.sdf"
    res, history = None, []
    for k in range(passes):
        e = dict(env)
        if res is not None:
            (out_dir / "assign.tcl").write_text(assignments(ring, res))
            e["RING_ASSIGN"] = str(out_dir / "assign.tcl")
        if k == passes - 1:
            e["RING_SDF"] = str(sdf)
        new = parse_sta(sta_run(tool, e, out_dir, f"sta_pass{k}.log", corner), rel(out_dir / f"sta_pass{k}.log"))
        if res is not None:
            history.append(max([abs(v["delay"] - res["arcs"][a]["delay"]) for a, v in new["arcs"].items()
                                if a in res["arcs"]] or [0.0]))
        res = new
    delays = {"corner": corner, "lib": [rel(x) for x in (lib if isinstance(lib, (list, tuple)) else [lib])],
              "spef": rel(spef) if spef else None, "passes": passes,
              "last_pass_change_ns": history[-1] if history else None,
              "loop_disabled": [list(x) for x in res["loop"]],
              "arcs": [{"inst": i, "pin": p, "in": ri, "out": ro, "delay_ns": v["delay"], "slew_ns": v["slew"]}
                       for (i, p, ri, ro), v in sorted(res["arcs"].items())],
              "wires": [{"from": d, "to": l, "edge": rf, "delay_ns": v}
                        for (d, l, rf), v in sorted(res["wires"].items())]}
    if (out_dir / "assign.tcl").exists():
        delays["assigned_transitions"] = (out_dir / "assign.tcl").read_text().splitlines()
    return delays, sdf


def power(corner, lib, out_dir, design, period_ns, toggle, spef=None, load_pf=0.0, assign=None):
    """OpenSTA's energy per cycle (pJ) of the ring: report_power with every pin of the
    `toggle` nets at 2 transitions per cycle of period_ns (internal and switching power
    from the Liberty and the parasitics), times the period; its parts too."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tool, env = sta_env(corner, lib, design, spef, load_pf)
    env.update(RING_PERIOD=f"{period_ns:.6f}", RING_TOGGLE=" ".join(toggle))
    if assign:
        env["RING_ASSIGN"] = str(assign)
    text = sta_run(tool, env, out_dir, "power.log", corner)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text.split("## POWER", 1)[-1], re.M)
    if not m:
        raise CharError(f"{rel(out_dir / 'power.log')}: no Total line in report_power")
    w = [float(x) for x in m.groups()]
    return {"energy_per_cycle_pj": w[3] * period_ns * 1e3, "internal_pj": w[0] * period_ns * 1e3,
            "switching_pj": w[1] * period_ns * 1e3, "leakage_pj": w[2] * period_ns * 1e3,
            "period_ns": period_ns, "toggling_nets": list(toggle)}


def toggling(arcs):
    """The nets that rise and fall in the running ring (from its event graph)."""
    return sorted({a.dst[0] for a in arcs} | {a.src[0] for a in arcs})


# ---------------------------------------------------------------- SDF
def _triple(x):
    return f"({x:.6f}:{x:.6f}:{x:.6f})"


def fill_sdf(text, delays):
    """The SDF with each loop-disabled arc's IOPATH given its report_dcalc delays (rise,
    fall: by the output's edge) and the header's min::max triples their typ."""
    text = re.sub(r"^(\s*\((?:VOLTAGE|TEMPERATURE) )([-\d.]+)::([-\d.]+)\)", r"\1\2:\3:\3)", text, flags=re.M)
    text = re.sub(r'^(\s*\(PROCESS )"([-\d.]+)::([-\d.]+)"\)', r'\1"\2:\3:\3")', text, flags=re.M)
    by = {(a["inst"], a["pin"], a["out"]): a["delay_ns"] for a in delays["arcs"]}
    for inst, frm, to in delays["loop_disabled"]:
        m = re.search(rf"\(INSTANCE {re.escape(inst)}\)(.*?)\n \)\n", text, re.S)
        if not m:
            raise CharError(f"SDF: no CELL of instance {inst} (its arc {frm} -> {to} is the loop break)")
        vals = [by.get((inst, frm, rf)) for rf in ("rise", "fall")]
        new = " ".join(_triple(v) if v is not None else "()" for v in vals)
        cell, n = re.subn(rf"\(IOPATH {re.escape(frm)} {re.escape(to)} [^\n]*\)\)",
                          f"(IOPATH {frm} {to} {new})", m.group(1))
        if n != 1:
            raise CharError(f"SDF: instance {inst} has {n} IOPATH {frm} {to} (the loop break), not one")
        text = text[:m.start(1)] + cell + text[m.end(1):]
    return text


def scale_sdf_instance(text, inst, factor):
    """The SDF with every IOPATH delay of one instance multiplied by factor (a planted error)."""
    m = re.search(rf"\(INSTANCE {re.escape(inst)}\)(.*?)\n \)\n", text, re.S)
    if not m:
        raise CharError(f"SDF: no CELL of instance {inst}")

    def scale(t):
        return "(" + ":".join(f"{float(v) * factor:.6f}" if v else "" for v in t.group(1).split(":")) + ")"

    cell = re.sub(r"(\(IOPATH \S+ \S+ )(.*)\)", lambda io: io.group(1) + re.sub(r"\(([-\d.:]+)\)", scale, io.group(2)) + ")",
                  m.group(1))
    return text[:m.start(1)] + cell + text[m.end(1):]


# ---------------------------------------------------------------- the formula
def arc_delay_fn(ring, delays):
    """delay(Arc) = wire delay (cause's driver -> the gate's pin) + cell delay (pin, edges)."""
    cell = {(a["inst"], a["pin"], a["in"], a["out"]): a["delay_ns"] for a in delays["arcs"]}
    wire = {(w["from"], w["to"], w["edge"]): w["delay_ns"] for w in delays["wires"]}

    def delay(arc):
        rf_in, rf_out = ring_graph.EDGE[arc.src[1]], ring_graph.EDGE[arc.dst[1]]
        d = ring.driver(arc.src[0])
        key = (arc.inst, arc.pin, rf_in, rf_out)
        if key not in cell:
            raise CharError(f"OpenSTA gave no delay for {arc.inst} {arc.pin} {rf_in} -> {rf_out} "
                            f"({ring_graph.label(arc.src)} -> {ring_graph.label(arc.dst)})")
        w = wire.get((pin(d.inst, d.lg.out), pin(arc.inst, arc.pin), rf_in), 0.0) if d else 0.0
        return cell[key] + w
    return delay


def formula(ring, held, start, delays, cycles=4):
    """(cycle time ns, record) of the ring from the stage delays (module text)."""
    arcs = ring_graph.event_graph(ring, held, {start: 1}, cycles=cycles)
    delay = arc_delay_fn(ring, delays)
    t, crit, dsum, toks = ring_graph.cycle_time(arcs, delay)
    return t, {"cycle_ns": t, "tokens": toks, "delay_sum_ns": dsum, "toggling": toggling(arcs),
               "critical_cycle": [{"from": ring_graph.label(a.src), "to": ring_graph.label(a.dst),
                                   "via": f"{a.inst}/{a.pin}", "delay_ns": delay(a)} for a in crit]}


def scale_delays(delays, inst, factor):
    """The stage-delay table with every cell arc of one instance multiplied by factor."""
    out = json.loads(json.dumps(delays))
    hit = 0
    for a in out["arcs"]:
        if a["inst"] == inst:
            a["delay_ns"] *= factor
            hit += 1
    if not hit:
        raise CharError(f"no arc of instance {inst} in the stage-delay table")
    return out


# ---------------------------------------------------------------- stage delays and agreement
def agrees(x, ref, rel_tol):
    """x within rel_tol of ref (both sides)."""
    return abs(x / ref - 1.0) <= rel_tol


def interval_ns(edges, src, dst):
    """Mean over the dst transitions of {net: {"rise": [ns], "fall": [ns]}} of the time
    from the latest src transition before each (events 'c1+', 'n3-'); None when none pairs."""
    def times(label):
        return edges.get(label[:-1], {}).get("rise" if label[-1] == "+" else "fall", [])
    gaps = []
    for tb in times(dst):
        before = [x for x in times(src) if x <= tb]
        if before:
            gaps.append(tb - before[-1])
    return sum(gaps) / len(gaps) if gaps else None


def stage_delays(edges, critical_cycle):
    """{instance: the sum over its arcs on the critical cycle of the intervals the edges
    show}: each stage's share of the cycle time, measured on a waveform."""
    out = {}
    for a in critical_cycle:
        d = interval_ns(edges, a["from"], a["to"])
        if d is None:
            raise CharError(f"no {a['from']} before a {a['to']} in the waveform's edges")
        inst = a["via"].split("/")[0]
        out[inst] = out.get(inst, 0.0) + d
    return out


def formula_stages(critical_cycle, delay=None):
    """{instance: the sum of its arcs' delays on the critical cycle} (delay(arc record) or
    the record's own delay_ns)."""
    out = {}
    for a in critical_cycle:
        inst = a["via"].split("/")[0]
        out[inst] = out.get(inst, 0.0) + (delay(a) if delay else a["delay_ns"])
    return out


# ---------------------------------------------------------------- Icarus
def setting_vector(g, level):
    """Input levels (lg.inputs order) that set g's output to level whatever its state."""
    import itertools
    for vec in itertools.product((0, 1), repeat=len(g.lg.inputs)):
        if g.lg.determined(vec) == level:
            return vec
    raise CharError(f"{g.inst} ({g.cell}): no input vector sets its output to {level}")


def testbench(ring, sdf, start, obs, held, hold_ns, run_ns):
    seq = [g for g in ring.gates if g.lg.kind == "seq"]
    forces, releases = [], []
    for g in seq:
        for p, v in zip(g.lg.inputs, setting_vector(g, held[g.out])):
            forces.append(f"    force dut.{g.inst}.{p} = 1'b{v};")
            releases.append(f"    release dut.{g.inst}.{p};")
    nets = [n for n in ring.nets() if n != start]
    checks = [f'    $display("HELD {n} %b", dut.{n});' for n in nets]
    monitors = [f'  always @(dut.{n}) $display("CHG {n} %0d %b", $rtoi($realtime * 1000.0 + 0.5), dut.{n});'
                for n in nets]
    others = [p for p in ring.inputs if p != start]
    if others:
        raise CharError(f"{rel(ring.path)}: inputs {others} besides {start}: the testbench drives start only")
    if obs not in nets:
        raise CharError(f"{rel(ring.path)}: no net {obs} to observe")
    return TB.format(start=start, outs=", ".join(ring.outputs), module=ring.module, monitors="\n".join(monitors),
                     conns=", ".join(f".{p}({p})" for p in [start] + ring.outputs), sdf=Path(sdf).name,
                     forces="\n".join(forces), releases="\n".join(releases), force_ns=FORCE_NS, hold_ns=hold_ns,
                     checks="\n".join(checks), run_ns=run_ns)


def run_icarus(ring, netlist, sdf_text, run_dir, start, obs, held, hold_ns, run_ns):
    """(changes {net: [(ps, level)]} of every net after start rises, held {net: level}
    read after the hold) of the ring in Icarus with the SDF."""
    need_tool("iverilog")
    need_tool("vvp")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "ring.sdf").write_text(sdf_text)
    tb = run_dir / "tb.v"
    tb.write_text(testbench(ring, run_dir / "ring.sdf", start, obs, held, hold_ns, run_ns))
    exe = run_dir / "tb.vvp"
    model = ROOT / "lib" / "verilog" / "yarcs.v"
    r = subprocess.run(["iverilog", "-gspecify", "-ginterconnect", "-o", str(exe), str(model),
                        str(Path(netlist).resolve()), str(tb)], capture_output=True, text=True)
    if r.returncode != 0:
        raise CharError(f"{rel(tb)}: iverilog failed: {r.stderr.strip()[:500]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.log").write_text(r.stdout + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"SDF (ERROR|WARNING)|^Error", l)]
    if r.returncode != 0 or bad:
        raise CharError(f"{rel(run_dir / 'vvp.log')}: vvp failed or the SDF did not annotate: {'; '.join(bad[:3])}")
    t_start = int(round((FORCE_NS + hold_ns) * 1000))
    changes, held_seen = {}, {}
    for line in r.stdout.splitlines():
        m = re.match(r"CHG (\S+) (\d+) (\S)", line)
        if m and int(m.group(2)) > t_start:
            changes.setdefault(m.group(1), []).append((int(m.group(2)), m.group(3)))
        m = re.match(r"HELD (\S+) (\S)", line)
        if m:
            held_seen[m.group(1)] = m.group(2)
    return changes, held_seen


def period_from_changes(changes, skip, cycles, where):
    """Mean period (ns) of the rising changes: (t[skip + cycles] - t[skip]) / cycles."""
    rises = [t for t, v in changes if v == "1"]
    if len(rises) < skip + cycles + 1:
        raise CharError(f"{where}: {len(rises)} rising edges after start, {skip + cycles + 1} needed "
                        f"(skip {skip}, then {cycles} whole cycles): the ring does not oscillate")
    return (rises[skip + cycles] - rises[skip]) / cycles / 1000.0


# ---------------------------------------------------------------- per corner, and the CLI
def our_lib(corner_name, spec=None):
    from char.common import lib_name
    p = COMMITTED_LIB / f"{lib_name(corner_name, spec)}.lib"
    if not p.exists():
        raise CharError(f"{rel(p)}: the Liberty of {corner_name} missing")
    return p


def corner_timing(ring, netlist, held, s, corner_name, out_dir, design, spef=None, spec=None, icarus=True):
    """The ring's Liberty-side figures at one corner: OpenSTA's stage delays (written to
    out_dir/delays.json) and SDF (out_dir/ring.sdf), the formula's cycle time, the Icarus
    cycle time, OpenSTA's energy per cycle."""
    from char.common import load_spec
    spec = spec or load_spec()
    out_dir = Path(out_dir)
    load_pf = float(spec["block_sdc"]["output_load_pf"])
    lib = our_lib(corner_name, spec)
    delays, raw = run_sta(ring, corner_name, lib, out_dir, design, spef, load_pf)
    (out_dir / "delays.json").write_text(json.dumps(delays, indent=1, sort_keys=True) + "\n")
    t_f, rec = formula(ring, held, s["start"], delays)
    res = {"formula_cycle_ns": t_f, "formula": rec, "formula_stages_ns": formula_stages(rec["critical_cycle"]),
           "delays": rel(out_dir / "delays.json"),
           "loop_disabled": delays["loop_disabled"], "last_pass_change_ns": delays["last_pass_change_ns"]}
    if icarus:
        sdf = fill_sdf(Path(raw).read_text(), delays)
        (out_dir / "ring.sdf").write_text(sdf)
        b = s["bench"]
        changes, seen = run_icarus(ring, netlist, sdf, out_dir / "icarus", s["start"], s["observe"], held,
                                   b["hold_ns"], b["run_ns"])
        wrong = {n: v for n, v in seen.items() if v != str(held[n])}
        if wrong:
            raise CharError(f"{rel(out_dir / 'icarus')}: after the hold the nets {wrong} differ from the held state")
        obs = changes.get(s["observe"], [])
        t_ic = period_from_changes(obs, int(b["skip_cycles"]), int(b["cycles"]), rel(out_dir / "icarus"))
        rises = [t for t, v in obs if v == "1"]
        lo = (rises[int(b["skip_cycles"])] / 1000.0) - t_ic
        hi = rises[int(b["skip_cycles"]) + int(b["cycles"])] / 1000.0 + t_ic
        res.update(sdf=rel(out_dir / "ring.sdf"), icarus_cycle_ns=t_ic, icarus_rises=len(rises),
                   icarus_window_ns=[lo, hi],
                   icarus_edges_ns={n: {"rise": [t / 1000.0 for t, v in ch if v == "1" and lo <= t / 1000.0 <= hi],
                                        "fall": [t / 1000.0 for t, v in ch if v == "0" and lo <= t / 1000.0 <= hi]}
                                    for n, ch in sorted(changes.items())})
        res["icarus_stages_ns"] = stage_delays(res["icarus_edges_ns"], rec["critical_cycle"])
    assign = out_dir / "assign.tcl"
    res["sta_energy"] = power(corner_name, lib, out_dir / "power", design, t_f, rec["toggling"], spef, load_pf,
                              assign if assign.exists() else None)
    return res


def routed_timing(verilog, odb, spef_pattern, s=None, spec=None, out_root=None):
    """corner_timing of the routed ring at every corner of ring_sim (runs in
    build/<block>/sim/sta_<corner>)."""
    from block.ringsim import sim as ring_sim
    from char.common import load_spec
    spec = spec or load_spec()
    s = s or ring_sim.settings(spec)
    out_root = out_root or ring_sim.products_dir(s) / "sim"
    ring = ring_graph.read_ring(verilog)
    held = ring_graph.held_state(ring, {s["start"]: 0})
    out = {"verilog": rel(verilog), "odb": rel(odb), "timing_corners": s["timing_corners"],
           "formula": FORMULA, "held_state": held, "corners": {}}
    for c in s["corners"]:
        spef = Path(str(spef_pattern).replace("{corner}", c))
        out["corners"][c] = corner_timing(ring, verilog, held, s, c, Path(out_root) / f"sta_{c}", {"db": odb},
                                          spef, spec)
    return out


FORMULA = ("T = max over the simple cycles C of the ring's event graph of sum_{a in C} d(a) / tokens(C); "
           "d(a) of an arc (a transition of net x causing one of gate g's output) = OpenSTA's wire delay "
           "from x's driver to g's pin + OpenSTA's cell delay of g from that pin and edge to the output edge "
           "(report_dcalc, report_edges; Liberty and the corner's SPEF)")


def report_notes(t):
    """Notes under the report's ring table: the formula and its critical cycle."""
    cors = list(t["corners"])
    c0 = t["corners"][cors[0]]
    crit = c0["formula"]["critical_cycle"]
    path = " -> ".join([crit[0]["from"]] + [a["to"] for a in crit])
    out = [f"- Formula: {t['formula']}. The critical cycle ({c0['formula']['tokens']} token) at every corner: "
           f"{path} ({len(crit)} arcs).",
           "- Icarus: the routed netlist with lib/verilog/yarcs.v and OpenSTA's SDF (iverilog -gspecify "
           "-ginterconnect); its C-elements start at x, so each sequential cell's input ports are forced for "
           f"{FORCE_NS:g} ns to set the held state, then released; every net must then sit at the held state.",
           "- OpenSTA breaks the ring's loops at " + ", ".join(f"{i} {a}->{b}" for i, a, b in c0["loop_disabled"])
           + ": write_sdf gives those arcs 0, so their IOPATHs carry report_dcalc's delay, and the slews they "
           "would give are assigned to their nets' pins (set_assigned_transition, "
           f"{PASSES} passes).",
           f"- Gate: Icarus and the formula within the tolerance of the extracted ngspice cycle time at "
           f"{', '.join(t['timing_corners'])}."]
    return out


def main(argv=None):
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--verilog", help="the routed netlist (write_verilog); default the block's")
    ap.add_argument("--odb")
    ap.add_argument("--spef", help="the SPEF path with {corner} in it")
    ap.add_argument("--out", help="default build/<block>/timing.json")
    a = ap.parse_args(argv)
    from block.ringsim import sim as ring_sim
    from char.characterize import write_json
    try:
        s = ring_sim.settings()
        r = s["routed"]
        print(write_json(routed_timing(Path(a.verilog or r["verilog"]), Path(a.odb or r["odb"]),
                                       a.spef or str(r["spef"]), s), a.out or ring_sim.products_dir(s) / "timing.json"))
    except CharError as e:
        print(f"block.ringsim.timing: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
