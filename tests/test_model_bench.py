"""Tests of the model bench's own arithmetic: the N tour, the code spread, the DCO fit and the worst figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def test_tour_has_every_ordered_change_once():
    tour = [int(c) + 8 for c in model.euler_tour()]
    pairs = list(zip(tour, tour[1:]))
    assert len(pairs) == 42
    assert len(set(pairs)) == 42
    assert all(a != b for a, b in pairs)
    assert tour[0] == tour[-1] == 8


@pytest.mark.parametrize("legs", [0, 1, 7, 8, 60, 97, 119, 120])
def test_fine_bits_spread(legs):
    bits = model.fine_bits(legs)
    codes = [sum(bits[4 * i + k] << k for k in range(4)) for i in range(8)]
    assert sum(codes) == legs
    assert max(codes) - min(codes) <= 1


def test_fine_bits_monotonic():
    previous = [0] * 8
    for legs in range(121):
        bits = model.fine_bits(legs)
        codes = [sum(bits[4 * i + k] << k for k in range(4)) for i in range(8)]
        assert all(c >= p for c, p in zip(codes, previous))
        previous = codes


def synthetic_period(truth, band, legs, vdco):
    nominal = (truth["t0"] + band * truth["tc"] + legs * (truth["g1"] + truth["gbf"] * band)
               + truth["g2"] * legs * legs)
    charge = truth.get("q0", 150.0) + truth.get("qb", 4.0) * band + truth.get("qf", 0.01) * legs
    return nominal * (1 - truth["kv"] * (vdco - 0.59)), charge, truth.get("halted", 1.2e-6)


def test_dco_fit_recovers_known_figures(monkeypatch, tmp_path):
    truth = {"t0": 212.0, "tc": 17.5, "g1": 0.23, "gbf": 0.0, "g2": -2e-4, "kv": 1.8, "q0": 160.0, "qb": 5.5,
             "qf": -0.02, "halted": 2.5e-6}
    monkeypatch.setattr(model, "dco_point", lambda band, legs, vdco, expected, folder: synthetic_period(truth, band, legs, vdco))
    fitted, measured = model.fit_dco(tmp_path, 0.59)
    assert len(measured) == len(model.FIT_POINTS)
    assert fitted["dco_t0_ps"] == pytest.approx(truth["t0"], rel=1e-6)
    assert fitted["dco_tc_ps"] == pytest.approx(truth["tc"], rel=1e-6)
    assert fitted["dco_g1_ps"] == pytest.approx(truth["g1"], rel=1e-3)
    assert fitted["dco_g2_ps"] == pytest.approx(truth["g2"], rel=1e-2)
    assert fitted["dco_kv"] == pytest.approx(truth["kv"], rel=2e-2)
    assert fitted["dco_vnom"] == 0.59
    assert fitted["dco_q0_fc"] == pytest.approx(truth["q0"], rel=1e-6)
    assert fitted["dco_qb_fc"] == pytest.approx(truth["qb"], rel=1e-6)
    assert fitted["dco_qf_fc"] == pytest.approx(truth["qf"], rel=1e-6)
    assert fitted["dco_ihalt_a"] == pytest.approx(truth["halted"])


@pytest.mark.parametrize("bad", [{"q0": -10.0, "qb": 0.0}, {"halted": -1e-6}, {"halted": 1e-3}])
def test_dco_fit_rejects_an_implausible_supply_current(monkeypatch, tmp_path, bad):
    truth = {"t0": 212.0, "tc": 17.5, "g1": 0.23, "gbf": 0.0, "g2": 0.0, "kv": 1.8, **bad}
    monkeypatch.setattr(model, "dco_point", lambda band, legs, vdco, expected, folder: synthetic_period(truth, band, legs, vdco))
    with pytest.raises(model.ModelError):
        model.fit_dco(tmp_path, 0.59)


def test_running_current_at_the_target_period():
    dco = {"dco_t0_ps": 200.0, "dco_tc_ps": 18.0, "dco_g1_ps": 0.2, "dco_g2_ps": 0.0, "dco_q0_fc": 100.0,
           "dco_qb_fc": 5.0, "dco_qf_fc": 0.0}
    # band 7 at 60 legs is 338 ps, the nearest to 333 ps; q = 135 fC
    assert model.running_current(dco, 1e12 / 3e9) == pytest.approx(135e-15 / 338e-12)


def test_supply_charge_integrates_the_source_current():
    t = np.linspace(0, 1e-9, 1001)
    current = np.full(t.size, -0.5e-3)
    assert model.supply_charge(t, current, 0.2e-9, 0.6e-9) == pytest.approx(200.0)
    with pytest.raises(model.ModelError):
        model.supply_charge(t, current, 0.6e-9, 0.2e-9)


def test_dco_fit_rejects_a_supply_sensitivity_of_the_wrong_sign(monkeypatch, tmp_path):
    truth = {"t0": 212.0, "tc": 17.5, "g1": 0.23, "gbf": 0.0, "g2": 0.0, "kv": -1.8}
    monkeypatch.setattr(model, "dco_point", lambda band, legs, vdco, expected, folder: synthetic_period(truth, band, legs, vdco))
    with pytest.raises(model.ModelError):
        model.fit_dco(tmp_path, 0.59)


@pytest.mark.parametrize("phase", [-70.0, 0.0, 35.0])
def test_sine_fit_gives_amplitude_and_lead(phase):
    t = np.linspace(0, 2e-7, 4001)
    wave = 0.3 + 0.004 * np.sin(2 * np.pi * 1e7 * t + np.radians(phase))
    value, offset = model.sine_fit(t, wave, 1e7)
    assert abs(value) == pytest.approx(0.004, rel=1e-6)
    assert np.degrees(np.angle(value)) == pytest.approx(phase, abs=1e-4)
    assert offset == pytest.approx(0.3)


def run_figures(lock, relock, wake, minimum, hold=1.0, failures=0):
    tour = [int(c) + 8 for c in model.euler_tour()]
    figures = [["lock", "8", str(lock)]]
    figures += [["relock", str(a), str(b), str(relock if (a, b) == (14, 8) else relock / 2)]
                for a, b in zip(tour, tour[1:])]
    figures += [["wake", "12", str(wake)], ["hold_period_pp_ps", str(hold)], ["hold_lock_losses", "0"],
                ["hold_phase_error_mean_ps", "-2.5"], ["min_period_ps", str(minimum)],
                ["check_failures", str(failures)]]
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    runs = [run_figures(1.2e6, 0.6e6, 90e3, 280.0), run_figures(1.5e6, 0.8e6, 70e3, 290.0, failures=1)][::order]
    worst = model.summarise(runs)
    assert worst["lock_time_us"] == pytest.approx(1.5)
    assert worst["relock_time_us"] == pytest.approx(0.8)
    assert worst["wake_time_ns"] == pytest.approx(90.0)
    assert worst["min_period_ps"] == pytest.approx(280.0)
    assert worst["check_failures"] == 1


def test_summary_times_a_missed_lock_at_the_time_out(capsys):
    timeout = model.LOCK_TIMEOUT_PS
    figures = run_figures(1.2e6, 0.6e6, 90e3, 280.0)
    at = next(i for i, line in enumerate(figures) if line[0] == "relock" and line[1:3] == ["9", "10"])
    figures[at:at + 1] = [["nolock", "N", "9", "to", "10"], ["relock", "9", "10", str(timeout)]]
    worst = model.summarise([run_figures(1.5e6, 0.8e6, 70e3, 290.0), figures])
    assert worst["relock_time_us"] == pytest.approx(timeout * 1e-6)
    assert worst["lock_time_us"] == pytest.approx(1.5)
    assert "N 9 to 10" in capsys.readouterr().err


def test_summary_is_quiet_when_every_wait_locks(capsys):
    model.summarise([run_figures(1.2e6, 0.6e6, 90e3, 280.0)])
    assert capsys.readouterr().err == ""


def test_summary_fails_when_a_change_is_missing():
    figures = [line for line in run_figures(1e6, 5e5, 5e4, 300.0) if line[0] != "relock" or line[1:3] != ["14", "8"]]
    with pytest.raises(model.ModelError):
        model.summarise([figures])


def test_summary_fails_without_runs():
    with pytest.raises(model.ModelError):
        model.summarise([])


def test_stopped_state_follows_the_codes():
    state = model.stopped_state(8, 60, 0.7, 0.6)
    assert state["b3"] == 0.7 and state["xdco.b3_n"] == 0.0 and state["xdco.s3"] == 0.6
    assert all(state[f"xdco.s{k}"] == 0.0 for k in (0, 1, 2, 4))
    for k, bit in enumerate(model.fine_bits(60)):
        assert state[f"f{k}"] == 0.7 * bit
        assert state[f"xdco.c{k}"] == 0.6 * bit
    assert state["dco_en"] == state["xdco.ring_en"] == state["out"] == 0.0
    assert all(state[f"xdco.x{k}"] == 0.6 for k in range(33))
    assert [state[f"xdco.n{i}"] for i in range(9)] == [0.6, 0.0] * 4 + [0.6]


def square_wave(period_ps, first_rise_ps, glitch=False):
    t = np.arange(0.0, first_rise_ps + 3.5 * period_ps, 0.5) * 1e-12
    phase = ((t * 1e12 - first_rise_ps) % period_ps) < period_ps / 2
    out = np.where(t * 1e12 >= first_rise_ps, 0.6 * phase, 0.0)
    if glitch:
        out[(t > 15e-12) & (t < 25e-12)] = 0.6
    current = np.where(t * 1e12 < model.ENABLE_PS, -1e-6, -0.4e-3 * out / 0.6)
    return t, [out, current]


@pytest.mark.parametrize("glitch", [False, True])
def test_dco_point_counts_edges_after_the_enable(monkeypatch, tmp_path, glitch):
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: square_wave(300.0, 150.0, glitch))
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    period, charge, halted = model.dco_point(0, 0, 0.6, 300.0, tmp_path)
    assert period == pytest.approx(300.0, abs=0.5)
    # 0.4 mA while out is high, nothing while it is low, 1 uA before the enable
    assert charge == pytest.approx(60.0, rel=0.02)
    assert halted == pytest.approx(1e-6)


def test_dco_point_refuses_a_ring_running_at_the_enable(monkeypatch, tmp_path):
    early = model.ENABLE_PS - 10.0
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: square_wave(300.0, early))
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    with pytest.raises(model.ModelError):
        model.dco_point(0, 0, 0.6, 300.0, tmp_path)


# LDO load steps

def first_order(t, before, after, tau):
    return after + (before - after) * np.exp(-t / tau)


@pytest.mark.parametrize("before, after", [(0.600, 0.6037), (0.6037, 0.600)])
def test_relaxation_time_of_a_first_order_step(before, after):
    t = np.linspace(0, 800e-9, 16001)
    tau, end = model.relaxation_time(t, first_order(t, before, after, 70e-9), before)
    assert tau == pytest.approx(70e-9, rel=0.01)
    assert end == pytest.approx(after, abs=1e-7)


def test_relaxation_time_fails_on_a_window_that_has_not_settled():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(model.ModelError):
        model.relaxation_time(t, first_order(t, 0.600, 0.604, 70e-9), 0.600)


def test_relaxation_time_fails_when_the_area_has_the_wrong_sign():
    t = np.linspace(0, 800e-9, 16001)
    bump = 0.604 + 0.004 * np.exp(-t / 50e-9)
    with pytest.raises(model.ModelError):
        model.relaxation_time(t, bump, 0.600)


def load_step_wave(rise, fall, run_level, halted_level, psrr):
    """vdco and vdd of the load-step deck for a regulator with known figures."""
    t = np.arange(0, 10e-9 + 2 * model.LOAD_WINDOW + 2.5 / model.RIPPLE_HZ, 50e-12)
    halt_at, wake_at = 10e-9, 10e-9 + model.LOAD_WINDOW
    begin = wake_at + model.LOAD_WINDOW
    vdco = np.full(t.size, run_level)
    up = (t >= halt_at) & (t < wake_at)
    vdco[up] = first_order(t[up] - halt_at, run_level, halted_level, rise)
    down = t >= wake_at
    vdco[down] = first_order(t[down] - wake_at, vdco[up][-1], run_level, fall)
    sine = np.where(t >= begin, np.sin(2 * np.pi * model.RIPPLE_HZ * (t - begin)), 0.0)
    lead = np.where(t >= begin, np.sin(2 * np.pi * model.RIPPLE_HZ * (t - begin) + np.radians(40.0)), 0.0)
    vdd = 0.665 + 0.0175 * sine
    vdco = vdco + 0.0175 * psrr * lead
    return t, [vdco, vdd]


def test_load_fit_recovers_a_known_regulator(monkeypatch, tmp_path):
    wave = load_step_wave(70e-9, 30e-9, 0.6030, 0.6067, 0.03)
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: wave)
    found = model.fit_load(tmp_path, 0.5e-3, 1e-6)
    assert found["ldo_vout"] == pytest.approx(0.6030, abs=2e-6)
    assert found["ldo_load_a"] == 0.5e-3
    assert found["ldo_rout_ohm"] == pytest.approx(3.7e-3 / 0.499e-3, rel=0.01)
    assert found["ldo_tau_rise_ps"] == pytest.approx(70e3, rel=0.02)
    assert found["ldo_tau_fall_ps"] == pytest.approx(30e3, rel=0.02)
    assert found["ldo_psrr_gain"] == pytest.approx(0.03, rel=0.01)
    assert found["ldo_psrr_phase_deg"] == pytest.approx(40.0, abs=0.5)


def test_load_fit_fails_when_the_regulator_does_not_regulate(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: load_step_wave(70e-9, 30e-9, 0.33, 0.34, 0.03))
    with pytest.raises(model.ModelError):
        model.fit_load(tmp_path, 0.5e-3, 1e-6)


# the hold's phase record

def phase_lines(tone_ps, offset_ps=-3.0, drift_ps=0.0, cycles=500, vdco_tone=0.6e-3, rail_tone=0.0175, lead=30.0,
                square_ps=0.0):
    t = 1.0e6 + 4000.0 * np.arange(cycles) + 1000.0
    angle = 2 * np.pi * 1e7 * t * 1e-12
    error = offset_ps + drift_ps * (t - t[0]) / (t[-1] - t[0]) + tone_ps * np.sin(angle + 0.7)
    error = error + square_ps * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    vdco = 0.6 + vdco_tone * np.sin(angle + np.radians(lead))
    vdd = 0.665 + rail_tone * np.sin(angle)
    return [["phase", f"{a:.1f}", f"{b:.4f}", f"{c:.7f}", f"{d:.7f}"] for a, b, c, d in zip(t, error, vdco, vdd)]


def test_hold_figures_read_a_known_tone():
    held = model.hold_figures(phase_lines(32.0, drift_ps=2.0))
    assert held["tone_ps"] == pytest.approx(32.0, rel=0.01)
    assert held["tone_rms_ps"] == pytest.approx(32.0 / np.sqrt(2), rel=0.01)
    assert held["pp_ps"] == pytest.approx(64.0, abs=2.5)
    # a tone alone is the whole 1 to 125 MHz power
    assert held["jitter_ps"] == pytest.approx(32.0 / np.sqrt(2), rel=0.02)
    assert held["share_pct"] == pytest.approx(100.0, abs=3.0)
    assert held["vdco_tone_v"] == pytest.approx(0.6e-3, rel=1e-3)
    assert held["vdd_tone_v"] == pytest.approx(0.0175, rel=1e-3)
    assert np.degrees(np.angle(held["rejection"])) == pytest.approx(30.0, abs=0.1)


def test_hold_share_with_a_tone_at_the_nyquist_rate():
    held = model.hold_figures(phase_lines(4.0, square_ps=3.0))
    assert held["tone_ps"] == pytest.approx(4.0, rel=0.01)
    assert held["jitter_ps"] == pytest.approx(np.sqrt(8.0 + 9.0), rel=0.01)
    assert held["share_pct"] == pytest.approx(100 * 8.0 / 17.0, rel=0.02)


def test_band_rms_leaves_out_what_lies_below_the_band():
    t = np.arange(1000) / 250e6
    slow = 5.0 * np.sin(2 * np.pi * 0.25e6 * t)
    fast = 2.0 * np.sin(2 * np.pi * 20e6 * t)
    assert model.band_rms(slow + fast, 250e6, 1e6, 125e6) == pytest.approx(2.0 / np.sqrt(2), rel=1e-6)


def test_whole_periods_keeps_twenty_ripple_periods():
    t = 1000.0 + 4000.0 * np.arange(510)
    assert np.count_nonzero(model.whole_periods(t, 1e7)) == 500


@pytest.mark.parametrize("lines", [[], [["phase", "1", "2", "3"]] * 30,
                                   [["phase", "1000", "nan", "0.6", "0.7"], ["phase", "5000", "1", "0.6", "0.7"]] * 20])
def test_hold_figures_fail_on_a_missing_or_garbled_record(lines):
    with pytest.raises((model.ModelError, ValueError)):
        model.hold_figures(lines)


def test_hold_figures_fail_on_too_short_a_record():
    with pytest.raises(model.ModelError):
        model.hold_figures(phase_lines(10.0, cycles=40))


def test_rejection_check_passes_the_fitted_gain_and_fails_a_wrong_one():
    held = model.hold_figures(phase_lines(10.0, vdco_tone=0.0175 * 0.03, lead=40.0))
    fitted = {"rail_pp": 0.035, "ldo_psrr_gain": 0.03, "ldo_psrr_phase_deg": 40.0}
    model.check_rejection(held, fitted)
    for wrong in ({"ldo_psrr_gain": 0.015}, {"ldo_psrr_phase_deg": -40.0}, {"rail_pp": 0.07}):
        with pytest.raises(model.ModelError):
            model.check_rejection(held, {**fitted, **wrong})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_in_either_order(order):
    runs = [phase_lines(20.0), phase_lines(30.0, square_ps=1.0)][::order]
    worst, held = model.worst_hold(runs)
    assert worst["tone_ps"] == pytest.approx(30.0, rel=0.01)
    assert len(held) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_wake_supply_takes_the_largest_lift(order):
    runs = [[["wake_vdco", "12", "0.603", "0.6067", "0.6031"]], [["wake_vdco", "14", "0.603", "0.6050", "0.6035"]]]
    lift, left = model.wake_supply(runs[::order])
    assert lift == pytest.approx(3.7)
    assert left == pytest.approx(0.5)


@pytest.mark.parametrize("runs", [[[]], [[["wake_vdco", "12", "0.603"]]]])
def test_wake_supply_fails_without_levels(runs):
    with pytest.raises(model.ModelError):
        model.wake_supply(runs)
