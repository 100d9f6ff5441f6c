import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kit import ParameterError, ToolError
from .library import PRIMITIVES, cell_names, sign_off_cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fuslc")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="every view of the sign-off cells under build/")
    build.add_argument("--out", default="build")
    build.add_argument("--jobs", type=int, default=2)
    build.add_argument("cells", nargs="*")
    views = commands.add_parser("views", help="write the xschem views into a folder")
    views.add_argument("--out", default="xschem")
    commands.add_parser("list", help="print the sign-off cell names")
    args = parser.parse_args(argv)

    try:
        if args.command == "list":
            print("\n".join(cell_names()))
        elif args.command == "views":
            for cell in PRIMITIVES:
                cell.write_views(Path(args.out))
        elif args.command == "build":
            chosen = sign_off_cells(args.cells) if args.cells else list(PRIMITIVES)
            # A whole build starts the xschem views afresh, so a cell that left the library
            # cannot linger there and reach the rebuilt check.
            if not args.cells:
                shutil.rmtree(Path(args.out, "xschem"), ignore_errors=True)

            # A cell that places our own cells is built after them, with them.
            stages = [[], []]
            for cell in chosen:
                for child in cell.children():
                    if child not in stages[0] and child not in chosen:
                        stages[0].append(child)
                stages[1 if cell.children() else 0].append(cell)

            for stage in stages:
                # Kit devices first, one at a time, so parallel cells never draw the same one.
                for cell in stage:
                    if not cell.children():
                        cell.layout(Path(args.out, "kit").resolve())
                with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                    for path in pool.map(lambda cell: cell.build(args.out), stage):
                        print(f"built {path}")
    except (ParameterError, ToolError) as error:
        print(f"fuslc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
