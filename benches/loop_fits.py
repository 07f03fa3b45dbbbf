"""Light fits of the loop bench on transistors: the band and fine slope at 3.0 GHz, the preset, the divider's
first edge, the reference buffer and the detector's flip point."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loop_decks import (BRIDGE_EDGE, CODE_R, N, OPTIONS, RAMP, T_REF, T_TARGET, boot_load, held_nodes, held_values,
                        initial, legs_to_fine)
from spicerun import SimulationError, crossings, read_raw, run, run_all, sample

FLIP_ERRORS = (-10e-12, -5e-12, 0.0, 5e-12)    # first trials of the flip search, fb minus reference
FLIP_RESOLUTION = 1.2e-12     # bracket width at which the flip search stops
FLIP_ROUNDS = 5
FLIP_READ = 0.2e-9            # the decision is read this long after the reference edge
FLIP_BUFFER = 22e-12          # reference buffer delay, only to place the trials near their aim
RING_START = 0.2e-9            # enable edge of the fit runs
CLOCK_START = 1e-9             # first reference edge of the fit runs
LOAD_GUESS = 0.35e-3           # vdco domain at 3.0 GHz, for the LDO state that the fits start from
BAND_RUN = 2.0e-9              # band pick runs on a bench supply, read from BAND_SETTLE on
BAND_SETTLE = 0.6e-9
DOMAIN_RUN = 3.0e-9            # fit runs of the whole vdco domain, read from DOMAIN_SETTLE on
FIRST_RUN = 4.8e-9             # runs on to the divider's first edge, a modulus after its release
FLIP_MODULUS = 8               # the shortest modulus brings the flip search's feedback edge soonest
DOMAIN_SETTLE = 1.6e-9
# The preset runs start settled and are read over one whole divider cycle from PRESET_SETTLE on. The period
# repeats a pattern of +-0.1 ps over the divider's N states, which left windows of a few periods 0.03 to
# 0.05 ps off, and the loop's pull-in rate moves by N times that.
PRESET_RUN = 5.2e-9
PRESET_SETTLE = 0.7e-9
SNAPSHOT_FIT = 0.15e-9         # the fit runs' nodes are read this long after a zero start, before the ring starts


def ring_deck(c, band, steps, vdco, raw, full=False, t_segment=2.4e-9, ldo=None, stopped=None, load=None,
              write_all=False):
    """The ring at one band; each step is (fine legs, bb_now, vdco) held for one segment.

    full adds the LDO and every block on vdco, with dco_en and div_sync released together as the logic does.
    With stopped (node voltages of the stopped domain) and load (the running domain's current) it starts as the
    transistor run does, from an operating point with the LDO where it holds the running load."""
    vdd = c["vdd"]
    lines = [f"Vdd vdd 0 {vdd:.4g}"]
    if full:
        lines += [
            f"Vrefsrc vref_src 0 {c['vref']:.4g}",
            "Rvref vref_src vref 10k",
            f"Vldo_en s_ldo_en 0 {vdd:.4g}",
            "Rldo_en s_ldo_en ldo_en 500",
            "Xldo vdd 0 vref ldo_en ldo_out ldo",
            "Vload ldo_out vdco 0",
            initial(ldo, outputs=("ldo_out", "vdco")),
        ]
    else:
        levels = [v for _, _, v in steps]
        points = " ".join(f"{k * t_segment + 0.3e-9:.5e} {levels[max(k - 1, 0)]:.4g} {k * t_segment + 0.35e-9:.5e} {v:.4g}"
                          for k, v in enumerate(levels))
        lines += [f"Vdco vdco 0 pwl({points})"]

    def code_source(name, values):
        points, previous = [], vdd if values[0] else 0
        for k, value in enumerate(values):
            level = vdd if value else 0
            points += [f"{k * t_segment + 0.02e-9:.5e} {previous:.4g}",
                       f"{k * t_segment + 0.02e-9 + BRIDGE_EDGE:.5e} {level:.4g}"]
            previous = level
        return f"V{name} s_{name} 0 pwl({' '.join(points)})\nR{name} s_{name} {name} {CODE_R:.4g}"

    stages = [legs_to_fine(legs) for legs, _, _ in steps]
    for i in range(32):
        lines.append(code_source(f"f{i}", [(stage[i // 4] >> (i % 4)) & 1 for stage in stages]))
    for i in range(5):
        lines.append(code_source(f"b{i}", [(band >> i) & 1] * len(steps)))
    lines.append(code_source("bbn", [bb for _, bb, _ in steps]))
    start = RING_START
    lines += [
        f"Ven s_en 0 pwl(0 0 {start:.4g} 0 {start + BRIDGE_EDGE:.4g} {vdd:.4g})",
        "Ren s_en dco_en 500",
        f"Vprop s_prop 0 {vdd:.4g}",
        "Rprop s_prop prop_en 500",
        f"Xdco dco_en b0 b1 b2 b3 b4 {' '.join(f'f{i}' for i in range(32))} bbn prop_en out vdco 0 dco",
    ]
    if full:
        lines += [
            f"Vsync s_sync 0 pwl(0 {vdd:.4g} {start:.4g} {vdd:.4g} {start + BRIDGE_EDGE:.4g} 0)",
            "Rsync s_sync sync 500",
            *[f"Vp{i} dp{i} 0 {vdd if ((N - 8) >> i) & 1 else 0:.4g}" for i in range(3)],
            f"Vclock s_clock 0 pulse(0 {vdd:.4g} {CLOCK_START:.4g} {RAMP:.3g} {RAMP:.3g} {T_REF / 2 - RAMP:.4g} {T_REF:.4g})",
            "Rclock s_clock refpad 50",
            "Cpad refpad 0 0.5f",
            "Xrefbuf refpad clk_ref vdd 0 refbuf",
            "Cclock_load clk_ref 0 2f",
            "Xretime_load outp outn clk_ref bb_load bb_late vdd 0 retime",
            "Xprescaler out dco_en q0 q1 q2 q3 pclk vdco 0 prescaler",
            "Xcapture clk_ref out q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco 0 capture",
            "Xdivider out dp0 dp1 dp2 sync fb fb_b vdco 0 divider",
            f"Vgate s_gate 0 {vdd:.4g}",
            "Rgate s_gate gate_en 500",
            "* The output gate's supply is metered: the settling run holds the gate as transistors and",
            "* takes the rest of the domain's current from this fit.",
            "Vgate_supply vdco vdco_gate 0",
            "Xgate out gate_en dco_en ack gated vdco_gate 0 outgate",
            "Xshift_out gated gated_hi vdco vdd 0 lvlshift",
            "Xshift_dco out dco_hi vdco vdd 0 lvlshift",
            "Cshift gated_hi 0 1f",
            "Xshift_pclk pclk pclk_hi vdco vdd 0 lvlshift",
            "Xshift_strobe strobe strobe_hi vdco vdd 0 lvlshift",
            *[f"Xshift_phase{k} p{k} ph_hi{k} vdco vdd 0 lvlshift" for k in range(4)],
            "Xshift_ack ack ack_hi vdco vdd 0 lvlshift",
            "Xsense_load clk_ref fb fb_b outp outn vdd 0 sense_amp",
        ]
    else:
        lines += ["Nout_p out_load out vdco vdco pmos_lvt l=20n nfin=2", "Nout_n out_load out 0 0 nmos_lvt l=20n nfin=2"]
    saves = ["out", "vdco"] + (["fb", "fb_b", "clk_ref", "i(vload)", "i(vgate_supply)"] if full else ["i(vdco)"])
    t_stop = len(steps) * t_segment
    start = "uic"
    if full and stopped is not None:
        lines += [*held_nodes(stopped), boot_load("vdco", "dco_en", load, vdd)]
        start = ""
    saved = [] if write_all else [f"save {' '.join(saves)}"]
    lines += [OPTIONS, ".control", "set filetype=binary", *saved, f"tran 0.5p {t_stop:.5e} 0 1p {start}",
              f"write {raw} {'all' if write_all else ' '.join(saves)}", ".endc"]
    return "\n".join(lines)


def settled_run(c, head, folder, band, step, raw, name, state, load, span):
    """A run of the whole domain from a settled start: a snapshot of the stopped domain from zero, then the run
    from an operating point held there, with the LDO at its running state."""
    run(head + ring_deck(c, band, [step], 0.6, f"{name}_stopped.raw", full=True, ldo=state, t_segment=SNAPSHOT_FIT,
                         write_all=True), f"{name}_stopped")
    stopped = held_values(read_raw(folder / f"{name}_stopped.raw"),
                          exclude=("xldo.", "vdco", "ldo_out", "vref", "ldo_en", "vdd", "s_", "dp"))
    return run(head + ring_deck(c, band, [step], 0.6, raw, full=True, ldo=state, t_segment=span, stopped=stopped,
                                load=load), name)


def transition(t, v, rising):
    """Median 10 to 90 % time of the edges of one direction."""
    swing = v.max()
    start = crossings(t, v, (0.1 if rising else 0.9) * swing, rising)
    finish = crossings(t, v, (0.9 if rising else 0.1) * swing, rising)
    spans = []
    for begin in start:
        end = finish[(finish > begin) & (finish < begin + 50e-12)]
        if end.size:
            spans.append(end[0] - begin)
    if not spans:
        raise SimulationError("no full ring edge in the fit run")
    return float(np.median(spans))


def flip_deck(c, vdco, edges, delay, stop, raw):
    """The divider on a clean clock at the target period with the ring's edges, with the reference buffer,
    detector and the capture's load on the reference. A first reference pulse exercises the detector, and the
    next reference edge comes at delay."""
    vdd = c["vdd"]
    pulse = [0, 0, RING_START / 4, 0, RING_START / 4 + RAMP, vdd, 3 * RING_START / 4, vdd, 3 * RING_START / 4 + RAMP, 0,
             delay, 0, delay + RAMP, vdd, delay + T_REF / 2, vdd]
    return "\n".join([
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vdco vdco 0 {vdco:.6g}",
        f"Vclock clock 0 pulse(0 {vdco:.6g} {RING_START:.4g} {edges[0]:.4g} {edges[1]:.4g} "
        f"{T_TARGET / 2 - edges[0]:.6e} {T_TARGET:.6e})",
        f"Vsync s_sync 0 pwl(0 {vdd:.4g} {RING_START / 2:.4g} {vdd:.4g} {RING_START / 2 + BRIDGE_EDGE:.4g} 0)",
        "Rsync s_sync sync 500",
        *[f"Vp{i} dp{i} 0 {vdd if ((FLIP_MODULUS - 8) >> i) & 1 else 0:.4g}" for i in range(3)],
        "Xdivider clock dp0 dp1 dp2 sync fb fb_b vdco 0 divider",
        f"Vslow refsrc 0 pwl({' '.join(f'{value:.6e}' for value in pulse)})",
        "Rsource refsrc refpad 50",
        "Cpad refpad 0 0.5f",
        "Xrefbuf refpad clk_ref vdd 0 refbuf",
        "Xsense clk_ref fb fb_b outp outn vdd 0 sense_amp",
        "Xretime outp outn clk_ref bb_now bb vdd 0 retime",
        "* clk_ref loads: the capture block's first sampling stage (three fins) and the logic's clock input",
        "Ccapture_load clk_ref 0 0.2f",
        "Cclock_load clk_ref 0 2f",
        OPTIONS,
        ".control",
        "set filetype=binary",
        "save fb clk_ref bb_now",
        f"tran 0.5p {stop:.6e} 0 1p uic",
        f"write {raw} fb clk_ref bb_now",
        ".endc",
    ])


def flip_error(c, folder, head, vdco, edges, first_edge):
    """Feedback edge minus reference edge at which the detector's decision flips, on the divider's own outputs.

    Each trial reads its own feedback and reference edges, and the next round is placed from the feedback edge
    and buffer delay that the last one read. A round of four runs side by side brackets the flip, and the next
    narrows it to a fifth. A bracket that misses the flip is widened on the side it points to."""
    vdd = c["vdd"]
    edge, buffer = RING_START + first_edge, FLIP_BUFFER
    known, errors = [], list(FLIP_ERRORS)
    for turn in range(FLIP_ROUNDS):
        stop = edge - min(errors) + FLIP_READ + 0.05e-9
        delays = [edge - error - buffer - RAMP / 2 for error in errors]
        run_all([(head + flip_deck(c, vdco, edges, delay, stop, f"flip{turn}_{k}.raw"), f"flip{turn}_{k}")
                 for k, delay in enumerate(delays)])
        feedbacks, buffers = [], []
        for k, delay in enumerate(delays):
            data = read_raw(folder / f"flip{turn}_{k}.raw")
            feedback = crossings(data["time"], data["fb"], 0.3)
            clock = crossings(data["time"], data["clk_ref"], vdd / 2)
            feedback, clock = feedback[feedback > 2 * RING_START], clock[clock > 2 * RING_START]
            if feedback.size == 0 or clock.size == 0:
                raise SimulationError(f"flip search: no feedback or reference edge in run flip{turn}_{k}")
            feedbacks.append(feedback[0])
            buffers.append(clock[0] - delay - RAMP / 2)
            early = bool(sample(data["time"], data["bb_now"], clock[0] + FLIP_READ) > vdd / 2)
            known.append((float(feedback[0] - clock[0]), early))
        edge, buffer = float(np.median(feedbacks)), float(np.median(buffers))
        known.sort()
        decisions = [decision for _, decision in known]
        turns = sum(first != second for first, second in zip(decisions, decisions[1:]))
        if turns > 1:
            raise SimulationError(f"flip search: decisions {decisions} at {[round(e * 1e12, 2) for e, _ in known]} ps "
                                  "change more than once")
        if turns == 0:
            side = known[-1][0] if decisions[0] else known[0][0]
            step = 12e-12 if decisions[0] else -12e-12
            errors = [side + step * (k + 1) for k in range(4)]
            continue
        last = decisions.index(False) - 1
        low, high = known[last][0], known[last + 1][0]
        if high - low <= FLIP_RESOLUTION:
            return 0.5 * (low + high)
        errors = list(np.linspace(low, high, 6)[1:-1])
    raise SimulationError(f"flip search: no flip within {FLIP_RESOLUTION * 1e12:.1f} ps after {FLIP_ROUNDS} rounds: "
                          f"{[(round(e * 1e12, 2), d) for e, d in known]}")


def segment_periods(data, steps, t_segment, settle=0.9e-9, count=None):
    """Mean ring period, vdco and supply current in the steady part of each segment, the current with and
    without the output gate's share; over the first count periods of that part where count is given."""
    t = data["time"]
    rising = crossings(t, data["out"], 0.3)
    current = data.get("i(vload)", data.get("i(vdco)"))
    gate = data.get("i(vgate_supply)", np.zeros_like(t))
    found = []
    for k in range(len(steps)):
        start, stop = k * t_segment + settle, (k + 1) * t_segment
        edges = rising[(rising > start) & (rising < stop)]
        if edges.size < 3:
            raise SimulationError(f"ring segment {k}: {edges.size} edges, the ring did not run")
        if count is not None:
            if edges.size < count + 1:
                raise SimulationError(f"ring segment {k}: {edges.size - 1} periods, fewer than the {count} read")
            edges = edges[:count + 1]
        span = (t >= edges[0]) & (t <= edges[-1])
        mean = lambda v: float(np.trapezoid(v[span], t[span]) / (t[span][-1] - t[span][0]))
        found.append({"period": float((edges[-1] - edges[0]) / (edges.size - 1)), "vdco": mean(data["vdco"]),
                      "current": abs(mean(current)), "without_gate": abs(mean(current - gate)), "edges": edges})
    return found


def ldo_state(c, head, load):
    """DC state of the LDO alone on a steady load. The loop decks have no operating point that ngspice finds
    reliably (the counters' dynamic nodes with the ring stopped), so they start from this state with uic."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no .subckt ldo in the netlist")
    nets = set()
    for line in found[2].splitlines():
        words = line.split()
        if words and words[0][0] in "NnRrCc":
            nets.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    nets = sorted(nets - set(found[1].split()) - {"0"})
    probes = ["v(vdco)", "v(vref)"] + [f"v(xldo.{net})" for net in nets]
    deck = "\n".join([head, f"Vdd vdd 0 {c['vdd']:.4g}", f"Vrefsrc vref_src 0 {c['vref']:.4g}",
                      "Rvref vref_src vref 10k", f"Ven en 0 {c['vdd']:.4g}", "Xldo vdd 0 vref en vdco ldo",
                      f"Iload vdco 0 {load:.6g}", ".control", "op", f"print {' '.join(probes)}", ".endc"])
    log = run(deck, "ldo_state")
    state = {}
    for probe in probes:
        value = re.search(rf"^{re.escape(probe)}\s*=\s*(\S+)", log, re.M)
        if not value:
            raise SimulationError(f"LDO state: {probe} not printed")
        state[probe[2:-1]] = float(value[1])
    if abs(state["vdco"] - c["vref"]) > 0.05:
        raise SimulationError(f"LDO state: vdco {state['vdco']:.3f} V at {load * 1e3:.2f} mA")
    state["ldo_en"] = c["vdd"]
    return state


def fits(c, folder, head):
    """Light fits of the ring at this corner: the band for 3.0 GHz, then T(f, vdco), the proportional step, the
    load current, the divider's first edge after its release and the reference buffer's delay."""
    # Band nearest 3.0 GHz at mid code, from two bands, on the vdco that the LDO holds at about the domain's
    # load. At ss that is 11 mV above 0.60 V, some 9 ps of period, and a preset found at 0.60 V lands tens of
    # legs away, where the fine line is no longer straight.
    segment = 2.4e-9
    start = ldo_state(c, head, LOAD_GUESS)
    vdco = start["vdco"]
    probe = [(60, 0, vdco)]
    bands = (2, 12)
    run_all([(head + ring_deck(c, band, probe, 0.6, f"band{band}.raw", t_segment=BAND_RUN), f"fit_band{band}")
             for band in bands])
    probes = [segment_periods(read_raw(folder / f"band{band}.raw"), probe, BAND_RUN, settle=BAND_SETTLE)[0]
              for band in bands]
    mid = np.array([found["period"] for found in probes])
    per_band = (mid[1] - mid[0]) / (bands[1] - bands[0])
    if per_band <= 0:
        raise SimulationError(f"band {bands[1]} is not slower than band {bands[0]}: {mid * 1e12} ps")
    band = int(round(bands[0] + (T_TARGET - mid[0]) / per_band))
    if not 0 <= band <= 31:
        raise SimulationError(f"no band reaches {T_TARGET * 1e12:.1f} ps: {mid * 1e12} ps at bands {bands}")
    guess = int(np.clip(60 + (T_TARGET - (mid[0] + per_band * (band - bands[0]))) / (per_band / 60), 8, 112))
    first, second = guess - 8, guess + 8

    # Around the preset: the whole vdco domain on the LDO, one run a code so that they run side by side, and
    # the ring alone on two supplies. The ring on the LDO takes about 1.3 ns to settle after its start, and
    # a period read inside that time came out 0.15 to 0.2 ps long, so these runs are read from 1.6 ns on.
    domain = [(first, 0, vdco), (second, 0, vdco)]
    supply = [(guess, 0, vdco - 0.01), (guess, 0, vdco + 0.01)]
    run_all([(head + ring_deck(c, band, [step], 0.6, f"domain{k}.raw", full=True, ldo=start,
                               t_segment=FIRST_RUN if k == 0 else DOMAIN_RUN), f"fit_domain{k}")
             for k, step in enumerate(domain)]
            + [(head + ring_deck(c, band, supply, 0.6, "supply.raw"), "fit_supply")])
    domain_data = read_raw(folder / "domain0.raw")
    near = [segment_periods(read_raw(folder / f"domain{k}.raw"), [step], DOMAIN_RUN, settle=DOMAIN_SETTLE)[0]
            for k, step in enumerate(domain)]
    rails = segment_periods(read_raw(folder / "supply.raw"), supply, segment)
    per_volt = -(rails[1]["period"] - rails[0]["period"]) / ((rails[1]["vdco"] - rails[0]["vdco"])
                                                             * 0.5 * (rails[0]["period"] + rails[1]["period"]))

    # The loop decks start the LDO from its DC state at the domain's own load, and vdco settles there,
    # while the fit's segments ran a little off it. A millivolt is nearly a picosecond of period, far more
    # than the proportional step, so every fitted period is moved to that vdco.
    state = ldo_state(c, head, near[0]["current"])
    held = lambda found: found["period"] * (1 - per_volt * (state["vdco"] - found["vdco"]))
    at_run = [held(found) for found in near]
    per_leg_wide = (at_run[1] - at_run[0]) / (second - first)
    if per_leg_wide <= 0:
        raise SimulationError(f"fine slope {per_leg_wide * 1e12:.3f} ps per leg at band {band} is not positive")

    # load of the vdco domain against the period, the output gate left out
    i1, i2, t1, t2 = near[0]["without_gate"], near[1]["without_gate"], near[0]["period"], near[1]["period"]
    charge = (i1 - i2) / (1 / t1 - 1 / t2)
    static = i1 - charge / t1
    if charge <= 0 or static < 0:
        charge, static = 0.5 * (i1 * t1 + i2 * t2), 0.0

    # the divider's first edge after the common release, counted in ring edges, and the reference buffer
    divider_first, divider_delay, _ = first_edges(domain_data)
    t = domain_data["time"]
    feedback = crossings(t, domain_data["fb"], 0.3)
    feedback = feedback[feedback > RING_START]
    clock = crossings(t, domain_data["clk_ref"], c["vdd"] / 2)
    clock = clock[clock > CLOCK_START]
    if clock.size == 0:
        raise SimulationError("the reference buffer gave no edge in the fit run")

    # The detector compares fb with fb_b, so it sees the feedback edge where the two cross, not where fb
    # alone crosses mid-rail. The skew between them is recorded with the fit, to watch the divider's
    # matched outputs. The ring's own edges, 0 to 100 %, clock the divider in the search for the detector's flip.
    ring_edges = [1.25 * transition(t, domain_data["out"], rising) for rising in (True, False)]
    complement = crossings(t, domain_data["fb_b"], 0.3, rising=False)
    complement = complement[complement > feedback[0] - T_TARGET / 2]
    if complement.size == 0:
        raise SimulationError("fb_b never fell after the first feedback edge in the fit run")
    flip_edge = (FLIP_MODULUS + divider_first - N - 1) * T_TARGET + divider_delay

    # The preset's legs, on the 16-leg slope and a proportional step of about one leg
    legs = int(np.floor(first + (T_TARGET - per_leg_wide / 2 - at_run[0]) / per_leg_wide))
    if not 1 <= legs <= 118:
        raise SimulationError(f"preset legs {legs} out of range at band {band}")

    # The preset itself, beside the flip search: the domain at the preset's legs from the LDO state that the
    # loop decks start from, which also times the divider's first edge there, one leg more, and the
    # proportional leg on. The fine line bends at the stage boundaries, and at ff one leg's step lies
    # anywhere from 0.13 to 0.27 ps, so the step that the dither toggles is read at the dithered leg itself.
    # The proportional leg's own step changes with the fine code too (0.216 ps at 70 legs and 0.263 at 71 at
    # ff), so it is read at both legs that the dither visits.
    points = {(code, bb): PRESET_RUN for code in (legs, legs + 1) for bb in (0, 1)}

    def preset_runs(wanted):
        with ThreadPoolExecutor(max_workers=len(wanted)) as runs:
            jobs = [runs.submit(settled_run, c, head, folder, band, (code, bb, state["vdco"]),
                                f"preset_{code}_{bb}.raw", f"fit_preset_{code}_{bb}", state, near[0]["current"], span)
                    for (code, bb), span in wanted.items()]
            return [job.result() for job in jobs]

    with ThreadPoolExecutor(max_workers=2) as pool:
        flip_job = pool.submit(flip_error, c, folder, head, state["vdco"], ring_edges, flip_edge)
        preset_job = pool.submit(preset_runs, points)
        flip, _ = flip_job.result(), preset_job.result()
    periods = {}

    def read_preset(code, bb):
        found = segment_periods(read_raw(folder / f"preset_{code}_{bb}.raw"), [(code, bb, state["vdco"])],
                                PRESET_RUN, settle=PRESET_SETTLE, count=N)[0]
        periods[(code, bb)] = held(found)
        return found

    at_legs = read_preset(legs, 0)
    for code, bb in ((legs + 1, 0), (legs, 1), (legs + 1, 1)):
        read_preset(code, bb)
    prop = periods[(legs, 1)] - periods[(legs, 0)]
    preset_data = read_raw(folder / f"preset_{legs}_0.raw")
    preset_first, _, first_feedback = first_edges(preset_data)
    if preset_first != divider_first:
        raise SimulationError(f"the divider's first edge comes on ring edges {divider_first} and {preset_first} "
                              f"at {first} and {legs} legs")
    # The run starts settled as the transistor run does, and each period up to that edge is moved to the
    # vdco that the LDO holds, which leaves what is left of the ring's own start.
    first_feedback -= start_sag(preset_data, state["vdco"], per_volt)

    # In lock bb keeps the proportional leg on about half the time, so the preset puts the target
    # period half a proportional step above the ring's period without it. In the last gear that step, one
    # leg, is all that moves the phase within a cycle, so a preset rounded to whole legs could leave the
    # ring up to half of it off the target, and the loop would drift toward one side. The preset therefore
    # takes the accumulator's four fractional bits too, and the dither centres the ring within 1/32 leg.
    # Where the fraction falls outside the leg read, the next leg is run and the preset read again.
    base = legs
    for _ in range(2):
        step = periods[(base + 1, 0)] - periods[(base, 0)]
        if step <= 0:
            raise SimulationError(f"leg {base + 1} at band {band} does not slow the ring: {step * 1e12:.3f} ps")
        exact = base + (T_TARGET - prop / 2 - periods[(base, 0)]) / step
        moved = int(np.floor(exact))
        if moved == base:
            break
        if abs(moved - legs) > 2 or not 0 <= moved <= 119:
            raise SimulationError(f"the preset runs at {legs} legs put the preset at {exact:.2f} legs")
        base = moved
        extra = {(code, bb): PRESET_RUN for code in (base, base + 1) for bb in (0, 1) if (code, bb) not in periods}
        preset_runs(extra)
        for code, bb in extra:
            read_preset(code, bb)
    else:
        raise SimulationError(f"the preset moved twice from {legs} legs, to {exact:.2f}")
    fraction = min(int(round((exact - base) * 16)), 15)
    per_leg = step
    prop = periods[(base, 1)] - periods[(base, 0)]
    prop_per_leg = periods[(base + 1, 1)] - periods[(base + 1, 0)] - prop
    period = periods[(base, 0)] + per_leg * fraction / 16
    # Until the first reference edge the ring runs at the whole leg count, as the dither starts there. The
    # first feedback edge was read at the preset run's legs and is moved by the periods between.
    period_start = periods[(base, 0)]
    first_feedback += (divider_first - 1) * (periods[(base, 0)] - periods[(legs, 0)])
    return {
        "band": band, "legs": base, "fraction": fraction, "period": period, "period_start": period_start,
        "per_leg": per_leg, "per_leg_wide": per_leg_wide, "per_band": per_band, "prop": prop,
        "prop_per_leg": prop_per_leg,
        "per_volt": per_volt, "vdco": state["vdco"], "ldo": state, "load_static": static, "load_charge": charge,
        "domain_current": near[0]["current"], "divider_first": divider_first, "divider_delay": divider_delay,
        "first_feedback": first_feedback,
        "preset_run": {"legs": legs, "period": at_legs["period"], "vdco": at_legs["vdco"],
                       "held": {f"{code}_{bb}": value for (code, bb), value in periods.items()}},
        "refbuf_delay": float(clock[0] - CLOCK_START - RAMP / 2), "band_mid_ps": [float(x) for x in mid * 1e12],
        "output_skew": float(complement[0] - feedback[0]), "ring_edges": ring_edges, "flip_error": flip,
    }


def start_sag(data, held, per_volt):
    """Time that the ring lost up to the divider's first edge by running below the held vdco."""
    t = data["time"]
    feedback = crossings(t, data["fb"], 0.3)
    ring = crossings(t, data["out"], 0.3)
    feedback, ring = feedback[feedback > RING_START], ring[ring > RING_START]
    ring = ring[ring <= feedback[0]]
    lost = 0.0
    for begin, end in zip(ring[:-1], ring[1:]):
        span = (t >= begin) & (t <= end)
        vdco = np.trapezoid(data["vdco"][span], t[span]) / (t[span][-1] - t[span][0])
        lost += (end - begin) * per_volt * (held - vdco)
    return lost


def first_edges(data):
    """Ring edge that the divider's first feedback edge follows, its delay after that edge, and the time
    from the ring's first edge."""
    t = data["time"]
    feedback = crossings(t, data["fb"], 0.3)
    ring = crossings(t, data["out"], 0.3)
    feedback, ring = feedback[feedback > RING_START], ring[ring > RING_START]
    if feedback.size == 0:
        raise SimulationError("the divider gave no feedback edge in the fit run")
    before = np.nonzero(ring < feedback[0])[0]
    if before.size == 0:
        raise SimulationError("feedback edge before the first ring edge in the fit run")
    return int(before[-1] + 1), float(feedback[0] - ring[before[-1]]), float(feedback[0] - ring[0])
