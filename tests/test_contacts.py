"""Contact counts, read from the GDS of every cell: each diffusion (S/D) contact column, tap
column and gate contact holds the licons the generator means to draw there
(build/gds/<cell>.contacts.json, written by generators/build_cells.py), and what it means
is the most that fit: counted here again from the drawn diffusion's height at the
column, with licon.1, licon.2 and the enclosures of the rule table (rules/sky130_hv.py),
without the generator's code.  LVS and the extracted simulation do not see a column cut
to fewer contacts while the net stays connected; this does, naming cell and column.

Gate contacts are one licon each: a gate-contact level is one licon tall and its li1 pad
one li1 wide (generators/logic.py contact_plan).

Planted copies (klayout.db, in tmp folders): one licon removed from a multi-contact column
of every logic cell and from the tap, a gate contact removed, every column of
yarcs_inv_x4 cut to one licon, and contact plans that intend one licon more or fewer
than the drawn diffusion holds; each must fail naming the cell and the column."""
import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from cells import library
from products import fresh
from rules import sky130_hv as rt

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CELLS = list(library.load())
LOGIC = [n for n, c in library.load().items() if c.kind == "logic"]


def nm(um):
    return int(round(um * 1000))


LICON = nm(rt.v("licon.1"))
PITCH = LICON + nm(rt.v("licon.2"))
ENC = {"sd": nm(rt.v("licon.5c")), "tap": nm(rt.v("licon.7"))}      # above and below the column
ENC_X = {"sd": nm(rt.v("licon.5c")), "tap": 0}                      # each side (tap: far wider)
ROW_NAME = {"sd": "diffusion", "tap": "tap"}


def products(cell):
    gds, plan = GDS / f"{cell}.gds", GDS / f"{cell}.contacts.json"
    fresh([gds, plan], "build/gds/.done", "cells")
    try:
        return gds, json.loads(plan.read_text())
    except json.JSONDecodeError as e:
        pytest.fail(f"{plan}: not valid JSON ({e}); run `make cells`", pytrace=False)


# ------------------------------------------------------------------ counting, independent of the generator
def most_that_fit(height, enc):
    """Licons (licon.1 square, licon.2 apart) that fit in `height` nm with `enc` nm of
    enclosure above and below."""
    room = height - 2 * enc
    return 0 if room < LICON else (room - LICON) // PITCH + 1


def covered_heights(region, x, ylo, yhi, enc_x):
    """Heights (nm) of the y-intervals in [ylo, yhi] where `region` covers the whole strip
    of a licon centred at x with enc_x on each side."""
    strip = db.Box(x - LICON // 2 - enc_x, ylo, x + LICON // 2 + enc_x, yhi)
    gaps = sorted((p.bbox().bottom, p.bbox().top) for p in (db.Region(strip) - region).merged().each())
    out, y = [], ylo
    for g0, g1 in gaps:
        if g0 > y:
            out.append(g0 - y)
        y = max(y, g1)
    if yhi > y:
        out.append(yhi - y)
    return out


class Drawn:
    """The GDS of one cell: licon centres on diffusion/tap and on poly, the layers under them."""

    def __init__(self, gds, cell):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            pytest.fail(f"{gds}: no top cell {cell}", pytrace=False)
        L = lambda k: db.Region(top.begin_shapes_rec(ly.layer(*rt.LAYERS[k]))).merged()  # noqa: E731
        self.cell = cell
        self.diff, self.tap, poly, nwell = L("diff"), L("tap"), L("poly"), L("nwell")
        self.layer = {"sd": self.diff, "tap": self.tap}
        self.height = top.bbox_per_layer(ly.layer(*rt.LAYERS["boundary"])).height()
        self.nwell_bot = nwell.bbox().bottom if not nwell.is_empty() else self.height
        licons = db.Region(top.begin_shapes_rec(ly.layer(*rt.LAYERS["licon"])))
        licons.merged_semantics = False         # each licon by itself, even two that overlap
        ground = self.diff + self.tap
        self.on_diff = [p.bbox().center() for p in licons.interacting(ground).each()]
        self.on_poly = [p.bbox().center() for p in licons.not_interacting(ground).interacting(poly).each()]

    def half(self, y0, y1):
        """The row half holding [y0, y1]: below the nwell, or in it."""
        return (self.nwell_bot, self.height) if y0 >= self.nwell_bot else (0, self.nwell_bot)


def licons(n):
    return f"{n} licon{'' if n == 1 else 's'}"


def sd_name(cell, kind, r):
    if kind == "tap":
        return f"{cell}: tap column ({r['row']}-tap, net {r['net']})"
    strip = f", strip {r['strip']}" if "strip" in r else ""
    return f"{cell}: S/D column {r['column']} (x {r['x_um']:g} um, net {r['net']}, {r['row']} diffusion{strip})"


def problems(gds, plan):
    """Every place where the GDS and the contact plan disagree, or where the plan intends
    other than the most that fit in the drawn diffusion."""
    cell = plan["cell"]
    d = Drawn(gds, cell)
    out, used = [], set()
    for kind, key in (("sd", "diff_um"), ("tap", "tap_um")):
        for r in plan.get(kind, []):
            x = nm(r["x_um"])
            y0, y1 = (nm(y) for y in r[key])
            mine = [p for p in d.on_diff if p.x == x and y0 <= p.y <= y1]
            used |= {(p.x, p.y) for p in mine}
            what = sd_name(cell, kind, r)
            if len(mine) != r["licons"]:
                out.append(f"{what} holds {licons(len(mine))}, intended {r['licons']}")
            ylo, yhi = d.half(y0, y1)
            heights = covered_heights(d.layer[kind], x, ylo, yhi, ENC_X[kind])
            fit = max((most_that_fit(h, ENC[kind]) for h in heights), default=0)
            if fit != r["licons"]:
                tall = max(heights, default=0) / 1000
                out.append(f"{what} intends {r['licons']} licons, but {fit} fit in its drawn "
                           f"{ROW_NAME[kind]} ({tall:g} um tall at x {x / 1000:g})")
    for p in d.on_diff:
        if (p.x, p.y) not in used:
            out.append(f"{cell}: licon at ({p.x / 1000:g}, {p.y / 1000:g}) is in no contact column of "
                       f"{cell}.contacts.json")
    gates = plan.get("gate", [])
    for r in gates:
        x = nm(r["x_um"])
        lo, hi = (nm(y) for y in r["level_um"])
        mine = [p for p in d.on_poly if p.x == x and lo <= p.y <= hi]
        if len(mine) != r["licons"]:
            out.append(f"{cell}: gate contact of column {r['column']} (net {r['net']}, level {r['level']}) "
                       f"holds {licons(len(mine))}, intended {r['licons']}")
        # one licon: the level is one licon tall, the li1 pad one li1 wide
        if r["licons"] != 1 or most_that_fit(hi - lo, 0) != 1:
            out.append(f"{cell}: gate contact of column {r['column']} (net {r['net']}) intends "
                       f"{r['licons']} licons in a level {(hi - lo) / 1000:g} um tall: one fits")
    for p in d.on_poly:
        if not any(p.x == nm(r["x_um"]) for r in gates):
            out.append(f"{cell}: licon on poly at ({p.x / 1000:g}, {p.y / 1000:g}) is no gate contact of "
                       f"{cell}.contacts.json")
    return out


def judge(gds, plan):
    bad = problems(gds, plan)
    if bad:
        pytest.fail("\n".join(bad), pytrace=False)


# ------------------------------------------------------------------ the library
@pytest.mark.parametrize("cell", CELLS)
def test_every_contact_holds_the_licons_that_fit(cell):
    gds, plan = products(cell)
    judge(gds, plan)


@pytest.mark.parametrize("cell", CELLS)
def test_plan_covers_every_contact_of_the_cell(cell):
    """The plan lists a contact wherever the cell is contacted: a logic cell has S/D columns
    and one gate contact per gate column, the tap one column per tap."""
    plan = products(cell)[1]
    c = library.load()[cell]
    if c.kind == "logic":
        assert plan["sd"], f"{cell}: the contact plan lists no S/D column"
        cols = {r["column"] for r in plan["gate"]}
        fingers = sum(d.nf for d in c.devices)
        assert 0 < len(cols) <= fingers, f"{cell}: {len(cols)} gate contacts for {fingers} fingers"
    elif c.kind == "tap":
        assert sorted(r["net"] for r in plan["tap"]) == ["VGND", "VPWR"], f"{cell}: tap columns {plan['tap']}"


# ------------------------------------------------------------------ planted copies
def plant(gds, cell, tmp_path, remove=(), add=()):
    """A copy of the cell's GDS with the licons centred at `remove` taken out and licon
    squares added at `add` (nm centres)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.layer(*rt.LAYERS["licon"])
    gone = set(remove)
    for s in list(top.shapes(li).each()):
        c = s.bbox().center()
        if (c.x, c.y) in gone:
            top.shapes(li).erase(s)
            gone.discard((c.x, c.y))
    assert not gone, f"{cell}: no licon at {sorted(gone)} to remove"
    h = LICON // 2
    for x, y in add:
        top.shapes(li).insert(db.Box(x - h, y - h, x + h, y + h))
    out = tmp_path / f"{cell}.gds"
    ly.write(str(out))
    return out


def column_licons(gds, cell, r, key="diff_um"):
    d = Drawn(gds, cell)
    y0, y1 = (nm(y) for y in r[key])
    return sorted(((p.x, p.y) for p in d.on_diff if p.x == nm(r["x_um"]) and y0 <= p.y <= y1),
                  key=lambda t: t[1])


@pytest.mark.parametrize("cell", LOGIC)
def test_one_licon_removed_is_named(cell, tmp_path):
    """One licon taken out of the first multi-contact S/D column (its top one): the cell
    and that column are named, with the count it holds.  A cell whose every finger is of
    the smallest bin holds one licon per column: its first column's only licon goes."""
    gds, plan = products(cell)
    r = next((r for r in plan["sd"] if r["licons"] > 1), None) or plan["sd"][0]
    assert r["licons"] >= 1, f"{cell}: S/D column {r} intends no licon"
    ps = column_licons(gds, cell, r)
    bad = problems(plant(gds, cell, tmp_path, remove=[ps[-1]]), plan)
    want = f"{sd_name(cell, 'sd', r)} holds {licons(r['licons'] - 1)}, intended {r['licons']}"
    assert bad == [want], f"{cell}: expected only '{want}', got {bad}"


def test_one_licon_removed_from_the_tap_is_named(tmp_path):
    cell = "yarcs_tap"
    gds, plan = products(cell)
    r = next(r for r in plan["tap"] if r["licons"] > 1)
    ps = column_licons(gds, cell, r, "tap_um")
    bad = problems(plant(gds, cell, tmp_path, remove=[ps[0]]), plan)
    assert bad == [f"{sd_name(cell, 'tap', r)} holds {licons(r['licons'] - 1)}, intended {r['licons']}"], bad


def test_gate_contact_removed_is_named(tmp_path):
    """Gate contacts hold one licon each (none has more to lose one of): the copy without
    the inverter's gate contact is named by column and net."""
    cell = "yarcs_inv_x1"
    gds, plan = products(cell)
    assert all(r["licons"] == 1 for r in plan["gate"]), plan["gate"]
    g = plan["gate"][0]
    d = Drawn(gds, cell)
    p = next(p for p in d.on_poly if p.x == nm(g["x_um"]))
    bad = problems(plant(gds, cell, tmp_path, remove=[(p.x, p.y)]), plan)
    assert bad == [f"{cell}: gate contact of column {g['column']} (net {g['net']}, level {g['level']}) "
                   f"holds 0 licons, intended 1"], bad


def test_inv_x4_every_column_cut_to_one_is_named(tmp_path):
    """Every S/D column of yarcs_inv_x4 cut to one licon (connectivity unchanged, so DRC,
    LVS and the simulation pass it): every column is named."""
    cell = "yarcs_inv_x4"
    gds, plan = products(cell)
    cut = []
    for r in plan["sd"]:
        cut += column_licons(gds, cell, r)[1:]
    bad = problems(plant(gds, cell, tmp_path, remove=cut), plan)
    multi = [r for r in plan["sd"] if r["licons"] > 1]
    assert len(multi) == len(plan["sd"]) >= 10, f"{cell}: columns {plan['sd']}"
    for r in multi:
        want = f"{sd_name(cell, 'sd', r)} holds 1 licon, intended {r['licons']}"
        assert want in bad, f"{cell}: expected '{want}' among {bad}"
    assert len(bad) == len(multi), bad


def test_extra_licon_is_named(tmp_path):
    """A licon more than intended in a column (the other side of the count): named."""
    cell = "yarcs_inv_x1"
    gds, plan = products(cell)
    r = plan["sd"][0]
    ps = column_licons(gds, cell, r)
    y0 = nm(r["diff_um"][0])
    extra = (ps[0][0], y0 + LICON // 2)        # inside the column's band, overlapping the first
    bad = problems(plant(gds, cell, tmp_path, add=[extra]), plan)
    assert f"{sd_name(cell, 'sd', r)} holds {r['licons'] + 1} licons, intended {r['licons']}" in bad, bad


@pytest.mark.parametrize("delta", [-1, 0, 1])
def test_plan_intending_other_than_what_fits_is_named(delta):
    """A contact plan intending one licon fewer (a generator that under-contacts and draws
    what it intends is caught by the count from the diffusion) or one more than fit fails;
    the plan as built passes."""
    cell = "yarcs_inv_x2"
    gds, plan = products(cell)
    bad_plan = copy.deepcopy(plan)
    r = bad_plan["sd"][1]
    fit = r["licons"]
    r["licons"] += delta
    bad = problems(gds, bad_plan)
    if delta == 0:
        assert bad == [], bad
    else:
        name = sd_name(cell, "sd", r)
        assert f"{name} intends {fit + delta} licons, but {fit} fit in its drawn diffusion " \
               f"({r['diff_um'][1] - r['diff_um'][0]:g} um tall at x {r['x_um']:g})" in bad, bad


# ------------------------------------------------------------------ the count's own edges
@pytest.mark.parametrize("n", [1, 2, 4])
def test_most_that_fit_edges(n):
    """A diffusion exactly tall enough for n licons holds n; one grid step shorter n - 1;
    one grid step taller still n (one more needs a whole pitch)."""
    enc, grid = ENC["sd"], nm(rt.GRID)
    exact = 2 * enc + n * LICON + (n - 1) * (PITCH - LICON)
    got = [most_that_fit(h, enc) for h in (exact - grid, exact, exact + grid, exact + PITCH - grid)]
    assert got == [n - 1, n, n, n], f"{exact} nm tall: {got}"


@pytest.mark.parametrize("dx,fits", [(0, True), (5, False), (-5, True)])
def test_covered_height_needs_the_side_enclosure(dx, fits):
    """A diffusion whose upper part ends licon.5c right of the licon counts that part
    (dx 0, or wider); one grid step short it does not: the column holds only the lower
    part's licons."""
    enc = ENC_X["sd"]
    x = 1000
    low = db.Box(0, 0, 3000, 400)
    high = db.Box(0, 400, x + LICON // 2 + enc - dx, 1000)
    reg = db.Region()
    reg.insert(low)
    reg.insert(high)
    heights = covered_heights(reg.merged(), x, 0, 1000, enc)
    assert heights == ([1000] if fits else [400]), heights
