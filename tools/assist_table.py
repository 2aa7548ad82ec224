#!/usr/bin/env python3
"""Table of the write margin with the assist and with its switches held on, from write_margin run folders."""
import argparse
import re
import sys
from pathlib import Path

from write_trip import CircuitError, InputError as WriteInputError, trip_level

RUN = re.compile(r"(?P<corner>[a-z]+)_assist_(?P<assist>[01])\.0_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
SAG = re.compile(r"^\s*sag_mv\s*=\s*(\S+)\s*$", re.M)
BACKGROUNDS = {"loaded": "trials", "quiet": "quiet"}
ORDER = ["ss", "fs", "sf", "tt", "ff"]


class InputError(Exception):
    pass


def read_run(folder, vdd):
    """Per background found, (wm0, wm1) or None where no level trips, and the sag of one run folder, in mV."""
    log = folder / "run.log"
    if not log.is_file():
        raise InputError(f"{folder}: run.log is missing")
    sags = SAG.findall(log.read_text())
    if len(sags) != 1:
        raise InputError(f"{log}: {len(sags)} sag_mv lines, one expected")
    try:
        sag = float(sags[0])
    except ValueError:
        raise InputError(f"{log}: sag_mv {sags[0]!r} is not a number") from None
    margins = {}
    for background, prefix in BACKGROUNDS.items():
        paths = [folder / f"{prefix}{value}.txt" for value in (0, 1)]
        if not any(path.exists() for path in paths):
            continue
        try:
            margins[background] = tuple(1000.0 * trip_level(str(path), value, vdd) for value, path in enumerate(paths))
        except WriteInputError as error:
            raise InputError(str(error)) from None
        except CircuitError as error:
            if "no level trips" not in str(error):
                raise InputError(str(error)) from None
            margins[background] = None
    if "loaded" not in margins:
        raise InputError(f"{folder}: no trials of the loaded background (trials0.txt, trials1.txt)")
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
            runs[key] = read_run(folder, key[2])
    return runs


def margin_text(margins, background):
    if background not in margins:
        return "-"
    pair = margins[background]
    return "no trip" if pair is None else f"{pair[0]:.1f} / {pair[1]:.1f}"


def worst(margins):
    """The lowest margin over both values and every background run, or None where a background has no trip."""
    if None in margins.values():
        return None
    return min(min(pair) for pair in margins.values())


def table(runs):
    points = sorted({(corner, temp, vdd) for corner, temp, vdd, _ in runs},
                    key=lambda point: (-point[2], ORDER.index(point[0]) if point[0] in ORDER else len(ORDER), point[1]))
    head = ["corner", "temp (C)", "VDD (V)", "assist, loaded", "assist, quiet", "held on, loaded", "held on, quiet",
            "worst, assist", "worst, held on", "worth", "sag, assist", "sag, held on"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, temp, vdd in points:
        with_assist, held = runs.get((corner, temp, vdd, 1)), runs.get((corner, temp, vdd, 0))
        if with_assist is None or held is None:
            raise InputError(f"{corner}, {temp:g} C, {vdd:g} V: the run with or without the assist is missing")
        best = [worst(with_assist[0]), worst(held[0])]
        worth = "-" if None in best else f"{best[0] / best[1]:.2f}"
        cells = [corner, f"{temp:g}", f"{vdd:g}"]
        cells += [margin_text(with_assist[0], background) for background in BACKGROUNDS]
        cells += [margin_text(held[0], background) for background in BACKGROUNDS]
        cells += ["no trip" if value is None else f"{value:.1f}" for value in best]
        cells += [worth, f"{with_assist[1]:.1f}", f"{held[1]:.1f}"]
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
