import math
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


def single_row(text, width, expected):
    """The numbers of the one row that a bench's `wrdata` wrote, all finite."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} rows, expected {expected}")
    fields = rows[0]
    if len(fields) != width:
        raise MeasureError(f"{len(fields)} fields, expected {width}: {' '.join(fields)}")
    try:
        values = [float(v) for v in fields]
    except ValueError:
        raise MeasureError(f"not a number: {' '.join(fields)}") from None
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"not finite: {' '.join(fields)}")
    return values


def run(bench, argv, measure):
    """Read the one data file that a bench wrote, and print its figures as `name = value`."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python -m fuslc.measure.{bench} DATAFILE", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        if not path.is_file():
            raise MeasureError(f"{path} was not written")
        values = measure(path.read_text())
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
