"""Gates on the Liberty files.  Each returns a list of failure texts (empty = pass);
every text names the cell.

regression()    committed file vs a fresh run: every record within
                tolerances.liberty_regression (rel, or abs_ns on time tables; leakage
                also within characterisation.leak_resolution_nw).
resim()         every arc's Liberty tables (bilinear at the off-grid point) vs
                char/resim.py: delay, transition, internal energy within
                tolerances.arc_resim.
pin_power()     the input pins' internal_power (toggles that leave the output unchanged,
                one group per `when` state; 1-D in input transition) vs char/resim.py:
                within tolerances.arc_resim rel, or the absolute floor pin_energy_floor().
entries()       every entry type of every cell vs the independent runs and spec.yaml:
                delay, transition, capacitance, internal power, leakage, timing_sense,
                function / statetable, tie level and DC test, limits, index values,
                area, supply pins.
leakage_gmin()  leakage figures at two gmin values within tolerances.leakage_gmin.
"""
from pathlib import Path

from char import liberty, logic
from char.common import CharError, char_settings, library, load_spec

TIME_ENTRIES = liberty.TIME_TABLES
LEAK_ENTRIES = ("leakage_power", "cell_leakage_power")
SUPPLY_PG = {name: kind for name, kind, _, _ in liberty.SUPPLY_PINS}
# Absolute floor (pJ) of the input-pin energy check, for values near zero where 5 %
# is finer than two benches with other windows and grids agree.  The C2's measured
# toggles are 22.7 .. 49 fJ in magnitude; the two benches differ by up to 1.1 fJ
# (the slew grid's linear interpolation; the window cut of the tail is ~0.3 fJ).
# 1 fJ is under 1/20 of the smallest value, so a factor of 2 or 1/2 still fails by
# 10x (tests/test_char_resim.py checks this on every measured value).  The value is
# spec.yaml tolerances.arc_resim.abs_pj.


def within(ref, val, rel, abs_=0.0):
    """|val - ref| <= rel*|ref|, or <= abs_ (the looser of the two)."""
    return abs(val - ref) <= max(rel * abs(ref), abs_) * (1 + 1e-9)


def lib_records(path):
    """records() of the cells plus the library-level attributes and templates."""
    lib = liberty.parse(Path(path))
    rec = liberty.records(lib)
    for k, v in lib.attrs.items():
        rec[("library", "-", "-", k, ())] = liberty._val(v)
    for g in lib.groups:
        if g.kind != "cell":
            for k, v in g.attrs.items():
                rec[("library", g.kind, " ".join(g.args), k, ())] = liberty._val(v)
    return rec


def leak_floor(spec=None):
    return float(char_settings(spec)["leak_resolution_nw"])


def regression(committed, fresh, spec=None):
    spec = spec or load_spec()
    tol = spec["tolerances"]["liberty_regression"]
    a, b = lib_records(committed), lib_records(fresh)
    fails = []
    for k in sorted(set(a) - set(b), key=str):
        fails.append(f"{k}: in {Path(committed).name} only")
    for k in sorted(set(b) - set(a), key=str):
        fails.append(f"{k}: in the fresh file only")
    for k in sorted(set(a) & set(b), key=str):
        ref, val = a[k], b[k]
        if isinstance(ref, float) and isinstance(val, float):
            abs_ = tol["abs_ns"] if k[3] in TIME_ENTRIES else leak_floor(spec) if k[3] in LEAK_ENTRIES else 0.0
            if not within(ref, val, tol["rel"], abs_):
                fails.append(f"{k}: committed {ref:g}, fresh {val:g} "
                             f"(tolerance {tol['rel'] * 100:g}%{f' or {abs_:g}' if abs_ else ''})")
        elif ref != val:
            fails.append(f"{k}: committed {ref!r}, fresh {val!r}")
    return fails


def _cell(lib, name):
    c = lib.find("cell", name)
    return c[0] if c else None


def resim(lib_path, ind, spec=None):
    """Delay, transition and internal energy of every arc of the cell of `ind` (one
    char.resim.run result) vs the independent bench, at its check point and at its far
    point (fast input, heavy load: where a swapped rise and fall shows)."""
    spec = spec or load_spec()
    tol = spec["tolerances"]["arc_resim"]
    lib = liberty.parse(Path(lib_path))
    cn, out = ind["cell"], library()[ind["cell"]].outputs[0]
    e_floor = spec["tolerances"]["arc_energy_abs_pj"]
    fails = []
    points = [(ind["slew_ns"], ind["load_pf"], ind["arcs"])]
    if "far" in ind:
        points.append((ind["far"]["slew_ns"], ind["far"]["load_pf"], ind["far"]["arcs"]))
    for x, y, arcs in points:
        for (pin, edge), m in sorted(arcs.items()):
            for qty, table, abs_ in (("delay", f"cell_{edge}", tol["abs_ns"]),
                                     ("slew", f"{edge}_transition", tol["abs_ns"]),
                                     ("energy", f"{edge}_power", e_floor)):
                try:
                    i1, i2, rows = liberty.arc_table(lib, cn, out, pin, table)
                    v = liberty.bilinear(i1, i2, rows, x, y)
                except Exception as e:  # a missing or broken table is a failure, not a crash
                    fails.append(f"{cn} {pin}->{out} {table}: {e}")
                    continue
                if not within(m[qty], v, tol["rel"], abs_):
                    unit = "fJ" if qty == "energy" else "ps"
                    fails.append(f"{cn} {pin}->{out} {table} at {x} ns, {y} pF: Liberty {v:.4f}, independent "
                                 f"{m[qty]:.4f} ({(v / m[qty] - 1) * 100:+.1f}%, tolerance {tol['rel'] * 100:g}%"
                                 f" or {abs_ * 1000:g} {unit})")
    return fails


def pin_energy_floor(spec=None):
    spec = spec or load_spec()
    return spec["tolerances"]["arc_resim"]["abs_pj"]


def pin_power(lib_path, ind, spec=None):
    """Internal energy of every input toggle that leaves the output unchanged (an input
    pin's internal_power group, picked by its `when`, interpolated at the independent
    bench's slew) vs the independent bench, and no group the bench did not see."""
    spec = spec or load_spec()
    rel, floor = spec["tolerances"]["arc_resim"]["rel"], pin_energy_floor(spec)
    lib = liberty.parse(Path(lib_path))
    cn = ind["cell"]
    x = ind["slew_ns"]
    fails = []
    wanted = {}
    for (pin, edge, when), ref in sorted(ind["pin_energy"].items()):
        key = frozenset(logic.when_levels(when).items())
        wanted.setdefault(pin, set()).add(key)
        groups = [g for w, g in liberty.pin_power_groups(lib, cn, pin).items()
                  if frozenset(logic.when_levels(w).items()) == key]
        if len(groups) != 1:
            fails.append(f"{cn} pin {pin} internal_power when {when}: {len(groups)} groups, expected 1")
            continue
        try:
            i1, i2, rows = liberty.table_values(groups[0].find(f"{edge}_power")[0])
            if i2 is not None or len(rows) != 1:
                raise ValueError("not a 1-D table over input transition")
            v = liberty.interp1(i1, rows[0], x)
        except Exception as e:  # a missing or broken table is a failure, not a crash
            fails.append(f"{cn} pin {pin} {edge}_power when {when}: {e}")
            continue
        if not within(ref, v, rel, floor):
            fails.append(f"{cn} pin {pin} {edge}_power when {when} at {x} ns: Liberty {v:.5f} pJ, independent "
                         f"{ref:.5f} pJ ({v - ref:+.5f}; tolerance {rel * 100:g}% or {floor * 1000:g} fJ)")
    for pin in library()[cn].inputs:
        for w in liberty.pin_power_groups(lib, cn, pin):
            if frozenset(logic.when_levels(w).items()) not in wanted.get(pin, set()):
                fails.append(f"{cn} pin {pin} internal_power when {w}: no toggle of {pin} leaves the output "
                             f"unchanged in that state in the independent run")
    return fails


def _layout_size(cn):
    from char import area
    size = area.gds_size(cn)
    if size:
        return size, f"build/gds/{cn}.gds boundary"
    lef = area.lef_sizes()
    if cn in lef:
        return lef[cn], "lib/lef/yarcs.lef SIZE"
    return None, None


def _eval_function(text, inputs, vec, where):
    """Level of a Liberty `function` (& | ! parentheses, 0 and 1) at input levels vec."""
    code = logic._compile(text, set(inputs), where)
    return int(bool(eval(code, {"__builtins__": {}}, {"v": dict(zip(inputs, vec))})))


def _common_entries(lib, cn, cell, lg, rec, ind, spec, fails):
    """Area, supply pins and leakage of any cell with logic."""
    tol = spec["tolerances"]["arc_resim"]
    floor = leak_floor(spec)
    # leakage per state and the mean
    for key, ref in sorted(ind["leakage"].items()):
        when = lg.leak_when(key) if lg.kind != "tie" else "-"
        got = rec.get((cn, "-", when, "leakage_power", ()))
        if not isinstance(got, float) or not within(ref, got, tol["rel"], floor):
            fails.append(f"{cn} leakage_power when {when}: Liberty {got}, independent {ref:.5g} nW "
                         f"(tolerance {tol['rel'] * 100:g}% or {floor:g} nW)")
    have = sorted(k[2] for k in rec if k[0] == cn and k[3] == "leakage_power")
    want = sorted((lg.leak_when(k) if lg.kind != "tie" else "-") for k in ind["leakage"])
    if have != want:
        fails.append(f"{cn} leakage_power states {have}, the reachable states are {want}")
    got = rec.get((cn, "-", "-", "cell_leakage_power", ()))
    mean = sum(ind["leakage"].values()) / len(ind["leakage"])
    if not isinstance(got, float) or not within(mean, got, tol["rel"], floor):
        fails.append(f"{cn} cell_leakage_power: Liberty {got}, independent mean over states {mean:.5g} nW")
    # supply pins
    pgs = {pg.args[0]: pg.attrs.get("pg_type") for pg in cell.find("pg_pin")}
    if pgs != SUPPLY_PG:
        fails.append(f"{cn} pg_pins {pgs}, expected {SUPPLY_PG}")
    for pin in cell.find("pin"):
        if pin.attrs.get("related_power_pin") != "VPWR" or pin.attrs.get("related_ground_pin") != "VGND":
            fails.append(f"{cn} pin {pin.args[0]}: related_power_pin / related_ground_pin must be VPWR / VGND")


def area_entry(lib, cn, rec):
    w_h, src = _layout_size(cn)
    got = rec.get((cn, "-", "-", "area", ()))
    if w_h is None:
        return [f"{cn} area: no GDS or LEF view to check it against"]
    if not isinstance(got, float) or abs(got - w_h[0] * w_h[1]) > 1e-4:
        return [f"{cn} area: Liberty {got}, {src} {w_h[0]:g} x {w_h[1]:g} = {w_h[0] * w_h[1]:.4f}"]
    return []


def _timing_entries(lib, cn, cell, lg, rec, ind, spec, fails):
    tol = spec["tolerances"]["arc_resim"]
    vdd = float(ind["corner"]["vdd"])
    out = lg.out
    # timing_sense: the sense the transistor-level run shows for each input
    for pin in lg.inputs:
        shown = set()
        for (p, edge), m in ind["arcs"].items():
            if p == pin:
                rose = m["y_to_volts"] > m["y_from_volts"]
                if abs(m["y_to_volts"] - m["y_from_volts"]) < 0.5 * vdd:
                    shown.add("none")
                else:
                    shown.add("positive" if rose == (m["in_edge"] == "rise") else "negative")
        sense = "non_unate" if len(shown) > 1 else f"{shown.pop()}_unate" if shown else None
        try:
            got = liberty.timing_group(lib, cn, out, pin).attrs.get("timing_sense")
        except Exception as e:
            if sense:
                fails.append(f"{cn} timing {pin}->{out}: {e}")
            continue
        if got != sense:
            fails.append(f"{cn} timing_sense {pin}->{out}: Liberty {got}, simulation shows {sense}")
        # each arc table's edge is the output's edge (a swapped rise/fall fails the resim),
        # and the Liberty has a table for exactly the output edges the run saw the input
        # cause (the asymmetric C2's plus input only raises Y)
        g = liberty.timing_group(lib, cn, out, pin)
        for edge in ("rise", "fall"):
            seen, has = (pin, edge) in ind["arcs"], bool(g.find(f"cell_{edge}"))
            if has and not seen:
                fails.append(f"{cn} {pin}->{out} {edge}: the independent run saw no such arc")
            if seen and not has:
                fails.append(f"{cn} {pin}->{out} {edge}: the independent run saw the arc, the Liberty has no cell_{edge}")

    # capacitance: largest charge per volt over the pin's edges in the independent run
    for pin in lg.inputs:
        steps = [s for s in ind["steps"] if s["pin"] == pin]
        for attr, sel in (("capacitance", steps),
                          ("rise_capacitance", [s for s in steps if s["edge"] == "rise"]),
                          ("fall_capacitance", [s for s in steps if s["edge"] == "fall"])):
            ref = max(s["pin_cap"] for s in sel)
            got = rec.get((cn, pin, "-", attr, ()))
            if not isinstance(got, float) or not within(ref, got, tol["rel"]):
                fails.append(f"{cn} {pin} {attr}: Liberty {got}, independent {ref:.5f} pF "
                             f"(largest over the pin's edges, tolerance {tol['rel'] * 100:g}%)")

    # the output: the function / statetable predicts the level the netlist settled at
    y = [p for p in cell.find("pin") if p.args[0] == out]
    ypin = y[0] if y else None
    try:
        if lg.kind == "comb":
            func = ypin.attrs.get("function") if ypin else None
            if func is None:
                raise CharError(f"pin {out} has no function")
            for k, s in enumerate(ind["steps"]):
                want = _eval_function(func, lg.inputs, [s["vec"][p] for p in lg.inputs], f"{cn} function")
                lvl = 1 if s["y_volts"] > 0.9 * vdd else 0 if s["y_volts"] < 0.1 * vdd else None
                if lvl != want:
                    fails.append(f"{cn} function {func!r}: after edge {k} ({s['vec']}) it gives {want}, the "
                                 f"netlist settled at {out} = {s['y_volts']:.3f} V")
                    break
            for vec in lg.states():
                if _eval_function(func, lg.inputs, vec[0], f"{cn} function") != lg.next(vec[0], 0):
                    fails.append(f"{cn} function {func!r} differs from cells/topologies.yaml at {vec[0]}")
                    break
        else:
            st = cell.find("statetable")
            if not st:
                raise CharError("no statetable")
            inputs = st[0].args[0].split()
            rows = liberty.parse_statetable(st[0].attrs["table"])
            q = lg.start()[1]
            for k, s in enumerate(ind["steps"]):
                q = liberty.statetable_next(rows, inputs, s["vec"], q)
                lvl = 1 if s["y_volts"] > 0.9 * vdd else 0 if s["y_volts"] < 0.1 * vdd else None
                if lvl != q:
                    fails.append(f"{cn} statetable: after edge {k} ({s['vec']}) it gives {q}, "
                                 f"the netlist settled at {out} = {s['y_volts']:.3f} V")
                    break
            want = lg.statetable_rows()
            have = [(" ".join(r[0]), r[1], r[2]) for r in rows]
            if inputs != lg.inputs or sorted(have) != sorted((" ".join(r[:-2]), r[-2], r[-1]) for r in want):
                fails.append(f"{cn} statetable {have} differs from cells/topologies.yaml next_state")
            if not ypin or ypin.attrs.get("state_function") != lg.node or \
                    ypin.attrs.get("internal_node") != lg.node:
                fails.append(f"{cn} pin {out}: state_function / internal_node must be {lg.node}")
    except Exception as e:
        fails.append(f"{cn} {'function' if lg.kind == 'comb' else 'statetable'}: {e}")

    # limits and index values from spec.yaml
    lim = spec["limits"]
    libs = spec["liberty"]
    i1, i2 = libs["index_1_input_transition_ns"], libs["index_2_output_load_pf"]
    for pin in lg.inputs:
        got = rec.get((cn, pin, "-", "max_transition", ()))
        if got != lim["max_transition_ns"]:
            fails.append(f"{cn} {pin} max_transition {got}, spec {lim['max_transition_ns']}")
    loads = sorted({k[4][1] for k in rec if k[0] == cn and len(k[4]) == 2})
    slews = sorted({k[4][0] for k in rec if k[0] == cn and len(k[4]) == 2})
    if loads != sorted(i2) or slews != sorted(i1):
        fails.append(f"{cn} table indices {slews} x {loads} differ from spec {i1} x {i2}")
    slews_1d = sorted({k[4][0] for k in rec if k[0] == cn and len(k[4]) == 1})
    if slews_1d and slews_1d != sorted(i1):
        fails.append(f"{cn} 1-D table index {slews_1d} differs from spec {i1}")
    got = rec.get((cn, out, "-", "max_capacitance", ()))
    if lim["max_capacitance"] != "largest_characterised_load":
        fails.append(f"spec limits.max_capacitance {lim['max_capacitance']!r} not understood")
    elif got != max(loads or [0]) or got != max(i2):
        fails.append(f"{cn} {out} max_capacitance {got}, largest characterised load {max(i2)}")


TIE_COMMENT = (r"cell \({cell}\) \{{.*?/\* DC test .*?: \w+ ([\d.]+) uA, \w+ = ([\d.]+) V, ([\d.]+) mV from "
               r"\w+ \(limit ([\d.]+) mV\); the limit is reached at ([\d.]+) uA")


def tie_figures(lib_text, cell):
    """(current uA, output V, drop mV, limit mV, limit current uA) stated in a tie cell's
    DC test comment, or None."""
    import re
    m = re.search(TIE_COMMENT.format(cell=cell), lib_text, re.S)
    return tuple(float(g) for g in m.groups()) if m else None


def _tie_figures(lib_path, cn, lg, ind, spec, fails):
    """The DC figures the Liberty states vs the resistor bench: its output level gives the
    cell's output resistance, R_out = drop / current, which predicts the drop at the
    stated current and the current at the limit (the tie is linear at these drops)."""
    tol = spec["tolerances"]["arc_resim"]["rel"]
    vdd = float(ind["corner"]["vdd"])
    tdc = char_settings(spec)["tie_dc"]
    got = tie_figures(Path(lib_path).read_text(), cn)
    if got is None:
        fails.append(f"{cn}: no DC test figures in the Liberty comment")
        return
    i_ua, y_v, drop_mv, lim_mv, ilim_ua = got
    d = float(tdc["max_drop_v"])
    r_load = (vdd - d) / (float(tdc["current_ua"]) * 1e-6)
    yr = ind["tie"]["y_resistor_volts"]
    i_r = (yr if lg.tie_level else vdd - yr) / r_load
    r_out = abs(yr - lg.tie_level * vdd) / i_r
    want = {"drop mV": (drop_mv, r_out * i_ua * 1e-6 * 1000), "limit current uA": (ilim_ua, d / r_out * 1e6),
            "output V": (y_v, vdd - r_out * i_ua * 1e-6 if lg.tie_level else r_out * i_ua * 1e-6)}
    for what, (g, w) in want.items():
        if not within(w, g, tol):
            fails.append(f"{cn} DC test {what}: Liberty states {g:g}, the resistor bench gives {w:.4g} "
                         f"(R_out {r_out:.0f} ohm; tolerance {tol * 100:g}%)")
    if i_ua != float(tdc["current_ua"]) or lim_mv != d * 1000:
        fails.append(f"{cn} DC test at {i_ua} uA / {lim_mv} mV, spec.yaml tie_dc says {tdc}")


def _tie_entries(lib, cn, cell, lg, rec, ind, spec, fails):
    vdd = float(ind["corner"]["vdd"])
    frac = float(spec["tolerances"]["hold_state_rail_frac"])
    tdc = char_settings(spec)["tie_dc"]
    got = rec.get((cn, lg.out, "-", "function", ()))
    shown = ind["tie"]["level_volts"]
    lvl = 1 if shown > (1 - frac) * vdd else 0 if shown < frac * vdd else None
    if got not in (0.0, 1.0) or int(got) != lvl:
        fails.append(f"{cn} {lg.out} function {got!r}: the netlist's output sits at {shown:.4f} V")
    if lvl != lg.tie_level:
        fails.append(f"{cn} {lg.out} sits at {shown:.4f} V, cells/topologies.yaml says tie {lg.tie_level}")
    # the DC test by the resistor bench: beyond the limit voltage <=> the stated current is met
    v_lim = vdd - float(tdc["max_drop_v"]) if lg.tie_level else float(tdc["max_drop_v"])
    yr = ind["tie"]["y_resistor_volts"]
    if (yr < v_lim) if lg.tie_level else (yr > v_lim):
        fails.append(f"{cn} DC test: under the resistor that draws {tdc['current_ua']} uA at {v_lim:g} V the "
                     f"output sits at {yr:.4f} V (spec.yaml characterisation.tie_dc)")
    for pin in cell.find("pin"):
        if pin.find("timing") or pin.find("internal_power"):
            fails.append(f"{cn} pin {pin.args[0]}: a tie cell has no timing arcs or internal power")
        if pin.args[0] != lg.out or pin.attrs.get("direction") != "output":
            fails.append(f"{cn} pin {pin.args[0]}: the tie cell's one pin is output {lg.out}")


def entries(lib_path, inds, spec=None, only=None):
    """Every Liberty entry type of every cell of the file (or of the cells `only`) against
    the independent results inds = {cell: char.resim.run result} (cells without logic
    need none) and spec.yaml."""
    spec = spec or load_spec()
    lib = liberty.parse(Path(lib_path))
    rec = liberty.records(lib)
    cells = library()
    fails = []
    names = [c.args[0] for c in lib.find("cell")]
    if names != list(cells):
        fails.append(f"cells {names} differ from the cell list {list(cells)} (its order)")
    if only is not None:
        cells = {n: c for n, c in cells.items() if n in only}
    lim = spec["limits"]
    got = liberty._val(lib.attrs.get("default_max_transition", "missing"))
    if got != lim["max_transition_ns"]:
        fails.append(f"default_max_transition {got}, spec {lim['max_transition_ns']}")
    for cn, c in cells.items():
        cell = _cell(lib, cn)
        if cell is None:
            continue
        fails += area_entry(lib, cn, rec)
        lg = logic.Logic(c)
        if lg.kind is None:
            pgs = {pg.args[0]: pg.attrs.get("pg_type") for pg in cell.find("pg_pin")}
            if pgs != SUPPLY_PG:
                fails.append(f"{cn} pg_pins {pgs}, expected {SUPPLY_PG}")
            if cell.find("pin"):
                fails.append(f"{cn}: a {c.kind} cell has supply pins only")
            continue
        ind = inds.get(cn)
        if ind is None:
            fails.append(f"{cn}: no independent run to check it against")
            continue
        _common_entries(lib, cn, cell, lg, rec, ind, spec, fails)
        if lg.kind == "tie":
            _tie_entries(lib, cn, cell, lg, rec, ind, spec, fails)
            _tie_figures(lib_path, cn, lg, ind, spec, fails)
            continue
        fails += resim(lib_path, ind, spec)            # delay, transition, internal power
        fails += pin_power(lib_path, ind, spec)        # input pins' internal power
        _timing_entries(lib, cn, cell, lg, rec, ind, spec, fails)
    return fails


def leakage_gmin(a, b, spec=None):
    """Leakage records of two result sets {cell: [[when, state, nW], ...]} (at gmin and
    at a smaller gmin) within tolerances.leakage_gmin rel or the bench's resolution."""
    spec = spec or load_spec()
    rel = spec["tolerances"]["leakage_gmin"]["rel"]
    floor = leak_floor(spec)
    fails = []
    for cn in a:
        ra = {w: v for w, _, v in a[cn]}
        rb = {w: v for w, _, v in b.get(cn, [])}
        if set(ra) != set(rb):
            fails.append(f"{cn}: states {sorted(ra)} vs {sorted(rb)}")
            continue
        for w in ra:
            if not within(ra[w], rb[w], rel, floor):
                fails.append(f"{cn} leakage when {w or '-'}: {ra[w]:.6g} nW, at a ten times smaller gmin "
                             f"{rb[w]:.6g} nW ({(rb[w] / ra[w] - 1) * 100 if ra[w] else float('inf'):+.2f}%, "
                             f"tolerance {rel * 100:g}%)")
    return fails
