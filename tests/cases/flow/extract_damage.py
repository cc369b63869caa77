"""Damaged copies for the extraction gates (tests/test_extract_failures.py), made by code
from the built GDS in a tmp folder; each works on any cell, finding what it changes from
the geometry and the pin labels, and returns a description with the coordinates (um,
cell frame) of what it changed.

  label onto a pin   a pin's label moved onto another pin's shape, off that pin's own
                     label point: two ports on one net
  rail bridge        an li1 strip joining a pin's shape to a rail's li1 (a tie output to
                     the opposite rail): two ports on one net
  gate cut           one poly column of a pin's net cut between its gate contact and the
                     diffusion of one side: that device's gate floats
"""
import klayout.db as db

from cases.flow.damage import G, dbu, layer, region, um
from rules import sky130_hv as T


def _labels(ly, cell, key="li1_label"):
    return {s.text.string: s for s in cell.shapes(layer(ly, key)).each() if s.is_text()}


def _at(reg, pt):
    """The polygon of `reg` under point `pt`."""
    hit = [p for p in reg.each() if p.inside(pt)]
    assert hit, f"no polygon under ({pt.x / 1000:.3f}, {pt.y / 1000:.3f})"
    return hit[0]


def move_label_onto_pin(ly, cell, pin, onto=None):
    """Move pin `pin`'s li1 label onto the pin shape (li1_pin) of another signal pin
    (`onto`, default the first other one), away from that pin's own label point: Magic
    then makes two ports of one net."""
    texts = _labels(ly, cell)
    assert pin in texts, f"{cell.name}: no li1 label {pin}"
    others = sorted(n for n in texts if n != pin)
    onto = onto or (others[0] if others else None)
    assert onto in texts, f"{cell.name}: no other li1 label to move {pin} onto"
    li = region(ly, cell, "li1")
    target = _at(li, texts[onto].text.trans.disp.to_p())
    own = texts[onto].text.trans.disp.to_p()
    boxes = [s.bbox() for s in cell.shapes(layer(ly, "li1_pin")).each()
             if target.inside(s.bbox().center())]
    spots = sorted((b.center() for b in boxes if b.center() != own), key=lambda p: (p.x, p.y))
    assert spots, f"{cell.name}: pin {onto} has no pin shape away from its label point"
    pt = db.Point(spots[0].x // G * G, spots[0].y // G * G)
    old = texts[pin].text.trans.disp
    texts[pin].text = db.Text(pin, db.Trans(pt.x, pt.y))
    return (f"{cell.name}: li1 label {pin} moved from ({old.x / 1000:.3f}, {old.y / 1000:.3f}) onto "
            f"pin {onto}'s shape at ({pt.x / 1000:.3f}, {pt.y / 1000:.3f})")


def bridge_to_rail(ly, cell, pin, rail):
    """An li1 strip (li.1 wide, vertical) from pin `pin`'s li1 shape to the li1 of rail
    `rail` (the met1 label's rail), placed where it touches those two li1 shapes only."""
    texts = _labels(ly, cell)
    rails = _labels(ly, cell, "met1_label")
    assert pin in texts and rail in rails, f"{cell.name}: no li1 label {pin} or met1 label {rail}"
    li = region(ly, cell, "li1")
    own = _at(li, texts[pin].text.trans.disp.to_p())
    ry = rails[rail].text.trans.disp.y
    rail_li = [p for p in li.each() if p.bbox().bottom <= ry <= p.bbox().top and p != own]
    assert rail_li, f"{cell.name}: no li1 on rail {rail}"
    w = dbu(T.v("li.1"))
    ob = own.bbox()
    y0, y1 = min(ob.bottom, ry), max(ob.top, ry)
    for x in range(0, cell.bbox().right - w + 1, G):
        strip = db.Region(db.Box(x, y0, x + w, y1))
        touched = list(li.interacting(strip).each())        # touching joins too
        if len(touched) == 2 and own in touched and any(p in touched for p in rail_li):
            cell.shapes(layer(ly, "li1")).insert(strip)
            return f"{cell.name}: li1 strip {um(strip.bbox())} joins pin {pin} to rail {rail}"
    raise AssertionError(f"{cell.name}: no li1 strip joins pin {pin} to rail {rail} alone")


def _net_of(ly, cell, pin):
    """{layer key: Region} of pin `pin`'s net (li1 label, then li1/mcon/met1 and licon to poly)."""
    li, m1, poly = region(ly, cell, "li1"), region(ly, cell, "met1"), region(ly, cell, "poly")
    mcon, licon = region(ly, cell, "mcon"), region(ly, cell, "licon")
    net_li = db.Region(_at(li, _labels(ly, cell)[pin].text.trans.disp.to_p()))
    net_m1 = db.Region()
    while True:
        m1_new = m1.interacting(mcon.interacting(net_li))
        li_new = li.interacting(mcon.interacting(m1_new)) + net_li
        if li_new.merged().count() == net_li.merged().count() and m1_new.count() == net_m1.count():
            break
        net_li, net_m1 = li_new.merged(), m1_new
    return {"li1": net_li, "met1": net_m1, "poly": poly.interacting(licon.interacting(net_li))}


def cut_gate(ly, cell, pin, side, index=0):
    """Cut the `index`-th poly column (left to right) of pin `pin`'s net between its gate
    contact and the diffusion of `side` (p: the diffusion above the contact, n: below): a
    poly.2-wide cut inside the poly enclosure of the contact (licon.8a) and the end cap
    (poly.8) where the gap allows, else the whole gap.  That device's gate floats."""
    net = _net_of(ly, cell, pin)
    cols = sorted(net["poly"].each(), key=lambda p: p.bbox().left)
    assert len(cols) > index, f"{cell.name}: pin {pin} reaches {len(cols)} poly column(s), not {index + 1}"
    col = cols[index]
    diff = region(ly, cell, "diff")
    contacts = [c.bbox() for c in region(ly, cell, "licon").each()
                if db.Region(c.bbox()).inside(db.Region(col)).count() and
                (db.Region(c.bbox()) & diff).is_empty()]
    assert contacts, f"{cell.name}: poly column {um(col.bbox())} has no gate contact"
    c = contacts[0]
    below = [d.bbox() for d in diff.each() if d.bbox().top <= c.bottom
             and not (db.Region(d) & db.Region(col)).is_empty()]
    above = [d.bbox() for d in diff.each() if d.bbox().bottom >= c.top
             and not (db.Region(d) & db.Region(col)).is_empty()]
    enc, cap, space = dbu(T.v("licon.8a")), dbu(T.v("poly.8")), dbu(T.v("poly.2"))
    if side == "p":
        assert above, f"{cell.name}: no diffusion above the contact {um(c)}"
        edge_lo, edge_hi = c.top, min(b.bottom for b in above)
        lo, hi = c.top + enc, edge_hi - cap
    else:
        assert below, f"{cell.name}: no diffusion below the contact {um(c)}"
        edge_lo, edge_hi = max(b.top for b in below), c.bottom
        lo, hi = edge_lo + cap, c.bottom - enc
    if hi - lo >= space:
        mid = (lo + hi) // 2 // G * G
        lo, hi = mid - space // 2 // G * G, mid - space // 2 // G * G + space
    else:
        lo, hi = edge_lo, edge_hi
    b = col.bbox()
    cut = db.Box(b.left - 10, lo, b.right + 10, hi)
    rest = region(ly, cell, "poly") - db.Region(cut)
    shapes = cell.shapes(layer(ly, "poly"))
    shapes.clear()
    shapes.insert(rest)
    return (f"{cell.name}: poly column {index} of pin {pin} {um(b)} cut at y {lo / 1000:.3f}..{hi / 1000:.3f} "
            f"between its gate contact {um(c)} and the {side} diffusion")


def rail_of_other_level(tie_value):
    """The rail a tie output of `tie_value` must never reach: the other level's."""
    return "VGND" if int(tie_value) else "VPWR"
