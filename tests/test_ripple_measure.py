"""Ripple bench measurement: the sine and pattern fit, the LDO nodes that ride on vdco and the settled start."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ripple  # noqa: E402
from periodjitter import JitterError  # noqa: E402
from ripple import (RippleError, cycle_means, fit_ripple, lift, ripple_jitter, start_offset,  # noqa: E402
                    stopped_domain, vdco_nodes)
from spicerun import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ripple"
PS = 1e-12
NS = 1e-9
START = 3.4 * NS
PERIOD = 1 / 3.0e9
OMEGA = 2 * np.pi * ripple.RIPPLE_HZ
PATTERN = np.array([0.10, -0.15, 0.20, -0.05, 0.00, 0.12, -0.10, -0.12]) * PS


def clock(amplitude=0.4 * PS, lag=2.5, pattern=PATTERN, window=50 * NS, extra=None):
    """Rising edges whose periods follow a sine that lags the rail's cosine by lag, and a pattern.

    Each period is set by the sine at its own midpoint."""
    found = [START + 0.1 * PS]
    count = 0
    while found[-1] < START + window:
        middle = found[-1] + PERIOD / 2 - START
        span = (PERIOD + amplitude * np.cos(OMEGA * middle - lag)
                + pattern[count % pattern.size])
        if extra is not None:
            span += extra(count)
        found.append(found[-1] + span)
        count += 1
    return np.array(found)


# Known answers

def test_sine_alone_gives_its_peak_to_peak():
    jitter, fit = ripple_jitter(clock(pattern=np.zeros(8)), START)
    assert jitter == pytest.approx(0.8 * PS, abs=0.002 * PS)
    assert fit.amplitude == pytest.approx(0.4 * PS, rel=1e-3)
    assert fit.residual < 0.002 * PS


def test_pattern_is_fitted_out():
    jitter, fit = ripple_jitter(clock(), START)
    assert fit.pattern == pytest.approx(0.35 * PS, abs=0.002 * PS)
    assert jitter == pytest.approx(0.8 * PS, abs=0.002 * PS)


def test_twice_the_sine_gives_twice_the_figure():
    single, _ = ripple_jitter(clock(), START)
    double, _ = ripple_jitter(clock(amplitude=0.8 * PS), START)
    assert double == pytest.approx(2 * single, rel=0.01)
    assert double == pytest.approx(1.6 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("lag", [0.0, 1.0, 2.5, -2.0])
def test_phase_is_the_lag_behind_the_rail(lag):
    _, fit = ripple_jitter(clock(lag=lag), START)
    assert fit.phase_deg == pytest.approx(np.degrees(lag), abs=1.0)


def test_swapped_sign_turns_the_phase_half_a_turn():
    _, fit = ripple_jitter(clock(lag=0.5), START)
    _, flipped = ripple_jitter(clock(amplitude=-0.4 * PS, lag=0.5), START)
    assert flipped.amplitude == pytest.approx(fit.amplitude, rel=1e-3)
    assert (flipped.phase_deg - fit.phase_deg) % 360 == pytest.approx(180, abs=1.0)


def test_what_the_fit_leaves_is_added():
    def spike(count):
        return 0.1 * PS if count == 70 else 0.0
    clean, _ = ripple_jitter(clock(), START)
    jitter, fit = ripple_jitter(clock(extra=spike), START)
    assert fit.residual == pytest.approx(0.1 * PS, abs=0.005 * PS)
    assert jitter == pytest.approx(clean + 0.1 * PS, abs=0.01 * PS)


def test_supply_series_in_millivolts():
    times = START + np.arange(0.2, 50, 0.333) * NS
    volts = 0.6 + 0.5e-3 * np.cos(OMEGA * (times - START) - 0.3)
    fit = fit_ripple(times, volts, START)
    assert fit.amplitude == pytest.approx(0.5e-3, rel=1e-3)
    assert fit.phase_deg == pytest.approx(np.degrees(0.3), abs=0.1)


def test_cycle_means_of_a_ramp_and_of_a_full_sine():
    t = np.linspace(0, 10 * NS, 10001)
    found = np.array([1.0, 4.0, 7.0]) * NS
    assert cycle_means(t, 0.6 + 1e6 * t, found) == pytest.approx(0.6 + 1e6 * np.array([2.5, 5.5]) * NS, rel=1e-9)
    wave = 0.6 + 0.01 * np.sin(2 * np.pi * (t - found[0]) / (3 * NS))
    assert cycle_means(t, wave, found) == pytest.approx([0.6, 0.6], abs=1e-7)


# Inputs that must fail

def test_too_short_a_window_fails():
    with pytest.raises(RippleError, match="need"):
        ripple_jitter(clock(window=30 * NS), START)


@pytest.mark.parametrize("found", [[], [START + PS, START + 2 * PS], "garbled"])
def test_missing_or_garbled_edges_fail(found):
    with pytest.raises((RippleError, JitterError)):
        ripple_jitter(found, START)


def test_edges_out_of_order_or_not_finite_fail():
    found = clock()
    swapped = found.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    with pytest.raises(JitterError):
        ripple_jitter(swapped, START)
    found[60] = np.nan
    with pytest.raises(JitterError):
        ripple_jitter(found, START)


def test_edges_before_the_sine_fail():
    with pytest.raises(RippleError, match="before the sine"):
        ripple_jitter(clock() - 1 * NS, START)


def test_mismatched_series_fails():
    with pytest.raises(RippleError):
        fit_ripple(np.arange(100) * NS + START, np.zeros(99), START)


# LDO nodes that ride on vdco

def test_output_capacitor_of_the_ldo_is_found(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ldo_series_zero.sp"))
    assert vdco_nodes() == ["cout_mid"]


def test_renamed_capacitors_behind_resistors_are_found(monkeypatch):
    # hold_a and hold_b sit behind two resistors and mos_gate is a MOS capacitor's gate. bleed carries a
    # switch and filtered hangs on vref, so neither moves with vdco.
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ldo_renamed.sp"))
    assert vdco_nodes() == ["hold_a", "hold_b", "mos_gate"]


def test_lift_raises_vdco_and_its_capacitor_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ldo_series_zero.sp"))
    state = {"vdco": 0.6129, "vref": 0.6, "xldo.cout_mid": 0.6129, "xldo.bleed_en": 0.14}
    lifted = lift(state, 0.3e-3)
    assert lifted["vdco"] == pytest.approx(0.6132)
    assert lifted["xldo.cout_mid"] == pytest.approx(0.6132)
    assert lifted["xldo.bleed_en"] == state["xldo.bleed_en"]
    assert lifted["vref"] == state["vref"]


def test_lift_refuses_a_capacitor_node_off_vdco(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ldo_series_zero.sp"))
    with pytest.raises(SimulationError, match="from vdco"):
        lift({"vdco": 0.6129, "xldo.cout_mid": 0.6079}, 0.3e-3)
    with pytest.raises(SimulationError, match="no xldo.cout_mid"):
        lift({"vdco": 0.6129}, 0.3e-3)


def test_netlist_without_an_ldo_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nokit_ldo a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError, match="no .subckt ldo"):
        vdco_nodes()


# Settled start

def quiet_vdco(level, ripple=0.3e-3):
    """vdco at level with a ring-rate sine on it, and edges a whole number of its cycles apart."""
    t = np.linspace(0, 4 * NS, 40001)
    wave = level + ripple * np.sin(2 * np.pi * (t - 0.5 * NS) / PERIOD)
    return t, wave, 0.5 * NS + PERIOD * np.arange(9)


@pytest.mark.parametrize("offset", [0.05e-3, -0.12e-3])
def test_start_offset_is_the_mean_over_the_periods_less_the_held_value(offset):
    t, wave, found = quiet_vdco(0.6035 + offset)
    assert start_offset(t, wave, found, 0.6035) == pytest.approx(offset, abs=1e-7)


def test_start_offset_reads_only_the_periods_between_the_edges():
    t, wave, found = quiet_vdco(0.6035)
    wave = np.where(t > found[-1], wave + 5e-3, wave)
    assert start_offset(t, wave, found, 0.6035) == pytest.approx(0.0, abs=1e-7)


@pytest.mark.parametrize("change", ["one edge", "short vdco", "edge after the run", "nan"])
def test_start_offset_refuses_missing_or_garbled_input(change):
    t, wave, found = quiet_vdco(0.6035)
    if change == "one edge":
        found = found[:1]
    elif change == "short vdco":
        wave = wave[:-1]
    elif change == "edge after the run":
        found = found + 2 * NS
    else:
        wave[100] = np.nan
    with pytest.raises(SimulationError):
        start_offset(t, wave, found, 0.6035)


def snapshot_data(count=120):
    data = {"time": np.array([0.0, 95 * PS])}
    data.update({f"xdco.xfine{k}.n1": np.array([0.0, 0.5 + k * 1e-4]) for k in range(count)})
    for name in ("xldo.gate", "xldo.cout_mid", "vdco", "vdd", "vdd_ldo", "vref", "vref_source", "start_source",
                 "code_high", "dco_en", "start_in", "xdco.nfb#dint", "vrail#branch", "i(vstart)"):
        data[name] = np.array([0.0, 0.3])
    return data


def settled_environment(monkeypatch, tmp_path):
    head = tmp_path / "header.spice"
    head.write_text("* nokit\n.param vdd=0.7 vref=0.6 rscale=1 cscale=1 cwire=0.15f\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ldo_series_zero.sp"))
    return {"vdd": 0.7, "vref": 0.6}


def test_snapshot_holds_the_stopped_domain_but_not_the_ldo_or_the_sources(monkeypatch, tmp_path):
    params = settled_environment(monkeypatch, tmp_path)
    decks = []
    monkeypatch.setattr(ripple, "run", lambda deck, name, folder: decks.append(deck))
    monkeypatch.setattr(ripple, "read_raw", lambda path: snapshot_data())
    held = stopped_domain(3, 73, params, tmp_path, {"vdco": 0.6035, "xldo.gate": 0.21})
    assert set(held) == {f"xdco.xfine{k}.n1" for k in range(120)} | {"code_high", "dco_en", "start_in"}
    assert held["xdco.xfine7.n1"] == pytest.approx(0.5007)
    assert held["dco_en"] == 0.3
    deck = decks[0]
    assert re.search(rf"^tran 1e-12 {ripple.PRECHARGE:g} 0 1e-12 uic$", deck, re.M)
    assert "write ripple_snapshot.raw all" in deck
    assert ".save" not in deck and "Bboot_load" not in deck


def test_snapshot_with_too_few_nodes_fails(monkeypatch, tmp_path):
    params = settled_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(ripple, "run", lambda deck, name, folder: None)
    monkeypatch.setattr(ripple, "read_raw", lambda path: snapshot_data(count=20))
    with pytest.raises(SimulationError, match="nodes"):
        stopped_domain(3, 73, params, tmp_path, {"vdco": 0.6035})


def test_settled_run_starts_from_an_operating_point_with_the_running_load(monkeypatch, tmp_path):
    params = settled_environment(monkeypatch, tmp_path)
    held = {f"xdco.xfine{k}.n1": 0.5 for k in range(20)}
    state = {"vdco": 0.6035, "vref": 0.6, "xldo.gate": 0.21}
    deck = ripple.deck(3, 73, params, "ripple", 53.4 * NS, PS, START, state, True, held, 0.624e-3)
    assert re.search(r"^tran 1e-12 5\.34e-08 0 1e-12$", deck, re.M)
    assert "uic" not in deck
    found = re.search(r"^Bboot_load vdco 0 I = (\S+) \* min\(max\(1 - v\(dco_en\) / (\S+), 0\), 1\)$", deck, re.M)
    assert float(found[1]) == pytest.approx(0.624e-3)
    # wholly off once dco_en is high, down to the rail's trough, and wholly on while it is low
    scale = float(found[2])
    trough = params["vdd"] - ripple.RIPPLE_PP / 2
    assert 1 - trough / scale <= 0
    assert 1 - 0.0 / scale == 1
    assert ".ic v(vdco)=0.603500 v(vref)=0.600000 v(xldo.gate)=0.210000" in deck
    assert sum(line.startswith(".ic v(xdco.") for line in deck.splitlines()) == 3
    # the rail starts at the crest, where the state was found
    assert "sin(0.7 0.0175 1e+07 3.4e-09 0 90)" in deck
