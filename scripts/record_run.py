#!/usr/bin/env python3
"""Run one bench at one corner through signoff sim and record its figures in runs/."""

import argparse
import datetime
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def figures_of(text):
    """The 'name = number' lines of a bench's output, in order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                continue
            found.append((match.group(1), match.group(2)))
    return found


def commit():
    run = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"],
                         capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown"


def record(path, bench, corner, status, figures, cpu_minutes, command):
    lines = [
        f"# {bench} at {corner}",
        "",
        "Written by scripts/record_run.py; a failed run is recorded too.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| commit | {commit()} |",
        f"| date | {datetime.date.today().isoformat()} |",
        f"| command | `{command}` |",
        f"| result | {status} |",
        f"| CPU minutes (signoff and its simulations) | {cpu_minutes:.1f} |",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value} |" for name, value in figures] or ["| (none) | |"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--config", default="signoff/wavealign.toml")
    parser.add_argument("--name", help="record name in runs/, default BENCH_CORNER")
    arguments = parser.parse_args(argv)

    name = arguments.name or f"{arguments.bench}_{arguments.corner}"
    out = os.path.join("build", "runs", name)
    command = ["signoff", "sim", arguments.config, arguments.bench, "--corner", arguments.corner,
               "--out", out]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)

    log = os.path.join(ROOT, out, "spec", arguments.bench, arguments.corner, "run.log")
    try:
        with open(log) as handle:
            figures = figures_of(handle.read())
    except OSError:
        figures = []
    if run.returncode != 0:
        status = f"failed, signoff exited with {run.returncode}"
    elif not figures:
        status = f"failed, no figures in {os.path.relpath(log, ROOT)}"
    else:
        status = "ran to its end"

    os.makedirs(os.path.join(ROOT, "runs"), exist_ok=True)
    path = os.path.join(ROOT, "runs", name + ".md")
    record(path, arguments.bench, arguments.corner, status, figures, cpu_minutes, " ".join(command))
    print(f"recorded in {os.path.relpath(path, ROOT)}: {status}")
    return 0 if status == "ran to its end" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
