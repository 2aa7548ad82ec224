from tooling import run_tool

LIMITS = """
[[spec]]
name = "read_access"
figure = "read_access.tacc_ns"
max = 10

[[spec]]
name = "hold_colhalf"
figure = "hold_colhalf.hnm_mv"
min = 100

[[spec]]
name = "model_tacc"
figure = "model.tacc_err_pct"
max = 15
"""


def table(tmp_path, rows):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(rows))
    return run_tool("figures_table.py", values, "--config", limits, "--run", "a test run")


def test_every_row_is_listed_with_its_source(tmp_path):
    result = table(tmp_path, ["read_access,ss,8.84,ns,schematic\n", "model_tacc,tt,1.06,%,schematic\n"])
    assert result.returncode == 0, result.stderr
    assert "| read_access | ss | 8.84 | ns | transistors" in result.stdout
    assert "| model_tacc | tt | 1.06 | % | model against transistors" in result.stdout
    assert "| hold_colhalf | | not measured |" in result.stdout


def test_three_sigma_bounds_are_named(tmp_path):
    rows = ["hold_colhalf,\"sf, 3sigma of 50 samples\",291.0,mV,schematic\n",
            "hold_colhalf,\"sf, 3sigma of 50 samples\",142.5,mV,schematic\n"]
    result = table(tmp_path, rows)
    assert result.returncode == 0, result.stderr
    assert "mean - 3 sigma | 142.5 |" in result.stdout
    assert "mean + 3 sigma | 291 |" in result.stdout


def test_unknown_row_fails(tmp_path):
    result = table(tmp_path, ["no_such_row,tt,1,,schematic\n"])
    assert result.returncode != 0
    assert "no_such_row" in result.stderr


def test_missing_values_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    result = run_tool("figures_table.py", tmp_path / "absent.csv", "--config", limits, "--run", "x")
    assert result.returncode != 0
