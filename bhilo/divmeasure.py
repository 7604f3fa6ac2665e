"""Divider bench measurement"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .vcomeasure import (EDGE_HIGH, MeasureError, average_between, clock_frequency, read_record, require_records,
                         rising_edges)

HEADER = ["time", "clk", "out", "vdd"]

# records of each bench that counts periods at one modulus, in the order they are printed
RECORDS = {
    "div23": ["div23_s", "div23_m", "div23_l"],
    "div23_low": ["low_s", "low_m", "low_l"],
    "div": ["div"],
    "div_low": ["div_low"],
}

# first part of every record name a bench may write
STEMS = {"div23": "div23", "div23_low": "low", "div": "div", "div_low": "div_low"}

# moduli each bench can run at
MODULI = {"div23": range(2, 4), "div23_low": range(2, 4), "div": range(16, 32), "div_low": range(16, 32)}

# margin bench: the VCO's CLK, the divider with its P bits, and the first cell alone at each factor
VCO_HEADER = ["time", "clk", "vdd"]
CHAIN_HEADER = HEADER + ["p0", "p1", "p2", "p3"]
FIRST_HEADER = HEADER + ["p"]
# 1.21 in place of 1.2, so that the step at the div_first_margin row's bar lies clear of the
# 0.05 % by which two frequency readings of one clock differ
FIRST_FACTORS = ["1.0", "1.1", "1.21", "1.3", "1.4", "1.5", "1.6"]
CHAIN_BASE = 16
FIRST_PERIODS = 3

# supply-current bench: the divider's own supply current at N = 20
IDD_HEADER = HEADER + ["idd"]
IDD_MODULUS = 20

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


def rounded_down(value, digits):
    """The value printed with the given decimals, rounded towards minus infinity, so that a
    figure under a least limit never prints as the limit."""
    return f"{math.floor(value * 10 ** digits) / 10 ** digits:.{digits}f}"


def rounded_up(value, digits):
    """The value printed with the given decimals, rounded towards plus infinity, so that a
    figure over a greatest limit never prints as the limit."""
    return f"{math.ceil(value * 10 ** digits) / 10 ** digits:.{digits}f}"


def segments(time, code):
    """Spans of constant code, as (code, start, stop) in time order."""
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(code)]))
    return [(int(code[start]), time[start], time[stop - 1]) for start, stop in zip(starts, stops)]


def periods_in(inputs, outputs, start, stop):
    """Input cycles in each output period that lies whole inside start to stop."""
    inside = [edge for edge in outputs if start < edge <= stop]
    return [int(np.sum((inputs > first) & (inputs <= second))) for first, second in zip(inside, inside[1:])]


def chain_moduli(time, clk, out, supply, bits):
    """Each modulus of the chain record with the input cycles in its last two output periods.

    A modulus is read from the P bits, and each window of one modulus must hold at
    least two whole output periods after its first output edge. Returns a list of
    (modulus, counts, reason), with reason None where the window divided."""
    inputs = np.array(rising_edges(time, clk, supply))
    outputs = rising_edges(time, out, supply)
    code = sum((bit > 0.5 * supply).astype(int) << index for index, bit in enumerate(bits))
    results = []
    for value, start, stop in segments(time, code):
        modulus = CHAIN_BASE + value
        counts = periods_in(inputs, outputs, start, stop)
        if len(counts) < 2:
            results.append((modulus, counts, f"only {describe_periods(len(counts))} in its window"))
        elif any(count != modulus for count in counts[-2:]):
            results.append((modulus, counts, "a period of the last two is not N"))
        else:
            results.append((modulus, counts, None))
    return results


def first_cell_divides(time, clk, out, supply, p):
    """Whether the first cell divided by 2 while P was low and then by 3, with the reason where not."""
    inputs = np.array(rising_edges(time, clk, supply))
    outputs = rising_edges(time, out, supply)
    spans = segments(time, (p > 0.5 * supply).astype(int))
    if [value for value, _, _ in spans] != [0, 1]:
        return False, "P is not low and then high"
    for value, start, stop in spans:
        modulus = 2 + value
        counts = periods_in(inputs, outputs, start, stop)
        if len(counts) < FIRST_PERIODS + 1:
            return False, f"by {modulus}, only {describe_periods(len(counts))}"
        if any(count != modulus for count in counts[-FIRST_PERIODS:]):
            return False, f"by {modulus}, counts {' '.join(str(count) for count in counts)}"
    return True, None


def margin_records(folder, kind):
    """Paths of the VCO record and the records of the given margin bench, all of them present."""
    if kind == "margin":
        expected = ["vco", "chain"]
    else:
        expected = ["vco"] + [f"first_{factor}" for factor in FIRST_FACTORS]
    present = {path.name for path in Path(folder).iterdir() if path.is_file()
               and (path.name in ("vco", "chain") or path.name.startswith("first_"))}
    return require_records(folder, expected, present, kind)


def vco_frequency(path):
    """The VCO's frequency in MHz from its record."""
    time, clk, supply = read_record(path, VCO_HEADER)
    frequency = clock_frequency(time, clk, supply)
    if frequency is None:
        raise MeasureError(f"{path}: the VCO's CLK gives no frequency")
    print(f"f_vco_mhz = {frequency:.2f}")
    return frequency


def measure_margin(folder):
    """Print the margin bench's figures; return whether the divider divided every modulus."""
    vco, chain = margin_records(folder, "margin")
    f_vco = vco_frequency(vco)
    time, clk, out, supply, *bits = read_record(chain, CHAIN_HEADER)
    inputs = rising_edges(time, clk, supply)
    f_in = (len(inputs) - 1) / (inputs[-1] - inputs[0]) / 1e6 if len(inputs) > 1 else 0.0
    results = chain_moduli(time, clk, out, supply, bits)
    for modulus, counts, reason in results:
        shown = " ".join(str(count) for count in counts)
        print(f"* N = {modulus}: counts {shown}" + (f", no value, {reason}" if reason else ""))
    seen = [modulus for modulus, _, _ in results]
    wanted = list(range(CHAIN_BASE, CHAIN_BASE + 16))
    failed = [modulus for modulus, _, reason in results if reason]
    if seen != wanted:
        print(f"* divider: no value, the moduli run were {' '.join(str(modulus) for modulus in seen)}, "
              f"not 16 to 31 in turn")
        return False
    if failed:
        print(f"* divider: no value at {f_in / f_vco:.4f} times the VCO, "
              f"N = {' '.join(str(modulus) for modulus in failed)} misdivided")
        return False
    outputs = rising_edges(time, out, supply)
    tail = int(np.sum(np.array(inputs) > outputs[-1]))
    if tail > 2 * wanted[-1]:
        print(f"* divider: no value, FB has no rising edge in the last {tail} input cycles")
        return False
    print(f"div_over_vco = {rounded_down(f_in / f_vco, 6)}")
    return True


def measure_first(folder):
    """Print the first cell's figure; return whether it divided at the lowest factor."""
    vco, *firsts = margin_records(folder, "margin_first")
    f_vco = vco_frequency(vco)
    reached = None
    for factor, path in zip(FIRST_FACTORS, firsts):
        time, clk, out, supply, p = read_record(path, FIRST_HEADER)
        f_in = clock_frequency(time, clk, supply)
        if f_in is None:
            raise MeasureError(f"{path}: the first cell's clock gives no frequency")
        ratio = f_in / f_vco
        divides, reason = first_cell_divides(time, clk, out, supply, p)
        print(f"* first cell at {ratio:.4f} times the VCO: {'divides' if divides else 'misses, ' + reason}")
        if not divides:
            break
        reached = ratio
    if reached is None:
        print(f"* first cell: no value, it misses at the lowest factor {FIRST_FACTORS[0]}")
        return False
    print(f"first_over_vco = {rounded_down(reached, 6)}")
    return True


def measure_idd(folder):
    """The divider's average supply current in uA over whole output periods at N = 20."""
    (path,) = require_records(folder, ["div_idd"], {path.name for path in Path(folder).glob("div_idd*")
                                                     if path.is_file()}, "div_idd")
    time, clk, out, supply, current = read_record(path, IDD_HEADER)
    counts, reason = count_periods(time, clk, out, supply, IDD_MODULUS)
    if reason is not None:
        raise MeasureError(f"{path}: no value, {reason}")
    if any(count != IDD_MODULUS for count in counts):
        raise MeasureError(f"{path}: the divider does not divide by {IDD_MODULUS}: counts "
                           + " ".join(str(count) for count in counts))
    outputs = rising_edges(time, out, supply)
    idd = 1e6 * average_between(time, current, outputs[1], outputs[-1])
    if idd <= 0:
        raise MeasureError(f"{path}: supply current {idd:.6g} uA is not positive")
    print(f"* div_idd: {describe_periods(len(counts))} of N = {IDD_MODULUS}, "
          f"input at {(len(counts) * IDD_MODULUS) / (outputs[-1] - outputs[1]) / 1e6:.1f} MHz")
    return idd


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
    print("usage: python -m bhilo.divmeasure " + " | ".join(RECORDS) + " (N in $SIGNOFF_MODULUS)"
          " | margin | margin_first | div_idd", file=sys.stderr)
    return 2


def main_margin(folder, kind):
    figure = {"margin": "div_over_vco", "margin_first": "first_over_vco"}[kind]
    try:
        print(f"* reading the {kind} records in {folder}")
        divides = measure_margin(folder) if kind == "margin" else measure_first(folder)
    except MeasureError as error:
        print(f"divmeasure: {error}", file=sys.stderr)
        return 1
    if not divides:
        print(f"divmeasure: no {figure}", file=sys.stderr)
        return 1
    return 0


def main_idd(folder):
    try:
        print(f"* reading the div_idd record in {folder}")
        idd = measure_idd(folder)
    except MeasureError as error:
        print(f"divmeasure: {error}", file=sys.stderr)
        return 1
    print(f"idd_800_ua = {rounded_up(idd, 3)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv in (["margin"], ["margin_first"]):
        return main_margin(folder, argv[0])
    if argv == ["div_idd"]:
        return main_idd(folder)
    if len(argv) != 1 or argv[0] not in RECORDS:
        return usage()
    kind = argv[0]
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
