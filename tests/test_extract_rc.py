"""R+C extraction for simulation (build/ext/<cell>.rc.spice): subckt named after the
cell with the CDL's ports in the CDL's order, the CDL's devices and sizes, parasitic
R and C present, and the netlist simulates as a Muller C (truth and hold table)."""
from collections import Counter

import pytest

from cases.flow import c2_bench
from flow import common, extract, lvs

C2 = "yarcs_c2sym_f0"
CDL = common.CDL_DIR / f"{C2}.cdl"


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    work = tmp_path_factory.mktemp("rc")
    out, _ = extract.extract_rc(C2, cdl=CDL, workdir=work / "run", out=work / f"{C2}.rc.spice")
    return work, out


def test_ports_match_the_cdl(rc):
    _, out = rc
    ports, _ = lvs.read_subckt(out, C2)
    cdl_ports, _ = lvs.read_subckt(CDL, C2)
    assert ports == cdl_ports
    assert ports == ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"]


def test_devices_and_sizes_match_the_cdl(rc):
    _, out = rc
    lay = Counter((m, w, l) for _, m, w, l in lvs.device_sizes(out, C2))
    sch = Counter((m, w, l) for _, m, w, l in lvs.device_sizes(CDL, C2))
    assert lay == sch


def test_has_parasitic_r_and_c(rc):
    _, out = rc
    n_dev, n_r, n_c, c_tot = extract.rc_stats(out)
    assert n_dev == 12 and n_r > 0 and n_c > 0
    assert 1.0 < c_tot < 1000.0, f"total C {c_tot} fF"
    # Magic's '**FLOATING' notes must be ngspice comments ('$'), or ngspice stops
    for line in out.read_text().splitlines():
        assert "**FLOATING" not in line or "$ **FLOATING" in line, line


def test_mismatched_ports_are_refused(rc, tmp_path):
    _, out = rc
    bad = tmp_path / "bad.cdl"
    bad.write_text(CDL.read_text().replace("VGND VNB VPB VPWR", "VGND VSUB VPB VPWR", 1))
    copy = tmp_path / "x.spice"
    copy.write_text(out.read_text())
    with pytest.raises(lvs.LvsToolError):
        extract.order_ports(copy, C2, bad)


def test_extracted_c2_simulates_as_a_c_element(rc):
    work, out = rc
    result, vdd, frac = c2_bench.run(out, C2, work / "bench")
    bad = c2_bench.failures(result, vdd, frac)
    assert not bad, f"extracted {C2} fails the truth/hold table: {bad}"
