#!/usr/bin/env python3
"""Bench counters: prescaler speed and recovery, divider ratios and restart, capture of the prescaler state."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SimulationError, corner, crossings, header, read_wrdata, report, run, workdir  # noqa: E402

VDCO = 0.60                       # vref at every corner, standing in for the LDO
HALF = VDCO / 2
EDGE = 20e-12
PRESCALER_POINTS_GHZ = [2, 4, 6, 8, 9, 10]
DIVIDER_GHZ = 4.0
CAPTURE_DCO_GHZ = 3.5
CAPTURE_PHASES = 12
LEGAL = ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"]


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
    lines = [f"* {title}", header(["divider"]),
             "Vdco vdco 0 {vref}", "Vdd vdd 0 {vdd}", *body,
             ".option method=trap rshunt=1e10", f".tran 1p {stop:.6e} 0 1p",
             ".control", "run", f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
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
    """Each named net drives a level shifter into the tile domain, as in the IP."""
    return [f"Xshift_{n} {n} shifted_{n} vdco vdd 0 lvlshift" for n in nets]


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
    return [f"Vin src 0 pwl({source})", "Rin src in 100",
            f"Ven en 0 {enable}",
            "Xdut in en q0 q1 q2 q3 pclk vdco 0 prescaler",
            "Vref ref 0 0",
            "Xnext ref in q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco 0 capture",
            initial("xdut", "xnext", state=state),
            *loads(["pclk", "strobe", "p0", "p1", "p2", "p3"])]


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

def divider_errors():
    """Wrong moduli, and the restart lag in DCO cycles at each modulus."""
    period = 1e-9 / DIVIDER_GHZ
    edge = min(EDGE, 0.2 * period)
    release = 0.33e-9
    errors = 0
    restarts = []
    for p in range(8):
        modulus = 8 + p
        cycles = 4 + 3 * modulus
        ups, downs = running_clock(period, 40e-12, 40e-12 + cycles * period)
        stop = ups[-1] + period
        bits = [(p >> k) & 1 for k in range(3)]
        body = [f"Vin src 0 pwl({clock_pwl(ups, downs, VDCO, edge)})", "Rin src in 100",
                *[f"Vp{k} pin{k} 0 {bits[k] * VDCO}" for k in range(3)],
                *[f"Rp{k} pin{k} p{k} 1k" for k in range(3)],
                f"Vsync syncsrc 0 pwl(0 {VDCO} {release:.6e} {VDCO} {release + EDGE:.6e} 0)",
                "Rsync syncsrc sync 1k",
                "Xdut in p0 p1 p2 sync fb fb_b vdco 0 divider",
                "Vclk clk 0 0",
                "Xnext clk fb fb_b outp outn vdd 0 sense_amp",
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
        errors += 0 if ok else 1

        # restart lag: rising DCO edges from the falling edge that first sees sync low to the one
        # that fb follows, less the modulus; it does not depend on where the release falls
        if rises.size:
            mids = ups + edge / 2
            restarts.append(int(np.count_nonzero((mids > gate_edge) & (mids < rises[0]))) - modulus)
    return errors, restarts


# Capture over reference phases

def capture_sweep():
    period = 1e-9 / CAPTURE_DCO_GHZ
    edge = EDGE
    ref_period = 1.5e-9 + period / CAPTURE_PHASES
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


def main():
    passed = []
    for ghz in PRESCALER_POINTS_GHZ:
        if not prescaler_counts(ghz):
            break
        passed.append(ghz)
    if not passed:
        raise SimulationError(f"prescaler fails at {PRESCALER_POINTS_GHZ[0]} GHz, the lowest point searched")
    report(prescaler_fmax_ghz=passed[-1])
    report(prescaler_recovers=prescaler_recovery())
    errors, restarts = divider_errors()
    report(divider_ratio_errors=errors)
    if len(restarts) == 8:
        report(divider_restart_lag_max=max(restarts), divider_restart_lag_min=min(restarts))
    else:
        print(f"counters: no feedback edge after the restart at {8 - len(restarts)} moduli", file=sys.stderr)
    errors, early, late = capture_sweep()
    report(capture_errors=errors, strobe_delay_min_cycles=early, strobe_delay_max_cycles=late)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"counters: {failure}", file=sys.stderr)
        sys.exit(1)
