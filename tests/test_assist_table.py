import pytest

from tooling import run_tool

VDD = 1.1
LEVELS = [round(0.025 * step, 3) for step in range(23)]


def trials(path, value, trip):
    """A trial file whose write of VALUE succeeds up to TRIP volts and fails above it."""
    rows = []
    for level in LEVELS:
        written = level <= trip + 1e-9
        high = (value == 1) == written
        q, qb = (VDD, 0.0) if high else (0.0, VDD)
        rows.append(f"{level} {q} {qb} 0")
    path.write_text("\n".join(rows) + "\n")


def write_run(root, name, sag, loaded=None, quiet=None):
    folder = root / "write_margin" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: inibit write margin\nsag_mv = {sag}\n")
    for prefix, trips in (("trials", loaded), ("quiet", quiet)):
        if trips is not None:
            for value, trip in enumerate(trips):
                trials(folder / f"{prefix}{value}.txt", value, trip)
    return folder


def cells(result, row=2):
    assert result.returncode == 0, result.stderr
    return [cell.strip() for cell in result.stdout.splitlines()[row].strip("|").split("|")]


def test_worth_is_the_worse_side_with_over_without(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", 1.04556e2, loaded=(0.3, 0.25))
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", 44.4, loaded=(0.2, 0.225))
    assert cells(run_tool("assist_table.py", tmp_path)) == [
        "fs", "0", "1.1", "300.0 / 250.0", "-", "200.0 / 225.0", "-", "250.0", "200.0", "1.25", "104.6", "44.4"]


@pytest.mark.parametrize("loaded, quiet, worst", [((0.3, 0.275), (0.225, 0.25), 225.0), ((0.225, 0.25), (0.3, 0.275), 225.0)])
def test_the_worse_background_sets_the_worth(tmp_path, loaded, quiet, worst):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", 104.6, loaded=loaded, quiet=quiet)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", 44.4, loaded=(0.2, 0.225), quiet=(0.25, 0.2))
    row = cells(run_tool("assist_table.py", tmp_path))
    assert row[3] == f"{1000 * loaded[0]:.1f} / {1000 * loaded[1]:.1f}"
    assert row[4] == f"{1000 * quiet[0]:.1f} / {1000 * quiet[1]:.1f}"
    assert row[7:10] == [f"{worst:.1f}", "200.0", f"{worst / 200:.2f}"]


def test_no_trip_is_printed_and_has_no_worth(tmp_path):
    folder = write_run(tmp_path, "sf_assist_1.0_temp_0.0_vdd_0.9", 0.52, loaded=(0.1, 0.1))
    # no level writes 0: every trial keeps the old 1
    (folder / "trials0.txt").write_text("".join(f"{level} 0.9 0.0 0\n" for level in (0, 0.45, 0.225)))
    write_run(tmp_path, "sf_assist_0.0_temp_0.0_vdd_0.9", 25.0, loaded=(0.1, 0.15))
    assert cells(run_tool("assist_table.py", tmp_path)) == [
        "sf", "0", "0.9", "no trip", "-", "100.0 / 150.0", "-", "no trip", "100.0", "-", "0.5", "25.0"]


def test_a_missing_partner_run_fails(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", 104.6, loaded=(0.3, 0.25))
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_a_garbled_trial_file_fails(tmp_path):
    folder = write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", 104.6, loaded=(0.3, 0.25))
    (folder / "trials1.txt").write_text("0.1 0.2 x\n")
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", 44.4, loaded=(0.2, 0.225))
    assert run_tool("assist_table.py", tmp_path).returncode == 2


def test_a_run_without_its_sag_fails(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", 104.6, loaded=(0.3, 0.25))
    folder = write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", 44.4, loaded=(0.2, 0.225))
    (folder / "run.log").write_text("no sag here\n")
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2
    assert "sag_mv" in result.stderr


def test_an_empty_folder_fails(tmp_path):
    assert run_tool("assist_table.py", tmp_path).returncode == 2
