"""Every block's constraints equal spec.yaml: SDC (clock, IO delays, transition,
load, limits, derates) in the SDC each entry of block/blocks.yaml names (block/block.sdc)
and the corner -> Liberty / RC-rule pairs in block/corners.tcl, which the flow's
scripts read for every block.  Every planted off-by-one copy (period 10.1, derate 1.06, a
swapped RC pair, ...) must fail; the files as committed must pass."""
import re
import shlex
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
SPEC = yaml.safe_load((ROOT / "spec.yaml").read_text())
SDC = ROOT / "block/block.sdc"
CORNERS = ROOT / "block/corners.tcl"


def _commands(text):
    """Tcl-ish commands of an SDC file: comments dropped, [..] kept as one word."""
    out = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        line = re.sub(r"\[([^\]]*)\]", lambda m: "[" + m.group(1).replace(" ", "\x00") + "]", line)
        out.append([w.replace("\x00", " ") for w in shlex.split(line)])
    return out


def _opts(words, flags=()):
    """-key value pairs and positional words of one command."""
    opts, pos, i = {}, [], 1
    while i < len(words):
        w = words[i]
        if w.startswith("-") and not re.fullmatch(r"-[\d.]+", w):
            if w in flags:
                opts[w] = True
                i += 1
            else:
                opts[w] = words[i + 1]
                i += 2
        else:
            pos.append(w)
            i += 1
    return opts, pos


def _num_eq(a, b):
    return abs(float(a) - float(b)) < 1e-9


def sdc_mismatches(text, spec=SPEC):
    """List of differences between an SDC text and spec.yaml block_sdc (empty = equal)."""
    s = spec["block_sdc"]
    clk = s["clock"]
    bad, seen = [], {}
    for words in _commands(text):
        cmd = words[0]
        o, pos = _opts(words)
        seen.setdefault(cmd, []).append((o, pos))
        if cmd == "create_clock":
            if o.get("-name") != clk["name"]:
                bad.append(f"clock name {o.get('-name')} != {clk['name']}")
            if not _num_eq(o.get("-period", "nan"), clk["period_ns"]):
                bad.append(f"clock period {o.get('-period')} != {clk['period_ns']}")
            if clk["virtual"] and pos:
                bad.append(f"clock {clk['name']} must be virtual (no source), has {pos}")
        elif cmd in ("set_input_delay", "set_output_delay"):
            key, ports = ("input_delay_ns", "[all_inputs]") if cmd == "set_input_delay" \
                else ("output_delay_ns", "[all_outputs]")
            vals = [p for p in pos if not p.startswith("[")]
            if len(vals) != 1 or not _num_eq(vals[0], s[key]):
                bad.append(f"{cmd} {vals} != {s[key]}")
            if o.get("-clock") != clk["name"]:
                bad.append(f"{cmd} against {o.get('-clock')} not {clk['name']}")
            if ports not in pos:
                bad.append(f"{cmd} not on {ports}")
        elif cmd == "set_input_transition":
            if not _num_eq(pos[0], s["input_transition_ns"]) or "[all_inputs]" not in pos:
                bad.append(f"set_input_transition {pos} != {s['input_transition_ns']} [all_inputs]")
        elif cmd == "set_load":
            if not _num_eq(pos[0], s["output_load_pf"]) or "[all_outputs]" not in pos:
                bad.append(f"set_load {pos} != {s['output_load_pf']} [all_outputs]")
        elif cmd == "set_max_transition":
            if not _num_eq(pos[0], s["max_transition_ns"]):
                bad.append(f"set_max_transition {pos[0]} != {s['max_transition_ns']}")
        elif cmd == "set_max_fanout":
            if not _num_eq(pos[0], s["max_fanout"]):
                bad.append(f"set_max_fanout {pos[0]} != {s['max_fanout']}")
        elif cmd == "set_timing_derate":
            o, pos = _opts(words, flags=("-early", "-late"))
            for side in ("early", "late"):
                if o.get(f"-{side}"):
                    if not _num_eq(pos[0], s["timing_derate"][side]):
                        bad.append(f"derate -{side} {pos[0]} != {s['timing_derate'][side]}")
                    seen.setdefault(f"derate_{side}", []).append(pos[0])
        else:
            bad.append(f"unexpected SDC command {cmd}")
    for cmd in ("create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
                "set_load", "set_max_transition", "set_max_fanout", "derate_early", "derate_late"):
        n = len(seen.get(cmd, []))
        if n != 1:
            bad.append(f"{cmd} given {n} times (want exactly 1)")
    return bad


def parse_corners(text):
    """{corner: {key: value}} from `set yarcs_corners { name {k v ...} ... }`."""
    m = re.search(r"set\s+yarcs_corners\s*\{(.*)\}", text, re.S)
    assert m, "block/corners.tcl: no `set yarcs_corners {...}`"
    body = "\n".join(l.split("#", 1)[0] for l in m.group(1).splitlines())
    out = {}
    for name, kv in re.findall(r"(\S+)\s*\{([^{}]*)\}", body):
        words = kv.split()
        out[name] = dict(zip(words[0::2], words[1::2]))
    return out


def corner_mismatches(text, spec=SPEC):
    bad = []
    got = parse_corners(text)
    if list(got) != list(spec["corners"]):
        bad.append(f"corners {list(got)} != spec {list(spec['corners'])}")
    for name, c in spec["corners"].items():
        g = got.get(name, {})
        if g.get("rc") != c["rc"]:
            bad.append(f"{name}: rc {g.get('rc')} != {c['rc']}")
        if g.get("rc_rules") != c["rc_rules"]:
            bad.append(f"{name}: rc_rules {g.get('rc_rules')} != {c['rc_rules']}")
        if g.get("liberty") != f"lib/liberty/{spec['library']}__{name}.lib":
            bad.append(f"{name}: liberty {g.get('liberty')} is not lib/liberty/{spec['library']}__{name}.lib")
    return bad


def test_block_sdc_equals_spec():
    assert sdc_mismatches(SDC.read_text()) == []


from block import blocks as _blocks  # noqa: E402
BLOCKS = _blocks.load()


@pytest.mark.parametrize("name", list(BLOCKS))
def test_every_block_sdc_equals_spec(name):
    b = BLOCKS[name]
    assert b.sdc.is_file(), f"block/blocks.yaml: {name}: sdc {b.sdc} missing"
    assert sdc_mismatches(b.sdc.read_text()) == [], f"{name}: {b.sdc}"


def test_every_block_script_reads_the_corners_and_its_sdc():
    """pnr, rcx and sta take the block's SDC from its entry and the corners from
    block/corners.tcl (one file for every block)."""
    for script in ("pnr.tcl", "rcx.tcl", "sta.tcl"):
        tcl = (ROOT / "block" / script).read_text()
        assert "source [file join $root block/corners.tcl]" in tcl, script
    for script in ("pnr.tcl", "sta.tcl"):
        assert "read_sdc $::env(BLOCK_SDC)" in (ROOT / "block" / script).read_text(), script
    assert '"BLOCK_SDC": str(need(block.sdc' in (ROOT / "block/run_block.py").read_text()


def test_block_corners_equal_spec():
    assert corner_mismatches(CORNERS.read_text()) == []


def test_rc_rule_files_exist():
    import os
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "nokit: PDK_ROOT unset"
    for name, c in parse_corners(CORNERS.read_text()).items():
        assert (Path(pdk) / c["rc_rules"]).is_file(), f"nokit: {pdk}/{c['rc_rules']} missing ({name})"


# --- planted cases: one value changed each, just past the spec, on each side ---------
SDC_CASES = [
    ("create_clock -name vclk -period 10.0", "create_clock -name vclk -period 10.1", "period"),
    ("create_clock -name vclk -period 10.0", "create_clock -name vclk -period 9.9", "period"),
    ("create_clock -name vclk -period 10.0", "create_clock -name vclk2 -period 10.0", "clock name"),
    ("create_clock -name vclk -period 10.0", "create_clock -name vclk -period 10.0 [get_ports i0]", "virtual"),
    ("set_input_delay 0.0 -clock vclk", "set_input_delay 0.1 -clock vclk", "set_input_delay"),
    ("set_output_delay 0.0 -clock vclk", "set_output_delay -0.1 -clock vclk", "set_output_delay"),
    ("set_input_transition 0.20", "set_input_transition 0.21", "set_input_transition"),
    ("set_input_transition 0.20", "set_input_transition 0.19", "set_input_transition"),
    ("set_load 0.010", "set_load 0.011", "set_load"),
    ("set_max_transition 1.50", "set_max_transition 1.51", "set_max_transition"),
    ("set_max_fanout 8", "set_max_fanout 9", "set_max_fanout"),
    ("set_max_fanout 8", "set_max_fanout 7", "set_max_fanout"),
    ("set_timing_derate -late 1.05", "set_timing_derate -late 1.06", "derate -late"),
    ("set_timing_derate -late 1.05", "set_timing_derate -late 1.04", "derate -late"),
    ("set_timing_derate -early 0.95", "set_timing_derate -early 0.94", "derate -early"),
    ("set_timing_derate -early 0.95", "set_timing_derate -early 0.96", "derate -early"),
    ("set_timing_derate -early 0.95", "set_timing_derate -early 1.05", "derate -early"),   # min for max
    ("set_timing_derate -late 1.05\n", "", "derate_late given 0"),                        # dropped
    ("set_load 0.010 [all_outputs]", "set_load 0.010 [all_outputs]\nset_load 0.010 [all_outputs]", "set_load given 2"),
]


@pytest.mark.parametrize("old,new,what", SDC_CASES)
def test_planted_sdc_case_fails(old, new, what):
    text = SDC.read_text()
    assert old in text, f"block/block.sdc no longer has {old!r}: update the planted case"
    bad = sdc_mismatches(text.replace(old, new, 1))
    assert any(what in b for b in bad), bad


def _swap(text, a, b):
    return text.replace(a, "\x00").replace(b, a).replace("\x00", b)


CORNER_CASES = [
    ("swapped RC pair", lambda t: _swap(t, "rc nom", "rc max"), "rc "),
    ("swapped RC rules", lambda t: _swap(t, "nom.calibre", "max.calibre"), "rc_rules"),
    ("min rules", lambda t: t.replace("max.calibre", "min.calibre"), "rc_rules"),
    ("swapped Liberty", lambda t: _swap(t, "__tt_025C_3v30.lib", "__ss_100C_3v00.lib"), "liberty"),
    ("corner dropped", lambda t: "\n".join(l for l in t.splitlines() if not l.strip().startswith("ss_")), "corners"),
]


@pytest.mark.parametrize("name,damage,what", CORNER_CASES, ids=[c[0] for c in CORNER_CASES])
def test_planted_corner_case_fails(name, damage, what):
    text = CORNERS.read_text()
    damaged = damage(text)
    assert damaged != text, f"planted case {name} changed nothing"
    bad = corner_mismatches(damaged)
    assert any(what in b for b in bad), bad


def test_spec_values_reach_the_scripts():
    """The seed and iteration counts come from spec.yaml through block/run_block.py."""
    src = (ROOT / "block/run_block.py").read_text()
    for key in ("seed", "global_place_initial_iterations", "detailed_route_iterations"):
        assert f'spec["block"]["{key}"]' in src, key
    tcl = (ROOT / "block/pnr.tcl").read_text()
    assert "-droute_end_iter $::env(BLOCK_DRT_ITER)" in tcl
    assert "-or_seed $::env(BLOCK_SEED)" in tcl
