#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WrdataError, read_table  # noqa: E402

ROWS = 16
COLUMNS = 16
WORDS = 4
BITS = 4
TOLERANCE = 1e-12  # seconds; a sample may sit this far past the last row
DETAILS = 20


class CheckError(Exception):
    pass


def cell_node(row, column, prefix="xdut.xarray"):
    return f"{prefix}.xp{row}_{column // 2}.q{column % 2}"


def plain(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# INPUTS

def segment_number(text):
    # A swept condition reaches the post as a float ("1.0"), so whole floats are taken too.
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a segment number") from None
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole segment number")
    return int(value)


def load_segment(path, number):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        case = json.loads(path.read_text())
        selector = case.get("selector", "segment")
        timing = {key: float(case["timing"][key]) for key in ("period_ns", "first_operation_ns", "sample_delay_ns", "initial_sample_ns")}
        segments = {int(entry[selector]): entry for entry in case["segments"]}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{path}: not a case file of tools/stimulus.py ({type(error).__name__}: {error})") from None
    if number not in segments:
        raise CheckError(f"{path}: {selector} {number} is not in the file, which holds {', '.join(map(str, sorted(segments)))}")
    entry = segments[number]
    initial = entry.get("initial")
    if not (isinstance(initial, list) and len(initial) == ROWS
            and all(isinstance(row, list) and len(row) == COLUMNS and all(value in (0, 1) for value in row) for row in initial)):
        raise CheckError(f"{path}: the initial map of {selector} {number} is not {ROWS} rows of {COLUMNS} bits")
    operations = entry.get("operations")
    if not isinstance(operations, list):
        raise CheckError(f"{path}: {selector} {number} has no list of operations")
    for index, operation in enumerate(operations):
        _check_operation(path, index, operation)
    timing["cells"] = case.get("cells", "xdut.xarray")
    return initial, operations, timing


def _check_operation(path, index, operation):
    kind = operation.get("op") if isinstance(operation, dict) else None
    if kind not in ("write", "read", "idle"):
        raise CheckError(f"{path}: operation {index} is not a write, read or idle: {operation!r}")
    if kind == "idle":
        return
    if not (operation.get("row") in range(ROWS) and operation.get("word") in range(WORDS)):
        raise CheckError(f"{path}: operation {index} has no valid row and word: {operation!r}")
    if kind == "write" and operation.get("data") not in range(1 << BITS):
        raise CheckError(f"{path}: operation {index} writes no 4-bit data: {operation!r}")


class States:
    def __init__(self, path, vdd):
        try:
            names, self.data = read_table(path)
        except WrdataError as error:
            raise CheckError(str(error)) from None
        if names is None:
            raise CheckError(f"{path}: no header of vector names (the deck needs set wr_vecnames)")
        if plain(names[0]) != "time":
            raise CheckError(f"{path}: the first column is {names[0]}, not time")
        self.path, self.threshold = path, vdd / 2
        self.columns = {plain(name): index for index, name in enumerate(names)}
        # Extracted leaves flatten the instance path, so xp3_1.q0 may be written as xp3_1_q0.
        self.flat = {name.replace(".", "_"): index for name, index in self.columns.items()}
        self.times = self.data[:, 0]

    def column(self, name):
        return self.columns.get(name, self.flat.get(name.replace(".", "_")))

    def check_vectors(self, names):
        missing = [name for name in names if self.column(name) is None]
        if missing:
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            raise CheckError(f"{self.path}: no vector {', '.join(missing[:3])}{more}")

    def logic(self, names, seconds):
        if not self.times[0] - TOLERANCE <= seconds <= self.times[-1] + TOLERANCE:
            raise CheckError(f"{self.path}: the sample at {seconds * 1e9:g} ns lies outside the table "
                             f"({self.times[0] * 1e9:g} to {self.times[-1] * 1e9:g} ns)")
        values = [np.interp(seconds, self.times, self.data[:, self.column(name)]) for name in names]
        return [int(value > self.threshold) for value in values]


# COUNTING

def count(initial, operations, timing, states):
    cells = [cell_node(row, column, timing.get("cells", "xdut.xarray")) for row in range(ROWS) for column in range(COLUMNS)]
    # a case with no read needs no Q, as on the array alone
    reads = any(operation["op"] == "read" for operation in operations)
    outputs = [f"q{bit}" for bit in range(BITS)] if reads else []
    states.check_vectors(cells + outputs)

    def cell_map(seconds):
        values = states.logic(cells, seconds)
        return [values[row * COLUMNS:(row + 1) * COLUMNS] for row in range(ROWS)]

    counts = {"read_errors": 0, "flips": 0, "write_errors": 0}
    notes = []
    expected = [row[:] for row in initial]

    start = timing["initial_sample_ns"] * 1e-9
    previous = cell_map(start)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if previous[row][column] != initial[row][column]:
                counts["flips"] += 1
                notes.append(f"cell ({row}, {column}) is {previous[row][column]} at {start * 1e9:g} ns, its .ic is {initial[row][column]}")

    for index, operation in enumerate(operations):
        seconds = (timing["first_operation_ns"] + timing["period_ns"] * index + timing["sample_delay_ns"]) * 1e-9
        now = cell_map(seconds)
        kind, row, word = operation["op"], operation.get("row"), operation.get("word")
        written = set()
        if kind == "write":
            for bit in range(BITS):
                column, value = BITS * bit + word, (operation["data"] >> bit) & 1
                written.add((row, column))
                expected[row][column] = value
                if now[row][column] != value:
                    counts["write_errors"] += 1
                    notes.append(f"operation {index} (write {row}, {word}) left cell ({row}, {column}) at {now[row][column]}")
        elif kind == "read":
            word_expected = sum(expected[row][BITS * bit + word] << bit for bit in range(BITS))
            if operation.get("data") is not None and operation["data"] != word_expected:
                raise CheckError(f"operation {index} expects {operation['data']} from ({row}, {word}), "
                                 f"but the writes before it leave {word_expected}")
            read = states.logic(outputs, seconds)
            for bit in range(BITS):
                if read[bit] != (word_expected >> bit) & 1:
                    counts["read_errors"] += 1
                    notes.append(f"operation {index} (read {row}, {word}) gave {read[bit]} on q{bit}")
        for cell_row in range(ROWS):
            for column in range(COLUMNS):
                if (cell_row, column) not in written and now[cell_row][column] != previous[cell_row][column]:
                    counts["flips"] += 1
                    notes.append(f"cell ({cell_row}, {column}) changed to {now[cell_row][column]} in operation {index} ({kind})")
        previous = now

    counts["errors"] = sum(counts.values())
    return counts, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the cell states and Q of a whole-macro run (a wrdata table) with the operations of its case file, "
                    "and print read_errors, flips, write_errors and errors.")
    parser.add_argument("--ops", required=True, help="the case's .ops.json")
    parser.add_argument("--segment", required=True, type=segment_number, help="the segment (or standby pattern) that was run")
    parser.add_argument("--states", required=True, help="wrdata table with a header: time, the 256 cell Q nodes and q0..q3")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts; logic 1 is above vdd/2")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.vdd > 0:
            raise CheckError(f"--vdd {arguments.vdd} is not a supply voltage")
        initial, operations, timing = load_segment(arguments.ops, arguments.segment)
        counts, notes = count(initial, operations, timing, States(arguments.states, arguments.vdd))
    except CheckError as error:
        print(f"check_states.py: {error}", file=sys.stderr)
        return 2

    for note in notes[:DETAILS]:
        print(f"note: {note}")
    if len(notes) > DETAILS:
        print(f"note: {len(notes) - DETAILS} more not shown")
    for name in ("read_errors", "flips", "write_errors", "errors"):
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
