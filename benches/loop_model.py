"""The model on the loop bench's own fits, run on the transistor run's phase step."""

import numpy as np

import model as system_model
from loop_decks import N, T_REF, TRANSISTOR_CYCLES
from spicerun import SimulationError


def model_parameters(c, fit):
    """The model's blocks at this corner's fits: a straight fine line through the preset, the proportional
    step, the divider's delay, the reference buffer and the detector's flip point."""
    return {
        "n": N, "cycles": TRANSISTOR_CYCLES, "track_band": fit["band"], "track_legs": fit["legs"],
        "track_fraction": fit["fraction"],
        "dco_t0_ps": (fit["period_start"] - fit["per_leg"] * fit["legs"]) * 1e12, "dco_tc_ps": 0.0,
        "dco_g1_ps": fit["per_leg"] * 1e12, "dco_g2_ps": 0.0, "dco_gbf_ps": 0.0, "dco_kv": fit["per_volt"],
        "dco_vnom": fit["vdco"], "dco_tprop_ps": fit["prop"] * 1e12, "dco_vmin": 0.3,
        "ldo_vout": fit["vdco"], "ldo_tau_ps": 10.0, "ldo_psrr_gain": 0.0, "ldo_psrr_phase_deg": 0.0,
        "ldo_dropout": 0.02, "vdd": c["vdd"], "rail_pp": 0.0, "rail_hz": 10e6, "rail_phase_deg": 0.0,
        "rail_step_ps": 10.0, "t_cq_ps": fit["divider_delay"] * 1e12, "t_ls_ps": 20.0, "t_ctl_ps": 10.0,
        "t_ref_ps": fit["refbuf_delay"] * 1e12, "t_out_ps": 30.0, "det_offset_ps": fit["flip_error"] * 1e12,
        "det_aperture_ps": 1.0, "det_latency_ps": 60.0, "seed": 1,
    }


def run_model(binary, parameters, first_ref, name, folder):
    """One run of the phase step bench; returns its figure lines."""
    return system_model.simulate(binary, {**parameters, "first_ref_ps": first_ref}, name, folder)


def phase_step(binary, c, fit, errors, folder):
    """The model from the same codes and the same first error relative to the flip point, over the same
    cycles. Returns the model's errors (fb minus reference) and the largest difference from the transistor
    run's as a percentage of the first error."""
    parameters = model_parameters(c, fit)
    timing = dict((kind, float(value)) for kind, value in run_model(binary, parameters, 0.0, "model_timing", folder))
    start = (errors[0] - fit["flip_error"]) * 1e12
    # the model's detector reads clk_ref + offset - fb, positive for an early fb
    first_ref = timing["first_fb"] - start - parameters["det_offset_ps"] - parameters["t_ref_ps"]
    found = run_model(binary, parameters, first_ref, "model_step", folder)
    model = []
    for kind, _, value, _ in (line for line in found if line[0] == "error"):
        error = float(value)
        if error > 0.5 * T_REF * 1e12:
            error -= T_REF * 1e12
        model.append(fit["flip_error"] - error * 1e-12)
    model = np.array(model)
    count = min(model.size, errors.size)
    if count < TRANSISTOR_CYCLES - 1:
        raise SimulationError(f"the model gave {model.size} decisions and the transistor run {errors.size}")
    difference = np.abs(model[:count] - errors[:count]).max()
    return model, float(difference / abs(errors[0] - fit["flip_error"]) * 100)
