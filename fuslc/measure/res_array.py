import sys

from . import MeasureError, run, single_row

COLUMNS = ("left", "right")     # currents written by the bench, in this order


def read_currents(text, columns=COLUMNS):
    """The single row of the bench's `wrdata`: the voltage across both arrays, then each current."""
    values = single_row(text, 1 + len(columns), "one operating point")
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
