import shutil
from pathlib import Path

import pytest

from tooling import run_tool

CASE = Path(__file__).resolve().parent / "cases" / "flow_run"
BASE = Path("sky130hd") / "inibit_ctrl" / "base"


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note:")]
    pairs = (line.split("=") for line in lines)
    return {name.strip(): float(value) for name, value in pairs}


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "orfs")
    return tmp_path / "orfs"


def report(run, name):
    return run / "reports" / BASE / name


# KNOWN ANSWERS
# slow: borrow left 19.389 - 9.162 = 10.227 and WR 3.784; fast: borrow left 12.5 - 9.162 = 3.338
# and WR 6.664. Hold 0.80 and 0.22. Violations 2 from the router's last pass, 1 net and 3 pins.

def test_known_run(run):
    found = figures(run_tool("flow_figures.py", run))
    assert found == {"setup_slack_ns": pytest.approx(3.338), "hold_slack_ns": pytest.approx(0.22),
                     "violations": 6}


def test_borrowing_latch_is_not_a_zero(run):
    path = report(run, "inibit_setup_fast.rpt")
    path.write_text(path.read_text().replace("12.5000", "30.0000"))
    assert figures(run_tool("flow_figures.py", run))["setup_slack_ns"] == pytest.approx(3.784)


def test_worst_corner_in_both_orders(run):
    for check in ("setup", "hold"):
        slow, fast = report(run, f"inibit_{check}_slow.rpt"), report(run, f"inibit_{check}_fast.rpt")
        text_slow, text_fast = slow.read_text(), fast.read_text()
        slow.write_text(text_fast)
        fast.write_text(text_slow)
    worst = report(run, "inibit_worst.rpt")
    worst.write_text("setup slow 0.0000\nhold slow 0.2200\nsetup fast 0.0000\nhold fast 0.8000\n")
    found = figures(run_tool("flow_figures.py", run))
    assert found["setup_slack_ns"] == pytest.approx(3.338)
    assert found["hold_slack_ns"] == pytest.approx(0.22)


def test_negative_slack_kept(run):
    path = report(run, "inibit_hold_slow.rpt")
    path.write_text(path.read_text().replace("0.8000   slack (MET)", "-0.4000   slack (VIOLATED)"))
    worst = report(run, "inibit_worst.rpt")
    worst.write_text(worst.read_text().replace("hold slow 0.8000", "hold slow -0.4000"))
    assert figures(run_tool("flow_figures.py", run))["hold_slack_ns"] == pytest.approx(-0.4)


# MISSING AND GARBLED

def fails(run, message):
    result = run_tool("flow_figures.py", run)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout
    assert "Traceback" not in result.stderr


def test_missing_run(tmp_path):
    fails(tmp_path / "nowhere", "no flow run here")


def test_missing_report(run):
    report(run, "inibit_hold_fast.rpt").unlink()
    fails(run, "inibit_hold_fast.rpt: report not found")


def test_report_without_slack(run):
    path = report(run, "inibit_setup_slow.rpt")
    path.write_text(path.read_text().replace("slack (MET)", "slack"))
    fails(run, "without exactly one slack line")


def test_empty_report(run):
    report(run, "inibit_hold_slow.rpt").write_text("")
    fails(run, "no path in the report")


def test_half_borrow_information(run):
    path = report(run, "inibit_setup_slow.rpt")
    path.write_text(path.read_text().replace("actual time borrow", "actual borrow"))
    fails(run, "without both its maximum and its actual borrow")


def test_timer_disagrees(run):
    worst = report(run, "inibit_worst.rpt")
    worst.write_text(worst.read_text().replace("hold fast 0.2200", "hold fast 0.5000"))
    fails(run, "disagrees with the timer")


def test_garbled_worst(run):
    report(run, "inibit_worst.rpt").write_text("setup slow n/a\n")
    fails(run, "is not a number")


def test_no_router_count(run):
    log = run / "logs" / BASE / "5_2_route.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "DRT-0199" not in line))
    fails(run, "no violation count from the detailed router")


def test_no_antenna_check(run):
    log = run / "logs" / BASE / "5_2_route.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "ANT-0001" not in line))
    fails(run, "no antenna check after detailed routing")
