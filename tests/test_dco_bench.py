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


TARGET = 6


def band0_sweep(gain_ps=32 / 120):
    """Sweep runs of a fine line that is exactly linear, from 224 ps at band 0 and fine 0, 16 ps a band."""
    bands = {"fast": 0, "target": TARGET}

    def window(band, legs, label=None):
        return {"label": label or (band, legs), "period": (224 + 16 * band + gain_ps * legs) * PS, "cycles": 1,
                "vdco": 0.6}
    runs = {}
    for k, (band, codes) in enumerate(dco.SWEEPS):
        runs[f"sweep{k}"] = [window(bands[band], 0, "repeat") if legs == "repeat" else window(bands[band], legs)
                             for legs in codes]
    return runs


def tt_shape():
    return dco.Shape(224 * PS, 256 * PS, 720 * PS, 95 * PS, 310 * PS)


def ring_wave(rises, high=100 * PS, ramp=20 * PS, step=1 * PS, swing=0.6):
    """out as linear ramps crossing half the swing at the given rising-edge times."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        corners_v += [0.0, swing, swing, 0.0]
    t = np.arange(0.0, rises[-1] + high + 2 * ramp, step)
    return t, np.interp(t, corners_t, corners_v), np.full(t.size, swing)


def two_code_schedule():
    schedule = dco.Schedule(dco.Shape(240 * PS, 272 * PS, 720 * PS, 100 * PS, 300 * PS), cycles=2)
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


def timed_schedule():
    """Band 4 launched at fine 0 and changed to fine 120 on its edges."""
    schedule = dco.Schedule(tt_shape())
    schedule.steps = [(0.0, 4, 0, 0, 0.5)]
    schedule.hold(4, 0, launch=True)
    schedule.follow(4, 120)
    return schedule


def timed_rises(schedule, shift=0.0, launch=None):
    """Rising edges of an ideal ring that follows the schedule's codes, the second code from its own edge."""
    shape = schedule.shape
    first = dco.START + (launch or shape.launch(4))
    rises = [first, first + shape.period(4, 0) + shift]
    while rises[-1] < schedule.time + 300 * PS:
        rises.append(rises[-1] + shape.period(4, 120))
    return np.array(rises)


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


def test_a_timed_change_gives_one_clean_cycle_a_code():
    schedule = timed_schedule()
    t, out, vdco = ring_wave(timed_rises(schedule), high=80 * PS)
    found = dco.measure(schedule, t, out, vdco)
    assert [w["label"] for w in found] == [(4, 0), (4, 120)]
    assert found[0]["period"] == pytest.approx(tt_shape().period(4, 0), abs=0.01 * PS)
    assert found[1]["period"] == pytest.approx(tt_shape().period(4, 120), abs=0.01 * PS)
    assert [w["cycles"] for w in found] == [1, 1]
    assert found[0]["first"] == pytest.approx(dco.START + tt_shape().launch(4), abs=0.01 * PS)


@pytest.mark.parametrize("shift, match", [(-60 * PS, "came 32.7 ps before its edge"), (40 * PS, "fewer than")])
def test_a_timed_change_outside_the_coarse_gap_fails(shift, match):
    schedule = timed_schedule()
    t, out, vdco = ring_wave(timed_rises(schedule, shift=shift), high=80 * PS)
    with pytest.raises(SimulationError, match=match):
        dco.measure(schedule, t, out, vdco)


def test_a_ring_that_launches_late_fails_instead_of_measuring_a_mixed_cycle():
    schedule = timed_schedule()
    t, out, vdco = ring_wave(timed_rises(schedule, launch=tt_shape().launch(4) + 45 * PS), high=80 * PS)
    with pytest.raises(SimulationError):
        dco.measure(schedule, t, out, vdco)


# ring shape

def test_shape_of_known_points():
    shape = tt_shape()
    assert shape.period(0, 0) == pytest.approx(224 * PS)
    assert shape.period(31, 0) == pytest.approx(720 * PS)
    assert shape.period(10, 60) == pytest.approx((224 + 160 + 16) * PS)
    assert shape.launch(0) == pytest.approx(95 * PS)
    assert shape.launch(31) == pytest.approx(310 * PS)
    assert shape.launch(31) - shape.launch(0) > 0


@pytest.mark.parametrize("points", [(224, 220, 720, 95, 310), (224, 256, 200, 95, 310), (224, 256, 720, 310, 95),
                                    (224, 256, 720, 0, 310)])
def test_shape_refuses_points_out_of_order(points):
    with pytest.raises(SimulationError, match="out of order"):
        dco.Shape(*[value * PS for value in points])


def test_shape_bends_the_fine_line_through_its_mid_point():
    shape = dco.Shape(224 * PS, 256 * PS, 720 * PS, 95 * PS, 310 * PS, period_0m=236 * PS)
    assert shape.period(0, 60) == pytest.approx(236 * PS)
    assert shape.period(0, 120) == pytest.approx(256 * PS)
    assert shape.period(3, 0) == pytest.approx((224 + 3 * 16) * PS)
    # 240 ps on the chord, 4 ps under it at mid-range, three quarters of that at 30 and 90 legs
    assert shape.period(0, 30) == pytest.approx((232 - 3) * PS)
    assert shape.period(0, 90) == pytest.approx((248 - 3) * PS)
    assert tt_shape().period(0, 30) == pytest.approx(232 * PS)


@pytest.mark.parametrize("middle", [224, 256, 260])
def test_shape_refuses_a_mid_point_outside_the_fine_ends(middle):
    with pytest.raises(SimulationError, match="out of order"):
        dco.Shape(224 * PS, 256 * PS, 720 * PS, 95 * PS, 310 * PS, period_0m=middle * PS)


def test_prior_shape_is_wider_than_the_ring_it_sizes():
    prior = dco.Shape.prior(224 * PS)
    assert prior.period(31, 120) > tt_shape().period(31, 120)
    assert prior.launch(0) == pytest.approx(112 * PS)


# schedule

def test_a_launch_window_opens_at_the_restart_and_lasts_the_launch_delay_and_a_bound():
    schedule = dco.Schedule(tt_shape())
    schedule.steps = [(0.0, 5, 0, 0, 0.2)]
    schedule.hold(5, 0, launch=True)
    window = schedule.windows[0]
    assert window["start"] == pytest.approx(dco.START)
    shape = tt_shape()
    lead = shape.launch(5) * (1 + dco.SLACK) + dco.SLACK_PS
    assert schedule.time - dco.START == pytest.approx(lead + schedule.bound(5, 0))
    assert schedule.rise == pytest.approx(dco.START + shape.launch(5) + shape.period(5, 0))
    assert schedule.steps[-1] == (dco.START, 5, 0, 1, 0.0)


def test_a_running_change_skips_the_code_delay_and_a_settle_cycle():
    schedule = dco.Schedule(tt_shape())
    schedule.hold(5, 0, launch=True)
    began = schedule.time
    schedule.hold(5, 120)
    assert schedule.windows[1]["start"] == pytest.approx(began + dco.CODE_DELAY)
    assert schedule.time - began == pytest.approx(2 * schedule.bound(5, 120) + dco.CODE_DELAY)
    assert schedule.rise is None


def test_a_timed_change_lands_early_in_the_coarse_gap():
    schedule = timed_schedule()
    shape = tt_shape()
    rise = dco.START + shape.launch(4) + shape.period(4, 0)
    early = shape.launch(4) - dco.GUARD
    change = rise - (early - dco.EARLY_MARGIN)
    assert early - dco.EARLY_MARGIN > 0.5 * (early + dco.CODE_DELAY)
    assert schedule.steps[-1] == (pytest.approx(change), 4, 120, 1, 0.0)
    assert schedule.windows[0]["end"] == pytest.approx(change + early)
    assert schedule.windows[1]["start"] == pytest.approx(change)
    assert schedule.windows[1]["gap"] == (dco.CODE_DELAY, pytest.approx(early))
    assert schedule.rise == pytest.approx(rise + shape.period(4, 120))
    slack = shape.period(4, 120) * dco.SLACK + dco.SLACK_PS
    assert schedule.time == pytest.approx(schedule.rise + 0.5 * (early - dco.CODE_DELAY) + slack)


def test_a_timed_change_needs_a_known_phase():
    schedule = dco.Schedule(tt_shape())
    schedule.hold(4, 0, launch=True)
    schedule.hold(4, 60)
    with pytest.raises(SimulationError, match="known phase"):
        schedule.follow(4, 120)


def test_a_timed_change_refuses_a_gap_too_short():
    schedule = dco.Schedule(dco.Shape(224 * PS, 256 * PS, 720 * PS, 60 * PS, 310 * PS))
    schedule.hold(0, 0, launch=True)
    with pytest.raises(SimulationError, match="leaves 10 ps"):
        schedule.follow(0, 1)


# overlap

def full_table(case="band_ends.json"):
    return dco.band_table(dco.fine_curve(band0_sweep())[0], band_windows(case))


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
        dco.band_table(dco.fine_curve(band0_sweep())[0], windows + windows[:1])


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
    dco.report_figures("tt", band0_sweep(), windows, tt_shape(), 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["band_overlap_min_band"]) == weak
    assert float(figures["band_overlap_pct"]) == pytest.approx(25.0, abs=1e-4)
    assert float(figures["band_step_max_ps"]) == pytest.approx(24.0, abs=1e-4)


def test_report_names_the_least_overlap_and_keeps_every_boundary(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    dco.report_figures("tt", band0_sweep(), band_windows("band_ends.json"), tt_shape(), 0.5)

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
        dco.report_figures("tt", band0_sweep(), band_windows("band_ends_missing.json"), tt_shape(), 0.5)


def test_report_counts_a_fine_reversal(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    band0 = band0_sweep()
    band0["sweep0"][5]["period"] = band0["sweep0"][4]["period"] - 0.05 * PS
    dco.report_figures("tt", band0, band_windows("band_ends.json"), tt_shape(), 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_reversals"]) == 1


# band 0 fine curve

def test_fine_curve_of_a_linear_line():
    periods, steps, repeat = dco.fine_curve(band0_sweep())
    assert sorted(periods) == dco.FILL_LEGS
    assert dco.FILL_LEGS == list(range(9)) + list(range(16, 121, 8))
    assert periods[120] == pytest.approx((224 + 32) * PS)
    assert len(steps) == 8 + 14 + 8 + 1 + 8
    assert [step for _, _, _, step in steps] == pytest.approx(np.full(39, 32 / 120 * PS))
    assert [high - low for _, low, high, _ in steps] == [1] * 8 + [8] * 14 + [1] * 8 + [104] + [1] * 8
    assert [band for band, _, _, _ in steps] == [0] * 22 + [TARGET] * 17
    assert repeat == pytest.approx(0.0)


def test_fine_curve_divides_an_octet_step_by_its_eight_codes():
    band0 = band0_sweep()
    for window in band0["sweep0"]:
        if window["label"] == (0, 48):
            window["period"] += 3 * PS
    _, steps, _ = dco.fine_curve(band0)
    assert steps[12] == (0, 40, 48, pytest.approx((32 / 120 + 3 / 8) * PS))
    assert steps[13] == (0, 48, 56, pytest.approx((32 / 120 - 3 / 8) * PS))


def test_fine_curve_refuses_a_band_0_code_measured_twice():
    band0 = band0_sweep()
    band0["again"] = [dict(band0["sweep0"][8])]
    with pytest.raises(SimulationError, match="fine 8 was measured twice"):
        dco.fine_curve(band0)


def test_fine_curve_reads_the_repeat_against_fine_0():
    band0 = band0_sweep()
    band0["sweep0"][-1]["period"] += 0.02 * PS
    assert dco.fine_curve(band0)[2] == pytest.approx(0.02 * PS)


def test_fine_curve_refuses_a_missing_code_or_repeat():
    band0 = band0_sweep()
    band0["sweep0"] = [w for w in band0["sweep0"] if w["label"] != (0, 48)]
    with pytest.raises(SimulationError, match=r"\[48\]"):
        dco.fine_curve(band0)
    band0 = band0_sweep()
    band0["sweep0"].pop()
    with pytest.raises(SimulationError, match="repeat"):
        dco.fine_curve(band0)


def test_fine_curve_refuses_codes_out_of_order_or_off_band_0():
    band0 = band0_sweep()
    band0["sweep0"][10], band0["sweep0"][11] = band0["sweep0"][11], band0["sweep0"][10]
    with pytest.raises(SimulationError, match="not in order"):
        dco.fine_curve(band0)
    band0 = band0_sweep()
    band0["sweep0"][10]["label"] = (1, 24)
    with pytest.raises(SimulationError, match="on two bands"):
        dco.fine_curve(band0)


def test_fine_curve_takes_periods_from_band_0_alone():
    periods, _, _ = dco.fine_curve(band0_sweep())
    assert periods[0] == pytest.approx(224 * PS)
    assert periods[112] == pytest.approx((224 + 112 * 32 / 120) * PS)
    assert 116 not in periods


# single-code steps

def curved_sweep(top_ps, bottom_ps, mid_ps=0.3, target_bottom_ps=None):
    """Sweeps whose single steps are given code by code and mid_ps a code between the octets. The band of
    3.0 GHz has the same steps, but for its bottom octet where that is given."""
    band0 = band0_sweep(0.0)

    def curve(bottom):
        period = {0: 224.0}
        for legs in range(1, 121):
            if legs <= 8:
                step = bottom[legs - 1]
            elif legs > 112:
                step = top_ps[legs - 113]
            else:
                step = mid_ps
            period[legs] = period[legs - 1] + step
        return period
    periods = {0: curve(bottom_ps), TARGET: curve(target_bottom_ps or bottom_ps)}
    for windows in band0.values():
        for window in windows:
            band, legs = (0, 0) if window["label"] == "repeat" else window["label"]
            window["period"] = (periods[band][legs] + 16 * band) * PS
    return band0


@pytest.mark.parametrize("order", [1, -1])
def test_the_rows_take_the_largest_and_smallest_single_step_in_either_order(monkeypatch, tmp_path, capsys, order):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    top = [0.43, 0.53, 0.49, 0.51, 0.49, 0.51, 0.548, 0.43][::order]
    bottom = [0.21, 0.19, 0.2, 0.22, 0.2, 0.21, 0.2, 0.23][::order]
    dco.report_figures("ss", curved_sweep(top, bottom), band_windows("band_ends.json"), tt_shape(), 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_step_max_ps"]) == pytest.approx(0.548, abs=1e-6)
    assert float(figures["fine_step_min_ps"]) == pytest.approx(0.19, abs=1e-6)
    assert float(figures["fine_reversals"]) == 0


def test_an_octet_mean_outside_the_single_steps_counts_only_as_a_reversal(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    band0 = curved_sweep([0.4] * 8, [0.2] * 8, mid_ps=0.3)
    for window in band0["sweep0"]:
        if window["label"] == (0, 64):
            window["period"] -= 3.0 * PS
    dco.report_figures("tt", band0, band_windows("band_ends.json"), tt_shape(), 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_step_max_ps"]) == pytest.approx(0.4, abs=1e-6)
    assert float(figures["fine_step_min_ps"]) == pytest.approx(0.2, abs=1e-6)
    assert float(figures["fine_reversals"]) == 1


@pytest.mark.parametrize("fast_low", [True, False])
def test_the_smallest_step_may_come_from_either_band(monkeypatch, tmp_path, capsys, fast_low):
    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    low, high = [0.2] * 7 + [0.17], [0.21, 0.18] + [0.2] * 6
    band0 = curved_sweep([0.4, 0.42] + [0.4] * 6, low if fast_low else high, target_bottom_ps=high if fast_low else low)
    dco.report_figures("ss", band0, band_windows("band_ends.json"), tt_shape(), 0.5)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fine_step_min_ps"]) == pytest.approx(0.17, abs=1e-6)
    fit = json.loads((tmp_path / "dco_fit.json").read_text())
    assert fit["fine_step_min"] == {"band": 0 if fast_low else TARGET, "to_legs": 8, "ps": pytest.approx(0.17)}
    assert fit["fine_step_max"] == {"band": TARGET, "to_legs": 114, "ps": pytest.approx(0.42)}


def test_single_steps_refuse_sweeps_short_of_an_octet_code_or_a_band():
    _, steps, _ = dco.fine_curve(band0_sweep())
    assert len(dco.single_steps(steps)) == 24
    with pytest.raises(SimulationError, match="not the bottom octet"):
        dco.single_steps(steps[:-1])
    with pytest.raises(SimulationError, match="not the bottom octet"):
        dco.single_steps([step for step in steps if step[0] == 0])
    with pytest.raises(SimulationError, match="not the bottom octet"):
        dco.single_steps(steps + [(TARGET + 1, 0, 1, 0.2 * PS)])


def test_code_bits_spread_the_legs_as_the_logic_does():
    _, fine = dco.code_bits(0, 113)
    stages = [sum(bit << k for k, bit in enumerate(fine[4 * i:4 * i + 4])) for i in range(8)]
    assert stages == [14] * 7 + [15]
    _, fine = dco.code_bits(0, 7)
    stages = [sum(bit << k for k, bit in enumerate(fine[4 * i:4 * i + 4])) for i in range(8)]
    assert stages == [0] + [1] * 7
    band, fine = dco.code_bits(21, 120)
    assert band == [1, 0, 1, 0, 1] and fine == [1] * 32


# LDO start

def fake_ldo(monkeypatch, tmp_path, vdco):
    decks = []

    def run(deck, name):
        decks.append(deck)
        lines = [f"xldo.gate = 5.1e-01", f"xldo.stage1 = 3.7e-01", "vdd = 7.0e-01"]
        if vdco is not None:
            lines.append(f"vdco = {vdco:.10e}")
        (tmp_path / f"{name}.txt").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    monkeypatch.setattr(spicerun, "header", lambda parents=(): "* header\n")
    monkeypatch.setattr(spicerun, "run", run)
    return decks


def test_ldo_state_keeps_the_regulating_state_and_seeds_from_another(monkeypatch, tmp_path):
    decks = fake_ldo(monkeypatch, tmp_path, 0.5966)
    state = dco.ldo_state("ldo_a", 0.4, {"vdco": 0.5965, "xldo.gate": 0.51})
    assert state == {"xldo.gate": 0.51, "xldo.stage1": 0.37, "vdco": pytest.approx(0.5966)}
    assert ".nodeset v(vdco)=0.5965 v(xldo.gate)=0.51" in decks[0]
    assert "Iload vdco 0 0.4m" in decks[0]
    dco.ldo_state("ldo_b", 1.0)
    assert ".nodeset" not in decks[1]


@pytest.mark.parametrize("vdco", [0.255, 0.66])
def test_ldo_state_refuses_a_state_far_from_vref(monkeypatch, tmp_path, vdco):
    fake_ldo(monkeypatch, tmp_path, vdco)
    with pytest.raises(SimulationError, match="not the regulating state"):
        dco.ldo_state("ldo_a", 0.39)


def test_ldo_state_refuses_a_result_without_vdco(monkeypatch, tmp_path):
    fake_ldo(monkeypatch, tmp_path, None)
    with pytest.raises(SimulationError, match="no vdco"):
        dco.ldo_state("ldo_a", 0.39)


def test_a_settled_launch_skips_the_first_cycle():
    schedule = dco.Schedule(tt_shape())
    schedule.steps = [(0.0, 0, 5, 0, 0.8)]
    schedule.hold(0, 5, launch=True, settle=1)
    shape = tt_shape()
    first = dco.START + shape.launch(0)
    window = schedule.windows[0]
    assert first < window["start"] < first + shape.period(0, 5)
    assert schedule.rise == pytest.approx(first + 2 * shape.period(0, 5))
    schedule.follow(0, 6)
    rises = [first, first + shape.period(0, 5) - 0.9 * PS]
    rises += [rises[-1] + shape.period(0, 5), rises[-1] + shape.period(0, 5) + shape.period(0, 6)]
    rises += [rises[-1] + shape.period(0, 6)]
    t, out, vdco = ring_wave(np.array(rises), high=80 * PS)
    found = dco.measure(schedule, t, out, vdco)
    assert found[0]["period"] == pytest.approx(shape.period(0, 5), abs=0.01 * PS)
    assert found[1]["period"] == pytest.approx(shape.period(0, 6), abs=0.01 * PS)


def test_a_narrow_gap_takes_its_middle():
    schedule = dco.Schedule(dco.Shape(224 * PS, 256 * PS, 720 * PS, 80 * PS, 310 * PS))
    schedule.hold(0, 0, launch=True)
    rise = schedule.rise
    schedule.follow(0, 1)
    assert schedule.steps[-1][0] == pytest.approx(rise - 0.5 * (70 * PS + dco.CODE_DELAY))


def schedules_without_runs(monkeypatch):
    """The schedules the bench builds, each stopped before its deck runs."""
    seen = []

    def deck(name, schedule, state=None, step=None, stop_test=False):
        seen.append(schedule)
        raise SimulationError("stop here")

    monkeypatch.setattr(dco, "ldo_state", lambda *args: {"vdco": 0.6})
    monkeypatch.setattr(dco, "ring_deck", deck)
    return seen


def test_a_band_runs_alone_from_its_own_load_and_the_fast_bands_settle(monkeypatch):
    seen = schedules_without_runs(monkeypatch)
    for band in (dco.SETTLE_BANDS - 1, dco.SETTLE_BANDS):
        with pytest.raises(SimulationError):
            dco.band_run(f"band{band}", band, tt_shape(), 0.8, {"vdco": 0.6})
    shape = tt_shape()
    fast, slow = seen
    assert fast.steps[0] == (0.0, dco.SETTLE_BANDS - 1, 0, 0, pytest.approx(dco.ring_load(0.8, dco.SETTLE_BANDS - 1)))
    assert [w["label"] for w in fast.windows] == [(dco.SETTLE_BANDS - 1, 0), (dco.SETTLE_BANDS - 1, 120)]
    assert fast.windows[0]["start"] == pytest.approx(
        dco.START + shape.launch(dco.SETTLE_BANDS - 1) + 0.5 * shape.period(dco.SETTLE_BANDS - 1, 0))
    assert fast.windows[1]["skip"] == 1
    assert slow.windows[0]["start"] == pytest.approx(dco.START) and slow.windows[1]["skip"] == 0
    assert all(step[3] for step in slow.steps[1:])


def stop_test_deck(monkeypatch, tmp_path, schedule):
    """The deck ring_deck writes for a schedule on the LDO, with a stop test."""
    decks = []

    def run(deck, name):
        decks.append(deck)
        t = np.arange(0.0, 1e-9, 1e-12)
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack([t, t * 0, t, t * 0 + 0.6, t, t * 0]))

    monkeypatch.setattr(spicerun, "workdir", lambda: tmp_path)
    monkeypatch.setattr(spicerun, "header", lambda parents=(): "* header\n")
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(dco, "clock_pin_load", lambda: "* load")
    dco.ring_deck("band4", schedule, state={"vdco": 0.6}, stop_test=True)
    return decks[0]


def test_a_stop_test_ends_the_run_at_the_rise_after_a_quarter_period_before_the_last(monkeypatch, tmp_path):
    schedule = timed_schedule()
    deck = stop_test_deck(monkeypatch, tmp_path, schedule)
    arm = schedule.rise - 0.25 * tt_shape().period(4, 120)
    lines = deck.splitlines()
    stop = [line for line in lines if line.startswith("stop when")]
    assert stop == [f"stop when time > {arm:.6g} when v(out) > 0.48"]
    assert lines.index(stop[0]) < [k for k, line in enumerate(lines) if line.startswith("tran ")][0]


def test_a_stop_test_needs_a_known_phase(monkeypatch, tmp_path):
    schedule = dco.Schedule(tt_shape())
    schedule.hold(4, 0, launch=True)
    schedule.hold(4, 60)
    with pytest.raises(SimulationError, match="phase of the last measured rise"):
        stop_test_deck(monkeypatch, tmp_path, schedule)


def test_a_settled_change_skips_the_overshoot_of_its_first_cycle():
    schedule = dco.Schedule(tt_shape())
    schedule.steps = [(0.0, 2, 0, 0, 0.8)]
    schedule.hold(2, 0, launch=True)
    schedule.follow(2, 120, settle=1)
    shape = tt_shape()
    assert schedule.windows[1]["edges"] == 3 and schedule.windows[1]["skip"] == 1
    first = dco.START + shape.launch(2)
    rises = [first, first + shape.period(2, 0)]
    rises += [rises[-1] + shape.period(2, 120) + 0.27 * PS]
    rises += [rises[-1] + shape.period(2, 120), rises[-1] + 2 * shape.period(2, 120)]
    t, out, vdco = ring_wave(np.array(rises), high=100 * PS)
    found = dco.measure(schedule, t, out, vdco)
    assert found[1]["period"] == pytest.approx(shape.period(2, 120), abs=0.01 * PS)
    assert found[1]["first"] == pytest.approx(rises[2], abs=0.01 * PS)


def test_sweeps_settle_after_a_whole_stage_and_the_repeat_only(monkeypatch):
    seen = schedules_without_runs(monkeypatch)
    for band, codes in dco.SWEEPS:
        with pytest.raises(SimulationError):
            dco.sweep("sweep", {"fast": 0, "target": TARGET}[band], codes, tt_shape(), 0.8, {"vdco": 0.6})
    fast, target = seen
    assert [w.get("skip", 0) for w in fast.windows[1:]] == [0] * 8 + [0] * 14 + [1]
    assert fast.windows[-1]["label"] == "repeat"
    assert [w["label"] for w in target.windows] == [(TARGET, legs) for legs in dco.BOTTOM + dco.TOP]
    assert [w.get("skip", 0) for w in target.windows[1:]] == [0] * 8 + [1] + [0] * 8
    assert target.steps[0] == (0.0, TARGET, 0, 0, pytest.approx(dco.ring_load(0.8, TARGET)))


def test_the_target_band_holds_3_ghz_at_mid_code():
    assert dco.target_band(tt_shape()) == 6
    fast = dco.Shape(100 * PS, 130 * PS, 300 * PS, 95 * PS, 310 * PS)
    slow = dco.Shape(400 * PS, 430 * PS, 900 * PS, 95 * PS, 310 * PS)
    assert dco.target_band(fast) == 31 and dco.target_band(slow) == 0
