"""Bad inputs get a clear error naming the file and the cause, and nothing built is lost."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize, liberty  # noqa: E402
from char.common import C2, CharError, corner, model_lib, parse_res, subckt_ports  # noqa: E402


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(CharError, match="nope.spice: netlist missing"):
        characterize.characterise(tmp_path / "nope.spice", "tt_025C_3v30", tmp_path / "run", tmp_path / "x.lib")


def test_netlist_without_the_cell(tmp_path):
    n = tmp_path / "other.spice"
    n.write_text(".subckt something A B Y\n.ends\n")
    with pytest.raises(CharError, match=f"other.spice: no .subckt {C2}"):
        subckt_ports(n)


def test_port_the_bench_does_not_know(tmp_path):
    n = tmp_path / "odd.spice"
    n.write_text(f".subckt {C2} A B Y VDD VSS\n.ends\n")
    with pytest.raises(CharError, match=r"odd.spice: .subckt yarcs_c2sym_f0 port\(s\) \['VDD', 'VSS'\]"):
        characterize.characterise(n, "tt_025C_3v30", tmp_path / "run", tmp_path / "x.lib")


def test_unknown_corner_names_spec():
    with pytest.raises(CharError, match="spec.yaml: corners.ff_000C_9v99 not defined"):
        corner("ff_000C_9v99")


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


def test_failed_run_keeps_the_built_file(tmp_path, monkeypatch):
    out = tmp_path / "yarcs__tt_025C_3v30.lib"
    out.write_text("previous\n")
    n = tmp_path / "broken.spice"
    n.write_text(f".subckt {C2} A B Y VGND VNB VPB VPWR\nXbad A B\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))          # no ngspice either
    with pytest.raises(CharError):
        characterize.characterise(n, "tt_025C_3v30", tmp_path / "run", out)
    assert out.read_text() == "previous\n"


def test_unreadable_liberty_names_the_place():
    with pytest.raises(CharError, match="Liberty"):
        liberty.parse("library (x) {\n  cell (y) {\n    area : 1 \n")
