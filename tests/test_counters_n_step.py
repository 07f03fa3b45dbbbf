import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from counters import (EDGE, NSTEP_DCO_PS, NSTEP_FB_AFTER, NSTEP_HANDOFF, NSTEP_JUMP, NSTEP_P_AFTER,  # noqa: E402
                      NSTEP_REF_PS, cycle_indices, mismatches, model_events, n_step_schedule, steps_pwl)
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "n_step"
SEQUENCES = json.loads((CASES / "sequences.json").read_text())


def figures(name):
    return [line.split()[1:] for line in (CASES / name).read_text().splitlines()]


# comparison

@pytest.mark.parametrize("case", [c for c in SEQUENCES if "mismatches" in c], ids=lambda c: c["case"])
def test_mismatches_known_answers(case):
    assert mismatches(case["transistors"], case["model"]) == case["mismatches"]
    assert mismatches(case["model"], case["transistors"]) == case["mismatches"]


@pytest.mark.parametrize("case", [c for c in SEQUENCES if c.get("fails")], ids=lambda c: c["case"])
def test_mismatches_refuse_bad_input(case):
    with pytest.raises(SimulationError):
        mismatches(case["transistors"], case["model"])


# model log

def test_model_events_read_every_kind():
    found = model_events(figures("model_good.log"))
    assert found["fb"] == pytest.approx([4618.3e-12, 8618.3e-12])
    assert found["strobe"] == pytest.approx([602e-12, 4602e-12])
    assert [state for _, state in found["phase"]] == ["1100", "0011"]


@pytest.mark.parametrize("line", figures("model_garbled.log")[1:], ids=lambda fields: " ".join(fields) or "bare")
def test_model_events_refuse_garbled_lines(line):
    good = figures("model_garbled.log")[0]
    with pytest.raises(SimulationError):
        model_events([good, line])


# cycles and stimulus

def test_cycle_indices_count_rising_edges_before():
    rising = np.array([100.0, 200.0, 300.0]) * 1e-12
    assert cycle_indices(np.array([150.0, 299.0, 301.0, 900.0]) * 1e-12, rising) == [0, 1, 2, 2]


def test_cycle_indices_refuse_an_edge_before_the_clock():
    with pytest.raises(SimulationError):
        cycle_indices([50e-12], np.array([100e-12, 200e-12]))


def test_steps_pwl_centres_each_ramp():
    text = steps_pwl(1, [(1e-9, 0), (2e-9, 1)], 0.7, 20e-12)
    values = [float(word) for word in text.split()]
    assert values == pytest.approx([0, 0.7, 0.99e-9, 0.7, 1.01e-9, 0, 1.99e-9, 0, 2.01e-9, 0.7])


def test_schedule_keeps_sampling_edges_off_the_changes():
    plan = n_step_schedule()
    period = NSTEP_DCO_PS * 1e-12
    edges = np.concatenate([plan["dco_up"], plan["dco_down"]])
    changes = [when for when, _ in plan["sync"] + plan["p"]]
    for when in changes:
        assert np.min(np.abs(edges - when)) > period / 4 - 1e-15
    for when in plan["ref_up"]:
        assert np.min(np.abs(plan["dco_up"] - when)) > period / 4 - 1e-15
    assert np.allclose(np.diff(plan["dco_up"]), period)
    assert np.allclose(np.diff(plan["ref_up"]), NSTEP_REF_PS * 1e-12)
    assert plan["dco_up"][0] > 2 * EDGE


def test_schedule_order_and_length():
    plan = n_step_schedule()
    release, stop, handoff = (when for when, _ in plan["sync"])
    (jump, value), = plan["p"]
    assert release < jump < stop < handoff and value == NSTEP_P_AFTER
    assert jump - release == pytest.approx(NSTEP_JUMP * NSTEP_REF_PS * 1e-12)
    # four feedback edges at N = 13 fit after the hand-off, a gate delay of one cycle included
    assert plan["stop"] - handoff > (NSTEP_FB_AFTER * (8 + NSTEP_P_AFTER) + 1) * NSTEP_DCO_PS * 1e-12
    assert plan["ref_up"][NSTEP_HANDOFF] < handoff < plan["ref_up"][NSTEP_HANDOFF + 1]
    assert np.all(plan["reads"] < plan["stop"])
