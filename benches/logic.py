"""Logic bench: the RTL closed around the nominal model, one Verilator run a scenario."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ModelError, build  # noqa: E402
from spicerun import ROOT, report, workdir  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def read_pairs(text):
    pairs = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        for item in line.split():
            key, equals, value = item.partition("=")
            if not equals or not key or not value:
                raise ModelError(f"unreadable setting {item!r}")
            pairs[key] = value
    return pairs


def scenarios():
    listed = []
    for line in (CASES / "scenarios.txt").read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, seed, *settings = line.split()
        listed.append((name, int(seed), read_pairs(" ".join(settings))))
    if not listed:
        raise ModelError("no scenarios listed")
    return listed


def run_scenario(binary, nominal, name, seed, overrides, folder):
    """Failures of one scenario and whether it ran to its end; a run that breaks counts one failure."""
    arguments = [f"+{key}={value}" for key, value in {**nominal, **overrides}.items()]
    arguments += [f"+scenario={name}", f"+seed={seed}"]
    try:
        done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=900)
        log = done.stdout + done.stderr
    except subprocess.TimeoutExpired:
        return 1, False, "time-out"
    (folder / f"{name}.log").write_text(log)
    lines = log.splitlines()
    counts = [line.split()[1] for line in lines if line.startswith("failures ")]
    if done.returncode != 0 or "done" not in lines or len(counts) != 1 or not counts[0].isdigit():
        return 1, False, f"did not finish (exit {done.returncode})"
    failed = int(counts[0])
    return failed, True, "\n".join([line for line in lines if line.startswith("CHECK FAIL")][:10])


def main():
    folder = workdir().resolve()
    nominal = read_pairs((CASES / "model.args").read_text())
    listed = scenarios()
    binary = build("logic_tb", folder)

    failures, cases = 0, 0
    for name, seed, overrides in listed:
        failed, finished, detail = run_scenario(binary, nominal, name, seed, overrides, folder)
        failures += failed
        cases += finished
        if failed:
            print(f"logic: {name}: {failed} failed\n{detail}", file=sys.stderr)
    report(failures=failures, cases=cases)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError, ValueError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
