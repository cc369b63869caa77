"""Write lib/verilog/yarcs.v from the Liberty file (tt corner by default).

usage: python -m char.verilog_model [--liberty lib/liberty/<library>__<tt corner>.lib] [--out lib/verilog/yarcs.v]

One module per cell of the Liberty file, in its order (the cell list's):
  sequential    a UDP generated from the Liberty statetable (every input/state
                combination in {0,1,x} whose next state is determined, x otherwise);
  combinational an assign of the Liberty `function`;
  both          specify delays = the Liberty cell_rise / cell_fall of each arc
                interpolated at the block SDC's input transition and output load
                (spec.yaml block_sdc), with the arc's sense: (A +=> Y) positive_unate,
                (A -=> Y) negative_unate;
  tie           assign of the constant;
  tap, fill     supply ports only.
Power pins of the logic cells appear with `define USE_POWER_PINS (as in the kit's
models).  A changed Liberty file therefore changes the model;
tests/test_verilog_model.py checks that the committed model equals a fresh one.
"""
import argparse
import itertools
import sys
from pathlib import Path

from char import liberty, logic, stimulus
from char.common import COMMITTED_LIB, ROOT, CharError, lib_name, library, load_spec, typical_corner

DEFAULT_LIB = COMMITTED_LIB / f"{lib_name(typical_corner())}.lib"
DEFAULT_OUT = ROOT / "lib" / "verilog" / "yarcs.v"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
PATH_OP = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def udp_name(cell):
    return f"{cell}_udp"


def udp_rows(lgc):
    """UDP table rows 'a b : q : q+' for every determined combination."""
    out = []
    for combo in itertools.product("01x", repeat=len(lgc.inputs) + 1):
        *ins, q = combo
        results = set()
        for res in itertools.product(*[("0", "1") if c == "x" else (c,) for c in combo]):
            *iv, qv = res
            results.add(lgc.next(tuple(int(v) for v in iv), int(qv)))
        if len(results) != 1:
            continue
        nxt = str(results.pop())
        out.append((ins, q, "-" if nxt == q else nxt))
    return out


def arc_delays(lib, cell, spec):
    """{(pin, 'rise'|'fall'): ns}, {pin: timing_sense} of a cell's arcs at the block SDC's
    input transition and load."""
    sdc = spec["block_sdc"]
    slew, load = sdc["input_transition_ns"], sdc["output_load_pf"]
    lgc = stimulus.LibLogic(lib, cell)
    d, senses = {}, {}
    for pin in lgc.inputs:
        try:
            g = liberty.timing_group(lib, cell, lgc.out, pin)
        except CharError:
            continue
        senses[pin] = g.attrs.get("timing_sense")
        for edge in ("rise", "fall"):
            if not g.find(f"cell_{edge}"):
                continue            # an input that moves the output one way only
            i1, i2, rows = liberty.arc_table(lib, cell, lgc.out, pin, f"cell_{edge}")
            v = liberty.bilinear(i1, i2, rows, slew, load)
            if v < 0:
                raise CharError(f"{cell} {pin}->{lgc.out} cell_{edge} at {slew} ns, {load} pF is {v:.4f} ns: "
                                f"a specify delay cannot be negative")
            d[(pin, edge)] = v
    # a path needs both delays: an output edge the input never causes (the plus input's
    # fall) takes the largest delay of that edge over the cell's arcs, so an input that
    # changes with the causing one never makes the edge earlier
    for pin in senses:
        for edge in ("rise", "fall"):
            if (pin, edge) not in d:
                other = [v for (p, e), v in d.items() if e == edge]
                if not other:
                    raise CharError(f"{cell}: no arc gives {lgc.out} a {edge} delay")
                d[(pin, edge)] = max(other)
    return d, senses, slew, load


def verilog_expr(function):
    """Liberty function (& | ! parentheses, 0/1) as a Verilog expression of 1-bit nets."""
    return function.replace("!", "~")


def _ports(inputs, out):
    return ", ".join(inputs + [out])


def _module_head(cell, inputs, out):
    return [f"module {cell} ({_ports(inputs, out)}",
            "`ifdef USE_POWER_PINS",
            f"  , {', '.join(SUPPLIES)}",
            "`endif",
            ");"] + ([f"  input {', '.join(inputs)};"] if inputs else []) + [
            f"  output {out};",
            "`ifdef USE_POWER_PINS",
            f"  inout {', '.join(SUPPLIES)};",
            "`endif"]


def _specify(lib, cell, lgc, spec):
    delays, senses, _, _ = arc_delays(lib, cell, spec)
    if not senses:
        return []
    L = ["  specify"]
    for pin in lgc.inputs:
        if pin in senses:
            op = PATH_OP.get(senses[pin])
            if op is None:
                raise CharError(f"{cell} {pin}->{lgc.out}: timing_sense {senses[pin]!r} unknown")
            L.append(f"    ({pin} {op} {lgc.out}) = ({delays[(pin, 'rise')]:.3f}, {delays[(pin, 'fall')]:.3f});")
    return L + ["  endspecify"]


def render(lib_path):
    spec = load_spec()
    lib = liberty.parse(Path(lib_path))
    sdc = spec["block_sdc"]
    cells = library()
    name = Path(lib_path).name
    L = [f"// yarcs Verilog models, written by char/verilog_model.py from {name}; do not edit.",
         "// One module per cell.  Sequential cells: a UDP built from the Liberty statetable;",
         "// combinational cells: an assign of the Liberty function; tie cells: the constant;",
         "// tap and fill cells: supply ports only.  Specify delays: Liberty cell_rise / cell_fall",
         f"// interpolated at input transition {sdc['input_transition_ns']:g} ns and load "
         f"{sdc['output_load_pf']:g} pF (spec.yaml block_sdc),",
         "// with the arc's timing_sense (+=> positive_unate, -=> negative_unate).",
         "// Power pins of the logic cells appear with `define USE_POWER_PINS (as in the kit's models).",
         "`timescale 1ns / 1ps"]
    for c in lib.find("cell"):
        cn = c.args[0]
        if cn not in cells:
            raise CharError(f"{lib_path}: cell {cn} is not in cells/topologies.yaml")
        kind = logic.Logic(cells[cn]).kind
        L.append("")
        if kind is None:
            L += [f"// {cn}: {cells[cn].kind} cell, supply ports only.", "`celldefine",
                  f"module {cn} ({', '.join(SUPPLIES)});", f"  inout {', '.join(SUPPLIES)};",
                  "endmodule", "`endcelldefine"]
            continue
        lgc = stimulus.LibLogic(lib, cn)
        if lgc.kind != kind:
            raise CharError(f"{lib_path}: cell {cn} is {lgc.kind} in the Liberty, {kind} in the cell list")
        if kind == "seq":
            u = udp_name(cn)
            ins = [p.lower() for p in lgc.inputs]
            L += [f"// {cn}: {lgc.out} = {lgc.node}, next {lgc.node} from the Liberty statetable "
                  f"(cells/topologies.yaml next_state: {cells[cn].statetable['next_state']}).",
                  f"primitive {u} ({lgc.out.lower()}, {', '.join(ins)});",
                  f"  output {lgc.out.lower()};",
                  f"  reg {lgc.out.lower()};",
                  f"  input {', '.join(ins)};",
                  "  table",
                  f"  // {' '.join(ins)} : {lgc.node.lower()} : {lgc.node.lower()}+"]
            L += [f"     {' '.join(i)} : {q} : {n};" for i, q, n in udp_rows(lgc)]
            L += ["  endtable", "endprimitive", "", "`celldefine"]
            L += _module_head(cn, lgc.inputs, lgc.out)
            L.append(f"  {u} u_{lgc.node.lower()} ({lgc.out}, {', '.join(lgc.inputs)});")
            L += _specify(lib, cn, lgc, spec)
        elif kind == "comb":
            L += [f"// {cn}: {lgc.out} = {lgc.function}", "`celldefine"]
            L += _module_head(cn, lgc.inputs, lgc.out)
            L.append(f"  assign {lgc.out} = {verilog_expr(lgc.function)};")
            L += _specify(lib, cn, lgc, spec)
        else:
            level = lgc.next((), 0)
            L += [f"// {cn}: tie-{'high' if level else 'low'}, {lgc.out} = {level}", "`celldefine"]
            L += _module_head(cn, [], lgc.out)
            L.append(f"  assign {lgc.out} = 1'b{level};")
        L += ["endmodule", "`endcelldefine"]
    return "\n".join(L) + "\n"


def write(lib_path=DEFAULT_LIB, out=DEFAULT_OUT):
    lib_path = Path(lib_path)
    if not lib_path.exists():
        raise CharError(f"{lib_path}: Liberty file missing (run `make char lib-update`)")
    text = render(lib_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name("." + out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--liberty", default=str(DEFAULT_LIB))
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    a = ap.parse_args(argv)
    try:
        print(write(a.liberty, a.out))
    except CharError as e:
        print(f"verilog_model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
