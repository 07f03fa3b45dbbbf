#!/usr/bin/env python3
"""Lock transient: the model's lock from reset beside the loop bench's settling run."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from pngplot import Axes, PlotError, canvas, line, text, write_png

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TESTBENCH = "lock_trace_tb"
T_REF_PS = 4000.0
TRACE_PS = 2.6e6
SEED = 1

# sequencer states (rtl/amadco_sequencer.sv) grouped into the phases the plot names
PHASES = [("SEARCH", (3, 4, 18), (90, 140, 210)), ("CALIBRATE", (5, 6, 7, 16, 17), (230, 150, 30)),
          ("ACQUIRE", (8,), (200, 60, 40)), ("TRACK", (9,), (120, 60, 170)), ("LOCKED", (10,), (40, 140, 60))]
OTHER = (170, 170, 170)

# figures the model bench printed, which the refitted parameters must reproduce
CHECKED = {"fit_t0_ps": "dco_t0_ps", "fit_tc_ps": "dco_tc_ps", "fit_leg_ps": "dco_g1_ps", "fit_kv_per_v": "dco_kv",
           "fit_vdco_v": "ldo_vout"}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)$", re.I)


def bench_module(name):
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(folder):
    """Figures a command bench printed, from its command.log."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    return {match[1]: float(match[2]) for match in map(FIGURE.match, map(str.strip, lines)) if match}


def header_parameters(folder):
    path = Path(folder) / "header.spice"
    try:
        found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M))
        return {"vdd": float(found["vdd"])}
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"cannot read vdd from {path}: {error}") from None


@contextmanager
def stored_runs(module, corner, vdd):
    """The bench's fits read their stored simulator output in place: no deck is built or run."""
    saved = module.run, module.header, os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
    module.run = lambda *args, **kwargs: None
    module.header = lambda *args, **kwargs: ""
    os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"] = corner, str(vdd)
    try:
        yield
    finally:
        module.run, module.header = saved[0], saved[1]
        for key, value in (("SIGNOFF_CORNER", saved[2]), ("SIGNOFF_VDD", saved[3])):
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def model_parameters(signoff, corner="tt"):
    """The plusargs the model bench gave its model at this corner, refitted from its stored fit runs.

    The bench prints only some of its fitted figures, so the fits are read again from the files it kept, and
    each printed figure must come out the same."""
    folder = Path(signoff) / "spec" / "model" / corner
    for needed in ("ldo/ldo.txt", "dco", "command.log", "header.spice"):
        if not (folder / needed).exists():
            raise PlotError(f"{folder / needed} is missing")
    model = bench_module("model")
    vdd = header_parameters(folder)["vdd"]
    try:
        with stored_runs(model, corner, vdd):
            ldo = model.fit_ldo(folder / "ldo")
            dco, _ = model.fit_dco(folder / "dco", ldo["ldo_vout"])
    except (RuntimeError, ValueError, OSError) as error:
        raise PlotError(f"model fits at {corner} cannot be read again: {error}") from None

    fitted = {**dco, **ldo}
    again = {shown: fitted[key] for shown, key in CHECKED.items()}
    again["fit_psrr_db"] = -20 * np.log10(ldo["ldo_psrr_gain"])
    figures = printed(folder)
    for shown, value in again.items():
        if shown not in figures:
            raise PlotError(f"{folder}/command.log lacks {shown}")
        if abs(value - figures[shown]) > 1e-4 * abs(figures[shown]):
            raise PlotError(f"refitted {shown} is {value:.6g}, but the bench printed {figures[shown]:.6g}")
    return {**fitted, **model.DELAYS, **model.DETECTOR, "vdd": vdd, "rail_pp": 0.0, "rail_hz": model.RIPPLE_HZ,
            "rail_phase_deg": 0.0, "rail_step_ps": 100.0, "seed": SEED}


def run_model(parameters, work, n=12, span_ps=TRACE_PS):
    """Build the trace bench with Verilator and run it once; returns the trace as named arrays."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", TESTBENCH, "-Mdir", str(work / f"obj_{TESTBENCH}"), "--build-jobs", "1",
               "-f", str(ROOT / "rtl" / "files.f"), "-f", str(ROOT / "model" / "files.f"),
               str(ROOT / "doc" / f"{TESTBENCH}.sv")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / "build.log").write_text(done.stdout + done.stderr)
    binary = work / f"obj_{TESTBENCH}" / f"V{TESTBENCH}"
    if done.returncode != 0 or not binary.exists():
        raise PlotError(f"Verilator build of {TESTBENCH} failed; see {work / 'build.log'}")

    arguments = {**parameters, "n": n, "trace_ps": span_ps}
    plusargs = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in arguments.items()]
    done = subprocess.run([str(binary), *plusargs], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "trace.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "done" not in done.stdout.splitlines():
        raise PlotError(f"the model run did not finish (exit {done.returncode}); see {work / 'trace.log'}")
    return parse_trace(done.stdout)


def parse_trace(log):
    """Trace lines into arrays; a garbled line, too few lines or failed checks are errors."""
    rows = []
    for line_text in log.splitlines():
        if line_text.startswith("figure check_failures"):
            failures = int(line_text.split()[-1])
            if failures:
                raise PlotError(f"the model's invariant checks failed {failures} times")
        if not line_text.startswith("trace "):
            continue
        fields = line_text.split()[1:]
        if len(fields) != 8:
            raise PlotError(f"garbled trace line: {line_text!r}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise PlotError(f"garbled trace line: {line_text!r}") from None
    if len(rows) < 10:
        raise PlotError(f"the model printed {len(rows)} trace lines")
    table = np.array(rows)
    names = ["time_ps", "state", "band", "legs", "period_ps", "error_ps", "lock", "running"]
    return {name: table[:, k] for k, name in enumerate(names)}


def settling(loop_folder):
    """fb lateness at each decision of the loop bench's settling run, its lock time and printed figures."""
    folder = Path(loop_folder)
    raw = folder / "settle.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing; the loop bench keeps it beside its settle.log")
    runs = bench_module("loop_runs")
    spicerun = bench_module("spicerun")
    vdd = header_parameters(folder)["vdd"]
    try:
        data = spicerun.read_raw(raw)
        edges, errors, _ = runs.decisions(data, vdd)
        summary = runs.analyse_settling(data, vdd)
    except (RuntimeError, ValueError, KeyError) as error:
        raise PlotError(f"{raw}: {error}") from None
    figures = printed(folder)
    for shown, value in (("settle_initial_error_ps", summary["initial_error"] * 1e12),
                         ("settle_lock_ns", summary["lock_at"] * 1e9)):
        if shown not in figures or abs(figures[shown] - value) > 0.01 + 1e-3 * abs(value):
            raise PlotError(f"{raw} gives {shown} {value:.4g}, but the bench printed {figures.get(shown)}")
    legs = np.interp(edges, data["time"], data["legs"])
    return {"time_ns": (edges - edges[0]) * 1e9, "late_ps": errors * 1e12, "legs": legs,
            "lock_ns": summary["lock_at"] * 1e9, "final_ps": summary["final_error"] * 1e12}


def phase_spans(trace):
    """(start, end, colour) of each run of one phase, in the trace's time."""
    colours = {state: colour for _, states, colour in PHASES for state in states}
    times, states = trace["time_ps"], trace["state"].astype(int)
    spans, start = [], 0
    for k in range(1, len(states) + 1):
        if k == len(states) or colours.get(states[k], OTHER) != colours.get(states[start], OTHER):
            end = times[k] if k < len(states) else times[-1] + T_REF_PS
            spans.append((times[start], end, colours.get(states[start], OTHER)))
            start = k
    return spans


def plot(trace, settle, path, model_run, loop_run, n=12):
    image = canvas(640, 560)
    target_ghz = n * 0.25
    micro = trace["time_ps"] * 1e-6

    # the model: frequency through every phase
    span_us = float(micro[-1])
    running = trace["running"] > 0
    if running.sum() < 2:
        raise PlotError("the ring never ran in the model's trace")
    ghz = 1e3 / trace["period_ps"][running]
    low, high = min(np.floor(ghz.min() * 2) / 2, target_ghz - 0.5), max(np.ceil(ghz.max() * 2) / 2, target_ghz + 0.5)
    frequency = Axes(image, (60, 38, 620, 190), (0, span_us), (low, high + 0.25))
    frequency.grid(np.arange(0, span_us + 0.01, 0.5), np.arange(low, high + 0.01, 0.5), x_format="{:.1f}",
                   y_format="{:.1f}")
    frequency.labels("US FROM RESET RELEASE", "MODEL: DCO GHZ, PROPORTIONAL LEG LEFT OUT")
    frequency.plot(micro[running], ghz, (20, 20, 20), width=1)
    y = float(frequency.y(target_ghz))
    for x in range(frequency.left, frequency.right - 4, 8):
        line(image, x, y, x + 4, y, (110, 110, 110), 1)
    for start, end, colour in phase_spans(trace):
        left, right = float(frequency.x(start * 1e-6)), float(frequency.x(end * 1e-6))
        image[frequency.top + 1:frequency.top + 7, int(left) + 1:max(int(right), int(left) + 2)] = colour
    legend_x = 300
    for name, _, colour in PHASES:
        image[8:14, legend_x:legend_x + 10] = colour
        text(image, legend_x + 14, 7, name)
        legend_x += 14 + 6 * len(name) + 10

    # the model: fb lateness once the divider has restarted
    closed = np.isin(trace["state"].astype(int), (9, 10))
    if closed.sum() < 2:
        raise PlotError("the model never reached tracking")
    late = -trace["error_ps"]
    late = np.where(late < -T_REF_PS / 2, late + T_REF_PS, late)
    begin = float(micro[closed][0])
    model_axes = Axes(image, (60, 250, 320, 430), (begin, span_us), (-60, 60))
    model_axes.grid(np.arange(np.ceil(begin * 10) / 10, span_us + 0.01, 0.2), range(-60, 61, 20), x_format="{:.1f}")
    model_axes.labels("US FROM RESET RELEASE", "MODEL: FB LATE, PS")
    model_axes.plot(micro[closed], late[closed], (120, 60, 170), width=1)
    lock_at = micro[trace["lock"] > 0]
    if lock_at.size:
        x = float(model_axes.x(lock_at[0]))
        line(image, x, model_axes.top, x, model_axes.bottom, (40, 140, 60), 1)
        text(image, x + 3, model_axes.top + 4, f"LOCK {lock_at[0]:.2f} US", (40, 140, 60))

    # the settling run
    top_ns = float(np.ceil(settle["time_ns"][-1] / 100) * 100)
    settle_axes = Axes(image, (360, 250, 620, 430), (0, top_ns), (-60, 60))
    settle_axes.grid(np.arange(0, top_ns + 1, 100), range(-60, 61, 20), x_format="{:.0f}")
    settle_axes.labels("NS FROM FIRST DECISION", "SETTLING RUN: FB LATE, PS")
    settle_axes.plot(settle["time_ns"], settle["late_ps"], (200, 60, 40), width=1, markers=False)
    x = float(settle_axes.x(settle["lock_ns"]))
    line(image, x, settle_axes.top, x, settle_axes.bottom, (40, 140, 60), 1)
    text(image, x - 64, settle_axes.top + 4, f"LOCK {settle['lock_ns']:.0f} NS", (40, 140, 60))

    text(image, 10, 478, f"TOP AND LEFT: MODEL AT TT, LOCK FROM RESET AT N = {n}, PARAMETERS THAT THE MODEL")
    text(image, 10, 490, f"BENCH FITTED ON THE SCHEMATIC, {model_run}")
    text(image, 10, 506, "RIGHT: LOOP BENCH SETTLING RUN AT TT FROM PRESET CODES IN TRACKING: TRANSISTOR LDO,")
    text(image, 10, 518, "REFBUF, DETECTOR, OUTPUT PATH, RTL IN D_COSIM, FITTED DCO AND DIVIDER,")
    text(image, 10, 530, loop_run)
    write_png(path, image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="sign-off output folder whose model bench gives the fitted parameters")
    parser.add_argument("loop", help="sign-off output folder whose loop bench at tt kept settle.raw")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the sign-off run, as the caption names it")
    parser.add_argument("--loop-run", required=True, help="the loop bench's run, as the caption names it")
    parser.add_argument("--work", default=str(ROOT / "build" / "plots" / "lock"), help="scratch folder for the model")
    args = parser.parse_args(argv)
    try:
        parameters = model_parameters(args.signoff, "tt")
        settle = settling(Path(args.loop) / "spec" / "loop" / "tt")
        trace = run_model(parameters, args.work)
        plot(trace, settle, args.out, args.run, args.loop_run)
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"lock_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
