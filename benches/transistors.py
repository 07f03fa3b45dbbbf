"""Transistor counts of the subcircuits in spice/, with parents expanded."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_subcircuits(folder=ROOT / "spice"):
    """{name: (own device count, [instantiated subcircuit names])} from every .sp file."""
    found = {}
    for path in sorted(folder.glob("*.sp")):
        name, devices, children = None, 0, []
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name, devices, children = words[1], 0, []
            elif head == ".ends":
                found[name] = (devices, children)
                name = None
            elif name and head.startswith("n"):
                devices += 1
            elif name and head.startswith("x"):
                child = [word for word in words[1:] if "=" not in word][-1]
                children.append(child)
    return found


def count(name, table):
    if name not in table:
        raise KeyError(f"subcircuit {name} is not defined in spice/")
    devices, children = table[name]
    return devices + sum(count(child, table) for child in children)


def main():
    table = read_subcircuits()
    for name in sys.argv[1:] or sorted(table):
        print(f"{name} = {count(name, table)}")


if __name__ == "__main__":
    main()
