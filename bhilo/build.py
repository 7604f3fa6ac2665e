"""Block build from a netlist"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from . import draw, magic, netlist
from . import mirror as mirrorlib
from . import ring as ringlib
from .block import lay_out
from .footprint import BlockError, macro, measure
from .placement import Macro, product_core, product_hints, product_mirrors, read_hints, read_mirrors


def drawing_of(device):
    # the netlist's W is the total over the fingers, the generator's w is one finger
    if device.kind == "r":
        return magic.Drawing(device.model, device.w, device.l, 1)
    finger = round(device.w / device.nf, 3)
    if abs(finger * device.nf - device.w) > 1e-6:
        raise netlist.NetlistError(f"{device.name}: W={device.w:g} does not split into {device.nf} fingers on a 1 nm grid")
    return magic.Drawing(device.model, finger, device.l, device.nf)


def build(cell, netlist_path, out_gds, build_dir="build", kit="sky130A", rings=True, hints=None, macros=(),
          core=None, mirrors=None, log=print):
    """Build one block from its netlist and write its GDS; return a summary.

    Without hints a product cell takes its row order, its ring core and its
    current mirrors from bhilo/cells/CELL.py where that exists.
    """
    start = time.time()
    log(f"[{cell}] reading {netlist_path}")
    circuit = netlist.read(netlist_path, cell)
    log(f"[{cell}] {len(circuit.devices)} devices, ports {' '.join(circuit.ports)}")

    # a ring core, where the cell has one, takes its devices out of the rows
    if core is None and hints is None:
        core = product_core(cell)
    plan = None
    if core is not None:
        plan = ringlib.plan(circuit, core)
        log(f"[{cell}] ring core of {len(plan.devices)} devices in {len(plan.groups)} groups")
        circuit = dataclasses.replace(circuit, devices={name: device for name, device in circuit.devices.items()
                                                        if name not in plan.devices})

    # current mirrors take their devices out of the rows too
    if mirrors is None:
        mirrors = product_mirrors(cell) if hints is None else []
    mirror_specs = []
    for entry in mirrors:
        spec = mirrorlib.from_netlist(circuit, entry)
        taken = {branch.name for branch in spec.branches}
        log(f"[{cell}] mirror {entry['name']}: {spec.kind}fet, units "
            f"{' '.join(f'{branch.name}:{branch.units}' for branch in spec.branches)}, {spec.order}")
        mirror_specs.append((entry["name"], spec))
        circuit = dataclasses.replace(circuit, devices={name: device for name, device in circuit.devices.items()
                                                        if name not in taken})

    # draw each distinct device once
    folder = Path(build_dir) / cell
    folder.mkdir(parents=True, exist_ok=True)
    drawings = {name: drawing_of(device) for name, device in circuit.devices.items()}
    wanted = list(drawings.values()) + (plan.drawings if plan else []) + [spec.drawing for _, spec in mirror_specs]
    log(f"[{cell}] drawing {len(set(wanted))} distinct devices with magic")
    files = magic.draw(wanted, folder / "devices", kit=kit)

    # read them into one layout
    layout = draw.new_layout()
    for path in files.values():
        layout.read(str(path))
    footprints = {}
    for name, drawing in drawings.items():
        device_cell = layout.cell(drawing.cell)
        if device_cell is None:
            raise BlockError(f"{files[drawing]} holds no cell {drawing.cell}")
        footprints[name] = measure(device_cell, None if circuit.devices[name].kind == "r" else drawing.nf)
        drawn = footprints[name].width if footprints[name].kind == "res" else footprints[name].height
        if drawn != draw.nm(drawing.w):
            raise BlockError(f"{name}: magic drew a finger {drawn} nm wide, not {drawing.w:g} um")
    if layout.cell(cell) is not None:
        raise BlockError(f"block name {cell} clashes with a device cell")

    # copy each macro into the block's layout
    copied = []
    for part in macros:
        if layout.cell(part.footprint.cell.name) is not None:
            raise BlockError(f"macro cell {part.footprint.cell.name} clashes with a device cell")
        cell_copy = layout.create_cell(part.footprint.cell.name)
        cell_copy.copy_tree(part.footprint.cell)
        copied.append(dataclasses.replace(part, footprint=dataclasses.replace(part.footprint, cell=cell_copy)))
    if plan is not None:
        cells = {drawing: layout.cell(drawing.cell) for drawing in plan.drawings}
        footprint = ringlib.build_core(layout, f"{cell}_core", plan, cells)
        nets = {pin.terminal: pin.terminal for pin in footprint.pins}
        copied.append(Macro(core["name"], "n", nets, footprint))
    for name, spec in mirror_specs:
        mirror_cell, pins, rails = mirrorlib.draw_cell(layout, f"{cell}_{name}", spec, layout.cell(spec.drawing.cell))
        copied.append(Macro(name, spec.kind, {net: net for net in pins}, macro(mirror_cell, pins, rails)))
    top = layout.create_cell(cell)

    # place, route and label
    log(f"[{cell}] placing and routing")
    if hints is None:
        hints = product_hints(cell)
    laid = lay_out(top, circuit, footprints, hints=hints, rings=rings, macros=copied)

    # write and report
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    bbox = top.dbbox()
    drawn = list(footprints.values()) + [part.footprint for part in copied]
    device_area = sum(fp.extent.width() * fp.extent.height() for fp in drawn) * 1e-6
    summary = {
        "cell": cell,
        "gds": str(out_gds),
        "width_um": bbox.width(),
        "height_um": bbox.height(),
        "area_um2": bbox.width() * bbox.height(),
        "device_area_um2": device_area,
        "rows": [f"{row.kind}:{' '.join(part.name for part, _, _ in row.placed)}" for row in laid.placement.rows],
        "rings": laid.outer is not None,
        "layout": laid,
        "seconds": time.time() - start,
    }
    for row in summary["rows"]:
        log(f"[{cell}] row {row}")
    log(f"[{cell}] bounding box {bbox.width():.2f} x {bbox.height():.2f} um = {summary['area_um2']:.1f} um2, "
        f"summed device area {device_area:.1f} um2 ({summary['area_um2'] / device_area:.1f} x)")
    log(f"[{cell}] wrote {out_gds} in {summary['seconds']:.1f} s")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhilo.build", description="Build a block's layout from its netlist.")
    parser.add_argument("cell")
    parser.add_argument("netlist")
    parser.add_argument("out_gds")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--hints", help="row hint file, a Python module with ROWS and any MIRRORS "
                        "(default: bhilo/cells/CELL.py)")
    parser.add_argument("--no-rings", action="store_true", help="leave out the deep n-well and tap rings")
    args = parser.parse_args(argv)
    try:
        hints = read_hints(args.hints) if args.hints else None
        mirrors = read_mirrors(args.hints) if args.hints else None
        build(args.cell, args.netlist, args.out_gds, args.build_dir, args.kit, rings=not args.no_rings, hints=hints,
              mirrors=mirrors)
    except (netlist.NetlistError, magic.MagicError, BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
