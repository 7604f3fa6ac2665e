"""Charge pump study on the schematic or an extracted netlist"""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "runs/vco_study"))

from study import CORNERS, models, spiceinit  # noqa: E402

NETLIST = ROOT / "build/xschem/pll_cp.spice"
WORK = ROOT / "build/cp_study"
POINTS = [round(0.2 + 0.1 * index, 1) for index in range(9)]
DUT = "XDUT VDD 0 IBIAS UP DN LOCK VCTRL C2 pll_cp"


def simulate(netlist, corner, vdd, body, seed=None, folder=None):
    """Run one deck at a corner and return its output; a seed turns the kit's mismatch on."""
    lines = [f"pump study, {corner['name']}, {vdd} V"]
    for line in models(os.environ["PDK_ROOT"], corner):
        lines.append(line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") if seed is not None else line)
    lines += [".options klu", f".option seed={seed or 1}", f".temp {corner['temp']}", f".include {netlist}",
              f"Vdd VDD 0 {vdd}", "Ib VDD IBIAS 20u", DUT] + body + [".end"]
    WORK.mkdir(parents=True, exist_ok=True)
    folder = Path(folder or tempfile.mkdtemp(dir=WORK))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"study: ngspice failed in {folder}")
    return result.stdout


def values(output, tag, count):
    """The numbers that one echo line of the deck printed."""
    match = re.search(rf"^{tag} (.*)$", output, re.M)
    if not match or len(match.group(1).split()) != count:
        raise SystemExit(f"study: no line {tag} with {count} values")
    return [float(value) for value in match.group(1).split()]


def sweep(netlist, corner, vdd, seed=None):
    """UP alone and DN alone over VCTRL with LOCK high, in uA, the replica node, and at 0.6 V with both off
    the clamp reference in V and the supply current in uA less the 20 uA reference."""
    body = [f"Vup UP 0 0", "Vdn DN 0 0", f"Vlk LOCK 0 {vdd}", "Vc VCTRL 0 0.5", "Vc2 C2 0 0.5", ".control"]
    for tag, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
        body += [f"alter Vup dc={up}", f"alter Vdn dc={dn}", "dc Vc 0.2 1.0 0.1",
                 f"echo {tag} $&i(Vc)", f"echo {tag}x $&v(xdut.x)", "destroy all"]
    body += ["alter Vdn dc=0", "alter Vc dc=0.6", "op", "echo rest $&v(xdut.vref) $&i(Vdd)", ".endc"]
    output = simulate(netlist, corner, vdd, body, seed)
    up = [value * 1e6 for value in values(output, "up", len(POINTS))]
    down = [-value * 1e6 for value in values(output, "dn", len(POINTS))]
    reference, supply = values(output, "rest", 2)
    return up, down, values(output, "upx", len(POINTS)), (reference, -supply * 1e6 - 20)


def mismatch(up, down):
    return [100 * (a - b) / ((a + b) / 2) for a, b in zip(up, down)]


def leak(netlist, corner, vdd):
    """Net current into VCTRL and C2 in nA, UP and DN off, LOCK high then low."""
    body = ["Vup UP 0 0", "Vdn DN 0 0", "Vlk LOCK 0 0", "Vc VCTRL 0 0.5", "Vc2 C2 0 0.5", ".control"]
    for lock in (vdd, 0):
        for point in POINTS[1:8]:
            body += [f"alter Vlk dc={lock}", f"alter Vc dc={point}", f"alter Vc2 dc={point}", "op",
                     "echo leak $&i(Vc) $&i(Vc2)"]
    body += [".endc"]
    output = simulate(netlist, corner, vdd, body)
    pairs = re.findall(r"^leak (\S+) (\S+)$", output, re.M)
    if len(pairs) != 14:
        raise SystemExit("study: leakage points missing")
    return max(abs(float(a) + float(b)) for a, b in pairs) * 1e9


def acquisition(netlist, corner, vdd):
    """UP current into VCTRL plus C2 with LOCK low at 0.05 and 0.85 V, in uA."""
    body = [f"Vup UP 0 {vdd}", "Vdn DN 0 0", "Vlk LOCK 0 0", "Vc VCTRL 0 0.05", "Vc2 C2 0 0.05", ".control"]
    for point in (0.05, 0.85):
        body += [f"alter Vc dc={point}", f"alter Vc2 dc={point}", "op", "echo acq $&i(Vc) $&i(Vc2)"]
    body += [".endc"]
    pairs = re.findall(r"^acq (\S+) (\S+)$", simulate(netlist, corner, vdd, body), re.M)
    if len(pairs) != 2:
        raise SystemExit("study: acquisition points missing")
    return [(float(a) + float(b)) * 1e6 for a, b in pairs]


def step(netlist, corner, vdd):
    """Replica node against VCTRL after steps of 50 mV and 300 mV with UP on, in mV."""
    body = [f"Vup UP 0 {vdd}", "Vdn DN 0 0", f"Vlk LOCK 0 {vdd}",
            "Vc VCTRL 0 pwl(0 0.5 1u 0.5 1.01u 0.55 3u 0.55 3.01u 0.85)", "Vc2 C2 0 0.5", ".control",
            "tran 2n 6u", "let e = v(xdut.x) - v(vctrl)", "meas tran low1 min e from=1.005u to=3u",
            "meas tran high1 max e from=1.005u to=3u", "meas tran end1 find e at=2.99u",
            "meas tran end2 find e at=5.99u", "meas tran ripple pp e from=5u to=6u", ".endc"]
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", simulate(netlist, corner, vdd, body), re.M))
    names = ("low1", "high1", "end1", "end2", "ripple")
    if any(name not in found for name in names):
        raise SystemExit("study: step measures missing")
    return [1000 * float(found[name]) for name in names]


def pulses(netlist, corner, vdd, which):
    """Charge into VCTRL in fC in the first and the last of 12 reference cycles of 200 ps pulses at 40 MHz.

    Gear integration, because the trapezoidal rule stops on the pair's tail node at the pulses' edges.
    """
    up = f"PULSE(0 {vdd} 5n 30p 30p 170p 25n)" if which in ("up", "both") else "0"
    down = f"PULSE(0 {vdd} 5n 30p 30p 170p 25n)" if which in ("dn", "both") else "0"
    body = [f"Vup UP 0 {up}", f"Vdn DN 0 {down}", f"Vlk LOCK 0 {vdd}", "Vc VCTRL 0 0.6", "Vc2 C2 0 0.6",
            ".option method=gear", ".control", "tran 5p 305n 0 20p", "meas tran first integ i(Vc) from=4n to=29n",
            "meas tran last integ i(Vc) from=279n to=304n", ".endc"]
    found = dict(re.findall(r"^(first|last)\s+=\s+(\S+)", simulate(netlist, corner, vdd, body), re.M))
    if set(found) != {"first", "last"}:
        raise SystemExit("study: pulse charges missing")
    return 1e15 * float(found["first"]), 1e15 * float(found["last"])


def pulses_report(netlist, jobs, names):
    cases = [(name, vdd) for name in names for vdd in (1.08, 1.32)]

    def one(case):
        name, vdd = case
        charges = [pulses(netlist, CORNERS[name], vdd, which) for which in ("up", "dn", "both")]
        return f"{name:8s} {vdd:4.2f}  " + "  ".join(f"{first:7.1f} {last:7.1f}" for first, last in charges)

    print("corner   VDD   UP alone: first, last cycle   DN alone   both (fC into VCTRL, 4 fC is 20 uA for 200 ps)",
          flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        for line in pool.map(one, cases):
            print(line, flush=True)


def corners_report(netlist, jobs):
    cases = [(name, vdd) for name in CORNERS for vdd in (1.08, 1.32)]

    def one(case):
        name, vdd = case
        corner = CORNERS[name]
        up, down, _, (reference, supply) = sweep(netlist, corner, vdd)
        errors = mismatch(up, down)
        inner = [abs(value) for value in errors[1:8]]
        return (f"{name:8s} {vdd:4.2f}  {reference:5.3f}  {supply:5.1f}"
                f"  {max(inner):5.2f} at {POINTS[1 + inner.index(max(inner))]:.1f} V"
                f"  {abs(errors[0]):5.2f}  {abs(errors[8]):6.2f}  {min(up[1:8] + down[1:8]):6.2f}"
                f"  {max(up[1:8] + down[1:8]):6.2f}  {leak(netlist, corner, vdd):6.0f}"
                f"  {min(acquisition(netlist, corner, vdd)):5.1f}")

    print("corner   VDD   VREF V  IDD uA  mismatch 0.3-0.9 V   at 0.2  at 1.0  least I  most I  leak nA  acq uA",
          flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        for line in pool.map(one, cases):
            print(line, flush=True)


def samples_report(netlist, jobs, samples, name):
    corner = CORNERS[name]

    def one(seed):
        up, down, _, _ = sweep(netlist, corner, 1.08, seed)
        return mismatch(up, down)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, range(1, samples + 1)))
    worst = [max(abs(value) for value in errors[1:8]) for errors in results]
    middle = [errors[4] for errors in results]
    print(f"{name}, 1.08 V, seeds 1 to {samples}: worst mismatch over 0.3 to 0.9 V: mean {statistics.mean(worst):.2f} %, "
          f"standard deviation {statistics.pstdev(worst):.2f} %, largest {max(worst):.2f} % (seed {1 + worst.index(max(worst))})")
    print(f"signed mismatch at 0.6 V: mean {statistics.mean(middle):.2f} %, standard deviation "
          f"{statistics.pstdev(middle):.2f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python runs/cp_study/study.py")
    parser.add_argument("what", choices=["corners", "samples", "step", "pulse"])
    parser.add_argument("--corner", action="append", help="corners to run: for samples (default tt) and pulse (default all)")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist holding subcircuit pll_cp")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"study: no netlist at {netlist}")
    print(f"study: {args.what} of {args.netlist}", flush=True)
    if args.what == "corners":
        corners_report(netlist, args.jobs)
    elif args.what == "samples":
        for name in args.corner or ["tt"]:
            samples_report(netlist, args.jobs, args.samples, name)
    elif args.what == "pulse":
        pulses_report(netlist, args.jobs, args.corner or list(CORNERS))
    else:
        print("corner   VDD   after 50 mV: least, most, at 2 us; after 300 mV at 3 us; ripple (mV)")
        for name in CORNERS:
            for vdd in (1.08, 1.32):
                low, high, end1, end2, ripple = step(netlist, CORNERS[name], vdd)
                print(f"{name:8s} {vdd:4.2f}  {low:6.1f} {high:6.1f} {end1:6.1f}  {end2:6.1f}  {ripple:5.2f}", flush=True)


if __name__ == "__main__":
    main()
