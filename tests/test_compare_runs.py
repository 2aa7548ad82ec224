import numpy as np

from tooling import run_tool

VDD = 1.2


def table(path, times, columns, names=("v(a)", "v(b)")):
    rows = [" ".join(["time", *names])] + [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack([times, *columns])]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_identical_runs_agree(tmp_path):
    times = np.linspace(0, 100e-9, 201)
    wave = VDD * (times > 50e-9)
    first = table(tmp_path / "a.txt", times, [wave, 1 - wave])
    second = table(tmp_path / "b.txt", times, [wave, 1 - wave])
    result = run_tool("compare_runs.py", first, second, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert "side_changes = 0" in result.stdout and "largest_mv = 0" in result.stdout


def test_a_late_edge_is_a_side_change_and_its_size_is_found(tmp_path):
    times = np.linspace(0, 100e-9, 1001)
    early = VDD * (times >= 50.5e-9)
    late = VDD * (times >= 52.5e-9)
    steady = np.full_like(times, 0.3)
    first = table(tmp_path / "a.txt", times, [early, steady])
    second = table(tmp_path / "b.txt", times, [late, steady + 0.01])
    result = run_tool("compare_runs.py", first, second, "--vdd", VDD, "--step", 1e-9)
    assert result.returncode == 1
    assert "side_changes = 2" in result.stdout
    assert "largest_mv = 1200" in result.stdout and "on v(a)" in result.stdout


def test_small_offset_is_measured_in_both_orders(tmp_path):
    times = np.linspace(0, 50e-9, 51)
    first = table(tmp_path / "a.txt", times, [np.full_like(times, 1.0), np.full_like(times, 0.1)])
    second = table(tmp_path / "b.txt", times, [np.full_like(times, 0.98), np.full_like(times, 0.1)])
    for order in [(first, second), (second, first)]:
        result = run_tool("compare_runs.py", *order, "--vdd", VDD)
        assert result.returncode == 0 and "largest_mv = 20" in result.stdout


def test_different_vectors_fail(tmp_path):
    times = np.linspace(0, 50e-9, 51)
    first = table(tmp_path / "a.txt", times, [times * 0, times * 0])
    second = table(tmp_path / "b.txt", times, [times * 0, times * 0], names=("v(a)", "v(c)"))
    result = run_tool("compare_runs.py", first, second, "--vdd", VDD)
    assert result.returncode == 2 and "different vectors" in result.stderr


def test_missing_and_garbled_input_fail(tmp_path):
    times = np.linspace(0, 50e-9, 51)
    first = table(tmp_path / "a.txt", times, [times * 0, times * 0])
    garbled = tmp_path / "g.txt"
    garbled.write_text("time v(a) v(b)\n0 0 0\n1e-9 oops 0\n")
    assert run_tool("compare_runs.py", first, tmp_path / "none.txt", "--vdd", VDD).returncode == 2
    assert run_tool("compare_runs.py", first, garbled, "--vdd", VDD).returncode == 2
    headless = tmp_path / "h.txt"
    headless.write_text("0 0 0\n1e-9 0 0\n")
    assert run_tool("compare_runs.py", first, headless, "--vdd", VDD).returncode == 2


def test_start_skips_early_samples(tmp_path):
    times = np.linspace(0, 100e-9, 1001)
    early = VDD * (times >= 20.5e-9)
    late = VDD * (times >= 22.5e-9)
    first = table(tmp_path / "a.txt", times, [early, early])
    second = table(tmp_path / "b.txt", times, [late, early])
    result = run_tool("compare_runs.py", first, second, "--vdd", VDD, "--step", 10e-9, "--start", 25e-9)
    assert result.returncode == 0 and "side_changes = 0" in result.stdout
    result = run_tool("compare_runs.py", first, second, "--vdd", VDD, "--step", 1e-9, "--start", 15e-9)
    assert result.returncode == 1 and "side_changes = 2" in result.stdout
