"""ngspice runs through the bench plumbing: one thread, the run ledger and failures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
"""


def test_a_run_gets_one_thread_and_a_ledger_line(tmp_path):
    log = spicerun.run(DIVIDER, "divider", tmp_path)
    assert "7.500000e-01" in log
    deck = (tmp_path / "divider.sp").read_text().splitlines()
    assert deck[deck.index(".control") + 1] == "set num_threads=1"
    name, began, ended, cpu = (tmp_path / "runs.csv").read_text().strip().split(",")
    assert name == "divider" and float(ended) >= float(began) and float(cpu) >= 0


def test_a_deck_that_sets_one_thread_is_left_alone(tmp_path):
    deck = DIVIDER.replace(".control\n", ".control\nset num_threads=1\n")
    spicerun.run(deck, "divider", tmp_path)
    assert (tmp_path / "divider.sp").read_text().count("num_threads") == 1


def test_a_deck_without_control_is_refused(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="no .control"):
        spicerun.run("* empty\nR1 a 0 1k\n.op\n", "bare", tmp_path)


def test_an_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="ngspice failed"):
        spicerun.run(DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nXmissing b 0 nosuchcell"), "broken", tmp_path)
    assert (tmp_path / "runs.csv").read_text().startswith("broken,")
