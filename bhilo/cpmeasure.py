"""Charge pump bench measurement"""

import math
import os
import sys
from pathlib import Path

# columns of every record, as the decks write them
HEADER = ["v-sweep", "v(vctrl)", "v(c2)", "i(vvctrl)", "i(vc2)"]

# sweep points of the decks in V, and the judged range of VCTRL
SWEEP = [round(0.2 + 0.05 * step, 2) for step in range(17)]
JUDGED_LOW = 0.3
JUDGED_HIGH = 0.9
ACQ_POINTS = [0.05, 0.85]
LEAK_POINTS = [round(0.3 + 0.1 * step, 1) for step in range(7)]

# a source under 10 nA is dead, whatever the decks' node shunts carry
DEAD_UA = 0.01

# records of each bench, with their sweep points
PUMP_RECORDS = {"cp_up": SWEEP, "cp_dn": SWEEP, "cp_acq": ACQ_POINTS}
LEAK_RECORDS = {"leak_lock_high": LEAK_POINTS, "leak_lock_low": LEAK_POINTS}

# a sweep value or a forced node must lie this close to its point, in V
POINT_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def read_record(path, points):
    """{point: (current into VCTRL, current into C2)} in A from one wrdata record of a DC sweep.

    The record must hold exactly the given sweep points in order, with VCTRL and C2 at
    each point, and only finite values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise MeasureError(f"{path}: header is not {' '.join(HEADER)}")
    rows = lines[1:]
    if len(rows) != len(points):
        raise MeasureError(f"{path}: {len(rows)} points, not {len(points)}")
    currents = {}
    for number, (line, point) in enumerate(zip(rows, points), start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, not {len(HEADER)}")
        try:
            sweep, vctrl, c2, into_vctrl, into_c2 = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in (sweep, vctrl, c2, into_vctrl, into_c2)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if abs(sweep - point) > POINT_TOLERANCE:
            raise MeasureError(f"{path}:{number}: sweep point {sweep:.6g} V, not {point:g} V")
        if abs(vctrl - point) > POINT_TOLERANCE or abs(c2 - point) > POINT_TOLERANCE:
            raise MeasureError(f"{path}:{number}: VCTRL {vctrl:.6g} V and C2 {c2:.6g} V, not both {point:g} V")
        currents[point] = (into_vctrl, into_c2)
    return currents


def read_records(folder, records, prefix):
    """Every record of one bench, all of them present, and no other record of the same prefix."""
    folder = Path(folder)
    present = {path.name for path in folder.glob(f"{prefix}*")}
    missing = [name for name in records if name not in present]
    if missing:
        raise MeasureError(f"{folder}: no record {' '.join(missing)}")
    foreign = sorted(present - set(records))
    if foreign:
        raise MeasureError(f"{folder}: record {' '.join(foreign)} is not one of the bench's")
    return {name: read_record(folder / name, points) for name, points in records.items()}


def mismatch_pct(up, down):
    """|Iup - Idn| over their mean, in percent."""
    return 100.0 * abs(up - down) / ((up + down) / 2.0)


def worst_mismatch(currents, low, high):
    """Largest mismatch and its point among the points from low to high, of {point: (Iup, Idn)}."""
    inside = [point for point in currents if low - POINT_TOLERANCE <= point <= high + POINT_TOLERANCE]
    if not inside:
        raise MeasureError(f"no point from {low:g} to {high:g} V")
    return max((mismatch_pct(*currents[point]), point) for point in inside)


def pump_currents(up_record, down_record):
    """{point: (Iup, Idn)} in uA, both as magnitudes, from the UP and DN records.

    Iup is the current pushed into VCTRL with UP on, and Idn the current pulled out of
    it with DN on. Either must be positive at every point, or the pump is dead there."""
    currents = {}
    for point, (into_vctrl, _) in up_record.items():
        up = 1e6 * into_vctrl
        down = -1e6 * down_record[point][0]
        if up < DEAD_UA:
            raise MeasureError(f"Iup is {up + 0.0:.4g} uA at {point:g} V, so UP pushes no current into VCTRL")
        if down < DEAD_UA:
            raise MeasureError(f"Idn is {down + 0.0:.4g} uA at {point:g} V, so DN pulls no current out of VCTRL")
        currents[point] = (up, down)
    return currents


def measure_pump(folder):
    """Figures of the cp bench, and a table of its points, from its records in a run folder."""
    records = read_records(folder, PUMP_RECORDS, "cp_")
    currents = pump_currents(records["cp_up"], records["cp_dn"])
    judged = [point for point in SWEEP if JUDGED_LOW - POINT_TOLERANCE <= point <= JUDGED_HIGH + POINT_TOLERANCE]

    figures = []
    worst, worst_point = worst_mismatch(currents, JUDGED_LOW, JUDGED_HIGH)
    figures.append(("mismatch_pct", worst))
    for point in judged:
        figures += [("current_ua", currents[point][0]), ("current_ua", currents[point][1])]
    wide, wide_point = worst_mismatch(currents, SWEEP[0], SWEEP[-1])
    figures.append(("mismatch_wide_pct", wide))
    for point in ACQ_POINTS:
        figures.append(("acq_up_ua", 1e6 * sum(records["cp_acq"][point])))

    table = [(point, *currents[point], mismatch_pct(*currents[point]), point in judged) for point in SWEEP]
    acquisition = [(point, *(1e6 * current for current in records["cp_acq"][point])) for point in ACQ_POINTS]
    return figures, table, acquisition, (worst_point, wide_point)


def largest_leak(leaks):
    """The largest |net leak| and where it is, of [(LOCK state, point, net leak)]."""
    if not leaks:
        raise MeasureError("no leak point")
    return max(((abs(net), lock, point) for lock, point, net in leaks), key=lambda leak: leak[0])


def measure_leak(folder):
    """[(LOCK state, point, into VCTRL, into C2, net)] in uA from the cp_leak bench's records."""
    records = read_records(folder, LEAK_RECORDS, "leak_")
    leaks = []
    for name, record in records.items():
        lock = name.rsplit("_", 1)[1]
        for point in LEAK_POINTS:
            into_vctrl, into_c2 = (1e6 * current for current in record[point])
            leaks.append((lock, point, into_vctrl, into_c2, into_vctrl + into_c2))
    return leaks


def format_value(value):
    return f"{value:.6g}"


def print_pump(folder):
    print(f"* reading the charge pump records in {folder}")
    figures, table, acquisition, (worst_point, wide_point) = measure_pump(folder)
    print("* VCTRL (V)  Iup (uA)  Idn (uA)  mismatch (%)")
    for point, up, down, mismatch, judged in table:
        mark = "" if judged else "  (wide range only)"
        print(f"* {point:8.2f}  {up:8.4f}  {down:8.4f}  {mismatch:8.4f}{mark}")
    print(f"* largest mismatch at {worst_point:g} V, over the wide range at {wide_point:g} V")
    for point, into_vctrl, into_c2 in acquisition:
        print(f"* LOCK low, UP on at {point:g} V: {into_vctrl:.4f} uA into VCTRL, {into_c2:.4f} uA into C2")
    for name, value in figures:
        print(f"{name} = {format_value(value)}")


def print_leak(folder):
    print(f"* reading the leakage records in {folder}")
    leaks = measure_leak(folder)
    largest, lock, point = largest_leak([(lock, point, net) for lock, point, _, _, net in leaks])
    print("* LOCK  VCTRL (V)  into VCTRL (uA)  into C2 (uA)")
    for lock_state, volts, into_vctrl, into_c2, _ in leaks:
        print(f"* {lock_state:4}  {volts:8.2f}  {into_vctrl:14.6g}  {into_c2:12.6g}")
    print(f"* largest net leak {format_value(largest)} uA with LOCK {lock} at {point:g} V")
    for _, _, into_vctrl, into_c2, net in leaks:
        print(f"leak_ua = {format_value(abs(net))}")
        print(f"leak_vctrl_ua = {format_value(into_vctrl)}")
        print(f"leak_c2_ua = {format_value(into_c2)}")


BENCHES = {"cp": print_pump, "cp_leak": print_leak}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m bhilo.cpmeasure " + " | ".join(BENCHES), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"cpmeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
