"""The sign-off cost benchmark (`make bench`): report/BENCH.md.

Two clones of the repository, the method before (spec.yaml bench.base_rev) and the
committed HEAD, each run as CI runs them (`make all`, then `make test`), side by side in
one run on the same machine, each pinned to its half of the cores; so a noisy machine
slows both alike and the ratios hold.  Every run is instrumented from outside the code
under test, so the old tree is measured exactly as it is:
  report/bench/shell.py             make's SHELL: CPU of every recipe line ($BENCH_STEP)
  report/bench/yarcs_bench_plugin.py  pytest: CPU of every test
  report/bench/tool.py              ngspice, magic, klayout, netgen, openroad, sta, iverilog,
                                    vvp: each tool run with its folder and arguments
Each CPU second is then put on the cell it was spent for: a tool run whose folder or
arguments name a cell is that cell's; the rest of a make step or test that names a cell
(its recipe line, its test id) is that cell's; the remainder is the library's own.

  python -m report.bench run --out build/bench [--base REV] [--cores N]   both runs
  python -m report.bench table --logs build/bench [--out report/BENCH.md]   the report
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = Path(__file__).resolve().parent / "bench"
TOOLS = ("ngspice", "magic", "klayout", "netgen", "openroad", "sta", "iverilog", "vvp", "yosys")
SIDES = ("old", "new")


class BenchError(RuntimeError):
    pass


def settings(spec=None):
    spec = spec or yaml.safe_load((ROOT / "spec.yaml").read_text())
    b = spec.get("bench")
    if not isinstance(b, dict):
        raise BenchError("spec.yaml: no bench section (base_rev, ci_minutes_max, marginal_frac_max, ...)")
    for k in ("base_rev", "ci_minutes_max", "marginal_frac_max", "scaling"):
        if k not in b:
            raise BenchError(f"spec.yaml: bench.{k} missing")
    return b


# ------------------------------------------------------------------ running
def clone(rev, dest):
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    subprocess.run(["git", "clone", "-q", "--no-hardlinks", str(ROOT), str(dest)], check=True)
    subprocess.run(["git", "-C", str(dest), "checkout", "-q", rev], check=True)
    return dest


def tool_bin(out):
    """build/bench/bin: one link per tool to tool.py."""
    b = Path(out) / "bin"
    b.mkdir(parents=True, exist_ok=True)
    for t in TOOLS:
        link = b / t
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(BENCH_DIR / "tool.py")
    return b


def start(tree, logs, cores, n):
    """`make all` then `make test` in `tree`, pinned to `cores`, NPROC n, instrumented."""
    logs = Path(logs).resolve()
    logs.mkdir(parents=True, exist_ok=True)
    for f in ("make.jsonl", "test.jsonl", "tool.jsonl", "times.json", "run.log"):
        (logs / f).unlink(missing_ok=True)
    kit = os.environ.get("YARCS_KIT_HVL") or str(ROOT.parent / "shared" / "kit" / "sky130_fd_sc_hvl")
    env = dict(os.environ, BENCH_MAKE_LOG=str(logs / "make.jsonl"), BENCH_TEST_LOG=str(logs / "test.jsonl"),
               BENCH_TOOL_LOG=str(logs / "tool.jsonl"), YARCS_KIT_HVL=kit, TMPDIR="/tmp", MPLBACKEND="Agg",
               PATH=f"{Path(logs).parent / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}",
               PYTEST_ADDOPTS="-p yarcs_bench_plugin")
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(k, None)
    make = (f"make all SHELL={BENCH_DIR / 'shell.py'} NPROC={n} KIT_HVL={kit} && "
            f"make test SHELL={BENCH_DIR / 'shell.py'} NPROC={n} KIT_HVL={kit} PYTHONPATH={tree}:{BENCH_DIR}")
    cmd = ["taskset", "-c", ",".join(map(str, cores)), "bash", "-c", make]
    return subprocess.Popen(cmd, cwd=tree, env=env, stdout=open(logs / "run.log", "w"), stderr=subprocess.STDOUT)


def run(out, base=None, cores=None):
    """Both clones, side by side, each on half of the cores this process may use."""
    out = Path(out).resolve()
    b = settings()
    have = sorted(os.sched_getaffinity(0))
    n = min(len(have) // 2, cores or len(have) // 2)
    if n < 1:
        raise BenchError(f"bench: needs 2 cores, has {len(have)}")
    tool_bin(out)
    revs = {"old": base or b["base_rev"], "new": "HEAD"}
    procs = {}
    for i, side in enumerate(SIDES):
        tree = clone(revs[side], out / side / "tree")
        procs[side] = start(tree, out / side, have[i * n:(i + 1) * n], n)
    t0, ends = time.time(), {}
    while len(ends) < len(procs):          # each side's wall ends when its own run does
        for side, p in procs.items():
            if side not in ends and p.poll() is not None:
                ends[side] = time.time()
                (out / side / "times.json").write_text(json.dumps({"rc": p.returncode, "wall": ends[side] - t0}) + "\n")
        time.sleep(1.0)
    shas = {s: subprocess.run(["git", "-C", str(out / s / "tree"), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() for s in SIDES}
    (out / "run.json").write_text(json.dumps({"revs": revs, "commits": shas, "cores_each": n}, indent=1) + "\n")
    bad = [s for s in SIDES if procs[s].returncode != 0]
    if bad:
        raise BenchError(f"bench: the {', '.join(bad)} run failed; see {', '.join(str(out / s / 'run.log') for s in bad)}")
    return out


# ------------------------------------------------------------------ attribution
def read_jsonl(path):
    p = Path(path)
    if not p.exists():
        raise BenchError(f"{p}: missing (run `make bench` first)")
    return [json.loads(l) for l in p.read_text().splitlines() if l.strip()]


def name_re(names):
    """Regex matching any of `names` as a whole name (the longest first)."""
    alts = "|".join(re.escape(n) for n in sorted(names, key=len, reverse=True))
    return re.compile(rf"(?<![A-Za-z0-9_])({alts})(?![A-Za-z0-9])")


def step_kind(rec):
    """A short name of a make step (its module or script and sub-command) or a test file."""
    if "test" in rec:
        return rec["test"].split("::")[0]
    c = rec["cmd"]
    m = re.search(r"(?:-m\s+([\w.]+)|(\S+\.py))(?:\s+(gen|logic|pnr|rcx|merge|drc|lvs|extract|spice|unwired|data|pages))?", c)
    if m:
        return " ".join(x for x in (m.group(1) or m.group(2), m.group(3)) if x)
    m = re.match(r"\s*(?:time\s+)?(\S+)", c)
    return m.group(1) if m else c[:30]


def attribute(logs, cells, corners):
    """{'steps': {kind: cpu}, 'cells': {cell: cpu}, 'cell_corner': {(cell, corner): cpu},
    'scaling': {class: cpu}, 'total': cpu, 'wall': s} of one side's logs."""
    logs = Path(logs)
    steps = read_jsonl(logs / "make.jsonl") + read_jsonl(logs / "test.jsonl")
    tools = read_jsonl(logs / "tool.jsonl")
    cell_re, corner_re = name_re(cells), name_re(corners)
    by_step = {}
    for t in tools:
        by_step.setdefault(t.get("step", ""), []).append(t)
    out = {"steps": {}, "cells": {c: 0.0 for c in cells}, "cell_corner": {}, "tools": {}, "total": 0.0}

    def put(cell, corner, cpu):
        if cell:
            out["cells"][cell] += cpu
            if corner:
                out["cell_corner"][f"{cell}|{corner}"] = out["cell_corner"].get(f"{cell}|{corner}", 0.0) + cpu

    seen = set()
    for s in steps:
        sid = s["step"]
        if "cmd" in s and re.match(r"\s*make\s|.*-m pytest", s["cmd"]):
            continue              # `make test`'s inner make and its pytest line: their steps and tests are logged
        kind = step_kind(s)
        out["steps"][kind] = out["steps"].get(kind, 0.0) + s["cpu"]
        out["total"] += s["cpu"]
        text = s.get("cmd") or s.get("test")
        cm, km = cell_re.search(text), corner_re.search(text)
        inner = 0.0
        for t in by_step.get(sid, []):
            seen.add(id(t))
            inner += t["cpu"]
            where = t["cwd"] + " " + " ".join(t["args"])
            tc, tk = cell_re.search(where), corner_re.search(where)
            out["tools"][t["tool"]] = out["tools"].get(t["tool"], 0.0) + t["cpu"]
            put((tc or cm) and (tc or cm).group(1), (tk or km) and (tk or km).group(1), t["cpu"])
        put(cm and cm.group(1), km and km.group(1), max(0.0, s["cpu"] - inner))
    times = json.loads((logs / "times.json").read_text()) if (logs / "times.json").exists() else {}
    out["wall"] = times.get("wall")
    out["library"] = out["total"] - sum(out["cells"].values())
    return out


def devices(cell, tree):
    """Device count of a cell: the X lines of its extracted netlist (else its CDL)."""
    for p in (Path(tree) / "build" / "ext" / f"{cell}.rc.spice", Path(tree) / "cells" / "cdl" / f"{cell}.cdl"):
        if p.exists():
            return sum(1 for l in p.read_text().splitlines() if re.match(r"\s*X", l, re.I))
    return None


def planned(gaps_path):
    """[(name, kind, devices)] of the cells GAPS.md plans (its rows of kind sequential or
    combinational, with a device count)."""
    rows = []
    for line in Path(gaps_path).read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) >= 5 and cols[2] in ("sequential", "combinational") and re.fullmatch(r"\d+", cols[4] or ""):
            rows.append((cols[1].strip("`"), cols[2], int(cols[4])))
    return rows


def fit(points):
    """(a, b) of cost = a + b * devices by least squares (b = mean/devices with one size)."""
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        return 0.0, my / mx
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


# ------------------------------------------------------------------ the report
def measured_ci(path=ROOT / "report" / "measured.yaml"):
    """The last fresh-clone CI's wall time on 2 and on 8 cores (report/measured.yaml)."""
    m = yaml.safe_load(Path(path).read_text()) or {}
    return {"wall_s_2_cores": m.get("ci_run_time_s") if m.get("ci_cores") == 2 else None,
            "wall_s_8_cores": m.get("ci_run_time_s_8_cores"), "date": m.get("ci_date")}


def figures(logs, tree=None, measured=None):
    """Every figure BENCH.md prints, from the two sides' logs and the new side's tree (its
    spec.yaml, cell list, GAPS.md and extracted netlists)."""
    logs = Path(logs)
    tree = Path(tree or logs / "new" / "tree")
    spec = yaml.safe_load((tree / "spec.yaml").read_text())
    b = settings(spec)
    topo = yaml.safe_load((tree / "cells" / "topologies.yaml").read_text())
    cells = list(topo["cells"])
    corners = list(spec["corners"])
    sides = {s: attribute(logs / s, cells, corners) for s in SIDES}
    kinds = {}
    for name, entry in topo["cells"].items():
        if isinstance(entry, dict):
            kinds[name] = "sequential" if entry.get("statetable") else \
                ("combinational" if entry.get("function") else entry.get("kind", "other"))
    dev = {c: devices(c, tree) for c in cells}
    c2 = [c for c in cells if kinds.get(c) == "sequential"]
    comb = [c for c in cells if kinds.get(c) == "combinational"]
    out = {"sides": sides, "devices": dev, "c2": c2, "comb": comb}
    for s in SIDES:
        cs = sides[s]["cells"]
        out[f"{s}_c2_mean"] = sum(cs[c] for c in c2) / len(c2)
        out[f"{s}_c2_per_device"] = sum(cs[c] for c in c2) / sum(dev[c] for c in c2)
        out[f"{s}_comb_mean"] = sum(cs[c] for c in comb) / len(comb)
        out[f"{s}_fit"] = fit([(dev[c], cs[c]) for c in c2])
    out["c2_ratio"] = out["new_c2_per_device"] / out["old_c2_per_device"]
    # the planned library (GAPS.md): its cells at the new side's fitted cost, the
    # library's own cost scaled by the spec's scaling classes
    plan = planned(tree / "GAPS.md")
    a, bb = out["new_fit"]
    n_now = len([c for c in cells if kinds.get(c) in ("sequential", "combinational")])
    n_plan = n_now + len(plan)
    add = sum((a + bb * d) if k == "sequential" else out["new_comb_mean"] for _, k, d in plan)
    lib_now = sides["new"]["library"]
    scaled = 0.0
    for cls in b["scaling"]:
        cpu = sum(v for k, v in sides["new"]["steps"].items() if re.search(cls["steps"], k))
        scaled += cpu * ((n_plan / n_now) ** cls["power"] - 1)
    cpu_plan = sides["new"]["total"] + add + scaled
    out.update(planned=plan, planned_cpu=cpu_plan, planned_added_cells=add, planned_scaled=scaled,
               library_now=lib_now, n_now=n_now, n_plan=n_plan)
    ci = measured_ci(measured or tree / "report" / "measured.yaml")
    # the last fresh-clone CI on 2 and on 8 cores, each scaled by the CPU planned / the CPU
    # now (the run's share of idle cores taken as it is now)
    for n in (2, 8):
        w = ci.get(f"wall_s_{n}_cores")
        out[f"planned_wall_{n}_cores_min"] = (w * cpu_plan / sides["new"]["total"] / 60) if w else None
    out["ci"] = ci
    return out


def liberty_diff(fresh_dir, kept_dir, corners):
    """{corner: {entry: (largest relative difference, its absolute difference, cell)}} of
    the fresh Liberty files (a tree's build/char: the new characterisation) against the
    committed ones (its lib/liberty), over every numeric entry both hold."""
    from char import liberty
    out = {}
    for c in corners:
        fresh, kept = Path(fresh_dir) / f"yarcs__{c}.lib", Path(kept_dir) / f"yarcs__{c}.lib"
        if not fresh.exists() or not kept.exists():
            continue
        new, old = liberty.records(liberty.parse(fresh)), liberty.records(liberty.parse(kept))
        worst = {}
        for k, a in old.items():
            b = new.get(k)
            if not isinstance(a, float) or not isinstance(b, float):
                continue
            d = abs(b - a)
            r = d / abs(a) if a else (0.0 if d == 0 else float("inf"))
            if k[3] not in worst or r > worst[k[3]][0]:
                worst[k[3]] = (r, d, k[0])
        out[c] = worst
    return out


def render(logs, tree=None, measured=None):
    f = figures(logs, tree, measured)
    b = settings(yaml.safe_load((Path(tree or Path(logs) / "new" / "tree") / "spec.yaml").read_text()))
    run = json.loads((Path(logs) / "run.json").read_text())
    so, sn = f["sides"]["old"], f["sides"]["new"]
    L = ["# Sign-off cost (`make bench`)", "",
         f"Both methods run as CI runs them (`make all`, then `make test`) side by side on one machine, "
         f"each on {run['cores_each']} cores of its own: before = `{run.get('commits', run['revs'])['old']}`, after = "
         f"`{run.get('commits', {}).get('new', 'HEAD')}`.  CPU seconds (user + system, every process), attributed as report/bench.py says.  "
         f"Regenerate with `make bench` (about twice a CI run's wall time).", "",
         "## Whole run", "",
         "| | before | after | after / before |", "|---|---|---|---|",
         f"| CPU, make all + make test (s) | {so['total']:.0f} | {sn['total']:.0f} | {sn['total'] / so['total']:.2f} |",
         f"| wall on {run['cores_each']} cores (s) | {so['wall']:.0f} | {sn['wall']:.0f} | {sn['wall'] / so['wall']:.2f} |",
         f"| the library's own (no cell named) (s) | {so['library']:.0f} | {sn['library']:.0f} | |", ""]
    L += ["## Per step (CPU s; make steps by module, tests by file)", "",
          "| step | before | after | after / before |", "|---|---|---|---|"]
    keys = sorted(set(so["steps"]) | set(sn["steps"]), key=lambda k: -max(so["steps"].get(k, 0), sn["steps"].get(k, 0)))
    for k in keys:
        o, n = so["steps"].get(k, 0.0), sn["steps"].get(k, 0.0)
        if max(o, n) < 1.0:
            continue
        L.append(f"| {k} | {o:.1f} | {n:.1f} | {n / o:.2f} |" if o else f"| {k} | – | {n:.1f} | new |")
    L += ["", "## Per cell (CPU s over every step and test; devices of the extracted netlist)", "",
          "| cell | devices | before | after | after per device |", "|---|---|---|---|---|"]
    for c, d in f["devices"].items():
        o, n = so["cells"].get(c, 0.0), sn["cells"].get(c, 0.0)
        if max(o, n) < 0.5:
            continue
        L.append(f"| {c} | {d or '–'} | {o:.0f} | {n:.0f} | {n / d:.1f} |" if d else f"| {c} | – | {o:.0f} | {n:.0f} | – |")
    corners = sorted({k.split('|')[1] for k in sn["cell_corner"]})
    L += ["", "## Per cell and corner (CPU s)", "", "| cell | " + " | ".join(f"{k} before / after" for k in corners) + " |",
          "|---|" + "---|" * len(corners)]
    for c in f["devices"]:
        row = [f"{so['cell_corner'].get(f'{c}|{k}', 0):.0f} / {sn['cell_corner'].get(f'{c}|{k}', 0):.0f}" for k in corners]
        if any(r != "0 / 0" for r in row):
            L.append(f"| {c} | " + " | ".join(row) + " |")
    tgt = b["marginal_frac_max"]
    L += ["", "## Marginal cost of one more cell over the whole CI (three corners)", "",
          "| | before | after | after / before | target |", "|---|---|---|---|---|",
          f"| a C-element (mean of {len(f['c2'])}) (s) | {f['old_c2_mean']:.0f} | {f['new_c2_mean']:.0f} | "
          f"{f['new_c2_mean'] / f['old_c2_mean']:.2f} | |",
          f"| a C-element per device (s) | {f['old_c2_per_device']:.1f} | {f['new_c2_per_device']:.1f} | "
          f"{f['c2_ratio']:.2f} | <= {tgt:g} |",
          f"| a combinational cell (mean of {len(f['comb'])}) (s) | {f['old_comb_mean']:.0f} | {f['new_comb_mean']:.0f} | "
          f"{f['new_comb_mean'] / f['old_comb_mean']:.2f} | |", "",
          f"C-element cost after = {f['new_fit'][0]:.0f} s + {f['new_fit'][1]:.1f} s per device (least squares over "
          f"the {len(f['c2'])} C-elements).", ""]
    ci = f["ci"]
    L += ["## The planned library (GAPS.md)", "",
          f"{len(f['planned'])} more cells ({f['n_now']} logic cells now, {f['n_plan']} planned): "
          f"+{f['planned_added_cells']:.0f} s CPU for the cells (C-elements by the fit above, combinational ones "
          f"at the mean), +{f['planned_scaled']:.0f} s for the steps that grow with the cell count "
          f"(spec.yaml bench.scaling), {f['planned_cpu']:.0f} s CPU in all.", ""]
    for n in (2, 8):
        if f[f"planned_wall_{n}_cores_min"] is not None:
            L.append(f"Projected CI wall on {n} cores: {f[f'planned_wall_{n}_cores_min']:.0f} min (the last "
                     f"fresh-clone CI on {n} cores, {ci[f'wall_s_{n}_cores']:.0f} s, scaled by the CPU planned / the "
                     f"CPU after); limit {b['ci_minutes_max']} min (spec.yaml bench.ci_minutes_max).")
            L.append("")
    tree = Path(tree or Path(logs) / "new" / "tree")
    diff = liberty_diff(tree / "build" / "char", tree / "lib" / "liberty", sorted({k.split("|")[1] for k in sn["cell_corner"]} |
                                     set(yaml.safe_load((tree / "spec.yaml").read_text())["corners"])))
    if diff:
        entries = sorted({e for w in diff.values() for e in w})
        L += ["", "## The new characterisation against the committed Liberty (made by the method before)", "",
              "Largest relative difference per entry type and corner (its absolute size, its cell); the "
              "regression gate allows 1 % or 0.5 ps (spec.yaml tolerances.liberty_regression).", "",
              "| entry | " + " | ".join(diff) + " |", "|---|" + "---|" * len(diff)]
        for e in entries:
            cells = [f"{w[e][0] * 100:.3f} % ({w[e][1]:.2g}, {w[e][2]})" if e in w else "–" for w in diff.values()]
            L.append(f"| {e} | " + " | ".join(cells) + " |")
    L += ["", "## The last fresh-clone CI (`HOME=$(mktemp -d) CI=true bash .ci/run`)", "",
          f"- 2 cores (taskset): {ci.get('wall_s_2_cores') or '–'} s; 8 cores: {ci.get('wall_s_8_cores') or '–'} s "
          f"(report/measured.yaml, {ci.get('date', '–')})."]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ the hardness engine
HARD_BEGIN, HARD_END = "<!-- hardness: report/bench.py hardness -->", "<!-- /hardness -->"


def hardness(tree=ROOT):
    """CPU of the hardness engine per cell and corner, from its own results (the ngspice runs'
    CPU each run records): the engine (states + strikes), the independent check, the body
    side run; per C-element and per device; what it adds to the planned library."""
    tree = Path(tree)
    spec = yaml.safe_load((tree / "spec.yaml").read_text())
    h = spec.get("hardening") or {}
    corners = list(h.get("corners") or [])
    qdir, cdir = tree / "build" / "study" / "qcrit", tree / "build" / "study" / "qcrit_check"
    rows, per_cell = [], {}
    for p in sorted(qdir.glob("*__*.json")):
        if p.name.startswith("minima__"):          # each corner's minima (hardness/results.py)
            continue
        cell, corner = p.stem.rsplit("__", 1)
        r = json.loads(p.read_text())
        c = cdir / p.name
        chk = json.loads(c.read_text()).get("cpu_s", 0.0) if c.exists() else 0.0
        eng = r["cpu_s"]["states"] + r["cpu_s"]["strikes"]
        t = r.get("transients") or {}
        per = (t.get("full", 0) + t.get("stopped", 0)) / (len(r["vectors"]) * len(r["pulses"])) if t else None
        rows.append({"cell": cell, "corner": corner, "vectors": len(r["vectors"]), "pulses": len(r["pulses"]),
                     "per_vector": per, "engine_s": eng, "check_s": chk})
        per_cell[cell] = per_cell.get(cell, 0.0) + eng + chk
    side = qdir / "body_side.json"
    side_s = 0.0
    if side.exists():
        sd = json.loads(side.read_text())
        side_s = sum(sd[m]["cpu_s"]["states"] + sd[m]["cpu_s"]["strikes"] for m in ("netlist", "netlist-return"))
    topo = yaml.safe_load((tree / "cells" / "topologies.yaml").read_text())["cells"]
    c2 = [c for c in per_cell if isinstance(topo.get(c), dict) and topo[c].get("statetable")]
    dev = {c: devices(c, tree) for c in c2}
    pts = [(dev[c], per_cell[c]) for c in c2 if dev[c]]
    a, b = fit(pts) if pts else (0.0, 0.0)
    plan = [(n, d) for n, k, d in planned(tree / "GAPS.md") if k == "sequential"]
    add = sum(a + b * d for _, d in plan)
    return {"rows": rows, "per_cell": per_cell, "c2": c2, "devices": dev, "fit": (a, b), "side_s": side_s,
            "planned_c2": len(plan), "planned_add_s": add, "corners": corners}


def hardness_section(tree=ROOT, measured=None):
    f = hardness(tree)
    ci = measured_ci(measured or Path(tree) / "report" / "measured.yaml")
    L = [HARD_BEGIN, "## The hardness engine (`make qcrit qcrit-check qcrit-body qcrit-kit`)", "",
         "CPU seconds of the ngspice runs each result records (hardness/qcrit.py, hardness/qcrit_check.py): the engine "
         "(its operating points and its one strike session per cell and corner: every vector, every pulse of the "
         "corner) and the independent check.  Regenerate with `.venv/bin/python -m report.bench hardness`.", "",
         "| cell | corner | vectors | pulses | transients a vector and pulse | engine (s) | check (s) |",
         "|---|---|---|---|---|---|---|"]
    for r in f["rows"]:
        per = "–" if r["per_vector"] is None else f"{r['per_vector']:.1f}"
        L.append(f"| {r['cell']} | {r['corner']} | {r['vectors']} | {r['pulses']} | {per} | {r['engine_s']:.1f} | "
                 f"{r['check_s']:.1f} |")
    tot = sum(f["per_cell"].values())
    L += ["", f"In all {tot:.0f} s, and {f['side_s']:.0f} s for the body tie's side run.  Per C-element "
          f"(every corner, engine and check): " + ", ".join(f"{c} {f['per_cell'][c]:.0f} s ({f['devices'][c]} devices)"
                                                            for c in f["c2"]) + ".", ""]
    a, b = f["fit"]
    L.append(f"A C-element's hardness costs {a:.0f} s + {b:.1f} s per device (least squares over the "
             f"{len(f['c2'])} C-elements); the {f['planned_c2']} C-elements GAPS.md plans add "
             f"{f['planned_add_s']:.0f} s CPU to the planned library above")
    if ci.get("wall_s_2_cores"):
        L[-1] += (f", about {f['planned_add_s'] / 2 / 60:.0f} min more on 2 cores at full use.")
    else:
        L[-1] += "."
    L.append(HARD_END)
    return "\n".join(L) + "\n"


def write_hardness(path=ROOT / "report" / "BENCH.md", tree=ROOT):
    """Put the hardness section into BENCH.md (replacing the previous one)."""
    path = Path(path)
    text = path.read_text() if path.exists() else ""
    sec = hardness_section(tree)
    if HARD_BEGIN in text and HARD_END in text:
        a, b = text.index(HARD_BEGIN), text.index(HARD_END) + len(HARD_END) + 1
        text = text[:a] + sec + text[b:]
    else:
        text = text.rstrip("\n") + "\n\n" + sec
    path.write_text(text)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default=str(ROOT / "build" / "bench"))
    r.add_argument("--base")
    r.add_argument("--cores", type=int)
    sub.add_parser("hardness")
    t = sub.add_parser("table")
    t.add_argument("--logs", default=str(ROOT / "build" / "bench"))
    t.add_argument("--out", default=str(ROOT / "report" / "BENCH.md"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            print(run(a.out, a.base, a.cores))
        elif a.cmd == "hardness":
            print(write_hardness())
        else:
            # the whole table, the hardness section kept (it is made apart, from the engine's results)
            old = Path(a.out).read_text() if Path(a.out).exists() else ""
            text = render(a.logs, measured=ROOT / "report" / "measured.yaml")
            if HARD_BEGIN in old and HARD_END in old:
                text = text.rstrip("\n") + "\n\n" + old[old.index(HARD_BEGIN):old.index(HARD_END) + len(HARD_END)] + "\n"
            Path(a.out).write_text(text)
            print(a.out)
    except (BenchError, subprocess.CalledProcessError) as e:
        print(f"report.bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
