#!/usr/bin/env python3
"""Stand-in for an EDA tool during `make bench` (ngspice, magic, klayout, netgen, ...:
build/bench/bin/<tool> links here).  Runs the real tool (the next one on PATH), and
appends one JSON line to $BENCH_TOOL_LOG: the tool, its folder and arguments (which name
the cell and corner of the run), its own CPU seconds (os.wait4) and the make step or test
it ran in ($BENCH_STEP).  Output and exit code pass through untouched."""
import json
import os
import shutil
import sys
import time


def real_tool(name):
    here = os.path.dirname(os.path.abspath(__file__))
    me = os.path.dirname(os.path.abspath(sys.argv[0]))
    path = os.pathsep.join(p for p in os.environ.get("PATH", "").split(os.pathsep)
                           if p and os.path.abspath(p) not in (me, here))
    found = shutil.which(name, path=path)
    if not found:
        sys.stderr.write(f"bench: tool '{name}' not on PATH\n")
        sys.exit(127)
    return found


def main():
    name = os.path.basename(sys.argv[0])
    exe = real_tool(name)
    t0 = time.time()
    pid = os.fork()
    if pid == 0:
        os.execv(exe, [name] + sys.argv[1:])
    _, status, ru = os.wait4(pid, 0)
    log = os.environ.get("BENCH_TOOL_LOG")
    if log:
        rec = {"tool": name, "cwd": os.getcwd(), "args": sys.argv[1:], "cpu": ru.ru_utime + ru.ru_stime,
               "wall": time.time() - t0, "step": os.environ.get("BENCH_STEP", "")}
        with open(log, "a") as fh:
            fh.write(json.dumps(rec) + "\n")
    return os.waitstatus_to_exitcode(status)


if __name__ == "__main__":
    rc = main()
    sys.exit(rc if rc >= 0 else 128 - rc)
