"""VCO schematic study"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bhilo.vcomeasure import (SWING_MIN, MeasureError, clock_frequency, measure_tuning,  # noqa: E402
                              read_record, rising_edges, start_figures, swing, window)

HERE = Path(__file__).resolve().parent
NETLIST = ROOT / "build/xschem/pll_vco.spice"
BEFORE = HERE / "before_attempt4.spice"
LIMITS = ROOT / "signoff/pll.limits.toml"
WORK = ROOT / "build/vco_study"

RING_NODES = ["ra1", "rb1", "ra2", "rb2", "ra3", "rb3"]
ANTIPHASE_PAIRS = [("ra1", "rb1"), ("ra2", "rb2"), ("ra3", "rb3")]

# supply-current records of the study's tuning deck
IDD_HEADER = ["time", "v(clk)", "v(vdd)", "i(vidd)"]
IDD_TARGET_MHZ = 800.0

# Each variant is a netlist and its changes of size. "built" and the variants after it
# up to "nokeeper" start from the sizes before attempt 4. "tied" holds the sizes of
# commit e7269af and "attempt3" those of commit 8c2b39c. "attempt2" is the builder case
# tests/cases/vco_odd.spice, whose circuit is the second attempt. "attempt4" is the VCO
# as the schematic now stands, "attempt4_pair" the same ring with a differential-pair
# V-to-I, and "attempt4_nofold" leaves the foot diode to a current that the case adds.
# "attempt4_keeper030" has keepers at 0.3 of the main inverter.
ODD = ROOT / "tests/cases/vco_odd.spice"
VARIANTS = {
    "built": (BEFORE, []),
    "tied": (BEFORE, [(r"XMKN[AB]\d", {"W": "1.5"}), (r"XMKP[AB]\d", {"W": "3"})]),
    "attempt3": (BEFORE, [(r"XMFN[AB]\d", {"W": "3", "nf": "2"}), (r"XMFP[AB]\d", {"W": "6", "nf": "2"}),
                          (r"XMKN[AB]\d", {"W": "1.5"}), (r"XMKP[AB]\d", {"W": "3"}), (r"XMLIM", {"W": "3"})]),
    "keeper075": (BEFORE, [(r"XMKN[AB]\d", {"W": "0.75"}), (r"XMKP[AB]\d", {"W": "1.5"})]),
    "feed2": (BEFORE, [(r"XMFN[AB]\d", {"W": "2"}), (r"XMFP[AB]\d", {"W": "4"})]),
    "nokeeper": (BEFORE, [(r"XMK[NP][AB]\d", None)]),
    "attempt2": (ODD, []),
    "attempt2_noheader": (ODD, [(r"XMPH", None)]),
    "attempt4": (NETLIST, []),
    "attempt4_pair": (HERE / "attempt4_pair.spice", []),
    "attempt4_nofold": (NETLIST, [(r"XMPS", None), (r"XMXS", None)]),
    "attempt4_keeper030": (NETLIST, [(r"XMKN[AB]\d", {"W": "1.5"}), (r"XMKP[AB]\d", {"W": "2.7"})]),
}

# Starting patterns of the static-state runs, ra1 rb1 ra2 rb2 ra3 rb3 (1 is VDD)
PATTERNS = {
    "all_low": "000000",
    "all_high": "111111",
    "ra_low_rb_high": "010101",
    "ra_high_rb_low": "101010",
    "stage1_low": "001111",
    "stage2_low": "110011",
    "stage3_low": "111100",
    "stage1_high": "110000",
    "stage2_high": "001100",
    "stage3_high": "000011",
}

CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
ALL = list(CORNERS)


def case(title, deck, variant="built", load=0.0, corners=("ss_hot",), extra=(), patterns=None, params=None,
         nodes=None, coupling=0.0):
    """One study case. The load (F) goes from every ring node to ground, and the coupling (F)
    between the two outputs of every ring stage."""
    return dict(title=title, deck=deck, variant=variant, load=load, coupling=coupling, corners=list(corners),
                extra=list(extra), patterns=patterns, params=params or {},
                nodes=nodes or [f"xdut.{node}" for node in RING_NODES])


def ring(nfet, pfet, load, junction):
    title = f"single-ended ring, nfet {nfet} um, pfet {pfet} um, " + (f"{load * 1e15:g} fF" if load else "no added load")
    if not junction:
        title += ", no drain and source areas"
    return case(title, HERE / "ring.spice", load=load, nodes=["n1", "n2", "n3"],
                params={"nw": nfet, "pw": pfet, "junction": "1" if junction else "0"})


BENCH = ROOT / "bench"
CASES = {
    "built_0f": case("VCO before attempt 4, no added load", BENCH / "vco.spice", corners=["tt", "ss_hot", "ss_cold"]),
    "built_18f": case("VCO before attempt 4, 18 fF on every ring node", BENCH / "vco.spice", load=18e-15,
                      corners=["tt", "ss_hot", "ss_cold"]),
    "tied_18f": case("keepers 1.5/3 um (tied sizes), 18 fF", BENCH / "vco.spice", "tied", 18e-15,
                     ["tt", "ss_hot", "ss_cold"]),
    "attempt3_18f": case("attempt 3 sizes, 18 fF", BENCH / "vco.spice", "attempt3", 18e-15,
                         ["tt", "ss_hot", "ss_cold"]),
    "keeper075_18f": case("keepers 0.75/1.5 um, 18 fF", BENCH / "vco.spice", "keeper075", 18e-15, ALL),
    "keeper075_ramp": case("keepers 0.75/1.5 um, 18 fF, supply-ramp start", BENCH / "vco_ramp.spice",
                           "keeper075", 18e-15, ALL),
    "keeper075_equal": case("keepers 0.75/1.5 um, 18 fF, equal-outputs start", BENCH / "vco_equal.spice",
                            "keeper075", 18e-15, ALL),
    "feed2_18f": case("feed-forward 2/4 um, keepers 1/2 um, 18 fF", BENCH / "vco.spice", "feed2", 18e-15,
                      ["ss_hot", "ss_cold"]),
    "nokeeper": case("no keepers, no added load", BENCH / "vco.spice", "nokeeper", 0.0, ["ss_hot"]),
    "nokeeper_3f": case("no keepers, 3 fF", BENCH / "vco.spice", "nokeeper", 3e-15, ["ss_hot"]),
    "nokeeper_18f": case("no keepers, 18 fF", BENCH / "vco.spice", "nokeeper", 18e-15, ["ss_hot"]),
    "nokeeper_ramp": case("no keepers, no added load, supply-ramp start", BENCH / "vco_ramp.spice",
                          "nokeeper", 0.0, ["ss_hot"]),
    "attempt2_0f": case("attempt 2, no added load", BENCH / "vco.spice", "attempt2", 0.0, ["tt"]),
    "attempt2_2f": case("attempt 2, 2 fF on every ring node", BENCH / "vco.spice", "attempt2", 2e-15, ALL),
    "attempt2_ramp": case("attempt 2, 2 fF, supply-ramp start", BENCH / "vco_ramp.spice", "attempt2", 2e-15, ALL),
    "attempt2_equal": case("attempt 2, 2 fF, equal-outputs start", BENCH / "vco_equal.spice", "attempt2", 2e-15,
                           ALL),
    "attempt2_150u": case("attempt 2, 2 fF, header replaced by an ideal 150 uA source", BENCH / "vco.spice",
                          "attempt2_noheader", 2e-15, ["tt", "ss_hot", "ff_cold"], ["Iring VDD xdut.vr 150u"]),
    "attempt3_3f": case("attempt 3 sizes, 3 fF on every ring node", BENCH / "vco.spice", "attempt3", 3e-15, ALL),
    "attempt3_core": case("attempt 3 sizes, 3 fF, foot node VN held at 0 V", BENCH / "vco.spice", "attempt3",
                          3e-15, ["ss_hot", "ss_cold"], ["Vfoot xdut.vn 0 0"]),
    "attempt3_static": case("attempt 3 sizes, 3 fF, released from stage 1 low", HERE / "static.spice",
                            "attempt3", 3e-15, ALL, patterns=["stage1_low"]),
    "attempt3_static_18f": case("attempt 3 sizes, 18 fF, released from stage 1 low", HERE / "static.spice",
                                "attempt3", 18e-15, ALL, patterns=["stage1_low"]),
    "built_static": case("VCO before attempt 4, 18 fF, released from each pattern", HERE / "static.spice", "built",
                         18e-15, ALL, patterns=list(PATTERNS)),
    "built_foot0": case("VCO before attempt 4, 3 fF, foot node VN held at 0 V", BENCH / "vco.spice", "built", 3e-15,
                        ["ss_hot"], ["Vfoot xdut.vn 0 0"]),
    "built_foot60": case("VCO before attempt 4, 3 fF, foot node VN held at 60 mV", BENCH / "vco.spice", "built", 3e-15,
                         ["ss_hot"], ["Vfoot xdut.vn 0 0.06"]),
    "built_4f": case("VCO before attempt 4, 4 fF, 0.5 fF across each stage", HERE / "tune.spice", "built", 4e-15,
                     ["tt", "ss_hot", "ff_cold", "fs_hot"], coupling=0.5e-15),
    "attempt4_4f": case("attempt 4, 4 fF on every ring node, 0.5 fF across each stage", HERE / "tune.spice",
                        "attempt4", 4e-15, ALL, coupling=0.5e-15),
    "attempt4_2f": case("attempt 4, 2 fF, 0.5 fF across each stage", HERE / "tune.spice", "attempt4", 2e-15,
                        ["ss_hot", "ss_cold", "tt", "ff_cold"], coupling=0.5e-15),
    "attempt4_8f": case("attempt 4, 8 fF, 0.5 fF across each stage", HERE / "tune.spice", "attempt4", 8e-15,
                        ["ss_hot", "ss_cold", "tt", "ff_cold"], coupling=0.5e-15),
    "attempt4_ramp": case("attempt 4, 4 fF, 0.5 fF, supply-ramp start", BENCH / "vco_ramp.spice", "attempt4",
                          4e-15, ALL, coupling=0.5e-15),
    "attempt4_equal": case("attempt 4, 4 fF, 0.5 fF, equal-outputs start", BENCH / "vco_equal.spice", "attempt4",
                           4e-15, ALL, coupling=0.5e-15),
    "attempt4_static_8f": case("attempt 4, 8 fF, 0.5 fF, released from each pattern", HERE / "static.spice",
                               "attempt4", 8e-15, ALL, patterns=list(PATTERNS), coupling=0.5e-15),
    "attempt4_static_2f": case("attempt 4, 2 fF, 0.5 fF, released from each pattern", HERE / "static.spice",
                               "attempt4", 2e-15, ALL, patterns=list(PATTERNS), coupling=0.5e-15),
    "attempt4_core": case("attempt 4, 4 fF, 0.5 fF, foot node VN held at 0 V", HERE / "tune.spice", "attempt4",
                          4e-15, ["ss_hot", "fs_hot", "ff_cold"], ["Vfoot xdut.vn 0 0"], coupling=0.5e-15),
    "attempt4_13u": case("attempt 4 ring, 4 fF, 0.5 fF, 13 uA into the foot diode from an ideal source",
                         HERE / "tune.spice", "attempt4_nofold", 4e-15, ["ss_hot", "fs_hot", "tt", "ff_cold"],
                         ["Ifoot VDD xdut.vg 13u"], coupling=0.5e-15),
    "attempt4_pair": case("attempt 4 ring with a differential-pair V-to-I, 4 fF, 0.5 fF", HERE / "tune.spice",
                          "attempt4_pair", 4e-15, ["tt", "ss_cold", "sf_cold", "ss_hot"], coupling=0.5e-15),
    "attempt4_keeper030": case("attempt 4 with keepers 1.5/2.7 um, 8 fF, 0.5 fF, released with every node low",
                               HERE / "static.spice", "attempt4_keeper030", 8e-15, ["tt", "ss_hot", "ss_cold", "ff_cold"],
                               patterns=["all_low"], coupling=0.5e-15),
    "ring_1_2p5_3f": ring("1", "2.5", 3e-15, True),
    "ring_4_10_3f": ring("4", "10", 3e-15, True),
    "ring_4_10_0f": ring("4", "10", 0.0, True),
    "ring_1_2p5_3f_bare": ring("1", "2.5", 3e-15, False),
    "ring_4_10_3f_bare": ring("4", "10", 3e-15, False),
    "ring_4_10_0f_bare": ring("4", "10", 0.0, False),
}


def variant_netlist(name, folder):
    """Write the variant's netlist as subcircuit pll_vco, and return its path."""
    source, changes = VARIANTS[name]
    if not source.is_file():
        raise SystemExit(f"study: {source} is missing, run make first")
    lines = source.read_text().replace("\n+", " ").splitlines()
    used = set()
    out = []
    for line in lines:
        instance = line.split()[0] if line.strip() else ""
        if instance.lower() == ".subckt":
            line = re.sub(r"^(\.subckt\s+)\S+", r"\1pll_vco", line, flags=re.IGNORECASE)
        for index, (pattern, sizes) in enumerate(changes):
            if re.fullmatch(pattern, instance):
                used.add(index)
                if sizes is None:
                    line = None
                    break
                for key, value in sizes.items():
                    line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line, count=1)
                    if count != 1:
                        raise SystemExit(f"study: {instance} has no {key}")
        if line is not None:
            out.append(line)
    if len(used) != len(changes):
        raise SystemExit(f"study: variant {name} names an instance that the netlist lacks")
    path = folder / f"pll_vco_{name}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def models(pdk, corner):
    """The kit's models at the corner's process, resistors and capacitors, as signoff takes them."""
    combined = f"{pdk}/sky130A/libs.tech/combined"
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    if (res is None) != (cap is None):
        raise SystemExit(f"study: corner {corner['name']} sets only one of res and cap")
    rescap = f"res_{res}__cap_{cap}" if res else "res_typical__cap_typical"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{process}.spice",
             f".include {combined}/continuous/parameters_res_{res or 'nom'}.spice",
             f".include {combined}/continuous/parameters_cap_{cap or 'nom'}.spice"]
    lines += [f".include {combined}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice"]
    missing = [line.split()[1] for line in lines if line.startswith(".include") and not Path(line.split()[1]).is_file()]
    if missing:
        raise SystemExit(f"study: {' '.join(missing)} missing")
    return lines


def compose(spec, corner, netlist, pattern):
    """Deck of one run: title, kit models of the corner, cells, the study deck and its additions."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("study: PDK_ROOT is not set")
    lines = spec["deck"].read_text().splitlines()
    title, body = lines[0], lines[1:]
    for key, value in spec["params"].items():
        body = [re.sub(rf"\b{key}=\S+", f"{key}={value}", line) if line.startswith(".param") else line
                for line in body]
    additions = [f"Cstudy{index} {node} 0 {spec['load']:g}" for index, node in enumerate(spec["nodes"], 1)
                 if spec["load"] > 0]
    if spec["coupling"] > 0:
        if spec["deck"].name == "ring.spice":
            raise SystemExit("study: the single-ended ring has no antiphase pairs to couple")
        additions += [f"Ccouple{index} xdut.{side_a} xdut.{side_b} {spec['coupling']:g}"
                      for index, (side_a, side_b) in enumerate(ANTIPHASE_PAIRS, 1)]
    additions += spec["extra"]
    if pattern is not None:
        values = ["{vdd}" if bit == "1" else "0" for bit in PATTERNS[pattern]]
        additions.append(".ic " + " ".join(f"v(xdut.{node})={value}" for node, value in zip(RING_NODES, values)))
    control = next(index for index, line in enumerate(body) if line.startswith(".control"))
    header = [f"{title}, {corner['name']}"] + models(pdk, corner)
    header += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    if netlist is not None:
        header.append(f".include {netlist}")
    return "\n".join(header + body[:control] + ["* study additions"] + additions + body[control:]) + "\n"


def spiceinit(kit_settings=True):
    """The kit's ngspice settings, on one thread."""
    if not kit_settings:
        return "set num_threads=1\n"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit"
    if not kit.is_file():
        raise SystemExit(f"study: {kit} is missing")
    return kit.read_text() + "set num_threads=1\n"


def simulate(job):
    folder, deck, init = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    return folder, status


def shown(value, digits=0):
    return "no value" if value is None else f"{value:.{digits}f}"


def supply_current(path):
    """Mean VCO supply current in uA over whole CLK periods of an idd_ record's second half.

    The periods run from the first to the last counted rising edge, so the figure is None
    wherever the record gives no CLK frequency."""
    time, clk, supply, current = read_record(path, IDD_HEADER)
    time, clk, supply, current = window(time, clk, supply, current)
    if swing(clk, supply) < SWING_MIN:
        return None
    edges = rising_edges(time, clk, supply)
    if len(edges) < 3:
        return None
    first, last = edges[0], edges[-1]
    inside = (time > first) & (time < last)
    span = np.concatenate(([first], time[inside], [last]))
    values = np.concatenate(([np.interp(first, time, current)], current[inside], [np.interp(last, time, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
    return 1e6 * charge / (last - first)


def current_at(points, target=IDD_TARGET_MHZ):
    """Supply current at the target frequency, linear in frequency between the two tuning points
    of (VCTRL, MHz, uA) where the rising curve first reaches it, or None unless two points bracket it."""
    points = sorted(points, key=lambda point: point[0])
    for (_, f1, i1), (_, f2, i2) in zip(points, points[1:]):
        if None in (f1, f2, i1, i2):
            continue
        if f1 <= target < f2:
            return i1 + (target - f1) / (f2 - f1) * (i2 - i1)
    return None


def report_tune(folder, with_current=False):
    figures, table, _ = measure_tuning(folder)
    points = " ".join(f"{volts:.2f}:{shown(frequency)}" for _, volts, _, frequency, _ in table)
    kvco = " ".join(f"{label} {figures[f'kvco_{label}_ghz_per_v']:.2f}" if f"kvco_{label}_ghz_per_v" in figures
                    else f"{label} no value" for label in ("n16", "n24"))
    result = f"f (MHz) at VCTRL {points}; Kvco (GHz/V) {kvco}; least swing {figures['swing_min_pct']:.1f} %"
    if with_current:
        currents = [(volts, frequency, supply_current(Path(folder) / f"idd_{point}"))
                    for point, volts, _, frequency in table]
        shown_currents = " ".join(f"{volts:.2f}:{shown(current)}" for volts, _, current in currents)
        result += (f"; idd (uA) at VCTRL {shown_currents}; idd at {IDD_TARGET_MHZ:.0f} MHz "
                   f"{shown(current_at(currents))} uA")
    return result


def report_start(folder):
    parts = []
    for record in sorted(folder.glob("start_*")):
        share, antiphase, _, frequency = start_figures(record)
        parts.append(f"{record.name} CLK swing {share:.0f} %, ra3-rb3 {shown(antiphase)} %, {shown(frequency)} MHz")
    return "; ".join(parts)


def report_ring(folder):
    time, node, supply = read_record(folder / "ring", ["time", "v(n1)", "v(vdd)"])
    return f"f {shown(clock_frequency(time, node, supply))} MHz"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python runs/vco_study/study.py")
    parser.add_argument("cases", nargs="*", help="cases to run, all by default")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--corner", action="append", help="run only these corners of each case")
    parser.add_argument("--without-kit-settings", action="store_true",
                        help="leave out the kit's ngspice settings, as the first sizing runs did")
    args = parser.parse_args(argv)
    names = args.cases or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"study: no case {' '.join(unknown)}")
    wrong = [corner for corner in args.corner or [] if corner not in CORNERS]
    if wrong:
        raise SystemExit(f"study: no corner {' '.join(wrong)}")
    WORK.mkdir(parents=True, exist_ok=True)

    # write every deck
    jobs = []
    for name in names:
        spec = CASES[name]
        netlist = None if spec["deck"].name == "ring.spice" else variant_netlist(spec["variant"], WORK)
        for corner in [corner for corner in spec["corners"] if not args.corner or corner in args.corner]:
            for pattern in spec["patterns"] or [None]:
                folder = WORK / name / corner / (pattern or "")
                jobs.append((name, corner, pattern, folder, compose(spec, CORNERS[corner], netlist, pattern)))
    print(f"study: {len(jobs)} runs of {len(names)} cases, {args.jobs} at a time", file=sys.stderr, flush=True)
    settings = "without" if args.without_kit_settings else "with"
    print(f"VCO study, {len(jobs)} ngspice runs on one thread each, {settings} the kit's ngspice settings")

    # run them
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        init = spiceinit(not args.without_kit_settings)
        runs = pool.map(simulate, [(folder, deck, init) for _, _, _, folder, deck in jobs])
        for count, (folder, status) in enumerate(runs, 1):
            failed += status != 0
            state = "done" if status == 0 else f"ngspice exit {status}"
            print(f"study: [{count}/{len(jobs)}] {folder.relative_to(WORK)} {state}", file=sys.stderr, flush=True)

    # measure and print
    current = None
    for name, corner, pattern, folder, _ in jobs:
        spec = CASES[name]
        if name != current:
            print(f"\n{name}: {spec['title']} ({spec['deck'].relative_to(ROOT)})")
            current = name
        label = corner if pattern is None else f"{corner} {pattern}"
        try:
            if spec["deck"].name == "ring.spice":
                result = report_ring(folder)
            elif spec["deck"].name == "vco.spice":
                result = report_tune(folder)
            elif spec["deck"].name == "tune.spice":
                result = report_tune(folder, with_current=True)
            else:
                result = report_start(folder)
        except MeasureError as error:
            failed += 1
            result = f"no figures: {error}"
        print(f"  {label}: {result}", flush=True)
    if failed:
        print(f"study: {failed} runs failed or gave no figures", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
