"""The logic passes Verilator's full lint and Yosys's SystemVerilog front end without warnings."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sources():
    return [str(ROOT / line) for line in (ROOT / "rtl" / "files.f").read_text().split()]


def test_verilator_lint():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "amadco_logic", *sources()],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


def test_yosys_reads_and_synthesises(tmp_path):
    script = f"read_slang {' '.join(sources())} --top amadco_logic; synth -top amadco_logic; check -assert"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
