"""Halt, band change, wake and reset while running, on the DCO and the output path at 3.5 GHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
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

# Sequence steps. The step from wake to reset holds the gate's opening, its closing and four steady
# out_clk periods between them at tt, which is all the shortest period reads there.
WAKE_STEP = 1.4e-9
ACK_WAIT = 1.4e-9
STOPPED_STEP = 0.8e-9
RING_STOP = 0.6e-9

# Loads. The prescaler, capture and divider clock inputs hold 61 fins of gate, about 3.5 fF.
SPINE_LOAD = 20e-15
CLOCK_INPUTS = 4e-15
ACK_LOAD = 1e-15

# Every run starts from zero and settles with the ring stopped before the first enable edge
RING_START = 0.6e-9

# Characterization run
SETTLE_PERIODS = 1
MEASURED_PERIODS = 1
PROBE_BAND = 2
PROBE_WINDOW = 1.0e-9
LEGS_WINDOW = 1.1e-9

# Judging: low means under a tenth of the rail, still means under a twentieth peak to peak
LOW_FRACTION = 0.1
STILL_FRACTION = 0.05
PULSE_FRACTION = 0.2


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


def dco_instance():
    fine = " ".join(f"f{k}" for k in range(32))
    return f"Xdco dco_en b0 b1 b2 b3 b4 {fine} bb_now prop_en dco_out vdco 0 dco"


def common_lines():
    """Supplies, the DCO and the output path into the spine load."""
    return [
        "Vdd vdd 0 {vdd}",
        "Vdco vdco 0 {vref}",
        dco_instance(),
        f"Cclock_inputs dco_out 0 {CLOCK_INPUTS}",
        "Xgate dco_out gate_en dco_en ack gate_out vdco 0 outgate",
        "Xshift gate_out shift_out vdco vdd 0 lvlshift",
        "Xbuf shift_out out_clk vdd 0 outbuf",
        f"Cspine out_clk 0 {SPINE_LOAD}",
        "Xshift_ack ack ack_vdd vdco vdd 0 lvlshift",
        f"Cack ack_vdd 0 {ACK_LOAD}",
    ]


def transient(lines, stop, probes, name):
    """One transient at a 1 ps maximum step; returns time and the probed waveforms.

    ngspice finds no operating point for the DCO at the cold corner, so every run starts from zero
    (uic) and the ring settles while it is stopped.
    """
    # KLU with the looser vntol and abstol moved no edge by more than 0.06 ps, against 12 ps of margin on
    # the shortest out_clk period.
    deck = [f"* halt bench, {name}", header(PARENTS)] + lines + [
        ".option method=trap klu vntol=1e-5 abstol=1e-10",
        ".save " + " ".join(f"v({p})" for p in probes),
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6e} 0 1p uic",
        f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes),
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


def characterize():
    """Period at two bands with no legs, and the reach of all 120 legs, in one run.

    The ring runs at PROBE_BAND with no legs, the legs switch in while it runs, then the ring stops,
    moves to band 0 and runs again. The fine codes may move while the ring runs, the band may not.
    """
    legs_at = RING_START + PROBE_WINDOW
    stop_at = legs_at + LEGS_WINDOW
    restart = stop_at + 0.3e-9
    events = [
        (0.0, pin_levels(PROBE_BAND, 0, 0) | {"gate_en": 0}),
        (RING_START, pin_levels(PROBE_BAND, 0, 1) | {"gate_en": 0}),
        (legs_at, pin_levels(PROBE_BAND, LEGS, 1) | {"gate_en": 0}),
        (stop_at, pin_levels(PROBE_BAND, LEGS, 0) | {"gate_en": 0}),
        (stop_at + 0.15e-9, pin_levels(0, 0, 0) | {"gate_en": 0}),
        (restart, pin_levels(0, 0, 1) | {"gate_en": 0}),
    ]
    end = restart + PROBE_WINDOW
    time, waves = transient(common_lines() + drive(events, end), end, ["dco_out"], "characterize")
    level = corner()["vref"] / 2
    slow = ring_periods(time, waves["dco_out"], level, RING_START, legs_at).mean()
    slow_full = ring_periods(time, waves["dco_out"], level, legs_at, stop_at).mean()
    fast = ring_periods(time, waves["dco_out"], level, restart, end).mean()
    band_step = (slow - fast) / PROBE_BAND
    leg_step = (slow_full - slow) / LEGS
    if band_step <= 0 or leg_step <= 0:
        raise SimulationError(f"DCO periods do not grow with band or legs: {fast:.4e} {slow:.4e} {slow_full:.4e} s")
    return fast, band_step, leg_step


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
    """Running at a slower band, halt, band change while stopped, wake at 3.5 GHz, reset while running.

    The logic acts on reference edges and waits three of them for ack. We shorten each wait to
    ACK_WAIT and each halted step to STOPPED_STEP to keep the run short, because the ring only runs
    on behind a closed gate, or stands still, in the time left out. The order is kept: nothing moves
    until ack has fallen, which the bench checks.
    """
    start = RING_START
    halt = start + 1.6e-9
    stop = halt + ACK_WAIT
    move = stop + STOPPED_STEP
    wake = move + STOPPED_STEP
    reset = wake + WAKE_STEP
    reset_stop = reset + ACK_WAIT
    end = reset_stop + 0.3e-9
    slower = band + SLOWER_BANDS
    events = [
        (0.0, pin_levels(slower, legs, 0) | {"gate_en": 0}),
        (start, pin_levels(slower, legs, 1) | {"gate_en": 1}),
        (halt, pin_levels(slower, legs, 1) | {"gate_en": 0}),
        (stop, pin_levels(slower, legs, 0) | {"gate_en": 0}),
        (move, pin_levels(band, legs, 0) | {"gate_en": 0}),
        (wake, pin_levels(band, legs, 1) | {"gate_en": 1}),
        (reset, pin_levels(band, legs, 1) | {"gate_en": 0}),
        (reset_stop, pin_levels(band, legs, 0) | {"gate_en": 0}),
    ]
    times = {"start": start, "halt": halt, "stop": stop, "move": move, "wake": wake, "reset": reset,
             "reset_stop": reset_stop, "end": end}
    return events, times


def gate_state(closed=True):
    """The gate's flops at power-up: closed, as after any earlier halt or reset, or open."""
    low = ["qa", "qb", "qg", "mg"]
    high = ["sa", "sb", "sg", "mgb"]
    if not closed:
        low, high = high, low
    return ".ic " + " ".join([f"v(xgate.{node})=0" for node in low] +
                             [f"v(xgate.{node})={corner()['vref']}" for node in high])


def open_start(band, legs):
    """The gate powers up open with dco_en and gate_en low; the ring then starts with gate_en still low.

    The clear must close the gate and drop ack before the ring starts, and no DCO pulse may reach out_clk."""
    rail = corner()["vdd"]
    end = RING_START + 1.5e-9
    events = [(0.0, pin_levels(band, legs, 0) | {"gate_en": 0}),
              (RING_START, pin_levels(band, legs, 1) | {"gate_en": 0})]
    probes = ["dco_out", "out_clk", "ack_vdd"]
    lines = common_lines() + drive(events, end) + [gate_state(closed=False)]
    time, waves = transient(lines, end, probes, "open_start")
    if len(crossings(time, waves["dco_out"], corner()["vref"] / 2)) < 3:
        raise SimulationError("the ring did not start in the open-gate run")
    before = (time > RING_START - 0.1e-9) & (time < RING_START)
    ack_low = bool(np.all(waves["ack_vdd"][before] < LOW_FRACTION * rail)) and \
        low_and_still(time, waves["ack_vdd"], rail, RING_START, end)
    # the zero start itself can blip out_clk, so pulses count from just before the ring starts
    after = time >= RING_START - 0.1e-9
    pulses = len(pulse_starts(time[after], waves["out_clk"][after], rail))
    return int(ack_low), pulses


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
        raise SimulationError(f"no samples in the halted window {start:.3e} to {stop:.3e} s")
    segment = wave[inside]
    return segment.max() < LOW_FRACTION * rail and np.ptp(segment) < STILL_FRACTION * rail


def main():
    rail = corner()["vdd"]
    vdco = corner()["vref"]
    fast, band_step, leg_step = characterize()
    band, legs = operating_point(fast, band_step, leg_step)

    # the open-gate start runs beside the sequence
    pool = ThreadPoolExecutor(max_workers=1)
    open_job = pool.submit(open_start, band, legs)
    events, times = sequence(band, legs)
    probes = ["dco_out", "out_clk", "ack_vdd", "gate_en", "dco_en"]
    lines = common_lines() + drive(events, times["end"]) + [gate_state()]
    time, waves = transient(lines, times["end"], probes, "sequence")

    # the ring and out_clk have settled low before the first enable edge
    settling = (RING_START - 0.1e-9, RING_START)
    if not (low_and_still(time, waves["dco_out"], vdco, *settling)
            and low_and_still(time, waves["out_clk"], rail, *settling)):
        raise SimulationError("DCO output or out_clk had not settled low before the first enable edge")

    # the logic moves nothing until ack has followed the gate
    ack_falls = crossings(time, waves["ack_vdd"], rail / 2, rising=False)
    ack_rises = crossings(time, waves["ack_vdd"], rail / 2)
    for close, stop in (("halt", "stop"), ("reset", "reset_stop")):
        if not np.any((ack_falls > times[close]) & (ack_falls < times[stop])):
            raise SimulationError(f"ack did not fall between {close} and dco_en falling")
    for open_at, close in (("start", "halt"), ("wake", "reset")):
        if not np.any((ack_rises > times[open_at]) & (ack_rises < times[close])):
            raise SimulationError(f"ack did not rise after {open_at}")

    # the ring runs at the 3.5 GHz point after the wake
    settled = ring_periods(time, waves["dco_out"], vdco / 2, times["wake"], times["reset"])
    if abs(settled.mean() / TARGET_PERIOD - 1) > 0.03:
        raise SimulationError(f"ring period after wake is {settled.mean():.4e} s, not near 3.5 GHz")

    # every pulse of out_clk after settling, runts included
    after = time >= settling[0]
    starts = pulse_starts(time[after], waves["out_clk"][after], rail)
    if len(starts) < 6:
        raise SimulationError(f"only {len(starts)} out_clk pulses in the whole run")
    periods = np.diff(starts)

    # halted once the last edge has left the ring, until the wake; out_clk low whenever stopped
    halted = (times["stop"] + RING_STOP, times["wake"])
    stopped = (low_and_still(time, waves["dco_out"], vdco, *halted)
               and low_and_still(time, waves["out_clk"], rail, times["stop"], times["wake"])
               and low_and_still(time, waves["out_clk"], rail, times["reset_stop"], times["end"]))

    print(f"# band {band}, legs {legs}, period after wake {settled.mean() * 1e12:.2f} ps, "
          f"{len(starts)} out_clk pulses", file=sys.stderr)
    report(stopped_low=int(stopped), min_period_ps=periods.min() * 1e12, wake_period_ps=settled.mean() * 1e12)

    ack_low, pulses = open_job.result()
    pool.shutdown()
    report(open_start_ack_low=ack_low, open_start_pulses=pulses)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"halt: {failure}", file=sys.stderr)
        sys.exit(1)
