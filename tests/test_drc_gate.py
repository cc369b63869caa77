"""The DRC gate's counting: 0 errors passes, 1 error fails, for each checker
(Magic drc(full), the kit deck, rules/yarcs_hv.drc), on real tool runs and on the
parsers alone."""
import klayout.db as db
import pytest

from cases.rules import rule_cases
from flow import common, drc


@pytest.fixture(scope="module")
def one_case_gds(tmp_path_factory):
    """Three GDS files, each one rule case: a clean one and two with one error."""
    work = tmp_path_factory.mktemp("gate")
    out = {}
    for name, key, variant in (("clean", "m1.1", "pass"), ("kit1", "m1.1", "fail"),
                               ("yarcs1", "hvdifftap.14", "fail")):
        p = work / f"{name}.gds"
        rule_cases.build_gds(p, keys=[key])
        cell = rule_cases.cell_name(key, variant)
        # keep only the wanted variant, as the top cell
        ly = db.Layout()
        ly.read(str(p))
        for c in [c for c in ly.each_cell() if c.name != cell]:
            ly.delete_cell(c.cell_index())
        ly.write(str(p))
        out[name] = (p, cell)
    return work, out


def test_zero_errors_pass_every_checker(one_case_gds):
    work, g = one_case_gds
    p, cell = g["clean"]
    runs = drc.run_all(p, work / "clean", cell, flatten=False)
    assert [r.count for r in runs] == [0, 0, 0], [drc.describe(r) for r in runs]
    ok, msg = drc.gate(runs)
    assert ok, msg


def test_one_kit_error_fails(one_case_gds):
    work, g = one_case_gds
    p, cell = g["kit1"]
    k = drc.run_kit(p, work / "kit1", cell)
    assert k.count == 1, drc.describe(k)
    assert k.items[0].category == "m1.1"
    m = drc.run_magic(p, work / "kit1", [cell])[cell]
    assert m.count == 1, drc.describe(m)
    for run in (k, m):
        ok, msg = drc.gate([run])
        assert not ok, f"gate passed with {msg}"


def test_one_yarcs_error_fails(one_case_gds):
    work, g = one_case_gds
    p, cell = g["yarcs1"]
    y = drc.run_yarcs(p, work / "yarcs1", cell)
    assert y.count == 1, drc.describe(y)
    assert y.items[0].category == "hvdifftap.14"
    ok, msg = drc.gate([y])
    assert not ok, msg


def test_gate_limit_comes_from_spec():
    assert common.load_spec()["tolerances"]["drc_errors_max"] == 0
    zero = drc.DrcRun("x", 0)
    one = drc.DrcRun("x", 1)
    assert drc.gate([zero, zero, zero])[0]
    assert not drc.gate([zero, one, zero])[0]


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <cells><cell><name>TOP</name></cell></cells>
 <items>{items}</items>
</report-database>
"""
ITEM = """<item><category>'m1.1'</category><cell>TOP</cell>
<values><value>edge-pair: (0,0;0,1)|(0.135,1;0.135,0)</value></values></item>"""


def test_lyrdb_parser_counts(tmp_path):
    p = tmp_path / "r.lyrdb"
    p.write_text(LYRDB.format(items=""))
    assert drc.parse_lyrdb(p) == []
    p.write_text(LYRDB.format(items=ITEM))
    items = drc.parse_lyrdb(p)
    assert len(items) == 1 and items[0].category == "m1.1"
    assert items[0].bbox == (0.0, 0.0, 0.135, 1.0)
    with pytest.raises(drc.DrcToolError):
        drc.parse_lyrdb(tmp_path / "missing.lyrdb")


def test_magic_parser_counts():
    done = "YARCS_SCALE\t0.005\nYARCS_DRC_DONE\n"
    r = drc.parse_magic("YARCS_DRC_COUNT\tC\t0\n" + done)["C"]
    assert r.count == 0 and drc.gate([r])[0]
    r = drc.parse_magic("YARCS_DRC_COUNT\tC\t1\nYARCS_DRC_BOX\tC\tMetal1 width < 0.14um (met1.1)\t"
                        "0 0 27 200\n" + done)["C"]
    assert r.count == 1 and r.items[0].bbox == (0.0, 0.0, 0.135, 1.0)
    assert not drc.gate([r])[0]
    # a tile count below the listed boxes never hides an error
    r = drc.parse_magic("YARCS_DRC_COUNT\tC\t0\nYARCS_DRC_BOX\tC\tx\t0 0 1 1\n" + done)["C"]
    assert r.count == 1
    with pytest.raises(drc.DrcToolError):
        drc.parse_magic("YARCS_DRC_COUNT\tC\t0\n")          # Magic died before the end
    with pytest.raises(drc.DrcToolError):
        drc.parse_magic("YARCS_DRC_ERROR\tno such file\n")


def test_unreadable_gds_is_a_tool_error(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a gds")
    with pytest.raises(drc.DrcToolError):
        drc.run_kit(bad, tmp_path, "TOP")


def test_missing_tool_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(common.ToolMissing) as e:
        drc.run_kit(tmp_path / "x.gds", tmp_path, "TOP")
    assert "klayout" in str(e.value)
