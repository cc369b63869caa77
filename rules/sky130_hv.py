"""yarcs rule table: the ONE module every generator and check reads.

Each rule: value (um, or um2 for areas), the kit source it comes from, and which
checker carries it.  `kit` = the kit's KLayout deck sky130A_mr.drc checks it (with
feol/beol/offgrid on); `yarcs` = the kit deck is silent, rules/yarcs_hv.drc checks it.
Magic drc(full) (sky130A.tech) is run as a second opinion on every rule.

Sources:
  PER  = SkyWater SKY130 periphery rules (skywater-pdk docs/rules/periphery), rule id
  MAG  = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (rule text quoted in `note`)
  KLD  = $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (output name)
Only the rules the current cells use are listed.
"""
from dataclasses import dataclass

GRID = 0.005  # manufacturing grid (x.1b)


@dataclass(frozen=True)
class Rule:
    name: str       # kit rule id
    kind: str       # width | space | enclosure | extension | area | exact
    layers: tuple   # (layer,) or (inner/first, outer/second)
    value: float    # um (um2 for area)
    unit: str
    source: str
    checker: str    # kit | yarcs
    note: str = ""


R = {}


def _r(key, *args, **kw):
    if key in R:
        raise ValueError(f"rules/sky130_hv.py: rule {key} defined twice")
    R[key] = Rule(*args, **kw)


# --- layers (GDS layer, datatype): kit Magic tech cifinput / KLayout deck --------
LAYERS = {
    "nwell": (64, 20), "nwell_pin": (64, 16), "nwell_label": (64, 5),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "sub_label": (64, 59), "sub_pin": (122, 16), "boundary": (235, 4),
}

# --- rules ---------------------------------------------------------------------
# hvi (thick-oxide marker)
_r("hvi.1", "hvi.1", "width", ("hvi",), 0.60, "um", "PER hvi.1; KLD hvi.1", "kit")
_r("hvi.2a", "hvi.2a", "space", ("hvi",), 0.70, "um", "PER hvi.2a; KLD hvi.2a", "kit")
_r("hvdifftap.22", "hvdifftap.22", "enclosure", ("diff", "hvi"), 0.18, "um",
   "PER hvdifftap.22 (min enclosure of Hdiff or Htap by Hvi)", "yarcs")
# nwell
_r("nwell.1", "nwell.1", "width", ("nwell",), 0.84, "um", "PER nwell.1; KLD nwell.1", "kit")
_r("nwell.8", "nwell.8", "space", ("nwell",), 2.00, "um",
   "PER nwell.8; MAG 'Spacing of HV nwell to HV nwell < 2.0um (nwell.8)'", "yarcs")
_r("nwell.9", "nwell.9", "enclosure", ("nwell", "hvi"), 0.0, "um",
   "PER nwell.9; KLD nwell.9 (nwell touching hvi lies inside hvi)", "kit")
# HV diffusion / tap
_r("hvdifftap.14", "hvdifftap.14", "width", ("diff",), 0.29, "um",
   "PER hvdifftap.14; MAG 'MV Diffusion width < %d (diff/tap.14)'", "yarcs")
_r("hvdifftap.15a", "hvdifftap.15a", "space", ("diff",), 0.30, "um",
   "PER hvdifftap.15a; MAG 'MV Diffusion spacing < %d (diff/tap.15a)'", "yarcs")
_r("hvdifftap.15b", "hvdifftap.15b", "space", ("ndiff", "ptap"), 0.37, "um",
   "PER hvdifftap.15b; MAG '*mvndiff ... *mvpsd 370'", "yarcs")
_r("hvdifftap.17", "hvdifftap.17", "enclosure", ("pdiff", "nwell"), 0.33, "um",
   "PER hvdifftap.17; MAG 'N-well overlap of P-Diffusion < %d (diff/tap.17)'", "yarcs")
_r("hvdifftap.18", "hvdifftap.18", "space", ("ndiff", "nwell"), 0.43, "um",
   "PER hvdifftap.18/24 (MAG checks 0.34 only: diff/tap.9)", "yarcs")
_r("hvdifftap.19", "hvdifftap.19", "enclosure", ("ntap", "nwell"), 0.33, "um",
   "PER hvdifftap.19; MAG 'N-well overlap of MV N-tap < %d (diff/tap.19)'", "yarcs")
_r("hvdifftap.20", "hvdifftap.20", "space", ("ptap", "nwell"), 0.43, "um",
   "PER hvdifftap.20; MAG 760 = diff/tap.20 + diff/tap.17,19", "yarcs")
_r("difftap.3", "diff/tap.3", "space", ("diff", "tap"), 0.27, "um",
   "PER diff/tap.3; MAG 'MV Diffusion to MV tap spacing < %d (diff/tap.3)'", "kit")
# hvntm (HV n-implant)
_r("hvntm.1", "hvntm.1", "width", ("hvntm",), 0.70, "um", "PER hvntm.1; KLD hvntm.1", "kit")
_r("hvntm.2", "hvntm.2", "space", ("hvntm",), 0.70, "um", "PER hvntm.2; KLD hvntm.2", "kit")
_r("hvntm.3", "hvntm.3", "enclosure", ("ndiff", "hvntm"), 0.185, "um",
   "PER hvntm.3 (hvntm encloses n+ diff in hvi)", "yarcs")
_r("hvntm.5", "hvntm.5", "space", ("pdiff", "hvntm"), 0.185, "um",
   "PER hvntm.5 (space, no overlap, p+ diff to hvntm)", "yarcs")
_r("hvntm.6a", "hvntm.6a", "space", ("ptap", "hvntm"), 0.185, "um",
   "PER hvntm.6a (space, no overlap, p+ tap to hvntm)", "yarcs")
# implants
_r("nsd.1", "nsd.1", "width", ("nsdm",), 0.38, "um",
   "PER nsd.1; KLD nsdm.2 (the kit deck's width check)", "kit")
_r("nsd.2", "nsd.2", "space", ("nsdm",), 0.38, "um",
   "PER nsd.2; KLD nsdm.1 (the kit deck's spacing check)", "kit")
_r("psd.1", "psd.1", "width", ("psdm",), 0.38, "um",
   "PER psd.1; KLD psdm.2 (the kit deck's width check)", "kit")
_r("psd.2", "psd.2", "space", ("psdm",), 0.38, "um",
   "PER psd.2; KLD psdm.1 (the kit deck's spacing check)", "kit")
_r("nsd.5a", "nsd.5a", "enclosure", ("ndiff", "nsdm"), 0.125, "um", "PER nsd.5a", "yarcs")
_r("psd.5a", "psd.5a", "enclosure", ("pdiff", "psdm"), 0.125, "um", "PER psd.5a", "yarcs")
# poly
_r("poly.1a", "poly.1a", "width", ("poly",), 0.15, "um", "PER poly.1a; KLD poly.1a", "kit")
_r("hvpoly.13", "hvpoly.13", "width", ("hvgate",), 0.50, "um",
   "PER hvpoly.13 (min width of poly over diff inside Hvi)", "yarcs")
_r("poly.2", "poly.2", "space", ("poly",), 0.21, "um", "PER poly.2; KLD poly.2", "kit")
_r("poly.4", "poly.4", "space", ("poly", "diff"), 0.075, "um", "PER poly.4", "yarcs")
_r("poly.7", "poly.7", "extension", ("diff", "poly"), 0.25, "um", "PER poly.7", "yarcs")
_r("poly.8", "poly.8", "extension", ("poly", "diff"), 0.13, "um", "PER poly.8", "yarcs")
# licon
_r("licon.1", "licon.1", "exact", ("licon",), 0.17, "um", "PER licon.1", "yarcs")
_r("licon.2", "licon.2", "space", ("licon",), 0.17, "um", "PER licon.2; KLD licon.2", "kit")
_r("licon.5c", "licon.5c", "enclosure", ("licon", "diff"), 0.06, "um",
   "PER licon.5a/5c (0.04, 0.06 one direction; 0.06 drawn all round)", "yarcs")
_r("licon.7", "licon.7", "enclosure", ("licon", "tap"), 0.12, "um",
   "PER licon.7 (tap encloses licon 0.12 one direction)", "yarcs")
_r("licon.8a", "licon.8a", "enclosure", ("licon", "poly"), 0.08, "um",
   "PER licon.8/8a (0.05, 0.08 one direction)", "yarcs")
_r("licon.8", "licon.8", "enclosure", ("licon", "poly"), 0.05, "um", "PER licon.8", "yarcs")
_r("licon.11", "licon.11", "space", ("licon", "hvgate"), 0.055, "um",
   "PER licon.11 (0.05 is the 1.8 V std-cell exception; HV gate 0.055); MAG licon.11", "yarcs")
_r("licon.14", "licon.14", "space", ("polylicon", "diff"), 0.19, "um", "PER licon.14", "yarcs")
_r("licon.9", "licon.9", "space", ("polylicon", "psdm"), 0.11, "um", "PER licon.9", "yarcs")
_r("licon.15", "licon.15", "enclosure", ("polylicon", "npc"), 0.10, "um", "PER licon.15", "yarcs")
_r("npc.4", "npc.4", "space", ("npc", "gate"), 0.09, "um",
   "PER npc.4 (spacing, no overlap, of npc to gate)", "yarcs")
_r("npc.1", "npc.1", "width", ("npc",), 0.27, "um", "PER npc.1; KLD npc.1", "kit")
# li1
_r("li.1", "li.1", "width", ("li1",), 0.17, "um", "PER li.1; KLD li.1", "kit")
_r("li.3", "li.3", "space", ("li1",), 0.17, "um", "PER li.3; KLD li.3", "kit")
_r("li.5", "li.5", "enclosure", ("licon", "li1"), 0.08, "um",
   "PER li.5 (li1 encloses licon 0.08 on two opposite sides)", "kit")
_r("li.6", "li.6", "area", ("li1",), 0.0561, "um2", "PER li.6; KLD li.6", "kit")
# mcon / met1
_r("ct.1", "ct.1", "exact", ("mcon",), 0.17, "um", "PER ct.1; KLD ct.1", "kit")
_r("ct.2", "ct.2", "space", ("mcon",), 0.19, "um", "PER ct.2; KLD ct.2", "kit")
_r("m1.1", "m1.1", "width", ("met1",), 0.14, "um", "PER m1.1; KLD m1.1", "kit")
_r("m1.2", "m1.2", "space", ("met1",), 0.14, "um", "PER m1.2; KLD m1.2", "kit")
_r("m1.4", "m1.4", "enclosure", ("mcon", "met1"), 0.03, "um",
   "PER m1.4; KLD 791_m1.4 (its m1.4: mcon outside met1)", "kit")
_r("m1.5", "m1.5", "enclosure", ("mcon", "met1"), 0.06, "um",
   "PER m1.5 (0.06 on two opposite sides)", "kit")
_r("m1.6", "m1.6", "area", ("met1",), 0.083, "um2", "PER m1.6; KLD m1.6", "kit")


def v(key):
    """Value of rule `key`; a missing rule is a clear error naming this file."""
    try:
        return R[key].value
    except KeyError:
        raise KeyError(f"rules/sky130_hv.py: no rule '{key}' in the rule table") from None


def check_table():
    """Sanity of the table itself: positive values, on grid, known checker."""
    bad = []
    for k, r in R.items():
        if r.kind != "enclosure" and r.value <= 0:
            bad.append(f"{k}: value {r.value} must be > 0")
        if r.unit == "um" and abs(round(r.value / GRID) * GRID - r.value) > 1e-9:
            bad.append(f"{k}: value {r.value} off the {GRID} um grid")
        if r.checker not in ("kit", "yarcs"):
            bad.append(f"{k}: checker {r.checker!r} not kit|yarcs")
        if not r.source:
            bad.append(f"{k}: no kit source")
    if bad:
        raise ValueError("rules/sky130_hv.py: broken rule table:\n  " + "\n  ".join(bad))
    return True
