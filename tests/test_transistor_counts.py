"""The README's transistor table agrees with the netlists."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import transistors  # noqa: E402


def readme_counts():
    rows = re.findall(r"^\| (\w+)(?: \([^)]*\))? \| (\d+) \|", (ROOT / "README.md").read_text(), re.M)
    return {name: int(value) for name, value in rows}


def test_readme_table_matches_netlists():
    table = transistors.read_subcircuits()
    listed = readme_counts()
    assert len(listed) >= 17
    for name, value in listed.items():
        assert transistors.count(name, table) == value, name


def test_parent_adds_its_children():
    table = {"leaf": (4, []), "top": (2, ["leaf", "leaf", "leaf"])}
    assert transistors.count("top", table) == 14


def test_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        transistors.count("missing", {"top": (1, ["missing"])})
