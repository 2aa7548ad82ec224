import os
import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def run_tool(name, *args):
    # Keep numpy to one thread, because OpenBLAS otherwise starts one a core for each tiny run.
    env = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, str(TOOLS / name), *map(str, args)], capture_output=True, text=True, timeout=30, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split("=") for line in result.stdout.splitlines())
    return {name.strip(): float(value) for name, value in pairs}
