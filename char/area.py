"""Cell areas for the Liberty files: width x row height, from the layout views.

Order of sources: the built GDS (build/gds/<cell>.gds, boundary 235/4: the layout
itself), then the committed LEF (lib/lef/yarcs.lef, MACRO SIZE, made from it).  A cell
found in neither gets a PLACEHOLDER area (marked in the Liberty comment, and failing
the area check of char/checks.py) from the site count in cells/topologies.yaml when it
has one, else from one site.
"""
import re
from pathlib import Path

from char.common import ROOT, CharError, library, load_spec

LEF = ROOT / "lib" / "lef" / "yarcs.lef"
GDS_DIR = ROOT / "build" / "gds"
BOUNDARY = (235, 4)


def lef_sizes(path=LEF):
    """{macro: (w, h)} from MACRO ... SIZE w BY h lines."""
    path = Path(path)
    if not path.exists():
        return {}
    sizes = {}
    macro = None
    for line in path.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0] == "MACRO":
            macro = tok[1]
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and macro:
            sizes[macro] = (float(m.group(1)), float(m.group(2)))
    return sizes


def gds_size(cell, gds_dir=GDS_DIR):
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.exists():
        return None
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    if top is None:
        raise CharError(f"{path}: no top cell {cell}")
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        raise CharError(f"{path}: no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = top.bbox_per_layer(li)
    return box.width() * ly.dbu, box.height() * ly.dbu


def cell_areas(spec=None):
    """{cell: (area um2, source text)} for every cell of the topology list."""
    spec = spec or load_spec()
    site = spec["row"]["site"]
    h_row = spec["row"]["height_um"]
    lef = lef_sizes()
    out = {}
    for name, cell in library().items():
        size = gds_size(name)
        if size:
            w, h = size
            out[name] = (round(w * h, 6), f"area from build/gds/{name}.gds boundary {w:g} x {h:g}")
            continue
        if name in lef:
            w, h = lef[name]
            out[name] = (round(w * h, 6), f"area from {LEF.relative_to(ROOT)} SIZE {w:g} x {h:g}")
            continue
        sites = cell.sites or 1
        w = sites * site["width_um"]
        out[name] = (round(w * h_row, 6),
                     f"PLACEHOLDER area: no LEF or GDS yet, {sites} site(s) x {h_row:g}")
    return out
