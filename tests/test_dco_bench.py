import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dco"
PS = 1e-12


def band_windows(case):
    """Band-end windows as the band runs return them, from a case file in ps."""
    rows = json.loads((CASES / case).read_text())
    return [{"label": tuple(row["label"]), "period": row["period_ps"] * PS, "cycles": 2, "vdco": 0.6}
            for row in rows]


def band0_sweep(gain_ps=32 / 120):
    """Band 0 sweep windows of a fine line that is exactly linear, from 224 ps at fine 0."""
    def window(legs):
        return {"label": legs, "period": (224 + gain_ps * legs) * PS, "cycles": 1, "vdco": 0.6}
    low = [window(legs) for legs in range(12)]
    high = [window(legs) for legs in list(range(11, 16)) + [15 * k for k in range(2, 9)] + [0]]
    return {"low": low, "high": high}


def ring_wave(rises, high=100 * PS, ramp=20 * PS, step=1 * PS, swing=0.6):
    """out as linear ramps crossing half the swing at the given rising-edge times."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        corners_v += [0.0, swing, swing, 0.0]
    t = np.arange(0.0, rises[-1] + high + 2 * ramp, step)
    return t, np.interp(t, corners_t, corners_v), np.full(t.size, swing)


def two_code_schedule():
    schedule = dco.Schedule(240 * PS)
    schedule.hold(0, 0, extra=schedule.bound(0, 0))
    schedule.hold(0, 120)
    return schedule


def two_code_rises(schedule, first=240 * PS, second=272 * PS, end=None):
    """Rising edges at the first period until the second code has settled, then at the second."""
    change = schedule.windows[1]["start"]
    rises = [60 * PS]
    while rises[-1] < (end or schedule.time):
        rises.append(rises[-1] + (first if rises[-1] < change else second))
    return np.array(rises[:-1])


# window measurement

def test_measure_gives_each_window_its_own_period():
    schedule = two_code_schedule()
    t, out, vdco = ring_wave(two_code_rises(schedule))
    found = dco.measure(schedule, t, out, vdco)
    assert [w["label"] for w in found] == [(0, 0), (0, 120)]
    assert found[0]["period"] == pytest.approx(240 * PS, abs=0.01 * PS)
    assert found[1]["period"] == pytest.approx(272 * PS, abs=0.01 * PS)
    assert found[0]["vdco"] == pytest.approx(0.6)
    assert all(w["cycles"] >= 2 for w in found)


def test_measure_refuses_a_window_short_of_edges():
    schedule = two_code_schedule()
    rises = two_code_rises(schedule, end=schedule.windows[1]["start"] + 300 * PS)
    t, out, vdco = ring_wave(rises)
    with pytest.raises(SimulationError, match="fewer than"):
        dco.measure(schedule, t, out, vdco)


def test_measure_refuses_a_flat_output():
    schedule = two_code_schedule()
    t = np.arange(0.0, schedule.time, PS)
    with pytest.raises(SimulationError):
        dco.measure(schedule, t, np.zeros(t.size), np.full(t.size, 0.6))


# launch and stop

def test_a_launch_window_opens_at_the_restart_and_lasts_a_half_and_a_full_bound():
    schedule = dco.Schedule(240 * PS, cycles=1)
    schedule.steps = [(0.0, 5, 0, 0, 0.2)]
    schedule.hold(5, 0, launch=True)
    window = schedule.windows[0]
    assert window["start"] == pytest.approx(dco.START)
    assert schedule.time - dco.START == pytest.approx(1.5 * schedule.bound(5, 0) + dco.CODE_DELAY)
    assert schedule.steps[-1] == (dco.START, 5, 0, 1, 0.0)


def test_a_running_change_skips_the_code_delay_and_a_settle_cycle():
    schedule = dco.Schedule(240 * PS, cycles=1)
    schedule.hold(5, 0, launch=True)
    began = schedule.time
    schedule.hold(5, 120)
    assert schedule.windows[1]["start"] == pytest.approx(began + dco.CODE_DELAY)
    assert schedule.time - began == pytest.approx(2 * schedule.bound(5, 120) + dco.CODE_DELAY)


def test_a_stop_holds_the_ring_while_the_band_changes():
    schedule = dco.Schedule(240 * PS, cycles=1)
    schedule.hold(5, 120, launch=True)
    stopped = schedule.time
    schedule.stop(6, 0.3)
    assert schedule.steps[-2] == (stopped, 5, 120, 0, 0.3)
    assert schedule.steps[-1] == (pytest.approx(stopped + dco.STOP_MARGIN), 6, 0, 0, 0.3)
    assert schedule.time - stopped == pytest.approx(0.5 * schedule.bound(6, 0) + 2 * dco.STOP_MARGIN)
    schedule.hold(6, 0, launch=True)
    assert schedule.steps[-1][1:4] == (6, 0, 1)


def test_band_groups_cover_every_band_once_in_order():
    groups = dco.band_groups(240 * PS, dco.BAND_RUNS)
    assert len(groups) == dco.BAND_RUNS
    assert [band for group in groups for band in group] == list(range(1, 32))
    assert len(groups[0]) > len(groups[-1])


# overlap

def full_table(case="band_ends.json"):
    return dco.band_table(band0_sweep(), band_windows(case))


def test_overlaps_of_a_known_table():
    overlaps = dco.band_overlaps(full_table(), range(31))
    assert list(overlaps) == list(range(31))
    expected = {band: 50.0 for band in range(31)}
    expected.update({22: 37.5, 30: 100 * 14 / 30})
    for band, pct in expected.items():
        assert overlaps[band] == pytest.approx(pct, abs=1e-6)


def test_overlap_uses_the_lower_band_and_its_own_span():
    table = {30: [708 * PS, 738 * PS], 31: [724 * PS, 756 * PS]}
    assert dco.band_overlaps(table, [30])[30] == pytest.approx(100 * 14 / 30)
    swapped = {30: table[31], 31: table[30]}
    assert dco.band_overlaps(swapped, [30])[30] == pytest.approx(100 * 48 / 32)


def test_overlap_refuses_a_missing_band_end():
    with pytest.raises(SimulationError, match="15/16"):
        dco.band_overlaps(full_table("band_ends_missing.json"), range(31))


def test_band_table_refuses_a_window_that_is_not_a_band_end():
    with pytest.raises(SimulationError, match="not a band end"):
        full_table("band_ends_garbled.json")


def test_band_table_refuses_a_band_end_measured_twice():
    windows = band_windows("band_ends.json")
    with pytest.raises(SimulationError, match="twice"):
        dco.band_table(band0_sweep(), windows + windows[:1])


def test_overlap_refuses_a_band_without_fine_range():
    with pytest.raises(SimulationError, match="band 3 has no fine range"):
        dco.band_overlaps(full_table("band_ends_reversed.json"), range(31))


# fine span against band step

def test_span_to_step_of_a_known_table():
    found = dco.span_to_step(full_table(), range(31))
    assert found["ratio"] == pytest.approx(30 / 20)
    assert found["span_band"] == 30
    assert found["step_bands"] == [22, 23]
    assert found["span_ps"] == pytest.approx(30)
    assert found["step_ps"] == pytest.approx(20)


@pytest.mark.parametrize("narrow, wide", [(3, 25), (25, 3)])
def test_span_to_step_picks_the_least_span_and_the_largest_step_in_either_order(narrow, wide):
    table = {band: [(200 + 16 * band) * PS, (232 + 16 * band) * PS] for band in range(32)}
    table[narrow][1] -= 4 * PS
    for band in range(wide + 1, 32):
        table[band] = [period + 6 * PS for period in table[band]]
    found = dco.span_to_step(table, range(31))
    assert found["span_band"] == narrow
    assert found["step_bands"] == [wide, wide + 1]
    assert found["ratio"] == pytest.approx(28 / 22)


def test_span_to_step_refuses_bands_that_never_step_up():
    table = {band: [300 * PS, 330 * PS] for band in range(32)}
    with pytest.raises(SimulationError, match="no band step is positive"):
        dco.span_to_step(table, range(31))


# reported figures

@pytest.mark.parametrize("weak", [4, 27])
def test_report_names_the_least_overlap_wherever_it_is(monkeypatch, tmp_path, capsys, weak):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    windows = band_windows("band_ends.json")
    for window in windows:
        if window["label"][0] > weak:
            window["period"] += 8 * PS
    dco.report_figures("tt", band0_sweep(), windows, 224 * PS, 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["band_overlap_min_band"]) == weak
    assert float(figures["band_overlap_pct"]) == pytest.approx(25.0, abs=1e-4)
    assert float(figures["band_step_max_ps"]) == pytest.approx(24.0, abs=1e-4)


def test_report_names_the_least_overlap_and_keeps_every_boundary(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    dco.report_figures("tt", band0_sweep(), band_windows("band_ends.json"), 224 * PS, 0.5)

    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    assert figures["band_overlap_pct"] == pytest.approx(37.5, abs=1e-4)
    assert figures["band_overlap_min_band"] == 22
    assert figures["fine_span_to_band_step"] == pytest.approx(1.5, rel=1e-5)
    assert figures["fine_span_min_ps"] == pytest.approx(30, rel=1e-5)
    assert figures["band_step_max_ps"] == pytest.approx(20, rel=1e-5)
    assert figures["fmax_ghz"] == pytest.approx(1e3 / 224, rel=1e-5)
    assert figures["fmin_ghz"] == pytest.approx(1e3 / (224 + 16 * 31 + 4 + 32), rel=1e-5)
    assert figures["fine_step_min_ps"] == pytest.approx(32 / 120, rel=1e-5)
    assert figures["fine_step_max_ps"] == pytest.approx(32 / 120, rel=1e-5)
    assert figures["fine_reversals"] == 0
    assert "22/23" in out.err

    fit = json.loads((tmp_path / "dco_fit.json").read_text())
    assert list(fit["band_overlap_pct"]) == [f"{b}/{b + 1}" for b in range(31)]
    assert fit["band_overlap_pct"]["15/16"] == {"level": 5, "pct": pytest.approx(50.0)}
    assert fit["band_overlap_min"] == {"bands": [22, 23], "pct": pytest.approx(37.5)}
    assert fit["fine_span_to_band_step"]["ratio"] == pytest.approx(1.5)


def test_report_refuses_a_missing_boundary(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    with pytest.raises(SimulationError, match="15/16"):
        dco.report_figures("tt", band0_sweep(), band_windows("band_ends_missing.json"), 224 * PS, 0.5)


def test_report_counts_a_fine_reversal(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    band0 = band0_sweep()
    band0["low"][5]["period"] = band0["low"][4]["period"] - 0.05 * PS
    dco.report_figures("tt", band0, band_windows("band_ends.json"), 224 * PS, 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_reversals"]) == 1
