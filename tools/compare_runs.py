#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WrdataError, read_table  # noqa: E402


class CompareError(Exception):
    pass


def load(path):
    names, data = read_table(path, min_columns=2)
    if names is None:
        raise CompareError(f"{path}: no header; write it with set wr_vecnames")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise CompareError(f"{path}: time does not rise on every row")
    return [name.lower() for name in names[1:]], times, data[:, 1:]


def sample(times, values, grid):
    return np.array([np.interp(grid, times, column) for column in values.T]).T


def compare(reference, candidate, vdd, step, start=0.0):
    """Sample both runs every step seconds from start; return the sides that differ and the largest difference."""
    names_a, times_a, values_a = reference
    names_b, times_b, values_b = candidate
    if names_a != names_b:
        missing = sorted(set(names_a) ^ set(names_b))
        raise CompareError(f"the runs save different vectors ({', '.join(missing[:5]) or 'same names in another order'})")
    stop = min(times_a[-1], times_b[-1])
    if stop - start < step:
        raise CompareError(f"the runs overlap for {stop - start:.3g} s, less than one sample step")
    grid = np.arange(start, stop + step / 2, step)
    grid = grid[grid <= stop]
    a = sample(times_a, values_a, grid)
    b = sample(times_b, values_b, grid)
    sides = (a > vdd / 2) != (b > vdd / 2)
    difference = np.abs(a - b)
    worst = np.unravel_index(np.argmax(difference), difference.shape)
    return {
        "samples": len(grid),
        "vectors": len(names_a),
        "side_changes": int(sides.sum()),
        "largest_mv": 1000 * float(difference[worst]),
        "largest_at_ns": 1e9 * float(grid[worst[0]]),
        "largest_vector": names_a[worst[1]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare two wrdata tables of the same deck run with different simulator settings: sample both "
                    "on a common grid and count the samples where a vector lies on the other side of vdd/2.")
    parser.add_argument("reference", help="wrdata table with a header (time first)")
    parser.add_argument("candidate", help="the same vectors from the other run")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts")
    parser.add_argument("--step", type=float, default=5e-9, help="sample step in seconds (default %(default)g)")
    parser.add_argument("--start", type=float, default=0.0, help="first sample in seconds (default %(default)g)")
    arguments = parser.parse_args(argv)
    if arguments.vdd <= 0 or arguments.step <= 0 or arguments.start < 0:
        parser.error("--vdd and --step must be positive and --start not negative")
    try:
        result = compare(load(arguments.reference), load(arguments.candidate), arguments.vdd, arguments.step,
                         arguments.start)
    except (WrdataError, CompareError) as error:
        print(f"compare_runs.py: {error}", file=sys.stderr)
        return 2
    print(f"note: largest difference {result['largest_mv']:.3g} mV on {result['largest_vector']} "
          f"at {result['largest_at_ns']:.4g} ns, {result['samples']} samples of {result['vectors']} vectors")
    print(f"side_changes = {result['side_changes']}")
    print(f"largest_mv = {result['largest_mv']:.4g}")
    return 1 if result["side_changes"] else 0


if __name__ == "__main__":
    sys.exit(main())
