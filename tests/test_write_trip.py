import numpy as np
import pytest

from tooling import figures, run_tool

VDD = 1.1
LEVELS = [round(0.05 * step, 2) for step in range(11)]


# HELPERS

def run(*args):
    return run_tool("write_trip.py", *args)


def written(value):
    return (0.02, VDD - 0.02) if value == 0 else (VDD - 0.02, 0.02)


def trials(path, value, outcomes, header=True, seed=0):
    """outcomes maps a level to True (VALUE written), False (the old value kept) or a (q, qb) pair."""
    rows = []
    for level, outcome in outcomes.items():
        if outcome is True:
            q, qb = written(value)
        elif outcome is False:
            q, qb = written(1 - value)
        else:
            q, qb = outcome
        rows.append((level, q, qb))
    rows = [rows[index] for index in np.random.default_rng(seed).permutation(len(rows))]
    lines = ["level_v q_v qb_v"] if header else []
    lines += [f" {level: .8e}  {q: .8e}  {qb: .8e}" for level, q, qb in rows]
    path.write_text("\n".join(lines) + "\n")
    return f"{path}:{value}"


def trip_at(trip):
    return {level: level <= trip + 1e-9 for level in LEVELS}


# KNOWN MARGINS

@pytest.mark.parametrize("trip0, trip1", [(0.25, 0.35), (0.35, 0.25)])
def test_worse_value_sets_margin(tmp_path, trip0, trip1):
    # the highest level that still writes is the margin: 250 mV for one value, 350 mV for the other
    result = run("--vdd", VDD, "--trials", trials(tmp_path / "w1.txt", 1, trip_at(trip1)),
                 "--trials", trials(tmp_path / "w0.txt", 0, trip_at(trip0), header=False))
    assert figures(result) == pytest.approx({"wm0_mv": 1000 * trip0, "wm1_mv": 1000 * trip1, "wm_mv": 250.0})


def test_single_file_and_name(tmp_path):
    result = run("--vdd", VDD, "--name", "wm_hot_mv", "--trials", trials(tmp_path / "w.txt", 1, trip_at(0.4)))
    assert figures(result) == pytest.approx({"wm1_mv": 400.0, "wm_hot_mv": 400.0})


@pytest.mark.parametrize("loaded, quiet", [(0.35, 0.25), (0.25, 0.35)])
def test_worse_background_sets_each_value(tmp_path, loaded, quiet):
    # one value over two backgrounds of the column: the lower trip of the two is that value's margin
    result = run("--vdd", VDD,
                 "--trials", trials(tmp_path / "w0l.txt", 0, trip_at(loaded)) + ":loaded",
                 "--trials", trials(tmp_path / "w0q.txt", 0, trip_at(quiet)) + ":quiet",
                 "--trials", trials(tmp_path / "w1l.txt", 1, trip_at(0.45)) + ":loaded",
                 "--trials", trials(tmp_path / "w1q.txt", 1, trip_at(0.4)) + ":quiet")
    assert figures(result) == pytest.approx({
        "wm0_loaded_mv": 1000 * loaded, "wm0_quiet_mv": 1000 * quiet, "wm1_loaded_mv": 450.0, "wm1_quiet_mv": 400.0,
        "wm0_mv": 250.0, "wm1_mv": 400.0, "wm_mv": 250.0})


@pytest.mark.parametrize("value, nodes", [(0, (0.2, 0.3)), (0, (0.8, 0.9)), (1, (0.8, 0.7)), (1, (0.3, 0.2))])
def test_both_nodes_on_one_side_is_a_failure(tmp_path, value, nodes):
    # at 0.25 V both nodes sit on one side of vdd/2, so the trip is the success at 0.2 V below it
    outcomes = trip_at(0.4)
    outcomes[0.25] = nodes
    result = run("--vdd", VDD, "--trials", trials(tmp_path / "w.txt", value, outcomes))
    assert figures(result)[f"wm{value}_mv"] == pytest.approx(200.0)


def test_success_above_a_failure_is_ignored(tmp_path):
    outcomes = trip_at(0.2)
    outcomes[0.3] = True
    result = run("--vdd", VDD, "--trials", trials(tmp_path / "w.txt", 0, outcomes))
    assert figures(result) == pytest.approx({"wm0_mv": 200.0, "wm_mv": 200.0})
    assert "0.3 V" in result.stderr and "above the failure at 0.25 V" in result.stderr


# CIRCUIT FAILURES

@pytest.mark.parametrize("outcomes, message", [
    ({level: False for level in LEVELS}, "no level trips"),
    ({level: (0.8, 0.8) for level in LEVELS}, "no level trips"),
    ({level: True for level in LEVELS}, "the write never failed"),
    ({**trip_at(0.3), 0.0: False}, "ambiguous"),
])
def test_circuit_failure(tmp_path, outcomes, message):
    good = trials(tmp_path / "good.txt", 1, trip_at(0.3))
    result = run("--vdd", VDD, "--trials", good, "--trials", trials(tmp_path / "bad.txt", 0, outcomes))
    assert result.returncode == 1
    assert message in result.stderr and "bad.txt" in result.stderr
    assert result.stdout == ""


# BAD INPUT

@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("", "empty"),
    ("level_v q_v qb_v\n0.1 0.02 1.08\n0.2 0.02\n", "columns where the first row has"),
    ("0.1 0.02\n0.2 0.02\n", "at least 3"),
    ("0.1 0.02 1.08 0 9\n0.2 0.02 1.08 0 9\n", "three or four"),
])
def test_bad_file(tmp_path, content, message):
    bad = tmp_path / "bad.txt"
    if content is not None:
        bad.write_text(content)
    result = run("--vdd", VDD, "--trials", trials(tmp_path / "good.txt", 1, trip_at(0.3)), "--trials", f"{bad}:0")
    assert result.returncode == 2
    assert message in result.stderr and "bad.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [
    ["--vdd", "1.1", "--trials", "{good}:2"],
    ["--vdd", "1.1", "--trials", "{good}"],
    ["--vdd", "0", "--trials", "{good}:1"],
    ["--vdd", "1.1", "--trials", "{good}:1", "--trials", "{good}:1"],
    ["--vdd", "1.1", "--trials", "{good}:1:quiet", "--trials", "{good}:1:quiet"],
    ["--vdd", "1.1", "--trials", "{good}:1", "--trials", "{good}:1:quiet"],
    ["--vdd", "1.1", "--trials", "{good}:quiet"],
    ["--vdd", "1.1", "--trials", "{good}:1:2x"],
])
def test_bad_arguments(tmp_path, arguments):
    good = trials(tmp_path / "good.txt", 1, trip_at(0.3)).rpartition(":")[0]
    result = run(*[argument.format(good=good) for argument in arguments])
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


# DISTURBED CELLS

def test_disturbed_trial_is_a_failure(tmp_path):
    # written at every level, but at 0.25 V and above another cell lost its data, so the trip is 0.2 V
    rows = [f"{level} 0.02 {VDD - 0.02} {int(level >= 0.25)}" for level in LEVELS]
    path = tmp_path / "t0.txt"
    path.write_text("\n".join(rows) + "\n")
    assert figures(run("--vdd", VDD, "--trials", f"{path}:0")) == pytest.approx({"wm0_mv": 200.0, "wm_mv": 200.0})


def test_every_trial_disturbed_trips_nothing(tmp_path):
    path = tmp_path / "t1.txt"
    path.write_text("\n".join(f"{level} {VDD - 0.02} 0.02 3" for level in LEVELS) + "\n")
    result = run("--vdd", VDD, "--trials", f"{path}:1")
    assert result.returncode == 1 and "no level trips" in result.stderr and not result.stdout
