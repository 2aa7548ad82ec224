import os
import subprocess
import sys

from tooling import TOOLS, run_tool

FAKE_SIM = """import pathlib, sys
root = pathlib.Path(sys.argv[1])
for segment in (1, 2):
    folder = root / "spec" / "checkerboard" / f"tt_segment_{segment}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("deck")
    (folder / "post.log").write_text("errors = 0")
rows = sys.argv[2:]
(root / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n" + "".join(rows))
print("fake sim done")
"""


def run_progress(tmp_path, rows, runs=2):
    script = tmp_path / "fake_sim.py"
    script.write_text(FAKE_SIM)
    root = tmp_path / "signoff" / "inibit.sim.checkerboard"
    return run_tool("progress.py", "--root", root, "--runs", runs, "--row", "checkerboard", "--figure",
                    "checkerboard.errors", "--max", 0, "--every", 0.1, "--", sys.executable, script, root, *rows)


def test_passing_runs_end_with_the_figure_and_pass(tmp_path):
    rows = ["checkerboard,tt segment=1,0.0,,schematic\n", "checkerboard,tt segment=2,0.0,,schematic\n"]
    result = run_progress(tmp_path, rows)
    assert result.returncode == 0, result.stderr
    assert "fake sim done" in result.stdout
    assert result.stdout.strip().splitlines()[-1].endswith("PASS")


def test_a_line_every_look_while_nothing_changes(tmp_path):
    script = tmp_path / "slow_sim.py"
    script.write_text("import time\ntime.sleep(1.0)\n")
    root = tmp_path / "signoff" / "inibit.sim.checkerboard"
    result = run_tool("progress.py", "--root", root, "--runs", 2, "--row", "checkerboard", "--figure",
                      "checkerboard.errors", "--max", 0, "--every", 0.2, "--", sys.executable, script)
    looks = [line for line in result.stdout.splitlines() if "0 of 2 runs done" in line]
    assert len(looks) >= 3, result.stdout


def test_an_error_fails(tmp_path):
    rows = ["checkerboard,tt segment=1,0.0,,schematic\n", "checkerboard,tt segment=2,3.0,,schematic\n"]
    result = run_progress(tmp_path, rows)
    assert result.returncode == 1
    assert "checkerboard.errors = 3" in result.stdout
    assert result.stdout.strip().splitlines()[-1].endswith("FAIL")


def test_a_missing_run_fails(tmp_path):
    rows = ["checkerboard,tt segment=1,0.0,,schematic\n"]
    result = run_progress(tmp_path, rows)
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def test_no_figure_fails(tmp_path):
    result = run_progress(tmp_path, [])
    assert result.returncode == 1
    assert "gave no checkerboard.errors" in result.stderr


def check_setup(*tools, pdk_root="/opt/pdk"):
    env = {**os.environ, "PDK_ROOT": pdk_root}
    return subprocess.run(["bash", str(TOOLS / "check_setup.sh"), *tools], capture_output=True, text=True, env=env)


def test_missing_tool_gives_one_line():
    result = check_setup("python3", "no_such_tool_here")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "no_such_tool_here" in result.stderr


def test_missing_kit_gives_one_line(tmp_path):
    result = check_setup("python3", pdk_root=str(tmp_path / "nokit"))
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "sky130A" in result.stderr
