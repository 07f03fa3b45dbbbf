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
    change = schedule.windows[1]["start"] + dco.CODE_DELAY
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


# tree boundaries

def test_join_levels_of_the_tap_mux():
    assert [dco.join_level(b) for b in (0, 1, 2, 3, 7, 15, 16, 23, 30)] == [1, 2, 1, 3, 4, 5, 1, 4, 1]


def test_boundaries_are_the_ends_and_the_first_of_each_inner_level():
    assert dco.BOUNDARIES == [0, 1, 3, 7, 15, 30]
    assert sorted({dco.join_level(b) for b in dco.BOUNDARIES}) == [1, 2, 3, 4, 5]


def test_boundary_codes_leave_out_the_bands_measured_elsewhere():
    assert dco.boundary_codes(dco.BOUNDARIES) == {2: [0], 3: [0, 120], 4: [0], 7: [0, 120], 8: [0],
                                                  15: [0, 120], 16: [0]}


# overlap

def test_overlaps_of_a_known_table():
    table = dco.band_table(band0_sweep(), band_windows("band_ends.json"))
    overlaps = dco.band_overlaps(table, dco.BOUNDARIES)
    assert list(overlaps) == dco.BOUNDARIES
    expected = {0: 50.0, 1: 50.0, 3: 50.0, 7: 50.0, 15: 37.5, 30: 14 / 30 * 100}
    for band, pct in expected.items():
        assert overlaps[band] == pytest.approx(pct, abs=1e-6)


def test_overlap_uses_the_lower_band_and_its_own_span():
    table = {30: [708 * PS, 738 * PS], 31: [724 * PS, 756 * PS]}
    assert dco.band_overlaps(table, [30])[30] == pytest.approx(100 * 14 / 30)
    swapped = {30: table[31], 31: table[30]}
    assert dco.band_overlaps(swapped, [30])[30] == pytest.approx(100 * 48 / 32)


def test_overlap_refuses_a_missing_band_end():
    table = dco.band_table(band0_sweep(), band_windows("band_ends_missing.json"))
    with pytest.raises(SimulationError, match="15/16"):
        dco.band_overlaps(table, dco.BOUNDARIES)


def test_band_table_refuses_a_window_that_is_not_a_band_end():
    with pytest.raises(SimulationError, match="not a band end"):
        dco.band_table(band0_sweep(), band_windows("band_ends_garbled.json"))


def test_band_table_refuses_a_band_end_measured_twice():
    windows = band_windows("band_ends.json")
    with pytest.raises(SimulationError, match="twice"):
        dco.band_table(band0_sweep(), windows + windows[:1])


def test_overlap_refuses_a_band_without_fine_range():
    table = dco.band_table(band0_sweep(), band_windows("band_ends_reversed.json"))
    with pytest.raises(SimulationError, match="band 3 has no fine range"):
        dco.band_overlaps(table, dco.BOUNDARIES)


# reported figures

def test_report_names_the_least_overlap_and_keeps_every_boundary(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    windows = band_windows("band_ends.json")
    ends = [w for w in windows if w["label"][0] in (1, 30, 31)]
    inner = [w for w in windows if w["label"][0] not in (1, 30, 31)]
    dco.report_figures("tt", band0_sweep(), ends, inner, 224 * PS, 0.5)

    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    assert figures["band_overlap_pct"] == pytest.approx(37.5, abs=1e-4)
    assert figures["band_overlap_min_band"] == 15
    assert figures["fmax_ghz"] == pytest.approx(1e3 / 224, rel=1e-5)
    assert figures["fmin_ghz"] == pytest.approx(1e3 / 756, rel=1e-5)
    assert figures["fine_step_min_ps"] == pytest.approx(32 / 120, rel=1e-5)
    assert figures["fine_step_max_ps"] == pytest.approx(32 / 120, rel=1e-5)
    assert figures["fine_reversals"] == 0
    assert "15/16" in out.err

    fit = json.loads((tmp_path / "dco_fit.json").read_text())
    assert list(fit["band_overlap_pct"]) == ["0/1", "1/2", "3/4", "7/8", "15/16", "30/31"]
    assert fit["band_overlap_pct"]["15/16"] == {"level": 5, "pct": pytest.approx(37.5)}
    assert fit["band_overlap_min"] == {"bands": [15, 16], "pct": pytest.approx(37.5)}


def test_report_counts_a_fine_reversal(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    band0 = band0_sweep()
    band0["low"][5]["period"] = band0["low"][4]["period"] - 0.05 * PS
    windows = band_windows("band_ends.json")
    dco.report_figures("tt", band0, windows, [], 224 * PS, 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_reversals"]) == 1
