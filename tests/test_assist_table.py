import pytest

from tooling import run_tool


def write_run(root, name, post, sag):
    folder = root / "write_margin" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(f"Circuit: inibit write margin\nsag_mv = {sag}\n")


def margins(wm0, wm1):
    return f"wm0_mv = {wm0}\nwm1_mv = {wm1}\nwm_mv = {min(wm0, wm1)}\n"


def backgrounds(loaded, quiet):
    text = "".join(f"wm{value}_loaded_mv = {margin}\n" for value, margin in enumerate(loaded))
    text += "".join(f"wm{value}_quiet_mv = {margin}\n" for value, margin in enumerate(quiet))
    return text + f"wm_mv = {min(*loaded, *quiet)}\n"


def test_worth_is_the_worse_side_with_over_without(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", margins(300, 240), 1.04556e2)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", margins(200, 250), 44.4)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2]
    assert row == "| fs | 0 | 1.1 | 300.0 / 240.0 | - | 200.0 / 250.0 | - | 240.0 | 200.0 | 1.20 | 104.6 | 44.4 |"


@pytest.mark.parametrize("loaded, quiet, worst", [((300, 260), (230, 250), 230.0), ((230, 250), (300, 260), 230.0)])
def test_the_worse_background_sets_the_worth(tmp_path, loaded, quiet, worst):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", backgrounds(loaded, quiet), 104.6)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", backgrounds((210, 215), (200, 205)), 44.4)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 0, result.stderr
    cells = [cell.strip() for cell in result.stdout.splitlines()[2].strip("|").split("|")]
    assert cells[3:4] == [f"{loaded[0]:.1f} / {loaded[1]:.1f}"] and cells[4] == f"{quiet[0]:.1f} / {quiet[1]:.1f}"
    assert cells[7:10] == [f"{worst:.1f}", "200.0", f"{worst / 200:.2f}"]


def test_no_trip_is_printed_and_has_no_worth(tmp_path):
    write_run(tmp_path, "sf_assist_1.0_temp_0.0_vdd_0.9", "write_trip: trials0.txt: no level trips: no trial wrote 0\n", 0.52)
    write_run(tmp_path, "sf_assist_0.0_temp_0.0_vdd_0.9", margins(90, 150), 25.0)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| sf | 0 | 0.9 | no trip | no trip | 90.0 / 150.0 | - | no trip | 90.0 | - | 0.5 | 25.0 |" in result.stdout


def test_a_missing_partner_run_fails(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", margins(300, 240), 104.6)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_a_garbled_post_fails(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", "wm0_mv = 12x\n", 104.6)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", margins(200, 250), 44.4)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2


def test_a_run_without_its_sag_fails(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", margins(300, 240), 104.6)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", margins(200, 250), 44.4)
    (tmp_path / "write_margin" / "fs_assist_0.0_temp_0.0_vdd_1.1" / "run.log").write_text("no sag here\n")
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2
    assert "sag_mv" in result.stderr


def test_an_empty_folder_fails(tmp_path):
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 2
