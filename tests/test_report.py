"""The committed report is the one the build regenerates (figures never go stale), and the
figures it quotes come from the views the other gates check (GDS, Liberty, DEF)."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def regenerate():
    r = subprocess.run([sys.executable, str(ROOT / "report" / "make_report.py")], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_committed_report_is_current():
    fresh = regenerate()
    committed = (ROOT / "report" / "REPORT.md").read_text()
    assert fresh == committed, "report/REPORT.md is stale: run `make report-update` and commit it"


def test_report_quotes_the_views():
    text = regenerate()
    lef = (ROOT / "lib" / "lef" / "yarcs.lef").read_text()
    for name, w, h in re.findall(r"MACRO (\S+)\n.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S):
        row = re.search(rf"\| {name} \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", text)
        assert row, name
        assert abs(float(row.group(3)) - float(w) * float(h)) < 0.006, name
    # the kit pair is 2 x 4.32 x 4.07 (read in place from the kit's LEF files)
    assert "| kit o21a_1 + a21o_1 | 35.16 |" in text
