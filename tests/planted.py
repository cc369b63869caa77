"""Planted copies of a project module for the tests: a deliberate bug each, written to a
tmp folder with a first line saying so, imported as a module of its own."""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def module_copy(tmp_path, source, old, new, why, test):
    """A copy of `source` (a path in the repo, e.g. generators/logic.py) with `old` replaced
    by `new` (each must stand once), headed by a line naming the deliberate bug and the
    test file that plants it."""
    src = (ROOT / source).read_text()
    assert src.count(old) == 1, f"{source} no longer has {old!r} once: update the planted case"
    stem = Path(source).stem
    path = tmp_path / f"{stem}_planted.py"
    path.write_text(f"# DELIBERATE TEST BUG ({test}): {why}\n" + src.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"{stem}_planted_{tmp_path.name}", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    return mod


def planted(tmp_path, old, new, why, test):
    """module_copy of the one generator, generators/logic.py."""
    return module_copy(tmp_path, "generators/logic.py", old, new, why, test)
