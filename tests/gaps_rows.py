"""GAPS.md's numbered table rows, for the tests that judge a listed case: a case GAPS.md
lists stays in its test and must still fail there (a row whose case now passes must go)."""
from pathlib import Path

GAPS = Path(__file__).resolve().parents[1] / "GAPS.md"


def rows(text=None):
    """[(item, measured)] of GAPS.md's numbered rows."""
    text = GAPS.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 8 and cols[0].isdigit():
            out.append((cols[1], cols[6]))
    return out
