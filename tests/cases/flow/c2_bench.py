"""A small ngspice bench of an extracted C2 (R+C netlist): the Muller C truth and hold
table, each phase long enough to settle.  Used by the extraction test and by the
keeper-cut damage test (a cut feedback node must fail it)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

from flow import common

PHASE_NS = 20.0
EDGE_NS = 0.2
# (A, B, expected Y): set 0, hold 0 (A=1), set 1, hold 1 (B=1), set 0, hold 0 (B=1), hold 1 (A=1)
SEQUENCE = [(0, 0, 0), (1, 0, 0), (1, 1, 1), (0, 1, 1), (0, 0, 0), (0, 1, 0),
            (1, 1, 1), (1, 0, 1)]


def _pwl(bits, vdd):
    pts, t = [f"0 {bits[0] * vdd}"], 0.0
    for i in range(1, len(bits)):
        t = i * PHASE_NS
        pts.append(f"{t}n {bits[i - 1] * vdd}")
        pts.append(f"{t + EDGE_NS}n {bits[i] * vdd}")
    return "PWL(" + " ".join(pts) + ")"


def run(rc_spice, cell, workdir, corner="tt_025C_3v30"):
    """Simulate; returns [(A, B, expected, measured Y volts)] and the rail fraction limit."""
    spec = common.load_spec()
    c = spec["corners"][corner]
    vdd, frac = c["vdd"], spec["tolerances"]["hold_state_rail_frac"]
    lib = common.kit_file("libs.tech/combined/sky130.lib.spice")
    ngspice = common.tool("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    ports, _ = __import__("flow.lvs", fromlist=["read_subckt"]).read_subckt(rc_spice, cell)
    conn = {"A": "a", "B": "b", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    meas = "\n".join(f"meas tran y{i} find v(y) at={(i + 1) * PHASE_NS - 1}n"
                     for i in range(len(SEQUENCE)))
    echo = "\n".join(f'echo "YARCS_Y {i} $&y{i}"' for i in range(len(SEQUENCE)))
    bench = f"""* yarcs: C2 extracted-netlist truth/hold table
.lib {lib} {c['models']}
.include {Path(rc_spice).resolve()}
.temp {c['temp_c']}
VDD vdd 0 {vdd}
VA a 0 {_pwl([s[0] for s in SEQUENCE], vdd)}
VB b 0 {_pwl([s[1] for s in SEQUENCE], vdd)}
X1 {' '.join(conn[p] for p in ports)} {cell}
CL y 0 10f
.tran 0.02n {len(SEQUENCE) * PHASE_NS}n
.control
run
{meas}
{echo}
quit
.endc
.end
"""
    (workdir / "bench.sp").write_text(bench)
    proc = subprocess.run([ngspice, "-b", "bench.sp"], cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = proc.stdout.decode(errors="replace")
    (workdir / "bench.log").write_text(text)
    ys = {int(m.group(1)): float(m.group(2))
          for m in re.finditer(r"YARCS_Y (\d+) ([-+0-9.eE]+)", text)}
    out = [(a, b, e, ys.get(i)) for i, (a, b, e) in enumerate(SEQUENCE)]
    return out, vdd, frac


def failures(result, vdd, frac):
    """Phases where Y is missing or not within frac*vdd of its expected rail."""
    bad = []
    for i, (a, b, e, y) in enumerate(result):
        if y is None or abs(y - e * vdd) > frac * vdd:
            bad.append(f"phase {i} A={a} B={b}: Y={y} expected {e * vdd:.2f} V")
    return bad
