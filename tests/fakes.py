"""Drawn-free footprints and devices for the placement tests"""

import klayout.db as db

from bhilo import netlist
from bhilo.footprint import Footprint, Pin

ONE_FINGER = [db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000)]
TWO_FINGERS = [db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000), db.Box(1310, 0, 1540, 1000)]
TWO_PADS = [db.Box(310, 1205, 620, 1435), db.Box(950, 1205, 1260, 1435)]


def footprint(columns, pads=None, gate_x=465, kind="mos"):
    """A footprint with the given source and drain columns and gate pads."""
    pads = pads or [db.Box(gate_x - 155, 1205, gate_x + 155, 1435)]
    names = ["p"] if kind == "res" else ["s" if index % 2 == 0 else "d" for index in range(len(columns))]
    pins = [Pin(name, "met1", column) for name, column in zip(names, columns)]
    pins += [Pin("n" if kind == "res" else "g", "met1", pad) for pad in pads]
    return Footprint(None, db.Trans(), 930, 1000, db.Box(0, 0, 930, 1500), None, kind, pins=pins)


def device(name, kind, drain, gate):
    """An nfet or pfet on the supply of its kind."""
    supply = "VSS" if kind == "n" else "VDD"
    return netlist.Device(name, "model", kind, {"d": drain, "g": gate, "s": supply, "b": supply}, 1.0, 0.35, 1)
