"""Run one step of the yarcs block flow with values from spec.yaml.

    .venv/bin/python block/run_block.py pnr   [--out build/block]
    .venv/bin/python block/run_block.py rcx   [--out build/block]   # SPEF per corner + report_checks

pnr  runs block/pnr.tcl (OpenROAD): floorplan, taps, power, pins, placement, routing;
     writes block.def, block.odb, block.pwr.v, block.v into --out.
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
    """Cell names instanced in the block's hand-written netlist."""
    import re
    text = re.sub(r"//[^\n]*", "", pathlib.Path(verilog).read_text())
    return sorted({m for m in re.findall(r"^\s*(\w+)\s+\w+\s*\(", text, re.M)} - {"module"})


def check_liberty_cells(libs):
    """Every cell of block.v must have timing in every corner's Liberty (OpenROAD would
    place a LEF-only cell and time nothing through it: a silent gap, so an error)."""
    import re
    need = block_cells()
    for lib in libs:
        have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", pathlib.Path(lib).read_text(), re.M))
        missing = [c for c in need if c not in have]
        if missing:
            sys.exit(f"block/run_block.py: {lib} has no cell {', '.join(missing)} used in block/block.v "
                     f"(characterise them: make char lib-update)")


def environment(out, cell_lef):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    tap, fills = physical_cells()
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
    check_liberty_cells([lib_dir / f"yarcs__{c}.lib" for c in spec["corners"]])
    env = dict(os.environ)
    env.update({
        "YARCS_ROOT": str(ROOT),
        "BLOCK_OUT": str(out),
        "TECH_LEF": str(need(f"{flow}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef",
                             "FLOW_HOME sky130hs tech LEF")),
        "CELL_LEF": str(need(cell_lef, "cell LEF (make lef)")),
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["pnr", "rcx"])
    ap.add_argument("--out", default=str(ROOT / "build/block"))
    ap.add_argument("--cell-lef", default=str(ROOT / "lib/lef/yarcs.lef"))
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spec, env = environment(out, pathlib.Path(a.cell_lef).resolve())
    if a.step == "pnr":
        openroad(ROOT / "block/pnr.tcl", env, out / "pnr.log")
    else:
        need(out / "block.odb", "routed block (make block)")
        pdk = os.environ["PDK_ROOT"]
        for corner, c in spec["corners"].items():
            need(f"{pdk}/{c['rc_rules']}", "PDK_ROOT OpenRCX rules")
            openroad(ROOT / "block/rcx.tcl", env, out / f"rcx_{corner}.log",
                     {"BLOCK_CORNER": corner})
        openroad(ROOT / "block/sta.tcl", env, out / "sta.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
