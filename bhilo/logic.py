"""Two-row CMOS logic cell"""

import random
from pathlib import Path
from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .draw import nm, rect

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MODELS = {NFET: "n", PFET: "p"}
SUPPLIES = {"p": "VDD", "n": "VSS"}

# Rules that set the cell's pitches, in nm. A diffusion contact is a column of
# licons, and a gate is reached by a poly pad in the routing channel between the rows.
LICON = 170
LICON_SPACE = 170
LICON_GATE = 55          # licon on diffusion to gate
DIFF_ENCLOSURE = 60      # diffusion around a licon
DIFF_SPACE = 270
POLY_SPACE = 210
POLY_END = 130           # gate poly beyond its diffusion
POLY_PAD = (270, 330)    # poly around a gate's licon
LI_END = 80              # li1 beyond a licon along the strip
NPC_ENCLOSURE = 100
MCON_SPACE = 190
TAP_LICON = 120         # tap around a licon along the strip
# Space the tap's licons widely: each cut adds nodes to the extracted supply mesh,
# and a tap needs few cuts because it carries no current.
TAP_LICON_PITCH = 8 * (LICON + LICON_SPACE)
MET1_AREA = 83000
CONTACT_HALF = LICON // 2 + DIFF_ENCLOSURE
GATE_TO_CONTACT = LICON // 2 + LICON_GATE
BREAK = 2 * CONTACT_HALF + DIFF_SPACE
VIA_PAD = (260, 320)     # met1 and met2 around via1, with mcon under it, long across a track
TRACK_VIA_PAD = (320, 260)
MCON_PAD = (290, 230)
CONTACT_PITCH = VIA_PAD[0] + 140
TRACK_WIDTH = 260
TRACK_PITCH = 400
TRACK_GAP = 140
CHANNEL_MARGIN = 360     # diffusion edge to the nearest track, for the li1 of the contacts and pads
STRAP = 140              # met2 from a contact to its track

# supply rails, from the cell's edge inwards
TAP_EDGE = 180
TAP_HEIGHT = 280
RAIL = 480
EDGE = 180               # diffusion and taps to the cell's left and right edges, inside the n-well
WELL_ENCLOSURE = 180
IMPLANT_ENCLOSURE = 125
LVT_ENCLOSURE = 180
MIN_WIDTH = 420


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float
    l: float

    @property
    def row(self):
        return MODELS[self.model]


@dataclass
class Item:
    """A contact or a gate in one row, at x in nm."""
    kind: str          # "c" or "g"
    net: str
    x: int = 0
    device: Device = None
    w: int = 0         # diffusion height at this item
    left: str = ""     # the gate's source or drain on each side
    right: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    rows: dict = field(default_factory=lambda: {"p": [], "n": []})
    tracks: dict = field(default_factory=dict)
    width: int = 0
    layout: object = None
    cell: object = None


def fingers(devices, widest):
    """Split each device into equal fingers no wider than the row allows."""
    result = []
    for device in devices:
        if device.model not in MODELS:
            raise LogicError(f"{device.name}: {device.model} is not an lvt MOSFET")
        if device.w < MIN_WIDTH / 1000:
            raise LogicError(f"{device.name}: W = {device.w:g} um is under {MIN_WIDTH / 1000:g} um")
        count = 1
        while device.w / count > widest[device.row] + 1e-9:
            count += 1
        width = draw.snap(nm(device.w / count), 10, up=False)
        if width < MIN_WIDTH:
            raise LogicError(f"{device.name}: {count} fingers of W = {device.w:g} um fall under the minimum width")
        result += [(device, width, index) for index in range(count)]
    return result


def normalise(devices, widest):
    """The devices with each W rounded down to a whole number of fingers on the 10 nm grid."""
    result = []
    for device in devices:
        total = sum(width for _, width, _ in fingers([device], widest)) / 1000
        result.append(Device(device.name, device.model, device.d, device.g, device.s, round(total, 3), device.l))
    return result


def pair(fingers_):
    """Units of a pfet and an nfet finger that share a gate net, then the fingers left alone."""
    units = []
    waiting = {"p": [], "n": []}
    for finger in fingers_:
        waiting[finger[0].row].append(finger)
    for pfinger in list(waiting["p"]):
        match = next((nfinger for nfinger in waiting["n"] if nfinger[0].g == pfinger[0].g), None)
        if match is not None:
            waiting["p"].remove(pfinger)
            waiting["n"].remove(match)
            units.append({"p": pfinger, "n": match})
    units += [{finger[0].row: finger} for finger in waiting["p"] + waiting["n"]]
    return units


def place(units, rng):
    """Order the units greedily so that neighbours share diffusion, and set every item's x."""
    rows = {"p": [], "n": []}
    pending = list(units)
    rng.shuffle(pending)

    def shares(row, finger):
        items = rows[row]
        if not items:
            return None
        last = items[-1]
        device, width, _ = finger
        if last.kind == "c" and last.w == width and last.net in (device.d, device.s) and last.net != "":
            return last.net
        return None

    def nets(unit):
        return {net for device, *_ in unit.values() for net in (device.d, device.g, device.s)} - set(SUPPLIES.values())

    remaining = {}
    for unit in pending:
        for net in nets(unit):
            remaining[net] = remaining.get(net, 0) + 1
    opened = set()

    def locality(unit):
        # favour units that close nets already begun and open few new ones
        own = nets(unit)
        return len(own & opened) - len(own - opened) + sum(remaining[net] == 1 for net in own & opened)

    while pending:
        best = max(pending, key=lambda unit: (sum(shares(row, finger) is not None for row, finger in unit.items()),
                                              locality(unit), len(unit)))
        for net in nets(best):
            remaining[net] -= 1
            opened.add(net)
        pending.remove(best)
        gate_x = 0
        for row, finger in best.items():
            device, width, _ = finger
            shared = shares(row, finger)
            if shared is not None:
                left = shared
            else:
                # start a new run with the supply or the source on the left
                left = device.s if device.d != SUPPLIES[row] else device.d
                contact = Item("c", left, w=width)
                contact.x = floor_x(rows, contact, row)
                rows[row].append(contact)
            right = device.d if left == device.s else device.s
            previous = rows[row][-1]
            gate_x = max(gate_x, previous.x + GATE_TO_CONTACT + nm(device.l) // 2)
            best[row] = (device, width, left, right)
        gate_x = max(gate_x, *[gate_floor(rows, nm(finger[0].l), finger[0].g) for finger in best.values()])
        for row, (device, width, left, right) in best.items():
            rows[row].append(Item("g", device.g, gate_x, device, width, left, right))
        for row, (device, width, left, right) in best.items():
            contact = Item("c", right, w=width)
            contact.x = max(gate_x + nm(device.l) // 2 + GATE_TO_CONTACT, floor_x(rows, contact, row))
            rows[row].append(contact)
    return rows


def floor_x(rows, contact, row):
    """Least x of a new contact: past its own row's last item and clear of every other contact's strap."""
    x = 0
    items = rows[row]
    if items:
        last = items[-1]
        x = last.x + (BREAK if last.kind == "c" else GATE_TO_CONTACT + nm(last.device.l) // 2)
    for other in rows.values():
        for item in other:
            if item.kind == "c":
                x = max(x, item.x + CONTACT_PITCH)
    return draw.snap(x)


def gate_floor(rows, length, net):
    """Least x of a gate: its poly pad clear of every other net's gate poly and pad.

    Pads of one net meet on one track and are joined there, so they need no room."""
    x = 0
    for other in rows.values():
        for item in other:
            if item.kind == "g" and item.net != net:
                x = max(x, item.x + POLY_PAD[0] // 2 + POLY_SPACE + max(length, nm(item.device.l)) // 2,
                        item.x + POLY_PAD[0] + POLY_SPACE)
    return draw.snap(x)


def terminals(rows, supplies=("VDD", "VSS")):
    """Each routed net's x positions in the channel: contacts and gate pads."""
    found = {}
    for row in rows.values():
        for item in row:
            if item.kind == "c" and item.net in supplies:
                continue
            found.setdefault(item.net, []).append(item)
    return found


def track_span(first, last):
    """Left and right end of a track from its first to its last terminal, long enough for the met1 minimum area."""
    start, stop = first - TRACK_VIA_PAD[0] // 2, last + TRACK_VIA_PAD[0] // 2
    short = -(-MET1_AREA // TRACK_WIDTH) - (stop - start)
    if short > 0:
        extra = draw.snap(short, 2 * draw.GRID)
        start, stop = start - extra // 2, stop + extra // 2
    return start, stop


def assign_tracks(rows, ports):
    """Left-edge assignment of one met1 track to each net with two terminals or a port."""
    spans = []
    for net, items in terminals(rows).items():
        if len(items) < 2 and net not in ports:
            continue
        xs = [item.x for item in items]
        spans.append(track_span(min(xs), max(xs)) + (net,))
    spans.sort()
    tracks = []
    for start, stop, net in spans:
        for track in tracks:
            if track[-1][1] + TRACK_GAP <= start:
                track.append((start, stop, net))
                break
        else:
            tracks.append([(start, stop, net)])
    return {net: index for index, track in enumerate(tracks) for _, _, net in track}, len(tracks)


def arrange(devices, widest, seeds=range(300)):
    """The placement of least area over a fixed list of seeds."""
    best = None
    for seed in seeds:
        rng = random.Random(seed)
        rows = place(pair(fingers(devices, widest)), rng)
        width = max(item.x for row in rows.values() for item in row)
        _, count = assign_tracks(rows, ())
        height = nm(widest["p"] + widest["n"]) + count * TRACK_PITCH
        score = (width * height, seed)
        if best is None or score < best[0]:
            best = (score, rows)
    return best[1]


def extracted(rows):
    """Devices that the rows draw, fingers merged, as (model, gate, source and drain, L) with total W."""
    found = {}
    for row, items in rows.items():
        model = PFET if row == "p" else NFET
        for item in items:
            if item.kind != "g":
                continue
            key = (model, item.net, frozenset((item.left, item.right)), nm(item.device.l))
            found[key] = found.get(key, 0) + item.w
    return found


def intended(devices):
    found = {}
    for device in devices:
        key = (device.model, device.g, frozenset((device.d, device.s)), nm(device.l))
        found[key] = found.get(key, 0) + nm(device.w)
    return found


def check_rows(rows, devices):
    """Refuse rows that do not draw exactly the circuit, and diffusion runs that are not contact-gate-contact."""
    for row, items in rows.items():
        for before, item in zip(items, items[1:]):
            if item.kind == "g" and before.kind != "c":
                raise LogicError(f"{row} row: gate {item.device.name} has no contact on its left")
            if item.kind == "g" and before.net != item.left:
                raise LogicError(f"{row} row: gate {item.device.name} sits beside {before.net}, not {item.left}")
        if items and items[-1].kind != "c":
            raise LogicError(f"{row} row ends in a gate")
    drawn, wanted = extracted(rows), intended(devices)
    if drawn.keys() != wanted.keys() or any(abs(drawn[key] - wanted[key]) > 10 for key in wanted):
        missing = [key for key in wanted if key not in drawn or abs(drawn[key] - wanted[key]) > 10]
        raise LogicError(f"rows do not draw the circuit: {missing[:3]}")


def runs(items):
    """Diffusion runs of a row: lists of items from contact to contact."""
    result, current = [], []
    for item in items:
        if item.kind == "c" and current and current[-1].kind == "c":
            result.append(current)
            current = []
        current.append(item)
    if current:
        result.append(current)
    return result


def rail_mcons(rows, net, first, last):
    """Centres of a rail's mcons: one where each supply contact meets the rail, then one
    at least every TAP_LICON_PITCH between them."""
    wanted = sorted({item.x for row in rows.values() for item in row if item.kind == "c" and item.net == net})
    wanted = [x for x in wanted if first <= x <= last]
    pitch = LICON + MCON_SPACE
    centres = []
    for x in wanted:
        if not centres or x - centres[-1] >= pitch:
            centres.append(x)
    filled = []
    for x in [first] + centres + [last]:
        while filled and x - filled[-1] > TAP_LICON_PITCH:
            filled.append(min(filled[-1] + TAP_LICON_PITCH, x - pitch))
        if not filled or x - filled[-1] >= pitch:
            filled.append(x)
    return filled


def licon_column(cell, x, bottom, top):
    """Licons on a diffusion contact from bottom to top; returns the li1 strip and the licon centres."""
    height = top - bottom - 2 * DIFF_ENCLOSURE
    count = max(1, (height + LICON_SPACE) // (LICON + LICON_SPACE))
    span = count * (LICON + LICON_SPACE) - LICON_SPACE
    start = draw.snap(bottom + (top - bottom - span) // 2, up=False)
    centres = []
    for index in range(count):
        y = start + index * (LICON + LICON_SPACE)
        rect(cell, "licon", (x - LICON // 2, y, x + LICON // 2, y + LICON))
        centres.append(y + LICON // 2)
    strip = db.Box(x - LICON // 2, start - LI_END, x + LICON // 2, start + span + LI_END)
    return strip, centres


def stack(cell, x, y, pad, mcon):
    """via1, on an mcon where asked, with its met1 and met2 pads."""
    if mcon:
        rect(cell, "mcon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
    via = 75
    rect(cell, "via1", (x - via, y - via, x + via, y + via))
    shape = (x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2)
    rect(cell, "met1", shape)
    rect(cell, "met2", shape)


def draw_cell(layout, name, devices, ports, widest=None, rows=None):
    """Draw a two-row cell of the given devices and return it with its rows and tracks.

    The pfets lie in a row under the VDD rail and the nfets in a row over the VSS
    rail, each gate reached by a poly pad on its net's met1 track in the channel
    between them. Every diffusion contact off the supplies rises or falls on met2
    to its net's track. Ports are labelled on their tracks."""
    widest = widest or {"p": 2.0, "n": 1.0}
    rows = rows or arrange(devices, widest)
    check_rows(rows, devices)
    tracks, count = assign_tracks(rows, ports)
    missing = [port for port in ports if port not in tracks and port not in SUPPLIES.values()]
    if missing:
        raise LogicError(f"port {' '.join(missing)} has no terminal in the cell")
    top = layout.create_cell(name)
    result = Cell(name, list(ports), rows, tracks, layout=layout, cell=top)

    # vertical plan: VSS rail, nfet row, channel, pfet row, VDD rail
    widest_n = max((item.w for item in rows["n"]), default=MIN_WIDTH)
    widest_p = max((item.w for item in rows["p"]), default=MIN_WIDTH)
    n_bottom = TAP_EDGE + TAP_HEIGHT + DIFF_SPACE
    first_track = n_bottom + widest_n + CHANNEL_MARGIN
    track_y = {index: first_track + (count - 1 - index) * TRACK_PITCH for index in range(count)}
    p_top = first_track + (count - 1) * TRACK_PITCH + CHANNEL_MARGIN + widest_p
    height = p_top + DIFF_SPACE + TAP_HEIGHT + TAP_EDGE
    xs = [item.x for row in rows.values() for item in row]
    shift = EDGE + CONTACT_HALF - min(xs)
    for row in rows.values():
        for item in row:
            item.x += shift
    width = draw.snap(max(xs) + shift + CONTACT_HALF + EDGE, 2 * draw.GRID)
    result.width = width

    # rails with their tap strips
    for net, tap_bottom in (("VSS", TAP_EDGE), ("VDD", height - TAP_EDGE - TAP_HEIGHT)):
        tap = (EDGE, tap_bottom, width - EDGE, tap_bottom + TAP_HEIGHT)
        rect(top, "tap", tap)
        middle = tap_bottom + TAP_HEIGHT // 2
        rect(top, "li1", tap)
        draw.pin(top, "met1", db.Box(0, middle - RAIL // 2, width, middle + RAIL // 2), net)
        first, last = EDGE + TAP_LICON + LICON // 2, width - EDGE - TAP_LICON - LICON // 2
        for x in range(first, last + 1, TAP_LICON_PITCH):
            rect(top, "licon", (x - LICON // 2, middle - LICON // 2, x + LICON // 2, middle + LICON // 2))
        for x in rail_mcons(rows, net, first, last):
            rect(top, "mcon", (x - LICON // 2, middle - LICON // 2, x + LICON // 2, middle + LICON // 2))

    # wells and implants
    p_bottom = p_top - widest_p
    n_top = n_bottom + widest_n
    p_split = p_top + DIFF_SPACE // 2
    n_split = n_bottom - DIFF_SPACE // 2
    rect(top, "nwell", (0, p_bottom - WELL_ENCLOSURE, width, height))
    rect(top, "psdm", (0, 0, width, n_split))
    rect(top, "nsdm", (0, n_split, width, (n_top + p_bottom) // 2))
    rect(top, "psdm", (0, (n_top + p_bottom) // 2, width, p_split))
    rect(top, "nsdm", (0, p_split, width, height))
    rect(top, "lvtn", (0, n_bottom - LVT_ENCLOSURE, width, p_top + LVT_ENCLOSURE))

    # diffusion, gates and contacts of each row
    landings = []
    for row, items in rows.items():
        def span(w):
            return (p_top - w, p_top) if row == "p" else (n_bottom, n_bottom + w)
        for run in runs(items):
            for index, item in enumerate(run):
                if item.kind == "g":
                    half = nm(item.device.l) // 2
                    bottom, upper = span(item.w)
                    rect(top, "diff", (run[index - 1].x - CONTACT_HALF, bottom, run[index + 1].x + CONTACT_HALF, upper))
                    if item.net not in tracks:
                        raise LogicError(f"gate net {item.net} has no track")
                    pad_y = track_y[tracks[item.net]]
                    if row == "p":
                        rect(top, "poly", (item.x - half, pad_y, item.x + half, p_top + POLY_END))
                    else:
                        rect(top, "poly", (item.x - half, n_bottom - POLY_END, item.x + half, pad_y))
            for item in run:
                if item.kind != "c":
                    continue
                bottom, upper = span(item.w)
                strip, centres = licon_column(top, item.x, bottom, upper)
                if item.net in SUPPLIES.values():
                    if item.net != SUPPLIES[row]:
                        raise LogicError(f"{row} contact on {item.net}")
                    rail_edge = height - TAP_EDGE - TAP_HEIGHT // 2 if row == "p" else TAP_EDGE + TAP_HEIGHT // 2
                    strip = strip + db.Box(strip.left, min(strip.bottom, rail_edge), strip.right, max(strip.top, rail_edge))
                    rect(top, "li1", strip)
                    continue
                rect(top, "li1", strip)
                if item.net not in tracks:
                    continue
                y = centres[0] if row == "p" else centres[-1]
                stack(top, item.x, y, VIA_PAD, mcon=True)
                target = track_y[tracks[item.net]]
                rect(top, "met2", (item.x - STRAP // 2, min(y, target), item.x + STRAP // 2, max(y, target)))
                stack(top, item.x, target, TRACK_VIA_PAD, mcon=False)
                landings.append((item.x, target))

    bridge(top, "met2", sorted(set(landings)), TRACK_VIA_PAD, 140)

    # gate pads on the tracks
    pads = []
    for row, items in rows.items():
        for item in items:
            if item.kind == "g":
                pads.append((item.x, track_y[tracks[item.net]]))
    for x, y in sorted(set(pads)):
        rect(top, "poly", (x - POLY_PAD[0] // 2, y - POLY_PAD[1] // 2, x + POLY_PAD[0] // 2, y + POLY_PAD[1] // 2))
        rect(top, "licon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
        rect(top, "li1", (x - LICON // 2, y - LICON // 2 - LI_END, x + LICON // 2, y + LICON // 2 + LI_END))
        rect(top, "mcon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
        rect(top, "met1", (x - MCON_PAD[0] // 2, y - MCON_PAD[1] // 2, x + MCON_PAD[0] // 2, y + MCON_PAD[1] // 2))
    bridge(top, "poly", sorted(set(pads)), POLY_PAD, POLY_SPACE)
    if pads:
        low = min(y for _, y in pads) - LICON // 2 - NPC_ENCLOSURE
        high = max(y for _, y in pads) + LICON // 2 + NPC_ENCLOSURE
        rect(top, "npc", (0, low, width, high))

    # tracks, with each port labelled on its own
    for net, index in tracks.items():
        xs = [item.x for item in terminals(rows).get(net, [])]
        y = track_y[index]
        start, stop = track_span(min(xs), max(xs))
        shape = db.Box(start, y - TRACK_WIDTH // 2, stop, y + TRACK_WIDTH // 2)
        if net in ports:
            draw.pin(top, "met1", shape, net)
        else:
            rect(top, "met1", shape)
    draw.close_implants(top)
    return result


def write(drawn, text, gds, netlist):
    """Write a drawn cell's GDS and netlist; return a line of its fingers, tracks and box."""
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    Path(netlist).parent.mkdir(parents=True, exist_ok=True)
    drawn.layout.write(str(gds))
    Path(netlist).write_text(text)
    bbox = drawn.cell.dbbox()
    count = sum(1 for row in drawn.rows.values() for item in row if item.kind == "g")
    return (f"{count} device fingers, {len(drawn.tracks)} tracks, "
            f"{bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.1f} um2, "
            f"wrote {gds} and {netlist}")


def bridge(cell, layer_name, spots, pad, space):
    """Join neighbouring pads on one track that stand closer than their layer's spacing.

    Spots on one track at one y carry one net, so the join is a wire, and it
    removes the narrow gap that the spacing rule would refuse."""
    for (x1, y1), (x2, y2) in zip(spots, spots[1:]):
        if y1 == y2 and 0 < x2 - x1 - pad[0] < space:
            rect(cell, layer_name, (x1, y1 - pad[1] // 2, x2, y1 + pad[1] // 2))


def netlist(name, ports, devices):
    """SPICE subcircuit of the devices, as a layout-versus-schematic reference."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        body = "VDD" if device.row == "p" else "VSS"
        lines.append(f"X{device.name} {device.d} {device.g} {device.s} {body} {device.model} "
                     f"L={device.l:g} W={device.w:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
