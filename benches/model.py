"""Model bench: light LDO and DCO fits at this corner, then the system model around the logic RTL."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from periodjitter import JitterError, edges  # noqa: E402
from spicerun import ROOT, SimulationError, corner, header, read_wrdata, report, run, workdir  # noqa: E402

RIPPLE_PP = 0.035
RIPPLE_HZ = 10e6
VDCO_STEP = 0.01
LOAD_OHMS = 600.0
OUT_LOAD = "3f"

# Estimates, not fitted here: flop, shifter, buffer and control inverter delays, and the detector.
DELAYS = {"t_cq_ps": 15, "t_ls_ps": 20, "t_ctl_ps": 10, "t_ref_ps": 30, "t_out_ps": 30}
DETECTOR = {"det_offset_ps": 0.0, "det_aperture_ps": 1.0, "det_latency_ps": 60.0}

# Band, leg count and vdco step of each fit point; the last gives dT/dvdco.
FIT_POINTS = [(0, 0, 0.0), (8, 0, 0.0), (0, 60, 0.0), (0, 120, 0.0), (0, 0, VDCO_STEP)]
SLOWDOWN = {"ss": 1.5, "tt": 1.0, "ff": 0.8}
ENABLE_PS = 40

SEEDS = (1, 2, 3, 4)
RIPPLE_SEEDS = (5, 6)
LOCK_TIMEOUT_PS = 2.0e7
HOLD_PS = 2.0e6


class ModelError(RuntimeError):
    pass


# fits on transistors

def fine_bits(legs):
    """Leg count spread over the 8 stages as the logic does: stage i gets floor((f + i) / 8)."""
    bits = []
    for stage in range(8):
        code = (legs + stage) // 8
        bits += [(code >> k) & 1 for k in range(4)]
    return bits


def stopped_state(band, legs, rail, vdco):
    """Node voltages of the stopped ring with its controls settled, as spice/dco.sp builds it.

    The inputs sit at the rail and every control passes two vdco inverters. The enable gate holds
    x0 high, each coarse pair keeps its polarity with its tap inverted, the fine stages
    alternate from n0 high and the three output inverters leave out low.
    """
    state = {"dco_en": 0.0, "xdco.en_n": vdco, "xdco.ring_en": 0.0}
    bits = [(f"b{k}", f"s{k}", (band >> k) & 1) for k in range(5)]
    bits += [(f"f{k}", f"c{k}", bit) for k, bit in enumerate(fine_bits(legs))]
    for pin, inner, bit in bits:
        state.update({pin: rail * bit, f"xdco.{pin}_n": vdco * (1 - bit), f"xdco.{inner}": vdco * bit})
    state.update({f"xdco.x{k}": vdco for k in range(33)})
    state.update({f"xdco.t{k}": 0.0 for k in range(32)})
    state.update({f"xdco.n{i}": vdco * (1 - i % 2) for i in range(9)})
    state.update({"xdco.o1": 0.0, "xdco.o2": vdco, "out": 0.0})
    return state


def dco_deck(band, legs, vdco, tstop):
    rail = corner()["vdd"]
    lines = [f"* model fit: DCO at band {band}, {legs} legs, vdco {vdco:.4f} V", header(("dco",))]
    lines += [f"Vdco vdco 0 dc {vdco}",
              f"Vstart start_source 0 pulse(0 {rail} {ENABLE_PS}p 15p 15p 1 2)",
              "Rstart start_source dco_en 1k"]
    controls = [f"b{k}" for k in range(5)] + [f"f{k}" for k in range(32)]
    levels = [(band >> k) & 1 for k in range(5)] + fine_bits(legs)
    for name, level in zip(controls, levels):
        lines += [f"V{name} {name}_source 0 dc {rail * level}", f"R{name} {name}_source {name} 1k"]
    lines += ["Vbb bb_source 0 dc 0", "Rbb bb_source bb_now 1k",
              "Vprop prop_source 0 dc 0", "Rprop prop_source prop_en 1k",
              "Xdco dco_en " + " ".join(controls) + " bb_now prop_en out vdco 0 dco",
              f"Cload out 0 {{{OUT_LOAD}*cscale}}"]

    # The operating point of the stopped ring alone fails to converge at some bands, so every ring
    # and control node is held at its stopped value while it is found. A start from uic is no
    # better, because the device charges then begin at zero and the first step kicks every node.
    # rshunt gives the stack nodes of the stopped stages a DC path.
    state = stopped_state(band, legs, rail, vdco)
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
              ".options method=trap rshunt=1e12",
              f".tran 1p {tstop:.0f}p 0 1p",
              ".control", "set num_threads=1", "run",
              "wrdata fit.txt v(out)", "quit", ".endc", ".end"]
    return "\n".join(lines)


def dco_point(band, legs, vdco, expected, folder):
    """Mean period in ps from the second rising edge after the enable, in a run of about three periods.

    The first full cycle after the enable can be up to 0.6 ps short, and the later ones agree to 0.05 ps.
    """
    name = f"fit_b{band}_f{legs}_v{vdco * 1000:.0f}"
    point = folder / name
    point.mkdir(parents=True, exist_ok=True)

    # A ring slower than expected gets one longer run.
    for stop in (ENABLE_PS + 30 + 3.2 * expected, ENABLE_PS + 30 + 6 * expected):
        run(dco_deck(band, legs, vdco, stop), "fit", point)
        t, (out,) = read_wrdata(point / "fit.txt", 1)
        if np.interp(ENABLE_PS * 1e-12, t, out) > 0.5 * vdco:
            raise ModelError(f"{name}: out is high when the ring is enabled, so the stopped state is wrong")
        try:
            rising = edges(t, out, 0.5 * vdco)
        except JitterError:
            rising = np.zeros(0)
        rising = rising[rising > ENABLE_PS * 1e-12]
        if rising.size >= 3:
            return (rising[-1] - rising[1]) / (rising.size - 2) * 1e12
    raise ModelError(f"{name}: {rising.size} rising edges after the enable in {stop:.0f} ps, need 3")


def fit_dco(folder, vnom):
    """Solve T = t0 + b*tc + f*g1 + g2*f^2 at vnom, and kv = -dT/dvdco / T at band 0, fine 0.

    vdco comes from a bench source here, at the LDO's fitted output and one step above it,
    because the LDO enters the model through its own fit. The fine stages lie outside the coarse
    line, so no band-by-leg term is fitted.
    """
    guess = SLOWDOWN.get(corner()["name"], 1.5)
    measured = []
    for band, legs, shift in FIT_POINTS:
        expected = (200 + 18 * band + 0.2 * legs) * guess
        period = dco_point(band, legs, vnom + shift, expected, folder)
        measured.append((band, legs, vnom + shift, period))
        if len(measured) == 1:
            guess *= period / expected

    base, raised = measured[0], measured[-1]
    kv = -(raised[3] - base[3]) / (raised[2] - base[2]) / base[3]
    if not 0.0 < kv < 10.0:
        raise ModelError(f"DCO supply sensitivity {kv:.3g} /V is not plausible")

    rows = [[1.0, band, legs, legs * legs] for band, legs, _, _ in measured[:-1]]
    periods = [period for _, _, _, period in measured[:-1]]
    t0, tc, g1, g2 = np.linalg.solve(np.array(rows), np.array(periods))
    return {"dco_t0_ps": t0, "dco_tc_ps": tc, "dco_g1_ps": g1, "dco_gbf_ps": 0.0, "dco_g2_ps": g2,
            "dco_kv": kv, "dco_vnom": vnom, "dco_tprop_ps": g1, "dco_gpf_ps": 0.0, "dco_vmin": 0.3}, measured


def sine_fit(t, v, hz):
    """Amplitude and phase (rad) of the hz component of v, by least squares with an offset."""
    basis = np.column_stack([np.ones_like(t), np.sin(2 * np.pi * hz * t), np.cos(2 * np.pi * hz * t)])
    (offset, s, c), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return complex(s, c), offset


def fit_ldo(folder):
    """Start-up time constant and the PSRR at the ripple frequency, from one transient under a resistive load.

    The enable rises at 1 ns; the rail sine starts at 150 ns and is read over its last two periods.
    The PSRR is taken in a transient because a pulsed enable would hold an AC analysis at its
    time-zero value, with the regulator off.
    """
    rail = corner()["vdd"]
    begin, settle_end = 150e-9, 140e-9
    deck = [f"* model fit: LDO at {rail:.4f} V", header(),
            f"Vdd vdd 0 sin({rail} {RIPPLE_PP / 2} {RIPPLE_HZ} {begin} 0 0)",
            "Vref vref_source 0 dc {vref}",
            "Rref vref_source vref {10k*rscale}",
            f"Ven en_source 0 pulse(0 {rail} 1n 20p 20p 1 2)",
            "Ren en_source en 1k",
            "Xldo vdd 0 vref en vdco ldo",
            f"Rload vdco 0 {LOAD_OHMS}",
            ".options method=trap",
            f".tran 20p {begin + 2.5 / RIPPLE_HZ:.4g} 0 20p",
            ".control", "set num_threads=1", "run",
            "wrdata ldo.txt v(vdco) v(vdd)",
            "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    run("\n".join(deck), "ldo_fit", folder)

    t, (vdco, vdd) = read_wrdata(folder / "ldo.txt", 2)
    quiet = (t > settle_end - 20e-9) & (t < settle_end)
    final = float(np.mean(vdco[quiet]))
    if not 0.5 < final < 0.7:
        raise ModelError(f"LDO settles at {final:.3f} V")

    # time from the enable to 1 % of the final value, read as 4.6 time constants
    outside = np.nonzero((np.abs(vdco - final) > 0.01 * final) & (t < settle_end))[0]
    if outside.size == 0 or t[outside[-1]] <= 1e-9 or t[outside[-1]] > settle_end - 20e-9:
        raise ModelError("LDO start-up could not be timed")
    settle = t[outside[-1]] - 1e-9

    window = t > begin + 0.5 / RIPPLE_HZ
    out, _ = sine_fit(t[window], vdco[window], RIPPLE_HZ)
    rail_in, _ = sine_fit(t[window], vdd[window], RIPPLE_HZ)
    if abs(rail_in) < 0.4 * RIPPLE_PP:
        raise ModelError(f"the rail sine reads {2 * abs(rail_in) * 1e3:.1f} mV pp")
    psrr = out / rail_in
    return {"ldo_vout": final, "ldo_tau_ps": settle * 1e12 / 4.6, "ldo_psrr_gain": float(abs(psrr)),
            "ldo_psrr_phase_deg": float(np.degrees(np.angle(psrr))), "ldo_dropout": 0.02}


def cpu_seconds():
    """CPU of this process and of the simulators it waited for."""
    return sum(os.times()[:4])


# the model

def euler_tour(values=range(8, 15)):
    """A closed walk over every ordered pair of distinct values, one digit a value (Hierholzer)."""
    values = list(values)
    follow = {a: [b for b in reversed(values) if b != a] for a in values}
    stack, walk = [values[0]], []
    while stack:
        if follow[stack[-1]]:
            stack.append(follow[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    pairs = set(zip(walk, walk[1:]))
    if len(pairs) != len(values) * (len(values) - 1) or len(walk) != len(pairs) + 1:
        raise ModelError("the N tour misses an ordered change")
    return "".join(str(v - values[0]) for v in walk)


def build(top, folder):
    """Verilator binary of the RTL, the model files and one test bench top."""
    files = ["-f", str(ROOT / "rtl" / "files.f"), "-f", str(ROOT / "model" / "files.f"), str(ROOT / "model" / f"{top}.sv")]
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", top, "-Mdir", str(folder / f"obj_{top}"), "--build-jobs", "2", *files]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"build_{top}.log").write_text(done.stdout + done.stderr)
    binary = folder / f"obj_{top}" / f"V{top}"
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"Verilator build of {top} failed; see {folder / f'build_{top}.log'}")
    return binary


def plusargs(parameters):
    return [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}" for key, value in parameters.items()]


def simulate(binary, parameters, name, folder):
    """One model run; returns its figure lines as (kind, fields)."""
    done = subprocess.run([str(binary), *plusargs(parameters)], cwd=folder, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    figures = [line.split()[1:] for line in log.splitlines() if line.startswith("figure ")]
    aborted = [line for line in log.splitlines() if line.startswith("abort ")]
    if aborted:
        raise ModelError(f"{name}: {aborted[0]}")
    if done.returncode != 0 or "done" not in log.splitlines():
        raise ModelError(f"{name}: the model did not run to its end (exit {done.returncode}); see {folder / name}.log")
    return figures


def summarise(runs):
    """Worst figures over several model runs."""
    lock, relock, wake, hold_pp, losses, failures, minimum, error_mean = [], [], [], [], 0, 0, [], []
    changes, missed = set(), []
    for figures in runs:
        for kind, *fields in figures:
            if kind == "nolock":
                missed.append(" ".join(fields))
            elif kind == "lock":
                lock.append(float(fields[1]))
            elif kind == "relock":
                relock.append(float(fields[2]))
                changes.add((fields[0], fields[1]))
            elif kind == "wake":
                wake.append(float(fields[1]))
            elif kind == "hold_period_pp_ps":
                hold_pp.append(float(fields[0]))
            elif kind == "hold_lock_losses":
                losses += int(fields[0])
            elif kind == "check_failures":
                failures += int(fields[0])
            elif kind == "min_period_ps":
                minimum.append(float(fields[0]))
            elif kind == "hold_phase_error_mean_ps":
                error_mean.append(float(fields[0]))
    if len(changes) != 42 or not lock or not wake or not hold_pp or not minimum:
        raise ModelError(f"model runs are incomplete: {len(changes)} N changes, {len(lock)} locks, {len(wake)} wakes")

    # A missed lock is already timed at the time-out in its lock, relock or wake figure.
    if missed:
        cases = list(dict.fromkeys(missed))
        print(f"model: {len(missed)} waits in {len(runs)} runs never locked, {len(cases)} cases: " + "; ".join(cases),
              file=sys.stderr)
    return {"lock_time_us": max(lock) * 1e-6, "relock_time_us": max(relock) * 1e-6, "wake_time_ns": max(wake) * 1e-3,
            "min_period_ps": min(minimum), "hold_period_pp_ps": max(hold_pp), "hold_lock_losses": losses,
            "phase_error_mean_ps": max(error_mean, key=abs), "check_failures": failures}


def require_blocks():
    for needed in ("ldo", "dco"):
        if not (ROOT / "spice" / f"{needed}.sp").exists():
            raise ModelError(f"spice/{needed}.sp is missing, so the {needed} cannot be fitted")


def main():
    folder = workdir().resolve()
    started = cpu_seconds()
    require_blocks()

    ldo = fit_ldo(folder / "ldo")
    dco, _ = fit_dco(folder / "dco", ldo["ldo_vout"])
    fit_cpu = cpu_seconds() - started

    here = corner()
    parameters = {**dco, **ldo, **DELAYS, **DETECTOR, "vdd": here["vdd"], "rail_pp": 0.0, "rail_hz": RIPPLE_HZ,
                  "rail_phase_deg": 0.0, "rail_step_ps": 100.0, "lock_timeout_ps": LOCK_TIMEOUT_PS,
                  "hold_ps": HOLD_PS, "tour": euler_tour()}
    binary = build("model_tb", folder)
    report(fit_t0_ps=dco["dco_t0_ps"], fit_tc_ps=dco["dco_tc_ps"], fit_leg_ps=dco["dco_g1_ps"],
           fit_kv_per_v=dco["dco_kv"], fit_vdco_v=ldo["ldo_vout"], fit_psrr_db=-20 * np.log10(ldo["ldo_psrr_gain"]),
           fit_cpu_s=fit_cpu)

    # quiet rail
    still = summarise([simulate(binary, {**parameters, "seed": seed}, f"model_seed{seed}", folder) for seed in SEEDS])
    report(lock_time_us=still["lock_time_us"], relock_time_us=still["relock_time_us"],
           wake_time_ns=still["wake_time_ns"], min_period_ps=still["min_period_ps"],
           hold_period_pp_ps=still["hold_period_pp_ps"], phase_error_mean_ps=still["phase_error_mean_ps"])

    # the specified rail sine through the LDO's PSRR
    shaken = summarise([simulate(binary, {**parameters, "seed": seed, "rail_pp": RIPPLE_PP,
                                          "rail_phase_deg": 37.0 * seed}, f"model_ripple_seed{seed}", folder)
                        for seed in RIPPLE_SEEDS])
    report(lock_time_ripple_us=shaken["lock_time_us"], relock_time_ripple_us=shaken["relock_time_us"],
           wake_time_ripple_ns=shaken["wake_time_ns"], min_period_ripple_ps=shaken["min_period_ps"],
           hold_period_pp_ripple_ps=shaken["hold_period_pp_ps"], hold_lock_losses_ripple=shaken["hold_lock_losses"])

    failures = still["check_failures"] + shaken["check_failures"]
    report(check_failures=failures)
    if failures:
        print(f"model: {failures} invariant checks failed; see {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SimulationError, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
