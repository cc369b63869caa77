"""Run an arcs deck through ngspice's shared library, with a longer time step where the
cell rests.

usage (char.common.run_ngspice, in the run folder):  python char/ngrest.py DECK

The deck is an ordinary ngspice deck: `ngspice -b DECK` runs it with the tran's step cap
everywhere.  Before a transient its .control may hold
    * REST <id> <json>     the edges of the transient (a comment: ngspice -b skips it)
    echo "REST <id>"       which transient runs next
and then ngspice's own step control (the cap, the PWL breakpoints, the truncation error)
is kept, except that where the cell rests a step may take what the truncation error allows
(ngspice's proposal after the step before) up to `max` s past the cap:
  - before the first edge (the operating point, nothing moves), and
  - in an edge's window after its input ramp, while at the last two accepted points the
    output is within `ytol` V of its level and moves by less than `slope` V/s, and the
    supply and input currents (`i`) stay below `imax` A,
and only for a step that ends more than `margin` s before the window's end (the next
ramp's breakpoint): the steps into the next edge are ngspice's own again, so it starts
as in a capped run (the step cut at the breakpoint from the capped step).
With the cap everywhere (no REST lines) the results are those of `ngspice -b`.

Output: ngspice's (stdout and stderr in the order written) on stdout, then one line
`ngrest: N steps past the cap`.  Exit status: the deck's `quit N`, else 0; 2 when the
shared library or the deck cannot be loaded.  No project import: it runs as a child.
"""
import bisect
import ctypes as ct
import json
import os
import sys

LIBRARY = "libngspice.so.0"


def rest_until(t, sched, probe):
    """The time before which a step starting at t may end, the cell resting; None when
    it does not rest at t.  probe(name) -> (value at the last accepted point, at the one
    before), or None when fewer than two points are stored."""
    edges = sched["edges"]
    if not edges:
        return None
    if t < edges[0][0]:
        return edges[0][0] - sched["margin"]
    starts = sched.get("_starts") or sched.setdefault("_starts", [e[0] for e in edges])
    k = bisect.bisect_right(starts, t) - 1
    _, ramp_end, end, level = edges[k]
    if t < ramp_end or t >= end:
        return None
    tt, y = probe("time"), probe(sched["y"])
    if tt is None or y is None or tt[0] <= tt[1]:
        return None
    if abs(y[0] - level) > sched["ytol"] or abs(y[0] - y[1]) > sched["slope"] * (tt[0] - tt[1]):
        return None
    for name in sched["i"]:
        i = probe(name)
        if i is None or abs(i[0]) > sched["imax"] or abs(i[1]) > sched["imax"]:
            return None
    return end - sched["margin"]


def rest_step(t, step, proposal, sched, probe):
    """The next step: ngspice's (`step`, capped) unless the cell rests at t and its
    truncation-error `proposal` (capped at sched max) is longer and ends before the rest
    does."""
    if proposal is None:
        return step
    d = min(proposal, sched["max"])
    if d <= step:
        return step
    until = rest_until(t, sched, probe)
    return d if until is not None and t + d < until else step


SCHED_KEYS = ("max", "margin", "ytol", "slope", "imax", "y", "i", "edges")


def schedules(deck_text):
    """{id: schedule} of the deck's `* REST <id> <json>` lines; ValueError naming the
    line when one is not a schedule."""
    out = {}
    for n, line in enumerate(deck_text.splitlines(), 1):
        parts = line.strip().split(None, 3)
        if len(parts) >= 2 and parts[0] == "*" and parts[1] == "REST":
            try:
                sc = json.loads(parts[3]) if len(parts) == 4 else None
            except ValueError:
                sc = None
            if not isinstance(sc, dict) or any(k not in sc for k in SCHED_KEYS) or \
                    any(len(e) != 4 for e in sc["edges"]):
                raise ValueError(f"line {n}: not a REST schedule (* REST <id> {{{', '.join(SCHED_KEYS)}}})")
            out[parts[2]] = sc
    return out


class _VectorInfo(ct.Structure):
    _fields_ = [("v_name", ct.c_char_p), ("v_type", ct.c_int), ("v_flags", ct.c_short),
                ("v_realdata", ct.POINTER(ct.c_double)), ("v_compdata", ct.c_void_p), ("v_length", ct.c_int)]


_SendChar = ct.CFUNCTYPE(ct.c_int, ct.c_char_p, ct.c_int, ct.c_void_p)
_ControlledExit = ct.CFUNCTYPE(ct.c_int, ct.c_int, ct.c_bool, ct.c_bool, ct.c_int, ct.c_void_p)
_GetSyncData = ct.CFUNCTYPE(ct.c_int, ct.c_double, ct.POINTER(ct.c_double), ct.c_double, ct.c_int, ct.c_int,
                            ct.c_int, ct.c_void_p)


def main(argv):
    if len(argv) != 1:
        print("usage: python char/ngrest.py DECK", file=sys.stderr)
        return 2
    deck = argv[0]
    try:
        scheds = schedules(open(deck).read())
        lib = ct.CDLL(LIBRARY)
    except (OSError, ValueError) as e:
        print(f"ngrest: error: {deck}: {e}", flush=True)
        return 2
    lib.ngGet_Vec_Info.restype = ct.POINTER(_VectorInfo)
    lib.ngGet_Vec_Info.argtypes = [ct.c_char_p]
    lib.ngSpice_Command.argtypes = [ct.c_char_p]
    out = sys.stdout
    out.reconfigure(line_buffering=True)      # a crash keeps what ngspice wrote before it
    state = {"sched": None, "proposal": None, "widened": 0}
    names = {}

    def probe(name):
        p = lib.ngGet_Vec_Info(names.setdefault(name, name.encode()))
        if not p:
            return None
        v = p.contents
        n = v.v_length
        return (v.v_realdata[n - 1], v.v_realdata[n - 2]) if n >= 2 else None

    def fail(e):
        # an exception in a callback would be printed and ignored by ctypes: stop instead
        out.write(f"ngrest: error: {type(e).__name__}: {e}\n")
        out.flush()
        os._exit(2)

    @_SendChar
    def send_char(s, ident, user):
        try:
            line = s.decode("latin1")
            if line.startswith(("stdout ", "stderr ")):
                line = line[7:]
            out.write(line + "\n")
            if line.startswith("REST "):
                state["sched"] = scheds[line[5:].strip()]
                state["proposal"] = None
        except Exception as e:
            fail(e)
        return 0

    @_ControlledExit
    def controlled_exit(status, unload, on_quit, ident, user):
        out.flush()
        os._exit(status)

    @_GetSyncData
    def sync(t, pdelta, olddelta, redostep, ident, loc, user):
        try:
            sc = state["sched"]
            if sc is None:
                return 0
            if loc == 1:        # after a step: ngspice's proposal for the next (None: step redone)
                state["proposal"] = None if redostep else pdelta[0]
                return 0
            if redostep:
                return 0
            d = rest_step(t, pdelta[0], state["proposal"], sc, probe)
            if d != pdelta[0]:
                pdelta[0] = d
                state["widened"] += 1
        except Exception as e:
            fail(e)
        return 0

    lib.ngSpice_Init(send_char, None, controlled_exit, None, None, None, None)
    ident = ct.c_int(0)
    lib.ngSpice_Init_Sync(None, None, sync, ct.byref(ident), None)
    lib.ngSpice_Command(b"set num_threads=1")
    rc = lib.ngSpice_Command(f"source {deck}".encode())
    out.write(f"ngrest: {state['widened']} steps past the cap\n")
    out.flush()
    return 2 if rc else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
