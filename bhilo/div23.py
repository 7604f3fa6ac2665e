"""Divide-by-2/3 cell"""

import argparse
import sys
from pathlib import Path

from . import draw, logic
from .logic import NFET, PFET, Device

PORTS = ["CKI", "CKO", "MI", "MO", "P", "VDD", "VSS"]
LATCHES = ("tspc", "static")

# the three signed-off sizes, by the place in the divider's chain that each serves
SIZES = {
    "div23_l": ("tspc", 2.0),
    "div23_m": ("static", 2.0),
    "div23_s": ("static", 1.75),
}

# widest finger of each row, um
WIDEST = {"p": 3.0, "n": 1.0}

# keepers, (W, L) in um
KEEP_N = (0.42, 1.0)
KEEP_P = (0.42, 0.7)
FEEDBACK = 0.42


def size(value, drive):
    return max(0.42, round(value * drive, 2))


def collector():
    """A device list with its nfet and pfet adders, at the divider's lengths by default."""
    devices = []

    def n(name, d, g, s, w, l=0.15):
        devices.append(Device(name, NFET, d, g, s, w, l))

    def p(name, d, g, s, w, l=0.35):
        devices.append(Device(name, PFET, d, g, s, w, l))

    return devices, n, p


def tspc_devices(drive):
    """True single-phase cell: the output flop q and the modulus flop, with keepers on q, on m and on each precharged node."""
    wn, wp = 0.5, 1.0
    devices, n, p = collector()

    # q flop: x1 = not (q or (m and P)) while CKI is low, q = x1 after the rising edge
    p("Q1B", "a2", "CKO", "VDD", size(2 * wp, drive))
    p("Q1C", "a1", "MO", "a2", size(2 * wp, drive))
    p("Q1D", "a1", "P", "a2", size(2 * wp, drive))
    p("Q1A", "x1", "CKI", "a1", size(2 * wp, drive))
    n("Q1E", "x1", "CKO", "VSS", size(wn, drive))
    n("Q1F", "x1", "MO", "b1", size(wn, drive))
    n("Q1G", "b1", "P", "VSS", size(wn, drive))
    p("Q2A", "y1", "CKI", "VDD", size(wp, drive))
    n("Q2B", "y1", "x1", "c1", size(2 * wn, drive))
    n("Q2C", "c1", "CKI", "VSS", size(2 * wn, drive))
    p("Q3A", "CKO", "y1", "VDD", size(2 * wp, drive))
    n("Q3B", "CKO", "y1", "c2", size(2 * wn, drive))
    n("Q3C", "c2", "CKI", "VSS", size(2 * wn, drive))

    # modulus flop: x2 = nand(q, MI), mb = x2 after the edge, MO = not mb
    p("M1B", "a3", "CKO", "VDD", size(2 * wp, drive))
    p("M1C", "a3", "MI", "VDD", size(2 * wp, drive))
    p("M1A", "x2", "CKI", "a3", size(2 * wp, drive))
    n("M1D", "x2", "CKO", "b2", size(1.5 * wn, drive))
    n("M1E", "b2", "MI", "VSS", size(1.5 * wn, drive))
    p("M2A", "y2", "CKI", "VDD", size(wp, drive))
    n("M2B", "y2", "x2", "c3", size(2 * wn, drive))
    n("M2C", "c3", "CKI", "VSS", size(2 * wn, drive))
    p("M3A", "mb", "y2", "VDD", size(wp, drive))
    n("M3B", "mb", "y2", "c4", size(wn, drive))
    n("M3C", "c4", "CKI", "VSS", size(wn, drive))
    n("MIN", "MO", "mb", "VSS", size(wn, drive))
    p("MIP", "MO", "mb", "VDD", size(wp, drive))

    # keepers: q and mb while CKI is low, y1 and y2 high while CKI is high
    n("QBN", "qb", "CKO", "VSS", 0.42)
    p("QBP", "qb", "CKO", "VDD", 0.42)
    n("QKN", "CKO", "qb", "VSS", *KEEP_N)
    p("QKP", "CKO", "qb", "VDD", *KEEP_P)
    n("MKN", "mb", "MO", "VSS", *KEEP_N)
    p("MKP", "mb", "MO", "VDD", *KEEP_P)
    p("Y1P", "y1", "CKO", "VDD", *KEEP_P)
    p("Y2P", "y2", "mb", "VDD", *KEEP_P)
    return devices


def static_devices(drive):
    """Static cell: two master-slave flops of transmission-gate latches with clocked feedback."""
    wn, wp, clock = 0.5, 1.5, 2.5
    devices, n, p = collector()

    def inverter(name, out, gate, scale=1.0):
        n(name + "N", out, gate, "VSS", size(wn * scale, drive))
        p(name + "P", out, gate, "VDD", size(wp * scale, drive))

    def latch(name, data, node, inverse, open_n, open_p, scale=1.0):
        # transmission gate, inverter and clocked feedback inverter
        n(name + "TN", node, open_n, data, size(wn, drive))
        p(name + "TP", node, open_p, data, size(wp, drive))
        inverter(name + "I", inverse, node, scale)
        p(name + "KPA", name.lower() + "k1", inverse, "VDD", FEEDBACK)
        p(name + "KPB", node, open_n, name.lower() + "k1", FEEDBACK)
        n(name + "KNB", node, open_p, name.lower() + "k2", FEEDBACK)
        n(name + "KNA", name.lower() + "k2", inverse, "VSS", FEEDBACK)

    # local clock: ckb and ckt drive every latch, so CKI sees one inverter
    inverter("CK", "ckb", "CKI", clock)
    inverter("CT", "ckt", "ckb", clock)

    # q flop: dq = not (q or (m and P)), masters open while CKI is low
    p("AQPA", "ax", "CKO", "VDD", size(2 * wp, drive))
    p("AQPB", "dq", "ms", "ax", size(2 * wp, drive))
    p("AQPC", "dq", "P", "ax", size(2 * wp, drive))
    n("AQNA", "dq", "CKO", "VSS", size(wn, drive))
    n("AQNB", "dq", "ms", "ay", size(2 * wn, drive))
    n("AQNC", "ay", "P", "VSS", size(2 * wn, drive))
    latch("MQ", "dq", "qm", "qmb", "ckb", "ckt")
    latch("SQ", "qmb", "qs", "CKO", "ckt", "ckb", 1.5)

    # modulus flop: the master holds not (q and MI), its inverter drives MO
    n("NMA", "dmb", "CKO", "na", size(1.5 * wn, drive))
    n("NMB", "na", "MI", "VSS", size(1.5 * wn, drive))
    p("NMPA", "dmb", "CKO", "VDD", size(0.75 * wp, drive))
    p("NMPB", "dmb", "MI", "VDD", size(0.75 * wp, drive))
    latch("MM", "dmb", "mm", "MO", "ckb", "ckt")
    latch("SM", "MO", "ms", "msb", "ckt", "ckb")
    return devices


def devices(latch, drive):
    if latch not in LATCHES:
        raise logic.LogicError(f"no latch style {latch!r}")
    if drive <= 0:
        raise logic.LogicError(f"drive {drive!r} is not positive")
    return tspc_devices(drive) if latch == "tspc" else static_devices(drive)


def draw_cell(name, latch, drive, layout=None):
    """Lay out one cell; return the drawn cell and its netlist."""
    layout = layout or draw.new_layout()
    parts = logic.normalise(devices(latch, drive), WIDEST)
    drawn = logic.draw_cell(layout, name, parts, PORTS, WIDEST)
    return drawn, logic.netlist(name, PORTS, parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhilo.div23", description="Draw a divide-by-2/3 cell.")
    parser.add_argument("name", choices=sorted(SIZES))
    parser.add_argument("gds")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    latch, drive = SIZES[args.name]
    try:
        drawn, text = draw_cell(args.name, latch, drive)
    except logic.LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
    drawn.layout.write(args.gds)
    Path(args.netlist).write_text(text)
    bbox = drawn.cell.dbbox()
    count = sum(1 for row in drawn.rows.values() for item in row if item.kind == "g")
    print(f"[{args.name}] {latch} latches at drive {drive:g}: {count} device fingers, {len(drawn.tracks)} tracks, "
          f"{bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.1f} um2, "
          f"wrote {args.gds} and {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
