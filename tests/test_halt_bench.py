"""Halt bench measurements: pulses, rest, ring periods, the LDO's nets and the sequence's timing."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import halt  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "halt"
PS = 1e-12
NS = 1e-9
RAIL = 0.7
STEP = 1 * PS


def square(period, stop, high=RAIL, start=0.0, edge=20 * PS):
    """Trapezoid clock on a 1 ps grid, low before start."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    wave = high * (rise - fall)
    wave[time < start] = 0.0
    return time, wave


# pulse_starts

def test_every_pulse_of_a_clock_is_found_a_period_apart():
    time, wave = square(285 * PS, 3 * NS, start=0.1 * NS)
    starts = halt.pulse_starts(time, wave, RAIL)
    assert len(starts) == 11
    assert np.diff(starts) == pytest.approx(285 * PS, abs=0.01 * PS)


def test_a_runt_counts_as_a_pulse():
    time, wave = square(285 * PS, 1 * NS, start=0.1 * NS)
    runt = (time > 0.8 * NS) & (time < 0.83 * NS)
    wave[time >= 0.7 * NS] = 0.0
    wave[runt] = 0.25 * RAIL
    starts = halt.pulse_starts(time, wave, RAIL)
    assert len(starts) == 4
    assert starts[-1] == pytest.approx(0.8 * NS, abs=1.5 * PS)


def test_a_pulse_that_never_falls_low_counts_once():
    time = np.arange(0.0, 1 * NS, STEP)
    wave = np.where(time > 0.2 * NS, 0.5 * RAIL, 0.0)
    wave[(time > 0.5 * NS) & (time < 0.6 * NS)] = 0.15 * RAIL
    assert len(halt.pulse_starts(time, wave, RAIL)) == 1


# low_and_still

def test_quiet_low_line_passes():
    time = np.arange(0.0, 1 * NS, STEP)
    wave = 0.01 * RAIL + 0.01 * RAIL * np.sin(time / (0.1 * NS))
    assert halt.low_and_still(time, wave, RAIL, 0.2 * NS, 0.8 * NS)


def test_line_that_wanders_inside_the_low_band_fails():
    time = np.arange(0.0, 1 * NS, STEP)
    wave = np.where(time > 0.5 * NS, 0.08 * RAIL, 0.0)
    assert not halt.low_and_still(time, wave, RAIL, 0.2 * NS, 0.8 * NS)


def test_high_line_fails():
    time = np.arange(0.0, 1 * NS, STEP)
    assert not halt.low_and_still(time, np.full(time.size, 0.2 * RAIL), RAIL, 0.2 * NS, 0.8 * NS)


def test_empty_window_cannot_pass():
    time = np.arange(0.0, 1 * NS, STEP)
    with pytest.raises(SimulationError):
        halt.low_and_still(time, np.zeros(time.size), RAIL, 2 * NS, 3 * NS)


# ring_periods

def test_ring_period_after_the_settling_period():
    time, wave = square(300 * PS, 2 * NS, high=0.6, start=0.05 * NS)
    periods = halt.ring_periods(time, wave, 0.3, 0.0, 2 * NS)
    assert periods.size == halt.MEASURED_PERIODS
    assert periods == pytest.approx(300 * PS, abs=0.01 * PS)


def test_too_few_ring_edges_raise():
    time, wave = square(300 * PS, 2 * NS, high=0.6, start=0.05 * NS)
    with pytest.raises(SimulationError):
        halt.ring_periods(time, wave, 0.3, 0.0, 0.5 * NS)


# the LDO's nets, whatever the design

def test_nets_of_the_landed_ldo():
    ports, nets = halt.subckt_nets((ROOT / "spice" / "ldo.sp").read_text(), "ldo")
    assert ports == ["vdd", "vss", "vref", "en", "vdco"]
    assert "gate" in nets and "cout_mid" in nets
    assert not set(nets) & set(ports)


def test_nets_through_continuations_comments_and_a_subcircuit():
    ports, nets = halt.subckt_nets((CASES / "ldo_soft_start.sp").read_text(), "ldo")
    assert ports == ["vdd", "vss", "vref", "en", "vdco"]
    assert nets == ["amp_out", "cout_mid", "en_buf", "gate", "soft", "xamp.tail"]


def test_missing_ldo_raises():
    with pytest.raises(SimulationError):
        halt.subckt_nets(".subckt dco a b\n.ends dco\n", "ldo")


def test_unknown_element_raises():
    text = ".subckt ldo vdd vss vref en vdco\nKcouple l1 l2 0.9\n.ends ldo\n"
    with pytest.raises(SimulationError):
        halt.subckt_nets(text, "ldo")


# the sequence

def edges_of(events, pin):
    """(time, level) of every change of one pin."""
    found, level = [], None
    for time, levels in events:
        if level is not None and levels[pin] != level:
            found.append((time, levels[pin]))
        level = levels[pin]
    return found


def test_dco_en_stays_low_one_reference_period_and_the_gate_opens_one():
    events, times = halt.sequence(4, 50)
    dco_en = edges_of(events, "dco_en")
    gate_en = edges_of(events, "gate_en")
    assert [level for _, level in dco_en] == [1, 0, 1, 0]
    assert dco_en[2][0] - dco_en[1][0] == pytest.approx(4 * NS)
    assert gate_en[2][0] == dco_en[2][0]
    assert gate_en[3][0] - gate_en[2][0] == pytest.approx(4 * NS)


def test_band_moves_only_while_the_ring_is_stopped():
    events, times = halt.sequence(4, 50)
    for time, level in edges_of(events, "b1"):
        assert times["stop"] < time < times["wake"]


def test_every_step_follows_the_last():
    _, times = halt.sequence(4, 50)
    order = ["start", "halt", "stop", "move", "wake", "second_halt", "second_stop", "end"]
    assert all(times[a] < times[b] for a, b in zip(order, order[1:]))


# vdco's steps

def test_supply_rise_at_stop_and_dip_at_wake():
    _, times = halt.sequence(4, 50)
    time = np.arange(0.0, times["end"], STEP)
    vdco = np.full(time.size, 0.6)
    stopped = (time > times["stop"]) & (time <= times["wake"])
    vdco[stopped] += 2e-3 * (time[stopped] - times["stop"]) / (times["wake"] - times["stop"])
    running = time > times["wake"]
    vdco[running] = 0.602 - 5e-3 * np.sin(np.pi * np.clip((time[running] - times["wake"]) / (2 * NS), 0, 1))
    rise, dip = halt.supply_steps(time, vdco, times)
    assert rise == pytest.approx(2e-3, abs=1e-5)
    assert dip == pytest.approx(5e-3, abs=1e-5)


# the domain's running current

def test_running_current_over_whole_periods():
    time, wave = square(250 * PS, 2 * NS, high=0.6, start=0.05 * NS)
    # a current pulse on every rising edge, 0.1 mA mean
    phase = np.mod(time - 0.05 * NS, 250 * PS)
    current = np.where(phase < 25 * PS, 1e-3, 0.0)
    frequency, mean = halt.running_current(time, wave, -current, 0.3, 0.0, 2 * NS)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert mean == pytest.approx(1e-4, rel=0.02)


def test_load_on_the_line_through_two_windows():
    assert halt.load_at(3.5e9, (4.5e9, 0.45e-3), (2.5e9, 0.25e-3)) == pytest.approx(0.35e-3)
    with pytest.raises(SimulationError):
        halt.load_at(3.5e9, (3e9, 0.3e-3), (3e9, 0.4e-3))


# the long halt

def test_long_halt_wakes_once_at_its_own_codes():
    events, times = halt.long_sequence(4, 50)
    assert [level for _, level in edges_of(events, "dco_en")] == [1]
    assert edges_of(events, "gate_en") == edges_of(events, "dco_en") == [(times["wake"], 1)]
    assert all(not edges_of(events, f"b{bit}") and not edges_of(events, f"f{bit}") for bit in range(5))
    assert events[0][1]["b2"] == 1 and events[0][1]["dco_en"] == 0
    assert times["end"] - times["wake"] == pytest.approx((halt.LONG_CYCLES + 1) * halt.TARGET_PERIOD)


def test_means_over_whole_periods():
    time = np.arange(0.0, 2 * NS, STEP)
    ramp = 0.6 + 1e-3 * time / NS
    mids, means = halt.window_means(time, ramp, np.array([0.1, 0.4, 1.0]) * NS)
    assert mids == pytest.approx([0.25 * NS, 0.7 * NS])
    assert means == pytest.approx([0.60025, 0.6007], abs=1e-9)


def test_means_cancel_the_ripple_of_a_period():
    time = np.arange(0.0, 2 * NS, 0.1 * PS)
    period = 285 * PS
    ripple = 0.6 + 2e-3 * np.sin(2 * np.pi * time / period)
    _, means = halt.window_means(time, ripple, np.arange(1, 6) * period)
    assert means == pytest.approx(0.6, abs=1e-6)


def test_means_need_two_edges_inside_the_run():
    time = np.arange(0.0, 1 * NS, STEP)
    with pytest.raises(SimulationError):
        halt.window_means(time, np.zeros(time.size), np.array([0.5 * NS]))
    with pytest.raises(SimulationError):
        halt.window_means(time, np.zeros(time.size), np.array([0.5, 1.5]) * NS)


def decay(start, height, tau, stop):
    time = np.arange(0.0, stop, 50 * PS)
    vdco = np.full(time.size, 0.6 + height)
    after = time >= start
    vdco[after] = 0.6 + height * np.exp(-(time[after] - start) / tau)
    return time, vdco


def test_recovery_of_an_exponential_above_and_below():
    for height in (10e-3, -10e-3):
        time, vdco = decay(1 * NS, height, 20 * NS, 300 * NS)
        back = halt.recovery_time(time, vdco, 0.6, 1e-3, 1 * NS)
        assert back == pytest.approx(20 * NS * np.log(10), abs=0.05 * NS)


def test_recovery_is_zero_inside_the_band_and_counts_from_the_start():
    time, vdco = decay(1 * NS, 0.5e-3, 20 * NS, 300 * NS)
    assert halt.recovery_time(time, vdco, 0.6, 1e-3, 1 * NS) == 0.0
    time, vdco = decay(1 * NS, 10e-3, 20 * NS, 300 * NS)
    later = halt.recovery_time(time, vdco, 0.6, 1e-3, 0.0)
    assert later == pytest.approx(1 * NS + 20 * NS * np.log(10), abs=0.05 * NS)


def test_recovery_that_never_comes_back_raises():
    time, vdco = decay(1 * NS, 10e-3, 200 * NS, 300 * NS)
    with pytest.raises(SimulationError):
        halt.recovery_time(time, vdco, 0.6, 1e-3, 1 * NS)
    with pytest.raises(SimulationError):
        halt.recovery_time(time, vdco, 0.6, 1e-3, 400 * NS)


def test_replayed_load_then_the_running_mean():
    time = np.arange(0.0, 1 * NS, STEP)
    current = 1e-3 * (np.mod(time, 250 * PS) < 25 * PS)
    times, currents = halt.replay_load(time, current, 0.5 * NS, 0.1e-3)
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(0.5 * NS + halt.EDGE)
    assert currents[-1] == 0.1e-3
    assert currents[:-1] == pytest.approx(current[time <= 0.5 * NS])


def test_replay_needs_samples_from_time_zero():
    time = np.arange(0.0, 1 * NS, STEP)
    with pytest.raises(SimulationError):
        halt.replay_load(time + 0.1 * NS, np.zeros(time.size), 0.5 * NS, 0.1e-3)
    with pytest.raises(SimulationError):
        halt.replay_load(time, np.zeros(time.size), 2 * PS, 0.1e-3)


def test_shortest_period_of_both_runs_in_either_order():
    short, long = np.array([290e-12, 284e-12]), np.array([283e-12, 288e-12])
    assert halt.shortest_period(short, long) == 283e-12
    assert halt.shortest_period(long, short) == 283e-12
    assert halt.shortest_period(np.array([279e-12]), long) == 279e-12
    with pytest.raises(SimulationError):
        halt.shortest_period(short, np.array([]))


def test_settle_band_is_a_tenth_of_the_excursion_with_a_floor():
    flat = np.full(20, 0.5969)
    assert halt.settle_band(0.8e-3, 5e-6, flat) == pytest.approx(80e-6)
    assert halt.settle_band(-6e-3, 5e-6, flat) == pytest.approx(600e-6)
    assert halt.settle_band(20e-6, 1e-6, flat) == pytest.approx(halt.SETTLE_FLOOR)


def test_settle_band_fails_on_poor_tracking_a_drifting_end_or_no_end():
    flat = np.full(20, 0.5969)
    with pytest.raises(SimulationError):
        halt.settle_band(0.8e-3, 0.1e-3, flat)
    with pytest.raises(SimulationError):
        halt.settle_band(0.8e-3, 5e-6, 0.5969 + np.linspace(0, 0.2e-3, 20))
    with pytest.raises(SimulationError):
        halt.settle_band(0.8e-3, 5e-6, np.array([]))


def test_held_state_near_vref_and_on_the_measured_load(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.6")
    halt.held_state_check(0.5969, 0.5969 - 5e-6)
    halt.held_state_check(0.5969 - 5e-6, 0.5969)
    halt.held_state_check(0.6449, 0.6449 + 15e-6)
    for held, measured in ((0.5969, 0.5969 - 30e-6), (0.5969 - 30e-6, 0.5969), (0.255, 0.255), (0.651, 0.651)):
        with pytest.raises(SimulationError):
            halt.held_state_check(held, measured)
