"""Planted copies of the one generator (generators/logic.py) for the tests: a deliberate
bug each, written to a tmp folder with a first line saying so, imported as a module."""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def planted(tmp_path, old, new, why, test):
    """A copy of generators/logic.py with `old` replaced by `new` (each must stand once),
    headed by a line naming the deliberate bug and the test file that plants it."""
    src = (ROOT / "generators" / "logic.py").read_text()
    assert src.count(old) == 1, f"generators/logic.py no longer has {old!r} once: update the planted case"
    path = tmp_path / "logic_planted.py"
    path.write_text(f"# DELIBERATE TEST BUG ({test}): {why}\n" + src.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"logic_planted_{tmp_path.name}", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    return mod
