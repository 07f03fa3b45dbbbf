#!/usr/bin/env python3
"""Runs each block's shortest bench at the corner crossings and writes doc/crossings.md.

Usage: python3 doc/crossings.py [--benches ldo,detector] [--jobs 8] [--reuse]
"""

import argparse
import sys
from pathlib import Path

import wires
from wires import ROOT, CONFIG, TableError

# Each block and the shortest bench that holds all of its cells and judges its own rows
BLOCKS = [
    ("LDO", "ldo", ["ldo"]),
    ("DCO", "dco", ["dco_fine", "dco_prop", "dco_coarse", "dco_mux"]),
    ("Reference buffer, sense amplifier and retime", "detector", ["refbuf", "sense_amp", "retime"]),
    ("Prescaler, capture and divider", "counters", ["prescaler", "capture", "div23"]),
    ("Output gate, level shifter and output buffer", "halt", ["outgate", "lvlshift", "outbuf"]),
]


def check_blocks(config):
    """Every library cell is in exactly one block, and each block's bench holds its cells."""
    benches = {bench["name"]: bench for bench in config["benches"]}
    listed = [cell for _, _, cells in BLOCKS for cell in cells]
    library = config["library"].get("cells", [])
    if sorted(listed) != sorted(library):
        raise TableError(f"the blocks list {sorted(listed)}, the library holds {sorted(library)}")
    for block, bench, cells in BLOCKS:
        if bench not in benches:
            raise TableError(f"{block}: no bench {bench} in {CONFIG}")
        missing = [cell for cell in cells if cell not in benches[bench].get("cell", [])]
        if missing:
            raise TableError(f"{block}: bench {bench} does not hold {', '.join(missing)}")


def crossings(config):
    """[(label, title, corner, at)] from the slow (ss) and fast (ff) corners of the configuration."""
    by_process = {corner["process"]: corner for corner in config["corners"]}
    if "ss" not in by_process or "ff" not in by_process:
        raise TableError("the configuration needs an ss and an ff corner")
    slow, fast = by_process["ss"], by_process["ff"]
    coldest = min(corner["temp"] for corner in config["corners"])
    hottest = max(corner["temp"] for corner in config["corners"])
    lowest = min(corner["vdd"] for corner in config["corners"])

    def passives(corner):
        return {name: f"{corner['params'][name]:g}" for name in ("rscale", "cscale")}

    return [
        ("slow_cold", f"{slow['name']} at {coldest:g} C", slow["name"], {"temp": f"{coldest:g}"}),
        ("fast_hot", f"{fast['name']} at {hottest:g} C and {lowest:g} V", fast["name"],
         {"temp": f"{hottest:g}", "vdd": f"{lowest:g}"}),
        ("slow_passives", f"{slow['name']} with passives at {fast['params']['rscale']:g}", slow["name"],
         passives(fast)),
        ("fast_passives", f"{fast['name']} with passives at {slow['params']['rscale']:g}", fast["name"],
         passives(slow)),
    ]


def setting_line(config, label, title, corner, at):
    base = next(entry for entry in config["corners"] if entry["name"] == corner)
    values = {"temp": base["temp"], "vdd": base["vdd"], **base.get("params", {})}
    values.update({name: float(value) for name, value in at.items()})
    return (f"| {title} | {corner} | {values['temp']:g} | {values['vdd']:g} | {values['rscale']:g} | "
            f"{values['cscale']:g} | {values['cwire'] * 1e15:g} |")


def verdict(row, corner, result):
    """Figure and pass or miss of a row in one job's result, with the reason for a missing figure."""
    if result is None:
        return "not run"
    if result["problem"]:
        return "crashed"
    key = (row["name"], corner)
    if key not in result["values"]:
        return "not measured" if row["name"] in result["reasons"] else "missing"
    value = result["values"][key]
    status = result["statuses"].get(row["name"], "")
    met = wires.margin(row, value) >= 0 and status.startswith("met")
    return f"{wires.number(value)} {'pass' if met else 'miss'}"


def table_lines(config, chosen, points, results):
    lines = ["| Block | Row | Limit | " + " | ".join(title for _, title, _, _ in points) + " |",
             "|---|---|---|" + "---|" * len(points)]
    for block, bench, _ in BLOCKS:
        if bench not in chosen:
            continue
        for row in config["rows"]:
            if wires.row_bench(row) != bench:
                continue
            cells = []
            for label, _, corner, _ in points:
                if corner not in wires.row_corners(row, config):
                    cells.append(f"not held at {corner}")
                else:
                    cells.append(verdict(row, corner, results.get((bench, label))))
            lines.append(f"| {block} ({bench}) | {row['name']} | {wires.limit_text(row)} | {' | '.join(cells)} |")
    return lines


def failure_lines(config, chosen, points, results):
    lines = []
    titles = {label: title for label, title, _, _ in points}
    for (bench, label), result in sorted(results.items()):
        where = f"{bench} at {titles[label]}"
        if result["problem"]:
            lines.append(f"- {where}: {result['problem']}")
            continue
        if result["code"] != 0:
            lines.append(f"- {where}: signoff sim exited with {result['code']}")
        for row in config["rows"]:
            if wires.row_bench(row) != bench:
                continue
            corner = next(corner for name, _, corner, _ in points if name == label)
            text = verdict(row, corner, result)
            if text in ("not measured", "missing"):
                lines.append(f"- {row['name']}, {where}: "
                             f"{result['reasons'].get(row['name'], 'no figure and no reason in the log')}")
            elif text.endswith("miss"):
                status = result["statuses"].get(row["name"], "no status in the spec table")
                lines.append(f"- {row['name']}, {where}: {status}")
    return lines


def write_table(path, config, chosen, points, results, record):
    left = [bench for _, bench, _ in BLOCKS if bench not in chosen]
    scope = ("Every block's bench was run." if not left else
             f"This is a partial run. It holds the benches {', '.join(chosen)} alone, and "
             f"{', '.join(left)} were not run.")
    failures = failure_lines(config, chosen, points, results)
    text = [
        "# Corner crossings",
        "",
        wires.provenance(record, "doc/crossings.py"),
        "",
        "Each block's shortest bench was run once on the schematic netlists at the crossings of process, "
        "temperature, supply and passives that the corners alone do not reach. Each run is one `signoff sim` "
        "of the bench at its base corner with the settings below through `--at`. A figure passes where "
        "`signoff sim` reports its row met at that crossing.",
        "",
        "| Crossing | Corner | Temperature (C) | vdd (V) | rscale | cscale | cwire (fF) |",
        "|---|---|---|---|---|---|---|",
        *(setting_line(config, *point) for point in points),
        "",
        scope,
        "",
        *table_lines(config, chosen, points, results),
        "",
        "## Failures",
        "",
        *(failures or ["Every run finished and every row passed."]),
        "",
    ]
    Path(path).write_text("\n".join(text))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default="", help="benches with commas between them (default: every block's)")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)
    command = "python3 doc/crossings.py " + " ".join(argv if argv is not None else sys.argv[1:])

    config = wires.load_config(ROOT / CONFIG)
    check_blocks(config)
    known = {bench["name"]: bench for bench in config["benches"]}
    every = [bench for _, bench, _ in BLOCKS]
    chosen = [name for name in args.benches.split(",") if name] or every
    for name in chosen:
        if name not in every:
            raise TableError(f"bench {name} is not the bench of any block")
    if args.jobs < 1:
        raise TableError("--jobs must be at least 1")

    points = crossings(config)
    jobs = [{"bench": bench, "corner": corner, "label": label, "at": at, "minutes": known[bench].get("minutes", 0)}
            for bench in chosen for label, _, corner, at in points]
    out = ROOT / args.out
    record = wires.run_record(out, jobs, args.jobs, command, args.reuse)
    results = {(job["bench"], job["label"]): wires.job_result(job, out, config) for job in jobs}
    failures = write_table(ROOT / args.table, config, chosen, points, results, record)
    print(f"wrote {args.table}: {len(jobs)} runs, {len(failures)} failure lines")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        sys.exit(f"crossings: {error}")
