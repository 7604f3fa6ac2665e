"""Tests of the VCO study's supply-current measure and wiring load"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bhilo.vcomeasure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2

spec = importlib.util.spec_from_file_location("study", ROOT / "runs" / "vco_study" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def supply_record(path, frequency=800e6, swing=1.0, current=lambda time: np.full(time.size, 300e-6),
                  header=None, stop=60e-9, step=5e-12):
    """An idd_ record of a clock with 20 ps edges and the given current in A."""
    time = np.arange(0.0, stop, step)
    cycle = (time * frequency) % 1.0
    edge = 20e-12 * frequency
    shape = np.clip(np.minimum(cycle / edge, (0.5 - cycle) / edge + 1.0), 0.0, 1.0)
    shape[cycle >= 0.5 + edge] = 0.0
    clk = VDD / 2 + swing * VDD * (shape - 0.5)
    lines = [" ".join(header or study.IDD_HEADER)]
    lines += [f"{t:.12e} {c:.9e} {VDD:.6e} {i:.9e}" for t, c, i in zip(time, clk, current(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_constant_current(tmp_path):
    print("a constant 300 uA reads 300 uA")
    assert study.supply_current(supply_record(tmp_path / "idd_0.6")) == pytest.approx(300.0, rel=1e-9)


def test_current_averaged_over_whole_periods(tmp_path):
    print("a current pulse once per CLK period averages to its charge over the period")
    period = 1.25e-9

    def pulse(time):
        return np.where((time % period) < 0.25e-9, 1e-3, 0.0) + 100e-6

    # 1 mA for a fifth of each period over 100 uA gives 300 uA
    current = study.supply_current(supply_record(tmp_path / "idd_0.6", current=pulse, step=1e-12))
    assert current == pytest.approx(300.0, rel=2e-3)


def test_current_ignores_first_half_of_record(tmp_path):
    print("a start-up surge in the first half of the record does not count")

    def surge(time):
        return np.where(time < 29e-9, 5e-3, 200e-6)

    assert study.supply_current(supply_record(tmp_path / "idd_0.6", current=surge)) == pytest.approx(200.0)


@pytest.mark.parametrize("swing, expected", [(0.79, None), (0.81, 300.0)])
def test_current_needs_clk_frequency(tmp_path, swing, expected):
    print(f"CLK at {100 * swing:.0f} % of VDD gives {expected} uA")
    current = study.supply_current(supply_record(tmp_path / "idd_0.6", swing=swing))
    assert current == (None if expected is None else pytest.approx(expected))


def test_missing_current_record_fails(tmp_path):
    print("a missing idd_ record fails")
    with pytest.raises(MeasureError, match="no such record"):
        study.supply_current(tmp_path / "idd_0.6")


def test_record_without_current_column_fails(tmp_path):
    print("an idd_ record without the current column fails")
    path = supply_record(tmp_path / "idd_0.6", header=["time", "v(clk)", "v(vdd)", "v(vctrl)"])
    with pytest.raises(MeasureError, match="header is not"):
        study.supply_current(path)


def test_garbled_current_fails(tmp_path):
    print("an unparsed current value fails")
    path = supply_record(tmp_path / "idd_0.6")
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].rsplit(" ", 1)[0] + " 3.0e-4x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed value"):
        study.supply_current(path)


def test_current_interpolated_in_frequency():
    print("800 MHz between 700 MHz at 300 uA and 900 MHz at 400 uA reads 350 uA")
    assert study.current_at([(0.55, 700.0, 300.0), (0.65, 900.0, 400.0)]) == pytest.approx(350.0)


def test_current_points_in_either_order():
    print("the tuning points may come in any order")
    points = [(0.45, 500.0, 200.0), (0.55, 700.0, 300.0), (0.65, 900.0, 400.0)]
    assert study.current_at(points) == study.current_at(list(reversed(points))) == pytest.approx(350.0)


def test_current_at_first_crossing():
    print("a curve that crosses 800 MHz twice reads the first, rising crossing")
    points = [(0.45, 700.0, 300.0), (0.55, 900.0, 500.0), (0.65, 750.0, 600.0), (0.75, 850.0, 700.0)]
    assert study.current_at(points) == pytest.approx(400.0)


@pytest.mark.parametrize("points", [
    [(0.45, 500.0, 200.0), (0.55, 790.0, 300.0)],
    [(0.45, 810.0, 200.0), (0.55, 900.0, 300.0)],
    [(0.45, 700.0, 300.0), (0.55, None, None), (0.65, 900.0, 400.0)],
])
def test_current_not_bracketed_gives_no_value(points):
    print(f"no two measured points bracket 800 MHz in {points}")
    assert study.current_at(points) is None


@pytest.mark.parametrize("low, expected", [(799.9, 300.1), (800.0, 300.0), (800.1, None)])
def test_current_at_bracket_edge(low, expected):
    print(f"a lower point at {low} MHz")
    found = study.current_at([(0.55, low, 300.0), (0.65, 900.0, 400.0)])
    assert found == (None if expected is None else pytest.approx(expected, abs=1e-3))


def tuning_spec(deck, coupling, load=4e-15):
    return study.case("test", deck, "built", load, ["tt"], coupling=coupling)


def test_load_and_coupling_on_every_ring_node():
    print("4 fF on each of the six ring nodes and 0.5 fF across each stage")
    deck = study.compose(tuning_spec(study.HERE / "tune.spice", 0.5e-15), study.CORNERS["tt"], None, None)
    grounded = [line for line in deck.splitlines() if line.startswith("Cstudy")]
    coupled = [line for line in deck.splitlines() if line.startswith("Ccouple")]
    assert sorted(line.split()[1] for line in grounded) == sorted(f"xdut.{node}" for node in study.RING_NODES)
    assert all(line.split()[2:] == ["0", "4e-15"] for line in grounded)
    assert sorted(line.split()[1:] for line in coupled) == [
        [f"xdut.ra{stage}", f"xdut.rb{stage}", "5e-16"] for stage in (1, 2, 3)]


def test_no_coupling_by_default():
    print("a case without coupling adds no coupling capacitor")
    deck = study.compose(tuning_spec(study.HERE / "tune.spice", 0.0), study.CORNERS["tt"], None, None)
    assert "Ccouple" not in deck


def test_coupling_on_single_ended_ring_fails():
    print("coupling asked of the single-ended ring fails")
    spec = study.case("test", study.HERE / "ring.spice", load=3e-15, nodes=["n1", "n2", "n3"], coupling=0.5e-15)
    with pytest.raises(SystemExit, match="no antiphase pairs"):
        study.compose(spec, study.CORNERS["tt"], None, None)
