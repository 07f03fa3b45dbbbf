"""Measurements of the whole-loop targets against records with known answers."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import full_loop  # noqa: E402
import loop_decks  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VDD = 0.7
STEP = 1e-12
HZ = 10e6


def square(t, rises, width, high, edge=10e-12):
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0, 1)
        down = np.clip((t - rise - width + edge / 2) / edge, 0, 1)
        v = np.maximum(v, high * (up - down))
    return v


def level(t, changes):
    """A line that takes each (time, value) from that time on."""
    v = np.zeros_like(t)
    for when, value in changes:
        v[t >= when] = value
    return v


def waveforms(offsets, early, lock_from=None, legs=40, band=11, ring_per_cycle=12):
    """Reference edges every 4 ns after the ring starts at 9 ns, feedback edges offset from them, decisions, lock,
    codes and a ring of ring_per_cycle edges a reference cycle."""
    slow = 10e-9 + loop_decks.T_REF * np.arange(len(offsets))
    t = np.arange(0, slow[-1] + 3e-9, STEP)
    held = square(t, [0.2e-9], 1.0, VDD)
    ring_period = loop_decks.T_REF / ring_per_cycle
    ring = np.arange(9.05e-9, t[-1], ring_period)
    data = {
        "time": t, "clk_ref": square(t, np.concatenate([[2e-9, 6e-9], slow]), 2e-9, VDD),
        "fb": square(t, slow + np.array(offsets), 2e-9, 0.6),
        "bb_now": level(t, [(edge + 0.3e-9, VDD * value) for edge, value in zip(slow, early)]),
        "l_dco_en": square(t, [9e-9], 1.0, VDD), "l_ldo_en": held, "l_div_sync": held,
        "l_lock": level(t, [] if lock_from is None else [(slow[lock_from] + 50e-12, VDD)]),
        "l_prop_en": np.full_like(t, VDD), "legs": np.full_like(t, float(legs)),
        "dco_out": square(t, ring, ring_period / 2, 0.6, edge=5e-12),
    }
    for i in range(5):
        data[f"l_b{i}"] = np.full_like(t, VDD * ((band >> i) & 1))
    return data


def rows_of(times, errors, early, lock=True):
    return [{"time": when, "error": error, "early": bool(decision), "lock": lock}
            for when, error, decision in zip(times, errors, early)]


# edge record

@pytest.mark.parametrize("offsets", [[12e-12, -7e-12, 3e-12, 0.5e-12], [-7e-12, 12e-12, 0.5e-12, 3e-12]])
def test_edge_record_gives_each_offset_with_its_sign(offsets):
    rows = full_loop.edge_record(waveforms(offsets, [1, 0, 1, 0], lock_from=2), VDD)
    assert len(rows) == len(offsets)
    assert np.allclose([row["error"] for row in rows], offsets, atol=0.05e-12)
    assert [row["early"] for row in rows] == [True, False, True, False]
    assert [row["lock"] for row in rows] == [False, False, True, True]
    assert {(row["band"], row["legs"]) for row in rows} == {(11, 40)}
    assert [row["ring_edges"] for row in rows] == [None, 12, 12, 12]


def test_edge_record_marks_a_missing_feedback_edge():
    data = waveforms([2e-12] * 4, [0] * 4)
    data["fb"] = np.zeros_like(data["fb"])
    assert [row["error"] for row in full_loop.edge_record(data, VDD)] == [None] * 4


def test_edge_record_is_empty_before_the_ring_starts_and_fails_without_a_line():
    data = waveforms([2e-12] * 4, [0] * 4)
    data["l_dco_en"] = np.zeros_like(data["l_dco_en"])
    assert full_loop.edge_record(data, VDD) == []
    data = waveforms([2e-12] * 4, [0] * 4)
    del data["l_lock"]
    with pytest.raises(KeyError):
        full_loop.edge_record(data, VDD)


def test_rename_fails_on_a_missing_net():
    with pytest.raises(SimulationError):
        full_loop.rename({"xana.fb": 0, "xana.dco": 0, "xana.vdco": 0})


# lock

def test_lock_span_reads_the_rise_the_hold_and_the_falls():
    t = np.arange(0, 100e-9, 1e-9)
    assert full_loop.lock_span(t, level(t, [(30e-9, VDD)]), VDD) == pytest.approx((30e-9, 69e-9, 0))
    rose, held, falls = full_loop.lock_span(t, level(t, [(20e-9, VDD), (40e-9, 0), (70e-9, VDD)]), VDD)
    assert (rose, held, falls) == pytest.approx((20e-9, 29e-9, 1))
    assert full_loop.lock_span(t, np.zeros_like(t), VDD) == (None, 0.0, 0)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_lock_span_fails_on_a_garbled_waveform(garble):
    t = np.arange(0, 10e-9, 1e-9)
    lock = level(t, [(3e-9, VDD)])
    if garble == "nan":
        lock[4] = np.nan
    else:
        lock = lock[:-1]
    with pytest.raises(SimulationError):
        full_loop.lock_span(t, lock, VDD)


def settle(final_error, lock_at=20, after=16):
    """30 ps late, pulled in at 1.5 ps a cycle, then a limit cycle of +-1 ps about final_error, lock rising after
    lock_at cycles and the record ending after more."""
    cycles = lock_at + after
    errors = [max(30e-12 - 1.5e-12 * k, final_error) for k in range(cycles)]
    errors = [error + (1e-12 if k % 2 else -1e-12) * (error == final_error) for k, error in enumerate(errors)]
    times = 10e-9 + loop_decks.T_REF * np.arange(cycles)
    t = np.arange(0, times[-1] + 2e-9, 0.1e-9)
    return rows_of(times, errors, [error < final_error for error in errors]), t, level(t, [(times[lock_at], VDD)])


def test_settle_figures_lock_when_held_and_near_zero():
    rows, t, lock = settle(2e-12)
    figures = full_loop.settle_figures(rows, t, lock, VDD)
    assert figures["locked"] == 1
    assert figures["initial_error_ps"] == pytest.approx(30)
    assert figures["lock_at_ns"] == pytest.approx(80, abs=0.1)
    assert figures["final_error_ps"] == pytest.approx(2, abs=0.01)
    assert figures["final_pp_ps"] == pytest.approx(2, abs=0.01)


@pytest.mark.parametrize("final_error", [20e-12, -20e-12])
def test_settle_figures_refuse_a_lock_far_from_zero(final_error):
    rows, t, lock = settle(final_error)
    assert full_loop.settle_figures(rows, t, lock, VDD)["locked"] == 0


def test_settle_figures_refuse_a_short_hold_and_a_fall():
    rows, t, lock = settle(2e-12, after=10)
    assert full_loop.settle_figures(rows, t, lock, VDD)["locked"] == 0
    rows, t, lock = settle(2e-12)
    lock[-30] = 0
    assert full_loop.settle_figures(rows, t, lock, VDD)["locked"] == 0


# ripple

def ripple_record(amplitude, phase=0.4, offset=3e-12, cycles=54, limit=1.5e-12):
    times = 1.2e-9 + loop_decks.T_REF * np.arange(cycles)
    errors = offset + amplitude * np.sin(2 * np.pi * HZ * times + phase) + limit * (-1.0) ** np.arange(cycles)
    return times, errors


@pytest.mark.parametrize("amplitude", [20e-12, 5e-12])
def test_ripple_component_finds_a_known_sine(amplitude):
    times, errors = ripple_record(amplitude)
    found, phase, offset = full_loop.ripple_component(times, errors, HZ)
    assert found == pytest.approx(amplitude, abs=0.3e-12)
    assert phase == pytest.approx(0.4, abs=0.05)
    assert offset == pytest.approx(3e-12, abs=0.2e-12)


def test_ripple_component_reads_a_negative_sine_half_a_turn_away():
    times, errors = ripple_record(-20e-12)
    found, phase, _ = full_loop.ripple_component(times, errors, HZ)
    assert found == pytest.approx(20e-12, abs=0.3e-12)
    assert abs(phase) == pytest.approx(np.pi - 0.4, abs=0.05)


@pytest.mark.parametrize("garble", ["nan", "lengths", "few", "order", "short"])
def test_ripple_component_fails_on_a_garbled_record(garble):
    times, errors = ripple_record(20e-12)
    if garble == "nan":
        errors[5] = np.nan
    elif garble == "lengths":
        errors = errors[:-1]
    elif garble == "few":
        times, errors = times[:5], errors[:5]
    elif garble == "order":
        times[[3, 4]] = times[[4, 3]]
    else:
        times, errors = times[:10], errors[:10]
    with pytest.raises(SimulationError):
        full_loop.ripple_component(times, errors, HZ)


def test_ripple_figures_read_the_window_from_the_first_flip():
    times, errors = ripple_record(20e-12, cycles=54)
    errors[:3] = [40e-12, 30e-12, 20e-12]
    early = [False, False, False] + [bool(k % 2) for k in range(51)]
    figures = full_loop.ripple_figures(rows_of(times, errors, early))
    assert figures["first_flip"] == 4
    assert figures["window_decisions"] == 50
    assert figures["window_periods"] == pytest.approx(49 * 0.04)
    assert figures["component_ps"] == pytest.approx(20, abs=0.5)
    assert figures["component_rms_ps"] == pytest.approx(20 / np.sqrt(2), abs=0.4)
    window = errors[4:]
    assert figures["pp_ps"] == pytest.approx(np.ptp(window) * 1e12)
    assert figures["rms_ps"] == pytest.approx(window.std() * 1e12)
    assert figures["locked"] == 1


def test_ripple_figures_without_a_flip_or_with_lock_lost():
    times, errors = ripple_record(20e-12)
    figures = full_loop.ripple_figures(rows_of(times, errors, [True] * times.size))
    assert figures["first_flip"] is None and figures["component_ps"] is None and figures["locked"] == 0
    rows = rows_of(times, errors, [bool(k % 2) for k in range(times.size)])
    rows[10]["lock"] = False
    assert full_loop.ripple_figures(rows)["locked"] == 0


def test_ripple_figures_leave_out_a_window_too_short_to_fit():
    times, errors = ripple_record(20e-12, cycles=8)
    figures = full_loop.ripple_figures(rows_of(times, errors, [bool(k % 2) for k in range(8)]))
    assert figures["window_decisions"] == 7 and figures["pp_ps"] is not None
    assert figures["component_ps"] is None


# deck and bookkeeping

FIT = {"ldo": {"vdco": 0.6, "vref": 0.6, "ldo_en": 0.7, "gate": 0.2}, "domain_current": 0.5e-3,
       "first_feedback": 3.9e-9, "flip_error": 2e-12, "period_start": 333e-12, "refbuf_delay": 20e-12}
CORNER = {"name": "tt", "vdd": 0.7, "vref": 0.6}


def test_loop_deck_runs_in_chunks_with_the_sine_and_the_lock_stop():
    deck = full_loop.loop_deck(CORNER, FIT, "* logic", {"xana.n1": 0.1}, "full", 32e-12, 0.6e-6, 0.6e-6,
                               hold=loop_decks.LOCK_HOLD, sine=True)
    assert "Vdd vdd 0 dc 0.7 sin(0.7 0.0175 1e+07 0 0 0)" in deck
    assert not deck.startswith("Vdd vdd 0 0.7\n") and "\nVdd vdd 0 0.7\n" not in deck
    assert deck.count("while going > 0") == 1 and "echo stopped held" in deck
    assert "shell mv full_part.raw full_ready.raw" in deck
    assert "v(dco_out)" not in deck and "v(xana.dco)" in deck
    assert "- 3.200000e-11 -" in deck
    quiet = full_loop.loop_deck(CORNER, FIT, "* logic", {"xana.n1": 0.1}, "quiet", 2e-12, 0.2e-6, 0.2e-6)
    assert "sin(" not in quiet and "echo stopped held" not in quiet


def test_loop_deck_fails_when_the_transistor_deck_changes(monkeypatch):
    monkeypatch.setattr(full_loop, "transistor_deck", lambda *args: "Vdd vdd 0 0.7\n.control\n.endc")
    with pytest.raises(SimulationError):
        full_loop.loop_deck(CORNER, FIT, "* logic", {}, "full", 0, 1e-9, 1e-9)


def test_ledger_sums_each_run_and_fails_on_a_garbled_line(tmp_path):
    (tmp_path / "runs.csv").write_text("snapshot,1.0,2.0,3.5\nfull,2.0,9.0,100.0\nfull,9.0,10.0,1.0\n")
    assert full_loop.ledger(tmp_path) == {"snapshot": 3.5, "full": 101.0}
    (tmp_path / "runs.csv").write_text("snapshot,1.0,2.0\n")
    with pytest.raises(ValueError):
        full_loop.ledger(tmp_path)


def test_a_fit_of_another_corner_or_netlist_is_refused(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"corner": "ss", "netlist": "abc", "commit": "1234abc", "date": "d", "fit": {}}))
    with pytest.raises(SimulationError):
        full_loop.get_fit(CORNER, tmp_path, "", "abc", str(path), "1234abc")
    with pytest.raises(SimulationError):
        full_loop.get_fit({**CORNER, "name": "ss"}, tmp_path, "", "abd", str(path), "1234abc")
    fit, source = full_loop.get_fit({**CORNER, "name": "ss"}, tmp_path, "", "abc", str(path), "5678def")
    assert fit == {} and source == {"commit": "1234abc", "date": "d", "reused": True}


def test_the_netlist_key_ignores_comments_and_follows_devices():
    plain = full_loop.netlist_digest("* tt\n.temp 25\n", "* The cells of bench a\nNm1 d g s b nmos_lvt nfin=2\n")
    assert plain == full_loop.netlist_digest("* tt\n.temp 25\n", "* The cells of bench b\nNm1 d g s b nmos_lvt nfin=2\n")
    assert plain != full_loop.netlist_digest("* tt\n.temp 25\n", "* The cells of bench a\nNm1 d g s b nmos_lvt nfin=3\n")
