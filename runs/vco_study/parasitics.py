"""Extracted VCO with parts of its parasitics taken out"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bhilo.netcap import net_of  # noqa: E402
from bhilo.vcomeasure import HEADER, clock_frequency, read_record  # noqa: E402
from study import CORNERS, RING_NODES, models, simulate, spiceinit  # noqa: E402

NETLIST = ROOT / "build/extracted/pll_vco.spice"
BENCH = ROOT / "bench/vco.spice"
WORK = ROOT / "build/vco_parasitics"

# what each variant does to the extracted netlist's wiring capacitors and resistors
VARIANTS = {
    "extracted": "as extracted",
    "no_ring_c": "no capacitor on a ring node",
    "ring_c_grounded": "each capacitor between two ring nodes split into one to ground on each",
    "no_c": "no wiring capacitor",
    "no_r": "every wiring resistor shorted",
    "no_r_no_c": "no wiring capacitor and every wiring resistor shorted",
    "no_r_ring": "the ring nodes' wiring resistors shorted",
    "no_r_supplies": "the wiring resistors of VDD, VSS and the foot node VN shorted",
    "no_r_vdd": "the wiring resistors of VDD shorted",
    "no_r_vss": "the wiring resistors of VSS shorted",
    "no_r_vn": "the wiring resistors of the foot node VN shorted",
}

SUPPLIES = ("VDD", "VSS", "VN")


def is_ring(node):
    return net_of(node) in RING_NODES


def edit(text, variant):
    """The extracted netlist with the variant's capacitors and resistors changed."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        kind = fields[0][0].upper() if fields else ""
        if kind == "C" and len(fields) >= 4:
            first, second = is_ring(fields[1]), is_ring(fields[2])
            if variant in ("no_c", "no_r_no_c") or (variant == "no_ring_c" and (first or second)):
                continue
            if variant == "ring_c_grounded" and first and second:
                lines += [f"{fields[0]}a {fields[1]} VSS {fields[3]}", f"{fields[0]}b {fields[2]} VSS {fields[3]}"]
                continue
        if kind == "R" and len(fields) >= 4:
            net = net_of(fields[1]).upper()
            if (variant in ("no_r", "no_r_no_c") or (variant == "no_r_ring" and is_ring(fields[1]))
                    or (variant == "no_r_supplies" and net in SUPPLIES)
                    or (variant.startswith("no_r_v") and net == variant[5:].upper())):
                line = f"{fields[0]} {fields[1]} {fields[2]} 1m"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(corner, netlist, vctrl):
    """The vco bench's circuit at one corner and one VCTRL, with the KLU solver as signoff runs it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("parasitics: PDK_ROOT is not set")
    body = BENCH.read_text().splitlines()
    control = next(index for index, line in enumerate(body) if line.startswith(".control"))
    header = [f"VCO with edited parasitics, {corner['name']}"] + models(pdk, corner)
    header += [".options klu", ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
               f".include {netlist}"]
    control_lines = [".control", "set wr_singlescale", "set wr_vecnames", f"alter vctrl dc = {vctrl}",
                     "tran 20p 40n", "wrdata clk v(clk) v(vctrl) v(vdd)", ".endc", ".end"]
    return "\n".join(header + body[1:control] + control_lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python runs/vco_study/parasitics.py")
    parser.add_argument("variants", nargs="*", help="variants to run, all by default")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist of pll_vco")
    parser.add_argument("--corner", action="append", help="corners to run, ss_hot by default")
    parser.add_argument("--vctrl", default="1.0")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    names = args.variants or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    wrong = [corner for corner in args.corner or [] if corner not in CORNERS]
    if unknown or wrong:
        raise SystemExit(f"parasitics: no variant {' '.join(unknown)} or corner {' '.join(wrong)}")
    source = Path(args.netlist)
    if not source.is_file():
        raise SystemExit(f"parasitics: no extracted netlist at {source}")
    text = source.read_text()
    if not re.search(r"^\.subckt pll_vco\b", text, re.MULTILINE):
        raise SystemExit(f"parasitics: {source} holds no subcircuit pll_vco")

    # write one folder for each corner and variant
    jobs = []
    for corner in args.corner or ["ss_hot"]:
        for name in names:
            folder = WORK / f"{corner}-{name}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "pll_vco.spice").write_text(edit(text, name))
            jobs.append((folder, deck(CORNERS[corner], folder / "pll_vco.spice", args.vctrl), spiceinit()))
    print(f"parasitics: {len(jobs)} runs of {source} at VCTRL = {args.vctrl} V, {args.jobs} at a time")

    # run and read each
    failed = False
    with ThreadPoolExecutor(args.jobs) as pool:
        for folder, status in pool.map(simulate, jobs):
            if status != 0 or not (folder / "clk").is_file():
                print(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
                failed = True
                continue
            time, clk, _, supply = read_record(folder / "clk", HEADER)
            frequency = clock_frequency(time, clk, supply)
            shown = "no value" if frequency is None else f"{frequency:.1f} MHz"
            corner, name = folder.name.split("-", 1)
            print(f"{corner} {name}: {VARIANTS[name]}: {shown}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
