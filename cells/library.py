"""The cell list: cells/topologies.yaml and each entry's hand-written CDL, read and checked.

Every stage (generator, DRC contexts, LVS, extraction, characterisation, views, report)
reads the cells through load(); nothing else parses topologies.yaml or the CDL devices.
A broken input raises LibraryError naming the file, the entry and what is wrong.

  .venv/bin/python -m cells.library          (prints the cells and their devices)
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
TOPO = ROOT / "cells" / "topologies.yaml"
SPEC = ROOT / "spec.yaml"
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
KINDS = ("logic", "tap", "fill")
CHAR_KEYS = ("function", "statetable", "tie")
MIN_FINGER_W = 0.42        # the g5v0d10v5 models' smallest W bin (../shared/notes/toolchain.md)
RAILS = {"nfet": "VGND", "pfet": "VPWR"}
BULK = {"nfet": "VNB", "pfet": "VPB"}
# the order of a cell's ports in every view (CDL .SUBCKT line, LEF, Verilog module,
# Liberty): the entry's pins by kind in this order, each kind as the entry lists it
PIN_KINDS = ("input", "output", "power", "bulk")


class LibraryError(ValueError):
    """Bad topology entry or CDL; the message names the file and the entry."""


@dataclass(frozen=True)
class Device:
    name: str          # CDL instance name without the leading X (MN0, MPA1, ...)
    type: str          # nfet | pfet
    d: str
    g: str
    s: str
    b: str
    w: float           # total W (um)
    l: float
    nf: int = 1        # fingers (topology entry `fingers`)
    strips: int = 1    # stacked diffusion strips its fingers lie in (topology entry `split`)

    @property
    def wf(self):
        """Finger width W_F = W / N_F (um, on the 5 nm grid)."""
        return round(self.w / self.nf, 4)

    @property
    def columns(self):
        """Gate columns the device takes: N_F / strips (each crosses every strip)."""
        return self.nf // self.strips


def canonical_ports(pins):
    """The views' port order of an entry's `pins`: input, output, power, bulk."""
    return [p for k in PIN_KINDS for p in (pins or {}).get(k, [])]


def port_order_fault(ports, order):
    """What is wrong with the port list `ports` against `order` (None when equal): ports
    missing or extra, two ports swapped, or each port out of place with both positions."""
    ports, order = list(ports), list(order)
    if ports == order:
        return None
    missing = [p for p in order if p not in ports]
    extra = [p for p in ports if p not in order]
    twice = sorted({p for p in ports if ports.count(p) > 1})
    if missing or extra or twice:
        return "; ".join([f"missing {', '.join(missing)}"] * bool(missing) + [f"extra {', '.join(extra)}"] * bool(extra)
                         + [f"{', '.join(twice)} listed twice"] * bool(twice))
    off = [i for i, (a, b) in enumerate(zip(ports, order)) if a != b]
    if len(off) == 2:
        return f"{ports[off[1]]} and {ports[off[0]]} swapped"
    return "out of place: " + ", ".join(f"{ports[i]} at position {i + 1} (the views' {order.index(ports[i]) + 1})"
                                        for i in off)


def port_order_error(cell, ports, order):
    """The message of a .SUBCKT line whose port order is not the views' (None when it is):
    a netlist instantiating the cell by position would wire the ports it names crosswise."""
    fault = port_order_fault(ports, order)
    if fault is None:
        return None
    return (f"{cell}: .SUBCKT port order {' '.join(ports)} differs from the views' order {' '.join(order)} "
            f"(the entry's pins by kind: {', '.join(PIN_KINDS)}, as the LEF and the Verilog module list them): {fault}")


@dataclass
class Cell:
    name: str
    kind: str
    cdl: Path
    pins: dict
    ports: list = field(default_factory=list)       # CDL .SUBCKT port order (= port_order, checked)
    devices: list = field(default_factory=list)
    function: dict = None
    statetable: dict = None
    tie: dict = None
    sites: int = None
    order: list = None
    entry: dict = field(default_factory=dict)
    keeper: list = field(default_factory=list)      # devices of a weak feedback (topology `keeper`)
    kit: list = field(default_factory=list)     # the kit's nearest cells (full names), [] for none
    storage: list = field(default_factory=list)     # nets it stores state on beyond spec's (topology `storage`)

    @property
    def char_kind(self):
        """What characterisation runs: comb | seq | tie | None (no logic)."""
        return ("comb" if self.function else "seq" if self.statetable else
                "tie" if self.tie else None)

    @property
    def inputs(self):
        return list(self.pins.get("input", []))

    @property
    def outputs(self):
        return list(self.pins.get("output", []))

    @property
    def signal_pins(self):
        return self.inputs + self.outputs

    @property
    def port_order(self):
        """The order every view lists the ports in (canonical_ports of the entry's pins)."""
        return canonical_ports(self.pins)

    def nets(self):
        out = set()
        for d in self.devices:
            out |= {d.d, d.g, d.s}
        return out

    @property
    def circuit(self):
        """The devices as the CDL gives them, fingers aside: cells of one circuit are
        foldings of one another (folding keeps every device's total W)."""
        return tuple(sorted((d.name, d.type, d.d, d.g, d.s, d.b, d.w, d.l) for d in self.devices))

    @property
    def folding(self):
        """The folding label from the fingers (the keeper, which cannot fold, aside): F0 none
        folded; F<N> every device in N fingers; F<N>N / F<N>P only the n / p devices; None
        for any other mix."""
        devs = [d for d in self.devices if d.name not in self.keeper]
        nfs = {d.nf for d in devs if d.nf > 1}
        if not nfs:
            return "F0"
        if len(nfs) > 1:
            return None
        n = nfs.pop()
        folded = {d.type for d in devs if d.nf == n}
        flat = {d.type for d in devs if d.nf == 1}
        strips = {d.strips for d in devs if d.nf == n}
        if len(strips) > 1:
            return None
        split = "S" if strips.pop() > 1 else ""
        if not flat:
            return f"F{n}{split}"
        if folded == {"nfet"} and flat == {"pfet"}:
            return f"F{n}{split}N"
        if folded == {"pfet"} and flat == {"nfet"}:
            return f"F{n}{split}P"
        return None


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def read_cdl(path, cell):
    """(ports, [Device]) of `.SUBCKT cell` in a hand-written CDL (continuation lines joined)."""
    path = Path(path)
    where = f"{_rel(path)}: {cell}"
    try:
        text = path.read_text()
    except OSError:
        raise LibraryError(f"{where}: CDL file missing")
    text = re.sub(r"\n\+", " ", text)
    ports, devs, inside = None, [], False
    for n, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            if len(tok) > 1 and tok[1] == cell:
                ports, inside = tok[2:], True
            continue
        if tok[0].upper() == ".ENDS":
            if inside:
                break
            continue
        if not inside:
            continue
        if tok[0][0] not in "Xx":
            raise LibraryError(f"{where}: line {n}: only X (subcircuit) devices are used, got {tok[0]!r}")
        pos = [t for t in tok[1:] if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
        if len(pos) != 5:
            raise LibraryError(f"{where}: line {n}: device {tok[0]} needs d g s b model, got {pos}")
        d, g, s, b, model = pos
        if model not in MODELS:
            raise LibraryError(f"{where}: line {n}: device {tok[0]} model {model!r} is not one of {sorted(MODELS)}")
        try:
            w, l = float(par["w"]), float(par["l"])
        except (KeyError, ValueError):
            raise LibraryError(f"{where}: line {n}: device {tok[0]} needs numeric w= and l=")
        devs.append(Device(tok[0][1:], MODELS[model], d, g, s, b, w, l))
    if ports is None:
        raise LibraryError(f"{where}: no .SUBCKT {cell} in the CDL")
    names = [d.name for d in devs]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LibraryError(f"{where}: device names {dup} used twice")
    return ports, devs


def _rules():
    from rules.sky130_hv import v
    return v


def _check_logic(cell, where, row_w):
    v = _rules()
    ports = set(cell.ports)
    declared = canonical_ports(cell.pins)
    if sorted(declared) != sorted(ports):
        raise LibraryError(f"{where}: pins {sorted(declared)} differ from the CDL ports {sorted(ports)}")
    if not cell.devices:
        raise LibraryError(f"{where}: a logic cell needs devices in its CDL")
    nets = cell.nets()
    for p in cell.signal_pins:
        if p not in nets:
            raise LibraryError(f"{where}: pin {p} is on no device (unknown net)")
    for dev in cell.devices:
        if dev.b != BULK[dev.type]:
            raise LibraryError(f"{where}: device {dev.name} bulk {dev.b}, expected {BULK[dev.type]}")
        for net in (dev.d, dev.g, dev.s):
            if net in ("VPB", "VNB") or (net in ports and net not in declared):
                raise LibraryError(f"{where}: device {dev.name} uses net {net} (unknown net)")
        if dev.l < v("hvpoly.13") - 1e-9:
            raise LibraryError(f"{where}: device {dev.name} L {dev.l} below {v('hvpoly.13')} (rule hvpoly.13)")
        if dev.wf < MIN_FINGER_W - 1e-9:
            raise LibraryError(f"{where}: device {dev.name} finger W {dev.w}/{dev.nf} = {dev.wf} um is below the "
                               f"models' smallest bin {MIN_FINGER_W} um")
        if abs(round(dev.wf / 0.005) * 0.005 - dev.wf) > 1e-6:
            raise LibraryError(f"{where}: device {dev.name} finger W {dev.w}/{dev.nf} = {dev.wf} um is off the "
                               f"0.005 um grid (rule x.1b)")
        band = row_w["n" if dev.type == "nfet" else "p"]
        if dev.wf > band + 1e-9:
            raise LibraryError(f"{where}: device {dev.name} finger W {dev.wf} um breaks the row: the "
                               f"{dev.type} band is {band} um (cells/topologies.yaml row_w); add fingers")
    # every device needs a path through channels to its rail (else it floats)
    for typ, rail in RAILS.items():
        reach, grow = {rail}, True
        devs = [d for d in cell.devices if d.type == typ]
        while grow:
            grow = False
            for d in devs:
                if (d.d in reach) != (d.s in reach):
                    reach |= {d.d, d.s}
                    grow = True
        for d in devs:
            if d.d not in reach:
                raise LibraryError(f"{where}: device {d.name} has no path to {rail}")
    keys = [k for k in CHAR_KEYS if cell.entry.get(k)]
    if len(keys) != 1:
        raise LibraryError(f"{where}: give exactly one of {', '.join(CHAR_KEYS)} (found {keys or 'none'})")


def _split(e, fingers, devs, where):
    """The entry's `split` (diffusion splitting): {device: S}, the device's N_F fingers laid
    in S diffusion strips stacked one above the other, N_F / S gate columns each crossing
    every strip.  S divides the device's fingers; a device not named has one strip."""
    split = e.get("split")
    if split is None:
        return {}
    if not isinstance(split, dict) or not split:
        raise LibraryError(f"{where}: split must map device names to strips, got {split!r}")
    unknown = sorted(set(split) - {d.name for d in devs})
    if unknown:
        raise LibraryError(f"{where}: split names devices {unknown} not in {e['cdl']}")
    for k, s in split.items():
        nf = fingers.get(k, 1)
        if not isinstance(s, int) or isinstance(s, bool) or s < 2 or nf % s:
            raise LibraryError(f"{where}: split of {k} must be a whole number >= 2 dividing its {nf} "
                               f"fingers, got {s!r}")
    return dict(split)


def _keeper(e, devs, where):
    """The entry's `keeper` (devices of a weak feedback that the stacks overpower: the
    keeper margin bench, char/keeper.py): a list of CDL device names, each once."""
    keeper = e.get("keeper")
    if keeper is None:
        return []
    if not isinstance(keeper, list) or not keeper or not all(isinstance(k, str) for k in keeper):
        raise LibraryError(f"{where}: keeper must be a list of device names, got {keeper!r}")
    unknown = [k for k in keeper if k not in {d.name for d in devs}]
    if unknown:
        raise LibraryError(f"{where}: keeper names devices {unknown} not in {e['cdl']}")
    if len(set(keeper)) != len(keeper):
        raise LibraryError(f"{where}: keeper names a device twice: {keeper}")
    return list(keeper)


def _storage(e, cell, where):
    """The entry's `storage`: nets, beyond spec.yaml placement.storage_nets, that the cell
    stores state on (the generator keeps their drain area least): a list of CDL nets, each
    once, none a rail."""
    nets = e.get("storage")
    if nets is None:
        return []
    if not isinstance(nets, list) or not nets or not all(isinstance(n, str) for n in nets):
        raise LibraryError(f"{where}: storage must be a list of net names, got {nets!r}")
    unknown = [n for n in nets if n not in cell.nets() or n in RAILS.values()]
    if unknown:
        raise LibraryError(f"{where}: storage names {unknown}, not signal nets of {e['cdl']}")
    if len(set(nets)) != len(nets):
        raise LibraryError(f"{where}: storage names a net twice: {nets}")
    return list(nets)


def _check_kit(names, where, kit_root=None):
    """The entry's `kit`: a list of kit cell names, each in the kit folder (cells/kit.py)."""
    from cells import kit
    if names is None:
        return []
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise LibraryError(f"{where}: kit must be a list of kit cell names (e.g. [{kit.PREFIX}inv_1]), got {names!r}")
    for n in names:
        if not kit.exists(n, kit_root):
            try:
                missing = kit.lef(n, kit_root)
            except kit.KitError as e:
                raise LibraryError(f"{where}: {e}") from None
            raise LibraryError(f"{where}: kit cell {n} is not in the kit folder ({missing} missing)")
    return list(names)


# libyaml's parser where PyYAML has it: the same data as yaml.safe_load, about 9x faster on
# spec.yaml and the topology list, which every step and many tests read
_YAML_LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)


def read_yaml(text):
    """yaml.safe_load(text), by libyaml's parser where it is built in."""
    return yaml.load(text, Loader=_YAML_LOADER)


def load(path=TOPO, kit_root=None):
    """{name: Cell} of every entry of the topology list, checked (kit_root: the kit's
    sky130_fd_sc_hvl folder the `kit` names are looked up in, default cells.kit.root())."""
    path = Path(path)
    try:
        topo = read_yaml(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{_rel(path)}: topology list missing")
    except yaml.YAMLError as e:
        raise LibraryError(f"{_rel(path)}: not valid YAML ({e})")
    if not isinstance(topo, dict) or "cells" not in topo or "library_prefix" not in topo:
        raise LibraryError(f"{_rel(path)}: needs library_prefix and cells")
    row_w = topo.get("row_w") or {}
    if set(row_w) != {"n", "p"}:
        raise LibraryError(f"{_rel(path)}: row_w needs n and p (um)")
    out = {}
    for name, e in topo["cells"].items():
        where = f"{_rel(path)}: {name}"
        if not isinstance(e, dict):
            raise LibraryError(f"{where}: entry must be a mapping")
        if not name.startswith(topo["library_prefix"]):
            raise LibraryError(f"{where}: cell lacks the library prefix {topo['library_prefix']}")
        kind = e.get("kind")
        if kind not in KINDS:
            raise LibraryError(f"{where}: unknown kind {kind!r} (one of {', '.join(KINDS)})")
        if "cdl" not in e:
            raise LibraryError(f"{where}: no cdl")
        cdl = ROOT / e["cdl"]
        try:
            ports, devs = read_cdl(cdl, name)
        except LibraryError as err:
            raise LibraryError(f"{where}: {err}") from None
        fingers = e.get("fingers") or {}
        unknown = sorted(set(fingers) - {d.name for d in devs})
        if unknown:
            raise LibraryError(f"{where}: fingers names devices {unknown} not in {e['cdl']}")
        for k, n in fingers.items():
            if not isinstance(n, int) or n < 1:
                raise LibraryError(f"{where}: fingers of {k} must be a whole number >= 1, got {n!r}")
        split = _split(e, fingers, devs, where)
        devs = [Device(d.name, d.type, d.d, d.g, d.s, d.b, d.w, d.l, fingers.get(d.name, 1), split.get(d.name, 1))
                for d in devs]
        cell = Cell(name, kind, cdl, dict(e.get("pins") or {}), ports, devs,
                    e.get("function"), e.get("statetable"), e.get("tie"), e.get("sites"),
                    e.get("order"), e, kit=_check_kit(e.get("kit"), where, kit_root))
        if kind == "logic":
            _check_logic(cell, where, row_w)
            if cell.order:
                bad = sorted(set(cell.order) - {d.name for d in devs})
                if bad:
                    raise LibraryError(f"{where}: order names devices {bad} not in {e['cdl']}")
            cell.keeper = _keeper(e, devs, where)
            cell.storage = _storage(e, cell, where)
        elif "keeper" in e or "storage" in e:
            raise LibraryError(f"{where}: a {kind} cell has no keeper or storage (only logic cells do)")
        elif not isinstance(cell.sites, int) or cell.sites < 1:
            raise LibraryError(f"{where}: a {kind} cell needs sites (a whole number >= 1)")
        # a netlist may instantiate the cell by position: the .SUBCKT line lists the ports
        # as every other view does (flow/lvs.py checks it again on the CDL it is given)
        bad = port_order_error(name, ports, cell.port_order)
        if bad:
            raise LibraryError(f"{_rel(path)}: {bad} (CDL {_rel(cdl)})")
        out[name] = cell
    return out


def row_w(path=TOPO):
    return read_yaml(Path(path).read_text())["row_w"]


def prefix(path=TOPO):
    return read_yaml(Path(path).read_text())["library_prefix"]


def logic_cells(path=TOPO):
    return {n: c for n, c in load(path).items() if c.kind == "logic"}


def main():
    try:
        cells = load()
    except LibraryError as e:
        print(f"cells/library.py: {e}", file=sys.stderr)
        return 1
    for n, c in cells.items():
        print(f"{n}: {c.kind} {c.char_kind or '-'} pins {c.signal_pins} "
              + " ".join(f"{d.name}({d.type} {d.d}/{d.g}/{d.s} W={d.w} L={d.l} nf={d.nf})" for d in c.devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
