"""Write lib/verilog/yarcs.v from the Liberty file (tt corner by default).

usage: python -m char.verilog_model [--liberty lib/liberty/<library>__<tt corner>.lib] [--out lib/verilog/yarcs.v]

The C2's UDP is generated from the Liberty statetable (every input/state
combination in {0,1,x} whose next state is determined, x otherwise); the specify
delays are the Liberty cell_rise/cell_fall of each arc interpolated at the block
SDC's input transition and output load (spec.yaml block_sdc).  A changed Liberty
file therefore changes the model; tests/test_verilog_model.py checks that the
committed model equals a fresh one.
"""
import argparse
import itertools
import sys
from pathlib import Path

from char import liberty, stimulus
from char.common import (C2, COMMITTED_LIB, ROOT, TAP, CharError, lib_name, load_spec,
                         load_topologies, typical_corner)

DEFAULT_LIB = COMMITTED_LIB / f"{lib_name(typical_corner())}.lib"
DEFAULT_OUT = ROOT / "lib" / "verilog" / "yarcs.v"
UDP = "yarcs_c2_udp"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def udp_rows(inputs, rows):
    """UDP table rows 'a b : q : q+' for every determined combination."""
    out = []
    for combo in itertools.product("01x", repeat=len(inputs) + 1):
        *ins, q = combo
        results = set()
        for res in itertools.product(*[("0", "1") if c == "x" else (c,) for c in combo]):
            *iv, qv = res
            results.add(stimulus.next_state(inputs, rows, tuple(int(v) for v in iv), int(qv)))
        if len(results) != 1:
            continue
        nxt = str(results.pop())
        out.append((ins, q, "-" if nxt == q else nxt))
    return out


def arc_delays(lib, spec):
    """{(pin, 'rise'|'fall'): ns} at the block SDC's input transition and load."""
    sdc = spec["block_sdc"]
    slew, load = sdc["input_transition_ns"], sdc["output_load_pf"]
    d = {}
    for pin in ("A", "B"):
        for edge in ("rise", "fall"):
            i1, i2, rows = liberty.arc_table(lib, C2, "Y", pin, f"cell_{edge}")
            d[(pin, edge)] = liberty.bilinear(i1, i2, rows, slew, load)
    return d, slew, load


def render(lib_path):
    spec = load_spec()
    lib = liberty.parse(Path(lib_path))
    inputs, rows = stimulus.statetable_of(lib)
    entry = load_topologies()["cells"][C2]
    out_pin, = entry["pins"]["output"]
    func = entry["function"]
    delays, slew, load = arc_delays(lib, spec)
    name = Path(lib_path).name
    L = [
        f"// yarcs Verilog models, written by char/verilog_model.py from {name}; do not edit.",
        f"// {C2}: Muller C-element ({out_pin} = IQ; next IQ = {func['next_state']}) as a sequential UDP built",
        "// from the Liberty statetable.  Specify delays: Liberty cell_rise / cell_fall",
        f"// interpolated at input transition {slew:g} ns and load {load:g} pF (spec.yaml block_sdc).",
        f"// {TAP}: well/substrate tap, supply ports only.",
        "// Power pins of the C2 appear with `define USE_POWER_PINS (as in the kit's models).",
        "`timescale 1ns / 1ps",
        "",
        f"primitive {UDP} ({out_pin.lower()}, {', '.join(p.lower() for p in inputs)});",
        f"  output {out_pin.lower()};",
        f"  reg {out_pin.lower()};",
        f"  input {', '.join(p.lower() for p in inputs)};",
        "  table",
        f"  // {' '.join(p.lower() for p in inputs)} : iq : iq+",
    ]
    for ins, q, nxt in udp_rows(inputs, rows):
        L.append(f"     {' '.join(ins)} : {q} : {nxt};")
    L += ["  endtable", "endprimitive", "", "`celldefine"]
    ports = ", ".join(inputs + [out_pin])
    L += [f"module {C2} ({ports}",
          "`ifdef USE_POWER_PINS",
          f"  , {', '.join(SUPPLIES)}",
          "`endif",
          ");",
          f"  input {', '.join(inputs)};",
          f"  output {out_pin};",
          "`ifdef USE_POWER_PINS",
          f"  inout {', '.join(SUPPLIES)};",
          "`endif",
          f"  {UDP} u_iq ({out_pin}, {', '.join(inputs)});",
          "  specify"]
    for pin in inputs:
        L.append(f"    ({pin} +=> {out_pin}) = ({delays[(pin, 'rise')]:.3f}, {delays[(pin, 'fall')]:.3f});")
    L += ["  endspecify", "endmodule", "`endcelldefine", "", "`celldefine",
          f"module {TAP} ({', '.join(SUPPLIES)});",
          f"  inout {', '.join(SUPPLIES)};",
          "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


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
