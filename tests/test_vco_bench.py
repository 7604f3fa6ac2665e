"""VCO bench measurement against a second simulation"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bhilo import vcomeasure

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "pll_vco.spice"
STARVED = ROOT / "tests" / "cases" / "starved_ring.spice"
BENCH = ROOT / "bench" / "vco.spice"
CONFIG = ROOT / "signoff" / "pll.toml"
VDD = 1.2
COMPARED_POINTS = ["0.6", "0.7"]
CURRENT_POINT = "0.65"


def bench_circuit():
    """The vco bench's circuit, without its control block."""
    text = BENCH.read_text()
    return text[:text.index(".control")]


def run_deck(folder, netlist, control):
    """Run the bench circuit at tt with the given control block and signoff's options; return ngspice's output."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    deck = folder / "run.sp"
    deck.write_text(
        "* VCO bench, second simulation\n"
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {netlist}\n"
        f".option {options}\n"
        f".temp 27\n.param vdd={VDD}\n"
        + bench_circuit().split("\n", 1)[1]
        + control + "\n.end\n")
    # run ngspice with the kit's own settings, as signoff does, on one thread
    kit_settings = Path(pdk) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    assert kit_settings.is_file(), f"{kit_settings} is missing"
    (folder / ".spiceinit").write_text(kit_settings.read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))


def bench_tran():
    """The step and length of the bench's own transients."""
    control = BENCH.read_text().split(".control", 1)[1]
    match = re.search(r"^\s*tran\s+(\S+)\s+(\S+)\s*$", control, re.M)
    assert match, "the vco bench has no tran line"
    return match.group(1), match.group(2)


def short_run(vctrl):
    step, stop = bench_tran()
    return (f"alter vctrl dc = {vctrl}\ntran {step} {stop}\n"
            f"wrdata clk_{vctrl} v(clk) v(vctrl) v(vdd) i(vidd)\n"
            f"meas tran pp_{vctrl.replace('.', 'p')} pp v(clk) from={float(stop.rstrip('n')) / 2:g}n to={stop}\n"
            "destroy all\n")


def long_run(vctrl):
    tag = vctrl.replace(".", "p")
    return (f"alter vctrl dc = {vctrl}\ntran 5p 400n\n"
            f"meas tran first_{tag} when v(clk)={VDD / 2} rise=40\n"
            f"meas tran last_{tag} when v(clk)={VDD / 2} rise=240\n"
            "destroy all\n")


def record_figures(folder, vctrl):
    time, clk, _, supply, _ = vcomeasure.read_record(folder / f"clk_{vctrl}", vcomeasure.TUNE_HEADER)
    share = vcomeasure.swing(*vcomeasure.window(time, clk, supply)[1:])
    return vcomeasure.clock_frequency(time, clk, supply), share


def test_frequency_and_kvco_against_long_run(tmp_path):
    print(f"short bench runs at {COMPARED_POINTS} V against 200-cycle ngspice measures")
    points = COMPARED_POINTS
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "".join(short_run(point) + long_run(point) for point in points)
    control += ".endc"
    output = run_deck(tmp_path, NETLIST, control)

    curve = []
    for point in points:
        tag = point.replace(".", "p")
        long_mhz = 200 / (measured(output, f"last_{tag}") - measured(output, f"first_{tag}")) / 1e6
        short_mhz, share = record_figures(tmp_path, point)
        print(f"VCTRL {point} V: bench {short_mhz:.1f} MHz, 200 cycles {long_mhz:.1f} MHz, "
              f"swing {100 * share:.1f} %")
        assert short_mhz == pytest.approx(long_mhz, rel=0.02)
        assert share * VDD == pytest.approx(measured(output, f"pp_{tag}"), rel=0.01)
        curve.append((float(point), long_mhz, short_mhz))

    long_kvco = (curve[1][1] - curve[0][1]) / 0.1 / 1000
    target = (curve[0][2] + curve[1][2]) / 2
    _, bench_kvco = vcomeasure.lock_point([(volts, short) for volts, _, short in curve], target)
    print(f"Kvco: bench {bench_kvco:.3f} GHz/V, 200 cycles {long_kvco:.3f} GHz/V")
    assert bench_kvco == pytest.approx(long_kvco, rel=0.05)


def test_supply_current_against_meas_avg(tmp_path):
    print(f"bench supply current at {CURRENT_POINT} V against ngspice's meas avg over the same periods")
    control = ".control\nset wr_singlescale\nset wr_vecnames\n" + short_run(CURRENT_POINT) + ".endc"
    run_deck(tmp_path, NETLIST, control)
    time, clk, _, supply, current = vcomeasure.read_record(tmp_path / f"clk_{CURRENT_POINT}",
                                                           vcomeasure.TUNE_HEADER)
    edges = vcomeasure.counted_edges(time, clk, supply)
    assert edges is not None, f"CLK gives no frequency at {CURRENT_POINT} V"
    bench_ua = vcomeasure.supply_current(time, clk, supply, current)

    # run the same transient again and let ngspice average the current between the same edges
    second = tmp_path / "meas"
    second.mkdir()
    step, stop = bench_tran()
    control = (f".control\nalter vctrl dc = {CURRENT_POINT}\ntran {step} {stop}\n"
               f"meas tran idd_avg avg i(vidd) from={edges[0]:.9e} to={edges[-1]:.9e}\n.endc")
    meas_ua = 1e6 * measured(run_deck(second, NETLIST, control), "idd_avg")
    print(f"{len(edges) - 1} periods from {1e9 * edges[0]:.3f} to {1e9 * edges[-1]:.3f} ns: "
          f"bench {bench_ua:.2f} uA, meas avg {meas_ua:.2f} uA")
    assert bench_ua == pytest.approx(meas_ua, rel=0.02)


def test_stalled_ring_gives_no_value(tmp_path):
    print("a ring with no bleed stalls at 0.2 V and gives no frequency; at 1.0 V it runs")
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += short_run("0.2") + short_run("1.0") + ".endc"
    run_deck(tmp_path, STARVED, control)
    stalled, share = record_figures(tmp_path, "0.2")
    print(f"0.2 V: swing {100 * share:.2f} %, frequency {stalled}")
    assert stalled is None
    running, share = record_figures(tmp_path, "1.0")
    print(f"1.0 V: swing {100 * share:.1f} %, frequency {running}")
    assert running is not None and running > 100
