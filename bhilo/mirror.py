"""Current mirror"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import draw, magic
from .footprint import BlockError, measure
from .ring import tap_strip

MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
ORDERS = ("interdigitated", "common-centroid")
L_MIN = 0.35

# units side by side, each on its own diffusion, so that branches never share a column
UNIT_GAP = 800
SIDE_STRAP = 400

# body rail and tap at the bottom, raised so that the row's own tap strip clears its implant
RAIL_EXTRA = 600
TAP = 410
TAP_RAIL = 130
TAP_CLEAR = 400
TAP_INSET = 200
NWELL_MARGIN = 180

# metal-2 risers from the columns to the metal-3 bars above the gate pads
VIA_DROP = 200
RISER = 280
ZONE_GAP = 400
BAR = 400
BAR_PITCH = 800
BAR_END = 200

# pins rise on metal 2 beside the array to the top edge, above the bars by the macro's metal-3 clearance
PIN = 280
PIN_PITCH = 700
PIN_MARGIN = 400
TOP_CLEAR = 1300


@dataclass
class Branch:
    """One output or input of a mirror: its device name, drain and source nets and unit count."""
    name: str
    drain: str
    source: str
    units: int


@dataclass
class Mirror:
    """A current mirror's parameters; the ratio is that of the branches' unit counts."""
    model: str
    w: float
    l: float
    fingers: int
    branches: list
    gate: str
    body: str
    diode: str = None
    dummies: int = 1
    order: str = "interdigitated"

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def drawing(self):
        return magic.Drawing(self.model, self.w, self.l, self.fingers)

    def nets(self):
        """Every net of the mirror other than the body: the gate, the drains, then the sources."""
        names = [self.gate]
        for branch in self.branches:
            names.append(branch.drain)
        for branch in self.branches:
            names.append(branch.source)
        return [net for index, net in enumerate(names) if net != self.body and net not in names[:index]]


@dataclass
class Drawn:
    cell: object
    netlist: str
    pins: dict
    rails: dict
    rows: list = field(default_factory=list)
    layout: object = None


def check(spec):
    """Refuse a mirror that can't be drawn."""
    if spec.model not in MODELS:
        raise BlockError(f"mirror model {spec.model} is not one of {', '.join(MODELS)}")
    if spec.l < L_MIN:
        raise BlockError(f"mirror L = {spec.l:g} um is under {L_MIN} um")
    if spec.w <= 0:
        raise BlockError(f"mirror finger W = {spec.w:g} um is not a size")
    if not isinstance(spec.fingers, int) or spec.fingers < 1:
        raise BlockError(f"mirror fingers per unit = {spec.fingers!r} is not a finger count")
    if not isinstance(spec.dummies, int) or spec.dummies < 0:
        raise BlockError(f"mirror dummies = {spec.dummies!r} is not a count")
    if spec.order not in ORDERS:
        raise BlockError(f"unknown unit order {spec.order!r}; the mirror knows {', '.join(ORDERS)}")
    if len(spec.branches) < 2:
        raise BlockError(f"a mirror needs at least two branches, not {len(spec.branches)}")
    names = [branch.name for branch in spec.branches]
    if len(set(names)) != len(names):
        raise BlockError(f"mirror branches repeat a name: {names}")
    for branch in spec.branches:
        if not isinstance(branch.units, int) or branch.units < 1:
            raise BlockError(f"branch {branch.name} has no units ({branch.units!r})")
        if branch.drain == spec.body:
            raise BlockError(f"branch {branch.name} has its drain on the body net {spec.body}")
        if spec.order == "common-centroid" and branch.units % 2:
            raise BlockError(f"branch {branch.name} has {branch.units} units, which two rows can't split evenly "
                             f"for a common centroid")
    if spec.gate == spec.body:
        raise BlockError(f"mirror gate is on the body net {spec.body}")
    if spec.diode is not None:
        diode = next((branch for branch in spec.branches if branch.name == spec.diode), None)
        if diode is None:
            raise BlockError(f"diode {spec.diode} is not a branch of the mirror")
        if diode.drain != spec.gate:
            raise BlockError(f"diode {spec.diode} has its drain on {diode.drain}, not on the gate {spec.gate}")
    for branch in spec.branches:
        if branch.name != spec.diode and branch.drain == spec.gate:
            raise BlockError(f"branch {branch.name} has its drain on the gate but is not the diode")


def from_netlist(circuit, entry):
    """Mirror parameters from a block's netlist and its MIRRORS entry.

    entry names the mirror, its devices (one for each branch), the diode if
    any, and the order, fingers per unit and dummies at each row end.
    """
    name = entry.get("name")
    names = entry.get("devices") or []
    if not name or len(names) < 2:
        raise BlockError(f"mirror {name!r} must have a name and at least two devices")
    unknown = [device for device in names if device not in circuit.devices]
    if unknown:
        raise BlockError(f"mirror {name}: {', '.join(unknown)} not in {circuit.name}")
    devices = [circuit.devices[device] for device in names]
    first = devices[0]
    fingers = entry.get("fingers", 1)
    if not isinstance(fingers, int) or fingers < 1:
        raise BlockError(f"mirror {name}: fingers = {fingers!r} is not a finger count")

    def finger(device):
        return round(device.w / device.nf, 3)

    for device in devices:
        if device.model not in MODELS:
            raise BlockError(f"mirror {name}: {device.name} is a {device.model}, not one of {', '.join(MODELS)}")
        for what, mine, theirs in (("model", device.model, first.model), ("L", device.l, first.l),
                                   ("finger width", finger(device), finger(first)),
                                   ("gate", device.nets["g"], first.nets["g"]),
                                   ("body", device.nets["b"], first.nets["b"])):
            if mine != theirs:
                raise BlockError(f"mirror {name}: {device.name} has {what} {mine}, {first.name} has {theirs}")
        if abs(finger(device) * device.nf - device.w) > 1e-6:
            raise BlockError(f"mirror {name}: {device.name} W={device.w:g} does not split into {device.nf} fingers")
        if device.nf % fingers:
            raise BlockError(f"mirror {name}: {device.name} has {device.nf} fingers, not whole units of {fingers}")
    branches = [Branch(device.name, device.nets["d"], device.nets["s"], device.nf // fingers) for device in devices]
    spec = Mirror(first.model, finger(first), first.l, fingers, branches, first.nets["g"], first.nets["b"],
                  entry.get("diode"), entry.get("dummies", 1), entry.get("order", "interdigitated"))
    check(spec)
    return spec


def interleave(counts):
    """Branch indices in one row, each branch's units spread evenly and centred.

    Each unit of a branch of n units in a row of N has the ideal place
    (k + 1/2) N / n, and the units are taken in the order of those places.
    """
    total = sum(counts)
    places = []
    for index, count in enumerate(counts):
        for unit in range(count):
            places.append(((unit + 0.5) * total / count, index))
    return [index for _, index in sorted(places)]


def arrange(spec):
    """Rows of units bottom to top, each a list of branch indices, None for a dummy."""
    check(spec)
    counts = [branch.units for branch in spec.branches]
    dummies = [None] * spec.dummies
    if spec.order == "interdigitated":
        return [dummies + interleave(counts) + dummies]
    # the upper row is the lower one reversed, so each branch's centroid lies at the array's centre
    lower = interleave([count // 2 for count in counts])
    return [dummies + lower + dummies, dummies + lower[::-1] + dummies]


def netlist(spec, name, ports=None):
    """SPICE subcircuit of a mirror: one device for each branch, its W and nf over all its units."""
    check(spec)
    nets = spec.nets() + [spec.body]
    ports = list(ports) if ports is not None else nets
    if sorted(ports) != sorted(nets):
        raise BlockError(f"ports {ports} of {name} are not the mirror's nets {nets}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for branch in spec.branches:
        fingers = spec.fingers * branch.units
        width = round(spec.w * fingers, 6)
        lines.append(f"{branch.name} {branch.drain} {spec.gate} {branch.source} {spec.body} {spec.model} "
                     f"L={spec.l:g} W={width:g} nf={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def placed(fp, x, y, mirror):
    """Transforms of a unit's cell and of its frame, with the diffusion's gate edge up or, mirrored, down."""
    frame = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
    return frame * fp.shift, frame


def via_column(cell, x, y):
    draw.via_at(cell, "met1", "met2", x, y, along="y")


def draw_cell(layout, name, spec, unit_cell):
    """Draw the mirror into a new cell of layout from its drawn unit; return the cell, pins and rails.

    Bottom to top: the body rail over its tap, the first row of units with
    its gates up, the metal-3 bars of the first row, then for a common
    centroid the bars of the second row, the second row with its gates down
    and a second body rail, joined to the first at both sides. Every pin
    rises on metal 2 beside the array to the top edge.
    """
    rows = arrange(spec)
    fp = measure(unit_cell, spec.fingers)
    cell = layout.create_cell(name)
    nets = spec.nets()
    tap_kind = "p" if spec.kind == "n" else "n"
    drop = fp.height - VIA_DROP
    pad_bottom = min(pad.bottom for pad in fp.pads)
    pad_top = max(pad.top for pad in fp.pads)

    # x of each slot and each pin
    pitch = fp.width + UNIT_GAP
    first_x = SIDE_STRAP + UNIT_GAP
    slots = len(rows[0])
    array_right = first_x + (slots - 1) * pitch + fp.width
    pin_x = {net: array_right + UNIT_GAP // 2 + PIN_PITCH * index + PIN // 2 for index, net in enumerate(nets)}
    right = max(pin_x.values()) + PIN // 2 + PIN_MARGIN

    # heights of the lower rail, the first row and its bars
    rail_bottom = 0
    tap_bottom = RAIL_EXTRA + TAP_RAIL
    diff_bottom = tap_bottom + TAP + TAP_CLEAR
    zone = diff_bottom + max(fp.extent.top, pad_top) + ZONE_GAP
    bar_y = [{net: zone + BAR // 2 + BAR_PITCH * index for index, net in enumerate(nets)}]
    upper_diff = None
    if len(rows) == 2:
        zone += BAR_PITCH * len(nets)
        bar_y.append({net: zone + BAR // 2 + BAR_PITCH * index for index, net in enumerate(nets)})
        zone += BAR_PITCH * len(nets)
        upper_diff = zone + ZONE_GAP + max(fp.extent.top, pad_top) - fp.height
    last_bar = max(y for bars in bar_y for y in bars.values())

    # units, each row's terminals by net, and what ties to the body
    terminals = [{net: [] for net in nets} for _ in rows]
    gate_bars = []
    plates = []
    straps = []
    for row_index, row in enumerate(rows):
        mirror = row_index == 1
        base = upper_diff + fp.height if mirror else diff_bottom
        actives = [slot for slot, branch in enumerate(row) if branch is not None]
        for slot, branch in enumerate(row):
            x = first_x + slot * pitch
            trans, frame = placed(fp, x, base, mirror)
            cell.insert(db.CellInstArray(unit_cell.cell_index(), trans))
            columns = [(terminal, frame * box) for terminal, box in zip(fp.column_terminals, fp.columns)]
            pads = [frame * pad for pad in fp.pads]
            if branch is None:
                # a dummy's gate, source and drain all go to the body
                plates.append(([box for _, box in columns], pads, mirror))
                continue
            owner = spec.branches[branch]
            for terminal, box in columns:
                net = owner.drain if terminal == "d" else owner.source
                if net == spec.body:
                    straps.append((box, mirror))
                else:
                    y = frame * db.Point(box.center().x, drop)
                    terminals[row_index][net].append((box.center().x, y.y))
        # gate bar over the active pads, with its riser in the gap left of the first active unit
        gap_x = first_x + actives[0] * pitch - UNIT_GAP // 2
        pads = []
        for slot in actives:
            _, frame = placed(fp, first_x + slot * pitch, base, mirror)
            pads += [frame * pad for pad in fp.pads]
        bottom = min(pad.bottom for pad in pads)
        top = max(pad.top for pad in pads)
        bar = db.Box(gap_x - RISER // 2 - 40, bottom, max(pad.right for pad in pads), top)
        draw.rect(cell, "met1", bar)
        gate_bars.append(bar)
        terminals[row_index][spec.gate].append((gap_x, bar.center().y))

    # body rails and taps
    lower_tap = tap_strip(cell, TAP_INSET, right - TAP_INSET, tap_bottom, tap_kind)
    lower_rail = draw.rect(cell, "met1", db.Box(0, rail_bottom, right, lower_tap.top))
    draw.rect(cell, "met2", lower_rail)
    draw.via(cell, "met1", "met2", lower_rail.enlarged(-100, -100), along="x")
    rails_drawn = [lower_rail]
    top_edge = last_bar + TOP_CLEAR
    if upper_diff is not None:
        upper_tap_bottom = upper_diff + fp.height + TAP_CLEAR
        upper_tap = tap_strip(cell, TAP_INSET, right - TAP_INSET, upper_tap_bottom, tap_kind)
        upper_rail = draw.rect(cell, "met1", db.Box(0, upper_tap.bottom, right, upper_tap.top + RAIL_EXTRA))
        draw.rect(cell, "met2", db.Box(0, upper_rail.bottom, SIDE_STRAP, upper_rail.top))
        rails_drawn.append(upper_rail)
        # join the rails on the left in metal 1 and 2, and on the right, beside the pins, in metal 1
        draw.rect(cell, "met1", db.Box(0, lower_rail.top - 100, SIDE_STRAP, upper_rail.bottom + 100))
        draw.rect(cell, "met2", db.Box(0, lower_rail.top - 100, SIDE_STRAP, upper_rail.bottom + 100))
        draw.via(cell, "met1", "met2", db.Box(100, lower_rail.top + 100, SIDE_STRAP - 100, upper_rail.top - 100),
                 along="y")
        draw.rect(cell, "met1", db.Box(right - SIDE_STRAP, lower_rail.top - 100, right, upper_rail.bottom + 100))
        top_edge = max(top_edge, upper_rail.top)

    # sources on the body run straight to their row's rail, and each dummy's columns and pads are joined
    # by a comb rather than one plate, which could be wide metal closer than 0.28 um to its neighbours
    for box, mirror in straps:
        if mirror:
            draw.rect(cell, "met1", db.Box(box.left, box.top - 100, box.right, rails_drawn[1].bottom + 100))
        else:
            draw.rect(cell, "met1", db.Box(box.left, lower_rail.top - 100, box.right, box.bottom + 100))
    for columns, pads, mirror in plates:
        left, right_column = columns[0].left, columns[-1].right
        pad_low = min(pad.bottom for pad in pads)
        pad_high = max(pad.top for pad in pads)
        draw.rect(cell, "met1", db.Box(left, pad_low, right_column, pad_high))
        for box in columns:
            if mirror:
                draw.rect(cell, "met1", db.Box(box.left, pad_low, box.right, rails_drawn[1].bottom + 100))
            else:
                draw.rect(cell, "met1", db.Box(box.left, lower_rail.top - 100, box.right, pad_high))

    # risers from each terminal to its net's bar in its row's zone
    for row_index, by_net in enumerate(terminals):
        for net, points in by_net.items():
            y_bar = bar_y[row_index][net]
            for x, y in points:
                via_column(cell, x, y)
                low, high = sorted((y, y_bar))
                draw.rect(cell, "met2", db.Box(x - RISER // 2, low - 185, x + RISER // 2, high + 185))
                draw.via_at(cell, "met2", "met3", x, y_bar, along="y")

    # bars out to the pins, and the pins up to the top edge
    pins = {}
    for net in nets:
        used = []
        for row_index, bars in enumerate(bar_y):
            if not terminals[row_index][net]:
                continue
            xs = [x for x, _ in terminals[row_index][net]] + [pin_x[net]]
            y = bars[net]
            draw.rect(cell, "met3", db.Box(min(xs) - BAR_END, y - BAR // 2, max(xs) + BAR_END, y + BAR // 2))
            draw.via_at(cell, "met2", "met3", pin_x[net], y, along="y")
            used.append(y)
        if not used:
            raise BlockError(f"net {net} of mirror {name} reaches no unit")
        low = min(used) - 185
        pins[net] = ("met2", draw.rect(cell, "met2", db.Box(pin_x[net] - PIN // 2, low, pin_x[net] + PIN // 2,
                                                           top_edge)))

    # wells and implant gaps
    if spec.kind == "p":
        well_top = upper_tap.top + NWELL_MARGIN if upper_diff is not None else diff_bottom + fp.nwell.top
        draw.rect(cell, "nwell", db.Box(0, lower_tap.bottom + TAP_RAIL - NWELL_MARGIN, right, well_top))
    draw.close_implants(cell)
    return cell, pins, {spec.body: ("met1", lower_rail)}


def draw_mirror(spec, name, folder, kit="sky130A", layout=None, ports=None):
    """Draw a mirror with Magic's unit and klayout.db; return its cell, netlist, pins and rails."""
    check(spec)
    files = magic.draw([spec.drawing], folder, kit=kit)
    layout = layout or draw.new_layout()
    layout.read(str(files[spec.drawing]))
    unit = layout.cell(spec.drawing.cell)
    if unit is None:
        raise BlockError(f"{files[spec.drawing]} holds no cell {spec.drawing.cell}")
    cell, pins, rails = draw_cell(layout, name, spec, unit)
    return Drawn(cell, netlist(spec, name, ports), pins, rails, arrange(spec), layout)


def size(name):
    """One of the signed-off sizes, by cell name."""
    if name not in SIZES:
        raise BlockError(f"no mirror size {name}; the sizes are {', '.join(SIZES)}")
    values = dict(SIZES[name])
    values["branches"] = [Branch(*branch) for branch in values["branches"]]
    return Mirror(**values)


def ratio(spec):
    """Output units over input units, for a mirror of one input and one output."""
    source, output = spec.branches
    return output.units / source.units


def label(drawn, spec):
    """Label each pin at its top and the body on its rail, in the mirror's own cell."""
    for net, (layer, box) in drawn.pins.items():
        draw.pin(drawn.cell, layer, db.Box(box.left, box.top - 600, box.right, box.top), net)
    layer, box = drawn.rails[spec.body]
    draw.pin(drawn.cell, layer, box, spec.body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhilo.mirror",
                                     description="Draw one of the signed-off current mirror sizes.")
    parser.add_argument("name", choices=sorted(SIZES))
    parser.add_argument("out_gds")
    parser.add_argument("out_netlist")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        spec = size(args.name)
        print(f"[{args.name}] drawing {spec.kind}fet mirror, units "
              f"{' '.join(f'{b.name}:{b.units}' for b in spec.branches)}, {spec.order}")
        drawn = draw_mirror(spec, args.name, Path(args.build_dir) / args.name, kit=args.kit, ports=PORTS[args.name])
        label(drawn, spec)
        for index, row in enumerate(drawn.rows):
            names = ["D" if branch is None else spec.branches[branch].name for branch in row]
            print(f"[{args.name}] row {index}: {' '.join(names)}")
        out = Path(args.out_gds)
        out.parent.mkdir(parents=True, exist_ok=True)
        drawn.layout.write(str(out))
        netlist_path = Path(args.out_netlist)
        netlist_path.parent.mkdir(parents=True, exist_ok=True)
        netlist_path.write_text(drawn.netlist)
        box = drawn.cell.dbbox()
        print(f"[{args.name}] {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2, "
              f"wrote {out} and {netlist_path}")
    except (BlockError, magic.MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# signed-off sizes: finger W and L in um, branches as (name, drain, source, units)
SIZES = {
    "mirror_s": {
        "model": "sky130_fd_pr__nfet_01v8_lvt", "w": 2, "l": 1, "fingers": 2,
        "branches": [("XIN", "IN", "VSS", 1), ("XOUT", "OUT", "VSS", 1)],
        "gate": "IN", "body": "VSS", "diode": "XIN", "dummies": 1, "order": "interdigitated",
    },
    "mirror_m": {
        "model": "sky130_fd_pr__pfet_01v8_lvt", "w": 2, "l": 0.5, "fingers": 2,
        "branches": [("XIN", "IN", "VDD", 1), ("XOUT", "OUT", "VDD", 4)],
        "gate": "IN", "body": "VDD", "diode": "XIN", "dummies": 1, "order": "interdigitated",
    },
    "mirror_l": {
        "model": "sky130_fd_pr__nfet_01v8_lvt", "w": 2, "l": 1, "fingers": 2,
        "branches": [("XIN", "IN", "VSS", 2), ("XOUT", "OUT", "VSS", 16)],
        "gate": "IN", "body": "VSS", "diode": "XIN", "dummies": 1, "order": "common-centroid",
    },
}
PORTS = {
    "mirror_s": ["IN", "OUT", "VSS"],
    "mirror_m": ["IN", "OUT", "VDD"],
    "mirror_l": ["IN", "OUT", "VSS"],
}


if __name__ == "__main__":
    sys.exit(main())
