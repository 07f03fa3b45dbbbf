"""Measurements of the loop bench against signals with known answers."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_decks  # noqa: E402
import loop_model  # noqa: E402
import loop_runs  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12


def square(t, rises, width, high, edge=10e-12):
    """A clock that rises at each time in rises, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0, 1)
        down = np.clip((t - rise - width + edge / 2) / edge, 0, 1)
        v = np.maximum(v, high * (up - down))
    return v


def loop_signals(offsets, early):
    """Reference edges every 4 ns after the ring starts at 9 ns, two stray edges before it, feedback edges offset
    from them, and the decisions."""
    slow = 10e-9 + loop_decks.T_REF * np.arange(len(offsets))
    t = np.arange(0, slow[-1] + 3e-9, STEP)
    rises = np.concatenate([[2e-9, 6e-9], slow])
    feedback = slow + np.array(offsets)
    decision = np.zeros_like(t)
    for edge, value in zip(slow, early):
        decision[t >= edge + 0.3e-9] = VDD * value
    held = square(t, [0.2e-9], 1.0, VDD)
    return {"time": t, "clk_ref": square(t, rises, 2e-9, VDD), "fb": square(t, feedback, 2e-9, 0.6),
            "bb_now": decision, "l_dco_en": square(t, [9e-9], 1.0, VDD), "l_ldo_en": held, "l_div_sync": held}


@pytest.mark.parametrize("offsets", [[12e-12, -7e-12, 3e-12, 0.5e-12], [-7e-12, 12e-12, 0.5e-12, 3e-12]])
def test_decisions_give_the_feedback_offset_with_its_sign(offsets):
    early = [1, 0, 1, 0]
    edges, errors, decided = loop_runs.decisions(loop_signals(offsets, early), VDD)
    assert edges.size == len(offsets)
    assert np.allclose(errors, offsets, atol=0.05e-12)
    assert decided.astype(int).tolist() == early


def test_decisions_fail_without_feedback():
    data = loop_signals([1e-12, 2e-12, 3e-12, 4e-12], [0, 0, 0, 0])
    data["fb"] = np.zeros_like(data["fb"])
    with pytest.raises(SimulationError):
        loop_runs.decisions(data, VDD)


def test_start_needs_the_ring_enabled():
    data = loop_signals([1e-12, 2e-12, 3e-12], [0, 0, 0])
    assert loop_runs.started(data, VDD) == pytest.approx(9e-9, abs=STEP)
    data["l_dco_en"] = np.zeros_like(data["l_dco_en"])
    with pytest.raises(SimulationError):
        loop_runs.started(data, VDD)


def test_start_needs_the_logic_holding_the_ldo_before_the_bench_lets_go():
    data = loop_signals([1e-12, 2e-12, 3e-12], [0, 0, 0])
    data["l_ldo_en"] = square(data["time"], [loop_decks.POWER_ON + 0.1e-9], 1.0, VDD)
    with pytest.raises(SimulationError):
        loop_runs.started(data, VDD)


def test_fine_spread_keeps_the_leg_count_and_order():
    previous = [0] * 8
    for legs in range(121):
        stages = loop_decks.legs_to_fine(legs)
        assert sum(stages) == legs
        assert all(now >= before for now, before in zip(stages, previous))
        assert max(stages) <= 15
        previous = stages


def test_transistor_count_follows_subcircuits():
    netlist = """
.subckt leaf a b vss
Nn1 a b vss vss nmos_lvt l=20n nfin=1
Np1 a b vdd vdd pmos_lvt l=20n nfin=1
Cw_a a vss 1f
.ends leaf
.subckt pair a b vss
X1 a m vss leaf
X2 m b vss leaf
Nn3 a b vss vss nmos_lvt l=20n nfin=2
.ends pair
"""
    assert loop_runs.count_transistors(netlist, ["pair"]) == 5
    assert loop_runs.count_transistors(netlist, ["leaf", "pair", "leaf"]) == 9


def test_port_order_reads_the_generated_headers(tmp_path):
    (tmp_path / "inputs.h").write_text(f"VL_DATA(16,din,{len(loop_decks.INPUTS) - 1},0)\n")
    (tmp_path / "outputs.h").write_text("VL_DATA(16,ctl_out,15,0)\nVL_DATA(,fine_out,31,0)\n")
    order = loop_decks.port_order(tmp_path)
    assert order[0] == loop_decks.CONTROL_BITS[-1]
    assert order[15] == loop_decks.CONTROL_BITS[0]
    assert order[16] == "f31" and order[-1] == "f0"


def test_port_order_rejects_a_changed_wrapper(tmp_path):
    (tmp_path / "inputs.h").write_text(f"VL_DATA(16,din,{len(loop_decks.INPUTS) - 1},0)\n")
    (tmp_path / "outputs.h").write_text("VL_DATA(16,ctl_out,14,0)\nVL_DATA(,fine_out,31,0)\n")
    with pytest.raises(SimulationError):
        loop_decks.port_order(tmp_path)


def test_raw_reader_rejects_text(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nValues:\n0 0 1\n")
    with pytest.raises(SimulationError):
        spicerun.read_raw(path)


def test_raw_reader_reads_binary(tmp_path):
    path = tmp_path / "run.raw"
    head = ("Title: x\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(fb)\tvoltage\nBinary:\n")
    values = np.array([[0, 0.1], [1e-12, 0.2], [2e-12, 0.3]], dtype=np.float64)
    path.write_bytes(head.encode() + values.tobytes())
    data = spicerun.read_raw(path)
    assert np.allclose(data["fb"], [0.1, 0.2, 0.3])
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])


# The transistor run's judgement, on phase trajectories of a bang-bang loop with a known lock point

PROP = 0.25e-12                 # one proportional leg: 3 ps over the 12 periods of a reference cycle


def trajectory(start, lock=-8e-12, kick=1.5e-12, drift=0.0, sign=1, cycles=10):
    """fb minus reference over the cycles, the decision at each, the phase moved by kick toward the lock
    point (sign -1 moves it away) plus a drift a cycle."""
    errors, early = [start], []
    for _ in range(cycles):
        is_early = errors[-1] < lock
        early.append(is_early)
        errors.append(errors[-1] + sign * (kick if is_early else -kick) + drift)
    return np.array(errors[:cycles]), np.array(early)


def test_a_loop_that_pulls_in_and_turns_back_is_right():
    errors, early = trajectory(-18e-12)
    judged = loop_runs.judge(errors, early, PROP)
    assert judged["sign_right"]
    assert judged["static_error"] == pytest.approx(-8e-12, abs=0.6e-12)
    assert judged["response"] == pytest.approx(3e-12, abs=0.01e-12)


def test_a_start_inside_the_limit_cycle_shows_no_correction():
    errors, early = trajectory(-9e-12)
    judged = loop_runs.judge(errors, early, PROP)
    assert not judged["started_clear"] and not judged["sign_right"]


def test_a_correction_of_half_the_proportional_step_is_too_small():
    errors, early = trajectory(-12e-12, kick=0.7e-12)
    judged = loop_runs.judge(errors, early, PROP)
    assert not judged["sign_right"]
    assert judged["response"] == pytest.approx(1.4e-12, abs=0.01e-12)


def test_decisions_of_the_wrong_sign_fail():
    errors, early = trajectory(-18e-12)
    judged = loop_runs.judge(errors, ~early, PROP)
    assert not judged["sign_right"]


def test_a_loop_that_flips_once_and_drifts_is_not_locked():
    errors, early = trajectory(2e-12, drift=-2.5e-12)
    assert np.count_nonzero(early[1:] != early[:-1]) == 1
    judged = loop_runs.judge(errors, early, PROP)
    assert not judged["holds"] and not judged["sign_right"]


def test_a_loop_still_turning_after_its_flip_holds():
    # late after the flip, and the phase moves earlier as asked, but too slowly to flip back in ten cycles
    errors = np.array([-14, -12, -10, -8, -6, -4, -4.5, -5, -5.5, -6]) * 1e-12
    early = np.array([1, 1, 1, 1, 1, 0, 0, 0, 0, 0], dtype=bool)
    judged = loop_runs.judge(errors, early, PROP)
    assert judged["holds"] and judged["turns"] == 1


def test_no_change_of_decision_is_no_lock():
    errors, early = trajectory(-60e-12)
    judged = loop_runs.judge(errors, early, PROP)
    assert not judged["limit_cycle"] and not judged["sign_right"]
    assert np.isnan(judged["static_error"])


# The model against the transistor run on the same phase step, with the model's runs stood in for

FIT = {"band": 6, "legs": 62, "fraction": 9, "period_start": 333.07e-12, "per_leg": 0.255e-12, "prop": 0.251e-12, "prop_per_leg": 0.0,
       "per_volt": 2.5, "vdco": 0.6, "divider_delay": 22e-12, "refbuf_delay": 21e-12, "flip_error": -2e-12}


def stand_in(model_errors_ps, early, placed):
    """run_model that times fb at 5000 ps, then gives the model's detector errors (clk_ref + offset - fb) and
    decisions."""
    def run_model(binary, parameters, first_ref, name, folder):
        if first_ref == 0.0:
            return [["ring_start", "900"], ["first_fb", "5000"]]
        placed.append(first_ref)
        return [["error", str(k), f"{value:.4f}", str(int(decision))]
                for k, value, decision in zip(range(len(model_errors_ps)), model_errors_ps, early)]
    return run_model


def test_a_model_on_the_transistor_trajectory_gives_no_difference(monkeypatch):
    errors = np.array([-16, -13, -10, -7, -4, -1, -2.5, -1.5, -2.5, -1.5, -2.5, -1.5, -2.5]) * 1e-12
    early = errors < -2e-12
    placed = []
    monkeypatch.setattr(loop_model, "run_model", stand_in(-(errors - FIT["flip_error"]) * 1e12, early, placed))
    model, found = loop_model.phase_step(None, {"vdd": 0.7}, FIT, errors, early, None)
    assert found["slope_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["flip_cycles"] == 0 and found["mean_gap_steps"] == pytest.approx(0, abs=1e-9)
    assert found["slope_ps"] == pytest.approx(3.0)
    assert np.allclose(model, errors)
    # first reference edge: fb at 5000 ps, 14 ps early of the flip at -2 ps, through the 21 ps buffer and the offset
    assert placed[0] == pytest.approx(5000 + 14 + 2 - 21)


def pull_in(slope, flip, cycles=13, start=-16.0, hold=-1.5):
    """Errors (s) that pull in at slope ps a cycle up to the first flip at cycle flip, then alternate about
    hold."""
    errors = np.array([start + slope * k if k <= flip else hold + (0.5 if (k - flip) % 2 else -0.5)
                       for k in range(cycles)]) * 1e-12
    early = np.array([k < flip or (k - flip) % 2 == 1 for k in range(cycles)])
    return errors, early


def test_half_the_pull_in_slope_reads_fifty_percent():
    ours, our_early = pull_in(3.0, 5)
    model, model_early = pull_in(1.5, 5)
    found = loop_model.compare_steps(ours, our_early, model, model_early, 3.0e-12)
    assert found["slope_error_pct"] == pytest.approx(50, rel=1e-6)


def test_a_pull_in_the_wrong_way_reads_two_hundred_percent():
    ours, our_early = pull_in(3.0, 5)
    model, model_early = pull_in(-3.0, 5)
    found = loop_model.compare_steps(ours, our_early, model, model_early, 3.0e-12)
    assert found["slope_error_pct"] == pytest.approx(200, rel=1e-6)


def test_a_later_flip_counts_its_cycles_in_either_order():
    ours, our_early = pull_in(3.0, 5)
    model, model_early = pull_in(3.0, 7)
    assert loop_model.compare_steps(ours, our_early, model, model_early, 3.0e-12)["flip_cycles"] == 2
    assert loop_model.compare_steps(model, model_early, ours, our_early, 3.0e-12)["flip_cycles"] == 2


def test_a_mean_phase_one_step_off_after_the_flip_reads_as_steps():
    ours, our_early = pull_in(3.0, 5)
    model, model_early = pull_in(3.0, 5, hold=1.5)
    found = loop_model.compare_steps(ours, our_early, model, model_early, 3.0e-12)
    # the error at the flip itself lies on the common pull-in line, so seven of the eight cycles differ by 3 ps
    assert found["mean_gap_steps"] == pytest.approx(7 / 8, rel=1e-6)
    assert found["slope_error_pct"] == pytest.approx(0, abs=1e-6)


def test_a_run_that_never_flips_gives_no_flip_or_mean_figure():
    ours, our_early = pull_in(3.0, 5)
    model = np.array([-16 + 1.0 * k for k in range(13)]) * 1e-12
    found = loop_model.compare_steps(ours, our_early, model, np.ones(13, dtype=bool), 3.0e-12)
    assert found["flip_cycles"] is None and found["mean_gap_steps"] is None


def test_a_flip_in_the_first_cycles_leaves_no_slope():
    ours, our_early = pull_in(3.0, 1)
    with pytest.raises(SimulationError):
        loop_model.compare_steps(ours, our_early, ours, our_early, 3.0e-12)


def test_a_late_model_feedback_edge_reads_as_late_not_a_period_early(monkeypatch):
    errors, early = pull_in(3.0, 5)
    model_errors = -(errors - FIT["flip_error"]) * 1e12
    model_errors[5] = 4000 - 1.0   # fb 1 ps after clk_ref + offset: the detector still holds the last fb edge
    monkeypatch.setattr(loop_model, "run_model", stand_in(model_errors, early, []))
    model, _ = loop_model.phase_step(None, {"vdd": 0.7}, FIT, errors, early, None)
    assert model[5] == pytest.approx(FIT["flip_error"] + 1e-12)


def test_a_model_that_stops_early_fails(monkeypatch):
    errors, early = pull_in(3.0, 5)
    monkeypatch.setattr(loop_model, "run_model", stand_in([7.0, 4.0], early, []))
    with pytest.raises(SimulationError):
        loop_model.phase_step(None, {"vdd": 0.7}, FIT, errors, early, None)


# vdco's drift over the transistor run

def test_a_vdco_ramp_reads_its_change_and_the_phase_it_moves():
    t = np.arange(0, 44e-9, 1e-12)
    data = {"time": t, "vdco": 0.6 + 1e-4 * t / 40e-9}
    edges = 2e-9 + loop_decks.T_REF * np.arange(11)
    change, drift = loop_runs.vdco_drift(data, edges, 333e-12, 2.5)
    # cycle means at 4 ns and 40 ns: 0.09 mV apart
    assert change == pytest.approx(0.9e-4, rel=1e-3)
    assert drift == pytest.approx(loop_decks.N * 333e-12 * 2.5 * 0.9e-4, rel=1e-3)


def test_a_falling_vdco_drifts_as_far_as_a_rising_one():
    t = np.arange(0, 44e-9, 1e-12)
    edges = 2e-9 + loop_decks.T_REF * np.arange(11)
    rising = loop_runs.vdco_drift({"time": t, "vdco": 0.6 + 1e-4 * t / 40e-9}, edges, 333e-12, 2.5)
    falling = loop_runs.vdco_drift({"time": t, "vdco": 0.6 - 1e-4 * t / 40e-9}, edges, 333e-12, 2.5)
    assert falling[0] == pytest.approx(-rising[0]) and falling[1] == pytest.approx(rising[1])


def test_a_run_of_two_reference_edges_has_no_drift_figure():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(SimulationError):
        loop_runs.vdco_drift({"time": t, "vdco": 0.6 + 0 * t}, np.array([1e-9, 5e-9]), 333e-12, 2.5)


# The N step against the model, code by code

def relock(codes, step=1, tracking_before=6, tail=3):
    """Cycle rows (cycle, period ps, band, legs, prop_en): tracking on a dithered old code, then each
    (band, legs, period, cycles) of codes held with prop_en low, then tracking again."""
    rows, k = [], 0
    for _ in range(step + tracking_before):
        rows.append((k, 333.0 + 0.25 * (k % 2), 6, 62 + k % 2, 1))
        k += 1
    for band, legs, period, cycles in codes:
        for _ in range(cycles):
            rows.append((k, period, band, legs, 0))
            k += 1
    for _ in range(tail):
        rows.append((k, 307.7, 4, 89, 1))
        k += 1
    return rows


TARGET, CHANGE = 4000 / 13, 4000 / 12 - 4000 / 13


def test_the_same_relock_gives_no_difference():
    ours = relock([(4, 60, 300.0, 1), (4, 89, 307.5, 36)])
    found = loop_model.compare_relock(ours, ours, 1, TARGET, CHANGE)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["codes"] == 2 and found["back_cycles"] == 6 + 37


def test_a_code_a_picosecond_off_reads_as_a_share_of_the_step():
    ours = relock([(4, 60, 300.0, 1), (4, 89, 307.5, 36)])
    model = relock([(4, 60, 300.0, 1), (4, 85, 306.5, 36)])
    assert loop_model.compare_relock(ours, model, 1, TARGET, CHANGE)["error_pct"] == pytest.approx(100 / CHANGE)
    assert loop_model.compare_relock(model, ours, 1, TARGET, CHANGE)["error_pct"] == pytest.approx(100 / CHANGE)


def test_an_extra_window_is_held_against_the_last_code():
    ours = relock([(4, 60, 300.0, 1), (4, 89, 307.5, 36)])
    model = relock([(4, 60, 300.0, 1), (4, 80, 305.5, 36), (4, 89, 307.5, 36)])
    found = loop_model.compare_relock(ours, model, 1, TARGET, CHANGE)
    assert found["error_pct"] == pytest.approx(2.0 / CHANGE * 100)
    assert found["model_back_cycles"] - found["back_cycles"] == 36


def test_a_loop_that_never_returns_to_tracking_fails():
    rows = relock([(4, 89, 307.5, 36)], tail=0)
    with pytest.raises(SimulationError):
        loop_model.compare_relock(rows, rows, 1, TARGET, CHANGE)


def test_a_loop_that_never_leaves_tracking_fails():
    rows = [(k, 333.0, 6, 62, 1) for k in range(40)]
    with pytest.raises(SimulationError):
        loop_model.compare_relock(rows, rows, 1, TARGET, CHANGE)


# The transistor run's stop, on a stand-in deck whose decision follows a set pattern

def decision_deck(pattern, raw):
    """Sources for the nets that the control script waits on, and bb_now switching 100 ps after each reference
    edge to the next decision of pattern."""
    fit = {"period_start": 333e-12, "refbuf_delay": 20e-12}
    target, lead = -13e-12, 4e-9
    first_reference = 1.205e-9 + lead - target
    points = ["0 0"]
    for k, decision in enumerate(pattern):
        when = first_reference + k * loop_decks.T_REF + 0.1e-9
        points += [f"{when:.6e} {points[-1].split()[1]}", f"{when + 10e-12:.6e} {VDD * decision}"]
    saves = ["clk_ref", "bb_now", "refsrc", "l_dco_en", "dco_out"]
    return "\n".join([
        "* decisions",
        f"Ven l_dco_en 0 pwl(0 0 1n 0 1.02n {VDD})",
        "Vdco dco_out 0 pulse(0 0.6 1.2n 10p 10p 150p 333p)",
        f"Vbb bb_now 0 pwl({' '.join(points)})",
        loop_decks.reference(VDD),
        "Rbuffer refpad clk_ref 1k",
        "Cbuffer clk_ref 0 1f",
        loop_decks.control(VDD, loop_decks.TRANSISTOR_LIMIT, saves, "transistor", fit, lead, target, raw,
                           options=".options reltol=1e-3"),
    ])


@pytest.mark.parametrize("pattern, cycles, turns", [
    ("1" * 9 + "00000111001111111111", 18, 3),     # a late flip and a slow limit cycle run past thirteen cycles
    ("1" * 9 + "0" + "1" * 20, loop_decks.TRANSISTOR_CAP, 2),
    ("1101010101010101", loop_decks.TRANSISTOR_CYCLES, 11),
    ("1" * 11 + "01010101", 16, 5),                # four cycles must follow the first flip
])
def test_the_transistor_run_stops_on_its_count_of_decisions(tmp_path, pattern, cycles, turns):
    log = spicerun.run(decision_deck([int(x) for x in pattern], tmp_path / "decisions.raw"), "decisions", tmp_path)
    assert loop_runs.decided(log) == (cycles, turns)
    # the first TRANSISTOR_CYCLES take one stop, as a run that stopped there did
    assert len(re.findall(r"condition met: stop\s+when time >", log)) == 1 + cycles - loop_decks.TRANSISTOR_CYCLES
    data = spicerun.read_raw(tmp_path / "decisions.raw")
    t = data["time"]
    edges = spicerun.crossings(t, data["clk_ref"], VDD / 2)
    edges = edges[edges + loop_decks.DECISION_TAIL - 0.1e-9 < t[-1]]
    early = spicerun.sample(t, data["bb_now"], edges + loop_decks.DECISION_READ) > VDD / 2
    assert "".join(str(int(x)) for x in early) == pattern[:cycles]
    assert np.count_nonzero(early[1:] != early[:-1]) == turns


def test_a_run_without_its_count_of_decisions_fails():
    with pytest.raises(SimulationError, match="no count"):
        loop_runs.decided("placed 1 2 3 4\n")
