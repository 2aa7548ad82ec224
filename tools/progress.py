"""Run a signoff sim command, show its runs' progress, and end with the row's figure and verdict."""
import argparse
import csv
import pathlib
import subprocess
import sys
import time


def run_states(root):
    """Each run folder under root (one with a run.sp) and whether it is running or done."""
    states = {}
    for deck in sorted(root.glob("spec/*/*/run.sp")):
        folder = deck.parent
        name = f"{folder.parent.name} {folder.name}"
        states[name] = "done" if (folder / "post.log").exists() else "running"
    return states


def summary(states, runs):
    done = sum(1 for state in states.values() if state == "done")
    running = len(states) - done
    return f"{done} of {runs} runs done, {running} running"


def figures(root, row):
    """The row's values from spec/values.csv, or None when the file or the row is missing."""
    path = root / "spec" / "values.csv"
    if not path.exists():
        return None
    with path.open() as handle:
        values = [(line["where"], line["value"]) for line in csv.DictReader(handle) if line["row"] == row]
    return values or None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", required=True, help="the folder signoff sim writes its runs into")
    parser.add_argument("--runs", type=int, required=True, help="how many runs the command makes")
    parser.add_argument("--row", required=True, help="the specification row to report")
    parser.add_argument("--figure", required=True, help="the figure's name, for the last line")
    parser.add_argument("--max", type=float, required=True, help="the row's limit")
    parser.add_argument("--every", type=float, default=30.0, help="seconds between looks at the runs")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the signoff sim command, after --")
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    root = pathlib.Path(args.root)

    start = time.monotonic()
    log = root.parent / (root.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        print(f"typ: {' '.join(command)}", flush=True)
        print(f"typ: {args.runs} ngspice runs; the log is {log}", flush=True)
        while process.poll() is None:
            time.sleep(args.every)
            line = summary(run_states(root), args.runs)
            minutes, seconds = divmod(int(time.monotonic() - start), 60)
            print(f"typ: {minutes:3d} min {seconds:02d} s  {line}", flush=True)
    sys.stdout.write(log.read_text())

    values = figures(root, args.row)
    if process.returncode != 0 or values is None:
        print(f"typ: FAIL, signoff sim exited with {process.returncode} and gave no {args.figure}", file=sys.stderr)
        return 1
    worst = max(float(value) for _, value in values)
    verdict = "PASS" if worst <= args.max and len(values) == args.runs else "FAIL"
    places = ", ".join(f"{where}: {float(value):g}" for where, value in values)
    print(f"typ: {args.figure} = {worst:g} (at most {args.max:g}) in {len(values)} of {args.runs} runs ({places}): {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
