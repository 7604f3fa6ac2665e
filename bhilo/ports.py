"""Port labels of a block"""

from . import draw
from .channel import TRACK

# a signal port's pin reaches this far past the block's edge when it has no rings
PORT_LENGTH = 600


def label_ports(top, ports, routing, spines, outer=None):
    """Label each port; signal ports run out on metal 3 to the rings or past the edge.

    Supplies are labelled on their metal-2 spines only where the block has no
    rings, because the ring straps carry their labels.
    """
    for port in ports:
        if port in spines:
            if outer is None:
                draw.pin(top, "met2", spines[port], port)
            continue
        track, side = routing.port_tracks[port]
        y = routing.channels[track.row].track_y(track)
        edge = routing.edges[side]
        if outer is not None:
            end = outer.left if side == 0 else outer.right
        else:
            end = edge - PORT_LENGTH if side == 0 else edge + PORT_LENGTH
        draw.pin(top, "met3", draw.box(edge, y - TRACK // 2, end, y + TRACK // 2), port)
