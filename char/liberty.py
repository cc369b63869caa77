"""Liberty writing for yarcs: write_library() turns the characterisation results of every
cell at one corner (char/characterize.py, merged in the cell list's order by char/merge.py)
into a Liberty file.  The reader is cells/liberty.py (every floor reads Liberty); its
functions are named here too, their errors as CharError, so the characterisation reads
and writes through one module.
"""
import functools
from pathlib import Path

from cells import liberty as reader
from cells.liberty import Group, _val, bilinear, interp1, records, table_values  # noqa: F401  (the reader's)
from char.common import CharError, load_spec

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TIME_TABLES = set(DELAY_TABLES)
# user-defined cell attributes (Liberty `define`): a C-element's minimum critical charge
# at the corner and where it is (char/merge.py reads them from hardness/qcrit.py's results)
QCRIT_ATTRS = (("yarcs_qcrit_min_fc", "float"), ("yarcs_qcrit_min_at", "string"))
SUPPLY_PINS = (  # name, pg_type, voltage level (vdd or 0), related bias pin
    ("VPWR", "primary_power", "vdd", "VPB"),
    ("VGND", "primary_ground", "0", "VNB"),
    ("VPB", "nwell", "vdd", None),
    ("VNB", "pwell", "0", None),
)


# ---------------------------------------------------------------- statetable
def parse_statetable(text):
    """'L L : - : L, H H : - : H, ...' -> list of (inputs list, current, next)."""
    rows = []
    for r in text.replace("\\", " ").split(","):
        parts = [p.split() for p in r.split(":")]
        if len(parts) != 3 or not parts[1] or not parts[2]:
            raise CharError(f"statetable row {r.strip()!r}: expected 'inputs : state : next'")
        rows.append((parts[0], parts[1][0], parts[2][0]))
    return rows


def statetable_next(rows, inputs, values, state):
    """Next state (0/1) from parsed statetable rows; values = {pin: 0/1}."""
    for ins, cur, nxt in rows:
        if all(v in ("-",) or (v == "H") == bool(values[p]) for p, v in zip(inputs, ins)) and \
                (cur == "-" or (cur == "H") == bool(state)):
            if nxt == "N":
                return state
            if nxt in ("L", "H"):
                return int(nxt == "H")
            raise CharError(f"statetable next value {nxt!r} not handled")
    raise CharError(f"statetable has no row for {values}, state {state}")


# ---------------------------------------------------------------- writing
def _fmt(v):
    return f"{v:.6g}"


def _row(vals):
    return ", ".join(_fmt(v) for v in vals)


def _table(lines, ind, name, template, rows, idx1, idx2=None):
    lines.append(f"{ind}{name} ({template}) {{")
    lines.append(f'{ind}  index_1 ("{_row(idx1)}");')
    if idx2 is not None:
        lines.append(f'{ind}  index_2 ("{_row(idx2)}");')
        body = ", \\\n".join(f'{ind}    "{_row(r)}"' for r in rows)
        lines.append(f"{ind}  values ( \\\n{body});")
    else:
        lines.append(f'{ind}  values ("{_row(rows)}");')
    lines.append(f"{ind}}}")


def _pg_pins(lines, ind):
    for name, kind, _, bias in SUPPLY_PINS:
        lines.append(f"{ind}pg_pin ({name}) {{")
        lines.append(f"{ind}  pg_type : {kind};")
        lines.append(f"{ind}  voltage_name : {name};")
        if bias:
            lines.append(f"{ind}  related_bias_pin : {bias};")
        else:
            lines.append(f"{ind}  physical_connection : device_layer;")
        lines.append(f"{ind}}}")


HEADER = """ * Every cell of cells/topologies.yaml, in its order; each logic cell names the netlist
 * it was characterised from.  Combinational and sequential cells: timing and internal
 * power per arc (the timing_sense from the function/statetable, confirmed by simulation).
 * Internal energy (pJ per output edge) = supply energy in the edge's window minus
 * C_load * VDD^2 on a rising output (the load's share, left to switching power).
 * Input-pin internal_power (pJ per input edge, 1-D over input transition): the input
 * toggles that leave the output unchanged, one group per `when` state (the other inputs
 * and, for a sequential cell, the output).  Energy = what the cell draws from its supply
 * (VPWR and VPB, one source) in the edge's window; the input driver's charge is not in
 * it (that is the pin capacitance).  A negative value is charge the cell returns to the
 * supply (gate coupling on a rising input).  A node left floating in a state keeps what
 * the edge into the state left, so each toggle is measured after every edge into its
 * state and the table holds the largest.  Toggles that switch the output are in the
 * output's tables only.
 * Pin capacitance: charge drawn by the pin over its edges / VDD, largest edge.
 * Leakage: one operating point per reachable state at gmin {gmin:g} (spec.yaml
 * characterisation.leak_gmin); below {res:g} nW (the bench's resolution) it is 0.
 * Tie cells: function "1" / "0", no timing arcs; their DC test is in the cell's comment.
 * yarcs_qcrit_min_fc (fC, a C-element's): its minimum critical charge at this corner, over
 * every stable state, sensitive drain node and criterion (transient; upset in a hold state)
 * of hardness/qcrit.py at spec.yaml hardening.main_pulse; yarcs_qcrit_min_at: where, as
 * "<state> <node> <criterion>".  A cell no strike flipped up to the search's top, or a
 * corner not measured, has a comment instead.
 * Tap and fill cells: area and supply pins only.
 * Regenerate with `make char lib-update`; do not edit by hand. */"""


def _leakage(L, res):
    leak = res["leakage"]
    L.append(f"    cell_leakage_power : {_fmt(sum(v for _, _, v in leak) / len(leak))};")
    return leak


def _leakage_groups(L, leak):
    for when, _, value in leak:
        L.append("    leakage_power () {")
        if when:
            L.append(f'      when : "{when}";')
        L.append(f"      value : {_fmt(value)};")
        L.append("      related_pg_pin : VPWR;")
        L.append("    }")


def templates(spec):
    """Names of the table templates: the library and the table sizes (spec.yaml index values)."""
    lib = spec["liberty"]
    n1, n2 = len(lib["index_1_input_transition_ns"]), len(lib["index_2_output_load_pf"])
    name = spec["library"]
    return {"delay": f"{name}_delay_{n1}x{n2}", "energy": f"{name}_energy_{n1}x{n2}", "energy_1d": f"{name}_energy_{n1}"}


def _input_pins(L, res, lg, spec, i1):
    max_tr = spec["limits"]["max_transition_ns"]
    for p in lg.inputs:
        c = res["pin_cap"][p]
        L.append(f"    pin ({p}) {{")
        L.append("      direction : input;")
        L.append(f"      capacitance : {_fmt(max(c['rise'], c['fall']))};")
        L.append(f"      rise_capacitance : {_fmt(c['rise'])};")
        L.append(f"      fall_capacitance : {_fmt(c['fall'])};")
        L.append(f"      max_transition : {_fmt(max_tr)};")
        L.append("      related_power_pin : VPWR;")
        L.append("      related_ground_pin : VGND;")
        for when, tables in res["pin_energy"].get(p, {}).items():
            L.append("      internal_power () {")
            L.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                _table(L, "        ", f"{edge}_power", templates(spec)["energy_1d"], tables[edge], i1)
            L.append("        related_pg_pin : VPWR;")
            L.append("      }")
        L.append("    }")


def _output_pin(L, res, lg, spec, i1, i2):
    tpl = templates(spec)
    out = lg.out
    L.append(f"    pin ({out}) {{")
    L.append("      direction : output;")
    if lg.kind == "seq":
        L.append(f'      internal_node : "{lg.node}";')
        L.append(f'      state_function : "{lg.node}";')
    else:
        L.append(f'      function : "{lg.expr}";')
    L.append(f"      max_capacitance : {_fmt(max(i2))};")
    L.append("      related_power_pin : VPWR;")
    L.append("      related_ground_pin : VGND;")
    for p in lg.inputs:
        if p not in res["arcs"]:
            continue
        a = res["arcs"][p]
        L.append("      timing () {")
        L.append(f'        related_pin : "{p}";')
        L.append(f"        timing_sense : {a['sense']};")
        L.append("        timing_type : combinational;")
        # an input that moves the output one way only (the asymmetric C2's plus input
        # raises it, never lowers it) has that edge's tables only
        for tname, qty, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                                 ("rise_transition", "slew", "rise"), ("fall_transition", "slew", "fall")):
            if edge in a:
                _table(L, "        ", tname, tpl["delay"], a[edge][qty], i1, i2)
        L.append("      }")
    for p in lg.inputs:
        if p not in res["arcs"]:
            continue
        L.append("      internal_power () {")
        L.append(f'        related_pin : "{p}";')
        for edge in ("rise", "fall"):
            if edge in res["arcs"][p]:
                _table(L, "        ", f"{edge}_power", tpl["energy"], res["arcs"][p][edge]["energy"], i1, i2)
        L.append("        related_pg_pin : VPWR;")
        L.append("      }")
    L.append("    }")


def _qcrit(L, q):
    """A C-element's critical-charge attributes, or the comment saying why there are none."""
    if q["fc"] is None:
        L.append(f"    /* {q['note']} */")
        return
    L.append(f"    {QCRIT_ATTRS[0][0]} : {_fmt(q['fc'])};")
    L.append(f'    {QCRIT_ATTRS[1][0]} : "{q["at"]}";')


def _cell(L, res, lg, area, spec, i1, i2, q=None):
    a = L.append
    a("")
    a(f"  cell ({lg.name}) {{")
    a(f"    area : {_fmt(area[0])};  /* {area[1]} */")
    if q is not None:
        _qcrit(L, q)
    if lg.kind is None:
        a("    dont_touch : true;")
        a("    dont_use : true;")
        _pg_pins(L, "    ")
        a("  }")
        return
    a(f"    /* netlist: {res['netlist']} */")
    if lg.kind == "tie":
        t = res["tie"]
        rail = "VPWR" if t["level"] else "VGND"
        a(f"    /* DC test (spec.yaml characterisation.tie_dc): {'sourcing' if t['level'] else 'sinking'} "
          f"{t['current_ua']:g} uA, {lg.out} = {t['y_loaded_v']:.4f} V, {t['drop_v'] * 1000:.1f} mV from {rail} "
          f"(limit {t['max_drop_v'] * 1000:g} mV); the limit is reached at {t['limit_current_ua']:.1f} uA */")
    leak = _leakage(L, res)
    _pg_pins(L, "    ")
    _leakage_groups(L, leak)
    if lg.kind == "tie":
        a(f"    pin ({lg.out}) {{")
        a("      direction : output;")
        a(f'      function : "{lg.tie_level}";')
        a("      related_power_pin : VPWR;")
        a("      related_ground_pin : VGND;")
        a("    }")
        a("  }")
        return
    if lg.kind == "seq":
        rows = lg.statetable_rows()
        a(f'    statetable ("{" ".join(lg.inputs)}", "{lg.node}") {{')
        body = ", \\\n".join("        " + " ".join(r[:-2]) + f" : {r[-2]} : {r[-1]}" for r in rows)
        a(f'      table : " \\\n{body}";')
        a("    }")
    _input_pins(L, res, lg, spec, i1)
    _output_pin(L, res, lg, spec, i1, i2)
    a("  }")


def write_library(corner_name, results, areas, out_path, spec=None, qcrit=None):
    """results: [(Logic, result dict of char.characterize.characterise())] in the cell
    list's order; areas: {cell: (um2, source text)}; qcrit: {C-element: {"fc": fC or None,
    "at": text, "note": text}} (char/merge.py), one for every cell with a statetable.
    Writes the Liberty file (a temp file renamed)."""
    spec = spec or load_spec()
    from char.common import char_settings, corner, lib_name
    lib = spec["liberty"]
    cor = corner(corner_name, spec)
    vdd = cor["vdd"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    for lg, res in results:
        if res.get("index_1", i1) != list(i1) or res.get("index_2", i2) != list(i2):
            raise CharError(f"{lg.name} at {corner_name}: characterised on other table indices than spec.yaml "
                            f"(rerun `make char`)")
        if lg.kind == "seq" and lg.name not in (qcrit or {}):
            raise CharError(f"{lg.name} at {corner_name}: no critical-charge record for its Liberty (char/merge.py "
                            f"reads it from the `make qcrit` results)")
    name = lib_name(corner_name, spec)
    cs = char_settings(spec)
    L = []
    a = L.append
    a(f"/* {name}: yarcs cells, corner {cor['name']} ({cor['models']} models, {cor['temp_c']} C, {vdd} V).")
    a(" * Characterised by char/characterize.py with ngspice (char/merge.py writes this file).")
    L.extend(HEADER.format(gmin=float(cs["leak_gmin"]), res=float(cs["leak_resolution_nw"])).splitlines())
    a(f"library ({name}) {{")
    a("  technology (cmos);")
    a("  delay_model : table_lookup;")
    a(f'  time_unit : "{lib["time_unit"]}";')
    a(f'  voltage_unit : "{lib["voltage_unit"]}";')
    a(f'  current_unit : "{lib["current_unit"]}";')
    a(f'  leakage_power_unit : "{lib["leakage_power_unit"]}";')
    a(f'  pulling_resistance_unit : "{lib["pulling_resistance_unit"]}";')
    cap = lib["capacitive_load_unit"]
    a(f"  capacitive_load_unit ({cap[0]}, {cap[1]});")
    for edge in ("rise", "fall"):
        for kind in ("input", "output"):
            a(f"  {kind}_threshold_pct_{edge} : {lib['delay_threshold_pct']};")
        a(f"  slew_lower_threshold_pct_{edge} : {lib['slew_lower_pct']};")
        a(f"  slew_upper_threshold_pct_{edge} : {lib['slew_upper_pct']};")
    a(f"  slew_derate_from_library : {lib['slew_derate_from_library']};")
    a("  nom_process : 1;")
    a(f"  nom_temperature : {cor['temp_c']};")
    a(f"  nom_voltage : {vdd};")
    a(f"  operating_conditions ({cor['name']}) {{")
    a("    process : 1;")
    a(f"    temperature : {cor['temp_c']};")
    a(f"    voltage : {vdd};")
    a("  }")
    a(f"  default_operating_conditions : {cor['name']};")
    for pin, _, level, _ in SUPPLY_PINS:
        a(f"  voltage_map ({pin}, {vdd if level == 'vdd' else 0});")
    a(f"  default_max_transition : {_fmt(spec['limits']['max_transition_ns'])};")
    a("  default_input_pin_cap : 0;")
    a("  default_output_pin_cap : 0;")
    a("  default_inout_pin_cap : 0;")
    a("  default_leakage_power_density : 0;")
    a("  default_cell_leakage_power : 0;")
    a("  default_fanout_load : 1;")
    for attr, kind in QCRIT_ATTRS:
        a(f"  define ({attr}, cell, {kind});")
    tpl = templates(spec)
    a(f"  lu_table_template ({tpl['delay']}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f'    index_1 ("{_row(i1)}");')
    a(f'    index_2 ("{_row(i2)}");')
    a("  }")
    a(f"  power_lut_template ({tpl['energy']}) {{")
    a("    variable_1 : input_transition_time;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f'    index_1 ("{_row(i1)}");')
    a(f'    index_2 ("{_row(i2)}");')
    a("  }")
    a(f"  power_lut_template ({tpl['energy_1d']}) {{")
    a("    variable_1 : input_transition_time;")
    a(f'    index_1 ("{_row(i1)}");')
    a("  }")
    for lg, res in results:
        if lg.name not in areas:
            raise CharError(f"{lg.name}: no area (no LEF, GDS or placeholder)")
        _cell(L, res, lg, areas[lg.name], spec, i1, i2, (qcrit or {}).get(lg.name) if lg.kind == "seq" else None)
    a("}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_name("." + out_path.name + ".tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(out_path)
    return out_path


# ---------------------------------------------------------------- reading (cells/liberty.py)
def _as_char_error(f):
    @functools.wraps(f)
    def call(*a, **k):
        try:
            return f(*a, **k)
        except reader.LibertyError as e:
            raise CharError(str(e)) from None
    return call


parse = _as_char_error(reader.parse)
arc_table = _as_char_error(reader.arc_table)
timing_group = _as_char_error(reader.timing_group)
pin_power_groups = reader.pin_power_groups
