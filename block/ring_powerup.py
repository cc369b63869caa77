"""The routed ring's netlist (write_verilog -include_pwr_gnd over cells/cdl) in ngspice from
the supply ramp: start low, no initial condition on any node, then start rises.

    .venv/bin/python -m block.ring_powerup [--block ring] [--out build/ring/powerup]

Per corner of spec.yaml one deck, with one instance of the ring per supply ramp of
RAMPS_NS: its VPWR rises from 0 V (the operating point at t = 0 is all nodes at 0 V,
nothing forced) to the corner's vdd in the ramp time; every start stays at 0 V until
HOLD_NS after the slowest ramp's end, then rises in EDGE_NS.  Levels are read with wrdata, one
folder per corner (.spiceinit: one thread):
  hold   every gate output of the netlist at the end of the hold: 0 or 1 when within
         RAIL_FRAC of a rail, else X; and whether any stage output crossed vdd/2 during
         the last half of the hold (it must rest)
  run    after start rises: the crossings of every observed output and stage output in
         RUN_NS, and the mean period of the first output (rising edge to rising edge)
Written to <out>/powerup.json and printed; block/ring_logic.py's terminal state is the
independent reference (tests/test_ring.py compares them).
"""
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from block import blocks, v2spice  # noqa: E402

RAMPS_NS = (10.0, 300.0)    # a fast and a slow supply ramp
HOLD_NS = 60.0               # start held low this long after the ramp
EDGE_NS = 0.2
RUN_NS = 60.0                # the ring runs this long after start rises
STEP_NS = 0.05               # output step; the time step itself at most MAX_STEP_NS
MAX_STEP_NS = 0.5            # (the edges set their own steps by truncation error)
RAIL_FRAC = 0.10
LOAD_PF = 0.010              # on every block output (spec.yaml block_sdc output_load_pf)


def deck(schematic, top, ports, nets, corner, model_lib):
    """One deck per corner: one ring instance per ramp of RAMPS_NS, each with its own
    supply and start (the kit's models load once)."""
    vdd = corner["vdd"]
    outs = [p for p in ports if p.startswith("y")]
    lines = [f"* {top} power-up at {corner['name']}, one instance per supply ramp (block/ring_powerup.py)",
             f".lib {model_lib} {corner['models']}",
             f".include {schematic}",
             f".temp {corner['temp_c']}", "VSS VGND 0 0"]
    probes, t_start = [], max(RAMPS_NS) + HOLD_NS
    t_end = t_start + EDGE_NS + RUN_NS
    for k, ramp in enumerate(RAMPS_NS):
        conn = {p: f"r{k}_{p}" for p in ports}
        conn["VGND"] = "VGND"
        lines += [f"VDD{k} {conn['VPWR']} 0 PWL(0 0 {ramp}n {vdd})",
                  f"VST{k} {conn['start']} 0 PWL(0 0 {t_start}n 0 {t_start + EDGE_NS}n {vdd})",
                  f"XR{k} {' '.join(conn[p] for p in ports)} {top}"]
        lines += [f"C{k}_{p} {conn[p]} 0 {LOAD_PF}p" for p in outs]
        probes += [f"v({conn[p]})" for p in outs] + [f"v(xr{k}.{n})" for n in nets]
    lines += [".control", f"tran {STEP_NS}n {t_end}n 0 {MAX_STEP_NS}n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata levels.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(path):
    import numpy as np
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, k] for k, n in enumerate(names)}


def crossings(t, v, level, t0, t1, rising=None):
    import numpy as np
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m] - level
    idx = np.nonzero(np.sign(vv[:-1]) != np.sign(vv[1:]))[0]
    out = []
    for i in idx:
        up = vv[i + 1] > vv[i]
        if rising is None or up == rising:
            out.append(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))
    return out


def run_corner(block, corner, run_dir, schematic, ports, nets):
    from char.common import model_lib, prepare_run_dir, run_ngspice
    run_dir = prepare_run_dir(run_dir)
    (run_dir / "powerup.cir").write_text(deck(schematic, block.top, ports, nets, corner, model_lib()))
    run_ngspice(run_dir / "powerup.cir", run_dir)
    w = read_levels(run_dir / "levels.txt")
    t = w["time"] * 1e9
    vdd = corner["vdd"]
    outs = [p for p in ports if p.startswith("y")]
    results = []
    t_start = max(RAMPS_NS) + HOLD_NS
    t_end = t_start + EDGE_NS + RUN_NS
    for k, ramp in enumerate(RAMPS_NS):
        i = int(abs(t - (t_start - 1.0)).argmin())

        def wave(n):
            return w[f"v(r{k}_{n})"] if n in outs else w[f"v(xr{k}.{n})"]

        def level(v):
            x = v[i] / vdd
            return 0 if x < RAIL_FRAC else 1 if x > 1 - RAIL_FRAC else "X"
        hold = {n: level(wave(n)) for n in nets}
        moving = [n for n in nets if crossings(t, wave(n), vdd / 2, t_start - HOLD_NS / 2, t_start)]
        run = {n: len(crossings(t, wave(n), vdd / 2, t_start, t_end)) for n in outs + nets}
        rises = crossings(t, wave(outs[0]), vdd / 2, t_start, t_end, rising=True)
        period = (rises[-1] - rises[0]) / (len(rises) - 1) if len(rises) > 2 else None
        results.append({"corner": corner["name"], "ramp_ns": ramp, "start_ns": t_start, "hold": hold,
                        "moving_in_hold": moving, "crossings_run": run, "period_ns": period,
                        "period_of": outs[0]})
    return results


def main(argv=None):
    import yaml
    from char.common import CharError, corner as corner_of
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="ring", help="a block of block/blocks.yaml with a start input")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        block = blocks.get(a.block)
    except blocks.BlockError as e:
        sys.exit(f"block/ring_powerup.py: {e}")
    if not block.start:
        print(f"{block.name}: no start input: no power-up run")
        return 0
    out = pathlib.Path(a.out or block.out / "powerup").resolve()
    pwr = block.product(".pwr.v")
    if not pwr.is_file():
        sys.exit(f"block/ring_powerup.py: {pwr} missing: run `make {block.name}` first")
    try:
        text = v2spice.to_spice(pwr.read_text())
        name, ports, insts = v2spice.parse_verilog(pwr.read_text())
    except v2spice.NetlistError as e:
        sys.exit(f"block/ring_powerup.py: {pwr}: {e}")
    from block import ring_logic
    try:
        gates, _, _, _ = ring_logic.gates_of(block.netlist)
    except ring_logic.RingLogicError as e:
        sys.exit(f"block/ring_powerup.py: {block.name}: {e}")
    nets = [g.out for g in gates if g.out not in ports]
    out.mkdir(parents=True, exist_ok=True)
    schematic = out / "schematic.spice"
    schematic.write_text(text)
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    results = []
    try:
        for cname in spec["corners"]:
            for r in run_corner(block, corner_of(cname, spec), out / cname, schematic, ports, nets):
                results.append(r)
                print(f"{cname} ramp {r['ramp_ns']:g} ns: hold " + " ".join(f"{k}={v}" for k, v in r["hold"].items())
                      + f"; moving in the hold: {r['moving_in_hold'] or 'none'}; after start "
                      + " ".join(f"{k}:{v}" for k, v in r["crossings_run"].items())
                      + f" crossings; period of {r['period_of']} "
                      + (f"{r['period_ns']:.3f} ns" if r["period_ns"] else "none"))
    except CharError as e:
        sys.exit(f"block/ring_powerup.py: {e}")
    (out / "powerup.json").write_text(json.dumps(
        {"block": block.name, "netlist": str(pwr.relative_to(ROOT)), "rail_frac": RAIL_FRAC,
         "hold_ns": HOLD_NS, "run_ns": RUN_NS, "load_pf": LOAD_PF, "runs": results}, indent=1) + "\n")
    print(f"wrote {out / 'powerup.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
