"""Row template: every y-level of the 4.07 um thick-oxide row, derived from the rule table.

Vertical stack of a logic cell (y up, row edge at 0 = VGND, 4.07 = VPWR; rows are flipped
about their rails, so each level also has to clear its mirror image in the next row):

  hvntm band   [HVNTM_BOT, ndiff_top + hvntm.3]   kept hvntm.2/2 off the row edge (no row-to-row merge)
  n diffusion  [HVNTM_BOT + hvntm.3, + W_N]
  gate-contact gap: two poly-licon levels L1 (inputs A) and L2 (input B), licon.14 above the
                    n gate, licon.9 + psd.5a below the p gate
  p diffusion  [.., <= 4.07 - hvdifftap.17]       nwell ends on the cell edge
Horizontal: hvntm runs hvntm_ext past both cell sides so that a 1-site filler between two
taps still meets hvntm.1, and taps keep their p-tap hvntm.6a clear of it.
"""
from dataclasses import dataclass
import math
import yaml
from pathlib import Path

from rules.sky130_hv import v, GRID

ROOT = Path(__file__).resolve().parents[1]
SPEC = yaml.safe_load((ROOT / "spec.yaml").read_text())


def snap_up(x):
    return round(math.ceil(round(x / GRID, 6)) * GRID, 3)


def snap_dn(x):
    return round(math.floor(round(x / GRID, 6)) * GRID, 3)


ROW_H = SPEC["row"]["height_um"]
SITE_W = SPEC["row"]["site"]["width_um"]
M1_OFF = SPEC["row"]["met1_tracks"]["offset_um"]
M1_PITCH = SPEC["row"]["met1_tracks"]["pitch_um"]
M1_COUNT = SPEC["row"]["met1_tracks"]["count"]
LI_PIN_OFF = SPEC["row"]["li1_pin_tracks"]["offset_um"]
LI_PIN_PITCH = SPEC["row"]["li1_pin_tracks"]["pitch_um"]
RAIL_W = SPEC["row"]["met1_rail_width_um"]

LICON = v("licon.1")
MCON = v("ct.1")
LI_W = v("li.1")
LI_S = v("li.3")
# met1 drawn round an mcon: m1.4 on two opposite sides, m1.5 on the other two
M1_ENC_SHORT = v("m1.4")
M1_ENC_LONG = v("m1.5")


def met1_track(k):
    return round(M1_OFF + k * M1_PITCH, 3)


def li_pin_track(k):
    return round(LI_PIN_OFF + k * LI_PIN_PITCH, 3)


# hvntm stays hvntm.2/2 clear of the row edge, so flipped rows never touch or neck
HVNTM_BOT = snap_up(v("hvntm.2") / 2)
# hvntm sticks out of the cell sides by (hvntm.1 - site)/2: a 1-site filler then meets hvntm.1
HVNTM_EXT = snap_up((v("hvntm.1") - SITE_W) / 2)
# a diffusion keeps half the HV diff spacing to the cell side (mirror image across abutment)
DIFF_SIDE = snap_up(v("hvdifftap.15a") / 2)
# a cell whose levels differ from the library row's keeps the library's nwell and hvntm
# levels this far in from each side: a neighbour's p diffusion keeps its hvdifftap.17
# nwell round it, the nwell tab so left stays nwell.1 wide in the cell alone, and two such
# cells abutting leave an hvntm gap of at least hvntm.2 between their own levels
SIDE_STEP = snap_up(max(v("nwell.1"), v("hvntm.2") / 2))


@dataclass
class LogicRow:
    """y-levels of a logic cell for given W_N, W_P; raises naming the rule that does not fit.

    levels: gate-contact levels in the gap (2: inputs may cross on two li1 straps; 1: the
    gap shrinks to its well floor, hvdifftap.18 + hvdifftap.17, where licon.14 + licon.1 +
    licon.9 + psd.5a fit under it).  base: the library row, for a cell whose diffusion does
    not fit it (diffusion splitting): the cell keeps the base row's nwell, hvntm and implant
    levels within SIDE_STEP of its sides, so it abuts every cell as a library cell does, and
    its own levels between (side_levels)."""
    wn: float
    wp: float
    levels: int = 2
    base: "LogicRow" = None

    def __post_init__(self):
        if self.levels not in (1, 2):
            raise ValueError(f"generators/template.py: {self.levels} gate-contact levels (1 or 2)")
        self.ndiff_bot = snap_up(HVNTM_BOT + v("hvntm.3"))
        self.ndiff_top = round(self.ndiff_bot + self.wn, 3)
        # poly end caps must clear the mirrored row's end caps (poly.2)
        if self.ndiff_bot - v("poly.8") < v("poly.2") / 2 - 1e-9:
            raise ValueError("generators/template.py: n gate end cap breaks poly.2 across the row edge")
        self.l1_bot = round(self.ndiff_top + v("licon.14"), 3)          # licon.14 to n diff
        self.l1_top = round(self.l1_bot + LICON, 3)
        if self.levels == 2:
            self.l2_bot = round(self.l1_top + v("licon.2"), 3)          # licon.2 (li strips 0.17 apart too)
            self.l2_top = round(self.l2_bot + LICON, 3)
        else:
            self.l2_bot, self.l2_top = self.l1_bot, self.l1_top
        # p diff: licon.9 + psd.5a above the upper poly licon (psdm starts psd.5a under p diff);
        # the well floor: hvdifftap.18 from the n diff to the nwell, hvdifftap.17 round the p
        self.pdiff_bot = round(max(self.l2_top + v("licon.9") + v("psd.5a"),
                                   self.ndiff_top + v("hvdifftap.18") + v("hvdifftap.17"),
                                   self.ndiff_top + v("hvntm.3") + v("hvntm.5")), 3)
        pmax = round(ROW_H - v("hvdifftap.17"), 3)                      # nwell ends on the cell edge
        if self.base is not None:
            # a split row's p diffusion rises to its top: the gap so opened holds two met1
            # tracks clear of the contact strips (the input pins' bars, generators/logic.py)
            self.pdiff_bot = max(self.pdiff_bot, round(pmax - self.wp, 3))
        self.pdiff_top = round(self.pdiff_bot + self.wp, 3)
        if self.pdiff_top > pmax + 1e-9:
            raise ValueError(
                f"generators/template.py: W_N {self.wn} + W_P {self.wp} do not fit the {ROW_H} um row "
                f"with {self.levels} gate-contact level(s): p diff top {self.pdiff_top} > {pmax} "
                f"(rule hvdifftap.17); max W_N + W_P = {round(self.wn + pmax - self.pdiff_bot, 3)}")
        if self.pdiff_top + v("poly.8") > ROW_H - v("poly.2") / 2 + 1e-9:
            raise ValueError("generators/template.py: p gate end cap breaks poly.2 across the row edge")
        self.poly_bot = round(self.ndiff_bot - v("poly.8"), 3)
        self.poly_top = round(self.pdiff_top + v("poly.8"), 3)
        self.npc_bot = round(self.l1_bot - v("licon.15"), 3)
        self.npc_top = round(self.l2_top + v("licon.15"), 3)
        if self.npc_bot - self.ndiff_top < v("npc.4") - 1e-9 or self.pdiff_bot - self.npc_top < v("npc.4") - 1e-9:
            raise ValueError("generators/template.py: npc too close to a gate (rule npc.4)")
        self.imp_y = round(self.pdiff_bot - v("psd.5a"), 3)              # nsdm below, psdm above
        if self.base is not None:
            # the implant edge stays the library's where the cell's diffusion and gate
            # contacts allow it (nsd.5a, psd.5a, licon.9): the implants then need no step
            lo = max(self.ndiff_top + v("nsd.5a"), self.l2_top + v("licon.9"))
            if not lo - 1e-9 <= self.base.imp_y <= self.imp_y + 1e-9:
                raise ValueError(f"generators/template.py: the library's implant edge {self.base.imp_y} um lies "
                                 f"outside [{round(lo, 3)}, {self.imp_y}] (rules nsd.5a, licon.9, psd.5a)")
            self.imp_y = self.base.imp_y
        self.nwell_bot = round(self.pdiff_bot - v("hvdifftap.17"), 3)
        if self.base is not None:
            # as near the library's nwell edge as hvdifftap.18 allows (its step the least)
            self.nwell_bot = min(self.nwell_bot, max(self.base.nwell_bot,
                                                     round(self.ndiff_top + v("hvdifftap.18"), 3)))
        if self.nwell_bot - self.ndiff_top < v("hvdifftap.18") - 1e-9:
            raise ValueError("generators/template.py: n diff too close to nwell (rule hvdifftap.18)")
        self.hvntm_bot = HVNTM_BOT
        self.hvntm_top = round(self.ndiff_top + v("hvntm.3"), 3)
        if self.pdiff_bot - self.hvntm_top < v("hvntm.5") - 1e-9:
            raise ValueError("generators/template.py: hvntm too close to p diff (rule hvntm.5)")
        self.diff_side = DIFF_SIDE
        if self.base is not None:
            # n diffusion above the library's nwell floor keeps hvdifftap.18 from the library
            # nwell the cell keeps at its sides, in x alone (square corners)
            if self.ndiff_top > round(self.base.nwell_bot - v("hvdifftap.18"), 3) + 1e-9:
                self.diff_side = max(DIFF_SIDE, snap_up(SIDE_STEP + v("hvdifftap.18")))
            if self.hvntm_top > self.base.hvntm_top + 1e-9:
                self.diff_side = max(self.diff_side, snap_up(SIDE_STEP + v("hvntm.3")))

    @staticmethod
    def max_total_w(levels=2):
        """Largest W_N + W_P an unfolded (F0) pair of devices can have in this row."""
        t = LogicRow(0.42, 0.42, levels)
        return round(ROW_H - v("hvdifftap.17") - t.pdiff_bot + 0.42, 3)

    def side_levels(self):
        """{layer: (level at the sides, level between)} where the cell's own level differs
        from its base row's: nwell and hvntm bottom-up edges (nwell_bot, hvntm_top)."""
        if self.base is None:
            return {}
        out = {}
        if abs(self.nwell_bot - self.base.nwell_bot) > 1e-9:
            out["nwell"] = (self.base.nwell_bot, self.nwell_bot)
        if abs(self.hvntm_top - self.base.hvntm_top) > 1e-9:
            out["hvntm"] = (self.base.hvntm_top, self.hvntm_top)
        return out


def strip_stack(wf, strips):
    """Height (um) of `strips` diffusion strips of W wf stacked hvdifftap.15a apart."""
    return round(strips * wf + (strips - 1) * v("hvdifftap.15a"), 3)


def split_row(base, wn_stack, wp_stack):
    """The row of a cell whose n and p diffusion stacks are wn_stack, wp_stack um tall, on
    the library row `base`: the base row where they fit it, else one gate-contact level with
    the base row's levels kept at the cell sides (LogicRow.base)."""
    if wn_stack <= base.wn + 1e-9 and wp_stack <= base.wp + 1e-9:
        return base
    return LogicRow(wn_stack, wp_stack, 1, base)


def tap_levels(row: LogicRow):
    """Tap cell: p-tap under the nwell, n-tap in it.  Implants alternate in bands
    (nsdm | psdm p-tap | nsdm n-tap | psdm) so that the bands on both row edges match the
    logic cells' (nsdm at VGND, psdm at VPWR) and flipped rows never corner-touch."""
    nsd_min = max(v("nsd.1"), v("psd.1"))
    band0 = snap_up(nsd_min)                                            # nsdm edge band
    ptap_bot = round(band0 + v("psd.5a"), 3)
    ptap_top = round(row.nwell_bot - v("hvdifftap.20"), 3)
    p_band_top = round(ptap_top + v("psd.5a"), 3)
    if row.imp_y - p_band_top < v("psd.2") - 1e-9:
        raise ValueError("generators/template.py: tap psdm band too close to the logic psdm (rule psd.2)")
    ntap_bot = round(max(row.nwell_bot + v("hvdifftap.19"), p_band_top + v("nsd.5a")), 3)
    top_band = snap_dn(ROW_H - nsd_min)                                 # psdm edge band
    ntap_top = round(top_band - v("nsd.5a"), 3)
    if ptap_top - ptap_bot < 2 * v("licon.7") + LICON - 1e-9:
        raise ValueError("generators/template.py: p-tap too short for its licon (rule licon.7)")
    return dict(band0=band0, ptap_bot=ptap_bot, ptap_top=ptap_top, p_band_top=p_band_top,
                ntap_bot=ntap_bot, ntap_top=ntap_top, top_band=top_band)


def fits(wn_stack, wp_stack, base):
    """(row, None) when n and p diffusion stacks of these heights (um) fit the row on the
    library row `base` (split_row), else (None, the template's reason)."""
    try:
        return split_row(base, wn_stack, wp_stack), None
    except ValueError as e:
        return None, str(e)
