#!/usr/bin/env python3
import argparse
import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import access_time  # noqa: E402
from logic_bench import find_iverilog  # noqa: E402
from wrdata import WrdataError, read_table  # noqa: E402

DESCRIPTION = """\
Read access of the real-number model against the transistors, at the corner
that signoff gives in its environment (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD).

Short ngspice decks in benches/model/ measure each stage of the read path at
vdd/2. Their delays are the model's parameters, and Icarus runs the model
through a write and a read of each value at the far word (15, 3). A
whole-macro deck reads the same word on transistors. The figures are
tacc_ns (model), tacc_tr_ns (transistors) and tacc_err_pct, the larger of
the two reads' errors, with the stage delays in ns.

Any failed simulation, measure or parse exits non-zero, and then no access
time or error is printed.
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_SOURCES = ["rtl/inibit_model.sv", "rtl/inibit_ctrl.sv", "rtl/inibit_inlatch.sv", "rtl/inibit_latchen.sv"]

# STAGE DECKS
# measure names of each deck, in seconds
STAGES = {
    "window": ["t_window", "t_row"],
    "cell": ["t_cell1", "t_cell0"],
    "tsb": ["t_tsb1", "t_tsb0"],
    "dout": ["t_out1", "t_out0"],
}
# transistor reads: nominal CLK rise in ns and the word read (tests/cases/model_read.ops.json)
READS = {"read1_ns": (180.0, "1111"), "read0_ns": (260.0, "0000")}
# nodes of macro_path.txt after time and CLK, each with the stage that ends there
PATH = [("rden", "T_WINDOW"), ("rwlb15", "T_ROW"), ("rbl15", "T_CELL"), ("dl3", "T_TSB"), ("q3", "T_OUT")]


class BenchError(Exception):
    pass


class DeckTemplate(string.Template):
    delimiter = "@"  # ngspice's own variables start with $


def parse_measures(text, names, source="log"):
    """Return {name: seconds} from ngspice's .meas lines; every name must be there once, finite."""
    failed = re.findall(r"^\s*\.meas\S*\s+\S+\s+(\w+)\b.*\bfailed!?\s*$", text, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise BenchError(f"{source}: measure {', '.join(failed)} failed")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+targ=.*)?\s*$", text,
                           re.MULTILINE | re.IGNORECASE)
        if not found:
            raise BenchError(f"{source}: no measure {name}")
        if len(found) > 1:
            raise BenchError(f"{source}: measure {name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise BenchError(f"{source}: measure {name} is not a number: {found[0]!r}")
        values[name] = float(found[0])
    return values


def parse_model_reads(text, names=tuple(READS), source="Icarus"):
    """Return {name: ns} from the testbench's 'name = number' lines; any error line fails."""
    for line in text.splitlines():
        if re.match(r"\s*(ERROR|FATAL|error)\b", line):
            raise BenchError(f"{source}: {line.strip()}")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source}: {len(found)} lines '{name} = number' where one is needed")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise BenchError(f"{source}: {name} is not a number: {found[0]!r}")
        values[name] = float(found[0])
    return values


def error_pct(model, transistor):
    """Larger relative error of the model over the reads, in percent of the transistor figure."""
    if set(model) != set(transistor) or not model:
        raise BenchError(f"reads differ: model {sorted(model)}, transistors {sorted(transistor)}")
    errors = []
    for name, reference in transistor.items():
        if not reference > 0:
            raise BenchError(f"transistor {name} = {reference}: an access time must be positive")
        errors.append(abs(model[name] - reference) / reference * 100)
    return max(errors)


def stage_delays(measures):
    """Model parameters in ns from the stage measures in seconds."""
    for name, value in measures.items():
        if not value > 0:
            raise BenchError(f"stage measure {name} = {value:.4g} s: a delay must be positive")
    ns = {name: value * 1e9 for name, value in measures.items()}
    return {
        "T_WINDOW": ns["t_window"],
        # RDEN is one node of the schematic, its wire estimate inside the window gate, so the far row
        # driver's input switches with the window gate's output and the distribution is in T_WINDOW.
        "T_RDEN": 0.0,
        "T_ROW": ns["t_row"],
        "T_CELL0": ns["t_cell0"],
        "T_CELL1": ns["t_cell1"],
        "T_TSB0": ns["t_tsb0"],
        "T_TSB1": ns["t_tsb1"],
        "T_OUT0": ns["t_out0"],
        "T_OUT1": ns["t_out1"],
    }


def path_delays(time, waves, vdd, start, value):
    """Stage delays in ns of one transistor read: CLK, then each node of PATH crossing vdd/2.

    waves holds v(clk) and the PATH nodes as columns. RDEN rises and RWLB falls in every read,
    and the later nodes move to the value read. Each node must cross once in its direction
    within 35 ns of the CLK rise nearest start.
    """
    half = vdd / 2
    times, direction = access_time.crossings(time, waves[:, 0], half)
    rises = times[(direction > 0) & (abs(times - start) <= access_time.WINDOW_NS)]
    if rises.size != 1:
        raise BenchError(f"{rises.size} CLK rises within {access_time.WINDOW_NS:g} ns of {start:g} ns")
    previous = rises[0]
    delays = {}
    for column, (node, stage) in enumerate(PATH, start=1):
        wanted = {"rden": 1, "rwlb15": -1}.get(node, 1 if value else -1)
        times, direction = access_time.crossings(time, waves[:, column], half)
        found = times[(direction == wanted) & (times > rises[0]) & (times < rises[0] + 35)]
        if found.size != 1:
            raise BenchError(f"{node} crossed vdd/2 {found.size} times in its direction in the read at {start:g} ns")
        name = stage if stage in ("T_WINDOW", "T_ROW") else f"{stage}{value}"
        delays[name] = found[0] - previous
        previous = found[0]
    return delays


def count_errors(text, source="check_states"):
    """errors from check_states.py's output; it must print exactly one whole number."""
    found = re.findall(r"^errors = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{source}: no single line 'errors = N'")
    return int(found[0])


def levels_netlist(root):
    """Array and macro levels without their .include lines, since signoff's netlist holds the leaves."""
    lines = []
    for name in ("inibit_array", "inibit_macro"):
        text = (root / "cells" / f"{name}.spice").read_text()
        lines += [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}\n{tail}")
    return text


def ngspice(deck, workdir):
    log = workdir / (deck.stem + ".log")
    text = run(["ngspice", "-b", deck.name], log, workdir)
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{log}: {errors[0]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--root", default=".", help="project root (default: the current folder)")
    parser.add_argument("--model", default=MODEL_SOURCES[0], help=f"the model's source (default {MODEL_SOURCES[0]})")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2

    try:
        # DECKS
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        levels = workdir / "levels.spice"
        levels.write_text(levels_netlist(root))
        places = {"header": header, "netlist": netlist, "root": root, "levels": levels}

        def render(name):
            template = DeckTemplate((root / "benches" / "model" / f"{name}.sp").read_text())
            deck = workdir / f"{name}.sp"
            deck.write_text(template.substitute(places))
            return deck

        # STAGES
        measures = {}
        for stage, names in STAGES.items():
            text = ngspice(render(stage), workdir)
            measures.update(parse_measures(text, names, source=f"{stage}.log"))
        delays = stage_delays(measures)

        # MODEL IN ICARUS
        iverilog, vvp = find_iverilog()
        if not iverilog:
            raise BenchError("iverilog and vvp not found on PATH or where the machine keeps them")
        binary = workdir / "model_read.vvp"
        command = [iverilog, "-g2012", "-o", str(binary)]
        command += [f"-Pmodel_read_tb.{name}={value:.6f}" for name, value in delays.items()]
        command += [str(root / "benches" / "model" / "model_read_tb.sv")] + [str(root / path) for path in [args.model] + MODEL_SOURCES[1:]]
        run(command, workdir / "iverilog.log", workdir)
        text = run([vvp, "-n", str(binary)], workdir / "vvp.log", workdir)
        model = parse_model_reads(text, source=str(workdir / "vvp.log"))

        # TRANSISTORS
        ngspice(render("macro_read"), workdir)
        wave = workdir / "macro_read.txt"
        time, clk, q = access_time.load_wave(wave)
        transistor = {name: access_time.access_time(wave, time, clk, q, vdd, 40.0, start, word)
                      for name, (start, word) in READS.items()}
        error_figure = error_pct(model, transistor)

        names, table = read_table(workdir / "macro_path.txt", min_columns=len(PATH) + 2)
        if table.shape[1] != len(PATH) + 2:
            raise BenchError(f"macro_path.txt: {table.shape[1]} columns where {len(PATH) + 2} are needed")
        path = {}
        for name, (start, word) in READS.items():
            path.update(path_delays(table[:, 0] * 1e9, table[:, 1:], vdd, start, int(word[0])))

        check = run([sys.executable, str(root / "tools" / "check_states.py"), "--ops",
                     str(root / "tests" / "cases" / "model_read.ops.json"), "--segment", "1",
                     "--states", str(workdir / "states.txt"), "--vdd", str(vdd)], workdir / "check_states.log", workdir)
        errors = count_errors(check, source=str(workdir / "check_states.log"))
        if errors:
            raise BenchError(f"the transistor run read or kept {errors} bits wrong, see {workdir / 'check_states.log'}")
    except (BenchError, access_time.InputError, access_time.CircuitError, WrdataError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name, value in delays.items():
        if name != "T_RDEN":
            print(f"{name.lower()}_ns = {value:.4f}")
    print(f"tacc_read1_ns = {model['read1_ns']:.4f}")
    print(f"tacc_read0_ns = {model['read0_ns']:.4f}")
    print(f"tacc_ns = {max(model.values()):.4f}")
    for name in ("T_WINDOW", "T_ROW", "T_CELL0", "T_CELL1", "T_TSB0", "T_TSB1", "T_OUT0", "T_OUT1"):
        print(f"tr_{name.lower()}_ns = {path[name]:.4f}")
    print(f"tacc_tr_read1_ns = {transistor['read1_ns']:.4f}")
    print(f"tacc_tr_read0_ns = {transistor['read0_ns']:.4f}")
    print(f"tacc_tr_ns = {max(transistor.values()):.4f}")
    print(f"tacc_err_pct = {error_figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
