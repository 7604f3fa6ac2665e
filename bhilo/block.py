"""Row placement and channel routing of a block"""

import importlib
import statistics
from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .draw import nm
from .layers import METAL

# row frame: device diffusion starts at y = 0, gates at the top, rail below
DIFF_GAP = 400
TAP_TOP = -350
TAP_BOTTOM = -760
IMPLANT_MARGIN = 125
RAIL_TOP = -200
RAIL_BOTTOM = -900
NWELL_MARGIN = 180
STRIP_OVERHANG = 200

# met2 stubs, met3 tracks, met4 jumpers
STUB = 320
TRACK = 340
PITCH = 640
TRACK_END = 200
TRACK_MIN = 720
JUMPER = 340
SD_CLEARANCE = 510
VIA_INSET = 160
BAR_HEIGHT = 290
BAR_MIN = 400

# inverter pairs: a met2 riser joins the drains and clears the gate via stack
# on the strap by the met2 spacing
RISER = 140
RISER_OFFSET = 370

# the gate strap of a pair is narrower than the gate bars, which keeps its
# coupling to the riser beside it small
STRAP = 300

# an unpaired drain lifted on its own riser: the channel track must clear the
# gate via by the met2 spacing, and that device's gate stub is narrowed to a
# riser above its via so the two pass each other
LIFT_CLEARANCE = 460
NECK_MIN = 600

# poly resistors sit higher and further apart than transistors, to clear
# their implant and resistor markers from the tap strip and their neighbours
RES_LIFT = 600
RES_HALO = 700

# rows and supplies
ROW_GAP = 400
SPINE = 800
SPINE_GAP = 600
PAIR_HEIGHT = 10000

# rings and ports
RING_WIDTH = 500
RING_VIA_INSET = 100
NWELL_SPACE = 1270
PORT_LENGTH = 600


ROW_KIND = {"n": "n", "r": "n", "p": "p"}


class BlockError(Exception):
    pass


@dataclass
class Footprint:
    """A drawn device measured in its row frame (diffusion corner at 0, 0)."""
    cell: object
    shift: db.Trans
    width: int
    height: int
    columns: list
    pads: list
    extent: db.Box
    nwell: object
    kind: str = "mos"
    halo: int = 0

    @property
    def bar(self):
        if self.kind == "res":
            return None
        left = min(pad.left for pad in self.pads)
        right = max(pad.right for pad in self.pads)
        bottom = min(pad.bottom for pad in self.pads)
        middle = self.pads[len(self.pads) // 2].center().x
        left = min(left, middle - BAR_MIN // 2)
        right = max(right, middle + BAR_MIN // 2)
        return db.Box(left, bottom, right, bottom + BAR_HEIGHT)

    @property
    def riser(self):
        """x of the drain riser of an inverter pair, beside the gate over the first drain column.

        A device with an even finger count has its middle gate right of that
        column, so its riser sits left of the gate.
        """
        if self.kind != "mos" or len(self.columns) < 2:
            return None
        drain = self.columns[1]
        for offset in (RISER_OFFSET, -RISER_OFFSET):
            x = self.gate.x + offset
            if drain.left <= x <= drain.right:
                return x
        return None

    @property
    def gate(self):
        if self.kind == "res":
            head = self.pads[0]
            return db.Point(head.center().x, head.top - VIA_INSET)
        bar = self.bar
        return db.Point(self.pads[len(self.pads) // 2].center().x, bar.center().y)


def measure(cell):
    """Find the diffusion, source/drain columns and gate pads of a device cell."""
    layout = cell.layout()

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).merged()

    diff = shapes("diff").bbox()
    kind = "mos"
    if diff.empty():
        resistor = db.Region(cell.begin_shapes_rec(layout.layer(66, 13))).merged().bbox()
        if resistor.empty():
            raise BlockError(f"device cell {cell.name} has no diffusion and no resistor")
        kind = "res"
        diff = shapes("poly").bbox()
    shift = db.Trans(-diff.left, -diff.bottom + (RES_LIFT if kind == "res" else 0))
    metal = [shift * polygon.bbox() for polygon in shapes("met1").each()]
    if kind == "res":
        heads = sorted(metal, key=lambda b: b.bottom)
        if len(heads) != 2:
            raise BlockError(f"resistor cell {cell.name} has {len(heads)} met1 heads, not 2")
        return Footprint(cell, shift, diff.width(), heads[1].top, [heads[0]], [heads[1]],
                         shift * cell.bbox(), None, "res", RES_HALO)
    height = diff.height()
    columns = sorted((b for b in metal if b.bottom < height and b.top > 0), key=lambda b: b.left)
    pads = sorted((b for b in metal if b.bottom >= height), key=lambda b: b.left)
    if len(columns) < 2 or not pads:
        raise BlockError(f"device cell {cell.name} has {len(columns)} columns and {len(pads)} gate pads")
    nwell = shapes("nwell").bbox()
    nwell = None if nwell.empty() else shift * nwell
    return Footprint(cell, shift, diff.width(), height, columns, pads, shift * cell.bbox(), nwell)


@dataclass
class Pin:
    net: str
    kind: str  # sd or g
    x: int
    bottom: int
    top: int
    limit: int
    device: str
    width: int = STUB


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
class Row:
    kind: str
    rail: str
    placed: list = field(default_factory=list)  # (device, footprint, x)
    pins: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    base: int = 0
    mirror: bool = False
    offset: int = 0

    @property
    def width(self):
        return max(x + fp.width for _, fp, x in self.placed)

    def slot_y(self, slot):
        return self.base + slot * PITCH

    def to_global(self, shape):
        trans = db.Trans(db.Trans.M0, 0, self.offset) if self.mirror else db.Trans(0, self.offset)
        return trans * shape

    def trans(self):
        return db.Trans(db.Trans.M0, 0, self.offset) if self.mirror else db.Trans(0, self.offset)


class Builder:
    """Places the devices of a block in rows and routes every net."""

    def __init__(self, block, footprints, hints=None, log=print):
        self.block = block
        self.footprints = footprints
        self.hints = hints
        self.log = log
        self.ground, self.power = self.supplies()
        self.rows = []
        self.jumpers = {}

    # supplies from the bodies
    def supplies(self):
        bodies = {"n": set(), "p": set()}
        for device in self.block.devices.values():
            if device.kind in bodies:
                bodies[device.kind].add(device.nets["b"])
        for kind, nets in bodies.items():
            if len(nets) > 1:
                raise BlockError(f"{kind}fet bodies are on several nets: {sorted(nets)}")
        ground = next(iter(bodies["n"]), None)
        power = next(iter(bodies["p"]), None)
        if ground is None or power is None:
            raise BlockError("the block needs both nfets and pfets to find its supplies")
        if ground == power:
            raise BlockError(f"nfet and pfet bodies share the net {ground}")
        for device in self.block.devices.values():
            if device.kind == "r" and device.nets["b"] != ground:
                raise BlockError(f"{device.name}: a resistor body must be on {ground}, the nfet body")
        return ground, power

    # row assignment
    def assign_rows(self):
        """Rows from the hint, bottom to top, or one row of each kind to be split later."""
        devices = self.block.devices
        if self.hints is None:
            for kind in ("n", "p"):
                names = [name for name, device in devices.items() if ROW_KIND[device.kind] == kind]
                self.rows.append(self.make_row(kind, names))
            return
        order = [list(row) for row in self.hints]
        named = [name for row in order for name in row]
        missing = sorted(set(devices) - set(named))
        unknown = sorted(set(named) - set(devices))
        if missing or unknown or len(named) != len(set(named)):
            raise BlockError(f"row hint does not list every device once: missing {missing}, unknown {unknown}")
        for names in order:
            kinds = {ROW_KIND[devices[name].kind] for name in names}
            if len(kinds) != 1:
                raise BlockError(f"row hint mixes device kinds: {names}")
            self.rows.append(self.make_row(kinds.pop(), names))

    def split_rows(self):
        """Cut the ordered nfet and pfet rows at the same places into stacked pairs.

        The pairs are stacked nfet row, pfet row, nfet row, ... so that devices
        placed one above the other stay in neighbouring rows.
        """
        nrow, prow = self.rows
        longest = max(nrow.width, prow.width)
        pairs = max(1, round((longest / PAIR_HEIGHT) ** 0.5))
        if pairs == 1:
            return
        chunks = {}
        for row in (nrow, prow):
            total = row.width
            pieces = [[] for _ in range(pairs)]
            for device, fp, x in row.placed:
                centre = x + fp.width / 2
                pieces[min(pairs - 1, int(centre * pairs / total))].append(device.name)
            chunks[row.kind] = pieces
        self.rows = []
        for index in range(pairs):
            for kind in ("n", "p"):
                if chunks[kind][index]:
                    self.rows.append(self.make_row(kind, chunks[kind][index]))
        self.layout_rows()

    def make_row(self, kind, names):
        rail = self.ground if kind == "n" else self.power
        row = Row(kind, rail, mirror=(kind == "p"))
        row.placed = [(self.block.devices[name], self.footprints[name], 0) for name in names]
        return row

    # ordering
    def layout_rows(self):
        for row in self.rows:
            x = 0
            placed = []
            for index, (device, fp, _) in enumerate(row.placed):
                if index > 0:
                    x += fp.halo
                placed.append((device, fp, x))
                x += fp.width + DIFF_GAP + fp.halo
            row.placed = placed
        self.pairs = {}
        for lower, upper in zip(self.rows, self.rows[1:]):
            if lower.kind == "n" and upper.kind == "p" and not lower.mirror and upper.mirror:
                self.align(lower, upper)

    def partners(self, lower, upper):
        """Inverter pairs of two facing rows, kept in the order of both rows.

        The riser runs up the lower device's second column, so the upper device
        may have other finger counts as long as that column lies under its own
        second column and the two gate bars overlap.
        """
        supplies = (self.ground, self.power)

        def riser(fp):
            return fp.riser

        def joins(lower_fp, upper_fp):
            x = riser(lower_fp)
            if upper_fp.kind != "mos" or len(upper_fp.columns) < 2:
                return False
            drain = upper_fp.columns[1]
            if not drain.left <= x <= drain.right:
                return False
            return lower_fp.bar.left < upper_fp.bar.right and upper_fp.bar.left < lower_fp.bar.right

        wanted = {}
        for index, (device, fp, _) in enumerate(upper.placed):
            if fp.kind == "mos" and device.nets["g"] != device.nets["d"]:
                wanted.setdefault((device.nets["g"], device.nets["d"]), []).append(index)
        pairs = []
        last = -1
        for index, (device, fp, _) in enumerate(lower.placed):
            if riser(fp) is None:
                continue
            gate, drain = device.nets["g"], device.nets["d"]
            if gate in supplies or drain in supplies:
                continue
            choices = [other for other in wanted.get((gate, drain), [])
                       if other > last and joins(fp, upper.placed[other][1])]
            if choices:
                last = choices[0]
                wanted[(gate, drain)].remove(last)
                pairs.append((index, last))
        return pairs

    def align(self, lower, upper):
        """Place each inverter pair's nfet and pfet at the same x, pushing the rest of the rows right."""
        pairs = self.partners(lower, upper)
        if not pairs:
            return
        partner_of = dict(pairs)
        paired_upper = set(partner_of.values())
        rows = (lower, upper)
        cursor = [0, 0]
        index = [0, 0]
        placed = ([], [])

        def put(side, x):
            device, fp, _ = rows[side].placed[index[side]]
            if placed[side]:
                x += fp.halo
            placed[side].append((device, fp, x))
            cursor[side] = x + fp.width + DIFF_GAP + fp.halo
            index[side] += 1

        while index[0] < len(lower.placed) or index[1] < len(upper.placed):
            if index[0] < len(lower.placed) and index[0] not in partner_of:
                put(0, cursor[0])
            elif index[1] < len(upper.placed) and index[1] not in paired_upper:
                put(1, cursor[1])
            else:
                x = max(cursor)
                self.pairs[lower.placed[index[0]][0].name] = upper.placed[index[1]][0].name
                put(0, x)
                put(1, x)
        lower.placed, upper.placed = list(placed[0]), list(placed[1])

    def centres(self):
        where = {}
        for index, row in enumerate(self.rows):
            for device, fp, x in row.placed:
                where[device.name] = (x + fp.width / 2, index)
        return where

    def wirelength(self):
        where = self.centres()
        total = 0.0
        for net, names in self.signal_nets().items():
            xs = [where[name][0] for name in names]
            ys = [where[name][1] for name in names]
            total += (max(xs) - min(xs)) + 3000 * (max(ys) - min(ys))
        return total

    def signal_nets(self):
        nets = {}
        for device in self.block.devices.values():
            for terminal, net in device.nets.items():
                if terminal == "b" or net in (self.ground, self.power):
                    continue
                nets.setdefault(net, set()).add(device.name)
        return {net: names for net, names in nets.items() if len(names) > 1}

    def order(self):
        """Sort each row by the mean position of its neighbours, keeping the best of a few passes."""
        self.layout_rows()
        if self.hints is not None:
            return
        nets = self.signal_nets()
        best = (self.wirelength(), [list(row.placed) for row in self.rows])
        for _ in range(12):
            where = self.centres()
            for row in self.rows:
                keyed = []
                for position, (device, fp, x) in enumerate(row.placed):
                    partners = [where[name][0] for net in set(device.nets.values()) if net in nets
                                for name in nets[net] if name != device.name]
                    centre = statistics.mean(partners) if partners else x + fp.width / 2
                    keyed.append((centre, position, (device, fp, x)))
                row.placed = [entry for _, _, entry in sorted(keyed)]
            self.layout_rows()
            length = self.wirelength()
            if length < best[0]:
                best = (length, [list(row.placed) for row in self.rows])
        for row, placed in zip(self.rows, best[1]):
            row.placed = placed
        self.layout_rows()
        self.split_rows()

    # pins and tracks
    def collect_pins(self):
        paired = set(self.pairs) | set(self.pairs.values())
        for row in self.rows:
            row.base = max(fp.gate.y for _, fp, _ in row.placed)
            for device, fp, x in row.placed:
                gate = fp.gate
                for index, column in enumerate(fp.columns):
                    net = device.nets[column_terminal(device, index)]
                    # the riser joins the second column of a paired device
                    if device.name in paired and index == 1:
                        continue
                    row.pins.append(Pin(net, "sd", x + column.center().x, column.bottom, column.top,
                                        gate.y - SD_CLEARANCE, device.name))
                top_terminal = "n" if device.kind == "r" else "g"
                if device.name in self.pairs:
                    # the strap carries the gate and the riser the drain into the channel
                    row.pins.append(Pin(device.nets["g"], "strap", x + gate.x, gate.y, gate.y, gate.y,
                                        device.name))
                    row.pins.append(Pin(device.nets["d"], "riser", x + fp.riser, gate.y, gate.y,
                                        gate.y, device.name))
                elif device.name not in paired:
                    row.pins.append(Pin(device.nets[top_terminal], "g", x + gate.x, gate.y, gate.y, gate.y,
                                        device.name))

    def lift_drains(self):
        """Move unpaired drains onto the channel track of their net where the net has one.

        A drain column that lies under the riser offset gets its own met2 riser,
        so a ring node keeps one track per row instead of a channel track, a
        track over the diffusion and a met4 column between them.
        """
        supplies = (self.ground, self.power)
        for row in self.rows:
            channel = {pin.net for pin in row.pins if pin.kind != "sd"}
            where = {device.name: (device, fp, x) for device, fp, x in row.placed}
            lifted = set()
            for index, pin in enumerate(row.pins):
                if pin.kind != "sd" or pin.net in supplies or pin.net not in channel:
                    continue
                device, fp, x = where[pin.device]
                if fp.kind != "mos" or len(fp.columns) != 2 or device.name in self.pairs \
                        or device.nets["g"] == pin.net:
                    continue
                drain = fp.columns[1]
                riser_x = fp.gate.x + RISER_OFFSET
                if pin.x != x + drain.center().x or not drain.left <= riser_x <= drain.right:
                    continue
                row.pins[index] = Pin(pin.net, "lift", x + riser_x, drain.top - VIA_INSET, drain.top,
                                      fp.gate.y + LIFT_CLEARANCE, device.name)
                lifted.add(device.name)
            for pin in row.pins:
                if pin.kind == "g" and pin.device in lifted:
                    pin.width = RISER

    def make_tracks(self):
        supplies = (self.ground, self.power)
        for index, row in enumerate(self.rows):
            groups = {}
            for pin in row.pins:
                if pin.kind == "sd" and pin.net == row.rail:
                    continue
                kind = "sd" if pin.kind == "sd" else "g"
                groups.setdefault((pin.net, kind), []).append(pin)
            for (net, kind), pins in groups.items():
                row.tracks.append(Track(net, kind, index, pins))
        self.spines = {}
        right = max(row.width for row in self.rows)
        self.spines[self.ground] = -SPINE_GAP - SPINE // 2
        self.spines[self.power] = right + SPINE_GAP + SPINE // 2
        for row in self.rows:
            for track in row.tracks:
                if track.net in supplies:
                    track.reach.append(self.spines[track.net])

    def place_jumpers(self):
        """Give every signal net with several tracks one met4 column."""
        tracks = {}
        for row in self.rows:
            for track in row.tracks:
                if track.net not in (self.ground, self.power):
                    tracks.setdefault(track.net, []).append(track)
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
            self.jumpers[net] = chosen
            for track in group:
                track.reach.append(chosen)

    def reach_edges(self):
        """Run one track of each signal port out to the nearer side of the block."""
        self.edges = (self.spines[self.ground] - SPINE // 2, self.spines[self.power] + SPINE // 2)
        self.port_tracks = {}
        for port in self.block.ports:
            if port in (self.ground, self.power):
                continue
            tracks = [track for row in self.rows for track in row.tracks if track.net == port]
            if not tracks:
                raise BlockError(f"port {port} reaches no device terminal")
            track = tracks[0]
            xs = [pin.x for pin in track.pins] + track.reach
            middle = (min(xs) + max(xs)) / 2
            side = 0 if middle - self.edges[0] <= self.edges[1] - middle else 1
            track.reach.append(self.edges[side])
            self.port_tracks[port] = (track, side)

    def assign_slots(self):
        for row in self.rows:
            used = {}
            order = sorted(row.tracks, key=lambda t: (-(t.span()[1] - t.span()[0]), t.net, t.kind))
            for track in order:
                left, right = track.span()
                start = max(pin.limit for pin in track.pins) if track.kind == "g" else \
                    min(pin.limit for pin in track.pins)
                if track.kind == "g":
                    slot = -((row.base - start) // PITCH)
                    step = 1
                else:
                    slot = (start - row.base) // PITCH
                    step = -1
                for _ in range(1000):
                    y = row.slot_y(slot)
                    free = track.fits(y) and all(right + nm(0.3) <= l or r + nm(0.3) <= left
                                                 for l, r in used.get(slot, []))
                    if free:
                        break
                    slot += step
                else:
                    raise BlockError(f"no track for {track.net} in row {track.row}")
                track.slot = slot
                used.setdefault(slot, []).append((left, right))

    # vertical stacking
    def row_extent(self, row):
        """Bottom and top of a row in its own frame."""
        slots = [track.slot for track in row.tracks] or [0]
        bottom = min(row.slot_y(min(slots)) - TRACK // 2, RAIL_BOTTOM, TAP_BOTTOM - IMPLANT_MARGIN,
                     TAP_BOTTOM - NWELL_MARGIN)
        top = max(row.slot_y(max(slots)) + TRACK // 2, max(fp.extent.top for _, fp, _ in row.placed))
        for _, fp, _ in row.placed:
            if fp.nwell is not None:
                top = max(top, fp.nwell.top)
        return bottom, top

    def stack(self):
        y = 0
        for row in self.rows:
            bottom, top = self.row_extent(row)
            if row.mirror:
                row.offset = y + top
                y += top - bottom + ROW_GAP
            else:
                row.offset = y - bottom
                y += top - bottom + ROW_GAP
        self.height = y - ROW_GAP

    # drawing
    def draw(self, top):
        self.top = top
        left_edge = self.spines[self.ground] - SPINE // 2
        right_edge = self.spines[self.power] + SPINE // 2
        for row in self.rows:
            self.draw_row(row, left_edge, right_edge)

        # join the wells of neighbouring pfet rows
        for lower, upper in zip(self.rows, self.rows[1:]):
            if lower.kind == upper.kind == "p":
                gap = db.Box(left_edge, lower.well_box.top, right_edge, upper.well_box.bottom)
                if gap.height() > 0:
                    draw.rect(top, "nwell", gap)
        self.draw_spines()
        self.draw_jumpers()
        self.draw_pairs()
        self.close_notches()

    def close_notches(self):
        """Fill the gaps between via pads that nearly touch on one wire.

        A narrow riser through two such pads leaves notches under the metal
        spacing on both sides of it, so each notch is filled flat.
        """
        layout = self.top.layout()
        for metal in ("met1", "met2", "met3"):
            index = draw.layer(layout, metal)
            merged = db.Region(self.top.shapes(index)).merged()
            for pair in merged.notch_check(nm(METAL[metal][1]), False, db.Metrics.Projection).each():
                fill = pair.bbox()
                if fill.width() > 0 and fill.height() > 0:
                    self.top.shapes(index).insert(fill)

    def draw_pairs(self):
        """Join each inverter pair's gates by a met1 strap and its drains by a met2 riser."""
        where = {device.name: (row, fp, x) for row in self.rows for device, fp, x in row.placed}
        for lower_name, upper_name in self.pairs.items():
            lower, lower_fp, x = where[lower_name]
            upper, upper_fp, _ = where[upper_name]

            # gate strap between the two bars
            low_bar = lower.to_global(lower_fp.bar.moved(x, 0))
            high_bar = upper.to_global(upper_fp.bar.moved(x, 0))
            gate_x = x + lower_fp.gate.x
            draw.rect(self.top, "met1", db.Box(gate_x - STRAP // 2, low_bar.bottom, gate_x + STRAP // 2, high_bar.top))

            # drain riser from column end to column end
            riser_x = x + lower_fp.riser
            ends = []
            for row, fp in ((lower, lower_fp), (upper, upper_fp)):
                drain = fp.columns[1]
                end = row.to_global(db.Point(riser_x, drain.top - VIA_INSET))
                draw.via_at(self.top, "met1", "met2", end.x, end.y, along="y")
                ends.append(end.y)
            draw.rect(self.top, "met2", db.Box(riser_x - RISER // 2, min(ends), riser_x + RISER // 2, max(ends)))

    def shape(self, row, name, shape):
        draw.rect(self.top, name, row.to_global(shape))

    def draw_row(self, row, left_edge, right_edge):
        top = self.top
        layout = top.layout()
        for device, fp, x in row.placed:
            trans = row.trans() * db.Trans(x, 0) * fp.shift
            top.insert(db.CellInstArray(fp.cell.cell_index(), trans))

        # tap strip and rail
        width = row.width
        strip = db.Box(-STRIP_OVERHANG, TAP_BOTTOM, width + STRIP_OVERHANG, TAP_TOP)
        self.shape(row, "tap", strip)
        self.shape(row, "psdm" if row.kind == "n" else "nsdm", strip.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
        self.shape(row, "li1", strip)
        licons = db.Box(strip.left + 120, strip.bottom + 120, strip.right - 120, strip.top - 120)
        draw.cut_array(top, "licon", row.to_global(licons))
        draw.cut_array(top, "mcon", row.to_global(licons))
        if row.kind == "n":
            rail = db.Box(left_edge, RAIL_BOTTOM, width + STRIP_OVERHANG, RAIL_TOP)
        else:
            rail = db.Box(-STRIP_OVERHANG, RAIL_BOTTOM, right_edge, RAIL_TOP)
        self.shape(row, "met1", rail)
        row.rail_box = row.to_global(rail)

        # wells and implants joined across the row
        bottom, top_y = self.row_extent(row)
        if row.kind == "p":
            well = db.Box(left_edge, bottom, right_edge, top_y)
            self.shape(row, "nwell", well)
            row.well_box = row.to_global(well)
        for name in ("nsdm", "psdm", "lvtn", "hvtp"):
            region = db.Region()
            for device, fp, x in row.placed:
                trans = db.Trans(x, 0) * fp.shift
                region += db.Region(fp.cell.begin_shapes_rec(draw.layer(layout, name))).transformed(trans)
            if region.is_empty():
                continue
            merged = region.merged()
            closed = merged.sized(200).sized(-200) - merged
            for polygon in closed.each():
                top.shapes(draw.layer(layout, name)).insert(row.to_global(polygon))

        # gate bars and rail taps of each device
        for device, fp, x in row.placed:
            if fp.bar is not None:
                self.shape(row, "met1", fp.bar.moved(x, 0))
            for index, column in enumerate(fp.columns):
                if device.nets[column_terminal(device, index)] == row.rail:
                    self.shape(row, "met1", db.Box(column.left + x, RAIL_TOP - 50, column.right + x,
                                                   column.bottom + 50))

        # stubs and tracks
        for track in row.tracks:
            y = row.slot_y(track.slot)
            left, right = track.span()
            self.shape(row, "met3", db.Box(left, y - TRACK // 2, right, y + TRACK // 2))
            for pin in track.pins:
                self.draw_stub(row, pin, y)
            if track.net in self.spines and track.net in (self.ground, self.power):
                centre = row.to_global(db.Point(self.spines[track.net], y))
                draw.via_at(top, "met2", "met3", centre.x, centre.y, along="y")

    def draw_stub(self, row, pin, y):
        top = self.top
        if pin.kind in ("strap", "riser"):
            centre = row.to_global(db.Point(pin.x, y))
            lower = "met1" if pin.kind == "strap" else "met2"
            draw.via_at(top, lower, "met3", centre.x, centre.y, along="y")
            return
        if pin.kind == "lift":
            self.shape(row, "met2", db.Box(pin.x - RISER // 2, pin.bottom, pin.x + RISER // 2, y))
            first = row.to_global(db.Point(pin.x, pin.bottom))
            draw.via_at(top, "met1", "met2", first.x, first.y, along="y")
            second = row.to_global(db.Point(pin.x, y))
            draw.via_at(top, "met2", "met3", second.x, second.y, along="y")

            return
        if pin.kind == "sd":
            via_y = min(max(y, pin.bottom + VIA_INSET), pin.top - VIA_INSET)
            along = "y"
        else:
            via_y = pin.bottom
            along = "x"
        low, high = min(via_y, y), max(via_y, y)
        # a short stub stays full width, because a narrow neck between its two
        # via pads would leave notches under the met2 spacing
        if pin.width == STUB or high - low < NECK_MIN:
            self.shape(row, "met2", db.Box(pin.x - STUB // 2, low - 185, pin.x + STUB // 2, high + 185))
        else:
            self.shape(row, "met2", db.Box(pin.x - pin.width // 2, low, pin.x + pin.width // 2, high))
        first = row.to_global(db.Point(pin.x, via_y))
        draw.via_at(top, "met1", "met2", first.x, first.y, along=along)
        second = row.to_global(db.Point(pin.x, y))
        draw.via_at(top, "met2", "met3", second.x, second.y, along="y")

    def draw_spines(self):
        bottom = min(row.rail_box.bottom for row in self.rows)
        top_y = max(row.rail_box.top for row in self.rows)
        for row in self.rows:
            for track in row.tracks:
                y = row.to_global(db.Point(0, row.slot_y(track.slot))).y
                bottom, top_y = min(bottom, y - TRACK), max(top_y, y + TRACK)
        self.spine_boxes = {}
        for net, x in self.spines.items():
            spine = db.Box(x - SPINE // 2, bottom, x + SPINE // 2, top_y)
            draw.rect(self.top, "met2", spine)
            self.spine_boxes[net] = spine
            for row in self.rows:
                if row.rail == net:
                    joint = spine & row.rail_box
                    draw.via(self.top, "met1", "met2", joint.enlarged(-100, -100), along="y")

    def draw_jumpers(self):
        for net, x in self.jumpers.items():
            ys = []
            for row in self.rows:
                for track in row.tracks:
                    if track.net == net:
                        ys.append(row.to_global(db.Point(0, row.slot_y(track.slot))).y)
            draw.rect(self.top, "met4", db.Box(x - JUMPER // 2, min(ys) - JUMPER // 2, x + JUMPER // 2,
                                               max(ys) + JUMPER // 2))
            for y in ys:
                draw.via_at(self.top, "met3", "met4", x, y, along="x")

    # rings
    def add_rings(self, wanted):
        """Put the block in a deep n-well ring inside a substrate tap ring."""
        try:
            ringlib = importlib.import_module(f"{__package__}.rings")
        except ModuleNotFoundError as error:
            if error.name != f"{__package__}.rings":
                raise
            if wanted:
                raise BlockError("bhilo/rings.py is not there, so the block can't be ringed") from error
            self.log("no bhilo/rings.py yet: building without rings")
            return False
        top = self.top
        met1 = draw.layer(top.layout(), "met1")
        inner = top.bbox()
        before = db.Region(top.shapes(met1))
        deep = ringlib.dnwell_ring(top, inner, width=RING_WIDTH, net=self.power, label=True)
        deep_strap = (db.Region(top.shapes(met1)) - before).bbox()
        before = db.Region(top.shapes(met1))
        outer = ringlib.tap_ring(top, deep, width=RING_WIDTH, net=self.ground, label=True)
        tap_strap = (db.Region(top.shapes(met1)) - before).bbox()
        self.outer = outer

        # join the p-row wells to the ring's n-well
        nwell = draw.layer(top.layout(), "nwell")
        wells = []
        for index, row in enumerate(self.rows):
            if row.kind != "p":
                continue
            if index > 0 and self.rows[index - 1].kind == "p":
                wells[-1] = wells[-1] + row.well_box
            else:
                wells.append(row.well_box)
        hole = deep_strap.enlarged(-RING_WIDTH, -RING_WIDTH)
        for well in wells:
            grown = db.Box(hole.left, well.bottom, hole.right, well.top)
            if grown.top + NWELL_SPACE > inner.top:
                grown = db.Box(grown.left, grown.bottom, grown.right, hole.top)
            if grown.bottom - NWELL_SPACE < inner.bottom:
                grown = db.Box(grown.left, hole.bottom, grown.right, grown.top)
            top.shapes(nwell).insert(grown)

        # supply spines down and up to their own straps
        for net, strap in ((self.power, deep_strap), (self.ground, tap_strap)):
            spine = self.spine_boxes[net]
            reach = db.Box(spine.left, strap.bottom, spine.right, strap.top)
            draw.rect(top, "met2", reach)
            for side in (db.Box(strap.left, strap.bottom, strap.right, strap.bottom + RING_WIDTH),
                         db.Box(strap.left, strap.top - RING_WIDTH, strap.right, strap.top)):
                joint = reach & side
                draw.via(top, "met1", "met2", joint.enlarged(-RING_VIA_INSET, -RING_VIA_INSET), along="x")
        return True

    # ports
    def label_ports(self):
        limit = getattr(self, "outer", None)
        for port in self.block.ports:
            if port in self.spine_boxes:
                if not self.ringed:
                    draw.pin(self.top, "met2", self.spine_boxes[port], port)
                continue
            track, side = self.port_tracks[port]
            row = self.rows[track.row]
            y = row.to_global(db.Point(0, row.slot_y(track.slot))).y
            edge = self.edges[side]
            if limit is not None:
                end = limit.left if side == 0 else limit.right
            else:
                end = edge - PORT_LENGTH if side == 0 else edge + PORT_LENGTH
            draw.pin(self.top, "met3", draw.box(edge, y - TRACK // 2, end, y + TRACK // 2), port)

    def run(self, top, rings=None):
        self.ringed = False
        self.assign_rows()
        self.order()
        self.collect_pins()
        self.lift_drains()
        self.make_tracks()
        self.place_jumpers()
        self.reach_edges()
        self.assign_slots()
        self.stack()
        self.draw(top)
        if rings is not False:
            self.ringed = self.add_rings(rings)
        self.label_ports()


def column_terminal(device, index):
    """Terminal of a source/drain column, or of a resistor's lower head."""
    if device.kind == "r":
        return "p"
    return "s" if index % 2 == 0 else "d"


def load_hints(cell_name):
    """Row order from bhilo/cells/CELL.py, if that module exists."""
    try:
        module = importlib.import_module(f"bhilo.cells.{cell_name}")
    except ModuleNotFoundError as error:
        if error.name in (f"bhilo.cells.{cell_name}", "bhilo.cells"):
            return None
        raise
    rows = getattr(module, "ROWS", None)
    if rows is None:
        raise BlockError(f"bhilo/cells/{cell_name}.py has no ROWS")
    return rows
