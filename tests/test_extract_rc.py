"""R+C extraction for simulation (build/ext/<cell>.rc.spice, make's products, read and
refused when older than their inputs) of every logic cell: subckt named after the cell with
the CDL's ports in the CDL's order, the CDL's devices as the entry folds them (N_F fingers
of W/N_F), parasitic R and C present, and no gate floats (char/nets.py floating_gates: a
gate net that reaches no pin and no diffusion).  That each netlist works as its entry says
at every corner, hold states included, is make's simulation against the Verilog (`make
simcheck`), judged by tests/test_char_simcheck.py; it is not simulated again here.  A
damaged cell (a pin label moved onto another net) is an error naming the cell, never a
traceback; a cell whose extraction fails fails its tests with the extraction's message
(tests/test_extract_failures.py plants the damages)."""
import subprocess
import sys
from collections import Counter

import pytest

from cases.flow import damage
from cells.library import MODELS
from char import nets
from products import fresh
from flow import common, extract, lvs

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]


def rc(tmp_path_factory, cell):
    """(folder, R+C netlist) of the cell: make's product (build/ext/<cell>.rc.spice, `make
    extract`), refused when older than an input make lists for it; never extracted again."""
    target = f"build/ext/{cell}.rc.spice"
    out = fresh([common.REPO / target], target, target)[0]
    return out.parent, out


@pytest.mark.parametrize("cell", LOGIC)
def test_ports_match_the_cdl(tmp_path_factory, cell):
    _, out = rc(tmp_path_factory, cell)
    ports, _ = lvs.read_subckt(out, cell)
    cdl_ports, _ = lvs.read_subckt(CELLS[cell].cdl, cell)
    assert ports == cdl_ports == CELLS[cell].ports, \
        f"{cell}: extracted ports {ports}, CDL {cdl_ports}, cell list {CELLS[cell].ports}"


@pytest.mark.parametrize("cell", LOGIC)
def test_devices_are_the_cdl_folded(tmp_path_factory, cell):
    _, out = rc(tmp_path_factory, cell)
    lay = Counter((m, round(w, 3), l) for _, m, w, l in lvs.device_sizes(out, cell))
    model = {t: m for m, t in MODELS.items()}
    sch = Counter()
    for d in CELLS[cell].devices:
        sch[(model[d.type], round(d.wf, 3), d.l)] += d.nf
    assert lay == sch, f"{cell}: extracted {dict(lay)} vs the entry's fingers {dict(sch)}"


@pytest.mark.parametrize("cell", LOGIC)
def test_has_parasitic_r_and_c(tmp_path_factory, cell):
    _, out = rc(tmp_path_factory, cell)
    n_dev, n_r, n_c, c_tot = extract.rc_stats(out)
    want = sum(d.nf for d in CELLS[cell].devices)
    assert n_dev == want, f"{cell}: {n_dev} devices extracted, the entry's fingers are {want}"
    assert n_c > 0 and 0.5 < c_tot < 1000.0, f"{cell}: {n_c} C, total {c_tot} fF"
    assert n_r > 0, f"{cell}: no parasitic R"
    # Magic's '**FLOATING' notes must be ngspice comments ('$'), or ngspice stops
    for line in out.read_text().splitlines():
        assert "**FLOATING" not in line or "$ **FLOATING" in line, f"{cell}: not an ngspice comment: {line}"


@pytest.mark.parametrize("cell", LOGIC)
def test_no_gate_floats(tmp_path_factory, cell):
    _, out = rc(tmp_path_factory, cell)
    bad = nets.floating_gates(CELLS[cell], out)
    assert not bad, "; ".join(f.text(cell) for f in bad)


def test_mismatched_ports_are_refused(tmp_path_factory, tmp_path):
    cell = LOGIC[0]
    _, out = rc(tmp_path_factory, cell)
    cdl = CELLS[cell].cdl
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.read_text().replace(" VPB VNB\n", " VPB VSUB\n", 1))
    copy = tmp_path / "x.spice"
    copy.write_text(out.read_text())
    with pytest.raises(lvs.LvsToolError, match=cell):
        extract.order_ports(copy, cell, bad)


@pytest.mark.parametrize("cell", [n for n in LOGIC if len(CELLS[n].signal_pins) > 1])
def test_moved_pin_label_is_a_clear_error(tmp_path, cell):
    """A pin label moved onto another pin's net: `python -m flow.extract` fails with a
    message naming the cell and the port it lacks, no traceback, and keeps the previous
    netlist of the cell.  (A label moved onto an unnamed net keeps the port list; LVS
    and the LEF writer catch that: tests/test_damage_gates.py.)"""
    lib = tmp_path / "lib"
    lib.mkdir()
    ly, top = damage.open_cell(common.GDS_DIR, cell)
    pin = CELLS[cell].signal_pins[0]
    what = damage.move_label(ly, top, pin)
    damage.save(ly, lib, cell)
    out = tmp_path / "ext"
    out.mkdir()
    old = out / f"{cell}.rc.spice"
    old.write_text("* previous netlist\n")
    proc = subprocess.run([sys.executable, "-m", "flow.extract", "--gds-dir", str(lib), "--out-dir", str(out),
                           "--run-dir", str(tmp_path / "run"), cell],
                          cwd=common.REPO, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode != 0, text
    assert "Traceback" not in text, text
    assert cell in text and "port" in text, text
    assert old.read_text() == "* previous netlist\n", "the previous netlist was lost"
    print(f"caught by extraction (clear error): {what}: {text.strip().splitlines()[-1]}")
