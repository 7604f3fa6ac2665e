"""VCO bench measurement"""

import os
import sys
from pathlib import Path

import numpy as np

# CLK must swing this share of VDD before a frequency is read from it
SWING_MIN = 0.8

# hysteresis thresholds of a counted rising edge, as shares of VDD
EDGE_LOW = 0.2
EDGE_HIGH = 0.8

# tuning points of the vco bench, named as the deck names its files
TUNE_POINTS = ["0", "0.2", "0.3", "0.45", "0.55", "0.65", "0.75", "0.85", "1.0", "top"]
NAMED_POINTS = {
    "f_low_mhz": "0.2",
    "f_win_low_mhz": "0.45",
    "f_win_high_mhz": "0.85",
    "f_high_mhz": "1.0",
    "f_max_mhz": "top",
}

# lock points, N times the 40 MHz reference
LOCK_POINTS = {"n16": 640.0, "n24": 960.0}

# frequency of the supply-current row, N = 20
SUPPLY_POINT_MHZ = 800.0

HEADER = ["time", "v(clk)", "v(vctrl)", "v(vdd)"]

# tuning records also hold the VCO's own supply current
TUNE_HEADER = HEADER + ["i(vidd)"]

# start benches, named as the decks name their records
START_KINDS = ("ramp", "equal")
START_POINTS = ["0.2", "1.0"]

# ra3 must swing this share of VDD before its antiphase share is read
STAGE_SWING_MIN = 0.1

# start-up records also hold the last ring stage's two outputs
START_HEADER = HEADER + ["v(xdut.ra3)", "v(xdut.rb3)"]


class MeasureError(Exception):
    pass


def read_record(path, header=HEADER):
    """Read one wrdata record of time, CLK, VCTRL and VDD, and any further columns the header names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise MeasureError(f"{path}: header is not {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value in '{line.strip()}'") from None
    if len(rows) < 100:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return tuple(data[:, column] for column in range(len(header)))


def window(time, *signals, start=0.5):
    """Keep the part of a record after the given share of its length."""
    keep = time >= time[0] + start * (time[-1] - time[0])
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def peak_to_peak(signal):
    return signal.max() - signal.min()


def swing(clk, supply):
    """Peak-to-peak CLK as a share of the supply at the end."""
    if supply[-1] <= 0:
        raise MeasureError("supply is not positive at the end of the record")
    return peak_to_peak(clk) / supply[-1]


def rising_edges(time, clk, supply):
    """Times of rising edges through VDD/2 that fall below 20 % and reach 80 % of VDD."""
    low = EDGE_LOW * supply
    high = EDGE_HIGH * supply
    middle = 0.5 * supply
    edges = []
    armed = False
    pending = None
    for index in range(1, len(time)):
        value = clk[index]
        if value < low[index]:
            armed = True
            pending = None
        if armed and pending is None and clk[index - 1] < middle[index - 1] <= value:
            # interpolate the mid-supply crossing
            before = clk[index - 1] - middle[index - 1]
            after = value - middle[index]
            share = before / (before - after)
            pending = time[index - 1] + share * (time[index] - time[index - 1])
        if pending is not None and value >= high[index]:
            edges.append(pending)
            pending = None
            armed = False
    return edges


def counted_edges(time, clk, supply):
    """Counted rising edges over the second half of a record, or None unless CLK swings fully."""
    time, clk, supply = window(time, clk, supply)
    if swing(clk, supply) < SWING_MIN:
        return None
    edges = rising_edges(time, clk, supply)
    if len(edges) < 3:
        return None
    return edges


def clock_frequency(time, clk, supply):
    """CLK frequency in MHz over the second half of a record, or None unless CLK swings fully."""
    edges = counted_edges(time, clk, supply)
    if edges is None:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def average_between(time, signal, start, stop):
    """Time average of a sampled signal from start to stop, linear between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (stop - start))


def supply_current(time, clk, supply, current):
    """Average supply current in uA over whole CLK periods, or None where CLK gives no frequency.

    The periods run from the first to the last counted rising edge of the window
    that the frequency is read in."""
    edges = counted_edges(time, clk, supply)
    if edges is None:
        return None
    return 1e6 * average_between(time, current, edges[0], edges[-1])


def bracket(curve, target):
    """The first two neighbours of a tuning curve, in order of VCTRL, whose frequencies rise through the target.

    Each point starts with VCTRL and frequency. Neighbours are paired on the whole
    curve, so a segment that ends at a point without a value is skipped rather than
    bridged across the stalled point."""
    points = sorted(curve, key=lambda point: point[0])
    for first, second in zip(points, points[1:]):
        if first[1] is None or second[1] is None:
            continue
        if first[1] <= target < second[1]:
            return first, second
    return None


def lock_point(curve, target):
    """VCTRL and Kvco (GHz/V) where a rising tuning curve first reaches the target in MHz."""
    found = bracket(curve, target)
    if found is None:
        return None
    (v1, f1, *_), (v2, f2, *_) = found
    slope = (f2 - f1) / (v2 - v1)
    return v1 + (target - f1) / slope, slope / 1000.0


def current_at(curve, target):
    """Supply current where a rising tuning curve of (VCTRL, MHz, uA) first reaches the target in MHz.

    The current is interpolated linearly in frequency between the two points that
    bracket the target."""
    found = bracket(curve, target)
    if found is None:
        return None
    (_, f1, i1), (_, f2, i2) = found
    return i1 + (target - f1) / (f2 - f1) * (i2 - i1)


def measure_tuning(folder):
    """Figures of the vco bench from its records in a run folder."""
    figures = {}
    table = []
    swings = []
    curve = []
    supply_end = None
    expected = {f"clk_{point}" for point in TUNE_POINTS}
    foreign = sorted({path.name for path in Path(folder).glob("clk_*")} - expected)
    if foreign:
        raise MeasureError(f"{folder}: record {' '.join(foreign)} is not one of the vco bench")
    for point in TUNE_POINTS:
        time, clk, vctrl, supply, current = read_record(Path(folder) / f"clk_{point}", TUNE_HEADER)
        share = swing(*window(time, clk, supply)[1:])
        frequency = clock_frequency(time, clk, supply)
        average = supply_current(time, clk, supply, current)
        swings.append(share)
        curve.append((float(vctrl[-1]), frequency, average))
        table.append((point, float(vctrl[-1]), share, frequency, average))
        supply_end = supply[-1]

    for name, point in NAMED_POINTS.items():
        frequency = curve[TUNE_POINTS.index(point)][1]
        if frequency is not None:
            figures[name] = frequency

    figures["swing_min_pct"] = 100.0 * min(swings)
    figures["stalled_points"] = sum(1 for point in curve if point[1] is None)

    for label, target in LOCK_POINTS.items():
        found = lock_point(curve, target)
        if found is not None:
            figures[f"vlock_{label}_v"], figures[f"kvco_{label}_ghz_per_v"] = found

    current = current_at(curve, SUPPLY_POINT_MHZ)
    if current is not None:
        figures["idd_800_ua"] = current

    return figures, table, supply_end


def start_records(folder, kind):
    """Paths of the start records that the bench of the given kind writes, all of them present."""
    folder = Path(folder)
    expected = [f"start_{kind}_{point}" for point in START_POINTS]
    present = {path.name for path in folder.glob("start_*")}
    return require_records(folder, expected, present, kind)


def require_records(folder, expected, present, kind):
    """Paths of the expected records, refusing a missing one and a present one that the bench does not write."""
    missing = [name for name in expected if name not in present]
    if missing:
        raise MeasureError(f"{folder}: no record {' '.join(missing)}")
    foreign = sorted(set(present) - set(expected))
    if foreign:
        raise MeasureError(f"{folder}: record {' '.join(foreign)} is not one of the {kind} bench")
    return [Path(folder) / name for name in expected]


def start_figures(path):
    """CLK swing, antiphase share, whether ra3 swings, and CLK frequency of one start record.

    A ring whose two halves oscillate together still gives CLK at full swing, so the
    peak-to-peak of ra3 - rb3 over that of ra3 tells the modes apart: near 200 % in
    antiphase, near 0 in phase. It reads 0 where ra3 barely moves."""
    time, clk, _, supply, side_a, side_b = read_record(path, START_HEADER)
    _, clk_end, supply_end, end_a, end_b = window(time, clk, supply, side_a, side_b, start=2.0 / 3.0)
    share = 100.0 * swing(clk_end, supply_end)
    own = peak_to_peak(end_a)
    stage_swings = bool(own >= STAGE_SWING_MIN * supply_end[-1])
    antiphase = 100.0 * peak_to_peak(end_a - end_b) / own if stage_swings else 0.0
    return share, antiphase, stage_swings, clock_frequency(time, clk, supply)


def measure_start(folder, kind):
    """Figures of each start record that the bench of the given kind writes."""
    if kind not in START_KINDS:
        raise MeasureError(f"no start bench of kind {kind}")
    return [(record.name, *start_figures(record)) for record in start_records(folder, kind)]


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def usage():
    print("usage: python -m bhilo.vcomeasure tune | start " + "|".join(START_KINDS), file=sys.stderr)
    return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    tune = argv == ["tune"]
    start = len(argv) == 2 and argv[0] == "start" and argv[1] in START_KINDS
    if not (tune or start):
        return usage()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if tune:
            print(f"* reading the tuning records in {folder}")
            figures, table, supply_end = measure_tuning(folder)
            print(f"* VDD {supply_end:.3f} V")
            print("* VCTRL (V)  swing (%)  f (MHz)  IDD (uA)")
            for _, volts, share, frequency, current in table:
                shown = "no value" if frequency is None else f"{frequency:.1f}"
                shown_current = "no value" if current is None else f"{current:.1f}"
                print(f"* {volts:8.3f}  {100 * share:8.1f}  {shown:>8}  {shown_current:>8}")
            for name, value in figures.items():
                print(f"{name} = {format_value(value)}")
        else:
            print(f"* reading the {argv[1]} start records in {folder}")
            for name, share, antiphase, stage_swings, frequency in measure_start(folder, argv[1]):
                shown = "no value" if frequency is None else f"{frequency:.1f} MHz"
                print(f"* {name}: CLK swing {share:.1f} %, ra3 - rb3 over ra3 {antiphase:.1f} %, {shown}")
                if not stage_swings:
                    print(f"* {name}: ra3 swings less than {100 * STAGE_SWING_MIN:.0f} % of VDD, "
                          "so start_diff_pct reads 0")
                print(f"start_swing_pct = {share:.4g}")
                print(f"start_diff_pct = {antiphase:.4g}")
    except MeasureError as error:
        print(f"vcomeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
