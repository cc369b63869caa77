"""make's products, read by the tests instead of built again: which inputs make lists for
a target (every prerequisite, followed down to the sources, read from make's own rule
database), and a check that a product is newer than each of them.  A product missing or
older than an input fails the test with a message naming the product and the `make`
target, never is read silently."""
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@lru_cache(maxsize=None)
def _database(root=str(ROOT)):
    """({target: [prerequisites]}, [(pattern target, [prerequisites])]) of make's rules
    (`make -pq`: the database, no recipe run); order-only prerequisites left out."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    proc = subprocess.run(["make", "-pqr", "--no-print-directory", "-f", "Makefile", "build/.venv.mk"],
                          cwd=root, capture_output=True, text=True, env=env)
    if "# Files" not in proc.stdout:
        raise AssertionError(f"make -pq in {root} printed no rule database:\n{proc.stderr[-2000:]}")
    rules, patterns = {}, []
    rule = re.compile(r"^([^\s#:=%][^:=]*|[^\s#:=]*%[^:=]*):(?![:=])\s*(.*)$")
    for line in proc.stdout.splitlines():
        m = rule.match(line)
        if not m or line.startswith(("\t", "#")):
            continue
        target, prereqs = m.group(1).strip(), m.group(2).split("|")[0].split()
        if "%" in target:
            patterns.append((target, prereqs))
        else:
            rules.setdefault(target, []).extend(p for p in prereqs if p not in rules.get(target, []))
    return rules, patterns


def make_inputs(target, root=ROOT):
    """Every file make lists for `target` (a path relative to the repo), prerequisites of
    prerequisites included, as absolute paths of the files that exist."""
    rules, patterns = _database(str(root))
    seen, todo = set(), [target]
    while todo:
        t = todo.pop()
        pre = list(rules.get(t, []))
        for pat, pp in patterns:
            head, _, tail = pat.partition("%")
            if t.startswith(head) and t.endswith(tail) and len(t) >= len(head) + len(tail):
                stem = t[len(head):len(t) - len(tail)]
                pre += [p.replace("%", stem) for p in pp]
        for p in pre:
            if p not in seen:
                seen.add(p)
                todo.append(p)
    return sorted(Path(root) / p for p in seen if (Path(root) / p).is_file())


def require_fresh(products, inputs, goal):
    """Each product must exist and be newer than (or as new as) every input; otherwise the
    test fails naming the product, the newer input and `make <goal>`."""
    inputs = [Path(i) for i in inputs]
    newest = max(inputs, key=lambda p: p.stat().st_mtime_ns, default=None)
    for p in map(Path, products):
        if not p.is_file():
            pytest.fail(f"{p}: missing; run `make {goal}`", pytrace=False)
        if newest is not None and p.stat().st_mtime_ns < newest.stat().st_mtime_ns:
            pytest.fail(f"{p}: older than its input {newest}; run `make {goal}`", pytrace=False)
    return list(map(Path, products))


def fresh(products, target, goal, root=ROOT):
    """require_fresh against every input make lists for `target`."""
    return require_fresh(products, make_inputs(target, root), goal)
