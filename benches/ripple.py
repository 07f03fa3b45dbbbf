"""Ripple bench: period jitter that a 35 mV pp, 10 MHz rail sine adds to the DCO at its 3.0 GHz codes."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from periodjitter import JitterError, edges  # noqa: E402
from spicerun import SimulationError, corner, header, read_wrdata, run  # noqa: E402

TARGET_PERIOD = 1 / 3.0e9
RIPPLE_PP = 0.035
RIPPLE_HZ = 10e6
STAGES = 8
LEGS = 120
START_DRIVER = "BUFx2_ASAP7_75t_R"
# Every static line that sits high shares one driver on the rippled rail and every line that sits low shares
# another. A shared driver's output follows the rail as closely as one driver a line does. The high side
# carries about 20 code inputs of two fins each plus the LDO enable (68 fins of gate), so it gets the larger
# cell.
HIGH_DRIVER = "BUFx6f_ASAP7_75t_R"
LOW_DRIVER = "BUFx4_ASAP7_75t_R"
DRIVERS = (START_DRIVER, HIGH_DRIVER, LOW_DRIVER)
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# Runs, in seconds of simulated time.  The DCO starts on a dco_en edge at START, and the search runs measure
# the mean period over the last SEARCH_MEASURE of each run. The ripple run holds the rail at the sine's crest
# until QUIET_STOP, measures the numerical floor from QUIET_SETTLE on, then lets the sine run for the window.
START = 100e-12
SEARCH_STOP = 2.2e-9
SEARCH_MEASURE = 1.5e-9
QUIET_SETTLE = 2.0e-9
QUIET_STOP = 8.0e-9
RIPPLE_WINDOW = 0.5 / RIPPLE_HZ
# The ripple run takes about an hour of CPU, longer than the default time-out of a run.
RIPPLE_TIMEOUT_S = 6000
# A 1 ps step is over 300 steps a cycle at 3.0 GHz.
STEP = 1e-12
DRIVE_RESISTANCE = 1e3
LOAD_GUESS = 3e-3


def driver_cells():
    """The kit's buffers with their parasitic subcircuits, their M devices rewritten as BSIM-CMG N devices."""
    try:
        text = CELL_LIBRARY.read_text()
    except OSError as failure:
        raise SimulationError(f"cannot read {CELL_LIBRARY}: {failure.strerror}") from None
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I)
    names = []
    for cell in DRIVERS:
        if cell not in blocks:
            raise SimulationError(f"{cell} not found in {CELL_LIBRARY}")
        names += [name for name in blocks if name == cell or name.startswith(f"PM_{cell}%")]
    kept = []
    for name in names:
        block = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I).group(0)
        lines = []
        for line in block.splitlines():
            device = re.match(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", line)
            if device:
                length = re.search(r"\bL=(\S+)", device.group(7), re.I)
                fins = re.search(r"\bnfin=(\d+)", device.group(7), re.I)
                if not (length and fins):
                    raise SimulationError(f"{name}: cannot read the device line {line!r}")
                line = (f"Ncell{device.group(1)} {device.group(2)} {device.group(3)} {device.group(4)} "
                        f"{device.group(5)} {device.group(6)} l={length.group(1)} nfin={fins.group(1)}")
            lines.append(line)
        kept.append("\n".join(lines))
    return "\n".join(kept) + "\n"


def ldo_nets():
    """Internal nets of the netlisted ldo, for its initial state."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no .subckt ldo in the netlist")
    ports = set(found.group(1).split())
    nets = set()
    for line in found.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*$+.":
            continue
        count = 4 if fields[0][0].upper() == "N" else 2
        nets.update(fields[1:1 + count])
    return sorted(nets - ports - {"0"})


def ldo_state(params, load, folder, rail):
    """DC state of the LDO alone at a steady rail and load, to start the oscillator runs from."""
    nets = ldo_nets()
    probes = ["v(vdco)", "v(vref)", "i(Vrail)"] + [f"v(xldo.{net})" for net in nets]
    lines = ["* ripple bench, LDO state", header(),
             f"Vrail vdd 0 dc {rail:.6g}",
             "Vref vref_source 0 dc {vref}", "Rref vref_source vref {10k*rscale}",
             f"Ven ldo_en 0 dc {rail:.6g}",
             "Xldo vdd 0 vref ldo_en vdco ldo",
             f"Iload vdco 0 dc {load:.6g}",
             ".control", "set num_threads=1", "op",
             "print " + " ".join(probes), "quit", ".endc", ".end"]
    log = run("\n".join(lines), "ldo_state", folder)
    values = {}
    for probe in probes:
        found = re.search(rf"^{re.escape(probe.lower())}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SimulationError(f"LDO state: {probe} not printed")
        values[probe] = float(found.group(1))
    state = {"vdco": values["v(vdco)"], "vref": values["v(vref)"]}
    state.update({f"xldo.{net}": values[f"v(xldo.{net})"] for net in nets})
    return state, -values["i(Vrail)"] - load


def fine_bits(legs):
    """Leg count spread over the stages as the logic does it: stage i takes (legs + i) // 8 legs."""
    if not 0 <= legs <= LEGS:
        raise SimulationError(f"fine leg count {legs} out of range")
    bits = []
    for stage in range(STAGES):
        code = (legs + stage) // STAGES
        bits += [(code >> k) & 1 for k in range(4)]
    return bits


def deck(band, legs, params, name, stop, step, ripple_start, ldo_state, cells):
    """LDO on the rail powering the DCO and its loads, every control input from a buffer on the same rail."""
    vdd = params["vdd"]
    lines = [f"* ripple bench, {name}", header(["dco", "divider"]), driver_cells() if cells else ""]
    # Before its delay the sine source holds the value at its starting phase, so a 90 degree phase keeps the
    # rail at the crest until ripple_start, and the sine then leaves it with zero slope. The LDO has a source
    # of its own on the same waveform, so its current can be read apart from the drivers.
    wave = "" if ripple_start is None else f"sin({vdd} {RIPPLE_PP / 2} {RIPPLE_HZ:g} {ripple_start:g} 0 90)"
    lines += [f"Vrail vdd 0 dc {vdd} {wave}",
              f"Vrail_ldo vdd_ldo 0 dc {vdd} {wave}",
              "Vref vref_source 0 dc {vref}",
              "Rref vref_source vref {10k*rscale}",
              "Xldo vdd_ldo 0 vref code_high vdco ldo"]

    levels = {"prop_en": 0, "bb_now": 0}
    levels.update({f"b{k}": (band >> k) & 1 for k in range(5)})
    levels.update({f"f{k}": bit for k, bit in enumerate(fine_bits(legs))})
    line = {net: "code_high" if level else "code_low" for net, level in levels.items()}

    # The search runs have a steady rail and take the levels through a resistance. The quiet and ripple runs
    # use the cells.
    if cells:
        lines += [f"Xdrive_high 0 vdd vdd code_high {HIGH_DRIVER}", f"Xdrive_low 0 vdd 0 code_low {LOW_DRIVER}"]
    else:
        lines += [f"Rdrive_high vdd code_high {DRIVE_RESISTANCE:g}", f"Rdrive_low 0 code_low {DRIVE_RESISTANCE:g}"]

    # dco_en from a real-edged source through a resistance
    lines += [f"Vstart start_source 0 dc 0 pulse(0 {vdd} {START} 20p 20p 1 2)",
              f"Rstart start_source start_in {DRIVE_RESISTANCE:g}"]
    lines.append(f"Xdrive_dco_en 0 vdd start_in dco_en {START_DRIVER}" if cells else "Rstart_short start_in dco_en 1")

    codes = " ".join(line[f"b{k}"] for k in range(5)) + " " + " ".join(line[f"f{k}"] for k in range(32))
    lines.append(f"Xdco dco_en {codes} {line['bb_now']} {line['prop_en']} out vdco 0 dco")
    lines += loads()

    # The full deck has no operating point that ngspice finds reliably, so every run starts from the LDO's own
    # DC state and lets the rest settle from zero before the enable edge.
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ldo_state.items()))
    # KLU runs this deck 7 % faster and moves no edge by more than 1e-4 ps.
    lines += [".options klu", ".control", "set num_threads=1",
              f"tran {step:g} {stop:g} 0 {step:g} uic",
              f"wrdata {name}.txt v(out) v(vdco) i(Vrail_ldo)",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def loads():
    """The DCO's own next stages: prescaler, divider and output gate, enabled and running."""
    return ["Xprescaler out code_high q0 q1 q2 q3 pclk vdco 0 prescaler",
            "Xdivider out code_low code_low code_low code_low fb fb_b vdco 0 divider",
            "Xoutgate out code_high dco_en ack gated vdco 0 outgate"]


def oscillator_run(band, legs, params, folder, name, stop, step, ripple_start, state, settle, cells=True,
                   timeout=3600):
    """Rising edges of out after settle, and the mean current the LDO draws from the rail over that time."""
    run(deck(band, legs, params, name, stop, step, ripple_start, state, cells), name, folder, timeout)
    t, (v, _, current) = read_wrdata(folder / f"{name}.txt", 3)
    found = edges(t, v, params["vref"] / 2)
    found = found[found >= settle]
    if found.size < 4:
        raise SimulationError(f"{name}: {found.size} edges after {settle * 1e9:g} ns")
    late = t >= settle
    drawn = -np.trapezoid(current[late], t[late]) / (t[late][-1] - t[late][0])
    return found, drawn


def measure(band, legs, params, folder, state):
    name = f"search_b{band}_f{legs}"
    found, drawn = oscillator_run(band, legs, params, folder, name, SEARCH_STOP, STEP, None, state,
                                  SEARCH_STOP - SEARCH_MEASURE, cells=False)
    return float(np.diff(found).mean()), drawn


def search_codes(params, folder, state):
    """Band by the slope between two bands at mid fine code, then the fine leg count by interpolation.

    Also returns the rail current of the LDO in the last run at mid fine code of the chosen band."""
    low, high = 0, 8
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(measure, band, 60, params, folder, state) for band in (low, high)]
        (period_low, drawn), (period_high, _) = [job.result() for job in runs]
    per_band = (period_high - period_low) / (high - low)
    if per_band <= 0:
        raise SimulationError("the DCO period does not grow with the band")
    band = int(np.clip(round(low + (TARGET_PERIOD - period_low) / per_band), 0, 31))
    if band in (low, high):
        period_mid = period_low if band == low else period_high
    else:
        period_mid, drawn = measure(band, 60, params, folder, state)

    for _ in range(2):
        if abs(period_mid - TARGET_PERIOD) <= 0.5 * per_band:
            break
        band = int(np.clip(band + round((TARGET_PERIOD - period_mid) / per_band), 0, 31))
        period_mid, drawn = measure(band, 60, params, folder, state)

    end = LEGS if period_mid < TARGET_PERIOD else 0
    period_end, _ = measure(band, end, params, folder, state)
    per_leg = (period_end - period_mid) / (end - 60)
    if per_leg <= 0:
        raise SimulationError("the DCO period does not grow with the fine code")
    legs = int(np.clip(round(60 + (TARGET_PERIOD - period_mid) / per_leg), 0, LEGS))
    return band, legs, drawn


def fit_ripple(times, spans):
    """Least-squares sine at the ripple frequency with free phase and offset; amplitude and residual spread."""
    omega = 2 * np.pi * RIPPLE_HZ
    basis = np.column_stack([np.ones_like(times), np.sin(omega * times), np.cos(omega * times)])
    coefficients, *_ = np.linalg.lstsq(basis, spans, rcond=None)
    residual = spans - basis @ coefficients
    return float(np.hypot(coefficients[1], coefficients[2])), float(np.ptp(residual))


def main():
    params = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    state, quiescent = ldo_state(params, LOAD_GUESS, folder, params["vdd"])
    band, legs, drawn = search_codes(params, folder, state)

    # LDO state at the crest, at the current the oscillator drew at its band
    state, _ = ldo_state(params, drawn - quiescent, folder, params["vdd"] + RIPPLE_PP / 2)
    found, _ = oscillator_run(band, legs, params, folder, "ripple", QUIET_STOP + RIPPLE_WINDOW, STEP,
                              QUIET_STOP, state, QUIET_SETTLE, timeout=RIPPLE_TIMEOUT_S)

    # The LDO is still settling by a millivolt or so before the sine starts, so its slow drift comes out with
    # a straight-line fit and only the spread around it counts as the numerical floor.
    quiet_edges = found[found <= QUIET_STOP]
    if quiet_edges.size < 0.8 * (QUIET_STOP - QUIET_SETTLE) / TARGET_PERIOD:
        raise SimulationError(f"ripple run: only {quiet_edges.size} edges before the sine")
    quiet_spans = np.diff(quiet_edges)
    middles = (quiet_edges[1:] + quiet_edges[:-1]) / 2
    quiet = float(np.ptp(quiet_spans - np.polyval(np.polyfit(middles, quiet_spans, 1), middles)))

    # ripple window
    found = found[found >= QUIET_STOP]
    if found.size < 0.8 * RIPPLE_WINDOW / TARGET_PERIOD:
        raise SimulationError(f"ripple run: only {found.size} edges in the window")
    spans = np.diff(found)
    amplitude, residual = fit_ripple((found[1:] + found[:-1]) / 2, spans)

    print(f"band = {band}")
    print(f"fine_legs = {legs}")
    print(f"period_ps = {quiet_spans.mean() * 1e12:.6g}")
    print(f"dco_current_ma = {(drawn - quiescent) * 1e3:.6g}")
    print(f"ripple_amplitude_ps = {amplitude * 1e12:.6g}")
    print(f"ripple_residual_ps = {residual * 1e12:.6g}")
    print(f"period_spread_quiet_ps = {quiet * 1e12:.6g}")
    print(f"period_jitter_pp_ps = {(2 * amplitude + residual - quiet) * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, JitterError, OSError, ValueError) as failure:
        print(f"ripple bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
