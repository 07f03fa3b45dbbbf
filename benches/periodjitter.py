#!/usr/bin/env python3
"""Rising-edge times, periods and peak-to-peak period jitter of a sampled clock."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MINIMUM_EDGES = 3


class JitterError(ValueError):
    pass


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise JitterError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds NaN or infinite values")
    return array


def _increasing(times, name):
    if np.any(np.diff(times) <= 0):
        first = int(np.argmax(np.diff(times) <= 0))
        raise JitterError(f"{name} is not strictly increasing at index {first + 1}")


def edges(t, v, level):
    """Interpolated times where v rises through level, in the units of t."""
    t = _vector(t, "time")
    v = _vector(v, "voltage")
    if t.size != v.size:
        raise JitterError(f"time has {t.size} samples but voltage has {v.size}")
    level = float(level)
    if not math.isfinite(level):
        raise JitterError("threshold is not finite")
    if t.size < 2:
        raise JitterError("fewer than two samples")
    _increasing(t, "time")

    # A sample exactly on the threshold counts as below, so a rising edge is
    # found once even when the waveform touches the level on a sample.
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if found.size < MINIMUM_EDGES:
        raise JitterError(f"found {found.size} rising edges through {level:g}, need {MINIMUM_EDGES}")
    return found


def _window(edge_times, start, stop):
    edge_times = _vector(edge_times, "edge times")
    _increasing(edge_times, "edge times")
    keep = np.ones(edge_times.size, dtype=bool)
    if start is not None:
        keep &= edge_times >= start
    if stop is not None:
        keep &= edge_times <= stop
    chosen = edge_times[keep]
    if chosen.size < MINIMUM_EDGES:
        raise JitterError(f"{chosen.size} edges in the window, need {MINIMUM_EDGES}")
    return chosen


def periods(edge_times, start=None, stop=None):
    """Differences of successive edges, using the edges inside [start, stop]."""
    return np.diff(_window(edge_times, start, stop))


def period_jitter_pp(edge_times, start=None, stop=None):
    """Longest minus shortest period over the edges inside [start, stop]."""
    spans = periods(edge_times, start, stop)
    return float(spans.max() - spans.min())


def read_waveform(path):
    """Two whitespace-separated numbers a line; blank lines and '#' comments are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise JitterError(f"cannot read {path}: {failure.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 2:
            raise JitterError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            pair = [float(field) for field in fields]
        except ValueError:
            raise JitterError(f"{path}:{number}: not a number: {stripped!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise JitterError(f"{path}:{number}: not a finite number: {stripped!r}")
        rows.append(pair)
    if not rows:
        raise JitterError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="two columns: time in seconds and voltage")
    parser.add_argument("--level", type=float, required=True, help="threshold in volts")
    parser.add_argument("--start", type=float, help="ignore edges before this time (s)")
    parser.add_argument("--stop", type=float, help="ignore edges after this time (s)")
    options = parser.parse_args(argv)
    try:
        t, v = read_waveform(options.file)
        found = edges(t, v, options.level)
        spans = periods(found, options.start, options.stop)
    except JitterError as failure:
        print(f"periodjitter: {failure}", file=sys.stderr)
        return 1
    print(f"edges = {spans.size + 1}")
    print(f"mean_period_ps = {spans.mean() * 1e12:.6g}")
    print(f"period_jitter_pp_ps = {(spans.max() - spans.min()) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
