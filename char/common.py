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


ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec.yaml"
TOPO = ROOT / "cells" / "topologies.yaml"
BENCHES = ROOT / "char" / "benches"
EXT_DIR = ROOT / "build" / "ext"
COMMITTED_LIB = ROOT / "lib" / "liberty"
# the bench's supply nets: VPWR and VPB share one source (its current is the cell's
# whole supply energy), VGND and VNB are ground
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SOURCES = ("ext", "cdl")    # netlist source: extracted R+C netlist, or the hand-written CDL


class CharError(RuntimeError):
    """A characterisation step failed; the message names the file and the cause."""


class NgspiceFailed(CharError):
    """ngspice returned an error; .stdout keeps what it printed before (the results
    that came out tell what went wrong better than the solver's complaint)."""

    def __init__(self, msg, stdout=""):
        super().__init__(msg)
        self.stdout = stdout


def jobs():
    """Parallel ngspice runs: $CHAR_JOBS, else the cores this process may use (a taskset
    or a CI container with 2 cores gives 2)."""
    env = os.environ.get("CHAR_JOBS")
    if env:
        try:
            n = int(env)
        except ValueError:
            raise CharError(f"CHAR_JOBS={env!r}: not a whole number") from None
        if n < 1:
            raise CharError(f"CHAR_JOBS={env!r}: must be >= 1")
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def load_spec(path=SPEC):
    from cells.library import read_yaml
    try:
        return read_yaml(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: spec file missing")


def load_topologies(path=TOPO):
    from cells.library import read_yaml
    try:
        return read_yaml(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: topology list missing")


def rel(path):
    """A path relative to the repository when inside it (what reports and Liberty name)."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


_LIBRARY = {}


def each_cell_corner(fn, cells=None, corners=None, n_jobs=None, spec=None):
    """[fn(cell name, corner)] for every logic cell (or `cells`) with a characterisation at
    every corner (or `corners`): the runs side by side, n_jobs (default jobs()) at once,
    results in cell-then-corner order."""
    from concurrent.futures import ThreadPoolExecutor
    spec = spec or load_spec()
    lib_cells = library()
    names = [n for n in (cells or lib_cells) if lib_cells[n].char_kind]
    todo = [(n, c) for n in names for c in (corners or list(spec["corners"]))]
    with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(todo) or 1))) as ex:
        return list(ex.map(lambda job: fn(*job), todo))


def library():
    """{name: Cell} of the cell list (cells.library.load), as a CharError when broken;
    read again whenever the list or a CDL changed (the checks ask for it often)."""
    from cells.library import LibraryError, load
    stamp = tuple((str(p), p.stat().st_mtime_ns) for p in [TOPO, *sorted((ROOT / "cells" / "cdl").glob("*.cdl"))]
                  if p.exists())
    if stamp not in _LIBRARY:
        try:
            _LIBRARY.clear()
            _LIBRARY[stamp] = load()
        except LibraryError as e:
            raise CharError(str(e)) from None
    return dict(_LIBRARY[stamp])


def cell_of(name, cells=None):
    cells = cells if cells is not None else library()
    if name not in cells:
        raise CharError(f"cells/topologies.yaml: no cell {name}")
    return cells[name]


def char_settings(spec=None):
    """spec.yaml characterisation: leak_gmin, leak_resolution_nw, tie_dc."""
    spec = spec or load_spec()
    try:
        return spec["characterisation"]
    except KeyError:
        raise CharError(f"{SPEC}: no characterisation section (leak_gmin, leak_resolution_nw, tie_dc)")


def netlist_of(cell, source="ext"):
    """The netlist a cell is characterised from: build/ext/<cell>.rc.spice (ext, made by
    the extraction) or its hand-written CDL (cdl)."""
    name = cell if isinstance(cell, str) else cell.name
    if source == "ext":
        return EXT_DIR / f"{name}.rc.spice"
    if source == "cdl":
        c = cell_of(name) if isinstance(cell, str) else cell
        return Path(c.cdl)
    raise CharError(f"netlist source {source!r}: one of {', '.join(SOURCES)}")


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


def kit_model_lib():
    """The kit's combined SPICE library (much faster to load than libs.tech/ngspice)."""
    from char.models import ModelError, kit_lib
    try:
        return kit_lib()
    except ModelError as e:
        raise CharError(str(e)) from None


def model_lib():
    """The library every bench loads: the kit's combined library trimmed to the two
    g5v0d10v5 devices (char/models.py, build/models/; loads in 0.35 s instead of 7 s, the
    same figures to the printed digit), made here when missing or stale."""
    from char.models import ModelError, ensure
    try:
        return ensure()
    except ModelError as e:
        raise CharError(str(e)) from None


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise CharError(f"tool '{name}' not found on PATH")
    return path


def subckt_ports(netlist, cell):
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


def bench_nets(cell, rename=None, supply="vpwr", ground=None):
    """{port: bench node} of a cell: each signal pin on the node of its lower-case name
    (or rename[pin]), the supplies as SUPPLY_NETS with VPWR/VPB on `supply` and, where
    `ground` names a node, VGND/VNB on it."""
    nets = {p: (rename or {}).get(p, p.lower()) for p in cell.signal_pins}
    for p, n in SUPPLY_NETS.items():
        nets[p] = supply if n == "vpwr" else (ground or n)
    return nets


def check_ports(netlist, cell):
    """The netlist's subckt must have exactly the cell's pins (cells/topologies.yaml),
    supplies VPWR VGND VPB VNB (the benches' nets); named in the error."""
    name = cell.name
    ports = subckt_ports(netlist, name)
    want = set(cell.signal_pins) | set(SUPPLY_NETS)
    odd = [p for p in ports if p not in want]
    missing = sorted(want - set(ports))
    if odd or missing:
        raise CharError(f"{netlist}: .subckt {name} port(s) {odd} not known to the bench, "
                        f"missing {missing} (expected {sorted(want)})")
    return ports


def stage_netlist(netlist, run_dir, cell):
    """Copy of the netlist in the run folder that ngspice reads.  Magic's ext2spice
    marks some parasitic caps with a trailing "**FLOATING", which ngspice takes for a
    parameter: such trailing "**" notes are dropped (nothing else changes)."""
    src = Path(netlist)
    check_ports(src, cell)
    lines = []
    for line in src.read_text().splitlines():
        if not line.lstrip().startswith("*"):
            line = re.sub(r"\s\*\*.*$", "", line)
        lines.append(line)
    dst = Path(run_dir) / "dut.spice"
    dst.write_text(f"* staged copy of {src.resolve()}\n" + "\n".join(lines) + "\n")
    return dst


def instance_line(name, netlist, nets, cell):
    """X line for `cell` (a name) with ports connected by name: nets = {port: node}."""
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


def run_ngspice(deck, run_dir, log_name=None, runner=None):
    """Run `ngspice -b deck` (or `runner + [deck]`: char/ngrest.py, ngspice's shared
    library) in run_dir; return its output (stdout and stderr in the order written: stdout
    unbuffered through stdbuf, so a solver warning sits before the RES line of its
    analysis).  Raises NgspiceFailed on a failed run."""
    need_tool("ngspice")
    run_dir = prepare_run_dir(run_dir)
    deck = Path(deck)
    log = run_dir / (log_name or deck.stem + ".log")
    cmd = list(runner) + [deck.name] if runner else ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        cmd = ["stdbuf", "-o0"] + cmd
    r = subprocess.run(cmd, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(r.stdout)
    bad = [l.strip() for l in r.stdout.splitlines()
           if re.search(r"(^|\s)(error|fatal)\b|failed!|aborted|timestep too small", l, re.I)
           and "no error" not in l.lower()]
    if r.returncode != 0 or bad:
        raise NgspiceFailed(f"{deck}: ngspice failed (rc={r.returncode}); see {log}: " + "; ".join(bad[:5]),
                            r.stdout)
    return r.stdout


def unconverged(stdout):
    """Tags of the RES lines whose operating point ngspice did not find by Newton, gmin or
    source stepping: it then falls back to a transient "op" (ngspice >= 40), whose end
    point is no DC solution (a node left floating keeps moving; -1000 nW for a 0.012 nW
    state when the fallback is forced)."""
    out, failed = set(), False
    for line in stdout.splitlines():
        if "source stepping failed" in line or "Transient op started" in line:
            failed = True
        m = RES_RE.match(line.strip())
        if m:
            if failed:
                out.add(m.group(1))
            failed = False
    return out


RES_RE = re.compile(r"^RES\s+(\S+)\s+(.*)$")


def parse_res(stdout, deck="deck", only=None):
    """Lines `RES <tag> k=v k=v ...` written by the benches' echo commands.

    Returns {tag: {k: float}}; a value ngspice could not measure (meas failed, the
    echo then prints the literal '$&name' or nothing) raises with the key named.
    only: the tags to read (the rest is ignored, failed or not)."""
    out = {}
    for line in stdout.splitlines():
        m = RES_RE.match(line.strip())
        if not m or (only is not None and m.group(1) not in only):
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
    if not out and only is None:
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


def ensure_netlist(cell, source=None):
    """The netlist of a cell (netlist_of); an extracted one missing is built through make
    (char/char.mk's rule, which runs the flow's extraction).  The source defaults to
    $CHAR_SOURCE, else ext.  A lock keeps parallel test workers from building it twice."""
    source = source or os.environ.get("CHAR_SOURCE", "ext")
    path = netlist_of(cell, source)
    if path.exists() or source != "ext":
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
                name = cell if isinstance(cell, str) else cell.name
                raise CharError(f"{name}: extracted netlist {rel} missing and `make {rel}` failed "
                                f"(rc={r.returncode}): {(r.stdout + r.stderr).strip()[-400:]}")
    return path
