import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from tooling import TOOLS

sys.path.insert(0, str(TOOLS))
import logic_bench  # noqa: E402
import model_soak  # noqa: E402

ROOT = TOOLS.parent
IVERILOG = shutil.which("iverilog") or "/usr/local/bin/iverilog"
HAVE_IVERILOG = os.access(IVERILOG, os.X_OK)


# HELPERS

def fake_icarus(tmp_path, output, status=0):
    """An iverilog that compiles nothing and a vvp beside it that prints output and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (folder / "output.txt").write_text(output)
    (folder / "vvp").write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {status}\n")
    for name in ("iverilog", "vvp"):
        path = folder / name
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder / "iverilog")


def run_main(capsys, *args):
    status = logic_bench.main(list(map(str, args)))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# PARSING

def test_summary_values():
    text = "ERROR: inibit_model: A changed\ntb.seed = 1\ntb.cycles = 20352\ntb.failures = 0\n"
    assert logic_bench.parse_summary(text) == {"seed": 1, "cycles": 20352, "failures": 0}


def test_summary_counts_failures():
    assert logic_bench.parse_summary("tb.failures = 17\n")["failures"] == 17


@pytest.mark.parametrize("text", [
    "",
    "tb.cycles = 100\n",
    "tb.failure = 0\n",
    "failures = 0\n",
])
def test_summary_missing_line_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_summary(text)


@pytest.mark.parametrize("line", [
    "tb.failures = ",
    "tb.failures = zero",
    "tb.failures = -1",
    "tb.failures = 1.5",
    "tb.failures = 0 1",
    "tb.failures = x",
])
def test_summary_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_summary(f"tb.cycles = 10\n{line}\n")


def test_summary_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_summary("tb.failures = 0\ntb.failures = 0\n")


# RUNNER

def test_sum_over_benches(tmp_path, capsys):
    status, out, _ = run_main(capsys, "--iverilog", fake_icarus(tmp_path, "tb.cycles = 5\ntb.failures = 3\n"))
    assert status == 1
    assert out.splitlines()[-1] == "failures = 12"


def test_count_only_exits_zero_with_failures(tmp_path, capsys):
    status, out, _ = run_main(capsys, "--iverilog", fake_icarus(tmp_path, "tb.failures = 2\n"), "--count-only")
    assert status == 0
    assert out.splitlines()[-1] == "failures = 8"


def test_count_only_still_fails_without_figure(tmp_path, capsys):
    status, out, _ = run_main(capsys, "--iverilog", fake_icarus(tmp_path, "tb.failures = two\n"), "--count-only")
    assert status == 2
    assert "failures =" not in out


def test_clean_run_prints_zero(tmp_path, capsys):
    status, out, _ = run_main(capsys, "--iverilog", fake_icarus(tmp_path, "tb.failures = 0\n"), "--name", "logic.failures")
    assert status == 0
    assert out.splitlines()[-1] == "logic.failures = 0"


@pytest.mark.parametrize("output, status", [
    ("tb.cycles = 5\n", 0),
    ("tb.failures = none\n", 0),
    ("", 0),
    ("tb.failures = 0\n", 1),
])
def test_broken_bench_gives_no_figure(tmp_path, capsys, output, status):
    code, out, err = run_main(capsys, "--iverilog", fake_icarus(tmp_path, output, status))
    assert code == 2
    assert "failures =" not in out
    assert err.strip()


def test_missing_iverilog(tmp_path, capsys):
    code, out, err = run_main(capsys, "--iverilog", tmp_path / "nothing" / "iverilog")
    assert code == 2
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert "iverilog" in err


def test_missing_gate_netlist(tmp_path, capsys):
    code, out, err = run_main(capsys, "--iverilog", fake_icarus(tmp_path, "tb.failures = 0\n"),
                              "--gate-json", tmp_path / "none.json")
    assert code == 2
    assert "failures =" not in out


def test_soak_needs_its_figures(tmp_path, capsys):
    code = model_soak.main(["--iverilog", fake_icarus(tmp_path, "tb.failures = 0\n"), "--cycles", "5"])
    assert code == 2
    assert "model soak" not in capsys.readouterr().out


# ICARUS ITSELF
# A short run of the real bench, and the same bench with the model's output
# edges swapped, which must be caught.

@pytest.mark.skipif(not HAVE_IVERILOG, reason="iverilog not installed")
def test_model_bench_passes(tmp_path):
    values, _ = logic_bench.run_bench(
        IVERILOG, str(Path(IVERILOG).with_name("vvp")),
        logic_bench.MODEL + logic_bench.CONTROLLER + logic_bench.CELLS + [logic_bench.MODEL_BENCH],
        "inibit_model_tb", tmp_path, {"CYCLES": 500, **logic_bench.UNEQUAL_DELAYS})
    assert values["failures"] == 0
    assert values["access0_ps"] == 1300 + 900 + 1100 + 2100 + 900 + 700
    assert values["access1_ps"] == 1300 + 900 + 1100 + 3300 + 1400 + 1300


@pytest.mark.skipif(not HAVE_IVERILOG, reason="iverilog not installed")
def test_model_bench_catches_swapped_edges(tmp_path):
    model = (ROOT / "rtl/inibit_model.sv").read_text()
    swapped = model.replace("assign #(T_OUT1, T_OUT0)", "assign #(T_OUT0, T_OUT1)")
    assert swapped != model
    (tmp_path / "inibit_model.sv").write_text(swapped)
    values, _ = logic_bench.run_bench(
        IVERILOG, str(Path(IVERILOG).with_name("vvp")),
        [tmp_path / "inibit_model.sv"] + logic_bench.CONTROLLER + logic_bench.CELLS + [logic_bench.MODEL_BENCH],
        "inibit_model_tb", tmp_path, {"CYCLES": 500, **logic_bench.UNEQUAL_DELAYS})
    assert values["failures"] > 0
