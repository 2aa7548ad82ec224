#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

from wrdata import WrdataError, read_table

DESCRIPTION = """\
Read access time from a transient.

--wave is a wrdata file of six columns in this order (a header line is
optional): time in seconds, v(clk), v(q0), v(q1), v(q2), v(q3). It must be
written with wr_singlescale, so that time appears once.

Each --read T:BITS names the nominal time T (ns) of the CLK rise that starts a
read and the word expected, as q3 q2 q1 q0 (for example 1010). The read starts
where CLK rises through vdd/2 nearest T, within 5 ns, and ends at the next CLK
rise (nominally T plus the period). At the last sample before the end every Q
bit must be beyond vdd/2 on the side of its expected value. The access time is
from the CLK crossing to the last crossing of vdd/2 by any Q bit inside the
read. NAME is the largest access time, in ns. --each adds NAME_1, NAME_2 and so
on, one a read in the order given.

Exit status 1 means the macro did not do what is measured: a wrong read, or a
read in which no Q bit crossed vdd/2 (the testbench must make Q change). Exit
status 2 means bad arguments, a file that is missing, empty or garbled, or a
wave that lacks the CLK rise or the time span of a read. In both cases no
figure is printed.
"""

WINDOW_NS = 5.0  # search half-width for a CLK rise


class InputError(Exception):
    pass


class CircuitError(Exception):
    pass


def read_argument(text):
    time, _, bits = text.partition(":")
    try:
        nominal = float(time)
    except ValueError:
        nominal = math.nan
    if not math.isfinite(nominal) or not re.fullmatch(r"[01]{4}", bits):
        raise argparse.ArgumentTypeError(f"{text!r}: give T:BITS, for example 40:1010 (T in ns, bits q3..q0)")
    return nominal, bits


def crossings(time, wave, level):
    """Return the times where wave crosses level, and +1 for a rising or -1 for a falling crossing."""
    high = wave >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    before, after = wave[index], wave[index + 1]
    fraction = (level - before) / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(high[index + 1], 1, -1)


def load_wave(path):
    try:
        _, data = read_table(path, min_columns=6)
    except WrdataError as error:
        raise InputError(str(error)) from None
    if data.shape[1] != 6:
        raise InputError(
            f"{path}: {data.shape[1]} columns where six are needed (time, v(clk), v(q0) .. v(q3)); "
            f"without wr_singlescale ngspice writes a time column before every vector")
    if len(data) < 2:
        raise InputError(f"{path}: a single time point")

    time = data[:, 0] * 1e9
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise InputError(f"{path}: time goes backwards after {time[backwards[0]]:.4g} ns")
    return time, data[:, 1], data[:, 2:6]


def access_time(path, time, clk, q, vdd, period, nominal, word):
    half = vdd / 2
    times, direction = crossings(time, clk, half)
    rises = times[direction > 0]

    # READ WINDOW
    near = rises[np.abs(rises - nominal) <= WINDOW_NS]
    if near.size == 0:
        raise InputError(f"{path}: no CLK rise through {half:.4g} V within {WINDOW_NS:g} ns of {nominal:g} ns")
    start = near[np.argmin(np.abs(near - nominal))]

    end = nominal + period
    later = rises[rises > start]
    if later.size and later[0] < end - WINDOW_NS:
        raise InputError(
            f"{path}: CLK rises again at {later[0]:.4g} ns, {later[0] - start:.4g} ns after the read at "
            f"{nominal:g} ns, while --period is {period:g} ns")
    if later.size and later[0] <= end + WINDOW_NS:
        end = later[0]
    if time[-1] < end:
        raise InputError(f"{path}: the wave ends at {time[-1]:.4g} ns, before the read at {nominal:g} ns ends at {end:.4g} ns")

    # LEVELS AT THE END
    last = np.searchsorted(time, end, side="left") - 1
    if time[last] <= start:
        raise InputError(f"{path}: no time point inside the read at {nominal:g} ns")
    wrong = []
    for index in range(4):
        expected = word[3 - index]
        value = q[last, index]
        if not (value > half if expected == "1" else value < half):
            wrong.append(f"q{index} = {value:.4g} V")
    if wrong:
        raise CircuitError(
            f"{path}: wrong read at {nominal:g} ns: expected {word} (q3..q0), but {', '.join(wrong)} "
            f"at {time[last]:.4g} ns")

    # LAST Q EDGE
    edges = []
    for index in range(4):
        edge_times, _ = crossings(time, q[:, index], half)
        edges.extend(edge_times[(edge_times >= start) & (edge_times < end)])
    if not edges:
        raise CircuitError(
            f"{path}: no Q edge in the read at {nominal:g} ns: every bit already held {word}, "
            f"so the testbench must make Q change")
    return max(edges) - start


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--wave", required=True, metavar="FILE", help="time, v(clk), v(q0) .. v(q3)")
    parser.add_argument("--vdd", type=float, required=True, metavar="V", help="supply in volts")
    parser.add_argument("--period", type=float, default=40.0, metavar="NS", help="clock period in ns (default 40)")
    parser.add_argument("--read", action="append", required=True, type=read_argument, metavar="T:BITS",
                        help="nominal CLK rise in ns and the word expected, q3..q0 (repeatable)")
    parser.add_argument("--name", default="tacc_ns", help="figure name of the largest access time (default tacc_ns)")
    parser.add_argument("--each", action="store_true", help="also print NAME_1, NAME_2 .. one a read")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"--name {args.name!r}: a figure name is a single word")
    if not args.vdd > 0:
        parser.error(f"--vdd {args.vdd}: the supply must be positive")
    if not args.period > 2 * WINDOW_NS:
        parser.error(f"--period {args.period}: the period must be longer than {2 * WINDOW_NS:g} ns")

    try:
        time, clk, q = load_wave(args.wave)
        results = [access_time(args.wave, time, clk, q, args.vdd, args.period, nominal, word)
                   for nominal, word in args.read]
    except InputError as error:
        print(f"access_time: {error}", file=sys.stderr)
        return 2
    except CircuitError as error:
        print(f"access_time: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {max(results):.4f}")
    if args.each:
        for number, result in enumerate(results, start=1):
            print(f"{args.name}_{number} = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
