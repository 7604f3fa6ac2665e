"""Charge pump benches run on an ideal pump"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bhilo import cpmeasure

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal_pump.spice"
CONFIG = ROOT / "signoff" / "pll.toml"
PORTS = "VDD VSS IBIAS UP DN LOCK VCTRL C2"

# the ideal pump's currents unless a test gives its own, in A
CURRENTS = {"pump_up": 20e-6, "pump_slope": 0.1, "pump_down": 20e-6, "pump_acq": 20e-6,
            "leak_high": 0.1e-6, "leak_low": -0.3e-6}


def run_bench(folder, bench, **given):
    """Run a bench deck on the ideal pump with signoff's ngspice settings; return the post script's result."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    values = CURRENTS | given
    deck = (ROOT / "bench" / f"{bench}.spice").read_text()
    (folder / "run.sp").write_text(
        f"* {bench} bench on the ideal pump\n"
        f".include {IDEAL}\n"
        ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()) + "\n"
        + deck.split("\n", 1)[1])

    # run ngspice as signoff does, on one thread
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"(?im)^\s*error", result.stdout), result.stdout[-2000:]

    post = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bhilo.cpmeasure", bench], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)
    print(post.stdout, post.stderr)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout):
        figures.setdefault(name, []).append(float(value))
    return post.returncode, figures, post.stderr


def ideal_up(volts):
    return 1e6 * CURRENTS["pump_up"] * (1 + CURRENTS["pump_slope"] * (volts - 0.6))


def test_pump_bench_on_ideal_pump(tmp_path):
    print("the cp bench reads Iup rising 10 % per volt, Idn steady at 20 uA and 20 uA of acquisition")
    code, figures, error = run_bench(tmp_path, "cp")
    assert code == 0, error

    judged = [point for point in cpmeasure.SWEEP if 0.3 <= point <= 0.9]
    expected = [current for point in judged for current in (ideal_up(point), 20.0)]
    # the deck's node shunts add picoamperes
    assert figures["current_ua"] == pytest.approx(expected, abs=2e-3)
    assert figures["mismatch_pct"] == pytest.approx([cpmeasure.mismatch_pct(ideal_up(0.3), 20.0)], abs=2e-2)
    assert figures["mismatch_wide_pct"] == pytest.approx([cpmeasure.mismatch_pct(ideal_up(0.2), 20.0)], abs=2e-2)
    assert figures["acq_up_ua"] == pytest.approx([ideal_up(0.05) + 20.0, ideal_up(0.85) + 20.0], abs=4e-3)


def test_pump_bench_holds_lock_high(tmp_path):
    print("with LOCK high the acquisition unit adds nothing into C2 while UP or DN is on, beyond the")
    print("deck's 1 Tohm node shunt, which draws 1 pA at 1 V")
    code, _, error = run_bench(tmp_path, "cp")
    assert code == 0, error
    for name in ("cp_up", "cp_dn"):
        record = cpmeasure.read_record(tmp_path / name, cpmeasure.SWEEP)
        assert all(abs(into_c2) < 2e-9 for _, into_c2 in record.values())


@pytest.mark.parametrize("given, message", [({"pump_down": 0.0}, "Idn is [-0-9.e]+ uA at 0.2 V"), ({"pump_up": -1e-6}, "Iup is -")])
def test_pump_bench_on_dead_pump(tmp_path, given, message):
    print(f"the cp bench on an ideal pump with {given} prints no figure and fails")
    code, figures, error = run_bench(tmp_path, "cp", **given)
    assert code == 1
    assert figures == {}
    assert re.search(message, error)


def test_leak_bench_on_ideal_pump(tmp_path):
    print("the cp_leak bench reads 0.1 uA into C2 with LOCK high and 0.3 uA out of it with LOCK low")
    code, figures, error = run_bench(tmp_path, "cp_leak")
    assert code == 0, error
    count = len(cpmeasure.LEAK_POINTS)
    assert figures["leak_ua"] == pytest.approx([0.1] * count + [0.3] * count, abs=2e-3)
    assert figures["leak_c2_ua"] == pytest.approx([0.1] * count + [-0.3] * count, abs=2e-3)
    assert figures["leak_vctrl_ua"] == pytest.approx([0.0] * (2 * count), abs=2e-3)


@pytest.mark.parametrize("bench", ["cp", "cp_leak"])
def test_deck_text(bench):
    print(f"the {bench} deck has a title line and instantiates pll_cp once with its ports in order")
    lines = (ROOT / "bench" / f"{bench}.spice").read_text().splitlines()
    assert lines[0].startswith("* ")
    instances = [line.split() for line in lines if line.split()[-1:] == ["pll_cp"]]
    assert len(instances) == 1
    assert instances[0][1:-1] == ["VDD", "0", *PORTS.split()[2:]]


def test_configuration_names_the_benches():
    print("signoff/pll.toml runs both benches with their post scripts and holds the pump's own rows")
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in ("cp", "cp_leak"):
        assert benches[name]["deck"] == f"bench/{name}.spice"
        assert benches[name]["post"] == f".venv/bin/python -m bhilo.cpmeasure {name}"
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["cp_leak"]["figure"] == "cp_leak.leak_ua"
    assert rows["cp_mismatch_wide"]["figure"] == "cp.mismatch_wide_pct"
    assert rows["cp_mismatch_wide"]["stretch"] is True
    for name in ("cp_leak", "cp_mismatch_wide"):
        assert rows[name]["cell"] == "pll_cp"
        assert rows[name]["at"] == {"vdd": [1.08, 1.32]}
