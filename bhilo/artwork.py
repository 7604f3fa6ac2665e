"""Artwork of a routed block"""

from dataclasses import dataclass

import klayout.db as db

from . import draw
from .channel import JUMPER, RISER, SPINE, STUB, TRACK
from .draw import nm
from .footprint import VIA_INSET, BlockError
from .layers import METAL
from .placement import IMPLANT_MARGIN, RAIL_BOTTOM, RAIL_TOP, STRIP_OVERHANG, TAP_BOTTOM, TAP_TOP

# the gate strap of a pair is narrower than the gate bars, which keeps its
# coupling to the riser beside it small
STRAP = 300

# a stub shorter than this stays full width, because a narrow neck between its
# two via pads would leave notches under the met2 spacing
NECK_MIN = 600

# wide metal 1 (over 3 um) needs 0.28 um to other metal 1
WIDE_GAP = 280


@dataclass
class Artwork:
    rails: list  # metal-1 rail of each row, in the block
    wells: list  # n-well of each row, or None for an nfet row
    spines: dict  # supply net to its metal-2 spine
    left: int
    right: int


def shape(top, channel, name, box):
    draw.rect(top, name, channel.to_global(box))


def draw_devices(top, channel):
    for _, fp, x in channel.row.placed:
        trans = channel.trans() * db.Trans(x, 0) * fp.shift
        top.insert(db.CellInstArray(fp.cell.cell_index(), trans))


def draw_strip(top, channel, left_edge, right_edge):
    """Draw the row's tap strip and its metal-1 rail; return the rail in the block."""
    row = channel.row
    strip = db.Box(-STRIP_OVERHANG, TAP_BOTTOM, row.width + STRIP_OVERHANG, TAP_TOP)
    shape(top, channel, "tap", strip)
    shape(top, channel, "psdm" if row.kind == "n" else "nsdm", strip.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    shape(top, channel, "li1", strip)
    contacts = db.Box(strip.left + 120, strip.bottom + 120, strip.right - 120, strip.top - 120)
    draw.cut_array(top, "licon", channel.to_global(contacts))
    draw.cut_array(top, "mcon", channel.to_global(contacts))
    if row.kind == "n":
        rail = db.Box(left_edge, RAIL_BOTTOM, row.width + STRIP_OVERHANG, RAIL_TOP)
    else:
        rail = db.Box(-STRIP_OVERHANG, RAIL_BOTTOM, right_edge, RAIL_TOP)
    shape(top, channel, "met1", rail)
    return channel.to_global(rail)


def draw_wells(top, channel, left_edge, right_edge):
    """Join the row's wells and implants; return its n-well in the block, or None."""
    row = channel.row
    layout = top.layout()
    well = None
    bottom, top_y = channel.extent()
    if row.kind == "p":
        box = db.Box(left_edge, bottom, right_edge, top_y)
        shape(top, channel, "nwell", box)
        well = channel.to_global(box)
    for name in ("nsdm", "psdm", "lvtn", "hvtp"):
        region = db.Region()
        for _, fp, x in row.placed:
            trans = db.Trans(x, 0) * fp.shift
            region += db.Region(fp.cell.begin_shapes_rec(draw.layer(layout, name))).transformed(trans)
        if region.is_empty():
            continue
        merged = region.merged()
        closed = merged.sized(200).sized(-200) - merged
        for polygon in closed.each():
            top.shapes(draw.layer(layout, name)).insert(channel.to_global(polygon))
    return well


def draw_bars(top, channel):
    """Draw each device's gate bar and the metal that ties its rail columns down."""
    row = channel.row
    for part, fp, x in row.placed:
        if fp.bar is not None:
            shape(top, channel, "met1", fp.bar.moved(x, 0))
        if fp.kind == "macro":
            continue
        for terminal, column in zip(fp.column_terminals, fp.columns):
            if part.nets[terminal] == row.rail:
                shape(top, channel, "met1", db.Box(column.left + x, RAIL_TOP - 50, column.right + x,
                                                  column.bottom + 50))


def draw_stub(top, channel, pin, y):
    """Draw the metal from a pin to its track at y."""
    if pin.kind in ("strap", "riser"):
        centre = channel.to_global(db.Point(pin.x, y))
        lower = "met1" if pin.kind == "strap" else "met2"
        draw.via_at(top, lower, "met3", centre.x, centre.y, along="y")
        return
    if pin.kind == "lift":
        shape(top, channel, "met2", db.Box(pin.x - RISER // 2, pin.bottom, pin.x + RISER // 2, y))
        first = channel.to_global(db.Point(pin.x, pin.bottom))
        draw.via_at(top, "met1", "met2", first.x, first.y, along="y")
        second = channel.to_global(db.Point(pin.x, y))
        draw.via_at(top, "met2", "met3", second.x, second.y, along="y")
        return
    if pin.kind == "sd":
        via_y = min(max(y, pin.bottom + VIA_INSET), pin.top - VIA_INSET)
        along = "y"
    else:
        via_y = pin.bottom
        along = "x"
    low, high = min(via_y, y), max(via_y, y)
    if pin.width == STUB or high - low < NECK_MIN:
        shape(top, channel, "met2", db.Box(pin.x - STUB // 2, low - 185, pin.x + STUB // 2, high + 185))
    else:
        shape(top, channel, "met2", db.Box(pin.x - pin.width // 2, low, pin.x + pin.width // 2, high))
    if pin.layer == "met1":
        first = channel.to_global(db.Point(pin.x, via_y))
        draw.via_at(top, "met1", "met2", first.x, first.y, along=along)
    second = channel.to_global(db.Point(pin.x, y))
    draw.via_at(top, "met2", "met3", second.x, second.y, along="y")


def draw_tracks(top, channel, spines):
    for track in channel.tracks:
        y = channel.slot_y(track.slot)
        left, right = track.span()
        shape(top, channel, "met3", db.Box(left, y - TRACK // 2, right, y + TRACK // 2))
        for pin in track.pins:
            draw_stub(top, channel, pin, y)
        if track.net in spines:
            centre = channel.to_global(db.Point(spines[track.net], y))
            draw.via_at(top, "met2", "met3", centre.x, centre.y, along="y")


def draw_spines(top, routing, rails):
    """Draw the metal-2 supply spines over the height of the rows; return each spine."""
    bottom = min(rail.bottom for rail in rails)
    top_y = max(rail.top for rail in rails)
    for channel in routing.channels:
        for track in channel.tracks:
            y = channel.track_y(track)
            bottom, top_y = min(bottom, y - TRACK), max(top_y, y + TRACK)
    spines = {}
    for net, x in routing.spines.items():
        spine = db.Box(x - SPINE // 2, bottom, x + SPINE // 2, top_y)
        draw.rect(top, "met2", spine)
        spines[net] = spine
        for channel, rail in zip(routing.channels, rails):
            if channel.row.rail == net:
                joint = spine & rail
                draw.via(top, "met1", "met2", joint.enlarged(-100, -100), along="y")
    return spines


def check_rail_path(channel, part, rail, spine):
    """Refuse a macro rail whose way to its spine crosses another part of the row.

    Rows are mirrored in y only, so x is the same in the row and the block.
    """
    path = db.Box(min(rail.left, spine.left), rail.bottom, max(rail.right, spine.right), rail.top)
    for other, fp, x in channel.row.placed:
        if other is part:
            continue
        if path.overlaps(fp.extent.moved(x, 0)):
            side = "left" if spine.left < rail.left else "right"
            raise BlockError(f"the metal-1 rail of macro {part.name} would cross {other.name} on its way to the "
                             f"spine; put {part.name} at the {side} end of its row")


def draw_macro_rails(top, routing, spines):
    """Extend each macro's supply rails sideways onto the spine of their net."""
    for channel in routing.channels:
        for part, fp, x in channel.row.placed:
            for rail in fp.rails:
                check_rail_path(channel, part, rail.box.moved(x, 0), spines[rail.terminal])
                local = rail.box.moved(x, 0)
                # join a rail that runs just above the row's own rail of the same net, so the two
                # wide pieces of metal 1 don't stand closer than the wide-metal spacing
                if rail.terminal == channel.row.rail and 0 < local.bottom - RAIL_TOP < WIDE_GAP:
                    local = db.Box(local.left, RAIL_TOP - 50, local.right, local.top)
                box = channel.to_global(local)
                spine = spines[rail.terminal]
                reach = box + db.Box(spine.left, box.bottom, spine.right, box.top)
                draw.rect(top, "met1", reach)
                draw.via(top, "met1", "met2", (reach & spine).enlarged(-100, -100), along="y")


def draw_jumpers(top, routing):
    for net, x in routing.jumpers.items():
        ys = [channel.track_y(track) for channel in routing.channels for track in channel.tracks
              if track.net == net]
        draw.rect(top, "met4", db.Box(x - JUMPER // 2, min(ys) - JUMPER // 2, x + JUMPER // 2,
                                      max(ys) + JUMPER // 2))
        for y in ys:
            draw.via_at(top, "met3", "met4", x, y, along="x")


def draw_pairs(top, routing, pairs):
    """Join each inverter pair's gates by a met1 strap and its drains by a met2 riser."""
    where = {part.name: (channel, fp, x) for channel in routing.channels for part, fp, x in channel.row.placed}
    for lower_name, upper_name in pairs.items():
        lower, lower_fp, x = where[lower_name]
        upper, upper_fp, _ = where[upper_name]

        # gate strap between the two bars
        low_bar = lower.to_global(lower_fp.bar.moved(x, 0))
        high_bar = upper.to_global(upper_fp.bar.moved(x, 0))
        gate_x = x + lower_fp.gate.x
        draw.rect(top, "met1", db.Box(gate_x - STRAP // 2, low_bar.bottom, gate_x + STRAP // 2, high_bar.top))

        # drain riser from column end to column end
        riser_x = x + lower_fp.riser
        ends = []
        for channel, fp in ((lower, lower_fp), (upper, upper_fp)):
            drain = fp.columns[1]
            end = channel.to_global(db.Point(riser_x, drain.top - VIA_INSET))
            draw.via_at(top, "met1", "met2", end.x, end.y, along="y")
            ends.append(end.y)
        draw.rect(top, "met2", db.Box(riser_x - RISER // 2, min(ends), riser_x + RISER // 2, max(ends)))


def close_notches(top):
    """Fill the gaps between via pads that nearly touch on one wire.

    A narrow riser through two such pads leaves notches under the metal
    spacing on both sides of it, so each notch is filled flat.
    """
    layout = top.layout()
    for metal in ("met1", "met2", "met3"):
        index = draw.layer(layout, metal)
        merged = db.Region(top.shapes(index)).merged()
        for pair in merged.notch_check(nm(METAL[metal][1]), False, db.Metrics.Projection).each():
            fill = pair.bbox()
            if fill.width() > 0 and fill.height() > 0:
                top.shapes(index).insert(fill)


def draw_block(top, placement, routing):
    """Draw the placed and routed rows into top; return what the rings and ports need."""
    left = routing.spines[placement.ground] - SPINE // 2
    right = routing.spines[placement.power] + SPINE // 2

    # draw each row
    rails, wells = [], []
    for channel in routing.channels:
        draw_devices(top, channel)
        rails.append(draw_strip(top, channel, left, right))
        wells.append(draw_wells(top, channel, left, right))
        draw_bars(top, channel)
        draw_tracks(top, channel, routing.spines)

    # join the wells of neighbouring pfet rows
    for lower, upper in zip(wells, wells[1:]):
        if lower is not None and upper is not None:
            gap = db.Box(left, lower.top, right, upper.bottom)
            if gap.height() > 0:
                draw.rect(top, "nwell", gap)

    # join the rows
    spines = draw_spines(top, routing, rails)
    draw_macro_rails(top, routing, spines)
    draw_jumpers(top, routing)
    draw_pairs(top, routing, placement.pairs)
    close_notches(top)
    return Artwork(rails, wells, spines, left, right)
