"""rules/yarcs_hv.drc takes every number from rules/sky130_hv.py: a broken or missing
rule stops the run with an error naming the table and the rule."""
import copy
import dataclasses
import json

import pytest

from flow import common, drc, rules_json
from rules import sky130_hv as T


@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    import klayout.db as db
    p = tmp_path_factory.mktemp("deck") / "one.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ONE")
    top.shapes(ly.layer(*T.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(p))
    return p


def _deck_error(tmp_path, gds, table):
    rules_file = tmp_path / "rules.json"
    rules_file.write_text(json.dumps(table))
    with pytest.raises(drc.DrcToolError) as e:
        drc.run_yarcs(gds, tmp_path, rules_file=rules_file)
    return str(e.value)


def test_every_yarcs_rule_is_checked(tmp_path, small_gds):
    run = drc.run_yarcs(small_gds, tmp_path)
    n = sum(1 for r in T.R.values() if r.checker == "yarcs")
    log = open(run.log).read()
    assert f"{n} rules checked" in log, log[-2000:]
    assert run.count == 0


def test_unknown_yarcs_rule_names_table_and_rule(tmp_path, small_gds):
    t = rules_json.table_dict()
    t["rules"]["hvfoo.99"] = {"name": "hvfoo.99", "kind": "space", "layers": ["diff"],
                              "value": 0.3, "unit": "um", "checker": "yarcs"}
    msg = _deck_error(tmp_path, small_gds, t)
    assert "rules/sky130_hv.py" in msg and "hvfoo.99" in msg, msg


def test_changed_rule_meaning_is_refused(tmp_path, small_gds):
    t = rules_json.table_dict()
    t["rules"]["hvdifftap.17"]["layers"] = ["ndiff", "nwell"]
    msg = _deck_error(tmp_path, small_gds, t)
    assert "rules/sky130_hv.py" in msg and "hvdifftap.17" in msg, msg


def test_missing_value_names_table_and_rule(tmp_path, small_gds):
    t = rules_json.table_dict()
    t["rules"]["hvntm.3"]["value"] = None
    msg = _deck_error(tmp_path, small_gds, t)
    assert "rules/sky130_hv.py" in msg and "hvntm.3" in msg, msg


def test_missing_rules_file_is_an_error(tmp_path, small_gds):
    with pytest.raises(drc.DrcToolError) as e:
        drc.run_yarcs(small_gds, tmp_path, rules_file=tmp_path / "nope.json")
    assert "rules/sky130_hv.py" in str(e.value)


def test_broken_table_is_refused_before_the_deck(monkeypatch):
    bad = dict(T.R)
    bad["hvdifftap.15a"] = dataclasses.replace(T.R["hvdifftap.15a"], value=0.3012)
    monkeypatch.setattr(T, "R", bad)
    with pytest.raises(RuntimeError) as e:
        rules_json.table_dict(rules_json.load_table())
    assert "rules/sky130_hv.py" in str(e.value) and "hvdifftap.15a" in str(e.value)


def test_rule_without_checker_is_refused(monkeypatch):
    bad = copy.copy(T.R)
    bad["hvntm.5"] = dataclasses.replace(T.R["hvntm.5"], checker="")
    monkeypatch.setattr(T, "R", bad)
    with pytest.raises(RuntimeError) as e:
        rules_json.table_dict(rules_json.load_table())
    assert "rules/sky130_hv.py" in str(e.value) and "hvntm.5" in str(e.value)


def test_missing_kit_says_nokit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(common.NoKit) as e:
        common.kit_drc_deck()
    assert "nokit" in str(e.value)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(common.NoKit) as e:
        common.pdk_root()
    assert "nokit" in str(e.value)
