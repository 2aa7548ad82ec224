#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from wrdata import WrdataError, read_table

DESCRIPTION = """\
Static noise margin of a latch from its butterfly, by Seevinck's nested square.

Each file holds two columns from a sweep of one cell, as wrdata writes them
(a header line is optional, values in volts). --q-sweep holds V(Q) forced by the
testbench and V(QB); --qb-sweep holds V(QB) forced and V(Q). Rows may come in any
order and at any spacing. The curves are interpolated linearly.

Both curves are drawn in the (Q, QB) plane and turned by 45 degrees. The margin
of a lobe is the side of the largest square that fits between the curves in it:
the largest separation along the Q = QB direction, divided by sqrt(2). The lobes
are split at the metastable point, or at Q = QB when the curves cross only once.
A lobe that does not exist gets a negative margin (the largest separation in its
half, which then has the wrong sign). NAME is the smaller lobe, in mV. --lobes
adds NAME_q1 (lobe with Q high) and NAME_q0 (lobe with Q low). Several
butterflies (--q-sweep and --qb-sweep repeated, paired in order) give the worst
of each over all of them.

--disturbed FILE names a file holding counts of cells that lost their data (or
writes that failed) in the transient that set the conditions of the butterfly.
Any count above zero lowers every lobe by --vdd: the cell did not hold, so one
such sample fails a statistic over samples as well as a worst case, while the
figure still moves with the butterfly from sample to sample.

A curve must be a function of Q - QB, so a transfer curve may nowhere rise with
a slope of 1 or more. Exit status 2, with a message on stderr and no figure
printed, means a file is missing, empty, garbled or not such a curve.
"""

ROOT2 = math.sqrt(2.0)


class InputError(Exception):
    pass


# CURVES

def load_transfer(path, forced, measured):
    """Return the points of one sweep as (forced, measured), ordered along the curve."""
    try:
        _, data = read_table(path)
    except WrdataError as error:
        raise InputError(str(error)) from None
    if data.shape[1] != 2:
        raise InputError(f"{path}: {data.shape[1]} columns, a sweep file holds exactly two ({forced}, {measured})")

    data = np.unique(data, axis=0)
    if len(data) < 2:
        raise InputError(f"{path}: fewer than two distinct points")

    # At one forced value a step is drawn from its high end down, which is the
    # order an inverting curve takes along Q - QB.
    order = np.lexsort((-data[:, 1], data[:, 0]))
    x, y = data[order, 0], data[order, 1]
    steps = np.diff(x - y)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise InputError(
            f"{path}: not a function of the rotated coordinate Q - QB: the curve turns back at "
            f"{forced} = {x[bad]:.4g} V, {measured} = {y[bad]:.4g} V (it rises with a slope of 1 or more)")
    return x, y


def rotate(q, qb):
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    order = np.argsort(u)
    return u[order], v[order]


# LOBES

def metastable_point(grid, gap):
    """Return where gap rises through zero (the curves' metastable crossing) nearest Q = QB, or None."""
    sign = np.sign(gap)
    nonzero = np.flatnonzero(sign)
    points = []
    for first, second in zip(nonzero[:-1], nonzero[1:]):
        if sign[first] < 0 < sign[second]:
            if second == first + 1:
                fraction = -gap[first] / (gap[second] - gap[first])
                points.append(grid[first] + fraction * (grid[second] - grid[first]))
            else:
                points.append(0.5 * (grid[first + 1] + grid[second - 1]))
    return min(points, key=abs) if points else None


def lobes(curve_a, curve_b):
    """Return the signed squares (q1, q0) in volts.

    curve_a is QB(Q) from the Q sweep and curve_b is Q(QB) from the QB sweep,
    both as (u, v) with u = (Q - QB)/sqrt(2) and v = (Q + QB)/sqrt(2).
    """
    ua, va = curve_a
    ub, vb = curve_b
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if low >= high:
        return None

    # The separation is piecewise linear, so its extremes lie on the knots of
    # either curve, the ends of the shared stretch or the split.
    def separation(points):
        return np.interp(points, ub, vb) - np.interp(points, ua, va)

    grid = np.union1d(np.concatenate([ua, ub]), [low, high])
    grid = grid[(grid >= low) & (grid <= high)]
    split = metastable_point(grid, separation(grid))
    if split is None:
        split = min(max(0.0, low), high)
    grid = np.union1d(grid, [split])

    # Opposite corners of a square of side s lie s*sqrt(2) apart along v.
    side = separation(grid) / ROOT2
    q1 = side[grid >= split].max()
    q0 = (-side[grid <= split]).max()
    return q1, q0


# COMMAND LINE

def disturbed_count(path):
    try:
        words = Path(path).read_text().split()
        counts = [float(word) for word in words]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror.lower()}") from None
    except ValueError:
        raise InputError(f"{path}: not a list of counts") from None
    if not counts or any(count < 0 or count != int(count) for count in counts):
        raise InputError(f"{path}: expected one or more whole counts of 0 or more")
    return int(sum(counts))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--q-sweep", required=True, action="append", metavar="FILE",
                        help="V(Q) forced, V(QB); repeat with --qb-sweep for more butterflies")
    parser.add_argument("--qb-sweep", required=True, action="append", metavar="FILE", help="V(QB) forced, V(Q)")
    parser.add_argument("--name", default="snm_mv", help="figure name (default snm_mv)")
    parser.add_argument("--lobes", action="store_true", help="also print NAME_q1 and NAME_q0")
    parser.add_argument("--disturbed", metavar="FILE", help="counts of cells upset in the transient before the butterfly")
    parser.add_argument("--vdd", type=float, metavar="V", help="supply in volts, with --disturbed")
    args = parser.parse_args(argv)
    if args.disturbed and not (args.vdd and args.vdd > 0):
        parser.error("--disturbed needs --vdd, a positive supply in volts")
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"--name {args.name!r}: a figure name is a single word")
    if len(args.q_sweep) != len(args.qb_sweep):
        parser.error("give --q-sweep and --qb-sweep the same number of times, one pair a butterfly")

    # worst lobe over every butterfly given
    found = []
    try:
        for q_file, qb_file in zip(args.q_sweep, args.qb_sweep):
            q, qb = load_transfer(q_file, "V(Q)", "V(QB)")
            curve_a = rotate(q, qb)
            qb, q = load_transfer(qb_file, "V(QB)", "V(Q)")
            curve_b = rotate(q, qb)
            result = lobes(curve_a, curve_b)
            if result is None:
                raise InputError(f"{q_file} and {qb_file}: the two curves share no range of Q - QB")
            found.append(result)
    except InputError as error:
        print(f"noise_margin: {error}", file=sys.stderr)
        return 2

    q1 = 1000.0 * min(result[0] for result in found)
    q0 = 1000.0 * min(result[1] for result in found)

    if args.disturbed:
        try:
            upset = disturbed_count(args.disturbed)
        except InputError as error:
            print(f"noise_margin: {error}", file=sys.stderr)
            return 2
        if upset:
            print(f"noise_margin: {args.disturbed}: {upset} cells upset in the transient, so every lobe is lowered by vdd",
                  file=sys.stderr)
            q1 -= 1000.0 * args.vdd
            q0 -= 1000.0 * args.vdd
    print(f"{args.name} = {min(q1, q0):.3f}")
    if args.lobes:
        print(f"{args.name}_q1 = {q1:.3f}")
        print(f"{args.name}_q0 = {q0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
