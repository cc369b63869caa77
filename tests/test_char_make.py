"""char/char.mk reads no Python at parse time (the old $(shell .venv/bin/python ...) gave
"No rule to make target 'build/char/__.lib'" on a fresh clone): the cells and corners
come from a generated include, build/char/vars.mk, made by a rule after the venv; every
(cell, corner) is its own make target, so `make -jN` runs them side by side."""
import os
import re
import subprocess
from pathlib import Path

from char import makevars
from char.common import library, load_spec

ROOT = Path(__file__).resolve().parents[1]
MK = ROOT / "char" / "char.mk"


def test_no_python_at_parse_time():
    text = MK.read_text()
    assert "$(shell" not in text, "char.mk runs a command while make reads it"
    rule = re.search(r"^\$\(CHAR_VARS\):(.*)$", text, re.M)
    assert rule and ".venv/.done" in rule.group(1), "the include must be made after the venv"
    # nothing cell- or corner-specific written in the makefile
    for name in list(library()) + list(load_spec()["corners"]):
        assert name not in text, f"char.mk names {name}"


def test_vars_from_the_data():
    text = makevars.text()
    cells = [n for n, c in library().items() if c.char_kind]
    assert f"CHAR_CELLS := {' '.join(cells)}" in text
    assert f"CHAR_CORNERS := {' '.join(load_spec()['corners'])}" in text


def test_dry_run_in_an_empty_build_lists_every_run(tmp_path):
    build = tmp_path / "build"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-n", "-C", str(ROOT), f"BUILD={build}", "char"], capture_output=True, text=True,
                       env=env)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    assert (build / "char" / "vars.mk").exists(), "the include was not generated"
    assert "__.lib" not in r.stdout + r.stderr
    cells = [n for n, c in library().items() if c.char_kind]
    for corner in load_spec()["corners"]:
        for cell in cells:
            assert f"--cell {cell} --corner {corner}" in r.stdout, f"no run of {cell} at {corner}"
        assert f"char.merge --corner {corner}" in r.stdout
