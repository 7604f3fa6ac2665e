"""Divide-by-2/3 cell"""

import argparse
import sys

from . import draw, logic
from .logic import NFET, PFET, Device

PORTS = ["CKI", "CKO", "MI", "MO", "P", "VDD", "VSS"]
LATCHES = ("tspc", "static", "jam")

# the three signed-off sizes, by the place in the divider's chain that each serves
SIZES = {
    "div23_l": ("tspc", 1.0),
    "div23_m": ("static", 2.0),
    "div23_s": ("jam", 0.75),
}

# widest finger of each row, um
WIDEST = {"p": 3.0, "n": 1.0}

# clocked feedback of a static latch, W in um
FEEDBACK = 0.42

# jam cells: widest finger, so that every device is one finger, and widths at drive 1 in um
JAM_WIDEST = {"p": 4.0, "n": 1.5}
JAM_WIDTHS = {"pass_n": 1.0, "pass_p": 3.0, "inv_n": 1.0, "inv_p": 3.0, "out_n": 1.5, "out_p": 4.0,
              "clock_n": 1.5, "clock_p": 4.0, "logic_n": 1.5, "logic_p": 4.0}

# weak unclocked feedback of a jam latch, (W, L) in um. A long nfet lets the pfet pass gates write a one
# at ss_cold and sf_cold, and its gate area loads the latch's output, so L is no longer than that needs.
JAM_N = (0.42, 2.0)
JAM_P = (0.42, 0.5)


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
    """True single-phase cell with the logic in the nfet evaluation stages.

    No node has a keeper. Every dynamic node is rewritten each clock period, which is short enough at the
    cell's lowest clock of 330 MHz, and a keeper would fight each transition at the top clock."""
    devices, n, p = collector()

    # latch q while CKI is low: xq = q, from qb
    p("XQA", "xq", "CKI", "xqa", size(3.0, drive))
    p("XQB", "xqa", "qb", "VDD", size(3.0, drive))
    n("XQN", "xq", "qb", "VSS", size(0.75, drive))

    # q flop: y1 falls on q or on m and P, qb = not y1 after the rising edge
    p("Y1P", "y1", "CKI", "VDD", size(2.0, drive))
    n("Y1B", "y1", "xq", "f1", size(1.0, drive))
    n("Y1M", "y1", "ml", "y1m", size(1.0, drive))
    n("Y1Q", "y1m", "P", "f1", size(1.0, drive))
    n("Y1C", "f1", "CKI", "VSS", size(1.0, drive))
    p("Q3P", "qb", "y1", "VDD", size(3.0, drive))
    n("Q3A", "qb", "y1", "q3", size(1.0, drive))
    n("Q3B", "q3", "CKI", "VSS", size(1.0, drive))

    # drive CKO from qb, so the load stays off the q loop
    n("OBN", "CKO", "qb", "VSS", size(0.75, drive))
    p("OBP", "CKO", "qb", "VDD", size(2.0, drive))

    # modulus flop: y2 falls on q and MI, MO = not y2 after the rising edge
    p("Y2P", "y2", "CKI", "VDD", size(2.0, drive))
    n("Y2B", "y2", "xq", "y2a", size(1.0, drive))
    n("Y2M", "y2a", "MI", "f2", size(1.0, drive))
    n("Y2C", "f2", "CKI", "VSS", size(1.0, drive))
    p("M3P", "MO", "y2", "VDD", size(2.0, drive))
    n("M3A", "MO", "y2", "m3", size(1.0, drive))
    n("M3B", "m3", "CKI", "VSS", size(1.0, drive))

    # MO falls just after the edge that y1 evaluates on, so the y1 branch takes m from a latch of
    # not m and an inverter, and ml can then only rise while CKI is high
    p("XMA", "xmb", "CKI", "xma", size(1.5, drive))
    p("XMB", "xma", "MO", "VDD", size(1.5, drive))
    n("XMN", "xmb", "MO", "VSS", size(0.5, drive))
    n("MLN", "ml", "xmb", "VSS", size(0.5, drive))
    p("MLP", "ml", "xmb", "VDD", size(1.0, drive))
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


def jam_devices(drive):
    """Jam-latch cell: two master-slave flops of transmission-gate latches clocked by CKI and one inverter.
    A weak unclocked inverter holds each latch node, and the pass gate overpowers it on a write."""
    width = {key: value * drive for key, value in JAM_WIDTHS.items()}
    devices, add_n, add_p = collector()

    # clip every device to one finger
    def n(name, d, g, s, w, l=0.15):
        add_n(name, d, g, s, max(0.42, round(min(w, JAM_WIDEST["n"]), 2)) if l == 0.15 else w, l)

    def p(name, d, g, s, w, l=0.35):
        add_p(name, d, g, s, max(0.42, round(min(w, JAM_WIDEST["p"]), 2)) if l == 0.35 else w, l)

    def inverter(name, out, gate, kind):
        n(name + "N", out, gate, "VSS", width[kind + "_n"])
        p(name + "P", out, gate, "VDD", width[kind + "_p"])

    def latch(name, data, node, out, open_n, open_p, kind="inv"):
        n(name + "TN", node, open_n, data, width["pass_n"])
        p(name + "TP", node, open_p, data, width["pass_p"])
        inverter(name + "I", out, node, kind)
        n(name + "KN", node, out, "VSS", *JAM_N)
        p(name + "KP", node, out, "VDD", *JAM_P)

    # one clock inverter, so CKI itself closes the masters and opens the slaves
    inverter("CK", "ckb", "CKI", "clock")

    # q flop: dq = not (q or (m and P))
    p("AQPA", "qa", "CKO", "VDD", width["logic_p"])
    p("AQPB", "dq", "MO", "qa", width["logic_p"])
    p("AQPC", "dq", "P", "qa", width["logic_p"])
    n("AQNA", "dq", "CKO", "VSS", width["logic_n"] / 2)
    n("AQNB", "dq", "MO", "qn", width["logic_n"])
    n("AQNC", "qn", "P", "VSS", width["logic_n"])
    latch("MQ", "dq", "x", "xb", "ckb", "CKI")
    latch("SQ", "xb", "y", "CKO", "CKI", "ckb", "out")

    # modulus flop: dm = not (q and MI), and the slave holds m on MO
    n("NMA", "dm", "CKO", "mn", width["logic_n"])
    n("NMB", "mn", "MI", "VSS", width["logic_n"])
    p("NMPA", "dm", "CKO", "VDD", width["logic_p"] / 2)
    p("NMPB", "dm", "MI", "VDD", width["logic_p"] / 2)
    latch("MM", "dm", "u", "ub", "ckb", "CKI")
    latch("SM", "ub", "MO", "mb", "CKI", "ckb")
    return devices


def devices(latch, drive):
    if latch not in LATCHES:
        raise logic.LogicError(f"no latch style {latch!r}")
    if drive <= 0:
        raise logic.LogicError(f"drive {drive!r} is not positive")
    styles = {"tspc": tspc_devices, "static": static_devices, "jam": jam_devices}
    return styles[latch](drive)


def widest_of(latch):
    return JAM_WIDEST if latch == "jam" else WIDEST


def draw_cell(name, latch, drive, layout=None):
    """Lay out one cell; return the drawn cell and its netlist."""
    layout = layout or draw.new_layout()
    widest = widest_of(latch)
    parts = logic.normalise(devices(latch, drive), widest)
    drawn = logic.draw_cell(layout, name, parts, PORTS, widest)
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
    print(f"[{args.name}] {latch} latches at drive {drive:g}: {logic.write(drawn, text, args.gds, args.netlist)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
