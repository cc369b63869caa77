"""LVS gate: the C2 matches its CDL uniquely with no property errors; the tap ties
nwell to VPWR and substrate to VGND; one grid step of W or L is a failure."""
import re

import klayout.db as db
import pytest

from flow import common, lvs
from rules.sky130_hv import GRID, LAYERS

C2 = "yarcs_c2sym_f0"
TAP = "yarcs_tap"


def _cdl_with(tmp_path, device, param, delta):
    src = (common.CDL_DIR / f"{C2}.cdl").read_text()
    pat = re.compile(rf"^(X{device}\s.*\b{param}=)([0-9.]+)", re.M)
    m = pat.search(src)
    assert m, f"{device} {param} not in the CDL"
    new = round(float(m.group(2)) + delta, 4)
    out = tmp_path / f"{C2}.cdl"
    out.write_text(src[:m.start(2)] + f"{new:g}" + src[m.end(2):])
    return out, float(m.group(2)), new


def test_c2_matches_uniquely(tmp_path):
    r = lvs.lvs_cell(C2, workdir=tmp_path, out_spice=tmp_path / "c2.lvs.spice")
    assert r.passed, r.summary()
    ports, _ = lvs.read_subckt(tmp_path / "c2.lvs.spice", C2)
    cdl_ports, _ = lvs.read_subckt(common.CDL_DIR / f"{C2}.cdl", C2)
    assert sorted(ports) == sorted(cdl_ports)


@pytest.mark.parametrize("device,param,delta", [
    ("MNA1", "w", +GRID), ("MNA1", "w", -GRID),      # n device, both sides
    ("MPY", "w", +GRID), ("MPY", "w", -GRID),        # the widest device: smallest relative step
    ("MN0", "l", +GRID),
])
def test_one_grid_step_is_a_property_error(tmp_path, device, param, delta):
    cdl, old, new = _cdl_with(tmp_path, device, param, delta)
    r = lvs.lvs_cell(C2, cdl=cdl, workdir=tmp_path, out_spice=tmp_path / "c2.lvs.spice")
    assert not r.passed, f"{device} {param} {old} -> {new} passed LVS: {r.summary()}"
    assert r.unique, "topology is unchanged, so netgen still matches uniquely"
    assert r.property_errors, r.summary()


def test_kit_tolerance_alone_would_miss_it():
    """Why flow/netgen_setup.tcl tightens W/L: the kit's 1 % exceeds one grid step."""
    tol = lvs.property_tolerance(common.CDL_DIR / f"{C2}.cdl", C2)
    widest = max(max(w, l) for *_, w, l in lvs.device_sizes(common.CDL_DIR / f"{C2}.cdl", C2))
    assert GRID / widest > tol
    assert GRID / widest < 0.01


def test_tap_ties_wells_to_rails(tmp_path):
    r = lvs.lvs_cell(TAP, workdir=tmp_path, out_spice=tmp_path / "tap.lvs.spice")
    assert r.passed, r.summary()
    nets, ports = lvs.ext_nets(tmp_path / f"{TAP}.ext")
    assert nets["VPB"] == nets["VPWR"] and nets["VNB"] == nets["VGND"]
    assert nets["VPWR"] != nets["VGND"]
    assert {"VPB", "VPWR", "VNB", "VGND"} <= ports


def test_tap_without_its_ntap_contacts_fails(tmp_path):
    """Edge case of the tap test: remove every licon on the n-tap -> VPB floats."""
    ly = db.Layout()
    ly.read(str(common.cell_gds(TAP)))
    top = ly.cell(TAP)
    tap = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["tap"])))
    nwell = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["nwell"])))
    ntap = tap & nwell
    li = ly.layer(*LAYERS["licon"])
    gone = [s for s in top.shapes(li).each() if not (db.Region(s.polygon) & ntap).is_empty()]
    assert gone, "no licon on the n-tap"
    for s in gone:
        top.shapes(li).erase(s)
    bad = tmp_path / "lib" / f"{TAP}.gds"
    bad.parent.mkdir()
    ly.write(str(bad))
    r = lvs.lvs_cell(TAP, gds=bad, workdir=tmp_path / "run", out_spice=tmp_path / "tap.spice")
    assert not r.passed, r.summary()
    assert any("VPB is not tied to VPWR" in e for e in r.pin_errors), r.summary()
