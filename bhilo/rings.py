"""Substrate and deep n-well rings"""

import klayout.db as db

from bhilo import draw
from bhilo.layers import CUT_RULES, DRAWING, LABEL, PIN

GRID = 5


# contacts and their enclosures, from the kit's cut rules
LICON = draw.nm(CUT_RULES["licon"][0])
LICON_SPACE = draw.nm(CUT_RULES["licon"][1])
LICON_IN_TAP = draw.nm(CUT_RULES["licon"][2][0])
MCON = draw.nm(CUT_RULES["mcon"][0])
MCON_SPACE = draw.nm(CUT_RULES["mcon"][1])
MCON_IN_MET1 = draw.nm(CUT_RULES["mcon"][3][0])

# smallest strap: licon with its tap enclosure on both sides (licon.5a)
MIN_WIDTH = LICON + 2 * LICON_IN_TAP

# Keep the tap 0.63 um from the inner box, more than difftap.3 asks, because the
# inner block's implant may reach 0.125 um past its diffusion (psd.5a, nsd.5a) and
# the ring's own implant must then clear it by psdm.1/nsdm.1 (0.38 um).
IMPLANT_ENCLOSURE = 125
IMPLANT_SPACE = 380
TAP_GAP = 2 * IMPLANT_ENCLOSURE + IMPLANT_SPACE

# well rules
NDIFF_TO_NWELL = 340  # difftap.9
NWELL_OVER_NTAP = 180  # difftap.10
DNWELL_IN_NWELL = 400  # nwell.5
DNWELL_PAST_HOLE = 1030  # nwell.6
DNWELL_MIN = 3000  # dnwell.2

# rings of a block: strap width, via inset on the straps, and the room the
# block's own wells need before they are grown out to the ring's n-well
BLOCK_WIDTH = 500
STRAP_VIA_INSET = 100
NWELL_SPACE = 1270


def _layer(cell, purpose):
    layer, datatype = purpose
    return cell.layout().layer(layer, datatype)


def _check(cell, inner, width, net, label):
    # refuse what cannot be drawn
    if not isinstance(cell, db.Cell):
        raise TypeError(f"expected a klayout.db.Cell, got {type(cell).__name__}")
    if not isinstance(inner, db.Box):
        raise TypeError(f"expected a klayout.db.Box, got {type(inner).__name__}")
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner box {inner} has no area")
    if abs(cell.layout().dbu - 0.001) > 1e-9:
        raise ValueError(f"layout unit is {cell.layout().dbu} um, rings need 0.001 um")
    if not isinstance(width, int) or isinstance(width, bool):
        raise ValueError(f"ring width must be a whole number of nm, got {width!r}")
    if width < MIN_WIDTH:
        raise ValueError(f"ring width {width} nm is under the minimum {MIN_WIDTH} nm")
    if width % GRID:
        raise ValueError(f"ring width {width} nm is off the {GRID} nm grid")
    if label and not (isinstance(net, str) and net.strip()):
        raise ValueError("a labelled ring needs a net name")


def _snap_out(box):
    # widen to the 5 nm manufacturing grid
    left = box.left // GRID * GRID
    bottom = box.bottom // GRID * GRID
    right = -(-box.right // GRID) * GRID
    top = -(-box.top // GRID) * GRID
    return db.Box(left, bottom, right, top)


def _loop(cell, purpose, hole, width):
    # draw one polygon with one hole
    outer = hole.enlarged(width, width)
    region = db.Region(outer) - db.Region(hole)
    cell.shapes(_layer(cell, purpose)).insert(region)
    return outer


def _row(start, end, size, space):
    # centre as many cuts as fit in [start, end]
    pitch = size + space
    count = (end - start + space) // pitch
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (end - start - used) // 2 // GRID * GRID
    return [first + index * pitch for index in range(count)]


def _cuts(cell, purpose, hole, width, size, space, enclosure):
    layer = _layer(cell, purpose)
    outer = hole.enlarged(width, width)

    # fit rows across the strap
    across = _row(enclosure, width - enclosure, size, space)

    # Keep cuts one spacing clear of each corner square, so that cuts of
    # neighbouring sides never come closer than the cut spacing.
    along_x = _row(hole.left + space, hole.right - space, size, space)
    along_y = _row(hole.bottom + space, hole.top - space, size, space)

    for offset in across:
        for x in along_x:
            for y in (outer.bottom + offset, hole.top + offset):
                cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
        for y in along_y:
            for x in (outer.left + offset, hole.right + offset):
                cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))


def _strap(cell, hole, width, tap_purpose, implant_purpose, net, label):
    # draw the tap, its implant and the contact stack
    outer = _loop(cell, tap_purpose, hole, width)
    implant = _loop(cell, implant_purpose, hole.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE),
                    width + 2 * IMPLANT_ENCLOSURE)
    _cuts(cell, DRAWING["licon"], hole, width, LICON, LICON_SPACE, LICON_IN_TAP)
    _loop(cell, DRAWING["li1"], hole, width)
    _cuts(cell, DRAWING["mcon"], hole, width, MCON, MCON_SPACE, MCON_IN_MET1)
    _loop(cell, DRAWING["met1"], hole, width)

    # label the bottom strap
    if label:
        pin = db.Box(hole.left, outer.bottom, hole.right, hole.bottom)
        cell.shapes(_layer(cell, PIN["met1"])).insert(pin)
        text = db.Text(net, db.Trans(pin.center()))
        cell.shapes(_layer(cell, LABEL["met1"])).insert(text)
        cell.shapes(_layer(cell, PIN["met1"])).insert(text)
    return outer, implant


def tap_ring(cell, inner, width=MIN_WIDTH, net="VSS", label=True):
    """Draw a p+ substrate tap ring around inner and return its outer box."""
    _check(cell, inner, width, net, label)
    hole = _snap_out(inner).enlarged(TAP_GAP, TAP_GAP)
    _, implant = _strap(cell, hole, width, DRAWING["tap"], DRAWING["psdm"], net, label)
    return implant


def dnwell_ring(cell, inner, width=MIN_WIDTH, net="VDD", label=True):
    """Draw a deep n-well under inner, closed by an n-well ring with an n+ tap strap."""
    _check(cell, inner, width, net, label)
    inner = _snap_out(inner)

    # grow a small inner box so that the deep n-well meets its minimum width
    margin = NDIFF_TO_NWELL + DNWELL_PAST_HOLE
    grow_x = max(0, -(-(DNWELL_MIN - 2 * margin - inner.width()) // (2 * GRID)) * GRID)
    grow_y = max(0, -(-(DNWELL_MIN - 2 * margin - inner.height()) // (2 * GRID)) * GRID)
    inner = inner.enlarged(grow_x, grow_y)

    # draw the n+ tap strap inside the n-well
    hole = inner.enlarged(TAP_GAP, TAP_GAP)
    tap, _ = _strap(cell, hole, width, DRAWING["tap"], DRAWING["nsdm"], net, label)

    # lay the n-well ring across the deep n-well edge
    well_hole = inner.enlarged(NDIFF_TO_NWELL, NDIFF_TO_NWELL)
    reach = max(DNWELL_PAST_HOLE + DNWELL_IN_NWELL, tap.right + NWELL_OVER_NTAP - well_hole.right)
    nwell = _loop(cell, DRAWING["nwell"], well_hole, reach)

    # stop the deep n-well 0.4 um inside the n-well edge
    dnwell = nwell.enlarged(-DNWELL_IN_NWELL, -DNWELL_IN_NWELL)
    cell.shapes(_layer(cell, DRAWING["dnwell"])).insert(dnwell)
    return nwell


def enclose(top, wells, spines, power, ground, width=BLOCK_WIDTH):
    """Put a drawn block in a deep n-well ring inside a substrate tap ring; return the outer box.

    wells holds each row's n-well (None for an nfet row) bottom to top, and
    spines each supply's metal-2 spine, which is run on to its own strap.
    """
    met1 = _layer(top, DRAWING["met1"])
    inner = top.bbox()

    # draw both rings, keeping each one's metal-1 strap
    before = db.Region(top.shapes(met1))
    deep = dnwell_ring(top, inner, width=width, net=power, label=True)
    deep_strap = (db.Region(top.shapes(met1)) - before).bbox()
    before = db.Region(top.shapes(met1))
    outer = tap_ring(top, deep, width=width, net=ground, label=True)
    tap_strap = (db.Region(top.shapes(met1)) - before).bbox()

    # join the pfet rows' wells to the ring's n-well
    joined = []
    previous = None
    for well in wells:
        if well is not None and previous is not None:
            joined[-1] = joined[-1] + well
        elif well is not None:
            joined.append(well)
        previous = well
    hole = deep_strap.enlarged(-width, -width)
    nwell = _layer(top, DRAWING["nwell"])
    for well in joined:
        grown = db.Box(hole.left, well.bottom, hole.right, well.top)
        if grown.top + NWELL_SPACE > inner.top:
            grown = db.Box(grown.left, grown.bottom, grown.right, hole.top)
        if grown.bottom - NWELL_SPACE < inner.bottom:
            grown = db.Box(grown.left, hole.bottom, grown.right, grown.top)
        top.shapes(nwell).insert(grown)

    # run the supply spines down and up to their own straps
    for net, strap in ((power, deep_strap), (ground, tap_strap)):
        spine = spines[net]
        reach = db.Box(spine.left, strap.bottom, spine.right, strap.top)
        draw.rect(top, "met2", reach)
        for side in (db.Box(strap.left, strap.bottom, strap.right, strap.bottom + width),
                     db.Box(strap.left, strap.top - width, strap.right, strap.top)):
            joint = reach & side
            draw.via(top, "met1", "met2", joint.enlarged(-STRAP_VIA_INSET, -STRAP_VIA_INSET), along="x")
    return outer
