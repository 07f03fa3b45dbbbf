"""Tests of the logic bench's scenario reading and failure counting."""

import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
import model  # noqa: E402


def test_settings_are_read_with_comments():
    pairs = logic.read_pairs("a=1 b=2.5  # note\n\nc=x\n")
    assert pairs == {"a": "1", "b": "2.5", "c": "x"}


@pytest.mark.parametrize("text", ["a", "a=", "=1", "a 1"])
def test_garbled_settings_fail(text):
    with pytest.raises(model.ModelError):
        logic.read_pairs(text)


def test_listed_scenarios_cover_the_required_cases():
    names = [name for name, _, _ in logic.scenarios()]
    assert len(names) >= 7 and len(set(names)) == len(names)
    for needed in ("lock_n8", "lock_n14", "n_change", "halt_wake", "halt_n_change", "reference_stop",
                   "band_edge", "calibration_failure", "start_tracking"):
        assert needed in names


def fake_binary(folder, text, code=0):
    path = folder / "fake"
    path.write_text("#!/bin/sh\ncat <<'END'\n" + text + "END\nexit %d\n" % code)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_failures_are_counted(tmp_path):
    binary = fake_binary(tmp_path, "CHECK FAIL at 1 ps: one\nCHECK FAIL at 2 ps: two\nfailures 2\ndone\n")
    failed, finished, detail = logic.run_scenario(binary, {}, "case", 1, {}, tmp_path)
    assert (failed, finished) == (2, True)
    assert "two" in detail


@pytest.mark.parametrize("text, code", [("failures 0\n", 0), ("failures 0\ndone\n", 1), ("done\n", 0),
                                        ("failures x\ndone\n", 0), ("failures 0\nfailures 0\ndone\n", 0)])
def test_a_broken_run_counts_as_a_failure(tmp_path, text, code):
    binary = fake_binary(tmp_path, text, code)
    failed, finished, _ = logic.run_scenario(binary, {}, "case", 1, {}, tmp_path)
    assert (failed, finished) == (1, False)
