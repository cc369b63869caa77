"""A random join/fork network of C2s and inverters, as a block netlist (fixed seed).

    .venv/bin/python block/gen_block.py --out NETLIST.v --top MODULE --seed S --c2 N \
        --inverters M --inputs I --outputs O [--max-fanout F]

Signals start as the block inputs i0..i{I-1}.  Each new C2 (its topology drawn in turn
from every C2 of cells/topologies.yaml: a logic cell with a two-input statetable) joins
two signals: the first one nobody reads yet (the oldest open end), the second another
open end while more than O are open (even odds), else a signal read already (a fork of it); M times a signal read by a C2 is first taken through
an inverter (drive strength drawn from every inverter of the list).  Once N C2s are
placed, open ends are joined by further C2s until O remain; those drive the outputs
y0..y{O-1} through the list's buffers.  No net is read more than F times
(spec.yaml block_sdc max_fanout), and a fork is taken only where the net's pin load
stays within L times its driver's max_capacitance (--max-load-frac; the pin and limit
capacitances the largest over the committed Liberty files' corners; the rest is left
for the routed wire, which STA adds).  Same arguments, same netlist (random.Random(seed)).
"""
import argparse
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def kinds(cells):
    """(C2 cells, inverters, buffers) of the cell list, by their entries' logic."""
    c2 = sorted(n for n, c in cells.items() if c.statetable and len(c.inputs) == 2)
    inv = sorted(n for n, c in cells.items() if c.function == {"Y": "!A"})
    buf = sorted(n for n, c in cells.items() if c.function == {"Y": "A"})
    if not c2 or not inv or not buf:
        sys.exit(f"block/gen_block.py: cells/topologies.yaml needs C2s, inverters and buffers "
                 f"(found {c2}, {inv}, {buf})")
    return c2, inv, buf


def liberty_caps(paths):
    """({cell: largest input pin capacitance pF}, {cell: least output max_capacitance pF})
    over the Liberty files (every corner)."""
    from cells import liberty
    pin_cap, max_cap = {}, {}
    for path in paths:
        for (cell, pin, arc, entry, idx), v in liberty.records(liberty.parse(path)).items():
            if arc != "-" or idx != () or not isinstance(v, float):
                continue
            if entry == "capacitance":
                pin_cap[cell] = max(pin_cap.get(cell, 0.0), v)
            elif entry == "max_capacitance":
                max_cap[cell] = min(max_cap.get(cell, v), v)
    return pin_cap, max_cap


def generate(top, seed, n_c2, n_inv, n_in, n_out, max_fanout, cells, caps=None, load_frac=None):
    """caps: (pin_cap, max_cap) of liberty_caps(); with load_frac, a fork keeps its net's
    pin load within load_frac x its driver's max_capacitance (a block input: the least of
    every cell's)."""
    c2s, invs, bufs = kinds(cells)
    pin = {n: (cells[n].inputs, cells[n].outputs[0]) for n in c2s + invs + bufs}
    rng = random.Random(seed)
    inputs = [f"i{k}" for k in range(n_in)]
    fanout = {s: 0 for s in inputs}
    pin_cap, max_cap = caps or ({}, {})
    if load_frac is not None:
        missing = sorted(n for n in c2s + invs + bufs if n not in pin_cap or n not in max_cap)
        if missing:
            sys.exit(f"block/gen_block.py: no input capacitance or max_capacitance in the Liberty files for {missing}")
    load = {s: 0.0 for s in inputs}
    limit = {s: min(max_cap.values()) if max_cap else 0.0 for s in inputs}
    open_ends = list(inputs)               # signals nobody reads yet, oldest first
    insts, count = [], {"c2": 0, "inv": 0, "net": 0}

    def new_net():
        count["net"] += 1
        return f"n{count['net']}"

    def read(sig, cell=None):
        fanout[sig] += 1
        load[sig] += pin_cap.get(cell, 0.0)
        if sig in open_ends:
            open_ends.remove(sig)
        return sig

    def inverted(sig):
        cell = invs[count["inv"] % len(invs)]
        count["inv"] += 1
        out = new_net()
        a, y = pin[cell]
        insts.append((cell, f"inv{count['inv']}", {a[0]: read(sig, cell), y: out}))
        fanout[out], load[out], limit[out] = 0, 0.0, max_cap.get(cell, 0.0)
        open_ends.append(out)
        return out

    def join(first, second):
        cell = c2s[count["c2"] % len(c2s)]
        count["c2"] += 1
        (a, b), y = pin[cell]
        out = new_net()
        pair = [first, second]
        rng.shuffle(pair)
        insts.append((cell, f"c{count['c2']}", {a: read(pair[0], cell), b: read(pair[1], cell), y: out}))
        fanout[out], load[out], limit[out] = 0, 0.0, max_cap.get(cell, 0.0)
        open_ends.append(out)
        return out

    def pick(exclude):
        """A second input: another open end (a join) while more than O are open and a
        coin says so, else a fork of any signal with fanout left."""
        ends = [s for s in open_ends if s != exclude]
        if len(open_ends) > n_out and rng.random() < 0.5:
            return rng.choice(ends)
        forks = [s for s in fanout if 0 < fanout[s] < max_fanout and s != exclude]
        if load_frac is not None:
            # the next reader: the next C2 or, where an inverter goes in, any inverter
            nxt = max([pin_cap[c2s[count["c2"] % len(c2s)]]] + [pin_cap[i] for i in invs])
            forks = [s for s in forks if load[s] + nxt <= load_frac * limit[s] + 1e-12]
        return rng.choice(forks or ends)

    inv_at = set(rng.sample(range(2 * n_c2), n_inv)) if n_inv <= 2 * n_c2 else set(range(2 * n_c2))
    slot = 0
    while count["c2"] < n_c2:
        first = open_ends[0]
        second = pick(first)
        if slot in inv_at:
            first = inverted(first)
        if slot + 1 in inv_at:
            second = inverted(second)
        slot += 2
        join(first, second)
    while len(open_ends) > n_out:
        join(open_ends[0], open_ends[1])
    outputs = [f"y{k}" for k in range(len(open_ends))]
    for k, sig in enumerate(list(open_ends)):
        cell = bufs[k % len(bufs)]
        a, y = pin[cell]
        insts.append((cell, f"ob{k}", {a[0]: read(sig, cell), y: outputs[k]}))
    wires = sorted((s for s in fanout if s not in inputs), key=lambda s: int(s[1:]))
    lines = [f"// {top}: a random join/fork network of C2s and inverters, written by block/gen_block.py",
             f"// (seed {seed}, {count['c2']} C2s, {count['inv']} inverters, {n_in} inputs, "
             f"{len(outputs)} outputs, fanout <= {max_fanout}).  Do not edit: regenerate.",
             f"module {top} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};"]
    for k in range(0, len(wires), 12):
        lines.append(f"  wire {', '.join(wires[k:k + 12])};")
    for cell, name, conns in insts:
        lines.append(f"  {cell} {name} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--c2", type=int, required=True)
    ap.add_argument("--inverters", type=int, required=True)
    ap.add_argument("--inputs", type=int, required=True)
    ap.add_argument("--outputs", type=int, required=True)
    ap.add_argument("--max-fanout", type=int, default=None)
    ap.add_argument("--max-load-frac", type=float, default=None,
                    help="a fork keeps its net's pin load within this share of its driver's max_capacitance")
    a = ap.parse_args(argv)
    import yaml
    from flow import common
    fan = a.max_fanout or yaml.safe_load((ROOT / "spec.yaml").read_text())["block_sdc"]["max_fanout"]
    if min(a.c2, a.inputs, a.outputs) < 1 or a.inverters < 0 or fan < 2:
        sys.exit(f"block/gen_block.py: counts out of range: {vars(a)}")
    try:
        cells = common.library()
    except common.FlowError as e:
        sys.exit(f"block/gen_block.py: {e}")
    caps = None
    if a.max_load_frac is not None:
        if not 0 < a.max_load_frac <= 1:
            sys.exit(f"block/gen_block.py: --max-load-frac {a.max_load_frac}: must lie in (0, 1]")
        libs = sorted((ROOT / "lib" / "liberty").glob("*.lib"))
        if not libs:
            sys.exit(f"block/gen_block.py: no Liberty file in {ROOT / 'lib' / 'liberty'}")
        caps = liberty_caps(libs)
    text = generate(a.top, a.seed, a.c2, a.inverters, a.inputs, a.outputs, fan, cells, caps, a.max_load_frac)
    pathlib.Path(a.out).write_text(text)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    sys.exit(main())
