"""The trimmed model library (char/models.py) every bench loads: the kit's sections that
spec.yaml names, only the devices the benches simulate, and the same figures as the kit's
own library, to the digit ngspice prints, at every section (a C2's extracted netlist, the
poly resistor of the kit's conb_1).  Broken input is named: no kit, a section the kit does
not have, a device it does not define; a stale copy is made again."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from char import models
from char.common import instance_line, model_lib
from char.testsupport import netlist

ROOT = Path(__file__).resolve().parents[1]


def test_sections_and_devices():
    lib = model_lib()
    text = lib.read_text()
    sections = re.findall(r"^\.lib (\S+)$", text, re.M)
    assert sorted(sections) == sorted(models.spec_sections())
    assert {"tt", "ss", "ff", "sf", "fs"} <= set(sections)
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert sorted(set(subckts)) == sorted(models.DEVICES)
    assert len(subckts) == len(models.DEVICES) * len(sections)
    depth, top_models = 0, 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        depth += word == ".subckt"
        depth -= word == ".ends"
        top_models += word == ".model" and depth == 0
    assert top_models == 0, "a .model card outside the kept devices"


# the C2's ports on the deck's nodes by name (the netlist's .subckt order is its own)
DUT_NETS = {"A": "a", "B": "b", "Y": "y", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


def _deck(lib, section, netlist, tmp):
    d = tmp / f"{section}_{Path(lib).stem}"
    d.mkdir()
    dut = instance_line("XDUT", netlist, DUT_NETS, "yarcs_c2sym_f0")
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "dut.spice").write_text(Path(netlist).read_text())
    (d / "t.cir").write_text(f"""* trimmed vs kit library
.lib {lib} {section}
.include dut.spice
.temp 27
VDD vpwr 0 3.3
Va a 0 PWL(0 0 1n 0 1.2n 3.3 4n 3.3 4.2n 0)
Vb b 0 PWL(0 0 2n 0 2.2n 3.3 5n 3.3 5.2n 0)
{dut}
CL y 0 10f
XR vpwr r sky130_fd_pr__res_generic_po w=0.51 l=0.045
RL r 0 1k
.control
tran 10p 7n
meas tran d1 trig v(b) val=1.65 rise=1 targ v(y) val=1.65 rise=1
meas tran d2 trig v(a) val=1.65 fall=1 targ v(y) val=1.65 fall=1
meas tran e integ i(vdd) from=0 to=7n
op
echo "RES d1=$&d1 d2=$&d2 e=$&e ir=$&i(vdd) y=$&v(y)"
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", "t.cir"], cwd=d, capture_output=True, text=True)
    return [l for l in r.stdout.splitlines() if l.startswith("RES ")]


@pytest.mark.parametrize("section", models.spec_sections())
def test_same_figures_as_the_kit_library(section, tmp_path):
    net = netlist("yarcs_c2sym_f0")
    ours = _deck(model_lib(), section, net, tmp_path)
    kit = _deck(models.kit_lib(), section, net, tmp_path)
    assert ours and ours == kit, f"{section}: {ours} vs {kit}"


def test_no_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="nokit: PDK_ROOT is not set"):
        models.ensure(tmp_path / "m.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="nokit: kit model library .* missing"):
        models.ensure(tmp_path / "m.spice")


def test_unknown_section_and_device_are_named(tmp_path):
    with pytest.raises(models.ModelError, match=r"no \.lib section \['nokit'\]"):
        models.render(only={"tt", "nokit"})
    with pytest.raises(models.ModelError, match=r"no \.subckt of \['sky130_fd_pr__nokit'\]"):
        models.render(devices=models.DEVICES + ("sky130_fd_pr__nokit",), only={"tt"})


def test_missing_include_is_named(tmp_path):
    lib = tmp_path / "k.lib.spice"
    lib.write_text(".lib tt\n.include nokit/models.spice\n.endl tt\n")
    with pytest.raises(models.ModelError, match="nokit/models.spice: included by the kit's model library, missing"):
        models.render(lib)


def test_stale_copy_is_made_again(tmp_path):
    out = tmp_path / "m.spice"
    models.ensure(out, names=["tt"])
    assert re.findall(r"^\.lib (\S+)$", out.read_text(), re.M) == ["tt"]
    models.ensure(out, names=["tt", "ss"])          # other sections asked: written again
    assert sorted(re.findall(r"^\.lib (\S+)$", out.read_text(), re.M)) == ["ss", "tt"]
    old = out.stat().st_mtime
    os.utime(out, (1, 1))                            # older than the kit's file: written again
    models.ensure(out, names=["ss", "tt"])
    assert out.stat().st_mtime > 1 and out.stat().st_mtime >= old - 1
