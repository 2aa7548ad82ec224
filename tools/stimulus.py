#!/usr/bin/env python3
import argparse
import json
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMAND = "python3 tools/stimulus.py --all"

ROWS = 16
COLUMNS = 16
WORDS = 4  # word columns
BITS = 4

# TIMING (picoseconds)
PERIOD = 40_000
FIRST_RISE = 20_000
RESET_RELEASE = 30_000
FIRST_OPERATION = 100_000
INPUT_LEAD = 30_000  # inputs change this long before the rise
EDGE = 200
SAMPLE_DELAY = 35_000
INITIAL_SAMPLE = 5_000
GRID = 5_000
SETUP = 10_000
HOLD = 2_000

POWER_SEED = 4127

INPUTS = ["clk", "rstn", "cen", "wen"] + [f"a{bit}" for bit in range(6)] + [f"d{bit}" for bit in range(BITS)]
IDLE_INPUTS = {"cen": 1, "wen": 1, **{f"a{bit}": 0 for bit in range(6)}, **{f"d{bit}": 0 for bit in range(BITS)}}


class CaseError(Exception):
    pass


# CELL MAPS

def uniform(value):
    return [[value] * COLUMNS for _ in range(ROWS)]


def checkerboard():
    return [[(row + column) % 2 for column in range(COLUMNS)] for row in range(ROWS)]


def inverse(cells):
    return [[1 - value for value in row] for row in cells]


def word_of(cells, row, word):
    return sum(cells[row][BITS * bit + word] << bit for bit in range(BITS))


def store(cells, row, word, data):
    for bit in range(BITS):
        cells[row][BITS * bit + word] = (data >> bit) & 1


def node(row, column, side="q", prefix="xdut.xarray"):
    return f"{prefix}.xp{row}_{column // 2}.{side}{column % 2}"


# OPERATIONS

def write(row, word, data):
    return {"op": "write", "row": row, "word": word, "data": data}


def read(row, word):
    return {"op": "read", "row": row, "word": word, "data": None}


def idle():
    return {"op": "idle", "row": None, "word": None, "data": None}


def run_segment(cells, operations):
    """Apply the writes, fill in each read's expected word, and return the map left behind."""
    cells = [row[:] for row in cells]
    for operation in operations:
        if operation["op"] == "write":
            store(cells, operation["row"], operation["word"], operation["data"])
        elif operation["op"] == "read":
            operation["data"] = word_of(cells, operation["row"], operation["word"])
    return cells


# PATTERNS

def all_words():
    return [(row, word) for row in range(ROWS) for word in range(WORDS)]


def checkerboard_case():
    board = checkerboard()
    segments = [
        [write(row, word, word_of(board, row, word)) for row, word in all_words()],
        [read(row, word) for row, word in all_words()],
        [write(row, word, word_of(inverse(board), row, word)) for row, word in all_words()],
        [read(row, word) for row, word in all_words()],
    ]
    return {"initial": inverse(board), "segments": segments}


def critical_case():
    board = checkerboard()
    words = [(15, word) for word in range(WORDS)] + [(row, WORDS - 1) for row in range(14, -1, -1)]

    def segment(values):
        operations = [write(*words[0], word_of(values, *words[0]))]
        for index in range(1, len(words)):
            operations += [write(*words[index], word_of(values, *words[index])), read(*words[index - 1])]
        return operations + [read(*words[-1])]

    return {"initial": board, "segments": [segment(inverse(board)), segment(board)]}


def setup_hold_case():
    # every address and data pin latched at 0 and at 1, each value reached from its inverse at the setup time
    high, low = (ROWS - 1, WORDS - 1), (0, 0)
    operations = [write(*high, 0b1111), write(*low, 0b0000), read(*high), read(*low),
                  write(*high, 0b0000), write(*low, 0b1111), read(*high), read(*low)]
    return {"initial": checkerboard(), "segments": [operations], "setup_hold": True}


def read_access_case():
    # RBL is never precharged and a uic start leaves it midway, so the far word (0000 on the checkerboard) is
    # read once first: each measured read then swings its bitlines from the other rail
    return {"initial": checkerboard(),
            "segments": [[read(15, 3), write(15, 3, 0b1111), read(15, 3), write(15, 3, 0b0000), read(15, 3)]]}


def model_read_case():
    return read_access_case()


def power_case():
    generator = random.Random(POWER_SEED)
    operations = []
    for _ in range(24):
        row, word = generator.randrange(ROWS), generator.randrange(WORDS)
        if generator.random() < 0.5:
            operations.append(write(row, word, generator.randrange(1 << BITS)))
        else:
            operations.append(read(row, word))
    return {"initial": uniform(1), "segments": [operations], "seed": POWER_SEED}


def standby_case():
    patterns = [uniform(0), uniform(1), checkerboard()]
    return {"initials": patterns, "segments": [[idle(), idle()] for _ in patterns],
            "selector": "pattern", "clock_stops": FIRST_OPERATION - PERIOD // 2}


def back_to_back_case():
    # Two words of one word column written in consecutive cycles, then read. Every other cell of the word
    # column holds the opposite value, so the second window drops the same rails as the first under held cells.
    rows, word = (15, 0), WORDS - 1
    initials, segments = [], []
    for data, held in ((0b0000, 0b1111), (0b1111, 0b0000)):
        cells = checkerboard()
        for row in range(ROWS):
            store(cells, row, word, held)
        initials.append(cells)
        segments.append([write(rows[0], word, data), write(rows[1], word, data), read(rows[0], word), read(rows[1], word)])
    return {"initials": initials, "segments": segments}


def array_write_case():
    # The drawn array alone, driven at its own pins: both values written into the far word, which starts as the
    # checkerboard leaves it (0000), while every other cell must hold.
    return {"initial": checkerboard(), "segments": [[write(15, WORDS - 1, 0b1111), write(15, WORDS - 1, 0b0000)]],
            "cells": "xdut", "pins": "array"}


BENCHES = {
    "checkerboard": checkerboard_case,
    "critical": critical_case,
    "setup_hold": setup_hold_case,
    "read_access": read_access_case,
    "model_read": model_read_case,
    "power": power_case,
    "standby": standby_case,
    "back_to_back": back_to_back_case,
    "array_write": array_write_case,
}


# STIMULUS

def operation_inputs(operation, previous):
    """Input levels that start an operation. A read keeps the last data, and an idle cycle keeps A and D too."""
    levels = dict(previous)
    if operation["op"] == "idle":
        levels.update(cen=1, wen=1)
        return levels
    levels.update(cen=0, wen=int(operation["op"] == "read"))
    address = operation["row"] << 2 | operation["word"]
    levels.update({f"a{bit}": (address >> bit) & 1 for bit in range(6)})
    if operation["op"] == "write":
        levels.update({f"d{bit}": (operation["data"] >> bit) & 1 for bit in range(BITS)})
    return levels


def rise_time(index):
    return FIRST_OPERATION + PERIOD * index


def waveforms(operations, stop, setup_hold, setup, hold, clock_stops=None):
    """{pin: [(time, level)]}: the level each pin takes at each time, from time 0 on."""
    waves = {pin: [(0, 0)] for pin in INPUTS}
    time = FIRST_RISE
    while time < stop and (clock_stops is None or time < clock_stops):
        waves["clk"] += [(time, 1), (time + PERIOD // 2, 0)]
        time += PERIOD
    waves["rstn"].append((RESET_RELEASE, 1))

    levels = dict(IDLE_INPUTS)
    for pin, level in levels.items():
        waves[pin] = [(0, level)]
    for index, operation in enumerate(operations):
        start = rise_time(index)
        levels = operation_inputs(operation, levels)
        # Outside the setup/hold window every input carries its inverse, so a latch that samples too early or too
        # late takes a wrong value. The inverse of CEN low is high, so the inverse is never an access.
        if setup_hold:
            steps = [(start - INPUT_LEAD, 1), (start - setup - EDGE, 0), (start + hold, 1)]
        else:
            steps = [(start - INPUT_LEAD, 0)]
        for time, inverted in steps:
            for pin, level in levels.items():
                waves[pin].append((time, level ^ inverted))
    return waves


def array_waveforms(operations, stop):
    """The array's own inputs for a run of writes: the word's select and the data settle in the low phase, and
    WREN and the row's WWL are high for the half period after each rise."""
    pins = ["wren"] + [f"sel{word}" for word in range(WORDS)] + [f"dq{bit}" for bit in range(BITS)] + [f"wwl{row}" for row in range(ROWS)]
    waves = {pin: [(0, 0)] for pin in pins}
    for index, operation in enumerate(operations):
        if operation["op"] != "write":
            raise CaseError("the array's own case drives writes only")
        start = rise_time(index)
        for word in range(WORDS):
            waves[f"sel{word}"].append((start - INPUT_LEAD, int(word == operation["word"])))
        for bit in range(BITS):
            waves[f"dq{bit}"].append((start - INPUT_LEAD, (operation["data"] >> bit) & 1))
        for pin in ("wren", f"wwl{operation['row']}"):
            waves[pin] += [(start, 1), (start + PERIOD // 2, 0)]
    return waves


def changes(wave):
    """The times at which a wave really changes level, and its level at time 0."""
    found, level = [], wave[0][1]
    for time, value in wave[1:]:
        if value != level:
            found.append(time)
            level = value
    return wave[0][1], found


def level_at(wave, time):
    level = wave[0][1]
    for start, value in wave:
        if start <= time:
            level = value
    return level


def choice(values, selector):
    """A level written as 0, {vdd} or an expression that picks one level a segment."""
    words = ["vdd" if value else "0" for value in values]
    if len(set(words)) == 1:
        return "{vdd}" if values[0] else "0"
    branches = [f"{selector}=={number} ? {word}" for number, word in enumerate(words[:-1], start=1)]
    return "{" + " : ".join(branches + [words[-1]]) + "}"


def nanoseconds(picoseconds):
    whole, part = divmod(picoseconds, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".") + "n"


def wrap(head, words, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width and line.strip() != "+":
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def source_lines(pin, waves, selector):
    times = sorted({time for wave in waves for time in changes(wave)[1]})
    for earlier, later in zip(times, times[1:]):
        if later - earlier <= EDGE:
            raise CaseError(f"{pin}: changes at {nanoseconds(earlier)} and {nanoseconds(later)} overlap their edges")
    points = [f"0 {choice([changes(wave)[0] for wave in waves], selector)}"]
    for time in times:
        before = choice([level_at(wave, time - 1) for wave in waves], selector)
        after = choice([level_at(wave, time) for wave in waves], selector)
        points += [f"{nanoseconds(time)} {before}", f"{nanoseconds(time + EDGE)} {after}"]
    points[0] = "pwl(" + points[0]
    points[-1] += ")"
    return wrap(f"vs_{pin} s_{pin} 0", points)


# CASE FILES

def build(bench, setup=SETUP, hold=HOLD):
    case = BENCHES[bench]()
    segments = case["segments"]
    counts = {len(operations) for operations in segments}
    if len(counts) != 1:
        raise CaseError(f"{bench}: the segments differ in length, so their time points would not coincide")
    count = counts.pop()
    stop = rise_time(count)
    selector = case.get("selector", "segment")
    setup_hold = case.get("setup_hold", False)

    # initial maps: each segment starts where the last one ended
    initials = case.get("initials")
    if initials is None:
        initials, cells = [], case["initial"]
        for operations in segments:
            initials.append(cells)
            cells = run_segment(cells, operations)
    else:
        for cells, operations in zip(initials, segments):
            run_segment(cells, operations)

    timing = {
        "period_ns": PERIOD / 1000,
        "clock_first_rise_ns": FIRST_RISE / 1000,
        "clock_stops_ns": case["clock_stops"] / 1000 if "clock_stops" in case else None,
        "reset_release_ns": RESET_RELEASE / 1000,
        "first_operation_ns": FIRST_OPERATION / 1000,
        "input_lead_ns": INPUT_LEAD / 1000,
        "edge_ns": EDGE / 1000,
        "setup_hold": setup_hold,
        "setup_ns": setup / 1000 if setup_hold else None,
        "hold_ns": hold / 1000 if setup_hold else None,
        "sample_delay_ns": SAMPLE_DELAY / 1000,
        "initial_sample_ns": INITIAL_SAMPLE / 1000,
        "grid_ns": GRID / 1000,
        "tstop_ns": stop / 1000,
    }
    prefix = case.get("cells", "xdut.xarray")
    description = {
        "bench": bench,
        "generated_by": COMMAND,
        "selector": selector,
        "seed": case.get("seed"),
        "timing": timing,
        "segments": [{selector: number, "initial": cells, "operations": operations}
                     for number, (cells, operations) in enumerate(zip(initials, segments), start=1)],
    }
    if "cells" in case:
        description["cells"] = prefix

    if case.get("pins") == "array":
        waves = [array_waveforms(operations, stop) for operations in segments]
    else:
        waves = [waveforms(operations, stop, setup_hold, setup, hold, case.get("clock_stops")) for operations in segments]
    lines = [f"* Generated by {COMMAND}. Do not edit: change tools/stimulus.py and run it again.",
             f".param tstop={nanoseconds(stop)}", "", "* INPUTS"]
    for pin in waves[0]:
        lines += source_lines(pin, [wave[pin] for wave in waves], selector)

    lines += ["", "* INITIAL STATE"]
    for row in range(ROWS):
        for column in range(0, COLUMNS, 2):
            words = []
            for cell in (column, column + 1):
                values = [cells[row][cell] for cells in initials]
                words += [f"v({node(row, cell, prefix=prefix)})={choice(values, selector)}",
                          f"v({node(row, cell, 'qb', prefix)})={choice([1 - value for value in values], selector)}"]
            lines += wrap(".ic", words, width=200)

    lines += ["", "* SAVED VECTORS"]
    for row in range(ROWS):
        lines += wrap(".save", [f"v({node(row, column, prefix=prefix)})" for column in range(COLUMNS)], width=200)
    if case.get("pins") != "array":
        lines.append(".save v(q0) v(q1) v(q2) v(q3) v(clk)")

    # The decks write these columns with wrdata $cell_nodes.
    lines += ["", ".control"]
    lines += wrap("set cell_nodes = (", [f"v({node(row, column, prefix=prefix)})" for row in range(ROWS) for column in range(COLUMNS)] + [")"], width=200)
    lines += [".endc", ""]
    return "\n".join(lines), dump(description)


def dump(description):
    text = json.dumps(description, indent=2)
    text = re.sub(r"\[\s+([\d,\s]+?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match[1]) + "]", text)
    text = re.sub(r"\{\s+(\"op\"[^{}\[\]]*?)\s+\}", lambda match: "{" + re.sub(r"\s+", " ", match[1]) + "}", text)
    return text + "\n"


def files(bench):
    return CASES / f"{bench}.inc", CASES / f"{bench}.ops.json"


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the whole-macro test cases of inibit into tests/cases: for each bench, <bench>.inc "
                    "(PWL sources vs_<pin> on the nodes s_<pin>, the .ic of all 256 cells, the .save lines and the "
                    "list cell_nodes for wrdata, each level chosen by the parameter segment, or pattern for standby) "
                    "and <bench>.ops.json (per segment the initial cell map and the operations, and the timing).")
    parser.add_argument("--all", action="store_true", help="write every bench's case")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="write this bench's case (repeatable)")
    parser.add_argument("--check", action="store_true", help="write nothing; exit 1 if a committed case differs from what would be written")
    parser.add_argument("--setup", type=float, default=SETUP / 1000, help="setup window of the setup_hold bench in ns (default %(default)g)")
    parser.add_argument("--hold", type=float, default=HOLD / 1000, help="hold window of the setup_hold bench in ns (default %(default)g)")
    arguments = parser.parse_args(argv)

    setup, hold = round(arguments.setup * 1000), round(arguments.hold * 1000)
    if not 0 < setup < INPUT_LEAD - 2 * EDGE:
        parser.error(f"--setup must lie between 0 and {nanoseconds(INPUT_LEAD - 2 * EDGE)[:-1]} ns")
    if not 0 <= hold < PERIOD - INPUT_LEAD - EDGE:
        parser.error(f"--hold must lie between 0 and {nanoseconds(PERIOD - INPUT_LEAD - EDGE)[:-1]} ns")
    benches = sorted(BENCHES) if arguments.all or arguments.check and not arguments.bench else arguments.bench
    if not benches:
        parser.error("name a --bench, or give --all or --check")

    stale = []
    for bench in benches:
        try:
            texts = build(bench, setup, hold)
        except CaseError as error:
            print(f"stimulus.py: {error}", file=sys.stderr)
            return 2
        for path, text in zip(files(bench), texts):
            if arguments.check:
                if not path.is_file() or path.read_text() != text:
                    stale.append(path)
            else:
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                print(f"wrote {shown(path)}")

    if stale:
        for path in stale:
            print(f"stale or missing: {shown(path)}", file=sys.stderr)
        print(f"run {COMMAND} and commit the result", file=sys.stderr)
        return 1
    if arguments.check:
        print(f"{2 * len(benches)} case files are current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
