"""Divider bench measurement"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .vcomeasure import EDGE_HIGH, MeasureError, read_record, require_records, rising_edges

HEADER = ["time", "clk", "out", "vdd"]

# records of each bench, in the order they are printed
RECORDS = {
    "div23": ["div23_s", "div23_m", "div23_l"],
    "div23_low": ["low_s", "low_m", "low_l"],
    "div": ["div"],
}

# first part of every record name a bench may write
STEMS = {"div23": "div23", "div23_low": "low", "div": "div"}

# moduli each bench can run at
MODULI = {"div23": range(2, 4), "div23_low": range(2, 4), "div": range(16, 32)}

# whole output periods needed after the settling one
PERIODS_MIN = 3


def read_modulus(kind):
    """The modulus N that the bench of the given kind ran at, from SIGNOFF_MODULUS."""
    text = os.environ.get("SIGNOFF_MODULUS")
    if text is None:
        raise MeasureError("SIGNOFF_MODULUS is not set")
    # signoff passes a parameter as a number, so 3 may arrive as 3.0
    if not re.fullmatch(r"[0-9]+(\.0*)?", text.strip()):
        raise MeasureError(f"SIGNOFF_MODULUS '{text}' is not a positive integer")
    modulus = int(float(text))
    moduli = MODULI[kind]
    if modulus not in moduli:
        raise MeasureError(f"SIGNOFF_MODULUS {modulus} is outside {moduli[0]} to {moduli[-1]} "
                           f"for the {kind} bench")
    return modulus


def holds_record(path):
    with open(path, errors="replace") as file:
        return file.readline().split() == HEADER


def bench_records(folder, kind):
    """Paths of the records that the bench of the given kind writes, all of them present.

    A file named after the stem and an underscore is taken as a record of the
    bench whatever it holds. Any other file whose name starts with the stem
    counts only if it begins with the record header, so a deck or log of the
    same name can lie beside the div record."""
    folder = Path(folder)
    expected = RECORDS[kind]
    stem = STEMS[kind]
    present = {path.name for path in folder.glob(f"{stem}*") if path.is_file()
               and (path.name in expected or path.name.startswith(f"{stem}_") or holds_record(path))}
    return require_records(folder, expected, present, kind)


def describe_periods(number):
    return f"{number} output period{'' if number == 1 else 's'}"


def count_periods(time, clk, out, supply, modulus):
    """Input cycles in each output period after the first, and the reason where they give no value."""
    inputs = np.array(rising_edges(time, clk, supply))
    outputs = rising_edges(time, out, supply)

    # skip the settling period
    periods = list(zip(outputs[1:-1], outputs[2:]))
    counts = [int(np.sum((inputs > start) & (inputs <= stop))) for start, stop in periods]

    # give the reason for no value
    if not np.any(out >= EDGE_HIGH * supply):
        return counts, f"OUT never reaches {100 * EDGE_HIGH:.0f} % of VDD"
    if len(counts) < PERIODS_MIN:
        return counts, f"only {describe_periods(len(counts))} after the first"

    # An output that stops dividing near the end would pass on the periods before it
    # stopped, so the input cycles after the last output edge are counted as well.
    # Up to 2N of them are allowed for an output edge that lags its input edge or
    # falls past the end of the record.
    tail = int(np.sum(inputs > outputs[-1]))
    if tail > 2 * modulus:
        return counts, f"OUT has no rising edge in the last {tail} input cycles"
    return counts, None


def ratio_error(counts, modulus):
    """Largest difference in input cycles between an output period and N."""
    return max(abs(count - modulus) for count in counts)


def measure(folder, kind, modulus):
    """Name, input cycles per output period and reason for no value, of each record of the bench."""
    results = []
    for path in bench_records(folder, kind):
        time, clk, out, supply = read_record(path, HEADER)
        results.append((path.name, *count_periods(time, clk, out, supply, modulus)))
    return results


def usage():
    print("usage: python -m bhilo.divmeasure " + " | ".join(RECORDS) + " (N in $SIGNOFF_MODULUS)",
          file=sys.stderr)
    return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in RECORDS:
        return usage()
    kind = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        modulus = read_modulus(kind)
        print(f"* reading the {kind} records in {folder}, N = {modulus}")
        results = measure(folder, kind, modulus)
    except MeasureError as error:
        print(f"divmeasure: {error}", file=sys.stderr)
        return 1

    # print every value, then fail on a record without one
    failed = []
    for name, counts, reason in results:
        if reason is not None:
            print(f"* {name}: no value, {reason}")
            failed.append(name)
            continue
        print(f"* {name}: {describe_periods(len(counts))} after the first, "
              f"counts {' '.join(str(count) for count in counts)}")
        print(f"ratio_error = {ratio_error(counts, modulus)}")
    if failed:
        print(f"divmeasure: no ratio_error from {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
