"""Channel routing of a placed block"""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .draw import nm
from .footprint import RISER_OFFSET, VIA_INSET, BlockError
from .placement import IMPLANT_MARGIN, NWELL_MARGIN, RAIL_BOTTOM, TAP_BOTTOM

# met2 stubs, met3 tracks, met4 columns
STUB = 320
TRACK = 340
PITCH = 640
TRACK_END = 200
TRACK_MIN = 720
JUMPER = 340
SD_CLEARANCE = 510

# an unpaired drain lifted on its own riser: the channel track must clear the
# gate via by the met2 spacing, and that device's gate stub is narrowed to a
# riser above its via so the two pass each other
RISER = 140
LIFT_CLEARANCE = 460

# supply spines beside the rows, and the gap between stacked rows
SPINE = 800
SPINE_GAP = 600
ROW_GAP = 400


@dataclass
class Pin:
    """A terminal that a channel track reaches.

    kind is sd (a source or drain column, reached from below its gate), g (a
    gate pad, resistor head or macro pin, reached from above), strap and riser
    (an inverter pair's gate and drain), or lift (a drain on its own riser).
    """
    net: str
    kind: str
    x: int
    bottom: int
    top: int
    limit: int
    device: str
    width: int = STUB
    layer: str = "met1"


@dataclass
class Track:
    net: str
    kind: str
    row: int
    pins: list
    reach: list = field(default_factory=list)
    slot: int = None

    def span(self):
        xs = [pin.x for pin in self.pins] + self.reach
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        if right - left < TRACK_MIN:
            grow = (TRACK_MIN - (right - left) + 1) // 2
            left, right = left - grow, right + grow
        return draw.snap(left, up=False), draw.snap(right)

    def fits(self, y):
        if self.kind == "sd":
            return all(y <= pin.limit for pin in self.pins)
        return all(y >= pin.limit for pin in self.pins)


@dataclass
class Channel:
    """The pins and tracks of one placed row, and where the row lands in the block."""
    row: object
    index: int
    pins: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    base: int = 0
    offset: int = 0

    def slot_y(self, slot):
        return self.base + slot * PITCH

    def trans(self):
        if self.row.mirror:
            return db.Trans(db.Trans.M0, 0, self.offset)
        return db.Trans(0, self.offset)

    def to_global(self, shape):
        return self.trans() * shape

    def track_y(self, track):
        """y of a track in the block."""
        return self.to_global(db.Point(0, self.slot_y(track.slot))).y

    def extent(self):
        """Bottom and top of the row in its own frame."""
        slots = [track.slot for track in self.tracks] or [0]
        bottom = min(self.slot_y(min(slots)) - TRACK // 2, RAIL_BOTTOM, TAP_BOTTOM - IMPLANT_MARGIN,
                     TAP_BOTTOM - NWELL_MARGIN)
        top = max(self.slot_y(max(slots)) + TRACK // 2, max(fp.extent.top for _, fp, _ in self.row.placed))
        for _, fp, _ in self.row.placed:
            if fp.nwell is not None:
                top = max(top, fp.nwell.top)
        return bottom, top


@dataclass
class Routing:
    channels: list
    spines: dict  # supply net to the x of its spine
    jumpers: dict  # signal net to the x of its met4 column
    edges: tuple  # left and right edge of the routed block
    port_tracks: dict  # signal port to (track, side)
    height: int


def collect_pins(channel, pairs):
    """Pins of every terminal of a row that the channel must reach."""
    paired = set(pairs) | set(pairs.values())
    channel.base = max(fp.top for _, fp, _ in channel.row.placed)
    for part, fp, x in channel.row.placed:
        if fp.kind == "macro":
            for pin in fp.pins:
                top = pin.box.top - VIA_INSET
                channel.pins.append(Pin(part.nets[pin.terminal], "g", x + pin.box.center().x, top, top, top,
                                        part.name, layer=pin.layer))
            continue
        gate = fp.gate
        for index, (terminal, column) in enumerate(zip(fp.column_terminals, fp.columns)):
            # the riser joins the second column of a paired device
            if part.name in paired and index == 1:
                continue
            channel.pins.append(Pin(part.nets[terminal], "sd", x + column.center().x, column.bottom, column.top,
                                    gate.y - SD_CLEARANCE, part.name))
        if part.name in pairs:
            # the strap carries the gate and the riser the drain into the channel
            channel.pins.append(Pin(part.nets["g"], "strap", x + gate.x, gate.y, gate.y, gate.y, part.name))
            channel.pins.append(Pin(part.nets["d"], "riser", x + fp.riser, gate.y, gate.y, gate.y, part.name))
        elif part.name not in paired:
            channel.pins.append(Pin(part.nets[fp.top_terminal], "g", x + gate.x, gate.y, gate.y, gate.y,
                                    part.name))


def lift_drains(channel, pairs, supplies):
    """Move unpaired drains onto the channel track of their net where the net has one.

    A drain column that lies under the riser offset gets its own met2 riser,
    so a ring node keeps one track per row instead of a channel track, a
    track over the diffusion and a met4 column between them.
    """
    on_channel = {pin.net for pin in channel.pins if pin.kind != "sd"}
    where = {part.name: (part, fp, x) for part, fp, x in channel.row.placed}
    lifted = set()
    for index, pin in enumerate(channel.pins):
        if pin.kind != "sd" or pin.net in supplies or pin.net not in on_channel:
            continue
        part, fp, x = where[pin.device]
        if fp.kind != "mos" or len(fp.columns) != 2 or part.name in pairs or part.nets["g"] == pin.net:
            continue
        drain = fp.columns[1]
        riser_x = fp.gate.x + RISER_OFFSET
        if pin.x != x + drain.center().x or not drain.left <= riser_x <= drain.right:
            continue
        channel.pins[index] = Pin(pin.net, "lift", x + riser_x, drain.top - VIA_INSET, drain.top,
                                  fp.gate.y + LIFT_CLEARANCE, part.name)
        lifted.add(part.name)
    for pin in channel.pins:
        if pin.kind == "g" and pin.device in lifted:
            pin.width = RISER


def make_tracks(channel):
    """One track for each net and side of the row, left of the row's own rail."""
    groups = {}
    for pin in channel.pins:
        if pin.kind == "sd" and pin.net == channel.row.rail:
            continue
        kind = "sd" if pin.kind == "sd" else "g"
        groups.setdefault((pin.net, kind), []).append(pin)
    for (net, kind), pins in groups.items():
        channel.tracks.append(Track(net, kind, channel.index, pins))


def place_jumpers(channels, supplies):
    """Give every signal net with several tracks one met4 column."""
    tracks = {}
    for channel in channels:
        for track in channel.tracks:
            if track.net not in supplies:
                tracks.setdefault(track.net, []).append(track)
    jumpers = {}
    taken = []
    for net in sorted(tracks, key=lambda n: -len(tracks[n])):
        group = tracks[net]
        if len(group) < 2:
            continue
        rows = {track.row for track in group}
        low, high = min(rows), max(rows)
        xs = sorted(pin.x for track in group for pin in track.pins)
        wanted = xs[len(xs) // 2]
        chosen = None
        for step in range(400):
            for sign in (1, -1):
                x = draw.snap(wanted + sign * step * (PITCH // 2))
                clash = any(abs(x - other) < PITCH and not (high < other_low or low > other_high)
                            for other, other_low, other_high in taken)
                if not clash:
                    chosen = x
                    break
            if chosen is not None:
                break
        if chosen is None:
            raise BlockError(f"no room for the met4 column of {net}")
        taken.append((chosen, low, high))
        jumpers[net] = chosen
        for track in group:
            track.reach.append(chosen)
    return jumpers


def reach_edges(channels, ports, supplies, edges):
    """Run one track of each signal port out to the nearer side of the block."""
    port_tracks = {}
    for port in ports:
        if port in supplies:
            continue
        tracks = [track for channel in channels for track in channel.tracks if track.net == port]
        if not tracks:
            raise BlockError(f"port {port} reaches no device terminal")
        track = tracks[0]
        xs = [pin.x for pin in track.pins] + track.reach
        middle = (min(xs) + max(xs)) / 2
        side = 0 if middle - edges[0] <= edges[1] - middle else 1
        track.reach.append(edges[side])
        port_tracks[port] = (track, side)
    return port_tracks


def assign_slots(channel):
    """Give each track the nearest free slot on its side of the row."""
    used = {}
    order = sorted(channel.tracks, key=lambda t: (-(t.span()[1] - t.span()[0]), t.net, t.kind))
    for track in order:
        left, right = track.span()
        start = max(pin.limit for pin in track.pins) if track.kind == "g" else \
            min(pin.limit for pin in track.pins)
        if track.kind == "g":
            slot = -((channel.base - start) // PITCH)
            step = 1
        else:
            slot = (start - channel.base) // PITCH
            step = -1
        for _ in range(1000):
            y = channel.slot_y(slot)
            free = track.fits(y) and all(right + nm(0.3) <= l or r + nm(0.3) <= left
                                         for l, r in used.get(slot, []))
            if free:
                break
            slot += step
        else:
            raise BlockError(f"no track for {track.net} in row {track.row}")
        track.slot = slot
        used.setdefault(slot, []).append((left, right))


def stack(channels):
    """Stack the rows bottom to top; return the block's height."""
    y = 0
    for channel in channels:
        bottom, top = channel.extent()
        if channel.row.mirror:
            channel.offset = y + top
        else:
            channel.offset = y - bottom
        y += top - bottom + ROW_GAP
    return y - ROW_GAP


def route(placement, ports):
    """Route every net of a placement on its rows' channels; return the routing."""
    supplies = (placement.ground, placement.power)
    channels = [Channel(row, index) for index, row in enumerate(placement.rows)]

    # find pins and make tracks
    for channel in channels:
        collect_pins(channel, placement.pairs)
    for channel in channels:
        lift_drains(channel, placement.pairs, supplies)
    for channel in channels:
        make_tracks(channel)

    # run supply tracks to their spines
    right = max(row.width for row in placement.rows)
    spines = {placement.ground: -SPINE_GAP - SPINE // 2, placement.power: right + SPINE_GAP + SPINE // 2}
    for channel in channels:
        for track in channel.tracks:
            if track.net in supplies:
                track.reach.append(spines[track.net])

    # join rows and reach the ports
    jumpers = place_jumpers(channels, supplies)
    edges = (spines[placement.ground] - SPINE // 2, spines[placement.power] + SPINE // 2)
    port_tracks = reach_edges(channels, ports, supplies, edges)

    # give tracks their slots and stack the rows
    for channel in channels:
        assign_slots(channel)
    height = stack(channels)
    return Routing(channels, spines, jumpers, edges, port_tracks, height)
