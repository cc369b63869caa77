"""LVS gate of every cell of cells/topologies.yaml: each logic cell matches its CDL
uniquely with no property errors (folded devices: the fingers' W add up to the CDL's
one device); taps tie nwell to VPWR and substrate to VGND; fillers have their four ports,
no device and the rails apart.  One grid step of W (on a folded device's total too) or
of L is a property error; half a grid step is not; just past the gate's tolerance (1.1x)
is one, just inside (0.9x) is not, on an unfolded and a folded cell.  The CDL's
.SUBCKT ports come in the order every view uses (LEF, Verilog, Liberty)."""
import re

import klayout.db as db
import pytest

from cases.flow import damage
from cells.library import port_order_error
from conftest import once
from flow import common, lvs
from generators import lef as lefgen
from products import fresh as fresh_product
from rules.sky130_hv import GRID, LAYERS

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
TAP = common.the_tap(CELLS)


def _cdl_with(tmp_path, cell, device, param, delta):
    src = CELLS[cell].cdl.read_text()
    pat = re.compile(rf"^(X{device}\s.*?\b{param}=)([0-9.]+)", re.M | re.I)
    m = pat.search(src)
    assert m, f"{cell}: {device} {param} not in {CELLS[cell].cdl}"
    new = round(float(m.group(2)) + delta, 4)
    out = damage.planted_cdl(cell, tmp_path / f"{cell}.cdl", src[:m.start(2)] + f"{new:g}" + src[m.end(2):],
                             f"{device} {param} {m.group(2)} -> {new:g}")
    return out, float(m.group(2)), new


def _widest(cell):
    """The cell's device of largest total W (a folded one where the cell folds): the
    smallest relative step, the hardest case for the tolerance."""
    return max(CELLS[cell].devices, key=lambda d: (d.w, d.nf, d.name))


@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_passes_lvs(cell):
    """make's LVS of the cell (`make lvs`: build/ext/lvs_summary.txt and the cell's LVS
    netlist, refused when older than an input make lists for them) passed; not run again."""
    summary, spice = fresh_product([common.EXT_DIR / "lvs_summary.txt", common.EXT_DIR / f"{cell}.lvs.spice"],
                                   "build/ext/.lvs.done", "lvs")
    line = [l for l in summary.read_text().splitlines() if l.startswith(f"LVS {cell}: ")]
    assert len(line) == 1, f"{summary}: no line (or several) for {cell}"
    assert line[0].startswith(f"LVS {cell}: PASS"), line[0]
    if CELLS[cell].kind == "logic":
        ports, body = lvs.read_subckt(spice, cell)
        assert sorted(ports) == sorted(CELLS[cell].ports)
        # the layout really has N_F fingers of W/N_F per device (netgen merged them)
        fingers = sorted((d.type, round(d.wf, 3)) for d in CELLS[cell].devices for _ in range(d.nf))
        lay = sorted(("nfet" if "nfet" in m else "pfet", round(w, 3))
                     for _, m, w, _ in lvs.device_sizes(spice, cell))
        assert lay == fingers, f"{cell}: layout fingers {lay} vs the entry's {fingers}"


# one grid step, each side; under half a step (inside the tolerance); one step of L
GRID_CASES = [("w", +GRID, True), ("w", -GRID, True), ("w", +GRID * 0.4, False), ("l", +GRID, True)]


@pytest.mark.parametrize("cell", LOGIC)
def test_grid_step_on_the_widest_device(tmp_path, cell):
    """Each case of GRID_CASES on the cell's widest device, in a copy of the CDL each; the
    copies share one Magic run (flow/lvs.py lvs_many), netgen judges each on its own."""
    dev = _widest(cell)
    jobs, cases = [], []
    for n, (param, delta, caught) in enumerate(GRID_CASES):
        cdl, old, new = _cdl_with(tmp_path / f"c{n}", cell, dev.name, param, delta)
        cases.append((caught, f"{cell}: {dev.name} (nf={dev.nf}) {param} {old} -> {new}"))
        jobs.append((cell, common.cell_gds(cell), tmp_path / f"run{n}", tmp_path / f"{cell}.{n}.lvs.spice", cdl))
    for (caught, what), r in zip(cases, lvs.lvs_many(jobs, tmp_path / "magic")):
        assert not isinstance(r, Exception), f"{what}: LVS could not run: {r}"
        if caught:
            assert not r.passed, f"{what} passed LVS: {r.summary()}"
            assert r.unique, "topology is unchanged, so netgen still matches uniquely"
            assert r.property_errors, r.summary()
            print(f"caught by LVS (property error): {what}")
        else:
            assert r.passed, f"{what} (under half a grid step) failed: {r.summary()}"


# W and L just past the tolerance the gate sets (flow/lvs.py property_tolerance: half a grid
# step over the largest W or L) and just inside it, each side, on an unfolded and a folded
# cell; the device of largest W (resp. L): a folded one where the cell folds
TOL_CELLS = ["yarcs_c2wf_f0", "yarcs_c2vb_f2"]
TOL_CASES = [(+1.1, True), (-1.1, True), (+0.9, False), (-0.9, False)]


def _largest(cell, param):
    return max(CELLS[cell].devices, key=lambda d: (getattr(d, param), d.nf, d.name))


def test_tolerance_cells_are_an_unfolded_and_a_folded_one():
    assert [CELLS[c].folding for c in TOL_CELLS] == ["F0", "F2"], [CELLS[c].folding for c in TOL_CELLS]
    assert _largest(TOL_CELLS[1], "w").nf == 2 and _largest(TOL_CELLS[1], "l").nf == 2


@pytest.mark.parametrize("cell", TOL_CELLS)
def test_w_and_l_just_past_the_property_tolerance(tmp_path, cell):
    """One device's W, then one device's L, changed in a copy of the CDL by 1.1x the gate's
    relative tolerance (either way): a property error, the match still unique and no pin
    error (LVS's verdict alone); by 0.9x: passes.  The copies share one Magic run
    (flow/lvs.py lvs_many).  A copy whose device lost its w= (a garbled CDL) fails."""
    tol = lvs.property_tolerance(CELLS[cell].cdl, cell)
    jobs, cases = [], []
    for param in ("w", "l"):
        dev = _largest(cell, param)
        for k, caught in TOL_CASES:
            n = len(jobs)
            cdl, old, new, what = damage.scale_device(cell, dev.name, param, 1 + k * tol,
                                                      tmp_path / f"c{n}" / f"{cell}.cdl")
            cases.append((caught, f"{what}: {k:+}x the tolerance {tol} (nf={dev.nf})"))
            jobs.append((cell, common.cell_gds(cell), tmp_path / f"run{n}", tmp_path / f"{cell}.{n}.lvs.spice", cdl))
    n = len(jobs)
    dev = _largest(cell, "w")
    text = re.sub(rf"^(X{dev.name}\s.*?)\s+w=[0-9.]+", r"\1", CELLS[cell].cdl.read_text(), count=1, flags=re.M | re.I)
    assert text != CELLS[cell].cdl.read_text()
    cdl = damage.planted_cdl(cell, tmp_path / f"c{n}" / f"{cell}.cdl", text, f"{cell}: {dev.name} without w=")
    jobs.append((cell, common.cell_gds(cell), tmp_path / f"run{n}", tmp_path / f"{cell}.{n}.lvs.spice", cdl))
    res = lvs.lvs_many(jobs, tmp_path / "magic")
    for (caught, what), r in zip(cases, res):
        assert not isinstance(r, Exception), f"{what}: LVS could not run: {r}"
        if caught:
            assert not r.passed, f"{what} passed LVS: {r.summary()}"
            assert r.unique and r.property_errors and not r.pin_errors, f"{what}: not a property error alone: {r.summary()}"
            print(f"caught by LVS (property error: {r.property_errors[0]}): {what}")
        else:
            assert r.passed, f"{what} (inside the tolerance) failed: {r.summary()}"
    garbled = res[-1]
    assert isinstance(garbled, Exception) or not garbled.passed, f"{cell}: a device without w= passed: {garbled.summary()}"


def test_kit_tolerance_alone_would_miss_it():
    """Why flow/netgen_setup.tcl tightens W/L: the kit's 1 % exceeds one grid step on
    every device wider than 0.5 um, folded totals most of all."""
    for cell in LOGIC:
        tol = lvs.property_tolerance(CELLS[cell].cdl, cell)
        widest = max(max(w, l) for *_, w, l in lvs.device_sizes(CELLS[cell].cdl, cell))
        assert GRID / widest > tol, cell
        assert GRID / widest < 0.01, cell


def test_tap_ties_wells_to_rails(tmp_path):
    r = lvs.lvs_cell(TAP, workdir=tmp_path, out_spice=tmp_path / "tap.lvs.spice")
    assert r.passed, r.summary()
    nets, ports = lvs.ext_nets(tmp_path / f"{TAP}.ext")
    assert nets["VPB"] == nets["VPWR"] and nets["VNB"] == nets["VGND"]
    assert nets["VPWR"] != nets["VGND"]
    assert {"VPB", "VPWR", "VNB", "VGND"} <= ports


def _without(tmp_path, cell, key, where):
    """`cell` with every `key` shape touching region `where(layout, top)` removed."""
    ly = db.Layout()
    ly.read(str(common.cell_gds(cell)))
    top = ly.cell(cell)
    li = ly.layer(*LAYERS[key])
    area = where(ly, top)
    gone = [s for s in top.shapes(li).each() if not (db.Region(s.polygon) & area).is_empty()]
    assert gone, f"{cell}: no {key} there"
    for s in gone:
        top.shapes(li).erase(s)
    bad = tmp_path / "lib" / f"{cell}.gds"
    bad.parent.mkdir()
    common.write_gds(ly, bad)
    return bad


def test_tap_without_its_ntap_contacts_fails(tmp_path):
    """Edge case of the tap test: remove every licon on the n-tap -> VPB floats."""
    def ntap(ly, top):
        tap = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["tap"])))
        return tap & db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["nwell"])))
    bad = _without(tmp_path, TAP, "licon", ntap)
    r = lvs.lvs_cell(TAP, gds=bad, workdir=tmp_path / "run", out_spice=tmp_path / "tap.spice")
    assert not r.passed, r.summary()
    assert any("VPB is not tied to VPWR" in e for e in r.pin_errors), r.summary()


@pytest.mark.parametrize("cell", [n for n, c in CELLS.items() if c.kind == "fill"])
def test_filler_with_rails_shorted_fails(tmp_path, cell):
    """Edge case of the filler test: a met1 bar across the cell joins VPWR and VGND."""
    ly = db.Layout()
    ly.read(str(common.cell_gds(cell)))
    top = ly.cell(cell)
    b = top.bbox()
    top.shapes(ly.layer(*LAYERS["met1"])).insert(db.Box(b.left, b.bottom, b.left + 200, b.top))
    bad = tmp_path / "lib" / f"{cell}.gds"
    bad.parent.mkdir()
    common.write_gds(ly, bad)
    r = lvs.lvs_cell(cell, gds=bad, workdir=tmp_path / "run", out_spice=tmp_path / "f.spice")
    assert not r.passed and any("VPWR is shorted to VGND" in e for e in r.pin_errors), r.summary()


# ------------------------------------------------------------------ one port order in every view
# Every view lists a cell's ports in the entry's order: input, output, power, bulk
# (cells/library.py canonical_ports), the order a netlist instantiating the cell by
# position relies on.  Each view read here by its own small reader.
LEF = common.REPO / "lib" / "lef" / "yarcs.lef"
VERILOG = common.REPO / "lib" / "verilog" / "yarcs.v"
LIBERTY = sorted((common.REPO / "lib" / "liberty").glob("*.lib"))


def lef_pin_orders(text):
    """{macro: [PIN names in the LEF's order]}."""
    out, macro = {}, None
    for line in text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            macro = t[1]
            out[macro] = []
        elif t[:1] == ["PIN"] and macro:
            out[macro].append(t[1])
        elif t[:1] == ["END"] and macro and t[1:2] == [macro]:
            macro = None
    return out


def verilog_port_orders(text):
    """{module: [ports of its header in order]} (the USE_POWER_PINS ports included)."""
    out = {}
    for m in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        head = re.sub(r"^\s*`\w+.*$", "", m.group(2), flags=re.M)
        out[m.group(1)] = [p.strip() for p in head.split(",") if p.strip()]
    return out


def liberty_pin_orders(text):
    """{cell: ([pin groups in order], [pg_pin groups in order])}."""
    out, cell = {}, None
    for line in text.splitlines():
        m = re.match(r'^\s*(cell|pin|pg_pin)\s*\(\s*"?([\w]+)"?\s*\)', line)
        if not m:
            continue
        if m.group(1) == "cell":
            cell = m.group(2)
            out[cell] = ([], [])
        elif cell:
            out[cell][m.group(1) == "pg_pin"].append(m.group(2))
    return out


def view_order_faults(views):
    """[message] for each cell of the list whose ports a view lists out of the entry's order
    (or leaves out); views: {view name: {cell: [ports]}}.  Liberty's pg_pin groups come
    before its pin groups (the kit's Liberty does so too): each kind is checked in order."""
    faults = []
    for view, orders in views.items():
        for name, c in CELLS.items():
            liberty = view.endswith(".lib")
            if liberty and name in orders:
                pins, pg = orders[name]
                for got, want in ((pins, c.signal_pins), (pg, c.port_order[len(c.signal_pins):])):
                    bad = port_order_error(name, got, want)
                    if bad:
                        faults.append(f"{view}: {bad.replace('.SUBCKT port order', 'pin order')}")
                continue
            if name not in orders:
                faults.append(f"{view}: no {name}")
                continue
            bad = port_order_error(name, orders[name], c.port_order)
            if bad:
                faults.append(f"{view}: {bad.replace('.SUBCKT port order', 'port order')}")
    return faults


def _views():
    from char import verilog_model
    gds = fresh_product([common.cell_gds(c) for c in CELLS], "build/gds/.done", "cells")
    assert gds
    views = {"lib/lef/yarcs.lef": lef_pin_orders(LEF.read_text()),
             "LEF regenerated from build/gds": lef_pin_orders(once("lef_fresh", lambda: lefgen.render(common.GDS_DIR))),
             "lib/verilog/yarcs.v": verilog_port_orders(VERILOG.read_text()),
             "Verilog regenerated from the committed Liberty": verilog_port_orders(
                 verilog_model.render(verilog_model.DEFAULT_LIB))}
    assert LIBERTY, "no Liberty in lib/liberty"
    for p in LIBERTY:
        views[str(p.relative_to(common.REPO))] = liberty_pin_orders(p.read_text())
    return views


def test_every_view_lists_the_ports_in_the_entry_order():
    """The CDL (read by LVS's reader), both LEFs, both Verilog models and each Liberty list
    every cell's ports in the entry's order; every logic cell is in every view."""
    for name, c in CELLS.items():
        assert lvs.read_subckt(c.cdl, name)[0] == c.port_order, \
            port_order_error(name, lvs.read_subckt(c.cdl, name)[0], c.port_order)
    views = _views()
    for view, orders in views.items():
        assert set(LOGIC) <= set(orders), f"{view}: no {sorted(set(LOGIC) - set(orders))}"
    faults = view_order_faults(views)
    assert not faults, "\n".join(faults)


def test_view_order_check_catches_a_swap_and_a_missing_cell():
    """The check's own edges: two LEF pins swapped, two Verilog supply ports swapped, two
    Liberty pg_pins swapped, each in a copy, are named with the cell and the ports; a view
    without a cell is named; the unchanged views pass (test above)."""
    cell = "yarcs_c2asym_f0"
    lef = LEF.read_text()
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", lef, re.M | re.S)
    body = m.group(1)
    a = re.search(r"^  PIN A\n.*?^  END A\n", body, re.M | re.S)
    b = re.search(r"^  PIN B\n.*?^  END B\n", body, re.M | re.S)
    swapped = body[:a.start()] + b.group(0) + a.group(0) + body[b.end():]
    bad_lef = lef[:m.start(1)] + swapped + lef[m.end(1):]
    v = VERILOG.read_text()
    i = v.index(f"module {cell} (")
    bad_v = v[:i] + v[i:].replace("  , VPWR, VGND, VPB, VNB", "  , VGND, VPWR, VPB, VNB", 1)
    lib = LIBERTY[0].read_text()
    j = lib.index(f"cell ({cell})")
    bad_lib = lib[:j] + lib[j:].replace("pg_pin (VPB)", "pg_pin (VXX)", 1).replace(
        "pg_pin (VNB)", "pg_pin (VPB)", 1).replace("pg_pin (VXX)", "pg_pin (VNB)", 1)
    faults = view_order_faults({"lef": lef_pin_orders(bad_lef), "v": verilog_port_orders(bad_v),
                                "x.lib": liberty_pin_orders(bad_lib)})
    assert len(faults) == 3, faults
    assert f"lef: {cell}: port order B A Y" in faults[0] and "A and B swapped" in faults[0], faults
    assert f"v: {cell}: port order" in faults[1] and "VPWR and VGND swapped" in faults[1], faults
    assert f"x.lib: {cell}: pin order VPWR VGND VNB VPB" in faults[2] and "VPB and VNB swapped" in faults[2], faults
    gone = re.sub(rf"^MACRO {cell}\n.*?^END {cell}\n", "", lef, flags=re.M | re.S)
    assert view_order_faults({"lef": lef_pin_orders(gone)}) == [f"lef: no {cell}"]
