"""The extraction gates fail cleanly, name what only LVS saw, and leave no stale product in
use.  Every damaged copy is made by code from the built GDS in a tmp folder
(tests/cases/flow/extract_damage.py):

  label onto a pin   a pin label moved onto another pin's shape: `python -m flow.extract`
                     fails naming the cell and the two ports that are one net (Magic's
                     extresist dies on two ports of one net without output: the rc script
                     stops before it), keeps the old netlist, which is then older than the
                     GDS and refused; LVS names the two ports too
  rail bridge        a tie output joined to the other level's rail by li1: the same
  gate cut           the asymmetric C2's plus-input gate cut between its contact and the
                     p diffusion (it adds no DRC error; the port list and the extracted
                     simulation pass):
                     the extraction tests' floating-gate check and LVS name the device
                     ("gate of MPB ... is not on net B: floating"); a cell where ONE gate
                     of several floats names that one only
  stale netlist      a netlist older than an input make lists for it is refused naming
                     it and its make target; a cell whose extraction fails stops only
                     its own simcheck steps under `make -k`
"""
import os
import shutil
import stat
import subprocess
import sys

import pytest

import products
from cases.flow import damage
from cases.flow import extract_damage as X
from char import common as char_common
from char import nets, testsupport
from flow import common, extract, lvs

CELLS = common.library()
LOGIC = damage.logic_cells()
MULTI = [n for n in LOGIC if len(CELLS[n].signal_pins) > 1]
TIES = [(n, pin, X.rail_of_other_level(v)) for n in LOGIC for pin, v in (CELLS[n].tie or {}).items()]
ASYM = "yarcs_c2asym_f0"


def damaged_copy(tmp_path, cell, fn):
    """The cell's GDS damaged by fn(layout, top) in tmp_path/lib -> (lib folder, description)."""
    lib = damage.copy_lib(tmp_path / "lib", [cell])
    ly, top = damage.open_cell(lib, cell)
    what = fn(ly, top)
    damage.save(ly, lib, cell)
    return lib, what


def run_extract(tmp_path, lib, cell):
    """`python -m flow.extract` on the copy, an old netlist of the cell in place first
    (older than the copy's GDS, as the build leaves it) -> (exit code, output, old netlist)."""
    out = tmp_path / "ext"
    out.mkdir(exist_ok=True)
    old = out / f"{cell}.rc.spice"
    old.write_text("* previous netlist\n")
    t = (lib / f"{cell}.gds").stat().st_mtime_ns - 10 ** 9
    os.utime(old, ns=(t, t))
    proc = subprocess.run([sys.executable, "-m", "flow.extract", "--gds-dir", str(lib), "--out-dir", str(out),
                           "--run-dir", str(tmp_path / "run"), cell],
                          cwd=common.REPO, capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr, old


def assert_clean_short(cell, code, text, old, lib, ports, what):
    """The command failed naming the cell and the two ports as one net, no traceback; the
    old netlist is kept, and refused as older than the damaged GDS."""
    assert code == 1, f"{cell}: flow.extract exited {code} on the damage ({what}):\n{text}"
    assert "Traceback" not in text, f"{cell}: a traceback instead of a message ({what}):\n{text}"
    want = f"{cell}: ports {ports[0]} and {ports[1]} are one net in the layout"
    assert want in text, f"{cell}: the message does not say '{want}' ({what}):\n{text}"
    assert old.read_text() == "* previous netlist\n", f"{cell}: the previous netlist was lost"
    with pytest.raises(pytest.fail.Exception, match="older than its input") as e:
        products.require_fresh([old], [lib / f"{cell}.gds"], f"build/ext/{cell}.rc.spice")
    assert e.value.pytrace is False, "a refused product must fail without a traceback"


# ------------------------------------------------------------------ two ports on one net
@pytest.mark.parametrize("cell", MULTI)
def test_label_on_another_pin_is_a_clear_failure(tmp_path, cell):
    pin = CELLS[cell].signal_pins[0]
    lib, what = damaged_copy(tmp_path, cell, lambda ly, top: X.move_label_onto_pin(ly, top, pin))
    code, text, old = run_extract(tmp_path, lib, cell)
    onto = what.split("onto pin ")[1].split("'")[0]
    assert_clean_short(cell, code, text, old, lib, sorted((pin, onto), key=CELLS[cell].ports.index), what)
    print(f"caught by extraction: {what}: {text.strip().splitlines()[-1]}")


@pytest.mark.parametrize("cell,pin,rail", TIES)
def test_tie_bridged_to_the_other_rail_is_a_clear_failure(tmp_path, tmp_path_factory, cell, pin, rail):
    lib, what = damaged_copy(tmp_path, cell, lambda ly, top: X.bridge_to_rail(ly, top, pin, rail))
    code, text, old = run_extract(tmp_path, lib, cell)
    assert_clean_short(cell, code, text, old, lib, sorted((pin, rail), key=CELLS[cell].ports.index), what)
    # LVS names the two ports too, not only a pin mismatch
    ok, msg, _ = damage.lvs_gate(lib, tmp_path / "w", cell)
    pair = sorted((pin, rail), key=CELLS[cell].ports.index)
    assert not ok and f"ports {pair[0]} and {pair[1]} are one net in the layout" in msg, msg
    print(f"caught by extraction: {what}: {text.strip().splitlines()[-1]}; and by LVS: {msg}")


def test_tie_damages_cover_every_tie_cell():
    assert {n for n, _, _ in TIES} == {n for n in LOGIC if CELLS[n].tie}, "a tie cell without its bridge case"
    assert TIES and MULTI, "no tie cell or no cell with two signal pins in the list"


EXT_HEAD = 'port "HI" 7 0 0 1 1 li\nport "VGND" 2 0 0 1 1 m1\nport "VPWR" 3 0 0 1 1 m1\n'


@pytest.mark.parametrize("body,groups", [
    ('node "HI" 1 1 0 0 li\nequiv "HI" "VGND"\n', [["HI", "VGND"]]),          # two ports, one net
    ('node "HI" 1 1 0 0 li\nequiv "HI" "a_5_7#"\n', []),                      # a port and a name
    ('node "HI" 1 1 0 0 li\nnode "VGND" 1 1 0 0 m1\n', []),                   # apart
    ('node "X" 1 1 0 0 li\nequiv "X" "HI"\nequiv "VPWR" "X"\n', [["HI", "VPWR"]]),  # through a third name
])
def test_shorted_ports_from_the_ext(tmp_path, body, groups):
    ext = tmp_path / "c.ext"
    ext.write_text(EXT_HEAD + body)
    assert lvs.shorted_ports(ext, ["HI", "VGND", "VPWR"]) == groups, body
    assert lvs.shorted_ports(tmp_path / "missing.ext") == [], "a missing .ext must give no groups"


def fake_magic(tmp_path, ext_text, code):
    """A stand-in for Magic on PATH: writes `ext_text` as the cell's .ext in its run folder
    (when given) and exits with `code` without output, as Magic does when extresist dies."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    magic = bin_dir / "magic"
    write = f"cat > \"$YARCS_CELL.ext\" <<'EOF'\n{ext_text}EOF\n" if ext_text else ""
    magic.write_text(f"#!/bin/bash\n{write}exit {code}\n")
    magic.chmod(magic.stat().st_mode | stat.S_IEXEC)
    return bin_dir


@pytest.mark.parametrize("ext_text,want", [
    (EXT_HEAD + 'node "HI" 1 1 0 0 li\nequiv "HI" "VGND"\n', "yarcs_tiehi: ports HI and VGND are one net in the layout"),
    (None, "Magic ended without output (exit status 139)"),
])
def test_magic_dying_without_output_is_named(tmp_path, monkeypatch, ext_text, want):
    """Whatever stops Magic without output (extresist died on two ports of one net) is an
    error naming the cell and, from the .ext, the two ports; an earlier run's .ext in the
    run folder is never read."""
    cell = "yarcs_tiehi"
    run = tmp_path / "run"
    run.mkdir()
    (run / f"{cell}.ext").write_text(EXT_HEAD + 'equiv "HI" "VGND"\n')      # an earlier run's
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path, ext_text, 139)}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(lvs.LvsToolError) as e:
        lvs.extract(common.cell_gds(cell), cell, run, "rc", tmp_path / "x.rc.spice")
    assert want in str(e.value) and cell in str(e.value), str(e.value)
    assert not (tmp_path / "x.rc.spice").exists(), "a failed run wrote a netlist"


# ------------------------------------------------------------------ floating gates
def extracted(tmp_path, lib, cell):
    out, _ = extract.extract_rc(cell, gds=lib / f"{cell}.gds", workdir=tmp_path / "run",
                                out=tmp_path / f"{cell}.rc.spice")
    return out


@pytest.mark.parametrize("cell,pin,side,index,device", [
    (ASYM, "B", "p", 0, "MPB"),          # the plus input's pfet: one gate of eight
    (ASYM, "B", "n", 0, "MNB"),          # its nfet
    ("yarcs_inv_x4", "A", "p", 1, "MP0"),  # one finger of four of a folded device
])
def test_cut_gate_is_named_with_its_device(tmp_path, cell, pin, side, index, device):
    lib, what = damaged_copy(tmp_path, cell, lambda ly, top: X.cut_gate(ly, top, pin, side, index))
    out = extracted(tmp_path, lib, cell)
    bad = nets.floating_gates(CELLS[cell], out)
    assert len(bad) == 1, f"{cell}: {len(bad)} floating gates found, want the one cut ({what}): " \
                          f"{[f.text(cell) for f in bad]}"
    f = bad[0]
    msg = f.text(cell)
    assert (f.cdl_device, f.cdl_net, f.type) == (device, pin, side), f"{cell}: {msg} ({what})"
    assert msg.startswith(f"{cell}: gate of {device} (extracted ") and f"is not on net {pin}: floating" in msg, msg
    print(f"caught by the extraction tests: {what}: {msg}")


def test_cut_plus_input_gate_is_named_by_lvs(tmp_path):
    """The same cut through the LVS gate: its message names the device and the pin, not
    only a count of bad nets."""
    lib, what = damaged_copy(tmp_path, ASYM, lambda ly, top: X.cut_gate(ly, top, "B", "p"))
    ok, msg, _ = damage.lvs_gate(lib, tmp_path / "w", ASYM)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    assert f"LVS {ASYM}: FAIL" in msg and "gate of MPB (extracted " in msg and "is not on net B: floating" in msg, msg
    print(f"caught by LVS: {what}: {msg}")


def test_undamaged_cell_has_no_floating_gate(tmp_path):
    """The just-inside side: the built cell, extracted the same way, names nothing; and LVS
    of a cell that passes adds no floating-gate note."""
    out = extracted(tmp_path, common.GDS_DIR, ASYM)
    assert nets.floating_gates(CELLS[ASYM], out) == [], f"{ASYM}: a floating gate in the undamaged cell"
    ok, msg, _ = damage.lvs_gate(common.GDS_DIR, tmp_path / "w", ASYM)
    assert ok and "floating" not in msg, msg


def _rename_gate(lines, device, net):
    i = next(k for k, l in enumerate(lines) if l.split() and l.split()[0] == device)
    toks = lines[i].split()
    toks[2] = net
    lines[i] = " ".join(toks)


def test_two_floating_gates_are_each_named(tmp_path):
    """Two gates cut at once (planted in the netlist: each device's gate on a net of its
    own): each named with its CDL device and net, the other devices not."""
    src = testsupport.netlist(ASYM, "ext")          # the built netlist, refused when stale
    lines = src.read_text().splitlines()
    devs = nets.device_names(CELLS[ASYM], src)
    by_cdl = {v: k for k, v in devs.items()}
    _rename_gate(lines, by_cdl["MPB"], "a_1_1#")
    _rename_gate(lines, by_cdl["MNA"], "a_2_2#")
    planted = tmp_path / "two.rc.spice"
    planted.write_text("\n".join(lines) + "\n")
    got = sorted((f.cdl_device, f.cdl_net, f.net) for f in nets.floating_gates(CELLS[ASYM], planted))
    assert got == [("MNA", "A", "a_2_2#"), ("MPB", "B", "a_1_1#")], got


# ------------------------------------------------------------------ stale products
@pytest.mark.parametrize("age_ns,refused", [(1, True), (0, False)])
def test_stale_netlist_is_refused(tmp_path, monkeypatch, age_ns, refused):
    """A netlist older than the newest input make lists for it (by 1 ns) is refused naming
    the netlist and `make build/ext/<cell>.rc.spice`; one as new as it is used."""
    cell = "yarcs_inv_x1"
    target = f"build/ext/{cell}.rc.spice"
    newest = max(products.make_inputs(target), key=lambda p: p.stat().st_mtime_ns)
    copy = tmp_path / f"{cell}.rc.spice"
    shutil.copy(common.REPO / target, copy)
    t = newest.stat().st_mtime_ns - age_ns
    os.utime(copy, ns=(t, t))
    monkeypatch.setattr(char_common, "EXT_DIR", tmp_path)
    if refused:
        with pytest.raises(pytest.fail.Exception) as e:
            testsupport.netlist(cell, "ext")
        text = str(e.value)
        assert str(copy) in text and f"`make {target}`" in text and str(newest) in text, text
        assert e.value.pytrace is False
    else:
        assert testsupport.netlist(cell, "ext") == copy


def test_per_cell_runs_name_the_stale_cell_only(tmp_path, monkeypatch):
    """testsupport.per_cell: a refused netlist fails that cell's runs, the others run."""
    cell, other = "yarcs_inv_x1", "yarcs_inv_x2"
    for c, age in ((cell, 10 ** 9), (other, 0)):
        copy = tmp_path / f"{c}.rc.spice"
        shutil.copy(common.REPO / "build" / "ext" / f"{c}.rc.spice", copy)
        newest = max(products.make_inputs(f"build/ext/{c}.rc.spice"), key=lambda p: p.stat().st_mtime_ns)
        t = newest.stat().st_mtime_ns - age
        os.utime(copy, ns=(t, t))
    monkeypatch.setattr(char_common, "EXT_DIR", tmp_path)
    got = testsupport.per_cell(lambda c, k: testsupport.netlist(c, "ext"), [cell, other], ["k"], 1)["k"]
    assert isinstance(got[cell], testsupport.Failed) and cell in got[cell].msg and "older" in got[cell].msg, got
    assert got[other] == tmp_path / f"{other}.rc.spice", got


def test_simcheck_reads_only_its_own_cells_netlist():
    """make's rule database: a cell's simcheck run reads that cell's netlist and GDS, no
    other cell's and no library-wide extraction stamp."""
    corner = next(iter(common.load_spec()["corners"]))
    for cell in LOGIC:
        inputs = {str(p.relative_to(common.REPO)) for p in products.make_inputs(f"build/simcheck/{cell}__{corner}.txt")}
        mine = {f"build/ext/{cell}.rc.spice", f"build/gds/{cell}.gds"}
        assert mine <= inputs, f"{cell}: its simcheck run does not list {sorted(mine - inputs)}"
        others = sorted(p for p in inputs if (p.startswith("build/ext/") or p.startswith("build/gds/"))
                        and p not in mine and p != "build/gds/.done")
        assert not others, f"{cell}: its simcheck run also waits for {others}"


FAKE_PY = """#!/bin/bash
# stands in for the venv's python under make: the extraction of {bad} fails, every other
# cell's extraction and simcheck writes its product; the rest is the real python
case "$*" in
  *"-m flow.extract {bad}"*) echo "extract {bad}: FAIL (planted)"; exit 1;;
  *"-m flow.extract "*) touch "{build}/ext/${{@: -1}}.rc.spice"; exit 0;;
  *"-m char.simcheck "*) echo "planted simcheck PASS"; exit 0;;
  *"-m generators.build_cells"*) mkdir -p "{build}/gds" "{build}/ext"; exit 0;;
  *) exec "{py}" "$@";;
esac
"""


def test_failed_extraction_stops_only_its_cells_simcheck(tmp_path):
    """A planted build (make -k in a tmp build folder, the tools replaced by a script):
    one cell's extraction fails; every other cell's simcheck step still runs, that
    cell's does not, and make exits non-zero."""
    bad, good = "yarcs_inv_x1", [c for c in LOGIC if c != "yarcs_inv_x1"][:2]
    corner = next(iter(common.load_spec()["corners"]))
    build = tmp_path / "build"
    py = tmp_path / "py"
    py.write_text(FAKE_PY.format(bad=bad, build=build, py=common.REPO / ".venv" / "bin" / "python"))
    py.chmod(py.stat().st_mode | stat.S_IEXEC)
    goals = [f"{build}/simcheck/{c}__{corner}.txt" for c in [bad] + good]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    proc = subprocess.run(["make", "-k", "-j2", f"BUILD={build}", f"PY={py}"] + goals,
                          cwd=common.REPO, capture_output=True, text=True, env=env)
    text = proc.stdout + proc.stderr
    assert proc.returncode != 0, f"make passed with {bad}'s extraction failing:\n{text[-3000:]}"
    assert f"extract {bad}: FAIL (planted)" in text, text[-3000:]
    for c in good:
        assert (build / "simcheck" / f"{c}__{corner}.txt").exists(), \
            f"{c}: its simcheck step did not run when {bad}'s extraction failed:\n{text[-3000:]}"
    assert not (build / "simcheck" / f"{bad}__{corner}.txt").exists(), f"{bad}: simcheck ran without a netlist"


def test_dry_run_in_an_empty_build_extracts_each_cell_and_keeps_every_gds(tmp_path):
    """`make -n extract` in an empty build: one extraction step per logic cell, and no
    cell GDS removed afterwards (made through the pattern chain, make would otherwise
    delete them as intermediates)."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    proc = subprocess.run(["make", "-n", f"BUILD={tmp_path / 'build'}", "extract"], cwd=common.REPO,
                          capture_output=True, text=True, env=env)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0, text[-3000:]
    steps = [l.split()[-1] for l in proc.stdout.splitlines() if "-m flow.extract " in l]
    assert sorted(steps) == sorted(LOGIC), f"extraction steps {steps}, want one per logic cell {LOGIC}"
    removed = [l for l in proc.stdout.splitlines() if l.startswith("rm ") and "/gds/" in l]
    assert not removed, f"make would remove the cells' GDS: {removed}"
