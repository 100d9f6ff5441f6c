import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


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
