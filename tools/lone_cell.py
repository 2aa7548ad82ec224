#!/usr/bin/env python3
"""Write a second circuit for a run: the run deck's own header (models, corner, seed), more cells and a body."""
import argparse
import sys
from pathlib import Path

END_OF_HEADER = ".include cells.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the run's deck, as signoff wrote it (run.sp)")
    parser.add_argument("body", help="the elements of the second circuit, ending with .end")
    parser.add_argument("out", help="the circuit to write")
    parser.add_argument("--include", action="append", default=[], help="a cell file the body needs (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        lines = Path(arguments.deck).read_text().splitlines()
        body = Path(arguments.body).read_text()
    except OSError as error:
        print(f"lone_cell: {error}", file=sys.stderr)
        return 2
    ends = [number for number, line in enumerate(lines) if line.strip() == END_OF_HEADER]
    if not ends:
        print(f"lone_cell: {arguments.deck}: no '{END_OF_HEADER}' line ends a header", file=sys.stderr)
        return 2
    if not body.rstrip().lower().endswith(".end"):
        print(f"lone_cell: {arguments.body}: the body must end with .end", file=sys.stderr)
        return 2
    missing = [path for path in arguments.include if not Path(path).is_file()]
    if missing:
        print(f"lone_cell: no such cell file: {', '.join(missing)}", file=sys.stderr)
        return 2
    includes = "".join(f".include {path}\n" for path in arguments.include)
    Path(arguments.out).write_text("\n".join(lines[:ends[0] + 1]) + "\n" + includes + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
