"""Bad inputs get a clear error naming the file or the cell and the cause, never a
traceback, and nothing built is lost.  A damaged layout (supply labels swapped, then
extracted) fails the characterisation with a message naming the cell and the supplies."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize, liberty, merge  # noqa: E402
from char.common import (CharError, corner, jobs, library, model_lib, parse_res, subckt_ports,  # noqa: E402
                         unconverged)
from char.testsupport import netlist  # noqa: E402

C2 = "yarcs_c2sym_f0"
TT = "tt_025C_3v30"


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(CharError, match="nope.spice: netlist missing"):
        characterize.characterise(C2, tmp_path / "nope.spice", TT, tmp_path / "run")


def test_netlist_without_the_cell(tmp_path):
    n = tmp_path / "other.spice"
    n.write_text(".subckt something A B Y\n.ends\n")
    with pytest.raises(CharError, match=f"other.spice: no .subckt {C2}"):
        subckt_ports(n, C2)


@pytest.mark.parametrize("cell,ports,odd", [
    (C2, "A B Y VDD VSS", r"\['VDD', 'VSS'\]"),
    ("yarcs_inv_x1", "A Z VGND VNB VPB VPWR", r"\['Z'\]"),
    ("yarcs_tiehi", "LO VGND VNB VPB VPWR", r"\['LO'\]")])
def test_port_the_bench_does_not_know(tmp_path, cell, ports, odd):
    n = tmp_path / "odd.spice"
    n.write_text(f".subckt {cell} {ports}\n.ends\n")
    with pytest.raises(CharError, match=rf"odd.spice: .subckt {cell} port\(s\) {odd}"):
        characterize.characterise(cell, n, TT, tmp_path / "run")


def test_unknown_cell_and_corner_named():
    with pytest.raises(CharError, match="spec.yaml: corners.ff_000C_9v99 not defined"):
        corner("ff_000C_9v99")
    with pytest.raises(CharError, match="cells/topologies.yaml: no cell yarcs_nand2"):
        characterize.characterise("yarcs_nand2", "x.spice", TT, "run")


def test_missing_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="nokit"):
        model_lib()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="nokit: kit model library .* missing"):
        model_lib()


def test_failed_measurement_is_named():
    with pytest.raises(CharError, match="measurement s0l0/d1 failed"):
        parse_res("RES s0l0 e0=1e-14 d1=$&d1\n", "deck.cir")


def test_unconverged_operating_point_is_attributed():
    out = ("RES leak00 i=-1e-12 y=0\nNote: Starting source stepping\nWarning: source stepping failed\n"
           "Note: Transient op started\nRES leak11 i=-1e-8 y=3.3\nRES leak01 i=-2e-12 y=0\n"
           "Note: Transient op started\nNote: Transient op finished successfully\nRES leak10 i=1e-7 y=0\n")
    assert unconverged(out) == {"leak11", "leak10"}


def test_bad_jobs_named(monkeypatch):
    monkeypatch.setenv("CHAR_JOBS", "many")
    with pytest.raises(CharError, match="CHAR_JOBS='many'"):
        jobs()
    monkeypatch.setenv("CHAR_JOBS", "2")
    assert jobs() == 2


def test_failed_run_keeps_the_built_file(tmp_path, monkeypatch):
    out = tmp_path / "cells" / f"{C2}__{TT}.json"
    out.parent.mkdir()
    out.write_text("previous\n")
    n = tmp_path / "broken.spice"
    n.write_text(f".subckt {C2} A B Y VGND VNB VPB VPWR\nXbad A B\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))          # no ngspice either
    with pytest.raises(CharError, match="tool 'ngspice' not found"):
        characterize.run_all([C2], [TT], out_dir=tmp_path, run_dir=tmp_path / "run", n_jobs=1,
                             netlists={C2: n})
    assert out.read_text() == "previous\n"


def test_merge_names_a_missing_result(tmp_path):
    with pytest.raises(CharError, match=f"no characterisation result of {C2} at {TT}"):
        merge.write_corner(TT, tmp_path, tmp_path)
    (tmp_path / f"{C2}__{TT}.json").write_text("{not json")
    with pytest.raises(CharError, match=f"{C2}__{TT}.json: not a characterisation result"):
        merge.write_corner(TT, tmp_path, tmp_path)
    (tmp_path / f"{C2}__{TT}.json").write_text(json.dumps({"cell": "yarcs_inv_x1", "corner": {"name": TT}}))
    with pytest.raises(CharError, match=f"holds yarcs_inv_x1 at {TT}, expected {C2}"):
        merge.write_corner(TT, tmp_path, tmp_path)
    assert not list(tmp_path.glob("*.lib")), "nothing written"


def test_unreadable_liberty_names_the_place():
    with pytest.raises(CharError, match="Liberty"):
        liberty.parse("library (x) {\n  cell (y) {\n    area : 1 \n")


@pytest.mark.parametrize("cell,states", [(C2, "leak000, leak010, leak011, leak100, leak101, leak111"),
                                         ("yarcs_inv_x1", "leak01, leak10"), ("yarcs_tiehi", "leak, load")])
def test_leakage_op_that_does_not_converge_fails(tmp_path, monkeypatch, cell, states):
    """An operating point ngspice finds only by its transient-op fallback (forced here:
    no Newton, gmin or source stepping) is no DC solution (-1000 nW for a 0.012 nW
    state): it is refused, naming the cell and the states."""
    monkeypatch.setattr(characterize, "LEAK_TOLERANCES", "reltol=1e-4 abstol=1e-18 noopiter gminsteps=0 srcsteps=0")
    with pytest.raises(CharError, match=f"{cell} at {TT}: no DC solution for {states} "):
        characterize.leakage(cell, netlist(cell), TT, tmp_path)


# ---- a layout with its supply labels swapped, extracted, then characterised -------------
def swapped_supply_netlist(cell, tmp_path):
    """The cell's GDS with the VPWR and VGND labels exchanged, extracted (R+C)."""
    import klayout.db as db
    from flow import extract
    from char.common import ROOT as R
    netlist(cell)                                   # the layout is built
    ly = db.Layout()
    ly.read(str(R / "build" / "gds" / f"{cell}.gds"))
    n = 0
    for li in ly.layer_indexes():
        for s in ly.cell(cell).shapes(li).each():
            if s.is_text() and s.text.string in ("VPWR", "VGND"):
                t = s.text
                t.string = {"VPWR": "VGND", "VGND": "VPWR"}[t.string]
                s.text = t
                n += 1
    assert n >= 2, f"{cell}: no VPWR/VGND labels to swap"
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    out, _ = extract.extract_rc(cell, gds=gds, workdir=tmp_path / "ext", out=tmp_path / f"{cell}.rc.spice")
    return out


@pytest.mark.parametrize("cell", [C2, "yarcs_inv_x1", "yarcs_buf_x1", "yarcs_tiehi", "yarcs_tielo"])
def test_swapped_supply_labels_fail_cleanly(cell, tmp_path):
    bad = swapped_supply_netlist(cell, tmp_path)
    with pytest.raises(CharError) as e:
        characterize.characterise(cell, bad, TT, tmp_path / "run")
    msg = str(e.value)
    assert msg.startswith(f"{cell} at {TT}: in its first state") and "supply pins swapped or shorted" in msg, msg
    assert "Traceback" not in msg


def test_swapped_supply_labels_fail_the_command_line(tmp_path):
    """python -m char.characterize prints one line naming the cell, exit 1, no traceback."""
    import subprocess
    bad = swapped_supply_netlist("yarcs_inv_x1", tmp_path)
    r = subprocess.run([sys.executable, "-m", "char.characterize", "--cell", "yarcs_inv_x1", "--corner", TT,
                        "--netlist", str(bad), "--out", str(tmp_path / "x.json"), "--run-dir", str(tmp_path / "r")],
                       cwd=ROOT, capture_output=True, text=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)})
    assert r.returncode == 1 and "Traceback" not in r.stderr, r.stderr
    assert r.stderr.startswith("char: yarcs_inv_x1 at tt_025C_3v30: in its first state"), r.stderr
    assert not (tmp_path / "x.json").exists()


def test_every_logic_cell_has_a_kind():
    kinds = {n: c.char_kind for n, c in library().items() if c.kind == "logic"}
    assert all(kinds.values()), kinds


def test_a_failed_shared_run_fails_the_tests_that_need_it(tmp_path_factory):
    """A shared run (a fixture's) that raises CharError is kept as its message: each test
    using it FAILS with that message instead of erroring in the fixture."""
    from char.testsupport import Failed, need, once

    def broken(folder):
        raise CharError("yarcs_inv_x1 at tt_025C_3v30: in its first state (A=0) Y = 0.875 V, expected 3.3 V")
    r = once(tmp_path_factory, "broken_for_test", broken)
    assert isinstance(r, Failed)
    with pytest.raises(pytest.fail.Exception, match="yarcs_inv_x1 at tt_025C_3v30: in its first state"):
        need(r)
