"""R+C extraction for simulation: build/ext/<cell>.rc.spice (subckt <cell>, ports as in the CDL).

Magic on the flat leaf cell: ext2sim labels on; ext2sim; extresist tolerance 10;
extresist all; ext2spice extresist on; ext2spice cthresh 0 (flow/magic_extract.tcl, mode rc).
The .subckt line is rewritten to the CDL's port order (same names, checked), so a
bench can instance it positionally like the schematic.

  .venv/bin/python -m flow.extract [CELL ...]   (default: every logic cell of cells/topologies.yaml)

A damaged cell is an error naming the cell and what is wrong, never a traceback: two
ports on one net (a pin label moved onto another pin's or a rail's shape, a tie output
bridged to a rail: "yarcs_tiehi: ports HI and VGND are one net in the layout"), or a
port lacking or too many.  Its netlist is written only on success: a failed cell keeps
its previous netlist, older than the GDS, which the tests refuse (tests/products.py) and
make extracts again.
"""
import argparse
import re
import sys
from pathlib import Path

from flow import common
from flow.lvs import LvsToolError, extract, read_subckt, shorted_ports, shorts_text


def order_ports(spice, cell, cdl):
    """Rewrite `.subckt cell ...` in `spice` to the CDL's port order; error if the names differ."""
    cdl_ports, _ = read_subckt(cdl, cell)
    text = Path(spice).read_text()
    pat = re.compile(rf"^(\.subckt\s+{re.escape(cell)})\s+([^\n]*)$", re.I | re.M)
    m = pat.search(text)
    if not m:
        raise LvsToolError(f"{spice}: no .subckt {cell} (Magic wrote no subcircuit)")
    lay_ports = m.group(2).split()
    if sorted(lay_ports) != sorted(cdl_ports):
        missing = sorted(set(cdl_ports) - set(lay_ports))
        extra = sorted(set(lay_ports) - set(cdl_ports))
        why = "; ".join(([f"no port {', '.join(missing)} in the layout (pin label missing, or moved "
                          f"onto another net's shape)"] if missing else [])
                        + ([f"extra ports {', '.join(extra)}"] if extra else [])
                        + ([f"a port appears twice"] if not missing and not extra else []))
        raise LvsToolError(f"{cell}: extracted ports {lay_ports} differ from the CDL's "
                           f"{cdl_ports} ({cdl}): {why}")
    text = text[:m.start()] + f"{m.group(1)} {' '.join(cdl_ports)}" + text[m.end():]
    Path(spice).write_text(text)
    return cdl_ports


def extract_rc(cell, gds=None, cdl=None, workdir=None, out=None):
    gds = Path(gds) if gds else common.cell_gds(cell)
    if cdl is None:
        lib = common.library()
        if cell not in lib:
            raise common.FlowError(f"cells/topologies.yaml: no cell {cell}")
        cdl = lib[cell].cdl
    cdl = Path(cdl)
    workdir = Path(workdir) if workdir else common.BUILD / "run" / f"rc_{cell}"
    out = Path(out) if out else common.EXT_DIR / f"{cell}.rc.spice"
    tmp = Path(workdir).resolve() / f"{cell}.rc.spice"
    cdl_ports, _ = read_subckt(cdl, cell)
    ext = Path(workdir).resolve() / f"{cell}.ext"

    def shorts():
        # the CDL's ports, also those Magic dropped as aliases of another port's net
        found = shorted_ports(ext, cdl_ports)
        if found:
            return LvsToolError(f"{cell}: {shorts_text(found)} in the layout (a pin label on another "
                                f"net's shape, or a short between them); no R+C netlist written "
                                f"(log {Path(workdir).resolve()}/magic_rc.log)")
    try:
        spice, secs = extract(gds, cell, workdir, "rc", tmp)
    except LvsToolError:
        err = shorts()
        if err:
            raise err from None
        raise
    err = shorts()
    if err:
        raise err
    order_ports(spice, cell, cdl)
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(spice).replace(out)
    return out, secs


def rc_stats(path):
    """(#devices, #R, #C, total C in fF) of an rc.spice file."""
    n_dev = n_r = n_c = 0
    c_tot = 0.0
    mult = {"f": 1.0, "a": 1e-3, "p": 1e3}
    for line in Path(path).read_text().splitlines():
        if not line or line[0] in "*.+":
            continue
        if line[0] in "Xx":
            n_dev += 1
        elif line[0] in "Rr":
            n_r += 1
        elif line[0] in "Cc":
            n_c += 1
            val = line.split()[3]
            m = re.match(r"([0-9.eE+-]+)([a-zA-Z]?)", val)
            c_tot += float(m.group(1)) * mult.get(m.group(2).lower(), 1e15 if not m.group(2) else 1.0)
    return n_dev, n_r, n_c, c_tot


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds-dir", default=str(common.GDS_DIR), help="cell GDS folder (default build/gds)")
    ap.add_argument("--out-dir", default=str(common.EXT_DIR), help="netlist folder (default build/ext)")
    ap.add_argument("--run-dir", default=str(common.BUILD / "run"), help="run folders rc_<cell> here")
    a = ap.parse_args(argv)
    lib = common.library()
    unknown = [c for c in a.cells if c not in lib]
    if unknown:
        raise common.FlowError(f"cells/topologies.yaml: no cell {', '.join(unknown)}")
    cells = a.cells or [n for n, c in lib.items() if c.kind == "logic"]
    ok = True
    for cell in cells:
        try:
            out, secs = extract_rc(cell, gds=common.cell_gds(cell, a.gds_dir), cdl=lib[cell].cdl,
                                   workdir=Path(a.run_dir) / f"rc_{cell}",
                                   out=Path(a.out_dir) / f"{cell}.rc.spice")
        except common.FlowError as e:       # one damaged cell does not hide the others
            print(f"extract {cell}: FAIL ({e})")
            ok = False
            continue
        d, r, c, ct = rc_stats(out)
        print(f"{out}: {d} devices, {r} R, {c} C ({ct:.2f} fF total) ({secs:.1f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(common.cli("flow.extract", main))
