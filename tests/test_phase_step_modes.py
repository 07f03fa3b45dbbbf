"""The phase step bench's acquire and n_step modes on the nominal model of the logic bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
import model  # noqa: E402

# The nominal model puts 3.0 GHz at band 7 and 36 11/16 legs. Its LDO settles at once here, as in the
# loop bench's model runs, so that the preset holds from the ring's first edge.
PRESET = {"track_band": 7, "track_legs": 36, "track_fraction": 11}
NAMES = ["diff", "n", "period", "span_low", "span_high"]
LOCKED, SEARCH, CAL_LOW, JUMP = 10, 4, 5, 18
STEP_CYCLE, CYCLES = 20, 250


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_step")
    nominal = logic.read_pairs((logic.CASES / "model.args").read_text())
    return model.build("phase_step_tb", folder), {**nominal, "ldo_tau_ps": 10, "seed": 1}, folder


@pytest.fixture(scope="module")
def saved(bench):
    binary, nominal, folder = bench
    figures = model.simulate(binary, {**nominal, "mode": "acquire", "n": 12, "lock_timeout_ps": 2e7}, "acquire", folder)
    found = {fields[0]: int(fields[1]) for kind, *fields in figures if kind == "cal"}
    assert list(found) == NAMES
    lock_at = [float(fields[0]) for kind, *fields in figures if kind == "lock_at_ps"]
    assert len(lock_at) == 1 and 0.1e6 < lock_at[0] < 2.1e6
    return found


def test_acquire_reads_back_a_calibration_in_range(saved):
    assert 3 <= saved["diff"] <= 1920
    assert saved["n"] == 12
    assert 40 <= saved["period"] <= 200
    assert saved["span_high"] < 16 and (saved["span_high"] << 16) + saved["span_low"] > 0


def placed_reference(binary, nominal, folder):
    timing = model.simulate(binary, {**nominal, **PRESET, "n": 12, "cycles": 1, "first_ref_ps": 0}, "timing", folder)
    first_fb = dict((kind, float(value)) for kind, value in timing)["first_fb"]
    return first_fb - float(nominal["t_ref_ps"])


@pytest.fixture(scope="module")
def stepped(bench, saved):
    binary, nominal, folder = bench
    restored = {f"cal_{name}": value for name, value in saved.items()}
    parameters = {**nominal, **PRESET, **restored, "mode": "n_step", "n": 12, "n_new": 13, "step_cycle": STEP_CYCLE,
                  "cycles": CYCLES, "first_ref_ps": placed_reference(binary, nominal, folder)}
    figures = model.simulate(binary, parameters, "n_step", folder)
    rows = [fields for kind, *fields in figures if kind == "cycle"]
    assert [int(row[0]) for row in rows] == list(range(CYCLES))
    return [(float(period), int(band), int(legs), int(prop), int(state)) for _, period, band, legs, prop, state in rows]


def test_n_step_relocks_through_the_band_jump(stepped):
    states = [row[4] for row in stepped]
    assert set(states[:STEP_CYCLE + 1]) == {LOCKED}
    left = next(k for k, state in enumerate(states) if state != LOCKED)
    assert STEP_CYCLE < left <= STEP_CYCLE + 6
    after = states[left:]
    assert JUMP in after and SEARCH not in after and CAL_LOW not in after
    relocked = left + after.index(LOCKED)
    assert relocked - STEP_CYCLE < 250
    assert all(state == LOCKED for state in states[relocked:])


def test_n_step_ends_at_the_new_period(stepped):
    first, last = stepped[0], stepped[-1]
    assert first[0] == pytest.approx(4000.0 / 12, abs=0.4)
    assert last[0] == pytest.approx(4000.0 / 13, abs=0.4)
    assert last[1] < first[1]
    assert first[3] == 1 and last[3] == 1
    assert any(row[3] == 0 for row in stepped[STEP_CYCLE:])


def test_n_step_without_a_restore_register_fails(bench, saved):
    binary, nominal, folder = bench
    restored = {f"cal_{name}": value for name, value in saved.items() if name != "span_high"}
    with pytest.raises(model.ModelError):
        model.simulate(binary, {**nominal, **PRESET, **restored, "mode": "n_step", "n": 12, "n_new": 13,
                                "step_cycle": STEP_CYCLE, "cycles": 10, "first_ref_ps": 5000.0}, "missing", folder)


def test_n_step_from_a_refused_calibration_fails(bench, saved):
    binary, nominal, folder = bench
    restored = {f"cal_{name}": value for name, value in {**saved, "diff": 0}.items()}
    with pytest.raises(model.ModelError):
        model.simulate(binary, {**nominal, **PRESET, **restored, "mode": "n_step", "n": 12, "n_new": 13,
                                "step_cycle": STEP_CYCLE, "cycles": 10, "first_ref_ps": 5000.0}, "refused", folder)


@pytest.mark.parametrize("settings", [{"mode": "nstep"}, {"mode": "acquire", "lock_timeout_ps": 1e5}])
def test_an_unknown_mode_or_no_lock_fails(bench, settings):
    binary, nominal, folder = bench
    with pytest.raises(model.ModelError):
        model.simulate(binary, {**nominal, "n": 12, "lock_timeout_ps": 2e7, **settings}, "broken", folder)
