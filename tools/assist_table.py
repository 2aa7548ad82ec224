#!/usr/bin/env python3
"""Table of the write margin with the assist and with its switches held on, from write_margin run folders."""
import argparse
import re
import sys
from pathlib import Path

RUN = re.compile(r"(?P<corner>[a-z]+)_assist_(?P<assist>[01])\.0_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
VALUE = re.compile(r"^\s*(wm0_mv|wm1_mv|sag_mv)\s*=\s*(\S+)\s*$", re.M)
ORDER = ["ss", "fs", "sf", "tt", "ff"]


class InputError(Exception):
    pass


def read_run(folder):
    """wm0, wm1 (None where no level trips) and the sag of one run folder, all in mV."""
    post = folder / "post.log"
    log = folder / "run.log"
    if not post.is_file() or not log.is_file():
        raise InputError(f"{folder}: post.log or run.log is missing")
    found = dict(VALUE.findall(post.read_text()))
    sags = [value for name, value in VALUE.findall(log.read_text()) if name == "sag_mv"]
    if len(sags) != 1:
        raise InputError(f"{log}: {len(sags)} sag_mv lines, one expected")
    try:
        sag = float(sags[0])
        margins = [float(found[name]) if name in found else None for name in ("wm0_mv", "wm1_mv")]
    except ValueError as error:
        raise InputError(f"{folder}: {error}") from None
    if None in margins and "no level trips" not in post.read_text():
        raise InputError(f"{post}: neither both margins nor 'no level trips'")
    return margins, sag


def collect(roots):
    runs = {}
    for root in roots:
        folders = sorted(Path(root).glob("write_margin/*_assist_*"))
        if not folders:
            raise InputError(f"{root}: no write_margin run folders")
        for folder in folders:
            match = RUN.match(folder.name)
            if not match:
                raise InputError(f"{folder}: not a CORNER_assist_A_temp_T_vdd_V run")
            key = (match["corner"], float(match["temp"]), float(match["vdd"]), int(match["assist"]))
            runs[key] = read_run(folder)
    return runs


def margin_text(margins):
    if None in margins:
        return "no trip"
    return f"{margins[0]:.1f} / {margins[1]:.1f}"


def worth(runs, corner, temp, vdd):
    """The assist's worth on the worse side: the worse margin with it over the worse margin held on."""
    with_assist, held = runs.get((corner, temp, vdd, 1)), runs.get((corner, temp, vdd, 0))
    if not with_assist or not held or None in with_assist[0] or None in held[0]:
        return "-"
    return f"{min(with_assist[0]) / min(held[0]):.2f}"


def table(runs):
    supplies = sorted({vdd for _, _, vdd, _ in runs}, reverse=True)
    points = sorted({(corner, temp) for corner, temp, _, _ in runs},
                    key=lambda point: (ORDER.index(point[0]) if point[0] in ORDER else len(ORDER), point))
    head = ["corner", "temp (C)"]
    for vdd in supplies:
        head += [f"{vdd:g} V, assist", f"{vdd:g} V, held on", f"worth at {vdd:g} V",
                 f"sag at {vdd:g} V, assist", f"sag at {vdd:g} V, held on"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, temp in points:
        cells = [corner, f"{temp:g}"]
        for vdd in supplies:
            with_assist, held = runs.get((corner, temp, vdd, 1)), runs.get((corner, temp, vdd, 0))
            if with_assist is None or held is None:
                raise InputError(f"{corner}, {temp:g} C, {vdd:g} V: the run with or without the assist is missing")
            cells += [margin_text(with_assist[0]), margin_text(held[0]), worth(runs, corner, temp, vdd),
                      f"{with_assist[1]:.1f}", f"{held[1]:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="spec folders of signoff sim runs of write_margin with assist=1,0")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(table(collect(arguments.roots)))
    except InputError as error:
        print(f"assist_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
