"""Helpers for the char tests: run an expensive step once per pytest session, even
across pytest-xdist workers (a lock and a pickle next to the workers' temp folders),
keep a failed run's message so the tests that need it FAIL with it (a fixture that
raises shows as a test-fixture error instead), and share the cores among workers."""
import fcntl
import os
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor

from char.common import COMMITTED_LIB, ROOT, CharError, ensure_netlist, jobs, lib_name, library, load_spec

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


class Failed:
    """A run that raised CharError: its message, shown by the tests that use it."""

    def __init__(self, msg):
        self.msg = msg


def need(value):
    """The value, or the test fails with the run's message."""
    if isinstance(value, Failed):
        import pytest
        pytest.fail(value.msg, pytrace=False)
    return value


def once(tmp_path_factory, name, fn):
    """fn(run_dir) computed by the first worker that asks; the others load its result.
    A CharError becomes Failed(message) (pass it through need())."""
    base = tmp_path_factory.getbasetemp()
    shared = base.parent if base.name.startswith("popen-gw") else base
    folder = shared / f"yarcs_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.pkl"
    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return pickle.loads(result.read_bytes())
        try:
            value = fn(folder)
        except CharError as e:
            value = Failed(str(e))
        result.write_bytes(pickle.dumps(value))
        return value


def test_jobs():
    """Parallel ngspice runs of one shared test run ($CHAR_JOBS, else every core): the
    other pytest-xdist workers wait on the run's lock (once) meanwhile, so a share of
    the cores per worker would leave the rest idle."""
    return jobs()


test_jobs.__test__ = False      # not a test


def _refused():
    """The exception pytest.fail raises (a product refused by tests/products.py)."""
    import pytest
    return pytest.fail.Exception


def per_cell(fn, cells, corners, n_jobs=None):
    """{corner: {cell: fn(cell, corner) or Failed(message)}}, the runs side by side; a
    cell whose netlist cannot be made or whose run fails fails its own tests only."""
    todo = [(c, k) for c in cells for k in corners]

    def one(job):
        c, k = job
        try:
            return job, fn(c, k)
        except CharError as e:
            return job, Failed(f"{c} at {k}: {e}")
        except _refused() as e:         # a product refused (fresh_netlist): this cell's tests fail
            return job, Failed(f"{c} at {k}: {e.msg}")

    out = {k: {} for k in corners}
    with ThreadPoolExecutor(max(1, min(n_jobs or test_jobs(), len(todo) or 1))) as ex:
        for (c, k), v in ex.map(one, todo):
            out[k][c] = v
    return out


def netlist(cell, source=None):
    """The cell's netlist for the tests ($CHAR_SOURCE, default the extracted one).  An
    extracted netlist must be newer than every input make lists for it: one a failed
    extraction left behind (older than its GDS) fails the test naming it and its make
    target, never is simulated (fresh_netlist)."""
    source = source or os.environ.get("CHAR_SOURCE", "ext")
    path = ensure_netlist(cell, source)
    if source == "ext":
        fresh_netlist(cell, path)
    return path


def fresh_netlist(cell, path=None):
    """`path` (default build/ext/<cell>.rc.spice) checked against the inputs make lists
    for build/ext/<cell>.rc.spice (tests/products.py: make's own rule database)."""
    tests = str(ROOT / "tests")
    if tests not in sys.path:
        sys.path.insert(0, tests)
    from products import fresh
    name = cell if isinstance(cell, str) else cell.name
    target = f"build/ext/{name}.rc.spice"
    return fresh([path or ROOT / target], target, target)[0]


def logic_cells():
    return [n for n, c in library().items() if c.char_kind]


def damaged(text, old, new, count=1):
    """text with `old` replaced by `new`; fails loudly when `old` is not there, so a
    planted case can never silently test the undamaged file."""
    if old not in text:
        raise AssertionError(f"planted case: {old[:60]!r} not found")
    return text.replace(old, new, count)


def committed_lib(corner, spec=None):
    """Path of the committed Liberty file of `corner`."""
    return COMMITTED_LIB / f"{lib_name(corner, spec or load_spec())}.lib"


def cell_block(text, cell):
    """(start, end) of `cell (<cell>) {` ... its closing brace in Liberty text."""
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start) + len("\n  }")
    return start, end


def resim_results(tmp_path_factory, spec=None):
    """{corner: {cell: char.resim.run result or Failed}} of every logic cell, once per session."""
    from char import resim
    spec = spec or load_spec()
    return once(tmp_path_factory, "resim", lambda folder: per_cell(
        lambda c, k: resim.run(c, netlist(c), k, folder / f"{c}__{k}", spec), logic_cells(), list(spec["corners"])))


def lib_leakage(path):
    """{cell: {when or "-": nW}} of a Liberty file's leakage_power groups."""
    from char import liberty
    out = {}
    for (cell, _, when, entry, _), v in liberty.records(liberty.parse(path)).items():
        if entry == "leakage_power":
            out.setdefault(cell, {})[when] = v
    return out
