"""Write the rule table (rules/sky130_hv.py) as JSON for rules/yarcs_hv.drc.

The deck has no numbers of its own: every value it checks comes from this file,
made from the ONE rule table.  Usage: python -m flow.rules_json OUT.json
"""
import importlib
import json
import sys
from pathlib import Path

TABLE = "rules/sky130_hv.py"


def load_table():
    try:
        mod = importlib.import_module("rules.sky130_hv")
    except Exception as e:  # a syntax error or a duplicate rule in the table
        raise RuntimeError(f"{TABLE}: cannot load the rule table: {e}") from e
    try:
        mod.check_table()
    except ValueError as e:
        msg = str(e)
        raise RuntimeError(msg if msg.startswith(TABLE) else f"{TABLE}: {msg}") from e
    return mod


def table_dict(mod=None):
    mod = mod or load_table()
    out = {}
    for key, r in mod.R.items():
        for field in ("kind", "layers", "value", "checker"):
            if getattr(r, field, None) in (None, ""):
                raise RuntimeError(f"{TABLE}: rule {key} has no {field}")
        out[key] = {"name": r.name, "kind": r.kind, "layers": list(r.layers),
                    "value": float(r.value), "unit": r.unit, "checker": r.checker}
    return {"source": TABLE, "grid": mod.GRID, "layers": mod.LAYERS, "rules": out}


def write(path, table=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table or table_dict(), indent=1, sort_keys=True))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m flow.rules_json OUT.json")
    try:
        print(write(sys.argv[1]))
    except RuntimeError as e:
        sys.exit(str(e))
