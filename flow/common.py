"""Paths, kit/tool look-ups and a logged subprocess runner shared by the flow steps.

Errors name what is missing: a missing kit file says `nokit`, a missing tool names
the tool, so a CI failure points at the machine rather than the layout.
"""
import os
import shutil
import subprocess
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
GDS_DIR = BUILD / "gds"
EXT_DIR = BUILD / "ext"
FLOW_DIR = REPO / "flow"
HV_DECK = REPO / "rules" / "yarcs_hv.drc"
CDL_DIR = REPO / "cells" / "cdl"
SPEC = REPO / "spec.yaml"
# the kit's thick-oxide library, read in place from ../shared/kit beside the clone (cells/kit.py)
from cells.kit import KIT_HVL  # noqa: E402


class FlowError(RuntimeError):
    """Bad input or a failed tool step; the message names the cell, file or rule.
    The command-line entry points print it (never a traceback) and exit 2."""


class NoKit(FlowError):
    """The PDK or a kit file is missing (message starts with 'nokit')."""


class ToolMissing(FlowError):
    pass


class MissingInput(FlowError, FileNotFoundError):
    """A build product the step reads is not there (says how to build it)."""


def jobs():
    """Checker runs side by side: $CHAR_JOBS, else the cores this process may use (the
    same knob as char/common.py jobs())."""
    env = os.environ.get("CHAR_JOBS")
    if env:
        try:
            n = int(env)
        except ValueError:
            raise FlowError(f"CHAR_JOBS={env!r}: not a whole number") from None
        if n < 1:
            raise FlowError(f"CHAR_JOBS={env!r}: must be >= 1")
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set (expected e.g. /opt/pdk with sky130A inside)")
    p = Path(root) / os.environ.get("PDK", "sky130A")
    if not p.is_dir():
        raise NoKit(f"nokit: {p} does not exist (PDK_ROOT={root})")
    return p


def kit_file(rel):
    """A file under $PDK_ROOT/sky130A, or a 'nokit' error naming it."""
    p = pdk_root() / rel
    if not p.exists():
        raise NoKit(f"nokit: kit file {p} is missing")
    return p


def kit_drc_deck():
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def magicrc():
    return kit_file("libs.tech/magic/sky130A.magicrc")


def netgen_setup():
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def tool(name):
    p = shutil.which(name)
    if not p:
        raise ToolMissing(f"tool '{name}' not found on PATH (needed by flow/)")
    return p


def load_spec():
    from cells.library import read_yaml
    return read_yaml(Path(SPEC).read_text())


def cell_gds(cell, gds_dir=None):
    p = Path(gds_dir or GDS_DIR) / f"{cell}.gds"
    if not p.exists():
        raise MissingInput(
            f"{p} missing: build it with `.venv/bin/python -m generators.build_cells` (make cells)")
    return p


def library(kinds=None):
    """{name: cells.library.Cell} of cells/topologies.yaml, optionally only `kinds`
    (logic | tap | fill); a broken list is a FlowError naming the file and the entry."""
    from cells.library import LibraryError, load
    try:
        cells = load()
    except LibraryError as e:
        raise FlowError(str(e)) from None
    return {n: c for n, c in cells.items() if kinds is None or c.kind in kinds}


def the_tap(cells=None):
    """The tap cell of the list (the one cell of kind tap)."""
    cells = cells if cells is not None else library()
    taps = sorted(n for n, c in cells.items() if c.kind == "tap")
    if len(taps) != 1:
        raise FlowError(f"cells/topologies.yaml: need exactly one cell of kind tap, found {taps}")
    return taps[0]


def write_gds(layout, path):
    """Write a GDS without timestamps (same source, same bytes), whole or nothing."""
    import klayout.db as db
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    layout.write(str(tmp), save)
    tmp.replace(path)
    return path


def cli(prog, main, argv=None):
    """Run main(argv); a FlowError (or a cell-list error) is printed as one line naming
    what is wrong and exits 2, never as a traceback."""
    from cells.library import LibraryError
    try:
        return main(argv)
    except (FlowError, LibraryError) as e:
        import sys
        print(f"{prog}: {e}", file=sys.stderr)
        return 2


def run(cmd, cwd, log_name, timeout=None, env=None):
    """Run cmd in cwd, stdout+stderr to cwd/log_name; returns (rc, text, seconds)."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    full_env = dict(os.environ)
    if env:
        full_env.update(env)
    proc = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                          timeout=timeout, env=full_env)
    text = proc.stdout.decode(errors="replace")
    (cwd / log_name).write_text(text)
    return proc.returncode, text, time.monotonic() - t0
