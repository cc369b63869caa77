"""Sign-off of a routed block of block/blocks.yaml: merged GDS, DRC and LVS.

    .venv/bin/python -m block.signoff merge [--block NAME] [--out build/NAME]
    .venv/bin/python -m block.signoff drc   [--block NAME] [--out build/NAME] [--gds GDS]
    .venv/bin/python -m block.signoff lvs   [--block NAME] [--out build/NAME] [--gds GDS] [--netlist PWR.v]

NAME defaults to `block` (the join tree); files are <out>/NAME.*.
merge  routed DEF + build/gds/<cell>.gds -> <out>/NAME.gds (block/merge_gds.py)
drc    the block flattened, then Magic drc(full), the kit KLayout deck
       (feol/beol/offgrid) and rules/yarcs_hv.drc through flow/drc.py; every count must be
       <= spec.yaml tolerances.drc_errors_max.  Summary: <out>/drc/summary.txt
lvs    Magic extracts the block flat (ext2spice lvs), block/v2spice.py turns
       write_verilog -include_pwr_gnd into SPICE over cells/cdl/*.cdl, netgen
       compares them with flow/netgen_setup.tcl (W/L to half a grid step).  Passes
       only on "Circuits match uniquely." with equal pin lists and no property
       errors (report and JSON, flow/lvs.py).  Summary: <out>/lvs/summary.txt
"""
import argparse
import json
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from block import blocks, merge_gds, v2spice  # noqa: E402
from flow import common, drc, lvs  # noqa: E402

TOP = "yarcs_join4"     # the join tree's top (block `block`); other blocks pass their own


def tech_lef():
    flow = os.environ.get("FLOW_HOME")
    p = pathlib.Path(flow or "") / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
    if not flow or not p.is_file():
        raise common.NoKit(f"nokit: sky130hs tech LEF missing ({p}; FLOW_HOME={flow})")
    return p


def do_merge(out, name="block", top=TOP):
    d = out / f"{name}.def"
    if not d.is_file():
        sys.exit(f"block/signoff.py: {d} missing: run `make {name}` first")
    merge_gds.merge(d, tech_lef(), ROOT / "lib/lef/yarcs.lef", ROOT / "build/gds",
                    out / f"{name}.gds", top)


def flatten(gds, flat, top=TOP):
    """The block flattened: Magic then checks every shape in context (its hierarchical
    count would also report each leaf cell's lone-cell errors, e.g. LU and nwell.4
    of a C2 without its taps)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"block/signoff.py: {gds} has no top cell {top}")
    cell.flatten(-1, True)
    return common.write_gds(layout, flat)


def do_drc(gds, out, top=TOP):
    flat = flatten(gds, out / "drc" / "block_flat.gds", top)
    runs = drc.run_all(flat, out / "drc", top)
    ok, msg = drc.gate(runs)
    text = "\n".join(drc.describe(r) for r in runs)
    text += f"\nDRC {top} ({gds}): {'PASS' if ok else 'FAIL'} ({msg})\n"
    (out / "drc").mkdir(parents=True, exist_ok=True)
    (out / "drc/summary.txt").write_text(text)
    print(text, end="")
    return ok, runs


EXTRACT_TCL = """\
if {[catch {
  gds read $::env(YARCS_GDS)
  load $::env(YARCS_TOP)
  select top cell
  extract path $::env(YARCS_RUN)
  # connectivity and devices only: no parasitic C/R (34 s -> 1 s on a 160-cell block)
  extract no all
  extract all
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice -o $::env(YARCS_RUN)/layout.spice
  puts "YARCS_EXT_DONE"
} err]} { puts "YARCS_EXT_ERROR $err" }
quit -noprompt
"""


def device_cells():
    """{cell: cells.library.Cell} of the cells with devices (their W/L set the tolerance)."""
    return {n: c for n, c in common.library().items() if c.devices}


def lvs_verdict(report_text):
    """(passed, reason) from a netgen report."""
    if "property error" in report_text.lower():
        return False, "property errors (W/L or device parameters differ)"
    finals = re.findall(r"Final result:\s*(.*)", report_text)
    if not finals:
        return False, "netgen wrote no final result"
    if finals[-1].strip().rstrip(".") != "Circuits match uniquely":
        return False, f"netgen: {finals[-1].strip()}"
    if "Cell pin lists are equivalent." not in report_text:
        return False, "top-level pin lists differ"
    return True, "Circuits match uniquely, pin lists equivalent"


def do_lvs(gds, netlist, out, schematic_text=None, top=TOP):
    """LVS of `gds` against `netlist` (or a given schematic SPICE text) in <out>/lvs."""
    run = out / "lvs"
    run.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    schematic = run / "schematic.spice"
    if schematic_text is None:
        schematic_text = v2spice.to_spice(pathlib.Path(netlist).read_text())
    schematic.write_text(schematic_text)
    (run / "extract.tcl").write_text(EXTRACT_TCL)
    layout = run / "layout.spice"
    if layout.exists():
        layout.unlink()
    rc, text, _ = common.run([common.tool("magic"), "-dnull", "-noconsole", "-rcfile",
                              common.magicrc(), run / "extract.tcl"], run, "extract.log",
                             env={"YARCS_GDS": str(pathlib.Path(gds).resolve()),
                                  "YARCS_TOP": top, "YARCS_RUN": str(run)})
    if "YARCS_EXT_DONE" not in text or not layout.is_file():
        sys.exit(f"block/signoff.py: Magic extraction of {gds} failed; see {run}/extract.log")
    # netgen with the flow's setup: the kit's, with W/L compared to half a grid step
    tol = min(lvs.property_tolerance(c.cdl, name) for name, c in device_cells().items())
    report, js = run / "netgen.rpt", run / "netgen.json"
    for f in (report, js):
        if f.exists():
            f.unlink()
    common.run([common.tool("netgen"), "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
                common.FLOW_DIR / "netgen_setup.tcl", report, "-json"], run, "netgen.log",
               env={"YARCS_KIT_SETUP": str(common.netgen_setup()), "YARCS_PROP_TOL": str(tol)})
    report_text = report.read_text() if report.is_file() else ""
    verdict = lvs_verdict(report_text)
    unique, props, pins, notes = lvs.parse_netgen(
        report_text, json.loads(js.read_text()) if js.is_file() else None, top)
    if verdict[0] and (not unique or props or pins):
        reasons = ([f"property errors: {'; '.join(props[:3])}"] if props else []) + pins + notes
        verdict = (False, "; ".join(reasons) or "netgen JSON: no unique match")
    secs = time.monotonic() - t0
    text = (f"LVS {top}: {'PASS' if verdict[0] else 'FAIL'} ({verdict[1]}); layout {gds}, "
            f"netlist {netlist}; {secs:.1f} s; report {report}\n")
    (run / "summary.txt").write_text(text)
    print(text, end="")
    return verdict


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["merge", "drc", "lvs"])
    ap.add_argument("--block", default="block", help="a block of block/blocks.yaml")
    ap.add_argument("--out", help="default build/NAME")
    ap.add_argument("--gds", help="default <out>/NAME.gds")
    ap.add_argument("--netlist", help="default <out>/NAME.pwr.v")
    a = ap.parse_args(argv)
    try:
        b = blocks.get(a.block)
    except blocks.BlockError as e:
        sys.exit(f"block/signoff.py: {e}")
    out = pathlib.Path(a.out or b.out).resolve()
    gds = pathlib.Path(a.gds or out / f"{b.name}.gds").resolve()
    try:
        if a.step == "merge":
            do_merge(out, b.name, b.top)
            return 0
        if not gds.is_file():
            sys.exit(f"block/signoff.py: {gds} missing: run `make {b.name}` first")
        if a.step == "drc":
            return 0 if do_drc(gds, out, b.top)[0] else 1
        return 0 if do_lvs(gds, a.netlist or out / f"{b.name}.pwr.v", out, top=b.top)[0] else 1
    except (common.FlowError, v2spice.NetlistError) as e:
        sys.exit(f"block/signoff.py: {e}")


if __name__ == "__main__":
    sys.exit(main())
