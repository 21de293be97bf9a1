#!/usr/bin/env python3
# Runs at the crossings of the corner ranges

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Start the longest bench first, so that both slots stay busy to the end
BENCHES = ["tune", "startup", "model"]
MOST_JOBS = 2


class Failure(Exception):
    pass


# Print one progress line
def say(line):
    print(line, flush=True)


# Read one configuration and every file it includes
def load(path, seen=()):
    if path in seen:
        raise Failure(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"can't read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} is not valid TOML: {error}")
    parts = [(path, data)]
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        parts += load(ROOT / name, seen + (path,))
    return parts


# Pick the corners the top file adds and the rows of every file
def read_config(config):
    parts = load(config)
    crossings = parts[0][1].get("corner", [])
    if not crossings:
        raise Failure(f"{config} adds no [[corner]] of its own, so there is no crossing to run")
    for corner in crossings:
        missing = [key for key in ("name", "process", "vdd", "temp", "res", "cap") if key not in corner]
        if missing:
            raise Failure(f"{config}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    rows = [row for _, data in parts for row in data.get("spec", [])]
    benches = {bench["name"] for _, data in parts for bench in data.get("bench", [])}
    missing = [bench for bench in BENCHES if bench not in benches]
    if missing:
        raise Failure(f"{config} defines no bench {', '.join(missing)}")
    return crossings, rows


# Name the rows that signoff holds a run to
#
# --corner takes the place of a row's own corners, and --samples 0 leaves
# out the rows with samples. A row swept over 'at' is left out too, since
# no bench of this table has one, so signoff's verdict on it stands out.
def rows_of(rows, bench):
    found = []
    for row in rows:
        if not row.get("figure", "").startswith(bench + "."):
            continue
        if "samples" in row or "at" in row:
            continue
        found.append(row)
    return found


# Write a row's bounds as words
def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


# Record the commit and any uncommitted change
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"git can't name the commit: {error}")
    files = [line[3:] for line in changed if line.strip()]
    if files:
        return f"{head}, with uncommitted changes to {', '.join(files)}"
    return f"{head}, with no uncommitted change"


# Run one bench at one corner
def run_one(config, out, corner, bench, lock, counts):
    folder = out / corner / bench
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with lock:
        counts["running"] += 1
        say(f"started {bench} at {corner} ({counts['running']} running)")
    begun = time.monotonic()
    try:
        with open(log, "w") as channel:
            status = subprocess.run(command, cwd=ROOT, stdout=channel, stderr=subprocess.STDOUT,
                                    env=environment).returncode
    except OSError as error:
        status = f"can't start signoff: {error}"
        log.write_text(status + "\n")
    seconds = time.monotonic() - begun
    with lock:
        counts["running"] -= 1
        counts["done"] += 1
        say(f"finished {bench} at {corner} in {seconds:.0f} s, exit status {status} "
            f"({counts['done']} of {counts['total']})")
    return status


# Run every bench at every crossing, at most jobs at a time
def run_all(config, out, crossings, jobs):
    if shutil.which("signoff") is None:
        raise Failure("signoff is not on PATH")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    names = [corner["name"] for corner in crossings]
    work = [(name, bench) for bench in BENCHES for name in names]
    lock = threading.Lock()
    counts = {"running": 0, "done": 0, "total": len(work)}
    revision = commit()
    say(f"running {len(work)} runs on {revision}, {jobs} at a time")
    begun = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, config, out, name, bench, lock, counts): (name, bench)
                   for name, bench in work}
        statuses = {futures[future]: future.result() for future in concurrent.futures.as_completed(futures)}
    seconds = time.monotonic() - begun
    lines = [f"commit = {revision}", f"seconds = {seconds:.0f}", f"jobs = {jobs}"]
    lines += [f"status {name} {bench} = {statuses[(name, bench)]}" for name, bench in work]
    (out / "run.txt").write_text("\n".join(lines) + "\n")


# Read what run_all recorded
def read_record(out):
    path = out / "run.txt"
    if not path.is_file():
        raise Failure(f"{path} is missing, so no run was recorded there")
    record = {"status": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = re.fullmatch(r"(commit|seconds|jobs|status (\S+) (\S+)) = (.+)", line)
        if not found:
            raise Failure(f"{path} line {number} is garbled: {line}")
        if found.group(2):
            record["status"][(found.group(2), found.group(3))] = found.group(4)
        else:
            record[found.group(1)] = found.group(4)
    for key in ("commit", "seconds", "jobs"):
        if key not in record:
            raise Failure(f"{path} has no {key}")
    return record


# Read the verdicts that signoff printed
def read_verdicts(log):
    verdicts = {}
    for line in log.read_text().splitlines():
        if not line.startswith("row "):
            continue
        found = re.fullmatch(r"row (\S+), ([a-z]+(?: [a-z]+)?): (.*)", line)
        if not found:
            raise Failure(f"{log}: signoff's line '{line}' is garbled")
        name, status, rest = found.groups()
        if name in verdicts:
            raise Failure(f"{log}: signoff judged row {name} twice")
        verdicts[name] = (status, rest)
    return verdicts


# Tell whether signoff's exit status comes from a missed row alone
#
# signoff sim ends with status 1 when a binding row is missed, and with 0
# when only a stretch row is, so 1 counts as a result only beside such a miss.
def exit_explained(status, verdicts, binding):
    if status == "0":
        return True
    names = {row["name"] for row in binding}
    return status == "1" and any(verdicts[name][0] == "missed" for name in names if name in verdicts)


# Read the figures that the bench printed
def read_figures(path):
    figures = {}
    where = []
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line)
        if found:
            name, text = found.groups()
            try:
                value = float(text)
            except ValueError:
                raise Failure(f"{path}: the figure line '{line}' holds no number")
            if not math.isfinite(value):
                raise Failure(f"{path}: the figure line '{line}' is not finite")
            if name in figures:
                raise Failure(f"{path}: {name} is printed twice")
            figures[name] = text
        elif " is set by " in line:
            where.append(line.strip())
    return figures, where


# Check that the bench took the crossing's passives
#
# The benches fall back on nom without SIGNOFF_RES, so each must say it
# took the crossing's res and cap for the spiral model.
def check_models(run, corner):
    said = re.findall(r"\bres[= ](\w+),? cap[= ](\w+)", (run / "command.log").read_text())
    if not said:
        raise Failure(f"{run}/command.log does not say which res and cap the spiral model took")
    for res, cap in said:
        if (res, cap) != (corner["res"], corner["cap"]):
            raise Failure(f"{run}/command.log: the spiral model took res {res} and cap {cap}, "
                          f"not {corner['res']} and {corner['cap']}")
    return f"spiral res {corner['res']}, cap {corner['cap']}"


# Describe an extracted device that a 'set by' line names
def device(run, line):
    found = re.search(r"\bxdut\.(x\w+)$", line)
    if not found:
        return line
    pattern = re.compile(r"^" + re.escape(found.group(1)) + r"\s+(.*)$", re.I)
    for text in (run / "cells.spice").read_text().splitlines():
        match = pattern.match(text)
        if match:
            words = [word for word in match.group(1).split() if not re.match(r"(ad|as|pd|ps)=", word)]
            return f"{line} ({' '.join(words)})"
    return line


# Show a path from the project's root
def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Collect the rows, figures and problems of one run
def collect(out, corner, bench, rows, status):
    name = corner["name"]
    run = out / name / bench / "spec" / bench / name
    log = out / name / f"{bench}.log"
    held = rows_of(rows, bench)
    result = {"table": [], "problems": [], "where": [], "figures": {}, "models": None}
    if status is None:
        result["problems"].append(f"{bench} at {name} was not run")
    else:
        try:
            verdicts = read_verdicts(log)
            binding = [row for row in held if not row.get("stretch")]
            if not exit_explained(status, verdicts, binding):
                result["problems"].append(f"{bench} at {name}: signoff ended with exit status {status}; see {shown(log)}")
            figures, set_by = read_figures(run / "command.log")
            result["models"] = check_models(run, corner)
        except (Failure, OSError) as error:
            result["problems"].append(f"{bench} at {name}: {error}")
            verdicts, figures, set_by = {}, {}, []
        result["figures"] = figures
        result["where"] = [f"{name:<16}{bench:<9}{device(run, line)}" for line in set_by]
        extra = set(verdicts) - {row["name"] for row in held}
        if extra:
            result["problems"].append(f"{bench} at {name}: signoff judged rows {', '.join(sorted(extra))}, "
                                      "which this table does not expect")

    # Give every row its figure and signoff's word, or say why there is none
    for row in held:
        figure = row["figure"].split(".", 1)[1]
        value = result["figures"].get(figure, "-")
        verdict = verdicts.get(row["name"]) if status is not None else None
        if verdict is None:
            word = "no verdict"
            if status is not None and not result["problems"]:
                result["problems"].append(f"{bench} at {name}: signoff gave no verdict on row {row['name']}")
        else:
            word = verdict[0]
            if word == "not measured":
                result["problems"].append(f"{bench} at {name}: row {row['name']} not measured: {verdict[1]}")
            elif value == "-":
                result["problems"].append(f"{bench} at {name}: the bench printed no {figure}, yet signoff says {word}")
        if row.get("stretch"):
            word += " (stretch)"
        result["table"].append((name, bench, figure, value, row.get("unit", ""), row["name"], limit_text(row), word))
    return result


# Write the table of every run
def write_table(config, out):
    crossings, rows = read_config(config)
    record = read_record(out)
    results = {(corner["name"], bench): collect(out, corner, bench, rows, record["status"].get((corner["name"], bench)))
               for corner in crossings for bench in BENCHES}
    table = [entry for result in results.values() for entry in result["table"]]
    problems = [line for result in results.values() for line in result["problems"]]

    # Name the commit, the command and each crossing's models
    lines = ["Runs at the crossings of the corner ranges", "",
             f"commit {record['commit']}",
             f"{shown(config)}, signoff sim BENCH --corner NAME --samples 0 -j 1, "
             f"{record['jobs']} runs at a time, {record['seconds']} s in all", ""]
    lines.append(f"{'corner':<16}{'process':<9}{'res':<6}{'cap':<6}{'temp':<6}{'vdd':<5}models")
    for corner in crossings:
        found = {results[(corner["name"], bench)]["models"] for bench in BENCHES} - {None}
        lines.append(f"{corner['name']:<16}{corner['process']:<9}{corner['res']:<6}{corner['cap']:<6}"
                     f"{corner['temp']:<6}{corner['vdd']:<5}{', '.join(sorted(found)) or '-'}")

    # List each row's figure
    head = ("corner", "bench", "figure", "value", "unit", "row", "limit", "signoff")
    widths = (16, 9, 17, 11, 6, 14, 15)
    lines.append("")
    for entry in [head] + table:
        lines.append("".join(f"{word:<{width}}" for word, width in zip(entry, widths)) + entry[-1])
    where = [line for result in results.values() for line in result["where"]]
    if where:
        lines += ["", "Where the figures are set"] + where

    # Sum up the misses and the problems
    missed = [entry for entry in table if entry[-1].startswith("missed")]
    lines += ["", f"{len(missed)} of {len(table)} rows missed"]
    lines += [f"  {entry[5]} at {entry[0]}: {' '.join(filter(None, entry[3:5]))} against {entry[6]}" for entry in missed]
    if problems:
        lines += ["", f"{len(problems)} problems, so this table is incomplete"] + [f"  {line}" for line in problems]
    lines += ["", f"Every figure of every run is in {shown(out / 'figures.txt')}, "
              f"and each run's logs are under {shown(out)}/CORNER/."]
    everything = [f"{name} {bench} {figure} = {value}" for (name, bench), result in results.items()
                  for figure, value in result["figures"].items()]
    (out / "figures.txt").write_text("\n".join(everything) + "\n")
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings of the corner ranges.")
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--table-only", action="store_true", help="write the table from the last runs in --out")
    options = parser.parse_args()
    config = (ROOT / options.config).resolve()
    out = (ROOT / options.out).resolve()
    try:
        if not 1 <= options.jobs <= MOST_JOBS:
            raise Failure(f"--jobs is {options.jobs}; it must lie from 1 to {MOST_JOBS}")
        crossings, _ = read_config(config)
        if not options.table_only:
            run_all(config, out, crossings, options.jobs)
        lines, problems = write_table(config, out)
    except Failure as error:
        say(f"crossings: {error}")
        return 1
    say("\n".join(lines))
    say(f"wrote {out / 'table.txt'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
