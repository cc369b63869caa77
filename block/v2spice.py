"""Block netlist for LVS: OpenROAD's `write_verilog -include_pwr_gnd` -> SPICE.

    .venv/bin/python block/v2spice.py IN.pwr.v OUT.spice

The leaf subcircuits are the hand-written cells/cdl/*.cdl named in
cells/topologies.yaml (included whole); each instance's pins are put in the
order of its cell's .SUBCKT line.  Handles the flat structural Verilog that
OpenROAD writes (one module, named port connections, scalar nets).
"""
import pathlib
import re
import sys

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent


class NetlistError(Exception):
    pass


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _ident(tok):
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", tok):
        raise NetlistError(f"unsupported net or instance name {tok!r} (buses/escapes are not used here)")
    return tok


def parse_verilog(text):
    """-> (module name, [ports], [(cell, inst, {pin: net})])"""
    text = _strip(text)
    m = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise NetlistError("no module ... endmodule")
    name, ports, body = m.group(1), [_ident(p) for p in m.group(2).split(",")], m.group(3)
    insts = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|inout|wire|assign|supply0|supply1)\b", stmt):
            if stmt.startswith("assign"):
                raise NetlistError(f"assign statements are not supported: {stmt}")
            continue
        im = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", stmt, re.S)
        if not im:
            raise NetlistError(f"cannot parse statement: {stmt[:80]}")
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", im.group(3)):
            conns[pin] = _ident(net) if net else None
        insts.append((im.group(1), _ident(im.group(2)), conns))
    return name, ports, insts


def subckt_ports(cdl_paths):
    """{subckt: [ports]} from the .SUBCKT lines of the CDL files."""
    ports = {}
    for path in cdl_paths:
        for line in pathlib.Path(path).read_text().splitlines():
            f = line.split()
            if f and f[0].upper() == ".SUBCKT":
                ports[f[1]] = f[2:]
    return ports


def to_spice(vtext, root=ROOT):
    topo = yaml.safe_load((root / "cells/topologies.yaml").read_text())["cells"]
    cdls = sorted({root / c["cdl"] for c in topo.values()})
    ports = subckt_ports(cdls)
    name, top_ports, insts = parse_verilog(vtext)
    out = [f"* {name}: block netlist for LVS, from write_verilog -include_pwr_gnd (block/v2spice.py)"]
    out += [f".include {p}" for p in cdls]
    out.append(f".subckt {name} {' '.join(top_ports)}")
    for cell, inst, conns in insts:
        if cell not in ports:
            raise NetlistError(f"instance {inst}: cell {cell} has no .SUBCKT in {', '.join(map(str, cdls))}")
        extra = set(conns) - set(ports[cell])
        if extra:
            raise NetlistError(f"instance {inst}: pins {sorted(extra)} not on subckt {cell}")
        nets = []
        for p in ports[cell]:
            if conns.get(p) is None:
                raise NetlistError(f"instance {inst} ({cell}): pin {p} unconnected")
            nets.append(conns[p])
        out.append(f"X{inst} {' '.join(nets)} {cell}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: block/v2spice.py IN.pwr.v OUT.spice")
    try:
        text = to_spice(pathlib.Path(argv[0]).read_text())
    except NetlistError as e:
        sys.exit(f"block/v2spice.py: {argv[0]}: {e}")
    pathlib.Path(argv[1]).write_text(text)
    print(f"wrote {argv[1]}")


if __name__ == "__main__":
    main(sys.argv[1:])
