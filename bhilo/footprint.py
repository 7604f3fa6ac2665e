"""Device footprints in the row frame"""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw

# gate bar drawn over a device's gate pads
VIA_INSET = 160
BAR_HEIGHT = 290
BAR_MIN = 400

# drain riser of an inverter pair, clear of the gate via stack by the met2 spacing
RISER_OFFSET = 370

# poly resistors sit higher and further apart than transistors, to clear
# their implant and resistor markers from the tap strip and their neighbours
RES_LIFT = 600
RES_HALO = 700

# poly resistor marker
POLY_RESISTOR = (66, 13)

# layers on which a macro may offer a pin, below the channel's metal-3 tracks
MACRO_PIN_LAYERS = ("met1", "met2")

# a macro's own metal 3 stays this far below its top, clear of the channel's tracks
MACRO_MET3_CLEAR = 1000


class BlockError(Exception):
    pass


@dataclass
class Pin:
    """A terminal of a footprint: its name, layer and box in the row frame."""
    terminal: str
    layer: str
    box: db.Box


@dataclass
class Footprint:
    """A drawn device or macro in its row frame.

    The frame puts a transistor's diffusion corner at (0, 0) with its gate
    pads above, a resistor's poly body 0.6 um up, and a macro's lower left
    corner at (0, 0). Source and drain columns are listed left to right.
    """
    cell: object
    shift: db.Trans
    width: int
    height: int
    extent: db.Box
    nwell: object
    kind: str = "mos"
    halo: int = 0
    pins: list = field(default_factory=list)
    rails: list = field(default_factory=list)

    def boxes(self, *terminals):
        return [pin.box for pin in self.pins if pin.terminal in terminals]

    @property
    def columns(self):
        """Source and drain columns, or a resistor's lower head; a macro has none."""
        return self.boxes(*self.column_names)

    @property
    def column_names(self):
        return {"mos": ("s", "d"), "res": ("p",)}.get(self.kind, ())

    @property
    def column_terminals(self):
        return [pin.terminal for pin in self.pins if pin.terminal in self.column_names]

    @property
    def pads(self):
        """Gate pads, or a resistor's upper head; a macro has none."""
        return self.boxes(*{"mos": ("g",), "res": ("n",)}.get(self.kind, ()))

    @property
    def top_terminal(self):
        return "n" if self.kind == "res" else "g"

    @property
    def bar(self):
        if self.kind != "mos":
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
        if self.kind == "macro":
            return None
        bar = self.bar
        return db.Point(self.pads[len(self.pads) // 2].center().x, bar.center().y)

    @property
    def top(self):
        """Highest point that the channel above must clear."""
        if self.kind == "macro":
            return max(pin.box.top for pin in self.pins)
        return self.gate.y


def measure(cell, fingers=None):
    """Footprint of a device cell from Magic's generator.

    The generator draws a transistor of N fingers as N + 1 metal-1 columns
    over the diffusion, sources and drains alternating from the left, and N
    gate pads above it, so each shape is named once here. Where fingers is
    given, any other count of columns or pads is refused.
    """
    layout = cell.layout()

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).merged()

    # find the body: diffusion, or poly with the resistor marker
    diff = shapes("diff").bbox()
    kind = "mos"
    if diff.empty():
        resistor = db.Region(cell.begin_shapes_rec(layout.layer(*POLY_RESISTOR))).merged().bbox()
        if resistor.empty():
            raise BlockError(f"device cell {cell.name} has no diffusion and no resistor")
        kind = "res"
        diff = shapes("poly").bbox()
    shift = db.Trans(-diff.left, -diff.bottom + (RES_LIFT if kind == "res" else 0))
    metal = [shift * polygon.bbox() for polygon in shapes("met1").each()]

    # name the resistor heads
    if kind == "res":
        heads = sorted(metal, key=lambda b: b.bottom)
        if len(heads) != 2:
            raise BlockError(f"resistor cell {cell.name} has {len(heads)} met1 heads, not 2")
        pins = [Pin("p", "met1", heads[0]), Pin("n", "met1", heads[1])]
        return Footprint(cell, shift, diff.width(), heads[1].top, shift * cell.bbox(), None, "res", RES_HALO, pins)

    # name the columns and gate pads
    height = diff.height()
    columns = sorted((b for b in metal if b.bottom < height and b.top > 0), key=lambda b: b.left)
    pads = sorted((b for b in metal if b.bottom >= height), key=lambda b: b.left)
    if len(columns) < 2 or not pads:
        raise BlockError(f"device cell {cell.name} has {len(columns)} columns and {len(pads)} gate pads")
    if fingers is not None and (len(columns), len(pads)) != (fingers + 1, fingers):
        raise BlockError(f"device cell {cell.name} has {len(columns)} columns and {len(pads)} gate pads, "
                         f"not {fingers + 1} and {fingers} for {fingers} fingers")
    pins = [Pin("s" if index % 2 == 0 else "d", "met1", column) for index, column in enumerate(columns)]
    pins += [Pin("g", "met1", pad) for pad in pads]
    nwell = shapes("nwell").bbox()
    nwell = None if nwell.empty() else shift * nwell
    return Footprint(cell, shift, diff.width(), height, shift * cell.bbox(), nwell, pins=pins)


def macro(cell, pins, rails=None):
    """Footprint of a drawn macro with named pins and supply rails.

    pins maps each pin name to (layer, box) in the cell's own frame. A pin is
    reached from the channel above it by a metal-2 stub, so the macro must
    keep metal 2 clear above each pin, keep its metal 3 clear of its top edge
    and draw nothing on metal 4 or higher. rails maps a supply net to a
    metal-1 rail that runs from the macro's left edge to its right edge, which
    the block extends sideways to that supply's spine.
    """
    if not pins:
        raise BlockError(f"macro {cell.name} has no pins")
    extent = cell.bbox()
    if extent.empty():
        raise BlockError(f"macro {cell.name} is empty")
    layout = cell.layout()
    for name in ("met4", "met5"):
        if not db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).is_empty():
            raise BlockError(f"macro {cell.name} draws on {name}, which the channel's columns use")
    metal3 = db.Region(cell.begin_shapes_rec(draw.layer(layout, "met3")))
    if not metal3.is_empty() and metal3.bbox().top > extent.top - MACRO_MET3_CLEAR:
        raise BlockError(f"macro {cell.name} draws metal 3 within {MACRO_MET3_CLEAR} nm of its top, "
                         f"where the channel's tracks run")
    shift = db.Trans(-extent.left, -extent.bottom)

    def inside(what, name, box):
        if not extent.contains(box.p1) or not extent.contains(box.p2):
            raise BlockError(f"macro {cell.name}: {what} {name} at {box} lies outside the cell")

    placed = []
    for name, (layer, box) in pins.items():
        if layer not in MACRO_PIN_LAYERS:
            raise BlockError(f"macro {cell.name}: pin {name} is on {layer}, not on {' or '.join(MACRO_PIN_LAYERS)}")
        inside("pin", name, box)
        placed.append(Pin(name, layer, shift * box))
    supplies = []
    for name, (layer, box) in (rails or {}).items():
        if layer != "met1":
            raise BlockError(f"macro {cell.name}: rail {name} is on {layer}, not on met1")
        inside("rail", name, box)
        if box.left != extent.left or box.right != extent.right:
            raise BlockError(f"macro {cell.name}: rail {name} does not run from edge to edge")
        supplies.append(Pin(name, layer, shift * box))
    nwell = db.Region(cell.begin_shapes_rec(draw.layer(layout, "nwell"))).merged().bbox()
    nwell = None if nwell.empty() else shift * nwell
    return Footprint(cell, shift, extent.width(), extent.height(), shift * extent, nwell, "macro", 0, placed,
                     supplies)
