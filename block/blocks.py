"""The block list (block/blocks.yaml), read and checked, and each block's floorplan.

    .venv/bin/python -m block.blocks names          # the block names
    .venv/bin/python -m block.blocks makevars       # BLOCKS := ..., included by block/block.mk
    .venv/bin/python -m block.blocks show NAME      # an entry with its floorplan

A broken entry raises BlockError naming block/blocks.yaml, the block and the key.
"""
import math
import pathlib
import re
import sys
from typing import NamedTuple

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIST = ROOT / "block" / "blocks.yaml"
WHERE = "block/blocks.yaml"


class BlockError(ValueError):
    pass


class Block(NamedTuple):
    name: str
    netlist: pathlib.Path
    top: str
    sdc: pathlib.Path
    floorplan: dict
    utilisation_min: float
    generate: dict
    start: str            # the block input held low at start-up ('' for none)
    ci_first: bool = False   # built by `make all` before everything else

    @property
    def out(self):
        return ROOT / "build" / self.name

    def product(self, suffix):
        """build/<name>/<name><suffix>, e.g. product('.def')."""
        return self.out / f"{self.name}{suffix}"


def load(path=LIST):
    path = pathlib.Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BlockError(f"{WHERE}: cannot read: {e}") from None
    if not isinstance(data, dict) or not data:
        raise BlockError(f"{WHERE}: no block entries")
    out = {}
    for name, e in data.items():
        where = f"{WHERE}: {name}"
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)):
            raise BlockError(f"{where}: a block name is lower case letters, digits and _")
        if not isinstance(e, dict):
            raise BlockError(f"{where}: the entry must be a mapping")
        unknown = set(e) - {"netlist", "top", "sdc", "floorplan", "utilisation_min", "generate", "start", "ci_first"}
        if unknown:
            raise BlockError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("netlist", "top", "sdc", "floorplan"):
            if key not in e:
                raise BlockError(f"{where}: no `{key}`")
        fp = e["floorplan"]
        if not isinstance(fp, dict) or not (set(fp) == {"rows", "row_sites"} or set(fp) == {"utilisation"}):
            raise BlockError(f"{where}: floorplan must be {{rows, row_sites}} or {{utilisation}}, got {fp}")
        for k, v in fp.items():
            ok = (0 < v <= 1) if k == "utilisation" else (isinstance(v, int) and v > 0)
            if not isinstance(v, (int, float)) or not ok:
                raise BlockError(f"{where}: floorplan {k} {v!r} out of range")
        umin = e.get("utilisation_min", 0.0)
        if not isinstance(umin, (int, float)) or not 0 <= umin <= 1:
            raise BlockError(f"{where}: utilisation_min {umin!r} is not in [0, 1]")
        gen = e.get("generate") or {}
        if gen and "script" not in gen:
            raise BlockError(f"{where}: generate needs a script")
        netlist = ROOT / e["netlist"]
        if gen and ROOT / "build" not in netlist.parents:
            raise BlockError(f"{where}: a generated netlist is written under build/, not {e['netlist']}")
        start = e.get("start") or ""
        if not isinstance(start, str):
            raise BlockError(f"{where}: start must name one block input, got {start!r}")
        first = e.get("ci_first", False)
        if not isinstance(first, bool):
            raise BlockError(f"{where}: ci_first must be true or false, got {first!r}")
        out[name] = Block(name, netlist, str(e["top"]), ROOT / e["sdc"], dict(fp), float(umin), dict(gen),
                          start, first)
    return out


def get(name, path=LIST):
    blocks = load(path)
    if name not in blocks:
        raise BlockError(f"{WHERE}: no block {name} (blocks: {', '.join(blocks)})")
    return blocks[name]


# ---------------------------------------------------------------- floorplan
def lef_widths(lef):
    """{macro: width um} from the SIZE lines of a cell LEF."""
    text = pathlib.Path(lef).read_text()
    return {m: float(w) for m, w in re.findall(r"MACRO (\S+)\s.*?SIZE (\S+) BY \S+ ;", text, re.S)}


def netlist_cells(path):
    """[cell] of every instance of a netlist (v2spice's parser)."""
    from block import v2spice
    _, _, insts = v2spice.parse_verilog(pathlib.Path(path).read_text())
    return [cell for cell, _, _ in insts]


def taps_per_row(row_sites, tap_sites, tap_distance, site_w):
    """Taps OpenROAD's `tapcell -distance D` (the tap also as endcap) puts in a row of
    row_sites: one at each end and one every floor(2 D / site) sites between (rows
    alternate an offset of half that; the count is the same within one)."""
    pitch = int(2 * tap_distance / site_w)
    inner = max(0, math.ceil((row_sites - 2 * tap_sites) / pitch) - 1)
    return 2 + inner


def plan(block, logic_sites, tap_sites, tap_distance, site_w, row_h):
    """(rows, row_sites) of the block's core.  {utilisation: U}: of every near-square core
    (rows x sites, aspect between 1/2 and 2) whose cells, taps counted, cover at least U,
    the largest one (the least dense the gate allows)."""
    fp = block.floorplan
    if "rows" in fp:
        return fp["rows"], fp["row_sites"]
    u = fp["utilisation"]
    best = None
    for rows in range(1, 200):
        for n in range(2 * tap_sites + 1, 2000):
            aspect = rows * row_h / (n * site_w)
            if not 0.5 <= aspect <= 2.0:
                continue
            used = logic_sites + rows * tap_sites * taps_per_row(n, tap_sites, tap_distance, site_w)
            if used <= rows * n and used >= u * rows * n:
                key = (rows * n, -abs(math.log(aspect)))
                if best is None or key > best[0]:
                    best = (key, rows, n)
    if best is None:
        raise BlockError(f"{WHERE}: {block.name}: no core of whole rows covered {u} by its cells")
    return best[1], best[2]


def main(argv):
    if argv[:1] == ["names"]:
        print(" ".join(load()))
        return 0
    if argv[:1] == ["makevars"]:
        bl = load()
        print(f"# generated from {WHERE} by block/blocks.py\nBLOCKS := {' '.join(bl)}\n"
              f"BLOCKS_FIRST := {' '.join(n for n, b in bl.items() if b.ci_first)}")
        return 0
    if len(argv) == 2 and argv[0] == "show":
        print(get(argv[1]))
        return 0
    sys.exit("usage: python -m block.blocks names | makevars | show NAME")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BlockError as e:
        sys.exit(f"block/blocks.py: {e}")
