#!/usr/bin/env python3
"""Whole-loop bench: a settling run on a fitted behavioural oscillator, then ten reference cycles on transistors."""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as system_model  # noqa: E402
import periodjitter  # noqa: E402
from loop_decks import (LEAVES, N, N_STEP_CYCLE, N_STEP_LIMIT, N_STEP_TO, PARENTS, REG_CALIBRATION,  # noqa: E402
                        T_REF, TRANSISTOR_LIMIT, build_logic, logic_block, settling_deck, transistor_deck)
from loop_fits import fits  # noqa: E402
from loop_model import acquire, compare_relock, n_step, phase_step, relock_parameters  # noqa: E402
from loop_runs import (analyse_settling, analyse_transistor, count_transistors, decided, inside,  # noqa: E402
                       n_step_cycles, started, stopped_nodes, usage)
from spicerun import ROOT, SimulationError, corner, header, read_raw, report, run, run_all, workdir  # noqa: E402


def main():
    began = time.time()
    c = corner()
    folder = workdir()
    vdd = c["vdd"]
    head = header(PARENTS)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    missing = [cell for cell in LEAVES if f".subckt {cell} " not in netlist]
    if missing:
        raise SimulationError(f"signoff netlisted no {', '.join(missing)}")

    builder = ThreadPoolExecutor(max_workers=1)
    model_build = builder.submit(system_model.build, "phase_step_tb", folder)
    fit = fits(c, folder, head)
    (folder / "fit.json").write_text(json.dumps(fit, indent=1))
    fitted = time.time()
    library, order = build_logic(folder / "logic", fit["band"], fit["legs"], fit["fraction"],
                                  fit["divider_first"])

    # The N step starts both sides from the calibration that the model's own acquisition measures with the
    # settling run's oscillator at this corner, restored through the registers as a product would.
    binary = model_build.result()
    builder.shutdown()
    relock = relock_parameters(c, fit)
    calibration = acquire(binary, relock, folder)
    restore = [(REG_CALIBRATION[name], value & 0xFFFF) for name, value in calibration.items()]
    step_library, step_order = build_logic(folder / "logic_n_step", fit["band"], fit["legs"], fit["fraction"],
                                           fit["divider_first"], restore, N_STEP_TO, N_STEP_CYCLE)

    settle_deck = head + settling_deck(c, fit, logic_block(library, order, vdd, True), "settle.raw")
    step_deck = head + settling_deck(c, fit, logic_block(step_library, step_order, vdd, True, in_lock=True),
                                     "n_step.raw", mode="n_step", slope="per_leg_wide", t_stop=N_STEP_LIMIT,
                                     target=fit["flip_error"])
    transistor_logic = logic_block(library, order, vdd, False, in_lock=True)
    run(head + transistor_deck(c, fit, transistor_logic, "snapshot.raw", 0), "snapshot")
    stopped = stopped_nodes(read_raw(folder / "snapshot.raw"))
    whole_deck = head + transistor_deck(c, fit, transistor_logic, "whole.raw", TRANSISTOR_LIMIT, stopped)
    with ThreadPoolExecutor(max_workers=1) as modeller:
        model_step = modeller.submit(n_step, binary, relock, calibration, folder)
        settle_log, step_log, whole_log = run_all([(settle_deck, "settle"), (step_deck, "n_step"),
                                                   (whole_deck, "whole")])
        model_relock = model_step.result()
    for name, log in (("settle", settle_log), ("n_step", step_log), ("whole", whole_log)):
        if "placed" not in log:
            raise SimulationError(f"{name}: the ring never started, so the reference was not placed")

    settle = analyse_settling(read_raw(folder / "settle.raw"), vdd)
    step_data = read_raw(folder / "n_step.raw")
    relocked = compare_relock(n_step_cycles(step_data, vdd, started(step_data, vdd)), model_relock, N_STEP_CYCLE,
                              T_REF / N_STEP_TO * 1e12, (T_REF / N - T_REF / N_STEP_TO) * 1e12)
    whole_data = inside(read_raw(folder / "whole.raw"))
    whole = analyse_transistor(whole_data, vdd, fit["period"], fit["prop"], fit["per_volt"])
    script = decided(whole_log)
    if script != (whole["errors"].size, whole["turns"]):
        raise SimulationError(f"the transistor run's script counted {script[0]} decisions and {script[1]} changes, "
                              f"the analysis {whole['errors'].size} and {whole['turns']}")
    model, step = phase_step(binary, c, fit, whole["errors"], whole["early"], folder)

    cpu, points = usage(whole_log)
    parents = "".join((ROOT / "spice" / f"{name}.sp").read_text().lower() for name in PARENTS)
    devices = count_transistors(netlist + parents, ["amadco_analog"])
    simulated = whole_data["time"][-1] * 1e12
    # A run without a flip has no lock point and no limit cycle, so those figures are left out and their rows fail.
    held = {}
    if whole["limit_cycle"]:
        held["static_phase_error_ps"] = whole["static_error"] * 1e12
    if np.isfinite(whole["jitter"]):
        held["period_jitter_pp_ps"] = whole["jitter"] * 1e12
    if step["flip_cycles"] is not None:
        held["phase_step_flip_cycles"] = step["flip_cycles"]
        held["phase_step_mean_gap_steps"] = step["mean_gap_steps"]
    report(
        locked=int(settle["locked"] and whole["locked"]),
        **held,
        analog_power_mw=whole["power"] * 1e3,
        phase_step_error_pct=step["slope_error_pct"],
        n_step_error_pct=relocked["error_pct"],
        n_step_back_us=relocked["back_cycles"] * T_REF * 1e6,
        n_step_model_back_us=relocked["model_back_cycles"] * T_REF * 1e6,
        n_step_codes=relocked["codes"],
        n_step_model_codes=relocked["model_codes"],
        phase_step_slope_ps=step["slope_ps"],
        phase_step_model_slope_ps=step["model_slope_ps"],
        start_drift_pct=whole["drift"] / (N * fit["prop"]) * 100,
        start_drift_ps=whole["drift"] * 1e12,
        start_vdco_change_mv=whole["vdco_change"] * 1e3,
        settle_locked=settle["locked"],
        settle_initial_error_ps=settle["initial_error"] * 1e12,
        settle_lock_ns=settle["lock_at"] * 1e9,
        settle_final_error_ps=settle["final_error"] * 1e12,
        transistor_locked=whole["locked"],
        transistor_initial_error_ps=whole["initial_error"] * 1e12,
        transistor_count_right=int(whole["counted"]),
        transistor_sign_right=int(whole["sign_right"]),
        transistor_response_ps=whole["response"] * 1e12,
        transistor_cycles=whole["errors"].size,
        transistor_turns=whole["turns"],
        fit_band=fit["band"],
        fit_legs=fit["legs"],
        fit_leg_step_ps=fit["per_leg"] * 1e12,
        fit_prop_step_ps=fit["prop"] * 1e12,
        fit_prop_step_per_leg_ps=fit["prop_per_leg"] * 1e12,
        transistors=devices,
        cpu_us_per_transistor_ps=cpu / devices / simulated * 1e6,
        fit_minutes=(fitted - began) / 60,
        wall_minutes=(time.time() - began) / 60,
    )
    print(f"# errors ps {np.round(whole['errors'] * 1e12, 2).tolist()}", file=sys.stderr)
    print(f"# model errors ps {np.round(model * 1e12, 2).tolist()}, first flips at {step['flip']} and "
          f"{step['model_flip']}", file=sys.stderr)
    print(f"# legs {whole['legs'].tolist()}, model {step['model_legs']}", file=sys.stderr)
    print(f"# early {whole['early'].astype(int).tolist()} ring edges {whole['per_cycle'].tolist()} "
          f"count steps {whole['steps'].tolist()}", file=sys.stderr)
    print(f"# started clear {whole['started_clear']}, clear decisions agree {whole['agree']}, error shrinks "
          f"{whole['shrink']}, response {whole['response'] * 1e12:.2f} ps, holds {whole['holds']}, "
          f"{whole['turns']} changes of decision",
          file=sys.stderr)
    print(f"# N step codes and mean periods ps: settling run {relocked['our_windows']}, model "
          f"{relocked['model_windows']}; calibration {calibration}", file=sys.stderr)
    print(f"# fit {json.dumps(fit)}", file=sys.stderr)
    print(f"# transistor run {cpu:.0f} s CPU, {points} points, {simulated / 1e3:.1f} ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, system_model.ModelError, periodjitter.JitterError, OSError, ValueError,
            KeyError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
