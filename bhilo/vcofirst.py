"""Two-deck margin benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import divmeasure
from .vcomeasure import MeasureError, clock_frequency, read_record

VCO_DECK = "bench/vco_top.spice"

# second deck of each bench
BENCHES = {"margin": "bench/margin.spice", "margin_first": "bench/margin_first.spice"}

# log lines of a failed ngspice run, which still exits with 0 in batch mode
FAILED = re.compile(r"^\s*error\b|no such command|aborted|timestep too small|could not find",
                    re.IGNORECASE | re.MULTILINE)


def run_failures(log):
    """The lines of an ngspice log that show a failed command or analysis."""
    return [match.group(0) for match in re.finditer(r"^.*$", log, re.MULTILINE) if FAILED.search(match.group(0))]


def write_deck(path, title, header, netlist, deck, parameters=None):
    """One ngspice deck: a title, the run's header and netlist, parameters and the bench deck's lines."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value:.9e}" for name, value in (parameters or {}).items()]
    lines += Path(deck).read_text().splitlines()
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name):
    """Run NAME.sp in the folder with its output in NAME.log, and fail on a failed analysis."""
    print(f"* running {name}.sp", flush=True)
    with open(Path(folder) / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    failures = run_failures(text)
    if status != 0 or failures:
        shown = failures[0].strip() if failures else f"exit status {status}"
        raise MeasureError(f"{name}.sp failed: {shown}; see {Path(folder) / name}.log")


def vco_hz(folder):
    """The VCO's frequency in Hz, read from its record as the margin measurements read it."""
    time, clk, supply = read_record(Path(folder) / "vco", divmeasure.VCO_HEADER)
    frequency = clock_frequency(time, clk, supply)
    if frequency is None:
        raise MeasureError(f"{folder}/vco: the VCO's CLK gives no frequency")
    return frequency * 1e6


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{' '.join(missing)} not set")
    return [os.environ[name] for name in names]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m bhilo.vcofirst " + " | ".join(BENCHES), file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        folder, header, netlist = environment()

        # run the VCO alone at VCTRL = VDD
        write_deck(Path(folder) / "top.sp", f"{kind}: VCO at VCTRL = VDD", header, netlist, VCO_DECK)
        run_ngspice(folder, "top")
        fvco = vco_hz(folder)
        print(f"* VCO at {fvco / 1e6:.2f} MHz", flush=True)

        # clock the divider from that frequency, without the VCO in the netlist
        write_deck(Path(folder) / "clocked.sp", f"{kind}: divider clocked from the VCO's frequency", header,
                   netlist, BENCHES[kind], {"fvco": fvco})
        run_ngspice(folder, "clocked")
    except MeasureError as error:
        print(f"vcofirst: {error}", file=sys.stderr)
        return 1
    return divmeasure.main_margin(folder, kind)


if __name__ == "__main__":
    sys.exit(main())
