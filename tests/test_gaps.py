"""GAPS.md, the one list CI prints, is complete and true: every folding variant the mission
plans for every C-element of the cell list (spec.yaml folding: F2, F2N, F2P at the library's
W; F2, F4, F4S, and F2N, F2P where they fit, at twice the W; study/folding.py plan) is built
or has its row with the device count its F0's CDL gives;
the phase-2 cells, the study's table,
plots, floor and recommendation, the F4S-narrower-than-F4 test and the pin-assignment study
each have a row until built; no row names a cell that exists.  Planted lists just past
each side fail.  report/bench.py reads the planned cells from the same rows."""
import re
from pathlib import Path

import pytest
import yaml

from report import bench
from study import folding

ROOT = Path(__file__).resolve().parents[1]
GAPS = ROOT / "GAPS.md"
TOPO = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())["cells"]
# the mission's folding plan (spec.yaml folding), variants that fit the row
PLAN = [p for p in folding.plan() if p["fits"] and p["variant"] != "f0"]
FINGERS = {p["variant"]: tuple(p["fingers"]) for p in PLAN}
# the other items of the mission, each by a word its row holds
ITEMS = ["mutex", "c3", "latch controller", "study table", "study plots",
         "floor and recommendation", "pin-assignment study"]
KINDS = {"sequential", "combinational", "measurement", "study", "test", "figure", "view", "damage"}


def rows(text):
    out = []
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 8 and re.fullmatch(r"\d+", cols[0]):
            out.append(cols)
    return out


def c2_f0():
    """The C-elements of the cell list at F0: (name, topology stem)."""
    return [(n, n[len("yarcs_"):-len("_f0")]) for n, e in TOPO.items()
            if e.get("statetable") and n.endswith("_f0") and len(e.get("pins", {}).get("input", [])) == 2]


def devices(f0, variant):
    """Extracted devices of a variant: each device in its fingers, a keeper in one."""
    e = TOPO[f0]
    keep = set(e.get("keeper") or [])
    n = 0
    for line in (ROOT / e["cdl"]).read_text().splitlines():
        m = re.match(r"X(\S+)\s.*sky130_fd_pr__([np])fet", line)
        if m:
            n += 1 if m.group(1) in keep else FINGERS[variant][0 if m.group(2) == "n" else 1]
    return n


def planned():
    return [(p["name"], p["f0"], p["variant"]) for p in PLAN]


def check(text, topo=None):
    """Failures of a GAPS.md text (empty: it passes); topo: the built cells (default the
    cell list's)."""
    TOPO = topo if topo is not None else globals()["TOPO"]
    fails = []
    rs = rows(text)
    if [int(r[0]) for r in rs] != list(range(1, len(rs) + 1)):
        fails.append("rows not numbered 1..n")
    named = {r[1].strip("`"): r for r in rs}
    for r in rs:
        if r[2] not in KINDS:
            fails.append(f"row {r[0]}: kind {r[2]!r} not one of {sorted(KINDS)}")
        if r[1].strip("`") in TOPO:
            fails.append(f"row {r[0]}: {r[1].strip('`')} is built (cells/topologies.yaml): its row must go")
    for name, f0, v in planned():
        if name in TOPO:
            continue
        if name not in named:
            fails.append(f"{name} is neither built nor in GAPS.md")
        elif named[name][4] != str(devices(f0, v)):
            fails.append(f"{name}: devices {named[name][4]}, its F0's CDL gives {devices(f0, v)}")
    low = text.lower()
    for item in ITEMS:
        if item.lower() not in low:
            fails.append(f"no row for {item!r}")
    return fails


def test_gaps_md_is_complete_and_true():
    assert not check(GAPS.read_text()), "\n".join(check(GAPS.read_text()))


def test_every_c2_topology_is_planned():
    """Every C2 topology has F2, F2N, F2P at the library's W and F2, F4, F4S at twice it;
    F2N and F2P at twice the W do not fit: an unfolded network of 1.68 um beside a folded
    one of 0.84 um needs 2.52 um of the 2.445 um a single gate-contact level leaves (4.07 um
    row: 0.535 um to the n diffusion, the 0.76 um well gap, 0.33 um nwell over the p top)."""
    assert {s for _, s in c2_f0()} >= {"c2sym", "c2wf", "c2vb", "c2asym"}
    assert len(planned()) == 6 * len(c2_f0())
    assert {(p["group"], p["variant"]) for p in PLAN} == \
        {("", "f2"), ("", "f2n"), ("", "f2p"), ("x2_", "f2"), ("x2_", "f4"), ("x2_", "f4s")}
    out = [p for p in folding.plan() if not p["fits"]]
    assert {(p["group"], p["variant"]) for p in out} == {("x2_", "f2n"), ("x2_", "f2p")}
    assert all(sum(p["stacks_um"]) == pytest.approx(2.52) for p in out)


def _planted(tmp_path, text, topo=None):
    p = tmp_path / "GAPS.md"
    p.write_text(text)
    return check(p.read_text(), topo)


def _row(n, name, f0, v, count):
    return f"| {n} | `{name}` | sequential | planted | {count} | built, every gate | not built | 15 |"


def _renumber(lines):
    n, out = 0, []
    for l in lines:
        cols = l.strip().strip("|").split("|")
        if len(cols) == 8 and cols[0].strip().isdigit():
            n += 1
            l = f"| {n} |" + "|".join(cols[1:]) + "|"
        out.append(l)
    return out


def test_a_missing_variant_fails(tmp_path):
    """The last planned variant neither in a copy of the cell list nor in GAPS.md fails,
    that cell alone; with its row (right device count) the copy passes."""
    gone, f0, v = planned()[-1]
    topo = {n: e for n, e in TOPO.items() if n != gone}
    # renumber so that only the missing row is wrong
    text = "\n".join(_renumber([l for l in GAPS.read_text().splitlines() if f"`{gone}`" not in l]))
    got = _planted(tmp_path, text, topo)
    assert got == [f"{gone} is neither built nor in GAPS.md"], got
    text = "\n".join(_renumber(text.splitlines() + [_row(0, gone, f0, v, devices(f0, v))]))
    assert _planted(tmp_path, text, topo) == []


def test_a_row_for_a_built_cell_fails(tmp_path):
    text = GAPS.read_text().rstrip("\n")
    n = len(rows(text)) + 1
    text += f"\n| {n} | `yarcs_c2sym_f0` | sequential | built already | 12 | built | built | – |\n"
    assert any("yarcs_c2sym_f0 is built" in f for f in _planted(tmp_path, text))


@pytest.mark.parametrize("delta", [-1, 1])
def test_a_wrong_device_count_fails(tmp_path, delta):
    """A planned variant taken out of a copy of the cell list, its row one device off
    either way: that row fails on its count."""
    name, f0, v = planned()[-1]
    topo = {n: e for n, e in TOPO.items() if n != name}
    lines = [l for l in GAPS.read_text().splitlines() if f"`{name}`" not in l]
    good = devices(f0, v)
    bad = "\n".join(_renumber(lines + [_row(0, name, f0, v, good + delta)]))
    got = _planted(tmp_path, bad, topo)
    assert got == [f"{name}: devices {good + delta}, its F0's CDL gives {good}"], got


def test_a_missing_item_fails(tmp_path):
    text = "\n".join(l for l in GAPS.read_text().splitlines() if "pin-assignment study" not in l.lower())
    assert any("pin-assignment" in f for f in _planted(tmp_path, text))


def test_bench_reads_the_planned_cells():
    got = bench.planned(GAPS)
    want = {name: devices(f0, v) for name, f0, v in planned() if name not in TOPO}
    assert {n: d for n, _, d in got if n in want} == want
    assert all(k == "sequential" for n, k, _ in got if n in want)
    assert {"yarcs_mutex", "yarcs_c3sym_f0", "yarcs_latchctl"} <= {n for n, _, _ in got}


def bench_figures(text):
    """(C-element cost per device after / before, projected CI minutes of the planned
    library on 2 cores, on 8 cores) as report/BENCH.md prints them; a projection is None
    where no fresh-clone CI on that many cores is recorded (report/measured.yaml)."""
    ratio = re.search(r"\| a C-element per device \(s\) \| [\d.]+ \| [\d.]+ \| ([\d.]+) \|", text)
    assert ratio, "report/BENCH.md: no per-device ratio"
    proj = [re.search(rf"Projected CI wall on {n} cores: (\d+) min", text) for n in (2, 8)]
    return float(ratio.group(1)), *(int(m.group(1)) if m else None for m in proj)


def figure_fails(gaps, bench_md, spec):
    """A figure BENCH.md shows unmet must have its GAPS.md row quoting it; one met must not."""
    fails = []
    ratio, minutes, minutes8 = bench_figures(bench_md)
    b = spec["bench"]
    rows_ = {r[1]: r for r in rows(gaps) if r[2] == "figure"}
    for name, value, limit, text in (("CI cost of one more C-element per device", ratio, b["marginal_frac_max"], f"{ratio:.2f}"),
                                     ("CI of the planned library on 2 cores", minutes, b["ci_minutes_max"], f"{minutes} min"),
                                     ("CI of the planned library on 8 cores", minutes8, b["ci_minutes_max"], f"{minutes8} min")):
        if value is None:      # no CI on those cores recorded: not measured, so not met
            if name not in rows_ or not rows_[name][6].startswith("not measured"):
                fails.append(f"{name}: BENCH.md has no projection (no fresh-clone CI recorded): GAPS.md must say "
                             f"'not measured'")
            continue
        if value > limit and (name not in rows_ or not rows_[name][6].startswith(text)):
            fails.append(f"{name}: BENCH.md shows {text} against {limit}: GAPS.md must quote it")
        if value <= limit and name in rows_:
            fails.append(f"{name}: met ({text} against {limit}): its GAPS.md row must go")
    return fails


def test_unmet_bench_figures_are_in_gaps():
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    bench_md = (ROOT / "report" / "BENCH.md").read_text()
    assert not figure_fails(GAPS.read_text(), bench_md, spec)


@pytest.mark.parametrize("edit", ["met", "other value"])
def test_bench_figure_rows_follow_bench_md(edit):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    bench_md = (ROOT / "report" / "BENCH.md").read_text()
    ratio, minutes, minutes8 = bench_figures(bench_md)
    lim = spec["bench"]["ci_minutes_max"]
    # a projection BENCH.md lacks is written in (the same sentence as render() writes)
    for n, m in ((2, minutes), (8, minutes8)):
        if m is None:
            bench_md += f"\nProjected CI wall on {n} cores: {lim + 7} min (planted)\n"
    ratio, minutes, minutes8 = bench_figures(bench_md)
    rows_ = {r[1] for r in rows(GAPS.read_text()) if r[2] == "figure"}
    unmet = [n in rows_ for n in ("CI cost of one more C-element per device", "CI of the planned library on 2 cores",
                                  "CI of the planned library on 8 cores")]
    if edit == "met":          # just inside every limit: each listed figure's row must go
        bench_md = bench_md.replace(f"| {ratio:.2f} | <= ", f"| {spec['bench']['marginal_frac_max']:.2f} | <= ")
        bench_md = bench_md.replace(f"2 cores: {minutes} min", f"2 cores: {lim} min")
        bench_md = bench_md.replace(f"8 cores: {minutes8} min", f"8 cores: {lim} min")
        assert len(figure_fails(GAPS.read_text(), bench_md, spec)) == sum(unmet)
    else:                      # a figure past its limit that GAPS.md does not quote
        bench_md = bench_md.replace(f"2 cores: {minutes} min", f"2 cores: {max(minutes, lim) + 11} min")
        bench_md = bench_md.replace(f"8 cores: {minutes8} min", f"8 cores: {max(minutes8, lim) + 11} min")
        assert len(figure_fails(GAPS.read_text(), bench_md, spec)) == 2


def test_an_unmeasured_projection_needs_its_row():
    """No 8-core CI recorded (BENCH.md without its projection): GAPS.md must list the
    figure as 'not measured'; a row quoting a number instead fails."""
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    bench_md = re.sub(r"Projected CI wall on 8 cores: \d+ min[^\n]*", "", (ROOT / "report" / "BENCH.md").read_text())
    gaps = GAPS.read_text()
    name = "CI of the planned library on 8 cores"
    row = next((r for r in rows(gaps) if r[1] == name), None)
    text = gaps if row and row[6].startswith("not measured") else \
        gaps.rstrip("\n") + f"\n| {len(rows(gaps)) + 1} | {name} | figure | x | – | <= 60 min | not measured | 23 |\n"
    assert not [f for f in figure_fails(text, bench_md, spec) if name in f]
    quoted = text.replace("| not measured | 23 |", "| 55 min | 23 |")
    assert [f for f in figure_fails(quoted, bench_md, spec) if name in f]
