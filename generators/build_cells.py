"""Build every cell of cells/topologies.yaml into build/gds/<cell>.gds (top cell = <cell>).

usage: python -m generators.build_cells [--out build/gds] [--topo cells/topologies.yaml] [--jobs N] [cell ...]
Each cell is written to a temporary file, read back and checked for connectivity
(generators/connect.py: every net of the cell list one connected piece, no two nets in
one), then renamed, so a failing cell never removes or truncates the GDS of a cell
already built and never leaves a GDS of its own; the other cells are still built and the
failures are listed at the end (exit 1), each naming the cell and the net.  Beside each
cell, <cell>.contacts.json records the licons the generator means to draw at each
contact; beside each logic cell, <cell>.gen.json records the generator's choices: width,
lower bound from the columns, the admissible width (spec.yaml placement), column order,
search counts, and each storage net's drain area per diffusion type as drawn beside its
bound over every single-strip arrangement (generators/logic.py drain_bound).  GDS are written without
time stamps: the same source gives the same bytes.
"""
import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from cells import library
from rules.sky130_hv import v
from generators import connect
from generators import template as T
from generators.cells import GENERATORS
from generators.draw import new_layout

ROOT = Path(__file__).resolve().parents[1]
TOPO = library.TOPO


class BuildError(ValueError):
    pass


def load_topologies(path=TOPO):
    """The checked cell list (cells.library); a broken entry names the file and the entry."""
    try:
        return library.load(path)
    except library.LibraryError as e:
        raise BuildError(str(e)) from None


def library_row(path=TOPO):
    w = library.row_w(path)
    return T.LogicRow(w["n"], w["p"])


def _json(rec, path):
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps(rec, indent=1) + "\n")
    os.replace(tmp, path)


def row_record(row):
    """The levels (um) a logic cell is drawn on: its diffusion bands, gate-contact levels,
    nwell and hvntm edges, diffusion-to-side distance, and where they differ from the
    library row's (a split row, template.split_row) the library's kept at the sides."""
    rec = {"gate_contact_levels": row.levels, "ndiff_um": [row.ndiff_bot, row.ndiff_top],
           "pdiff_um": [row.pdiff_bot, row.pdiff_top], "nwell_um": row.nwell_bot, "hvntm_top_um": row.hvntm_top,
           "implant_um": row.imp_y, "diff_side_um": row.diff_side}
    if row.base is not None:
        rec["at_sides_um"] = {k: a for k, (a, _) in row.side_levels().items()}
        rec["side_step_um"] = T.SIDE_STEP
    return rec


def build_one(cell, row, out):
    """Draw one cell, check its connectivity on the written bytes, then make it a product:
    <cell>.gds, <cell>.contacts.json (the licons the generator means to draw at each
    contact: generators/logic.py contact_plan) and, for a logic cell, <cell>.gen.json.  A
    cell that fails the check leaves no file and its earlier products as they were."""
    ly = new_layout()
    res = GENERATORS[cell.kind](ly, cell, row)
    if isinstance(res, tuple):              # tap, fill: (cell, width, plan, probes)
        _, width, plan, probes = res
    else:
        width, plan, probes = res.width, res.contacts, res.probes
    tmp = out / f".{cell.name}.tmp.gds"
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    try:
        ly.write(str(tmp), save)
        back = db.Layout()
        back.read(str(tmp))
        connect.check(back, back.cell(cell.name), probes, cell.signal_pins, cell.name)
        os.replace(tmp, out / f"{cell.name}.gds")
    finally:
        tmp.unlink(missing_ok=True)
    _json({"cell": cell.name, "licon_um": T.LICON, "licon_space_um": v("licon.2"), **plan},
          out / f"{cell.name}.contacts.json")
    if isinstance(res, tuple):
        return width, None
    _json({"cell": cell.name, "width_um": res.width, "sites": round(res.width / T.SITE_W),
           "lower_bound_um": res.lower_bound, "width_cap_um": res.width_cap, "shift_nm": res.shift,
           "search_nodes": res.search_nodes, "search_nodes_goal": res.search_nodes_goal,
           "storage_nets": res.storage, "drain_um2": res.drain, "drain_bound_um2": res.drain_bound,
           "row": row_record(res.row),
           "order": [[c.g, c.n and f"{c.n.dev}.{c.n.k}:{c.n.a}|{c.n.b}",
                      c.p and f"{c.p.dev}.{c.p.k}:{c.p.a}|{c.p.b}"] for c in res.order]},
          out / f"{cell.name}.gen.json")
    return res.width, res


def _build_named(name, topo, out):
    """One cell by name in a worker process: (width, None) or (None, the failure)."""
    cells = load_topologies(topo)
    try:
        return build_one(cells[name], library_row(topo), Path(out))[0], None
    except ValueError as e:              # GenError, template errors: name the cell
        return None, f"{name}: {e}"


def build(names=None, out=ROOT / "build" / "gds", topo=TOPO, jobs=1):
    """Build the cells (all, or `names`), `jobs` at a time (each cell's search is its own:
    the bytes do not depend on jobs); returns {cell: width}.  Raises BuildError listing
    every cell that failed after building all the others."""
    cells = load_topologies(topo)
    unknown = sorted(set(names or []) - set(cells))
    if unknown:
        raise BuildError(f"{Path(topo).name}: no cell {unknown}")
    row = library_row(topo)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    built, failed = {}, []
    todo = [name for name in cells if not names or name in names]
    if jobs > 1 and len(todo) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as pool:
            results = list(pool.map(_build_named, todo, [str(topo)] * len(todo), [str(out)] * len(todo)))
    else:
        results = []
        for name in todo:
            try:
                results.append((build_one(cells[name], row, out)[0], None))
            except ValueError as e:      # GenError, template errors: name the cell
                results.append((None, f"{name}: {e}"))
    for name, (width, err) in zip(todo, results):
        if err:
            failed.append(err)
        else:
            built[name] = width
    if failed:
        raise BuildError("cells not built (the others are):\n  " + "\n  ".join(failed))
    return built


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--topo", default=str(TOPO), help="the cell list (default cells/topologies.yaml)")
    ap.add_argument("--jobs", type=int, default=1, help="cells drawn side by side (default 1)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        built = build(a.cells or None, a.out, a.topo, max(1, a.jobs))
    except (BuildError, KeyError) as e:
        print(f"build_cells: {e}", file=sys.stderr)
        return 1
    for name, w in built.items():
        print(f"{name}: {w:.2f} x {T.ROW_H:.2f} um = {w * T.ROW_H:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
