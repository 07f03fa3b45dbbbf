#!/usr/bin/env python3
"""The whole loop on transistors for hundreds of nanoseconds, outside CI: a settle from a phase error (full) or
lock on the rippled rail (ripple)."""

import argparse
import datetime
import hashlib
import json
import os
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_fits  # noqa: E402
import spicerun  # noqa: E402
from loop_decks import (DECISION_TAIL, LEAVES, LOCK_HOLD, N, OPTIONS, PARENTS, SETTLE_ERROR, T_REF,  # noqa: E402
                        TRANSISTOR_OPTIONS, build_logic, control, logic_block, transistor_deck)
from loop_runs import count_transistors, started, stopped_nodes, usage  # noqa: E402
from ripple import RIPPLE_HZ, RIPPLE_PP  # noqa: E402
from spicerun import ROOT, SimulationError, corner, crossings, header, read_raw, sample, workdir  # noqa: E402

FULL_LIMIT = 0.6e-6            # the full run gives up here, over twice the settling run's lock time
CHUNK = 2 * T_REF              # the run writes its waveforms for the progress file this often
RIPPLE_PERIODS = 2             # whole ripple periods after the first flip
RIPPLE_PULL_IN = 4             # reference cycles allowed before the first flip of the ripple runs
LOCK_ERROR = 15e-12            # mean error of the last decisions in lock, as the settling run judges it
LAST_DECISIONS = 8
POLL = 20.0                    # seconds between looks at the waveforms for the progress file
RENAMED = {"xana.fb": "fb", "xana.bb_now": "bb_now", "xana.dco": "dco_out", "xana.vdco": "vdco"}
SAVES = ["clk_ref", "xana.fb", "xana.bb_now", "xana.dco", "xana.vdco", "out_clk", "l_lock", "l_dco_en",
         "l_div_sync", "l_ldo_en", "l_prop_en", "legs", *[f"l_b{i}" for i in range(5)], "i(vdd)"]


class Stopped(Exception):
    pass


# measurements

def edge_record(data, vdd):
    """One row a reference edge after the ring started and at least DECISION_TAIL before the data ends: the
    feedback edge nearest it minus the edge (None without one within half a reference period), the decision,
    lock, codes and ring edges since the previous reference edge."""
    t = data["time"]
    if crossings(t, data["l_dco_en"], vdd / 2).size == 0:
        return []
    first = started(data, vdd)
    reference = crossings(t, data["clk_ref"], vdd / 2)
    reference = reference[(reference > first) & (reference + DECISION_TAIL < t[-1])]
    feedback = crossings(t, data["fb"], 0.3)
    ring = crossings(t, data["dco_out"], 0.3)
    rows, previous = [], None
    for edge in reference:
        error = None
        if feedback.size:
            near = feedback[np.argmin(np.abs(feedback - edge))]
            if abs(near - edge) < T_REF / 2:
                error = float(near - edge)
        after = edge + 100e-12
        band = sum(1 << i for i in range(5) if sample(t, data[f"l_b{i}"], after) > vdd / 2)
        rows.append({
            "time": float(edge), "error": error,
            "early": bool(sample(t, data["bb_now"], edge + 1.0e-9) > vdd / 2),
            "lock": bool(sample(t, data["l_lock"], after) > vdd / 2),
            "prop_en": bool(sample(t, data["l_prop_en"], after) > vdd / 2),
            "band": band, "legs": int(round(float(sample(t, data["legs"], after)))),
            "ring_edges": None if previous is None else int(np.count_nonzero((ring > previous) & (ring <= edge))),
        })
        previous = edge
    return rows


def lock_span(t, lock, vdd):
    """Time lock first rose, how long it then held to the end of the data, and how often it fell after it rose.
    A lock high from the first point counts as rising there."""
    t, lock = np.asarray(t, dtype=float), np.asarray(lock, dtype=float)
    if t.size != lock.size or t.size < 2 or not np.all(np.isfinite(lock)):
        raise SimulationError("lock waveform missing, short or garbled")
    high = lock > vdd / 2
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    if high[0]:
        rises = np.concatenate([[0], rises])
    if rises.size == 0:
        return None, 0.0, 0
    first = rises[0]
    falls = int(np.count_nonzero(~high[1:] & high[:-1] & (np.arange(1, t.size) > first)))
    held = float(t[-1] - t[rises[-1]]) if high[-1] else 0.0
    return float(t[first]), held, falls


def errors_of(rows):
    """Times and errors of the rows that have a feedback edge, and their decisions."""
    kept = [row for row in rows if row["error"] is not None]
    return (np.array([row["time"] for row in kept]), np.array([row["error"] for row in kept]),
            np.array([row["early"] for row in kept], dtype=bool))


def settle_figures(rows, t, lock, vdd):
    """The full run's lock: lock rose and never fell, held LOCK_HOLD, and the last decisions' mean error lies
    within LOCK_ERROR, as the settling run is judged."""
    times, errors, _ = errors_of(rows)
    rose, held, falls = lock_span(t, lock, vdd)
    figures = {"decisions": int(errors.size), "lock_at_ns": None, "lock_held_ns": held * 1e9, "lock_falls": falls,
               "initial_error_ps": float(errors[0] * 1e12) if errors.size else None,
               "final_error_ps": None, "final_pp_ps": None, "locked": 0}
    if rose is not None and rows:
        figures["lock_at_ns"] = (rose - rows[0]["time"]) * 1e9
    if rose is not None:
        last = errors[times > rose][-LAST_DECISIONS:]
        if last.size:
            figures["final_error_ps"] = float(last.mean() * 1e12)
            figures["final_pp_ps"] = float(np.ptp(last) * 1e12)
        figures["locked"] = int(falls == 0 and held >= 0.99 * LOCK_HOLD and last.size >= LAST_DECISIONS
                                and abs(last.mean()) < LOCK_ERROR)
    return figures


def ripple_component(times, errors, frequency):
    """Least-squares fit of offset + a sine at frequency to a phase record: (amplitude, phase, offset)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise SimulationError(f"phase record of {times.shape} times and {errors.shape} errors")
    if times.size < 6 or not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)):
        raise SimulationError(f"phase record of {times.size} points, or not finite")
    if np.any(np.diff(times) <= 0) or (times[-1] - times[0]) * frequency < 0.5:
        raise SimulationError("phase record out of order or shorter than half a period")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)])
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return float(np.hypot(cosine, sine)), float(np.arctan2(cosine, sine)), float(offset)


def ripple_figures(rows, frequency=RIPPLE_HZ):
    """The phase record from the first change of decision on: peak to peak, rms about its mean, and the fitted
    component at frequency with its rms. None where the record is too short."""
    times, errors, early = errors_of(rows)
    lock = [row["lock"] for row in rows]
    change = np.nonzero(early[1:] != early[:-1])[0]
    figures = {"decisions": int(errors.size), "first_flip": None, "window_decisions": 0, "window_periods": 0.0,
               "pp_ps": None, "rms_ps": None, "component_ps": None, "component_rms_ps": None,
               "component_phase_rad": None, "mean_ps": None, "turns": int(change.size),
               "locked": int(bool(lock) and all(lock) and change.size >= 2)}
    if change.size == 0:
        return figures
    start = int(change[0] + 1)
    window_times, window = times[start:], errors[start:]
    figures.update(first_flip=start, window_decisions=int(window.size))
    if window.size:
        figures.update(pp_ps=float(np.ptp(window) * 1e12), rms_ps=float(window.std() * 1e12),
                       mean_ps=float(window.mean() * 1e12),
                       window_periods=float((window_times[-1] - window_times[0]) * frequency))
    try:
        amplitude, phase, _ = ripple_component(window_times, window, frequency)
    except SimulationError:
        return figures
    figures.update(component_ps=amplitude * 1e12, component_rms_ps=amplitude / np.sqrt(2) * 1e12,
                   component_phase_rad=phase)
    return figures


def rename(data):
    """The analog top's inner nets by the names the measurements use."""
    missing = [name for name in RENAMED if name not in data]
    if missing:
        raise SimulationError(f"the waveforms lack {missing}")
    for inner, outer in RENAMED.items():
        data[outer] = data.pop(inner)
    return data


# bookkeeping

def commit():
    """Short commit of the tree and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise SimulationError(f"git could not name the commit: {failure}") from None
    return head, bool(dirty)


def now_utc():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def write_json(path, content):
    """Written beside and renamed, so that a reader never sees half a file."""
    spare = path.with_suffix(".part")
    spare.write_text(json.dumps(content, indent=1) + "\n")
    spare.replace(path)


def ledger(folder):
    """{run name: CPU seconds} of the finished ngspice runs in the folder's ledger."""
    found = {}
    path = folder / "runs.csv"
    if path.exists():
        for line in path.read_text().splitlines():
            name, _, _, cpu = line.split(",")
            found[name] = found.get(name, 0.0) + float(cpu)
    return found


def running_cpu():
    """{deck name: CPU seconds so far} of the ngspice processes that this process started."""
    found, tick = {}, os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            command = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue
        fields = stat[stat.rfind(")") + 2:].split()
        words = [word.decode(errors="replace") for word in command if word]
        if int(fields[1]) == os.getpid() and words and words[0].endswith("ngspice") and words[-1].endswith(".sp"):
            found[words[-1][:-3]] = (int(fields[11]) + int(fields[12])) / tick
    return found


def limit_processes(count):
    """At most count ngspice runs at once, the fits' side-by-side runs included."""
    gate = threading.Semaphore(count)
    plain = spicerun.run

    def limited(*args, **keywords):
        with gate:
            return plain(*args, **keywords)

    spicerun.run = limited
    loop_fits.run = limited


def netlist_digest(head, netlist):
    """A key of the models, corner, cells and parents that a fit was made on; comments, such as the bench's name
    in signoff's netlist, are left out."""
    parents = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in PARENTS)
    lines = [line.strip() for line in (head + netlist + parents).splitlines()]
    kept = "\n".join(line for line in lines if line and not line.startswith("*"))
    return hashlib.sha256(kept.encode()).hexdigest()[:16]


def get_fit(c, folder, head, digest, given, revision):
    """The loop bench's light fits at this corner, or a fit file that a run of the same netlist wrote."""
    if given:
        stored = json.loads(Path(given).read_text())
        if stored.get("corner") != c["name"] or stored.get("netlist") != digest:
            raise SimulationError(f"the fit file is for corner {stored.get('corner')} and netlist "
                                  f"{stored.get('netlist')}, not {c['name']} and {digest}")
        return stored["fit"], {"commit": stored["commit"], "date": stored["date"], "reused": True}
    fit = loop_fits.fits(c, folder, head)
    made = {"commit": revision, "date": now_utc(), "reused": False}
    write_json(folder / "fit.json", {"corner": c["name"], "netlist": digest, **made, "fit": fit})
    return fit, made


# decks

def loop_deck(c, fit, logic, stopped, name, target, t_stop, finish, hold=None, sine=False):
    """The loop bench's transistor deck with the reference placed target after the flip point's feedback edge,
    run in chunks that each write the waveforms so far. The run ends at finish after the placed feedback edge,
    at t_stop, or with hold given once lock has held that long."""
    vdd = c["vdd"]
    deck = transistor_deck(c, fit, logic, f"{name}.raw", t_stop, stopped)
    body, found, _ = deck.partition(f"\n{TRANSISTOR_OPTIONS}\n")
    if not found or OPTIONS in body:
        raise SimulationError("the transistor deck has no single options line before its control section")
    if sine:
        lines = body.split("\n")
        supply = [k for k, line in enumerate(lines) if line == f"Vdd vdd 0 {vdd:.4g}"]
        if len(supply) != 1:
            raise SimulationError("the transistor deck has no single supply line to put the sine on")
        lines[supply[0]] = f"Vdd vdd 0 dc {vdd:.4g} sin({vdd:.4g} {RIPPLE_PP / 2:.4g} {RIPPLE_HZ:g} 0 0 0)"
        body = "\n".join(lines)
    steps = control(vdd, t_stop, SAVES, "transistor", fit, fit["first_feedback"], target, f"{name}.raw",
                    start="", options=TRANSISTOR_OPTIONS).split("\n")
    placed = [k for k, line in enumerate(steps) if line.startswith("echo placed")]
    if len(placed) != 1 or steps[placed[0] + 1] != "delete all":
        raise SimulationError("the loop bench's control section has no single placement step")
    saves = " ".join(SAVES)
    loop = [
        f"let finish = feedback_edge + {finish:.6e}",
        f"let mark = feedback_edge + {CHUNK:.6e}",
        "let held_until = 0",
        "let going = 1",
        "while going > 0",
        "  stop when time > $&mark",
        "  resume",
        "  delete all",
        "  let now = time[length(time) - 1]",
        f"  write {name}_part.raw {saves}",
        f"  shell mv {name}_part.raw {name}_ready.raw",
        "  echo progress $&now",
    ]
    if hold is not None:
        loop += [
            "  let lock_now = l_lock[length(l_lock) - 1]",
            f"  if lock_now > {vdd / 2:.4g}",
            "    if held_until = 0",
            f"      let held_until = now + {hold:.6e}",
            "    end",
            "  else",
            "    let held_until = 0",
            "  end",
            "  if held_until > 0",
            "    if now >= held_until",
            "      echo stopped held",
            "      let going = 0",
            "    end",
            "  end",
        ]
    loop += [
        f"  if now >= {t_stop * 0.999:.6e}",
        "    echo stopped limit",
        "    let going = 0",
        "  end",
        "  if now >= finish",
        "    echo stopped finish",
        "    let going = 0",
        "  end",
        f"  let mark = now + {CHUNK:.6e}",
        "  if mark > finish",
        "    let mark = finish + 1p",
        "  end",
        "end",
        f"write {name}.raw {saves}",
        "rusage all",
        ".endc",
    ]
    text = body + "\n" + "\n".join(steps[:placed[0] + 2] + loop)
    return text.replace("v(fb)", "v(xana.fb)").replace("v(dco_out)", "v(xana.dco)")


# progress

class Watcher(threading.Thread):
    """Reads each run's waveforms as the run writes them and keeps the progress file up to date."""

    def __init__(self, folder, names, measure, base):
        super().__init__(daemon=True)
        self.folder, self.names, self.measure, self.base = folder, names, measure, base
        self.seen, self.runs = {}, {name: {"simulated_ns": 0.0, "edges": []} for name in names}
        self.done = threading.Event()

    def look(self):
        cpu = running_cpu()
        finished = ledger(self.folder)
        for name in self.names:
            path = self.folder / f"{name}_ready.raw"
            entry = self.runs[name]
            entry["cpu_s"] = finished.get(name, cpu.get(name, entry.get("cpu_s", 0.0)))
            if not path.exists() or path.stat().st_mtime == self.seen.get(name):
                continue
            self.seen[name] = path.stat().st_mtime
            try:
                entry.update(self.measure(read_raw(path)))
            except (SimulationError, KeyError, ValueError, IndexError) as failure:
                entry["problem"] = str(failure)
        write_json(self.folder / "progress.json", {**self.base, "updated": now_utc(), "pid": os.getpid(),
                                                   "runs": self.runs})

    def run(self):
        while not self.done.wait(POLL):
            # The progress file is only a view of the run, so a failed look is noted in it and the run goes on.
            try:
                self.look()
            except Exception as failure:  # noqa: BLE001
                self.runs.setdefault("problem", str(failure))


def stop_on_signal(number, _frame):
    raise Stopped(f"signal {number}")


def end_own_runs():
    """Ends the ngspice runs that this process started, so that the result is written from what they wrote last."""
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                stat = (entry / "stat").read_text()
                if int(stat[stat.rfind(")") + 2:].split()[1]) == os.getpid() and "(ngspice)" in stat:
                    os.kill(int(entry.name), signal.SIGTERM)
            except (OSError, ValueError, IndexError):
                continue


# the two targets

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=["full", "ripple"])
    parser.add_argument("--stop-ns", type=float, help="end every run at this simulated time")
    parser.add_argument("--fit", help="fit file of an earlier run at this corner on the same netlist")
    parser.add_argument("--processes", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--sine", choices=["both", "on", "off"], default="both", help="ripple runs to make")
    parser.add_argument("--fit-only", action="store_true", help="stop once the fit file is written")
    options = parser.parse_args()
    if options.processes < 1 or (options.stop_ns is not None and options.stop_ns <= 0):
        raise ValueError("--processes and --stop-ns must be positive")

    began, wall_began = now_utc(), time.time()
    c = corner()
    folder = workdir()
    vdd = c["vdd"]
    head = header(PARENTS)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [cell for cell in LEAVES if f".subckt {cell} " not in netlist.lower()]
    if missing:
        raise SimulationError(f"signoff netlisted no {', '.join(missing)}")
    revision, dirty = commit()
    limit_processes(options.processes)
    signal.signal(signal.SIGTERM, stop_on_signal)

    fit, fit_source = get_fit(c, folder, head, netlist_digest(head, netlist), options.fit, revision)
    if options.fit_only:
        print(f"# fit written: band {fit['band']}, legs {fit['legs']} and {fit['fraction']}/16", file=sys.stderr)
        return
    in_lock = options.target == "ripple"
    library, order = build_logic(folder / "logic", fit["band"], fit["legs"], fit["fraction"], fit["divider_first"])
    logic = logic_block(library, order, vdd, False, in_lock=in_lock)
    spicerun.run(head + transistor_deck(c, fit, logic, "snapshot.raw", 0), "snapshot")
    stopped = stopped_nodes(read_raw(folder / "snapshot.raw"))

    # The full run starts in tracking with fb 30 ps late of the detector's flip point and runs until lock has
    # held LOCK_HOLD. The ripple runs start in lock at the flip point and run RIPPLE_PERIODS whole ripple
    # periods past the latest first flip that we allow.
    if options.target == "full":
        runs = {"full": {"target": fit["flip_error"] + SETTLE_ERROR, "t_stop": FULL_LIMIT, "finish": FULL_LIMIT,
                         "hold": LOCK_HOLD, "sine": False}}
    else:
        span = RIPPLE_PERIODS / RIPPLE_HZ + RIPPLE_PULL_IN * T_REF + DECISION_TAIL
        wanted = {"both": (True, False), "on": (True,), "off": (False,)}[options.sine]
        runs = {("sine" if sine else "quiet"): {"target": fit["flip_error"], "t_stop": span + 10e-9, "finish": span,
                                                 "hold": None, "sine": sine} for sine in wanted}
    if options.stop_ns is not None:
        for settings in runs.values():
            settings["t_stop"] = min(settings["t_stop"], options.stop_ns * 1e-9)
    decks = {name: head + loop_deck(c, fit, logic, stopped, name, s["target"], s["t_stop"], s["finish"], s["hold"],
                                    s["sine"]) for name, s in runs.items()}

    def measure(data):
        data = rename(data)
        rows = edge_record(data, vdd)
        figures = (settle_figures(rows, data["time"], data["l_lock"], vdd) if options.target == "full"
                   else ripple_figures(rows))
        return {"simulated_ns": float(data["time"][-1] * 1e9), "figures": figures,
                "edges": [{**row, "time": row["time"] * 1e9,
                           "error": None if row["error"] is None else row["error"] * 1e12} for row in rows]}

    base = {"target": f"{options.target}-loop", "corner": c["name"], "commit": revision, "dirty": dirty,
            "date": began, "fit": {**fit_source, "band": fit["band"], "legs": fit["legs"], "fraction": fit["fraction"],
                                   "flip_error_ps": fit["flip_error"] * 1e12, "prop_step_ps": fit["prop"] * 1e12},
            "units": "edge times in ns, errors (fb minus reference) in ps",
            "settings": {name: {"first_error_from_flip_ps": (s["target"] - fit["flip_error"]) * 1e12,
                                "stop_ns": s["t_stop"] * 1e9, "sine": s["sine"]} for name, s in runs.items()}}
    watcher = Watcher(folder, list(runs), measure, base)
    watcher.start()
    stopped_by, logs = None, {}
    pool = ThreadPoolExecutor(max_workers=min(len(decks), options.processes))
    try:
        jobs = {name: pool.submit(spicerun.run, deck, name) for name, deck in decks.items()}
        for name, job in jobs.items():
            logs[name] = job.result()
    except (Stopped, SimulationError) as reason:
        # Runs still queued are dropped before the running ones end, or a free worker would start the next.
        stopped_by = str(reason)
        pool.shutdown(wait=False, cancel_futures=True)
        end_own_runs()
    pool.shutdown(wait=True)
    watcher.done.set()
    watcher.join()
    watcher.look()

    # the result, from the last waveforms of each run
    results, finished = {}, ledger(folder)
    for name in runs:
        final = folder / f"{name}.raw"
        path = final if name in logs and final.exists() else folder / f"{name}_ready.raw"
        entry = {"simulated_ns": 0.0, "cpu_s": finished.get(name), "finished": name in logs, "stop": None}
        if path.exists():
            entry.update(measure(read_raw(path)))
        if name in logs:
            entry["stop"] = next((line.split()[1] for line in logs[name].splitlines()
                                  if line.startswith("stopped ")), "end of transient")
            entry["points"] = usage(logs[name])[1]
        results[name] = entry
    devices = count_transistors((netlist + "".join((ROOT / "spice" / f"{name}.sp").read_text()
                                                   for name in PARENTS)).lower(), ["amadco_analog"])
    main_run = results[next(iter(runs))]
    summary = {
        **base, "finished": now_utc(), "stopped_by": stopped_by, "transistors": devices,
        "simulated_ns": main_run["simulated_ns"], "cpu_s": main_run["cpu_s"],
        "cpu_s_all_runs": sum(ledger(folder).values()), "wall_minutes": (time.time() - wall_began) / 60,
        "locked": main_run.get("figures", {}).get("locked", 0), "runs": results,
    }
    write_json(folder / f"{options.target}_loop_edges.json",
               {**base, "runs": {name: entry.pop("edges", []) for name, entry in results.items()}})
    write_json(folder / f"{options.target}_loop.json", summary)
    spicerun.report(locked=summary["locked"], simulated_ns=summary["simulated_ns"],
                    cpu_s=summary["cpu_s"] or float("nan"))
    for name, entry in results.items():
        figures = entry.get("figures", {})
        print(f"# {name}: {entry['simulated_ns']:.1f} ns, {entry['cpu_s'] or 0:.0f} s CPU, "
              f"{json.dumps(figures)}", file=sys.stderr)
    if stopped_by:
        raise SimulationError(f"the runs ended early: {stopped_by}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError, KeyError, Stopped) as failure:
        print(f"full_loop: {failure}", file=sys.stderr)
        sys.exit(1)
