"""The CPU table's device count, simulated time and chain, on small decks with known answers."""

import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cpu_table  # noqa: E402

DECK = """* two inverters and a pair
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends
Xone in mid vdd 0 inv
Xtwo mid out vdd 0 pair
Nload out out 0 0 nmos_lvt l=20n nfin=1
.control
tran 1p 2n
{write}
.endc
"""


def test_devices_expand_every_level(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(write="wrdata run.txt v(out)"))
    assert cpu_table.devices(deck) == 2 + 4 + 1


def test_simulated_time_from_wrdata(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(write="wrdata run.txt v(out)"))
    (tmp_path / "run.txt").write_text(" 0 0\n 1e-9 0.3\n 2e-9 0.7\n")
    assert cpu_table.last_time(deck) == pytest.approx(2e-9)


def test_simulated_time_from_a_binary_raw_file(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(write="write run.raw v(out)"))
    head = "Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    values = [0, 0, 1e-9, 0.3, 1.5e-9, 0.7]
    (tmp_path / "run.raw").write_bytes(head.encode() + struct.pack("<6d", *values))
    assert cpu_table.last_time(deck) == pytest.approx(1.5e-9)


def test_a_deck_without_waveforms_has_no_time(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text("* op\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n")
    assert cpu_table.last_time(deck) is None


def test_a_missing_waveform_file_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(write="wrdata run.txt v(out)"))
    with pytest.raises(SystemExit):
        cpu_table.last_time(deck)


def test_chain_takes_the_longest_run_of_each_overlapping_group():
    runs = [("a", 0, 10, 8), ("b", 1, 12, 11), ("c", 12, 20, 7), ("d", 13, 30, 17), ("e", 30, 31, 1)]
    assert cpu_table.chain(runs) == 11 + 17 + 1
