"""Divide-by-2/3 cell study"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "runs/vco_study"))
sys.path.insert(0, str(ROOT))

from study import CORNERS, models, spiceinit  # noqa: E402

from bhilo import divmeasure  # noqa: E402
from bhilo.vcomeasure import read_record  # noqa: E402

WORK = ROOT / "build/div_study"

# the drawn VCO's f(VDD) in MHz after extraction (the VCO document, section Results)
VCO_TOP = {"tt": 1314, "ss_cold": 1016, "ss_hot": 966, "ff_cold": 1526, "ff_hot": 1362, "sf_cold": 1063,
           "sf_hot": 1363, "fs_cold": 1457, "fs_hot": 1024}

# copy of the VCO's CLK buffer, then the cell, then one inverter on its output
BENCH = """Vdd VDD 0 {vdd}
Vp P 0 {p}
Vsrc SRC 0 pulse(0 {vdd} 0.2n 50p 50p {half} {period})
XB1 CC SRC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.75 nf=1
XB2 CC SRC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XB3 CK CC 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2
XB4 CK CC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2
XDUT CK OUT VDD MO P VDD 0 {cell}
XL1 LD OUT 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XL2 LD OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop}
let clk = v(ck)
let out = v(out)
let vdd = v(vdd)
wrdata record clk out vdd
.endc
"""


def run(cell, netlist, corner_name, frequency, modulus):
    """Divide at one corner and clock frequency; return the counts of input cycles in each output period."""
    corner = CORNERS[corner_name]
    vdd = corner["vdd"]
    period = 1 / frequency
    lines = [f"divide-by-2/3 study, {cell} at {corner_name}"] + models(os.environ["PDK_ROOT"], corner)
    lines += [".options klu", f".temp {corner['temp']}", f".include {netlist}"]
    lines += BENCH.format(vdd=vdd, p=vdd * (modulus - 2), half=period / 2 - 50e-12, period=period, cell=cell,
                          step=min(5e-12, period / 200), stop=(7.5 * modulus + 1) * period).splitlines()
    WORK.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=WORK))
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"study: ngspice failed in {folder}")
    time, clk, out, supply = read_record(folder / "record", divmeasure.HEADER)
    counts, reason = divmeasure.count_periods(time, clk, out, supply, modulus)
    return counts, reason


def cases(study):
    schematic = {name: ROOT / f"build/div23/{name}.spice" for name in ("div23_s", "div23_m", "div23_l")}
    extracted = {name: ROOT / f"build/extracted/{name}.spice" for name in ("div23_s", "div23_m", "div23_l")}
    if study == "speed":
        for corner, top in VCO_TOP.items():
            for factor in (1.2, 1.35):
                yield "div23_l", schematic["div23_l"], corner, factor * top * 1e6
        for corner in ("ss_cold", "ss_hot", "fs_hot"):
            for name in ("div23_m", "div23_s"):
                yield name, schematic[name], corner, 1.1e9
    elif study == "floor":
        for corner in ("fs_hot", "ff_hot", "sf_hot"):
            for frequency in (40e6, 60e6, 90e6, 120e6, 160e6, 330e6):
                yield "div23_l", schematic["div23_l"], corner, frequency
            for frequency in (10e6, 41.25e6):
                yield "div23_s", schematic["div23_s"], corner, frequency
    elif study == "extracted":
        for name, netlist in extracted.items():
            if not netlist.is_file():
                raise SystemExit(f"study: {netlist} is missing; run signoff extract signoff/primitives.toml first")
            for frequency in (0.5e9, 0.7e9, 0.9e9, 1.1e9):
                yield name, netlist, "ss_cold", frequency
    else:
        raise SystemExit(f"study: no study {study}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Divide-by-2/3 cell study")
    parser.add_argument("studies", nargs="+", choices=["speed", "floor", "extracted"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    for study in args.studies:
        print(f"# {study}: cell, corner, clock in MHz, then the input cycles in each output period at N = 2 and 3")
        jobs = list(cases(study))
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: [run(*job, modulus) for modulus in (2, 3)], jobs))
        for (name, _, corner, frequency), outcome in zip(jobs, results):
            shown = []
            for modulus, (counts, reason) in zip((2, 3), outcome):
                fine = counts and reason is None and all(count == modulus for count in counts)
                shown.append(("divides" if fine else "misses") + f" {' '.join(map(str, counts or [])) or '-'}")
            print(f"{name:8} {corner:8} {frequency / 1e6:7.1f}  /2 {shown[0]:28}  /3 {shown[1]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
