"""Ring core of a starved pseudo-differential VCO"""

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from . import draw, magic
from .footprint import BlockError, macro, measure

# gate pads of a drawn strip, from the edge of its diffusion
PAD_NEAR = 160
PAD_FAR = 390

# Drains carry metal 1 only at their gate end, where the bars take them, because
# metal 1 along the whole finger couples each node to the sources beside it. The
# generator calls the odd columns, our drains, its sources.
DRAIN_METAL = (("viasrc", "-1"),)

# strips, bars and risers
STRIP_GAP = 400
BAR = 320
BAR_END = 185
DRAIN_PATCH = 400
DRAIN_END = 100
RISER = 340
STRAP = 260
STUB = 260

# metal-2 tracks of the gate zone
TRACK = 280
PITCH = 500
TRACK_END = 200
TRACK_GAP = 300
EDGE = 200

# slots beyond this many keep their first order, because every order is tried
ORDER_MAX = 8

# rails and tap strips
RAIL = 600
TAP = 410
TAP_CLEAR = 400
TAP_RAIL = 130
NWELL_MARGIN = 180
FOOT_GAP = 1100
EXIT_PITCH = 1000
FOOT_CLEAR = 600
EXIT = 320
RAIL_EXTRA = 600


@dataclass
class Strip:
    """One drawn device of several fingers, each finger with its own gate net."""
    kind: str
    drawing: object
    source: str
    drain: str
    gates: list
    devices: list


@dataclass
class Group:
    """The strips that drive one node, nfets over pfets."""
    drain: str
    pairs: list = field(default_factory=list)  # (n strip, p strip)


@dataclass
class Plan:
    groups: list
    foot: Strip
    rail: str
    ground: str
    power: str
    bias: str
    devices: set
    exits: list
    partners: list = field(default_factory=list)

    @property
    def drawings(self):
        strips = [self.foot] + [strip for group in self.groups for pair in group.pairs for strip in pair]
        return list(dict.fromkeys(strip.drawing for strip in strips))


def finger_width(device):
    width = round(device.w / device.nf, 3)
    if abs(width * device.nf - device.w) > 1e-6:
        raise BlockError(f"{device.name}: W={device.w:g} does not split into {device.nf} fingers on a 1 nm grid")
    return width


def strip_of(devices, kind, options=DRAIN_METAL):
    """Merge devices of one finger width, length and model into one strip."""
    first = devices[0]
    gates, names = [], []
    for device in devices:
        gates += [device.nets["g"]] * device.nf
        names.append(device.name)
    drawing = magic.Drawing(first.model, finger_width(first), first.l, len(gates), options)
    return Strip(kind, drawing, first.nets["s"], first.nets["d"], gates, names)


def pair_devices(nfets, pfets):
    """Stack each nfet over a pfet of the same finger count, those of the same gate first."""
    nfets, pfets = list(nfets), list(pfets)
    pairs = []
    for nfet in list(nfets):
        match = [p for p in pfets if p.nets["g"] == nfet.nets["g"] and p.nf == nfet.nf and p.l == nfet.l]
        if match:
            pairs.append((nfet, match[0]))
            nfets.remove(nfet)
            pfets.remove(match[0])
    for nfet in list(nfets):
        match = [p for p in pfets if p.nf == nfet.nf and p.l == nfet.l]
        if not match:
            raise BlockError(f"{nfet.name} has no pfet of {nfet.nf} fingers to stack with")
        pairs.append((nfet, match[0]))
        nfets.remove(nfet)
        pfets.remove(match[0])
    if pfets:
        raise BlockError(f"{', '.join(p.name for p in pfets)} have no nfet to stack with")
    return pairs


def plan(circuit, spec):
    """Find the core's devices from its netlist: the foot and every device that drives a group's node.

    spec names the foot and the drained nodes left to right, as in
    {"foot": "XMF", "groups": ["ra1", "rb2", ...]}.
    """
    devices = circuit.devices
    if spec["foot"] not in devices or devices[spec["foot"]].kind != "n":
        raise BlockError(f"foot {spec['foot']} is not an nfet of {circuit.name}")
    foot_device = devices[spec["foot"]]
    rail, ground, bias = foot_device.nets["d"], foot_device.nets["s"], foot_device.nets["g"]
    foot = strip_of([foot_device], "n", ())
    taken = {foot_device.name}

    groups = []
    power = None
    for node in spec["groups"]:
        nfets = [d for d in devices.values() if d.kind == "n" and d.nets["d"] == node and d.name not in taken]
        pfets = [d for d in devices.values() if d.kind == "p" and d.nets["d"] == node and d.name not in taken]
        if not nfets or not pfets:
            raise BlockError(f"node {node} is not driven by both an nfet and a pfet")
        group = Group(node)
        pairs = pair_devices(nfets, pfets)
        order = spec.get("order", {}).get(node)
        if order is not None:
            if sorted(order) != sorted(n.name for n, _ in pairs):
                raise BlockError(f"order of {node} does not list its nfets {sorted(n.name for n, _ in pairs)} once each")
            pairs.sort(key=lambda pair: order.index(pair[0].name))

        # neighbours of one finger width, length and source share a strip
        runs = []
        for nfet, pfet in pairs:
            if nfet.nets["s"] not in (rail, ground):
                raise BlockError(f"{nfet.name}: source {nfet.nets['s']} is neither {rail} nor {ground}")
            key = (nfet.model, finger_width(nfet), nfet.l, nfet.nets["s"], pfet.model, finger_width(pfet),
                   pfet.l, pfet.nets["s"])
            if runs and runs[-1][0] == key:
                runs[-1][1].append((nfet, pfet))
            else:
                runs.append((key, [(nfet, pfet)]))
        for _, run in runs:
            group.pairs.append((strip_of([n for n, _ in run], "n"), strip_of([p for _, p in run], "p")))
        for _, pstrip in group.pairs:
            if power is None:
                power = pstrip.source
            if pstrip.source != power:
                raise BlockError(f"pfets of {node} take their source from {pstrip.source}, not {power}")
        groups.append(group)
        taken.update(name for pair in group.pairs for strip in pair for name in strip.devices)

    # the core reaches the rest of the block only by the supplies, the foot's gate and exits
    inside = set()
    for name in taken:
        inside.update(net for terminal, net in devices[name].nets.items() if terminal != "b")
    outside = set(circuit.ports)
    for name, device in devices.items():
        if name not in taken:
            outside.update(device.nets.values())
    crossing = inside & outside
    exits = sorted(crossing - {ground, power, bias})
    for net in exits:
        group = next((g for g in groups if g.drain == net), None)
        if group is None or any(n.source != ground for n, _ in group.pairs):
            raise BlockError(f"net {net} leaves the core but is not the node of a group sourced from {ground}")
    if rail in crossing:
        raise BlockError(f"foot node {rail} must stay inside the core")
    partners = [tuple(pair) for pair in spec.get("partners", [])]
    for pair in partners:
        if len(pair) != 2 or any(node not in spec["groups"] for node in pair):
            raise BlockError(f"partners {pair} are not two nodes of the core")
    return Plan(groups, foot, rail, ground, power, bias, taken, exits, partners)


def drain_patch(metal, edge, kind, name):
    """Metal 1 at a drain's gate end, grown to the minimum area and under the bar's via.

    The drain's own metal must start within DRAIN_END of the diffusion's gate
    edge, so that one bar reaches the drains of every strip in the row.
    """
    end = metal.bottom if kind == "n" else metal.top
    if abs(end - edge) > DRAIN_END:
        raise BlockError(f"drain metal of {name} ends {abs(end - edge)} nm from its gate edge, "
                         f"more than {DRAIN_END} nm")
    low, high = (edge, edge + DRAIN_PATCH) if kind == "n" else (edge - DRAIN_PATCH, edge)
    centre = metal.center().x
    return db.Box(centre - STUB // 2, low, centre + STUB // 2, high)


def placed(fp, x, y, mirror):
    """Transforms of a strip's cell and of its row frame, with the diffusion at x and y up or down."""
    frame = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
    return frame * fp.shift, frame


def via_column(cell, x, y):
    draw.via_at(cell, "met1", "met2", x, y, along="y")


def tap_strip(cell, left, right, bottom, kind):
    """Tap diffusion with its implant, contacts and metal-1 rail; return the rail."""
    strip = db.Box(left, bottom, right, bottom + TAP)
    draw.rect(cell, "tap", strip)
    draw.rect(cell, "psdm" if kind == "p" else "nsdm", strip.enlarged(125, 125))
    draw.rect(cell, "li1", strip)
    contacts = db.Box(strip.left + 120, strip.bottom + 120, strip.right - 120, strip.top - 120)
    draw.cut_array(cell, "licon", contacts)
    draw.cut_array(cell, "mcon", contacts)
    return draw.rect(cell, "met1", strip.enlarged(TAP_RAIL, TAP_RAIL))


def assign_slots(tracks, below):
    """Give each track the lowest free slot above the tracks that must lie under it."""
    depth = {}

    def level(net, seen=()):
        if net in seen:
            raise BlockError(f"gate zone order has a cycle through {net}")
        if net not in depth:
            depth[net] = 1 + max((level(low, seen + (net,)) for low in below.get(net, ())), default=-1)
        return depth[net]

    for net in tracks:
        level(net)
    slots, used = {}, {}
    for net in sorted(tracks, key=lambda n: (depth[n], min(tracks[n]), n)):
        left, right = min(tracks[net]) - TRACK_END, max(tracks[net]) + TRACK_END
        slot = 1 + max((slots[low] for low in below.get(net, ()) if low in slots), default=-1)
        while any(left < r + TRACK_GAP and l < right + TRACK_GAP for l, r in used.get(slot, [])):
            slot += 1
        slots[net] = slot
        used.setdefault(slot, []).append((left, right))
    return slots


def overlap(first, second):
    return max(0, min(max(first), max(second)) - max(min(first), min(second)))


def order_slots(tracks, slots, below, partners):
    """Reorder the slots for the least facing length between neighbouring tracks.

    Antiphase partners count twice, because they switch in opposite directions.
    """
    count = max(slots.values()) + 1
    if count > ORDER_MAX:
        return slots
    weight = {}
    for first in tracks:
        for second in tracks:
            if first < second:
                twice = {first, second} in [set(pair) for pair in partners]
                weight[first, second] = overlap(tracks[first], tracks[second]) * (2 if twice else 1)
    best = None
    for order in itertools.permutations(range(count)):
        moved = {net: order[slot] for net, slot in slots.items()}
        if any(moved[low] >= moved[net] for net in below for low in below[net] if low in moved and net in moved):
            continue
        cost = sum(value for (first, second), value in weight.items() if abs(moved[first] - moved[second]) == 1)
        if best is None or cost < best[0]:
            best = (cost, moved)
    return best[1]


def draw_core(layout, name, core, cells):
    """Draw the core into a new cell; return the cell, its pins and its supply rails.

    Bottom to top: the power rail and its tap strip, the pfet row, the gate
    zone, the nfet row, the foot node's rail, the foot, and the ground rail
    with its tap strip. Every pin lies on the top edge, and both rails run
    from edge to edge.
    """
    cell = layout.create_cell(name)
    prints = {drawing: measure(device_cell, drawing.nf) for drawing, device_cell in cells.items()}

    # strips in x, left to right, after room for the exits on the left
    exits_left = 0
    x = exits_left + 3 * EXIT_PITCH
    columns = []  # (group, n strip, p strip, x)
    ring_end = x
    for group in core.groups:
        if all(n.source == core.rail for n, _ in group.pairs):
            for nstrip, pstrip in group.pairs:
                columns.append((group, nstrip, pstrip, x))
                x += prints[nstrip.drawing].width + STRIP_GAP
            ring_end = x
    # the foot ends under the last ring strip where it can, clear of the bias exit
    foot_fp = prints[core.foot.drawing]
    foot_x = max(exits_left + EXIT_PITCH + FOOT_CLEAR, ring_end - STRIP_GAP - foot_fp.width)
    x = max(ring_end, foot_x + foot_fp.width + STRIP_GAP) + STRIP_GAP
    for group in core.groups:
        if any(n.source != core.rail for n, _ in group.pairs):
            for nstrip, pstrip in group.pairs:
                if nstrip.source != core.ground:
                    raise BlockError(f"{group.drain}: every strip of a group must share one source")
                columns.append((group, nstrip, pstrip, x))
                x += prints[nstrip.drawing].width + STRIP_GAP
    right = x - STRIP_GAP

    # gate zone terminals
    terminals = {}
    below = {}
    fingers = []
    for group, nstrip, pstrip, x in columns:
        nfp, pfp = prints[nstrip.drawing], prints[pstrip.drawing]
        if nfp.width != pfp.width:
            raise BlockError(f"{group.drain}: stacked strips differ in width")
        for index, pad in enumerate(nfp.pads):
            centre = x + pad.center().x
            ngate, pgate = nstrip.gates[index], pstrip.gates[index]
            fingers.append((centre, ngate, pgate))
            terminals.setdefault(ngate, []).append(centre)
            if pgate != ngate:
                terminals.setdefault(pgate, []).append(centre)
                below.setdefault(ngate, set()).add(pgate)
    risers = {}
    for group in core.groups:
        drains = [x + pin.box.center().x for g, nstrip, _, x in columns if g is group
                  for pin in prints[nstrip.drawing].pins if pin.terminal == "d"]
        risers[group.drain] = (drains, drains[len(drains) // 2])
        if group.drain in terminals:
            terminals[group.drain].append(risers[group.drain][1])
    slots = order_slots(terminals, assign_slots(terminals, below), below, core.partners)
    count = max(slots.values(), default=0) + 1

    # heights
    phigh = max(prints[p.drawing].height for _, _, p, _ in columns)
    nhigh = max(prints[n.drawing].height for _, n, _, _ in columns)
    p_top = 0
    first = p_top + PAD_FAR + EDGE
    n_bottom = first + (count - 1) * PITCH + EDGE + PAD_FAR
    rail_bottom = n_bottom + nhigh + EDGE
    rail_mid = rail_bottom + RAIL // 2
    foot_bottom = rail_bottom + FOOT_GAP
    foot_top = foot_bottom + foot_fp.height
    top_tap = foot_top + TAP_CLEAR
    bottom_tap = p_top - phigh - TAP_CLEAR - TAP

    def track_y(net):
        return first + slots[net] * PITCH

    # strips, keeping each group's drains in the cell for its bars
    ends = {group.drain: {"n": [], "p": []} for group in core.groups}
    for group, nstrip, pstrip, x in columns:
        nfp, pfp = prints[nstrip.drawing], prints[pstrip.drawing]
        ptrans, pframe = placed(pfp, x, p_top - pfp.height, False)
        ntrans, nframe = placed(nfp, x, n_bottom + nfp.height, True)
        cell.insert(db.CellInstArray(pfp.cell.cell_index(), ptrans))
        cell.insert(db.CellInstArray(nfp.cell.cell_index(), ntrans))
        for kind, strip, fp, frame in (("n", nstrip, nfp, nframe), ("p", pstrip, pfp, pframe)):
            ends[group.drain][kind] += [(frame * pin.box, strip.devices[0]) for pin in fp.pins if pin.terminal == "d"]

        # sources to their rails
        for terminal, column in zip(pfp.column_terminals, pfp.columns):
            if terminal == "s":
                box = pframe * column
                draw.rect(cell, "met1", db.Box(box.left, bottom_tap + TAP - 100, box.right, box.bottom + 100))
        for terminal, column in zip(nfp.column_terminals, nfp.columns):
            if terminal != "s":
                continue
            box = nframe * column
            if nstrip.source == core.rail:
                centre = box.center().x
                draw.rect(cell, "met1", db.Box(centre - STUB // 2, box.top - 100, centre + STUB // 2, rail_mid + 160))
                via_column(cell, centre, rail_mid)
            else:
                draw.rect(cell, "met1", db.Box(box.left, box.top - 100, box.right, top_tap + 100))

    # drain bars over the drains' metal at their gate ends, and the risers between them
    bars = {}
    for group in core.groups:
        drains, riser_x = risers[group.drain]
        n_bar = n_bottom + DRAIN_PATCH // 2
        p_bar = p_top - DRAIN_PATCH // 2
        for y, kind, edge in ((n_bar, "n", n_bottom), (p_bar, "p", p_top)):
            for box, name in ends[group.drain][kind]:
                draw.rect(cell, "met1", drain_patch(box, edge, kind, name))
                via_column(cell, box.center().x, y)
            draw.rect(cell, "met2", db.Box(min(drains) - BAR_END, y - BAR // 2, max(drains) + BAR_END, y + BAR // 2))
            draw.via_at(cell, "met2", "met3", riser_x, y, along="x")
        draw.rect(cell, "met3", db.Box(riser_x - RISER // 2, p_bar - RISER // 2, riser_x + RISER // 2,
                                       n_bar + RISER // 2))
        if group.drain in slots:
            draw.via_at(cell, "met2", "met3", riser_x, track_y(group.drain), along="x")
        bars[group.drain] = n_bar

    # gate straps and stubs
    for centre, ngate, pgate in fingers:
        left, right = centre - STRAP // 2, centre + STRAP // 2
        if ngate == pgate:
            draw.rect(cell, "met1", db.Box(left, p_top + PAD_NEAR, right, n_bottom - PAD_NEAR))
            via_column(cell, centre, track_y(ngate))
            continue
        draw.rect(cell, "met1", db.Box(left, track_y(ngate) - 160, right, n_bottom - PAD_NEAR))
        draw.rect(cell, "met1", db.Box(left, p_top + PAD_NEAR, right, track_y(pgate) + 160))
        via_column(cell, centre, track_y(ngate))
        via_column(cell, centre, track_y(pgate))

    # gate zone tracks
    for net, xs in terminals.items():
        y = track_y(net)
        draw.rect(cell, "met2", db.Box(min(xs) - TRACK_END, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2))

    # foot: its gates face down onto the bias bar, its drains reach down to the rail
    foot_trans, foot_frame = placed(foot_fp, foot_x, foot_bottom + foot_fp.height, True)
    cell.insert(db.CellInstArray(foot_fp.cell.cell_index(), foot_trans))
    pads = [foot_frame * pad for pad in foot_fp.pads]
    bias_bar = db.Box(exits_left + EXIT_PITCH - EXIT // 2, foot_bottom - PAD_NEAR - BAR, max(p.right for p in pads),
                      foot_bottom - PAD_NEAR)
    draw.rect(cell, "met1", bias_bar)
    foot_drains = []
    for terminal, column in zip(foot_fp.column_terminals, foot_fp.columns):
        box = foot_frame * column
        if terminal == "s":
            draw.rect(cell, "met1", db.Box(box.left, box.top - 100, box.right, top_tap + 100))
        else:
            foot_drains.append(box.center().x)
    foot_bar = foot_bottom + foot_fp.height // 2
    for centre in foot_drains:
        via_column(cell, centre, foot_bar)
        draw.rect(cell, "met2", db.Box(centre - STUB // 2, rail_mid, centre + STUB // 2, foot_bar))
    draw.rect(cell, "met2", db.Box(min(foot_drains) - BAR_END, foot_bar - BAR // 2, max(foot_drains) + BAR_END,
                                   foot_bar + BAR // 2))
    sources = [x for g, n, _, x in columns if n.source == core.rail]
    rail_left = max(min(foot_x, min(sources)) - STUB, exits_left + EXIT_PITCH + EXIT // 2 + FOOT_CLEAR // 2)
    rail_right = max(max(foot_drains) + STUB, ring_end)
    draw.rect(cell, "met2", db.Box(rail_left, rail_bottom, rail_right, rail_bottom + RAIL))

    # rails, taps and the n-well
    left, right_edge = exits_left - EXIT, right + EXIT
    power_rail = tap_strip(cell, left + TAP_RAIL, right_edge - TAP_RAIL, bottom_tap, "n")
    ground_rail = tap_strip(cell, left + TAP_RAIL, right_edge - TAP_RAIL, top_tap, "p")
    power_rail = db.Box(left, power_rail.bottom - RAIL_EXTRA, right_edge, power_rail.top)
    ground_rail = db.Box(left, ground_rail.bottom, right_edge, ground_rail.top + RAIL_EXTRA)
    draw.rect(cell, "nwell", db.Box(left - NWELL_MARGIN, bottom_tap - NWELL_MARGIN, right_edge + NWELL_MARGIN,
                                    p_top + PAD_FAR + 110))
    draw.close_implants(cell)
    top = ground_rail.top

    # signal exits and pins on the top edge, supplies on the rails
    pins = {}
    x = exits_left + EXIT_PITCH
    bias_y = bias_bar.center().y
    draw.via_at(cell, "met1", "met2", x, bias_y, along="x")
    pins[core.bias] = ("met2", draw.rect(cell, "met2", db.Box(x - EXIT // 2, bias_y - 185, x + EXIT // 2, top)))
    for net in core.exits:
        riser_x = risers[net][1]
        pins[net] = ("met2", draw.rect(cell, "met2", db.Box(riser_x - EXIT // 2, bars[net], riser_x + EXIT // 2, top)))
    # rails run from edge to edge, so the block can carry them on to its spines,
    # and metal 2 doubles the power rail, which carries the ring's current
    edges = cell.bbox()
    rails = {}
    for net, rail in ((core.power, power_rail), (core.ground, ground_rail)):
        rails[net] = ("met1", draw.rect(cell, "met1", db.Box(edges.left, rail.bottom, edges.right, rail.top)))
    draw.via(cell, "met1", "met2", rails[core.power][1].enlarged(-100, -100), along="x")
    return cell, pins, rails


def build_core(layout, name, core, cells):
    """Draw the core and return its macro footprint."""
    cell, pins, rails = draw_core(layout, name, core, cells)
    return macro(cell, pins, rails)
