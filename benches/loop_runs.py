"""Reading the loop bench's two runs: decisions, lock, the count, the judgement of the transistor run."""

import re

import numpy as np

import periodjitter
import transistors
from loop_decks import (BRIDGE_EDGE, DECISION_READ, DECISION_TAIL, JITTER_CYCLES, LOCK_HOLD, N, POWER_ON, T_REF,
                        TRANSISTOR_CYCLES, held_values)
from spicerun import SimulationError, crossings, sample

CLEAR = 4e-12                  # an error this far from the lock point is outside the limit cycle

JOHNSON = {(0, 0, 0, 0): 0, (1, 0, 0, 0): 1, (1, 1, 0, 0): 2, (1, 1, 1, 0): 3,
           (1, 1, 1, 1): 4, (0, 1, 1, 1): 5, (0, 0, 1, 1): 6, (0, 0, 0, 1): 7}


def started(data, vdd):
    """Time the logic raised dco_en, once it had taken over the LDO enable and cleared the divider."""
    t = data["time"]
    enable = crossings(t, data["l_dco_en"], vdd / 2)
    if enable.size == 0:
        raise SimulationError("the logic never raised dco_en")
    handed = [name for name in ("l_ldo_en", "l_div_sync") if sample(t, data[name], POWER_ON) < vdd / 2]
    if handed or enable[0] < POWER_ON + BRIDGE_EDGE:
        raise SimulationError(f"the bench's hold ended at {POWER_ON * 1e9:.2f} ns with {handed} still low, "
                              f"or after dco_en rose at {enable[0] * 1e9:.3f} ns")
    return enable[0]


def decisions(data, vdd):
    """Reference edges after the ring started, the feedback edge nearest each, and the latched decision."""
    t = data["time"]
    reference_edges = crossings(t, data["clk_ref"], vdd / 2)
    slow = reference_edges[reference_edges > started(data, vdd)]
    feedback = crossings(t, data["fb"], 0.3)
    if slow.size < 3 or feedback.size < 3:
        raise SimulationError(f"{slow.size} reference and {feedback.size} feedback edges: the loop did not run")
    errors, kept = [], []
    for edge in slow:
        near = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(near - edge) < T_REF / 2 and edge + DECISION_TAIL - 0.1e-9 < t[-1]:
            errors.append(near - edge)
            kept.append(edge)
    kept = np.array(kept)
    if kept.size < 3:
        raise SimulationError("fewer than three decisions with a feedback edge nearby")
    early = sample(t, data["bb_now"], kept + DECISION_READ) > vdd / 2
    return kept, np.array(errors), early


def analyse_settling(data, vdd):
    edges, errors, early = decisions(data, vdd)
    t = data["time"]
    lock = data["l_lock"] > vdd / 2
    rise = np.nonzero(lock[1:] & ~lock[:-1])[0]
    locked = 0
    lock_at = float("nan")
    if rise.size:
        lock_at = t[rise[0] + 1]
        held = bool(lock[rise[0] + 1:].all()) and t[-1] - lock_at >= 0.99 * LOCK_HOLD
        last = errors[edges > lock_at]
        locked = int(held and last.size >= 8 and abs(last.mean()) < 15e-12)
    return {"locked": locked, "initial_error": errors[0], "lock_at": lock_at - edges[0],
            "final_error": errors[-8:].mean(), "cycles": edges.size}


def count_check(data, edges, vdd, period):
    """8 C + J at each strobe from the captured Johnson state and the pclk edges; and ring edges per cycle."""
    t = data["time"]
    ring = crossings(t, data["dco_out"], 0.3)
    per_cycle = np.array([np.count_nonzero((ring > a) & (ring <= b)) for a, b in zip(edges[:-1], edges[1:])])
    strobes = crossings(t, data["strobe_hi"], vdd / 2)
    strobes = strobes[strobes > edges[0]]
    pclk = crossings(t, data["pclk_hi"], vdd / 2)
    state = lambda names, when, level: tuple(int(sample(t, data[n], when) > level) for n in names)

    # the prescaler state that each pclk edge belongs to
    marks = set()
    for edge in pclk[pclk > edges[0]]:
        before = ring[ring < edge]
        if before.size:
            found = state(["q0", "q1", "q2", "q3"], before[-1] + 0.5 * period, 0.3)
            if found not in JOHNSON:
                raise SimulationError(f"prescaler in illegal state {found}")
            marks.add(JOHNSON[found])
    if len(marks) != 1:
        raise SimulationError(f"pclk rises at prescaler states {sorted(marks)}, expected one")
    mark = marks.pop()

    counts = []
    for strobe in strobes:
        if strobe + period > t[-1]:
            break
        found = state([f"ph_hi{k}" for k in range(4)], strobe + period, vdd / 2)
        if found not in JOHNSON:
            raise SimulationError(f"captured an illegal prescaler state {found}")
        j = JOHNSON[found]
        c = np.count_nonzero(pclk < strobe + (4 - (j - mark) % 8) * period)
        counts.append(8 * c + j)
    return per_cycle, np.diff(counts)


def judge(errors, early, prop):
    """The phase errors of the transistor run (fb minus reference) and its decisions against a lock."""
    errors, early = np.asarray(errors), np.asarray(early, dtype=bool)
    # the limit cycle: from the first change of decision to the end
    change = np.nonzero(early[1:] != early[:-1])[0]
    if change.size == 0 or errors.size - (change[0] + 1) < 3:
        return {"sign_right": False, "limit_cycle": False, "started_clear": False, "agree": False, "shrink": False,
                "response": np.nan, "holds": False, "turns": int(change.size), "static_error": np.nan,
                "window": None}
    static = errors[change[0] + 1:].mean()

    # Decisions are judged against the lock point rather than zero, because the detector's own offset
    # moves the point where it flips. The run must start clear of the limit cycle, every clear decision
    # must point the right way, and the first cycles must bring the error toward the lock point. The
    # phase must move the right way with each decision: the mean step after an early decision must
    # exceed the mean step after a late one by half the proportional leg's N periods at least. And once the
    # decision has flipped, the phase must on average move the way each decision asks; a loop whose
    # correction cannot hold the phase flips once and then drifts against its decision.
    offset = errors - static
    clear = np.abs(offset) > CLEAR
    agree = bool(np.all(early[clear] == (offset[clear] < 0)))
    started_clear = bool(clear[0])
    shrink = bool(abs(offset[min(3, change[0] + 1)]) < abs(offset[0]))
    step = np.diff(errors)
    after_early, after_late = step[early[:-1]], step[~early[:-1]]
    response = float(after_early.mean() - after_late.mean()) if after_early.size and after_late.size else np.nan
    responds = bool(response > N * prop / 2)
    after, decided = step[change[0] + 1:], early[change[0] + 1:-1]
    holds = bool((not decided.any() or after[decided].mean() > 0)
                 and (decided.all() or after[~decided].mean() < 0))
    sign_right = started_clear and agree and shrink and responds and holds
    return {"sign_right": sign_right, "limit_cycle": True, "started_clear": started_clear, "agree": agree,
            "shrink": shrink,
            "response": response, "holds": holds, "turns": int(change.size), "static_error": static,
            "window": int(change[0] + 1)}


def vdco_drift(data, edges, period, per_volt):
    """vdco's change from the first to the last reference cycle of the run, each averaged over its cycle, and
    the phase that the change moves a reference cycle through the ring's supply sensitivity (ps)."""
    t, vdco = data["time"], data["vdco"]
    if edges.size < 3:
        raise SimulationError("fewer than three reference cycles to read vdco's drift over")

    def mean(begin, end):
        span = (t >= begin) & (t <= end)
        if np.count_nonzero(span) < 10:
            raise SimulationError(f"vdco has too few points between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        return np.trapezoid(vdco[span], t[span]) / (t[span][-1] - t[span][0])

    change = mean(edges[-2], edges[-1]) - mean(edges[0], edges[1])
    return change, N * period * per_volt * abs(change)


def analyse_transistor(data, vdd, period, prop, per_volt):
    edges, errors, early = decisions(data, vdd)
    per_cycle, steps = count_check(data, edges, vdd, period)
    counted = bool(per_cycle.size >= TRANSISTOR_CYCLES - 1 and np.all(per_cycle == N)
                   and steps.size >= TRANSISTOR_CYCLES - 2 and np.all(steps == N))
    change, drift = vdco_drift(data, edges[:TRANSISTOR_CYCLES], period, per_volt)

    # vdco's drift is read over the first TRANSISTOR_CYCLES, as in a run that stops there. Static error,
    # jitter and power are read from the first flip to the end of the run. Without a limit cycle there is no
    # lock point, so no static error or jitter, and power is read over the last JITTER_CYCLES.
    judged = judge(errors, early, prop)
    t = data["time"]
    start = edges[-1] - JITTER_CYCLES * T_REF
    jitter = np.nan
    if judged["limit_cycle"] and edges.size - 1 - judged["window"] >= JITTER_CYCLES:
        start = edges[judged["window"]]
        out_edges = periodjitter.edges(t, data["out_clk"], vdd / 2)
        jitter = periodjitter.period_jitter_pp(out_edges, start=start, stop=edges[-1])
    span = (t >= start) & (t <= edges[-1])
    power = -vdd * np.trapezoid(data["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
    return {**judged, "locked": int(counted and judged["sign_right"]), "counted": counted,
            "initial_error": errors[0], "jitter": jitter, "power": power, "errors": errors, "early": early,
            "per_cycle": per_cycle, "steps": steps, "window_start": start, "vdco_change": change,
            "drift": drift, "legs": np.round(sample(t, data["legs"], edges + 100e-12)).astype(int)}


def stopped_nodes(data):
    """The analog top's node voltages at the end of the snapshot run, less the LDO's and those the deck sets."""
    return held_values(data, ("xldo.", "vdco", "bb_now", "xretime.bbn"), prefix="xana.")


def inside(data):
    """Names of the analog top's inner nets as the settling run uses them."""
    for inner, outer in (("xana.fb", "fb"), ("xana.bb_now", "bb_now"), ("xana.dco", "dco_out"),
                         ("xana.vdco", "vdco"), ("xana.q0", "q0"), ("xana.q1", "q1"), ("xana.q2", "q2"),
                         ("xana.q3", "q3")):
        data[outer] = data.pop(inner)
    return data


def count_transistors(netlist, top):
    """Devices under each instance, following subcircuits down."""
    table = transistors.parse(netlist)
    return sum(transistors.count(cell, table) for cell in top)


def usage(log):
    found = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    points = re.search(r"Transient timepoints = (\d+)", log)
    if not found or not points:
        raise SimulationError("ngspice printed no run statistics")
    return float(found[1]), int(points[1])


def decided(log):
    """Decisions and changes of decision that the transistor run's control script counted before it stopped."""
    found = re.search(r"^decided\s+(\S+)\s+(\S+)", log, re.M)
    if not found:
        raise SimulationError("the transistor run printed no count of its decisions")
    return int(float(found[1])), int(float(found[2]))


def n_step_cycles(data, vdd, settle_started):
    """(cycle, period in ps, band, legs, prop_en) of the settling run's N step, read 100 ps after each reference
    edge from the ring's start on, as the model prints them; the period leaves out the proportional leg."""
    t = data["time"]
    edges = crossings(t, data["clk_ref"], vdd / 2)
    edges = edges[edges > settle_started]
    if edges.size < 3:
        raise SimulationError(f"{edges.size} reference edges in the N-step run")
    at = edges + 100e-12
    at = at[at < t[-1]]
    return [(k, float(sample(t, data["base"], when)) * 1e12, int(round(sample(t, data["band"], when))),
             int(round(sample(t, data["legs"], when))), int(sample(t, data["l_prop_en"], when) > vdd / 2))
            for k, when in enumerate(at)]
