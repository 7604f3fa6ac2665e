"""Layout drawing helpers"""

import klayout.db as db

from .layers import CUT, CUT_RULES, DRAWING, LABEL, METAL, PIN, STACK

DBU = 0.001
GRID = 5


def nm(value):
    """Convert um to database units (1 nm)."""
    return int(round(value * 1000))


def snap(value, grid=GRID, up=True):
    """Round a length in nm to the manufacturing grid."""
    if up:
        return -((-value) // grid) * grid
    return (value // grid) * grid


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, purpose="drawing"):
    tables = {"drawing": DRAWING, "label": LABEL, "pin": PIN}
    if purpose not in tables:
        raise KeyError(f"unknown layer purpose {purpose!r}")
    if name not in tables[purpose]:
        raise KeyError(f"no {purpose} layer named {name!r}")
    number, datatype = tables[purpose][name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, name, shape, purpose="drawing"):
    """Draw one rectangle (a db.Box or x1, y1, x2, y2 in nm)."""
    if not isinstance(shape, db.Box):
        shape = box(*shape)
    if shape.empty() or shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty rectangle on {name}: {shape}")
    cell.shapes(layer(cell.layout(), name, purpose)).insert(shape)
    return shape


def grow_to_rules(shape, metal, along="x"):
    """Grow a pad to the layer's minimum width and area, keeping its centre."""
    width, _, area = METAL[metal]
    minimum = nm(width)
    result = db.Box(shape)
    if result.width() < minimum:
        extra = snap(minimum - result.width())
        result = db.Box(result.left - extra // 2, result.bottom, result.right + extra - extra // 2, result.top)
    if result.height() < minimum:
        extra = snap(minimum - result.height())
        result = db.Box(result.left, result.bottom - extra // 2, result.right, result.top + extra - extra // 2)
    need = area * 1e6
    if result.width() * result.height() < need:
        if along == "x":
            length = snap(int(need / result.height()) + 1, 2 * GRID)
            extra = length - result.width()
            result = db.Box(result.left - extra // 2, result.bottom, result.right + extra // 2, result.top)
        else:
            length = snap(int(need / result.width()) + 1, 2 * GRID)
            extra = length - result.height()
            result = db.Box(result.left, result.bottom - extra // 2, result.right, result.top + extra // 2)
    return result


def cut_array(cell, cut, area):
    """Fill a box with as many cuts as fit, centred; return their extent."""
    if cut not in CUT_RULES:
        raise KeyError(f"unknown cut layer {cut!r}")
    size, space = nm(CUT_RULES[cut][0]), nm(CUT_RULES[cut][1])
    pitch = size + space
    columns = (area.width() + space) // pitch
    rows = (area.height() + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {area}")
    span_x = columns * pitch - space
    span_y = rows * pitch - space
    left = snap(area.left + (area.width() - span_x) // 2, up=False)
    bottom = snap(area.bottom + (area.height() - span_y) // 2, up=False)
    target = cell.shapes(layer(cell.layout(), cut))
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            target.insert(db.Box(x, y, x + size, y + size))
    return db.Box(left, bottom, left + span_x, bottom + span_y)


def enclose(extent, enclosure, along):
    """Enclose a cut extent, with the larger enclosure on the sides facing along."""
    every, pair = nm(enclosure[0]), nm(enclosure[1])
    if along == "x":
        return extent.enlarged(max(every, pair), every)
    return extent.enlarged(every, max(every, pair))


def via(cell, lower, upper, area, along="x"):
    """Connect two routing layers over a box with cut arrays and landing pads.

    The larger enclosure of each cut faces along ("x" or "y"). Returns the
    pad drawn on each layer.
    """
    if lower not in STACK or upper not in STACK:
        raise KeyError(f"unknown routing layer in {lower}..{upper}")
    first, last = STACK.index(lower), STACK.index(upper)
    if first >= last:
        raise ValueError(f"via from {lower} up to {upper} goes nowhere")
    if along not in ("x", "y"):
        raise ValueError(f"along must be x or y, not {along!r}")
    pads = {}
    for level in range(first, last):
        below, above = STACK[level], STACK[level + 1]
        cut = CUT[(below, above)]
        _, _, enclosure_below, enclosure_above = CUT_RULES[cut]
        extent = cut_array(cell, cut, area)
        for metal, enclosure in ((below, enclosure_below), (above, enclosure_above)):
            pad = enclose(extent, enclosure, along)
            pads[metal] = pads[metal] + pad if metal in pads else pad
    # only the inner pads of a stack are grown to the minimum area, because the
    # end layers belong to wires that the caller draws
    for metal, pad in pads.items():
        inner = metal not in (lower, upper)
        rect(cell, metal, grow_to_rules(pad, metal, along) if inner else pad)
    return pads


def via_at(cell, lower, upper, x, y, along="x"):
    """One cut at each level of a stack, centred on a point."""
    if lower not in STACK or upper not in STACK:
        raise KeyError(f"unknown routing layer in {lower}..{upper}")
    if STACK.index(lower) >= STACK.index(upper):
        raise ValueError(f"via from {lower} up to {upper} goes nowhere")
    first, last = STACK.index(lower), STACK.index(upper)
    size = max(nm(CUT_RULES[CUT[(STACK[k], STACK[k + 1])]][0]) for k in range(first, last))
    half = size // 2
    return via(cell, lower, upper, db.Box(x - half, y - half, x - half + size, y - half + size), along)


def wire(cell, metal, points, width):
    """Draw a Manhattan wire through points (nm) as rectangles with square ends."""
    if len(points) < 2:
        raise ValueError("a wire needs two points")
    if width < nm(METAL[metal][0]):
        raise ValueError(f"{metal} wire of {width} nm is under the minimum width")
    half = width // 2
    drawn = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {(x1, y1)}-{(x2, y2)} is not Manhattan")
        drawn.append(rect(cell, metal, box(x1 - half, y1 - half, x2 + width - half, y2 + width - half)))
    return drawn


def pin(cell, metal, shape, net):
    """Draw metal with a pin shape and a label at its centre, as signoff's lvs reads ports."""
    if metal not in PIN:
        raise KeyError(f"no pin layer on {metal!r}")
    if not net:
        raise ValueError("a pin needs a net name")
    rect(cell, metal, shape)
    rect(cell, metal, shape, "pin")
    centre = shape.center()
    text = db.Text(net, db.Trans(centre.x, centre.y))
    cell.shapes(layer(cell.layout(), metal, "label")).insert(text)
    return shape


def close_implants(cell):
    """Fill the notches of under 0.4 um between a cell's pieces of implant and lvt marker."""
    layout = cell.layout()
    for name in ("nsdm", "psdm", "lvtn"):
        index = layer(layout, name)
        merged = db.Region(cell.begin_shapes_rec(index)).merged()
        closed = merged.sized(200).sized(-200) - merged
        for polygon in closed.each():
            cell.shapes(index).insert(polygon)
