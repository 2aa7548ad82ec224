#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DESCRIPTION = """\
Logic benches of inibit in Icarus Verilog.

Runs the self-checking bench of the model (tests/logic/inibit_model_tb.sv)
with the budget delays and with unequal delays for 0 and 1, and the reset
test (tests/logic/inibit_reset_tb.sv) on the controller's RTL with CLK low
and high at the first reset. With --gate-json, the reset test also runs on
the mapped controller that Yosys wrote, with the kit's cell models.

Every bench must end in one line "tb.failures = N" and exit 0. The sum over
the benches is printed as NAME = N. A bench that does not compile, does not
finish, or prints no such line, a garbled one or two of them, fails the run
with exit status 2 and no figure. Exit status 1 means failures were counted,
unless --count-only is given for a caller that judges the figure itself.
"""

ROOT = Path(__file__).resolve().parents[1]
IVERILOG_DEFAULT = "/usr/local/bin/iverilog"

MODEL = ["rtl/inibit_model.sv"]
CELLS = ["rtl/inibit_latchen.sv", "rtl/inibit_inlatch.sv"]
CONTROLLER = ["rtl/inibit_ctrl.sv"]
MODEL_BENCH = "tests/logic/inibit_model_tb.sv"
RESET_BENCH = "tests/logic/inibit_reset_tb.sv"

# Each value's stages differ, so a stage timed on the wrong edge moves Q.
UNEQUAL_DELAYS = {
    "T_WINDOW": 1.3, "T_RDEN": 0.9, "T_ROW": 1.1,
    "T_CELL0": 2.1, "T_CELL1": 3.3, "T_TSB0": 0.9, "T_TSB1": 1.4,
    "T_OUT0": 0.7, "T_OUT1": 1.3,
}

SUMMARY = re.compile(r"^tb\.(\w+) = (.*)$")


class BenchError(Exception):
    pass


# OUTPUT OF A BENCH

def parse_summary(text):
    """The tb.NAME = INTEGER lines of a bench's output; tb.failures must appear exactly once."""
    values = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"garbled line {line.strip()!r}")
        if name in values:
            raise BenchError(f"tb.{name} printed twice")
        values[name] = int(value)
    if "failures" not in values:
        raise BenchError("no tb.failures line")
    return values


# ICARUS

def find_iverilog(path=None):
    candidates = [path] if path else [shutil.which("iverilog"), IVERILOG_DEFAULT]
    for candidate in candidates:
        if candidate and os.access(candidate, os.X_OK):
            vvp = Path(candidate).with_name("vvp")
            if os.access(vvp, os.X_OK):
                return candidate, str(vvp)
    return None, None


def run_bench(iverilog, vvp, sources, top, work, parameters=None, defines=(), timeout=600):
    """Compile and run one bench; returns its summary values and its output."""
    image = Path(work) / f"{top}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")
    try:
        result = subprocess.run([vvp, "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{output[-2000:]}")
    return parse_summary(result.stdout), output


def gate_netlist(json_path, work):
    """Verilog of Yosys's mapped controller; its hand-written cells stay out and come from rtl/."""
    json_path = ROOT / json_path
    if not json_path.is_file():
        raise BenchError(f"{json_path} not found (make ctrl writes it)")
    for source in CONTROLLER + CELLS:
        if (ROOT / source).stat().st_mtime > json_path.stat().st_mtime:
            raise BenchError(f"{json_path} is older than {source} (make ctrl writes it again)")
    netlist = Path(work) / "inibit_ctrl_gates.v"
    script = f"read_json {json_path}; write_verilog -noattr {netlist}"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys could not write the mapped controller:\n{result.stderr.strip()}")
    return netlist


def kit_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [pdk / "primitives.v", pdk / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit cell model not found: {model}")
    return models


# BENCHES

def benches(args, gates):
    """(label, sources, top, parameters, defines) of every bench of the run."""
    rtl = MODEL + CONTROLLER + CELLS
    seed = {"SEED": args.seed}
    yield "model bench, budget delays", rtl + [MODEL_BENCH], "inibit_model_tb", {**seed, "CYCLES": args.cycles}, ()
    yield "model bench, unequal delays", rtl + [MODEL_BENCH], "inibit_model_tb", {**seed, "CYCLES": args.cycles, **UNEQUAL_DELAYS}, ()
    for start in (0, 1):
        yield f"reset test, RTL controller, CLK {'high' if start else 'low'} at reset", \
            rtl + [RESET_BENCH], "inibit_reset_tb", {**seed, "START_HIGH": start}, ()
    if gates:
        for start in (0, 1):
            yield f"reset test, mapped controller, CLK {'high' if start else 'low'} at reset", \
                gates + [RESET_BENCH], "inibit_reset_tb", {**seed, "START_HIGH": start}, ("FUNCTIONAL", "UNIT_DELAY=#1")


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--gate-json", help="Yosys JSON of the mapped controller (build/inibit_ctrl.json)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=20000, help="random cycles of the model bench")
    parser.add_argument("--iverilog", help=f"the iverilog to use (default: on PATH, else {IVERILOG_DEFAULT})")
    parser.add_argument("--name", default="failures", help="name of the printed figure")
    parser.add_argument("--count-only", action="store_true", help="exit 0 when every bench ran, whatever it counted")
    args = parser.parse_args(argv)

    iverilog, vvp = find_iverilog(args.iverilog)
    if not iverilog:
        looked = args.iverilog or f"on PATH and at {IVERILOG_DEFAULT}"
        print(f"logic_bench: iverilog and vvp not found ({looked})", file=sys.stderr)
        return 2

    total = 0
    with tempfile.TemporaryDirectory(prefix="inibit_logic_") as work:
        label = "mapped controller"
        try:
            gates = None
            if args.gate_json:
                gates = MODEL + [gate_netlist(args.gate_json, work)] + CELLS + kit_models()
            for label, sources, top, parameters, defines in benches(args, gates):
                values, output = run_bench(iverilog, vvp, sources, top, work, parameters, defines)
                total += values["failures"]
                print(f"{label}: {values['failures']} failures in {values.get('cycles', 0)} cycles")
                for line in output.splitlines():
                    if line.startswith("FAIL"):
                        print(f"  {line}")
        except (BenchError, subprocess.TimeoutExpired, OSError) as error:
            print(f"logic_bench: {label}: {error}", file=sys.stderr)
            return 2

    print(f"{args.name} = {total}")
    return 1 if total and not args.count_only else 0


if __name__ == "__main__":
    sys.exit(main())
