"""pytest plugin of `make bench` (-p yarcs_bench_plugin, this folder on PYTHONPATH): one
JSON line per test to $BENCH_TEST_LOG, with the CPU seconds the worker and every process it
waited for spent in the test; $BENCH_STEP names the test for the tools it starts."""
import json
import os
import resource
import time

import pytest


def _cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    os.environ["BENCH_STEP"] = f"test:{item.nodeid}"
    cpu0, t0 = _cpu(), time.time()
    yield
    log = os.environ.get("BENCH_TEST_LOG")
    if log:
        rec = {"step": f"test:{item.nodeid}", "test": item.nodeid, "cpu": _cpu() - cpu0, "wall": time.time() - t0}
        with open(log, "a") as fh:
            fh.write(json.dumps(rec) + "\n")
