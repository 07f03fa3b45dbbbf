"""The model bench's tour on a DCO whose fine range is shorter than its band step."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
import model  # noqa: E402

TIMEOUT_PS = 5e6


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tour")
    nominal = logic.read_pairs((logic.CASES / "model.args").read_text())
    settings = {**nominal, "lock_timeout_ps": TIMEOUT_PS, "hold_ps": 2e5, "tour": model.euler_tour(), "seed": 1}
    return model.build("model_tb", folder), settings, folder


def test_a_gap_between_bands_is_a_timed_out_figure(bench, capsys):
    binary, settings, folder = bench

    # 120 legs of 0.05 ps cover a third of the 18 ps band step, so some N falls between bands.
    figures = model.simulate(binary, {**settings, "dco_g1_ps": 0.05, "dco_tprop_ps": 0.05}, "gap", folder)
    missed = [fields for kind, *fields in figures if kind == "nolock"]
    assert missed

    worst = model.summarise([figures])
    assert max(worst["lock_time_us"], worst["relock_time_us"]) == pytest.approx(TIMEOUT_PS * 1e-6)
    assert "never locked" in capsys.readouterr().err
