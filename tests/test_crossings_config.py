import tomllib

from tooling import run_tool

CORNERS = '''kind = "models"
kit = "sky130"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.1
temp = 70
'''

CONFIG = '''include = "signoff/x.limits.toml"

[library]
cells = ["a"]

# drawn
[[cell]]
name = "a"
layout = "a.gds"

[[bench]]
name = "one"
deck = "one.sp"

[[spec]]
name = "row"
figure = "one.x"
max = 0

# a fault
[[fault]]
name = "slip"
patch = "p.patch"
fails = "spec:row"
'''


def test_keeps_library_cells_and_benches_and_drops_rows_faults_and_include(tmp_path):
    corners = tmp_path / "corners.toml"
    config = tmp_path / "config.toml"
    corners.write_text(CORNERS)
    config.write_text(CONFIG)
    output = tmp_path / "out" / "crossings.toml"
    result = run_tool("crossings_config.py", corners, config, "-o", output)
    assert result.returncode == 0, result.stderr
    written = tomllib.loads(output.read_text())
    assert "include" not in written and "spec" not in written and "fault" not in written
    assert [corner["name"] for corner in written["corner"]] == ["hot"]
    assert written["library"]["cells"] == ["a"]
    assert [cell["name"] for cell in written["cell"]] == ["a"]
    assert [bench["name"] for bench in written["bench"]] == ["one"]
    assert "# a fault" not in output.read_text()


def test_unknown_table_and_missing_file_fail(tmp_path):
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNERS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG + "\n[vars]\nvariant = 1\n")
    result = run_tool("crossings_config.py", corners, config, "-o", tmp_path / "out.toml")
    assert result.returncode == 2 and "[vars]" in result.stderr
    result = run_tool("crossings_config.py", tmp_path / "none.toml", config, "-o", tmp_path / "out.toml")
    assert result.returncode == 2
