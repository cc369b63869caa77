"""The four-stage control ring (block/ring.v, make ring ring-drc ring-lvs): its start-up
proved over every initial state and interleaving (block/ring_logic.py) and the planted
rings that must fail it; the routed ring's netlist (every cell of the list doing real
work), the power-up in ngspice against the proof, utilisation, route, DRC and LVS, with
a fill cell removed (DRC must fail) and a via removed (LVS must fail)."""
import json
import re

import klayout.db as db
import pytest
import yaml

from block import blocks, products, ring_logic, signoff, v2spice
from flow import common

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
    p = B.product(suffix)
    assert p.is_file(), f"{p} missing: run `make ring`"
    return p


def explore_text(tmp_path, text):
    p = tmp_path / "ring.v"
    p.write_text(text)
    return ring_logic.explore(p, B.start)


def swap(text, old, new):
    assert old in text, f"block/ring.v no longer has {old!r}: update the planted case"
    return text.replace(old, new, 1)


# --- start-up, proved on the logic -------------------------------------------------
def test_ring_start_up_proved():
    res = ring_logic.explore(B.netlist, B.start)
    assert res.ok, ring_logic.describe(res, B.netlist)
    assert len(res.terminals) == 1 and not res.livelock
    rest = res.terminals[0]
    assert {k: rest[k] for k in REST} == REST
    assert not res.deadlocks and not res.stalled and not res.loop_hazards
    assert sorted(res.loop) == sorted(["s0", "gs", "s1", "s2", "s3", "i1", "i2", "i3"])
    # every stage fires on every cycle: one cycle of the fixed interleaving has each twice
    for st in ("s0", "s1", "s2", "s3"):
        assert res.period.count(st) == 2, res.period


def test_ring_logic_file_written_by_make():
    text = product(".logic.txt").read_text()
    assert text.rstrip().endswith("PASS")
    assert "one terminal state, " + " ".join(f"{k}={v}" for k, v in REST.items()) in text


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
    res = explore_text(tmp_path, damage(RING))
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
def test_ring_uses_every_cell_doing_work():
    _, ports, insts = v2spice.parse_verilog(product(".pwr.v").read_text())
    used = {cell for cell, _, _ in insts}
    assert used == set(CELLS), f"not in the routed ring: {sorted(set(CELLS) - used)}"
    readers = {}
    for cell, inst, conns in insts:
        for p in CELLS[cell].inputs:
            readers.setdefault(conns[p], []).append((cell, inst, p))
    outs = {"y0", "y1", "y2", "y3"}
    assert ports[:5] == ["start", "y0", "y1", "y2", "y3"]
    for cell, inst, conns in insts:
        c = CELLS[cell]
        for o in c.outputs:
            # every output is read by a cell or is a block output
            assert conns[o] in readers or conns[o] in outs, f"{inst} ({cell}): {o} drives nothing"
        if c.tie:
            # a tie drives a real input: an inverter or the plus input of an asymmetric C2
            assert readers.get(conns[c.outputs[0]]), f"{inst}: tie output unread"
    # each C2 topology is a stage of the loop; the buffers drive the outputs
    res = ring_logic.explore(B.netlist, B.start)
    _, _, hand = v2spice.parse_verilog(RING)
    loop_cells = {cell for cell, inst, _ in hand if inst in res.loop}
    c2 = {n for n, c in CELLS.items() if c.statetable}
    assert c2 <= loop_cells, f"C2 topologies not in the loop: {c2 - loop_cells}"
    bufs = {n for n, c in CELLS.items() if c.function == {"Y": "A"}}
    drivers = {conns[CELLS[cell].outputs[0]]: cell for cell, _, conns in insts if CELLS[cell].outputs}
    assert all(drivers[y] in bufs for y in outs)
    assert {drivers[y] for y in outs} == bufs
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
    path = B.out / "powerup" / "powerup.json"
    assert path.is_file(), f"{path} missing: run `make ring`"
    data = json.loads(path.read_text())
    spec_corners = set(yaml.safe_load(common.SPEC.read_text())["corners"])
    assert {r["corner"] for r in data["runs"]} == spec_corners
    assert len({r["ramp_ns"] for r in data["runs"]}) >= 2
    rest = ring_logic.explore(B.netlist, B.start).terminals[0]
    rest = {k: v for k, v in rest.items() if k not in ("y0", "y1", "y2", "y3")}
    assert powerup_mismatches(data, rest) == []
    # planted: one level flipped, one stage that stops, a net moving in the hold
    flip = json.loads(json.dumps(data))
    flip["runs"][-1]["hold"]["c1"] = 1
    assert any("c1 rests at 1" in b for b in powerup_mismatches(flip, rest))
    stop = json.loads(json.dumps(data))
    stop["runs"][0]["crossings_run"]["c3"] = 9
    assert any("c3 crosses" in b for b in powerup_mismatches(stop, rest))
    ten = json.loads(json.dumps(data))
    ten["runs"][0]["crossings_run"] = {k: 10 for k in ten["runs"][0]["crossings_run"]}
    assert not [b for b in powerup_mismatches(ten, rest) if "crosses" in b]
    move = json.loads(json.dumps(data))
    move["runs"][1]["moving_in_hold"] = ["g01"]
    assert any("move while start is low" in b for b in powerup_mismatches(move, rest))


# --- the routed ring ------------------------------------------------------------------
def test_ring_routed_clean_and_dense():
    n, lines = products.route_violations(B.out, B.name)
    assert n == 0 and lines == [], (n, lines)
    u, cells, core = products.utilisation(product(".def"), FILLS)
    assert products.util_ok(u, B.utilisation_min), f"utilisation {u:.4f} < {B.utilisation_min}"
    ours = products.util_file(B.out, B.name)        # OpenROAD's own figure
    assert abs(ours["utilisation"] - u) < 1e-4 and abs(ours["core_um2"] - core) < 1e-3
    assert not products.row_gaps(product(".def"))
    _, worst = products.tap_spacing(product(".def"), TAP)
    assert worst <= 14.0, worst


def test_utilisation_gate_edges():
    assert products.util_ok(0.70, 0.70)
    assert not products.util_ok(0.6999, 0.70)
    assert products.util_ok(0.8001, 0.80)
    assert not products.util_ok(0.7999, 0.80)


def test_ring_drc_and_lvs_clean():
    counts, verdict = products.drc_summary(B.out)
    assert verdict == "PASS" and counts == {"magic": 0, "kit": 0, "yarcs": 0}, counts
    assert products.lvs_summary(B.out)[0] == "PASS"
    assert "Cell pin lists are equivalent." in (B.out / "lvs" / "netgen.rpt").read_text()


def remove_one(gds, out, pick):
    """A copy of the merged block with the first top-level instance pick() accepts deleted."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(B.top)
    inst = next(i for i in top.each_inst() if pick(i.cell.name))
    name = inst.cell.name
    inst.delete()
    common.write_gds(layout, out)
    return name


def test_ring_drc_fill_removed_fails(tmp_path):
    gone = remove_one(product(".gds"), tmp_path / "nofill.gds", lambda n: n == NARROWEST)
    ok, runs = signoff.do_drc(tmp_path / "nofill.gds", tmp_path, B.top)
    assert not ok, f"{gone} removed: DRC passed"
    magic = next(r for r in runs if r.checker == "magic")
    assert magic.count > 0, magic.by_category()


def test_ring_lvs_via_removed_fails(tmp_path):
    remove_one(product(".gds"), tmp_path / "novia.gds", lambda n: n.startswith("VIA_L1M1"))
    ok, why = signoff.do_lvs(tmp_path / "novia.gds", product(".pwr.v"), tmp_path, top=B.top)
    assert not ok, why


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
    rest = ring_logic.explore(B.netlist, B.start).terminals[0]
    want = " ".join(str(rest[n]) for n in ("c0", "c1", "c2", "c3"))
    rows = [l for l in lines if re.match(r"\| (tt|ss|ff)_", l)]
    assert rows and all(l.split("|")[3].strip() == want for l in rows), rows


def test_report_lines_block_not_built(tmp_path, monkeypatch):
    from block import report
    monkeypatch.setattr(blocks.Block, "out", property(lambda self: tmp_path / self.name))
    lines = report.report_lines()
    assert any(l.startswith("| ring |") and "not built" in l for l in lines)
