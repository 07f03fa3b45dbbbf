import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import counters  # noqa: E402
from counters import gate_load, highest_passing  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "counters"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(counters, "SPICE", CASES)


def fins(lines):
    found = {}
    for line in lines:
        words = line.split()
        found[(words[2], words[5], words[6])] = int(words[7].split("=")[1])
    return found


# gate loads

def test_gate_load_sums_fins_by_pin_flavour_and_length(cases):
    lines = gate_load("load_cell", {"clk": "in", "d": "q0"})
    assert fins(lines) == {("in", "pmos_lvt", "l=20n"): 5, ("in", "nmos_lvt", "l=20n"): 4,
                           ("q0", "pmos_lvt", "l=40n"): 1, ("q0", "nmos_lvt", "l=40n"): 1}


def test_gate_load_ties_each_flavour_to_its_rail(cases):
    for line in gate_load("load_cell", {"clk": "in"}, supply="vdd"):
        words = line.split()
        rail = "vdd" if words[5].startswith("pmos") else "0"
        assert words[1] == words[3] == words[4] == rail


def test_gate_load_refuses_a_pin_without_gates(cases):
    with pytest.raises(SimulationError):
        gate_load("load_cell", {"clk": "in", "q": "p0"})


def test_gate_load_refuses_a_missing_block(cases):
    with pytest.raises(SimulationError):
        gate_load("no_such_cell", {"clk": "in"})


def test_gate_load_refuses_a_device_without_fins(cases):
    with pytest.raises(SimulationError):
        gate_load("garbled_cell", {"clk": "in"})


def test_gate_load_of_the_capture_clock_pin():
    assert fins(gate_load("capture", {"dco": "in"})) == {("in", "pmos_lvt", "l=20n"): 5,
                                                         ("in", "nmos_lvt", "l=20n"): 6}


# prescaler search

def test_highest_passing_stops_at_the_first_failure():
    passed = {10: True, 2: True, 4: True, 9: False, 6: True, 8: True}
    assert highest_passing(list(passed), passed) == 8


def test_highest_passing_with_every_point_passing():
    passed = {2: True, 4: True, 6: True}
    assert highest_passing([6, 2, 4], passed) == 6


def test_highest_passing_when_the_lowest_point_fails():
    assert highest_passing([2, 4], {2: False, 4: True}) is None
