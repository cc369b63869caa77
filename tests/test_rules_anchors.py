"""Every rule of rules/sky130_hv.py against the kit's own statement of it
(rules/kit_anchors.py, reading the kit's Magic tech file and KLayout deck at run time).

The table as committed agrees with every anchor; every rule has an anchor and every
anchor a rule; a copy of the table with any ONE rule moved one step looser or tighter
disagrees, naming exactly that rule.  Steps: 0.005 um, the manufacturing grid (x.1b),
for distances; for areas 0.000025 um2, one 5 nm x 5 nm grid square: the areas of two
on-grid shapes differ by a whole number of those, so no smaller change of an area rule
can show in a layout.  `exact` rules (licon.1, ct.1) are broken by either step.

A kit file missing (the made-up kit `nokit`), unreadable, or without the statement an
anchor reads is an error or a mismatch naming the file and the rule.  Pure Python: each
kit file is parsed once per test process.
"""
import dataclasses

import pytest

from rules import kit_anchors as K
from rules import sky130_hv as T

AREA_STEP = T.GRID ** 2
# rules the kit states nowhere machine-readable: pinned by value with their documented
# source.  hvdifftap.22 is Magic's sum 0.36 less the pinned hvdifftap.23.
PINNED = {"hvdifftap.18", "hvntm.5", "npc.4"}
PARTLY_PINNED = {"hvdifftap.22"}


def _fail(msg):
    pytest.fail(msg, pytrace=False)


def _files():
    try:
        return K.kit_files()
    except K.KitError as e:
        _fail(str(e))


def _mismatches(table, files=None):
    try:
        return K.mismatches(table, files or _files())
    except K.KitError as e:
        _fail(str(e))


def _step(rule):
    return AREA_STEP if rule.unit == "um2" else T.GRID


def _planted(key, sign):
    r = T.R[key]
    t = dict(T.R)
    t[key] = dataclasses.replace(r, value=round(r.value + sign * _step(r), 9))
    return t


def _listing(bad):
    return "\n  ".join(str(m) for m in bad)


def test_committed_table_agrees_with_the_kit():
    bad = _mismatches(T.R)
    if bad:
        _fail("rules/sky130_hv.py disagrees with the kit:\n  " + _listing(bad))


def test_every_rule_has_an_anchor():
    missing = sorted(set(T.R) - set(K.ANCHORS))
    if missing:
        _fail(f"rules/sky130_hv.py rules without an anchor in rules/kit_anchors.py: {missing}")
    t = dict(T.R)
    t["hvfoo.99"] = dataclasses.replace(T.R["hvi.1"], name="hvfoo.99")
    bad = _mismatches(t)
    if [m.key for m in bad] != ["hvfoo.99"] or "no anchor" not in bad[0].where:
        _fail("a planted rule hvfoo.99 with no anchor was not named alone as unanchored:\n  "
              + _listing(bad))


def test_no_anchor_without_a_rule():
    orphans = sorted(set(K.ANCHORS) - set(T.R))
    if orphans:
        _fail(f"rules/kit_anchors.py anchors rules that rules/sky130_hv.py lacks: {orphans}")
    t = {k: r for k, r in T.R.items() if k != "hvntm.3"}
    bad = _mismatches(t)
    if [m.key for m in bad] != ["hvntm.3"] or "lacks" not in bad[0].where:
        _fail("a table without hvntm.3 did not name its anchor alone as ruleless:\n  " + _listing(bad))


@pytest.mark.parametrize("sign", [-1, 1], ids=["relaxed", "tightened"])
@pytest.mark.parametrize("key", list(T.R))
def test_one_rule_moved_one_step_is_named(key, sign):
    t = _planted(key, sign)
    bad = _mismatches(t)
    what = "relaxed" if sign < 0 else "tightened"
    if [m.key for m in bad] != [key]:
        _fail(f"{key} {what} by one step ({T.R[key].value} -> {t[key].value} {T.R[key].unit}): "
              f"expected a mismatch naming {key} alone, got:\n  " + (_listing(bad) or "none"))
    m = bad[0]
    if m.table != t[key].value or m.kit is None or abs(m.kit - T.R[key].value) > K.TOL or not m.where:
        _fail(f"{key} {what}: the mismatch should give the planted value {t[key].value}, the "
              f"kit's value (the committed table's, {T.R[key].value}) and where the kit states "
              f"it: {m}")


def test_pinned_rules_give_their_documented_source():
    full = {k for k, a in K.ANCHORS.items() if all(isinstance(t, K.Doc) for _, t in a.terms)}
    part = {k for k, a in K.ANCHORS.items() if a.pinned} - full
    if full != PINNED or part != PARTLY_PINNED:
        _fail(f"rules pinned by value changed: fully {sorted(full)} (expected {sorted(PINNED)}), "
              f"partly {sorted(part)} (expected {sorted(PARTLY_PINNED)}); a rule the kit states "
              f"is anchored to the kit")
    for k in sorted(full | part):
        for _, term in K.ANCHORS[k].terms:
            if isinstance(term, K.Doc) and not (term.rule and len(term.text) > 10 and term.value > 0):
                _fail(f"{k}: pinned term {term} lacks its periphery rule id, text or value")


def test_every_anchor_says_how_it_maps():
    bad = [k for k, a in K.ANCHORS.items() if not a.how or not a.terms]
    if bad:
        _fail(f"rules/kit_anchors.py anchors without terms or a mapping note: {bad}")


def test_magic_units_agree_with_the_kits_own_words():
    n, bad = K.unit_checks(_files())
    if n < 3 or bad:
        _fail(f"Magic drc values read in the wrong units ({n} rules write their value out): "
              + "; ".join(bad))


def test_wrong_magic_scalefactor_is_seen(tmp_path):
    files = _files()
    mag = _copy(files["MAG"], tmp_path / "sky130A.tech", "\n scalefactor 10 \n", "\n scalefactor 20 \n")
    n, bad = K.unit_checks({"MAG": mag, "KLD": files["KLD"]})
    if not any("um^2" in b and "sky130A.tech:" in b for b in bad):
        _fail(f"a drc scalefactor of 20: the area rules that write their value out were not "
              f"named as read wrongly: {bad}")
    wrong = {m.key for m in _mismatches(T.R, {"MAG": mag, "KLD": files["KLD"]})}
    if "hvdifftap.14" not in wrong or "hvi.1" in wrong:
        _fail(f"a drc scalefactor of 20: expected Magic-anchored rules (hvdifftap.14) named and "
              f"KLayout-anchored ones (hvi.1) not: {sorted(wrong)}")


# --- the kit missing, unreadable or changed --------------------------------------------

def test_kit_root_nowhere_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(K.KitError) as e:
        K.kit_files()
    msg = str(e.value)
    if not (msg.startswith("nokit") and str(tmp_path / "nokit" / "sky130A" / K.MAG_REL) in msg):
        _fail(f"PDK_ROOT pointing nowhere: the error does not name the missing Magic tech file: {msg}")


def test_kit_name_nokit_is_named(monkeypatch):
    files_root = _files()["MAG"].parents[3]
    monkeypatch.setenv("PDK_ROOT", str(files_root))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(K.KitError) as e:
        K.kit_files()
    msg = str(e.value)
    if "nokit" not in msg or str(files_root / "nokit" / K.MAG_REL) not in msg:
        _fail(f"kit name nokit: the error does not name the missing file: {msg}")


def test_pdk_root_unset_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(K.KitError, match="nokit: PDK_ROOT is not set"):
        K.kit_files()


def test_command_line_names_the_missing_kit_without_traceback(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rc = K.main([])
    err = capsys.readouterr().err
    if rc != 2 or "nokit" not in err or "Traceback" in err:
        _fail(f"python -m rules.kit_anchors with no kit: exit {rc}, stderr {err!r}")


def _copy(src, dst, old=None, new=None, count=1):
    text = src.read_text()
    if old is not None:
        if text.count(old) < count:
            _fail(f"planted kit copy: {old!r} is not in {src} {count} time(s); the kit changed")
        text = text.replace(old, new, count)
    dst.write_text(text)
    return dst


def test_unreadable_magic_file_is_named(tmp_path):
    files = _files()
    bad_mag = tmp_path / "sky130A.tech"
    bad_mag.write_text("tech\n format 35\nend\n")
    with pytest.raises(K.KitError) as e:
        K.mismatches(T.R, {"MAG": bad_mag, "KLD": files["KLD"]})
    if str(bad_mag) not in str(e.value):
        _fail(f"a Magic tech file without cifoutput/drc sections: error does not name it: {e.value}")


def test_magic_file_without_drc_scalefactor_is_named(tmp_path):
    files = _files()
    mag = _copy(files["MAG"], tmp_path / "sky130A.tech", "\n scalefactor 10 \n", "\n")
    with pytest.raises(K.KitError) as e:
        K.mismatches(T.R, {"MAG": mag, "KLD": files["KLD"]})
    if str(mag) not in str(e.value) or "scalefactor" not in str(e.value):
        _fail(f"a drc section without its scalefactor: error does not say so: {e.value}")


def test_unreadable_klayout_deck_is_named(tmp_path):
    files = _files()
    kld = tmp_path / "sky130A_mr.drc"
    kld.write_text("# not a deck\n")
    with pytest.raises(K.KitError) as e:
        K.mismatches(T.R, {"MAG": files["MAG"], "KLD": kld})
    if str(kld) not in str(e.value):
        _fail(f"a KLayout deck with no checks: error does not name it: {e.value}")


def test_statement_missing_from_the_kit_names_its_rule(tmp_path):
    files = _files()
    mag = _copy(files["MAG"], tmp_path / "sky130A.tech", "(hvntm.2 + 2 * hvntm.3)", "(gone)")
    bad = _mismatches(T.R, {"MAG": mag, "KLD": files["KLD"]})
    if [m.key for m in bad] != ["hvntm.3"] or "not found in the kit" not in bad[0].where:
        _fail("Magic's hvntm.2 + 2 * hvntm.3 statement removed: expected hvntm.3 alone named as "
              "not found, got:\n  " + _listing(bad))
    kld = _copy(files["KLD"], tmp_path / "sky130A_mr.drc", '.output("hvi.1"', '.output("hvi.1x"')
    bad = _mismatches(T.R, {"MAG": files["MAG"], "KLD": kld})
    if [m.key for m in bad] != ["hvi.1"] or "not found in the kit" not in bad[0].where:
        _fail("the kit deck's hvi.1 check removed: expected hvi.1 alone named, got:\n  " + _listing(bad))


def test_kit_value_changed_names_the_rule_and_line(tmp_path):
    files = _files()
    mag = _copy(files["MAG"], tmp_path / "sky130A.tech", "alldiffmvnontap,mvvar 300 touching_ok",
                "alldiffmvnontap,mvvar 310 touching_ok")
    bad = _mismatches(T.R, {"MAG": mag, "KLD": files["KLD"]})
    if [m.key for m in bad] != ["hvdifftap.15a"] or bad[0].kit != 0.31 or "sky130A.tech:" not in bad[0].where:
        _fail("Magic's diff/tap.15a at 0.31: expected hvdifftap.15a named with kit 0.31 and the "
              "file:line, got:\n  " + _listing(bad))


def test_kit_stating_two_values_is_named(tmp_path):
    files = _files()
    # Magic states hvntm.2 twice; the second copy changed
    text = files["MAG"].read_text()
    old = "cifspacing hvntm_generate hvntm_generate 700"
    i = text.rfind(old)
    if text.count(old) < 2:
        _fail(f"{files['MAG']}: Magic no longer states hvntm.2 twice; the kit changed")
    mag = tmp_path / "sky130A.tech"
    mag.write_text(text[:i] + old.replace("700", "650") + text[i + len(old):])
    bad = _mismatches(T.R, {"MAG": mag, "KLD": files["KLD"]})
    if [m.key for m in bad] != ["hvntm.3"] or "different values" not in bad[0].where:
        _fail("Magic's two hvntm.2 statements made to differ: expected hvntm.3 named with "
              "'different values', got:\n  " + _listing(bad))
