"""STUB Liberty for the block flow, used only while lib/liberty/*.lib do not exist.

    .venv/bin/python block/stub_liberty.py OUT_DIR [CELL_LEF]

Writes OUT_DIR/yarcs__<corner>.lib for every corner of spec.yaml.  Every number in
it is a placeholder (scalar delays, no characterisation): the files say STUB in
their name-line and in a comment, and block timing reports made with them are not
figures.  The real views come from the characterisation helper (char/).
"""
import pathlib
import re
import sys

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL_C2 = """\
  cell (yarcs_c2sym_f0) {{
    /* STUB: placeholder numbers */
    area : {area_c2:.4f} ;
    pg_pin (VPWR) {{ pg_type : primary_power ; voltage_name : VPWR ; }}
    pg_pin (VGND) {{ pg_type : primary_ground ; voltage_name : VGND ; }}
    pg_pin (VPB) {{ pg_type : nwell ; voltage_name : VPB ; }}
    pg_pin (VNB) {{ pg_type : pwell ; voltage_name : VNB ; }}
    statetable ("A B", "IQ") {{
      table : "L L : - : L, \\
               L H : - : N, \\
               H L : - : N, \\
               H H : - : H" ;
    }}
    pin (A) {{ direction : input ; capacitance : 0.005 ; max_transition : {max_tr} ; related_power_pin : VPWR ; related_ground_pin : VGND ; }}
    pin (B) {{ direction : input ; capacitance : 0.005 ; max_transition : {max_tr} ; related_power_pin : VPWR ; related_ground_pin : VGND ; }}
    pin (Y) {{
      direction : output ;
      state_function : "IQ" ;
      internal_node : "IQ" ;
      max_capacitance : {max_cap} ;
      related_power_pin : VPWR ; related_ground_pin : VGND ;
      timing () {{
        related_pin : "A" ; timing_sense : positive_unate ; timing_type : combinational ;
        cell_rise (scalar) {{ values ("{d:.3f}") ; }}
        cell_fall (scalar) {{ values ("{d:.3f}") ; }}
        rise_transition (scalar) {{ values ("{t:.3f}") ; }}
        fall_transition (scalar) {{ values ("{t:.3f}") ; }}
      }}
      timing () {{
        related_pin : "B" ; timing_sense : positive_unate ; timing_type : combinational ;
        cell_rise (scalar) {{ values ("{d:.3f}") ; }}
        cell_fall (scalar) {{ values ("{d:.3f}") ; }}
        rise_transition (scalar) {{ values ("{t:.3f}") ; }}
        fall_transition (scalar) {{ values ("{t:.3f}") ; }}
      }}
    }}
  }}
"""

CELL_TAP = """\
  cell (yarcs_tap) {{
    /* STUB: physical-only tap */
    area : {area_tap:.4f} ;
    dont_use : true ;
    pg_pin (VPWR) {{ pg_type : primary_power ; voltage_name : VPWR ; }}
    pg_pin (VGND) {{ pg_type : primary_ground ; voltage_name : VGND ; }}
    pg_pin (VPB) {{ pg_type : nwell ; voltage_name : VPB ; }}
    pg_pin (VNB) {{ pg_type : pwell ; voltage_name : VNB ; }}
  }}
"""


def lef_areas(lef):
    """{macro: area um2} from the SIZE lines of the cell LEF."""
    text = pathlib.Path(lef).read_text()
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"MACRO (\S+)\s.*?SIZE (\S+) BY (\S+) ;", text, re.S)}


def write(out_dir, lef):
    spec = yaml.safe_load((ROOT / "spec.yaml").read_text())
    lib = spec["liberty"]
    area = lef_areas(lef)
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
                CELL_C2.format(area_c2=area["yarcs_c2sym_f0"], max_tr=spec["limits"]["max_transition_ns"],
                               max_cap=max(lib["index_2_output_load_pf"]),
                               d=0.5 * slow, t=0.4 * slow),
                CELL_TAP.format(area_tap=area["yarcs_tap"]),
                "}"]
        (out_dir / f"yarcs__{corner}.lib").write_text("\n".join(text) + "\n")
        print(f"wrote STUB {out_dir / f'yarcs__{corner}.lib'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: block/stub_liberty.py OUT_DIR [CELL_LEF]")
    write(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else ROOT / "lib/lef/yarcs.lef")
