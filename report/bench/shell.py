#!/usr/bin/env python3
"""make's SHELL during `make bench`: runs one recipe line in bash and appends one JSON line
to $BENCH_MAKE_LOG: the line, its CPU seconds (bash and every process it waited for),
wall seconds, its start (epoch seconds), exit code and a step id, which it hands to its children as $BENCH_STEP so
that each tool run (tool.py) names the make step it ran in."""
import json
import os
import resource
import subprocess
import sys
import time


def main():
    step = f"make:{os.getpid()}"
    env = dict(os.environ, BENCH_STEP=step)
    t0 = time.time()
    rc = subprocess.call(["/bin/bash"] + sys.argv[1:], env=env)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = os.environ.get("BENCH_MAKE_LOG")
    if log:
        rec = {"step": step, "cmd": sys.argv[-1], "cpu": ru.ru_utime + ru.ru_stime, "wall": time.time() - t0, "rc": rc,
               "start": t0}
        with open(log, "a") as fh:
            fh.write(json.dumps(rec) + "\n")
    return rc


if __name__ == "__main__":
    sys.exit(main())
