import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import jitter_budget as budget  # noqa: E402
from jitter_budget import BudgetError  # noqa: E402

F0 = 3.0e9
LOW, HIGH = 1e6, 125e6


def test_white_fm_integrates_in_closed_form():
    offsets = np.logspace(5, np.log10(HIGH), 37)
    level = 10 ** (-90 / 10) * (1e6 / offsets) ** 2
    found = budget.integrated_jitter(offsets, level, F0, LOW, HIGH)
    expected = np.sqrt(2 * 1e-9 * 1e12 * (1 / LOW - 1 / HIGH)) / (2 * np.pi * F0)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(2.363e-12, rel=1e-3)


def test_flat_and_flicker_segments_integrate_exactly():
    offsets = np.array([1e6, 1e7, 1e8, 125e6])
    flat = np.full(4, 1e-14)
    assert budget.integrated_jitter(offsets, flat, F0, LOW, HIGH) == pytest.approx(
        np.sqrt(2 * 1e-14 * (HIGH - LOW)) / (2 * np.pi * F0), rel=1e-9)
    steep = 1e-8 * (1e6 / offsets) ** 3
    assert budget.integrated_jitter(offsets, steep, F0, LOW, HIGH) == pytest.approx(
        np.sqrt(2 * 1e-8 * 1e18 / 2 * (LOW ** -2 - HIGH ** -2)) / (2 * np.pi * F0), rel=1e-9)


def test_doubled_phase_noise_gives_root_two():
    offsets = np.logspace(6, np.log10(HIGH), 20)
    level = 1e-9 * (1e6 / offsets) ** 2
    one = budget.integrated_jitter(offsets, level, F0, LOW, HIGH)
    assert budget.integrated_jitter(offsets, 4 * level, F0, LOW, HIGH) == pytest.approx(2 * one, rel=1e-9)


def test_thermal_floor_of_a_fifth_of_a_milliwatt_ring():
    floor = budget.to_dbc(budget.thermal_floor(0.2e-3, F0, 1e6, 25.0))
    assert floor == pytest.approx(-88.6, abs=0.1)
    assert budget.to_dbc(budget.thermal_floor(0.4e-3, F0, 1e6, 25.0)) == pytest.approx(floor - 3.01, abs=0.01)


def test_white_fm_accumulates_its_coefficient_every_period():
    white = 2e-18
    thermal, flicker = budget.ring_phase_noise(np.array([1e6]), F0, white, 0.0)
    assert flicker[0] == 0.0
    assert thermal[0] == pytest.approx(F0 ** 2 * white / 1e12)
    # a cycle-to-cycle period spread of sqrt(c T) gives that phase noise back
    sequence = budget.noise_sequence(lambda f: np.full(f.shape, 2 * white / F0 ** 2), F0, 1 << 16, 5)
    assert np.std(sequence) == pytest.approx(np.sqrt(white / F0), rel=0.02)


def test_ring_coefficients_from_a_triangular_isf():
    # h rises from zero to 1e6 s/C and back over 20 ps on each edge, opposite on the fall
    period, width = 333e-12, 10e-12
    times = np.array([-width, -width / 2, 0.0, width / 2, width])
    shape = np.array([0.0, 0.5, 1.0, 0.5, 0.0]) * 1e6
    group = {"name": "stage", "count": 3, "time": np.concatenate([times, times]),
             "isf": np.concatenate([-shape, shape]), "thermal": np.full(10, 4e-24),
             "flicker": np.full(10, 1e-17), "edge": ["rise"] * 5 + ["fall"] * 5}
    white, flicker = budget.ring_coefficients(period, [group])
    # each edge: int h^2 = (2/3) hmax^2 width, int h = hmax width
    assert white == pytest.approx(3 * 2 * (2 / 3) * 1e12 * width * 4e-24 / 2 / period, rel=0.02)
    assert flicker == pytest.approx(3 * 2 * (1e6 * width * np.sqrt(1e-17) / period) ** 2, rel=0.02)

    # the two edges are independent devices, so turning the fall's sign over changes nothing
    swapped = dict(group, isf=np.concatenate([shape, shape]))
    assert budget.ring_coefficients(period, [swapped]) == pytest.approx((white, flicker))


def test_ring_coefficients_refuse_a_lopsided_group():
    group = {"name": "stage", "count": 1, "time": [0.0, 1e-12], "isf": [1.0, 1.0], "thermal": [1.0, 1.0],
             "flicker": [0.0, 0.0], "edge": ["rise", "rise"]}
    with pytest.raises(BudgetError, match="fall"):
        budget.ring_coefficients(333e-12, [group])
    with pytest.raises(BudgetError, match="length"):
        budget.ring_coefficients(333e-12, [dict(group, isf=[1.0])])


def test_supply_noise_through_the_ring_gain():
    offsets = np.array([1e6, 1e7])
    level = budget.supply_phase_noise(offsets, np.full(2, 1e-16), F0, 2.0)
    assert level == pytest.approx(F0 ** 2 * 4 * 1e-16 / (2 * offsets ** 2))
    with pytest.raises(BudgetError):
        budget.supply_phase_noise(offsets, np.full(3, 1e-16), F0, 2.0)


def test_timing_spectrum_of_a_sine_and_of_white_noise():
    rate, count = 250e6, 4096
    t = np.arange(count) / rate
    tone = 2e-12 * np.sin(2 * np.pi * (rate * 200 / count) * t)
    f, spectrum = budget.timing_spectrum(tone, rate)
    assert budget.band_rms(f, spectrum, LOW, HIGH) == pytest.approx(2e-12 / np.sqrt(2), rel=0.01)
    # a tone below the band is left out
    slow = 2e-12 * np.sin(2 * np.pi * (rate * 4 / count) * t)
    f, spectrum = budget.timing_spectrum(slow, rate)
    assert budget.band_rms(f, spectrum, LOW, HIGH) < 0.05e-12

    white = np.random.default_rng(3).standard_normal(count) * 1e-12
    f, spectrum = budget.timing_spectrum(white, rate)
    assert budget.band_rms(f, spectrum, LOW, HIGH) == pytest.approx(1e-12 * np.sqrt(124 / 125), rel=0.05)


def test_noise_sequence_follows_its_density_and_seed():
    rate, count = 3e9, 1 << 15
    first = budget.noise_sequence(lambda f: np.full(f.shape, 2e-24 / rate), rate, count, 9)
    assert np.std(first) == pytest.approx(1e-12, rel=0.03)
    assert np.array_equal(first, budget.noise_sequence(lambda f: np.full(f.shape, 2e-24 / rate), rate, count, 9))
    with pytest.raises(BudgetError):
        budget.noise_sequence(lambda f: -np.ones(f.shape), rate, count, 9)


def crossing_series(shifts, starts, period=333e-12, drift=0.0):
    series = {}
    for node, phase in (("a", 0.0), ("b", 101e-12), ("c", 217e-12)):
        for rising, half in ((True, 0.0), (False, period / 2)):
            t = phase + half + np.arange(60) * period
            t = t + drift * (t / 20e-9) ** 2
            for shift, start in zip(shifts, starts):
                t = t + shift * (t > start)
            series[(node, rising)] = t
    return series


def test_lasting_shifts_keep_their_sign():
    shifts, starts = [0.3e-12, -0.2e-12, 0.05e-12], [3e-9, 7e-9, 12e-9]
    spans = [(start - 40e-12, start) for start in starts]
    found, residual = budget.lasting_shifts(crossing_series(shifts, starts, drift=2e-12), starts, spans, 10e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16
    found, _ = budget.lasting_shifts(crossing_series([-s for s in shifts], starts), starts, spans, 10e-9)
    assert found == pytest.approx([-s for s in shifts], abs=1e-16)


def test_lasting_shifts_refuse_kicks_with_nothing_between():
    starts = [3e-9, 3.001e-9]
    spans = [(3e-9 - 40e-12, 3e-9), (3e-9, 3.001e-9)]
    with pytest.raises(BudgetError, match="kick"):
        budget.lasting_shifts(crossing_series([1e-13, 1e-13], starts), starts, spans, 3e-9)


def test_missing_or_garbled_input_fails():
    offsets = np.logspace(6, np.log10(HIGH), 5)
    with pytest.raises(BudgetError):
        budget.integrated_jitter([], [], F0, LOW, HIGH)
    with pytest.raises(BudgetError, match="finite"):
        budget.integrated_jitter(offsets, [1e-9, np.nan, 1e-9, 1e-9, 1e-9], F0, LOW, HIGH)
    with pytest.raises(BudgetError, match="inside"):
        budget.integrated_jitter(offsets, np.full(5, 1e-9), F0, 1e5, HIGH)
    with pytest.raises(BudgetError, match="rise"):
        budget.integrated_jitter(offsets[::-1], np.full(5, 1e-9), F0, LOW, HIGH)
    with pytest.raises(BudgetError, match="too few"):
        budget.timing_spectrum(np.zeros(10), 250e6)
    with pytest.raises(BudgetError, match="missing"):
        budget.rss({"dco": 1.0, "ldo": None})
    assert budget.rss({"dco": 3.0, "ldo": 4.0}) == pytest.approx(5.0)


def test_unperturbed_crossing_leaves_out_the_kick_that_moves_it():
    shifts, starts = [0.3e-12, -0.2e-12, 0.05e-12], [3e-9, 7e-9, 12e-9]
    spans = [(start - 300e-12, start) for start in starts]
    series = crossing_series(shifts, starts, drift=2e-12)
    clean = crossing_series([shifts[0]], starts[:1], drift=2e-12)

    # the crossing of b rising inside the second kick's span is moved by that kick
    kicked = ("b", True)
    inside = np.nonzero((series[kicked] > spans[1][0]) & (series[kicked] <= spans[1][1]))[0][0]
    series[kicked] = series[kicked].copy()
    series[kicked][inside] += 0.4e-12
    fit = budget.fit_crossings(series, starts, spans, 10e-9)
    found = budget.unperturbed_crossing(fit, kicked, series[kicked][inside])
    assert found == pytest.approx(clean[kicked][inside], abs=1e-16)

    # a crossing after every start carries every shift, and one before the first carries none
    late = series[("c", False)][40]
    assert late > starts[-1]
    assert budget.unperturbed_crossing(fit, ("c", False), late) == pytest.approx(late, abs=1e-16)
    early = series[("a", True)][2]
    assert budget.unperturbed_crossing(fit, ("a", True), early + 1e-13) == pytest.approx(early, abs=1e-16)
    with pytest.raises(BudgetError, match="not a fitted series"):
        budget.unperturbed_crossing(fit, ("d", True), late)


def test_sensitivity_between_samples_and_beyond_them():
    times = np.array([1e-12, -1e-12, 0.0])
    isf = np.array([-2e4, -2e4, -4e4])
    found = budget.sensitivity_at(times, isf, [-3e-12, -1.5e-12, 0.5e-12, 1.5e-12, 2.5e-12])
    assert found == pytest.approx([0.0, -1e4, -3e4, -1e4, 0.0])
    with pytest.raises(BudgetError, match="two or more"):
        budget.sensitivity_at([0.0], [1.0], [0.0])
    with pytest.raises(BudgetError, match="one moment"):
        budget.sensitivity_at([0.0, 0.0], [1.0, 2.0], [0.0])
