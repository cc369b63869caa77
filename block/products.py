"""Readers of a routed block's products, apart from the tools that wrote them: the placed
DEF with the cell LEF (rows, components, utilisation), the route and sign-off summaries.
Used by the tests and by block/report.py.

Utilisation here is computed from the DEF and the LEF alone (the cells' areas, fills not
counted, over the rows' area); block/pnr.tcl writes OpenROAD's own figure to NAME.util.
"""
import pathlib
import re
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEF = ROOT / "lib" / "lef" / "yarcs.lef"


class Component(NamedTuple):
    name: str
    cell: str
    x: int          # DEF units
    y: int
    orient: str


class Row(NamedTuple):
    x: int
    y: int
    length: int     # DEF units
    orient: str


def lef_sizes(lef=LEF):
    """{macro: (width, height)} in DEF units (nm) from the SIZE lines."""
    text = pathlib.Path(lef).read_text()
    return {m: (round(float(w) * 1000), round(float(h) * 1000)) for m, w, h in
            re.findall(r"MACRO (\S+)\s.*?SIZE (\S+) BY (\S+) ;", text, re.S)}


def read_def(path):
    """(units per um, [Component], [Row], die (x0, y0, x1, y1)) of a placed DEF."""
    text = pathlib.Path(path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    die = tuple(map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups()))
    body = text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    comps = [Component(n, c, int(x), int(y), o) for n, c, x, y, o in re.findall(
        r"^\s+- (\S+) (\S+)(?: \+ SOURCE \S+)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;", body, re.M)]
    n_decl = int(re.search(r"\nCOMPONENTS (\d+) ;", text).group(1))
    if len(comps) != n_decl:
        raise ValueError(f"{path}: {n_decl} components declared, {len(comps)} read")
    rows = [Row(int(x), int(y), int(n) * int(s), o) for x, y, o, n, s in re.findall(
        r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    return units, comps, rows, die


def utilisation(def_path, fills, lef=LEF):
    """(utilisation, cell area um2, core area um2): every component but the fills, over
    the area of the rows."""
    units, comps, rows, _ = read_def(def_path)
    size = lef_sizes(lef)
    row_h = {size[c.cell][1] for c in comps}
    if len(row_h) != 1:
        raise ValueError(f"{def_path}: cells of several heights {sorted(row_h)}")
    h = row_h.pop()
    cells = sum(size[c.cell][0] * size[c.cell][1] for c in comps if c.cell not in fills)
    core = sum(r.length * h for r in rows)
    return cells / core, cells / units ** 2, core / units ** 2


def util_ok(value, minimum):
    """The utilisation gate: at least the block's utilisation_min."""
    return value >= minimum


def row_gaps(def_path, lef=LEF):
    """[(row y um, x um, what)] where a row is not one abutting run of cells from its
    start to its end (a gap, an overlap, or not filled to the end)."""
    _, comps, rows, _ = read_def(def_path)
    size = lef_sizes(lef)
    bad = []
    for r in rows:
        cells = sorted((c.x, size[c.cell][0], c.cell) for c in comps if c.y == r.y)
        edge = r.x
        for x, w, cell in cells:
            if x != edge:
                bad.append((r.y / 1000, x / 1000, f"{'gap' if x > edge else 'overlap'} before {cell}"))
            edge = x + w
        if edge != r.x + r.length:
            bad.append((r.y / 1000, edge / 1000, "row not filled to its end"))
    return bad


def tap_spacing(def_path, tap, lef=LEF):
    """{row y um: [x um of each tap]} and the largest distance (um) from any point of a
    row to the nearest tap of that row."""
    _, comps, rows, _ = read_def(def_path)
    size = lef_sizes(lef)
    w = size[tap][0]
    taps, worst = {}, 0.0
    for r in rows:
        xs = sorted(c.x for c in comps if c.y == r.y and c.cell == tap)
        taps[r.y / 1000] = [x / 1000 for x in xs]
        if not xs:
            return taps, float("inf")
        # farthest point from a tap: a row end, or the middle between two taps
        worst = max(worst, xs[0] - r.x, r.x + r.length - (xs[-1] + w),
                    *[(b - (a + w)) / 2 for a, b in zip(xs, xs[1:])])
    return taps, worst / 1000


def route_violations(out, name):
    """(violations by the pnr log, lines of the detailed router's DRC report)."""
    log = (pathlib.Path(out) / "pnr.log").read_text()
    m = re.findall(r"yarcs: detailed_route violations (\d+)", log)
    n = int(m[-1]) if m else None
    rpt = pathlib.Path(out) / "drt.rpt"
    lines = [l for l in rpt.read_text().splitlines() if l.strip()] if rpt.is_file() else None
    return n, lines


def util_file(out, name):
    """OpenROAD's figure: {utilisation, cells_um2, core_um2, taps, rows, row_sites}."""
    words = (pathlib.Path(out) / f"{name}.util").read_text().split()
    return {k: float(v) for k, v in zip(words[0::2], words[1::2])}


def drc_summary(out):
    """{checker: count} and the verdict line of <out>/drc/summary.txt."""
    text = (pathlib.Path(out) / "drc" / "summary.txt").read_text()
    counts = {c: int(n) for c, n in re.findall(r"^(\w+): (\d+) errors", text, re.M)}
    verdict = re.search(r"^DRC \S+ .*?: (PASS|FAIL)", text, re.M)
    return counts, verdict.group(1) if verdict else None


def lvs_summary(out):
    """(PASS or FAIL, the reason: on a failure the first mismatch netgen lists) of
    <out>/lvs/summary.txt."""
    text = (pathlib.Path(out) / "lvs" / "summary.txt").read_text()
    m = re.search(r"^LVS \S+: (PASS|FAIL) \((.*)\); layout ", text, re.M)
    return (m.group(1), m.group(2)) if m else (None, text.strip())
