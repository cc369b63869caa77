"""XOR gate: no yarcs cell may equal a kit cell on diff (65/20), poly (66/20) and met1 (68/20).

Every cell of cells/topologies.yaml (its <cell>.gds in the library folder, which must
exist), and any other file of the library prefix found there, is compared with every cell of the kit's
sky130_fd_sc_hd GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/*.gds) and of the
kit's thick-oxide library (../shared/kit/sky130_fd_sc_hvl/cells/*/*.gds), read in
place.  A pair "equals" when all three layers XOR to nothing, tried with the origins
aligned, with the kit cell's bounding box aligned to ours, and with the bounding
boxes of the three layers aligned.  Equal areas per layer are a necessary condition,
which the tests use as a cross-check of the XOR.

  .venv/bin/python -m flow.xor [--lib build/gds] [--out build/xor/xor_report.txt]
"""
import argparse
import glob
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from flow import common

XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}


@dataclass
class Shape3:
    """One cell's three layers, flattened and merged, in dbu of 1 nm."""
    name: str
    source: str
    regions: dict
    bbox: db.Box          # whole-cell bbox
    bbox3: db.Box         # bbox of the three layers

    @property
    def areas(self):
        return tuple(self.regions[k].area() for k in XOR_LAYERS)


def _shape3(layout, cell, source):
    scale = layout.dbu / 0.001
    regions = {}
    bbox3 = db.Box()
    for k, (l, d) in XOR_LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if abs(scale - 1.0) > 1e-12:
            r = r.transformed(db.ICplxTrans(scale))
        r.merge()
        regions[k] = r
        bbox3 += r.bbox()
    bb = cell.bbox()
    if abs(scale - 1.0) > 1e-12:
        bb = bb.transformed(db.ICplxTrans(scale))
    return Shape3(cell.name, source, regions, bb, bbox3)


def read_cells(gds, only_tops=True):
    ly = db.Layout()
    ly.read(str(gds))
    cells = ly.top_cells() if only_tops else list(ly.each_cell())
    return [_shape3(ly, c, str(gds)) for c in cells]


def kit_gds_files():
    hd = sorted(glob.glob(str(common.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "*.gds")))
    hvl = sorted(glob.glob(str(common.KIT_HVL / "cells" / "*" / "*.gds")))
    if not hd:
        raise common.NoKit("nokit: no sky130_fd_sc_hd GDS under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds")
    if not hvl:
        raise common.NoKit(f"nokit: no sky130_fd_sc_hvl GDS under {common.KIT_HVL}/cells")
    return hd + hvl


def kit_cells():
    """Every kit cell that draws any of the three layers (hd: all cells of its library GDS)."""
    out = []
    for f in kit_gds_files():
        for s in read_cells(f, only_tops=False):
            if any(not r.is_empty() for r in s.regions.values()):
                out.append(s)
    return out


def xor_area(a: Shape3, b: Shape3, shift):
    """Total XOR area (nm^2) of the three layers, b moved by `shift` (db.Vector)."""
    t = db.Trans(shift)
    return sum((a.regions[k] ^ b.regions[k].transformed(t)).area() for k in XOR_LAYERS)


def alignments(a: Shape3, b: Shape3):
    yield "origin", db.Vector(0, 0)
    if not a.bbox.empty() and not b.bbox.empty():
        yield "cell bbox", a.bbox.p1 - b.bbox.p1
    if not a.bbox3.empty() and not b.bbox3.empty():
        yield "layer bbox", a.bbox3.p1 - b.bbox3.p1


def compare(ours, kit):
    """[(our cell, kit cell, kit file, alignment)] of every equal pair, and for each
    of our cells its nearest kit cell (smallest XOR over the aligned candidates)."""
    equal, nearest = [], {}
    for a in ours:
        best = None
        for b in kit:
            for how, shift in alignments(a, b):
                x = xor_area(a, b, shift)
                if best is None or x < best[0]:
                    best = (x, b.name, how)
                if x == 0:
                    equal.append((a.name, b.name, b.source, how))
                    break
        nearest[a.name] = best
    return equal, nearest


def our_cells(lib_dir, names=None):
    """Shape3 of every cell of the list (each GDS must exist) and of any other
    <prefix>*.gds in lib_dir (a stray library file is checked too)."""
    from cells.library import prefix
    lib_dir = Path(lib_dir)
    names = list(names) if names is not None else list(common.library())
    files = [common.cell_gds(n, lib_dir) for n in names]
    files += sorted(f for f in lib_dir.glob(f"{prefix()}*.gds") if f.stem not in names)
    out = []
    for f in files:
        cells = read_cells(f)
        out += [c for c in cells if c.name == f.stem] or cells
    return out


def check_library(lib_dir, kit=None, names=None):
    """(equal pairs, nearest, #our cells, #kit cells) for the library folder `lib_dir`."""
    ours = our_cells(lib_dir, names)
    kit = kit if kit is not None else kit_cells()
    equal, nearest = compare(ours, kit)
    return equal, nearest, len(ours), len(kit)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=str(common.GDS_DIR))
    ap.add_argument("--out", default=str(common.BUILD / "xor" / "xor_report.txt"))
    a = ap.parse_args(argv)
    equal, nearest, n_ours, n_kit = check_library(a.lib)
    lines = [f"XOR diff/poly/met1: {n_ours} yarcs cells vs {n_kit} kit cells "
             f"(sky130_fd_sc_hd + sky130_fd_sc_hvl); alignments: origin, cell bbox, layer bbox"]
    for name, best in nearest.items():
        x, kname, how = best
        lines.append(f"  {name}: nearest {kname} ({how}), XOR area {x * 1e-6:.3f} um2")
    lines.append(f"equal pairs: {len(equal)}")
    for e in equal:
        lines.append(f"  EQUAL: {e[0]} == {e[1]} ({e[3]}) from {e[2]}")
    lines.append("XOR: PASS (no yarcs cell equals a kit cell)" if not equal else "XOR: FAIL")
    text = "\n".join(lines)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(text)
    return 0 if not equal else 1


if __name__ == "__main__":
    sys.exit(common.cli("flow.xor", main))
