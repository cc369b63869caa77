"""Generator gates: the rule table, the row template, the cell list and the one logic-cell
generator fail loudly, naming the file and the entry; a failed build loses nothing already
built; every logic cell is drawn within a site of its columns' lower bound, with its
fingers as the entry says, and every signal pin sits on an li1 pin track, reachable from
at least two met1 tracks (checked here from the GDS, independently of the generator).
The generator checks each cell it draws for connectivity (generators/connect.py) and
refuses one with a net in two pieces or two nets in one, naming the cell and the net."""
import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from cells import library
from rules import sky130_hv as rt
from generators import template as T
from generators import build_cells, connect
from products import fresh
from tests import gaps_rows

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
LOGIC = [n for n, c in library.load().items() if c.kind == "logic"]


def test_rule_table_sane():
    assert rt.check_table()
    for key, r in rt.R.items():
        assert r.source and ("PER " in r.source or "MAG " in r.source or "KLD " in r.source), key


def test_missing_rule_names_file_and_rule():
    with pytest.raises(KeyError, match=r"rules/sky130_hv.py: no rule 'poly.99'"):
        rt.v("poly.99")


@pytest.mark.parametrize("value,ok", [(0.30, True), (0.303, False), (0.0, False), (-0.005, False)])
def test_broken_rule_value_caught(monkeypatch, value, ok):
    bad = dict(rt.R)
    bad["hvdifftap.15a"] = rt.Rule("hvdifftap.15a", "space", ("diff",), value, "um", "PER x", "yarcs")
    monkeypatch.setattr(rt, "R", bad)
    if ok:
        assert rt.check_table()
    else:
        with pytest.raises(ValueError, match=r"rules/sky130_hv.py: broken rule table:\n  hvdifftap.15a"):
            rt.check_table()


def test_row_levels_meet_rules():
    row = T.LogicRow(0.84, 1.40)
    assert row.ndiff_bot - rt.v("poly.8") >= rt.v("poly.2") / 2
    assert round(row.nwell_bot - row.ndiff_top, 3) >= rt.v("hvdifftap.18")
    assert round(row.pdiff_bot - row.nwell_bot, 3) >= rt.v("hvdifftap.17")
    assert round(T.ROW_H - row.pdiff_top, 3) >= rt.v("hvdifftap.17")
    assert round(row.pdiff_bot - row.hvntm_top, 3) >= rt.v("hvntm.5")
    assert 2 * row.hvntm_bot >= rt.v("hvntm.2")


@pytest.mark.parametrize("wp,ok", [(2.27 - 0.84, True), (2.27 - 0.84 + 0.005, False)])
def test_row_capacity_edge(wp, ok):
    """W_N + W_P = 2.27 um is the F0 limit of the row; one grid step more must fail."""
    assert T.LogicRow.max_total_w() == 2.27
    if ok:
        T.LogicRow(0.84, round(wp, 3))
    else:
        with pytest.raises(ValueError, match=r"generators/template.py: .*hvdifftap.17"):
            T.LogicRow(0.84, round(wp, 3))


def test_site_and_tracks_from_spec():
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    assert T.ROW_H == spec["row"]["height_um"] == 4.07
    assert round(T.M1_OFF + 10 * T.M1_PITCH, 3) == 3.885          # 11 tracks
    assert T.SITE_W == 0.48 and T.li_pin_track(0) == 0.24


# ------------------------------------------------------------------ the cell list: bad input
INV = """* test inverter
.SUBCKT yarcs_t A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={ln}
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_t
"""


def topo_with(tmp_path, cdl_text, **entry):
    cdl = tmp_path / "yarcs_t.cdl"
    cdl.write_text(cdl_text)
    e = {"kind": "logic", "cdl": str(cdl), "function": {"Y": "!A"},
         "pins": {"input": ["A"], "output": ["Y"], "power": ["VPWR", "VGND"], "bulk": ["VPB", "VNB"]}}
    e.update(entry)
    topo = {"library_prefix": "yarcs_", "row_w": {"n": 0.84, "p": 1.40}, "cells": {"yarcs_t": e}}
    p = tmp_path / "topologies.yaml"
    p.write_text(yaml.safe_dump(topo))
    return p


@pytest.mark.parametrize("case,ok,msg", [
    ("l_min", True, None),
    ("l_below", False, r"device MN0 L 0.495 below 0.5 \(rule hvpoly.13\)"),
    ("finger_min", True, None),
    ("finger_below", False, r"device MN0 finger W 0.83/2 = 0.415 um is below the models' smallest bin 0.42"),
    ("w_band", True, None),
    ("w_over_band", False, r"device MN0 finger W 0.845 um breaks the row"),
    ("unknown_net", False, r"pins .* differ from the CDL ports"),
    ("pin_on_no_device", False, r"pin A is on no device \(unknown net\)"),
    ("no_rail_path", False, r"device MN0 has no path to VGND"),
    ("bulk_as_net", False, r"device MN0 uses net VPB \(unknown net\)"),
    ("no_subckt", False, r"no .SUBCKT yarcs_t in the CDL"),
    ("no_w", False, r"device XMN0 needs numeric w= and l="),
    ("other_model", False, r"model 'sky130_fd_pr__nfet_01v8' is not one of"),
    ("two_functions", False, r"give exactly one of function, statetable, tie"),
    # the .SUBCKT ports in the views' order (input, output, power, bulk), or refused
    ("signal_swap", False, r"\.SUBCKT port order Y A VPWR VGND VPB VNB differs from the views' order "
                           r"A Y VPWR VGND VPB VNB .*: A and Y swapped"),
    ("supply_swap", False, r"\.SUBCKT port order A Y VGND VPWR VPB VNB .*: VPWR and VGND swapped"),
])
def test_bad_entry_names_file_and_entry(tmp_path, case, ok, msg):
    cdl, entry = INV.format(wn=0.84, ln=0.5), {}
    if case == "l_below":
        cdl = INV.format(wn=0.84, ln=0.495)
    elif case == "finger_min":
        cdl, entry = INV.format(wn=0.84, ln=0.5), {"fingers": {"MN0": 2}}
    elif case == "finger_below":
        cdl, entry = INV.format(wn=0.83, ln=0.5), {"fingers": {"MN0": 2}}
    elif case == "w_band":
        cdl = INV.format(wn=0.84, ln=0.5)
    elif case == "w_over_band":
        cdl = INV.format(wn=0.845, ln=0.5)
    elif case == "unknown_net":
        entry = {"pins": {"input": ["A", "Q"], "output": ["Y"], "power": ["VPWR", "VGND"], "bulk": ["VPB", "VNB"]}}
    elif case == "pin_on_no_device":
        cdl = cdl.replace("Y A VGND VNB sky130_fd_pr__nfet", "Y Y VGND VNB sky130_fd_pr__nfet").replace(
            "Y A VPWR", "Y Y VPWR")
    elif case == "no_rail_path":
        cdl = cdl.replace("XMN0 Y A VGND", "XMN0 Y A N1")
    elif case == "bulk_as_net":
        cdl = cdl.replace("XMN0 Y A VGND", "XMN0 Y A VPB")
    elif case == "no_subckt":
        cdl = cdl.replace("yarcs_t", "yarcs_u")
    elif case == "no_w":
        cdl = cdl.replace("w=0.84 ", "")
    elif case == "other_model":
        cdl = cdl.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8")
    elif case == "two_functions":
        entry = {"tie": {"Y": 1}}
    elif case == "signal_swap":
        cdl = cdl.replace(".SUBCKT yarcs_t A Y ", ".SUBCKT yarcs_t Y A ")
    elif case == "supply_swap":
        cdl = cdl.replace(" VPWR VGND VPB VNB\n", " VGND VPWR VPB VNB\n", 1)
    p = topo_with(tmp_path, cdl, **entry)
    if ok:
        assert "yarcs_t" in library.load(p)
    else:
        with pytest.raises(library.LibraryError, match=msg) as e:
            library.load(p)
        assert "topologies.yaml: yarcs_t:" in str(e.value)


def test_missing_topology_list_is_named(tmp_path):
    with pytest.raises(library.LibraryError, match=r"topologies.yaml: topology list missing"):
        library.load(tmp_path / "topologies.yaml")


def test_failed_build_keeps_built_cells(tmp_path):
    """A cell the generator cannot draw is reported by name; the cells before and after it
    are built, and the GDS it had from an earlier build is left as it was."""
    out = tmp_path / "gds"
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    keep = {k: topo["cells"][k] for k in ("yarcs_tap", "yarcs_inv_x1", "yarcs_tiehi")}
    for e in keep.values():
        e["cdl"] = str(ROOT / e["cdl"])
    topo["cells"] = keep
    good = tmp_path / "good.yaml"
    good.write_text(yaml.safe_dump(topo))
    build_cells.build(None, out, good)
    before = (out / "yarcs_inv_x1.gds").read_bytes()
    # a gate on a rail: the generator refuses it (use a tie cell)
    bad_cdl = tmp_path / "yarcs_inv_x1.cdl"
    bad_cdl.write_text((ROOT / "cells/cdl/yarcs_inv_x1.cdl").read_text().replace(
        "XMP0 Y A VPWR", "XMP0 Y A VPWR").replace("XMN0 Y A VGND", "XMN0 Y VGND VGND"))
    topo["cells"]["yarcs_inv_x1"]["cdl"] = str(bad_cdl)
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(topo))
    (out / "yarcs_tiehi.gds").unlink()
    with pytest.raises(build_cells.BuildError, match=r"yarcs_inv_x1: .*gate on the rail VGND"):
        build_cells.build(None, out, bad)
    assert (out / "yarcs_inv_x1.gds").read_bytes() == before
    assert (out / "yarcs_tiehi.gds").exists(), "the cell after the failing one was not built"


def test_cli_error_is_clear(tmp_path):
    bad = tmp_path / "topo.yaml"
    r = subprocess.run([sys.executable, "-c",
                        "import sys; from generators import build_cells as b; "
                        f"b.load_topologies('{bad}')"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "topology list missing" in r.stderr


# ------------------------------------------------------------------ the built cells
def built(cell, ext):
    """build/gds/<cell><ext>, refused (the test fails naming it) when missing or older than
    any input make lists for the cells: a failed build leaves none to read silently."""
    return fresh([GDS / f"{cell}{ext}"], "build/gds/.done", "cells")[0]


def gen_record(cell):
    return json.loads(built(cell, ".gen.json").read_text())


def c2_fits(sites):
    return sites <= 11          # no wider than the hand-placed C2 the generator replaced


def test_c2_no_wider_than_11_sites():
    rec = gen_record("yarcs_c2sym_f0")
    assert c2_fits(rec["sites"]), rec
    assert c2_fits(11) and not c2_fits(12)


def overhead_ok(width, lower_bound):
    """The gate: a cell is at least its columns' lower bound and less than a site wider."""
    return lower_bound - 1e-9 <= width < lower_bound + T.SITE_W - 1e-9


# a GAPS.md row of a cell drawn wider than the gate: "width over its column bound: <cell>",
# its measured column "<width> um (<sites> sites)"
WIDTH_ROW = re.compile(r"width over its column bound: (\S+)")


def width_misses(text=None):
    """{cell: width um as GAPS.md quotes it} of its width rows."""
    out = {}
    for item, measured in gaps_rows.rows(text):
        m = WIDTH_ROW.fullmatch(item)
        if m:
            got = re.match(r"([\d.]+) um", measured)
            out[m.group(1)] = float(got.group(1)) if got else None
    return out


def width_verdict(name, rec, listed):
    """Failures of one cell's width: past the gate and not listed in GAPS.md with its
    figure, or listed while it meets the gate (the row must go)."""
    ok = overhead_ok(rec["width_um"], rec["lower_bound_um"])
    if name in listed:
        if ok:
            return [f"GAPS.md lists {name} as wider than its column bound, but it meets the gate: the row must go"]
        if listed[name] is None or abs(listed[name] - rec["width_um"]) > 1e-6:
            return [f"{name}: {rec['width_um']} um drawn, GAPS.md quotes {listed[name]} um"]
        return []
    return [] if ok else [f"{name}: {rec['width_um']} um drawn, column bound {rec['lower_bound_um']} um + a site"]


@pytest.mark.parametrize("cell", LOGIC)
def test_width_within_a_site_of_the_lower_bound(cell):
    """The generator's overhead over its columns' lower bound is the site rounding only; a
    cell past it is a listed row of GAPS.md quoting its width (it stays judged here)."""
    rec = gen_record(cell)
    fails = width_verdict(cell, rec, width_misses())
    assert not fails, "\n".join(fails)
    assert abs(rec["width_um"] / T.SITE_W - rec["sites"]) < 1e-9


def test_width_listing_judged():
    """A cell one site past the gate fails unlisted, passes listed with its width, fails
    listed with another width; a listed cell within the gate fails (the row must go)."""
    rec = {"width_um": 5.68, "lower_bound_um": 5.20}
    assert width_verdict("yarcs_x", rec, {}) and not width_verdict("yarcs_x", rec, {"yarcs_x": 5.68})
    assert width_verdict("yarcs_x", rec, {"yarcs_x": 6.16})
    assert width_verdict("yarcs_x", {"width_um": 5.60, "lower_bound_um": 5.20}, {"yarcs_x": 5.60})
    text = "| 1 | width over its column bound: yarcs_x | figure | w | - | t | 5.68 um (12 sites) | 15 |\n"
    assert width_misses(text) == {"yarcs_x": 5.68}


@pytest.mark.parametrize("width,ok", [(5.20, True), (5.675, True), (5.68, False), (5.195, False)])
def test_overhead_gate_edges(width, ok):
    assert overhead_ok(width, 5.20) == ok


def gates_of(cell):
    return gates_of_gds(built(cell, ".gds"), cell)


@pytest.mark.parametrize("cell", LOGIC)
def test_fingers_as_the_entry_says(cell):
    """One gate per finger, each W_F = W / N_F wide and L long (LVS adds parallel W, so it
    cannot tell 4 fingers from one wide device)."""
    want = {"nfet": [], "pfet": []}
    for d in library.load()[cell].devices:
        want[d.type] += [(round(d.w / d.nf, 3), d.l)] * d.nf
    got = gates_of(cell)
    for typ in want:
        assert sorted(got[typ]) == sorted(want[typ]), f"{cell} {typ}: layout {got[typ]}, entry {want[typ]}"


# ------------------------------------------------------------------ pins: an independent check
def pin_access(gds, cell, extra_met1=()):
    """{pin: [(x, y), ...]} of the places where a router can land its li1-met1 via on each
    signal pin: an mcon square centred on an li1 pin track x and a met1 track y inside the
    pin's li1 pin shapes (67/16), its met1 pad (0.29 x 0.23, either way round) m1.2 clear of
    every met1 of the cell and the mcon ct.2 clear of every mcon of the cell."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    L = lambda k: db.Region(top.begin_shapes_rec(ly.layer(*rt.LAYERS[k])))  # noqa: E731
    met1, mcon, pins = L("met1"), L("mcon"), L("li1_pin").merged()
    for b in extra_met1:
        met1.insert(b)
    width = top.bbox_per_layer(ly.layer(*rt.LAYERS["boundary"])).width()
    nm = lambda u: int(round(u * 1000))  # noqa: E731
    s1, sc, hm = nm(rt.v("m1.2")), nm(rt.v("ct.2")), nm(rt.v("ct.1")) // 2
    labels = {}
    for s in top.shapes(ly.layer(*rt.LAYERS["li1_label"])).each():
        if s.is_text():
            labels[s.text.string] = s.text.trans.disp
    out = {}
    for name, pt in labels.items():
        shapes = [p for p in pins.each() if p.inside(pt) or p.bbox().contains(pt)]
        assert shapes, f"{cell}: label {name} not on a pin shape"
        # the pin: every pin shape connected to the labelled one through li1 (one polygon)
        region = db.Region(shapes[0])
        pts = []
        k = 0
        while nm(T.li_pin_track(k)) < width:
            x = nm(T.li_pin_track(k))
            for j in range(T.M1_COUNT):
                y = nm(T.met1_track(j))
                via = db.Box(x - hm, y - hm, x + hm, y + hm)
                if not (db.Region(via) - region).is_empty():
                    continue
                if not (db.Region(via).sized(sc) & mcon).is_empty():
                    continue
                ok = False
                for hx, hy in ((145, 115), (115, 145)):
                    pad = db.Box(x - hx, y - hy, x + hx, y + hy)
                    if (db.Region(pad).sized(s1) & met1).is_empty():
                        ok = True
                if ok:
                    pts.append((x, y))
            k += 1
        out[name] = pts
    return out


@pytest.mark.parametrize("cell", LOGIC)
def test_pins_on_tracks_reachable_from_two_met1_tracks(cell):
    c = library.load()[cell]
    acc = pin_access(built(cell, ".gds"), cell)
    assert sorted(acc) == sorted(c.signal_pins), f"{cell}: labelled pins {sorted(acc)}"
    for pin, pts in acc.items():
        tracks = {y for _, y in pts}
        assert len(tracks) >= 2, f"{cell} pin {pin}: reachable from met1 tracks {sorted(tracks)} only"


@pytest.mark.parametrize("dy,ok", [(0, True), (1, False)])
def test_pin_access_check_edges(dy, ok):
    """The inverter's A pin with every access blocked but on its lowest and highest track,
    and a met1 bar over the highest one exactly m1.2 above its via pad (pass: two tracks)
    or one nm closer (fail: one track left)."""
    cell = "yarcs_inv_x1"
    acc = pin_access(built(cell, ".gds"), cell)["A"]
    ys = sorted({y for _, y in acc})
    lo, hi = ys[0], ys[-1]
    assert hi > lo, f"A pin tracks {ys}"
    s1 = int(round(rt.v("m1.2") * 1000))
    extra = [db.Box(x - 145, y - 115, x + 145, y + 115) for x, y in acc if y not in (lo, hi)]
    bottom = hi + 115 + s1 - dy          # the upright via pad (0.29 tall) is blocked either way
    extra += [db.Box(x - 400, bottom, x + 400, bottom + 200) for x, y in acc if y == hi]
    n = len({y for _, y in pin_access(built(cell, ".gds"), cell, extra)["A"]})
    assert (n >= 2) == ok, f"bar {dy} nm closer than m1.2: {n} track(s) left"


# ------------------------------------------------------------------ what the next cells need
CASE_CDL = ROOT / "tests" / "cases" / "generators" / "yarcs_case_keeper.cdl"


@pytest.mark.parametrize("fold", [False, True], ids=["F0", "F2"])
def test_keeper_case_is_clean(tmp_path, fold):
    """A cell with a minimum-W, 2 um-long keeper beside full-W devices (unequal W on shared
    diffusion), unfolded and with every other device in two fingers of W/2: DRC (Magic
    drc(full), kit deck, our deck) clean between taps, flipped and mirrored, and LVS-clean."""
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    tap = dict(topo["cells"]["yarcs_tap"], cdl=str(ROOT / topo["cells"]["yarcs_tap"]["cdl"]))
    case = {"kind": "logic", "cdl": str(CASE_CDL),
            "statetable": {"table": "A B : IQ : IQ", "next_state": "A&B | IQ&(A|B)", "output": {"Y": "IQ"}},
            "pins": {"input": ["A", "B"], "output": ["Y"], "power": ["VPWR", "VGND"], "bulk": ["VPB", "VNB"]}}
    if fold:
        case["fingers"] = {d: 2 for d in ("MN0", "MP0", "MNA", "MNB", "MPA", "MPB")}
    topo["cells"] = {"yarcs_tap": tap, "yarcs_case_keeper": case}
    p = tmp_path / "topologies.yaml"
    p.write_text(yaml.safe_dump(topo))
    gds = tmp_path / "gds"
    build_cells.build(None, gds, p)
    n = "yarcs_case_keeper"
    assert_clean_between_taps(tmp_path, gds, n, CASE_CDL, library.canonical_ports(case["pins"]))
    got = gates_of_gds(gds / f"{n}.gds", n)
    assert (0.42, 2.0) in got["nfet"] and (0.42, 2.0) in got["pfet"], got    # the keeper: W 0.42, L 2


def assert_clean_between_taps(tmp_path, gds, n, cdl, order=None):
    """Cell `n` of the folder `gds` (which holds the library's tap, or gets it built here):
    DRC clean (Magic drc(full), kit deck, our deck) between taps, flipped and mirrored, and
    LVS-clean against `cdl` (its .SUBCKT ports in `order`, default the library entry's)."""
    from flow import arrays, drc, lvs
    if not (gds / "yarcs_tap.gds").exists():
        build_cells.build(["yarcs_tap"], gds)
    rows = [["yarcs_tap", n, n, ("yarcs_tap", True)], ["yarcs_tap", (n, True), n, ("yarcs_tap", True)]]
    ctx = arrays.build("row", tmp_path / "ctx", gds, rows=rows)
    runs = drc.run_all(ctx, tmp_path / "drc", "ctx_row")
    ok, msg = drc.gate(runs)
    assert ok, f"{n}: " + msg + "\n" + "\n".join(drc.describe(r) for r in runs if r.count)
    r = lvs.lvs_cell(n, gds=gds / f"{n}.gds", cdl=cdl, workdir=tmp_path / "lvs",
                     out_spice=tmp_path / f"{n}.spice", kind="logic", order=order)
    assert r.passed, f"{n}: LVS: " + r.summary()


def gates_of_gds(path, cell):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    reg = {k: db.Region(top.begin_shapes_rec(ly.layer(*rt.LAYERS[k]))) for k in ("diff", "poly", "nwell")}
    out = {"nfet": [], "pfet": []}
    for p in (reg["diff"] & reg["poly"]).merged().each():
        b = p.bbox()
        typ = "pfet" if not (reg["nwell"] & db.Region(b)).is_empty() else "nfet"
        out[typ].append((round(b.height() * ly.dbu, 3), round(b.width() * ly.dbu, 3)))
    return out


def test_order_hint_is_followed(tmp_path):
    """An ordering hint puts the named devices' columns in that order, left to right."""
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    e = dict(topo["cells"]["yarcs_buf_x1"], cdl=str(ROOT / topo["cells"]["yarcs_buf_x1"]["cdl"]))
    for hint in (["MN1", "MN0"], ["MN0", "MN1"]):
        topo["cells"] = {"yarcs_buf_x1": dict(e, order=hint)}
        p = tmp_path / "t.yaml"
        p.write_text(yaml.safe_dump(topo))
        build_cells.build(None, tmp_path / "gds", p)
        rec = json.loads((tmp_path / "gds" / "yarcs_buf_x1.gen.json").read_text())
        devs = [c[1].split(".")[0] for c in rec["order"]]
        assert devs == hint, (hint, rec["order"])


# ------------------------------------------------------------------ the generator's connectivity check
KEEPER_L075 = ROOT / "tests" / "cases" / "generators" / "c2wf_keeper_l075.yaml"
C2WF = "yarcs_c2wf_f0"


def run_build(topo, out, patch=""):
    """generators.build_cells as make runs it, on the cell list `topo`, in its own process
    (`patch`: Python run first, to plant a fault in the generator)."""
    code = (f"import sys\n{patch}\nfrom generators import build_cells\n"
            f"sys.exit(build_cells.main(['--topo', {str(topo)!r}, '--out', {str(out)!r}]))")
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)


def test_keeper_l075_case_is_the_library_cell_but_the_keeper_l():
    """The case is the library's weak-feedback C2 with only the keeper's L changed."""
    lib = {d.name: d for d in library.load()[C2WF].devices}
    case = {d.name: d for d in library.load(KEEPER_L075)[C2WF].devices}
    assert sorted(lib) == sorted(case), f"{KEEPER_L075.name}: devices {sorted(case)}, library {sorted(lib)}"
    for name, d in lib.items():
        want = dataclasses.replace(d, l=0.75) if name in ("MNK", "MPK") else d
        assert case[name] == want, f"{KEEPER_L075.name}: device {name} {case[name]}, expected {want}"


def test_keeper_l075_draws_clean_and_connected(tmp_path):
    """The weak-feedback C2 with its keeper at L 0.75 um (a legal CDL): the generator exits 0
    and the cell is DRC-clean between taps and LVS-clean (its pin B once missed its gate
    contact: a pin placed against one gate-contact level while the routing took the other)."""
    out = tmp_path / "gds"
    r = run_build(KEEPER_L075, out)
    assert r.returncode == 0, f"{C2WF} (keeper L 0.75): the generator failed:\n{r.stderr}"
    cdl = ROOT / yaml.safe_load(KEEPER_L075.read_text())["cells"][C2WF]["cdl"]
    assert_clean_between_taps(tmp_path, out, C2WF, cdl)


def test_keeper_l075_pin_cut_is_refused(tmp_path):
    """The same case with the router's pin-to-gate-pad test taken out: the generator draws
    pin B apart from B's gates, and its connectivity check exits non-zero naming the cell,
    the net and the devices, and leaves no GDS."""
    out = tmp_path / "gds"
    r = run_build(KEEPER_L075, out, "from generators import logic\n"
                  "logic.Router.joins_pin = lambda self, chosen, net, o: True")
    assert r.returncode == 1, f"{C2WF}: exit {r.returncode}, expected 1:\n{r.stdout}\n{r.stderr}"
    assert "Traceback" not in r.stderr, r.stderr
    assert re.search(rf"{C2WF}: net B is not connected: 2 separate pieces: .*gate of MNB\.0 .*\| pin label B",
                     r.stderr), r.stderr
    assert not (out / f"{C2WF}.gds").exists(), f"{C2WF}: a GDS was left behind"
    assert not list(out.glob(".*.tmp*")), f"temporary files left: {list(out.glob('.*'))}"


def drawn(name):
    """(layout, Result) of library cell `name`, drawn in memory."""
    from generators.cells import GENERATORS
    from generators.draw import new_layout
    ly = new_layout()
    return ly, GENERATORS["logic"](ly, library.load()[name], build_cells.library_row())


def replace_layer(ly, cell, key, region):
    li = ly.layer(*rt.LAYERS[key])
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def region(ly, cell, key):
    return db.Region(cell.shapes(ly.layer(*rt.LAYERS[key])))


@pytest.mark.parametrize("damage", ["none_c2asym", "none_inv", "gate_cut", "short", "no_label", "extra_gate",
                                    "no_diffusion"])
def test_connectivity_check_names_the_net(damage):
    """Planted faults in drawn copies, each named with the cell and the net (or the gate):
    the asymmetric C2's plus-input (B) p gate cut from its contact; yarcs_inv_x1's input
    bridged to its output in li1; its pin label taken away; a poly strip across its
    diffusion; its n diffusion taken away.  The undamaged cells pass (every cell of the
    library passes it in every build: generators/build_cells.py refuses one that fails)."""
    name = "yarcs_c2asym_f0" if damage in ("gate_cut", "none_c2asym") else "yarcs_inv_x1"
    c = library.load()[name]
    ly, res = drawn(name)
    cell = res.cell
    row = build_cells.library_row()
    um = lambda x: int(round(x * 1000))  # noqa: E731
    if damage.startswith("none"):
        bad = connect.problems(ly, cell, res.probes, c.signal_pins)
        assert bad == [], f"{name}, undamaged: " + "\n".join(bad)
        return
    if damage == "gate_cut":
        pb = next(d for d in c.devices if d.g == "B" and d.type == "pfet")
        k = next(k for k, col in enumerate(res.order) if col.p and col.p.dev == pb.name)
        g = next(r for r in res.contacts["gate"] if r["column"] == k)
        x = um(g["x_um"])
        # between the upper gate-contact level (and its poly enclosure) and the p diffusion
        cut = db.Box(x - 2000, um(row.l2_top + rt.v("licon.8a")) + 5, x + 2000, um(row.pdiff_bot) - 5)
        replace_layer(ly, cell, "poly", region(ly, cell, "poly") - (db.Region(cut) & region(ly, cell, "poly")
                                                                    .interacting(db.Region(db.Box(x, 0, x + 1, 5000)))))
        want = rf"{name}: net B is not connected: 2 separate pieces: .*gate of {pb.name}\.0 \(column {k}\)"
    elif damage == "short":
        li = region(ly, cell, "li1").merged()
        a = next(p for p in li.each() if p.inside(db.Point(*next((q.x, q.y) for q in connect.label_probes(ly, cell)
                                                                    if q.net == "A"))))
        y = next(p for p in li.each() if p.inside(db.Point(*next((q.x, q.y) for q in connect.label_probes(ly, cell)
                                                                    if q.net == "Y"))))
        ba, by = a.bbox(), y.bbox()
        bridge = db.Box(min(ba.center().x, by.center().x), ba.center().y, max(ba.center().x, by.center().x),
                        ba.center().y + um(rt.v("li.1")))
        replace_layer(ly, cell, "li1", li + db.Region(bridge))
        want = rf"{name}: nets A and Y are shorted in one piece"
    elif damage == "no_label":
        li = ly.layer(*rt.LAYERS["li1_label"])
        for s in list(cell.shapes(li).each()):
            if s.is_text() and s.text.string == "A":
                cell.shapes(li).erase(s)
        want = rf"{name}: pin A has no label"
    elif damage == "extra_gate":
        d = region(ly, cell, "diff").bbox()
        strip = db.Box(d.right - 100, d.bottom - 200, d.right - 50, d.top + 200)
        replace_layer(ly, cell, "poly", region(ly, cell, "poly") + db.Region(strip))
        want = rf"{name}: a gate \(diffusion under poly\) at \({(d.right - 75) / 1000:g}, .*is no device"
    else:
        n_row = db.Region(db.Box(0, 0, 10 ** 6, um(row.nwell_bot)))
        replace_layer(ly, cell, "diff", region(ly, cell, "diff") - n_row)
        want = rf"{name}: net VGND: nothing drawn on sd at the diffusion of MN0\.0"
    bad = connect.problems(ly, cell, res.probes, c.signal_pins)
    assert any(re.search(want, b) for b in bad), f"{name} ({damage}): expected /{want}/ among:\n" + "\n".join(bad)


# ------------------------------------------------------------------ the router's own contacts
@pytest.mark.parametrize("gap_nm,ok", [(0, True), (190, True), (185, False), (5 - 170, False)],
                         ids=["same-contact", "ct.2-apart", "just-inside-ct.2", "5nm-offset"])
def test_router_refuses_its_own_contacts_too_close(gap_nm, ok):
    """One routing option of one net with two li1-met1 contacts: the same contact twice
    is one mcon; two distinct ones keep ct.2 between them (two mcons offset by a grid step
    merge into one 0.175 um long, which the kit deck's ct.1_b flags)."""
    from generators import logic as G
    s = G.Shapes(10000, 4070)
    mc = rt.v("ct.1") * 1000
    x0 = 2000
    a = G.box(x0, 2000, x0 + int(mc), 2000 + int(mc))
    x1 = x0 if gap_nm == 0 else x0 + int(mc) + gap_nm
    b = G.box(x1, 2000, x1 + int(mc), 2000 + int(mc))
    assert s.fits("Y", {"mcon": [a, b]}) == ok


# ------------------------------------------------------------------ n diffusion at the cell sides
def test_hvntm_gap_hand_counted():
    """Magic closes regenerated hvntm gaps by growing and shrinking 0.345 um (sky130A.tech
    templayer hvntm_generate): n diffusions 0.7 + 2 x 0.185 - 0.005 = 1.065 um apart leave a
    0.695 um gap, open and under hvntm.2."""
    from generators import logic as L
    assert L.HVNTM_GAP == 1065 and L.SIDE_NEAR == 530 and L.SIDE_FAR == 920
    assert 2 * L.SIDE_NEAR < L.HVNTM_GAP < L.SIDE_FAR + L.nm(T.DIFF_SIDE)


def ndiff_side_distances(cell):
    """(left, right) um from the sides to the cell's n diffusion, by geometry on the GDS."""
    ly = db.Layout()
    ly.read(str(built(cell, ".gds")))
    top = ly.cell(cell)
    w = round(gen_record(cell)["width_um"] * 1000)
    diff = db.Region(top.begin_shapes_rec(ly.layer(*rt.LAYERS["diff"]))).merged()
    row = T.LogicRow(**{k: v for k, v in zip(("wn", "wp"), (library.row_w()["n"], library.row_w()["p"]))})
    n = diff & db.Region(db.Box(-10, 0, w + 10, round((row.nwell_bot) * 1000)))
    if n.is_empty():
        return None, None
    b = n.bbox()
    return b.left / 1000, (w - b.right) / 1000


def sides_fault(cell, sides):
    from generators import logic as L
    bad = [f"{cell}: n diffusion {d:g} um from its {s} side, in ({L.SIDE_NEAR / 1000:g}, {L.SIDE_FAR / 1000:g}) um"
           for s, d in zip(("left", "right"), sides) if d is not None and L.SIDE_NEAR < round(d * 1000) < L.SIDE_FAR]
    return bad


@pytest.mark.parametrize("cell", LOGIC)
def test_n_diffusion_clear_of_the_hvntm_gap_at_each_side(cell):
    assert not sides_fault(cell, ndiff_side_distances(cell))


@pytest.mark.parametrize("d,ok", [(0.53, True), (0.535, False), (0.915, False), (0.92, True)])
def test_side_rule_edges(d, ok):
    assert (not sides_fault("yarcs_x", (0.15, d))) == ok
    assert (not sides_fault("yarcs_x", (d, None))) == ok
