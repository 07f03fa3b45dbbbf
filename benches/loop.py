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
from loop_decks import (LEAVES, PARENTS, build_logic, logic_block, settling_deck,  # noqa: E402
                        transistor_deck)
from loop_fits import fits  # noqa: E402
from loop_model import phase_step  # noqa: E402
from loop_runs import analyse_settling, analyse_transistor, count_transistors, inside, usage  # noqa: E402
from spicerun import ROOT, SimulationError, corner, header, read_raw, report, run_all, workdir  # noqa: E402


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

    settle_deck = head + settling_deck(c, fit, logic_block(library, order, vdd, True), "settle.raw")
    whole_deck = head + transistor_deck(c, fit, logic_block(library, order, vdd, False, in_lock=True), "whole.raw",
                                        60e-9)
    settle_log, whole_log = run_all([(settle_deck, "settle"), (whole_deck, "whole")])
    for name, log in (("settle", settle_log), ("whole", whole_log)):
        if "placed" not in log:
            raise SimulationError(f"{name}: the ring never started, so the reference was not placed")

    settle = analyse_settling(read_raw(folder / "settle.raw"), vdd)
    whole = analyse_transistor(inside(read_raw(folder / "whole.raw")), vdd, fit["period"], fit["prop"])
    model, step_error = phase_step(model_build.result(), c, fit, whole["errors"], folder)
    builder.shutdown()

    cpu, points = usage(whole_log)
    parents = "".join((ROOT / "spice" / f"{name}.sp").read_text().lower() for name in PARENTS)
    devices = count_transistors(netlist + parents, ["amadco_analog"])
    simulated = (read_raw(folder / "whole.raw")["time"][-1]) * 1e12
    held = {}
    if whole["limit_cycle"]:
        held = {"static_phase_error_ps": whole["static_error"] * 1e12, "period_jitter_pp_ps": whole["jitter"] * 1e12}
    report(
        locked=int(settle["locked"] and whole["locked"]),
        **held,
        analog_power_mw=whole["power"] * 1e3,
        phase_step_error_pct=step_error,
        settle_locked=settle["locked"],
        settle_initial_error_ps=settle["initial_error"] * 1e12,
        settle_lock_ns=settle["lock_at"] * 1e9,
        settle_final_error_ps=settle["final_error"] * 1e12,
        transistor_locked=whole["locked"],
        transistor_initial_error_ps=whole["initial_error"] * 1e12,
        transistor_count_right=int(whole["counted"]),
        transistor_sign_right=int(whole["sign_right"]),
        transistor_response_ps=whole["response"] * 1e12,
        fit_band=fit["band"],
        fit_legs=fit["legs"],
        fit_leg_step_ps=fit["per_leg"] * 1e12,
        fit_prop_step_ps=fit["prop"] * 1e12,
        transistors=devices,
        cpu_us_per_transistor_ps=cpu / devices / simulated * 1e6,
        fit_minutes=(fitted - began) / 60,
        wall_minutes=(time.time() - began) / 60,
    )
    print(f"# errors ps {np.round(whole['errors'] * 1e12, 2).tolist()}", file=sys.stderr)
    print(f"# model errors ps {np.round(model * 1e12, 2).tolist()}", file=sys.stderr)
    print(f"# early {whole['early'].astype(int).tolist()} ring edges {whole['per_cycle'].tolist()} "
          f"count steps {whole['steps'].tolist()}", file=sys.stderr)
    print(f"# started clear {whole['started_clear']}, clear decisions agree {whole['agree']}, error shrinks "
          f"{whole['shrink']}, response {whole['response'] * 1e12:.2f} ps, holds {whole['holds']}, "
          f"{whole['turns']} changes of decision",
          file=sys.stderr)
    print(f"# fit {json.dumps(fit)}", file=sys.stderr)
    print(f"# transistor run {cpu:.0f} s CPU, {points} points, {simulated / 1e3:.1f} ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, system_model.ModelError, periodjitter.JitterError, OSError, ValueError,
            KeyError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
