#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path


def blocks(text):
    """Split a TOML file into its top part and its tables, each with the comment lines just above it."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*\[", line)]
    parts, previous = [], 0
    for start in starts:
        head = start
        while head > previous and lines[head - 1].lstrip().startswith("#"):
            head -= 1
        parts.append("".join(lines[previous:head]))
        previous = head
    parts.append("".join(lines[previous:]))
    return parts


def table_name(block):
    for line in block.splitlines():
        match = re.match(r"\s*(\[\[?[^\]]+\]\]?)", line)
        if match:
            return match.group(1)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a configuration with the crossing corners and the "
                                                 "library and benches of the project's configuration, and no rows.")
    parser.add_argument("corners", help="TOML file with kind, kit, [models] and the [[corner]] tables")
    parser.add_argument("config", help="the project's configuration (signoff/inibit.toml)")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    for path in (arguments.corners, arguments.config):
        if not Path(path).is_file():
            print(f"crossings_config.py: {path}: no such file", file=sys.stderr)
            return 2
    kept = []
    for block in blocks(Path(arguments.config).read_text())[1:]:
        name = table_name(block)
        if name in ("[library]", "[[cell]]", "[[bench]]"):
            kept.append(block)
        elif name not in ("[[spec]]", "[[fault]]"):
            print(f"crossings_config.py: {arguments.config}: table {name} is not known here", file=sys.stderr)
            return 2
    header = f"# Written by tools/crossings_config.py from {arguments.corners} and {arguments.config}.\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(header + Path(arguments.corners).read_text() + "\n" + "".join(kept))
    return 0


if __name__ == "__main__":
    sys.exit(main())
