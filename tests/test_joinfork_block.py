"""The generated block (block/blocks.yaml joinfork: block/gen_block.py, make joinfork
joinfork-drc joinfork-lvs): a fixed-seed join/fork network of at least 100 C2s of every
topology and inverters, placed at 80 % or more and routed with zero violations, DRC and
LVS clean; a fill cell removed must fail DRC, a via removed must fail LVS; the generator
is deterministic and refuses bad counts; a broken block entry is named."""
import re
import subprocess
import sys

import pytest

from block import blocks, gen_block, products, signoff, v2spice
from flow import common
from products import fresh          # tests/products.py: make's products, newer than their inputs

B = blocks.get("joinfork")
CELLS = common.library()
FILLS = {n for n, c in CELLS.items() if c.kind == "fill"}
# the narrowest filler: its removal leaves the smallest gap a row can have (one site)
NARROWEST = min(FILLS, key=lambda n: (CELLS[n].sites, n))
TAP = common.the_tap(CELLS)
C2 = {n for n, c in CELLS.items() if c.statetable}
INV = {n for n, c in CELLS.items() if c.function == {"Y": "!A"}}


def product(suffix):
    """build/joinfork/joinfork<suffix>, a product of `make joinfork` newer than its inputs."""
    return built(B.product(suffix))


def built(path, step=""):
    """A product of `make joinfork` (or `make joinfork-<step>`), newer than its inputs."""
    target = f"build/{B.name}/{step}/.pass" if step else f"build/{B.name}/.done"
    return fresh([path], target, f"{B.name}-{step}" if step else B.name)[0]


def test_generated_netlist_mix():
    _, ports, insts = v2spice.parse_verilog(B.netlist.read_text())
    cells = [c for c, _, _ in insts]
    assert sum(c in C2 for c in cells) >= 100
    assert {c for c in cells if c in C2} == C2, "a C2 topology missing"
    assert {c for c in cells if c in INV} == INV
    # joins and forks: some net read by more than one cell, no net by more than max_fanout
    reads = {}
    for cell, _, conns in insts:
        for p in CELLS[cell].inputs:
            reads[conns[p]] = reads.get(conns[p], 0) + 1
    assert max(reads.values()) > 1
    fan = __import__("yaml").safe_load(common.SPEC.read_text())["block_sdc"]["max_fanout"]
    assert max(reads.values()) <= fan
    assert all(p in reads for p in ports if p.startswith("i")), "a block input unread"


def test_routed_block_is_the_netlist():
    _, _, hand = v2spice.parse_verilog(B.netlist.read_text())
    _, _, routed = v2spice.parse_verilog(product(".pwr.v").read_text())
    got = {i: (c, conns) for c, i, conns in routed}
    for cell, inst, conns in hand:
        assert got[inst][0] == cell
        assert {p: n for p, n in got[inst][1].items() if p in conns} == conns, inst


LIBS = sorted((common.REPO / "lib" / "liberty").glob("*.lib"))


def _gen(seed, frac, caps=None):
    args = dict(B.generate)
    return gen_block.generate(B.top, seed, args["c2"], args["inverters"], args["inputs"], args["outputs"], 8,
                              CELLS, caps or gen_block.liberty_caps(LIBS), frac)


def test_generator_deterministic(tmp_path):
    frac = B.generate["max_load_frac"]
    a = _gen(B.generate["seed"], frac)
    assert a == _gen(B.generate["seed"], frac)
    assert a == B.netlist.read_text(), "the built netlist is not the generator's output for its entry"
    assert a != _gen(B.generate["seed"] + 1, frac)


def _pin_loads(text, pin_cap):
    load = {}
    for cell, _, conns in v2spice.parse_verilog(text)[2]:
        for p in CELLS[cell].inputs:
            load[conns[p]] = load.get(conns[p], 0.0) + pin_cap[cell]
    return load


@pytest.mark.parametrize("frac", [0.75, 0.5])
def test_generator_keeps_forked_loads_within_the_share(frac):
    """Every net read more than once (a fork) holds at most frac x its driver's
    max_capacitance of pins; with no share given, the same seed forks past it."""
    pin_cap, max_cap = caps = gen_block.liberty_caps(LIBS)
    lim = min(max_cap.values())
    text = _gen(B.generate["seed"], frac, caps)
    loads = _pin_loads(text, pin_cap)
    reads = {}
    for cell, _, conns in v2spice.parse_verilog(text)[2]:
        for p in CELLS[cell].inputs:
            reads[conns[p]] = reads.get(conns[p], 0) + 1
    forked = [n for n in loads if reads[n] > 1]
    assert forked and max(loads[n] for n in forked) <= frac * lim + 1e-9
    free = _pin_loads(_gen(B.generate["seed"], None, caps), pin_cap)
    assert max(free.values()) > frac * lim


def test_generator_names_a_cell_without_capacitance():
    pin_cap, max_cap = gen_block.liberty_caps(LIBS)
    gone = sorted(C2)[0]
    pin_cap.pop(gone)
    with pytest.raises(SystemExit, match=gone):
        _gen(1, 0.75, (pin_cap, max_cap))


def test_generator_refuses_bad_counts(tmp_path):
    out = tmp_path / "x.v"
    r = subprocess.run([sys.executable, "block/gen_block.py", "--out", str(out), "--top", "t", "--seed", "1",
                        "--c2", "0", "--inverters", "0", "--inputs", "2", "--outputs", "1"],
                       cwd=common.REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "counts out of range" in r.stderr
    assert not out.exists()


def test_generated_block_dense_and_clean():
    for name in ("pnr.log", f"{B.name}.util", "sta.rpt"):
        built(B.out / name)
    built(B.out / "drc" / "summary.txt", "drc")
    built(B.out / "lvs" / "summary.txt", "lvs")
    n, lines = products.route_violations(B.out, B.name)
    assert n == 0 and lines == [], (n, lines)
    u, _, core = products.utilisation(product(".def"), FILLS)
    assert products.util_ok(u, B.utilisation_min) and B.utilisation_min >= 0.80, u
    ours = products.util_file(B.out, B.name)
    assert abs(ours["utilisation"] - u) < 1e-4 and abs(ours["core_um2"] - core) < 1e-3
    assert not products.row_gaps(product(".def"))
    _, worst = products.tap_spacing(product(".def"), TAP)
    assert worst <= 14.0, worst
    counts, verdict = products.drc_summary(B.out)
    assert verdict == "PASS" and counts == {"magic": 0, "kit": 0, "yarcs": 0}, \
        f"{B.name}: DRC {verdict}: errors {counts} ({B.out / 'drc' / 'summary.txt'})"
    verdict, why = products.lvs_summary(B.out)
    assert verdict == "PASS", f"{B.name}: LVS {verdict}: {why} ({B.out / 'lvs' / 'summary.txt'})"
    sta = (B.out / "sta.rpt").read_text()
    assert "VIOLATED" not in sta and all(f"Corner: {c}" in sta for c in ("tt_025C_3v30", "ss_100C_3v00"))


def _remove_one(tmp_path, name, pick):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(product(".gds")))
    top = layout.cell(B.top)
    inst = next(i for i in top.each_inst() if pick(i.cell.name))
    inst.delete()
    return common.write_gds(layout, tmp_path / name)


def test_generated_block_fill_removed_fails_drc(tmp_path):
    gds = _remove_one(tmp_path, "nofill.gds", lambda n: n == NARROWEST)
    ok, runs = signoff.do_drc(gds, tmp_path, B.top)
    assert not ok
    assert next(r for r in runs if r.checker == "magic").count > 0


def test_generated_block_via_removed_fails_lvs(tmp_path):
    gds = _remove_one(tmp_path, "novia.gds", lambda n: n.startswith("VIA_L1M1"))
    ok, why = signoff.do_lvs(gds, product(".pwr.v"), tmp_path, top=B.top, def_path=product(".def"))
    assert not ok, f"{B.name}: LVS passed with a via removed: {why}"


# --- the block list's bad input --------------------------------------------------------
BAD_ENTRIES = [
    ("x:\n  top: t\n  sdc: block/block.sdc\n  floorplan: {utilisation: 0.8}\n", "x: no `netlist`"),
    ("x:\n  netlist: block/ring.v\n  top: t\n  sdc: s\n  floorplan: {utilisation: 1.2}\n",
     "x: floorplan utilisation 1.2 out of range"),
    ("x:\n  netlist: block/ring.v\n  top: t\n  sdc: s\n  floorplan: {rows: 3}\n", "x: floorplan must be"),
    ("x:\n  netlist: block/x.v\n  top: t\n  sdc: s\n  floorplan: {rows: 3, row_sites: 30}\n"
     "  generate: {script: block/gen_block.py}\n", "x: a generated netlist is written under build/"),
    ("X:\n  netlist: a\n", "X: a block name is lower case"),
    ("x:\n  netlist: a\n  top: t\n  sdc: s\n  floorplan: {rows: 3, row_sites: 30}\n  utilisation_min: 1.5\n",
     "x: utilisation_min 1.5"),
    ("x:\n  netlist: a\n  top: t\n  sdc: s\n  floorplan: {rows: 3, row_sites: 30}\n  seed: 3\n",
     "x: unknown keys"),
]


@pytest.mark.parametrize("text,msg", BAD_ENTRIES)
def test_bad_block_entry_named(tmp_path, text, msg):
    p = tmp_path / "blocks.yaml"
    p.write_text(text)
    with pytest.raises(blocks.BlockError, match="block/blocks.yaml: " + msg.replace("(", r"\(").replace("`", ".")):
        blocks.load(p)


def test_unknown_block_named():
    r = subprocess.run([sys.executable, "block/run_block.py", "pnr", "--block", "nokit"],
                       cwd=common.REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "no block nokit" in r.stderr


def test_failed_generation_keeps_the_netlist(tmp_path, monkeypatch):
    """A generator that fails leaves the netlist built before in place."""
    from block import run_block
    net = tmp_path / "build" / "g.v"
    net.parent.mkdir()
    net.write_text("// built before\n")
    bad = blocks.Block("g", net, "t", tmp_path / "s.sdc", {"rows": 1, "row_sites": 9}, 0.0,
                       {"script": "block/gen_block.py", "seed": 1, "c2": 0, "inverters": 0,
                        "inputs": 1, "outputs": 1}, "")
    with pytest.raises(SystemExit, match="failed"):
        run_block.generate(bad)
    assert net.read_text() == "// built before\n"


# --- the DEF readers' gates, planted on copies of the placed DEF ----------------------
def _def_without(tmp_path, pick):
    lines = product(".def").read_text().splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if pick(l))
    text = "".join(lines[:k] + lines[k + 1:])
    n = int(re.search(r"\nCOMPONENTS (\d+) ;", text).group(1))
    text = text.replace(f"\nCOMPONENTS {n} ;", f"\nCOMPONENTS {n - 1} ;")
    p = tmp_path / "x.def"
    p.write_text(text)
    return p


def test_planted_gap_and_missing_tap_caught(tmp_path):
    gap = _def_without(tmp_path, lambda l: f" {NARROWEST} + " in l)
    assert products.row_gaps(gap), "a removed filler left no gap"
    assert not products.row_gaps(product(".def"))
    notap = _def_without(tmp_path, lambda l: l.lstrip().startswith("- TAP_TAPCELL_ROW_2_") and f" {TAP} " in l)
    _, worst = products.tap_spacing(notap, TAP)
    assert worst > 14.0, worst
    _, worst = products.tap_spacing(product(".def"), TAP)
    assert worst <= 14.0


def test_route_violation_count_read(tmp_path):
    for n in (0, 1):
        (tmp_path / "pnr.log").write_text(f"...\nyarcs: detailed_route violations {n}\n")
        (tmp_path / "drt.rpt").write_text("" if n == 0 else "violation type: Short\n")
        got, lines = products.route_violations(tmp_path, "x")
        assert got == n and len(lines) == n
