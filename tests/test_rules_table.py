"""Every rule of rules/sky130_hv.py, drawn at its minimum (must pass) and one grid
step past it (must fail; `exact` rules on both sides), through the KLayout deck
that the table names as its checker (`kit`: sky130A_mr.drc with feol/beol/offgrid,
`yarcs`: rules/yarcs_hv.drc) and through Magic drc(full) as a second opinion.

One GDS holds all cases (one cell each, far apart); one run per checker; errors
are attributed to cases by cell name or location.  A passing case must be clean
in all three checkers.
"""
from pathlib import Path

import pytest

from cases.rules import rule_cases
from flow import common, drc
from rules import sky130_hv as T

# Output category of the kit deck for a table key where the kit names it otherwise
# (the kit swaps nsdm/psdm .1/.2, splits ct.1 into min/max, calls m1.4 '791_m1.4',
# and checks licon.1's lower side as licon.3 width).
KIT_CATEGORIES = {
    "nsd.1": {"nsdm.2"}, "nsd.2": {"nsdm.1"}, "psd.1": {"psdm.2"}, "psd.2": {"psdm.1"},
    "ct.1": {"ct.1_a", "ct.1_b"}, "m1.4": {"791_m1.4", "m1.4"}, "licon.1": {"licon.1", "licon.3"},
}

# Magic drc(full) second opinion on each fail case.  ("agree", tag): Magic flags it
# with a why-text containing tag.  ("differs", reason): Magic's own rule set does not
# flag the just-past case; the reason says why.  Nothing here loosens a check: the
# table's checker deck must still flag every fail case.
AGREE, DIFFERS = "agree", "differs"
NO_HVI = "Magic uses hvi only to type diff as MV; it has no rule on a drawn hvi shape"
NO_HVNTM = "Magic ignores drawn hvntm on GDS input (it regenerates it), so cannot see it"
NO_NPC = "Magic ignores drawn npc on GDS input (it regenerates it), so cannot see it"
NO_IMPLANT = "Magic reads nsdm/psdm only to type diff; it has no rule on a lone implant shape"
MAGIC_OPINION = {
    "hvi.1": (DIFFERS, NO_HVI),
    "hvi.2a": (DIFFERS, NO_HVI),
    "hvdifftap.22": (DIFFERS, "Magic has no hvi-encloses-HV-diff rule (it only types diff by hvi)"),
    "nwell.1": (AGREE, "(nwell.1)"),
    "nwell.8": (AGREE, "(nwell.8)"),
    "nwell.9": (DIFFERS, "Magic does not flag HV nwell poking 0.005 um out of hvi"),
    "hvdifftap.14": (AGREE, "(diff/tap.14)"),
    "hvdifftap.15a": (AGREE, "(diff/tap.15a)"),
    "hvdifftap.15b": (AGREE, "(diff/tap.15b)"),
    "hvdifftap.17": (AGREE, "(diff/tap.17)"),
    "hvdifftap.18": (DIFFERS, "Magic checks n-diff to nwell at 0.34 um (diff/tap.9), not the "
                              "HV 0.43 um, so 0.425 um passes Magic"),
    "hvdifftap.19": (AGREE, "(diff/tap.19)"),
    # Magic has p-tap to nwell 0.13 only, but p-tap to n-tap/p-diff in nwell 0.76
    # (= 0.43 + 0.33): with the n-tap at its minimum 0.33 inside, that sum catches it.
    "hvdifftap.20": (AGREE, "(diff/tap.20 + diff/tap.17,19)"),
    "difftap.3": (AGREE, "(diff/tap.3)"),
    "hvntm.1": (DIFFERS, NO_HVNTM), "hvntm.2": (DIFFERS, NO_HVNTM),
    "hvntm.3": (DIFFERS, NO_HVNTM), "hvntm.5": (DIFFERS, NO_HVNTM),
    "hvntm.6a": (DIFFERS, NO_HVNTM),
    "nsd.1": (DIFFERS, NO_IMPLANT), "nsd.2": (DIFFERS, NO_IMPLANT),
    "psd.1": (DIFFERS, NO_IMPLANT), "psd.2": (DIFFERS, NO_IMPLANT),
    "nsd.5a": (DIFFERS, "Magic has no rule on nsdm enclosure of n-diff (it regenerates implants)"),
    "psd.5a": (DIFFERS, "Magic has no rule on psdm enclosure of p-diff (it regenerates implants)"),
    "poly.1a": (AGREE, "(poly.1a)"),
    "hvpoly.13": (AGREE, "(poly.13)"),
    "poly.2": (AGREE, "(poly.2)"),
    "poly.4": (AGREE, "(poly.4)"),
    "poly.7": (AGREE, "(poly.7)"),
    "poly.8": (AGREE, "(poly.8)"),
    "licon.1": (AGREE, "(licon.1)"),
    ("licon.1", "fail_hi"): (DIFFERS, "Magic reads a licon as contact area; an oversize "
                                      "0.175 um licon is not flagged"),
    "licon.2": (AGREE, "(licon.2)"),
    "licon.5c": (DIFFERS, "Magic checks PER licon.5a/5c (0.04 all round, 0.06 in one "
                          "direction); the table draws 0.06 all round, so 0.055 on one side "
                          "with 0.06 on the other axis passes Magic"),
    "licon.7": (AGREE, "(licon.7)"),
    "licon.8": (AGREE, "(licon.8)"),
    "licon.8a": (AGREE, "(licon.8a)"),
    "licon.11": (AGREE, "(licon.11)"),
    "licon.14": (AGREE, "(licon.14)"),
    "licon.9": (DIFFERS, "Magic checks poly licon to p-diffusion at 0.235 um (licon.9 + "
                         "psdm.5a), not to a drawn psdm shape"),
    "licon.15": (DIFFERS, NO_NPC),
    "npc.1": (DIFFERS, NO_NPC),
    "npc.4": (DIFFERS, NO_NPC),
    "li.1": (AGREE, "(li.1)"), "li.3": (AGREE, "(li.3)"), "li.5": (AGREE, "(li.5)"),
    "li.6": (AGREE, "(li.6)"),
    "ct.1": (AGREE, "(mcon.1)"),
    ("ct.1", "fail_hi"): (DIFFERS, "Magic reads mcon as contact area; an oversize 0.175 um "
                                   "mcon is not flagged"),
    "ct.2": (AGREE, "(mcon.2)"),
    "m1.1": (AGREE, "(met1.1)"), "m1.2": (AGREE, "(met1.2)"), "m1.4": (AGREE, "(met1.4)"),
    "m1.5": (AGREE, "(met1.5)"), "m1.6": (AGREE, "(met1.6)"),
}


def magic_opinion(key, variant):
    return MAGIC_OPINION.get((key, variant)) or MAGIC_OPINION.get(key)


def _case_ids():
    out = []
    for key in T.R:
        for variant, _ in rule_cases.variants(key):
            out.append((key, variant))
    return out


CASE_IDS = _case_ids()


def _attribute(items, cases):
    """{case cell: [categories]} and the items no case holds."""
    res = {c: [] for c in cases}
    stray = []
    for it in items:
        if it.cell in cases:
            res[it.cell].append(it.category)
            continue
        if it.bbox is None:
            stray.append(it)
            continue
        x, y = (it.bbox[0] + it.bbox[2]) / 2, (it.bbox[1] + it.bbox[3]) / 2
        hit = [c for c, cs in cases.items()
               if cs.bbox[0] - 1 <= x <= cs.bbox[2] + 1 and cs.bbox[1] - 1 <= y <= cs.bbox[3] + 1]
        if len(hit) == 1:
            res[hit[0]].append(it.category)
        else:
            stray.append(it)
    return res, stray


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    try:
        common.pdk_root()
        common.kit_drc_deck()
        common.magicrc()
    except common.NoKit as e:
        pytest.fail(str(e))
    work = tmp_path_factory.mktemp("rule_cases")
    gds = work / "rule_cases.gds"
    cases = rule_cases.build_gds(gds)
    magic = drc.run_magic(gds, work, list(cases))
    kit = drc.run_kit(gds, work, rule_cases.TOP)
    yarcs = drc.run_yarcs(gds, work, rule_cases.TOP)
    kit_by, kit_stray = _attribute(kit.items, cases)
    yarcs_by, yarcs_stray = _attribute(yarcs.items, cases)
    return {"cases": cases, "magic": magic, "kit": kit_by, "yarcs": yarcs_by,
            "stray": kit_stray + yarcs_stray, "work": work}


def test_every_rule_has_a_case_and_a_magic_opinion():
    missing = [k for k in T.R if k not in rule_cases.CASES]
    assert not missing, f"no test case in tests/cases/rules/rule_cases.py for {missing}"
    no_op = [k for k in T.R if k not in MAGIC_OPINION]
    assert not no_op, f"no Magic opinion recorded for {no_op}"


def test_no_error_outside_the_cases(runs):
    assert not runs["stray"], f"errors outside every case: {runs['stray'][:5]}"


@pytest.mark.parametrize("key,variant", CASE_IDS, ids=[f"{k}-{v}" for k, v in CASE_IDS])
def test_rule_case(runs, key, variant):
    rule = T.R[key]
    cell = rule_cases.cell_name(key, variant)
    case = runs["cases"][cell]
    kit, yarcs = runs["kit"][cell], runs["yarcs"][cell]
    magic = runs["magic"][cell]
    where = f"{key} {variant} (drawn {case.drawn}, cell {cell} at {case.origin})"
    if variant == "pass":
        assert not kit, f"{where}: kit deck flags the minimum shape: {sorted(set(kit))}"
        assert not yarcs, f"{where}: yarcs_hv.drc flags the minimum shape: {sorted(set(yarcs))}"
        assert magic.count == 0, (f"{where}: Magic flags the minimum shape: "
                                  f"{sorted({i.category for i in magic.items})}")
        return
    if rule.checker == "kit":
        want = KIT_CATEGORIES.get(key, {key})
        assert want & set(kit), (
            f"{where}: the kit deck sky130A_mr.drc does not flag it (it reported "
            f"{sorted(set(kit)) or 'nothing'}).  rules/sky130_hv.py names the kit as the "
            f"checker of {key}, but the kit deck has no such check: set checker='yarcs' "
            f"(rules/yarcs_hv.drc implements {key})")
    else:
        assert key in yarcs, (f"{where}: rules/yarcs_hv.drc does not flag it "
                              f"(it reported {sorted(set(yarcs)) or 'nothing'})")
    opinion, text = magic_opinion(key, variant)
    whys = sorted({i.category for i in magic.items})
    if opinion == AGREE:
        assert any(text in w for w in whys), (
            f"{where}: Magic drc(full) was recorded as agreeing ({text}) but reported {whys}")
    else:
        assert magic.count == 0, (
            f"{where}: Magic was recorded as differing ({text}) but now flags it: {whys}; "
            f"update MAGIC_OPINION in {Path(__file__).name}")
