"""Shared test set-up: repo root on sys.path, and the CI order the guide asks for:
central cells and the routed block first, then the sequential cells with their arcs,
then the rest."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# file-name stems in run order; anything not listed runs last
ORDER = [
    "test_drc", "test_lvs", "test_extract", "test_block", "test_lef",   # central cells + block
    "test_char", "test_liberty", "test_verilog",                      # sequential cells, arcs
]


def _rank(item):
    name = Path(str(item.fspath)).name
    for i, stem in enumerate(ORDER):
        if name.startswith(stem):
            return i
    return len(ORDER)


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_rank)
