#!/usr/bin/env python3
"""Bench counters: prescaler, divider and capture on transistors, and an N step through them against the model."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as system_model  # noqa: E402
from spicerun import SimulationError, corner, crossings, header, read_wrdata, report, run, workdir  # noqa: E402
from transistors import count, read_subcircuits  # noqa: E402

SPICE = Path(__file__).resolve().parent.parent / "spice"
VDCO = 0.60                       # vref at every corner, standing in for the LDO
HALF = VDCO / 2
EDGE = 20e-12
PRESCALER_POINTS_GHZ = [2, 4, 6, 8, 9, 10]
DIVIDER_GHZ = 4.0
CAPTURE_DCO_GHZ = 3.5
CAPTURE_PHASES = 12
CAPTURE_REF_PERIODS = 4
WORKERS = 3
LEGAL = ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"]

# N step at 3.0 GHz on a 250 MHz reference, and the reference edges at which the logic moves div_p and
# div_sync. JUMP lasts 30 reference cycles in the model and is cut to 2 here, and div_sync is held for one
# cycle instead of the 40 or so of STOP, SET_BAND and acquisition, because the held divider does nothing.
NSTEP_REF_PS = 4000.0
NSTEP_DCO_PS = NSTEP_REF_PS / 12
NSTEP_FIRST_REF_PS = 500.0
NSTEP_P_BEFORE, NSTEP_P_AFTER = 4, 5
NSTEP_RELEASE, NSTEP_JUMP, NSTEP_STOP, NSTEP_HANDOFF = 0, 2, 4, 5
NSTEP_FB_AFTER = 3


class Undecided(SimulationError):
    """A logic level between the thresholds: the circuit failed, the simulation did not."""


def johnson_next(state):
    return ("0" if state[3] == "1" else "1") + state[:3]


def clock_pwl(edges_up, edges_down, level, edge):
    """Trapezoid through the given rising and falling start times; starts low."""
    points = [(0.0, 0.0)]
    for start, rising in sorted([(t, True) for t in edges_up] + [(t, False) for t in edges_down]):
        points.append((start, 0.0 if rising else level))
        points.append((start + edge, level if rising else 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def running_clock(period, start, stop):
    ups = np.arange(start, stop, period)
    return ups, ups + period / 2


def deck(title, body, stop, probes, name):
    # rshunt puts 10 Gohm from every node to ground (60 pA at 0.6 V). Without it the
    # operating point fails at ff, where stack nodes between two off devices float.
    # KLU with the looser vntol and abstol moved no edge of these runs by more than 0.005 ps, against
    # rows that read whole DCO cycles.
    lines = [f"* {title}", header(["divider"]),
             "Vdco vdco 0 {vref}", "Vdd vdd 0 {vdd}", *body,
             ".option method=trap rshunt=1e10 klu vntol=1e-5 abstol=1e-10",
             ".save " + " ".join(f"v({p})" for p in probes),
             f".tran 1p {stop:.6e} 0 1p",
             ".control", "set num_threads=1", "run",
             f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(title, body, stop, probes, name):
    text = deck(title, body, stop, probes, name)
    run(text, name)
    t, values = read_wrdata(workdir() / f"{name}.txt", len(probes))
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: stopped at {t[-1]:.3e} s of {stop:.3e} s")
    return t, dict(zip(probes, values))


def level_at(t, v, when, name):
    value = float(np.interp(when, t, v))
    if value < 0.25 * VDCO:
        return "0"
    if value > 0.75 * VDCO:
        return "1"
    raise Undecided(f"{name} is undecided ({value:.3f} V) at {when * 1e12:.1f} ps")


def state_at(t, waves, names, when):
    return "".join(level_at(t, waves[n], when, n) for n in names)


def loads(nets):
    """Each named net drives a level shifter into the tile domain, as in the IP, here as its input gates."""
    return [line for n in nets for line in gate_load("lvlshift", {"in": n}, supply="vdd")]


def gate_load(block, nets, supply="vdco"):
    """Dummy gates with the fins that a block's pins present, one device a net and flavour.

    nets maps the block's pin names to the bench nets they load. Source, drain and body sit on the
    block's supply or ground, as the dco bench loads its ring output.
    """
    path = SPICE / f"{block}.sp"
    if not path.exists():
        raise SimulationError(f"{path} is missing, so its pins have no load")
    fins = {}
    for line in path.read_text().splitlines():
        code = line.split("$")[0]
        words = code.split()
        if len(words) < 6 or not words[0].upper().startswith("N") or words[2] not in nets:
            continue
        found = re.search(r"\bnfin=(\d+)", code)
        length = re.search(r"\bl=(\S+)", code)
        if not found or not length:
            raise SimulationError(f"{block}: no fin count or length in '{line.strip()}'")
        key = (words[2], words[5], length[1])
        fins[key] = fins.get(key, 0) + int(found[1])
    missing = set(nets) - {pin for pin, _, _ in fins}
    if missing:
        raise SimulationError(f"{block}: no gate on pin {', '.join(sorted(missing))}")
    lines = []
    for k, ((pin, model, length), count) in enumerate(sorted(fins.items())):
        rail = supply if model.lower().startswith("pmos") else "0"
        lines.append(f"Nload_{block}_{nets[pin]}_{k} {rail} {nets[pin]} {rail} {rail} {model} l={length} nfin={count}")
    return lines


def initial(prescaler=None, capture=None, divider=None, state="0000"):
    """Set the nodes that float at the operating point, where the clock is stopped low.

    Without these the operating point often fails to converge, because the output of
    a TSPC stage is undriven while its clock is low and the static latches are bistable.
    """
    nodes = {}
    if prescaler:
        q0, q1, q2, q3 = (VDCO * int(b) for b in state)
        nodes.update({"q0": q0, f"{prescaler}.s1": VDCO - q1, "q2": q2, f"{prescaler}.s3": VDCO - q3})
        nodes.update({f"{prescaler}.y{k}": VDCO for k in range(4)})
    if capture:
        nodes.update({f"{capture}.ref1": VDCO, f"{capture}.ref2": 0.0})
        nodes.update({f"p{k}": 0.0 for k in range(4)})
    if divider:
        nodes.update({f"{divider}.rt": 0.0, f"{divider}.rf": VDCO})
    return ".ic " + " ".join(f"v({n})={v:.4g}" for n, v in nodes.items())


# Prescaler

def prescaler_body(source, enable="{vdd}", state="0000"):
    # The capture's clock and state inputs load the prescaler as dummy gates. With its reference
    # held low the capture itself only loaded those nets, at 106 devices.
    pins = {"dco": "in", "q0": "q0", "q1": "q1", "q2": "q2", "q3": "q3"}
    return [f"Vin src 0 pwl({source})", "Rin src in 100",
            f"Ven en 0 {enable}",
            "Xdut in en q0 q1 q2 q3 pclk vdco 0 prescaler",
            *gate_load("capture", pins),
            initial("xdut", state=state),
            *loads(["pclk"])]


def prescaler_counts(ghz):
    period = 1e-9 / ghz
    cycles = 20
    ups, downs = running_clock(period, 50e-12, 50e-12 + cycles * period)
    stop = ups[-1] + period
    edge = min(EDGE, 0.2 * period)
    t, w = simulate(f"prescaler at {ghz} GHz", prescaler_body(clock_pwl(ups, downs, VDCO, edge)), stop,
                    ["in", "q0", "q1", "q2", "q3", "pclk"], f"prescaler_{ghz}g")
    mids = ups + edge / 2
    try:
        states = [state_at(t, w, ["q0", "q1", "q2", "q3"], m - 2e-12) for m in mids[2:]]
    except Undecided:
        return False
    good = all(s in LEGAL for s in states) and all(johnson_next(a) == b for a, b in zip(states, states[1:]))
    rises = crossings(t, w["pclk"], HALF)
    rises = rises[rises > mids[2]]
    spans = np.diff(rises) / period
    good = good and len(rises) >= 2 and bool(np.all(np.abs(spans - 8) < 0.1))
    return good


# Recovery from the illegal loop

def prescaler_recovery():
    period = 1e-9 / 3.0
    edge = EDGE
    first = np.arange(50e-12, 50e-12 + 10 * period, period)
    pause = first[-1] + 1.5 * period
    second = np.arange(pause + 1.5e-9, pause + 1.5e-9 + 12 * period, period)
    ups = np.concatenate([first, second])
    downs = ups + period / 2
    stop = second[-1] + period
    en_low, en_high = pause + 0.3e-9, pause + 1.0e-9
    enable = f"pwl(0 {{vdd}} {en_low:.6e} {{vdd}} {en_low + EDGE:.6e} 0 {en_high:.6e} 0 {en_high + EDGE:.6e} {{vdd}})"
    body = prescaler_body(clock_pwl(ups, downs, VDCO, edge), enable, state="0100")
    t, w = simulate("prescaler recovery", body, stop, ["in", "q0", "q1", "q2", "q3", "en"], "recovery")
    names = ["q0", "q1", "q2", "q3"]
    before = [state_at(t, w, names, u + edge / 2 - 2e-12) for u in first]
    if before[0] != "0100":
        raise SimulationError(f"recovery run did not start in state 0100 but {before[0]}")
    if any(s in LEGAL for s in before):
        raise SimulationError(f"recovery run left the illegal loop on its own: {before}")
    held = state_at(t, w, names, en_high - 0.1e-9)
    after = [state_at(t, w, names, u + edge / 2 - 2e-12) for u in second] + [state_at(t, w, names, stop - 1e-12)]
    expected = ["0000"]
    for _ in range(len(second)):
        expected.append(johnson_next(expected[-1]))
    return int(held == "0000" and after == expected)


# Divider

def divider_modulus(p):
    """Whether modulus 8 + p divides right, and its restart lag in DCO cycles (None without an fb edge)."""
    period = 1e-9 / DIVIDER_GHZ
    edge = min(EDGE, 0.2 * period)
    release = 0.33e-9
    modulus = 8 + p

    # three fb edges after the restart, the last about 0.9 cycle before the stop
    cycles = 2 + 3 * modulus
    ups, downs = running_clock(period, 40e-12, 40e-12 + cycles * period)
    stop = ups[-1] + period
    bits = [(p >> k) & 1 for k in range(3)]
    body = [f"Vin src 0 pwl({clock_pwl(ups, downs, VDCO, edge)})", "Rin src in 100",
            *[f"Vp{k} pin{k} 0 {bits[k] * VDCO}" for k in range(3)],
            *[f"Rp{k} pin{k} p{k} 1k" for k in range(3)],
            f"Vsync syncsrc 0 pwl(0 {VDCO} {release:.6e} {VDCO} {release + EDGE:.6e} 0)",
            "Rsync syncsrc sync 1k",
            "Xdut in p0 p1 p2 sync fb fb_b vdco 0 divider",
            *gate_load("sense_amp", {"inp": "fb", "inn": "fb_b"}, supply="vdd"),
            initial(divider="xdut")]
    t, w = simulate(f"divider, modulus {modulus}", body, stop, ["in", "fb", "fb_b"], f"divider_p{p}")
    rises = crossings(t, w["fb"], HALF)
    falls = crossings(t, w["fb_b"], HALF, rising=False)
    rises = rises[rises > release + EDGE]
    falls = falls[falls > release + EDGE]

    # the first clock into the cells follows the falling DCO edge that sees sync low,
    # and fb first rises one whole modulus after the gate opens
    gate_edge = downs[downs + edge / 2 > release + EDGE + 5e-12][0]
    first_clock = ups[ups > gate_edge][0]
    expected = first_clock + (modulus - 1) * period + np.arange(3) * modulus * period
    ok = len(rises) == 3 and len(falls) == 3
    ok = ok and bool(np.all(np.abs(rises - expected - (rises[0] - expected[0])) < 0.1 * period))
    ok = ok and 0 < rises[0] - expected[0] < 0.5 * period
    ok = ok and bool(np.all(np.abs(falls - rises) < 0.1 * period))

    # restart lag: rising DCO edges from the falling edge that first sees sync low to the one
    # that fb follows, less the modulus; it does not depend on where the release falls
    lag = None
    if rises.size:
        mids = ups + edge / 2
        lag = int(np.count_nonzero((mids > gate_edge) & (mids < rises[0]))) - modulus
    return ok, lag


def highest_passing(points, passed):
    """Highest point below which every point passed, or None when the lowest failed."""
    best = None
    for point in sorted(points):
        if not passed[point]:
            break
        best = point
    return best


# Capture over reference phases

def capture_sweep():
    period = 1e-9 / CAPTURE_DCO_GHZ
    edge = EDGE

    # Each reference edge lands 1/12 of a DCO period later than the last. A whole number of DCO periods
    # must come before that step, or the phases repeat. A 1.5 ns step is 5.25 periods and gave only three.
    ref_period = (CAPTURE_REF_PERIODS + 1 / CAPTURE_PHASES) * period
    ref_ups = 0.6e-9 + np.arange(CAPTURE_PHASES) * ref_period
    stop = ref_ups[-1] + ref_period
    ups, downs = running_clock(period, 50e-12, stop)
    vdd = corner()["vdd"]
    body = [f"Vin src 0 pwl({clock_pwl(ups, downs, VDCO, edge)})", "Rin src in 100",
            "Ven en 0 {vdd}",
            "Xpre in en q0 q1 q2 q3 pclk vdco 0 prescaler",
            f"Vref refsrc 0 pwl({clock_pwl(ref_ups, ref_ups + ref_period / 2, vdd, edge)})",
            "Rref refsrc clk_ref 200",
            "Xdut clk_ref in q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco 0 capture",
            initial("xpre", "xdut"),
            *loads(["pclk", "strobe", "p0", "p1", "p2", "p3"])]
    probes = ["in", "q0", "q1", "q2", "q3", "strobe", "p0", "p1", "p2", "p3"]
    t, w = simulate("capture phase sweep", body, stop, probes, "capture")
    strobes = crossings(t, w["strobe"], HALF)
    mids = ups + edge / 2
    errors = 0
    delays = []
    for ref in ref_ups:
        ref_mid = ref + edge / 2
        mine = strobes[(strobes > ref_mid) & (strobes < ref_mid + ref_period / 2)]
        if len(mine) != 1:
            errors += 1
            continue
        strobe = mine[0]
        delay = (strobe - ref_mid) / period
        delays.append(delay)
        # state after the last rising DCO edge before strobe, read just before the next one
        last = mids[mids < strobe][-1]
        try:
            expected = state_at(t, w, ["q0", "q1", "q2", "q3"], min(last + period - 2e-12, strobe + 0.4 * period))
            captured = state_at(t, w, ["p0", "p1", "p2", "p3"], ref + ref_period - 50e-12)
        except Undecided:
            errors += 1
            continue
        if captured != expected or captured not in LEGAL or not 0.5 < delay < 2.0:
            errors += 1
    if not delays:
        raise SimulationError("capture: no strobe found")
    return errors, min(delays), max(delays)


# N step, transistors against the model

def steps_pwl(start, changes, level, edge):
    """Logic line from a start value through (mid-time, value) changes, each ramp centred on its time."""
    points = [(0.0, start * level)]
    value = start
    for when, new in changes:
        points += [(when - edge / 2, value * level), (when + edge / 2, new * level)]
        value = new
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def n_step_schedule():
    """Edge times of the clock, the reference and the logic lines, shared by both runs (ramp mids, s)."""
    period, ref_period = NSTEP_DCO_PS * 1e-12, NSTEP_REF_PS * 1e-12
    control = system_model.DELAYS["t_ctl_ps"] * 1e-12

    def ref_mid(edge):
        return NSTEP_FIRST_REF_PS * 1e-12 + EDGE / 2 + edge * ref_period

    # The logic lines switch t_ctl after a reference edge, as in the model. The DCO rises a quarter
    # cycle after that, so neither edge that samples them, nor the one that samples the reference, is
    # near a change: inside those apertures either DCO cycle is right for both sides.
    rising = ref_mid(0) + control + period / 4
    rising -= np.floor((rising - 2 * EDGE) / period) * period

    # four fb edges after the restart at N = 13, and two DCO cycles to spare
    stop = ref_mid(NSTEP_HANDOFF) + control + (NSTEP_FB_AFTER * (8 + NSTEP_P_AFTER) + 2) * period
    dco_up = np.arange(rising, stop, period)
    refs = [ref_mid(k) for k in range(int((stop - ref_mid(0)) / ref_period) + 1) if ref_mid(k) + 3 * period < stop]
    return {
        "stop": stop,
        "dco_up": dco_up,
        "dco_down": dco_up + period / 2,
        "ref_up": np.array(refs),
        "ref_down": np.array(refs) + ref_period / 2,
        "sync": [(ref_mid(NSTEP_RELEASE) + control, 0), (ref_mid(NSTEP_STOP) + control, 1),
                 (ref_mid(NSTEP_HANDOFF) + control, 0)],
        "p": [(ref_mid(NSTEP_JUMP) + control, NSTEP_P_AFTER)],
        "reads": np.array(refs) + 3 * period,
    }


def cycle_indices(times, rising):
    """Index of the last rising DCO edge before each time."""
    index = np.searchsorted(rising, np.asarray(times, dtype=float), side="left") - 1
    if np.any(index < 0):
        raise SimulationError("n step: an edge before the first DCO edge")
    return [int(k) for k in index]


def mismatches(ours, theirs):
    """Fewest entries to change, add or remove to turn one list into the other (edit distance).

    Entries are DCO cycle indices or captured states such as "0110", with x for an undecided bit.
    """
    for name, values in (("transistor", ours), ("model", theirs)):
        if not isinstance(values, (list, tuple)) or not values:
            raise SimulationError(f"n step: the {name} list is empty")
        indices = all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in values)
        states = all(isinstance(v, str) and re.fullmatch("[01x]{4}", v) for v in values)
        if not (indices or states):
            raise SimulationError(f"n step: the {name} list holds something other than cycles or states: {values}")
    if type(ours[0]) is not type(theirs[0]):
        raise SimulationError("n step: cycles compared with states")
    previous = list(range(len(theirs) + 1))
    for row, mine in enumerate(ours, 1):
        current = [row]
        for column, other in enumerate(theirs, 1):
            current.append(min(previous[column] + 1, current[-1] + 1, previous[column - 1] + (mine != other)))
        previous = current
    return previous[-1]


def model_events(figures):
    """fb and strobe rise times (s) and phase readings of the model run; any other line fails."""
    found = {"fb": [], "strobe": [], "phase": []}
    for fields in figures:
        kind = fields[0] if fields else ""
        shape = {"fb": 2, "strobe": 2, "phase": 3}.get(kind)
        try:
            when = float(fields[1]) * 1e-12 if shape == len(fields) else float("nan")
        except ValueError:
            when = float("nan")
        if not np.isfinite(when) or (kind == "phase" and not re.fullmatch("[01]{4}", fields[2])):
            raise SimulationError(f"n step: unreadable model line 'figure {' '.join(fields)}'")
        found[kind].append((when, fields[2]) if kind == "phase" else when)
    return found


def n_step_transistors(plan):
    vdd = corner()["vdd"]
    bits = {k: [(when, (value >> k) & 1) for when, value in plan["p"]] for k in range(3)}
    body = [f"Vin src 0 pwl({clock_pwl(plan['dco_up'] - EDGE / 2, plan['dco_down'] - EDGE / 2, VDCO, EDGE)})",
            "Rin src in 100",
            # dco_en stays high. The clean clock runs on through STOP, where the ring would stop, and a
            # prescaler cleared under a running clock is not a case the chip has.
            "Ven en 0 {vdd}",
            "Xpre in en q0 q1 q2 q3 pclk vdco 0 prescaler",
            f"Vref refsrc 0 pwl({clock_pwl(plan['ref_up'] - EDGE / 2, plan['ref_down'] - EDGE / 2, vdd, EDGE)})",
            "Rref refsrc clk_ref 200",
            "Xcap clk_ref in q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco 0 capture",
            *[f"Vp{k} psrc{k} 0 pwl({steps_pwl((NSTEP_P_BEFORE >> k) & 1, bits[k], vdd, EDGE)})" for k in range(3)],
            *[f"Rp{k} psrc{k} div_p{k} 1k" for k in range(3)],
            f"Vsync syncsrc 0 pwl({steps_pwl(1, plan['sync'], vdd, EDGE)})",
            "Rsync syncsrc div_sync 1k",
            "Xdiv in div_p0 div_p1 div_p2 div_sync fb fb_b vdco 0 divider",
            *gate_load("sense_amp", {"clk": "clk_ref", "inp": "fb", "inn": "fb_b"}, supply="vdd"),
            initial("xpre", "xcap", "xdiv"),
            *loads(["pclk", "strobe", "p0", "p1", "p2", "p3"])]
    probes = ["in", "clk_ref", "div_sync", "fb", "strobe", "p0", "p1", "p2", "p3"]

    table = read_subcircuits()
    devices = sum(count(name, table) for name in ("prescaler", "capture", "divider"))
    devices += sum(1 for line in body if line.startswith("Nload_"))
    started = sum(os.times()[2:4])
    t, w = simulate("N step, prescaler, capture and divider", body, plan["stop"], probes, "n_step")
    cpu = sum(os.times()[2:4]) - started
    print(f"# n step: {devices} transistors over {plan['stop'] * 1e9:.2f} ns, "
          f"{devices * plan['stop'] * 1e12 / 1e6:.1f} M transistor-ps, {cpu:.0f} s CPU", file=sys.stderr)

    phases = []
    for when in plan["reads"]:
        bits_read = ""
        for name in ("p0", "p1", "p2", "p3"):
            try:
                bits_read += level_at(t, w[name], when, name)
            except Undecided:
                bits_read += "x"
        phases.append(bits_read)
    return {"fb": crossings(t, w["fb"], HALF), "strobe": crossings(t, w["strobe"], HALF), "phase": phases}


def n_step_model(plan):
    folder = workdir().resolve() / "n_step_model"
    folder.mkdir(parents=True, exist_ok=True)
    events = [(0.0, "dco", 0), (0.0, "clk_ref", 0), (0.0, "en", 1), (0.0, "sync", 1), (0.0, "p", NSTEP_P_BEFORE)]
    events += [(when, "dco", 1) for when in plan["dco_up"]] + [(when, "dco", 0) for when in plan["dco_down"]]
    events += [(when, "clk_ref", 1) for when in plan["ref_up"]] + [(when, "clk_ref", 0) for when in plan["ref_down"]]
    events += [(when, "sync", value) for when, value in plan["sync"]]
    events += [(when, "p", value) for when, value in plan["p"]]
    events += [(when, "read", 0) for when in plan["reads"]] + [(plan["stop"], "stop", 0)]
    events.sort(key=lambda event: event[0])
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{when * 1e12:.3f} {name} {value}\n" for when, name, value in events))

    binary = system_model.build("n_step_tb", folder)
    parameters = {"t_cq_ps": float(system_model.DELAYS["t_cq_ps"]), "stimulus": str(stimulus)}
    found = model_events(system_model.simulate(binary, parameters, "n_step", folder))
    reads = [when for when, _ in found["phase"]]
    if len(reads) != len(plan["reads"]) or not np.allclose(reads, plan["reads"], atol=1e-15):
        raise SimulationError(f"n step: the model read the phase {len(reads)} times, not {len(plan['reads'])}")
    return {"fb": found["fb"], "strobe": found["strobe"], "phase": [state for _, state in found["phase"]]}


def n_step():
    plan = n_step_schedule()
    ours = n_step_transistors(plan)
    theirs = n_step_model(plan)
    total = 0
    for kind in ("fb", "strobe", "phase"):
        if kind == "phase":
            mine, other = ours[kind], theirs[kind]
        else:
            mine, other = cycle_indices(ours[kind], plan["dco_up"]), cycle_indices(theirs[kind], plan["dco_up"])
        wrong = mismatches(mine, other)
        total += wrong
        print(f"# n step {kind}, transistors: {' '.join(map(str, mine))}", file=sys.stderr)
        print(f"# n step {kind}, model:       {' '.join(map(str, other))}", file=sys.stderr)
        print(f"# n step {kind}: {wrong} mismatches", file=sys.stderr)
    return total


def main(parts):
    # With the N step the bench ran past its 30 minutes at tt on a loaded machine, so the step runs on
    # its own as "counters.py n_step".
    if parts == ["n_step"]:
        report(n_step_mismatches=n_step())
        return
    if parts:
        raise SimulationError(f"unknown part {' '.join(parts)}; the one part is n_step")

    # Runs side by side, the longest first. A failed run cancels those not yet started.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        capture_job = pool.submit(capture_sweep)
        dividers = [pool.submit(divider_modulus, p) for p in reversed(range(8))]
        recovery_job = pool.submit(prescaler_recovery)
        points = {ghz: pool.submit(prescaler_counts, ghz) for ghz in PRESCALER_POINTS_GHZ}
        errors, early, late = capture_job.result()
        moduli = [job.result() for job in dividers]
        recovers = recovery_job.result()
        passed = {ghz: job.result() for ghz, job in points.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    fmax = highest_passing(PRESCALER_POINTS_GHZ, passed)
    if fmax is None:
        raise SimulationError(f"prescaler fails at {PRESCALER_POINTS_GHZ[0]} GHz, the lowest point searched")
    report(prescaler_fmax_ghz=fmax)
    report(prescaler_recovers=recovers)
    report(divider_ratio_errors=sum(0 if ok else 1 for ok, _ in moduli))
    restarts = [lag for _, lag in moduli if lag is not None]
    if len(restarts) == 8:
        report(divider_restart_lag_max=max(restarts), divider_restart_lag_min=min(restarts))
    else:
        print(f"counters: no feedback edge after the restart at {8 - len(restarts)} moduli", file=sys.stderr)
    report(capture_errors=errors, strobe_delay_min_cycles=early, strobe_delay_max_cycles=late)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, system_model.ModelError, OSError, subprocess.SubprocessError) as failure:
        print(f"counters: {failure}", file=sys.stderr)
        sys.exit(1)
