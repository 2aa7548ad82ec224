#!/usr/bin/env python3
import argparse
import json
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(Exception):
    pass


# SAMPLING

def processes(root):
    """(pid, start tick, command, working folder relative to root, CPU seconds) of every process working under root."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = Path(os.readlink(entry / "cwd"))
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        if not folder.is_relative_to(root):
            continue
        # the command sits in parentheses and may hold spaces, so split after the last ')'
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
        found.append((int(entry.name), int(fields[19]), command, str(folder.relative_to(root)), cpu))
    return found


def watch(root, out, interval):
    root = Path(root).resolve()
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    last_write = 0.0
    while not stop:
        for pid, start, command, folder, cpu in processes(root):
            key = f"{pid}:{start}"
            if key not in seen or cpu > seen[key]["cpu_s"]:
                seen[key] = {"command": command, "folder": folder, "cpu_s": cpu}
        if time.monotonic() - last_write > 10:
            write(out, root, interval, seen)
            last_write = time.monotonic()
        time.sleep(interval)
    write(out, root, interval, seen)


def write(out, root, interval, seen):
    temporary = Path(str(out) + ".part")
    temporary.write_text(json.dumps({"root": str(root), "interval_s": interval, "processes": seen}))
    temporary.replace(out)


# REPORT

def group(folder):
    """The bench a run folder belongs to: the part of its path up to the name after 'spec', else its parent."""
    parts = Path(folder).parts
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        return "/".join(parts[:index + 2])
    return "/".join(parts[:-1]) or folder


def summarise(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        entries = list(record["processes"].values())
        interval = float(record["interval_s"])
        totals, counts = defaultdict(float), defaultdict(int)
        for entry in entries:
            name = group(entry["folder"])
            totals[name] += float(entry["cpu_s"])
            if entry["command"] == "ngspice":
                counts[name] += 1
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SampleError(f"{path}: not a record of cpu_time.py watch ({type(error).__name__}: {error})") from None
    if not entries:
        raise SampleError(f"{path}: no process was seen working under {record['root']}")
    return interval, sorted(totals.items(), key=lambda item: -item[1]), counts


def report(path):
    interval, totals, counts = summarise(path)
    width = max(len(name) for name, _ in totals)
    print(f"CPU time by bench (processes sampled every {interval:g} s, so each run may lose up to that much)")
    for name, seconds in totals:
        print(f"  {name:<{width}}  {seconds:9.1f} s  {seconds / 60:6.1f} min  {counts[name]:4d} ngspice runs")
    total = sum(seconds for _, seconds in totals)
    print(f"  {'total':<{width}}  {total:9.1f} s  {total / 60:6.1f} min")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample the CPU time of every process working under a folder, "
                                                 "and report it by bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch", help="sample until SIGTERM, writing the record now and then")
    watcher.add_argument("--root", required=True, help="folder whose working processes count (build/signoff)")
    watcher.add_argument("--out", required=True, help="record to write (JSON)")
    watcher.add_argument("--interval", type=float, default=0.5, help="seconds between samples (default %(default)g)")
    reporter = commands.add_parser("report", help="print CPU minutes by bench and in all")
    reporter.add_argument("record")
    arguments = parser.parse_args(argv)

    if arguments.command == "watch":
        if arguments.interval <= 0:
            parser.error("--interval must be positive")
        Path(arguments.root).mkdir(parents=True, exist_ok=True)
        watch(arguments.root, arguments.out, arguments.interval)
        return 0
    try:
        report(arguments.record)
    except SampleError as error:
        print(f"cpu_time.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
