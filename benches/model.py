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
# Load steps of the LDO: each window holds about ten of the slowest recoveries seen (70 ns at ss).
LOAD_WINDOW = 800e-9
LOAD_EDGE = 100e-12
TARGET_PERIOD_PS = 1e12 / 3.0e9
OUT_LOAD = "3f"

# Estimates, not fitted here: flop, shifter, buffer and control inverter delays, and the detector.
DELAYS = {"t_cq_ps": 15, "t_ls_ps": 20, "t_ctl_ps": 10, "t_ref_ps": 30, "t_out_ps": 30}
DETECTOR = {"det_offset_ps": 0.0, "det_aperture_ps": 1.0, "det_latency_ps": 60.0}

# Band, leg count and vdco step of each fit point; the last gives dT/dvdco.
FIT_POINTS = [(0, 0, 0.0), (8, 0, 0.0), (0, 60, 0.0), (0, 120, 0.0), (0, 0, VDCO_STEP)]
SLOWDOWN = {"ss": 1.5, "tt": 1.0, "ff": 0.8}
ENABLE_PS = 40

BAND_LOW, BAND_HIGH = 1e6, 125e6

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
              "wrdata fit.txt v(out) i(Vdco)", "quit", ".endc", ".end"]
    return "\n".join(lines)


def supply_charge(t, current, start, stop):
    """Charge in fC drawn from vdco between two times, from the current into the bench's vdco source."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two samples between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return float(-np.trapezoid(current[inside], t[inside]) * 1e15)


def dco_point(band, legs, vdco, expected, folder):
    """Mean period in ps from the second rising edge after the enable, in a run of about three periods, the
    charge in fC that the ring draws from vdco in one of those periods, and its current in A before the
    enable.

    The first full cycle after the enable can be up to 0.6 ps short, and the later ones agree to 0.05 ps.
    """
    name = f"fit_b{band}_f{legs}_v{vdco * 1000:.0f}"
    point = folder / name
    point.mkdir(parents=True, exist_ok=True)

    # A ring slower than expected gets one longer run.
    for stop in (ENABLE_PS + 30 + 3.2 * expected, ENABLE_PS + 30 + 6 * expected):
        run(dco_deck(band, legs, vdco, stop), "fit", point)
        t, (out, current) = read_wrdata(point / "fit.txt", 2)
        if np.interp(ENABLE_PS * 1e-12, t, out) > 0.5 * vdco:
            raise ModelError(f"{name}: out is high when the ring is enabled, so the stopped state is wrong")
        try:
            rising = edges(t, out, 0.5 * vdco)
        except JitterError:
            rising = np.zeros(0)
        rising = rising[rising > ENABLE_PS * 1e-12]
        if rising.size >= 3:
            periods = rising.size - 2
            charge = supply_charge(t, current, rising[1], rising[-1]) / periods
            halted = -float(np.mean(current[(t >= 0.5 * ENABLE_PS * 1e-12) & (t < ENABLE_PS * 1e-12)]))
            return (rising[-1] - rising[1]) / periods * 1e12, charge, halted
    raise ModelError(f"{name}: {rising.size} rising edges after the enable in {stop:.0f} ps, need 3")


def fit_dco(folder, vnom):
    """Solve T = t0 + b*tc + f*g1 + g2*f^2 at vnom, and kv = -dT/dvdco / T at band 0, fine 0; fit the charge a
    period q = q0 + qb*b + qf*f at vnom and take the stopped ring's current as the halted domain's.

    vdco comes from a bench source here, at the LDO's fitted output and one step above it,
    because the LDO enters the model through its own fit. The fine stages lie outside the coarse
    line, so no band-by-leg term is fitted.
    """
    guess = SLOWDOWN.get(corner()["name"], 1.5)
    measured, charges, halted = [], [], []
    for band, legs, shift in FIT_POINTS:
        expected = (200 + 18 * band + 0.2 * legs) * guess
        period, charge, stopped = dco_point(band, legs, vnom + shift, expected, folder)
        measured.append((band, legs, vnom + shift, period))
        if shift == 0.0:
            charges.append((band, legs, charge))
            halted.append(stopped)
        if len(measured) == 1:
            guess *= period / expected

    base, raised = measured[0], measured[-1]
    kv = -(raised[3] - base[3]) / (raised[2] - base[2]) / base[3]
    if not 0.0 < kv < 10.0:
        raise ModelError(f"DCO supply sensitivity {kv:.3g} /V is not plausible")

    rows = [[1.0, band, legs, legs * legs] for band, legs, _, _ in measured[:-1]]
    periods = [period for _, _, _, period in measured[:-1]]
    t0, tc, g1, g2 = np.linalg.solve(np.array(rows), np.array(periods))

    q0, qb, qf = np.linalg.lstsq(np.array([[1.0, band, legs] for band, legs, _ in charges]),
                                 np.array([charge for _, _, charge in charges]), rcond=None)[0]
    stopped = float(np.median(halted))
    if not all(charge > 0.0 for _, _, charge in charges) or not 0.0 <= stopped < 0.1 * q0 * 1e-3 / t0:
        raise ModelError(f"ring supply charge {[round(c, 2) for _, _, c in charges]} fC a period and "
                         f"{stopped * 1e6:.2f} uA stopped are not plausible")
    return {"dco_t0_ps": t0, "dco_tc_ps": tc, "dco_g1_ps": g1, "dco_gbf_ps": 0.0, "dco_g2_ps": g2,
            "dco_kv": kv, "dco_vnom": vnom, "dco_tprop_ps": g1, "dco_gpf_ps": 0.0, "dco_vmin": 0.3,
            "dco_q0_fc": float(q0), "dco_qb_fc": float(qb), "dco_qf_fc": float(qf), "dco_ihalt_a": stopped}, measured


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


def relaxation_time(t, v, before):
    """Time constant of a first-order step with the same area: integral of (v - v_end) over (before - v_end).

    The DCO's phase follows the integral of vdco, so this keeps the phase that a recovery costs. The window
    must end settled and the response must not cross its end value so far that the area changes sign."""
    end = float(np.mean(v[t >= t[0] + 0.9 * (t[-1] - t[0])]))
    late = float(np.mean(v[(t >= t[0] + 0.7 * (t[-1] - t[0])) & (t < t[0] + 0.8 * (t[-1] - t[0]))]))
    change = before - end
    if abs(late - end) > 0.02 * abs(change) + 5e-6:
        raise ModelError(f"vdco still moves {abs(late - end) * 1e3:.3f} mV at the end of a "
                         f"{(t[-1] - t[0]) * 1e9:.0f} ns load step")
    tau = float(np.trapezoid(v - end, t) / change)
    if not np.isfinite(tau) or tau <= 0.0:
        raise ModelError(f"a load step of {change * 1e3:.3f} mV gives a time constant of {tau:.3g} s")
    return tau, end


def fit_load(folder, running, halted):
    """Load regulation, recovery and PSRR of the LDO at the domain's own loads, from one transient.

    The load is a current source at the running ring's current, from the regulator's own operating point.
    It falls to the halted ring's current at 10 ns and rises again after one window, each step read for
    its static level and its time constant, and then the rail sine starts. Nothing inside the regulator is
    named, so any netlist with the ldo's ports fits."""
    rail = corner()["vdd"]
    halt_at, wake_at = 10e-9, 10e-9 + LOAD_WINDOW
    begin = wake_at + LOAD_WINDOW
    stop = begin + 2.5 / RIPPLE_HZ
    deck = [f"* model fit: LDO load steps between {halted * 1e6:.2f} uA and {running * 1e3:.4f} mA", header(),
            f"Vdd vdd 0 sin({rail} {RIPPLE_PP / 2} {RIPPLE_HZ} {begin} 0 0)",
            "Vref vref_source 0 dc {vref}",
            "Rref vref_source vref {10k*rscale}",
            f"Ven en 0 dc {rail}",
            "Xldo vdd 0 vref en vdco ldo",
            f"Iload vdco 0 pwl(0 {running:.6g} {halt_at:.6g} {running:.6g} {halt_at + LOAD_EDGE:.6g} {halted:.6g} "
            f"{wake_at:.6g} {halted:.6g} {wake_at + LOAD_EDGE:.6g} {running:.6g})",
            ".options method=trap",
            f".tran 50p {stop:.6g} 0 50p",
            ".control", "set num_threads=1", "run",
            "wrdata load.txt v(vdco) v(vdd)",
            "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    run("\n".join(deck), "ldo_load", folder)
    t, (vdco, vdd) = read_wrdata(folder / "load.txt", 2)

    start = float(np.mean(vdco[t < halt_at]))
    if not 0.5 < start < 0.7:
        raise ModelError(f"the LDO holds {start:.3f} V at {running * 1e3:.3f} mA")
    halted_window = (t >= halt_at) & (t < wake_at)
    tau_rise, level_halted = relaxation_time(t[halted_window], vdco[halted_window], start)
    woken_window = (t >= wake_at) & (t < begin)
    tau_fall, level_running = relaxation_time(t[woken_window], vdco[woken_window], level_halted)
    if abs(level_running - start) > 0.05 * abs(level_halted - start) + 20e-6:
        raise ModelError(f"the LDO returned to {level_running * 1e3:.3f} mV after the load step, "
                         f"not {start * 1e3:.3f} mV")

    window = t > begin + 0.5 / RIPPLE_HZ
    out, _ = sine_fit(t[window], vdco[window], RIPPLE_HZ)
    rail_in, _ = sine_fit(t[window], vdd[window], RIPPLE_HZ)
    if abs(rail_in) < 0.4 * RIPPLE_PP:
        raise ModelError(f"the rail sine reads {2 * abs(rail_in) * 1e3:.1f} mV pp")
    psrr = out / rail_in
    return {"ldo_vout": level_running, "ldo_load_a": running, "ldo_rout_ohm": (level_halted - level_running) / (running - halted),
            "ldo_tau_rise_ps": tau_rise * 1e12, "ldo_tau_fall_ps": tau_fall * 1e12,
            "ldo_psrr_gain": float(abs(psrr)), "ldo_psrr_phase_deg": float(np.degrees(np.angle(psrr)))}


def running_current(dco, period_ps):
    """Ring current in A at the fine code's middle and the band that comes closest to the period."""
    legs = 60
    band = (period_ps - dco["dco_t0_ps"] - legs * dco["dco_g1_ps"] - legs * legs * dco["dco_g2_ps"]) / dco["dco_tc_ps"]
    band = min(max(round(band), 0), 31)
    period = dco["dco_t0_ps"] + band * dco["dco_tc_ps"] + legs * dco["dco_g1_ps"] + legs * legs * dco["dco_g2_ps"]
    return (dco["dco_q0_fc"] + band * dco["dco_qb_fc"] + legs * dco["dco_qf_fc"]) * 1e-3 / period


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


def phase_record(figures):
    """Times (ps), phase errors (ps, fb early positive), vdco and vdd (V) of the hold, one a reference cycle."""
    rows = [[float(value) for value in fields] for kind, *fields in figures if kind == "phase"]
    if len(rows) < 2 or any(len(row) != 4 for row in rows):
        raise ModelError(f"the hold gave {len(rows)} phase samples, or a garbled one")
    record = np.array(rows).T
    if not np.all(np.isfinite(record)):
        raise ModelError("the hold's phase record is not finite")
    spacing = np.diff(record[0])
    if np.any(np.abs(spacing - spacing.mean()) > 0.01 * spacing.mean()) or spacing.mean() <= 0.0:
        raise ModelError("the hold's phase samples are not one a reference cycle")
    return record


def whole_periods(t_ps, hz):
    """Samples that cover the largest whole number of periods at hz from the first one."""
    step = float(np.mean(np.diff(t_ps)))
    periods = int(np.floor((t_ps[-1] - t_ps[0] + step) * 1e-12 * hz + 1e-6))
    if periods < 2:
        raise ModelError(f"the hold covers {periods} periods at {hz / 1e6:g} MHz, need 2")
    return t_ps < t_ps[0] + periods / hz * 1e12 - 0.5 * step


def tone_fit(t, v, hz):
    """Complex amplitude (sine part real, cosine part imaginary) at hz by least squares with an offset and a
    straight drift, which a slowly wandering lock would otherwise put into the tone."""
    centred = t - np.mean(t)
    basis = np.column_stack([np.ones_like(t), centred, np.sin(2 * np.pi * hz * t), np.cos(2 * np.pi * hz * t)])
    _, _, sine, cosine = np.linalg.lstsq(basis, v, rcond=None)[0]
    return complex(sine, cosine)


def band_rms(values, sample_hz, low, high):
    """rms of values between low and high (Hz), from the spectrum of the record (mean removed)."""
    values = np.asarray(values, dtype=float)
    if values.size < 4 or not np.all(np.isfinite(values)):
        raise ModelError("too few or non-finite samples for a band rms")
    spectrum = np.fft.rfft(values - values.mean())
    frequency = np.fft.rfftfreq(values.size, 1.0 / sample_hz)
    weight = np.full(frequency.size, 2.0)
    weight[0] = 1.0
    if values.size % 2 == 0:
        weight[-1] = 1.0
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.sum(weight[inside] * np.abs(spectrum[inside]) ** 2)) / values.size)


def hold_figures(figures, hz=RIPPLE_HZ):
    """Phase excursion of fb against the reference over whole ripple periods of the hold, its tone at hz
    (amplitude and rms), the 1 to 125 MHz jitter of the record and the tone's share of its power, and
    the tones of vdco and vdd."""
    t, error, vdco, vdd = phase_record(figures)
    keep = whole_periods(t, hz)
    t, error, vdco, vdd = t[keep], error[keep], vdco[keep], vdd[keep]
    seconds = t * 1e-12
    sample_hz = 1e12 / float(np.mean(np.diff(t)))
    tone = abs(tone_fit(seconds, error, hz))
    jitter = band_rms(error, sample_hz, BAND_LOW, BAND_HIGH)
    supply, rail = tone_fit(seconds, vdco, hz), tone_fit(seconds, vdd, hz)
    return {"pp_ps": float(error.max() - error.min()), "tone_ps": tone, "tone_rms_ps": tone / np.sqrt(2),
            "jitter_ps": jitter, "share_pct": 100.0 * (tone ** 2 / 2) / jitter ** 2 if jitter > 0 else 0.0,
            "vdco_tone_v": abs(supply), "vdd_tone_v": abs(rail), "rejection": supply / rail if abs(rail) > 0 else 0j}


def check_rejection(held, parameters):
    """The rail sine must reach the DCO model at the rail_pp amplitude and through the LDO's fitted gain and
    phase."""
    expected = 0.5 * parameters["rail_pp"]
    if abs(held["vdd_tone_v"] - expected) > 0.02 * expected:
        raise ModelError(f"the model's rail carries {held['vdd_tone_v'] * 1e3:.2f} mV at 10 MHz, not {expected * 1e3:.2f}")
    gain, phase = abs(held["rejection"]), np.degrees(np.angle(held["rejection"]))
    if abs(gain / parameters["ldo_psrr_gain"] - 1) > 0.05 or abs(phase - parameters["ldo_psrr_phase_deg"]) > 5.0:
        raise ModelError(f"vdco follows the rail by {gain:.4g} at {phase:.1f} degrees in the model, against "
                         f"{parameters['ldo_psrr_gain']:.4g} at {parameters['ldo_psrr_phase_deg']:.1f} from the fit")


def worst_hold(runs):
    """Largest of each hold figure over the runs."""
    held = [hold_figures(figures) for figures in runs]
    if not held:
        raise ModelError("no holds to read")
    return {key: max(item[key] for item in held) for key in ("pp_ps", "tone_ps", "tone_rms_ps", "jitter_ps",
                                                             "share_pct", "vdco_tone_v")}, held


def wake_supply(runs):
    """Largest lift of vdco over its running level at the wake, and its largest distance from it at the lock
    that follows, both in mV."""
    rows = [[float(value) for value in fields[1:]] for figures in runs for kind, *fields in figures
            if kind == "wake_vdco"]
    if not rows or any(len(row) != 3 for row in rows):
        raise ModelError("the wakes gave no vdco levels, or garbled ones")
    lift = max(woken - running for running, woken, _ in rows)
    left = max(abs(locked - running) for running, _, locked in rows)
    return lift * 1e3, left * 1e3


def require_blocks():
    for needed in ("ldo", "dco"):
        if not (ROOT / "spice" / f"{needed}.sp").exists():
            raise ModelError(f"spice/{needed}.sp is missing, so the {needed} cannot be fitted")


def main():
    folder = workdir().resolve()
    started = cpu_seconds()
    require_blocks()

    start = fit_ldo(folder / "ldo")
    dco, _ = fit_dco(folder / "dco", start["ldo_vout"])
    running = running_current(dco, TARGET_PERIOD_PS)
    load = fit_load(folder / "ldo", running, dco["dco_ihalt_a"])
    fit_cpu = cpu_seconds() - started

    # The start-up time constant comes from the resistive load, everything else from the load steps.
    here = corner()
    parameters = {**dco, **start, **load, **DELAYS, **DETECTOR, "vdd": here["vdd"], "rail_pp": 0.0,
                  "rail_hz": RIPPLE_HZ, "rail_phase_deg": 0.0, "rail_step_ps": 100.0,
                  "lock_timeout_ps": LOCK_TIMEOUT_PS, "hold_ps": HOLD_PS, "tour": euler_tour()}
    (folder / "parameters.txt").write_text(" ".join(plusargs(parameters)) + "\n")
    binary = build("model_tb", folder)
    lift = load["ldo_rout_ohm"] * (running - dco["dco_ihalt_a"])
    report(fit_t0_ps=dco["dco_t0_ps"], fit_tc_ps=dco["dco_tc_ps"], fit_leg_ps=dco["dco_g1_ps"],
           fit_kv_per_v=dco["dco_kv"], fit_vdco_v=load["ldo_vout"], fit_load_ma=running * 1e3,
           fit_halted_ua=dco["dco_ihalt_a"] * 1e6, fit_halted_lift_mv=lift * 1e3, fit_rout_ohm=load["ldo_rout_ohm"],
           fit_recovery_rise_ns=load["ldo_tau_rise_ps"] * 1e-3, fit_recovery_fall_ns=load["ldo_tau_fall_ps"] * 1e-3,
           fit_psrr_db=-20 * np.log10(load["ldo_psrr_gain"]), fit_psrr_deg=load["ldo_psrr_phase_deg"],
           fit_psrr_600_ohm_db=-20 * np.log10(start["ldo_psrr_gain"]), fit_cpu_s=fit_cpu)

    # quiet rail
    runs = [simulate(binary, {**parameters, "seed": seed}, f"model_seed{seed}", folder) for seed in SEEDS]
    still = summarise(runs)
    quiet, _ = worst_hold(runs)
    quiet_lift, quiet_left = wake_supply(runs)
    report(lock_time_us=still["lock_time_us"], relock_time_us=still["relock_time_us"],
           wake_time_ns=still["wake_time_ns"], min_period_ps=still["min_period_ps"],
           hold_period_pp_ps=still["hold_period_pp_ps"], phase_error_mean_ps=still["phase_error_mean_ps"],
           quiet_phase_pp_ps=quiet["pp_ps"], quiet_phase_10mhz_ps=quiet["tone_ps"], quiet_jitter_ps=quiet["jitter_ps"],
           wake_vdco_lift_mv=quiet_lift, wake_vdco_left_mv=quiet_left)

    # the specified rail sine through the LDO's PSRR
    runs = [simulate(binary, {**parameters, "seed": seed, "rail_pp": RIPPLE_PP, "rail_phase_deg": 37.0 * seed},
                     f"model_ripple_seed{seed}", folder) for seed in RIPPLE_SEEDS]
    shaken = summarise(runs)
    ripple, held = worst_hold(runs)
    for item in held:
        check_rejection(item, {**parameters, "rail_pp": RIPPLE_PP})
    free = dco["dco_kv"] * ripple["vdco_tone_v"] / (2 * np.pi * RIPPLE_HZ) * 1e12
    report(lock_time_ripple_us=shaken["lock_time_us"], relock_time_ripple_us=shaken["relock_time_us"],
           wake_time_ripple_ns=shaken["wake_time_ns"], min_period_ripple_ps=shaken["min_period_ps"],
           hold_period_pp_ripple_ps=shaken["hold_period_pp_ps"], hold_lock_losses_ripple=shaken["hold_lock_losses"],
           ripple_phase_pp_ps=ripple["pp_ps"], ripple_phase_10mhz_ps=ripple["tone_ps"],
           ripple_phase_10mhz_rms_ps=ripple["tone_rms_ps"], ripple_jitter_ps=ripple["jitter_ps"],
           ripple_tone_share_pct=ripple["share_pct"], ripple_vdco_mv_pp=2e3 * ripple["vdco_tone_v"],
           ripple_free_ring_ps=free, ripple_peaking=ripple["tone_ps"] / free if free > 0 else 0.0)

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
