"""Helpers for the char tests: run an expensive step once per pytest session, even
across pytest-xdist workers (a lock and a pickle next to the workers' temp folders)."""
import fcntl
import pickle
import sys

from char.common import COMMITTED_LIB, ROOT, lib_name

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def once(tmp_path_factory, name, fn):
    """fn(run_dir) computed by the first worker that asks; the others load its result."""
    base = tmp_path_factory.getbasetemp()
    shared = base.parent if base.name.startswith("popen-gw") else base
    folder = shared / f"yarcs_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.pkl"
    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return pickle.loads(result.read_bytes())
        value = fn(folder)
        result.write_bytes(pickle.dumps(value))
        return value


def damaged(text, old, new, count=1):
    """text with `old` replaced by `new`; fails loudly when `old` is not there, so a
    planted case can never silently test the undamaged file."""
    if old not in text:
        raise AssertionError(f"planted case: {old[:60]!r} not found")
    return text.replace(old, new, count)


def committed_lib(corner, spec):
    """Path of the committed Liberty file of `corner`."""
    return COMMITTED_LIB / f"{lib_name(corner, spec)}.lib"
