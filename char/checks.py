"""Gates on the Liberty files.  Each returns a list of failure texts (empty = pass).

regression()    committed file vs a fresh run: every record within
                tolerances.liberty_regression (rel, or abs_ns on time tables).
resim()         Liberty tables (bilinear at the off-grid point) vs char/resim.py:
                delay, transition, internal energy within tolerances.arc_resim.
pin_power()     the input pins' internal_power (toggles that leave Y unchanged, one
                group per `when` state; 1-D in input transition) vs char/resim.py:
                within tolerances.arc_resim rel, or the absolute floor pin_energy_floor().
entries()       every entry type vs the independent runs and spec.yaml: delay,
                transition, capacitance, internal power, leakage, statetable,
                timing_sense, limits, index values.
"""
from pathlib import Path

from char import liberty, stimulus
from char.common import C2, load_spec, load_topologies

TIME_ENTRIES = liberty.TIME_TABLES
# Absolute floor (pJ) of the input-pin energy check, for values near zero where 5 %
# is finer than two benches with other windows and grids agree.  The measured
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
            abs_ = tol["abs_ns"] if k[3] in TIME_ENTRIES else 0.0
            if not within(ref, val, tol["rel"], abs_):
                fails.append(f"{k}: committed {ref:g}, fresh {val:g} "
                             f"(tolerance {tol['rel'] * 100:g}%{f' or {abs_ * 1000:g} ps' if abs_ else ''})")
        elif ref != val:
            fails.append(f"{k}: committed {ref!r}, fresh {val!r}")
    return fails


def _table_at(lib, pin, related, table, x, y):
    i1, i2, rows = liberty.arc_table(lib, C2, "Y", related, table)
    return liberty.bilinear(i1, i2, rows, x, y)


def resim(lib_path, ind, spec=None):
    """Delay, transition and internal energy of every arc vs the independent bench."""
    spec = spec or load_spec()
    tol = spec["tolerances"]["arc_resim"]
    lib = liberty.parse(Path(lib_path))
    x, y = ind["slew_ns"], ind["load_pf"]
    fails = []
    for (pin, edge), m in sorted(ind["arcs"].items()):
        for qty, table, abs_ in (("delay", f"cell_{edge}", tol["abs_ns"]),
                                 ("slew", f"{edge}_transition", tol["abs_ns"]),
                                 ("energy", f"{edge}_power", 0.0)):
            try:
                v = _table_at(lib, "Y", pin, table, x, y)
            except Exception as e:  # a missing or broken table is a failure, not a crash
                fails.append(f"{pin}->Y {table}: {e}")
                continue
            if not within(m[qty], v, tol["rel"], abs_):
                fails.append(f"{pin}->Y {table} at {x} ns, {y} pF: Liberty {v:.4f}, independent "
                             f"{m[qty]:.4f} ({(v / m[qty] - 1) * 100:+.1f}%, tolerance {tol['rel'] * 100:g}%"
                             f"{f' or {abs_ * 1000:g} ps' if abs_ else ''})")
    return fails


def pin_energy_floor(spec=None):
    spec = spec or load_spec()
    return spec["tolerances"]["arc_resim"]["abs_pj"]


def pin_power(lib_path, ind, spec=None):
    """Internal energy of every input toggle that leaves Y unchanged (an input pin's
    internal_power group, picked by its `when`, interpolated at the independent
    bench's slew) vs the independent bench, and no group the bench did not see."""
    spec = spec or load_spec()
    rel, floor = spec["tolerances"]["arc_resim"]["rel"], pin_energy_floor(spec)
    lib = liberty.parse(Path(lib_path))
    x = ind["slew_ns"]
    fails = []
    wanted = {}
    for (pin, edge, when), ref in sorted(ind["pin_energy"].items()):
        key = frozenset(liberty.when_levels(when).items())
        wanted.setdefault(pin, set()).add(key)
        groups = [g for w, g in liberty.pin_power_groups(lib, C2, pin).items()
                  if frozenset(liberty.when_levels(w).items()) == key]
        if len(groups) != 1:
            fails.append(f"pin {pin} internal_power when {when}: {len(groups)} groups, expected 1")
            continue
        try:
            i1, i2, rows = liberty.table_values(groups[0].find(f"{edge}_power")[0])
            if i2 is not None or len(rows) != 1:
                raise ValueError("not a 1-D table over input transition")
            v = liberty.interp1(i1, rows[0], x)
        except Exception as e:  # a missing or broken table is a failure, not a crash
            fails.append(f"pin {pin} {edge}_power when {when}: {e}")
            continue
        if not within(ref, v, rel, floor):
            fails.append(f"pin {pin} {edge}_power when {when} at {x} ns: Liberty {v:.5f} pJ, independent "
                         f"{ref:.5f} pJ ({v - ref:+.5f}; tolerance {rel * 100:g}% or {floor * 1000:g} fJ)")
    for pin, keys in sorted(wanted.items()):
        for w in liberty.pin_power_groups(lib, C2, pin):
            if frozenset(liberty.when_levels(w).items()) not in keys:
                fails.append(f"pin {pin} internal_power when {w}: no toggle of {pin} leaves Y unchanged "
                             f"in that state in the independent run")
    return fails


def _layout_sizes(lib):
    from char import area
    lef = area.lef_sizes()
    out = {}
    for cell in lib.find("cell"):
        cn = cell.args[0]
        size = area.gds_size(cn)
        if size:
            out[cn] = (size, f"build/gds/{cn}.gds boundary")
        elif cn in lef:
            out[cn] = (lef[cn], "lib/lef/yarcs.lef SIZE")
        else:
            out[cn] = (None, None)
    return out


def entries(lib_path, ind, spec=None):
    """Every Liberty entry type of the C2 against the independent results `ind`
    (char.resim.run) and spec.yaml."""
    spec = spec or load_spec()
    tol = spec["tolerances"]["arc_resim"]
    lib = liberty.parse(Path(lib_path))
    rec = liberty.records(lib)
    vdd = float(ind["corner"]["vdd"])
    fails = list(resim(lib_path, ind, spec))          # delay, transition, internal power
    fails += pin_power(lib_path, ind, spec)           # input pins' internal power
    cell = lib.find("cell", C2)
    if not cell:
        return fails + [f"no cell {C2}"]
    cell = cell[0]

    # timing_sense: the sense the transistor-level run shows for each input
    for pin in ("A", "B"):
        up = ind["arcs"].get((pin, "rise"))
        dn = ind["arcs"].get((pin, "fall"))
        follows = up and dn and up["y_from"] == 0 and up["y_to_volts"] > 0.5 * vdd \
            and dn["y_from"] == 1 and dn["y_to_volts"] < 0.5 * vdd
        sense = "positive_unate" if follows else "not positive_unate"
        try:
            got = liberty.timing_group(lib, C2, "Y", pin).attrs.get("timing_sense")
        except Exception as e:
            fails.append(f"timing {pin}->Y: {e}")
            continue
        if got != sense:
            fails.append(f"timing_sense {pin}->Y: Liberty {got}, simulation shows {sense}")

    # capacitance: largest charge per volt over the pin's edges in the independent run
    for pin in ("A", "B"):
        steps = [s for s in ind["steps"] if s["pin"] == pin]
        for attr, sel in (("capacitance", steps),
                          ("rise_capacitance", [s for s in steps if s["edge"] == "rise"]),
                          ("fall_capacitance", [s for s in steps if s["edge"] == "fall"])):
            ref = max(s["pin_cap"] for s in sel)
            got = rec.get((C2, pin, "-", attr, ()))
            if not isinstance(got, float) or not within(ref, got, tol["rel"]):
                fails.append(f"{pin} {attr}: Liberty {got}, independent {ref:.5f} pF "
                             f"(largest over the pin's edges, tolerance {tol['rel'] * 100:g}%)")

    # leakage per state
    ins, node = ["A", "B"], "Y"
    for (a, b, q), ref in sorted(ind["leakage"].items()):
        when = " & ".join(("" if v else "!") + p for p, v in zip(ins + [node], (a, b, q)))
        got = rec.get((C2, "-", when, "leakage_power", ()))
        if not isinstance(got, float) or not within(ref, got, tol["rel"]):
            fails.append(f"leakage_power when {when}: Liberty {got}, independent {ref:.5g} nW")
    got = rec.get((C2, "-", "-", "cell_leakage_power", ()))
    mean = sum(ind["leakage"].values()) / len(ind["leakage"])
    if not isinstance(got, float) or not within(mean, got, tol["rel"]):
        fails.append(f"cell_leakage_power: Liberty {got}, independent mean over states {mean:.5g} nW")

    # area: the layout's cell boundary (GDS), else the LEF SIZE
    for cn, (w_h, src) in _layout_sizes(lib).items():
        got = rec.get((cn, "-", "-", "area", ()))
        if w_h is None:
            fails.append(f"{cn} area: no GDS or LEF view to check it against")
        elif not isinstance(got, float) or abs(got - w_h[0] * w_h[1]) > 1e-4:
            fails.append(f"{cn} area: Liberty {got}, {src} {w_h[0]:g} x {w_h[1]:g} = {w_h[0] * w_h[1]:.4f}")

    # statetable: predicts the level the transistor-level run settled at after every edge
    try:
        inputs, rows = stimulus.statetable_of(lib)
        q = 0
        for k, s in enumerate(ind["steps"]):
            q = stimulus.next_state(inputs, rows, (s["A"], s["B"]), q)
            lvl = 1 if s["y_volts"] > 0.9 * vdd else 0 if s["y_volts"] < 0.1 * vdd else None
            if lvl != q:
                fails.append(f"statetable: after edge {k} (A={s['A']} B={s['B']}) it gives IQ={q}, "
                             f"the netlist settled at Y={s['y_volts']:.3f} V")
                break
        # and it is the function of cells/topologies.yaml
        want = liberty.statetable_rows(load_topologies()["cells"][C2])[2]
        have = [(" ".join(r[0]), r[1], r[2]) for r in rows]
        if sorted(have) != sorted((" ".join(r[:-2]), r[-2], r[-1]) for r in want):
            fails.append(f"statetable {have} differs from cells/topologies.yaml next_state")
        y = [p for p in cell.find("pin") if p.args[0] == "Y"]
        if not y or y[0].attrs.get("state_function") != "IQ" or y[0].attrs.get("internal_node") != "IQ":
            fails.append("pin Y: state_function / internal_node must be IQ")
    except Exception as e:
        fails.append(f"statetable: {e}")

    # limits and index values from spec.yaml
    lim = spec["limits"]
    libs = spec["liberty"]
    i1, i2 = libs["index_1_input_transition_ns"], libs["index_2_output_load_pf"]
    got = liberty._val(lib.attrs.get("default_max_transition", "missing"))
    if got != lim["max_transition_ns"]:
        fails.append(f"default_max_transition {got}, spec {lim['max_transition_ns']}")
    for pin in ("A", "B"):
        got = rec.get((C2, pin, "-", "max_transition", ()))
        if got != lim["max_transition_ns"]:
            fails.append(f"{pin} max_transition {got}, spec {lim['max_transition_ns']}")
    loads = sorted({k[4][1] for k in rec if k[0] == C2 and len(k[4]) == 2})
    slews = sorted({k[4][0] for k in rec if k[0] == C2 and len(k[4]) == 2})
    if loads != sorted(i2) or slews != sorted(i1):
        fails.append(f"table indices {slews} x {loads} differ from spec {i1} x {i2}")
    slews_1d = sorted({k[4][0] for k in rec if k[0] == C2 and len(k[4]) == 1})
    if slews_1d != sorted(i1):
        fails.append(f"1-D table index {slews_1d} differs from spec {i1}")
    got = rec.get((C2, "Y", "-", "max_capacitance", ()))
    if lim["max_capacitance"] != "largest_characterised_load":
        fails.append(f"spec limits.max_capacitance {lim['max_capacitance']!r} not understood")
    elif got != max(loads or [0]) or got != max(i2):
        fails.append(f"Y max_capacitance {got}, largest characterised load {max(loads or [0])}")
    return fails
