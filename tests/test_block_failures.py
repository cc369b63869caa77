"""Block and ring gates failing cleanly: planted copies of the ring's netlist and of its
LVS netlists, each run through the code the ring's tests and make steps use.

  start tied high  block/ring.v with the start gate's plus input on the tie-high net, or a
                   tie-high driving the start net: the ring's tests (tests/test_ring.py,
                   tests/test_ring_sim.py) fail naming the block, the instance and the net,
                   never with an IndexError or a traceback; the make step (run_block.py
                   logic) exits naming them and leaves its verdict FAIL; the undamaged
                   netlist passes both
  block LVS        the ring's extracted netlist (make ring-lvs: build/ring/lvs/layout.spice)
                   against its routed netlist, through netgen (block/signoff.py compare, one
                   run per case): undamaged it passes; an instance's pins swapped, an
                   instance removed from either side, a pin on another net, a wire cut
                   inside the block and at an output pin, a W one grid step off: each fails
                   naming the instance or the net; the ring test's message names the
                   block, the check and that mismatch
"""
import re
import shutil

import pytest

import test_ring
import test_ring_sim
from block import blocks, ring_logic, run_block, signoff, v2spice
from products import fresh

B = blocks.get("ring")
LVS = B.out / "lvs"
# the start gate: the asymmetric C2 whose plus input B is the start input (block/ring.v)
START_GATE = ".A(c0), .B(start), .Y(g01)"
TIE_HIGH = "  yarcs_tiehi     th (.HI(hi));"
TIED = {
    # the start gate's plus input on the tie-high net: start drives nothing
    "gate": (START_GATE, ".A(c0), .B(hi), .Y(g01)",
             r"ring: \S*ring\.v: the start-up check fails: the start input start drives no gate; "
             r"loop gate gs \(yarcs_c2asym_f0\) has input B on net hi, tied high by yarcs_tiehi th; "
             r"with start low no state rests: the ring never holds its reset state"),
    # a second tie-high driving the start net itself
    "net": (TIE_HIGH, TIE_HIGH + "\n  yarcs_tiehi     ts (.HI(start));",
            r"ring: \S*ring\.v: block input start is also tied high by yarcs_tiehi ts"),
}


def planted_ring(tmp_path, old, new):
    text = B.netlist.read_text()
    assert old in text, f"{B.netlist} no longer has {old!r}: update the planted case"
    p = tmp_path / "ring.v"
    p.write_text(text.replace(old, new, 1))
    return p


# ---------------------------------------------------------------- start tied high
@pytest.mark.parametrize("case", sorted(TIED))
def test_tied_start_fails_the_ring_tests_cleanly(tmp_path, monkeypatch, case):
    """The ring's tests that read the proof's resting state fail with what is wrong."""
    old, new, msg = TIED[case]
    p = planted_ring(tmp_path, old, new)
    monkeypatch.setattr(test_ring, "B", B._replace(netlist=p))
    monkeypatch.setitem(test_ring_sim.S, "netlist", str(p))
    for test in (test_ring.test_ring_powers_up_as_proved, test_ring.test_report_lines_figures,
                 test_ring_sim.test_held_state_is_the_proved_one):
        with pytest.raises(pytest.fail.Exception, match=msg):
            test()
    with pytest.raises((pytest.fail.Exception, AssertionError), match=r"^ring: "):
        test_ring.test_ring_start_up_proved()


@pytest.mark.parametrize("case", sorted(TIED))
def test_tied_start_fails_the_make_step(tmp_path, case):
    """run_block.py logic (make ring) exits naming the block, the instance and the net; its
    verdict file is this netlist's: FAIL."""
    old, new, msg = TIED[case]
    p = planted_ring(tmp_path, old, new)
    (tmp_path / "ring.logic.txt").write_text("an earlier netlist's verdict\n  PASS\n")
    with pytest.raises(SystemExit, match=msg.replace(r"ring: \S*ring\.v: the start-up check fails:",
                                                     "ring: the start-up check fails:")):
        run_block.logic(B._replace(netlist=p), tmp_path)
    assert (tmp_path / "ring.logic.txt").read_text().rstrip().endswith("FAIL"), \
        f"{tmp_path / 'ring.logic.txt'}: the failed check left another verdict"


def test_undamaged_ring_passes(tmp_path):
    try:
        rest = ring_logic.rest_state(B.netlist, B.start, B.name)
        assert run_block.logic(B, tmp_path) == 0
    except (ring_logic.RingLogicError, SystemExit) as e:
        pytest.fail(str(e), pytrace=False)
    assert {k: rest[k] for k in test_ring.REST} == test_ring.REST, \
        f"ring: resting state {rest}, not block/ring.v's {test_ring.REST}"
    assert (tmp_path / "ring.logic.txt").read_text().rstrip().endswith("PASS"), \
        f"ring: {tmp_path / 'ring.logic.txt'} does not end PASS"


# ---------------------------------------------------------------- block LVS
def lvs_inputs():
    """(layout netlist, Magic's top .ext, routed DEF, routed netlist text) of make ring /
    ring-lvs, newer than their inputs."""
    layout, ext = LVS / "layout.spice", LVS / f"{B.top}.ext"
    fresh([layout, ext], f"build/{B.name}/lvs/.pass", f"{B.name}-lvs")
    fresh([B.product(".def"), B.product(".pwr.v")], f"build/{B.name}/.done", B.name)
    return layout, ext, B.product(".def"), B.product(".pwr.v").read_text()


def routed_instance(text, inst):
    """The routed netlist's statement of one instance (write_verilog: one per instance)."""
    m = re.search(rf"^ \S+ {inst} \(.*?\);\n", text, re.M | re.S)
    assert m, f"{B.product('.pwr.v')}: no instance {inst}: update the planted case"
    return m.group(0)


def lvs(tmp_path, schematic_text, layout_text=None):
    layout, ext, def_path, _ = lvs_inputs()
    if layout_text is not None:
        layout = tmp_path / "layout.spice"
        layout.write_text(layout_text)
    return signoff.compare(layout, schematic_text, tmp_path / "run", B.top, def_path, ext)


def swap_pins(text, inst, a, b):
    stmt = routed_instance(text, inst)
    pa, pb = (re.search(rf"\.{p}\((\w+)\)", stmt).group(1) for p in (a, b))
    new = stmt.replace(f".{a}({pa})", f".{a}(@)").replace(f".{b}({pb})", f".{b}({pa})").replace("@", pb)
    return text.replace(stmt, new)


def test_block_lvs_undamaged_passes(tmp_path):
    ok, why = lvs(tmp_path, v2spice.to_spice(lvs_inputs()[3]))
    assert ok, f"ring: LVS of the undamaged ring fails: {why}"


def layout_without(layout, owner):
    """The extracted netlist without the devices whose internal nets are Magic use `owner`'s."""
    keep = [l for l in layout.read_text().splitlines(keepends=True)
            if not (l.startswith("X") and f" {owner}/a_" in l)]
    return "".join(keep)


def use_of(inst):
    ext, def_path = lvs_inputs()[1:3]
    uses = {v: k for k, v in signoff.magic_uses(ext, def_path).items()}
    assert inst in uses, f"{ext}: no cell use matched to instance {inst} of {def_path}"
    return uses[inst]


PLANTED_LVS = {
    # the start gate's A and B swapped in the routed netlist: its devices no longer match
    "pins swapped": (lambda t: swap_pins(t, "gs", "A", "B"), None,
                     r"first mismatching instance: gs \(yarcs_c2asym_f0\): schematic devices"),
    # an inverter missing from the routed netlist: its layout devices are left over
    "instance removed from the netlist": (lambda t: t.replace(routed_instance(t, "i2"), ""), None,
                                          r"first mismatching instance: i2 \(yarcs_inv_x2\) of the layout: "
                                          r"devices .* have no match in the schematic"),
    # the start gate's devices missing from the layout
    "instance removed from the layout": (None, "gs",
                                         r"first mismatching instance: gs \(yarcs_c2asym_f0\): schematic devices "),
    # an inverter's input on another net
    "pin on another net": (lambda t: t.replace(routed_instance(t, "i2"),
                                               routed_instance(t, "i2").replace(".A(c2)", ".A(c1)")), None,
                           r"first mismatching nets: .*i2/A \(routed net c2\)"),
}


@pytest.mark.parametrize("case", sorted(PLANTED_LVS))
def test_block_lvs_mismatch_named(tmp_path, case):
    sch, owner, msg = PLANTED_LVS[case]
    layout, _, _, pwr = lvs_inputs()
    text = sch(pwr) if sch else pwr
    assert sch is None or text != pwr, f"ring: planted case {case} changed nothing"
    ok, why = lvs(tmp_path, v2spice.to_spice(text), layout_without(layout, use_of(owner)) if owner else None)
    assert not ok, f"ring: LVS passed with {case}"
    assert re.search(msg, why), f"ring: LVS with {case} does not name it: {why}"


def test_block_lvs_open_named(tmp_path):
    """Net c0 cut before the start gate's input A: the gates of gs on c0 get a net of their
    own, named as Magic names a net after a leaf pin; the net is named as split."""
    layout, ext, def_path, pwr = lvs_inputs()
    uses = {v: k for k, v in signoff.magic_uses(ext, def_path).items()}
    c0 = f"{uses['b0']}/A"                  # the layout's name of net c0 (buffer b0's input)
    lines = layout.read_text().splitlines(keepends=True)
    cut = [k for k, l in enumerate(lines) if l.startswith("X") and l.split()[2] == c0
           and f" {uses['gs']}/a_" in l]
    assert cut, f"{layout}: no device of gs gated by {c0}: update the planted case"
    for k in cut:
        lines[k] = lines[k].replace(f" {c0} ", f" {uses['gs']}/A ", 1)
    ok, why = lvs(tmp_path, v2spice.to_spice(pwr), "".join(lines))
    assert not ok and re.search(r"net c0 is split in the layout \(an open\): .*gs/A \(routed net c0\)", why), \
        f"ring: LVS with c0 cut: {why}"


def test_block_lvs_open_at_a_pin_named(tmp_path):
    """Output y0 cut from its buffer b0 (b0's devices on a net of their own, named as
    Magic names a net after a leaf pin): the pin's net is named as split."""
    layout, ext, def_path, pwr = lvs_inputs()
    uses = {v: k for k, v in signoff.magic_uses(ext, def_path).items()}
    lines = layout.read_text().splitlines(keepends=True)
    cut = [k for k, l in enumerate(lines) if l.startswith("X") and " y0 " in l]
    assert cut, f"{layout}: no device on y0: update the planted case"
    for k in cut:
        lines[k] = lines[k].replace(" y0 ", f" {uses['b0']}/Y ")
    ok, why = lvs(tmp_path, v2spice.to_spice(pwr), "".join(lines))
    assert not ok and re.search(r"net y0 is split in the layout \(an open\): its pin y0 is apart from "
                                r"b0/Y \(routed net y0\)", why), f"ring: LVS with y0 cut from b0: {why}"


def test_block_lvs_property_error_named(tmp_path):
    """A W one grid step off in the schematic's C2: the first property error names the instance."""
    from flow import common
    from rules.sky130_hv import GRID
    c2 = common.library()["yarcs_c2sym_f0"].cdl
    cdl = c2.read_text()
    assert " w=0.84 " in cdl, f"{c2}: no device of w=0.84: update the planted case"
    w_new = f"{0.84 + GRID:.4f}".rstrip("0")
    (tmp_path / "c2.cdl").write_text(cdl.replace(" w=0.84 ", f" w={w_new} ", 1))
    sch = v2spice.to_spice(lvs_inputs()[3])
    assert str(c2) in sch
    ok, why = lvs(tmp_path, sch.replace(str(c2), str(tmp_path / "c2.cdl")))
    assert not ok and re.search(rf"first property error: instance s0 \(yarcs_c2sym_f0\) device \w+: "
                                rf"w {re.escape(w_new)} \(layout 0\.84\)", why), f"ring: LVS with W {w_new}: {why}"


def test_ring_test_names_the_lvs_mismatch(tmp_path, monkeypatch):
    """The ring's sign-off test on a failing LVS summary: the block, the check and the
    first mismatch, not `'FAIL' == 'PASS'`."""
    layout, ext, def_path, pwr = lvs_inputs()
    run = tmp_path / B.name / "lvs"
    verdict = signoff.compare(layout, v2spice.to_spice(swap_pins(pwr, "gs", "A", "B")), run, B.top, def_path, ext)
    signoff.write_summary(run, B.top, verdict, B.product(".gds"), B.product(".pwr.v"), 0.0)
    (tmp_path / B.name / "drc").mkdir()
    shutil.copy(B.out / "drc" / "summary.txt", tmp_path / B.name / "drc" / "summary.txt")
    monkeypatch.setattr(blocks.Block, "out", property(lambda self: tmp_path / self.name))
    with pytest.raises(AssertionError, match=r"^ring: LVS FAIL: netgen: Netlists do not match; "
                                             r"first mismatching instance: gs \(yarcs_c2asym_f0\)"):
        test_ring.test_ring_drc_and_lvs_clean()
    # a DRC count past zero: the block, the check and the counts
    drc = tmp_path / B.name / "drc" / "summary.txt"
    drc.write_text(drc.read_text().replace("magic: 0 errors", "magic: 1 errors").replace(": PASS (", ": FAIL ("))
    with pytest.raises(AssertionError, match=r"^ring: DRC FAIL: errors \{'magic': 1"):
        test_ring.test_ring_drc_and_lvs_clean()
