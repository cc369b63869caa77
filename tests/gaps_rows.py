"""Failing cases that GAPS.md lists, for the tests that judge them: a listed case stays in
its test and must still fail there (a row whose case now passes must go), and only the
failure it names is excused.  Rows are GAPS.md's table rows; a listed case is named in
the item column, the measured figure in the measured column."""
import re
from pathlib import Path

GAPS = Path(__file__).resolve().parents[1] / "GAPS.md"
# "leakage: <cell> <when> at <corner>, <check>": a leakage figure the check cannot resolve
LEAKAGE = re.compile(r"leakage: (\S+) (.+) at (\S+), (independent bench|gmin/10)")


def rows(text=None):
    """[(item, measured)] of GAPS.md's numbered rows."""
    text = GAPS.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 8 and cols[0].isdigit():
            out.append((cols[1], cols[6]))
    return out


def leakage_cases(check, text=None):
    """{(cell, when, corner)} of the leakage rows of one check ('independent bench' or
    'gmin/10')."""
    return {m.groups()[:3] for item, _ in rows(text) for m in [LEAKAGE.fullmatch(item)] if m and m.group(4) == check}


def excuse(fails, cases, cell, corner, pattern):
    """(fails not listed, listed cases of this cell and corner that no longer fail).
    pattern: the failure's opening for a `when`, formatted with cell and when."""
    listed = {w for c, w, k in cases if c == cell and k == corner}
    left = [f for f in fails if not any(f.startswith(pattern.format(cell=cell, when=w)) for w in listed)]
    gone = [w for w in listed if not any(f.startswith(pattern.format(cell=cell, when=w)) for f in fails)]
    return left, gone
