"""Exposed drain area per net (hardness/drain_area.py, hardness/drain_geometry.py, spec.yaml
hardening.drain_area, built by `make drain-area` into build/study/drain_area/<cell>.json).
  - every C-element and hardening reference: the product is fresh, the measures agree,
    the product holds what the build's netlist and GDS give now, the terminals of a net
    sum to its figure, every CDL net named;
  - planted GDS: a copy of each C2's GDS with YB's n drain diffusion enlarged by one
    contact pitch (licon.1 + licon.2) fails against the original netlist, naming the cell
    and YB and that alone; the copy written unchanged by the same code passes;
  - planted data: each (net, type) of each C2 moved just past the tolerance, larger and
    smaller, fails alone; just inside passes;
  - the CLI: a disagreement exits 1 naming the cell and the net, keeps the previous
    JSON; a broken spec entry names spec.yaml hardening.drain_area;
  - a kit cell measured as (name, CDL): the kit's inv_1, extracted by Magic from the kit's
    GDS read in place, agrees with its geometry.
"""
import json
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hardness import drain_area, drain_geometry  # noqa: E402
from char.common import CharError, library, load_spec  # noqa: E402
from char.nets import cdl_names  # noqa: E402
from rules.sky130_hv import LAYERS, v  # noqa: E402
from tests.products import fresh  # noqa: E402

SPEC = load_spec()
TOL = drain_area.tolerance(SPEC)
LIB = library()
C2 = [n for n, c in LIB.items() if c.statetable]
CELLS = C2 + [n for n in SPEC["hardening"]["references"] if n not in C2]
OUT = drain_area.OUT_DIR
PITCH_UM = v("licon.1") + v("licon.2")      # one contact pitch


def files(cell):
    """The cell's R+C netlist and GDS, each refused when older than an input make lists."""
    net, gds = f"build/ext/{cell}.rc.spice", f"build/gds/{cell}.gds"
    return fresh([ROOT / net], net, net)[0], fresh([ROOT / gds], "build/gds/.done", "cells")[0]


def product(cell):
    path = OUT / f"{cell}.json"
    fresh([path], f"build/study/drain_area/{cell}.json", "drain-area")
    return json.loads(path.read_text())


def limit(g):
    return TOL["abs_um2"] + TOL["rel"] * abs(g)


# ---------------------------------------------------------------- the products
def test_cells_are_the_c2s_and_references():
    # the four topologies, each at F0, F2, F2N and F2P, and at twice the W (spec.yaml
    # folding groups) at F2, F4 and F4S
    from study.folding import topology
    assert len(C2) == 28 and all(c.startswith("yarcs_c2") for c in C2)
    assert {LIB[c].folding for c in C2} == {"F0", "F2", "F2N", "F2P", "F4", "F4S"}
    assert len({LIB[c].circuit for c in C2}) == 8 and len({topology(LIB[c]) for c in C2}) == 4
    assert drain_area.cells(SPEC, LIB) == CELLS and "yarcs_inv_x1" in CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_product_agrees(cell):
    doc = product(cell)
    assert doc["agree"] and doc["disagreements"] == [] and doc["message"] == "", doc["message"]
    assert doc["tolerance"] == TOL
    for net, rec in doc["nets"].items():
        for t in "np":
            m, g = rec[t]["magic"], rec[t]["geometry"]
            assert abs(m - g) <= limit(g), f"{cell} {net} {t}: {m} vs {g}"
    worst = doc["largest_difference"]
    assert abs(worst["difference"]) == max(abs(r[t]["difference"]) for r in doc["nets"].values() for t in "np")


@pytest.mark.parametrize("cell", CELLS)
def test_product_is_what_the_build_gives(cell):
    """The JSON holds the figures the current netlist and GDS give (not a stale record)."""
    doc = product(cell)
    netlist, gds = files(cell)
    rec = drain_area.measure(LIB[cell], netlist, gds, tol=TOL)
    assert rec == doc


@pytest.mark.parametrize("cell", CELLS)
def test_terminals_sum_to_nets(cell):
    netlist, _ = files(cell)
    mag = drain_area.from_netlist(LIB[cell], netlist)
    cdl_nets = {n for d in LIB[cell].devices for n in (d.d, d.g, d.s)}
    assert set(mag["nets"]) == cdl_nets, "every net of the CDL's devices, by its CDL name"
    for net, rec in mag["nets"].items():
        assert rec["rail"] == (net in ("VGND", "VPWR"))
        for t in "np":
            s = sum(x["area"] for x in mag["terminals"] if x["net"] == net and x["type"] == t)
            assert s == pytest.approx(rec[t], abs=1e-6)
    # every terminal names its R+C node, its device and the CDL device of that type on that net
    cdl = {d.name: d for d in LIB[cell].devices}
    assert len(mag["terminals"]) == 2 * len([x for x in open(netlist) if x.startswith("X")])
    for x in mag["terminals"]:
        assert re.fullmatch(r"\S+\.t\d+", x["node"]), x
        for name in x["cdl_device"].split("/"):
            d = cdl[name]
            assert d.type[0] == x["type"] and x["net"] in (d.d, d.s), x
    # an n (p) diffusion never sits on VPWR (VGND)
    assert mag["nets"]["VGND"]["p"] == 0 and mag["nets"]["VPWR"]["n"] == 0


def test_c2_internal_nets_measured():
    """Every C2 names YB and Y with both diffusions, and the stack nodes with one."""
    for cell in C2:
        nets = product(cell)["nets"]
        for n in ("YB", "Y"):
            assert nets[n]["n"]["geometry"] > 0 and nets[n]["p"]["geometry"] > 0, (cell, n)
        assert nets["N1"]["n"]["geometry"] > 0 and nets["N1"]["p"]["geometry"] == 0
        assert nets["P1"]["p"]["geometry"] > 0 and nets["P1"]["n"]["geometry"] == 0


def test_sensitive_area():
    netlist, _ = files("yarcs_c2sym_f0")
    mag = drain_area.from_netlist(LIB["yarcs_c2sym_f0"], netlist)
    n = mag["nets"]
    assert drain_area.sensitive_area(mag, [("YB", "n"), ("Y", "p")]) == pytest.approx(n["YB"]["n"] + n["Y"]["p"])
    assert drain_area.sensitive_area(n, [("YB", "n"), ("YB", "n")]) == pytest.approx(n["YB"]["n"])
    assert drain_area.sensitive_area(n, []) == 0
    with pytest.raises(CharError, match=r"no net NOPE"):
        drain_area.sensitive_area(n, [("NOPE", "n")])
    with pytest.raises(CharError, match=r"must be n or p"):
        drain_area.sensitive_area(n, [("YB", "x")])


# ---------------------------------------------------------------- planted GDS
def enlarged(gds, cell, out, net="YB", typ="n"):
    """A copy of the cell's GDS with the first of `net`'s `typ` source/drain diffusions
    widened by one contact pitch, away from the other diffusion type (n down, p up): a
    rectangle of diff and its implant over that diffusion's span, no poly touched.
    net=None writes the copy unchanged.  Returns the added area (um2)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    added = 0.0
    if net is not None:
        geo = drain_geometry.extract(gds, cell)
        names = cdl_names(LIB[cell], geo.devices)
        key = next(k for k, n in names.items() if n == net and k in geo.shapes)
        # the net's region nearest its rail (a split cell's outer strip): the strip above
        # or below it is another net's
        boxes = [sh.bbox() for sh in geo.shapes[key][typ].each()]
        box = min(boxes, key=lambda b: b.bottom) if typ == "n" else max(boxes, key=lambda b: b.top)
        pitch = round(PITCH_UM / ly.dbu)
        rect = (db.Box(box.left, box.bottom - pitch, box.right, box.bottom) if typ == "n" else
                db.Box(box.left, box.top, box.right, box.top + pitch))
        top.shapes(ly.layer(*LAYERS["diff"])).insert(rect)
        top.shapes(ly.layer(*LAYERS["nsdm" if typ == "n" else "psdm"])).insert(rect)
        added = rect.area() * ly.dbu ** 2
    ly.write(str(out))
    return added


@pytest.mark.parametrize("cell", C2)
def test_planted_gds_enlarged_drain_fails(tmp_path, cell):
    netlist, gds = files(cell)
    plant = tmp_path / f"{cell}.gds"
    added = enlarged(gds, cell, plant)
    assert added > 0
    rec = drain_area.measure(LIB[cell], netlist, plant, tol=TOL)
    assert not rec["agree"]
    assert [(d["net"], d["type"]) for d in rec["disagreements"]] == [("YB", "n")], rec["message"]
    d = rec["disagreements"][0]
    assert d["geometry"] - d["magic"] == pytest.approx(added, abs=1e-6)
    assert added > 10 * limit(d["geometry"])
    assert cell in rec["message"] and "net YB n-diffusion" in rec["message"]
    with pytest.raises(CharError, match=rf"{cell} net YB n-diffusion"):
        drain_area.check(cell, drain_area.from_netlist(LIB[cell], netlist),
                         drain_geometry.cdl_areas(LIB[cell], plant), TOL)


@pytest.mark.parametrize("cell", C2)
def test_unchanged_gds_copy_passes(tmp_path, cell):
    netlist, gds = files(cell)
    copy = tmp_path / f"{cell}.gds"
    assert enlarged(gds, cell, copy, net=None) == 0
    rec = drain_area.measure(LIB[cell], netlist, copy, tol=TOL)
    assert rec["agree"], rec["message"]
    drain_area.check(cell, drain_area.from_netlist(LIB[cell], netlist), drain_geometry.cdl_areas(LIB[cell], copy), TOL)


# ---------------------------------------------------------------- planted data
@pytest.mark.parametrize("cell", C2)
def test_planted_data_each_net_at_the_tolerance(cell):
    netlist, gds = files(cell)
    mag = drain_area.from_netlist(LIB[cell], netlist)["nets"]
    geo = drain_geometry.cdl_areas(LIB[cell], gds)["nets"]
    assert drain_area.disagreements(mag, geo, TOL) == []
    pairs = [(n, t) for n in geo for t in "np" if geo[n][t] > 0]
    assert ("YB", "n") in pairs and ("YB", "p") in pairs
    for net, t in pairs:
        g = geo[net][t]
        for factor, fails in ((1.001, True), (-1.001, True), (0.999, False), (-0.999, False)):
            moved = {n: dict(a) for n, a in mag.items()}
            moved[net][t] = g + factor * limit(g)
            bad = drain_area.disagreements(moved, geo, TOL)
            if fails:
                assert [(b[0], b[1]) for b in bad] == [(net, t)], f"{cell} {net} {t} moved {factor} x the limit"
                assert bad[0][2:] == (moved[net][t], g)
                assert f"{cell} net {net} {t}-diffusion" in drain_area.message(cell, bad, TOL)
            else:
                assert bad == [], f"{cell} {net} {t} moved {factor} x the limit: {bad}"


def test_net_in_one_measure_only_disagrees():
    geo = {"YB": {"n": 0.2352, "p": 0.392}}
    assert drain_area.disagreements({**geo, "$9": {"n": 0.1, "p": 0.0}}, geo, TOL) == [("$9", "n", 0.1, 0.0)]
    assert drain_area.disagreements({}, geo, TOL) == [("YB", "n", 0.0, 0.2352), ("YB", "p", 0.0, 0.392)]


# ---------------------------------------------------------------- the CLI and bad input
def test_cli_disagreement_keeps_previous(tmp_path, capsys):
    cell = C2[0]
    netlist, gds = files(cell)
    out = tmp_path / "out"
    assert drain_area.main(["--cell", cell, "--out-dir", str(out)]) == 0
    good = out / f"{cell}.json"
    before = good.read_bytes()
    plant = tmp_path / "plant.gds"
    enlarged(gds, cell, plant)
    capsys.readouterr()
    assert drain_area.main(["--cell", cell, "--gds", str(plant), "--out-dir", str(out)]) == 1
    err = capsys.readouterr().err
    assert f"{cell} net YB n-diffusion" in err and "hardening.drain_area" in err
    assert good.read_bytes() == before
    rej = json.loads((out / f"{cell}.rejected.json").read_text())
    assert not rej["agree"] and rej["gds"].endswith("plant.gds")
    # agreeing again replaces the record and drops the rejected one
    assert drain_area.main(["--cell", cell, "--out-dir", str(out)]) == 0
    assert not (out / f"{cell}.rejected.json").exists()


def _spec_with(tmp_path, entry):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    if entry is None:
        del spec["hardening"]["drain_area"]
    else:
        spec["hardening"]["drain_area"] = entry
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(spec))
    return spec, path


@pytest.mark.parametrize("entry,why", [
    (None, r"missing"),
    ({"rel": 0.0005}, r"\.abs_um2: missing"),
    ({"abs_um2": 0.001}, r"\.rel: missing"),
    ({"rel": 0.0005, "abs_um2": -0.001}, r"\.abs_um2: -0\.001 must be a number >= 0"),
    ({"rel": -0.0005, "abs_um2": 0.001}, r"\.rel: -0\.0005 must be a number >= 0"),
    ({"rel": "tight", "abs_um2": 0.001}, r"\.rel: 'tight' must be a number"),
    ({"rel": 1.5, "abs_um2": 0.001}, r"\.rel: 1\.5 must lie below 1"),
    ({"rel": 0, "abs_um2": 0}, r"both 0"),
    ("0.001", r"missing"),
])
def test_broken_spec_entry_named(tmp_path, capsys, entry, why):
    spec, path = _spec_with(tmp_path, entry)
    with pytest.raises(CharError, match=rf"spec\.yaml hardening\.drain_area.*{why}"):
        drain_area.tolerance(spec, path)
    out = tmp_path / "out"
    assert drain_area.main(["--spec", str(path), "--cell", C2[0], "--out-dir", str(out)]) == 1
    err = capsys.readouterr().err
    assert "spec.yaml hardening.drain_area" in err and "Traceback" not in err
    assert not out.exists()


def test_spec_entry_just_valid(tmp_path):
    spec, path = _spec_with(tmp_path, {"rel": 0, "abs_um2": 0.001})
    assert drain_area.tolerance(spec, path)["rel"] == 0


def test_missing_files_named(tmp_path):
    cell = C2[0]
    netlist, gds = files(cell)
    with pytest.raises(CharError, match=r"nothere\.rc\.spice: extracted netlist of .* missing"):
        drain_area.from_netlist(LIB[cell], tmp_path / "nothere.rc.spice")
    with pytest.raises(CharError, match=r"nothere\.gds: GDS missing"):
        drain_geometry.cdl_areas(LIB[cell], tmp_path / "nothere.gds")
    with pytest.raises(CharError, match=r"nothere\.cdl: CDL of .* missing"):
        drain_area.from_netlist((cell, tmp_path / "nothere.cdl"), netlist)
    with pytest.raises(CharError, match=r"no cell nokit_inv"):
        drain_geometry.extract(gds, "nokit_inv")


def test_netlist_without_areas_named(tmp_path):
    cell = C2[0]
    netlist, _ = files(cell)
    text = netlist.read_text()
    bad = tmp_path / "noareas.rc.spice"
    bad.write_text(re.sub(r" ad=\S+", "", text))
    with pytest.raises(CharError, match=r"noareas\.rc\.spice: X\d+ of .* has no ad="):
        drain_area.from_netlist(LIB[cell], bad)
    suffixed = tmp_path / "suffixed.rc.spice"
    suffixed.write_text(re.sub(r" as=(\S+)", r" as=\1p", text, count=1))
    with pytest.raises(CharError, match=r"suffixed\.rc\.spice: X\d+ as: '\S+p' is not a plain number \(um2\)"):
        drain_area.from_netlist(LIB[cell], suffixed)
    metres = tmp_path / "metres.rc.spice"
    metres.write_text(re.sub(r" w=(\S+) l=(\S+)", lambda m: f" w={float(m[1]) * 1e-6:g} l={float(m[2]) * 1e-6:g}", text))
    with pytest.raises(CharError, match=r"metres\.rc\.spice: X\d+ of .* not in um"):
        drain_area.from_netlist(LIB[cell], metres)


# ---------------------------------------------------------------- a kit cell
def test_kit_cell_as_name_and_cdl(tmp_path):
    from cells.kit import cell_dir
    from flow.lvs import extract
    name = SPEC["hardening"]["kit_references"][0]
    gds, cdl = cell_dir(name) / f"{name}.gds", cell_dir(name) / f"{name}.cdl"
    netlist, _ = extract(gds, name, tmp_path / "run", "rc", tmp_path / f"{name}.rc.spice")
    rec = drain_area.measure((name, cdl), netlist, gds, tol=TOL)
    assert rec["agree"], rec["message"]
    nets = rec["nets"]
    assert nets["Y"]["n"]["geometry"] > 0 and nets["Y"]["p"]["geometry"] > 0
    assert nets["VGND"]["rail"] and nets["VPWR"]["rail"] and not nets["Y"]["rail"]
    assert {d["cdl_device"] for d in rec["geometry_devices"]} == {t["cdl_device"] for t in rec["magic_terminals"]}


# ---------------------------------------------------------------- the make rule
def test_make_rule_lists_every_cell(tmp_path):
    """`make drain-area` is one of `all`'s targets and, in an empty build, runs every
    C2 and reference after the GDS and their extraction."""
    import os
    import subprocess
    assert "ALL_TARGETS += drain-area" in (ROOT / "hardness" / "hardness.mk").read_text()
    build = tmp_path / "build"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-n", "-C", str(ROOT), f"BUILD={build}", "drain-area"], capture_output=True,
                       text=True, env=env)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    out = r.stdout
    runs = [out.index(f"hardness.drain_area --cell {c} --out-dir {build}/study/drain_area") for c in CELLS]
    assert out.index("generators.build_cells") < min(runs) and out.index("flow.extract") < min(runs)
