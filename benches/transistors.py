"""Transistor counts of the subcircuits in spice/, with parents expanded."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def parse(text):
    """{name: (own device count, [instantiated subcircuit names])} of every subcircuit in a netlist text.

    Names are folded to lower case, as SPICE reads them.
    """
    found = {}
    name, devices, children = None, 0, []
    for line in joined(text):
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        head = words[0]
        if head == ".subckt":
            name, devices, children = words[1], 0, []
        elif head == ".ends":
            found[name] = (devices, children)
            name = None
        elif name and head.startswith("n"):
            devices += 1
        elif name and head.startswith("x"):
            children.append([word for word in words[1:] if "=" not in word][-1])
    return found


def joined(text):
    """Lines of a netlist with continuations joined and $ comments cut."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder=ROOT / "spice"):
    """parse() over every .sp file of a folder."""
    return parse("\n".join(path.read_text() for path in sorted(folder.glob("*.sp"))))


def count(name, table):
    name = name.lower()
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
