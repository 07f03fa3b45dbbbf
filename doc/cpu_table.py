#!/usr/bin/env python3
"""CPU of every ngspice run of a sign-off run, in transistor-picoseconds, by bench and corner.

Usage: python3 doc/cpu_table.py [build/signoff/amadco] [--runs]

Reads the run ledger (runs.csv) that benches/spicerun.py writes beside each deck, counts the BSIM-CMG
devices of each deck with its subcircuits expanded, and takes the simulated time from the waveform file
that the deck writes. The chain of a bench is the CPU of its longest run in each group of runs that
overlapped in time, summed over the groups: the bench's wall time on a machine with a core for every run.
"""

import re
import struct
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import transistors  # noqa: E402


def devices(deck):
    """BSIM-CMG devices of a deck: its own N lines and its X instances expanded. None when an included
    netlist is gone, as a fault run's patched copy of the tree is after the sign-off."""
    text = deck.read_text(errors="replace")
    for path in re.findall(r"^\.include\s+(\S+\.sp)\s*$", text, re.M | re.I):
        if not Path(path).exists():
            return None
        text += "\n" + Path(path).read_text(errors="replace")
    table = transistors.parse(text)
    count, depth = 0, 0
    for line in transistors.joined(text):
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("n"):
            count += 1
        elif depth == 0 and words[0].startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            count += transistors.count(cell, table) if cell in table else 0
    return count


def last_time(deck):
    """Simulated time at the end of the waveform file that a deck writes, or None for a deck without one."""
    text = deck.read_text(errors="replace")
    found = re.search(r"^\s*(write|wrdata)\s+(\S+)", text, re.M)
    if not found or not re.search(r"^\s*\.?tran\s", text, re.M | re.I):
        return None
    path = deck.parent / found[2]
    if not path.exists():
        raise SystemExit(f"{deck}: its waveform file {path.name} is missing")
    if found[1] == "wrdata":
        with open(path, "rb") as data:
            data.seek(max(path.stat().st_size - 4096, 0))
            tail = data.read().decode(errors="replace").strip().splitlines()
        return float(tail[-1].split()[0])
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    head = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    offset = marker + 8 + (points - 1) * count * 8
    return struct.unpack("<d", blob[offset:offset + 8])[0]


def chain(runs):
    """Sum over groups of runs that overlapped in time of the longest CPU in each group."""
    total, group_end, group_cpu = 0.0, None, 0.0
    for _, began, ended, cpu in sorted(runs, key=lambda run: run[1]):
        if group_end is None or began >= group_end:
            total += group_cpu
            group_end, group_cpu = ended, cpu
        else:
            group_end, group_cpu = max(group_end, ended), max(group_cpu, cpu)
    return total + group_cpu


def main():
    arguments = [word for word in sys.argv[1:] if not word.startswith("--")]
    build = Path(arguments[0] if arguments else ROOT / "build" / "signoff" / "amadco")
    ledgers = sorted(build.glob("**/runs.csv"))
    if not ledgers:
        raise SystemExit(f"no runs.csv under {build}")
    print("| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |")
    print("|---|---|---|---|---|---|---|")
    # a bench's runs, nested folders included, under spec/BENCH/CORNER or faults/NAME/...
    groups = {}
    for ledger in ledgers:
        parts = ledger.parent.relative_to(build).parts
        groups.setdefault(parts[1:3], []).append(ledger)
    detail, grand = [], 0.0
    for (bench, corner), found in sorted(groups.items()):
        runs, work, timed_cpu, uncounted = [], 0.0, 0.0, 0
        for ledger in found:
            for line in ledger.read_text().splitlines():
                name, began, ended, cpu = line.split(",")
                run = (name, float(began), float(ended), float(cpu))
                runs.append(run)
                deck = ledger.parent / f"{name}.sp"
                count = devices(deck)
                end = last_time(deck) if count is not None else None
                uncounted += count is None
                product = count * end * 1e12 if end else 0.0
                work += product
                timed_cpu += run[3] if end else 0.0
                detail.append((ledger.parent.relative_to(build), name, count, end, run[3], product))
        cpu = sum(run[3] for run in runs)
        grand += cpu
        rate = f"{timed_cpu / work * 1e6:.1f}" if work else ""
        counted = f"{work / 1e6:.1f} M" + (f" ({uncounted} runs not counted, their netlists are gone)"
                                            if uncounted else "")
        print(f"| {bench} | {corner} | {len(runs)} | {cpu / 60:.1f} | {chain(runs) / 60:.1f} | {counted} | {rate} |")
    print(f"\nngspice CPU of every run: {grand / 60:.0f} min")
    if "--runs" in sys.argv:
        print("\n| Folder | Run | Transistors | Simulated ns | CPU s | Transistor-ps |")
        print("|---|---|---|---|---|---|")
        for folder, name, count, end, cpu, product in detail:
            simulated = f"{end * 1e9:.2f}" if end else ""
            shown = "netlist gone" if count is None else count
            print(f"| {folder} | {name} | {shown} | {simulated} | {cpu:.0f} | {product / 1e6:.2f} M |")


if __name__ == "__main__":
    main()
