"""Jitter bench: random-jitter estimate at 3.0 GHz from charge kicks, .noise at the ring's bias points, the LDO
and the reference path, with the bang-bang limit cycle from the model."""

import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import jitter_budget as budget  # noqa: E402
import model as system_model  # noqa: E402
from dco import clock_pin_load  # noqa: E402
from loop_decks import N, RAMP, T_REF  # noqa: E402
from ripple import ldo_state  # noqa: E402
from spicerun import SimulationError, corner, crossings, header, read_raw, report, run, run_all, workdir  # noqa: E402

F0 = N / T_REF
TARGET = 1 / F0
BAND_LOW, BAND_HIGH = 1e6, 0.5 / T_REF

# ring runs, in periods of the slowest code of the chosen band on the fitted DCO
ENABLE = 50e-12
SETTLE = 0.4e-9
# A fixed 1.2 ns load run held two edges after SETTLE with doubled wires at tt and ff, so each run is sized from
# the band's slowest fitted period, which follows the wire load.
LOAD_PERIODS = 3.5            # the ring's current at the first guess of the LDO's load
STATE_PERIODS = 4.2           # the bias points and the kick plan
LOAD_GUESS = 0.3e-3
FIRST_KICK = 1.0e-9
CODE_R = "1k"

# Kicks: a triangle of 2 ps, placed at these multiples of the node's own 10-90 % transition time from its
# crossing, on both edges. The charge of each group is 1 to 5 % of its node's swing charge, so a kick moves an
# edge by a few tenths of a ps. Kicks of a fifth of that left shifts of 20 to 100 fs under a fit residual of
# 40 fs, and their signs scattered. On the first ring a 75 aC kick moved the 3.4 ps tap edge at ff by 0.6 ps
# and was not linear.
# At 600 aC the fine kick gave 1.75 in the linearity check at ss and 1.81 at ff (2.10 at tt), while its own
# shift from the integration was 1 to 6 fs, so the nonlinearity is the node's and the charge is halved.
OFFSETS = (-0.7, 0.0, 0.7)
KICK_RISE = 1e-12
# The kick is a gaussian without breakpoints. A PWL triangle's corners, and breakpoints every ps to refine
# the step around the kicks at ff, each cut ngspice to a backward-Euler step, and that moved the edge then
# in transit by 30 to 200 fs whatever the kick's charge (the kick and its opposite gave s + e and -s + e).
# A trapezoid sum of a gaussian of 0.7 ps on a 1 ps grid is exact to 1e-4, so the charge does not depend
# on where the time points fall.
KICK_SIGMA = 0.7e-12
# A kick moves one edge of the pair, and the pulse width it leaves takes part of a period to relax, so
# crossings count only from 0.4 periods after the kicked edge. Only nodes of the loop are fitted: the coarse
# chain beyond the band and the unselected mux branches follow the loop through up to 30 pairs, and at ss with
# doubled wires that delay outlasted the settle, which gave a 97 fs residual and failed the linearity check.
# Refitting the kick runs of 2026-12-23 on the loop alone gave 2.5 to 8 fs at 0.75 periods, and 0.4 periods
# moved the shifts by 3 to 11 fs rms.
SETTLE_PERIODS = 0.4
GAP = 20e-12                  # crossings needed between one kick's start and the next kick
# The linearity check kicks its node three times at one moment of each edge: once, once with the opposite
# charge, which takes the edge back to where the first kick found it, and once with twice the charge.
LINEAR_GROUPS = ("fine", "coarse_mid", "path_v")
LINEAR_LIMITS = (1.8, 2.2)
TAIL_PERIODS = 0.3            # crossings after the last kick's start
# The kick plan is split by node group over this many runs side by side, each from the same state. One run of
# every kick took 17 CPU minutes at ff at its 0.5 ps step and was the last bench to end in a CI rehearsal;
# each further run adds one ring start and FIRST_KICK of settling.
KICK_RUNS = 3

# The proportional leg gets a short run of its own at a 0.5 ps step, without kicks. In the kick run the period
# swung 0.1 to 0.2 ps from cycle to cycle, which was the kicks themselves, and a ring-only deck at tt still
# beat by 0.04 ps against the 1 ps time grid (0.003 ps at 0.5 ps). PROP_LEAD periods before the switch and
# PROP_PERIODS from one period after it give the step on both edges of every loop node.
PROP_STEP = 0.5e-12
PROP_LEAD = 2.2
PROP_PERIODS = 2.2

# At ff the ring's edges are 3 to 5 ps, and at a 1 ps step a kick moved its edge by 30 to 110 fs of its own
# whatever its sign, a third of the shift itself, so the ring runs take 0.5 ps there. At tt, since the fine
# stages' held twin leg, a 1 ps step left the fine kicks 17 to 21 fs of their own and twice the charge read
# 1.67 times the shift, so tt takes 0.5 ps too. The period moves with the step, so the state and kick runs
# share it. The load run only reads the current and stays at 1 ps.
MAX_STEP = {"tt": 0.5e-12, "ff": 0.5e-12}

VDCO_STEP = 5e-3              # each side of vdco, for the DCO's supply gain at the 3.0 GHz codes

# model runs
# The logic reports lock as soon as it tracks from the preset, and a preset a leg off the lock point then wanders
# for up to about 1200 reference cycles (tt with doubled wires), so the window starts well after that.
SETTLE_CYCLES = 2048
DRIFT_LIMIT = 10e-12           # mean phase of the window's first and last quarters, several times N P
LOCK_LIMIT_CYCLES = 3072       # the model must report lock within this many reference cycles of its start
MEASURED_CYCLES = 4096
SEEDS = {"dco": 11, "ldo": 12, "reference": 13}
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8, 1e9)


class BenchError(RuntimeError):
    pass


def loop_nodes(band):
    """Nodes of the ring's loop at this band and the output buffer behind it, which lag the loop by a few
    stages at most: the pairs up to the tap and the next pair's input, the mux path, the fine line, out."""
    nodes = {f"xdco.x{k}" for k in range(band + 2)} | {f"xdco.xpair{k}.mid" for k in range(band + 1)}
    nodes |= set(mux_path(band)) | {"xdco.xmux.ob", "xdco.o1", "xdco.o2", "out"}
    return nodes | {f"xdco.n{k}" for k in range(9)}


def mux_path(band):
    """Nodes of the conducting mux path from the selected tap to the last pass-gate level, in order."""
    return [f"xdco.t{band}", f"xdco.xmux.u{band // 2}", f"xdco.xmux.v{band // 4}", f"xdco.xmux.w{band // 4}",
            f"xdco.xmux.x{band // 8}", f"xdco.xmux.y{band // 16}", "xdco.xmux.z0"]


PATH_CHARGES = (40e-18, 40e-18, 30e-18, 60e-18, 40e-18, 40e-18, 40e-18)
PATH_SPACING = 2e-12          # path bias points closer than this are taken once
PATH_INVERTED = 3             # w and the levels after it switch opposite to the tap


def groups_for(band):
    """Node groups of the ring at this band, each with the node that stands for it, its count and kick charge.

    The ring is the enable gate, band coarse pairs (middle node and output each), the buffer of tap band,
    the mux path (five conducting pass gates, two inverters and its output buffer) and eight fine stages.
    The enable gate is a fine stage's twin and counts with them, and the output buffer's first inverter
    counts with the pairs' middle nodes. The other taps' buffers hang off the ring and do not count. Every
    node of the conducting mux path is kicked on its own, because its pass gates join two nodes and count
    with the difference of the two nodes' sensitivities (noise_deck)."""
    middle = max(1, band // 2)
    groups = [
        {"name": "fine", "node": "xdco.n4", "count": 9, "charge": 300e-18},
        {"name": "mux_out", "node": "xdco.n0", "count": 1, "charge": 600e-18},
        {"name": "coarse_mid", "node": f"xdco.xpair{max(0, min(middle, band - 1))}.mid", "count": band + 1,
         "charge": 30e-18},
    ]
    if band >= 1:
        groups.append({"name": "coarse_out", "node": f"xdco.x{middle}", "count": band, "charge": 40e-18})
    for k, (node, charge) in enumerate(zip(mux_path(band), PATH_CHARGES)):
        groups.append({"name": f"path_{'tuvwxyz'[k]}", "node": node, "count": 1, "charge": charge, "path": k,
                       "inverted": k >= PATH_INVERTED})
    return groups


HELD = re.compile(r"^(xdco\.(x\d+|t\d+|n\d+|o1|o2|xpair\d+\.mid)|xdco\.xmux\.([uvwxyz]\d+|ob)|out)$")


# codes

def slowest_period(fit, band):
    """Longest fitted period of this band over its fine codes."""
    legs = np.arange(120)
    periods = fit["dco_t0_ps"] + band * fit["dco_tc_ps"] + fit["dco_g1_ps"] * legs + fit["dco_g2_ps"] * legs ** 2
    slowest = float(np.max(periods)) * 1e-12
    if not np.isfinite(slowest) or slowest <= 0:
        raise BenchError(f"the fitted DCO gives no period at band {band}")
    return slowest


def choose_codes(fit):
    """Band and fine leg count (with sixteenths) of 3.0 GHz on the fitted T(b, f), fine nearest mid range."""
    best = None
    for band in range(32):
        a, b, c = fit["dco_g2_ps"], fit["dco_g1_ps"], fit["dco_t0_ps"] + band * fit["dco_tc_ps"] - TARGET * 1e12
        roots = np.roots([a, b, c]) if abs(a) > 1e-12 else np.array([-c / b])
        for legs in roots[np.isreal(roots)].real:
            if 0 <= legs <= 119 and (best is None or abs(legs - 60) < abs(best[1] - 60)):
                best = (band, legs)
    if best is None:
        raise BenchError("no band reaches 3.0 GHz on the fitted DCO")
    band, exact = best
    legs = int(np.floor(exact))
    return band, legs, min(int(round((exact - legs) * 16)), 15)


# ring on the LDO

def kick_current(kicks):
    """Expression of a node's kick current: one gaussian pulse of each kick's charge, centred KICK_RISE after
    its time."""
    amplitude = 1 / (KICK_SIGMA * np.sqrt(2 * np.pi))
    return " + ".join(f"{kick['charge'] * amplitude:.6e}*exp(-0.5*((time-{kick['time'] + KICK_RISE:.6e})/{KICK_SIGMA:.3e})^2)"
                      for kick in sorted(kicks, key=lambda item: item["time"]))


def dco_lines(vdd, band, legs, proportional="dc 0", start=None):
    """The DCO at fixed codes, each control through CODE_R, with its clock-pin load."""
    start = start or f"pulse(0 {vdd} {ENABLE:.4g} 15p 15p 1 2)"
    controls = [f"b{k}" for k in range(5)] + [f"f{k}" for k in range(32)]
    levels = [(band >> k) & 1 for k in range(5)] + system_model.fine_bits(legs)
    lines = []
    for pin, level in zip(controls, levels):
        lines += [f"V{pin} {pin}_source 0 dc {vdd * level}", f"R{pin} {pin}_source {pin} {CODE_R}"]
    lines += [f"Vbb bb_source 0 {proportional}", f"Rbb bb_source bb_now {CODE_R}",
              f"Vprop prop_source 0 {proportional}", f"Rprop prop_source prop_en {CODE_R}",
              f"Vstart start_source 0 {start}", f"Rstart start_source dco_en {CODE_R}",
              "Xdco dco_en " + " ".join(controls) + " bb_now prop_en out vdco 0 dco", clock_pin_load()]
    return lines


def ring_deck(c, band, legs, state, stop, name, kicks=(), saves=None, prop_at=None, step=None):
    vdd = c["vdd"]
    lines = [f"* jitter bench, {name}", header(["dco"]),
             f"Vrail vdd 0 dc {vdd}",
             "Vref vref_source 0 dc {vref}", "Rref vref_source vref {10k*rscale}",
             f"Ven ldo_en_source 0 dc {vdd}", f"Rldo_en ldo_en_source ldo_en {CODE_R}",
             "Xldo vdd 0 vref ldo_en vdco_ldo ldo",
             "Vload vdco_ldo vdco dc 0"]
    proportional = "dc 0" if prop_at is None else f"pwl(0 0 {prop_at:.6e} 0 {prop_at + 15e-12:.6e} {vdd})"
    lines += dco_lines(vdd, band, legs, proportional)

    # kicks, one behavioural current source a node
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick["node"], []).append(kick)
    for k, (node, chosen) in enumerate(by_node.items()):
        lines.append(f"Bkick{k} 0 {node} I = {kick_current(chosen)}")

    # The stopped ring is held at its own levels while the operating point is found, and the LDO at the
    # state where it carries the running ring's load.
    start = system_model.stopped_state(band, legs, vdd, state["vdco"])
    start.update(state)
    start["vdco_ldo"] = state["vdco"]
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))
    saved = "all" if saves is None else " ".join(saves)
    lines += [".options method=trap rshunt=1e12 klu vntol=1e-5 abstol=1e-10", ".control", "set num_threads=1",
              "set filetype=binary"]
    if saves is not None:
        lines.append(f"save {saved}")
    step = step or MAX_STEP.get(c["name"], 1e-12)
    lines += [f"tran {step:.3g} {stop:.6e} 0 {step:.3g}", f"write {name}.raw {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines)


def ring_run(c, band, legs, state, stop, name, folder, kicks=(), saves=None, prop_at=None, step=None):
    run(ring_deck(c, band, legs, state, stop, name, kicks, saves, prop_at, step), name, folder)
    return ring_read(folder, name)


def ring_read(folder, name):
    """A ring run's waveforms and the rising edges of out after the settle."""
    data = read_raw(folder / f"{name}.raw")
    rising = crossings(data["time"], data["out"], float(np.mean(data["vdco"])) / 2)
    rising = rising[rising > SETTLE]
    if rising.size < 3:
        raise BenchError(f"{name}: {rising.size} rising edges of out after {SETTLE * 1e9:g} ns")
    return data, rising


def window_mean(data, signal, first, last):
    t = data["time"]
    inside = (t >= first) & (t <= last)
    return float(np.trapezoid(data[signal][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settled_levels(t, v, level):
    """Low and high levels that a ring node rests at between its edges, after the start-up.

    The extremes are no use here. At ff the input edge of a fine stage couples through its 80-fin pull-up
    and lifts the output 55 mV above vdco (and as far below ground on the other edge), so 90 % of that swing
    lies above the level the node settles to and its own rising edge never reaches it."""
    late = v[t > SETTLE]
    low, high = late[late < level], late[late > level]
    if low.size == 0 or high.size == 0:
        raise BenchError("a kicked node does not cross the ring's mid level")
    return float(np.median(low)), float(np.median(high))


def transition_time(t, v, low, high, rising):
    """Median 10-90 % time of one direction's edges."""
    swing = high - low
    begin = crossings(t, v, low + (0.1 if rising else 0.9) * swing, rising)
    end = crossings(t, v, low + (0.9 if rising else 0.1) * swing, rising)
    spans = [end[end > b][0] - b for b in begin if np.any(end > b)]
    spans = [s for s in spans if s < 60e-12]
    if not spans:
        raise BenchError("a kicked node shows no full edge")
    return float(np.median(spans))


# supply gain

def supply_gain(c, band, legs, vdco, period, folder):
    """Fractional frequency change per volt of vdco (kv) at these codes, from the DCO alone on a bench source
    at VDCO_STEP on each side of its running vdco. Each run's period is the mean from the second rising edge
    of out after the enable, as the model's fits take it."""
    vdd = c["vdd"]
    periods = []
    for turn, level in enumerate((vdco - VDCO_STEP, vdco + VDCO_STEP)):
        name = f"kv_run{turn}"
        lines = [f"* jitter bench, DCO at vdco {level:.4f} V", header(["dco"]), f"Vdco vdco 0 dc {level:.6g}"]
        lines += dco_lines(vdd, band, legs)
        start = system_model.stopped_state(band, legs, vdd, level)
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))
        stop = ENABLE + 40e-12 + 2.8 * period
        lines += [".options method=trap rshunt=1e12 klu vntol=1e-5 abstol=1e-10", ".control", "set num_threads=1",
                  "set filetype=binary", "save out", f"tran 1p {stop:.6e} 0 1p", f"write {name}.raw out", "quit",
                  ".endc", ".end"]
        run("\n".join(lines), name, folder)
        data = read_raw(folder / f"{name}.raw")
        rising = crossings(data["time"], data["out"], level / 2)
        rising = rising[rising > ENABLE]
        if rising.size < 3:
            raise BenchError(f"{name}: {rising.size} rising edges of out after the enable")
        periods.append((rising[-1] - rising[1]) / (rising.size - 2))
    low, high = periods
    kv = -(high - low) / (2 * VDCO_STEP) / (0.5 * (high + low))
    if not 0.0 < kv < 10.0:
        raise BenchError(f"DCO supply gain {kv:.3g} /V at the 3.0 GHz codes is not plausible")
    return float(kv)


# kicks

def split_groups(groups, parts):
    """Node groups dealt over parts runs, the largest kick count first to the run that holds fewest, so that
    a linearity check's three kicks stay in the run of their group's other kicks."""
    if not set(LINEAR_GROUPS) <= {group["name"] for group in groups}:
        raise BenchError(f"the linearity groups {LINEAR_GROUPS} are not all in the ring's groups")
    runs = [[] for _ in range(parts)]
    load = [0] * parts
    for group in sorted(groups, key=kick_count, reverse=True):
        k = int(np.argmin(load))
        runs[k].append(group)
        load[k] += kick_count(group)
    return [run for run in runs if run]


def kick_count(group):
    """Kicks that plan_kicks gives a group: each offset on both edges, and a linearity check's undo and double
    on both edges."""
    return 2 * len(OFFSETS) + (4 if group["name"] in LINEAR_GROUPS else 0)


def plan_kicks(data, groups, period, level):
    """Kick times from the state run's crossings, extended at its last period beyond its end, and the end of
    the kick run.

    Each kick has a start after which every crossing carries its lasting shift: SETTLE_PERIODS past the
    kicked node's first crossing that the kick can still move. The next kick waits GAP past that start, and
    it is whichever pending kick comes first after that. A linearity check's three kicks follow each other.

    The group's charge is for its faster edge, and the slower edge takes it scaled by the ratio of the two
    widths, so that both move by about the same time. At ss with doubled wires the fine stage's fall is 41 ps
    against a 9.5 ps rise, and 300 aC moved it by 1.0 ps, which read 2.21 in the linearity check."""
    t = data["time"]
    plan = []
    for group in groups:
        v = data[group["node"]]
        group["level"] = level
        levels = settled_levels(t, v, level)
        for side, rising in (("rise", True), ("fall", False)):
            found = crossings(t, v, level, rising)
            if found.size < 2:
                raise BenchError(f"{group['node']} does not switch in the state run")
            group[f"width_{side}"] = transition_time(t, v, *levels, rising)
            group[f"last_{side}"] = float(found[-1])
        faster = min(group["width_rise"], group["width_fall"])
        for side in ("rise", "fall"):
            width = group[f"width_{side}"]
            group[f"charge_{side}"] = group["charge"] * faster / width
            for offset in OFFSETS:
                plan.append({"group": group["name"], "node": group["node"], "side": side,
                             "offset": offset * width, "charge": group[f"charge_{side}"]})
    followers = {}
    for group in groups:
        if group["name"] in LINEAR_GROUPS:
            for side in ("rise", "fall"):
                common = {"group": group["name"], "node": group["node"], "side": side, "offset": 0.0}
                charge = group[f"charge_{side}"]
                followers[(group["name"], side)] = [dict(common, charge=-charge, role="undo"),
                                                    dict(common, charge=2 * charge, role="double")]

    by_name = {group["name"]: group for group in groups}

    def earliest(kick, cursor):
        last = by_name[kick["group"]][f"last_{kick['side']}"]
        return last + np.ceil((cursor - kick["offset"] - last) / period) * period + kick["offset"] - KICK_RISE

    cursor, kicks, queue = FIRST_KICK, [], []
    while plan or queue:
        if queue:
            kick = queue.pop(0)
        else:
            kick = plan.pop(int(np.argmin([earliest(item, cursor) for item in plan])))
            if kick["offset"] == 0.0 and (kick["group"], kick["side"]) in followers:
                kick["role"] = "twin"
                queue = followers.pop((kick["group"], kick["side"]))
        group = by_name[kick["group"]]
        kick["time"] = float(earliest(kick, cursor))
        other = "fall" if kick["side"] == "rise" else "rise"
        edges = [group[f"last_{s}"] + np.arange(-2, 400) * period for s in (kick["side"], other)]
        edges = np.sort(np.concatenate(edges))
        reach = kick["time"] - 1.5 * max(group["width_rise"], group["width_fall"])
        kick["start"] = float(max(edges[edges >= reach][0], kick["time"] + 2 * KICK_RISE) + SETTLE_PERIODS * period)
        kicks.append(kick)
        cursor = kick["start"] + GAP
    return kicks, kicks[-1]["start"] + TAIL_PERIODS * period


def loop_series(data, level, nodes, first, last, least=3):
    """Crossing times of each saved loop node and direction between first and last, where it crosses least
    times or more."""
    t = data["time"]
    series = {}
    for name in sorted(nodes & set(data)):
        for rising in (True, False):
            found = crossings(t, data[name], level, rising)
            found = found[(found > first) & (found <= last)]
            if found.size >= least:
                series[(name, rising)] = found
    return series


def read_shifts(data, kicks, level, nodes):
    """Lasting shift of each kick from the crossings of the loop's nodes, and each kick's moment from its
    node's unperturbed crossing."""
    t = data["time"]
    series = loop_series(data, level, nodes, SETTLE, t[-1])
    if len(series) < 20:
        raise BenchError(f"only {len(series)} loop crossing series in the kick run")
    starts = [kick["start"] for kick in kicks]
    spans = [(kick["time"], kick["start"]) for kick in kicks]
    fit = budget.fit_crossings(series, starts, spans, FIRST_KICK)
    shifts = fit["solution"][-len(kicks):]

    # The kicked crossing itself moves with the kick, so the kick's moment is taken from where the fit puts
    # that crossing without it.
    for kick, shift in zip(kicks, shifts):
        rising = kick["side"] == "rise"
        found = crossings(t, data[kick["node"]], level, rising)
        centre = kick["time"] + KICK_RISE
        observed = found[np.argmin(np.abs(found - centre))]
        if (kick["node"], rising) not in series:
            raise BenchError(f"{kick['node']} has too few crossings to place its kicks")
        kick["actual"] = float(centre - budget.unperturbed_crossing(fit, (kick["node"], rising), observed))
        kick["shift"] = float(shift)
        kick["isf"] = float(shift / kick["charge"])
    return fit["residual"]


def single(kick):
    """Whether a kick samples the ISF: every kick but a linearity check's undo and double."""
    return kick.get("role") in (None, "twin")


def own_offset(twin, undo):
    """Shift that the twin and its undo share whatever their sign (the integration's response to a kick, 10 to
    110 fs at a 1 ps step)."""
    return 0.5 * (twin["shift"] + undo["shift"])


def linearity(twin, undo, double):
    """Shift of a kick of twice the charge over twice the single kicks' shift at the same moment of the edge.

    The undo kick takes the edge back, so the three land within a few tenths of a ps of each other. The single
    shift is the mean of the twin's and the undo's ISF times the charge, which cancels their own offset. The
    double carries the same offset, so it is taken off the double too. Left in, a 43 fs offset at tt read
    1.82 for a kick that doubles its shift exactly."""
    single = 0.5 * (twin["isf"] + undo["isf"]) * twin["charge"]
    if single == 0:
        raise BenchError("the single kicks show no shift, so linearity can't be judged")
    return float((double["shift"] - own_offset(twin, undo)) / single)


def proportional_step(data, level, nodes, switch, stop, period):
    """Period step of the proportional leg: the mean period of every loop node and direction over whole
    periods after the switch against before it, the first period after the switch left out."""
    before = loop_series(data, level, nodes, switch - PROP_LEAD * period, switch, 2)
    after = loop_series(data, level, nodes, switch + period, stop, 2)
    steps = [(after[key][-1] - after[key][0]) / (after[key].size - 1)
             - (before[key][-1] - before[key][0]) / (before[key].size - 1)
             for key in sorted(set(before) & set(after))]
    if len(steps) < 20:
        raise BenchError(f"only {len(steps)} loop nodes switch on both sides of the proportional leg's step")
    step = float(np.median(steps))
    if not 0 < step < 0.05 * period:
        raise BenchError(f"the proportional leg moves the period by {step * 1e12:.3f} ps")
    return step


# device noise at the bias points

def path_sense(sources, path):
    """A chain of CCVSs whose output is the sum of the path nodes' hold currents, each weighted by its gain.

    A pass gate that joins two held nodes sends its channel noise out of one hold source and into the other,
    so in the weighted sum it counts with the difference of its two nodes' sensitivities. Returns the lines
    and the output node."""
    lines, below = [], "0"
    for k, node in enumerate(path):
        lines.append(f"Hpath{k} path{k} {below} {sources[node]} 0")
        below = f"path{k}"
    return lines, below


def noise_deck(c, band, legs, data, held, bias, groups):
    """The DCO at each bias point, every ring node held by a source at its value in the state run. A bias
    point of a node group takes the current noise of its node's hold source, and one of the mux path takes
    the path's weighted sum (path_sense). The default solver is used, because KLU breaks .noise."""
    vdd = c["vdd"]
    t = data["time"]
    values = [{node: float(np.interp(point["moment"], t, data[node])) for node in held + ["vdco"]}
              for point in bias]
    lines = ["* jitter bench, ring noise at the cycle's bias points", header(["dco"]),
             f"Vdco vdco 0 dc {values[0]['vdco']:.6g}"]
    lines += dco_lines(vdd, band, legs, start=f"dc {vdd}")
    kicked = {group["node"] for group in groups}
    missing = kicked - set(held)
    if missing:
        raise BenchError(f"kicked nodes that the noise deck does not hold: {sorted(missing)}")
    source = {node: f"vhold{k}" for k, node in enumerate(held)}
    for node in held:
        extra = " ac 1" if node in kicked else ""
        lines.append(f"{source[node]} {node} 0 dc {values[0][node]:.6g}{extra}")
    lumped = sorted({point["node"] for point in bias if "node" in point})
    for k, node in enumerate(lumped):
        lines.append(f"Hsense{k} sense{k} 0 {source[node]} 1")
    sense = {node: f"sense{k}" for k, node in enumerate(lumped)}
    path = [group["node"] for group in sorted((g for g in groups if "path" in g), key=lambda g: g["path"])]
    chain, path_output = path_sense(source, path)
    lines += chain

    # The first Newton attempt of every bias point meets a singular matrix at the held transmission gates and
    # falls back to gmin stepping, so it is skipped: the same densities to 1e-7 at 0.4 times the CPU.
    # With a 1e12 shunt one bias point at ff failed gmin and source stepping both, between the internal nodes
    # of devices whose every terminal is held. A 1e9 shunt finds every point there and gives the points that
    # converged before the same densities to 2e-6. The shunt is a matrix conductance and adds no noise.
    lines += [".options rshunt=1e9 noopiter", ".control", "set num_threads=1"]
    for k, (point, value) in enumerate(zip(bias, values)):
        lines += [f"alter {source[name]} dc = {level:.6g}" for name, level in value.items() if name in source]
        lines.append(f"alter vdco dc = {value['vdco']:.6g}")
        if "node" in point:
            output, driven = f"v({sense[point['node']]})", source[point["node"]]
        else:
            lines += [f"alter hpath{j} gain = {point['weights'].get(node, 0.0):.6g}" for j, node in enumerate(path)]
            output, driven = f"v({path_output})", source[path[0]]
        lines += [f"noise {output} {driven} dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}",
                  f"setplot noise{2 * k + 1}", f"wrdata bias{k}.txt onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def path_bias(kicks, groups, data, level, period):
    """Bias points of the mux path on each of its transitions, at every moment that one of its nodes was
    kicked, each with every path node's ISF at that moment as its weight.

    Moments are taken from the tap's crossing. A node after the w inverter switches opposite to the tap,
    so its rising edge belongs to the tap's falling transition."""
    t = data["time"]
    path = sorted((g for g in groups if "path" in g), key=lambda g: g["path"])
    tap = path[0]["node"]
    points = []
    for transition in ("rise", "fall"):
        anchors = crossings(t, data[tap], level, transition == "rise")
        anchors = anchors[anchors > SETTLE]
        samples = {}
        for group in path:
            side = transition if not group["inverted"] else ("fall" if transition == "rise" else "rise")
            own = crossings(t, data[group["node"]], level, side == "rise")
            own = own[own > SETTLE]
            if own.size < 2 or anchors.size < 2:
                raise BenchError(f"{group['node']} does not switch in the state run")
            delays = [c - anchors[np.argmin(np.abs(anchors - c))] for c in own]
            delay = float(np.median(delays))
            if not -0.25 * period < delay < 0.5 * period:
                raise BenchError(f"{group['node']} crosses {delay * 1e12:.1f} ps from the tap")
            chosen = [k for k in kicks if k["node"] == group["node"] and k["side"] == side and single(k)]
            samples[group["node"]] = ([delay + k["actual"] for k in chosen], [k["isf"] for k in chosen])
        moments = np.sort(np.concatenate([times for times, _ in samples.values()]))
        moments = moments[np.concatenate([[True], np.diff(moments) > PATH_SPACING])]
        weights = {node: budget.sensitivity_at(times, isf, moments) for node, (times, isf) in samples.items()}
        for k, moment in enumerate(moments):
            anchor = anchors[anchors + moment <= t[-1]][-1]
            points.append({"moment": float(anchor + moment), "offset": float(moment), "edge": transition,
                           "weights": {node: float(values[k]) for node, values in weights.items()}})
    return points


def fit_noise(path):
    """White level and flicker coefficient (S = A + K/f, A^2/Hz) of one bias point's current noise."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] != len(NOISE_FREQUENCIES):
        raise BenchError(f"{path}: {table.shape[0]} noise points, expected {len(NOISE_FREQUENCIES)}")
    frequency, density = table[:, 0], table[:, 1] ** 2
    if np.any(density <= 0):
        raise BenchError(f"{path}: no device noise, so the models are silent in .noise")
    rows = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(frequency), rcond=None)
    if white < 0 or flicker < 0:
        raise BenchError(f"{path}: the noise does not fit a white and a 1/f part ({white:.3g}, {flicker:.3g})")
    return float(white), float(flicker)


# LDO and reference path

def ldo_noise(c, load, folder):
    """Output noise density of the LDO at the ring's load, V^2/Hz, from 100 kHz to 1 GHz."""
    vdd = c["vdd"]
    deck = "\n".join([
        "* jitter bench, LDO output noise", header(),
        f"Vrail vdd 0 dc {vdd}",
        "Vref vref_source 0 dc {vref} ac 1", "Rref vref_source vref {10k*rscale}",
        f"Ven en_source 0 dc {vdd}", f"Ren en_source en {CODE_R}",
        "Xldo vdd 0 vref en vdco ldo",
        f"Iload vdco 0 dc {load:.6g}",
        ".control", "set num_threads=1",
        "noise v(vdco) vref dec 10 1e5 1e9",
        "setplot noise1", "wrdata ldo_noise.txt onoise_spectrum",
        "quit", ".endc", ".end"])
    run(deck, "ldo_noise", folder)
    table = np.loadtxt(folder / "ldo_noise.txt", ndmin=2)
    if table.shape[0] < 20 or np.any(table[:, 1] <= 0):
        raise BenchError("LDO noise: no usable spectrum")
    return table[:, 0], table[:, 1] ** 2


def sweep_trip(deck_lines, folder, name, probe, source, low, high, level):
    """Input of source at which probe crosses level: a coarse DC sweep, then a fine one around the crossing."""
    for turn, step in enumerate(((high - low) / 500, (high - low) / 50000)):
        deck = "\n".join(deck_lines + [".control", "set num_threads=1", f"dc {source} {low:.7g} {high:.7g} {step:.4g}",
                                       f"wrdata {name}{turn}.txt v({probe})", "quit", ".endc", ".end"])
        run(deck, f"{name}{turn}", folder)
        table = np.loadtxt(folder / f"{name}{turn}.txt", ndmin=2)
        found = np.concatenate([crossings(table[:, 0], table[:, 1], level, True),
                                crossings(table[:, 0], table[:, 1], level, False)])
        if found.size != 1:
            raise BenchError(f"{name}: {found.size} switching points")
        low, high = found[0] - 2 * step, found[0] + 2 * step
    return float(found[0])


def referred_noise(deck_lines, folder, name, output, source, bandwidth):
    """Input-referred rms voltage: the white floor of the input-referred density over bandwidth.

    The floor is the least density from 10 MHz to 1 GHz, above the flicker corner and below the roll-off of
    the held stage's gain, which inflates the input-referred density."""
    deck = "\n".join(deck_lines + [
        ".control", "set num_threads=1",
        f"noise {output} {source} dec 10 1e6 1e10", "setplot noise1", f"wrdata {name}.txt inoise_spectrum",
        "quit", ".endc", ".end"])
    run(deck, name, folder)
    table = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    chosen = (table[:, 0] >= 1e7) & (table[:, 0] <= 1e9)
    if chosen.sum() < 10 or np.any(table[chosen, 1] <= 0):
        raise BenchError(f"{name}: no usable input-referred noise")
    return float(np.sqrt(np.min(table[chosen, 1] ** 2) * bandwidth))


def reference_jitter(c, folder, fb_slew):
    """Timing noise a reference edge adds at the detector: the reference buffer's input-referred noise at its
    switching point over the 50 ohm-driven edge's slew, and the sense amplifier's over the feedback's."""
    vdd = c["vdd"]
    buffer = ["* jitter bench, reference buffer at its switching point", header(),
              f"Vdd vdd 0 dc {vdd}", "Vin source 0 dc 0 ac 1", "Rsource source refpad 50", "Cpad refpad 0 0.5f",
              "Xrefbuf refpad clk_ref vdd 0 refbuf", "Cclock_load clk_ref 0 2f",
              "Vfb fb 0 dc 0", f"Vfb_b fb_b 0 dc {vdd}", "Xsense clk_ref fb fb_b outp outn vdd 0 sense_amp"]
    trip = sweep_trip(buffer, folder, "refbuf_trip", "clk_ref", "vin", 0.0, vdd, vdd / 2)
    buffer[3] = f"Vin source 0 dc {trip:.6g} ac 1"
    # The input crosses the switching region in about one edge time, which sets the noise bandwidth.
    refbuf = referred_noise(buffer, folder, "refbuf_noise", "v(clk_ref)", "vin", 1 / (2 * RAMP)) / (vdd / RAMP)

    # The latch is held evaluating with both inputs at the input buffers' switching point, where it balances.
    amplifier = ["* jitter bench, sense amplifier balanced", header(),
                 f"Vdd vdd 0 dc {vdd}", f"Vclk clk 0 dc {vdd}", "Vinp inp 0 dc 0 ac 1", "Einn inn 0 inp 0 1",
                 "Xsense clk inp inn outp outn vdd 0 sense_amp", "Xretime outp outn clk bb_now bb vdd 0 retime"]
    trip = sweep_trip(amplifier, folder, "sense_trip", "xsense.ip2", "vinp", 0.0, vdd, vdd / 2)
    amplifier[4] = f"Vinp inp 0 dc {trip:.6g} ac 1"
    amplifier[5] = f"Vinn inn 0 dc {trip:.6g}"
    amplifier.append(f".nodeset v(outp)={vdd / 2:.4g} v(outn)={vdd / 2:.4g}")
    # fb and fb_b move apart, so the differential slope is twice one input's.
    sense = referred_noise(amplifier, folder, "sense_noise", "v(outp,outn)", "vinp",
                           fb_slew / (2 * vdd)) / (2 * fb_slew)
    return refbuf, sense


# model

def model_run(binary, parameters, name, folder, dco_offsets, reference_offsets):
    """One jitter_tb run with the given period and reference-edge offsets (ps); the fb edge times (ps)."""
    np.savetxt(folder / f"{name}_dco.txt", dco_offsets, fmt="%.6f")
    np.savetxt(folder / f"{name}_ref.txt", reference_offsets, fmt="%.6f")
    figures = system_model.simulate(binary, {**parameters, "dco_noise_file": f"{name}_dco.txt",
                                             "ref_noise_file": f"{name}_ref.txt"}, name, folder)
    edges = np.array([float(fields[1]) for kind, *fields in figures if kind == "fb"])
    if edges.size != MEASURED_CYCLES:
        raise BenchError(f"{name}: {edges.size} fb edges, expected {MEASURED_CYCLES}")
    phase = (edges - edges[0] - np.arange(edges.size) * T_REF * 1e12) * 1e-12
    steady(phase, name)
    return phase


def steady(phase, name):
    """The window must be in lock: a loop still pulling in moves its mean phase from quarter to quarter."""
    quarter = phase.size // 4
    if quarter < 1:
        raise BenchError(f"{name}: {phase.size} fb edges are too few to judge the lock")
    drift = abs(phase[-quarter:].mean() - phase[:quarter].mean())
    if not np.isfinite(drift) or drift > DRIFT_LIMIT:
        raise BenchError(f"{name}: the mean phase moved {drift * 1e12:.1f} ps across the window, "
                         f"over {DRIFT_LIMIT * 1e12:.0f} ps, so the loop was not yet in lock")


def main():
    folder = workdir().resolve()
    c = corner()
    started = system_model.cpu_seconds()

    # codes and the model's fits at this corner
    ldo_fit = system_model.fit_ldo(folder / "ldo")
    dco_fit, _ = system_model.fit_dco(folder / "dco", ldo_fit["ldo_vout"])
    band, legs, fraction = choose_codes(dco_fit)

    # state run at the ring's own load
    slowest = slowest_period(dco_fit, band)
    state = ldo_state(c, LOAD_GUESS, folder, c["vdd"])
    data, rising = ring_run(c, band, legs, state, SETTLE + LOAD_PERIODS * slowest, "load_run", folder,
                            saves=["out", "vdco", "i(vload)"], step=1e-12)
    load = abs(window_mean(data, "i(vload)", rising[0], rising[-1]))
    state = ldo_state(c, load, folder, c["vdd"])
    data, rising = ring_run(c, band, legs, state, SETTLE + STATE_PERIODS * slowest, "state_run", folder)
    period = float(np.mean(np.diff(rising[-5:])))
    load = abs(window_mean(data, "i(vload)", rising[0], rising[-1]))
    vdco = window_mean(data, "vdco", rising[0], rising[-1])
    power = load * vdco
    level = vdco / 2
    held = sorted(name for name in data if HELD.match(name))
    if len(held) < 40:
        raise BenchError(f"only {len(held)} ring nodes found in the state run")
    out_slope = float(np.max(np.abs(np.gradient(data["out"], data["time"]))))

    # kicks
    groups = groups_for(band)
    for group in groups:
        if group["node"] not in data:
            raise BenchError(f"{group['node']} is not a node of the ring")
    plans = [plan_kicks(data, part, period, level) for part in split_groups(groups, KICK_RUNS)]
    loop = loop_nodes(band)
    missing = (loop | {group["node"] for group in groups}) - set(held)
    if missing:
        raise BenchError(f"loop nodes missing from the state run: {sorted(missing)}")
    saves = sorted(loop | {"vdco"})

    # LDO, reference path and the DCO's supply gain at its codes
    supply_f, supply_psd = ldo_noise(c, load, folder)
    refbuf_sigma, sense_sigma = reference_jitter(c, folder, out_slope)
    reference_sigma = float(np.hypot(refbuf_sigma, sense_sigma))
    kv = supply_gain(c, band, legs, vdco, period, folder)

    # proportional leg, from the same state
    switch = SETTLE + (1 + PROP_LEAD) * slowest
    prop_stop = switch + (1 + PROP_PERIODS) * slowest
    # and the kick runs, side by side
    jobs = [(ring_deck(c, band, legs, state, prop_stop, "prop_run", saves=saves, prop_at=switch, step=PROP_STEP),
             "prop_run")]
    jobs += [(ring_deck(c, band, legs, state, stop, f"kick_run{k}", planned, saves), f"kick_run{k}")
             for k, (planned, stop) in enumerate(plans)]
    run_all(jobs)
    prop_data, _ = ring_read(folder, "prop_run")
    prop_step = proportional_step(prop_data, level, loop, switch, prop_stop, period)
    kicks, residual = [], 0.0
    for k, (planned, _) in enumerate(plans):
        kick_data, _ = ring_read(folder, f"kick_run{k}")
        residual = max(residual, read_shifts(kick_data, planned, level, loop))
        kicks += planned
    ratios, offsets_own = {}, {}
    for name in LINEAR_GROUPS:
        for side in ("rise", "fall"):
            roles = {k["role"]: k for k in kicks if k["group"] == name and k["side"] == side and "role" in k}
            ratios[f"{name}_{side}"] = linearity(roles["twin"], roles["undo"], roles["double"])
            offsets_own[f"{name}_{side}"] = own_offset(roles["twin"], roles["undo"])
    if not all(LINEAR_LIMITS[0] <= ratio <= LINEAR_LIMITS[1] for ratio in ratios.values()):
        raise BenchError(f"kicks are not linear: twice the charge gives {ratios} times the shift")

    # device noise at the kicks' own bias points, placed in the state run's last periods
    t_state = data["time"]
    bias = []
    on_path = {group["name"] for group in groups if "path" in group}
    lumped = [kick for kick in kicks if single(kick) and kick["group"] not in on_path]
    for kick in lumped:
        found = crossings(t_state, data[kick["node"]], level, kick["side"] == "rise")
        moment = found[-1] + kick["actual"]
        if moment > t_state[-1]:
            moment -= period
        bias.append({"moment": moment, "node": kick["node"]})
    path_points = path_bias(kicks, groups, data, level, period)
    bias += path_points
    run(noise_deck(c, band, legs, data, held, bias, groups), "ring_noise", folder)
    noise = [fit_noise(folder / f"bias{k}.txt") for k in range(len(bias))]
    for kick, (thermal, corner_noise) in zip(lumped, noise):
        kick["thermal"], kick["flicker"] = thermal, corner_noise

    sets = []
    for group in groups:
        if "path" in group:
            continue
        chosen = [kick for kick in lumped if kick["group"] == group["name"]]
        sets.append({"name": group["name"], "count": group["count"],
                     "time": [kick["actual"] for kick in chosen], "isf": [kick["isf"] for kick in chosen],
                     "thermal": [kick["thermal"] for kick in chosen], "flicker": [kick["flicker"] for kick in chosen],
                     "edge": [kick["side"] for kick in chosen]})
    # The path's weights are already in its noise, so its samples carry a unit ISF.
    path_noise = noise[len(lumped):]
    sets.append({"name": "mux_path", "count": 1, "time": [point["offset"] for point in path_points],
                 "isf": [1.0] * len(path_points), "thermal": [value[0] for value in path_noise],
                 "flicker": [value[1] for value in path_noise], "edge": [point["edge"] for point in path_points]})
    white, flicker = budget.ring_coefficients(period, sets)
    by_group = {group["name"]: budget.ring_coefficients(period, [group]) for group in sets}

    # open-loop phase noise by source
    offsets = np.logspace(5, np.log10(BAND_HIGH), 60)
    thermal_pn, flicker_pn = budget.ring_phase_noise(offsets, F0, white, flicker)
    supply_level = np.exp(np.interp(np.log(offsets), np.log(supply_f), np.log(supply_psd)))
    ldo_pn = budget.supply_phase_noise(offsets, supply_level, F0, kv)
    reference_pn = budget.sampled_phase_noise(offsets, reference_sigma, 1 / T_REF, F0)
    floor = budget.thermal_floor(power, F0, 1e6, c["temp"])

    # the model in lock at 3.0 GHz, with the proportional leg's step and the supply gain at these codes, and
    # no load regulation, so vdco holds still as the supply noise sequence assumes
    binary = system_model.build("jitter_tb", folder)
    parameters = {**dco_fit, **ldo_fit, **system_model.DELAYS, **system_model.DETECTOR, "vdd": c["vdd"],
                  "rail_pp": 0.0, "rail_hz": 10e6, "rail_phase_deg": 0.0, "rail_step_ps": 100.0,
                  "ldo_load_a": 0.0, "ldo_rout_ohm": 0.0, "ldo_tau_rise_ps": 1.0, "ldo_tau_fall_ps": 1.0,
                  "lock_timeout_ps": system_model.LOCK_TIMEOUT_PS, "hold_ps": system_model.HOLD_PS,
                  "seed": 1, "n": N, "track_band": band, "track_legs": legs, "track_fraction": fraction,
                  "dco_tprop_ps": prop_step * 1e12, "dco_kv": kv, "settle_cycles": SETTLE_CYCLES,
                  "lock_limit_cycles": LOCK_LIMIT_CYCLES, "cycles": MEASURED_CYCLES}
    # the boot, the pull-in to lock and the settle before the measured window
    dco_count = (LOCK_LIMIT_CYCLES + SETTLE_CYCLES + MEASURED_CYCLES + 1024) * N
    reference_count = LOCK_LIMIT_CYCLES + SETTLE_CYCLES + MEASURED_CYCLES + 1024
    quiet_dco, quiet_reference = np.zeros(dco_count), np.zeros(reference_count)

    dco_noise = (budget.noise_sequence(lambda f: np.full(f.shape, 2 * white * TARGET ** 2), F0, dco_count,
                                       SEEDS["dco"])
                 + budget.noise_sequence(lambda f: TARGET ** 2 * flicker / f, F0, dco_count, SEEDS["dco"] + 100))
    supply_of = lambda f: np.exp(np.interp(np.log(f), np.log(supply_f), np.log(supply_psd)))
    ldo_noise_sequence = budget.noise_sequence(lambda f: (kv * TARGET) ** 2 * supply_of(f), F0,
                                               dco_count, SEEDS["ldo"])
    reference_noise = np.random.default_rng(SEEDS["reference"]).standard_normal(reference_count) * reference_sigma
    cases = {"limit_cycle": (quiet_dco, quiet_reference), "dco": (dco_noise, quiet_reference),
             "ldo": (ldo_noise_sequence, quiet_reference), "reference": (quiet_dco, reference_noise),
             "all": (dco_noise + ldo_noise_sequence, reference_noise)}
    rms, spectra = {}, {}
    for name, (dco_offsets, reference_offsets) in cases.items():
        samples = model_run(binary, parameters, f"model_{name}", folder, dco_offsets * 1e12,
                            reference_offsets * 1e12)
        frequency, spectrum = budget.timing_spectrum(samples, 1 / T_REF)
        rms[name] = budget.band_rms(frequency, spectrum, BAND_LOW, BAND_HIGH)
        spectra[name] = (frequency, spectrum)
    added = {name: float(np.sqrt(max(rms[name] ** 2 - rms["limit_cycle"] ** 2, 0.0)))
             for name in ("dco", "ldo", "reference")}
    total_budget = budget.rss({"limit_cycle": rms["limit_cycle"], **added})
    open_loop = {
        "dco": budget.integrated_jitter(offsets, thermal_pn + flicker_pn, F0, BAND_LOW, BAND_HIGH),
        "ldo": budget.integrated_jitter(offsets, ldo_pn, F0, BAND_LOW, BAND_HIGH),
        "reference": budget.integrated_jitter(offsets, reference_pn, F0, BAND_LOW, BAND_HIGH)}

    # phase noise by source, for the plot and the record
    def smoothed(frequency, spectrum):
        edges = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 41)
        centre, level = [], []
        for low, high in zip(edges[:-1], edges[1:]):
            chosen = (frequency >= low) & (frequency < high)
            if chosen.any():
                centre.append(float(np.sqrt(low * high)))
                level.append(float(budget.to_dbc(budget.phase_noise_of_timing(spectrum[chosen].mean(), F0))))
        return {"offset_hz": centre, "dbc_hz": level}

    record = {
        "kind": "estimate: impulse sensitivity from charge kicks and .noise at the ring's bias points (schematic), "
                "the limit cycle and loop shaping from the model",
        "corner": c["name"], "band": band, "legs": legs, "fraction": fraction, "period_ps": period * 1e12,
        "ring_power_mw": power * 1e3, "thermal_floor_1mhz_dbc": float(budget.to_dbc(floor)),
        "open_loop": {"offset_hz": offsets.tolist(),
                      "dco_thermal_dbc_hz": budget.to_dbc(thermal_pn).tolist(),
                      "dco_flicker_dbc_hz": budget.to_dbc(flicker_pn).tolist(),
                      "ldo_dbc_hz": budget.to_dbc(ldo_pn).tolist(),
                      "reference_dbc_hz": budget.to_dbc(reference_pn).tolist()},
        "closed_loop": {name: smoothed(*spectra[name]) for name in spectra},
        "rms_ps": {name: value * 1e12 for name, value in rms.items()},
        "groups": {name: {"white_s2_per_s": value[0], "flicker_d2": value[1]} for name, value in by_group.items()},
        "kicks": [{key: kick.get(key) for key in ("group", "node", "side", "offset", "charge", "time", "actual",
                                                   "shift", "role")} for kick in kicks],
        "mux_path": [{"offset_ps": point["offset"] * 1e12, "edge": point["edge"], "weights": point["weights"]}
                     for point in path_points],
    }
    (folder / "phase_noise.json").write_text(json.dumps(record, indent=1))

    at_1mhz = lambda values: float(budget.to_dbc(np.interp(1e6, offsets, values)))
    cpu = system_model.cpu_seconds() - started
    print("jitter: every figure is an estimate (schematic sensitivities and .noise, with the model's loop)")
    report(integrated_rms_ps=rms["all"] * 1e12, limit_cycle_rms_ps=rms["limit_cycle"] * 1e12,
           dco_rms_ps=added["dco"] * 1e12, ldo_rms_ps=added["ldo"] * 1e12, reference_rms_ps=added["reference"] * 1e12,
           budget_rss_ps=total_budget * 1e12, dco_open_loop_rms_ps=open_loop["dco"] * 1e12,
           ldo_open_loop_rms_ps=open_loop["ldo"] * 1e12, dco_thermal_1mhz_dbc=at_1mhz(thermal_pn),
           dco_flicker_1mhz_dbc=at_1mhz(flicker_pn), ldo_1mhz_dbc=at_1mhz(ldo_pn),
           thermal_floor_1mhz_dbc=float(budget.to_dbc(floor)), ring_power_mw=power * 1e3,
           reference_edge_jitter_ps=reference_sigma * 1e12, refbuf_edge_jitter_ps=refbuf_sigma * 1e12,
           sense_edge_jitter_ps=sense_sigma * 1e12, accumulated_jitter_ps=np.sqrt(white * T_REF) * 1e12,
           proportional_step_ps=prop_step * N * 1e12, prop_leg_step_ps=prop_step * 1e12,
           fitted_leg_step_ps=dco_fit["dco_g1_ps"] + dco_fit["dco_g2_ps"] * (2 * legs + 1), dco_kv_per_v=kv,
           fitted_kv_per_v=dco_fit["dco_kv"], ring_current_ma=load * 1e3,
           **{f"isf_linearity_{name}": ratio for name, ratio in ratios.items()},
           **{f"kick_offset_{name}_ps": value * 1e12 for name, value in offsets_own.items()},
           isf_fit_residual_ps=residual * 1e12, period_ps=period * 1e12, band=band, legs=legs,
           kicks=len(kicks), path_bias_points=len(path_points), cpu_min=cpu / 60)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, budget.BudgetError, system_model.ModelError, SimulationError, OSError, ValueError) as failure:
        print(f"jitter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
