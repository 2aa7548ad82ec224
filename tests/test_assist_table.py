from tooling import run_tool


def write_run(root, name, post, sag):
    folder = root / "write_margin" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(f"Circuit: inibit write margin\nsag_mv = {sag}\n")


def margins(wm0, wm1):
    return f"wm0_mv = {wm0}\nwm1_mv = {wm1}\nwm_mv = {min(wm0, wm1)}\n"


def test_worth_is_the_worse_side_with_over_without(tmp_path):
    write_run(tmp_path, "fs_assist_1.0_temp_0.0_vdd_1.1", margins(300, 240), 1.04556e2)
    write_run(tmp_path, "fs_assist_0.0_temp_0.0_vdd_1.1", margins(200, 250), 44.4)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2]
    assert row == "| fs | 0 | 300.0 / 240.0 | 200.0 / 250.0 | 1.20 | 104.6 | 44.4 |"


def test_no_trip_is_printed_and_has_no_worth(tmp_path):
    write_run(tmp_path, "sf_assist_1.0_temp_0.0_vdd_0.9", "write_trip: trials0.txt: no level trips: no trial wrote 0\n", 0.52)
    write_run(tmp_path, "sf_assist_0.0_temp_0.0_vdd_0.9", margins(90, 150), 25.0)
    result = run_tool("assist_table.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| sf | 0 | no trip | 90.0 / 150.0 | - | 0.5 | 25.0 |" in result.stdout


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
