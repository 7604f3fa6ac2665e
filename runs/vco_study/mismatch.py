"""VCO floor and frequency over mismatch samples"""

import argparse
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bhilo.vcomeasure import clock_frequency, read_record  # noqa: E402
from study import CORNERS, models, spiceinit  # noqa: E402

NETLIST = ROOT / "build/xschem/pll_vco.spice"
WORK = ROOT / "build/vco_mismatch"
SEED = 1


def deck(corner, netlist, vctrl, seed):
    """The schematic VCO at one corner with the kit's mismatch models, drawn with one seed."""
    lines = [f"VCO over mismatch, {corner['name']}, seed {seed}"]
    lines += [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in models(os.environ["PDK_ROOT"], corner)]
    lines += [".options klu", f".option seed={seed}", f".temp {corner['temp']}", f".include {netlist}",
              f"Vdd VDD 0 {corner['vdd']}", "Ibias VDD IBIAS 20u", f"Vctrl VCTRL 0 {vctrl}",
              "XDUT VDD 0 IBIAS VCTRL CLK pll_vco", "Cload CLK 0 15f", ".control", "set wr_singlescale",
              "set wr_vecnames", "op", "let foot = @m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]", "echo foot $&foot",
              "destroy all", "tran 20p 40n", "wrdata clk v(clk) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    folder, text = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    feet = [float(line.split()[1]) * 1e6 for line in (folder / "run.log").read_text().splitlines()
            if line.startswith("foot ")]
    if status != 0 or len(feet) != 1 or not (folder / "clk").is_file():
        raise SystemExit(f"mismatch: ngspice failed, see {folder / 'run.log'}")
    time, clk, supply = read_record(folder / "clk", ["time", "v(clk)", "v(vdd)"])
    return feet[0], clock_frequency(time, clk, supply)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python runs/vco_study/mismatch.py")
    parser.add_argument("--corner", default="sf_hot")
    parser.add_argument("--vctrl", default="0.2")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist holding subcircuit pll_vco")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    if args.corner not in CORNERS:
        raise SystemExit(f"mismatch: no corner {args.corner}")
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"mismatch: no netlist at {netlist}")
    folder = WORK / f"{args.corner}-{args.vctrl}-{netlist.stem}"
    folder.mkdir(parents=True, exist_ok=True)

    # one ngspice run for each sample, seeded by its number
    jobs = [(folder / f"seed{SEED + sample}", deck(CORNERS[args.corner], netlist, args.vctrl, SEED + sample))
            for sample in range(args.samples)]
    print(f"mismatch: {args.samples} samples of {args.netlist} at {args.corner}, VCTRL = {args.vctrl} V, "
          f"seeds {SEED} to {SEED + args.samples - 1}")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))
    feet = [foot for foot, _ in results]
    frequencies = [frequency for _, frequency in results]
    stopped = sum(frequency is None for frequency in frequencies)
    running = [frequency for frequency in frequencies if frequency is not None]
    for name, values, unit in (("foot diode current", feet, "uA"), ("CLK frequency", running, "MHz")):
        print(f"{name}: mean {statistics.mean(values):.2f} {unit}, standard deviation {statistics.pstdev(values):.2f}, "
              f"least {min(values):.2f}, most {max(values):.2f}")
    print(f"samples without a full CLK swing: {stopped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
