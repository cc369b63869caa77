"""Run one step of the yarcs block flow for one block of block/blocks.yaml, with values
from spec.yaml.

    .venv/bin/python block/run_block.py gen   [--block NAME]   # a generated block's netlist
    .venv/bin/python block/run_block.py pnr   [--block NAME] [--out build/NAME]
    .venv/bin/python block/run_block.py rcx   [--block NAME] [--out build/NAME]

gen    runs the entry's generate script (fixed seed) to write its netlist under build/.
logic  a block with a start input: block/ring_logic.py's start-up proof -> NAME.logic.txt
pnr  runs block/pnr.tcl (OpenROAD): floorplan (block/blocks.py plan), taps, power, pins,
     placement, fill, routing; writes NAME.def, NAME.odb, NAME.pwr.v, NAME.v,
     NAME.util (utilisation after placement) into --out.
rcx  runs block/rcx.tcl once per corner of spec.yaml (extract_parasitics with the
     corner's RC rules, write_spef), then block/sta.tcl: report_checks at every corner.
Liberty: lib/liberty/yarcs__<corner>.lib when all exist, else a STUB written by
block/stub_liberty.py into <out>/stub_liberty (the log says STUB).
Each step logs to <out>/<step>.log and prints its wall time.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import time

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def need(path, what):
    path = pathlib.Path(path)
    if not path.exists():
        tag = "nokit: " if "PDK_ROOT" in what or "FLOW_HOME" in what else ""
        sys.exit(f"block/run_block.py: {tag}{what} missing: {path}")
    return path


def physical_cells():
    """(tap cell, filler cells widest first) of cells/topologies.yaml."""
    sys.path.insert(0, str(ROOT))
    from cells.library import LibraryError, load
    try:
        cells = load()
    except LibraryError as e:
        sys.exit(f"block/run_block.py: {e}")
    taps = sorted(n for n, c in cells.items() if c.kind == "tap")
    fills = sorted((n for n, c in cells.items() if c.kind == "fill"), key=lambda n: (-cells[n].sites, n))
    if len(taps) != 1 or not fills:
        sys.exit(f"block/run_block.py: cells/topologies.yaml needs one tap cell and fillers "
                 f"(taps {taps}, fillers {fills})")
    return taps[0], fills


def block_cells(verilog=ROOT / "block/block.v"):
    """Cell names instanced in a block's netlist."""
    import re
    text = re.sub(r"//[^\n]*", "", pathlib.Path(verilog).read_text())
    return sorted({m for m in re.findall(r"^\s*(\w+)\s+\w+\s*\(", text, re.M)} - {"module"})


def check_liberty_cells(libs, netlist):
    """Every cell of the netlist must have timing in every corner's Liberty (OpenROAD would
    place a LEF-only cell and time nothing through it: a silent gap, so an error)."""
    import re
    need = block_cells(netlist)
    for lib in libs:
        have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", pathlib.Path(lib).read_text(), re.M))
        missing = [c for c in need if c not in have]
        if missing:
            sys.exit(f"block/run_block.py: {lib} has no cell {', '.join(missing)} used in {netlist} "
                     f"(characterise them: make char lib-update)")


def tcl_value(name, path=ROOT / "block/floorplan.tcl"):
    import re
    m = re.search(rf"^set\s+{name}\s+(\S+)", pathlib.Path(path).read_text(), re.M)
    if not m:
        sys.exit(f"block/run_block.py: {path} has no `set {name}`")
    return float(m.group(1))


def floorplan(block, spec, cell_lef, tap):
    """(rows, row_sites) of the block (block/blocks.py plan) from its cells' LEF widths."""
    from block import blocks
    site = spec["row"]["site"]["width_um"]
    widths = blocks.lef_widths(cell_lef)
    cells = blocks.netlist_cells(block.netlist)
    unknown = sorted({c for c in cells if c not in widths})
    if unknown:
        sys.exit(f"block/run_block.py: {block.netlist}: cells {unknown} not in {cell_lef}")
    logic = sum(round(widths[c] / site) for c in cells)
    try:
        return blocks.plan(block, logic, round(widths[tap] / site), tcl_value("fp_tap_distance"),
                           site, spec["row"]["site"]["height_um"])
    except blocks.BlockError as e:
        sys.exit(f"block/run_block.py: {e}")


def environment(block, out, cell_lef):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    tap, fills = physical_cells()
    need(cell_lef, "cell LEF (make lef)")
    pdk = os.environ.get("PDK_ROOT")
    flow = os.environ.get("FLOW_HOME")
    if not pdk or not flow:
        sys.exit("block/run_block.py: nokit: PDK_ROOT and FLOW_HOME must be set")
    lib_dir = ROOT / "lib/liberty"
    libs = [lib_dir / f"yarcs__{c}.lib" for c in spec["corners"]]
    if not all(p.is_file() for p in libs):
        lib_dir = out / "stub_liberty"
        subprocess.run([sys.executable, str(ROOT / "block/stub_liberty.py"), str(lib_dir),
                        str(cell_lef)], check=True)
        print("block/run_block.py: lib/liberty views missing: using the STUB Liberty in", lib_dir)
    need(block.netlist, f"{block.name} netlist (block/blocks.yaml)")
    check_liberty_cells([lib_dir / f"yarcs__{c}.lib" for c in spec["corners"]], block.netlist)
    rows, row_sites = floorplan(block, spec, cell_lef, tap)
    env = dict(os.environ)
    env.update({
        "YARCS_ROOT": str(ROOT),
        "BLOCK_OUT": str(out),
        "BLOCK_NAME": block.name,
        "BLOCK_NETLIST": str(block.netlist),
        "BLOCK_TOP": block.top,
        "BLOCK_SDC": str(need(block.sdc, f"{block.name} SDC (block/blocks.yaml)")),
        "FP_ROWS": str(rows),
        "FP_ROW_SITES": str(row_sites),
        "BLOCK_UTIL_MIN": str(block.utilisation_min),
        "TECH_LEF": str(need(f"{flow}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef",
                             "FLOW_HOME sky130hs tech LEF")),
        "CELL_LEF": str(cell_lef),
        "LIB_DIR": str(lib_dir),
        "TRACKS_INFO": str(need(f"{pdk}/sky130A/libs.tech/openlane/sky130_fd_sc_hvl/tracks.info",
                                "PDK_ROOT hvl tracks.info")),
        "BLOCK_SEED": str(spec["block"]["seed"]),
        "BLOCK_GPL_ITER": str(spec["block"]["global_place_initial_iterations"]),
        "BLOCK_DRT_ITER": str(spec["block"]["detailed_route_iterations"]),
        "ROW_SITE": spec["row"]["site"]["name"],
        "SITE_W": str(spec["row"]["site"]["width_um"]),
        "ROW_H": str(spec["row"]["site"]["height_um"]),
        "RAIL_W": str(spec["row"]["met1_rail_width_um"]),
        "TAP_CELL": tap,
        "FILL_CELLS": " ".join(fills),
    })
    return spec, env


def openroad(script, env, log, extra=None):
    env = dict(env, **(extra or {}))
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    dt = time.time() - t0
    print(f"{script.name}: exit {rc}, {dt:.1f} s, log {log}")
    if rc:
        sys.exit(f"block/run_block.py: {script} failed (exit {rc}); see {log}")
    return dt


def generate(block):
    """Write a generated block's netlist: its script with the entry's values, into a
    temporary file first (a failed run leaves the netlist built before)."""
    gen = dict(block.generate)
    script = need(ROOT / gen.pop("script"), f"{block.name} generate script (block/blocks.yaml)")
    block.netlist.parent.mkdir(parents=True, exist_ok=True)
    tmp = block.netlist.with_name(f".{block.netlist.name}.tmp")
    args = [sys.executable, str(script), "--out", str(tmp), "--top", block.top]
    for k, v in gen.items():
        args += [f"--{k.replace('_', '-')}", str(v)]
    rc = subprocess.run(args, cwd=ROOT).returncode
    if rc:
        sys.exit(f"block/run_block.py: {script} failed (exit {rc}) for block {block.name}")
    tmp.replace(block.netlist)
    print(f"wrote {block.netlist}")


def logic(block, out):
    """The start-up proof of a block with a start input (block/ring_logic.py) into
    <out>/NAME.logic.txt, written whatever the verdict (it is always the current netlist's);
    fails the step when it does not hold, naming the block and what is wrong."""
    if not block.start:
        print(f"{block.name}: no start input: no start-up check")
        return 0
    from block import ring_logic
    report = out / f"{block.name}.logic.txt"
    try:
        res = ring_logic.explore(block.netlist, block.start)
    except ring_logic.RingLogicError as e:
        # the verdict on this netlist replaces one on an earlier netlist
        report.write_text(f"{e}\n  FAIL\n")
        sys.exit(f"block/run_block.py: {block.name}: {e}")
    shown = block.netlist.relative_to(ROOT) if block.netlist.is_relative_to(ROOT) else block.netlist
    text = ring_logic.describe(res, shown) + "\n"
    report.write_text(text)
    print(text, end="")
    if not res.ok:
        sys.exit(f"block/run_block.py: {block.name}: the start-up check fails: {'; '.join(res.why)} ({report})")
    return 0


def main(argv=None):
    from block import blocks
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["gen", "logic", "pnr", "rcx"])
    ap.add_argument("--block", default="block", help="a block of block/blocks.yaml")
    ap.add_argument("--out", help="default build/NAME")
    ap.add_argument("--cell-lef", default=str(ROOT / "lib/lef/yarcs.lef"))
    a = ap.parse_args(argv)
    try:
        block = blocks.get(a.block)
    except blocks.BlockError as e:
        sys.exit(f"block/run_block.py: {e}")
    if a.step == "gen":
        if block.generate:
            generate(block)
        else:
            need(block.netlist, f"{block.name} netlist (block/blocks.yaml)")
            print(f"{block.name}: hand-written netlist {block.netlist}")
        return 0
    out = pathlib.Path(a.out or block.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if a.step == "logic":
        return logic(block, out)
    spec, env = environment(block, out, pathlib.Path(a.cell_lef).resolve())
    if a.step == "pnr":
        openroad(ROOT / "block/pnr.tcl", env, out / "pnr.log")
    else:
        need(out / f"{block.name}.odb", f"routed block (make {block.name})")
        pdk = os.environ["PDK_ROOT"]
        for corner, c in spec["corners"].items():
            need(f"{pdk}/{c['rc_rules']}", "PDK_ROOT OpenRCX rules")
            openroad(ROOT / "block/rcx.tcl", env, out / f"rcx_{corner}.log",
                     {"BLOCK_CORNER": corner})
        openroad(ROOT / "block/sta.tcl", env, out / "sta.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
