"""Row placement of a block"""

import importlib.util
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .footprint import BlockError

# row frame: device diffusion starts at y = 0, gates at the top, rail below
DIFF_GAP = 400
TAP_TOP = -350
TAP_BOTTOM = -760
IMPLANT_MARGIN = 125
RAIL_TOP = -200
RAIL_BOTTOM = -900
NWELL_MARGIN = 180
STRIP_OVERHANG = 200

# rows longer than about this are cut into stacked pairs
PAIR_HEIGHT = 10000

ROW_KIND = {"n": "n", "r": "n", "p": "p"}

CELLS = Path(__file__).resolve().parent / "cells"


@dataclass
class Macro:
    """A drawn macro placed as one wide device of a row of its kind (n or p)."""
    name: str
    kind: str
    nets: dict
    footprint: object


@dataclass
class Row:
    kind: str
    rail: str
    mirror: bool
    placed: list = field(default_factory=list)  # (part, footprint, x)

    @property
    def width(self):
        return max(x + fp.width for _, fp, x in self.placed)


@dataclass
class Placement:
    ground: str
    power: str
    rows: list
    pairs: dict  # lower device name to upper device name


def supplies(circuit):
    """Ground and supply nets from the nfet and pfet bodies."""
    bodies = {"n": set(), "p": set()}
    for device in circuit.devices.values():
        if device.kind in bodies:
            bodies[device.kind].add(device.nets["b"])
    for kind, nets in bodies.items():
        if len(nets) > 1:
            raise BlockError(f"{kind}fet bodies are on several nets: {sorted(nets)}")
    ground = next(iter(bodies["n"]), None)
    power = next(iter(bodies["p"]), None)
    if ground is None or power is None:
        raise BlockError("the block needs both nfets and pfets to find its supplies")
    if ground == power:
        raise BlockError(f"nfet and pfet bodies share the net {ground}")
    for device in circuit.devices.values():
        if device.kind == "r" and device.nets["b"] != ground:
            raise BlockError(f"{device.name}: a resistor body must be on {ground}, the nfet body")
    return ground, power


def read_hints(path):
    """Row order from a hint file, a Python module whose ROWS lists each row bottom to top."""
    module = read_module(path)
    rows = getattr(module, "ROWS", None)
    if rows is None:
        raise BlockError(f"{path} has no ROWS")
    return rows


def read_module(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no row hint at {path}")
    spec = importlib.util.spec_from_file_location(f"hint_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def product_hints(cell):
    """Row order of a product cell from bhilo/cells/CELL.py, or None where it has none."""
    path = CELLS / f"{cell}.py"
    return read_hints(path) if path.is_file() else None


def product_mirrors(cell):
    """Current mirrors of a product cell from MIRRORS in bhilo/cells/CELL.py, or an empty list."""
    path = CELLS / f"{cell}.py"
    return list(getattr(read_module(path), "MIRRORS", [])) if path.is_file() else []


def read_mirrors(path):
    """Current mirrors from a hint file's MIRRORS, or an empty list."""
    return list(getattr(read_module(path), "MIRRORS", []))


def product_core(cell):
    """Ring core of a product cell from CORE in bhilo/cells/CELL.py, or None where it has none."""
    path = CELLS / f"{cell}.py"
    return getattr(read_module(path), "CORE", None) if path.is_file() else None


class Placer:
    def __init__(self, parts, ground, power, hints):
        self.parts = parts
        self.ground = ground
        self.power = power
        self.hints = hints
        self.rows = []
        self.pairs = {}

    def row(self, kind, names):
        rail = self.ground if kind == "n" else self.power
        row = Row(kind, rail, mirror=(kind == "p"))
        row.placed = [(self.parts[name][0], self.parts[name][1], 0) for name in names]
        return row

    # row assignment
    def assign_rows(self):
        """Rows from the hint, bottom to top, or one row of each kind to be split later."""
        kinds = {name: ROW_KIND[part.kind] for name, (part, _) in self.parts.items()}
        if self.hints is None:
            for kind in ("n", "p"):
                self.rows.append(self.row(kind, [name for name in self.parts if kinds[name] == kind]))
            return
        order = [list(row) for row in self.hints]
        named = [name for row in order for name in row]
        missing = sorted(set(self.parts) - set(named))
        unknown = sorted(set(named) - set(self.parts))
        if missing or unknown or len(named) != len(set(named)):
            raise BlockError(f"row hint does not list every device once: missing {missing}, unknown {unknown}")
        for names in order:
            row_kinds = {kinds[name] for name in names}
            if len(row_kinds) != 1:
                raise BlockError(f"row hint mixes device kinds: {names}")
            self.rows.append(self.row(row_kinds.pop(), names))

    def split_rows(self):
        """Cut the ordered nfet and pfet rows at the same places into stacked pairs.

        The pairs are stacked nfet row, pfet row, nfet row, ... so that devices
        placed one above the other stay in neighbouring rows.
        """
        nrow, prow = self.rows
        longest = max(nrow.width, prow.width)
        pairs = max(1, round((longest / PAIR_HEIGHT) ** 0.5))
        if pairs == 1:
            return
        chunks = {}
        for row in (nrow, prow):
            total = row.width
            pieces = [[] for _ in range(pairs)]
            for part, fp, x in row.placed:
                centre = x + fp.width / 2
                pieces[min(pairs - 1, int(centre * pairs / total))].append(part.name)
            chunks[row.kind] = pieces
        self.rows = []
        for index in range(pairs):
            for kind in ("n", "p"):
                if chunks[kind][index]:
                    self.rows.append(self.row(kind, chunks[kind][index]))
        self.layout_rows()

    # spacing and pairing
    def layout_rows(self):
        for row in self.rows:
            x = 0
            placed = []
            for index, (part, fp, _) in enumerate(row.placed):
                if index > 0:
                    x += fp.halo
                placed.append((part, fp, x))
                x += fp.width + DIFF_GAP + fp.halo
            row.placed = placed
        self.pairs = {}
        for lower, upper in zip(self.rows, self.rows[1:]):
            if lower.kind == "n" and upper.kind == "p" and not lower.mirror and upper.mirror:
                self.align(lower, upper)

    def partners(self, lower, upper):
        """Inverter pairs of two facing rows, kept in the order of both rows.

        The riser runs up the lower device's second column, so the upper device
        may have other finger counts as long as that column lies under its own
        second column and the two gate bars overlap.
        """
        supplies_ = (self.ground, self.power)

        def joins(lower_fp, upper_fp):
            x = lower_fp.riser
            if upper_fp.kind != "mos" or len(upper_fp.columns) < 2:
                return False
            drain = upper_fp.columns[1]
            if not drain.left <= x <= drain.right:
                return False
            return lower_fp.bar.left < upper_fp.bar.right and upper_fp.bar.left < lower_fp.bar.right

        wanted = {}
        for index, (part, fp, _) in enumerate(upper.placed):
            if fp.kind == "mos" and part.nets["g"] != part.nets["d"]:
                wanted.setdefault((part.nets["g"], part.nets["d"]), []).append(index)
        pairs = []
        last = -1
        for index, (part, fp, _) in enumerate(lower.placed):
            if fp.riser is None:
                continue
            gate, drain = part.nets["g"], part.nets["d"]
            if gate in supplies_ or drain in supplies_:
                continue
            choices = [other for other in wanted.get((gate, drain), [])
                       if other > last and joins(fp, upper.placed[other][1])]
            if choices:
                last = choices[0]
                wanted[(gate, drain)].remove(last)
                pairs.append((index, last))
        return pairs

    def align(self, lower, upper):
        """Place each inverter pair's nfet and pfet at the same x, pushing the rest of the rows right."""
        pairs = self.partners(lower, upper)
        if not pairs:
            return
        partner_of = dict(pairs)
        paired_upper = set(partner_of.values())
        rows = (lower, upper)
        cursor = [0, 0]
        index = [0, 0]
        placed = ([], [])

        def put(side, x):
            part, fp, _ = rows[side].placed[index[side]]
            if placed[side]:
                x += fp.halo
            placed[side].append((part, fp, x))
            cursor[side] = x + fp.width + DIFF_GAP + fp.halo
            index[side] += 1

        while index[0] < len(lower.placed) or index[1] < len(upper.placed):
            if index[0] < len(lower.placed) and index[0] not in partner_of:
                put(0, cursor[0])
            elif index[1] < len(upper.placed) and index[1] not in paired_upper:
                put(1, cursor[1])
            else:
                x = max(cursor)
                self.pairs[lower.placed[index[0]][0].name] = upper.placed[index[1]][0].name
                put(0, x)
                put(1, x)
        lower.placed, upper.placed = list(placed[0]), list(placed[1])

    # ordering
    def centres(self):
        where = {}
        for index, row in enumerate(self.rows):
            for part, fp, x in row.placed:
                where[part.name] = (x + fp.width / 2, index)
        return where

    def signal_nets(self):
        nets = {}
        for part, _ in self.parts.values():
            for terminal, net in part.nets.items():
                if terminal == "b" or net in (self.ground, self.power):
                    continue
                nets.setdefault(net, set()).add(part.name)
        return {net: names for net, names in nets.items() if len(names) > 1}

    def wirelength(self):
        where = self.centres()
        total = 0.0
        for net, names in self.signal_nets().items():
            xs = [where[name][0] for name in names]
            ys = [where[name][1] for name in names]
            total += (max(xs) - min(xs)) + 3000 * (max(ys) - min(ys))
        return total

    def order(self):
        """Sort each row by the mean position of its neighbours, keeping the best of a few passes."""
        self.layout_rows()
        if self.hints is not None:
            return
        nets = self.signal_nets()
        best = (self.wirelength(), [list(row.placed) for row in self.rows])
        for _ in range(12):
            where = self.centres()
            for row in self.rows:
                keyed = []
                for position, (part, fp, x) in enumerate(row.placed):
                    partners = [where[name][0] for net in set(part.nets.values()) if net in nets
                                for name in nets[net] if name != part.name]
                    centre = statistics.mean(partners) if partners else x + fp.width / 2
                    keyed.append((centre, position, (part, fp, x)))
                row.placed = [entry for _, _, entry in sorted(keyed)]
            self.layout_rows()
            length = self.wirelength()
            if length < best[0]:
                best = (length, [list(row.placed) for row in self.rows])
        for row, placed in zip(self.rows, best[1]):
            row.placed = placed
        self.layout_rows()
        self.split_rows()


def place(circuit, footprints, hints=None, macros=()):
    """Place the devices of a block, and any macros, in rows; return the placement.

    footprints holds each device's footprint by instance name. Without a hint
    the rows are ordered to keep nets short and cut into stacked pairs.
    """
    ground, power = supplies(circuit)
    parts = {name: (device, footprints[name]) for name, device in circuit.devices.items()}
    for part in macros:
        if part.name in parts:
            raise BlockError(f"macro {part.name} has the name of a device")
        if part.kind not in ("n", "p"):
            raise BlockError(f"macro {part.name} is of row kind {part.kind!r}, not n or p")
        parts[part.name] = (part, part.footprint)
    placer = Placer(parts, ground, power, hints)
    placer.assign_rows()
    placer.order()
    return Placement(ground, power, placer.rows, placer.pairs)
