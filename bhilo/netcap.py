"""Wiring capacitance of each net"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumakgt])?(?:f|farad)?$", re.IGNORECASE)

# Magic's resistance extraction splits a net into pieces: signoff names them
# NET__PIECE, Magic itself NET.tN and NET.nN
SIGNOFF_PIECE = re.compile(r"^(.+?)__.+$")
MAGIC_PIECE = re.compile(r"^(.+)\.[tn]\d+$")

COUNTING = ("coupling between two nets is counted in full for each of them, "
            "capacitance between pieces of one net is left out")


class NetcapError(Exception):
    pass


def farads(text, where):
    """Read a SPICE capacitance value (1.5f, 3.2e-16, c=2f)."""
    value = text.split("=", 1)[1] if text.lower().startswith("c=") else text
    match = VALUE.match(value.strip("'{}"))
    if not match:
        raise NetcapError(f"{where}: can't read the capacitance {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def net_of(node):
    """Net of an extracted node, with the pieces of an RC-extracted net folded into it."""
    for pattern in (SIGNOFF_PIECE, MAGIC_PIECE):
        match = pattern.match(node)
        if match:
            return match.group(1)
    return node


def lines_of(text, path):
    # join continuations and drop comments
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetcapError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((number, stripped))
    return joined


def read(path, twice=()):
    """Sum each net's capacitance to every other net; return {net: farads}.

    Coupling between the two nets of a pair in twice counts twice for each,
    as for antiphase nodes, which switch in opposite directions.
    """
    twice = {frozenset(pair) for pair in twice}
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")

    totals = {}
    capacitors = 0
    subcircuits = 0
    for number, line in lines_of(text, path):
        where = f"{path}:{number}"
        head = line.split()[0].lower()
        if head == ".subckt":
            subcircuits += 1
            continue
        if not head.startswith("c"):
            continue

        # read one capacitor
        fields = line.split()
        if len(fields) < 4:
            raise NetcapError(f"{where}: capacitor line has {len(fields)} fields, not 4: {line!r}")
        value = farads(fields[3], where)
        if value < 0:
            raise NetcapError(f"{where}: negative capacitance {fields[3]}")
        capacitors += 1

        # fold pieces into their nets
        first, second = net_of(fields[1]), net_of(fields[2])
        totals.setdefault(first, 0.0)
        totals.setdefault(second, 0.0)
        if first == second:
            continue
        if frozenset((first, second)) in twice:
            value *= 2
        totals[first] += value
        totals[second] += value

    if subcircuits == 0:
        raise NetcapError(f"{path} holds no .subckt, so it is no extracted netlist")
    if capacitors == 0:
        raise NetcapError(f"{path} holds no capacitors")
    return totals


def ranked(totals, nets=None):
    """Nets largest first, or the nets asked for in that order."""
    if nets:
        missing = [net for net in nets if net not in totals]
        if missing:
            raise NetcapError(f"no capacitance to nets {' '.join(missing)} in the netlist")
        chosen = {net: totals[net] for net in nets}
    else:
        chosen = totals
    return sorted(chosen.items(), key=lambda item: (-item[1], item[0]))


def pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
        raise argparse.ArgumentTypeError(f"{text!r} is not two nets joined by a colon")
    return tuple(nets)


def report(path, nets=None, twice=()):
    rows = ranked(read(path, twice), nets)
    lines = [f"# wiring capacitance of {path}", f"# {COUNTING}"]
    if twice:
        lines.append("# coupling counted twice between " + ", ".join(f"{a} and {b}" for a, b in twice))
    lines.append(f"{'net':<16} {'fF':>9}")
    lines += [f"{net:<16} {value * 1e15:9.3f}" for net, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhilo.netcap",
                                     description="Print each net's total wiring capacitance in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--twice", type=pair, action="append", default=[], metavar="A:B",
                        help="count the coupling between nets A and B twice (antiphase nodes)")
    args = parser.parse_args(argv)
    try:
        print(report(args.netlist, args.nets, args.twice))
    except NetcapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
