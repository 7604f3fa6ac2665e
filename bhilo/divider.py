"""Four-cell divider"""

import argparse
import sys

from . import div23, draw, logic
from .logic import Device

PORTS = ["CLK", "P0", "P1", "P2", "P3", "FB", "VDD", "VSS"]

# cell at each place of the chain, from the clock input
CHAIN = ["div23_l", "div23_m", "div23_s", "div23_s"]

# input and output buffer inverters, (nfet W, pfet W) in um
INPUT = [(0.84, 2.0), (2.0, 4.0)]
OUTPUT = [(0.5, 1.0), (1.0, 2.0)]


def place_nets(place):
    """Chain net of each port of the cell at the given place."""
    last = place == len(CHAIN) - 1
    return {
        "CKI": f"ck{place}",
        "CKO": f"ck{place + 1}",
        "MI": "tie" if last else f"mo{place + 1}",
        "MO": f"mo{place}",
        "P": f"P{place}",
        "VDD": "VDD",
        "VSS": "VSS",
    }


def renamed(devices, prefix, nets):
    """The devices with their names prefixed and their nets mapped; inner nets get the prefix too."""
    def net(name):
        return nets.get(name, f"{prefix.lower()}_{name}")
    return [Device(prefix + device.name, device.model, net(device.d), net(device.g), net(device.s), device.w, device.l)
            for device in devices]


def buffer(prefix, source, out, sizes):
    """Inverters in series from source to out, each of the given (nfet W, pfet W)."""
    devices = []
    for index, (wn, wp) in enumerate(sizes):
        drain = out if index == len(sizes) - 1 else f"{prefix.lower()}{index}"
        devices += [Device(f"{prefix}{index}N", logic.NFET, drain, source, "VSS", wn, 0.15),
                    Device(f"{prefix}{index}P", logic.PFET, drain, source, "VDD", wp, 0.35)]
        source = drain
    return devices


def groups():
    """Device groups in the order they are drawn, each with its widest fingers: the input
    buffer, the four cells, and the tie-high with the output buffer."""
    # The first cell's clock load is too heavy for the VCO's CLK buffer at its top
    # frequency, so the divider takes CLK through a buffer of its own.
    result = [(logic.normalise(buffer("I", "CLK", "ck0", INPUT), div23.WIDEST), div23.WIDEST)]
    for place, name in enumerate(CHAIN):
        latch, drive = div23.SIZES[name]
        parts = logic.normalise(div23.devices(latch, drive), div23.widest_of(latch))
        result.append((renamed(parts, f"C{place}", place_nets(place)), div23.widest_of(latch)))

    # tie-high for the last cell's MI, so that no gate sits on a supply track
    tie = [Device("TIEN", logic.NFET, "tiel", "tiel", "VSS", 0.42, 0.15),
           Device("TIEP", logic.PFET, "tie", "tiel", "VDD", 0.42, 0.35)]

    output = buffer("B", f"ck{len(CHAIN)}", "FB", OUTPUT)
    result.append((logic.normalise(tie + output, div23.WIDEST), div23.WIDEST))
    return result


def chain_rows(parts):
    """Rows of each group placed on its own, then set side by side with a diffusion break between groups."""
    rows = {"p": [], "n": []}
    right = None
    for devices, widest in parts:
        group = logic.arrange(devices, widest)
        items = [item for row in group.values() for item in row]
        left = min(item.x for item in items)
        shift = 0 if right is None else right + logic.BREAK - left
        for row, row_items in group.items():
            for item in row_items:
                item.x = draw.snap(item.x + shift)
            rows[row] += row_items
        right = max(item.x for item in items)
    return rows


def draw_divider(name="pll_div", layout=None):
    """Lay out the divider; return the drawn cell and its netlist."""
    layout = layout or draw.new_layout()
    parts = groups()
    devices = [device for group, _ in parts for device in group]
    drawn = logic.draw_cell(layout, name, devices, PORTS, div23.WIDEST, rows=chain_rows(parts))
    return drawn, logic.netlist(name, PORTS, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhilo.divider", description="Draw the four-cell divider.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        drawn, text = draw_divider()
    except logic.LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"[pll_div] {' '.join(CHAIN)}: {logic.write(drawn, text, args.gds, args.netlist)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
