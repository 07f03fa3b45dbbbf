import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ldo  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ldo"


# output capacitance

def test_capacitance_from_ac_current():
    freq, (current,) = ldo.read_complex(CASES / "cap_1n5.txt", 1)
    assert ldo.capacitance(freq, current) == pytest.approx(1.5e-9, rel=1e-6)


def test_capacitance_rejects_nan():
    with pytest.raises(SimulationError):
        ldo.read_complex(CASES / "cap_nan.txt", 1)


def test_capacitance_rejects_no_reactance():
    with pytest.raises(SimulationError):
        ldo.capacitance(np.array([1e6]), np.array([1e-3 + 0j]))


# inrush and enable edge

def test_inrush_takes_peak_after_edge():
    t = np.linspace(0, 10e-9, 11)
    supply = -np.array([900, 0, 1, 5, 12, 7, 3, 1, 1, 1, 1]) * 1e-3
    assert ldo.inrush(t, supply, 1e-9) == pytest.approx(12e-3)


def test_inrush_needs_points_after_edge():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(SimulationError):
        ldo.inrush(t, -np.ones(11) * 1e-3, 20e-9)


def test_enable_edge_skips_uic_start():
    t = np.array([0, 0.5, 0.99, 1.01, 1.5]) * 1e-9
    enable = np.array([0.37, 0.0, 0.0, 0.7, 0.7])
    assert ldo.enable_edge(t, enable, 0.7) == pytest.approx(1.01e-9)


def test_enable_edge_missing():
    t = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(SimulationError):
        ldo.enable_edge(t, np.zeros(3), 0.7)


# output error over the load range

def test_output_error_worst_of_sweep():
    load = np.linspace(0.05e-3, 1e-3, 20)
    vout = 0.6 + np.linspace(3e-3, -1e-3, 20)
    assert ldo.output_error(load, vout, 0.6) == pytest.approx(3e-3)


def test_output_error_short_sweep():
    with pytest.raises(SimulationError):
        ldo.output_error(np.array([0.05e-3, 0.5e-3]), np.array([0.6, 0.6]), 0.6)


# start-up deck

def test_start_deck_starts_from_the_disabled_operating_point():
    deck = ldo.start_deck(0.7, "full", 1e-3, "* header")
    tran = [line for line in deck if line.startswith("tran ")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert ".ic v(vdco)=0" in deck
    assert any(line.startswith("Ven ") and "dc 0 pulse(0 0.7 1n" in line for line in deck)
    assert "Rload vdco 0 600" in deck
