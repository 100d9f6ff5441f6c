import math
import sys

from . import MeasureError, run, single_row

FREQUENCY = 60e9
COLUMNS = ("c2", "couple")     # admittances written by the bench, in this order


def read_admittances(text, columns=COLUMNS):
    """The single row of the bench's `wrdata`: frequency, then each admittance (re, im)."""
    values = single_row(text, 1 + 2 * len(columns), f"one at {FREQUENCY:g} Hz")
    if abs(values[0] / FREQUENCY - 1) > 1e-6:
        raise MeasureError(f"frequency {values[0]:g} Hz, expected {FREQUENCY:g}")
    return {column: (values[1 + 2 * index], values[2 + 2 * index])
            for index, column in enumerate(columns)}


def capacitance_and_q(conductance, susceptance, column=""):
    """Parallel-equivalent C (F) and Q of one admittance at the bench frequency."""
    if susceptance <= 0:
        raise MeasureError(f"{column} is not capacitive ({susceptance} S)")
    if conductance <= 0:
        raise MeasureError(f"{column} has no loss ({conductance} S)")
    return susceptance / (2 * math.pi * FREQUENCY), susceptance / conductance


def report(admittances):
    values = {}
    worst = math.inf
    for column, (conductance, susceptance) in admittances.items():
        capacitance, q = capacitance_and_q(conductance, susceptance, column)
        values[f"{column}_ff"] = capacitance * 1e15
        values[f"{column}_q"] = q
        worst = min(worst, q)
    return {"q_60ghz": worst, **values}


def main(argv=None):
    return run("cap_array", argv, lambda text: report(read_admittances(text)))


if __name__ == "__main__":
    sys.exit(main())
