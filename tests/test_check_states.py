import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "check_states.py"
VDD = 1.2
STEP = 5e-9
BOARD = [[(row + column) % 2 for column in range(16)] for row in range(16)]
OPERATIONS = [
    {"op": "write", "row": 2, "word": 1, "data": 0b1010},
    {"op": "read", "row": 2, "word": 1, "data": 0b1010},
    {"op": "idle", "row": None, "word": None, "data": None},
    {"op": "read", "row": 5, "word": 3, "data": 0b0000},
]
TIMING = {"period_ns": 40.0, "first_operation_ns": 100.0, "sample_delay_ns": 35.0, "initial_sample_ns": 5.0,
          "grid_ns": 5.0, "tstop_ns": 260.0}


def cell_name(row, column):
    return f"v(xdut.xarray.xp{row}_{column // 2}.q{column % 2})"


@pytest.fixture
def ops(tmp_path):
    path = tmp_path / "case.ops.json"
    path.write_text(json.dumps({"selector": "segment", "timing": TIMING,
                                "segments": [{"segment": 1, "initial": BOARD, "operations": OPERATIONS}]}))
    return path


def table(flips=(), failed_writes=(), wrong_reads=(), wrong_at_start=()):
    """A run of OPERATIONS as a clean macro would give it, sampled every 5 ns, with the faults asked for.

    flips: (row, column, time) from which a cell holds the other value; failed_writes: (row, column) that a
    write leaves alone; wrong_reads: (operation, bit) whose Q is inverted; wrong_at_start: cells wrong until 50 ns.
    """
    steps = int(TIMING["tstop_ns"] * 1e-9 / STEP + 0.5) + 1
    cells = [row[:] for row in BOARD]
    q = [0, 0, 0, 0]
    rows = []
    for step in range(steps):
        time = step * STEP
        for index, operation in enumerate(OPERATIONS):
            if abs(time - (100e-9 + 40e-9 * index + 10e-9)) < 1e-12:
                if operation["op"] == "write":
                    for bit in range(4):
                        column = 4 * bit + operation["word"]
                        if (operation["row"], column) not in failed_writes:
                            cells[operation["row"]][column] = (operation["data"] >> bit) & 1
                elif operation["op"] == "read":
                    q = [cells[operation["row"]][4 * bit + operation["word"]] for bit in range(4)]
                    q = [value ^ ((index, bit) in wrong_reads) for bit, value in enumerate(q)]
        shown = [row[:] for row in cells]
        for row, column, start in flips:
            if time >= start:
                shown[row][column] ^= 1
        if time < 50e-9:
            for row, column in wrong_at_start:
                shown[row][column] ^= 1
        rows.append([time] + [VDD * value for row in shown for value in row] + [VDD * value for value in q])
    return rows


def write_table(path, rows, names=None, drop=None):
    names = names or ["time"] + [cell_name(row, column) for row in range(16) for column in range(16)] + [f"v(q{bit})" for bit in range(4)]
    keep = [index for index, name in enumerate(names) if name != drop]
    lines = [" ".join(names[index] for index in keep)]
    lines += [" ".join(f"{row[index]:.8e}" for index in keep) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def check(ops, states, segment=1):
    done = subprocess.run([sys.executable, str(TOOL), "--ops", str(ops), "--segment", str(segment), "--states", str(states),
                           "--vdd", str(VDD)], capture_output=True, text=True)
    counts = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            counts[name] = int(value)
    return done, counts


def test_clean_run_counts_nothing(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()))
    assert done.returncode == 0, done.stderr
    assert counts == {"read_errors": 0, "flips": 0, "write_errors": 0, "errors": 0}
    assert list(counts) == ["read_errors", "flips", "write_errors", "errors"]


def test_written_cells_that_change_are_no_flips(tmp_path, ops):
    # the write of 1010 over the 1111 of the board changes cells (2, 1) and (2, 9)
    assert [BOARD[2][column] for column in (1, 5, 9, 13)] == [1, 1, 1, 1]
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()))
    assert counts["flips"] == 0


def test_one_flip_outside_the_written_word(tmp_path, ops):
    # cell (2, 0) shares the row of the written word and is half-selected by it
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(flips=[(2, 0, 115e-9)])))
    assert done.returncode == 0
    assert counts == {"read_errors": 0, "flips": 1, "write_errors": 0, "errors": 1}


def test_flip_in_an_idle_cycle(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(flips=[(9, 14, 190e-9)])))
    assert counts["flips"] == 1 and counts["errors"] == 1


def test_failed_write_counts_and_later_read_of_it_too(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(failed_writes=[(2, 1)])))
    assert done.returncode == 0
    # the read that follows expects the intended data, not the cell that stayed at 1
    assert counts == {"read_errors": 1, "flips": 0, "write_errors": 1, "errors": 2}


def test_wrong_q_bit(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(wrong_reads=[(3, 2)])))
    assert counts == {"read_errors": 1, "flips": 0, "write_errors": 0, "errors": 1}


def test_cell_wrong_at_start(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(flips=[(7, 7, 0.0)])))
    assert counts == {"read_errors": 0, "flips": 1, "write_errors": 0, "errors": 1}


def test_cell_wrong_at_start_that_recovers(tmp_path, ops):
    # wrong at 5 ns and right again by the first sample: the .ic failed and the change back is a flip too
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(wrong_at_start=[(0, 3)])))
    assert counts["flips"] == 2


def test_names_without_v_and_in_capitals(tmp_path, ops):
    names = ["time"] + [cell_name(row, column)[2:-1].upper() for row in range(16) for column in range(16)] + [f"Q{bit}" for bit in range(4)]
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(), names=names))
    assert done.returncode == 0, done.stderr
    assert counts["errors"] == 0


def test_flattened_instance_names(tmp_path, ops):
    names = ["time"] + [cell_name(row, column).replace("xarray.xp", "xarray_xp") for row in range(16) for column in range(16)]
    names += [f"v(q{bit})" for bit in range(4)]
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(), names=names))
    assert done.returncode == 0, done.stderr


def test_missing_states_file(tmp_path, ops):
    done, counts = check(ops, tmp_path / "absent.txt")
    assert done.returncode == 2 and counts == {}
    assert "no such file" in done.stderr


def test_empty_states_file(tmp_path, ops):
    (tmp_path / "states.txt").write_text("")
    done, counts = check(ops, tmp_path / "states.txt")
    assert done.returncode == 2 and counts == {}


def test_garbled_states_file(tmp_path, ops):
    path = write_table(tmp_path / "states.txt", table())
    lines = path.read_text().splitlines()
    lines[20] = lines[20][:40] + " x7 " + lines[20][40:]
    path.write_text("\n".join(lines) + "\n")
    done, counts = check(ops, path)
    assert done.returncode == 2 and counts == {}


def test_table_without_header(tmp_path, ops):
    path = write_table(tmp_path / "states.txt", table())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    done, counts = check(ops, path)
    assert done.returncode == 2 and "header" in done.stderr


def test_missing_vector(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(), drop=cell_name(11, 4)))
    assert done.returncode == 2 and counts == {}
    assert "xdut.xarray.xp11_2.q0" in done.stderr


def test_missing_q_vector(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table(), drop="v(q3)"))
    assert done.returncode == 2 and "q3" in done.stderr


def test_unknown_segment(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()), segment=3)
    assert done.returncode == 2 and counts == {}
    assert "segment 3" in done.stderr


def test_segment_written_as_a_whole_float(tmp_path, ops):
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()), segment="1.0")
    assert done.returncode == 0, done.stderr
    assert counts["errors"] == 0
    done, counts = check(ops, tmp_path / "states.txt", segment="1.5")
    assert done.returncode == 2 and counts == {}


def test_sample_outside_the_table(tmp_path, ops):
    rows = [row for row in table() if row[0] < 200e-9]
    done, counts = check(ops, write_table(tmp_path / "states.txt", rows))
    assert done.returncode == 2 and counts == {}
    assert "outside the table" in done.stderr


def test_missing_ops_file(tmp_path):
    done, counts = check(tmp_path / "absent.ops.json", write_table(tmp_path / "states.txt", table()))
    assert done.returncode == 2 and counts == {}


def test_garbled_ops_file(tmp_path, ops):
    ops.write_text(ops.read_text()[:-40])
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()))
    assert done.returncode == 2 and counts == {}


def test_ops_file_whose_reads_disagree_with_its_writes(tmp_path, ops):
    description = json.loads(ops.read_text())
    description["segments"][0]["operations"][1]["data"] = 0b1111
    ops.write_text(json.dumps(description))
    done, counts = check(ops, write_table(tmp_path / "states.txt", table()))
    assert done.returncode == 2 and counts == {}


def test_committed_case_with_a_clean_table(tmp_path):
    """The case files of tools/stimulus.py are read as they are written."""
    description = json.loads((ROOT / "tests" / "cases" / "read_access.ops.json").read_text())
    segment = description["segments"][0]
    cells = [row[:] for row in segment["initial"]]
    q = [0, 0, 0, 0]
    rows = []
    for step in range(int(description["timing"]["tstop_ns"] / 5) + 1):
        time = step * STEP
        for index, operation in enumerate(segment["operations"]):
            if abs(time - (110e-9 + 40e-9 * index)) < 1e-12:
                if operation["op"] == "write":
                    for bit in range(4):
                        cells[operation["row"]][4 * bit + operation["word"]] = (operation["data"] >> bit) & 1
                else:
                    q = [cells[operation["row"]][4 * bit + operation["word"]] for bit in range(4)]
        rows.append([time] + [VDD * value for row in cells for value in row] + [VDD * value for value in q])
    done, counts = check(ROOT / "tests" / "cases" / "read_access.ops.json", write_table(tmp_path / "states.txt", rows))
    assert done.returncode == 0, done.stderr
    assert counts["errors"] == 0


def array_rows(description, flip=None):
    """A clean run of the array's own case, sampled every 5 ns, with one cell inverted from `flip` = (row, column, time)."""
    segment = description["segments"][0]
    cells = [row[:] for row in segment["initial"]]
    rows = []
    for step in range(int(description["timing"]["tstop_ns"] / 5) + 1):
        time = step * STEP
        for index, operation in enumerate(segment["operations"]):
            if abs(time - (110e-9 + 40e-9 * index)) < 1e-12:
                for bit in range(4):
                    cells[operation["row"]][4 * bit + operation["word"]] = (operation["data"] >> bit) & 1
        shown = [row[:] for row in cells]
        if flip and time >= flip[2]:
            shown[flip[0]][flip[1]] ^= 1
        rows.append([time] + [VDD * value for row in shown for value in row])
    return rows


def test_array_case_names_its_own_cells_and_needs_no_q(tmp_path):
    path = ROOT / "tests" / "cases" / "array_write.ops.json"
    description = json.loads(path.read_text())
    assert description["cells"] == "xdut"
    names = ["time"] + [f"v(xdut.xp{row}_{column // 2}_q{column % 2})" for row in range(16) for column in range(16)]
    done, counts = check(path, write_table(tmp_path / "states.txt", array_rows(description), names=names))
    assert done.returncode == 0, done.stderr
    assert counts == {"read_errors": 0, "flips": 0, "write_errors": 0, "errors": 0}

    # a half-selected cell of the written word column that flips in the second write
    done, counts = check(path, write_table(tmp_path / "states.txt", array_rows(description, (3, 7, 150e-9)), names=names))
    assert counts["flips"] == 1 and counts["errors"] == 1


def test_array_case_with_macro_names_is_refused(tmp_path):
    path = ROOT / "tests" / "cases" / "array_write.ops.json"
    description = json.loads(path.read_text())
    names = ["time"] + [cell_name(row, column) for row in range(16) for column in range(16)]
    done, counts = check(path, write_table(tmp_path / "states.txt", array_rows(description), names=names))
    assert done.returncode == 2 and "no vector" in done.stderr
