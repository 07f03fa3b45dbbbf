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
    return nominal * (1 - truth["kv"] * (vdco - 0.59))


def test_dco_fit_recovers_known_figures(monkeypatch, tmp_path):
    truth = {"t0": 212.0, "tc": 17.5, "g1": 0.23, "gbf": 0.0, "g2": -2e-4, "kv": 1.8}
    monkeypatch.setattr(model, "dco_point", lambda band, legs, vdco, expected, folder: synthetic_period(truth, band, legs, vdco))
    fitted, measured = model.fit_dco(tmp_path, 0.59)
    assert len(measured) == len(model.FIT_POINTS)
    assert fitted["dco_t0_ps"] == pytest.approx(truth["t0"], rel=1e-6)
    assert fitted["dco_tc_ps"] == pytest.approx(truth["tc"], rel=1e-6)
    assert fitted["dco_g1_ps"] == pytest.approx(truth["g1"], rel=1e-3)
    assert fitted["dco_g2_ps"] == pytest.approx(truth["g2"], rel=1e-2)
    assert fitted["dco_kv"] == pytest.approx(truth["kv"], rel=2e-2)
    assert fitted["dco_vnom"] == 0.59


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
    return t, [out]


@pytest.mark.parametrize("glitch", [False, True])
def test_dco_point_counts_edges_after_the_enable(monkeypatch, tmp_path, glitch):
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: square_wave(300.0, 150.0, glitch))
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    assert model.dco_point(0, 0, 0.6, 300.0, tmp_path) == pytest.approx(300.0, abs=0.5)


def test_dco_point_refuses_a_ring_running_at_the_enable(monkeypatch, tmp_path):
    early = model.ENABLE_PS - 10.0
    monkeypatch.setattr(model, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(model, "read_wrdata", lambda path, columns: square_wave(300.0, early))
    monkeypatch.setattr(model, "header", lambda parents=(): "")
    with pytest.raises(model.ModelError):
        model.dco_point(0, 0, 0.6, 300.0, tmp_path)
