"""Liberty reading, for every reader of the library (the kit's cells, the characterisation,
the datasheets, the report, the tests): parse() reads any Liberty file into groups;
records() flattens it into {(cell, pin, arc, entry, index): value} so two files are
compared number by number (char/checks.py).  `arc` is the related pin of a
timing/internal_power group ("-" for a pin's own entries, the `when` condition for
leakage).  A library-level `define` is kept per attribute name (attrs key
"define(<name>)").  It reads text only: the writer is char/liberty.py.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """Liberty text that cannot be read, or an entry it does not hold; the message names
    the file where there is one."""


# ---------------------------------------------------------------- reading
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # simple + complex attributes (last wins)
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    text = text.replace("\\\n", " ")
    pos = 0
    out = []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise LibertyError(f"Liberty: cannot read text at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1):
            continue
        if m.group(2):
            out.append(("str", m.group(2)[1:-1].replace("\\\n", " ")))
        elif m.group(3):
            out.append(("p", m.group(3)))
        elif m.group(4):
            out.append(("w", m.group(4)))
    return out


def parse(path_or_text):
    """Parse Liberty text (or a file path) into the top Group (the library)."""
    text, where = path_or_text, "Liberty text"
    if isinstance(path_or_text, Path) or (isinstance(path_or_text, str) and "\n" not in path_or_text
                                           and Path(path_or_text).exists()):
        where = str(path_or_text)
        try:
            text = Path(path_or_text).read_text()
        except OSError as e:
            raise LibertyError(f"{where}: cannot read Liberty file ({e})")
    hit = _PARSED.get(text)
    if hit is not None:
        return hit
    try:
        top = _parse_tokens(_tokens(text))
    except IndexError:
        raise LibertyError(f"{where}: Liberty text ends inside a group or attribute")
    except LibertyError as e:
        raise LibertyError(f"{where}: {e}")
    # the last few texts parsed, by their content: a check that reads one file several
    # times (char/checks.py entries: three) parses it once; no reader changes the tree
    _PARSED[text] = top
    while len(_PARSED) > _PARSED_MAX:
        _PARSED.pop(next(iter(_PARSED)))
    return top


_PARSED, _PARSED_MAX = {}, 4


def _parse_tokens(toks):
    pos = 0

    def expect(p):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != ("p", p):
            raise LibertyError(f"Liberty: expected {p!r} at token {pos}: {toks[pos:pos + 5]}")
        pos += 1

    def body(g):
        nonlocal pos
        while pos < len(toks) and toks[pos] != ("p", "}"):
            kind, name = toks[pos]
            pos += 1
            if toks[pos] == ("p", ":"):
                pos += 1
                val = []
                while toks[pos] != ("p", ";"):
                    val.append(toks[pos][1])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == ("p", "("):
                pos += 1
                args = []
                while toks[pos] != ("p", ")"):
                    if toks[pos] != ("p", ","):
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == ("p", "{"):
                    pos += 1
                    sub = Group(name, args)
                    body(sub)
                    expect("}")
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ("p", ";"):
                        pos += 1
                    # a library holds one define per attribute: each kept under its own key
                    g.attrs[f"define({args[0]})" if name == "define" and args else name] = args
            else:
                raise LibertyError(f"Liberty: unexpected token {toks[pos]} after {name}")

    root = Group("root", [])
    body(root)
    libs = root.find("library")
    if len(libs) != 1:
        raise LibertyError("Liberty: expected one library group")
    return libs[0]


def _nums(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table_values(g):
    """(index_1, index_2 or None, 2-D list of values) of a table group."""
    i1 = _nums(g.attrs["index_1"][0]) if "index_1" in g.attrs else None
    i2 = _nums(g.attrs["index_2"][0]) if "index_2" in g.attrs else None
    rows = [_nums(r) for r in g.attrs["values"]]
    return i1, i2, rows


def records(lib):
    """Flatten a parsed library: {(cell, pin, arc, entry, index): value}.

    Numbers are floats, the rest strings.  index is () for a scalar and (i, j)
    for a table cell.  Table indices are stored as entries of their own."""
    rec = {}
    for cell in lib.find("cell"):
        cn = cell.args[0]
        for k, v in cell.attrs.items():
            rec[(cn, "-", "-", k, ())] = _val(v)
        for lk in cell.find("leakage_power"):
            rec[(cn, "-", lk.attrs.get("when", "-"), "leakage_power", ())] = _val(lk.attrs["value"])
        for st in cell.find("statetable"):
            rec[(cn, "-", " ".join(st.args), "statetable", ())] = " ".join(st.attrs["table"].split())
        for pg in cell.find("pg_pin"):
            for k, v in pg.attrs.items():
                rec[(cn, pg.args[0], "-", k, ())] = _val(v)
        for pin in cell.find("pin"):
            pn = pin.args[0]
            for k, v in pin.attrs.items():
                rec[(cn, pn, "-", k, ())] = _val(v)
            for grp in pin.find("timing") + pin.find("internal_power"):
                arc = grp.attrs.get("related_pin", "-")
                if "when" in grp.attrs:     # an input pin's groups differ by state only
                    arc = f"{arc} when {grp.attrs['when']}"
                pref = "" if grp.kind == "timing" else "power:"
                for k, v in grp.attrs.items():
                    rec[(cn, pn, arc, pref + k, ())] = _val(v)
                for t in grp.groups:
                    i1, i2, rows = table_values(t)
                    name = t.kind
                    for i, r in enumerate(rows):
                        for j, v in enumerate(r):
                            idx = (i1[i] if i2 is not None else i1[j],) + ((i2[j],) if i2 is not None else ())
                            rec[(cn, pn, arc, name, idx)] = v
    return rec


def _val(v):
    if isinstance(v, list):
        return " ".join(v)
    try:
        return float(v)
    except ValueError:
        return v


def arc_table(lib, cell, pin, related, table):
    """(index_1, index_2, values) of one table of a timing or internal_power group."""
    for c in lib.find("cell", cell):
        for p in c.find("pin", pin):
            for g in p.find("timing") + p.find("internal_power"):
                if g.attrs.get("related_pin", "-") == related:
                    for t in g.find(table):
                        return table_values(t)
    raise LibertyError(f"Liberty: no table {table} for {cell}/{pin} related to {related}")


def pin_power_groups(lib, cell, pin):
    """{when text: internal_power group} of an input pin (groups with a `when`)."""
    out = {}
    for c in lib.find("cell", cell):
        for p in c.find("pin", pin):
            for g in p.find("internal_power"):
                if "when" in g.attrs:
                    out[g.attrs["when"]] = g
    return out


def timing_group(lib, cell, pin, related):
    for c in lib.find("cell", cell):
        for p in c.find("pin", pin):
            for g in p.find("timing"):
                if g.attrs.get("related_pin") == related:
                    return g
    raise LibertyError(f"Liberty: no timing group {cell}/{pin} <- {related}")


def bilinear(i1, i2, rows, x, y):
    """Bilinear interpolation (extrapolation at the ends) of a table at (x, y)."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(i1, x)
    if i2 is None:
        return rows[0][i] + fx * (rows[0][i + 1] - rows[0][i]) if len(rows) == 1 else None
    j, fy = seg(i2, y)
    v00, v01 = rows[i][j], rows[i][j + 1]
    v10, v11 = rows[i + 1][j], rows[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def interp1(idx, vals, x):
    k = 0
    while k < len(idx) - 2 and x > idx[k + 1]:
        k += 1
    f = (x - idx[k]) / (idx[k + 1] - idx[k])
    return vals[k] + f * (vals[k + 1] - vals[k])
