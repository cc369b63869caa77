"""The kit's thick-oxide library (sky130_fd_sc_hvl), read in place from ../shared/kit
(KIT_HVL, $YARCS_KIT_HVL to move it): which cells it has, their size (the
LEF's SIZE) and their Liberty figures per corner.  Nothing is copied.

A kit cell's Liberty at one corner comes from its own cells/<family>/<cell>__<corner>.lib.json
(the kit ships these at tt_025C_3v30), else from the library file
timing/sky130_fd_sc_hvl__<corner>.lib (ss_100C_3v00); a corner with neither (the kit has no
ff Liberty) gives None, "n/a" on a page.  Both sources are read into one form (KitCell), so
a figure is taken the same way whatever the file; leakage is converted to nW from the
file's own leakage_power_unit (the kit writes 1uW, yarcs 1nW).

The cell list names kit cells by their full name (`kit: [sky130_fd_sc_hvl__inv_1]`,
cells/topologies.yaml); cells/library.py asks exists() for each.
"""
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from cells import liberty as L

# the kit's thick-oxide library, read in place from ../shared/kit beside the clone
KIT_HVL = Path(os.environ.get("YARCS_KIT_HVL", Path(__file__).resolve().parents[2] / "shared" / "kit"
                              / "sky130_fd_sc_hvl"))

PREFIX = "sky130_fd_sc_hvl__"
LIBRARY = "sky130_fd_sc_hvl"
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
_NW = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6, "W": 1e9}


class KitError(ValueError):
    """A kit cell or file missing or unreadable; the message names the file."""


def root(kit=None):
    return Path(kit) if kit else KIT_HVL


def cell_dir(name, kit=None):
    """cells/<family> of a kit cell: the name less the library prefix and the drive suffix
    (sky130_fd_sc_hvl__o21a_1 -> cells/o21a)."""
    if not isinstance(name, str) or not name.startswith(PREFIX):
        raise KitError(f"kit cell {name!r}: not a {LIBRARY} cell name ({PREFIX}<cell>_<drive>)")
    return root(kit) / "cells" / re.sub(r"_\d+$", "", name[len(PREFIX):])


def lef(name, kit=None):
    return cell_dir(name, kit) / f"{name}.lef"


def exists(name, kit=None):
    """True when the kit folder holds the cell (its LEF)."""
    try:
        return lef(name, kit).is_file()
    except KitError:
        return False


def size(name, kit=None):
    """(width, height) um of a kit cell: the macro's SIZE in its LEF (the first SIZE of
    the file is the site's)."""
    p = lef(name, kit)
    try:
        text = p.read_text()
    except OSError:
        raise KitError(f"{p}: kit LEF missing (kit cell {name})") from None
    m = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text.split(f"MACRO {name}")[-1], re.M)
    if f"MACRO {name}" not in text or not m:
        raise KitError(f"{p}: no MACRO {name} with a SIZE")
    return float(m[0][0]), float(m[0][1])


# ---------------------------------------------------------------- Liberty, one form
@dataclass
class KitGroup:
    """One timing or internal_power group of an output pin."""
    pin: str
    related: str
    when: str            # "" when the group holds for every state
    sense: str           # timing_sense ("" for a power group)
    tables: dict = field(default_factory=dict)    # name: (index_1, index_2, rows)


@dataclass
class KitCell:
    name: str
    corner: str
    source: Path
    area: float
    pins: dict           # pin: {"direction", "capacitance" (pF or None), "function"}
    leakage_nw: float
    leakage_states_nw: dict   # when: nW (empty when the file gives none)
    timing: list         # [KitGroup]
    power: list          # [KitGroup]


def json_path(name, corner, kit=None):
    return cell_dir(name, kit) / f"{name}__{corner}.lib.json"


def lib_path(corner, kit=None):
    return root(kit) / "timing" / f"{LIBRARY}__{corner}.lib"


def _nw(unit, where):
    m = re.fullmatch(r"\s*1\s*([pnum]?W)\s*", str(unit))
    if not m:
        raise KitError(f"{where}: leakage_power_unit {unit!r} not understood")
    return _NW[m.group(1)]


def _listed(v):
    return v if isinstance(v, list) else ([v] if v else [])


def _from_json(name, corner, path, kit):
    d = json.loads(path.read_text())
    head = root(kit) / "timing" / f"{LIBRARY}__{corner}.lib.json"
    try:
        unit = json.loads(head.read_text())["leakage_power_unit"]
    except (OSError, KeyError):
        raise KitError(f"{head}: the library header with leakage_power_unit missing (kit cell {name})") from None
    scale = _nw(unit, head)
    pins, timing, power = {}, [], []
    for key, p in d.items():
        if not key.startswith("pin,"):
            continue
        pin = key.split(",", 1)[1]
        pins[pin] = {"direction": p.get("direction"), "capacitance": p.get("capacitance"),
                     "function": p.get("function")}
        for kind, out in (("timing", timing), ("internal_power", power)):
            if p.get("direction") != "output":
                continue
            for g in _listed(p.get(kind)):
                tabs = {k.split(",")[0]: (v["index_1"], v["index_2"], v["values"])
                        for k, v in g.items() if isinstance(v, dict) and "index_2" in v}
                out.append(KitGroup(pin, g.get("related_pin", ""), g.get("when", ""), g.get("timing_sense", ""), tabs))
    states = {g["when"]: g["value"] * scale for g in _listed(d.get("leakage_power"))}
    return KitCell(name, corner, path, d["area"], pins, d["cell_leakage_power"] * scale, states, timing, power)


_LIBS = {}


def _parsed(path):
    if path not in _LIBS:
        try:
            _LIBS[path] = L.parse(path)
        except L.LibertyError as e:
            raise KitError(str(e)) from None
    return _LIBS[path]


def _from_lib(name, corner, path):
    lib = _parsed(path)
    cells = lib.find("cell", name)
    if not cells:
        return None
    c = cells[0]
    scale = _nw(lib.attrs.get("leakage_power_unit", ""), path)
    pins, timing, power = {}, [], []
    for p in c.find("pin"):
        a = p.attrs
        cap = a.get("capacitance")
        pins[p.args[0]] = {"direction": a.get("direction"), "capacitance": None if cap is None else float(cap),
                           "function": a.get("function")}
        if a.get("direction") != "output":
            continue
        for kind, out in (("timing", timing), ("internal_power", power)):
            for g in p.find(kind):
                tabs = {t.kind: L.table_values(t) for t in g.groups if "index_2" in t.attrs}
                out.append(KitGroup(p.args[0], g.attrs.get("related_pin", ""), g.attrs.get("when", ""),
                                    g.attrs.get("timing_sense", ""), tabs))
    states = {g.attrs.get("when", ""): float(g.attrs["value"]) * scale for g in c.find("leakage_power")}
    return KitCell(name, corner, path, float(c.attrs["area"]), pins,
                   float(c.attrs.get("cell_leakage_power", 0)) * scale, states, timing, power)


def liberty(name, corner, kit=None):
    """KitCell of a kit cell at a corner, or None when the kit has no Liberty of it there."""
    if not exists(name, kit):
        raise KitError(f"{lef(name, kit)}: kit cell {name} not in the kit folder")
    j = json_path(name, corner, kit)
    if j.is_file():
        return _from_json(name, corner, j, kit)
    lp = lib_path(corner, kit)
    if lp.is_file():
        return _from_lib(name, corner, lp)
    return None


def arcs(kc):
    """[(timing KitGroup, internal_power KitGroup or None)] of a KitCell: each timing group
    with the power group of the same pin, related pin and `when`, else the one power group
    of that pin and related pin (the kit's ss file conditions power and timing apart:
    o21a_1 B1->X has three timing `when`s and one power group "(A1) | (A2)")."""
    out = []
    for t in kc.timing:
        same = [g for g in kc.power if (g.pin, g.related) == (t.pin, t.related)]
        exact = [g for g in same if g.when == t.when]
        out.append((t, exact[0] if exact else same[0] if len(same) == 1 else None))
    return out


def point(name, corner, pin, related, table, slew, load, kit=None):
    """One table of a kit cell at (slew, load), bilinear: the first timing or internal_power
    group of `pin` related to `related` that holds `table` (what report/make_report.py
    quotes for the inverters, buffers and the o21a_1 + a21o_1 pair)."""
    kc = liberty(name, corner, kit)
    if kc is None:
        raise KitError(f"kit cell {name}: no kit Liberty at {corner}")
    for g in kc.timing + kc.power:
        if (g.pin, g.related) == (pin, related) and table in g.tables:
            return L.bilinear(*g.tables[table], slew, load)
    raise KitError(f"{kc.source}: {name} has no {table} of {related}->{pin}")


def pin_cap(name, corner, pin, kit=None):
    kc = liberty(name, corner, kit)
    if kc is None or pin not in kc.pins:
        raise KitError(f"kit cell {name}: no pin {pin} at {corner}")
    return kc.pins[pin]["capacitance"]
