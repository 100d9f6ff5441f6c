import math
import sys

from . import MeasureError, numeric_rows, run


# Impedances written by the bench, in this order, and the prefix of each one's figures
COLUMNS = (("z", ""), ("zopen", "open_"), ("zcm", "cm_"))


def read_impedance(text, count=1):
    """Rows of the bench's `wrdata`: frequency, then each impedance (re, im).

    Returns one list of (frequency, re, im) rows for each impedance.
    """
    rows = [values for _, values in numeric_rows(text, 1 + 2 * count)]
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} frequencies, too few for a resonance")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise MeasureError("frequencies do not rise")
    tables = [[(row[0], row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
              for index in range(count)]
    return tables[0] if count == 1 else tables


def crossing(x1, y1, x2, y2, level):
    return x1 + (level - y1) * (x2 - x1) / (y2 - y1)


def resonance(rows):
    """Frequency where the reactance turns from inductive to capacitive, and the tank's Q.

    Q is the resonance over the bandwidth between the two frequencies where |Z| falls to
    1/sqrt(2) of its value at resonance.
    """
    turns = [index for index in range(len(rows) - 1)
             if rows[index][2] > 0 >= rows[index + 1][2]]
    if len(turns) != 1:
        raise MeasureError(f"{len(turns)} resonances in the sweep, expected one")
    index = turns[0]
    (f1, r1, x1), (f2, r2, x2) = rows[index], rows[index + 1]
    f0 = crossing(f1, x1, f2, x2, 0.0)
    resistance = r1 + (r2 - r1) * (f0 - f1) / (f2 - f1)
    if resistance <= 0:
        raise MeasureError(f"no loss at resonance ({resistance} Ohm)")

    half_power = resistance / math.sqrt(2)
    magnitude = [(f, math.hypot(r, x)) for f, r, x in rows]
    lower = upper = None
    for position in range(index, 0, -1):
        (fa, za), (fb, zb) = magnitude[position - 1], magnitude[position]
        if za <= half_power < zb:
            lower = crossing(fa, za, fb, zb, half_power)
            break
    for position in range(index + 1, len(magnitude) - 1):
        (fa, za), (fb, zb) = magnitude[position], magnitude[position + 1]
        if za > half_power >= zb:
            upper = crossing(fa, za, fb, zb, half_power)
            break
    if lower is None or upper is None:
        raise MeasureError("the sweep does not hold both half-power frequencies")
    return {"f0_ghz": f0 / 1e9, "q": f0 / (upper - lower), "rp_ohm": resistance}


def report(text):
    figures = {}
    for (column, prefix), rows in zip(COLUMNS, read_impedance(text, len(COLUMNS))):
        try:
            found = resonance(rows)
        except MeasureError as error:
            raise MeasureError(f"{column}: {error}") from None
        figures.update({prefix + name: value for name, value in found.items()})
    return figures


def main(argv=None):
    return run("tank", argv, report)


if __name__ == "__main__":
    sys.exit(main())
