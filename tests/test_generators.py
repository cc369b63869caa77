"""Generator gates: the rule table, the row template and the topology list fail loudly,
naming the file and the rule, and a failed build loses nothing already built."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from rules import sky130_hv as rt
from generators import template as T
from generators import build_cells

ROOT = Path(__file__).resolve().parents[1]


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


def test_cdl_matches_topology():
    """Every device of the topology entry is in the hand-written CDL with the same W, L and nets."""
    topo = build_cells.load_topologies()
    for name, e in topo["cells"].items():
        if "devices" not in e:
            continue
        text = (ROOT / e["cdl"]).read_text()
        lines = {l.split()[0][1:]: l.split() for l in text.splitlines() if l.startswith("XM")}
        assert set(lines) == set(e["devices"]), name
        for dev, d in e["devices"].items():
            f = lines[dev]
            drain, gate, src = f[1], f[2], f[3]
            assert (drain, gate, src) == (d["d"], d["g"], d["s"]), dev
            assert f"sky130_fd_pr__{d['type']}_g5v0d10v5" == f[5], dev
            assert f"w={d['w']:g}" in f and f"l={d['l']:g}" in f, dev


def test_failed_build_keeps_built_cells(tmp_path, monkeypatch):
    out = tmp_path / "gds"
    built = build_cells.build(["yarcs_tap"], out)
    before = (out / "yarcs_tap.gds").read_bytes()
    topo = build_cells.load_topologies()
    topo["cells"]["yarcs_c2sym_f0"]["devices"]["MN0"]["l"] = 0.45      # below hvpoly.13
    monkeypatch.setattr(build_cells, "load_topologies", lambda *a: topo)
    with pytest.raises(ValueError, match=r"cells/topologies.yaml: yarcs_c2sym_f0: L must be 0.5 \(rule hvpoly.13\)"):
        build_cells.build(None, out)
    assert (out / "yarcs_tap.gds").read_bytes() == before
    assert "yarcs_tap" in built


def test_cli_error_is_clear(tmp_path):
    bad = tmp_path / "topo.yaml"
    r = subprocess.run([sys.executable, "-c",
                        "import sys; from generators import build_cells as b; "
                        f"b.load_topologies('{bad}')"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "topology list missing" in r.stderr
