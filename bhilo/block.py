"""Layout of a block from its netlist"""

from dataclasses import dataclass

from . import rings as ringlib
from .artwork import draw_block
from .channel import route
from .placement import place
from .ports import label_ports


@dataclass
class BlockLayout:
    placement: object
    routing: object
    artwork: object
    outer: object  # outer box of the rings, or None


def lay_out(top, circuit, footprints, hints=None, rings=True, macros=()):
    """Place, route, draw, ring and label a block in the empty cell top.

    footprints holds each device's footprint by instance name, hints the row
    order bottom to top (or None), and macros any drawn macros to place as
    wide devices. Each phase takes the result of the one before it.
    """
    placement = place(circuit, footprints, hints, macros)
    routing = route(placement, circuit.ports)
    artwork = draw_block(top, placement, routing)
    outer = None
    if rings:
        outer = ringlib.enclose(top, artwork.wells, artwork.spines, placement.power, placement.ground)
    label_ports(top, circuit.ports, routing, artwork.spines, outer)
    return BlockLayout(placement, routing, artwork, outer)
