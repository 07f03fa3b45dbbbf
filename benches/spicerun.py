"""Shared plumbing for the command benches: corner header, ngspice runs and waveform reading."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner name and parameters that signoff set, or the typical corner for a run by hand."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", 0.70)),
        "temp": float(env.get("SIGNOFF_TEMP", 25)),
        "cwire": float(env.get("SIGNOFF_CWIRE", 0.15e-15)),
        "rscale": float(env.get("SIGNOFF_RSCALE", 1.0)),
        "cscale": float(env.get("SIGNOFF_CSCALE", 1.0)),
        "vref": float(env.get("SIGNOFF_VREF", 0.60)),
    }


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(parents=()):
    """Models and corner parameters, the leaf cells signoff netlisted, then our parent levels."""
    try:
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
    lines = [head, cells]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in parents]
    return "\n".join(lines) + "\n"


def run(deck, name, folder=None):
    """Run one deck in batch mode; any error line or a non-zero exit raises.

    There is no wall-clock limit: a run's wall time follows the machine's load, and the bench's own limit in
    the sign-off configuration ends a run that hangs."""
    folder = Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    # ngspice starts two OpenMP threads unless told otherwise, which took 1.8 times the CPU of one thread for
    # the same run on a loaded machine.
    if not re.search(r"^\.control\s*$", deck, re.M | re.I):
        raise SimulationError(f"{name}: the deck has no .control section to set one thread in")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.M):
        deck = re.sub(r"^(\.control\s*)$", r"\1\nset num_threads=1", deck, count=1, flags=re.M | re.I)
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")

    # The child is reaped here rather than by subprocess, to read its own CPU time for the run ledger.
    began = time.time()
    with open(folder / f"{name}.log", "w+", errors="replace") as sink:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=sink, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        sink.seek(0)
        log = sink.read()
    with open(folder / "runs.csv", "a") as ledger:
        ledger.write(f"{name},{began:.1f},{time.time():.1f},{usage.ru_utime + usage.ru_stime:.1f}\n")
    found = _ERROR.findall(log)
    if process.returncode != 0 or found:
        bad = [line for line in log.splitlines() if _ERROR.search(line)][:3]
        raise SimulationError(f"{name}: ngspice failed (exit {process.returncode}): {bad}; see {folder / name}.log")
    return log


def run_all(jobs):
    """ngspice runs side by side; any failure raises."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, deck, name) for deck, name in jobs]
        return [future.result() for future in futures]


def read_raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    head = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.M)[:count]
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    if data.size < count * points or points < 2:
        raise SimulationError(f"{path}: {data.size} values for {count} x {points}")
    table = data[:count * points].reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        name = name.lower()
        vectors[name[2:-1] if name.startswith("v(") else name] = table[:, k]
    return vectors


def read_wrdata(path, columns):
    """Columns written by wrdata: pairs of (x, y); returns x and each y."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {columns} signals, found shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level in one direction."""
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, when):
    """v at the given times, interpolated."""
    return np.interp(when, t, v)


def report(**figures):
    """Print figures as signoff reads them: one 'name = number' a line."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()
