import math
import sys

from . import MeasureError, run

COLUMNS = ("left", "right")     # currents written by the bench, in this order


def read_currents(text, columns=COLUMNS):
    """The single row of the bench's `wrdata`: the voltage across both arrays, then each current."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} rows, expected one operating point")
    fields = rows[0]
    width = 1 + len(columns)
    if len(fields) != width:
        raise MeasureError(f"{len(fields)} fields, expected {width}: {' '.join(fields)}")
    try:
        values = [float(v) for v in fields]
    except ValueError:
        raise MeasureError(f"not a number: {' '.join(fields)}") from None
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"not finite: {' '.join(fields)}")
    voltage, currents = values[0], values[1:]
    if voltage <= 0:
        raise MeasureError(f"voltage {voltage} V across the arrays")
    for column, current in zip(columns, currents):
        if current <= 0:
            raise MeasureError(f"{column} carries {current} A")
    return voltage, dict(zip(columns, currents))


def report(voltage, currents):
    left = voltage / currents["left"]
    right = voltage / currents["right"]
    mean = (left + right) / 2
    return {
        "mismatch_pct": 100 * (left - right) / mean,
        "r_kohm": mean / 1e3,
        "left_kohm": left / 1e3,
        "right_kohm": right / 1e3,
    }


def main(argv=None):
    return run("res_array", argv, lambda text: report(*read_currents(text)))


if __name__ == "__main__":
    sys.exit(main())
