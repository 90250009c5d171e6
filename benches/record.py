import argparse
import csv
import io
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WARNING = re.compile(r"^warning: (.*)$")
NOTE = re.compile(r"^((?:code \d+: )?least margin .*)$")  # the device behind a headroom figure
ERROR = re.compile(r"error|fail|fatal|aborted|not found", re.I)
OUT = Path("build/records")


def figures(text):
    """(name, value) of every 'name = number' line, and (kind, text) of warnings and notes, in order."""
    found = []
    for line in text.splitlines():
        warning = WARNING.match(line)
        if warning:
            found.append(("warning", warning[1].strip()))
            continue
        remark = NOTE.match(line)
        if remark:
            found.append(("note", remark[1].strip()))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found.append((match[1], float(match[2])))
        except ValueError:
            continue
    return found


def run_order(path):
    """tt_sample_10 after tt_sample_9."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def run_figures(out, bench):
    """{run folder name: [(name, value)]} from the logs of one sim's runs."""
    runs = {}
    for folder in sorted((out / "spec" / bench).glob("*"), key=run_order):
        if not folder.is_dir():
            continue
        log = folder / "command.log"
        if not log.is_file():
            log = folder / "run.log"
        runs[folder.name] = figures(log.read_text(errors="replace")) if log.is_file() else []
    return runs


def error_lines(text, count=3):
    lines = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    return lines[-count:]


# RUNS

def simulate(config, bench, corner, samples=None, at=(), runner=subprocess.run):
    """One signoff sim of one bench at one corner: (command, status, seconds, rows)."""
    out = OUT / Path(config).stem / bench / corner
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    for sweep in at:
        command += ["--at", sweep]

    # stale runs from an earlier sim must not stand in for this one
    shutil.rmtree(out, ignore_errors=True)
    start = time.monotonic()
    result = runner(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    runs = run_figures(out, bench)
    rows = [(bench, run, name, value if isinstance(value, str) else f"{value:.6g}")
            for run, found in runs.items() for name, value in found]
    problems = []
    if result.returncode != 0:
        problems.append(f"signoff sim exited with {result.returncode}")
    if not runs:
        problems.append("no run folder")
    for run, found in runs.items():
        if not any(isinstance(value, float) for _, value in found):
            problems.append(f"{run} printed no figures")
            log = out / "spec" / bench / run / "command.log"
            if not log.is_file():
                log = log.with_name("run.log")
            if log.is_file():
                problems += [f"{run}: {line}" for line in error_lines(log.read_text(errors="replace"))]
    if problems:
        problems += error_lines(result.stdout + result.stderr)
        rows += [(bench, corner, "error", problem) for problem in dict.fromkeys(problems)]
    return shlex.join(command), not problems, seconds, rows


DESIGN = ("circuit", "xschem", "layout", "model", "benches")  # what a record's figures depend on


def revision():
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def write(path, target, results):
    text = io.StringIO()
    text.write(f"# Made by make {target} at commit {revision()}.\n")
    for command, passed, seconds, _ in results:
        text.write(f"# {command}: {'passed' if passed else 'FAILED'} in {seconds:.0f} s\n")
    text.write("bench,run,figure,value\n")
    writer = csv.writer(text, lineterminator="\n")
    for *_, rows in results:
        writer.writerows(rows)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text.getvalue())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.record",
                                     description="Run benches through signoff sim and record their figures")
    parser.add_argument("record")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+", help="BENCH, with @NAME=VALUES for each signoff sim --at")
    parser.add_argument("--corners", required=True, help="comma-separated, one sim each")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--target", required=True, help="the make target, named in the record")
    arguments = parser.parse_args(argv)

    results = []
    for spec in arguments.benches:
        bench, *at = spec.split("@")
        for corner in arguments.corners.split(","):
            results.append(simulate(arguments.config, bench, corner, arguments.samples, at))
    write(arguments.record, arguments.target, results)
    failed = [command for command, passed, _, _ in results if not passed]
    for command in failed:
        print(f"record: failed: {command}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
