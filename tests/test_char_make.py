"""char/char.mk reads no Python at parse time (the old $(shell .venv/bin/python ...) gave
"No rule to make target 'build/char/__.lib'" on a fresh clone): the cells and corners
come from a generated include, build/char/vars.mk, made by a rule after the venv; every
(cell, corner) is its own make target, so `make -jN` runs them side by side, the cells
with the most extracted devices first."""
import os
import re
import subprocess
from pathlib import Path

import pytest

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
    # make starts the runs in the order it lists them: the first is a cell with the most devices
    first = re.search(r"--cell (\S+) --corner", r.stdout).group(1)
    most = max(sum(d.nf for d in c.devices) for c in library().values() if c.char_kind)
    assert sum(d.nf for d in library()[first].devices) == most, f"the first run is of {first}"


def devices(cell):
    return sum(d.nf for d in cell.devices)


def test_by_cost_holds_every_cell_most_devices_first():
    text = makevars.text()
    line = next(l for l in text.splitlines() if l.startswith("CHAR_CELLS_BY_COST := "))
    order = line.split(" := ", 1)[1].split()
    cells = library()
    assert sorted(order) == sorted(n for n, c in cells.items() if c.char_kind)
    counts = [devices(cells[n]) for n in order]
    assert counts == sorted(counts, reverse=True), list(zip(order, counts))
    assert counts[0] > counts[-1]


@pytest.mark.parametrize("names", [["few", "many"], ["many", "few"]])
def test_by_cost_puts_more_devices_first_in_either_order(names):
    """Unequal cells, given in both orders: the one with more devices comes first; a name
    not in the cell list (a kit reference) counts none and comes last."""
    class C:
        def __init__(self, nfs):
            self.devices = [type("D", (), {"nf": n})() for n in nfs]
    cells = {"few": C([1, 1]), "many": C([2, 2, 4])}
    assert makevars.by_cost(cells, names + ["kit_cell"]) == ["many", "few", "kit_cell"]


def test_qcrit_runs_most_devices_first():
    """hardness/makevars.py lists the hardness cells as HARDNESS_CELLS and again, most
    devices first, as HARDNESS_CELLS_BY_COST (the order `make qcrit` starts them in)."""
    from hardness import makevars as hard_vars
    lines = dict(l.split(" := ", 1) for l in hard_vars.text().splitlines() if " := " in l)
    names, order = lines["HARDNESS_CELLS"].split(), lines["HARDNESS_CELLS_BY_COST"].split()
    assert sorted(order) == sorted(names)
    cells = library()
    counts = [devices(cells[n]) if n in cells else 0 for n in order]
    assert counts == sorted(counts, reverse=True), list(zip(order, counts))


def test_per_cell_runs_wait_for_every_extraction(tmp_path):
    """In make's database every characterisation and critical-charge run waits, order-only,
    for every cell's extraction (build/ext/.rc.done), so `make all` starts the pooled steps
    (the top Makefile's POOLED_FIRST) before them; simcheck waits only for its own netlist."""
    build = tmp_path / "build"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-pn", "-C", str(ROOT), f"BUILD={build}", "char", "c2-compare", "c2-compare-check"],
                       capture_output=True, text=True,
                       env=env)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    rules = {l.split(":", 1)[0]: l.split(":", 1)[1] for l in r.stdout.splitlines()
             if l.startswith(str(build)) and ":" in l and not l.startswith(f"{build}/%")}
    stamp = f"| {build}/ext/.rc.done"
    spec = load_spec()
    cell = next(n for n, c in library().items() if c.statetable)
    corner = next(iter(spec["corners"]))
    for target in (f"{build}/char/cells/{cell}__{corner}.json", f"{build}/study/qcrit/{cell}__{corner}.json"):
        assert target in rules, f"no rule for {target}"
        assert rules[target].rstrip().endswith(stamp), f"{target}: {rules[target][-200:]}"
    sim = f"{build}/simcheck/{cell}__{corner}.txt"
    assert sim in rules and ".rc.done" not in rules[sim], rules.get(sim, "")[-200:]
    # the pooled steps name the netlists themselves: the stamp would hold them a pass too
    for target in (f"{build}/study/c2_compare.json", f"{build}/study/c2_compare_check.json"):
        assert target in rules and ".rc.done" not in rules[target], rules.get(target, "")[-200:]
        assert f"{build}/ext/{cell}.rc.spice" in rules[target].split(), f"{target} lacks {cell}'s netlist"
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^all: setup cells \$\(POOLED_FIRST\) ", text, re.M)
    assert re.search(r"^POOLED_FIRST := c2-compare c2-compare-check keeper$", text, re.M)
