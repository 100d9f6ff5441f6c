import math
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


def numeric_rows(text, width):
    """(line number, numbers) of every row that a bench's `wrdata` wrote, each finite."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"line {number}: {len(fields)} fields, expected {width}: {line!r}")
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"line {number}: not finite: {line!r}")
        rows.append((number, values))
    return rows


def single_row(text, width, expected):
    """The numbers of the one row that a bench's `wrdata` wrote, all finite."""
    count = sum(1 for line in text.splitlines() if line.strip())
    if count != 1:
        raise MeasureError(f"{count} rows, expected {expected}")
    return numeric_rows(text, width)[0][1]


def load(path, measure):
    """The figures that measure reads from one data file of a bench."""
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    try:
        return measure(path.read_text())
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        raise MeasureError(f"{path}: {error}") from None


def run(bench, argv, *measures, files=("DATAFILE",)):
    """Read the data files that a bench wrote, one measure each, and print their figures as
    `name = value`."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != len(measures):
        print(f"usage: python -m fuslc.measure.{bench} {' '.join(files)}", file=sys.stderr)
        return 2
    try:
        values = {}
        for name, measure in zip(argv, measures):
            values.update(load(Path(name), measure))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    return 0
