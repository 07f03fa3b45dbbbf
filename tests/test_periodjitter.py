import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import periodjitter  # noqa: E402
from periodjitter import JitterError, edges, period_jitter_pp, periods, read_waveform  # noqa: E402

CASES = ROOT / "tests" / "cases" / "periodjitter"
PS = 1e-12
LEVEL = 0.3


def trapezoid(rise_times, high_times, ramp=24 * PS, step=4 * PS, offset=1.3 * PS, swing=0.6):
    """Linear ramps that cross LEVEL at the given rising-edge times, sampled on a uniform grid."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, high in zip(rise_times, high_times):
        fall = rise + high
        corners_t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        corners_v += [0.0, swing, swing, 0.0]
    end = rise_times[-1] + high_times[-1] + ramp
    t = np.arange(offset, end, step)
    return t, np.interp(t, corners_t, corners_v)


def alternating(count=12):
    spans = [333 * PS if k % 2 == 0 else 335 * PS for k in range(count - 1)]
    rises = 50 * PS + np.concatenate([[0.0], np.cumsum(spans)])
    # Unequal high times give falling edges a spread of 18 ps, far from the answer.
    highs = [150 * PS if k % 2 == 0 else 160 * PS for k in range(count)]
    return rises, highs


def edge_list(spans_ps):
    return np.concatenate([[0.0], np.cumsum(spans_ps)]) * PS


# Known answer

def test_edges_are_interpolated_exactly():
    rises, highs = alternating()
    t, v = trapezoid(rises, highs)
    found = edges(t, v, LEVEL)
    assert found.size == rises.size
    assert np.max(np.abs(found - rises)) < 1e-3 * PS


def test_alternating_periods_give_two_ps():
    rises, highs = alternating()
    t, v = trapezoid(rises, highs)
    assert period_jitter_pp(edges(t, v, LEVEL)) == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_periods_are_positive_and_in_order():
    rises, highs = alternating(6)
    t, v = trapezoid(rises, highs)
    spans = periods(edges(t, v, LEVEL)) / PS
    assert spans == pytest.approx([333, 335, 333, 335, 333], abs=1e-3)


def test_falling_edges_are_not_taken():
    rises, highs = alternating()
    t, v = trapezoid(rises, highs)
    falling = -v + 0.6
    found = edges(t, falling, LEVEL)
    assert period_jitter_pp(found) == pytest.approx(18 * PS, abs=1e-3 * PS)
    assert np.all(np.abs(found[:, None] - rises[None, :]).min(axis=1) > 100 * PS)


def test_waveform_starting_high_skips_the_first_fall():
    rises, highs = alternating()
    t, v = trapezoid(rises, highs)
    start = t > rises[0] + 20 * PS
    found = edges(t[start], v[start], LEVEL)
    assert found[0] == pytest.approx(rises[1], abs=1e-3 * PS)
    assert period_jitter_pp(found) == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_sample_on_the_threshold_gives_one_edge():
    t = np.arange(9) * PS
    v = np.array([0.0, 0.3, 0.6, 0.0, 0.3, 0.6, 0.0, 0.3, 0.6])
    assert edges(t, v, LEVEL) / PS == pytest.approx([1, 4, 7])


# Worst case in any position

@pytest.mark.parametrize("spans", [
    [340, 333, 334, 330],
    [330, 334, 333, 340],
    [334, 340, 333, 330, 335],
    [334, 330, 336, 333, 340],
])
def test_peak_to_peak_finds_extremes_anywhere(spans):
    assert period_jitter_pp(edge_list(spans)) == pytest.approx(10 * PS, abs=1e-6 * PS)


def test_equal_periods_give_zero():
    assert period_jitter_pp(edge_list([333, 333, 333])) == pytest.approx(0, abs=1e-6 * PS)


def test_window_keeps_only_inner_edges():
    found = edge_list([300, 333, 335, 333, 370])
    assert period_jitter_pp(found, start=299 * PS, stop=1302 * PS) == pytest.approx(2 * PS, abs=1e-6 * PS)


# Input that must fail

def test_two_edges_fail():
    with pytest.raises(JitterError):
        periods(edge_list([333]))
    with pytest.raises(JitterError):
        period_jitter_pp(edge_list([333]))


def test_two_rising_edges_in_a_waveform_fail():
    rises, highs = alternating(2)
    t, v = trapezoid(rises, highs)
    with pytest.raises(JitterError):
        edges(t, v, LEVEL)


def test_window_with_too_few_edges_fails():
    with pytest.raises(JitterError):
        period_jitter_pp(edge_list([333, 335, 333]), start=500 * PS)


def test_flat_signal_fails():
    t = np.arange(100) * PS
    with pytest.raises(JitterError):
        edges(t, np.zeros(100), LEVEL)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, np.nan, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.inf, 0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (["a", "b", "c"], [0.0, 1.0, 0.0]),
])
def test_bad_waveforms_fail(t, v):
    with pytest.raises(JitterError):
        edges(t, v, 0.5)


def test_non_finite_threshold_fails():
    rises, highs = alternating()
    t, v = trapezoid(rises, highs)
    with pytest.raises(JitterError):
        edges(t, v, float("nan"))


@pytest.mark.parametrize("found", [
    [0.0, 333e-12, 300e-12, 700e-12],
    [0.0, 333e-12, 333e-12, 700e-12],
    [0.0, np.nan, 666e-12, 999e-12],
])
def test_bad_edge_lists_fail(found):
    with pytest.raises(JitterError):
        period_jitter_pp(found)


# Files and command line

def test_reads_the_fixture():
    t, v = read_waveform(CASES / "alternating.txt")
    assert period_jitter_pp(edges(t, v, LEVEL)) == pytest.approx(2 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "comments_only.txt", "garbled.txt",
                                  "three_columns.txt", "nan.txt"])
def test_unreadable_files_fail(name):
    with pytest.raises(JitterError):
        read_waveform(CASES / name)


@pytest.mark.parametrize("name", ["two_edges.txt", "nonmonotonic.txt"])
def test_readable_files_without_an_answer_fail(name):
    t, v = read_waveform(CASES / name)
    with pytest.raises(JitterError):
        period_jitter_pp(edges(t, v, LEVEL))


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "periodjitter.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_prints_the_figure():
    done = run_cli(str(CASES / "alternating.txt"), "--level", "0.3")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["period_jitter_pp_ps"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["mean_period_ps"]) == pytest.approx(333.909, abs=1e-2)
    assert int(figures["edges"]) == 12


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "two_edges.txt",
                                  "nonmonotonic.txt", "nan.txt"])
def test_cli_fails_without_a_figure(name):
    done = run_cli(str(CASES / name), "--level", "0.3")
    assert done.returncode != 0
    assert "period_jitter_pp_ps" not in done.stdout
    assert done.stderr.strip()


def test_cli_needs_a_level():
    done = run_cli(str(CASES / "alternating.txt"))
    assert done.returncode != 0
    assert "period_jitter_pp_ps" not in done.stdout


def test_module_has_a_main():
    assert callable(periodjitter.main)
