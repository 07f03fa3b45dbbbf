#!/usr/bin/env python3
"""DCO range, band overlap and fine step, with the LDO powering vdco."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun as sr
from loop_decks import legs_to_fine

LOAD_PINS = {"prescaler": "in", "capture": "dco", "divider": "in", "outgate": "clk"}
EDGE = 10e-12
CODE_DELAY = 40e-12
START = 20e-12
STEP = "1p"
# At ff a 1 ps step lets each ring edge land on the time grid with a phase that slides from cycle to
# cycle, which moves single periods by up to 0.3 ps. The fine sweep and the supply slope therefore run
# at 0.5 ps, where one measured cycle a code is enough. The band ends stay at 1 ps, where a shifted time
# grid can move a band end by about 0.1 ps.
FINE_STEP = "0.5p"

# Prior period shape relative to band 0, fine 0. It sizes the probe's windows only, with a wide margin,
# and every later window comes from the periods and launch delays the probe measures on this corner and
# wire load.
BAND_SHARE = 0.075
FINE_SHARE = 0.16
PRIOR_SLACK = 0.3
SLACK = 0.03
SLACK_PS = 4e-12

# A code change timed on the ring's edges must reach the fine legs after the last fine stage of the old
# cycle has switched and before the next measured cycle enters the fine line. That gap is the coarse part
# of the loop, which the launch delay bounds: a change less than CODE_DELAY before a rising edge of out is
# too late, and one more than the launch delay less GUARD before it is too early.
GUARD = 10e-12
GAP_MIN = 20e-12
EARLY_MARGIN = 20e-12

# Band overlap at boundary b/b+1 is T(b, 120) - T(b + 1, 0) as a share of T(b, 120) - T(b, 0), the
# fine span of the lower band. Every boundary is measured. Each of bands 1 to 31 runs in its own short
# transient, launched from the stopped ring at fine 0 and then moved to fine 120 in the coarse part of its
# measured cycle, one measured cycle a code. A new transient costs an operating point and 20 ps, while a
# stop inside a longer run costs half a period and 60 ps of a ring coming to rest. On the fast bands the
# first cycle after a launch runs short and the first cycle after a code change overshoots by nearly 1 % of
# the change. At tt and ss the launch cost -0.71 and -0.99 ps at band 1, -0.12 and -0.20 at band 4, and
# still up to -0.07 and -0.09 at bands 5 to 7, and the change from fine 0 to 120 +0.18 and +0.24 ps at band 1
# and +0.02 to +0.05 at bands 5 to 7 (dco bench, 2026-12-25, commit e030ad6, schematic; at ff the 1 ps grid
# moves these single cycles by up to 0.28 ps). The bands under SETTLE_BANDS skip one cycle after the launch
# and one after the change, and so do the band 0 changes of a whole stage or more.
SETTLE_BANDS = 8
STAGE_LEGS = 15
BANDS = 32
LDO_STATE_ERROR = 0.05

# The fine line in two 0.5 ps transients, one a band, each from its own launch. Band 0 runs every code of
# the bottom octet, where each code moves the first leg of one stage, then every eighth code above, where
# all stages move together, and fine 0 again. The band of 3.0 GHz runs every code of the bottom and the top
# octet, where each code moves the last leg of one stage. On band 0 the short loop gives some stages a
# smaller step, so the largest step comes from the other band (ss: 0.509 ps on band 0 against 0.548 from
# band 3 up, 20 cycles a code on a fixed supply), while the smallest can come from either. Every step
# compares two codes of one run.
OCTET = 8
BOTTOM = list(range(0, OCTET + 1))
TOP = list(range(120 - OCTET, 121))
SWEEPS = [("fast", BOTTOM + list(range(2 * OCTET, 121, OCTET)) + ["repeat"]), ("target", BOTTOM + TOP)]
FILL_LEGS = sorted({legs for band, codes in SWEEPS if band == "fast" for legs in codes if legs != "repeat"})


def clock_pin_load():
    """Gate fins on the clock pins of the blocks that out drives, as dummy gates on out."""
    fins = {}
    for block, pin in LOAD_PINS.items():
        path = sr.ROOT / "spice" / f"{block}.sp"
        if not path.exists():
            raise sr.SimulationError(f"{path} is missing, so out has no load")
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if len(words) < 6 or not words[0].upper().startswith("N") or words[2] != pin:
                continue
            found = re.search(r"nfin=(\d+)", line)
            fins[words[5]] = fins.get(words[5], 0) + int(found[1])
    if not fins:
        raise sr.SimulationError("no clock-pin devices found for the out load")
    lines = []
    for k, (model, count) in enumerate(sorted(fins.items())):
        rail = "vdco" if model.startswith("pmos") else "0"
        lines.append(f"Nload{k} {rail} out {rail} {rail} {model} l=20n nfin={count}")
    return "\n".join(lines)


def ldo_state(name, load_ma, seed=None):
    """Operating point of the LDO alone at a DC load, used as the start of a DCO run.

    A seed (an earlier state) goes in as .nodeset. Without it the regulator can settle in a second DC
    state near 0.26 V at ff under 0.4 mA, which is no state it reaches while running, so a state far
    from vref fails here instead of in a ring that then never starts."""
    nodeset = ""
    if seed:
        nodeset = ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in seed.items()) + "\n"
    deck = sr.header() + f"""
Vdd vdd 0 {{vdd}}
Vref vref_s 0 {{vref}}
Rref vref_s vref {{10k*rscale}}
Ven en 0 {{vdd}}
Xldo vdd 0 vref en vdco ldo
Iload vdco 0 {load_ma:.6g}m
{nodeset}.control
op
print all > {name}.txt
quit
.endc
"""
    sr.run(deck, name)
    text = (sr.workdir() / f"{name}.txt").read_text()
    values = dict(re.findall(r"^\s*(\S+)\s+=\s+(\S+)", text, re.M))
    state = {node: float(value) for node, value in values.items() if node.startswith("xldo.") or node == "vdco"}
    if "vdco" not in state:
        raise sr.SimulationError("LDO operating point has no vdco")
    error = state["vdco"] - sr.corner()["vref"]
    if abs(error) > LDO_STATE_ERROR:
        raise sr.SimulationError(f"{name}: LDO operating point at {state['vdco']:.4f} V, {error * 1e3:.0f} mV from "
                                 f"vref at {load_ma:.3f} mA, not the regulating state")
    return state


def code_bits(band, legs):
    """Band bits and the 32 fine bits of a leg count, spread over the stages as the logic does."""
    stages = legs_to_fine(legs)
    fine = [(stages[i // 4] >> (i % 4)) & 1 for i in range(32)]
    return [(band >> i) & 1 for i in range(5)], fine


def pwl(points, scale="vdd"):
    """Piecewise-linear source through (time, level) steps with real edges."""
    out = [(0.0, points[0][1])]
    for t, level in points[1:]:
        if level != out[-1][1]:
            out += [(t, out[-1][1]), (t + EDGE, level)]
    return " ".join(f"{t:.12g} {{{v}*{scale}}}" for t, v in out)


class Shape:
    """Period and launch delay against code, straight in the band and through three points in the legs.

    The fine line's step grows with the legs switched, so a straight line in the legs would misplace the
    timed changes of a long sweep by several picoseconds a cycle."""

    def __init__(self, period_00, period_0f, period_310, launch_0, launch_31, period_0m=None):
        self.period_00, self.period_0f, self.period_310 = period_00, period_0f, period_310
        self.period_0m = 0.5 * (period_00 + period_0f) if period_0m is None else period_0m
        self.launch_0, self.launch_31 = launch_0, launch_31
        if not (0 < period_00 < self.period_0m < period_0f and period_00 < period_310
                and 0 < launch_0 <= launch_31):
            raise sr.SimulationError(f"ring shape out of order: {self}")

    @classmethod
    def prior(cls, period_00):
        """The shape a ring of this period is expected to have, for the probe alone."""
        period_310 = period_00 * (1 + BAND_SHARE * (BANDS - 1))
        return cls(period_00, period_00 * (1 + FINE_SHARE), period_310, 0.5 * period_00, 0.5 * period_310)

    def period(self, band, legs):
        bow = (0.5 * (self.period_00 + self.period_0f) - self.period_0m) * legs * (120 - legs) / 3600
        return (self.period_00 + (self.period_310 - self.period_00) * band / (BANDS - 1)
                + (self.period_0f - self.period_00) * legs / 120 - bow)

    def launch(self, band):
        return self.launch_0 + (self.launch_31 - self.launch_0) * band / (BANDS - 1)

    def __str__(self):
        return (f"T(0, 0) {self.period_00 * 1e12:.1f} ps, T(0, 60) {self.period_0m * 1e12:.1f} ps, "
                f"T(0, 120) {self.period_0f * 1e12:.1f} ps, "
                f"T(31, 0) {self.period_310 * 1e12:.1f} ps, launch {self.launch_0 * 1e12:.1f} to "
                f"{self.launch_31 * 1e12:.1f} ps")


class Schedule:
    """Codes, enable and stand-in load of one transient, with the windows to measure."""

    def __init__(self, shape, cycles=1, slack=SLACK):
        self.shape = shape
        self.cycles = cycles
        self.slack = slack
        self.time = START
        self.steps = [(0.0, 0, 0, 0, 0.0)]
        self.windows = []
        self.rise = None

    def bound(self, band, legs):
        return self.shape.period(band, legs) * (1 + self.slack) + SLACK_PS

    def hold(self, band, legs, load_ma=0.0, extra=0.0, label=None, launch=False, settle=0):
        """Run at one code for the measured cycles, more if the ring is faster.

        After a running change the phase is unknown, so the window holds a settle cycle too. A launch from
        a stopped ring needs none, only the launch delay to the first measured edge, and leaves the phase
        known for a timed change. settle skips that many cycles after a launch."""
        if not self.steps or self.steps[-1][1:4] != (band, legs, 1):
            self.steps.append((self.time, band, legs, 1, load_ma))
        start = self.time + extra
        period = self.shape.period(band, legs)
        if launch:
            self.rise = start + self.shape.launch(band) + (settle + self.cycles) * period
            lead = self.shape.launch(band) * (1 + self.slack) + SLACK_PS + settle * self.bound(band, legs)
            opens = start + (self.shape.launch(band) + (settle - 0.5) * period if settle else 0.0)
        else:
            self.rise = None
            lead = self.bound(band, legs) + CODE_DELAY
            opens = start + CODE_DELAY
        self.time += self.cycles * self.bound(band, legs) + lead + extra
        self.windows.append({"label": label or (band, legs), "start": opens, "end": self.time,
                             "edges": self.cycles + 1})

    def follow(self, band, legs, label=None, settle=0):
        """Change the code in the coarse part of the cycle that ends at the predicted rise, and measure from
        that rise on, or settle cycles later. The window records the gap, so the measurement can prove the
        change fell in it."""
        if self.rise is None:
            raise sr.SimulationError(f"code {band}, {legs}: a timed change needs a known phase")
        last_band = self.steps[-1][1]
        early, late = self.shape.launch(last_band) - GUARD, CODE_DELAY
        if early - late < GAP_MIN:
            raise sr.SimulationError(f"band {last_band} leaves {(early - late) * 1e12:.0f} ps for a timed change")
        change = self.rise - max(0.5 * (early + late), early - EARLY_MARGIN)
        if change <= self.steps[-1][0] + EDGE:
            raise sr.SimulationError(f"timed change to {band}, {legs} comes before the last one")
        self.windows[-1]["end"] = change + early
        self.steps.append((change, band, legs, 1, 0.0))
        period = self.shape.period(band, legs)
        self.rise += (settle + self.cycles) * period
        # The window closes no sooner than the phase error that the gap accepts.
        self.time = self.rise + 0.5 * (early - late) + (settle + self.cycles) * period * self.slack + SLACK_PS
        self.windows.append({"label": label or (band, legs), "start": change, "end": self.time,
                             "edges": self.cycles + 1 + settle, "gap": (late, early), "skip": settle})

    def sources(self):
        lines = []
        bits = [code_bits(band, legs) for _, band, legs, _, _ in self.steps]
        for i in range(5):
            points = [(s[0], b[0][i]) for s, b in zip(self.steps, bits)]
            lines.append(f"Vb{i} bs{i} 0 pwl({pwl(points)})\nRb{i} bs{i} b{i} 1k")
        for i in range(32):
            points = [(s[0], b[1][i]) for s, b in zip(self.steps, bits)]
            lines.append(f"Vf{i} fs{i} 0 pwl({pwl(points)})\nRf{i} fs{i} f{i} 1k")
        enable = [(s[0], s[3]) for s in self.steps]
        lines.append(f"Ven en_s 0 pwl({pwl(enable)})\nRen en_s dco_en 1k")
        # While the ring is stopped a bench current stands in for it, so vdco stays where it will run.
        load = [(0.0, self.steps[0][4])]
        for s in self.steps[1:]:
            if s[4] != load[-1][1]:
                load += [(s[0], load[-1][1]), (s[0] + EDGE, s[4])]
        lines.append("Ipre vdco 0 pwl(" + " ".join(f"{t:.12g} {i * 1e-3:.6g}" for t, i in load) + ")")
        return "\n".join(lines)


def ring_deck(name, schedule, state=None, supply=None, step=STEP, stop_test=False):
    """One transient of the DCO on the LDO (state given) or on a bench supply (supply points given).

    With stop_test the run ends at the last measured rise of out instead of at the end of its window."""
    lines = [sr.header(["dco"]), "Vdd vdd 0 {vdd}"]
    if supply is None:
        lines.append("Vref vref_s 0 {vref}\nRref vref_s vref {10k*rscale}\nVen_ldo ldo_en 0 {vdd}")
        lines.append("Xldo vdd 0 vref ldo_en vdco ldo")
        rail = state["vdco"]
    else:
        lines.append("Vdco vdco 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in supply) + ")")
        rail = supply[0][1]
    lines.append(schedule.sources())
    lines.append("Vbb bbs 0 0\nRbb bbs bb_now 1k\nVpe pes 0 0\nRpe pes prop_en 1k")
    lines.append("Xdco dco_en " + " ".join(f"b{i}" for i in range(5)) + " " + " ".join(f"f{i}" for i in range(32))
                 + " bb_now prop_en out vdco 0 dco")
    lines.append(clock_pin_load())

    # The stopped state goes in as .ic, and every run starts from an operating point with those nodes
    # held. On the LDO a start from uic kicks vdco by 2 mV and the LDO takes tens of ns to recover, and on
    # a bench supply it leaves the mux and output nodes at zero, which sends a false edge at the launch.
    # rshunt gives the dummy gates' internal nodes a DC path, without which that operating point fails.
    ic = [f"v({node})={value:.6g}" for node, value in (state or {}).items()]
    ic += [f"v(xdco.x{k})={rail:.6g}" for k in range(33)]
    ic += [f"v(xdco.t{k})=0" for k in range(32)]
    ic += [f"v(xdco.n{i})={rail if i % 2 == 0 else 0:.6g}" for i in range(9)]
    lines.append(".ic " + " ".join(ic))
    # itl4 lets a step through the many simultaneous code edges converge before the step is cut.
    # KLU and the short .save cut CPU time and leave every time point where it was (edges move by
    # about 1 fs). Looser vntol and abstol would move them, which the 1 ps runs can't take.
    lines.append(".options method=trap itl4=100 klu rshunt=1e12")
    source = "vdd" if supply is None else "vdco"
    lines.append(f".save v(out) v(vdco) {source}#branch")
    control = [".control"]
    if stop_test:
        # The test arms a quarter period before the last measured rise is due and ends the run at out's
        # next rise, which no step jumps over, since out then stays high for half a period. A ring late by
        # more than a quarter period ends short of its last edge, which the window's edge count refuses.
        # ngspice reports the pause with the last message it kept, often "Too many iterations without
        # convergence" from the operating point's first attempt before gmin stepping, which is no failure.
        if schedule.rise is None:
            raise sr.SimulationError(f"{name}: a stop test needs the phase of the last measured rise")
        _, band, legs, _, _ = schedule.steps[-1]
        arm = schedule.rise - 0.25 * schedule.shape.period(band, legs)
        control.append(f"stop when time > {arm:.6g} when v(out) > {0.8 * rail:.4g}")
    control += [f"tran {step} {schedule.time:.6g} 0 {step}", f"wrdata {name}.dat v(out) v(vdco) i({source})",
                "quit", ".endc"]
    lines.append("\n".join(control))
    sr.run("\n".join(lines), name)
    t, (out, vdco, current) = sr.read_wrdata(sr.workdir() / f"{name}.dat", 3)
    return t, out, vdco, -current


def measure(schedule, t, out, vdco):
    """Mean period, cycle count and mean vdco of each window, from its first rising edge on."""
    rises = sr.crossings(t, out, 0.5 * float(np.median(vdco)), rising=True)
    results = []
    for window in schedule.windows:
        inside = rises[(rises > window["start"]) & (rises < window["end"])]
        if len(inside) < window["edges"]:
            raise sr.SimulationError(f"window {window['label']} from {window['start'] * 1e12:.0f} ps holds "
                                     f"{len(inside)} edges, fewer than the {window['edges']} it was sized for")
        if "gap" in window:
            lead = inside[0] - window["start"]
            late, early = window["gap"]
            if not late <= lead <= early:
                raise sr.SimulationError(f"timed change to {window['label']} came {lead * 1e12:.1f} ps before its "
                                         f"edge, outside {late * 1e12:.0f} to {early * 1e12:.0f} ps")
            inside = inside[window.get("skip", 0):]
        mask = (t >= inside[0]) & (t <= inside[-1])
        results.append({"label": window["label"], "period": (inside[-1] - inside[0]) / (len(inside) - 1),
                        "cycles": len(inside) - 1, "vdco": float(np.mean(vdco[mask])),
                        "first": float(inside[0]), "last": float(inside[-1])})
    return results


def main():
    corner = sr.corner()["name"]
    workers = ThreadPoolExecutor(max_workers=int(os.environ.get("DCO_BENCH_WORKERS", 2)))

    nominal = ldo_state("ldo_nominal", 1.0)
    shape, ring_ma = probe_ring(nominal["vdco"], workers)
    print(f"probe: {shape}, ring {ring_ma:.3f} mA", file=sys.stderr)

    bands = {"fast": 0, "target": target_band(shape)}
    jobs = [workers.submit(sweep, f"sweep{k}", bands[band], codes, shape, ring_ma, nominal)
            for k, (band, codes) in enumerate(SWEEPS)]
    jobs += [workers.submit(band_run, f"band{band}", band, shape, ring_ma, nominal) for band in range(1, BANDS)]
    sweeps = {f"sweep{k}": job.result() for k, job in enumerate(jobs[:len(SWEEPS)])}
    ends = [window for job in jobs[len(SWEEPS):] for window in job.result()]
    workers.shutdown()

    report_figures(corner, sweeps, ends, shape, ring_ma)


def sweep(name, band, codes, shape, ring_ma, nominal):
    """One band through the given leg counts in one transient, each code changed on the ring's edges.

    One measured cycle a code is enough for a step of one leg: skipping a cycle after each change moved the
    single steps by 0.014 ps at most (ss, 2026-12-24)."""
    load = ring_load(ring_ma, band)
    state = ldo_state(f"ldo_{name}", load, nominal)
    schedule = Schedule(shape)
    schedule.steps = [(0.0, band, codes[0], 0, load)]
    schedule.hold(band, codes[0], launch=True, settle=1)
    for before, legs in zip(codes, codes[1:]):
        if legs == "repeat":
            schedule.follow(band, 0, label="repeat", settle=1)
        else:
            schedule.follow(band, legs, settle=1 if legs - before >= STAGE_LEGS else 0)
    t, out, vdco, _ = ring_deck(name, schedule, state=state, step=FINE_STEP, stop_test=True)
    return measure(schedule, t, out, vdco)


def target_band(shape):
    """Band whose mid code lies nearest 3.0 GHz on the probe's shape."""
    band = int(round((1 / 3.0e9 - shape.period(0, 60)) / (shape.period(1, 0) - shape.period(0, 0))))
    return min(BANDS - 1, max(0, band))


def ring_load(ring_ma, band):
    """Ring current at a band, scaled from band 0 by the typical corner's frequency ratio."""
    return ring_ma / (1 + 0.0619 * band)


def band_run(name, band, shape, ring_ma, nominal):
    """Both fine ends of one band from a launch of the stopped ring, with the LDO started at the band's load
    and a bench current standing in for the ring until the launch."""
    load = ring_load(ring_ma, band)
    state = ldo_state(f"ldo_{name}", load, nominal)
    schedule = Schedule(shape)
    schedule.steps = [(0.0, band, 0, 0, load)]
    settle = 1 if band < SETTLE_BANDS else 0
    schedule.hold(band, 0, launch=True, settle=settle)
    schedule.follow(band, 120, settle=settle)
    t, out, vdco, _ = ring_deck(name, schedule, state=state, stop_test=True)
    return measure(schedule, t, out, vdco)


def supply_slope(shape, level):
    """Period against vdco on a bench supply stepped 10 mV either side, near the 3.0 GHz codes."""
    band = target_band(shape)
    schedule = Schedule(shape)
    levels = [level, level + 0.01, level - 0.01]
    supply = [(0.0, level)]
    schedule.steps = [(0.0, band, 60, 0, 0.0)]
    for k, value in enumerate(levels):
        if k:
            supply += [(schedule.time, levels[k - 1]), (schedule.time + 20e-12, value)]
        schedule.hold(band, 60, extra=schedule.bound(band, 60) if k == 0 else 20e-12, label=value)
    t, out, vdco, _ = ring_deck("slope", schedule, supply=supply, step=FINE_STEP)
    found = measure(schedule, t, out, vdco)
    slope = (found[1]["period"] - found[2]["period"]) / (levels[1] - levels[2]) * 1e12 / 1e3
    return {"band": band, "legs": 60, "period_ps": found[0]["period"] * 1e12, "ps_per_mv": slope}


def slope_main():
    """The supply slope alone, which no row reads, so sign-off leaves it to make dco-slope."""
    nominal = ldo_state("ldo_nominal", 1.0)
    shape, _ = probe_ring(nominal["vdco"])
    slope = supply_slope(shape, nominal["vdco"])
    (sr.workdir() / "dco_slope.json").write_text(json.dumps({"corner": sr.corner()["name"], **slope}, indent=1))
    sr.report(dT_dvdco_ps_per_mv=slope["ps_per_mv"])


def probe_ring(level, workers=None):
    """Ring shape and supply current on a bench supply at the LDO's level, with this corner's wire load.

    Band 0 runs at fine 0, 120 and 60, and band 31 at fine 0 in a transient of its own, and both launches
    give their delay to the first edge. The shape sizes every later window and the current sets the LDO's
    start, so the regulated runs begin without a load step."""
    guess = {"tt": 235e-12, "ss": 300e-12, "ff": 215e-12}.get(sr.corner()["name"], 300e-12)
    fast = Schedule(Shape.prior(guess), cycles=2, slack=PRIOR_SLACK)
    fast.hold(0, 0, launch=True)
    fast.cycles = 1
    fast.hold(0, 120)
    fast.hold(0, 60)
    slow = Schedule(Shape.prior(guess), slack=PRIOR_SLACK)
    slow.steps = [(0.0, BANDS - 1, 0, 0, 0.0)]
    slow.hold(BANDS - 1, 0, launch=True)
    runs = [("probe", fast), ("probe_slow", slow)]
    if workers is None:
        decks = [ring_deck(name, schedule, supply=[(0.0, level)]) for name, schedule in runs]
    else:
        jobs = [workers.submit(ring_deck, name, schedule, supply=[(0.0, level)]) for name, schedule in runs]
        decks = [job.result() for job in jobs]
    (t, out, vdco, current), (t_slow, out_slow, vdco_slow, _) = decks
    found = measure(fast, t, out, vdco) + measure(slow, t_slow, out_slow, vdco_slow)
    shape = Shape(found[0]["period"], found[1]["period"], found[3]["period"], found[0]["first"] - START,
                  found[3]["first"] - START, period_0m=found[2]["period"])

    mask = (t >= found[0]["first"]) & (t <= found[0]["last"])
    if mask.sum() < 20:
        raise sr.SimulationError("probe current has too few points in its first window")
    span, level_current = t[mask], current[mask]
    charge = np.sum(0.5 * (level_current[1:] + level_current[:-1]) * np.diff(span))
    return shape, float(charge / (span[-1] - span[0])) * 1e3


def fine_curve(runs):
    """Band 0 period at each leg count, the fine steps and the repeat.

    runs holds the sweep runs. A step compares two neighbouring codes of one run and is kept as (band, legs
    before, legs after, period change a leg). Only band 0 gives periods."""
    periods, steps, repeat = {}, [], None
    for run, windows in runs.items():
        found = [w for w in windows if w["label"] != "repeat"]
        for window in windows:
            if window["label"] == "repeat":
                repeat = window["period"]
        for before, after in zip(found, found[1:]):
            (band, low), (other, high) = before["label"], after["label"]
            if other != band:
                raise sr.SimulationError(f"{run}: codes {before['label']} and {after['label']} are on two bands")
            if not high > low:
                raise sr.SimulationError(f"{run}: codes {before['label']} and {after['label']} are not in order")
            steps.append((band, low, high, (after["period"] - before["period"]) / (high - low)))
        for window in found:
            band, legs = window["label"]
            if band != 0:
                continue
            if legs in periods:
                raise sr.SimulationError(f"{run}: band 0 at fine {legs} was measured twice")
            periods[legs] = window["period"]
    missing = [legs for legs in FILL_LEGS if legs not in periods]
    if missing or repeat is None:
        raise sr.SimulationError(f"band 0 sweep lacks leg counts {missing}" + ("" if repeat else " and the repeat"))
    return periods, steps, repeat - periods[0]


def single_steps(steps):
    """Period changes in ps of the steps of one code, with their bands and codes, which the rows judge.

    The steps across a whole octet are means over eight codes and count only as reversals. The bottom
    octet must be there on band 0, and both octets on one other band."""
    single = [(band, high, step * 1e12) for band, low, high, step in steps if high - low == 1]
    found = {}
    for band, high, _ in single:
        found.setdefault(band, []).append(high)
    others = [band for band in found if band != 0]
    expected = {0: BOTTOM[1:], **{band: BOTTOM[1:] + TOP[1:] for band in others[:1]}}
    if len(others) != 1 or {band: sorted(codes) for band, codes in found.items()} != expected:
        raise sr.SimulationError(f"the sweeps give single-code steps to {found} by band, not the bottom octet "
                                 "on band 0 and both octets on one other band")
    return single


def band_table(periods, ends):
    """Period at fine 0 and 120 of every band measured, None for an end not measured."""
    table = {0: [periods[0], periods[120]]}
    for window in ends:
        band, legs = window["label"]
        if legs not in (0, 120) or band == 0:
            raise sr.SimulationError(f"band window {band}, {legs} is not a band end")
        row = table.setdefault(band, [None, None])
        if row[legs // 120] is not None:
            raise sr.SimulationError(f"band {band} at fine {legs} was measured twice")
        row[legs // 120] = window["period"]
    return table


def join_level(band):
    """Mux level at which the taps of bands band and band + 1 join."""
    level = 1
    while band & 1:
        band >>= 1
        level += 1
    return level


def band_overlaps(table, boundaries):
    """Overlap in percent at each boundary b/b+1: T(b, 120) - T(b + 1, 0) over b's fine span."""
    overlaps = {}
    for low in boundaries:
        if None in table.get(low, [None]) or table.get(low + 1, [None])[0] is None:
            raise sr.SimulationError(f"boundary {low}/{low + 1} lacks a measured band end")
        span = table[low][1] - table[low][0]
        if not span > 0:
            raise sr.SimulationError(f"band {low} has no fine range ({span * 1e12:.3f} ps)")
        overlaps[low] = (table[low][1] - table[low + 1][0]) / span * 100
    return overlaps


def span_to_step(table, boundaries):
    """Least fine span over the largest band step T(b + 1, 0) - T(b, 0), with the bands that set them."""
    spans = {band: table[band][1] - table[band][0] for band in boundaries}
    steps = {band: table[band + 1][0] - table[band][0] for band in boundaries}
    narrow = min(spans, key=spans.get)
    wide = max(steps, key=steps.get)
    if not steps[wide] > 0:
        raise sr.SimulationError(f"no band step is positive (largest {steps[wide] * 1e12:.3f} ps at {wide}/{wide + 1})")
    return {"ratio": spans[narrow] / steps[wide], "span_band": narrow, "span_ps": spans[narrow] * 1e12,
            "step_bands": [wide, wide + 1], "step_ps": steps[wide] * 1e12}


def report_figures(corner, sweeps, ends, shape, ring_ma):
    periods, steps, repeat = fine_curve(sweeps)
    single = single_steps(steps)
    largest = max(single, key=lambda entry: entry[2])
    smallest = min(single, key=lambda entry: entry[2])
    steps_ps = np.array([step for _, _, _, step in steps]) * 1e12
    repeat_ps = repeat * 1e12

    table = band_table(periods, ends)
    boundaries = list(range(BANDS - 1))
    overlaps = band_overlaps(table, boundaries)
    worst = min(overlaps, key=overlaps.get)
    ratio = span_to_step(table, boundaries)

    fit = fit_summary(corner, table, [periods[legs] for legs in FILL_LEGS], steps)
    fit.update({"probe_period_ps": shape.period_00 * 1e12, "probe_period_0_60_ps": shape.period_0m * 1e12,
                "probe_period_0_120_ps": shape.period_0f * 1e12,
                "probe_period_31_0_ps": shape.period_310 * 1e12,
                "probe_launch_ps": [shape.launch_0 * 1e12, shape.launch_31 * 1e12],
                "probe_ring_ma": ring_ma, "repeat_ps": repeat_ps,
                "fine_step_max": {"band": largest[0], "to_legs": largest[1], "ps": largest[2]},
                "fine_step_min": {"band": smallest[0], "to_legs": smallest[1], "ps": smallest[2]},
                "band_overlap_pct": {f"{b}/{b + 1}": {"level": join_level(b), "pct": overlaps[b]} for b in overlaps},
                "band_overlap_min": {"bands": [worst, worst + 1], "pct": overlaps[worst]},
                "fine_span_to_band_step": ratio,
                "sweep": {run: [{**w, "period": w["period"] * 1e12} for w in found] for run, found in sweeps.items()},
                "bands": [{**w, "label": list(w["label"]), "period": w["period"] * 1e12} for w in ends]})
    (sr.workdir() / "dco_fit.json").write_text(json.dumps(fit, indent=1, default=str))

    print(f"least band overlap at bands {worst}/{worst + 1}: "
          + ", ".join(f"{b}/{b + 1} {pct:.1f} %" for b, pct in overlaps.items()), file=sys.stderr)
    sr.report(fmin_ghz=1e-9 / table[BANDS - 1][1], fmax_ghz=1e-9 / table[0][0], band_overlap_pct=overlaps[worst],
              band_overlap_min_band=worst, fine_span_to_band_step=ratio["ratio"],
              band_step_max_ps=ratio["step_ps"], fine_span_min_ps=ratio["span_ps"],
              fine_step_min_ps=smallest[2], fine_step_max_ps=largest[2],
              fine_reversals=int(np.sum(steps_ps <= 0)), repeat_error_ps=repeat_ps)


def fit_summary(corner, table, periods, steps):
    """Straight-line band model and fine curve from the measured points, and codes for three targets."""
    bands = np.array(sorted(table))
    low = np.array([table[b][0] for b in bands])
    high = np.array([table[b][1] for b in bands])
    fill_legs = np.array(FILL_LEGS)
    fill_periods = np.array(periods)
    shape = (fill_periods - fill_periods[0]) / (fill_periods[-1] - fill_periods[0])

    def period(band, legs):
        start = np.interp(band, bands, low)
        span = np.interp(band, bands, high - low)
        return start + span * np.interp(legs, fill_legs, shape)

    codes = {}
    for target in (2.0, 3.0, 3.5):
        goal = 1e-9 / target
        best = None
        for band in range(32):
            if not period(band, 0) <= goal <= period(band, 120):
                continue
            grid = np.arange(121)
            legs = int(grid[np.argmin(np.abs([period(band, g) - goal for g in grid]))])
            if best is None or abs(legs - 60) < abs(best[1] - 60):
                best = (band, legs)
        codes[f"{target:.1f}GHz"] = best
    return {
        "corner": corner,
        "source": "schematic, dco bench (LDO and DCO), every band at both fine ends",
        "T0_ps": table[0][0] * 1e12,
        "Tc_ps": (table[31][0] - table[0][0]) / 31 * 1e12,
        "Tc_band0_to_1_ps": (table[1][0] - table[0][0]) * 1e12,
        "fine_range_ps": {str(b): (table[b][1] - table[b][0]) * 1e12 for b in bands},
        "leg_step_mean_ps": (periods[-1] - periods[0]) / 120 * 1e12,
        "leg_steps_ps": [{"band": band, "legs": [low, high], "ps": step * 1e12} for band, low, high, step in steps],
        "band_periods_ps": {str(b): [table[b][0] * 1e12, table[b][1] * 1e12] for b in bands},
        "codes_band_legs": codes,
    }


if __name__ == "__main__":
    # signoff runs the bench with no argument, so the make target names the part in DCO_BENCH_PART
    parts = sys.argv[1:] or os.environ.get("DCO_BENCH_PART", "").split()
    try:
        if parts == ["slope"]:
            slope_main()
        elif parts:
            raise sr.SimulationError(f"unknown part {' '.join(parts)}; the one part is slope")
        else:
            main()
    except (sr.SimulationError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
