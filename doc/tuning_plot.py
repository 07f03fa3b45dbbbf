#!/usr/bin/env python3
"""DCO tuning curves at each corner from the dco bench's dco_fit.json: every band at both fine ends, and band 0
against the fine code."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from pngplot import Axes, PlotError, canvas, line, text, write_png

WIDTH, HEIGHT = 640, 340
BANDS = 32
CORNERS = {"tt": (20, 20, 20), "ss": (40, 80, 200), "ff": (200, 50, 40)}
TARGETS_GHZ = (2.0, 3.5)


def band_ends(fit):
    """Periods in ps at fine 0 and 120 of each band 0 to 31, as two arrays."""
    try:
        table = fit["band_periods_ps"]
        ends = np.array([[float(value) for value in table[str(band)]] for band in range(BANDS)])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"band_periods_ps lacks a band or holds a non-number ({error})") from None
    if ends.shape != (BANDS, 2) or not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise PlotError(f"band_periods_ps is not 32 positive pairs: shape {ends.shape}")
    return ends[:, 0], ends[:, 1]


def fine_curve(fit):
    """Band 0 period in ps at each leg count of the sweeps; a code measured twice keeps the first run's period.
    Sweeps of other bands, which measure single steps only, are left out."""
    periods = {}
    try:
        runs = fit["sweep"]
        for run in sorted(runs):
            for window in runs[run]:
                if window["label"] == "repeat":
                    continue
                band, legs = window["label"]
                if int(band) == 0:
                    periods.setdefault(int(legs), float(window["period"]))
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"sweep is garbled ({error})") from None
    if len(periods) < 2 or 0 not in periods:
        raise PlotError(f"the sweep holds {len(periods)} leg counts, without fine 0")
    legs = np.array(sorted(periods))
    return legs, np.array([periods[k] for k in legs])


def load(folder, corners):
    fits = {}
    for corner in corners:
        path = Path(folder) / "spec" / "dco" / corner / "dco_fit.json"
        try:
            fit = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise PlotError(f"cannot read {path}: {error}") from None
        if fit.get("corner") != corner:
            raise PlotError(f"{path} is for corner {fit.get('corner')}, not {corner}")
        fits[corner] = fit
    return fits


def plot(fits, path, run):
    ends = {corner: band_ends(fit) for corner, fit in fits.items()}
    fine = {corner: fine_curve(fit) for corner, fit in fits.items()}
    image = canvas(WIDTH, HEIGHT)

    # frequency against band
    low = min(1e3 / high.max() for _, high in ends.values())
    high = max(1e3 / low_end.min() for low_end, _ in ends.values())
    f_range = (np.floor(low * 2) / 2, np.ceil(high * 2) / 2)
    bands = Axes(image, (50, 26, 300, 262), (0, BANDS - 1), f_range)
    bands.grid(range(0, BANDS, 5), np.arange(f_range[0], f_range[1] + 0.01, 0.5), y_format="{:.1f}")
    bands.labels("BAND", "GHZ")
    for target in TARGETS_GHZ:
        y = float(bands.y(target))
        for x in range(bands.left, bands.right - 4, 8):
            line(image, x, y, x + 4, y, (110, 110, 110), 1)
    for corner, (fine_0, fine_120) in ends.items():
        colour = CORNERS[corner]
        light = tuple(int(c + (255 - c) * 0.55) for c in colour)
        bands.plot(np.arange(BANDS), 1e3 / fine_0, colour)
        bands.plot(np.arange(BANDS), 1e3 / fine_120, light)
    bands.legend([(f"{corner} FINE 0", CORNERS[corner]) for corner in ends], x=bands.right - 100)

    # band 0 against the fine code
    top = max(float((periods - periods[0]).max()) for _, periods in fine.values())
    span = (0, float(np.ceil(top / 5) * 5))
    codes = Axes(image, (370, 26, 625, 262), (0, 120), span)
    codes.grid(range(0, 121, 30), np.arange(0, span[1] + 0.1, 5), y_format="{:.0f}")
    codes.labels("FINE CODE (LEGS), BAND 0", "PERIOD - PERIOD AT FINE 0, PS")
    for corner, (legs, periods) in fine.items():
        codes.plot(legs, periods - periods[0], CORNERS[corner], markers=True)
    codes.legend([(f"{corner} T0 {fine[corner][1][0]:.1f} PS", CORNERS[corner]) for corner in fine],
                 x=codes.left + 10)

    text(image, 10, HEIGHT - 40, "PALE LINES: FINE 120. DASHED: 2.0 AND 3.5 GHZ")
    text(image, 10, HEIGHT - 28, "DCO TUNING, DCO BENCH ON THE LDO (" + ", ".join(fits) + ")")
    text(image, 10, HEIGHT - 16, f"SCHEMATIC, {run}")
    write_png(path, image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="a sign-off output folder")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    try:
        plot(load(args.signoff, args.corners.split(",")), args.out, args.run)
    except (OSError, ValueError) as error:
        print(f"tuning_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
