"""The benchmark's arithmetic (report/bench.py) on hand-written logs (tests/cases/bench/):
CPU put on the cell a tool run names, else on the cell its make step or test names, else
on the library; per cell and corner; the marginal cost of a C-element and per device; the
least-squares cost per device; the projection of GAPS.md's library with the steps that
grow with the square of the cell count; the report quoting each.  Every expected figure
below is summed by hand from the case files.  Speed itself is never tested: it is shown by
report/BENCH.md."""
import json
import shutil
from pathlib import Path

import pytest

from report import bench

CASE = Path(__file__).resolve().parent / "cases" / "bench"
CELLS = ["yarcs_tap", "yarcs_ca_f0", "yarcs_cb_f0", "yarcs_inv_x1"]
CORNERS = ["tt_025C_3v30", "ss_100C_3v00"]


def logs(tmp_path, edit=None):
    """A copy of the case logs (old/, new/, run.json), edited by edit(dir) if given."""
    d = tmp_path / "logs"
    shutil.copytree(CASE, d, ignore=shutil.ignore_patterns("tree", "README.md"))
    if edit:
        edit(d)
    return d


def test_attribution_old_side():
    a = bench.attribute(CASE / "old", CELLS, CORNERS)
    assert a["total"] == pytest.approx(400)
    assert a["cells"] == pytest.approx({"yarcs_tap": 0, "yarcs_ca_f0": 130, "yarcs_cb_f0": 200, "yarcs_inv_x1": 20})
    assert a["library"] == pytest.approx(50)
    assert a["cell_corner"] == pytest.approx({"yarcs_ca_f0|tt_025C_3v30": 100, "yarcs_cb_f0|tt_025C_3v30": 150,
                                              "yarcs_inv_x1|ss_100C_3v00": 20, "yarcs_ca_f0|ss_100C_3v00": 30,
                                              "yarcs_cb_f0|ss_100C_3v00": 50})
    assert a["steps"] == pytest.approx({"char.characterize": 270, "flow.drc": 40, "tests/test_r.py": 80,
                                        "tests/test_x.py": 10})
    assert a["tools"] == pytest.approx({"ngspice": 318, "magic": 30})
    assert a["wall"] == 500


def test_figures_and_projection():
    f = bench.figures(CASE, tree=CASE / "tree")
    assert f["devices"] == {"yarcs_tap": None, "yarcs_ca_f0": 8, "yarcs_cb_f0": 12, "yarcs_inv_x1": 2}
    assert (f["old_c2_mean"], f["new_c2_mean"]) == pytest.approx((165, 33))
    assert (f["old_c2_per_device"], f["new_c2_per_device"]) == pytest.approx((16.5, 3.3))
    assert f["c2_ratio"] == pytest.approx(0.2)
    assert (f["old_comb_mean"], f["new_comb_mean"]) == pytest.approx((20, 4))
    assert f["new_fit"] == pytest.approx((-2.0, 3.5))
    assert f["planned"] == [("yarcs_ca_f2", "sequential", 16), ("yarcs_inv_x8", "combinational", 2)]
    assert f["planned_added_cells"] == pytest.approx(54 + 4)
    assert f["planned_scaled"] == pytest.approx(40 * ((5 / 3) ** 2 - 1))
    assert f["planned_cpu"] == pytest.approx(120 + 58 + 40 * 16 / 9)
    assert f["planned_wall_2_cores_min"] == pytest.approx(1200 * (120 + 58 + 40 * 16 / 9) / 120 / 60)
    assert f["planned_wall_8_cores_min"] == pytest.approx(400 * (120 + 58 + 40 * 16 / 9) / 120 / 60)


def test_report_quotes_the_figures():
    text = bench.render(CASE, tree=CASE / "tree")
    for s in ("| CPU, make all + make test (s) | 400 | 120 | 0.30 |", "| a C-element per device (s) | 16.5 | 3.3 | 0.20 | <= 0.2 |",
              "| yarcs_cb_f0 | 12 | 200 | 40 | 3.3 |", "| char.characterize | 270.0 | 54.0 | 0.20 |",
              "Projected CI wall on 2 cores: 42 min", "Projected CI wall on 8 cores: 14 min",
              "-2 s + 3.5 s per device"):
        assert s in text, s


def test_sides_swapped_show_as_slower(tmp_path):
    """The sides swapped: the ratio is the inverse (a swapped before/after is caught)."""
    def swap(d):
        (d / "old").rename(d / "x")
        (d / "new").rename(d / "old")
        (d / "x").rename(d / "new")
    f = bench.figures(logs(tmp_path, swap), tree=CASE / "tree")
    assert f["c2_ratio"] == pytest.approx(5.0)


def test_a_tool_run_doubled_moves_only_its_cell(tmp_path):
    def double(d):
        lines = [json.loads(l) for l in (d / "new" / "tool.jsonl").read_text().splitlines()]
        for t in lines:
            if "yarcs_cb_f0__tt" in t["cwd"]:
                t["cpu"] *= 2
        (d / "new" / "tool.jsonl").write_text("".join(json.dumps(t) + "\n" for t in lines))
    a = bench.attribute(logs(tmp_path, double) / "new", CELLS, CORNERS)
    # the step's own CPU did not change: its remainder shrinks to 0, the tool's share doubles
    assert a["cells"]["yarcs_cb_f0"] == pytest.approx(28 * 2 + 0 + 10)
    assert a["cells"]["yarcs_ca_f0"] == pytest.approx(26)


def test_missing_log_is_named(tmp_path):
    d = logs(tmp_path, lambda d: (d / "new" / "tool.jsonl").unlink())
    with pytest.raises(bench.BenchError, match=r"tool\.jsonl: missing"):
        bench.attribute(d / "new", CELLS, CORNERS)


def test_missing_spec_section_is_named():
    with pytest.raises(bench.BenchError, match="spec.yaml: no bench section"):
        bench.settings({"corners": {}})
    with pytest.raises(bench.BenchError, match="bench.scaling missing"):
        bench.settings({"bench": {"base_rev": "x", "ci_minutes_max": 60, "marginal_frac_max": 0.2}})


def test_spec_bench_limits():
    b = bench.settings()
    assert b["ci_minutes_max"] == 60 and b["marginal_frac_max"] == 0.2
    assert any(c["power"] == 2 and "flow" in c["steps"] for c in b["scaling"])


def test_liberty_difference_per_entry(tmp_path):
    """One delay of one cell moved by 0.1 %: the table names that entry, that cell and that
    size, every other entry 0; a corner with no fresh file is left out."""
    import re
    src = Path(__file__).resolve().parents[1] / "lib" / "liberty" / "yarcs__tt_025C_3v30.lib"
    (tmp_path / "kept").mkdir()
    (tmp_path / "fresh").mkdir()
    text = src.read_text()
    (tmp_path / "kept" / src.name).write_text(text)
    start = text.index("cell (yarcs_inv_x1)")
    m = re.compile(r'cell_rise \(\w+\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(\s*\\?\s*"([-\d.eE]+)').search(text, start)
    v = float(m.group(1))
    moved = text[:m.start(1)] + f"{v * 1.001:.6g}" + text[m.end(1):]
    (tmp_path / "fresh" / src.name).write_text(moved)
    d = bench.liberty_diff(tmp_path / "fresh", tmp_path / "kept", ["tt_025C_3v30", "ss_100C_3v00"])
    assert list(d) == ["tt_025C_3v30"]
    r, a, cell = d["tt_025C_3v30"]["cell_rise"]
    assert cell == "yarcs_inv_x1" and r == pytest.approx(0.001, rel=1e-3) and a == pytest.approx(v * 0.001, rel=1e-2)
    assert all(w[0] == 0 for e, w in d["tt_025C_3v30"].items() if e != "cell_rise")


# ------------------------------------------------------------------ the hardness engine's CPU
def _hard_tree(tmp_path, cpu):
    """The case tree with engine and check results of {(cell, corner): (engine s, check s)}."""
    tree = tmp_path / "tree"
    shutil.copytree(CASE / "tree", tree)
    q, c = tree / "build" / "study" / "qcrit", tree / "build" / "study" / "qcrit_check"
    q.mkdir(parents=True)
    c.mkdir(parents=True)
    for (cell, corner), (eng, chk) in cpu.items():
        (q / f"{cell}__{corner}.json").write_text(json.dumps(
            {"vectors": [{}] * 3, "pulses": [{}], "cpu_s": {"states": 1.0, "strikes": eng - 1.0}}))
        (c / f"{cell}__{corner}.json").write_text(json.dumps({"cpu_s": chk}))
    return tree


def test_hardness_cpu_per_cell_and_projection(tmp_path):
    cpu = {("yarcs_ca_f0", k): (30.0, 10.0) for k in CORNERS}
    cpu.update({("yarcs_cb_f0", k): (50.0, 20.0) for k in CORNERS})
    f = bench.hardness(_hard_tree(tmp_path, cpu))
    assert f["per_cell"] == pytest.approx({"yarcs_ca_f0": 80.0, "yarcs_cb_f0": 140.0})
    # 8 and 12 devices (the case CDLs): 80 = a + 8 b, 140 = a + 12 b
    assert f["fit"] == pytest.approx((-40.0, 15.0))
    # GAPS.md of the case plans one C-element of 16 devices
    assert f["planned_c2"] == 1 and f["planned_add_s"] == pytest.approx(-40 + 15 * 16)
    text = bench.hardness_section(f and _hard_tree(tmp_path / "again", cpu))
    assert "| yarcs_cb_f0 | ss_100C_3v00 | 3 | 1 | – | 50.0 | 20.0 |" in text
    assert "-40 s + 15.0 s per device" in text


def test_hardness_section_replaces_its_old_copy(tmp_path):
    tree = _hard_tree(tmp_path, {("yarcs_ca_f0", CORNERS[0]): (30.0, 10.0)})
    md = tmp_path / "BENCH.md"
    md.write_text("# kept\n")
    bench.write_hardness(md, tree)
    bench.write_hardness(md, tree)
    text = md.read_text()
    assert text.startswith("# kept\n") and text.count(bench.HARD_BEGIN) == 1 and text.count(bench.HARD_END) == 1


def test_hardness_transients_per_vector(tmp_path):
    """A result that records its transients: their count over vectors x pulses (3 vectors,
    1 pulse, 20 run to the end and 10 stopped: 10.0 a vector); one that does not: '–'."""
    tree = _hard_tree(tmp_path, {("yarcs_ca_f0", CORNERS[0]): (30.0, 10.0), ("yarcs_cb_f0", CORNERS[0]): (50.0, 20.0)})
    p = tree / "build" / "study" / "qcrit" / f"yarcs_ca_f0__{CORNERS[0]}.json"
    r = json.loads(p.read_text())
    r["transients"] = {"sites": 2, "full": 20, "stopped": 10}
    p.write_text(json.dumps(r))
    rows = {x["cell"]: x for x in bench.hardness(tree)["rows"]}
    assert rows["yarcs_ca_f0"]["per_vector"] == pytest.approx(10.0) and rows["yarcs_cb_f0"]["per_vector"] is None
    text = bench.hardness_section(tree)
    assert f"| yarcs_ca_f0 | {CORNERS[0]} | 3 | 1 | 10.0 | 30.0 | 10.0 |" in text
