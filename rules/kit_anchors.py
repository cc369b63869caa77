"""Every rule of rules/sky130_hv.py anchored to the kit's own statement of it.

The kit files are read at run time, each parsed once per process:
  MAG = $PDK_ROOT/$PDK/libs.tech/magic/sky130A.tech: its drc section (each rule with its
        value and a why-text naming the rule id) and its cifoutput styles (the recipes
        by which Magic draws the implant and npc layers);
  KLD = $PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc: each check by output name.
A rule the kit states nowhere machine-readable is pinned by value with its documented
source (SkyWater SKY130 periphery rules, skywater-pdk docs/rules/periphery: id and text).

Each anchor gives the kit value as a sum of kit statements (coefficient x statement),
so a rule the kit states only inside a sum (Magic's 760 = diff/tap.20 + diff/tap.17,19)
is the sum minus the kit's own statement of the other term, never minus the table's:
a change to one table rule then disagrees with exactly that rule's anchor.

Units: Magic drc distances are in lambda / (drc scalefactor), areas in that unit squared;
lambda = (scalefactor of the first cifoutput style) CIF units; CIF units of a style are nm
when its scalefactor line says `nanometers` (else centimicrons); cifwidth/cifspacing rules
are in the CIF units of the drc section's `cifstyle`.  All are read from the file.

mismatches(table) lists every disagreement: rule key, table value, kit value and where
the kit states it (file:line and the statement) or the documented source.  A missing or
unreadable kit file raises KitError naming the file (message starts with 'nokit').
"""
import os
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

MAG_REL = "libs.tech/magic/sky130A.tech"
KLD_REL = "libs.tech/klayout/drc/sky130A_mr.drc"
TOL = 1e-9          # um / um2: kit values are exact in nm, the table on a 5 nm grid
NDIGITS = 9         # kit values rounded here (float noise of the unit conversion)


class KitError(RuntimeError):
    """A kit file missing, unreadable or without the section an anchor reads."""


# --- kit files -------------------------------------------------------------------

def kit_files(pdk_root=None, pdk=None):
    """{'MAG': Path, 'KLD': Path} under $PDK_ROOT/$PDK (default sky130A); a missing root
    or file is a KitError naming it."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    name = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("nokit: PDK_ROOT is not set (expected e.g. /opt/pdk with sky130A inside)")
    out = {}
    for tag, rel in (("MAG", MAG_REL), ("KLD", KLD_REL)):
        p = Path(root) / name / rel
        if not p.is_file():
            raise KitError(f"nokit: kit file {p} is missing (PDK_ROOT={root}, PDK={name})")
        out[tag] = p
    return out


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as e:
        raise KitError(f"nokit: kit file {path} is unreadable: {e.strerror or e}") from None


def _stamp(path):
    try:
        st = Path(path).stat()
    except OSError:
        raise KitError(f"nokit: kit file {path} is missing") from None
    return str(path), st.st_mtime_ns, st.st_size


def _logical_lines(lines, first):
    """(line number, text) with backslash continuations joined and comments dropped."""
    out, buf, start = [], "", None
    for i, raw in enumerate(lines, first):
        s = raw.rstrip()
        if not buf and s.lstrip().startswith("#"):
            continue
        if start is None:
            start = i
        if s.endswith("\\"):
            buf += s[:-1] + " "
            continue
        buf += s
        if buf.strip():
            out.append((start, buf.strip()))
        buf, start = "", None
    if buf.strip():
        out.append((start, buf.strip()))
    return out


def _section(lines, name, path):
    """(first line number, lines) of a top-level Magic tech section `name` ... `end`."""
    for i, s in enumerate(lines):
        if s.strip() == name and not s[:1].isspace():
            for j in range(i + 1, len(lines)):
                if lines[j].strip() == "end" and not lines[j][:1].isspace():
                    return i + 2, lines[i + 1:j]
            raise KitError(f"nokit: kit file {path}: section '{name}' has no 'end'")
    raise KitError(f"nokit: kit file {path}: no '{name}' section (not a Magic tech file?)")


def _num(tok, i, path, n):
    """Number tok[i] of kit file `path` line n, or a KitError naming them."""
    try:
        return float(tok[i])
    except (IndexError, ValueError):
        raise KitError(f"nokit: kit file {path}:{n}: cannot read a number in "
                       f"'{' '.join(tok)}'") from None


def _cif_unit_nm(args):
    """nm per CIF unit of a cifoutput style from its scalefactor arguments."""
    if "nanometers" in args:
        return 1.0
    if "angstroms" in args:
        return 0.1
    return 10.0     # centimicrons


# --- Magic tech file ---------------------------------------------------------------

@dataclass(frozen=True)
class MagRule:
    line: int
    keyword: str
    args: tuple
    why: str
    value: object       # um (um2 for area), None if the keyword states no distance
    full: bool          # active in drc(full), the style the project runs


@dataclass(frozen=True)
class CifOp:
    line: int
    style: str
    layer: str          # the (temp)layer the op builds
    src: str            # the layer's source types
    op: str
    args: tuple
    value: object       # um


# value argument index per drc keyword; 'cif' rules are in CIF units of the drc cifstyle
_MAG_VALUE = {"width": (1, "drc"), "spacing": (2, "drc"), "surround": (2, "drc"),
              "overhang": (2, "drc"), "extend": (2, "drc"), "edge4way": (2, "drc"),
              "area": (1, "area"), "widespacing": (3, "drc"),
              "cifwidth": (1, "cif"), "cifspacing": (2, "cif"), "cifmaxwidth": (1, "cif")}


@lru_cache(maxsize=None)
def _magic(stamp):
    path = stamp[0]
    lines = _read(path).splitlines()
    # cifoutput: styles, their CIF units and each layer's ops
    first, body = _section(lines, "cifoutput", path)
    styles, ops, style, layer, src = {}, [], None, None, ""
    for n, s in _logical_lines(body, first):
        tok = s.split()
        if tok[0] == "style":
            style, layer = tok[1], None
        elif tok[0] == "scalefactor" and style is not None:
            styles[style] = (_num(tok, 1, path, n), _cif_unit_nm(tok[2:]))
        elif tok[0] in ("layer", "templayer") and len(tok) >= 2:
            layer, src = tok[1], " ".join(tok[2:])
        elif layer is not None and style in styles:
            unit = styles[style][1]
            ops.append(CifOp(n, style, layer, src, tok[0], tuple(tok[1:]),
                             _cif_value(tok[0], tok[1:], unit)))
    if not styles:
        raise KitError(f"nokit: kit file {path}: cifoutput has no style with a scalefactor")
    lam_nm = next(iter(styles.values()))
    lam_nm = lam_nm[0] * lam_nm[1]
    # drc section
    first, body = _section(lines, "drc", path)
    rules, drc_scale, cifstyle, full = [], None, None, True
    for n, s in _logical_lines(body, first):
        head, _, why = s.partition('"')
        why = why.rstrip().rstrip('"')
        tok = head.split()
        if not tok:
            continue
        kw = tok[0]
        if kw == "style":
            full = True
            continue
        if kw == "scalefactor":
            drc_scale = _num(tok, 1, path, n)
            continue
        if kw == "cifstyle":
            cifstyle = tok[1]
            continue
        if kw == "variants":
            spec = "".join(tok[1:])
            full = spec == "*" or "(full)" in spec.split(",")
            continue
        value = None
        if kw in _MAG_VALUE:
            idx, kind = _MAG_VALUE[kw]
            if drc_scale is None:
                raise KitError(f"nokit: kit file {path}:{n}: drc rule before the drc scalefactor")
            raw = _num(tok, 1 + idx, path, n)
            if kind == "drc":
                value = raw * lam_nm / drc_scale / 1000.0
            elif kind == "area":
                value = raw * (lam_nm / drc_scale) ** 2 / 1e6
            else:
                if cifstyle not in styles:
                    raise KitError(f"nokit: kit file {path}:{n}: cif rule with no known cifstyle")
                value = raw * styles[cifstyle][1] / 1000.0
            value = round(value, NDIGITS)
        rules.append(MagRule(n, kw, tuple(tok[1:]), why, value, full))
    if drc_scale is None:
        raise KitError(f"nokit: kit file {path}: the drc section has no scalefactor")
    return tuple(rules), tuple(ops)


def _cif_value(op, args, unit_nm):
    """Distance (um) of a cifoutput op: grow/shrink N; bloat-* types * N ..."""
    try:
        if op in ("grow", "shrink", "grow-min"):
            return round(float(args[0]) * unit_nm / 1000.0, NDIGITS)
        if op.startswith("bloat-") and op != "bloat-all" and len(args) >= 3 and args[1] == "*":
            return round(float(args[2]) * unit_nm / 1000.0, NDIGITS)
    except ValueError:
        return None
    return None


_LITERAL = re.compile(r"<\s*([0-9]*\.?[0-9]+)\s*um(\^2)?")


def unit_checks(files=None):
    """The units read against the kit's own words: each Magic drc rule whose why-text
    writes its value out ('< 2.0um', '< 0.07011um^2'; cifmaxwidth recipes left out, and an
    area rule whose text gives a length) must come out at that value.  Returns (number of
    such rules, [disagreements naming file:line])."""
    files = files or kit_files()
    rules, _ = _magic(_stamp(files["MAG"]))
    n, bad = 0, []
    for r in rules:
        m = _LITERAL.search(r.why)
        if not m or r.keyword == "cifmaxwidth" or r.value is None:
            continue
        if (r.keyword == "area") != bool(m.group(2)):
            continue
        n += 1
        if abs(float(m.group(1)) - r.value) > TOL:
            bad.append(f"{Path(files['MAG']).name}:{r.line} '{r.why}' read as {r.value:g}")
    return n, bad


# --- KLayout deck --------------------------------------------------------------------

@dataclass(frozen=True)
class KldCheck:
    line: int
    name: str
    op: str             # width | space | separation | enclosing | area | drc_width |
    value: object       # drc_length | bool (a containment: no distance) | other
    text: str


_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"')
_NUM = r"([0-9]*\.?[0-9]+)"
_KLD_OPS = (
    ("area", re.compile(r"\.with_area\(\s*(?:nil\s*,|0\s*\.\.)\s*" + _NUM + r"\s*\)")),
    ("drc_width", re.compile(r"\.drc\(\s*width\s*[<>]=?\s*" + _NUM + r"\s*\)")),
    ("drc_length", re.compile(r"\.drc\(\s*length\s*[<>]=?\s*" + _NUM + r"\s*\)")),
    ("width", re.compile(r"\.width\(\s*" + _NUM + r"\s*,")),
    ("space", re.compile(r"\.space\(\s*" + _NUM + r"\s*,")),
    ("separation", re.compile(r"\.separation\([^,()]+(?:\([^()]*\))*[^,()]*,\s*" + _NUM + r"\s*,")),
    ("enclosing", re.compile(r"\.enclosing\([^,()]+(?:\([^()]*\))*[^,()]*,\s*" + _NUM + r"\s*,")),
)


@lru_cache(maxsize=None)
def _klayout(stamp):
    path = stamp[0]
    out = []
    for n, s in enumerate(_read(path).splitlines(), 1):
        code = "" if s.lstrip().startswith("#") else s
        m = _OUTPUT.search(code)
        if not m:
            continue
        chain = code[:m.start()]
        op, value = "other", None
        for name, rx in _KLD_OPS:
            k = rx.search(chain)
            if k:
                op, value = name, round(float(k.group(1)), NDIGITS)
                break
        else:
            # a layer difference with no distance: what lies outside is flagged (enclosure 0)
            rhs = chain.split("=", 1)[-1]
            if ".not(" in rhs and not re.search(r"\d", rhs):
                op, value = "bool", 0.0
        out.append(KldCheck(n, m.group(1), op, value, s.strip()))
    if not out:
        raise KitError(f"nokit: kit file {path}: no .output(...) checks (not a KLayout DRC deck?)")
    return tuple(out)


# --- anchor terms ----------------------------------------------------------------------

@dataclass(frozen=True)
class Found:
    value: float
    where: str


def _one(path, matches, desc):
    """All matching statements must state one value; none is a miss (None)."""
    if not matches:
        return None
    vals = {m.value for m in matches}
    if len(vals) != 1 or None in vals:
        lines = ", ".join(f"{m.line}: {m.value}" for m in matches)
        return Found(None, f"{Path(path).name}: {desc} states different values ({lines})")
    m = matches[0]
    return Found(m.value, f"{Path(path).name}:{m.line} {desc}")


@dataclass(frozen=True)
class Mag:
    """A Magic drc rule: keyword, a tag in its why-text (the rule id as Magic names it),
    optionally a further why substring and a token of its first layer list."""
    keyword: str
    tag: str
    has: str = ""
    layer: str = ""

    def find(self, files):
        rules, _ = _magic(_stamp(files["MAG"]))
        hit = [r for r in rules if r.full and r.keyword == self.keyword and self.tag in r.why
               and self.has in r.why and (not self.layer or self.layer in r.args[0].split(","))]
        return _one(files["MAG"], hit, self.describe())

    def describe(self):
        extra = f" on {self.layer}" if self.layer else ""
        has = f" '{self.has}'" if self.has else ""
        return f"drc {self.keyword}{extra}{has} {self.tag}"


@dataclass(frozen=True)
class Cif:
    """An op of a Magic cifoutput layer recipe (the kit draws that layer this way)."""
    style: str
    layer: str
    src: str
    op: str
    arg0: str = ""

    def find(self, files):
        _, ops = _magic(_stamp(files["MAG"]))
        hit = [o for o in ops if o.style == self.style and o.layer == self.layer
               and o.src == self.src and o.op == self.op and (not self.arg0 or o.args[:1] == (self.arg0,))]
        return _one(files["MAG"], hit[:1], self.describe())   # the first such op of the recipe

    def describe(self):
        a = f" {self.arg0} *" if self.arg0 else ""
        return f"cifoutput {self.style}: {self.layer} ({self.src}) first {self.op}{a}"


@dataclass(frozen=True)
class Kld:
    """A check of the kit's KLayout deck by its output name and operation."""
    name: str
    op: str

    def find(self, files):
        hit = [c for c in _klayout(_stamp(files["KLD"])) if c.name == self.name and c.op == self.op]
        return _one(files["KLD"], hit, self.describe())

    def describe(self):
        return f'output "{self.name}" ({self.op})'


@dataclass(frozen=True)
class Doc:
    """A rule stated nowhere machine-readable in the kit: documented source, pinned value."""
    rule: str
    text: str
    value: float

    def find(self, files):
        return Found(self.value, self.describe())

    def describe(self):
        return f"PER {self.rule} '{self.text}' {self.value} (SkyWater periphery rules; pinned)"


@dataclass(frozen=True)
class Anchor:
    key: str
    terms: tuple        # ((coefficient, term), ...): kit value = sum of coefficient x value
    how: str            # how the kit's statement maps onto the table's rule

    def kit_value(self, files):
        """(value or None, where)."""
        total, where = 0.0, []
        for coef, term in self.terms:
            f = term.find(files)
            if f is None:
                return None, f"not found in the kit: {term.describe()}"
            if f.value is None:
                return None, f.where
            total += coef * f.value
            where.append(f.where if coef == 1 else f"{coef:g} x [{f.where}]")
        return round(total, NDIGITS), " + ".join(where)

    @property
    def pinned(self):
        return any(isinstance(t, Doc) for _, t in self.terms)


def _a(key, how, *terms):
    terms = tuple(t if isinstance(t, tuple) else (1, t) for t in terms)
    if key in ANCHORS:
        raise ValueError(f"rules/kit_anchors.py: anchor {key} defined twice")
    ANCHORS[key] = Anchor(key, terms, how)


ANCHORS = {}
GDS = "gdsii"       # Magic's GDS output style: the layers it draws

# hvi, HV nwell
_a("hvi.1", "same rule", Kld("hvi.1", "width"))
_a("hvi.2a", "same rule", Kld("hvi.2a", "space"))
_a("hvdifftap.22", "Magic states hvdifftap.22 only inside LV-to-MV diffusion spacing 0.36 = diff/tap.23 + "
   "diff/tap.22; minus diff/tap.23, which the kit states nowhere alone (pinned)",
   Mag("spacing", "(diff/tap.23 + diff/tap.22)"),
   (-1, Doc("hvdifftap.23", "Space between diff or tap outside Hvi and Hvi", 0.18)))
_a("nwell.1", "same rule", Kld("nwell.1", "width"))
_a("nwell.8", "same rule (PER hvnwell.8)", Mag("cifspacing", "(nwell.8)", has="HV nwell to HV nwell"))
_a("nwell.9", "same rule (PER hvnwell.9): nwell touching hvi outside hvi is flagged, enclosure 0",
   Kld("nwell.9", "bool"))
# HV diffusion / tap (Magic names the HV rules diff/tap.N)
_a("hvdifftap.14", "same rule", Mag("width", "(diff/tap.14)", has="MV Diffusion width"))
_a("hvdifftap.15a", "same rule", Mag("spacing", "(diff/tap.15a)"))
_a("hvdifftap.15b", "same rule", Mag("spacing", "(diff/tap.15b)"))
_a("hvdifftap.17", "same rule", Mag("surround", "(diff/tap.17)"))
_a("hvdifftap.18", "Magic checks MV n-diff to nwell at 0.34 (diff/tap.9) only; the table keeps "
   "the HV rule (also hvdifftap.24, nwell to N+ Hdiff 0.43)",
   Doc("hvdifftap.18", "Spacing of N+ diff to HV_nwell (rule exempted inside UHVI)", 0.43))
_a("hvdifftap.19", "same rule", Mag("surround", "(diff/tap.19)"))
_a("hvdifftap.20", "Magic states p-tap to nwell only inside 0.76 = diff/tap.20 + diff/tap.17,19 "
   "(p-tap to diffusion in nwell); minus Magic's diff/tap.17",
   Mag("spacing", "(diff/tap.20 + diff/tap.17,19)"), (-1, Mag("surround", "(diff/tap.17)")))
_a("difftap.3", "same rule", Kld("difftap.3", "space"))
# hvntm
_a("hvntm.1", "same rule", Kld("hvntm.1", "width"))
_a("hvntm.2", "same rule", Kld("hvntm.2", "space"))
_a("hvntm.3", "Magic states hvntm.3 inside MV n-diode spacing 1.07 = hvntm.2 + 2 x hvntm.3; "
   "(that - Magic's hvntm.2) / 2",
   (0.5, Mag("spacing", "(hvntm.2 + 2 * hvntm.3)")), (-0.5, Mag("cifspacing", "(hvntm.2)")))
_a("hvntm.5", "the kit has no p+ diff to hvntm rule (Magic regenerates hvntm, the KLayout deck "
   "checks only hvntm.1/2)",
   Doc("hvntm.5", "Space, no overlap, between p+_diff and hvntm", 0.185))
_a("hvntm.6a", "Magic draws HVNTM and-not (MV p-tap grown by this): its hvntm keeps this "
   "space from a p+ tap",
   Cif(GDS, "hvntm_block", "*mvpsd", "grow"))
# implants (the KLayout deck calls the periphery width nsdm.2 and the spacing nsdm.1)
_a("nsd.1", "kit output nsdm.2 is the width check", Kld("nsdm.2", "width"))
_a("nsd.2", "kit output nsdm.1 is the spacing check", Kld("nsdm.1", "space"))
_a("psd.1", "kit output psdm.2 is the width check", Kld("psdm.2", "width"))
_a("psd.2", "kit output psdm.1 is the spacing check", Kld("psdm.1", "space"))
_a("nsd.5a", "Magic draws NSDM as n diffusion bloated by this (0 toward a butting p-tap)",
   Cif(GDS, "baseNSDM", "ndiffres,mvndiffres", "bloat-or", "allnactivenontap"))
_a("psd.5a", "Magic draws PSDM as p diffusion bloated by this (0 toward a butting n-tap)",
   Cif(GDS, "basePSDM", "pdiffres,mvpdiffres", "bloat-or", "allpactivenontap"))
# poly
_a("poly.1a", "same rule", Kld("poly.1a", "width"))
_a("hvpoly.13", "Magic's MV gate length rule poly.13", Mag("edge4way", "(poly.13)", has="MV NMOS"))
_a("poly.2", "same rule", Kld("poly.2", "space"))
_a("poly.4", "same rule", Mag("spacing", "(poly.4)"))
_a("poly.7", "same rule, on MV n-diffusion", Mag("overhang", "(poly.7)", layer="*mvndiff"))
_a("poly.8", "same rule", Mag("overhang", "(poly.8)", has="poly overhang of transistor"))
# licon
_a("licon.1", "Magic's minimum; it draws every licon as a 0.17 square", Mag("width", "(licon.1)", layer="mvndc/li"))
_a("licon.2", "same rule", Kld("licon.2", "space"))
_a("licon.5c", "Magic checks 0.06 in one direction (licon.5c) and 0.04 all round (licon.5a); "
   "the table draws 0.06 all round, which meets both",
   Mag("surround", "(licon.5c)", layer="mvndc/a"))
_a("licon.7", "same rule, MV n-tap", Mag("surround", "(licon.7)", layer="mvnsc/a"))
_a("licon.8a", "same rule", Mag("surround", "(licon.8a)"))
_a("licon.8", "same rule", Mag("surround", "(licon.8)"))
_a("licon.11", "same rule, MV diffusion contact to MV gate (the 0.05 is the std-cell gate exception)",
   Mag("spacing", "(licon.11)", layer="mvndc"))
_a("licon.14", "same rule", Mag("spacing", "(licon.14)"))
_a("licon.9", "Magic states licon.9 inside poly licon to p-diffusion 0.235 = licon.9 + psdm.5a; "
   "minus the psdm enclosure Magic draws (psd.5a's anchor)",
   Mag("spacing", "(licon.9 + psdm.5a)"),
   (-1, Cif(GDS, "basePSDM", "pdiffres,mvpdiffres", "bloat-or", "allpactivenontap")))
_a("licon.15", "Magic draws NPC as each poly licon grown by this",
   Cif(GDS, "NPC", "pc", "grow"))
_a("npc.4", "the kit has no npc to gate rule (Magic regenerates npc, the KLayout deck checks "
   "only npc.1/2 and licon.4 npc to diff licon)",
   Doc("npc.4", "Spacing (no overlap) of NPC to Gate", 0.09))
_a("npc.1", "same rule", Kld("npc.1", "width"))
# li1
_a("li.1", "same rule", Kld("li.1", "width"))
_a("li.3", "same rule", Kld("li.3", "space"))
_a("li.5", "same rule (Magic: in one direction, i.e. two opposite sides)",
   Mag("surround", "(li.5)", has="diffusion contact"))
_a("li.6", "same rule", Kld("li.6", "area"))
# mcon / met1
_a("ct.1", "kit output ct.1_a is the minimum width (ct.1_b the maximum length, same value)",
   Kld("ct.1_a", "drc_width"))
_a("ct.2", "same rule", Kld("ct.2", "space"))
_a("m1.1", "same rule", Kld("m1.1", "width"))
_a("m1.2", "same rule", Kld("m1.2", "space"))
_a("m1.4", "kit output 791_m1.4 is the 0.03 enclosure (its m1.4 only flags mcon outside met1)",
   Kld("791_m1.4", "enclosing"))
_a("m1.5", "same rule (Magic: in one direction, i.e. two opposite sides)", Mag("surround", "(met1.5)"))
_a("m1.6", "same rule", Kld("m1.6", "area"))


# --- comparison ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    key: str
    table: object       # the table's value, None if the table lacks the rule
    kit: object         # the kit's value, None if not found / no anchor
    where: str

    def __str__(self):
        return f"{self.key}: table {_fmt(self.table)}, kit {_fmt(self.kit)} ({self.where})"


def _fmt(x):
    return f"{x:g}" if isinstance(x, (int, float)) else repr(x)


def _value(rule):
    return getattr(rule, "value", rule)


def _differs(t, val):
    try:
        return val is None or abs(float(t) - val) > TOL
    except (TypeError, ValueError):
        return True


def kit_values(files=None):
    """{key: (kit value or None, where)} for every anchor."""
    files = files or kit_files()
    return {k: a.kit_value(files) for k, a in ANCHORS.items()}


def mismatches(table, files=None):
    """Every disagreement between `table` ({key: Rule or number}) and the kit: a rule whose
    value differs from its anchor's, a rule with no anchor, an anchor for a rule the
    table lacks, an anchor whose kit statement is not found."""
    kit = kit_values(files)
    out = []
    for key, rule in table.items():
        if key not in ANCHORS:
            out.append(Mismatch(key, _value(rule), None, "no anchor in rules/kit_anchors.py"))
            continue
        val, where = kit[key]
        t = _value(rule)
        if _differs(t, val):
            out.append(Mismatch(key, t, val, where))
    for key in ANCHORS:
        if key not in table:
            out.append(Mismatch(key, None, kit[key][0], "anchor for a rule rules/sky130_hv.py lacks"))
    return out


def rows(files=None):
    """(key, kit value, anchor, how) per anchor, for a report."""
    kit = kit_values(files)
    return [(k, kit[k][0], kit[k][1], a.how) for k, a in ANCHORS.items()]


def main(argv=None):
    from rules import sky130_hv as T
    try:
        files = kit_files()
        bad = mismatches(T.R, files)
        if "--table" in (argv or sys.argv[1:]):
            print("| rule | value | kit statement | mapping |\n|---|---|---|---|")
            for k, v, where, how in rows(files):
                print(f"| {k} | {v:g} | {where} | {how} |")
    except KitError as e:
        print(f"kit_anchors: {e}", file=sys.stderr)
        return 2
    for m in bad:
        print(f"kit_anchors: rules/sky130_hv.py {m}", file=sys.stderr)
    if not bad:
        print(f"kit_anchors: all {len(ANCHORS)} rules of rules/sky130_hv.py agree with the kit")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
