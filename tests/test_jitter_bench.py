import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import jitter  # noqa: E402
from jitter import BenchError  # noqa: E402
from spicerun import run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
PS = 1e-12


def ff_fine_node():
    table = np.loadtxt(CASES / "ff_n4.txt")
    return table[:, 0] * PS, table[:, 1]


# edge widths

def test_coupling_bump_hides_the_rising_edge_from_the_extremes():
    t, v = ff_fine_node()
    with pytest.raises(BenchError, match="no full edge"):
        jitter.transition_time(t, v, float(v.min()), float(v.max()), True)


def test_settled_levels_give_the_fine_stage_edges_at_ff():
    t, v = ff_fine_node()
    low, high = jitter.settled_levels(t, v, 0.299)
    assert low == pytest.approx(0.0, abs=2e-3)
    assert high == pytest.approx(0.5977, abs=2e-3)
    rise = jitter.transition_time(t, v, low, high, True)
    fall = jitter.transition_time(t, v, low, high, False)
    assert 3 * PS < rise < 8 * PS
    assert 15 * PS < fall < 35 * PS


def test_settled_levels_refuse_a_node_that_never_crosses():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(BenchError, match="mid level"):
        jitter.settled_levels(t, np.full(t.shape, 0.59), 0.3)


# linearity check

def kick(actual, charge, shift, role):
    return {"actual": actual * PS, "charge": charge, "shift": shift * PS, "isf": shift * PS / charge, "role": role}


def test_linearity_takes_the_kicks_own_offset_off_the_double():
    # every kick also moves the edge by 43 fs of its own, whatever its sign or charge
    q, single, own = 30e-18, -0.24, 0.043
    twin, undo = kick(0.0, q, single + own, "twin"), kick(0.2, -q, -single + own, "undo")
    assert jitter.own_offset(twin, undo) == pytest.approx(own * PS, rel=1e-9)
    double = kick(0.0, 2 * q, 2 * single + own, "double")
    assert jitter.linearity(twin, undo, double) == pytest.approx(2.0, rel=1e-9)
    # left on the double, the offset alone would have read 1.82
    assert (2 * single + own) / single == pytest.approx(1.82, abs=0.01)
    # a double that moves the edge by 1.5 times the single's shift is not linear
    double = kick(0.0, 2 * q, 1.5 * single + own, "double")
    assert jitter.linearity(twin, undo, double) == pytest.approx(1.5, rel=1e-9)
    # a sign lost on the double shows as a negative ratio
    double = kick(0.0, 2 * q, -2 * single + own, "double")
    assert jitter.linearity(twin, undo, double) == pytest.approx(-2.0, rel=1e-9)
    # the same kicks with the offset of the other sign
    twin, undo = kick(0.0, q, single - own, "twin"), kick(0.2, -q, -single - own, "undo")
    assert jitter.linearity(twin, undo, kick(0.0, 2 * q, 2.2 * single - own, "double")) == pytest.approx(2.2)


def test_linearity_refuses_kicks_without_a_shift():
    twin, undo = kick(0.0, 1e-17, 0.0, "twin"), kick(0.3, -1e-17, 0.0, "undo")
    with pytest.raises(BenchError, match="no shift"):
        jitter.linearity(twin, undo, kick(0.0, 2e-17, 0.1, "double"))


# proportional leg

LOOP = {f"xdco.n{k}" for k in range(30)}


def ring_nodes(step, switch, period=333e-12, stop=5e-9, nodes=30, delay=0.0):
    """Ring nodes whose period grows by step from one period after the switch, each delay later than the last."""
    t = np.arange(0, stop, 0.5e-12)
    slow = switch + period
    data = {"time": t, "vdco": np.full(t.shape, 0.6)}
    for k in range(nodes):
        late = t - k * delay
        cycle = np.where(late < slow, late / period, slow / period + (late - slow) / (period + step))
        data[f"xdco.n{k}"] = 0.3 * (1 + np.tanh(8 * np.sin(2 * np.pi * (cycle - k / nodes))))
    return data


def test_proportional_step_from_the_periods_around_the_switch():
    period, switch = 333e-12, 3e-9
    found = jitter.proportional_step(ring_nodes(0.25e-12, switch), 0.3, LOOP, switch, 5e-9, period)
    assert found == pytest.approx(0.25e-12, rel=0.02)
    # a leg that speeds the ring up is wired the wrong way round
    with pytest.raises(BenchError, match="moves the period"):
        jitter.proportional_step(ring_nodes(-0.25e-12, switch), 0.3, LOOP, switch, 5e-9, period)


def test_proportional_step_reads_only_its_windows_and_the_loop():
    period, switch = 333e-12, 3e-9
    data = ring_nodes(0.25e-12, switch)
    # an early disturbance ahead of the lead window and a node off the loop that never switches change nothing
    early = data["time"] < switch - (jitter.PROP_LEAD + 0.5) * period
    for k in range(30):
        data[f"xdco.n{k}"] = np.where(early, 0.0, data[f"xdco.n{k}"])
    data["xdco.x30"] = np.zeros(data["time"].shape)
    found = jitter.proportional_step(data, 0.3, LOOP | {"xdco.x30"}, switch, 5e-9, period)
    assert found == pytest.approx(0.25e-12, rel=0.02)


def test_proportional_step_fails_without_loop_nodes():
    period, switch = 333e-12, 3e-9
    data = ring_nodes(0.25e-12, switch)
    with pytest.raises(BenchError, match="only"):
        jitter.proportional_step({"time": data["time"], "vdco": data["vdco"]}, 0.3, LOOP, switch, 5e-9, period)
    with pytest.raises(BenchError, match="only"):
        jitter.proportional_step(data, 0.3, {f"xdco.x{k}" for k in range(30)}, switch, 5e-9, period)
    # a run that stops at the switch has no periods after it
    with pytest.raises(BenchError, match="only"):
        jitter.proportional_step(data, 0.3, LOOP, switch, switch + period, period)


# run lengths and the loop

def test_runs_are_sized_from_the_slowest_code_of_the_band():
    fit = {"dco_t0_ps": 300.0, "dco_tc_ps": 10.0, "dco_g1_ps": -0.5, "dco_g2_ps": 0.001}
    assert jitter.slowest_period(fit, 4) == pytest.approx(340e-12)
    # legs that slow the ring put the slowest code at the top of the range
    fit["dco_g1_ps"] = 0.5
    assert jitter.slowest_period(fit, 4) == pytest.approx((340 + 0.5 * 119 + 0.001 * 119 ** 2) * 1e-12)
    with pytest.raises(BenchError, match="no period"):
        jitter.slowest_period({**fit, "dco_t0_ps": -500.0, "dco_g1_ps": -1.0}, 0)
    with pytest.raises(KeyError):
        jitter.slowest_period({"dco_t0_ps": 300.0}, 0)


def test_loop_nodes_at_band_two():
    nodes = jitter.loop_nodes(2)
    assert {"xdco.x0", "xdco.x2", "xdco.x3", "xdco.xpair2.mid", "xdco.t2", "xdco.xmux.u1", "xdco.xmux.z0",
            "xdco.n0", "xdco.n8", "out"} <= nodes
    assert not nodes & {"xdco.x4", "xdco.x30", "xdco.xpair3.mid", "xdco.t3", "xdco.xmux.u0", "xdco.n9"}
    for group in jitter.groups_for(2):
        assert group["node"] in nodes


def kicked_ring(shift, moment, delay_of_follower, period=333e-12, stop=3e-9):
    """Loop nodes at band 0 that take a lasting shift at moment, and x30 that follows them delay_of_follower
    later."""
    t = np.arange(0, stop, 0.5e-12)
    names = sorted(jitter.loop_nodes(0))
    data = {"time": t, "vdco": np.full(t.shape, 0.6)}
    for k, name in enumerate(names + ["xdco.x30"]):
        lag = delay_of_follower if name == "xdco.x30" else 0.0
        late = t - lag
        phase = late / period - np.where(late > moment, shift / period, 0.0) - k / (len(names) + 1)
        data[name] = 0.3 * (1 + np.tanh(8 * np.sin(2 * np.pi * phase)))
    return data


def test_shift_is_fitted_on_the_loop_alone():
    period, shift = 333e-12, 0.3e-12
    data = kicked_ring(shift, 1.6e-9, 1.2 * period)
    kick = {"node": "xdco.n4", "side": "rise", "time": 1.59e-9, "start": 1.6e-9 + jitter.SETTLE_PERIODS * period,
            "charge": 3e-17}
    jitter.read_shifts(data, [kick], 0.3, jitter.loop_nodes(0))
    assert kick["shift"] == pytest.approx(shift, rel=0.01)
    assert kick["isf"] == pytest.approx(shift / 3e-17, rel=0.01)
    # the follower, fitted as well, reads late and pulls the shift away
    everything = set(data) - {"time", "vdco"}
    jitter.read_shifts(data, [kick], 0.3, everything)
    assert abs(kick["shift"] - shift) > 0.01 * shift


def test_shift_fit_needs_the_loop_in_the_run():
    data = kicked_ring(0.3e-12, 1.6e-9, 0.0)
    kick = {"node": "xdco.n4", "side": "rise", "time": 1.59e-9, "start": 1.75e-9, "charge": 3e-17}
    with pytest.raises(BenchError, match="loop crossing series"):
        jitter.read_shifts({"time": data["time"], "vdco": data["vdco"], "xdco.n4": data["xdco.n4"]}, [kick], 0.3,
                           jitter.loop_nodes(0))


# kick sources

def test_kick_current_carries_each_kick_s_charge():
    kicks = [{"time": 1e-9, "charge": 3e-17}, {"time": 0.5e-9, "charge": -6e-17}]
    expression = jitter.kick_current(kicks)
    t = np.arange(0.3e-9, 1.2e-9, 1e-12) + 0.37e-12
    current = eval(expression.replace("^", "**"), {"exp": np.exp, "time": t})
    early, late = t < 0.75e-9, t >= 0.75e-9
    assert np.trapezoid(current[early], t[early]) == pytest.approx(-6e-17, rel=1e-4)
    assert np.trapezoid(current[late], t[late]) == pytest.approx(3e-17, rel=1e-4)
    assert t[np.argmax(current)] == pytest.approx(1e-9 + jitter.KICK_RISE, abs=0.5e-12)


# mux path noise

def test_a_pass_gate_counts_with_the_difference_of_its_nodes(tmp_path):
    """Two held nodes joined by a 1 kohm 'pass gate', the first also driven through 2 kohm. The path sum
    gives the gate's noise the weight (ha - hb)^2 and the driver's ha^2."""
    ha, hb = 27.7e3, 15.2e3
    chain, output = jitter.path_sense({"a": "va", "b": "vb"}, ["a", "b"])
    deck = ["* pass gate weights", ".temp 27", "va a 0 dc 0 ac 1", "vb b 0 dc 0", "Rgate a b 1k", "Rdriver a 0 2k",
            *chain, ".control", "set num_threads=1"]
    for k, (first, second) in enumerate(((ha, hb), (hb, ha))):
        deck += [f"alter hpath0 gain = {first}", f"alter hpath1 gain = {second}",
                 f"noise v({output}) va dec 1 1e6 1e7", f"setplot noise{2 * k + 1}",
                 f"wrdata order{k}.txt onoise_spectrum"]
    deck += ["quit", ".endc", ".end"]
    run("\n".join(deck), "pass_gate", tmp_path)
    four_kt = 4 * 1.380649e-23 * 300.15
    found = [np.loadtxt(tmp_path / f"order{k}.txt")[0, 1] ** 2 for k in range(2)]
    assert found[0] == pytest.approx(four_kt * ((ha - hb) ** 2 / 1e3 + ha ** 2 / 2e3), rel=1e-3)
    assert found[1] == pytest.approx(four_kt * ((ha - hb) ** 2 / 1e3 + hb ** 2 / 2e3), rel=1e-3)
    # counting each node's whole current with its own weight would give about 2.6 times as much
    both_ends = four_kt * (ha ** 2 * (1 / 1e3 + 1 / 2e3) + hb ** 2 / 1e3)
    assert both_ends > 2.5 * found[0]


# kick plan

def planned(names=("fine", "coarse_mid", "path_v")):
    period = 333e-12
    data = ring_nodes(0.0, 1.0, period, 1.8e-9)
    groups = [{"name": name, "node": f"xdco.n{10 * k}", "count": 1, "charge": (k + 1) * 1e-17}
              for k, name in enumerate(names)]
    return jitter.plan_kicks(data, groups, period, 0.3), period


def test_kick_plan_keeps_each_linearity_check_together_on_both_edges():
    (kicks, stop), period = planned()
    assert len(kicks) == 3 * 2 * len(jitter.OFFSETS) + 3 * 2 * 2
    roles = [kick.get("role") for kick in kicks]
    for name in ("fine", "coarse_mid", "path_v"):
        for side in ("rise", "fall"):
            first = next(k for k, kick in enumerate(kicks)
                         if kick["group"] == name and kick["side"] == side and kick.get("role") == "twin")
            twin, undo, double = kicks[first:first + 3]
            assert [undo["role"], double["role"]] == ["undo", "double"]
            assert undo["charge"] == -twin["charge"] and double["charge"] == 2 * twin["charge"]
            assert twin["offset"] == undo["offset"] == double["offset"] == 0.0
            assert twin["side"] == undo["side"] == double["side"] == side
    assert roles.count(None) == 3 * 2 * len(jitter.OFFSETS) - 6
    for before, after in zip(kicks, kicks[1:]):
        assert after["time"] >= before["start"] + jitter.GAP - 1e-15
    for kick in kicks:
        assert kick["start"] >= kick["time"] + jitter.SETTLE_PERIODS * period
    assert stop == pytest.approx(kicks[-1]["start"] + jitter.TAIL_PERIODS * period)


def test_kick_plan_needs_every_linearity_group():
    groups = [{"name": name, "node": f"xdco.n{10 * k}"} for k, name in enumerate(("fine", "coarse_mid", "mux_out"))]
    with pytest.raises(BenchError, match="linearity groups"):
        jitter.split_groups(groups, jitter.KICK_RUNS)


def test_kick_runs_share_the_groups_and_plan_each_on_its_own():
    names = ("fine", "mux_out", "coarse_mid", "coarse_out", "path_t", "path_u", "path_v", "path_w")
    groups = [{"name": name, "node": f"xdco.n{3 * k}", "count": 1, "charge": (k + 1) * 1e-17}
              for k, name in enumerate(names)]
    parts = jitter.split_groups(groups, 3)
    assert len(parts) == 3
    assert sorted(g["name"] for part in parts for g in part) == sorted(names)
    sizes = [sum(jitter.kick_count(g) for g in part) for part in parts]
    assert max(sizes) - min(sizes) <= 2 * len(jitter.OFFSETS) + 4
    period = 333e-12
    data = ring_nodes(0.0, 1.0, period, 1.8e-9)
    for part in parts:
        kicks, _ = jitter.plan_kicks(data, part, period, 0.3)
        assert len(kicks) == sum(jitter.kick_count(g) for g in part)
        for name in {g["name"] for g in part} & set(jitter.LINEAR_GROUPS):
            roles = [k.get("role") for k in kicks if k["group"] == name]
            assert roles.count("twin") == 2 and roles.count("undo") == 2 and roles.count("double") == 2


def test_mux_path_follows_the_tree_at_band_ten():
    assert jitter.mux_path(10) == ["xdco.t10", "xdco.xmux.u5", "xdco.xmux.v2", "xdco.xmux.w2", "xdco.xmux.x1",
                                   "xdco.xmux.y0", "xdco.xmux.z0"]
    groups = {group["name"]: group for group in jitter.groups_for(6)}
    assert groups["coarse_mid"]["node"] == "xdco.xpair3.mid" and groups["coarse_mid"]["count"] == 7
    assert groups["path_w"]["inverted"] and not groups["path_v"]["inverted"]


def test_path_bias_weights_each_node_at_the_moments_of_its_transition():
    period = 333e-12
    t = np.arange(0, 1.8e-9, 0.5e-12)
    names = [f"p{k}" for k in range(7)]
    data = {"time": t}
    groups = []
    for k, name in enumerate(names):
        swing = np.tanh(8 * np.sin(2 * np.pi * (t - 9 * k * PS) / period))
        data[name] = 0.3 * (1 - swing if k >= 3 else 1 + swing)
        groups.append({"name": f"path_{k}", "node": name, "path": k, "inverted": k >= 3})
    kicks = []
    for k, name in enumerate(names):
        for side in ("rise", "fall"):
            for actual, scale in ((-3, 1), (0, 2), (3, 1)):
                kicks.append({"node": name, "side": side, "actual": actual * PS, "isf": (k + 1) * scale * 1e3})
    kicks.append({"node": "p0", "side": "rise", "actual": 0.0, "isf": 9e9, "role": "double"})

    points = jitter.path_bias(kicks, groups, data, 0.3, period)
    assert len(points) == 2 * 21
    assert [p["edge"] for p in points].count("rise") == 21
    # w rises on the tap's falling transition, 27 ps after the tap
    chosen = [p for p in points if p["edge"] == "fall" and abs(p["offset"] - 27 * PS) < 0.1 * PS]
    assert len(chosen) == 1
    weights = chosen[0]["weights"]
    assert weights["p3"] == pytest.approx(8e3)
    assert weights["p2"] == pytest.approx(0.0) and weights["p4"] == pytest.approx(0.0)
    # u's first sample lies where the tap's pad ends, and the tap's last where u's pad begins
    late = [p for p in points if p["edge"] == "rise" and abs(p["offset"] - 6 * PS) < 0.1 * PS][0]
    assert late["weights"]["p0"] == pytest.approx(0.0) and late["weights"]["p1"] == pytest.approx(2e3)
    early = [p for p in points if p["edge"] == "rise" and abs(p["offset"] - 3 * PS) < 0.1 * PS][0]
    assert early["weights"]["p0"] == pytest.approx(1e3) and early["weights"]["p1"] == pytest.approx(0.0)
    assert late["moment"] <= t[-1]


def test_slower_edge_takes_a_charge_scaled_by_the_widths():
    t, v = ff_fine_node()
    data = {"time": t, "xdco.n4": v}
    groups = [{"name": name, "node": "xdco.n4", "count": 1, "charge": 3e-16}
              for name in ("fine", "coarse_mid", "path_v")]
    kicks, _ = jitter.plan_kicks(data, groups, float(np.median(np.diff(jitter.crossings(t, v, 0.299)))), 0.299)
    group = groups[0]
    ratio = group["width_rise"] / group["width_fall"]
    assert 0.1 < ratio < 0.6
    for kick in kicks:
        size = abs(kick["charge"]) / (2 if kick.get("role") == "double" else 1)
        expected = 3e-16 if kick["side"] == "rise" else 3e-16 * ratio
        assert size == pytest.approx(expected, rel=1e-12)
    undo = [kick for kick in kicks if kick.get("role") == "undo" and kick["side"] == "fall"]
    assert len(undo) == 3 and all(kick["charge"] == pytest.approx(-3e-16 * ratio) for kick in undo)


def test_steady_window_passes_a_limit_cycle():
    cycle = np.tile([1e-12, -1e-12, 2e-12, -2e-12], 256)
    jitter.steady(cycle, "limit")


@pytest.mark.parametrize("sign", [1, -1])
def test_steady_window_fails_a_pull_in(sign):
    ramp = sign * np.linspace(0, 30e-12, 1024)
    with pytest.raises(jitter.BenchError, match="not yet in lock"):
        jitter.steady(ramp, "pull")


def test_steady_window_fails_nan_and_empty():
    with pytest.raises(jitter.BenchError):
        jitter.steady(np.array([np.nan] * 8), "nan")
    with pytest.raises(jitter.BenchError):
        jitter.steady(np.array([0.0, 1e-12]), "short")
