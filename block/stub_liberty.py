"""STUB Liberty for the block flow, used only while lib/liberty/*.lib do not exist.

    .venv/bin/python block/stub_liberty.py OUT_DIR [CELL_LEF]

Writes OUT_DIR/yarcs__<corner>.lib for every corner of spec.yaml.  Every number in
it is a placeholder (scalar delays, no characterisation): the files say STUB in
their name-line and in a comment, and block timing reports made with them are not
figures.  The real views come from the characterisation (char/).
"""
import pathlib
import re
import sys

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent

PG = """\
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    pg_pin (VPB) { pg_type : nwell ; voltage_name : VPB ; }
    pg_pin (VNB) { pg_type : pwell ; voltage_name : VNB ; }
"""
RAILS = "related_power_pin : VPWR ; related_ground_pin : VGND ;"


def _arc(pin, d, t):
    return (f'      timing () {{\n        related_pin : "{pin}" ; timing_sense : non_unate ; '
            f'timing_type : combinational ;\n'
            + "".join(f'        {k} (scalar) {{ values ("{v:.3f}") ; }}\n'
                      for k, v in (("cell_rise", d), ("cell_fall", d), ("rise_transition", t),
                                   ("fall_transition", t)))
            + "      }\n")


def _statetable(c):
    """Liberty statetable rows from the entry's next_state (L/H, N = holds, - = any): the
    characterisation's logic model of the cell (char/logic.py)."""
    sys.path.insert(0, str(ROOT))
    from char.logic import Logic
    lg = Logic(c)
    rows = [f"{' '.join(r[:-2])} : - : {r[-1]}" for r in lg.statetable_rows()]
    body = ", \\\n               ".join(rows)
    return (f'    statetable ("{" ".join(lg.inputs)}", "{lg.node}") {{\n      table : "{body}" ;\n    }}\n',
            lg.node, dict(c.statetable["output"]))


def cell_text(name, c, area, max_tr, max_cap, slow):
    """STUB Liberty group of one cell of the list (placeholder numbers)."""
    out = [f"  cell ({name}) {{", "    /* STUB: placeholder numbers */", f"    area : {area:.4f} ;"]
    if c.kind != "logic":
        out += ["    dont_use : true ;", PG.rstrip("\n"), "  }"]
        return "\n".join(out) + "\n"
    out.append(PG.rstrip("\n"))
    funcs, node = {}, None
    if c.char_kind == "seq":
        table, node, outs = _statetable(c)
        out.append(table.rstrip("\n"))
        funcs = {o: f'      state_function : "{outs[o]}" ;\n      internal_node : "{outs[o]}" ;\n' for o in outs}
    elif c.char_kind == "comb":
        funcs = {o: f'      function : "{c.function[o]}" ;\n' for o in c.function}
    elif c.char_kind == "tie":
        funcs = {o: f'      function : "{int(c.tie[o])}" ;\n' for o in c.tie}
    for p in c.inputs:
        out.append(f"    pin ({p}) {{ direction : input ; capacitance : 0.005 ; "
                   f"max_transition : {max_tr} ; {RAILS} }}")
    for o in c.outputs:
        arcs = "".join(_arc(p, 0.5 * slow, 0.4 * slow) for p in c.inputs)
        out.append(f"    pin ({o}) {{\n      direction : output ;\n{funcs.get(o, '')}"
                   f"      max_capacitance : {max_cap} ;\n      {RAILS}\n{arcs}    }}")
    out.append("  }")
    return "\n".join(out) + "\n"


def lef_areas(lef):
    """{macro: area um2} from the SIZE lines of the cell LEF."""
    text = pathlib.Path(lef).read_text()
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"MACRO (\S+)\s.*?SIZE (\S+) BY (\S+) ;", text, re.S)}


def write(out_dir, lef):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    lib = spec["liberty"]
    area = lef_areas(lef)
    sys.path.insert(0, str(ROOT))
    from cells.library import load
    cells = load()
    missing = [n for n, c in cells.items() if c.kind in ("logic", "tap") and n not in area]
    if missing:
        sys.exit(f"block/stub_liberty.py: {lef} has no MACRO {', '.join(missing)} (make lef-update)")
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cap_num, cap_unit = lib["capacitive_load_unit"]
    for corner, c in spec["corners"].items():
        slow = 1.0 if c["models"] == "tt" else 1.6  # STUB placeholder ratio
        text = [f"/* STUB Liberty for {corner}: placeholder numbers from block/stub_liberty.py, "
                f"NOT characterised.  Replace by lib/liberty/yarcs__{corner}.lib. */",
                f"library (yarcs_STUB__{corner}) {{",
                "  delay_model : table_lookup ;",
                f"  time_unit : \"{lib['time_unit']}\" ;",
                f"  voltage_unit : \"{lib['voltage_unit']}\" ;",
                f"  current_unit : \"{lib['current_unit']}\" ;",
                f"  leakage_power_unit : \"{lib['leakage_power_unit']}\" ;",
                f"  pulling_resistance_unit : \"{lib['pulling_resistance_unit']}\" ;",
                f"  capacitive_load_unit ({cap_num}, {cap_unit}) ;",
                f"  nom_process : 1.0 ; nom_temperature : {c['temp_c']} ; nom_voltage : {c['vdd']} ;",
                f"  voltage_map (VPWR, {c['vdd']}) ; voltage_map (VGND, 0) ;",
                f"  voltage_map (VPB, {c['vdd']}) ; voltage_map (VNB, 0) ;",
                f"  input_threshold_pct_rise : {lib['delay_threshold_pct']} ;",
                f"  input_threshold_pct_fall : {lib['delay_threshold_pct']} ;",
                f"  output_threshold_pct_rise : {lib['delay_threshold_pct']} ;",
                f"  output_threshold_pct_fall : {lib['delay_threshold_pct']} ;",
                f"  slew_lower_threshold_pct_rise : {lib['slew_lower_pct']} ;",
                f"  slew_lower_threshold_pct_fall : {lib['slew_lower_pct']} ;",
                f"  slew_upper_threshold_pct_rise : {lib['slew_upper_pct']} ;",
                f"  slew_upper_threshold_pct_fall : {lib['slew_upper_pct']} ;",
                f"  slew_derate_from_library : {lib['slew_derate_from_library']} ;",
                *[cell_text(n, c, area[n], spec["limits"]["max_transition_ns"],
                            max(lib["index_2_output_load_pf"]), slow)
                  for n, c in cells.items() if c.kind in ("logic", "tap")],
                "}"]
        (out_dir / f"yarcs__{corner}.lib").write_text("\n".join(text) + "\n")
        print(f"wrote STUB {out_dir / f'yarcs__{corner}.lib'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: block/stub_liberty.py OUT_DIR [CELL_LEF]")
    write(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else ROOT / "lib/lef/yarcs.lef")
