"""Shared test set-up: repo root on sys.path, the CI order of the mission (central
cells, then the routed ring (tests/test_ring.py) and the join tree, then the sequential
cells with their arcs, then the rest, the generated block among them), and `once`, a
per-session cache for expensive products that tests build inside their own body (a broken input then fails the test with its message, never as a
fixture error)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# file-name stems in run order; anything not listed runs last
ORDER = [
    "test_drc", "test_lvs", "test_extract",                           # central cells
    "test_ring", "test_block", "test_lef",                            # the routed ring, the join tree
    "test_char", "test_liberty", "test_verilog",                      # sequential cells, arcs
]

_ONCE = {}


def once(key, build):
    """build() the first time `key` is asked for in this session (this worker), then
    the same result; an exception is raised again to every test that asks."""
    if key not in _ONCE:
        try:
            _ONCE[key] = (True, build())
        except Exception as e:          # remembered, re-raised in each test that needs it
            _ONCE[key] = (False, e)
    ok, val = _ONCE[key]
    if not ok:
        raise val
    return val


def _rank(item):
    name = Path(str(item.fspath)).name
    for i, stem in enumerate(ORDER):
        if name.startswith(stem):
            return i
    return len(ORDER)


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_rank)
