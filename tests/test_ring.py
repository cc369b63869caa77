"""The four-stage control ring (block/ring.v, make ring ring-drc ring-lvs): its start-up
proved over every initial state and interleaving (block/ring_logic.py) and the planted
rings that must fail it; the routed ring's netlist (every cell of the list doing real
work), the power-up in ngspice against the proof, utilisation, route, DRC and LVS, with
a fill cell removed (DRC must fail) and a via removed (LVS must fail, naming the open
net).  Every product read is make's and newer than its inputs (tests/products.py); a
netlist whose start-up check fails fails each test that needs its resting state with
what is wrong, naming the block (tests/test_block_failures.py plants such netlists)."""
import functools
import json
import re

import klayout.db as db
import pytest
import yaml

from block import blocks, products, ring_logic, signoff, v2spice
from flow import common
from products import fresh          # tests/products.py: make's products, newer than their inputs

B = blocks.get("ring")
CELLS = common.library()
FILLS = {n for n, c in CELLS.items() if c.kind == "fill"}
# the narrowest filler: its removal leaves the smallest gap a row can have (one site)
NARROWEST = min(FILLS, key=lambda n: (CELLS[n].sites, n))
TAP = common.the_tap(CELLS)
RING = B.netlist.read_text()
# the state the ring rests in while start is low (block/ring.v header)
REST = {"c0": 1, "g01": 0, "c1": 0, "c2": 0, "c3": 0, "n1": 1, "n2": 1, "n3": 1}


def product(suffix):
    """build/ring/ring<suffix>, a product of `make ring` newer than its inputs."""
    return built(B.product(suffix))


def built(path, step=""):
    """A product of `make ring` (or of `make ring-<step>`), newer than every input make
    lists for it; missing or older fails the test naming it and the make goal."""
    target = f"build/{B.name}/{step}/.pass" if step else f"build/{B.name}/.done"
    return fresh([path], target, f"{B.name}-{step}" if step else B.name)[0]


@functools.lru_cache(maxsize=None)
def _explored(netlist, start):
    """(block/ring_logic.py's Result or None, its refusal or '') of a netlist, once per session."""
    try:
        return ring_logic.explore(netlist, start), ""
    except ring_logic.RingLogicError as e:
        return None, str(e)


def proof(netlist=None):
    """block/ring_logic.py's exploration of the block's netlist; a netlist it refuses
    fails the test naming the block and what is wrong."""
    res, err = _explored(netlist or B.netlist, B.start)
    if err:
        pytest.fail(f"{B.name}: {err}", pytrace=False)
    return res


def proved_rest():
    """The one state the block's netlist rests in with start low (the proof's); a netlist
    whose start-up check fails fails the test with what is wrong, naming the block
    (ring_logic.rest_state's message)."""
    res = proof()
    if not res.ok:
        pytest.fail(f"{B.name}: {B.netlist}: the start-up check fails: {'; '.join(res.why)}", pytrace=False)
    return res.terminals[0]


def explore_text(tmp_path, text, name="planted"):
    p = tmp_path / "ring.v"
    p.write_text(text)
    try:
        return ring_logic.explore(p, B.start)
    except ring_logic.RingLogicError as e:
        pytest.fail(f"{B.name}, planted case {name}: {e}", pytrace=False)


def base_check(netlist):
    """What is wrong with the block's own netlist ('' when its start-up check passes)."""
    res, err = _explored(netlist, B.start)
    return err or ("" if res.ok else "; ".join(res.why))


def swap(text, old, new):
    assert old in text, f"block/ring.v no longer has {old!r}: update the planted case"
    return text.replace(old, new, 1)


# --- start-up, proved on the logic -------------------------------------------------
def test_ring_start_up_proved():
    res = proof()
    assert res.ok, f"{B.name}: " + ring_logic.describe(res, B.netlist)
    rest = res.terminals[0]
    assert {k: rest[k] for k in REST} == REST, f"{B.name}: resting state {rest}, not block/ring.v's {REST}"
    assert sorted(res.loop) == sorted(["s0", "gs", "s1", "s2", "s3", "i1", "i2", "i3"]), \
        f"{B.name}: loop gates {res.loop}, not the four stages, the start gate and the three inverters"
    # every stage fires on every cycle: one cycle of the fixed interleaving has each twice
    for st in ("s0", "s1", "s2", "s3"):
        assert res.period.count(st) == 2, f"{B.name}: stage {st} fires {res.period.count(st)} times in one cycle {res.period}"


def test_ring_logic_file_written_by_make():
    text = product(".logic.txt").read_text()
    assert text.rstrip().endswith("PASS"), f"{B.name}: {product('.logic.txt')} says the start-up check fails:\n{text}"
    rest = " ".join(f"{k}={v}" for k, v in REST.items())
    assert "one terminal state, " + rest in text, f"{B.name}: {product('.logic.txt')} has not the resting state {rest}"


# each planted ring breaks one part of the argument in block/ring.v's header
PLANTED = [
    # no inverting link: stage 0 takes c3 as its request, stage 3 takes !c0 as its
    # acknowledge (a new inverter) - the resting states of a plain C2 ring come back
    ("plain ring", lambda t: swap(swap(t, ".A(n3), .B(n1), .Y(c0)", ".A(c3), .B(n1), .Y(c0)"),
                                  ".A(c2), .B(c0), .Y(c3)", ".A(c2), .B(n0), .Y(c3)").replace(
        "  yarcs_inv_x2    i1 (", "  yarcs_inv_x1    i0 (.A(c0), .Y(n0));\n  yarcs_inv_x2    i1 (").replace(
        "wire c0,", "wire n0, c0,"), "terminal"),
    # start not on the gate: g01 passes c0 always - the ring never rests (a cycle)
    ("no start gate", lambda t: swap(t, ".A(c0), .B(start), .Y(g01)", ".A(c0), .B(hi), .Y(g01)"), "cycle"),
    # stage 3 symmetric: two resting states while start is low
    ("stage 3 symmetric", lambda t: swap(t, "yarcs_c2asym_f0 s3", "yarcs_c2sym_f0  s3"), "terminal"),
    # start on A instead of the plus input: g01 sticks at 1 once high, the ring stops
    ("start on A", lambda t: swap(t, ".A(c0), .B(start), .Y(g01)", ".A(start), .B(c0), .Y(g01)"), "run"),
    # the acknowledge into stage 2 not inverted: stage 2 = C(c1, c3)
    ("ack not inverted", lambda t: swap(t, ".A(c1), .B(n3), .Y(c2)", ".A(c1), .B(c3), .Y(c2)"), "any"),
]


@pytest.mark.parametrize("name,damage,why", PLANTED, ids=[p[0] for p in PLANTED])
def test_planted_ring_fails(tmp_path, name, damage, why):
    wrong = base_check(B.netlist)
    if wrong:
        pytest.fail(f"{B.name}: {B.netlist} itself fails the start-up check ({wrong}): the planted case "
                    f"{name} can show nothing", pytrace=False)
    res = explore_text(tmp_path, damage(RING), name)
    assert not res.ok, f"{name}: passed\n{ring_logic.describe(res, name)}"
    if why == "terminal":
        assert len(res.terminals) > 1, ring_logic.describe(res, name)
    elif why == "cycle":
        assert res.livelock, ring_logic.describe(res, name)
    elif why == "run":
        assert len(res.terminals) == 1 and (res.deadlocks or res.stalled), ring_logic.describe(res, name)


def test_ring_logic_bad_input(tmp_path):
    p = tmp_path / "bad.v"
    p.write_text(RING.replace("yarcs_inv_x4    i3", "yarcs_nokit_inv i3"))
    with pytest.raises(ring_logic.RingLogicError, match=r"bad\.v: instance i3: cell yarcs_nokit_inv"):
        ring_logic.explore(p, "start")
    p.write_text(RING.replace("yarcs_inv_x4    i3", f"{TAP} i3"))
    with pytest.raises(ring_logic.RingLogicError, match="instance i3.*no logic"):
        ring_logic.explore(p, "start")
    with pytest.raises(ring_logic.RingLogicError, match="no block input go"):
        ring_logic.explore(B.netlist, "go")
    p.write_text(RING.replace(".A(c2), .B(c0), .Y(c3)", ".A(c2), .B(cx), .Y(c3)"))
    with pytest.raises(ring_logic.RingLogicError, match="instance s3: input net cx has no driver"):
        ring_logic.explore(p, "start")


# --- every cell of the list, doing real work -----------------------------------------
def folded_c2s():
    """The C2s drawn folded (F2, F2N, F2P ...): not in the ring (GAPS.md: its start-up proof
    enumerates 2**bits states), placed and routed in the join block and the join/fork block."""
    return {n for n, c in CELLS.items() if c.statetable and c.folding != "F0"}


def test_folded_c2s_are_routed_in_the_join_blocks():
    """Every C2 not in the ring is a folding of an unfolded C2's topology (its circuit at
    any W: study/folding.py topology), and both join blocks hold it; while there is one,
    GAPS.md lists the ring as not yet holding every cell."""
    from study.folding import topology
    gaps = (common.REPO / "GAPS.md").read_text()
    assert not folded_c2s() or "| ring uses every cell |" in gaps, "GAPS.md: no row for the ring's missing cells"
    f0 = {topology(CELLS[n]) for n, c in CELLS.items() if c.statetable and c.folding == "F0"}
    for n in folded_c2s():
        assert topology(CELLS[n]) in f0, f"{n}: no unfolded C2 of its topology"
    for blk in ("block", "joinfork"):
        pwr = common.REPO / "build" / blk / f"{blk}.pwr.v"
        fresh([pwr], f"build/{blk}/.done", blk)
        used = {cell for cell, _, _ in v2spice.parse_verilog(pwr.read_text())[2]}
        assert folded_c2s() <= used, f"{blk}: folded C2s not routed: {sorted(folded_c2s() - used)}"


def test_ring_uses_every_cell_doing_work():
    _, ports, insts = v2spice.parse_verilog(product(".pwr.v").read_text())
    used = {cell for cell, _, _ in insts}
    want = set(CELLS) - folded_c2s()
    assert used == want, f"not in the routed ring: {sorted(want - used)}; not of the ring: {sorted(used - want)}"
    readers = {}
    for cell, inst, conns in insts:
        for p in CELLS[cell].inputs:
            readers.setdefault(conns[p], []).append((cell, inst, p))
    outs = {"y0", "y1", "y2", "y3"}
    assert ports[:5] == ["start", "y0", "y1", "y2", "y3"], f"{product('.pwr.v')}: ports {ports}"
    for cell, inst, conns in insts:
        c = CELLS[cell]
        for o in c.outputs:
            # every output is read by a cell or is a block output
            assert conns[o] in readers or conns[o] in outs, f"{inst} ({cell}): {o} drives nothing"
        if c.tie:
            # a tie drives a real input: an inverter or the plus input of an asymmetric C2
            assert readers.get(conns[c.outputs[0]]), f"{inst}: tie output unread"
    # each C2 topology is a stage of the loop; the buffers drive the outputs
    res = proof()
    _, _, hand = v2spice.parse_verilog(RING)
    loop_cells = {cell for cell, inst, _ in hand if inst in res.loop}
    c2 = {n for n, c in CELLS.items() if c.statetable} - folded_c2s()
    assert c2 <= loop_cells, f"C2 topologies not in the loop: {c2 - loop_cells}"
    bufs = {n for n, c in CELLS.items() if c.function == {"Y": "A"}}
    drivers = {conns[CELLS[cell].outputs[0]]: cell for cell, _, conns in insts if CELLS[cell].outputs}
    assert {drivers[y] for y in outs} == bufs, \
        f"{B.name}: outputs driven by {[drivers[y] for y in sorted(outs)]}, not by every buffer {sorted(bufs)}"
    for cell, inst, conns in insts:
        assert conns.get("VPWR") == conns.get("VPB") == "VPWR", inst
        assert conns.get("VGND") == conns.get("VNB") == "VGND", inst


# --- power-up in ngspice vs the proof ---------------------------------------------
def powerup_mismatches(data, rest, min_crossings=10):
    """Differences between the power-up runs and the proof's resting state."""
    bad = []
    for r in data["runs"]:
        tag = f"{r['corner']} ramp {r['ramp_ns']:g} ns"
        for net, level in rest.items():
            if r["hold"].get(net) != level:
                bad.append(f"{tag}: {net} rests at {r['hold'].get(net)}, proof {level}")
        if r["moving_in_hold"]:
            bad.append(f"{tag}: {r['moving_in_hold']} move while start is low")
        for net in ("c0", "c1", "c2", "c3", "y0", "y1", "y2", "y3"):
            if r["crossings_run"].get(net, 0) < min_crossings:
                bad.append(f"{tag}: {net} crosses vdd/2 {r['crossings_run'].get(net, 0)} times after start")
    return bad


def test_ring_powers_up_as_proved():
    rest = proved_rest()
    rest = {k: v for k, v in rest.items() if k not in ("y0", "y1", "y2", "y3")}
    path = built(B.out / "powerup" / "powerup.json")
    data = json.loads(path.read_text())
    spec_corners = set(yaml.safe_load(common.SPEC.read_text())["corners"])
    assert {r["corner"] for r in data["runs"]} == spec_corners, f"{path}: corners are not spec.yaml's"
    assert len({r["ramp_ns"] for r in data["runs"]}) >= 2, f"{path}: fewer than two supply ramps"
    bad = powerup_mismatches(data, rest)
    assert bad == [], f"{B.name}: the power-up ({path}) differs from the proof: " + "; ".join(bad)
    # planted: one level flipped, one stage that stops, a net moving in the hold
    flip = json.loads(json.dumps(data))
    flip["runs"][-1]["hold"]["c1"] = 1
    assert any("c1 rests at 1" in b for b in powerup_mismatches(flip, rest)), "power-up: c1 flipped not seen"
    stop = json.loads(json.dumps(data))
    stop["runs"][0]["crossings_run"]["c3"] = 9
    assert any("c3 crosses" in b for b in powerup_mismatches(stop, rest)), "power-up: c3 with 9 crossings not seen"
    ten = json.loads(json.dumps(data))
    ten["runs"][0]["crossings_run"] = {k: 10 for k in ten["runs"][0]["crossings_run"]}
    assert not [b for b in powerup_mismatches(ten, rest) if "crosses" in b], "power-up: 10 crossings refused"
    move = json.loads(json.dumps(data))
    move["runs"][1]["moving_in_hold"] = ["g01"]
    assert any("move while start is low" in b for b in powerup_mismatches(move, rest)), \
        "power-up: g01 moving in the hold not seen"


# --- the routed ring ------------------------------------------------------------------
def test_ring_routed_clean_and_dense():
    for name in ("pnr.log", f"{B.name}.util", "sta.rpt"):
        built(B.out / name)
    n, lines = products.route_violations(B.out, B.name)
    assert n == 0 and lines == [], (n, lines)
    u, cells, core = products.utilisation(product(".def"), FILLS)
    assert products.util_ok(u, B.utilisation_min), f"utilisation {u:.4f} < {B.utilisation_min}"
    ours = products.util_file(B.out, B.name)        # OpenROAD's own figure
    assert abs(ours["utilisation"] - u) < 1e-4 and abs(ours["core_um2"] - core) < 1e-3, \
        f"{B.name}: OpenROAD's utilisation {ours} vs the DEF's {u:.6f} of {core:.3f} um2"
    gaps = products.row_gaps(product(".def"))
    assert not gaps, f"{B.name}: rows not continuous: {gaps[:3]}"
    _, worst = products.tap_spacing(product(".def"), TAP)
    assert worst <= 14.0, worst
    sta = (B.out / "sta.rpt").read_text()
    assert "VIOLATED" not in sta and "Corner: ss_100C_3v00" in sta, \
        f"{B.name}: {B.out / 'sta.rpt'} has a VIOLATED path or no ss_100C_3v00 corner"


def test_utilisation_gate_edges():
    for value, minimum, ok in ((0.70, 0.70, True), (0.6999, 0.70, False), (0.8001, 0.80, True), (0.7999, 0.80, False)):
        assert products.util_ok(value, minimum) == ok, f"utilisation gate: {value} against {minimum} gives {not ok}"


def test_ring_drc_and_lvs_clean():
    built(B.out / "drc" / "summary.txt", "drc")
    built(B.out / "lvs" / "summary.txt", "lvs")
    counts, verdict = products.drc_summary(B.out)
    assert verdict == "PASS" and counts == {"magic": 0, "kit": 0, "yarcs": 0}, \
        f"{B.name}: DRC {verdict}: errors {counts} ({B.out / 'drc' / 'summary.txt'})"
    verdict, why = products.lvs_summary(B.out)
    assert verdict == "PASS", f"{B.name}: LVS {verdict}: {why} ({B.out / 'lvs' / 'summary.txt'})"
    assert "Cell pin lists are equivalent." in (B.out / "lvs" / "netgen.rpt").read_text(), \
        f"{B.name}: LVS: netgen's pin lists differ ({B.out / 'lvs' / 'netgen.rpt'})"


def remove_one(gds, out, pick):
    """A copy of the merged block with the first top-level instance pick() accepts deleted."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(B.top)
    inst = next((i for i in top.each_inst() if pick(i)), None)
    assert inst is not None, f"{gds}: no instance to remove: update the planted case"
    name = inst.cell.name
    inst.delete()
    common.write_gds(layout, out)
    return name


def test_ring_drc_fill_removed_fails(tmp_path):
    gone = remove_one(product(".gds"), tmp_path / "nofill.gds", lambda i: i.cell.name == NARROWEST)
    ok, runs = signoff.do_drc(tmp_path / "nofill.gds", tmp_path, B.top)
    assert not ok, f"{gone} removed: DRC passed"
    magic = next(r for r in runs if r.checker == "magic")
    assert magic.count > 0, magic.by_category()


def first_signal_via(def_path):
    """(net, x, y) of the first li1-met1 via of a signal net of the routed DEF."""
    body = def_path.read_text().split("\nNETS ", 1)[1]
    m = re.search(r"^\s+- (\S+) .*?NEW li1 \( (\d+) (\d+) \) L1M1_PR", body, re.M | re.S)
    assert m, f"{def_path}: no li1-met1 via on a signal net"
    return m.group(1), int(m.group(2)), int(m.group(3))


def test_ring_lvs_via_removed_fails(tmp_path):
    """The li1-met1 via of a signal net's first cell pin removed: LVS fails naming that
    net as split (an open)."""
    net, x, y = first_signal_via(product(".def"))
    remove_one(product(".gds"), tmp_path / "novia.gds",
               lambda i: i.cell.name.startswith("VIA_L1M1") and (i.trans.disp.x, i.trans.disp.y) == (x, y))
    ok, why = signoff.do_lvs(tmp_path / "novia.gds", product(".pwr.v"), tmp_path, top=B.top,
                             def_path=product(".def"))
    assert not ok, f"{B.name}: LVS passed with the via of net {net} at ({x}, {y}) nm removed: {why}"
    assert f"net {net} is split in the layout (an open)" in why, \
        f"{B.name}: LVS with the via of net {net} removed does not name the open: {why}"


# --- the report section -------------------------------------------------------------
def test_report_lines_figures():
    """The report's table reads the products: each block's utilisation there equals
    OpenROAD's own figure (NAME.util), and the ring's resting state the proof's."""
    from block import report
    lines = report.report_lines()
    for name, b in blocks.load().items():
        row = next(l for l in lines if l.startswith(f"| {name} | {b.top} |"))
        if "not built" in row:
            continue
        cols = [c.strip() for c in row.strip("|").split("|")]
        assert abs(float(cols[6]) - products.util_file(b.out, name)["utilisation"]) <= 1e-4, row
        assert cols[8] == "0" and cols[9] == "0 / 0 / 0" and cols[10] == "PASS", row
    rest = proved_rest()
    want = " ".join(str(rest[n]) for n in ("c0", "c1", "c2", "c3"))
    rows = [l for l in lines if re.match(r"\| (tt|ss|ff)_", l)]
    assert rows and all(l.split("|")[3].strip() == want for l in rows), rows


def test_report_lines_block_not_built(tmp_path, monkeypatch):
    from block import report
    monkeypatch.setattr(blocks.Block, "out", property(lambda self: tmp_path / self.name))
    lines = report.report_lines()
    assert any(l.startswith("| ring |") and "not built" in l for l in lines)
