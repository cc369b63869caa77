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
       errors (report and JSON, flow/lvs.py).  A failure names the first mismatch
       netgen lists: the instance of the routed netlist whose devices do not match
       (or the first property error), and the first nets that do not; layout names
       are given as instances of the routed DEF (Magic's cell uses matched to the
       placed components by position).  Summary: <out>/lvs/summary.txt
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

from block import blocks, merge_gds, products, v2spice  # noqa: E402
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
        return False, f"netgen: {finals[-1].strip().rstrip('.')}"
    if "Cell pin lists are equivalent." not in report_text:
        return False, "top-level pin lists differ"
    return True, "Circuits match uniquely, pin lists equivalent"


def extract_layout(gds, run, top=TOP):
    """Magic's flat LVS netlist of `gds` in run folder `run`: run/layout.spice (and run/<top>.ext)."""
    run.mkdir(parents=True, exist_ok=True)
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
    return layout


def compare(layout, schematic_text, run, top=TOP, def_path=None, ext=None):
    """netgen: the layout netlist against the schematic text in run folder `run`.
    -> (passed, reason); a failure's reason names the first mismatch (first_mismatch()),
    its layout names through the routed DEF when given (Magic's <top>.ext beside it)."""
    run.mkdir(parents=True, exist_ok=True)
    schematic = run / "schematic.spice"
    schematic.write_text(schematic_text)
    # netgen with the flow's setup: the kit's, with W/L compared to half a grid step
    tol = min(lvs.property_tolerance(c.cdl, name) for name, c in device_cells().items())
    report, js = run / "netgen.rpt", run / "netgen.json"
    for f in (report, js):
        if f.exists():
            f.unlink()
    common.run([common.tool("netgen"), "-batch", "lvs", f"{pathlib.Path(layout).resolve()} {top}",
                f"{schematic} {top}", common.FLOW_DIR / "netgen_setup.tcl", report, "-json"], run, "netgen.log",
               env={"YARCS_KIT_SETUP": str(common.netgen_setup()), "YARCS_PROP_TOL": str(tol)})
    if not report.is_file():
        return False, f"netgen wrote no report (log {run}/netgen.log)"
    report_text = report.read_text()
    try:
        data = json.loads(js.read_text()) if js.is_file() else None
    except ValueError:
        data = None
    verdict = lvs_verdict(report_text)
    unique, props, pins, notes = lvs.parse_netgen(report_text, data, top)
    if verdict[0] and (not unique or props or pins):
        reasons = ([f"property errors: {'; '.join(props[:3])}"] if props else []) + pins + notes
        verdict = (False, "; ".join(reasons) or "netgen JSON: no unique match")
    if not verdict[0]:
        ext = pathlib.Path(ext) if ext else pathlib.Path(layout).parent / f"{top}.ext"
        uses = magic_uses(ext, def_path) if def_path and ext.is_file() else {}
        try:
            first = first_mismatch(data, top, layout, uses, routed_nets(def_path) if def_path else {},
                                   report_text)
        except (KeyError, IndexError, TypeError, ValueError) as e:
            # the verdict stands; only the naming of the mismatch is lost
            first = f"netgen's JSON {js} not read for the first mismatch: {e!r}"
        if first:
            verdict = (False, f"{verdict[1]}; {first}")
    return verdict


def do_lvs(gds, netlist, out, schematic_text=None, top=TOP, def_path=None):
    """LVS of `gds` against `netlist` (or a given schematic SPICE text) in <out>/lvs; the
    routed DEF (default: NAME.def beside a NAME.gds) names the layout's instances."""
    run = out / "lvs"
    run.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    if schematic_text is None:
        schematic_text = v2spice.to_spice(pathlib.Path(netlist).read_text())
    if def_path is None and pathlib.Path(gds).with_suffix(".def").is_file():
        def_path = pathlib.Path(gds).with_suffix(".def")
    layout = extract_layout(gds, run, top)
    verdict = compare(layout, schematic_text, run, top, def_path)
    print(write_summary(run, top, verdict, gds, netlist, time.monotonic() - t0), end="")
    return verdict


def write_summary(run, top, verdict, gds, netlist, secs):
    """<run>/summary.txt: the verdict line block/products.py lvs_summary() reads."""
    text = (f"LVS {top}: {'PASS' if verdict[0] else 'FAIL'} ({verdict[1]}); layout {gds}, "
            f"netlist {netlist}; {secs:.1f} s; report {run / 'netgen.rpt'}\n")
    (run / "summary.txt").write_text(text)
    return text


# ---------------------------------------------------------------- naming a mismatch
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


def magic_uses(ext, def_path, lef=products.LEF):
    """{Magic cell use id: DEF instance} of a flat extraction of the merged block: each
    `use` of Magic's <top>.ext matched to the placed component of the same cell whose
    lower-left corner it has (Magic numbers its uses in its own order).  Magic's length
    unit is lscale / 1e5 nm of the `scale` line (5 nm on the kit's grid)."""
    try:
        text = pathlib.Path(ext).read_text()
        _, comps, _, _ = products.read_def(def_path)
        size = products.lef_sizes(lef)
    except (OSError, ValueError, AttributeError):
        return {}
    m = re.search(r"^scale \S+ \S+ (\S+)", text, re.M)
    unit = float(m.group(1)) / 1e5 if m else 5.0
    placed = {(c.cell, c.x, c.y): c.name for c in comps}
    out = {}
    for cell, use, *tr in re.findall(r"^use (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        if cell not in size:
            continue
        a, b, c, d, e, f = map(float, tr)
        w, h = (v / unit for v in size[cell])
        xs = [a * x + b * y + c for x, y in ((0, 0), (w, 0), (0, h), (w, h))]
        ys = [d * x + e * y + f for x, y in ((0, 0), (w, 0), (0, h), (w, h))]
        name = placed.get((cell, round(min(xs) * unit), round(min(ys) * unit)))
        if name:
            out[use] = name
    return out


def routed_nets(def_path):
    """{(instance, pin): net} of the routed DEF's NETS section."""
    try:
        text = pathlib.Path(def_path).read_text()
    except OSError:
        return {}
    body = text.split("\nNETS ", 1)[-1].split("END NETS", 1)[0]
    out = {}
    for net, conns in re.findall(r"^\s+- (\S+)((?: \( \S+ \S+ \))+)", body, re.M):
        for inst, pin in re.findall(r"\( (\S+) (\S+) \)", conns):
            out[(inst, pin)] = net
    return out


def _layout_net(name, uses, nets):
    """A layout net name with Magic's use id as the DEF instance (and the routed net its
    pin is on), e.g. yarcs_inv_x2_1/A -> i1/A (routed net c1)."""
    use, sep, local = name.partition("/")
    if not sep or use not in uses:
        return name
    inst = uses[use]
    routed = nets.get((inst, local))
    return f"{inst}/{local}" + (f" (routed net {routed})" if routed else "")


def _routed_of(name, uses, nets):
    """The routed net of a layout net named after a pin of a placed instance, else the name
    itself when it is a top-level net, else None."""
    use, sep, local = name.partition("/")
    if not sep:
        return name
    return nets.get((uses.get(use), local))


def _layout_device(name, layout_lines, uses):
    """('instance (cell)' or None, 'X<n>') of a layout device netgen names MODEL:<n>: the
    cell use its internal nets (Magic's a_<x>_<y># names) belong to, else any of its nets;
    the use named as its DEF instance when known."""
    idx = name.rsplit(":", 1)[-1]
    terms = layout_lines.get(f"X{idx}", [])
    owners = [t.split("/", 1)[0] for t in terms if "/" in t and t.split("/", 1)[1].startswith("a_")]
    owners += [t.split("/", 1)[0] for t in terms if "/" in t]
    for o in owners:
        if o in uses:
            return f"{uses[o]} ({o.rsplit('_', 1)[0]})", f"X{idx}"
    return (f"Magic use {owners[0]}" if owners else None), f"X{idx}"


def _schematic_device(name):
    """(instance, cell, device) of a schematic device netgen names CELL:INST/MODEL:DEV."""
    m = re.match(r"([^:/]+):([^/]+)/(?:.*:)?([^:]+)$", name)
    return (m.group(2), m.group(1), m.group(3)) if m else (None, None, name)


def _schematic_net(name):
    m = re.match(r"([^:/]+):([^/]+)/(.+)$", name)
    return f"{m.group(2)}/{m.group(3)} (inside {m.group(1)})" if m else name


def _pin_mismatches(report_text, uses, nets):
    """The top's pins netgen could not pair (its last pin table): a node of one side that
    carries a pin of the other, e.g. the layout's buffer output carries the routed pin y
    while the layout's own pin y is apart from it (an open between them)."""
    table = report_text.split("Subcircuit pins:")[-1].split("Final result:")[0]
    out = []
    for left, right in re.findall(r"^(.*?)\s*\|(.*?)\s*$", table, re.M):
        m = re.match(r"\(no pin, node is (\S+)\)", left)
        if m and not right.startswith("("):
            node = _layout_net(m.group(1), uses, nets)
            split = _routed_of(m.group(1), uses, nets) == right
            out.append(f"net {right} is split in the layout (an open): its pin {right} is apart from {node}"
                       if split else f"pin {right}: the layout's node {node} carries it, not the layout's pin {right}")
        m = re.match(r"\(no pin, node is (\S+)\)", right)
        if m and not left.startswith("("):
            out.append(f"pin {left} of the layout is on the schematic's net {_schematic_net(m.group(1))}, "
                       f"not on its pin {left}")
    return out


def first_mismatch(data, top, layout=None, uses=None, nets=None, report_text=""):
    """The first mismatch of netgen's JSON for `top` (and its report's pin table), naming
    the instance (of the routed netlist) and the nets: the first property error, the first
    unmatched devices, the first nets (rails left out); else the first unpaired top pin.
    '' when netgen names none."""
    uses, nets = uses or {}, nets or {}
    entry = next((e for e in data or [] if e.get("name") == [top, top]), None)
    if entry is None:
        return "; ".join(_pin_mismatches(report_text, uses, nets)[:1])
    lines = {}
    if layout is not None and pathlib.Path(layout).is_file():
        for line in pathlib.Path(layout).read_text().splitlines():
            tok = line.split()
            if tok and tok[0][0] in "Xx":
                lines[tok[0]] = tok[1:5]
    out = []
    for pair in entry.get("properties") or []:
        (lay, lprops), (sch, sprops) = pair[0], pair[1]
        inst, cell, dev = _schematic_device(sch)
        owner, x = _layout_device(lay, lines, uses)
        diff = ", ".join(f"{k} {v} (layout {dict(lprops).get(k, '?')})" for k, v in sprops
                         if dict(lprops).get(k) != v) or " ".join("=".join(p) for p in sprops)
        out.append(f"first property error: instance {inst} ({cell}) device {dev}: {diff}; layout device {x}"
                   + (f" of {owner}" if owner and not owner.startswith(f"{inst} ") else ""))
        break
    for frag in entry.get("badelements") or []:
        lay = [n for n, _ in frag[0] if not n.startswith("(no matching")]
        sch = [n for n, _ in frag[1] if not n.startswith("(no matching")]
        s_insts = [_schematic_device(n) for n in sch]
        l_devs = [_layout_device(n, lines, uses) for n in lay]
        if s_insts:
            inst, cell, _ = s_insts[0]
            what = f"first mismatching instance: {inst} ({cell}): schematic devices " \
                   f"{', '.join(d for i, _, d in s_insts if i == inst)}"
            what += (f" vs layout {', '.join(x for _, x in l_devs)}"
                     + (f" of {', '.join(sorted({o for o, _ in l_devs if o}))}" if any(o for o, _ in l_devs) else "")
                     if l_devs else " have no match in the layout")
        else:
            owners = sorted({o for o, _ in l_devs if o})
            what = (f"first mismatching instance: {', '.join(owners) or '?'} of the layout: devices "
                    f"{', '.join(x for _, x in l_devs)} have no match in the schematic")
        out.append(what)
        break
    for frag in entry.get("badnets") or []:
        lay = [n for n, _ in frag[0] if not n.startswith("(no matching")]
        sch = [n for n, _ in frag[1] if not n.startswith("(no matching")]
        if set(lay) | set(sch) <= RAILS:
            continue
        lay = [n for n in lay if n not in RAILS] or lay
        sch = [n for n in sch if n not in RAILS] or sch
        routed = {_routed_of(n, uses, nets) for n in lay}
        what = ""
        if len(lay) > 1 and len(routed) == 1 and None not in routed and routed <= set(sch):
            # several layout nets, each on a pin of the same routed net
            what = f"net {routed.pop()} is split in the layout (an open): "
        out.append(f"first mismatching nets: {what}schematic {', '.join(_schematic_net(n) for n in sch[:3]) or 'none'}"
                   f" vs layout {', '.join(_layout_net(n, uses, nets) for n in lay[:3]) or 'none'}")
        break
    if not out:             # the pins only when no device or net is named (netgen pairs pins last)
        out = [f"first mismatching pin: {p}" for p in _pin_mismatches(report_text, uses, nets)[:1]]
    return "; ".join(out)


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
        # the routed DEF names the layout's instances in a failure's message
        def_path = out / f"{b.name}.def" if (out / f"{b.name}.def").is_file() else b.product(".def")
        return 0 if do_lvs(gds, a.netlist or out / f"{b.name}.pwr.v", out, top=b.top, def_path=def_path)[0] else 1
    except (common.FlowError, v2spice.NetlistError) as e:
        sys.exit(f"block/signoff.py: {e}")


if __name__ == "__main__":
    sys.exit(main())
