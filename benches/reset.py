#!/usr/bin/env python3
"""Icarus power-up test: outputs of amadco_logic left unknown after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / line.strip()) for line in (ROOT / "rtl" / "files.f").read_text().splitlines() if line.strip()]
    image = folder / "reset_tb.vvp"

    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources,
                                  str(ROOT / "tests" / "cases" / "reset_tb.sv")],
                                 capture_output=True, text=True, timeout=300)
    (folder / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        sys.exit(f"iverilog failed (exit {compile_run.returncode}); see {folder / 'iverilog.log'}")

    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = sim.stdout + sim.stderr
    (folder / "vvp.log").write_text(log)
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    if sim.returncode != 0 or len(found) != 1 or "$finish called" not in log:
        sys.exit(f"reset test did not finish cleanly (exit {sim.returncode}); see {folder / 'vvp.log'}")

    for line in log.splitlines():
        if line.startswith("unknown output "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {int(found[0])}")


if __name__ == "__main__":
    main()
