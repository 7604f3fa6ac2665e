"""Mirror bench measurement"""

import math
import os
import sys
from pathlib import Path

from .footprint import BlockError
from .mirror import SIZES, ratio, size

RECORD = "mirror.txt"


class MeasureError(Exception):
    pass


def columns(size_name):
    """Record columns of one size: input current, output current and input voltage."""
    tag = size_name.rsplit("_", 1)[-1]
    return f"vin_{tag}#branch", f"vout_{tag}#branch", f"v(in_{tag})"


def read_record(path):
    """Read the operating-point record that the deck writes: a header of names and one row of values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, not a header and one row")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise MeasureError(f"{path}: {len(fields)} values under {len(names)} names")
    values = {}
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: unparsed value {field!r} under {name}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values[name.lower()] = value
    return values


def error_pct(current_in, current_out, wanted):
    """100 x |Iout / (ratio x Iin) - 1|."""
    if current_in <= 0 or current_out <= 0:
        raise MeasureError(f"currents must flow: Iin = {current_in:g} A, Iout = {current_out:g} A")
    if wanted <= 0:
        raise MeasureError(f"ratio {wanted:g} is not positive")
    return 100 * abs(current_out / (wanted * current_in) - 1)


def measure(folder, names=None):
    """Each size's input and output current, ratio and error, in the order of the sizes."""
    values = read_record(Path(folder) / RECORD)
    results = []
    for name in names or list(SIZES):
        try:
            wanted = ratio(size(name))
        except BlockError as error:
            raise MeasureError(str(error)) from None
        keys = columns(name)
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasureError(f"{RECORD} has no {', '.join(missing)} for {name}")
        current_in, current_out, volts = (values[key] for key in keys)
        results.append((name, current_in, current_out, volts, wanted, error_pct(current_in, current_out, wanted)))
    return results


def worst(results):
    """The result with the largest error; the first of equals."""
    if not results:
        raise MeasureError("no sizes measured")
    return max(results, key=lambda result: result[-1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m bhilo.mirrormeasure (reads $SIGNOFF_DIR/mirror.txt)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        print(f"* reading {Path(folder) / RECORD}")
        results = measure(folder)
        for name, current_in, current_out, volts, wanted, error in results:
            print(f"* {name}: IN {current_in * 1e6:.4f} uA at {volts:.4f} V, OUT {current_out * 1e6:.4f} uA, "
                  f"ratio {wanted:g}, error {error:.4f} %")
            print(f"error_pct = {error:.4g}")
        name, *_, error = worst(results)
        print(f"* worst {name}, {error:.4f} %")
    except MeasureError as error:
        print(f"mirrormeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
