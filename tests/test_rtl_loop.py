"""Closed-loop checks of the logic around the behavioural loop in tests/cases/loop_tb.sv."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    sources = [str(ROOT / line) for line in (ROOT / "rtl" / "files.f").read_text().split()]
    target = folder / "loop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources, str(ROOT / "tests" / "cases" / "loop_tb.sv")],
                   check=True, capture_output=True, text=True)
    return target


def run(image, scenario, *options):
    done = subprocess.run(["vvp", "-n", str(image), f"+scenario={scenario}", *options],
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    found = re.findall(r"^failures = (\d+)$", log, re.M)
    assert len(found) == 1, f"no verdict in the log:\n{log}"
    return int(found[0]), log


def figure(log, label):
    found = re.findall(rf"^{label}: ([0-9.]+)", log, re.M)
    assert found, f"{label} missing:\n{log}"
    return [float(value) for value in found]


DCO = {
    "0.25 ps": ["+leg_step=0.25"],
    "0.5 ps": ["+leg_step=0.5"],
    "0.1 ps": ["+leg_step=0.1", "+base=240"],
    "0.15 ps, slow count": ["+leg_step=0.15", "+base=260", "+counter_delay=300"],
}


@pytest.mark.parametrize("dco", list(DCO))
def test_lock_and_every_far_n_change(image, dco):
    failures, log = run(image, "n_change", *DCO[dco])
    assert failures == 0, log
    assert figure(log, "lock from reset")[0] < 2.0
    assert max(figure(log, r"relock to N \d+")) < 1.0


@pytest.mark.parametrize("dco", list(DCO))
def test_halt_and_wake(image, dco):
    failures, log = run(image, "halt", *DCO[dco])
    assert failures == 0, log
    assert figure(log, "wake to lock")[0] < 100


def test_loss_of_lock_closes_the_gate_and_relocks(image):
    failures, log = run(image, "loss")
    assert failures == 0, log
    assert figure(log, "relock after a 10 ps step")[0] < 1.0


def test_reset_while_running_stops_the_ring_before_the_codes_move(image):
    failures, log = run(image, "reset")
    assert failures == 0, log
    assert figure(log, "lock after a reset while running")[0] < 2.0


def test_manual_codes_then_back_to_the_loop(image):
    failures, log = run(image, "manual")
    assert failures == 0, log


def test_preset_start_in_tracking(image):
    failures, log = run(image, "preset", "+preset_band=6", "+preset_legs=80")
    assert failures == 0, log


def test_start_in_lock_holds_and_still_sees_a_loss(image):
    failures, log = run(image, "locked")
    assert failures == 0, log
    assert figure(log, "write to lock")[0] <= 20
    assert figure(log, "acc steps in lock")[0] > 200
    assert figure(log, "relock after a start in lock")[0] < 2.0


def test_start_in_lock_off_frequency_drops_lock(image):
    failures, log = run(image, "locked_off", "+preset_band=6", "+preset_legs=80")
    assert failures == 0, log
    assert figure(log, "loss after the start in lock")[0] < 1.0
    assert figure(log, "relock after a start in lock")[0] < 2.0


def test_calibration_without_slope_never_locks(image):
    failures, log = run(image, "no_slope", "+leg_step=0", "+band_step=20")
    assert failures == 0, log
    assert "cal_error 1, lock 0" in log


@pytest.mark.parametrize("delay", [0, 150, 450, 700])
def test_cycle_count_with_a_lagging_counter(image, delay):
    failures, log = run(image, "lock", f"+counter_delay={delay}")
    assert failures == 0, log
    assert re.search(r"^stamp errors: 0 of [1-9]\d*$", log, re.M), log


def test_cycle_count_check_sees_a_counter_three_periods_late(image):
    failures, log = run(image, "lock", "+counter_delay=1000")
    found = re.findall(r"^stamp errors: (\d+) of", log, re.M)
    assert failures > 0 and int(found[0]) > 0, log
