import math
import sys
from dataclasses import dataclass

from . import MeasureError, numeric_rows, run

COLUMNS = ("array", "unit")     # admittances written by the bench, in this order


@dataclass(frozen=True)
class Point:
    vgc: float           # gate-to-channel voltage, V
    frequency: float
    capacitance: float   # parallel equivalent, F
    q: float


def read_table(text, columns=COLUMNS):
    """Rows of the bench's `wrdata`: frequency, vgc (re, im), then each admittance (re, im)."""
    width = 3 + 2 * len(columns)
    table = {column: [] for column in columns}
    for number, values in numeric_rows(text, width):
        frequency, vgc = values[0], values[1]
        if frequency <= 0:
            raise MeasureError(f"line {number}: frequency {frequency}")
        omega = 2 * math.pi * frequency
        for index, column in enumerate(columns):
            conductance, susceptance = values[3 + 2 * index], values[4 + 2 * index]
            if susceptance <= 0:
                raise MeasureError(f"line {number}: {column} is not capacitive ({susceptance} S)")
            if conductance <= 0:
                raise MeasureError(f"line {number}: {column} has no loss ({conductance} S)")
            table[column].append(Point(vgc, frequency, susceptance / omega,
                                       susceptance / conductance))
    for column, points in table.items():
        if len(points) < 2:
            raise MeasureError(f"{column}: {len(points)} points; a ratio needs at least two")
    return table


def figures(points):
    largest = max(points, key=lambda point: point.capacitance)
    smallest = min(points, key=lambda point: point.capacitance)
    worst = min(points, key=lambda point: point.q)
    return {
        "cv_ratio": largest.capacitance / smallest.capacitance,
        "q_min": worst.q,
        "c_max_ff": largest.capacitance * 1e15,
        "c_min_ff": smallest.capacitance * 1e15,
        "q_min_vgc": worst.vgc,
    }


def report(table):
    values = figures(table["array"])
    for name, value in figures(table["unit"]).items():
        values[f"unit_{name}"] = value
    return values


def main(argv=None):
    return run("varactor", argv, lambda text: report(read_table(text)))


if __name__ == "__main__":
    sys.exit(main())
