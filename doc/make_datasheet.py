#!/usr/bin/env python3
"""Writes doc/datasheet.md and the README's results table from a finished sign-off run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)$", re.I)


def rows():
    limits = tomllib.loads((ROOT / "signoff" / "amadco.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "amadco.toml").read_text())
    return limits["spec"] + own.get("spec", [])


def values(run):
    table = {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    return table


def bench_figures(run):
    """{bench: {corner: {figure: value}}} from each command bench's log."""
    found = {}
    for log in sorted((run / "spec").glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        figures = found.setdefault(bench, {}).setdefault(corner, {})
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return " and ".join(parts) + (", stretch" if row.get("stretch") else "")


def cell(value):
    return "" if value is None else f"{value:.4g}"


SOURCES = {"model": "model on schematic fits", "jitter": "estimate and model", "logic": "RTL around the model",
           "reset": "RTL (Icarus)", "flow": "RTL through the stock flow"}


def source(row):
    bench = row["figure"].split(".")[0]
    if row["name"].startswith("model_") and bench == "loop":
        return "model against schematic"
    return SOURCES.get(bench, "schematic")


def results_table(table, labels, spec):
    lines = ["Schematic means pre-layout transistors, and nothing here is extracted. Each row names the run that made",
             "its figures; the runs are listed below the table.", "",
             "| Row | Limit | tt | ss | ff | Bench | Source | Run |", "|---|---|---|---|---|---|---|---|"]
    for row in spec:
        found = table.get(row["name"], {})
        where = [found.get(corner) for corner in CORNERS]
        if not any(value is not None for value in where) and row["name"] not in table:
            where = ["not measured", "", ""]
        else:
            where = [cell(value) for value in where]
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(where)} | "
                     f"{row['figure'].split('.')[0]} | {source(row)} | {', '.join(dict.fromkeys(labels.get(row['name'], {}).values()))} |")
    return "\n".join(lines)


def main():
    """Arguments: pairs of a run label and a sign-off output folder; a later run's corners replace an earlier one's."""
    if len(sys.argv) < 4 or len(sys.argv) % 2 != 0:
        sys.exit("usage: make_datasheet.py 'RUNS TEXT' LABEL FOLDER [LABEL FOLDER ...]")
    runs_text = sys.argv[1]
    pairs = [(sys.argv[index], Path(sys.argv[index + 1])) for index in range(2, len(sys.argv), 2)]
    spec = rows()
    table, labels, figures, sources = {}, {}, {}, {}
    for label, run in pairs:
        for name, where in values(run).items():
            table.setdefault(name, {}).update(where)
            labels.setdefault(name, {}).update(dict.fromkeys(where, label))
        for bench, corners in bench_figures(run).items():
            figures.setdefault(bench, {}).update(corners)
            sources.setdefault(bench, {}).update(dict.fromkeys(corners, label))
    # A row whose bench failed at one corner gets no value from the sign-off at all; its cells then show
    # what the bench printed at the corners where it finished, and the failed corner stays blank.
    for row in spec:
        if row["name"] in table:
            continue
        bench, figure = row["figure"].split(".", 1)
        for corner in row.get("corners", CORNERS):
            value = figures.get(bench, {}).get(corner, {}).get(figure)
            if value is not None:
                table.setdefault(row["name"], {})[corner] = value
                labels.setdefault(row["name"], {})[corner] = sources[bench][corner]
    results = results_table(table, labels, spec) + "\n\n" + runs_text

    readme = (ROOT / "README.md").read_text()
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if begin not in readme or end not in readme:
        sys.exit("README.md has no results markers")
    head, rest = readme.split(begin, 1)
    readme = head + begin + "\n" + results + "\n" + end + rest.split(end, 1)[1]
    (ROOT / "README.md").write_text(readme)

    sheet = ["# AMADCO datasheet", "",
             "Generated by `doc/make_datasheet.py` from sign-off runs; edit the generator, not this file.",
             "Every figure is from the schematic (pre-layout transistors) or the model, as its bench says in the README.", "",
             "## Specification rows", "", results, "", "## Every figure the benches print", ""]
    for bench, corners in sorted(figures.items()):
        names = sorted({name for figures in corners.values() for name in figures})
        order = [corner for corner in CORNERS if corner in corners] + sorted(set(corners) - set(CORNERS))
        sheet += [f"### {bench}", "", "| Figure | " + " | ".join(order) + " |",
                  "|---|" + "---|" * len(order),
                  "| run | " + " | ".join(sources[bench][corner] for corner in order) + " |"]
        for name in names:
            sheet.append(f"| {name} | " + " | ".join(cell(corners[corner].get(name)) for corner in order) + " |")
        sheet.append("")
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(sheet))


if __name__ == "__main__":
    main()
