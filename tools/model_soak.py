#!/usr/bin/env python3
import argparse
import datetime
import resource
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from logic_bench import CELLS, CONTROLLER, IVERILOG_DEFAULT, MODEL, MODEL_BENCH, ROOT, BenchError, find_iverilog, run_bench

DESCRIPTION = """\
Long random soak of the inibit model against the reference memory of its
bench (tests/logic/inibit_model_tb.sv without the directed cases), with the
read path at the model's default delays. Writes the result as a table to
--out and prints the model's read access. Exit status 1 means failures were
counted, 2 that the bench did not run or printed no readable summary.
"""

FIGURES = [
    ("random_cycles", "random cycles"),
    ("cycles", "CLK cycles in all, with reset and the first write of every word"),
    ("reads", "reads"),
    ("writes", "writes"),
    ("idles", "cycles with CEN high"),
    ("failures", "errors (wrong or mistimed Q, and broken timing rules)"),
    ("model_errors", "timing rules the model reported broken"),
]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def report(values, seed, command, seconds, cpu_seconds, peak_mb):
    lines = [
        "# Model soak",
        "",
        "Random reads, writes and idle cycles ran through the real-number model",
        "(rtl/inibit_model.sv with the controller's RTL) against the reference memory",
        "of its self-checking bench. Every read was compared bit by bit, each Q edge",
        "to the picosecond of its stage delays, and the model judged the timing rules",
        "on every cycle. The read path took the model's default delays, the budget",
        "figures of the plan.",
        "",
        "| figure | value |",
        "|---|---|",
    ]
    lines += [f"| {label} | {values[name]} |" for name, label in FIGURES]
    lines += [
        f"| seed | {seed} |",
        f"| read access of the model, reading 0 / 1 | {values['access0_ps'] / 1000:.3f} / {values['access1_ps'] / 1000:.3f} ns |",
        f"| wall time | {seconds:.1f} s |",
        f"| CPU time (iverilog and vvp) | {cpu_seconds:.1f} s |",
        f"| peak memory of one process | {peak_mb:.0f} MB |",
        "",
        f"Written by {command} on {commit()}, {datetime.date.today().isoformat()}, one core.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cycles", type=int, default=1000000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, help="Markdown table of the result")
    parser.add_argument("--iverilog", help=f"the iverilog to use (default: on PATH, else {IVERILOG_DEFAULT})")
    parser.add_argument("--target", help="the make target that ran this, for the record")
    args = parser.parse_args(argv)

    iverilog, vvp = find_iverilog(args.iverilog)
    if not iverilog:
        looked = args.iverilog or f"on PATH and at {IVERILOG_DEFAULT}"
        print(f"model_soak: iverilog and vvp not found ({looked})", file=sys.stderr)
        return 2

    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="inibit_soak_") as work:
        try:
            values, output = run_bench(
                iverilog, vvp, MODEL + CONTROLLER + CELLS + [MODEL_BENCH], "inibit_model_tb", work,
                {"SEED": args.seed, "CYCLES": args.cycles, "DIRECTED": 0}, timeout=3600)
        except (BenchError, subprocess.TimeoutExpired, OSError) as error:
            print(f"model_soak: {error}", file=sys.stderr)
            return 2
    seconds = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    missing = [name for name, _ in FIGURES if name not in values] + \
        [name for name in ("access0_ps", "access1_ps") if name not in values]
    if missing:
        print(f"model_soak: the bench printed no {', '.join('tb.' + name for name in missing)}", file=sys.stderr)
        return 2
    if values["random_cycles"] != args.cycles:
        print(f"model_soak: the bench ran {values['random_cycles']} random cycles, {args.cycles} asked", file=sys.stderr)
        return 2

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    options = [option for option in (sys.argv[1:] if argv is None else argv)]
    if "--target" in options:
        where = options.index("--target")
        del options[where:where + 2]
    command = f"`{shlex.join(['python3', 'tools/model_soak.py', *options])}`"
    if args.target:
        command = f"`{args.target}`, which runs {command},"
    text = report(values, args.seed, command, seconds, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    print(f"model soak: {values['random_cycles']} random cycles, {values['reads']} reads, {values['writes']} writes, "
          f"{values['failures']} errors, seed {args.seed}, {seconds:.1f} s")
    print(f"model read access, default parameters: {values['access0_ps'] / 1000:.3f} ns reading 0, "
          f"{values['access1_ps'] / 1000:.3f} ns reading 1")
    return 1 if values["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
