"""Sign-off contexts for DRC: cells placed as a placer would place them.

  row:   tap | C2 | tap in one row                         -> build/drc_ctx/ctx_row.gds
  array: three rows, the middle one flipped (MX) about the shared rails (row pitch =
         spec.yaml row height), C2 beside C2 and beside taps, taps at the row ends,
         and every filler of cells/topologies.yaml between C2s
                                                           -> build/drc_ctx/ctx_array.gds
Cells are read from build/gds/<cell>.gds; widths come from each cell's boundary
(235/4, else its bbox) and must be whole sites of spec.yaml's site width.

  .venv/bin/python -m flow.arrays [--out DIR]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from flow import common

TAP = "yarcs_tap"
C2 = "yarcs_c2sym_f0"
BOUNDARY = (235, 4)


def _site():
    spec = common.load_spec()
    return spec["row"]["site"]["width_um"], spec["row"]["height_um"]


def _load(ly, cell_name, gds_dir=None):
    """Copy cell `cell_name` (and its subcells) from <gds_dir>/<cell>.gds into ly."""
    gds = Path(gds_dir or common.GDS_DIR) / f"{cell_name}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: build it with `.venv/bin/python -m generators.build_cells`")
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(cell_name)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    existing = ly.cell(cell_name)
    if existing is not None:
        return existing
    tgt = ly.create_cell(cell_name)
    tgt.copy_tree(c)
    return tgt


def cell_width(cell):
    """Cell width in um from its boundary layer (235/4), else from its bbox; checked on sites."""
    ly = cell.layout()
    site_w, row_h = _site()
    li = ly.find_layer(*BOUNDARY)
    if li is not None and not cell.bbox_per_layer(li).empty():
        b = cell.bbox_per_layer(li)
    else:
        b = cell.bbox()
    w = b.width() * ly.dbu
    sites = w / site_w
    if abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"{cell.name}: width {w:.3f} um is not a whole number of "
                         f"{site_w} um sites (spec.yaml row.site)")
    if li is not None and not cell.bbox_per_layer(li).empty():
        if abs(b.height() * ly.dbu - row_h) > 1e-6 or b.left != 0 or b.bottom != 0:
            raise ValueError(f"{cell.name}: boundary {b} is not (0,0)-(w,{row_h}) (spec.yaml row)")
    return w


def _entry(e):
    """A row entry: 'cell' (as drawn) or ('cell', True) mirrored about its vertical axis
    (LEF SYMMETRY X Y lets the placer use FN and S as well as N and FS)."""
    return (e, False) if isinstance(e, str) else (e[0], bool(e[1]))


def place_rows(ly, top, rows):
    """rows: list of lists of row entries, left to right.  Row r sits at y = r * row height,
    odd rows mirrored about x (MX) so neighbouring rows share their VPWR or VGND rail."""
    site_w, row_h = _site()
    dbu = ly.dbu
    placed = []
    for r, entries in enumerate(rows):
        x = 0.0
        flip = r % 2 == 1
        y = (r + 1) * row_h if flip else r * row_h
        for e in entries:
            name, my = _entry(e)
            c = ly.cell(name)
            w = cell_width(c)
            # N, FS (MX), FN (MY) or S (R180); a y-mirrored cell's origin moves to its right side
            rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                   (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(flip, my)]
            xo = x + w if my else x
            t = db.Trans(rot, round(xo / dbu), round(y / dbu))
            top.insert(db.CellInstArray(c.cell_index(), t))
            placed.append((name, r, round(x, 3), flip, my))
            x += w
    return placed


def fillers():
    import yaml
    topo = yaml.safe_load((common.REPO / "cells" / "topologies.yaml").read_text())
    return [n for n, e in topo["cells"].items() if e.get("kind") == "fill"]


def default_rows(kind):
    if kind == "row":
        return [[TAP, C2, TAP]]
    if kind == "array":
        # C2 beside C2 and beside taps; taps at both row ends; 3 rows, the middle flipped
        # some cells mirrored about their vertical axis as well (FN / S orientations)
        fill_row = [(TAP, True), C2]
        for i, f in enumerate(fillers()):
            fill_row += [(f, i % 2 == 1), (C2, i % 2 == 0)]
        # row 0 meets every side pair of two C2s: right|right, left|left (Y columns facing)
        return [[TAP, C2, (C2, True), C2, TAP, C2, TAP],
                [TAP, (C2, True), (TAP, True), C2, (C2, True), TAP],
                fill_row + [C2, TAP]]
    raise ValueError(f"unknown context {kind!r} (row|array)")


def build(kind, out_dir=None, gds_dir=None, rows=None):
    """Write the context GDS `kind` (row|array) and return its path."""
    out_dir = Path(out_dir or common.BUILD / "drc_ctx")
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    rows = rows or default_rows(kind)
    for name in dict.fromkeys(_entry(e)[0] for r in rows for e in r):
        _load(ly, name, gds_dir)
    top = ly.create_cell(f"ctx_{kind}")
    place_rows(ly, top, rows)
    path = out_dir / f"ctx_{kind}.gds"
    tmp = out_dir / f".ctx_{kind}.tmp.gds"
    ly.write(str(tmp))
    tmp.replace(path)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(common.BUILD / "drc_ctx"))
    a = ap.parse_args(argv)
    for kind in ("row", "array"):
        print(build(kind, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
