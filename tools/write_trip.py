#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

from wrdata import WrdataError, read_table

DESCRIPTION = """\
Write margin from a series of transient write trials.

Each --trials FILE:VALUE[:BACKGROUND] names a file with one row a trial and
three or four columns, as wrdata writes them (a header line is optional, values
in volts):

    level_v  q_v  qb_v  [disturbed]

level_v is the level of the low write bitline, and q_v and qb_v are Q and QB at
the end of the write window. disturbed, where given, counts the other cells of
the column and row that lost their data in that trial. VALUE (0 or 1) is the
value written. A trial succeeded when the cell holds VALUE at the end, that is
q < vdd/2 < qb for 0 and q > vdd/2 > qb for 1, and no other cell was disturbed.
Anything else, both nodes on one side included, is a failure.

The trip level of a file is the highest successful level below its lowest
failed level. Successes above the lowest failure are reported on stderr and do
not raise the answer. BACKGROUND, a word, names the state of the rest of the
column in that file's trials, so one value may be given over several
backgrounds; each file then prints wmVALUE_BACKGROUND_mv. wm0_mv and wm1_mv are
the lowest for each value given, and NAME is the lowest of all, in mV.

Exit status 1 means the cell did not do what is measured: no trial succeeded
(no level trips), none failed (the search must be widened), or every success
lies above a failure. Exit status 2 means bad arguments or a file that is
missing, empty or garbled. In both cases no figure is printed.
"""


class InputError(Exception):
    pass


class CircuitError(Exception):
    pass


def trial_argument(text):
    background = None
    path, colon, value = text.rpartition(":")
    if re.fullmatch(r"[A-Za-z]\w*", value):
        background = value
        path, colon, value = path.rpartition(":")
    if not colon or not path or value not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"{text!r}: give FILE:0 or FILE:1, optionally followed by :BACKGROUND")
    return path, int(value), background


def trip_level(path, value, vdd):
    try:
        _, data = read_table(path, min_columns=3)
    except WrdataError as error:
        raise InputError(str(error)) from None
    if data.shape[1] not in (3, 4):
        raise InputError(f"{path}: {data.shape[1]} columns, a trial file holds three or four (level_v, q_v, qb_v, disturbed)")

    level, q, qb = data.T[:3]
    disturbed = data.T[3] if data.shape[1] == 4 else np.zeros_like(level)
    half = vdd / 2
    if value == 0:
        held = (q < half) & (half < qb)
    else:
        held = (q > half) & (half > qb)
    held &= disturbed == 0

    if not held.any():
        raise CircuitError(f"{path}: no level trips: no trial from {level.min():.4g} V to {level.max():.4g} V wrote {value}")
    if held.all():
        raise CircuitError(f"{path}: the write never failed up to {level.max():.4g} V; widen the search")

    lowest_failure = level[~held].min()
    below = level[held & (level < lowest_failure)]
    if below.size == 0:
        raise CircuitError(
            f"{path}: the write failed at {lowest_failure:.4g} V and succeeded only above it, "
            f"so the trip level is ambiguous")

    above = np.unique(level[held & (level > lowest_failure)])
    if above.size:
        levels = ", ".join(f"{item:.4g}" for item in above)
        print(f"write_trip: {path}: note: the write also succeeded at {levels} V, above the failure at "
              f"{lowest_failure:.4g} V; the trip level is taken below that failure", file=sys.stderr)
    return below.max()


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--trials", action="append", required=True, type=trial_argument, metavar="FILE:VALUE[:BACKGROUND]",
                        help="trial file, the value written and the column's background (repeatable)")
    parser.add_argument("--vdd", type=float, required=True, metavar="V", help="cell supply in volts")
    parser.add_argument("--name", default="wm_mv", help="figure name of the smaller margin (default wm_mv)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"--name {args.name!r}: a figure name is a single word")
    if not args.vdd > 0:
        parser.error(f"--vdd {args.vdd}: the supply must be positive")
    keys = [(value, background) for _, value, background in args.trials]
    if len(set(keys)) != len(keys):
        parser.error("each value may be given by one --trials file for each background")
    for value in {value for value, _ in keys}:
        if (value, None) in keys and [key[0] for key in keys].count(value) > 1:
            parser.error(f"value {value}: name a background for every file or for none")

    margins = {}
    try:
        for path, value, background in sorted(args.trials, key=lambda trial: (trial[1], trial[2] or "")):
            margins[value, background] = 1000.0 * trip_level(path, value, args.vdd)
    except InputError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 2
    except CircuitError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1

    for (value, background), margin in margins.items():
        if background:
            print(f"wm{value}_{background}_mv = {margin:.3f}")
    for value in sorted({value for value, _ in margins}):
        print(f"wm{value}_mv = {min(margin for key, margin in margins.items() if key[0] == value):.3f}")
    print(f"{args.name} = {min(margins.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
