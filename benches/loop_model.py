"""The model on the loop bench's own fits, run on the transistor run's phase step."""

import numpy as np

import model as system_model
from loop_decks import N, N_STEP_CYCLE, N_STEP_CYCLES, N_STEP_TO, T_REF, TRANSISTOR_CYCLES
from spicerun import SimulationError


def model_parameters(c, fit):
    """The model's blocks at this corner's fits: a straight fine line through the preset, the proportional
    step at the two legs that the dither visits, the divider's delay, the reference buffer and the detector's
    flip point. vdco holds still: the LDO has no load regulation here and the ring draws no current."""
    prop_per_leg = fit["prop_per_leg"]
    return {
        "n": N, "cycles": TRANSISTOR_CYCLES, "track_band": fit["band"], "track_legs": fit["legs"],
        "track_fraction": fit["fraction"],
        "dco_t0_ps": (fit["period_start"] - fit["per_leg"] * fit["legs"]) * 1e12, "dco_tc_ps": 0.0,
        "dco_g1_ps": fit["per_leg"] * 1e12, "dco_g2_ps": 0.0, "dco_gbf_ps": 0.0, "dco_kv": fit["per_volt"],
        "dco_vnom": fit["vdco"], "dco_tprop_ps": (fit["prop"] - prop_per_leg * fit["legs"]) * 1e12,
        "dco_gpf_ps": prop_per_leg * 1e12, "dco_vmin": 0.3,
        "ldo_vout": fit["vdco"], "ldo_tau_ps": 10.0, "ldo_psrr_gain": 0.0, "ldo_psrr_phase_deg": 0.0,
        "ldo_dropout": 0.02, "ldo_load_a": 0.0, "ldo_rout_ohm": 0.0, "ldo_tau_rise_ps": 1.0, "ldo_tau_fall_ps": 1.0,
        "dco_q0_fc": 0.0, "dco_qb_fc": 0.0, "dco_qf_fc": 0.0, "dco_ihalt_a": 0.0, "vdd": c["vdd"], "rail_pp": 0.0,
        "rail_hz": 10e6, "rail_phase_deg": 0.0,
        "rail_step_ps": 10.0, "t_cq_ps": fit["divider_delay"] * 1e12, "t_ls_ps": 20.0, "t_ctl_ps": 10.0,
        "t_ref_ps": fit["refbuf_delay"] * 1e12, "t_out_ps": 30.0, "det_offset_ps": fit["flip_error"] * 1e12,
        "det_aperture_ps": 1.0, "det_latency_ps": 60.0, "seed": 1,
    }


def run_model(binary, parameters, first_ref, name, folder):
    """One run of the phase step bench; returns its figure lines."""
    return system_model.simulate(binary, {**parameters, "first_ref_ps": first_ref}, name, folder)


def first_flip(early):
    """Index of the first decision that differs from the first one, or None."""
    early = np.asarray(early, dtype=bool)
    changed = np.nonzero(early != early[0])[0]
    return int(changed[0]) if changed.size else None


def pull_in_slope(errors, flip):
    """Least-squares slope of the error in ps a reference cycle over the cycles up to the first flip, all of
    which follow decisions the same way."""
    span = np.asarray(errors[:flip + 1 if flip is not None else len(errors)]) * 1e12
    if span.size < 3:
        raise SimulationError(f"{span.size} cycles before the first flip: too few for a pull-in slope")
    return float(np.polyfit(np.arange(span.size), span, 1)[0])


def compare_steps(ours, our_early, model, model_early, step):
    """The model's phase step against the transistor run's, as a designer reads it: the pull-in slopes
    before the first flip (difference as a percentage of ours), the cycle of the first flip, and the mean
    phase after it, in units of the proportional step of N legs (step, s). Figures that a run without a
    flip cannot give are None."""
    count = min(len(ours), len(model))
    if count < TRANSISTOR_CYCLES - 1:
        raise SimulationError(f"the model gave {len(model)} decisions and the transistor run {len(ours)}")
    ours, model = np.asarray(ours[:count]), np.asarray(model[:count])
    flip, model_flip = first_flip(our_early[:count]), first_flip(model_early[:count])
    ours_slope = pull_in_slope(ours, flip)
    model_slope = pull_in_slope(model, model_flip if flip is not None else None)
    found = {"slope_ps": ours_slope, "model_slope_ps": model_slope,
             "slope_error_pct": abs(model_slope - ours_slope) / abs(ours_slope) * 100,
             "flip": flip, "model_flip": model_flip, "flip_cycles": None, "mean_gap_steps": None}
    if flip is not None and model_flip is not None:
        found["flip_cycles"] = abs(model_flip - flip)
        gap = model[model_flip:].mean() - ours[flip:].mean()
        found["mean_gap_steps"] = float(abs(gap) / step)
    return found


def placed(binary, parameters, start_ps, name, folder):
    """A run with its first reference edge placed so that the first fb edge meets it start_ps from the
    detector's flip point, from a run without a reference that times that edge."""
    timing = {fields[0]: float(fields[1]) for fields in run_model(binary, parameters, 0.0, f"{name}_timing", folder)
              if fields[0] in ("ring_start", "first_fb")}
    # the model's detector reads clk_ref + offset - fb, positive for an early fb
    first_ref = timing["first_fb"] - start_ps - parameters["det_offset_ps"] - parameters["t_ref_ps"]
    return run_model(binary, parameters, first_ref, name, folder)


def phase_step(binary, c, fit, errors, early, folder):
    """The model from the same codes and the same first error relative to the flip point, over the same
    cycles. Returns the model's errors (fb minus reference) and the comparison."""
    parameters = {**model_parameters(c, fit), "cycles": len(errors)}
    found = placed(binary, parameters, (errors[0] - fit["flip_error"]) * 1e12, "model_step", folder)
    model, model_early = [], []
    for _, _, value, decision in (line for line in found if line[0] == "error"):
        error = float(value)
        if error > 0.5 * T_REF * 1e12:
            error -= T_REF * 1e12
        model.append(fit["flip_error"] - error * 1e-12)
        model_early.append(decision == "1")
    model = np.array(model)
    legs = [int(fields[2]) for fields in found if fields[0] == "legs"]
    return model, {**compare_steps(errors, early, model, model_early, N * fit["prop"]), "model_legs": legs}


# the N step: the settling run against the model from the same codes and the same restored calibration

def relock_parameters(c, fit):
    """The model's blocks for an N step, which moves the code far from the preset: the settling run's
    oscillator, T(b, f) through the preset's period with the band step and the 16-leg fine slope."""
    parameters = model_parameters(c, fit)
    parameters.update({
        "dco_t0_ps": (fit["period_start"] - fit["per_band"] * fit["band"] - fit["per_leg_wide"] * fit["legs"]) * 1e12,
        "dco_tc_ps": fit["per_band"] * 1e12, "dco_g1_ps": fit["per_leg_wide"] * 1e12,
        "dco_tprop_ps": fit["prop"] * 1e12, "dco_gpf_ps": 0.0,
        "n_new": N_STEP_TO, "step_cycle": N_STEP_CYCLE, "cycles": N_STEP_CYCLES,
    })
    return parameters


def windows(cycles, step_cycle):
    """The codes held from the loop's leaving tracking after the N step until it is back, each with its mean
    period (ps), and the cycle of that return. cycles holds (cycle, period in ps, band, legs, prop_en) in cycle
    order. Until the gate has closed the loop still tracks and dithers on the old code."""
    after = [row for row in cycles if row[0] > step_cycle]
    left = next((k for k, row in enumerate(after) if not row[4]), None)
    if left is None:
        raise SimulationError("the loop never left tracking after the N step")
    back = next((k for k in range(left, len(after)) if after[k][4]), None)
    if back is None:
        raise SimulationError(f"the loop was not back in tracking {len(after)} cycles after the N step")
    held = []
    for row in after[left:back]:
        if held and held[-1][0] == (row[2], row[3]):
            held[-1][1].append(row[1])
        else:
            held.append(((row[2], row[3]), [row[1]]))
    return [(code, float(np.mean(periods))) for code, periods in held], after[back][0]


def compare_relock(ours, model, step_cycle, target_ps, change_ps):
    """The largest difference of the period error that each held code gives, in order, as a percentage of the
    step's own change of period, and each side's return to tracking in reference cycles after the step. The
    side with fewer codes holds its last."""
    our_codes, our_back = windows(ours, step_cycle)
    model_codes, model_back = windows(model, step_cycle)
    count = max(len(our_codes), len(model_codes))
    pad = lambda codes: [codes[min(k, len(codes) - 1)][1] - target_ps for k in range(count)]
    gaps = np.abs(np.array(pad(our_codes)) - np.array(pad(model_codes)))
    return {"error_pct": float(gaps.max() / abs(change_ps) * 100), "codes": len(our_codes),
            "model_codes": len(model_codes), "back_cycles": our_back - step_cycle,
            "model_back_cycles": model_back - step_cycle,
            "our_windows": our_codes, "model_windows": model_codes}


def acquire(binary, parameters, folder):
    """The calibration that the model's own acquisition measures from reset at N, by register name."""
    found = run_model(binary, {**parameters, "mode": "acquire", "lock_timeout_ps": 4.0e6}, 0.0, "model_acquire",
                      folder)
    calibration = {fields[1]: int(fields[2]) for fields in found if fields[0] == "cal"}
    if sorted(calibration) != sorted(("diff", "n", "period", "span_low", "span_high")):
        raise SimulationError(f"the model's acquisition read back {sorted(calibration)}")
    return calibration


def model_cycles(found):
    """(cycle, period in ps, band, legs, prop_en) of each cycle line of the model's N step."""
    rows = [(int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4]), int(fields[5]))
            for fields in found if fields[0] == "cycle"]
    if not rows:
        raise SimulationError("the model's N step printed no cycles")
    return rows


def n_step(binary, parameters, calibration, folder):
    """The model's N step from the preset in lock with the calibration restored, its first reference edge placed
    so that fb meets it at the detector's flip point, as the settling run's is."""
    restored = {**parameters, "mode": "n_step", **{f"cal_{name}": value for name, value in calibration.items()}}
    return model_cycles(placed(binary, restored, 0.0, "model_n_step", folder))
