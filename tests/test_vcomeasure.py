"""Tests of the VCO bench measurement"""

import re
from pathlib import Path

import numpy as np
import pytest

from bhilo import vcomeasure
from bhilo.vcomeasure import MeasureError

VDD = 1.2
ROOT = Path(__file__).resolve().parent.parent


def write_record(path, time, clk, vctrl=0.6, supply=VDD, sides=None, current=None):
    """Write a record as the benches do; a tuning record if given a current, a start record if given sides."""
    if sides is not None:
        header = vcomeasure.START_HEADER
    elif current is not None:
        header = vcomeasure.TUNE_HEADER
        current = np.broadcast_to(current, time.shape)
    else:
        header = vcomeasure.HEADER
    lines = [" ".join(header)]
    for index, (instant, value) in enumerate(zip(time, clk)):
        extra = "" if sides is None else f" {sides[0][index]:.9e} {sides[1][index]:.9e}"
        extra += "" if current is None else f" {current[index]:.12e}"
        lines.append(f"{instant:.12e} {value:.9e} {vctrl:.6e} {supply:.6e}{extra}")
    path.write_text("\n".join(lines) + "\n")
    return path


def square(frequency, swing=1.0, stop=80e-9, step=5e-12, phase=0.0):
    """A clock with 20 ps edges around mid-supply, swinging the given share of VDD."""
    time, shape = clock_shape(frequency, stop, step, phase)
    return time, VDD / 2 + swing * VDD * (shape - 0.5)


def between(frequency, low, high):
    """A clock with 20 ps edges from the low to the high share of VDD."""
    time, shape = clock_shape(frequency, 80e-9, 5e-12, 0.0)
    return time, VDD * (low + (high - low) * shape)


def clock_shape(frequency, stop, step, phase):
    time = np.arange(0.0, stop, step)
    cycle = (time * frequency + phase) % 1.0
    edge = 20e-12 * frequency
    shape = np.clip(np.minimum(cycle / edge, (0.5 - cycle) / edge + 1.0), 0.0, 1.0)
    shape[cycle >= 0.5 + edge] = 0.0
    return time, shape


def pulses(starts):
    """CLK low for 80 ns but for 2 ns pulses at the given times."""
    time = np.arange(0.0, 80e-9, 5e-12)
    shape = sum(np.clip(np.minimum((time - start) / 20e-12, (start + 2e-9 - time) / 20e-12), 0.0, 1.0)
                for start in starts)
    return time, VDD * shape


def tuning_folder(folder, frequencies, swings=None, currents=None):
    """Write the vco bench's records, each with a steady supply current (300 uA unless given per point)."""
    swings = swings or {}
    currents = currents or {}
    for point, frequency in zip(vcomeasure.TUNE_POINTS, frequencies):
        vctrl = VDD if point == "top" else float(point)
        if frequency is None:
            time = np.arange(0.0, 80e-9, 5e-12)
            clk = VDD / 2 + 0.003 * np.sin(2 * np.pi * 7e9 * time)
        else:
            time, clk = square(frequency * 1e6, swing=swings.get(point, 1.0))
        write_record(folder / f"clk_{point}", time, clk, vctrl=vctrl, current=currents.get(point, 300e-6))
    return folder


def test_frequency_of_full_swing_clock(tmp_path):
    print("measuring an 800 MHz clock")
    time, clk, _, supply = vcomeasure.read_record(write_record(tmp_path / "r", *square(800e6)))
    assert vcomeasure.clock_frequency(time, clk, supply) == pytest.approx(800.0, rel=1e-3)


def test_swing_just_under_limit_gives_no_value(tmp_path):
    print("a clock at 79 % of VDD gives no frequency")
    time, clk, _, supply = vcomeasure.read_record(write_record(tmp_path / "r", *square(800e6, swing=0.79)))
    assert vcomeasure.clock_frequency(time, clk, supply) is None


def test_swing_just_over_limit_gives_value(tmp_path):
    print("a clock at 81 % of VDD gives its frequency")
    time, clk, _, supply = vcomeasure.read_record(write_record(tmp_path / "r", *square(800e6, swing=0.81)))
    assert vcomeasure.clock_frequency(time, clk, supply) == pytest.approx(800.0, rel=1e-3)


# 64 cycles in 80 ns, of which the first rises at 0 ns with no low before it
@pytest.mark.parametrize("low, expected", [(0.21, 0), (0.19, 63)])
def test_edge_needs_clk_below_low_threshold(low, expected):
    print(f"a clock from {100 * low:.0f} % to 100 % of VDD gives {expected} rising edges")
    time, clk = between(800e6, low, 1.0)
    supply = np.full(time.size, VDD)
    assert len(vcomeasure.rising_edges(time, clk, supply)) == expected


@pytest.mark.parametrize("high, expected", [(0.79, 0), (0.81, 63)])
def test_edge_needs_clk_above_high_threshold(high, expected):
    print(f"a clock from 0 to {100 * high:.0f} % of VDD gives {expected} rising edges")
    time, clk = between(800e6, 0.0, high)
    supply = np.full(time.size, VDD)
    assert len(vcomeasure.rising_edges(time, clk, supply)) == expected


@pytest.mark.parametrize("starts, expected", [([60e-9, 70e-9], None), ([50e-9, 60e-9, 70e-9], 100.0)])
def test_frequency_needs_three_edges(tmp_path, starts, expected):
    print(f"{len(starts)} counted edges in the second half of a record")
    time, clk, _, supply = vcomeasure.read_record(write_record(tmp_path / "r", *pulses(starts)))
    frequency = vcomeasure.clock_frequency(time, clk, supply)
    if expected is None:
        assert frequency is None
    else:
        assert frequency == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("rows", [99, 100])
def test_record_needs_hundred_samples(tmp_path, rows):
    print(f"a record of {rows} samples")
    time, clk = square(800e6)
    path = write_record(tmp_path / "r", time[:rows], clk[:rows])
    if rows < 100:
        with pytest.raises(MeasureError, match="only 99 samples"):
            vcomeasure.read_record(path)
    else:
        assert len(vcomeasure.read_record(path)[0]) == 100


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), 0.6])
def test_record_needs_finite_samples(tmp_path, value):
    print(f"a record with CLK = {value} in one sample")
    time, clk = square(800e6)
    clk[500] = value
    path = write_record(tmp_path / "r", time, clk)
    if np.isfinite(value):
        assert vcomeasure.read_record(path)[1][500] == value
    else:
        with pytest.raises(MeasureError, match="not finite"):
            vcomeasure.read_record(path)


@pytest.mark.parametrize("supply", [0.0, 1e-3])
def test_swing_needs_positive_final_supply(tmp_path, supply):
    print(f"a record whose supply ends at {supply} V")
    time, clk, _, supplies = vcomeasure.read_record(write_record(tmp_path / "r", *square(800e6), supply=supply))
    if supply <= 0:
        with pytest.raises(MeasureError, match="supply is not positive"):
            vcomeasure.swing(clk, supplies)
    else:
        assert vcomeasure.swing(clk, supplies) == pytest.approx(VDD / supply)


def test_stalled_ring_noise_gives_no_value(tmp_path):
    print("millivolt noise around mid-supply gives no frequency")
    rng = np.random.default_rng(1)
    time = np.arange(0.0, 80e-9, 5e-12)
    clk = VDD / 2 + 0.004 * rng.standard_normal(time.size)
    record = vcomeasure.read_record(write_record(tmp_path / "r", time, clk))
    assert vcomeasure.clock_frequency(record[0], record[1], record[3]) is None


def test_ripple_at_mid_supply_is_not_an_edge(tmp_path):
    print("ripple on a slow edge counts once")
    time, clk = square(500e6)
    ripple = 0.08 * np.sin(2 * np.pi * 20e9 * time)
    near_middle = np.abs(clk - VDD / 2) < 0.3
    clk = np.where(near_middle, clk + ripple, clk)
    record = vcomeasure.read_record(write_record(tmp_path / "r", time, clk))
    assert vcomeasure.clock_frequency(record[0], record[1], record[3]) == pytest.approx(500.0, rel=2e-3)


def test_lock_point_interpolates_rising_curve():
    print("lock point between two tuning points")
    volts, kvco = vcomeasure.lock_point([(0.4, 500.0), (0.5, 700.0), (0.6, 900.0)], 640.0)
    assert volts == pytest.approx(0.47)
    assert kvco == pytest.approx(2.0)


def test_lock_point_does_not_bridge_a_stalled_point():
    print("a stalled point between two valued points leaves no lock point")
    assert vcomeasure.lock_point([(0.4, 500.0), (0.5, None), (0.6, 900.0)], 640.0) is None


@pytest.mark.parametrize("curve", [
    [(0.3, None), (0.4, 500.0), (0.5, 700.0), (0.6, None)],
    [(0.6, None), (0.5, 700.0), (0.4, 500.0), (0.3, None)],
])
def test_lock_point_beside_stalled_points(curve):
    print(f"lock point on a valued segment between stalled ends, first point {curve[0]}")
    volts, kvco = vcomeasure.lock_point(curve, 640.0)
    assert volts == pytest.approx(0.47)
    assert kvco == pytest.approx(2.0)


def test_lock_point_takes_segment_of_target_in_either_order():
    print("the bracketing segment is found whatever order the points come in")
    curve = [(0.6, 1000.0), (0.4, 600.0), (0.5, 700.0)]
    assert vcomeasure.lock_point(curve, 640.0)[1] == pytest.approx(1.0)
    assert vcomeasure.lock_point(list(reversed(curve)), 640.0)[1] == pytest.approx(1.0)
    assert vcomeasure.lock_point(curve, 960.0)[1] == pytest.approx(3.0)


def tuning_frequencies():
    return [100 + 120 * index for index in range(len(vcomeasure.TUNE_POINTS))]


def test_tuning_figures(tmp_path):
    print("named figures of a running VCO")
    frequencies = tuning_frequencies()
    figures, _, _ = vcomeasure.measure_tuning(tuning_folder(tmp_path, frequencies))
    for name, point in vcomeasure.NAMED_POINTS.items():
        expected = frequencies[vcomeasure.TUNE_POINTS.index(point)]
        assert figures[name] == pytest.approx(expected, rel=2e-3)
    assert figures["stalled_points"] == 0
    assert figures["swing_min_pct"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("low_point, high_point", [("0", "top"), ("top", "0")])
def test_least_swing_in_both_orders(tmp_path, low_point, high_point):
    print(f"least swing at VCTRL point {low_point}")
    swings = {low_point: 0.85, high_point: 0.95}
    figures, _, _ = vcomeasure.measure_tuning(tuning_folder(tmp_path, tuning_frequencies(), swings))
    assert figures["swing_min_pct"] == pytest.approx(85.0, abs=0.5)


def test_stalled_point_prints_no_frequency(tmp_path):
    print("a stalled ring at 0.2 V leaves f_low_mhz and its supply current out")
    frequencies = tuning_frequencies()
    frequencies[vcomeasure.TUNE_POINTS.index("0.2")] = None
    figures, table, _ = vcomeasure.measure_tuning(tuning_folder(tmp_path, frequencies))
    assert "f_low_mhz" not in figures
    assert figures["stalled_points"] == 1
    assert figures["swing_min_pct"] < 1.0
    row = table[vcomeasure.TUNE_POINTS.index("0.2")]
    assert row[3] is None and row[4] is None


def test_unexpected_tuning_record_fails(tmp_path):
    print("a tuning record that the vco bench does not write is an error")
    tuning_folder(tmp_path, tuning_frequencies())
    write_record(tmp_path / "clk_0.5", *square(800e6))
    with pytest.raises(MeasureError, match="clk_0.5 is not one of the vco bench"):
        vcomeasure.measure_tuning(tmp_path)


def test_missing_record_fails(tmp_path):
    print("a missing tuning record is an error")
    tuning_folder(tmp_path, tuning_frequencies())
    (tmp_path / "clk_0.45").unlink()
    with pytest.raises(MeasureError, match="no such record"):
        vcomeasure.measure_tuning(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time v(clk)\n0 0\n", "header"),
    ("time v(clk) v(vctrl) v(vdd)\n0 0.1 0.6\n", "columns"),
    ("time v(clk) v(vctrl) v(vdd)\n0 0.1 0.6 abc\n", "unparsed"),
])
def test_garbled_record_fails(tmp_path, text, message):
    print(f"garbled record: {message}")
    path = tmp_path / "clk_0"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        vcomeasure.read_record(path)


def test_time_must_increase(tmp_path):
    print("a record whose time runs back is an error")
    time, clk = square(800e6)
    time[500] = time[499]
    with pytest.raises(MeasureError, match="increase"):
        vcomeasure.read_record(write_record(tmp_path / "r", time, clk))


def start_folder(folder, kind, runs):
    """Write start records, one a run given as (CLK, ra3, rb3) and named by its VCTRL point."""
    for point, (clk, side_a, side_b) in runs.items():
        time = np.arange(0.0, 300e-9, 5e-12)
        write_record(folder / f"start_{kind}_{point}", time, clk, sides=(side_a, side_b))
    return folder


def antiphase_runs():
    _, clk = square(700e6, stop=300e-9)
    _, opposite = square(700e6, stop=300e-9, phase=0.5)
    return {point: (clk, clk, opposite) for point in vcomeasure.START_POINTS}


def test_start_swing(tmp_path):
    print("start-up swing of a ring that starts, one that latches and one whose halves run together")
    _, clk = square(700e6, stop=300e-9)
    _, opposite = square(700e6, stop=300e-9, phase=0.5)
    flat = np.full(clk.size, VDD)
    (tmp_path / "ramp").mkdir()
    (tmp_path / "equal").mkdir()
    start_folder(tmp_path / "ramp", "ramp", {"0.2": (clk, clk, opposite), "1.0": (flat, flat, np.zeros(clk.size))})
    start_folder(tmp_path / "equal", "equal", {"0.2": (clk, clk, clk), "1.0": (clk, clk, opposite)})
    ramp = {name: (share, antiphase, swings) for name, share, antiphase, swings, _
            in vcomeasure.measure_start(tmp_path / "ramp", "ramp")}
    equal = {name: (share, antiphase, swings) for name, share, antiphase, swings, _
             in vcomeasure.measure_start(tmp_path / "equal", "equal")}
    assert ramp["start_ramp_0.2"] == (pytest.approx(100.0, abs=1.0), pytest.approx(200.0, abs=2.0), True)
    assert ramp["start_ramp_1.0"] == (pytest.approx(0.0), 0.0, False)
    assert equal["start_equal_0.2"] == (pytest.approx(100.0, abs=1.0), pytest.approx(0.0), True)


@pytest.mark.parametrize("amplitude, expected, swings", [(0.09, 0.0, False), (0.11, 200.0, True)])
def test_antiphase_needs_stage_swing(tmp_path, amplitude, expected, swings):
    print(f"ra3 swinging {100 * amplitude:.0f} % of VDD in antiphase with rb3")
    _, clk = square(700e6, stop=300e-9)
    side_a = VDD / 2 + amplitude * (clk - VDD / 2)
    side_b = VDD - side_a
    start_folder(tmp_path, "equal", {point: (clk, side_a, side_b) for point in vcomeasure.START_POINTS})
    for _, _, antiphase, stage_swings, _ in vcomeasure.measure_start(tmp_path, "equal"):
        assert antiphase == pytest.approx(expected, abs=2.0)
        assert stage_swings is swings


@pytest.mark.parametrize("kind", vcomeasure.START_KINDS)
@pytest.mark.parametrize("point", vcomeasure.START_POINTS)
def test_missing_start_record_fails(tmp_path, kind, point):
    print(f"the {kind} start bench without its record at VCTRL = {point} V")
    start_folder(tmp_path, kind, antiphase_runs())
    (tmp_path / f"start_{kind}_{point}").unlink()
    with pytest.raises(MeasureError, match=f"no record start_{kind}_{point}"):
        vcomeasure.measure_start(tmp_path, kind)


@pytest.mark.parametrize("name", ["start_ramp_0.3", "start_equal_0.2"])
def test_unexpected_start_record_fails(tmp_path, name):
    print(f"a ramp run folder that also holds {name}")
    runs = antiphase_runs()
    start_folder(tmp_path, "ramp", runs)
    (tmp_path / name).write_text((tmp_path / "start_ramp_0.2").read_text())
    with pytest.raises(MeasureError, match=f"record {name} is not one of the ramp bench"):
        vcomeasure.measure_start(tmp_path, "ramp")


def test_start_records_in_bench_order(tmp_path):
    print("each start record is read once, in the order of the VCTRL points")
    start_folder(tmp_path, "ramp", antiphase_runs())
    names = [result[0] for result in vcomeasure.measure_start(tmp_path, "ramp")]
    assert names == [f"start_ramp_{point}" for point in vcomeasure.START_POINTS]


@pytest.mark.parametrize("kind", vcomeasure.START_KINDS)
def test_start_bench_writes_the_expected_records(kind):
    print(f"bench/vco_{kind}.spice runs VCTRL at {' and '.join(vcomeasure.START_POINTS)} V")
    control = (ROOT / "bench" / f"vco_{kind}.spice").read_text().split(".control", 1)[1]
    assert re.search(r"^\s*foreach vc (.+)$", control, re.M).group(1).split() == vcomeasure.START_POINTS
    assert re.search(r"^\s*wrdata (\S+)", control, re.M).group(1) == f"start_{kind}_$vc"


def test_start_record_needs_ring_outputs(tmp_path):
    print("a start record without the ring outputs is an error")
    start_folder(tmp_path, "ramp", antiphase_runs())
    write_record(tmp_path / "start_ramp_0.2", *square(700e6, stop=300e-9))
    with pytest.raises(MeasureError, match="header"):
        vcomeasure.measure_start(tmp_path, "ramp")


def test_main_fails_without_records(tmp_path, monkeypatch, capsys):
    print("the post script fails in an empty run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeasure.main(["tune"]) == 1
    assert vcomeasure.main(["start", "ramp"]) == 1
    assert "no record start_ramp_0.2 start_ramp_1.0" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["other"], ["start"], ["start", "nokind"], ["tune", "ramp"],
                                  ["start", "ramp", "equal"]])
def test_main_bad_usage(tmp_path, monkeypatch, capsys, argv):
    print(f"the post script refuses the arguments {argv}")
    start_folder(tmp_path, "ramp", antiphase_runs())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeasure.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_main_prints_zero_where_ra3_does_not_swing(tmp_path, monkeypatch, capsys):
    print("the post script prints start_diff_pct = 0 for a latched ring, with a comment")
    _, clk = square(700e6, stop=300e-9)
    _, opposite = square(700e6, stop=300e-9, phase=0.5)
    flat = np.full(clk.size, VDD)
    start_folder(tmp_path, "equal", {"0.2": (clk, clk, opposite), "1.0": (flat, flat, np.zeros(clk.size))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeasure.main(["start", "equal"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if not line.startswith("*")]
    diffs = [float(line.split("=")[1]) for line in figures if line.startswith("start_diff_pct = ")]
    assert len(diffs) == 2
    assert diffs[0] == pytest.approx(200.0, abs=2.0)
    assert diffs[1] == 0.0
    assert len([line for line in figures if line.startswith("start_swing_pct = ")]) == 2
    assert "* start_equal_1.0: ra3 swings less than 10 % of VDD, so start_diff_pct reads 0" in lines


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("the post script prints name = number lines, and the supply current of each point")
    tuning_folder(tmp_path, tuning_frequencies())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeasure.main(["tune"]) == 0
    output = capsys.readouterr().out
    assert "f_low_mhz = " in output
    assert "kvco_n16_ghz_per_v = " in output
    assert "idd_800_ua = 300\n" in output
    assert "* VCTRL (V)  swing (%)  f (MHz)  IDD (uA)" in output
    assert len([line for line in output.splitlines() if line.endswith("   300.0")]) == len(vcomeasure.TUNE_POINTS)


# Supply current

def spiky_current(time, frequency, steady, peak):
    """A steady current plus a 100 ps triangle of the given peak at the start of every CLK period."""
    offset = (time * frequency) % 1.0 / frequency
    return steady + peak * np.clip(1.0 - np.abs(offset - 50e-12) / 50e-12, 0.0, None)


def test_supply_current_over_whole_periods(tmp_path):
    print("200 uA plus a 1 mA, 100 ps triangle every period of 800 MHz averages 240 uA")
    time, clk = square(800e6, stop=80.9e-9)
    current = spiky_current(time, 800e6, 200e-6, 1e-3)
    path = write_record(tmp_path / "clk_0.6", time, clk, current=current)
    time, clk, _, supply, current = vcomeasure.read_record(path, vcomeasure.TUNE_HEADER)
    assert vcomeasure.supply_current(time, clk, supply, current) == pytest.approx(240.0, rel=1e-6)


def test_supply_current_needs_a_frequency(tmp_path):
    print("a clock at 79 % of VDD gives no supply current")
    time, clk = square(800e6, swing=0.79)
    path = write_record(tmp_path / "clk_0.6", time, clk, current=300e-6)
    time, clk, _, supply, current = vcomeasure.read_record(path, vcomeasure.TUNE_HEADER)
    assert vcomeasure.supply_current(time, clk, supply, current) is None


def test_average_window_must_lie_inside_record():
    print("an average over a window that leaves the record is an error")
    time = np.linspace(0.0, 1e-9, 101)
    signal = np.ones(time.size)
    assert vcomeasure.average_between(time, signal, 0.2e-9, 0.7e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="not inside the record"):
        vcomeasure.average_between(time, signal, 0.5e-9, 1.1e-9)


@pytest.mark.parametrize("curve", [
    [(0.6, 700.0, 300.0), (0.7, 900.0, 500.0)],
    [(0.7, 900.0, 500.0), (0.6, 700.0, 300.0)],
])
def test_current_interpolated_in_frequency(curve):
    print(f"supply current at 800 MHz between two points, first point {curve[0]}")
    assert vcomeasure.current_at(curve, 800.0) == pytest.approx(400.0)


@pytest.mark.parametrize("curve", [
    [(0.6, 780.0, 350.0), (0.7, 900.0, 300.0)],
    [(0.7, 900.0, 300.0), (0.6, 780.0, 350.0)],
])
def test_current_falling_with_frequency_in_either_order(curve):
    print(f"a current that falls as the frequency rises, first point {curve[0]}")
    assert vcomeasure.current_at(curve, 800.0) == pytest.approx(350.0 - 50.0 * 20.0 / 120.0)


@pytest.mark.parametrize("curve", [
    [(0.6, 500.0, 200.0), (0.7, 799.0, 300.0)],
    [(0.6, 801.0, 200.0), (0.7, 900.0, 300.0)],
    [(0.6, 700.0, 300.0), (0.7, None, None), (0.8, 900.0, 500.0)],
    [(0.6, 700.0, 300.0)],
])
def test_no_current_where_800_mhz_is_not_bracketed(curve):
    print(f"no supply current from the curve {curve}")
    assert vcomeasure.current_at(curve, 800.0) is None


def test_current_at_first_crossing():
    print("a curve that rises through 800 MHz twice gives the current at the first crossing")
    curve = [(0.5, 700.0, 300.0), (0.6, 900.0, 500.0), (0.7, 750.0, 600.0), (0.8, 850.0, 700.0)]
    assert vcomeasure.current_at(curve, 800.0) == pytest.approx(400.0)


def test_tuning_figures_without_800_mhz(tmp_path):
    print("a tuning curve that stays below 800 MHz prints no supply current")
    frequencies = [100 + 70 * index for index in range(len(vcomeasure.TUNE_POINTS))]
    figures, table, _ = vcomeasure.measure_tuning(tuning_folder(tmp_path, frequencies))
    assert max(row[3] for row in table) < 800
    assert "idd_800_ua" not in figures
    assert all(row[4] == pytest.approx(300.0) for row in table)


def test_tuning_record_without_current_fails(tmp_path):
    print("a tuning record without the supply current column is an error")
    tuning_folder(tmp_path, tuning_frequencies())
    write_record(tmp_path / "clk_0.65", *square(700e6), vctrl=0.65)
    with pytest.raises(MeasureError, match="clk_0.65: header is not .* i\\(vidd\\)"):
        vcomeasure.measure_tuning(tmp_path)


@pytest.mark.parametrize("value, message", [("abc", "unparsed"), ("nan", "not finite"), ("", "columns")])
def test_garbled_current_fails(tmp_path, value, message):
    print(f"a tuning record whose supply current reads '{value}' in one sample")
    tuning_folder(tmp_path, tuning_frequencies())
    path = tmp_path / "clk_0.65"
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    lines[3000] = " ".join(fields[:-1] + [value])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        vcomeasure.measure_tuning(tmp_path)


@pytest.mark.parametrize("current", [599.9, 600.1])
def test_current_just_either_side_of_the_row(tmp_path, monkeypatch, capsys, current):
    print(f"the post script prints idd_800_ua = {current} for {current} uA at the points around 800 MHz")
    currents = {point: 100e-6 + 50e-6 * index for index, point in enumerate(vcomeasure.TUNE_POINTS)}
    currents["0.65"] = currents["0.75"] = current * 1e-6
    tuning_folder(tmp_path, tuning_frequencies(), currents=currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeasure.main(["tune"]) == 0
    assert f"idd_800_ua = {current}" in capsys.readouterr().out.splitlines()
