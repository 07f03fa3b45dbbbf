#!/usr/bin/env python3
"""Writes doc/datasheet.md and the README's results table from finished sign-off runs."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import transistors  # noqa: E402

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



class SheetError(ValueError):
    pass


# worst corner

def margin(row, value):
    """Distance from the limit, positive when the row is met, in the row's own unit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise SheetError(f"row {row['name']} has no limit")
    return min(sides)


def worst_margin(row, where):
    """(margin, corner) at the corner nearest the limit, or None when no corner has a value."""
    found = [(margin(row, value), CORNERS.index(corner), corner) for corner, value in where.items()
             if value is not None]
    return min(found)[::2] if found else None


def margin_text(row, where):
    worst = worst_margin(row, where)
    if worst is None:
        return "not measured"
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{worst[0]:+.3g}{unit} ({worst[1]})" + ("" if worst[0] >= 0 else ", not met")


def sheet_results(table, labels, spec):
    lines = ["| Row | What it holds | Limit | tt | ss | ff | Margin, worst corner | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in spec:
        found = table.get(row["name"], {})
        applies = row.get("corners", CORNERS)
        where = {corner: found.get(corner) if corner in applies else None for corner in CORNERS}
        cells = [cell(where[corner]) for corner in CORNERS]
        if not any(value is not None for value in where.values()):
            cells = ["not measured", "", ""]
        run = ", ".join(dict.fromkeys(labels.get(row["name"], {}).values()))
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {' | '.join(cells)} | "
                     f"{margin_text(row, where)} | {source(row)} | {run} |")
    return "\n".join(lines)


# operating conditions

def conditions(limits):
    lines = ["| Corner | Process | vdd (V) | Temperature (C) | vref (V) | rscale | cscale | cwire (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in limits.get("corner", []):
        try:
            params = corner["params"]
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                         f"{params['vref']:g} | {params['rscale']:g} | {params['cscale']:g} | "
                         f"{params['cwire'] * 1e15:g} |")
        except (KeyError, TypeError) as error:
            raise SheetError(f"corner {corner.get('name')} lacks {error}") from None
    if len(lines) < 3:
        raise SheetError("the limits file holds no corner")
    return "\n".join(lines)


# ports and registers

def readme_section(readme, title):
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## )", readme, re.M | re.S)
    if not match:
        raise SheetError(f"README.md has no {title} section")
    return match[1].strip()


def table_rows(text, first):
    """Cells of the markdown table whose header starts with the given column."""
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith(f"| {first} |"):
            inside = True
            continue
        if inside and line.startswith("|---"):
            continue
        if inside and line.startswith("|"):
            rows.append([part.strip() for part in line.strip().strip("|").split("|")])
        elif inside:
            break
    if not rows:
        raise SheetError(f"no table with a {first} column")
    return rows


def check_ports(section, model_text, regs_text):
    """The README's ports must be the model's (supplies and vref aside) and its registers the RTL's."""
    model_ports = set(re.findall(r"^\s*(?:input|output)\s+logic(?:\s*\[[^]]*\])?\s+(\w+)", model_text, re.M))
    listed = set()
    for entry in table_rows(section, "Port"):
        if entry[1] != "supply" and entry[0] != "vref":
            listed.update(name.strip() for name in entry[0].split(","))
    if listed != model_ports:
        raise SheetError(f"README ports {sorted(listed ^ model_ports)} differ from model/amadco_model.sv")
    rtl = {int(address, 16): name for name, address in
           re.findall(r"localparam\s+logic\s*\[4:0\]\s+(\w+)\s*=\s*5'h([0-9a-fA-F]+)", regs_text)}
    readme = {int(entry[0], 16): entry[1] for entry in table_rows(section, "Address")}
    if rtl != readme:
        raise SheetError(f"README registers differ from rtl/amadco_regs.sv: {sorted(set(rtl.items()) ^ set(readme.items()))}")


# power

POWER = [
    ("Whole analog part from the tile rail, in lock", "loop", "analog_power_mw", "mW"),
    ("DCO ring from vdco at the 3.0 GHz codes", "jitter", "ring_power_mw", "mW"),
    ("DCO ring, current into vdco at the 3.0 GHz codes", "jitter", "ring_current_ma", "mA"),
    ("DCO with the loads the ripple bench gives it, current into vdco at the 3.0 GHz codes", "ripple",
     "dco_current_ma", "mA"),
]


def power_table(figures, sources):
    lines = ["| Block | Unit | tt | ss | ff | Bench | Run |", "|---|---|---|---|---|---|---|"]
    for label, bench, name, unit in POWER:
        corners = figures.get(bench, {})
        values = [cell(corners.get(corner, {}).get(name)) for corner in CORNERS]
        if not any(values):
            raise SheetError(f"no {bench} bench printed {name}")
        run = ", ".join(dict.fromkeys(sources[bench][corner] for corner in CORNERS if corner in sources.get(bench, {})))
        lines.append(f"| {label} | {unit} | {' | '.join(values)} | {bench} | {run} |")
    return "\n".join(lines)


# transistors and passives

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def value_of(text, parameters):
    """A capacitor's value: a number with a SPICE suffix, a parameter, or a product of them in braces."""
    total = 1.0
    for factor in text.strip("{}").split("*"):
        factor = factor.strip().lower()
        match = NUMBER.match(factor)
        if match:
            total *= float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
        elif factor in parameters:
            total *= parameters[factor]
        else:
            raise SheetError(f"cannot read capacitor value {text!r}")
    return total


def capacitors(text, parameters):
    """{subcircuit: (designed capacitance, wire capacitance, wire count)} of every subcircuit in a netlist."""
    found, name = {}, None
    for line in transistors.joined(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = [0.0, 0.0, 0]
        elif head == ".ends":
            name = None
        elif name and head.startswith("c"):
            if len(words) < 4:
                raise SheetError(f"capacitor line {line!r} has no value")
            value = value_of(words[3], parameters)
            if "cwire" in words[3].lower():
                found[name][1] += value
                found[name][2] += 1
            else:
                found[name][0] += value
    return {key: tuple(value) for key, value in found.items()}


def expanded(name, table, own):
    devices, children = table[name]
    total = list(own.get(name, (0.0, 0.0, 0)))
    for child in children:
        below = expanded(child.lower(), table, own)
        total = [a + b for a, b in zip(total, below)]
    return total


def nets(count):
    return f"{count} net" + ("" if count == 1 else "s")


def block_table(run, spice_folder, cwire):
    """Transistors of each block, leaves from the run's netlists and parents from spice/, and its capacitance."""
    leaves = sorted((Path(run) / "netlists").glob("*.schematic.spice"))
    if not leaves:
        raise SheetError(f"{run}/netlists holds no schematic netlists")
    leaf_text = "\n".join(path.read_text() for path in leaves)
    leaf_table = transistors.parse(leaf_text)
    repository = transistors.read_subcircuits(Path(spice_folder))
    if not repository:
        raise SheetError(f"{spice_folder} holds no subcircuits")
    table = {**repository, **leaf_table}
    parameters = {"cscale": 1.0, "cwire": cwire, "rscale": 1.0}
    own = capacitors("\n".join(path.read_text() for path in sorted(Path(spice_folder).glob("*.sp"))), parameters)

    lines = ["| Block | Transistors, children included | Own capacitors at cscale 1 | Own wire loads | "
             "Capacitors and wire loads, children included |",
             "|---|---|---|---|---|"]
    for name in sorted(table, key=lambda key: (bool(table[key][1]), key)):
        count = transistors.count(name, table)
        designed, wires, wire_count = own.get(name, (0.0, 0.0, 0))
        total = expanded(name, table, own)
        whole = f"{total[0] * 1e12:.4g} pF, {nets(total[2])}, {total[1] * 1e15:.4g} fF" if table[name][1] else ""
        lines.append(f"| {name}{' (parent)' if table[name][1] else ''} | {count} | {designed * 1e12:.4g} pF | "
                     f"{nets(wire_count)}, {wires * 1e15:.4g} fF | {whole} |")
    return "\n".join(lines)


# open items

def pending_items(path):
    """(section, key, text) of every entry of signoff/pending; a key with no text is an error."""
    items, section = [], ""
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            section = line.lstrip("# ").strip()
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise SheetError(f"{path}:{number}: entry {parts[0]!r} has no text")
        items.append((section, parts[0], parts[1].strip()))
    if not items:
        raise SheetError(f"{path} holds no entries")
    return items


def pending_text(items):
    lines, section = [], None
    for heading, key, text in items:
        if heading != section:
            lines += ["", f"### {heading}" if heading else "### Entries", ""]
            section = heading
        lines.append(f"- `{key.split(':')[-1]}`: {text}")
    return "\n".join(lines).strip()


# the sheet

INTRO = """AMADCO is a per-tile clock generator for a many-core accelerator with per-tile voltage and frequency scaling.
It multiplies a 250 MHz reference by N = 8 to 14, giving 2.0 to 3.5 GHz in 250 MHz steps at out_clk, and raises
lock once the output runs at the target. It is an all-digital bang-bang PLL on the ASAP7 predictive FinFET kit:
a ring DCO with 32 coarse bands and a fine line of NAND stages whose unit legs switch between two- and
three-input stacks, a 0.60 V LDO that supplies the ring from the 0.70 V tile rail, a TSPC prescaler, capture and
feedback divider, a sense-amplifier phase detector, and synthesised logic that searches the band, calibrates the
fine gain, acquires frequency by counting and then tracks phase. The output runs only while lock is high, and
halt stops the ring low with its codes kept so that it can wake quickly.

This is a pre-layout design. Nothing analog is drawn, every analog figure comes from the schematic or the
model, and the logic alone has been placed and routed by the stock flow."""

CONDITIONS = """The tile rail (vdd) is 0.70 V, 5 % either way, and carries ripple from neighbouring logic, which the
benches model as a 35 mV peak-to-peak sine at 10 MHz. The LDO holds vdco at vref, 0.60 V from the chip
reference. The reference (ref_clk) is 250 MHz, driven through 50 ohm with real edges, and out_clk drives a 20 fF
clock-spine input. Temperature runs from -40 to 125 C, except that with slow devices at -40 C and a rail of
0.665 V the present regulator does not regulate and the DCO does not run, so the range, band overlap and fine step
rows fail there. The calibration is taken once after reset, so relock_time holds with the calibration taken at the present
temperature. After a large temperature change since calibration an N change can take longer than 1 µs to relock,
and lock falls, with out_clk stopped, when the temperature moves the ring beyond its fine range. Each sign-off
corner sets the process, rail and temperature together, with the ideal passives scaled by rscale and cscale and
every local net loaded by cwire:"""

PLOTS = [("tuning_curves.png", "DCO frequency against band at both fine ends, and band 0 against the fine code"),
         ("lock_transient.png", "The model's lock from reset at N = 12, and the loop bench's settling run"),
         ("phase_noise_tt.png", "Phase noise by source at 3.0 GHz, tt"),
         ("routed_logic.png", "The logic as routed by the stock flow")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and README results table from sign-off runs. "
                                                 "A later run's corners replace an earlier one's.")
    parser.add_argument("runs_text", help="the paragraph that describes the runs, by label")
    parser.add_argument("pairs", nargs="+", help="LABEL FOLDER pairs of a run label and a sign-off output folder")
    parser.add_argument("--no-readme", action="store_true", help="leave README.md as it is")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("runs come as LABEL FOLDER pairs")
    pairs = [(args.pairs[index], Path(args.pairs[index + 1])) for index in range(0, len(args.pairs), 2)]
    try:
        write(args.runs_text, pairs, not args.no_readme)
    except (SheetError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"make_datasheet: {error}")


def write(runs_text, pairs, readme_too=True):
    spec = rows()
    applies = {row["name"]: row.get("corners", CORNERS) for row in spec}
    table, labels, figures, sources = {}, {}, {}, {}
    for label, run in pairs:
        for name, where in values(run).items():
            # a run of chosen corners reports a row at corners where the row does not apply
            where = {corner: value for corner, value in where.items() if corner in applies.get(name, CORNERS)}
            table.setdefault(name, {}).update(where)
            labels.setdefault(name, {}).update(dict.fromkeys(where, label))
        for bench, corners in bench_figures(run).items():
            figures.setdefault(bench, {}).update(corners)
            sources.setdefault(bench, {}).update(dict.fromkeys(corners, label))
    # A row whose bench failed at one corner gets no value from the sign-off at all; its cells then show
    # what the bench printed at the corners where it finished, a later run's corners kept, and a corner
    # where no run finished stays blank.
    for row in spec:
        bench, figure = row["figure"].split(".", 1)
        for corner in row.get("corners", CORNERS):
            if corner in table.get(row["name"], {}):
                continue
            value = figures.get(bench, {}).get(corner, {}).get(figure)
            if value is not None:
                table.setdefault(row["name"], {})[corner] = value
                labels.setdefault(row["name"], {})[corner] = sources[bench][corner]
    results = results_table(table, labels, spec) + "\n\n" + runs_text

    readme = (ROOT / "README.md").read_text()
    if readme_too:
        begin, end = "<!-- results begin -->", "<!-- results end -->"
        if begin not in readme or end not in readme:
            raise SheetError("README.md has no results markers")
        head, rest = readme.split(begin, 1)
        (ROOT / "README.md").write_text(head + begin + "\n" + results + "\n" + end + rest.split(end, 1)[1])

    limits = tomllib.loads((ROOT / "signoff" / "amadco.limits.toml").read_text())
    ports = readme_section(readme, "Ports")
    check_ports(ports, (ROOT / "model" / "amadco_model.sv").read_text(), (ROOT / "rtl" / "amadco_regs.sv").read_text())
    cwire = {corner["name"]: corner["params"]["cwire"] for corner in limits["corner"]}["tt"]
    netlisted = [(label, run) for label, run in pairs if (Path(run) / "netlists").is_dir()]
    if not netlisted:
        raise SheetError("no run folder holds the netlists it simulated")
    netlist_label, newest = netlisted[-1]
    for plot, _ in PLOTS:
        if not (ROOT / "doc" / plot).is_file():
            raise SheetError(f"doc/{plot} is missing; run make plots first")

    labels_text = " and ".join(label for label, _ in pairs)
    noun, verb = ("runs", "are") if len(pairs) > 1 else ("run", "is")
    sheet = [
        "# AMADCO datasheet", "",
        f"Generated by `doc/make_datasheet.py` from {noun} {labels_text}, which {verb} described under Results. "
        "Edit the generator, not this file.", "",
        INTRO, "",
        "## Operating conditions", "",
        CONDITIONS, "",
        conditions(limits), "",
        "## Ports and registers", "",
        "These are the README's tables, checked against the model's ports and the register addresses in the RTL.", "",
        ports, "",
        "## Results", "",
        "Every row of the sign-off at every corner. Schematic means pre-layout transistors, and nothing is "
        "extracted. The margin is the distance to the limit at the corner nearest it, in the row's unit, and is "
        "negative where the row is not met. A blank cell is a corner where the row does not apply.", "",
        sheet_results(table, labels, spec), "",
        runs_text, "",
        "## Power at 3.0 GHz", "",
        "The benches break out the ring alone and the whole analog part. The LDO's own current, the prescaler, "
        "capture, divider, detector, reference buffer, output gate, level shifters and output buffer are not "
        "broken out, and neither is the logic, which is on the tile rail and outside these figures. Every figure "
        "is from the schematic.", "",
        power_table(figures, sources), "",
        "## Transistors and passives by block", "",
        f"Transistors are BSIM-CMG devices counted as `benches/transistors.py` counts them, the leaf blocks from "
        f"the netlists that run {netlist_label} simulated and the parents (dco, divider, amadco_analog) from "
        f"`spice/` with their children expanded. Capacitance is the sum of the C elements of each subcircuit in "
        f"`spice/`, capacitors at cscale 1 and wire loads at the typical corner's cwire "
        f"({cwire * 1e15:g} fF a net). The kit has no capacitor, so every one of them is ideal.", "",
        block_table(newest, ROOT / "spice", cwire), "",
        "## Plots", "",
        "Each plot names its bench, corners and run in its caption, and says whether it is schematic, model or "
        "estimate. `make plots` draws them again from a sign-off folder.", "",
    ]
    for plot, caption in PLOTS:
        sheet += [f"![{caption}]({plot})", "", f"*{caption}.*", ""]
    sheet += ["## Not met and not built", "",
              "Every entry of `signoff/pending`: rows of the specification not yet met, parts not yet built, and "
              "risks found while building.", "",
              pending_text(pending_items(ROOT / "signoff" / "pending")), "",
              "## Every figure the benches print", ""]
    for bench, corners in sorted(figures.items()):
        names = sorted({name for found in corners.values() for name in found})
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
