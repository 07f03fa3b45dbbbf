#!/usr/bin/env python3
"""Reruns the benches with every wire load doubled and writes doc/wires.md beside the normal figures.

Usage: python3 doc/wires.py --normal-run "the sign-off run of commit 1234abc" [--normal build/signoff/amadco] [--benches ldo,dco] [--jobs 8] [--reuse]
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from make_datasheet import SheetError, limit_text
from make_datasheet import margin as row_margin

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/amadco.toml"
ROW_LINE = re.compile(r"^row (\w+), (.*)$")


class TableError(Exception):
    pass


# Configuration

def load_config(path):
    """Corners, rows and benches of a configuration with its included files."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    if "limits" in data:
        raise TableError(f"{path}: a [limits] table is not read here")
    corners, rows, benches = [], [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        inner = load_config(ROOT / name)
        corners += inner["corners"]
        rows += inner["rows"]
        benches += inner["benches"]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    benches += data.get("bench", [])
    return {"corners": corners, "rows": rows, "benches": benches, "library": data.get("library", {})}


def corner_names(config):
    return [corner["name"] for corner in config["corners"]]


def row_corners(row, config):
    return row.get("corners", corner_names(config))


def row_bench(row):
    return row["figure"].split(".")[0]


def bench_corners(bench, config):
    """Corners at which some row of the bench is held, in the configuration's order."""
    held = {corner for row in config["rows"] if row_bench(row) == bench for corner in row_corners(row, config)}
    return [name for name in corner_names(config) if name in held]


# Reading a run

def read_values(path):
    """{(row, corner): value} from a values.csv; where holds the corner and any --at settings after it."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
                corner = entry["where"].split()[0]
            except (TypeError, ValueError, IndexError, AttributeError):
                raise TableError(f"{path}, line {number}: unreadable entry {entry}") from None
            if not math.isfinite(value) or not entry["row"]:
                raise TableError(f"{path}, line {number}: unreadable entry {entry}")
            key = (entry["row"], corner)
            if key in found and found[key] != value:
                raise TableError(f"{path}: two values for {key[0]} at {key[1]}")
            found[key] = value
    return found


def read_statuses(path, config):
    """{row: status} from a table.md, matching each row by its 'about' text."""
    by_about = {row.get("about", row["name"]): row["name"] for row in config["rows"]}
    found = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] in ("Row", "") or set(cells[0]) <= set("-"):
            continue
        if cells[0] not in by_about:
            raise TableError(f"{path}: unknown row '{cells[0]}'")
        found[by_about[cells[0]]] = cells[-1]
    return found


def read_reasons(log):
    """{row: reason} from the 'row NAME, not measured: ...' lines of a signoff sim log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = ROW_LINE.match(line.strip())
        if match and not match[2].startswith("met"):
            found[match[1]] = re.sub(r";? see /\S+", "", match[2]).strip()
    return found


def read_normal(folder):
    """Normal figures from a signoff run folder, or from signoff sim folders one or two levels below."""
    folder = Path(folder)
    files = [folder / "spec" / "values.csv"]
    if not files[0].exists():
        files = sorted(folder.glob("*/spec/values.csv")) + sorted(folder.glob("*/*/spec/values.csv"))
    if not files:
        raise TableError(f"{folder}: no spec/values.csv in it or in the folders below it")
    found = {}
    for path in files:
        for key, value in read_values(path).items():
            if key in found and found[key] != value:
                raise TableError(f"{folder}: two normal values for {key[0]} at {key[1]}")
            found[key] = value
    return found


# Running

def run_job(job, out, config_path):
    """One bench at one corner through signoff sim, its log beside its folder."""
    folder = out / job["bench"] / job["label"]
    log = out / job["bench"] / f"{job['label']}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config_path, job["bench"], "--corner", job["corner"], "--out", str(folder)]
    for name, value in job["at"].items():
        command += ["--at", f"{name}={value}"]
    start = time.time()
    with open(log, "w") as handle:
        try:
            code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            handle.write(f"could not start signoff: {error}\n")
            code = 127
    (folder.parent / f"{job['label']}.exit").write_text(f"{code} {time.time() - start:.0f}\n")
    return code


def run_jobs(jobs, out, workers, config_path=CONFIG):
    """Runs the jobs, longest bench first, at most `workers` side by side."""
    ordered = sorted(jobs, key=lambda job: -job.get("minutes", 0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_job(job, out, config_path), ordered))


def job_result(job, out, config):
    """What one job left: {'code', 'values', 'statuses', 'reasons', 'problem'}."""
    base = out / job["bench"]
    folder, log, exit_file = base / job["label"], base / f"{job['label']}.log", base / f"{job['label']}.exit"
    result = {"code": None, "values": {}, "statuses": {}, "reasons": {}, "problem": None}
    if not exit_file.exists():
        result["problem"] = "not run (no exit record)"
        return result
    try:
        result["code"] = int(exit_file.read_text().split()[0])
    except (ValueError, IndexError):
        result["problem"] = "unreadable exit record"
        return result
    if log.exists():
        result["reasons"] = read_reasons(log)
    values, table = folder / "spec" / "values.csv", folder / "spec" / "table.md"
    if result["code"] not in (0, 1):
        result["problem"] = f"crashed (exit {result['code']})"
    elif not values.exists() or not table.exists():
        result["problem"] = f"crashed (exit {result['code']}, no spec table)"
    if result["problem"]:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:] if log.exists() else ["no log"]
        result["problem"] += ": " + " / ".join(line.strip() for line in tail)
        return result
    result["values"] = read_values(values)
    result["statuses"] = read_statuses(table, config)
    return result


# Table

def margin(row, value):
    """Distance to the nearer limit in the row's unit, positive where the row is met."""
    try:
        return row_margin(row, value)
    except SheetError as error:
        raise TableError(str(error)) from error


def number(value):
    return f"{value:.4g}"


def figure_cell(row, corner, result):
    """(figure text, margin or None) of one row at one corner of a job's result."""
    if result["problem"]:
        return "crashed", None
    key = (row["name"], corner)
    if key in result["values"]:
        return number(result["values"][key]), margin(row, result["values"][key])
    if row["name"] in result["reasons"]:
        return "not measured", None
    return "missing", None


def doubled_status(row, corner, result):
    if result["problem"]:
        return result["problem"]
    if (row["name"], corner) not in result["values"]:
        return result["reasons"].get(row["name"], "no figure and no reason in the log")
    return result["statuses"].get(row["name"], "no status in the spec table")


def table_lines(config, benches, normal, results):
    """The table's lines: every row of the chosen benches at every corner it holds."""
    lines = ["| Row | Corner | Limit | Normal | Margin | Doubled | Margin | Change | Doubled run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in config["rows"]:
        bench = row_bench(row)
        if bench not in benches:
            continue
        for corner in row_corners(row, config):
            key = (row["name"], corner)
            if key in normal:
                normal_text, normal_margin = number(normal[key]), margin(row, normal[key])
            else:
                normal_text, normal_margin = "missing", None
            result = results.get((bench, corner))
            if result is None:
                doubled_text, doubled_margin, status = "not run", None, "not run"
            else:
                doubled_text, doubled_margin = figure_cell(row, corner, result)
                status = doubled_status(row, corner, result)
            change = (number(doubled_margin - normal_margin)
                      if doubled_margin is not None and normal_margin is not None else "none")
            lines.append(f"| {row['name']} | {corner} | {limit_text(row)} | {normal_text} | "
                         f"{number(normal_margin) if normal_margin is not None else 'none'} | {doubled_text} | "
                         f"{number(doubled_margin) if doubled_margin is not None else 'none'} | {change} | "
                         f"{status.replace('|', '/')} |")
    return lines


def failure_lines(config, benches, normal, results):
    """One line for every run or figure that did not come through, so that no gap passes unread."""
    lines = []
    for (bench, corner), result in sorted(results.items()):
        if result["problem"]:
            lines.append(f"- {bench} at {corner}, doubled wires: {result['problem']}")
        elif result["code"] != 0:
            lines.append(f"- {bench} at {corner}, doubled wires: signoff sim exited with {result['code']}")
    for row in config["rows"]:
        if row_bench(row) not in benches:
            continue
        for corner in row_corners(row, config):
            if (row["name"], corner) not in normal:
                lines.append(f"- {row['name']} at {corner}: no figure in the normal run")
            result = results.get((row_bench(row), corner))
            if not result or result["problem"]:
                continue
            if (row["name"], corner) not in result["values"]:
                lines.append(f"- {row['name']} at {corner}, doubled wires: "
                             f"{result['reasons'].get(row['name'], 'no figure and no reason in the log')}")
            elif margin(row, result["values"][(row["name"], corner)]) < 0:
                lines.append(f"- {row['name']} at {corner}, doubled wires: missed"
                             + (" (stretch row)" if row.get("stretch") else ""))
    return lines


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        # The tables this script and doc/crossings.py write are no change to the design.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc/wires.md", ":!doc/crossings.md"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git did not answer)"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def bench_note(config, chosen):
    with_rows = [bench["name"] for bench in config["benches"] if bench_corners(bench["name"], config)
                 and "no_corners" not in bench]
    left = [name for name in with_rows if name not in chosen]
    named = {bench["name"] for bench in config["benches"]}
    unbuilt = [row["name"] for row in config["rows"] if row_bench(row) not in named]
    if left:
        text = (f"This is a partial run. It holds the benches {', '.join(chosen)} alone, and "
                f"{', '.join(left)} were not rerun.")
    else:
        text = f"Every bench with corners was rerun: {', '.join(chosen)}."
    if unbuilt:
        text += f" These rows have no bench yet: {', '.join(unbuilt)}."
    return text


def now():
    return time.strftime("%Y-%m-%d %H:%M", time.gmtime())


def run_record(out, jobs, workers, command, reuse):
    """Runs the jobs unless reused, and returns the runs behind the folder `out`, oldest first.

    Each run keeps its command, commit, times and benches. A bench run again drops out of the earlier run's
    list, so every figure in the folder is credited to the run that made it."""
    path = out / "run.json"
    if reuse:
        if not path.exists():
            raise TableError(f"{path} is missing, so there are no runs to reuse")
        return {"runs": read_runs(path), "tabulated": now()}
    out.mkdir(parents=True, exist_ok=True)
    benches = sorted({job["bench"] for job in jobs})
    earlier = []
    if path.exists():
        for entry in read_runs(path):
            entry["benches"] = [bench for bench in entry["benches"] if bench not in benches]
            if entry["benches"]:
                earlier.append(entry)
    # The earlier runs are written back at once, so a run that is stopped loses only its own record
    path.unlink(missing_ok=True)
    if earlier:
        path.write_text(json.dumps({"runs": earlier}, indent=1) + "\n")
    for job in jobs:
        (out / job["bench"] / f"{job['label']}.exit").unlink(missing_ok=True)
    entry = {"command": command, "commit": commit_text(), "benches": benches, "started": now()}
    run_jobs(jobs, out, workers)
    entry["finished"] = now()
    record = {"runs": earlier + [entry]}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_runs(path):
    try:
        runs = json.loads(Path(path).read_text())["runs"]
        for entry in runs:
            if not all(isinstance(entry[key], str) for key in ("command", "commit", "started", "finished")):
                raise TypeError
            if not isinstance(entry["benches"], list):
                raise TypeError
    except (OSError, ValueError, KeyError, TypeError):
        raise TableError(f"{path}: not a record of runs") from None
    if not runs:
        raise TableError(f"{path}: holds no run")
    return runs


def public_command(command):
    """A recorded command without its folder options, which name places on the machine that ran it."""
    return re.sub(r" --(out|normal) \S+", "", command)


def provenance(record, script):
    """Where the table came from: the generator and every run behind it."""
    lines = [f"Generated by {script} from the runs below. Do not edit it by hand."]
    if "tabulated" in record:
        lines[0] = f"Generated by {script} from the runs below, tabulated on {record['tabulated']} UTC. Do not edit it by hand."
    lines.append("")
    for entry in record["runs"]:
        lines.append(f"- `{public_command(entry['command'])}` from {entry['commit']}, {entry['started']} to {entry['finished']} UTC "
                     f"(benches {', '.join(entry['benches'])})")
    return "\n".join(lines)


def write_table(path, config, benches, normal_folder, normal, results, record):
    doubled = sorted({2 * corner["params"]["cwire"] for corner in config["corners"]})
    skipped = [f"{bench['name']} ({bench['no_corners']})" for bench in config["benches"] if "no_corners" in bench]
    failures = failure_lines(config, benches, normal, results)
    text = [
        "# Doubled wire loads",
        "",
        provenance(record, "doc/wires.py"),
        "",
        "There is no analog layout on ASAP7 here, so in place of extraction every bench was rerun on the schematic "
        f"netlists with every local net at cwire = {', '.join(f'{value * 1e15:g}' for value in doubled)} fF, "
        "twice each corner's value. Each bench ran once a corner through `signoff sim`. "
        f"The normal figures are from {normal_folder}. A margin is the distance to the nearer limit in the row's "
        "unit, positive where the row is met, and the change is the doubled run's margin less the normal one.",
        "",
        bench_note(config, benches),
        "",
        *table_lines(config, benches, normal, results),
        "",
        "## Failures",
        "",
        *(failures or ["Every run finished and every row has both figures."]),
        "",
        "## Benches not rerun",
        "",
        "These benches have no process corner, so cwire does not reach them: " + ", ".join(skipped) + ".",
        "",
    ]
    Path(path).write_text("\n".join(text))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--normal", default="build/signoff/amadco")
    # The table names the normal run in words, never by its folder, which is a place on one machine.
    parser.add_argument("--normal-run", required=True,
                        help='the normal run in words, for example "the sign-off run of commit 1234abc, 2026-12-23"')
    parser.add_argument("--benches", default="", help="benches with commas between them (default: every bench)")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/wires")
    parser.add_argument("--table", default="doc/wires.md")
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)
    command = "python3 doc/wires.py " + " ".join(argv if argv is not None else sys.argv[1:])

    config = load_config(ROOT / CONFIG)
    known = {bench["name"]: bench for bench in config["benches"]}
    runnable = [name for name, bench in known.items() if "no_corners" not in bench and bench_corners(name, config)]
    chosen = [name for name in args.benches.split(",") if name] or runnable
    for name in chosen:
        if name not in runnable:
            raise TableError(f"bench {name} is not a bench with corners in {CONFIG}")
    if args.jobs < 1:
        raise TableError("--jobs must be at least 1")
    if not args.normal_run.strip():
        raise TableError("--normal-run must say which run the normal figures come from")

    params = {corner["name"]: corner.get("params", {}) for corner in config["corners"]}
    jobs = []
    for name in chosen:
        for corner in bench_corners(name, config):
            if "cwire" not in params[corner]:
                raise TableError(f"corner {corner} has no cwire")
            jobs.append({"bench": name, "corner": corner, "label": corner, "minutes": known[name].get("minutes", 0),
                         "at": {"cwire": f"{2 * params[corner]['cwire']:g}"}})

    out = ROOT / args.out
    record = run_record(out, jobs, args.jobs, command, args.reuse)
    normal = read_normal(ROOT / args.normal)
    results = {(job["bench"], job["corner"]): job_result(job, out, config) for job in jobs}
    failures = write_table(ROOT / args.table, config, chosen, args.normal_run, normal, results, record)
    print(f"wrote {args.table}: {len(jobs)} runs, {len(failures)} failure lines")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        sys.exit(f"wires: {error}")
