"""The datasheets (make datasheets, report/datasheet.py).

Every cell of the list has its page (a PDF of exactly one page, carrying the sha256 of the
JSON it was drawn from) and its JSON; each number of the JSON equals the Liberty value read
here apart from the datasheet's code (char/liberty.py's parser, this file's own
interpolation and its own reading of the kit's LEF, lib.json and Liberty files), within
spec.yaml tolerances.datasheet.  The gate, check(), is shown to catch planted errors: a
delay x2, rise and fall swapped, one corner's figures under another, a pin capacitance of
the wrong pin, a flipped timing sense, a leakage min put for the mean or the max, the
kit's leakage left in its uW, and a figure just past the tolerance on either side; a
figure just inside passes.
A C-element's and a spec.yaml hardening.references cell's data also hold, per hardening
corner and stable state, the main pulse's minimum critical charge with its node and
criterion, and the drain area per node: checked against the engine's results
(build/study/qcrit, its vectors read here) and build/study/drain_area read apart; planted:
one state's charge doubled, another node or criterion named, a "no flip" put for a figure,
corners swapped, n and p swapped, a node dropped, and the tolerance on either side; a
missing result is named with the make step that writes it.
Bad inputs (a corner's Liberty missing, a Liberty without the cell, a kit cell not in the
kit, the stated point outside a table) get an error naming the file and entry, and what
was built before stays.
"""
import copy
import hashlib
import json
import re
import shutil
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells.library import LibraryError, load  # noqa: E402
from char import liberty  # noqa: E402
from char.common import lib_name, library, load_spec  # noqa: E402
from char.testsupport import damaged  # noqa: E402
from flow.common import KIT_HVL  # noqa: E402
from report import datasheet as D  # noqa: E402
from products import fresh  # noqa: E402

SPEC = load_spec()
TOL = SPEC["tolerances"]["datasheet"]
CORNERS = list(SPEC["corners"])
PT = (SPEC["datasheet"]["slew_ns"], SPEC["datasheet"]["load_pf"])
OUT = ROOT / "build" / "datasheet"
CELLS = library()
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
NW = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3, "1mW": 1e6}       # a leakage unit in nW
HARD = SPEC["hardening"]
# the cells whose hardness the page shows: every C-element, then the references
HARD_CELLS = [n for n, c in CELLS.items() if c.statetable] + [n for n in HARD["references"] if not CELLS[n].statetable]
QCRIT_DIR = ROOT / "build" / "study" / "qcrit"
DRAIN_DIR = ROOT / "build" / "study" / "drain_area"


# ---------------------------------------------------------------- read apart from the datasheet
def interp2(i1, i2, rows, x, y):
    """Bilinear inside the grid: linear along the loads for every slew, then along the slews."""
    return float(np.interp(x, i1, [np.interp(y, i2, r) for r in rows]))


def close(got, want):
    return abs(got - want) <= TOL["abs"] + TOL["rel"] * abs(want)


@lru_cache(maxsize=None)
def our_lib(corner):
    path = ROOT / "lib" / "liberty" / f"{lib_name(corner, SPEC)}.lib"
    return liberty.parse(path), path.read_text()


@lru_cache(maxsize=None)
def kit_lib(path):
    return liberty.parse(path)


def table_at(group):
    i1, i2, rows = liberty.table_values(group)
    return interp2(i1, i2, rows, *PT)


def kit_source(name, corner):
    """('json', per-cell lib.json dict, nW per unit) | ('lib', cell Group, nW per unit) | None."""
    family = re.sub(r"_\d+$", "", name.split("__", 1)[1])
    j = KIT_HVL / "cells" / family / f"{name}__{corner}.lib.json"
    if j.is_file():
        head = json.loads((KIT_HVL / "timing" / f"sky130_fd_sc_hvl__{corner}.lib.json").read_text())
        return "json", json.loads(j.read_text()), NW[head["leakage_power_unit"]]
    p = KIT_HVL / "timing" / f"sky130_fd_sc_hvl__{corner}.lib"
    if p.is_file():
        lib = kit_lib(p)
        found = lib.find("cell", name)
        if found:
            return "lib", found[0], NW[lib.attrs["leakage_power_unit"]]
    return None


def kit_groups(src):
    """(input caps {pin: pF}, output functions, [timing (pin, related, when, sense, {table: value})],
    [power (pin, related, when, {table: value})], leakage nW, {when: nW}) of a kit source."""
    kind, c, scale = src
    caps, funcs, timing, power = {}, {}, [], []
    if kind == "json":
        for key, p in c.items():
            if not key.startswith("pin,"):
                continue
            pin = key[4:]
            if p["direction"] == "input":
                caps[pin] = p["capacitance"]
                continue
            funcs[pin] = p["function"]
            for kindg, out in (("timing", timing), ("internal_power", power)):
                gs = p.get(kindg, [])
                for g in (gs if isinstance(gs, list) else [gs]):
                    vals = {k.split(",")[0]: interp2(v["index_1"], v["index_2"], v["values"], *PT)
                            for k, v in g.items() if isinstance(v, dict)}
                    rec = (pin, g["related_pin"], g.get("when", ""))
                    out.append(rec + ((g["timing_sense"], vals) if kindg == "timing" else (vals,)))
        states = {g["when"]: g["value"] * scale for g in c.get("leakage_power", [])}
        return caps, funcs, timing, power, c["cell_leakage_power"] * scale, states
    for p in c.find("pin"):
        pin = p.args[0]
        if p.attrs["direction"] == "input":
            caps[pin] = float(p.attrs["capacitance"])
            continue
        funcs[pin] = p.attrs["function"]
        for g in p.find("timing"):
            timing.append((pin, g.attrs["related_pin"], g.attrs.get("when", ""), g.attrs["timing_sense"],
                           {t.kind: table_at(t) for t in g.groups}))
        for g in p.find("internal_power"):
            power.append((pin, g.attrs["related_pin"], g.attrs.get("when", ""), {t.kind: table_at(t) for t in g.groups}))
    states = {g.attrs.get("when", ""): float(g.attrs["value"]) * scale for g in c.find("leakage_power")}
    return caps, funcs, timing, power, float(c.attrs["cell_leakage_power"]) * scale, states


@lru_cache(maxsize=None)
def engine_states(name, corner):
    """{state: (result, fC or None, {(node, criterion) at that charge}, kind, label)} of the
    engine's result, from its vectors at the main pulse: below the search < a figure <
    no flip; a state without a sensitive node has result 'no node'."""
    path = QCRIT_DIR / f"{name}__{corner}.json"
    rec = json.loads(fresh([path], str(path.relative_to(ROOT)), "qcrit")[0].read_text())
    pulse = HARD["main_pulse"]
    assert rec["main_pulse"] == pulse
    out = {}
    for key, st in rec["states"].items():
        res = [(v["pulses"][pulse], (v["node"], v["criterion"])) for v in rec["vectors"] if v["state"] == key]
        if not res:
            out[key] = ("no node", None, set(), st["kind"], st["label"])
            continue
        for kind in ("below", "flip", "no flip"):
            hit = [(r, at) for r, at in res if r["result"] == kind]
            if hit:
                break
        q = min(r["qcrit_fc"] for r, _ in hit) if kind == "flip" else None
        out[key] = (kind, q, {at for r, at in hit if r["qcrit_fc"] == q}, st["kind"], st["label"])
    return out


@lru_cache(maxsize=None)
def drain_nets(name):
    """{net: (n um2, p um2, rail)} of every net with diffusion, read from the drain-area record."""
    path = DRAIN_DIR / f"{name}.json"
    rec = json.loads(fresh([path], str(path.relative_to(ROOT)), "drain-area")[0].read_text())
    return {n: (v["n"]["magic"], v["p"]["magic"], v["rail"]) for n, v in rec["nets"].items()
            if v["n"]["magic"] or v["p"]["magic"]}


def kit_size(name):
    family = re.sub(r"_\d+$", "", name.split("__", 1)[1])
    text = (KIT_HVL / "cells" / family / f"{name}.lef").read_text()
    m = re.search(rf"MACRO {name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return float(m.group(1)), float(m.group(2))


# ---------------------------------------------------------------- the gate
def check(d):
    """Every mismatch between a datasheet's JSON and the Liberty / kit files, as text."""
    bad = []

    def cmp(what, got, want):
        if got is None or want is None:
            if not (got is None and want is None):
                bad.append(f"{what}: datasheet {got!r}, file {want!r}")
        elif not isinstance(got, (int, float)) or not close(got, want):
            bad.append(f"{what}: datasheet {got!r}, file {want!r}")

    def same(what, got, want):
        if got != want:
            bad.append(f"{what}: datasheet {got!r}, file {want!r}")

    name = d["cell"]
    cell = CELLS[name]
    same("corners", list(d["corners"]), CORNERS)
    same("point", (d["point"]["slew_ns"], d["point"]["load_pf"]), PT)
    cmp("size w x h vs area", d["size_um"][0] * d["size_um"][1], d["area_um2"])
    for corner in CORNERS:
        c = d["corners"].get(corner) or {}
        lib, text = our_lib(corner)
        cg = lib.find("cell", name)[0]
        same(f"{corner} Liberty file", c.get("liberty"), f"lib/liberty/{lib_name(corner, SPEC)}.lib")
        cmp(f"{corner} area", c.get("area_um2"), float(cg.attrs["area"]))
        cmp(f"area ({corner})", d["area_um2"], float(cg.attrs["area"]))
        if cell.char_kind is None:
            same(f"{corner} figures of a cell without logic", sorted(c), ["area_um2", "liberty"])
            continue
        states = {g.attrs.get("when", "-"): float(g.attrs["value"]) for g in cg.find("leakage_power")}
        lk = c.get("leakage_nw", {})
        cmp(f"{corner} leakage mean", lk.get("mean"), float(cg.attrs["cell_leakage_power"]))
        cmp(f"{corner} leakage min", lk.get("min"), min(states.values()))
        cmp(f"{corner} leakage max", lk.get("max"), max(states.values()))
        same(f"{corner} leakage states", sorted(lk.get("states", {})), sorted(states))
        for w, v in states.items():
            cmp(f"{corner} leakage {w}", lk.get("states", {}).get(w), v)
        if cell.char_kind == "tie":
            m = re.search(rf"cell \({name}\) \{{.*?DC test.*?(sourcing|sinking) (\S+) uA, \w+ = (\S+) V, (\S+) mV from "
                          rf"(\w+) \(limit (\S+) mV\); the limit is reached at (\S+) uA", text, re.S)
            t = c.get("tie_dc", {})
            for k, g in (("current_ua", 2), ("output_v", 3), ("drop_mv", 4), ("limit_mv", 6), ("limit_current_ua", 7)):
                cmp(f"{corner} DC test {k}", t.get(k), float(m.group(g)))
            same(f"{corner} DC test rail", (t.get("load"), t.get("rail")), (m.group(1), m.group(5)))
            continue
        caps = c.get("pin_cap_pf", {})
        same(f"{corner} pins with a capacitance", list(caps), cell.inputs)
        for p in cell.inputs:
            pa = cg.find("pin", p)[0].attrs
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                cmp(f"{corner} {p} {k}", caps.get(p, {}).get(k), float(pa[k]))
        out = cg.find("pin", cell.outputs[0])[0]
        arcs = {a["from"]: a for a in c.get("arcs", [])}
        tgs = {g.attrs["related_pin"]: g for g in out.find("timing")}
        pgs = {g.attrs["related_pin"]: g for g in out.find("internal_power")}
        same(f"{corner} arcs", sorted(arcs), sorted(tgs))
        for rp, g in tgs.items():
            a = arcs.get(rp, {})
            same(f"{corner} {rp} sense", a.get("sense"), g.attrs["timing_sense"])
            want = {t.kind: table_at(t) for t in g.groups + (pgs[rp].groups if rp in pgs else [])}
            for t in TABLES:
                cmp(f"{corner} {rp}->{cell.outputs[0]} {t}", a.get(t), want.get(t))
    # hardness: per hardening corner and state, and the drain areas
    h = d.get("hardness")
    if name not in HARD_CELLS:
        same("hardness of a cell the engine does not measure", h, None)
    elif not isinstance(h, dict):
        bad.append(f"hardness: datasheet {h!r}, the engine measures {name}")
    else:
        pulse = next(p for p in HARD["pulses"] if p["name"] == HARD["main_pulse"])
        same("qcrit pulse", h["pulse"], {k: pulse[k] for k in ("name", "tr_ps", "tf_ps", "upset_ns")})
        same("qcrit corners", list(h["corners"]), HARD["corners"])
        order = {"below": 0, "flip": 1, "no flip": 2, "no node": 3}
        for corner in HARD["corners"]:
            hc = h["corners"].get(corner) or {}
            want = engine_states(name, corner)
            got = {s["state"]: s for s in hc.get("states", [])}
            same(f"{corner} qcrit states", list(got), list(want))
            for key, (res, q, at, kind, label) in want.items():
                s = got.get(key, {})
                where = f"{corner} qcrit {key}"
                same(f"{where} result", s.get("result"), res)
                cmp(f"{where} fC", s.get("qcrit_fc"), q)
                if res in ("flip", "below") and (s.get("node"), s.get("criterion")) not in at:
                    bad.append(f"{where} node, criterion: datasheet {(s.get('node'), s.get('criterion'))}, "
                               f"engine {sorted(at)}")
                same(f"{where} kind, label", (s.get("kind"), s.get("label")), (kind, label))
            # the cell's minimum: the lowest state (below < a figure < no flip)
            lo = min(want.values(), key=lambda w: (order[w[0]], w[1] or 0.0))
            m = hc.get("min") or {}
            same(f"{corner} qcrit minimum result", m.get("result"), lo[0])
            cmp(f"{corner} qcrit minimum fC", m.get("qcrit_fc"), lo[1])
            tied = {(k, *a) for k, w in want.items() if w[:2] == lo[:2] for a in w[2]}
            if lo[0] in ("flip", "below") and (m.get("state"), m.get("node"), m.get("criterion")) not in tied:
                bad.append(f"{corner} qcrit minimum at {(m.get('state'), m.get('node'), m.get('criterion'))}, "
                           f"engine {sorted(tied)}")
        nets = (h.get("drain_area_um2") or {}).get("nets", {})
        want = drain_nets(name)
        same("drain area nodes", sorted(nets), sorted(want))
        for net, (n, p, rail) in want.items():
            v = nets.get(net, {})
            cmp(f"drain area {net} n", v.get("n"), n)
            cmp(f"drain area {net} p", v.get("p"), p)
            same(f"drain area {net} rail", v.get("rail"), rail)
    lg = d["logic"]
    lib0, _ = our_lib(CORNERS[0])
    cg0 = lib0.find("cell", name)[0]
    if cell.char_kind == "seq":
        st = cg0.find("statetable")[0]
        rows = [r.split() for r in st.attrs["table"].split(",")]
        same("statetable", lg["rows"], [r[:-4] + [r[-1]] for r in rows])
    if cell.char_kind == "comb":
        same("function", lg["text"][0], f"{cell.outputs[0]} = {cg0.find('pin', cell.outputs[0])[0].attrs['function']}")
    # the kit's nearest cells
    same("kit cells", [k["cell"] for k in d["kit"]], cell.kit)
    for k in d["kit"]:
        kn = k["cell"]
        w, h = kit_size(kn)
        cmp(f"kit {kn} width", k["size_um"][0], w)
        cmp(f"kit {kn} height", k["size_um"][1], h)
        cmp(f"kit {kn} area", k["area_um2"], w * h)
        same(f"kit {kn} corners", list(k["corners"]), CORNERS)
        for corner in CORNERS:
            kc, src = k["corners"].get(corner), kit_source(kn, corner)
            if src is None or kc is None:
                same(f"kit {kn} {corner} n/a", kc is None, src is None)
                continue
            caps, funcs, timing, power, leak, states = kit_groups(src)
            same(f"kit {kn} {corner} input pins", sorted(kc["pin_cap_pf"]), sorted(caps))
            for p, v in caps.items():
                cmp(f"kit {kn} {corner} {p} capacitance", kc["pin_cap_pf"].get(p), v)
            same(f"kit {kn} {corner} outputs", kc["outputs"], funcs)
            cmp(f"kit {kn} {corner} leakage mean", kc["leakage_nw"]["mean"], leak)
            same(f"kit {kn} {corner} leakage states", sorted(kc["leakage_nw"]["states"]), sorted(states))
            for wh, v in states.items():
                cmp(f"kit {kn} {corner} leakage {wh}", kc["leakage_nw"]["states"].get(wh), v)
            cmp(f"kit {kn} {corner} leakage min", kc["leakage_nw"]["min"], min(states.values()) if states else None)
            cmp(f"kit {kn} {corner} leakage max", kc["leakage_nw"]["max"], max(states.values()) if states else None)
            same(f"kit {kn} {corner} arcs", [(a["to"], a["from"], a["when"]) for a in kc["arcs"]],
                 [t[:3] for t in timing])
            for a, (pin, rp, when, sense, vals) in zip(kc["arcs"], timing):
                arc = f"kit {kn} {corner} {rp}->{pin} {when}"
                same(f"{arc} sense", a["sense"], sense)
                for t in TABLES[:4]:
                    cmp(f"{arc} {t}", a[t], vals.get(t))
                # power: the group of the same `when`, else the only one of the pin pair
                pw = [g for g in power if g[:2] == (pin, rp)]
                exact = [g for g in pw if g[2] == when]
                want = exact[0] if exact else pw[0] if len(pw) == 1 else None
                same(f"{arc} power group", a["power_when"], None if want is None else want[2])
                for t in TABLES[4:]:
                    cmp(f"{arc} {t}", a[t], None if want is None else want[3].get(t))
    return bad


# ---------------------------------------------------------------- the built pages
def built(name):
    p = OUT / f"{name}.json"
    fresh([p], "build/datasheet/.data.done", "datasheets")
    return json.loads(p.read_text())


def pdf_pages(raw):
    """Pages of a PDF: its page objects, and the page tree's count (both must agree)."""
    pages = len(re.findall(rb"/Type\s*/Page\b(?!s)", raw))
    counts = [int(n) for n in re.findall(rb"/Type\s*/Pages\b[^>]*?/Count\s+(\d+)", raw, re.S)]
    counts += [int(n) for n in re.findall(rb"/Count\s+(\d+)[^>]*?/Type\s*/Pages\b", raw, re.S)]
    return pages, counts


def drawn_from(raw):
    m = re.search(rb"sha256 ([0-9a-f]{64})", raw)
    return m.group(1).decode() if m else None


@pytest.mark.parametrize("name", list(CELLS))
def test_every_cell_has_one_page_drawn_from_its_json(name):
    j, pdf = OUT / f"{name}.json", OUT / f"{name}.pdf"
    fresh([j], "build/datasheet/.data.done", "datasheets")
    fresh([pdf], "build/datasheet/.done", "datasheets")
    raw = pdf.read_bytes()
    assert raw.startswith(b"%PDF")
    assert pdf_pages(raw) == (1, [1]), f"{pdf.name}: not exactly one page"
    assert drawn_from(raw) == hashlib.sha256(j.read_bytes()).hexdigest(), f"{pdf.name} was not drawn from {j.name}"


@pytest.mark.parametrize("name", list(CELLS))
def test_every_figure_equals_the_liberty_and_the_kit(name):
    assert check(built(name)) == []


def test_page_gate_counts_pages_and_the_json(tmp_path):
    """The page checks above see a second page and a page drawn from another JSON."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.backends.backend_pdf import PdfPages
    two = tmp_path / "two.pdf"
    with PdfPages(two, metadata={"Subject": "sha256 " + "0" * 64}) as pdf:
        for _ in range(2):
            fig = plt.figure(figsize=(8.27, 11.69))
            pdf.savefig(fig)
            plt.close(fig)
    raw = two.read_bytes()
    assert pdf_pages(raw) == (2, [2])
    name = next(iter(CELLS))
    assert drawn_from(raw) != hashlib.sha256((OUT / f"{name}.json").read_bytes()).hexdigest()


# ---------------------------------------------------------------- planted errors
def seq_cell():
    """The first cell of the list with the most inputs (a C2): arcs differ by pin and edge."""
    return max((n for n, c in CELLS.items() if c.char_kind in ("comb", "seq")), key=lambda n: len(CELLS[n].inputs))


def kit_corner(d):
    k = next(k for k in d["kit"] if k["corners"][CORNERS[0]])
    return k, k["corners"][CORNERS[0]]


def caught(d, word):
    bad = check(d)
    assert bad, "planted error not caught"
    assert any(word in b for b in bad), bad


def test_planted_delay_doubled():
    d = copy.deepcopy(built(seq_cell()))
    d["corners"][CORNERS[0]]["arcs"][0]["cell_rise"] *= 2
    caught(d, "cell_rise")


def test_planted_rise_fall_swapped():
    d = copy.deepcopy(built(seq_cell()))
    a = d["corners"][CORNERS[-1]]["arcs"][-1]
    assert not close(a["cell_rise"], a["cell_fall"])
    a["cell_rise"], a["cell_fall"] = a["cell_fall"], a["cell_rise"]
    caught(d, "cell_fall")
    d = copy.deepcopy(built(seq_cell()))
    a = d["corners"][CORNERS[0]]["arcs"][0]
    a["rise_power"], a["fall_power"] = a["fall_power"], a["rise_power"]
    caught(d, "fall_power")


def test_planted_sense_flipped():
    d = copy.deepcopy(built(seq_cell()))
    a = d["corners"][CORNERS[0]]["arcs"][0]
    a["sense"] = {"positive_unate": "negative_unate"}.get(a["sense"], "positive_unate")
    caught(d, "sense")


def test_planted_corner_under_another():
    d = copy.deepcopy(built(seq_cell()))
    c = d["corners"]
    c[CORNERS[0]], c[CORNERS[1]] = c[CORNERS[1]], c[CORNERS[0]]
    caught(d, CORNERS[1])


def test_planted_pin_cap_of_the_wrong_pin():
    d = copy.deepcopy(built(seq_cell()))
    caps = d["corners"][CORNERS[0]]["pin_cap_pf"]
    p, q = list(caps)[:2]
    assert not close(caps[p]["capacitance"], caps[q]["capacitance"])
    caps[p] = dict(caps[q])
    caught(d, f"{p} capacitance")


@pytest.mark.parametrize("put", ["mean", "max"])
def test_planted_leakage_min_for_mean_or_max(put):
    d = copy.deepcopy(built(seq_cell()))
    lk = d["corners"][CORNERS[0]]["leakage_nw"]
    lk[put] = lk["min"]
    caught(d, f"leakage {put}")


def test_planted_kit_errors():
    d0 = built(seq_cell())
    d = copy.deepcopy(d0)
    kit_corner(d)[1]["arcs"][0]["cell_fall"] *= 2
    caught(d, "cell_fall")
    d = copy.deepcopy(d0)
    kc = kit_corner(d)[1]
    kc["leakage_nw"]["mean"] /= NW["1uW"]            # left in the kit's unit
    caught(d, "leakage mean")
    d = copy.deepcopy(d0)
    k = kit_corner(d)[0]
    k["corners"][CORNERS[-1]], k["corners"][CORNERS[0]] = k["corners"][CORNERS[0]], k["corners"][CORNERS[-1]]
    caught(d, "kit")
    d = copy.deepcopy(d0)
    a = next(a for a in kit_corner(d)[1]["arcs"] if a["power_when"] is not None)
    a["rise_power"], a["fall_power"] = a["fall_power"], a["rise_power"]
    caught(d, "fall_power")


def hard_states(d, corner):
    return d["hardness"]["corners"][corner]["states"]


def test_planted_one_state_qcrit_doubled():
    """One state at one corner doubled, every other figure right: that one is named."""
    d = copy.deepcopy(built(seq_cell()))
    corner = HARD["corners"][-1]
    s = next(s for s in hard_states(d, corner) if s["qcrit_fc"])
    s["qcrit_fc"] *= 2
    bad = check(d)
    assert bad == [f"{corner} qcrit {s['state']} fC: datasheet {s['qcrit_fc']!r}, file {s['qcrit_fc'] / 2!r}"], bad


def test_planted_other_node_or_criterion():
    d0 = built(seq_cell())
    corner = HARD["corners"][0]
    want = engine_states(seq_cell(), corner)
    nodes = {n for s in want.values() for n, _ in s[2]} | set(drain_nets(seq_cell()))
    d = copy.deepcopy(d0)
    s = next(s for s in hard_states(d, corner) if s["result"] == "flip")
    s["node"] = next(n for n in sorted(nodes) if (n, s["criterion"]) not in want[s["state"]][2])
    caught(d, f"{corner} qcrit {s['state']} node, criterion")
    # a hold state named with the criterion that is not at its minimum
    d = copy.deepcopy(d0)
    holds = [s for s in hard_states(d, corner) if s["kind"] == "hold" and s["result"] == "flip"
             and (s["node"], {"transient": "upset", "upset": "transient"}[s["criterion"]]) not in want[s["state"]][2]]
    assert holds, "no hold state whose two criteria differ at its minimum"
    holds[0]["criterion"] = {"transient": "upset", "upset": "transient"}[holds[0]["criterion"]]
    caught(d, f"{corner} qcrit {holds[0]['state']} node, criterion")


def test_planted_no_flip_for_a_figure():
    d = copy.deepcopy(built(seq_cell()))
    corner = HARD["corners"][0]
    s = next(s for s in hard_states(d, corner) if s["result"] == "flip")
    s.update(result="no flip", qcrit_fc=None, node=None, criterion=None)
    caught(d, f"{corner} qcrit {s['state']} result")


def test_planted_qcrit_corners_swapped():
    d = copy.deepcopy(built(seq_cell()))
    c = d["hardness"]["corners"]
    a, b = HARD["corners"][0], HARD["corners"][-1]
    c[a], c[b] = c[b], c[a]
    caught(d, f"{b} qcrit")


def test_planted_drain_area_errors():
    d0 = built(seq_cell())
    d = copy.deepcopy(d0)
    nets = d["hardness"]["drain_area_um2"]["nets"]
    net = next(n for n, v in nets.items() if not close(v["n"], v["p"]))
    nets[net]["n"], nets[net]["p"] = nets[net]["p"], nets[net]["n"]
    caught(d, f"drain area {net} p")
    d = copy.deepcopy(d0)
    del d["hardness"]["drain_area_um2"]["nets"][net]
    caught(d, "drain area nodes")


def test_planted_hardness_on_the_wrong_cells():
    """A measured cell without its hardness, and one the engine does not measure with it."""
    d = copy.deepcopy(built(HARD_CELLS[-1]))
    del d["hardness"]
    caught(d, "hardness")
    other = next(n for n, c in CELLS.items() if n not in HARD_CELLS and c.char_kind == "comb")
    d = copy.deepcopy(built(other))
    d["hardness"] = copy.deepcopy(built(HARD_CELLS[-1])["hardness"])
    caught(d, "hardness of a cell the engine does not measure")


def nudge_paths(d):
    """JSON paths of one figure of each kind: a state's critical charge, a drain area,
    delay, transition, energy, pin cap, leakage, area, tie-free; and the kit's delay,
    energy, pin cap."""
    c0 = CORNERS[0]
    pin = next(iter(d["corners"][c0]["pin_cap_pf"]))
    k = next(i for i, k in enumerate(d["kit"]) if k["corners"][c0])
    kpin = next(iter(d["kit"][k]["corners"][c0]["pin_cap_pf"]))
    arc = ["corners", c0, "arcs", 0]
    karc = ["kit", k, "corners", c0, "arcs", 0]
    hc = ["hardness", "corners", HARD["corners"][-1], "states"]
    st = next(i for i, s in enumerate(d["hardness"]["corners"][HARD["corners"][-1]]["states"]) if s["qcrit_fc"])
    net = next(n for n, v in d["hardness"]["drain_area_um2"]["nets"].items() if v["p"])
    return [hc + [st, "qcrit_fc"], ["hardness", "drain_area_um2", "nets", net, "p"],
            arc + ["cell_rise"], arc + ["fall_transition"], arc + ["fall_power"],
            ["corners", CORNERS[-1], "pin_cap_pf", pin, "capacitance"],
            ["corners", c0, "leakage_nw", "mean"], ["corners", CORNERS[-1], "area_um2"],
            karc + ["cell_rise"], karc + ["rise_power"], ["kit", k, "corners", c0, "pin_cap_pf", kpin]]


def _set(d, path, f):
    for key in path[:-1]:
        d = d[key]
    d[path[-1]] = f(d[path[-1]])


@pytest.mark.parametrize("k,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_tolerance_just_inside_passes_just_past_fails(k, ok):
    d0 = built(seq_cell())
    for path in nudge_paths(d0):
        d = copy.deepcopy(d0)
        _set(d, path, lambda v: v + k * (TOL["abs"] + TOL["rel"] * abs(v)))
        assert (check(d) == []) == ok, (path, check(d))


# ---------------------------------------------------------------- bad inputs
def _cells(*names):
    return {n: CELLS[n] for n in names}


def test_missing_corner_liberty_is_named_and_nothing_is_lost(tmp_path):
    libs = tmp_path / "lib"
    libs.mkdir()
    shutil.copy(ROOT / "lib" / "liberty" / f"{lib_name(CORNERS[0], SPEC)}.lib", libs)
    out = tmp_path / "out"
    out.mkdir()
    (out / "yarcs_keep.json").write_text("{}")
    missing = f"{lib_name(CORNERS[1], SPEC)}.lib"
    with pytest.raises(D.DatasheetError, match=rf"{missing}: the Liberty of corner {CORNERS[1]} .* missing"):
        D.write_data(out, SPEC, libs, cells=_cells(seq_cell()))
    assert (out / "yarcs_keep.json").read_text() == "{}"


@pytest.mark.parametrize("what", ["qcrit", "drain_area", "drain_area_rejected"])
def test_missing_hardness_input_is_named_and_nothing_is_lost(tmp_path, what):
    """A measured cell's engine result or drain-area record missing (or one the check
    rejected): the file and the make step are named, what was built stays."""
    name = seq_cell()
    qdir, ddir = tmp_path / "qcrit", tmp_path / "drain_area"
    shutil.copytree(QCRIT_DIR, qdir)
    shutil.copytree(DRAIN_DIR, ddir)
    corner = HARD["corners"][-1]
    if what == "qcrit":
        (qdir / f"{name}__{corner}.json").unlink()
        error = rf"{name}__{corner}.json: no critical-charge result of {name} at {corner} \(run `make qcrit`"
    elif what == "drain_area":
        (ddir / f"{name}.json").unlink()
        error = rf"{name}.json: drain areas of {name} missing \(make drain-area\)"
    else:
        rec = json.loads((ddir / f"{name}.json").read_text())
        (ddir / f"{name}.json").write_text(json.dumps({**rec, "agree": False}))
        error = rf"{name}.json: not a drain-area record of {name} \(holds {name} \(agree: False\)"
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{name}.json").write_text("{}")
    with pytest.raises(D.DatasheetError, match=error):
        D.write_data(out, SPEC, cells=_cells(name), qcrit_dir=qdir, drain_dir=ddir)
    assert (out / f"{name}.json").read_text() == "{}"


def test_liberty_without_the_cell_is_named(tmp_path):
    libs = tmp_path / "lib"
    libs.mkdir()
    name = seq_cell()
    for c in CORNERS:
        shutil.copy(ROOT / "lib" / "liberty" / f"{lib_name(c, SPEC)}.lib", libs)
    p = libs / f"{lib_name(CORNERS[-1], SPEC)}.lib"
    p.write_text(damaged(p.read_text(), f"cell ({name})", "cell (yarcs_other)"))
    with pytest.raises(D.DatasheetError, match=rf"{p.name}: no cell {name}"):
        D.write_data(tmp_path / "out", SPEC, libs, cells=_cells(name))
    assert not (tmp_path / "out").exists()


def entry_damaged(topo, name, line):
    """The cell list with the `kit:` line of entry `name` replaced by `line`."""
    start = topo.index(f"\n  {name}:\n")
    end = topo.find("\n  yarcs_", start + 1)
    block = topo[start:end if end > 0 else len(topo)]
    old = re.search(r"\n    kit: .*", block).group(0)
    return topo[:start] + damaged(block, old, "\n    " + line) + topo[start + len(block):]


@pytest.mark.parametrize("line,error", [
    ("kit: [sky130_fd_sc_hvl__nokit_1]", r"kit cell sky130_fd_sc_hvl__nokit_1 is not in the kit folder \(.*/cells/nokit/"
                                         r"sky130_fd_sc_hvl__nokit_1.lef missing\)"),
    ("kit: [nokit]", r"kit cell 'nokit': not a sky130_fd_sc_hvl cell name"),
    ("kit: sky130_fd_sc_hvl__inv_1", r"kit must be a list of kit cell names"),
    ("kit: []", r"kit must be a list of kit cell names")])
def test_kit_cell_not_in_the_kit_is_named(tmp_path, line, error):
    name = seq_cell()
    bad = tmp_path / "topologies.yaml"
    bad.write_text(entry_damaged((ROOT / "cells" / "topologies.yaml").read_text(), name, line))
    with pytest.raises(LibraryError, match=rf"topologies.yaml: {name}: {error}"):
        load(bad)


def test_kit_folder_missing_is_named(tmp_path):
    with pytest.raises(LibraryError, match=r"topologies.yaml: yarcs_\w+: kit cell sky130_fd_sc_hvl__\w+ is not in the "
                                           r"kit folder \(.*/nokit/cells/"):
        load(ROOT / "cells" / "topologies.yaml", kit_root=tmp_path / "nokit")


def test_page_of_broken_or_missing_data_is_named(tmp_path):
    name = seq_cell()
    with pytest.raises(D.DatasheetError, match=rf"{name}.json: datasheet data of {name} missing"):
        D.write_pages(tmp_path, cells=[name])
    (tmp_path / f"{name}.json").write_text("{")
    (tmp_path / f"{name}.pdf").write_bytes(b"%PDF built before")
    with pytest.raises(D.DatasheetError, match=rf"{name}.json: not datasheet data"):
        D.write_pages(tmp_path, cells=[name])
    assert (tmp_path / f"{name}.pdf").read_bytes() == b"%PDF built before"
    with pytest.raises(D.DatasheetError, match=rf"nogds/{name}.gds: GDS of {name} missing"):
        D.write_pages(tmp_path, gds_dir=tmp_path / "nogds", cells=[name])


def test_kit_cell_without_a_kit_liberty_is_na():
    """A kit cell the kit has no Liberty of at a corner (the fillers anywhere, every cell at
    a corner the kit was not characterised at) reads as None: n/a on the page."""
    from cells import kit
    fill = next(n for c in CELLS.values() for n in c.kit if "fill" in n)
    assert [kit.liberty(fill, c) for c in CORNERS] == [None] * len(CORNERS)
    k = CELLS[seq_cell()].kit[0]
    assert [kit.liberty(k, c) is None for c in CORNERS] == [kit_source(k, c) is None for c in CORNERS]


@pytest.mark.parametrize("key,value,ok", [
    ("slew_ns", "hi", False), ("slew_ns", "lo", False), ("slew_ns", "max", True), ("slew_ns", "min", True),
    ("load_pf", "hi", False), ("load_pf", "lo", False), ("load_pf", "max", True), ("load_pf", "min", True)])
def test_point_outside_a_table_is_refused(key, value, ok):
    """The stated point must lie inside every table's index: just past either end fails."""
    i1, i2, rows = liberty.arc_table(our_lib(CORNERS[0])[0], seq_cell(), CELLS[seq_cell()].outputs[0],
                                     CELLS[seq_cell()].inputs[0], "cell_rise")
    idx = i1 if key == "slew_ns" else i2
    x = {"hi": max(idx) * 1.001, "lo": min(idx) * 0.999, "max": max(idx), "min": min(idx)}[value]
    pt = (x, PT[1]) if key == "slew_ns" else (PT[0], x)
    if ok:
        assert D.at((i1, i2, rows), pt, "case") == pytest.approx(interp2(i1, i2, rows, *pt), rel=1e-9)
    else:
        with pytest.raises(D.DatasheetError, match=rf"spec.yaml: datasheet.{key} = .* lies outside the index"):
            D.at((i1, i2, rows), pt, "case")


def test_bad_spec_point_is_named():
    spec = copy.deepcopy(SPEC)
    del spec["datasheet"]["load_pf"]
    with pytest.raises(D.DatasheetError, match="spec.yaml: datasheet needs slew_ns and load_pf"):
        D.point(spec)


def test_report_lines_quote_the_json():
    lines = D.report_lines()
    text = "\n".join(lines)
    assert lines[0] == "## Datasheets"
    for name in CELLS:
        d = built(name)
        assert re.search(rf"^\| {name} \| {d['area_um2']:.2f} \|", text, re.M), name
