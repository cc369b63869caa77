"""LVS gate of every cell of cells/topologies.yaml: each logic cell matches its CDL
uniquely with no property errors (folded devices: the fingers' W add up to the CDL's
one device); taps tie nwell to VPWR and substrate to VGND; fillers have their four ports,
no device and the rails apart.  One grid step of W (on a folded device's total too) or
of L is a property error; half a grid step is not."""
import re

import klayout.db as db
import pytest

from flow import common, lvs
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
    out = tmp_path / f"{cell}.cdl"
    out.write_text(src[:m.start(2)] + f"{new:g}" + src[m.end(2):])
    return out, float(m.group(2)), new


def _widest(cell):
    """The cell's device of largest total W (a folded one where the cell folds): the
    smallest relative step, the hardest case for the tolerance."""
    return max(CELLS[cell].devices, key=lambda d: (d.w, d.nf, d.name))


@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_passes_lvs(tmp_path, cell):
    r = lvs.lvs_cell(cell, workdir=tmp_path, out_spice=tmp_path / f"{cell}.lvs.spice")
    assert r.passed, r.summary()
    if CELLS[cell].kind == "logic":
        ports, body = lvs.read_subckt(tmp_path / f"{cell}.lvs.spice", cell)
        assert sorted(ports) == sorted(CELLS[cell].ports)
        # the layout really has N_F fingers of W/N_F per device (netgen merged them)
        fingers = sorted((d.type, round(d.wf, 3)) for d in CELLS[cell].devices for _ in range(d.nf))
        lay = sorted(("nfet" if "nfet" in m else "pfet", round(w, 3))
                     for _, m, w, _ in lvs.device_sizes(tmp_path / f"{cell}.lvs.spice", cell))
        assert lay == fingers, f"{cell}: layout fingers {lay} vs the entry's {fingers}"


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("param,delta,caught", [
    ("w", +GRID, True), ("w", -GRID, True),        # one grid step, each side
    ("w", +GRID * 0.4, False),                     # under half a step: inside the tolerance
    ("l", +GRID, True),
])
def test_grid_step_on_the_widest_device(tmp_path, cell, param, delta, caught):
    dev = _widest(cell)
    cdl, old, new = _cdl_with(tmp_path, cell, dev.name, param, delta)
    r = lvs.lvs_cell(cell, cdl=cdl, workdir=tmp_path, out_spice=tmp_path / f"{cell}.lvs.spice")
    if caught:
        assert not r.passed, f"{cell}: {dev.name} (nf={dev.nf}) {param} {old} -> {new} passed LVS: {r.summary()}"
        assert r.unique, "topology is unchanged, so netgen still matches uniquely"
        assert r.property_errors, r.summary()
        print(f"caught by LVS (property error): {cell} {dev.name} nf={dev.nf} {param} {old} -> {new}")
    else:
        assert r.passed, f"{cell}: {dev.name} {param} {old} -> {new} (under half a grid step) failed: {r.summary()}"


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
