import json
import signal
import subprocess
import sys
import time

from tooling import TOOLS, run_tool

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def test_busy_process_is_timed_under_its_bench(tmp_path):
    root = tmp_path / "signoff"
    folder = root / "inibit" / "spec" / "critical" / "tt_segment_1.0"
    folder.mkdir(parents=True)
    record = tmp_path / "cpu.json"
    watcher = subprocess.Popen([sys.executable, str(TOOLS / "cpu_time.py"), "watch", "--root", str(root),
                                "--out", str(record), "--interval", "0.05"])
    try:
        time.sleep(0.3)
        subprocess.run([sys.executable, "-c", BUSY.format(seconds=1.5)], cwd=folder, check=True)
        subprocess.run([sys.executable, "-c", BUSY.format(seconds=0.5)], cwd=tmp_path, check=True)
    finally:
        watcher.send_signal(signal.SIGTERM)
        watcher.wait(timeout=10)
    seen = json.loads(record.read_text())["processes"].values()
    assert {entry["folder"] for entry in seen} == {"inibit/spec/critical/tt_segment_1.0"}
    result = run_tool("cpu_time.py", "report", record)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if "inibit/spec/critical " in line + " ")
    assert 1.3 <= float(line.split()[1]) <= 1.6


def test_runs_are_grouped_by_bench_and_summed(tmp_path):
    record = tmp_path / "cpu.json"
    processes = {
        "1:10": {"command": "ngspice", "folder": "inibit/spec/critical/tt_segment_1.0", "cpu_s": 300.0},
        "2:11": {"command": "ngspice", "folder": "inibit/spec/critical/ss_segment_2.0", "cpu_s": 600.0},
        "3:12": {"command": "python3", "folder": "inibit/spec/critical/ss_segment_2.0", "cpu_s": 60.0},
        "4:13": {"command": "ngspice", "folder": "inibit/spec/read_access/ss", "cpu_s": 120.0},
        "5:14": {"command": "magic", "folder": "tile/lvs/inibit_pair", "cpu_s": 30.0},
    }
    record.write_text(json.dumps({"root": "/x", "interval_s": 0.5, "processes": processes}))
    result = run_tool("cpu_time.py", "report", record)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in result.stdout.splitlines()[1:]}
    assert lines["inibit/spec/critical"][1:6] == ["960.0", "s", "16.0", "min", "2"]
    assert lines["inibit/spec/read_access"][3] == "2.0"
    assert lines["tile/lvs"][1] == "30.0"
    assert lines["total"][1:4] == ["1110.0", "s", "18.5"]
    order = [line.split()[0] for line in result.stdout.splitlines()[1:]]
    assert order.index("inibit/spec/critical") < order.index("inibit/spec/read_access") < order.index("tile/lvs")


def test_missing_empty_and_garbled_records_fail(tmp_path):
    assert run_tool("cpu_time.py", "report", tmp_path / "none.json").returncode == 2
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"root": "/x", "interval_s": 0.5, "processes": {}}))
    result = run_tool("cpu_time.py", "report", empty)
    assert result.returncode == 2 and "no process" in result.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert run_tool("cpu_time.py", "report", garbled).returncode == 2
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"processes": [1, 2]}))
    assert run_tool("cpu_time.py", "report", wrong).returncode == 2
