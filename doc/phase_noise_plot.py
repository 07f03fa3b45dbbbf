#!/usr/bin/env python3
"""Phase noise by source at one corner, from the jitter bench's phase_noise.json."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from pngplot import Axes, PlotError, canvas, text, write_png

WIDTH, HEIGHT = 640, 420
BOX = (70, 24, 620, 352)
F_LOW, F_HIGH = 1e5, 1.25e8
DB_LOW, DB_HIGH = -160, -40

SERIES = [
    ("open_loop", "dco_thermal_dbc_hz", "DCO THERMAL OPEN LOOP", (200, 60, 40)),
    ("open_loop", "dco_flicker_dbc_hz", "DCO FLICKER OPEN LOOP", (230, 150, 30)),
    ("open_loop", "ldo_dbc_hz", "LDO OPEN LOOP", (40, 140, 60)),
    ("open_loop", "reference_dbc_hz", "REFERENCE PATH", (120, 60, 170)),
    ("closed_loop", "limit_cycle", "MODEL LIMIT CYCLE", (140, 140, 140)),
    ("closed_loop", "all", "MODEL ALL SOURCES", (20, 20, 20)),
]


def spectra(record):
    """(label, colour, offsets, levels) of each source; a missing or short spectrum is an error."""
    found = []
    for part, key, label, colour in SERIES:
        try:
            block = record[part]
            if part == "open_loop":
                offsets, levels = block["offset_hz"], block[key]
            else:
                offsets, levels = block[key]["offset_hz"], block[key]["dbc_hz"]
            offsets, levels = np.asarray(offsets, dtype=float), np.asarray(levels, dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"phase noise record lacks {part}.{key} ({error})") from None
        if offsets.ndim != 1 or offsets.shape != levels.shape or offsets.size < 2 or np.any(offsets <= 0):
            raise PlotError(f"{part}.{key}: {offsets.size} offsets and {levels.size} levels, not a spectrum")
        found.append((label, colour, offsets, levels))
    return found


def plot(record, path, run):
    if "corner" not in record:
        raise PlotError("phase noise record names no corner")
    series = spectra(record)
    image = canvas(WIDTH, HEIGHT)
    axes = Axes(image, BOX, (F_LOW, F_HIGH), (DB_LOW, DB_HIGH), x_log=True)
    axes.grid([1e5, 1e6, 1e7, 1e8], range(DB_LOW, DB_HIGH + 1, 20),
              x_format={1e5: "100K", 1e6: "1M", 1e7: "10M", 1e8: "100M"}.get)
    axes.labels("OFFSET FROM 3.0 GHZ, HZ", "DBC/HZ")
    for label, colour, offsets, levels in series:
        axes.plot(offsets, levels, colour)
    axes.legend([(label, colour) for label, colour, _, _ in series], x=BOX[2] - 190)
    text(image, 10, HEIGHT - 28, f"PHASE NOISE BY SOURCE, JITTER BENCH AT {record['corner']}")
    text(image, 10, HEIGHT - 16, f"ESTIMATE FROM SCHEMATIC AND MODEL, {run}")
    write_png(path, image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="a sign-off output folder, or a phase_noise.json")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    source = Path(args.source)
    if source.is_dir():
        source = source / "spec" / "jitter" / args.corner / "phase_noise.json"
    if not source.is_file():
        print(f"phase_noise_plot: {source} is missing", file=sys.stderr)
        return 1
    try:
        record = json.loads(source.read_text())
        plot(record, args.out, args.run)
    except (OSError, ValueError) as error:
        print(f"phase_noise_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
