"""DRC gate: Magic drc(full), the kit's KLayout deck and rules/yarcs_hv.drc.

Each checker returns a DrcRun (error count, error items with location, seconds).
The gate passes only when every checker counts zero (spec.yaml tolerances.drc_errors_max).

  .venv/bin/python -m flow.drc GDS [--top CELL] [--out DIR]
  .venv/bin/python -m flow.drc --signoff      (every cell between taps and the abutment array
                                               of every cell in groups, flow/arrays.py, the
                                               runs side by side ($CHAR_JOBS or the cores);
                                               summary in build/drc/summary.txt, errors
                                               named by cell)
"""
import argparse
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from flow import common
from flow import rules_json


@dataclass
class Item:
    category: str
    cell: str
    bbox: tuple          # um, (x1, y1, x2, y2), in `cell` coordinates
    text: str = ""


@dataclass
class DrcRun:
    checker: str         # magic | kit | yarcs
    count: int
    items: list = field(default_factory=list)
    seconds: float = 0.0
    log: str = ""
    report: str = ""

    def by_category(self):
        out = {}
        for it in self.items:
            out[it.category] = out.get(it.category, 0) + 1
        return out


class DrcToolError(common.FlowError):
    pass


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _bbox_of(text):
    nums = [float(n) for n in _NUM.findall(text)]
    xs, ys = nums[0::2], nums[1::2]
    if not xs or not ys:
        return None
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(path):
    """Items of a KLayout report database: (category, cell, bbox um)."""
    path = Path(path)
    if not path.exists():
        raise DrcToolError(f"KLayout wrote no report {path}")
    root = ET.parse(path).getroot()
    items = []
    for it in root.iter("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip().strip("'")
        # a category path 'a.b' is written as 'a'.'b' for sub-categories
        cat = cat.replace("'.'", ".")
        texts = [v.text or "" for v in it.iter("value")]
        boxes = [b for b in (_bbox_of(t.split(":", 1)[-1]) for t in texts) if b]
        if boxes:
            bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
        else:
            bbox = None
        items.append(Item(cat, cell, bbox, " | ".join(texts)))
    return items


def _klayout(deck, gds, workdir, name, extra, top=None):
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{name}.lyrdb"
    if report.exists():
        report.unlink()
    cmd = [common.tool("klayout"), "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"report={report}"] + extra
    if top:
        cmd += ["-rd", f"top_cell={top}"]
    rc, text, secs = common.run(cmd, workdir, f"{name}.log")
    if rc != 0 or not report.exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise DrcToolError(f"{name}: klayout {deck.name} failed (rc={rc}) on {gds}; "
                           f"log {workdir / (name + '.log')}:\n{tail}")
    items = parse_lyrdb(report)
    return DrcRun(name, len(items), items, secs, str(workdir / f"{name}.log"), str(report))


def run_kit(gds, workdir, top=None, threads=1):
    """The kit deck with its FEOL, BEOL and off-grid checks on (it runs none without);
    one thread: parallel runs come from make -j / pytest -n."""
    extra = ["-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
             "-rd", f"thr={threads}"]
    return _klayout(common.kit_drc_deck(), gds, workdir, "kit", extra, top)


def run_yarcs(gds, workdir, top=None, rules_file=None):
    """rules/yarcs_hv.drc with values from the rule table (written to workdir/rules.json)."""
    workdir = Path(workdir).resolve()
    if rules_file is None:
        rules_file = rules_json.write(workdir / "rules.json")
    if not common.HV_DECK.exists():
        raise DrcToolError(f"{common.HV_DECK} missing")
    return _klayout(common.HV_DECK, gds, workdir, "yarcs",
                    ["-rd", f"rules={Path(rules_file).resolve()}"], top)


def gds_top(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DrcToolError(f"{gds}: {len(tops)} top cells ({[c.name for c in tops]}); give one")
    return tops[0].name


def parse_magic(text):
    """Magic script output -> {cell: DrcRun}."""
    if "YARCS_DRC_ERROR" in text:
        msg = [l for l in text.splitlines() if l.startswith("YARCS_DRC_ERROR")][0]
        raise DrcToolError(f"magic: {msg}")
    if "YARCS_DRC_DONE" not in text:
        raise DrcToolError("magic: DRC script did not finish:\n" + "\n".join(text.splitlines()[-15:]))
    scale = None
    for line in text.splitlines():
        if line.startswith("YARCS_SCALE\t"):
            scale = float(line.split("\t")[1])
    out = {}
    for line in text.splitlines():
        parts = line.split("\t")
        if parts[0] == "YARCS_DRC_COUNT":
            out[parts[1]] = DrcRun("magic", int(parts[2] or 0))
        elif parts[0] == "YARCS_DRC_BOX":
            cell, why, box = parts[1], parts[2], [float(x) * scale for x in parts[3].split()]
            out[cell].items.append(Item(why, cell, tuple(box)))
    # Magic's count is of error tiles; never report fewer than the boxes it lists
    for r in out.values():
        r.count = max(r.count, len(r.items))
    return out


def run_magic(gds, workdir, cells=None, flatten=False):
    """Magic drc(full) on each of `cells` (default: the GDS top cell), one Magic run.
    flatten: check a flat copy (for contexts; Magic checks subcells standalone)."""
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    cells = cells or [gds_top(gds)]
    cmd = [common.tool("magic"), "-dnull", "-noconsole", "-rcfile", common.magicrc(),
           common.FLOW_DIR / "magic_drc.tcl"]
    rc, text, secs = common.run(cmd, workdir, "magic_drc.log",
                                env={"YARCS_GDS": str(gds), "YARCS_CELLS": " ".join(cells),
                                     "YARCS_FLATTEN": "1" if flatten else "0"})
    res = parse_magic(text)
    missing = [c for c in cells if c not in res]
    if missing:
        raise DrcToolError(f"magic: no DRC count for {missing} (log {workdir}/magic_drc.log)")
    for r in res.values():
        r.seconds = secs
        r.log = str(workdir / "magic_drc.log")
    return res


def gate(runs, max_errors=None):
    """(passed, message) for a list of DrcRun: every count must be <= drc_errors_max (0)."""
    if max_errors is None:
        max_errors = common.load_spec()["tolerances"]["drc_errors_max"]
    bad = [r for r in runs if r.count > max_errors]
    msg = ", ".join(f"{r.checker}={r.count}" for r in runs)
    return (not bad), msg


def run_all(gds, workdir, top=None, flatten=True):
    """All three checkers on one GDS top cell -> [magic, kit, yarcs] DrcRuns.
    Magic checks a flattened copy: errors of a subcell alone are not errors in context."""
    top = top or gds_top(gds)
    m = run_magic(gds, workdir, [top], flatten=flatten)[top]
    k = run_kit(gds, workdir, top)
    y = run_yarcs(gds, workdir, top)
    return [m, k, y]


def describe(run, limit=20, placed=None):
    """Text of a run's errors; with a context's placement list (flow/arrays.py) each
    error also names the placed cells it lies in."""
    from flow import arrays
    lines = [f"{run.checker}: {run.count} errors ({run.seconds:.1f} s)"]
    for it in run.items[:limit]:
        b = ", ".join(f"{c:.3f}" for c in it.bbox) if it.bbox else "?"
        where = arrays.cell_at(placed, it.bbox, it.cell) if placed else []
        lines.append(f"  {it.category} @ {it.cell} ({b})" + (f" in {' | '.join(where)}" if where else ""))
    if len(run.items) > limit:
        lines.append(f"  ... {len(run.items) - limit} more")
    return "\n".join(lines)


def cells_with_errors(runs, placed):
    """Sorted names of the placed cells that any error of `runs` lies in."""
    from flow import arrays
    out = set()
    for r in runs:
        for it in r.items:
            out |= {w.split(" ")[0] for w in arrays.cell_at(placed, it.bbox, it.cell)}
    return sorted(out)


def context_lines(top, runs, placed):
    """Summary lines of one checked context: verdict, counts, size, the cells with errors."""
    passed, msg = gate(runs)
    width = max((p["x1"] for p in placed), default=0)
    rows = len({p["row"] for p in placed})
    lines = [f"DRC {top}: {'PASS' if passed else 'FAIL'} ({msg}; {len(placed)} instances of "
             f"{len({p['cell'] for p in placed})} cells in {rows} row(s) of {width:.2f} um; "
             + ", ".join(f"{r.checker} {r.seconds:.1f} s" for r in runs) + ")"]
    if not passed:
        lines.append(f"  cells with errors: {', '.join(cells_with_errors(runs, placed)) or '?'}")
    for r in runs:
        if r.count:
            lines.append(describe(r, placed=placed))
    return passed, lines


def check_contexts(gds_list, out_dir, n_jobs=None):
    """Every checker on every context GDS (top cell = its file name), the runs side by
    side, n_jobs (default common.jobs()) at once; each context's runs in <out_dir>/<top>/.
    Returns [(top, passed, [magic, kit, yarcs], placement list, summary lines)] in order."""
    from concurrent.futures import ThreadPoolExecutor
    from flow import arrays
    out_dir = Path(out_dir)
    tops = [Path(g).stem for g in gds_list]
    checkers = {"magic": lambda g, w, t: run_magic(g, w, [t], flatten=True)[t],
                "kit": lambda g, w, t: run_kit(g, w, t),
                "yarcs": lambda g, w, t: run_yarcs(g, w, t)}
    # the largest contexts first, so the last runs to finish are short ones
    todo = sorted(((Path(g).stat().st_size, g, top, name) for g, top in zip(gds_list, tops) for name in checkers),
                  key=lambda t: -t[0])
    with ThreadPoolExecutor(max(1, min(n_jobs or common.jobs(), len(todo)))) as ex:
        futs = {(top, name): ex.submit(checkers[name], g, out_dir / top, top) for _, g, top, name in todo}
        out = []
        for g, top in zip(gds_list, tops):
            runs = [futs[(top, name)].result() for name in checkers]
            placed = arrays.placements(g)
            passed, lines = context_lines(top, runs, placed)
            out.append((top, passed, runs, placed, lines))
    return out


def check_context(kind, out_dir, gds_dir=None, cells=None):
    """Build context `kind` (row|array, the array in one piece) of `cells` and run every
    checker on it, one after the other (the tests' workers run side by side) ->
    (passed, runs, placement list, summary lines)."""
    from flow import arrays
    gds = arrays.build(kind, Path(out_dir) / "ctx", gds_dir, cells=cells)
    (_, passed, runs, placed, lines), = check_contexts([gds], out_dir, n_jobs=1)
    return passed, runs, placed, lines


def split_by_slot(runs, placed):
    """{slot: [DrcRun per checker, holding only the errors that lie in that slot]} of a
    batch context (flow/arrays.py build_batch).  An error that lies in no slot or in more
    than one, and Magic's error tiles beyond the boxes it lists, count in EVERY slot: the
    batch may make a slot fail that would pass alone, never the other way round."""
    from flow import arrays
    slot_of = {p["cell"]: p["slot"] for p in placed}
    slots = list(dict.fromkeys(p["slot"] for p in placed))
    out = {s: [] for s in slots}
    for r in runs:
        mine = {s: [] for s in slots}
        for it in r.items:
            where = {slot_of[w.split(" ")[0]] for w in arrays.cell_at(placed, it.bbox, it.cell)}
            for s in (where if len(where) == 1 else slots):
                mine[s].append(it)
        unlisted = max(0, r.count - len(r.items))
        for s in slots:
            out[s].append(DrcRun(r.checker, len(mine[s]) + unlisted, mine[s], r.seconds, r.log, r.report))
    return out


def check_batch(slots, out_dir):
    """Every slot of a batch context (flow/arrays.py build_batch: [(slot, gds folder, row
    entries)]) judged by one run of each checker -> ({slot: (passed, message naming the
    slot's cells with errors, [DrcRun of the slot per checker])}, placements, whole runs)."""
    from flow import arrays
    out_dir = Path(out_dir)
    gds = arrays.build_batch(slots, out_dir / "ctx")
    placed = arrays.placements(gds)
    top = gds_top(gds)
    runs = run_all(gds, out_dir / top, top)
    out = {}
    for slot, sruns in split_by_slot(runs, placed).items():
        passed, msg = gate(sruns)
        mine = [p for p in placed if p["slot"] == slot]
        text = (f"DRC {slot}: {'PASS' if passed else 'FAIL'} ({msg}; {len(mine)} instances in a batch of "
                f"{len({p['slot'] for p in placed})} slots, " + ", ".join(f"{r.checker} {r.seconds:.1f} s" for r in runs) + ")")
        if not passed:
            text += f" [errors in {', '.join(cells_with_errors(sruns, mine)) or 'no one slot: counted in every slot'}]"
        out[slot] = (passed, text, sruns)
    return out, placed, runs


def signoff(out_dir=None, gds_dir=None, cells=None, n_groups=None, n_jobs=None):
    """DRC of the sign-off contexts of every cell: the row and the abutment array's groups
    (flow/arrays.py build_groups), every checker on each, side by side -> (passed, summary
    text).  The summary names the cell of each error."""
    import shutil
    from flow import arrays
    out_dir = Path(out_dir or common.BUILD / "drc")
    ctx = out_dir / "ctx"
    row = arrays.build("row", ctx, gds_dir, cells=cells)
    groups = arrays.build_groups(ctx, gds_dir, cells, n_groups)
    # the array of an earlier build, checked in one piece, and the runs of groups gone
    keep = {g.stem for g in groups}
    for old in [ctx / "ctx_array.gds", ctx / "ctx_array.json"]:
        old.unlink(missing_ok=True)
    for old in [out_dir / "ctx_array", *out_dir.glob("ctx_array_g*")]:
        if old.is_dir() and old.name not in keep:
            shutil.rmtree(old)
    results = check_contexts([row] + groups, out_dir, n_jobs)
    lines, ok = [], True
    for top, passed, _, _, text in results:
        ok &= passed
        lines += text
    bad = [top for top, passed, *_ in results[1:] if not passed]
    lines.append(f"DRC ctx_array: {'PASS' if not bad else 'FAIL'} ({len(groups)} groups"
                 + (f"; failed: {', '.join(bad)}" if bad else "") + ")")
    text = "\n".join(lines)
    (out_dir / "summary.txt").write_text(text + "\n")
    return ok, text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?")
    ap.add_argument("--top")
    ap.add_argument("--out", help="run folder (default build/drc/<top>)")
    ap.add_argument("--signoff", action="store_true")
    ap.add_argument("--gds-dir", help="cell GDS folder for --signoff (default build/gds)")
    a = ap.parse_args(argv)
    if a.signoff:
        ok, text = signoff(a.out, a.gds_dir)
        print(text)
        return 0 if ok else 1
    if not a.gds:
        ap.error("give a GDS or --signoff")
    top = a.top or gds_top(a.gds)
    out = Path(a.out) if a.out else common.BUILD / "drc" / top
    runs = run_all(a.gds, out, top)
    for r in runs:
        print(describe(r))
    ok, msg = gate(runs)
    print(f"DRC {top}: {'PASS' if ok else 'FAIL'} ({msg})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(common.cli("flow.drc", main))
