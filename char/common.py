"""Shared helpers of the characterisation: spec values, kit paths, netlist ports,
ngspice runs (one thread, one run folder) and parsing of the result lines.

Every number of the library (corners, units, index values, limits, tolerances)
comes from spec.yaml; the cell list and functions from cells/topologies.yaml.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec.yaml"
TOPO = ROOT / "cells" / "topologies.yaml"
BENCHES = ROOT / "char" / "benches"
C2 = "yarcs_c2sym_f0"
TAP = "yarcs_tap"
EXTRACTED = ROOT / "build" / "ext" / f"{C2}.rc.spice"
COMMITTED_LIB = ROOT / "lib" / "liberty"


class CharError(RuntimeError):
    """A characterisation step failed; the message names the file and the cause."""


def load_spec(path=SPEC):
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: spec file missing")


def load_topologies(path=TOPO):
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: topology list missing")


def corner(name, spec=None):
    """Corner record from spec.yaml: models, temp_c, vdd."""
    spec = spec or load_spec()
    try:
        c = dict(spec["corners"][name])
    except KeyError:
        raise CharError(f"{SPEC}: corners.{name} not defined")
    c["name"] = name
    return c


def typical_corner(spec=None):
    """Name of the first spec.yaml corner with tt models (the Verilog model's delays)."""
    spec = spec or load_spec()
    for name, c in spec["corners"].items():
        if c.get("models") == "tt":
            return name
    raise CharError(f"{SPEC}: no corner with models: tt")


def lib_name(corner_name, spec=None):
    spec = spec or load_spec()
    return f"{spec['library']}__{corner_name}"


def model_lib():
    """The kit's combined SPICE library (much faster to load than libs.tech/ngspice)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("nokit: PDK_ROOT is not set (need $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)")
    p = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.exists():
        raise CharError(f"nokit: kit model library {p} missing")
    return p


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise CharError(f"tool '{name}' not found on PATH")
    return path


def subckt_ports(netlist, cell=C2):
    """Port names of `.subckt cell ...` in a SPICE netlist (continuation lines joined)."""
    p = Path(netlist)
    if not p.exists():
        raise CharError(f"{p}: netlist missing")
    text = re.sub(r"\n\+", " ", p.read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            if not ports:
                raise CharError(f"{p}: .subckt {cell} has no ports")
            return ports
    raise CharError(f"{p}: no .subckt {cell}")


BENCH_PORTS = {"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"}


def check_ports(netlist, cell=C2):
    """The C2 subckt must have exactly the ports the benches drive (named in the error)."""
    ports = subckt_ports(netlist, cell)
    odd = [p for p in ports if p not in BENCH_PORTS]
    missing = sorted(BENCH_PORTS - set(ports))
    if odd or missing:
        raise CharError(f"{netlist}: .subckt {cell} port(s) {odd} not known to the bench, "
                        f"missing {missing} (expected {sorted(BENCH_PORTS)})")
    return ports


def stage_netlist(netlist, run_dir):
    """Copy of the netlist in the run folder that ngspice reads.  Magic's ext2spice
    marks some parasitic caps with a trailing "**FLOATING", which ngspice takes for a
    parameter: such trailing "**" notes are dropped (nothing else changes)."""
    src = Path(netlist)
    check_ports(src)
    lines = []
    for line in src.read_text().splitlines():
        if not line.lstrip().startswith("*"):
            line = re.sub(r"\s\*\*.*$", "", line)
        lines.append(line)
    dst = Path(run_dir) / "dut.spice"
    dst.write_text(f"* staged copy of {src.resolve()}\n" + "\n".join(lines) + "\n")
    return dst


def instance_line(name, netlist, nets, cell=C2):
    """X line for `cell` with ports connected by name: nets = {port: node}."""
    ports = subckt_ports(netlist, cell)
    missing = [q for q in ports if q not in nets]
    if missing:
        raise CharError(f"{netlist}: .subckt {cell} port(s) {missing} not known to the bench "
                        f"(expected {sorted(nets)})")
    return f"{name} " + " ".join(nets[q] for q in ports) + f" {cell}"


def prepare_run_dir(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # one ngspice thread per run (unset: 2 threads)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    return run_dir


def run_ngspice(deck, run_dir, log_name=None):
    """Run `ngspice -b deck` in run_dir; return stdout.  Raises on a failed run."""
    need_tool("ngspice")
    run_dir = prepare_run_dir(run_dir)
    deck = Path(deck)
    log = run_dir / (log_name or deck.stem + ".log")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log.write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    bad = [l.strip() for l in (r.stdout + r.stderr).splitlines()
           if re.search(r"(^|\s)(error|fatal)\b|failed!|aborted|timestep too small", l, re.I)
           and "no error" not in l.lower()]
    if r.returncode != 0 or bad:
        raise CharError(f"{deck}: ngspice failed (rc={r.returncode}); see {log}: " + "; ".join(bad[:5]))
    return r.stdout


RES_RE = re.compile(r"^RES\s+(\S+)\s+(.*)$")


def parse_res(stdout, deck="deck"):
    """Lines `RES <tag> k=v k=v ...` written by the benches' echo commands.

    Returns {tag: {k: float}}; a value ngspice could not measure (meas failed, the
    echo then prints the literal '$&name' or nothing) raises with the key named."""
    out = {}
    for line in stdout.splitlines():
        m = RES_RE.match(line.strip())
        if not m:
            continue
        tag, rest = m.groups()
        rec = {}
        for kv in rest.split():
            k, _, v = kv.partition("=")
            try:
                rec[k] = float(v)
            except ValueError:
                raise CharError(f"{deck}: measurement {tag}/{k} failed (got {v!r})")
        out[tag] = rec
    if not out:
        raise CharError(f"{deck}: no RES lines in the ngspice output")
    return out


def fill_template(path, values):
    """Replace @KEY@ placeholders; every placeholder must be given (no silent leftovers)."""
    text = Path(path).read_text()
    for k, v in values.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise CharError(f"{path}: placeholders not filled: {left}")
    return text


def ensure_extracted_netlist(path=EXTRACTED):
    """The extracted C2 netlist; built through make (the flow's target) when missing.

    A lock keeps parallel test workers from building it twice at once."""
    path = Path(path)
    if path.exists():
        return path
    import fcntl
    lock = ROOT / "build" / ".char_netlist.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if not path.exists():
            rel = path.relative_to(ROOT)
            env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
            r = subprocess.run(["make", "-C", str(ROOT), str(rel)], capture_output=True, text=True, env=env)
            if r.returncode != 0 or not path.exists():
                raise CharError(f"{path}: extracted netlist missing and `make {rel}` failed "
                                f"(rc={r.returncode}): {r.stderr.strip()[-400:]}")
    return path
