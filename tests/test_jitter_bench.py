import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import jitter  # noqa: E402
from jitter import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
PS = 1e-12


def ff_fine_node():
    table = np.loadtxt(CASES / "ff_n4.txt")
    return table[:, 0] * PS, table[:, 1]


# edge widths

def test_coupling_bump_hides_the_rising_edge_from_the_extremes():
    t, v = ff_fine_node()
    with pytest.raises(BenchError, match="no full edge"):
        jitter.transition_time(t, v, float(v.min()), float(v.max()), True)


def test_settled_levels_give_the_fine_stage_edges_at_ff():
    t, v = ff_fine_node()
    low, high = jitter.settled_levels(t, v, 0.299)
    assert low == pytest.approx(0.0, abs=2e-3)
    assert high == pytest.approx(0.5977, abs=2e-3)
    rise = jitter.transition_time(t, v, low, high, True)
    fall = jitter.transition_time(t, v, low, high, False)
    assert 3 * PS < rise < 8 * PS
    assert 15 * PS < fall < 35 * PS


def test_settled_levels_refuse_a_node_that_never_crosses():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(BenchError, match="mid level"):
        jitter.settled_levels(t, np.full(t.shape, 0.59), 0.3)
