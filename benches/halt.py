"""Halt, band change, shortest halt and wake, a second halt, and a long halt, on the LDO, the DCO and the output path at 3.5 GHz."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SimulationError, corner, crossings, header, read_wrdata, report, run, workdir  # noqa: E402

PARENTS = ("dco",)

# Operating point
TARGET_PERIOD = 1 / 3.5e9
AIM_PERIOD = 288e-12
SLOWER_BANDS = 2
LEGS = 120

# Control pins: vdd-level sources with real edges behind a resistance
EDGE = 20e-12
PIN_OHMS = 1e3

# Sequence steps. The logic acts on reference edges (4 ns). A halt released before halted asserts wakes
# from HALT_STOP on the next edge, so dco_en can be low for one reference period. A start in lock opens
# the gate with dco_en, and a halt taken on the next edge closes it one reference period later
# (amadco_sequencer.sv, CLOSE, HALT_STOP and SET_BAND). The logic then waits at least three edges for
# ack to fall while the ring runs on behind the closed gate, which we shorten to ACK_WAIT. ack rose
# 0.65 to 0.67 ns after the first enable edge and fell 0.56 to 0.70 ns after gate_en at tt and ss.
REFERENCE_PERIOD = 4e-9
RUN_STEP = 1.0e-9
ACK_WAIT = 1.1e-9
SHORTEST_HALT = REFERENCE_PERIOD
SHORTEST_WAKE = REFERENCE_PERIOD
RING_STOP = 0.6e-9
TAIL = 0.3e-9

# Loads. The prescaler, capture and divider clock inputs hold 61 fins of gate, about 3.5 fF.
SPINE_LOAD = 20e-15
CLOCK_INPUTS = 4e-15
ACK_LOAD = 1e-15

# Every run starts from zero with the ring stopped and the LDO at its own DC state, and the rest of the
# domain settles before the first enable edge.
RING_START = 0.6e-9
# vdco may move this much while the stopped domain charges from zero. The first picoseconds, in which
# the domain's own nodes charge, are left out.
SETTLE_DRIFT = 5e-3
SETTLE_SKIP = 10e-12

# Characterization run, which also holds the gate powered up open. Its LDO starts at the load the domain
# draws near 3.5 GHz (0.34 mA at tt), so the codes are found on about the vdco the sequence runs at.
# From the stopped state vdco sits 26 mV higher at ss.
LOAD_GUESS = 0.35e-3
SETTLE_PERIODS = 1
MEASURED_PERIODS = 1
PROBE_BAND = 2
PROBE_WINDOW = 1.0e-9
LEGS_WINDOW = 1.1e-9

# Long halt. The domain starts from its own operating point at the 3.5 GHz codes, with the ring stopped
# and the gate closed, so the LDO sits at its halted level. vdco is highest at the wake and falls back
# from there, so the transistor run holds one reference period of DCO cycles. The slow return of vdco
# (tens of ns at ss) is run on the LDO alone, with the domain's current replayed and then held at its
# running mean. "Back" means within 1 % of the running level, "settled" within a tenth of the excursion
# and no closer than 10 uV.
LONG_WAKE = 0.3e-9
LONG_CYCLES = 14
# The LDO's nets are held at its own DC state for the operating point, because at ff the whole deck found
# none, at tight tolerances or with the LDO only seeded. The run is held first at no load and measures
# the halted domain's current before the wake (0.08 uA at ff, 20 uA at ss). If the LDO's state at that
# load is further than HOLD_MATCH from the held one, the run is repeated once, held at that state.
HOLD_MATCH = 20e-6
HOLD_TRIES = 2
RECOVERY_LIMIT = 1e-6
RECOVERY_STEP = 50e-12
RUNNING_SHARE = 0.1
BACK_FRACTION = 0.01
SETTLE_FRACTION = 0.1
SETTLE_FLOOR = 10e-6

# Judging: low means under a tenth of the rail, still means under a twentieth peak to peak
LOW_FRACTION = 0.1
STILL_FRACTION = 0.05
PULSE_FRACTION = 0.2

# Element letters and how many of their fields after the name are nets
NET_COUNTS = {"M": 4, "N": 4, "R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "D": 2, "Q": 3, "E": 4, "G": 4,
              "F": 2, "H": 2, "B": 2, "S": 4, "W": 2}


def fine_codes(legs):
    """Stage codes for a leg count, spread as the logic does: stage i gets floor((legs + i) / 8)."""
    return [(legs + i) // 8 for i in range(8)]


def pin_levels(band, legs, dco_en):
    """Logic level of every DCO control pin for one band, leg count and enable."""
    levels = {"dco_en": dco_en, "bb_now": 0, "prop_en": 0}
    for bit in range(5):
        levels[f"b{bit}"] = (band >> bit) & 1
    for stage, code in enumerate(fine_codes(legs)):
        for bit in range(4):
            levels[f"f{4 * stage + bit}"] = (code >> bit) & 1
    return levels


def drive(events, stop):
    """PWL sources for the control pins. events: list of (time, {pin: level}) in time order."""
    names = list(events[0][1])
    lines = []
    for name in names:
        points, level = [], None
        for time, levels in events:
            if name not in levels:
                continue
            value = levels[name]
            if level is None:
                points.append(f"0 {{{value}*vdd}}")
            elif value != level:
                points.append(f"{time:.6e} {{{level}*vdd}} {time + EDGE:.6e} {{{value}*vdd}}")
            level = value
        points.append(f"{stop:.6e} {{{level}*vdd}}")
        lines.append(f"V{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name}_src {name} {PIN_OHMS}")
    return lines


def subckt_nets(text, name, depth=0):
    """Ports and internal nets of one subcircuit in a netlist, with the nets inside its own subcircuits.

    A subcircuit that the netlist does not define adds no inner nets. Its nodes start from zero, and the
    check on vdco before the first enable edge catches a kick."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"no .subckt {name} in the netlist")
    if depth > 8:
        raise SimulationError(f"subcircuit {name} nests too deep")
    ports = [port for port in found.group(1).split() if "=" not in port]
    lines = []
    for line in found.group(2).splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0] not in "*.":
            lines.append(line)

    nets, inner = set(), set()
    for line in lines:
        fields = [field for field in re.sub(r"[()]", " ", line).split() if "=" not in field]
        kind = fields[0][0].upper()
        if kind == "X":
            nets.update(fields[1:-1])
            try:
                _, below = subckt_nets(text, fields[-1], depth + 1)
            except SimulationError as missing:
                if "no .subckt" not in str(missing):
                    raise
                below = []
            inner.update(f"{fields[0].lower()}.{net}" for net in below)
        elif kind in NET_COUNTS:
            nets.update(fields[1:1 + NET_COUNTS[kind]])
        else:
            raise SimulationError(f"{name}: cannot read the nets of {line!r}")
    return ports, sorted((nets - set(ports) - {"0", "gnd"}) | inner)


def ldo_nets():
    """Internal nets of the netlisted ldo, whatever its design calls them."""
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError:
        raise SimulationError("SIGNOFF_NETLIST is not set; run the bench through signoff") from None
    ports, nets = subckt_nets(text, "ldo")
    if len(ports) != 5:
        raise SimulationError(f"the ldo has ports {ports}, expected vdd vss vref en vdco")
    return nets


def ldo_lines(output="vdco"):
    """The LDO on the rail, with vref through its resistance and en high."""
    return [
        "Vref vref_src 0 {vref}",
        "Rref vref_src vref {10k*rscale}",
        "Vldo_en ldo_en_src 0 {vdd}",
        f"Rldo_en ldo_en_src ldo_en {PIN_OHMS}",
        f"Xldo vdd 0 vref ldo_en {output} ldo",
    ]


def read_printed(log, probes):
    """Values that an ngspice print wrote, one 'name = value' a line."""
    values = {}
    for probe in probes:
        found = re.search(rf"^{re.escape(probe.lower())}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SimulationError(f"{probe} not printed")
        values[probe] = float(found.group(1))
    return values


def ldo_state(load, name):
    """DC state of the LDO alone at a steady load, to start a run from.

    A running ring has no operating point and a zero start kicks the pass gate, so the runs that start
    with the ring running start from this state with uic.
    """
    nets = ldo_nets()
    probes = ["v(vdco)", "v(vref)", "v(ldo_en)"] + [f"v(xldo.{net})" for net in nets]
    deck = [f"* halt bench, {name}", header(), "Vdd vdd 0 {vdd}"] + ldo_lines() + [
        f"Iload vdco 0 dc {load:.6e}",
        ".control", "set num_threads=1", "op", "print " + " ".join(probes), "quit", ".endc", ".end"]
    values = read_printed(run("\n".join(deck), name), probes)
    state = {probe[2:-1]: value for probe, value in values.items()}
    if abs(state["vdco"] - corner()["vref"]) > 0.05:
        raise SimulationError(f"LDO state: vdco {state['vdco']:.4f} V at {load * 1e3:.3f} mA")
    return state


def dco_instance():
    fine = " ".join(f"f{k}" for k in range(32))
    return f"Xdco dco_en b0 b1 b2 b3 b4 {fine} bb_now prop_en dco_out vdco 0 dco"


def common_lines(state, metered=False, card=".ic"):
    """Supplies, the LDO, the DCO and the output path into the spine load, the LDO at its DC state.

    metered puts a 0 V source between the LDO's output and vdco to read the domain's current. With card
    ".nodeset" the state only seeds an operating point."""
    output = "ldo_out" if metered else "vdco"
    # vdd starts at its level too. From zero it would step at the first point and couple through the pass
    # device's gate capacitance, which threw vdco 20 to 40 mV high for a fraction of a picosecond.
    values = dict(state) | {"vdd": corner()["vdd"]}
    if metered:
        values["ldo_out"] = state["vdco"]
    return ["Vdd vdd 0 {vdd}"] + ldo_lines(output) + (["Vmeter ldo_out vdco dc 0"] if metered else []) + [
        dco_instance(),
        f"Cclock_inputs dco_out 0 {CLOCK_INPUTS}",
        "Xgate dco_out gate_en dco_en ack gate_out vdco 0 outgate",
        "Xshift gate_out shift_out vdco vdd 0 lvlshift",
        "Xbuf shift_out out_clk vdd 0 outbuf",
        f"Cspine out_clk 0 {SPINE_LOAD}",
        "Xshift_ack ack ack_vdd vdco vdd 0 lvlshift",
        f"Cack ack_vdd 0 {ACK_LOAD}",
        f"{card} " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()),
    ]


def transient(lines, stop, probes, name, uic=True):
    """One transient at a 1 ps maximum step; returns time and the probed waveforms.

    With uic it starts from the .ic state, without it from the deck's operating point at time zero."""
    # KLU with the looser vntol and abstol moved no edge by more than 0.06 ps, against 12 ps of margin on
    # the shortest out_clk period.
    vectors = " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes)
    deck = [f"* halt bench, {name}", header(PARENTS)] + lines + [
        ".option method=trap klu vntol=1e-5 abstol=1e-10",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6e} 0 1p{' uic' if uic else ''}",
        f"wrdata {name}.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    run("\n".join(deck), name)
    time, waves = read_wrdata(workdir() / f"{name}.txt", len(probes))
    return time, dict(zip(probes, waves))


def ring_periods(time, wave, level, start, stop):
    """Periods between rising crossings inside a window, after the ring has settled."""
    rises = crossings(time, wave, level)
    rises = rises[(rises > start) & (rises < stop)]
    if len(rises) < SETTLE_PERIODS + MEASURED_PERIODS + 1:
        raise SimulationError(f"only {len(rises)} DCO edges between {start:.3e} and {stop:.3e} s")
    return np.diff(rises)[SETTLE_PERIODS:SETTLE_PERIODS + MEASURED_PERIODS]


def running_current(time, wave, current, level, start, stop):
    """Frequency and mean current over the whole periods of a window, after the ring has settled."""
    rises = crossings(time, wave, level)
    rises = rises[(rises > start) & (rises < stop)][SETTLE_PERIODS:]
    if len(rises) < 2:
        raise SimulationError(f"only {len(rises)} settled DCO edges between {start:.3e} and {stop:.3e} s")
    inside = (time >= rises[0]) & (time <= rises[-1])
    if inside.sum() < 10:
        raise SimulationError(f"no current samples between {rises[0]:.3e} and {rises[-1]:.3e} s")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return (len(rises) - 1) / (rises[-1] - rises[0]), abs(float(mean))


def load_at(frequency, first, second):
    """Current at a frequency, on the line through two (frequency, current) points."""
    (f1, i1), (f2, i2) = first, second
    if f1 == f2:
        raise SimulationError("the two current windows ran at the same frequency")
    return i1 + (i2 - i1) * (frequency - f1) / (f2 - f1)


def gate_state(closed=True, card=".ic"):
    """The gate's flops at power-up: closed, as after any earlier halt or reset, or open."""
    low = ["qa", "qb", "qg", "mg"]
    high = ["sa", "sb", "sg", "mgb"]
    if not closed:
        low, high = high, low
    return f"{card} " + " ".join([f"v(xgate.{node})=0" for node in low] +
                             [f"v(xgate.{node})={corner()['vref']}" for node in high])


def settled_start(time, waves, rail, vdco, until=RING_START):
    """The ring and out_clk rest low before the first enable edge, and vdco has held its DC state."""
    settling = (until - 0.1e-9, until)
    if not (low_and_still(time, waves["dco_out"], vdco, *settling)
            and low_and_still(time, waves["out_clk"], rail, *settling)):
        raise SimulationError("DCO output or out_clk had not settled low before the first enable edge")
    before = (time >= SETTLE_SKIP) & (time <= until)
    drift = np.abs(waves["vdco"][before] - vdco).max()
    if drift > SETTLE_DRIFT:
        raise SimulationError(f"vdco moved {drift * 1e3:.2f} mV from the LDO state before the first enable edge")


def stand_in(load):
    """A current that holds the LDO at its starting load until the first enable edge, in place of the ring."""
    return f"Iring vdco 0 pwl(0 {load:.6e} {RING_START:.6e} {load:.6e} {RING_START + EDGE:.6e} 0)"


def characterize(state, load):
    """Period at two bands with no legs and the reach of all 120 legs in one run, with the gate powered up open.

    The ring starts at band 0, the fastest, stops, moves to PROBE_BAND and runs again, and the legs switch
    in while it runs. The fine codes may move while the ring runs, the band may not. gate_en stays low
    throughout, so the clear must close the gate and drop ack before the ring starts, and no DCO pulse may
    reach out_clk. The domain's current is read at band 0 and with all legs, to start the sequence's LDO
    at the running load. Returns the fastest period, the steps a band and a leg, that load, ack held
    low, and the pulses.
    """
    rail = corner()["vdd"]
    vdco = state["vdco"]
    stop_at = RING_START + PROBE_WINDOW
    restart = stop_at + 0.3e-9
    legs_at = restart + PROBE_WINDOW
    end = legs_at + LEGS_WINDOW
    events = [
        (0.0, pin_levels(0, 0, 0) | {"gate_en": 0}),
        (RING_START, pin_levels(0, 0, 1) | {"gate_en": 0}),
        (stop_at, pin_levels(0, 0, 0) | {"gate_en": 0}),
        (stop_at + 0.15e-9, pin_levels(PROBE_BAND, 0, 0) | {"gate_en": 0}),
        (restart, pin_levels(PROBE_BAND, 0, 1) | {"gate_en": 0}),
        (legs_at, pin_levels(PROBE_BAND, LEGS, 1) | {"gate_en": 0}),
    ]
    probes = ["dco_out", "out_clk", "ack_vdd", "vdco", "i(vmeter)"]
    lines = common_lines(state, metered=True) + [stand_in(load)] + drive(events, end) + [gate_state(closed=False)]
    time, waves = transient(lines, end, probes, "characterize")
    settled_start(time, waves, rail, vdco)

    level = vdco / 2
    fast = ring_periods(time, waves["dco_out"], level, RING_START, stop_at).mean()
    slow = ring_periods(time, waves["dco_out"], level, restart, legs_at).mean()
    slow_full = ring_periods(time, waves["dco_out"], level, legs_at, end).mean()
    band_step = (slow - fast) / PROBE_BAND
    leg_step = (slow_full - slow) / LEGS
    if band_step <= 0 or leg_step <= 0:
        raise SimulationError(f"DCO periods do not grow with band or legs: {fast:.4e} {slow:.4e} {slow_full:.4e} s")
    current = waves["i(vmeter)"]
    load = load_at(1 / AIM_PERIOD, running_current(time, waves["dco_out"], current, level, RING_START, stop_at),
                   running_current(time, waves["dco_out"], current, level, legs_at, end))

    before = (time > RING_START - 0.1e-9) & (time < RING_START)
    ack_low = bool(np.all(waves["ack_vdd"][before] < LOW_FRACTION * rail)) and \
        low_and_still(time, waves["ack_vdd"], rail, RING_START, end)
    # the zero start itself can blip out_clk, so pulses count from just before the ring starts
    after = time >= RING_START - 0.1e-9
    pulses = len(pulse_starts(time[after], waves["out_clk"][after], rail))
    return fast, band_step, leg_step, load, int(ack_low), pulses


def operating_point(fast, band_step, leg_step):
    """Band and leg count whose period lands just above the 3.5 GHz period."""
    for band in range(32 - SLOWER_BANDS):
        base = fast + band * band_step
        legs = int(np.ceil((AIM_PERIOD - base) / leg_step))
        if 0 <= legs <= LEGS:
            return band, legs
    raise SimulationError(f"no band and leg count reach {AIM_PERIOD:.3e} s: fastest period {fast:.3e} s, "
                          f"{band_step:.3e} s a band, {leg_step:.3e} s a leg")


def sequence(band, legs):
    """Running at a slower band, halt, the shortest halt with a band change, wake at 3.5 GHz with the gate
    open, and a second halt after the shortest wake.

    The band moves halfway through the stop. A real halt keeps the band and a band change keeps dco_en low
    for two reference periods, so this stop is shorter than either. Nothing moves until ack has fallen,
    which the bench checks.
    """
    start = RING_START
    halt = start + RUN_STEP
    stop = halt + ACK_WAIT
    move = stop + SHORTEST_HALT / 2
    wake = stop + SHORTEST_HALT
    second_halt = wake + SHORTEST_WAKE
    second_stop = second_halt + ACK_WAIT
    end = second_stop + TAIL
    slower = band + SLOWER_BANDS
    events = [
        (0.0, pin_levels(slower, legs, 0) | {"gate_en": 0}),
        (start, pin_levels(slower, legs, 1) | {"gate_en": 1}),
        (halt, pin_levels(slower, legs, 1) | {"gate_en": 0}),
        (stop, pin_levels(slower, legs, 0) | {"gate_en": 0}),
        (move, pin_levels(band, legs, 0) | {"gate_en": 0}),
        (wake, pin_levels(band, legs, 1) | {"gate_en": 1}),
        (second_halt, pin_levels(band, legs, 1) | {"gate_en": 0}),
        (second_stop, pin_levels(band, legs, 0) | {"gate_en": 0}),
    ]
    times = {"start": start, "halt": halt, "stop": stop, "move": move, "wake": wake, "second_halt": second_halt,
             "second_stop": second_stop, "end": end}
    return events, times


def pulse_starts(time, wave, rail):
    """Start of every pulse that reaches PULSE_FRACTION of the rail, runts included."""
    high = wave > PULSE_FRACTION * rail
    armed = wave < LOW_FRACTION * rail
    starts, ready = [], bool(armed[0])
    for k in range(1, len(wave)):
        if armed[k]:
            ready = True
        if ready and high[k] and not high[k - 1]:
            v0, v1 = wave[k - 1], wave[k]
            starts.append(time[k - 1] + (PULSE_FRACTION * rail - v0) * (time[k] - time[k - 1]) / (v1 - v0))
            ready = False
    return np.array(starts)


def low_and_still(time, wave, rail, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise SimulationError(f"no samples in the window {start:.3e} to {stop:.3e} s")
    segment = wave[inside]
    return segment.max() < LOW_FRACTION * rail and np.ptp(segment) < STILL_FRACTION * rail


def supply_steps(time, vdco, times):
    """vdco's rise over the stop and its dip after the wake, both in volts.

    The rise runs from dco_en falling to the wake, the dip from its level at the wake to its lowest
    point before the second dco_en falls."""
    def window(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise SimulationError(f"no vdco samples between {start:.3e} and {stop:.3e} s")
        return vdco[inside]

    at_stop = np.interp(times["stop"], time, vdco)
    at_wake = np.interp(times["wake"], time, vdco)
    rise = window(times["stop"], times["wake"]).max() - at_stop
    dip = at_wake - window(times["wake"], times["second_stop"]).min()
    return rise, dip


def long_sequence(band, legs):
    """The long halt: the domain halted at the 3.5 GHz codes from its own operating point, then a wake with
    the gate opening, held for LONG_CYCLES DCO periods and one more for the ring's start."""
    wake = LONG_WAKE
    end = wake + (LONG_CYCLES + 1) * TARGET_PERIOD
    events = [
        (0.0, pin_levels(band, legs, 0) | {"gate_en": 0}),
        (wake, pin_levels(band, legs, 1) | {"gate_en": 1}),
    ]
    return events, {"wake": wake, "end": end}


def window_means(time, signal, edges):
    """Midpoint and mean of a signal between every pair of neighbouring edges."""
    if len(edges) < 2:
        raise SimulationError(f"only {len(edges)} edges to take means between")
    mids, means = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time > first) & (time < last)
        if inside.sum() < 3 or first < time[0] or last > time[-1]:
            raise SimulationError(f"too few samples between {first:.3e} and {last:.3e} s")
        points = np.concatenate(([first], time[inside], [last]))
        mids.append((first + last) / 2)
        means.append(np.trapezoid(np.interp(points, time, signal), points) / (last - first))
    return np.array(mids), np.array(means)


def replay_load(time, current, stop, mean):
    """PWL points of the domain's current as simulated up to stop, then the running mean from EDGE later."""
    kept = time <= stop
    if kept.sum() < 10 or time[0] > 0:
        raise SimulationError(f"no current samples to replay up to {stop:.3e} s")
    return np.append(time[kept], stop + EDGE), np.append(current[kept], mean)


def recovery_time(time, vdco, level, band, start):
    """Time from start until vdco comes back within band of level for good; zero if it never left.

    A trace that ends outside the band has not come back, which raises."""
    after = time >= start
    time, away = time[after], np.abs(vdco[after] - level)
    if time.size < 2:
        raise SimulationError(f"no vdco samples after {start:.3e} s")
    outside = np.nonzero(away > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise SimulationError(f"vdco is still {away[-1] * 1e3:.3f} mV from {level * 1e3:.2f} mV "
                              f"at {time[-1]:.3e} s, outside {band * 1e3:.3f} mV")
    t0, t1, a0, a1 = time[last], time[last + 1], away[last], away[last + 1]
    return t0 + (a0 - band) * (t1 - t0) / (a0 - a1) - start


def settle_band(excursion, track_error, tail):
    """The band that settled means, checked against how well the LDO alone tracked the transistor run and
    how flat it ended, since the band is only as good as either."""
    band = max(SETTLE_FRACTION * abs(excursion), SETTLE_FLOOR)
    if len(tail) < 2:
        raise SimulationError("no running level at the end of the LDO's run")
    if track_error > band or np.ptp(tail) > band:
        raise SimulationError(f"the LDO alone tracks vdco to {track_error * 1e3:.4f} mV and ends "
                              f"{np.ptp(tail) * 1e3:.4f} mV from flat, against a {band * 1e3:.4f} mV band")
    return band


def hand_over(times, currents, name):
    """The LDO alone from its operating point at the first current, its load following the PWL points
    and holding the last value until RECOVERY_LIMIT; returns time and vdco."""
    pairs = [f"{time:.6e} {current:.6e}" for time, current in zip(times, currents)]
    rows = ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    deck = [f"* halt bench, {name}", header(), "Vdd vdd 0 {vdd}"] + ldo_lines() + ["Iload vdco 0 pwl("] + rows + [
        "+ )",
        ".option method=trap",
        ".save v(vdco)",
        ".control",
        "set num_threads=1",
        f"tran {RECOVERY_STEP:.3e} {RECOVERY_LIMIT:.3e} 0 {RECOVERY_STEP:.3e}",
        f"wrdata {name}.txt v(vdco)",
        "quit",
        ".endc",
        ".end",
    ]
    run("\n".join(deck), name)
    time, (vdco,) = read_wrdata(workdir() / f"{name}.txt", 1)
    return time, vdco


def held_state_check(held, measured):
    """The held vdco near vref and on the LDO's own DC state at the halted load the deck measured."""
    if abs(held - corner()["vref"]) > 0.05:
        raise SimulationError(f"halted operating point: vdco {held:.4f} V")
    if abs(measured - held) > HOLD_MATCH:
        raise SimulationError(f"the LDO's state at the measured halted load puts vdco {abs(measured - held) * 1e6:.1f} uV "
                              f"from the held state, more than {HOLD_MATCH * 1e6:.0f} uV")


def long_halt(band, legs):
    """The long halt on transistors, then the LDO alone until vdco is back.

    Returns the out_clk periods, whether the ring and out_clk stayed low while halted, and the figures."""
    rail = corner()["vdd"]
    state_nets = ["vref", "ldo_en"] + [f"xldo.{net}" for net in ldo_nets()]
    events, times = long_sequence(band, legs)
    wake, end = times["wake"], times["end"]
    probes = ["dco_out", "out_clk", "ack_vdd", "vdco", "i(vmeter)"] + state_nets

    # Without uic, .ic holds the LDO's nets through the operating point and releases them for the transient
    def halted_deck(state):
        return common_lines(state, metered=True) + drive(events, end) + [gate_state(card=".nodeset")]

    held = ldo_state(0.0, "ldo_state_unloaded")
    for attempt in range(HOLD_TRIES):
        time, waves = transient(halted_deck(held), end, probes, f"long_halt_{attempt}", uic=False)
        before = (time >= SETTLE_SKIP) & (time <= wake)
        halted_load = abs(waves["i(vmeter)"][before].mean())
        measured = ldo_state(halted_load, f"ldo_state_measured_{attempt}")
        if abs(measured["vdco"] - held["vdco"]) <= HOLD_MATCH:
            break
        held = measured
    vdco = waves["vdco"]

    # the halted operating point
    halted = vdco[0]
    held_state_check(halted, measured["vdco"])
    settled_start(time, waves, rail, halted, until=wake)
    if not low_and_still(time, waves["ack_vdd"], rail, SETTLE_SKIP, wake):
        raise SimulationError("ack was not low at the halted operating point, so the gate was not closed")
    if not np.any(crossings(time, waves["ack_vdd"], rail / 2) > wake):
        raise SimulationError("ack did not rise after the long halt's wake")
    stopped = (low_and_still(time, waves["dco_out"], halted, SETTLE_SKIP, wake)
               and low_and_still(time, waves["out_clk"], rail, SETTLE_SKIP, wake))

    # the woken ring
    level = halted / 2
    rises = crossings(time, waves["dco_out"], level)
    rises = rises[rises > wake]
    if len(rises) < LONG_CYCLES:
        raise SimulationError(f"only {len(rises)} DCO edges after the long halt's wake")
    wake_period = np.diff(rises)[SETTLE_PERIODS:].mean()
    _, running_load = running_current(time, waves["dco_out"], waves["i(vmeter)"], level, wake, end)
    after = time >= SETTLE_SKIP
    starts = pulse_starts(time[after], waves["out_clk"][after], rail)
    if len(starts) < LONG_CYCLES // 2:
        raise SimulationError(f"only {len(starts)} out_clk pulses after the long halt's wake")
    mids, means = window_means(time, vdco, rises)

    # The LDO alone replays the domain's current up to the last DCO edge and holds the running mean from
    # there. It starts from its own operating point, so it must track vdco through the transistor run.
    later, later_vdco = hand_over(*replay_load(time, waves["i(vmeter)"], rises[-1], running_load), "long_recovery")
    _, tracked = window_means(later, later_vdco, rises)
    track_error = np.abs(tracked - means).max()
    edges = np.append(rises, np.arange(rises[-1], later[-1], rises[-1] - rises[-2])[1:])
    later_mids, later_means = window_means(later, later_vdco, edges)
    tail = later_means[later_mids > (1 - RUNNING_SHARE) * later[-1]]
    running = tail.mean()

    # vdco never comes back above its highest period mean, so the transistor run holds the fastest periods
    held = later_mids > rises[-1]
    if later_means[held].max() > means.max():
        raise SimulationError(f"vdco rises to {later_means[held].max() * 1e3:.2f} mV after the long halt's "
                              f"transistor run, above {means.max() * 1e3:.2f} mV inside it")
    trace_time = np.concatenate((mids, later_mids[held]))
    trace = np.concatenate((means, later_means[held]))
    excursion = np.interp(wake, time, vdco) - running

    band = settle_band(excursion, track_error, tail)
    figures = {
        "long_vdco_halted_mv": halted * 1e3,
        "long_vdco_running_mv": running * 1e3,
        "long_excursion_mv": excursion * 1e3,
        "long_recovery_ns": recovery_time(trace_time, trace, running, BACK_FRACTION * running, wake) * 1e9,
        "long_settle_ns": recovery_time(trace_time, trace, running, band, wake) * 1e9,
        "long_track_error_mv": track_error * 1e3,
        "long_halted_load_ua": halted_load * 1e6,
        "long_running_load_ua": running_load * 1e6,
        "long_wake_period_ps": wake_period * 1e12,
        "long_min_period_ps": np.diff(starts).min() * 1e12,
    }
    return np.diff(starts), stopped, figures


def shortest_period(*runs):
    """The shortest out_clk period over every run's periods; a run without periods raises."""
    for periods in runs:
        if len(periods) == 0:
            raise SimulationError("a run has no out_clk periods")
    return min(float(np.min(periods)) for periods in runs)


def main():
    rail = corner()["vdd"]
    fast, band_step, leg_step, load, ack_low, pulses = characterize(ldo_state(LOAD_GUESS, "ldo_state_guess"),
                                                                    LOAD_GUESS)
    band, legs = operating_point(fast, band_step, leg_step)

    # The LDO starts where it holds the running domain, so the first stop is a full load step
    state = ldo_state(load, "ldo_state_running")
    vdco = state["vdco"]
    events, times = sequence(band, legs)
    probes = ["dco_out", "out_clk", "ack_vdd", "gate_en", "dco_en", "vdco"]
    lines = common_lines(state) + [stand_in(load)] + drive(events, times["end"]) + [gate_state()]
    time, waves = transient(lines, times["end"], probes, "sequence")
    settled_start(time, waves, rail, vdco)

    # the logic moves nothing until ack has followed the gate
    ack_falls = crossings(time, waves["ack_vdd"], rail / 2, rising=False)
    ack_rises = crossings(time, waves["ack_vdd"], rail / 2)
    for close, stop in (("halt", "stop"), ("second_halt", "second_stop")):
        if not np.any((ack_falls > times[close]) & (ack_falls < times[stop])):
            raise SimulationError(f"ack did not fall between {close} and dco_en falling")
    for open_at, close in (("start", "halt"), ("wake", "second_halt")):
        if not np.any((ack_rises > times[open_at]) & (ack_rises < times[close])):
            raise SimulationError(f"ack did not rise after {open_at}")

    # the ring runs near the 3.5 GHz point after the wake
    settled = ring_periods(time, waves["dco_out"], vdco / 2, times["wake"], times["second_halt"])
    if abs(settled.mean() / TARGET_PERIOD - 1) > 0.03:
        raise SimulationError(f"ring period after wake is {settled.mean():.4e} s, not near 3.5 GHz")

    # every pulse of out_clk after settling, runts included
    after = time >= RING_START - 0.1e-9
    starts = pulse_starts(time[after], waves["out_clk"][after], rail)
    if len(starts) < 6:
        raise SimulationError(f"only {len(starts)} out_clk pulses in the whole run")
    periods = np.diff(starts)

    # halted once the last edge has left the ring, until the wake; out_clk low whenever stopped
    halted = (times["stop"] + RING_STOP, times["wake"])
    stopped = (low_and_still(time, waves["dco_out"], vdco, *halted)
               and low_and_still(time, waves["out_clk"], rail, times["stop"], times["wake"])
               and low_and_still(time, waves["out_clk"], rail, times["second_stop"], times["end"]))
    rise, dip = supply_steps(time, waves["vdco"], times)
    print(f"# band {band}, legs {legs}, period after wake {settled.mean() * 1e12:.2f} ps, "
          f"{len(starts)} out_clk pulses, vdco {vdco * 1e3:.2f} mV at {load * 1e3:.3f} mA", file=sys.stderr)

    # the long halt at the same codes; the shortest period is the worst of both runs
    long_periods, long_stopped, figures = long_halt(band, legs)
    print(f"# long halt: {len(long_periods) + 1} out_clk pulses, shortest period {long_periods.min() * 1e12:.2f} ps",
          file=sys.stderr)
    report(stopped_low=int(stopped and long_stopped), min_period_ps=shortest_period(periods, long_periods) * 1e12,
           wake_period_ps=settled.mean() * 1e12, stop_rise_mv=rise * 1e3, wake_dip_mv=dip * 1e3)
    report(open_start_ack_low=ack_low, open_start_pulses=pulses)
    report(**figures)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"halt: {failure}", file=sys.stderr)
        sys.exit(1)
