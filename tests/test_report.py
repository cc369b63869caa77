"""The committed report is the one the build regenerates (figures never go stale), and the
figures it quotes come from the views the other gates check (GDS, LEF, Liberty, DEF):
every cell's area, every logic cell's delay per corner, the kit cells read in place."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import liberty  # noqa: E402
from char.common import library, load_spec  # noqa: E402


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
        row = re.search(rf"\| {name} \| \w+ \| ([\d.]+) \| [-\d.]+ \| ([\d.]+) \| ([\d.]+) \|", text)
        assert row, name
        assert abs(float(row.group(3)) - float(w) * float(h)) < 0.006, name
    # the kit pair is 2 x 4.32 x 4.07 (read in place from the kit's LEF files)
    assert "sky130_fd_sc_hvl__o21a_1 + sky130_fd_sc_hvl__a21o_1, 35.16 um2)" in text


def test_report_has_every_cell_and_arc():
    text = regenerate()
    spec = load_spec()
    for name, cell in library().items():
        assert re.search(rf"^\| {name} \| ", text, re.M), f"{name} missing from the cell table"
        if cell.char_kind in ("comb", "seq"):
            for corner in spec["corners"]:
                lib = liberty.parse(ROOT / "lib" / "liberty" / f"{spec['library']}__{corner}.lib")
                for pin in cell.inputs:
                    row = re.search(rf"^\| {name} \| {corner} \| {pin}->Y \| \w+ \| ([-\d.]+) \| ([-\d.]+) \|", text, re.M)
                    assert row, f"{name} {corner} {pin}"
                    i1, i2, rows = liberty.arc_table(lib, name, "Y", pin, "cell_rise")
                    assert float(row.group(1)) == round(liberty.bilinear(i1, i2, rows, 0.40, 0.010), 3)
        if cell.char_kind == "tie":
            for corner in spec["corners"]:
                assert re.search(rf"^\| {name} \| {corner} \| [\d.]+ \| [\d.]+ \| [\d.]+ \|", text, re.M), name
    for kit in ("inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4"):
        assert f"| kit {kit} |" in text
