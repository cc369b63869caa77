"""Imports run downhill: rules <- cells <- generators, flow, char <- hardness <- study <- block
<- report.  A module of a folder imports modules of its own folder, of a folder on its own
floor, or of a lower one (every import statement read, wherever it stands in the file);
and no chain of imports through two folders or more comes back to where it started (the
circle cells/kit.py -> char/liberty.py -> char/common.py -> cells/library.py -> cells/kit.py
is what this keeps out; two modules of one folder that import each other inside functions,
block/ringsim/sim.py and timing.py, study/kit_pair.py and c2_compare.py, are not judged).  Planted sources: an import uphill and a circle, each named."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FLOORS = {"rules": 0, "cells": 1, "generators": 2, "flow": 2, "char": 2, "hardness": 3, "study": 4, "block": 5,
          "report": 6}


def modules(root=ROOT):
    """{dotted module name: source text} of every module of the floors."""
    out = {}
    for top in FLOORS:
        for p in sorted((root / top).rglob("*.py")):
            name = ".".join(p.relative_to(root).with_suffix("").parts)
            out[name.removesuffix(".__init__")] = p.read_text()
    return out


def imports_of(name, text, known):
    """The project modules a module's source imports (every import statement)."""
    out = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            targets = [node.module] + [f"{node.module}.{a.name}" for a in node.names]
        else:
            continue
        for t in targets:
            while t and t not in known:
                t = t.rpartition(".")[0]
            if t and t != name:
                out.add(t)
    return out


def faults(mods):
    """[text] of every import uphill and every circle of imports."""
    known = set(mods)
    graph = {m: imports_of(m, t, known) for m, t in mods.items()}
    bad = []
    for m, deps in sorted(graph.items()):
        for d in sorted(deps):
            a, b = m.split(".")[0], d.split(".")[0]
            if FLOORS[b] > FLOORS[a]:
                bad.append(f"{m} imports {d}: {a}/ (floor {FLOORS[a]}) imports {b}/ (floor {FLOORS[b]}), uphill")
    # a circle: a module reached again from itself
    state, stack = {}, []

    def visit(m):
        state[m] = 1
        stack.append(m)
        for d in sorted(graph.get(m, ())):
            if state.get(d) == 1:
                ring = stack[stack.index(d):] + [d]
                if len({x.split(".")[0] for x in ring}) > 1:      # a circle through folders
                    bad.append("a circle of imports: " + " -> ".join(ring))
            elif d not in state:
                visit(d)
        stack.pop()
        state[m] = 2
    for m in sorted(graph):
        if m not in state:
            visit(m)
    return bad


def test_imports_run_downhill_without_circles():
    mods = modules()
    assert len(mods) > 50 and "hardness.qcrit" in mods and "cells.liberty" in mods
    bad = faults(mods)
    assert not bad, "\n".join(bad)


def test_cells_reads_liberty_without_char():
    mods = modules()
    known = set(mods)
    for m in ("cells.kit", "cells.library", "cells.liberty"):
        assert not {d for d in imports_of(m, mods[m], known) if d.split(".")[0] in ("char", "flow")}, m


@pytest.mark.parametrize("plant,named", [
    ({"cells.kit": "from char import liberty\n"}, "cells.kit imports char.liberty: cells/ (floor 1) imports char/"),
    ({"char.liberty": "def f():\n    from hardness import qcrit\n"}, "char.liberty imports hardness.qcrit"),
    ({"cells.kit": "import char.common\n"}, "a circle of imports: cells.kit -> char.common -> cells.library -> cells.kit"),
])
def test_planted_import_faults_are_named(plant, named):
    """A deliberate test bug: copies of the sources with an import uphill (at the top or
    inside a function) or a circle; the check names it."""
    mods = modules()
    for m, extra in plant.items():
        mods[m] = extra + mods[m]
    bad = faults(mods)
    assert any(named in b for b in bad), bad


def test_garbled_source_is_refused():
    mods = modules()
    mods["cells.kit"] = "def (:\n"
    with pytest.raises(SyntaxError):
        faults(mods)
