"""The kit's reference cells (spec.yaml hardening.kit_references) measured by the hardness
engine exactly as ours: each extracted by Magic from its GDS read in place (as the C2
comparison and the ring bench extract kit cells, study/kit_pair.py), its critical charge at
every corner of spec.yaml hardening (hardness/qcrit.py) and its drain area per net
(hardness/drain_area.py, both measures).  The logic comes from the kit cell's name: an inverter
(inv_N) is Y = !A.

  build/study/kit/<kit cell>.rc.spice                      the extraction
  build/study/qcrit/<kit cell>__<corner>.json             the critical charge
  build/study/drain_area/<kit cell>.json                  the drain area

  .venv/bin/python -m study.qcrit_kit [--corner K ...]
"""
import argparse
import sys
from pathlib import Path

from hardness import drain_area, qcrit
from char.common import CharError, load_spec
from study import kit_pair

# the kit cells the engine knows the logic of: {base name: (pins, function)}
KIT_LOGIC = {"inv": ({"input": ["A"], "output": ["Y"]}, {"Y": "!A"})}
WHERE = "spec.yaml hardening.kit_references"


def kit_cell(name):
    """A cells.library Cell of a kit cell (its CDL read in place, its logic from its name)."""
    from cells.library import Cell
    base = name.split("__", 1)[-1].rsplit("_", 1)[0]
    if base not in KIT_LOGIC:
        raise CharError(f"{WHERE}: {name}: the engine knows the logic of kit cells {sorted(KIT_LOGIC)} only")
    pins, func = KIT_LOGIC[base]
    pins = {**pins, "power": ["VPWR", "VGND"], "bulk": ["VPB", "VNB"]}
    return Cell(name, "logic", kit_pair.kit_view(name, "cdl"), pins, function=func)


def run(corners=None, spec=None):
    spec = spec or load_spec()
    h = qcrit.settings(spec)
    names = list(h.get("kit_references") or [])
    netlists = kit_pair.extract_cells(names, where=WHERE)
    out = []
    for name in names:
        cell = kit_cell(name)
        rec = drain_area.measure((name, cell.cdl), netlists[name], kit_pair.kit_view(name, "gds"), spec=spec)
        out.append(drain_area.write(rec))
        if not rec["agree"]:
            raise CharError(rec["message"])
        for c in corners or h["corners"]:
            r = qcrit.measure(cell, netlists[name], c, qcrit.RUN_DIR / f"{name}__{c}", spec, cdl=cell.cdl)
            out.append(qcrit.write(r, qcrit.out_path(name, c)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv)
    try:
        for p in run(a.corner):
            print(p)
    except CharError as e:
        print(f"study.qcrit_kit: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
