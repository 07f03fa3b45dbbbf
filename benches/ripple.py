"""Ripple bench: period jitter that a 35 mV pp, 10 MHz rail sine adds to the DCO at its 3.0 GHz codes."""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_decks import boot_load, held_nodes, held_values  # noqa: E402
from periodjitter import JitterError, edges, periods  # noqa: E402
from spicerun import SimulationError, corner, header, read_raw, read_wrdata, run  # noqa: E402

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

# Runs, in seconds of simulated time. The DCO starts on a dco_en edge at START, and its periods are regular
# from its first full cycle, so every run reads the edges from SETTLED on. The two band runs stop at
# COARSE_STOP and the trial run of the fine code at SLOPE_STOP. The run at mid fine code lasts PATTERN
# periods and a half after SETTLED. The ripple run holds the rail at the sine's crest until QUIET_STOP,
# measures its period over the first PATTERN periods after SETTLED, then lets the sine run for the window.
START = 100e-12
SETTLED = 0.3e-9
COARSE_STOP = 1.4e-9
SLOPE_STOP = 1.6e-9
QUIET_STOP = 3.4e-9
RIPPLE_WINDOW = 0.5 / RIPPLE_HZ
# The prescaler divides by 8, so the load on out repeats every 8 periods, and single periods differ by about
# 0.35 ps in that pattern. A mean over 8 periods takes every phase once, and the ripple fit carries the
# pattern as its own term.
PATTERN = 8
# The fit needs most of the half ripple period to place the sine's phase.
MINIMUM_SPAN = 0.4 / RIPPLE_HZ
# Fine legs that move the period as far as one band, to size the first fine step: about 62 at tt and 71 at ss
# near 3.0 GHz.
LEGS_PER_BAND = 66
# A 1 ps step is over 300 steps a cycle at 3.0 GHz.
STEP = 1e-12
DRIVE_RESISTANCE = 1e3
# Only the band runs start from the LDO state at this load. They measure the real one.
LOAD_GUESS = 0.3e-3
# The search runs start from uic, so the nodes of the DCO and its loads charge from vdco before the enable
# edge. The snapshot of the stopped domain is read at the same time.
PRECHARGE = START - 5e-12
# Nets that the snapshot does not hold: the LDO's own, which start from its state, and the bench's sources
UNHELD = ("xldo.", "vdco", "vdd", "vref", "start_source")
# The ripple run starts where the LDO holds the running load, and its vdco over the quiet pattern must come
# within this of that state. A millivolt moves the period by about 0.75 ps at ss.
START_OFFSET = 0.2e-3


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


def ldo_subckt():
    """Ports and body lines of the netlisted ldo."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no .subckt ldo in the netlist")
    return found.group(1).split(), found.group(2).splitlines()


def ldo_nets():
    """Internal nets of the netlisted ldo, for its initial state."""
    ports, body = ldo_subckt()
    ports = set(ports)
    nets = set()
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] in "*$+.":
            continue
        count = 4 if fields[0][0].upper() == "N" else 2
        nets.update(fields[1:1 + count])
    return sorted(nets - ports - {"0"})


def ldo_state(params, load, folder, rail):
    """DC state of the LDO alone at a steady rail and load, to start the oscillator runs from."""
    nets = ldo_nets()
    probes = ["v(vdco)", "v(vref)"] + [f"v(xldo.{net})" for net in nets]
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
    return state


def fine_bits(legs):
    """Leg count spread over the stages as the logic does it: stage i takes (legs + i) // 8 legs."""
    if not 0 <= legs <= LEGS:
        raise SimulationError(f"fine leg count {legs} out of range")
    bits = []
    for stage in range(STAGES):
        code = (legs + stage) // STAGES
        bits += [(code >> k) & 1 for k in range(4)]
    return bits


def deck(band, legs, params, name, stop, step, ripple_start, ldo_state, cells, held=None, load=None,
         snapshot=False):
    """LDO on the rail powering the DCO and its loads, every control input from a buffer on the same rail.

    The search runs (no cells) hold the rail at the sine's crest, where the ripple run's quiet stretch is, and
    read the current the DCO and its loads draw from vdco through a 0 V source between the LDO's output and
    vdco, since the LDO's rail current also carries the charging of its output capacitor. The ripple run has
    no such source.

    A snapshot run writes every node of the stopped domain. With held (those nodes) and load (the running
    domain's current) the run starts from an operating point instead of uic."""
    vdd = params["vdd"]
    crest = vdd + RIPPLE_PP / 2
    lines = [f"* ripple bench, {name}", header(["dco", "divider"]), driver_cells() if cells else ""]
    # Before its delay the sine source holds the value at its starting phase, so a 90 degree phase keeps the
    # rail at the crest until ripple_start, and the sine then leaves it with zero slope. The LDO has a source
    # of its own on the same waveform.
    if ripple_start is None:
        wave = f"dc {crest:.6g}"
    else:
        wave = f"dc {vdd} sin({vdd} {RIPPLE_PP / 2} {RIPPLE_HZ:g} {ripple_start:g} 0 90)"
    output = "vdco" if cells else "vdco_ldo"
    lines += [f"Vrail vdd 0 {wave}",
              f"Vrail_ldo vdd_ldo 0 {wave}",
              "Vref vref_source 0 dc {vref}",
              "Rref vref_source vref {10k*rscale}",
              f"Xldo vdd_ldo 0 vref code_high {output} ldo"]
    if not cells:
        lines.append("Vload vdco_ldo vdco dc 0")

    levels = {"prop_en": 0, "bb_now": 0}
    levels.update({f"b{k}": (band >> k) & 1 for k in range(5)})
    levels.update({f"f{k}": bit for k, bit in enumerate(fine_bits(legs))})
    line = {net: "code_high" if level else "code_low" for net, level in levels.items()}

    # The search runs have a steady rail at the crest and take the levels through a resistance. The ripple run
    # uses the cells.
    if cells:
        lines += [f"Xdrive_high 0 vdd vdd code_high {HIGH_DRIVER}", f"Xdrive_low 0 vdd 0 code_low {LOW_DRIVER}"]
    else:
        lines += [f"Rdrive_high vdd code_high {DRIVE_RESISTANCE:g}", f"Rdrive_low 0 code_low {DRIVE_RESISTANCE:g}"]

    # dco_en from a real-edged source through a resistance
    high = vdd if cells else crest
    lines += [f"Vstart start_source 0 dc 0 pulse(0 {high:.6g} {START} 20p 20p 1 2)",
              f"Rstart start_source start_in {DRIVE_RESISTANCE:g}"]
    lines.append(f"Xdrive_dco_en 0 vdd start_in dco_en {START_DRIVER}" if cells else "Rstart_short start_in dco_en 1")

    codes = " ".join(line[f"b{k}"] for k in range(5)) + " " + " ".join(line[f"f{k}"] for k in range(32))
    lines.append(f"Xdco dco_en {codes} {line['bb_now']} {line['prop_en']} out vdco 0 dco")
    lines += loads()

    # The full deck has no operating point that ngspice finds reliably from nothing. The search runs and the
    # snapshot start from uic with the LDO at its own DC state and let the rest charge before the enable edge.
    state = dict(ldo_state)
    if not cells:
        state["vdco_ldo"] = state["vdco"]
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in state.items()))

    # The ripple run holds every node where the snapshot left it and finds its operating point from there,
    # with the running domain's current drawn from vdco until the ring starts. The earlier start from uic,
    # with the LDO lifted by the precharge drop, left vdco 38 uV high at ss and drifting 1.5 uV over the
    # window (ripple bench against rehearsal I, ss, 2026-12-23).
    #
    # The boot load fades out as dco_en rises to half the rail. dco_en follows the rippled rail, and a load
    # scaled to the crest drew 2.6 % of the running load again at every trough.
    start = "uic"
    if held is not None:
        lines += held_nodes(held)
        lines.append(boot_load("vdco", "dco_en", load, vdd / 2))
        start = ""

    # KLU runs this deck 7 % faster and moves no edge by more than 1e-4 ps. The looser vntol and abstol take
    # 5 % fewer Newton iterations; over the whole ripple run at tt they moved single periods by at most 0.022 ps
    # (0.009 ps rms) and the figure by -0.03 ps. Keeping only the vectors that are read spares the ripple run
    # 1.6 GB of waveforms in memory and moves nothing.
    lines += [".options klu vntol=1e-5 abstol=1e-10"]
    if snapshot:
        lines += [".control", "set num_threads=1", "set filetype=binary", f"tran {step:g} {stop:g} 0 {step:g} uic",
                  f"write {name}.raw all", "quit", ".endc", ".end"]
        return "\n".join(lines)
    probes = "v(out) v(vdco)" + ("" if cells else " i(Vload)")
    lines += [f".save {probes}", ".control", "set num_threads=1",
              f"tran {step:g} {stop:g} 0 {step:g} {start}".rstrip(),
              f"wrdata {name}.txt {probes}",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def loads():
    """The DCO's own next stages: prescaler, divider and output gate, enabled and running."""
    return ["Xprescaler out code_high q0 q1 q2 q3 pclk vdco 0 prescaler",
            "Xdivider out code_low code_low code_low code_low fb fb_b vdco 0 divider",
            "Xoutgate out code_high dco_en ack gated vdco 0 outgate"]


def oscillator_run(band, legs, params, folder, name, stop, step, ripple_start, state, cells=True, held=None,
                   load=None):
    """Rising edges of out, the time points, vdco and, for a search run (no cells), the current into vdco."""
    run(deck(band, legs, params, name, stop, step, ripple_start, state, cells, held, load), name, folder)
    t, columns = read_wrdata(folder / f"{name}.txt", 2 if cells else 3)
    return edges(t, columns[0], params["vref"] / 2), t, columns[1:]


def mean_period(found, start, name, count=None):
    """Mean period of the edges from start on, or of the first count periods from start."""
    found = found[found >= start]
    least = 2 if count is None else max(count + 1, 2)
    if found.size < least:
        raise SimulationError(f"{name}: {found.size} edges after {start * 1e9:g} ns, need {least}")
    if count is not None:
        found = found[:least]
    return float(np.diff(found).mean())


def vdco_nodes():
    """LDO nodes that sit on vdco at DC: reached from its vdco port through resistors alone, and carrying
    nothing else but capacitors and gates."""
    ports, body = ldo_subckt()
    if len(ports) != 5:
        raise SimulationError(f"the ldo has ports {ports}, expected vdd vss vref en vdco")
    output = ports[4]

    lines = []
    for line in body:
        line = line.split(" $")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0] not in "*$.":
            lines.append(line)

    # A node is free if no terminal on it carries DC current other than a resistor's.
    resistors = []
    direct = set()
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        kind = fields[0][0].upper()
        if kind == "R":
            resistors.append((fields[1], fields[2]))
        elif kind == "C":
            continue
        elif kind in "NM":
            direct.update([fields[1], fields[3], fields[4]])
        elif kind == "X":
            direct.update(fields[1:-1])
        else:
            direct.update(fields[1:3])
    nodes = {node for pair in resistors for node in pair}
    free = nodes - direct - set(ports) - {"0"}

    # Each group of free nodes joined by resistors is on vdco if its only way out is the vdco port.
    kept = set()
    left = set(free)
    while left:
        group, reach, todo = set(), set(), [left.pop()]
        while todo:
            node = todo.pop()
            group.add(node)
            for a, b in resistors:
                for near, far in ((a, b), (b, a)):
                    if near == node:
                        if far in free and far not in group:
                            left.discard(far)
                            todo.append(far)
                        elif far not in free:
                            reach.add(far)
        if reach == {output}:
            kept |= group
    return sorted(kept)


def lift(state, drop):
    """LDO state with vdco and every node that sits on it at DC (the output capacitor's) raised by drop."""
    lifted = dict(state)
    lifted["vdco"] += drop
    for node in vdco_nodes():
        key = f"xldo.{node}"
        if key not in state:
            raise SimulationError(f"the LDO state has no {key}")
        if abs(state[key] - state["vdco"]) > 1e-3:
            raise SimulationError(f"{key} sits {(state[key] - state['vdco']) * 1e3:.3f} mV from vdco at DC")
        lifted[key] += drop
    return lifted


def measure(band, legs, params, folder, state, stop, count=None):
    """Mean period, mean current into vdco over the same whole periods, and the drop of vdco before the start.

    The drop is what vdco loses while the nodes of the DCO and its loads charge from zero before the enable
    edge."""
    name = f"search_b{band}_f{legs}"
    found, t, (vdco, current) = oscillator_run(band, legs, params, folder, name, stop, STEP, None, state,
                                               cells=False)
    period = mean_period(found, SETTLED, name, count)
    window = found[found >= SETTLED]
    if count is not None:
        window = window[:count + 1]
    inside = (t >= window[0]) & (t <= window[-1])
    load = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    drop = state["vdco"] - float(np.interp(PRECHARGE, t, vdco))
    if abs(drop) > 0.005:
        raise SimulationError(f"{name}: vdco moved by {-drop * 1e3:.3f} mV before the enable edge")
    return period, float(load), drop, found


def search_codes(params, folder, rail):
    """Band by the slope between two bands at mid fine code, then the fine leg count by a secant.

    The two band runs start the LDO at LOAD_GUESS, and only choose the band and measure the load. Every run
    after them starts the LDO at the load that the band runs give for the target period, lifted by their
    drop before the enable edge, so the periods that choose the codes are read on a settled LDO. Also returns
    the load that the DCO and its loads draw at the chosen codes."""
    low, high = 0, 8
    state = ldo_state(params, LOAD_GUESS, folder, rail)
    period_low, load_low, drop_low, _ = measure(low, 60, params, folder, state, COARSE_STOP)
    period_high, load_high, drop_high, _ = measure(high, 60, params, folder, state, COARSE_STOP)
    per_band = (period_high - period_low) / (high - low)
    if per_band <= 0:
        raise SimulationError("the DCO period does not grow with the band")
    band = int(np.clip(round(low + (TARGET_PERIOD - period_low) / per_band), 0, 31))

    # The load follows the frequency closely, so it is taken on the line through the two band runs.
    slope = (load_high - load_low) / (1 / period_high - 1 / period_low)
    load = load_low + slope * (1 / TARGET_PERIOD - 1 / period_low)
    drop = drop_low + (band - low) * (drop_high - drop_low) / (high - low)
    state = lift(ldo_state(params, load, folder, rail), drop)

    def mid_run(band):
        expected = max(period_low + (band - low) * per_band, TARGET_PERIOD)
        return measure(band, 60, params, folder, state, SETTLED + (PATTERN + 1.5) * expected, PATTERN)

    period_mid, load_mid, _, mid = mid_run(band)
    for _ in range(2):
        if abs(period_mid - TARGET_PERIOD) <= 0.5 * per_band:
            break
        band = int(np.clip(band + round((TARGET_PERIOD - period_mid) / per_band), 0, 31))
        period_mid, load_mid, _, mid = mid_run(band)

    # A step of a few legs is taken on the guessed slope alone. A longer one is run, and the final count
    # comes from the secant between the two runs, because the period grows faster with the legs toward the
    # top of the fine code (at tt 0.26 ps a leg just above mid code, but 0.32 on average from 60 to 120).
    guess = per_band / LEGS_PER_BAND
    step = round((TARGET_PERIOD - period_mid) / guess)
    if abs(step) <= 2:
        return band, 60 + step, load_mid
    trial = int(np.clip(60 + step, 0, LEGS))
    _, load_trial, _, found = measure(band, trial, params, folder, state, SLOPE_STOP)

    # Both runs start alike, so over the same count of early periods the prescaler's pattern moves both alike.
    count = min(found[found >= SETTLED].size, mid[(mid >= SETTLED) & (mid <= SLOPE_STOP)].size) - 1
    per_leg = (mean_period(found, SETTLED, f"fine {trial}", count)
               - mean_period(mid, SETTLED, "fine 60", count)) / (trial - 60)
    if per_leg <= 0:
        raise SimulationError("the DCO period does not grow with the fine code")
    legs = int(np.clip(round(60 + (TARGET_PERIOD - period_mid) / per_leg), 0, LEGS))
    return band, legs, load_mid + (legs - 60) * (load_trial - load_mid) / (trial - 60)


def stopped_domain(band, legs, params, folder, state):
    """Node voltages of the ripple deck with the ring stopped, after a run from uic up to just before the
    enable edge, less the LDO's and the bench's sources."""
    name = "ripple_snapshot"
    run(deck(band, legs, params, name, PRECHARGE, STEP, QUIET_STOP, state, True, snapshot=True), name, folder)
    return held_values(read_raw(folder / f"{name}.raw"), UNHELD)


def start_offset(t, vdco, found, held):
    """Mean vdco over the periods between the given edges, less the vdco that the start held."""
    t = np.asarray(t, dtype=float)
    vdco = np.asarray(vdco, dtype=float)
    found = np.asarray(found, dtype=float)
    if t.shape != vdco.shape or t.size < 2 or found.size < 2:
        raise SimulationError(f"start offset: {t.size} time points, {vdco.size} vdco samples, {found.size} edges")
    if not (np.all(np.isfinite(vdco)) and np.all(np.isfinite(found))) or found[0] < t[0] or found[-1] > t[-1]:
        raise SimulationError("start offset: edges outside the run or samples not finite")
    return float(np.mean(cycle_means(t, vdco, found)) - held)


class RippleError(ValueError):
    pass


class RippleFit(NamedTuple):
    amplitude: float
    phase_deg: float
    pattern: float
    residual: float


def fit_ripple(times, values, sine_start):
    """Split a series taken once a period into an offset, the prescaler's pattern, a sine at the ripple
    frequency and what is left.

    The rail is at its crest at sine_start and follows a cosine from there. The phase is how far the series'
    sine lags that cosine. No drift term is fitted: over half a ripple period a straight line takes much of
    the sine itself (0.34 of 0.86 ps at ss), and from the settled start the same deck without the sine drifts
    0.0001 ps over the window (ripple bench and a quiet run of its deck, ss, 2026-12-23)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise RippleError(f"{times.shape} times for {values.shape} values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RippleError("the series holds NaN or infinite values")
    if times.size and times[0] < sine_start:
        raise RippleError(f"a sample at {times[0] * 1e9:g} ns, before the sine starts at {sine_start * 1e9:g} ns")
    span = times[-1] - times[0] if times.size else 0.0
    if span < MINIMUM_SPAN or times.size < 4 * PATTERN:
        raise RippleError(f"{times.size} samples over {span * 1e9:.3g} ns, need {4 * PATTERN} over "
                          f"{MINIMUM_SPAN * 1e9:.3g} ns")

    # One column for each place in the pattern but the first, which the offset carries.
    phase = 2 * np.pi * RIPPLE_HZ * (times - sine_start)
    place = np.arange(times.size) % PATTERN
    pattern = [(place == k).astype(float) for k in range(1, PATTERN)]
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)] + pattern)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients

    steps = np.concatenate([[0.0], coefficients[3:]])
    return RippleFit(amplitude=float(np.hypot(coefficients[1], coefficients[2])),
                     phase_deg=float(np.degrees(np.arctan2(coefficients[2], coefficients[1]))),
                     pattern=float(np.ptp(steps)),
                     residual=float(np.ptp(residual)))


def ripple_jitter(edge_times, sine_start):
    """Period jitter that the rail sine adds, from the rising edges after it starts, with the fit behind it.

    The figure is the peak-to-peak of the period's 10 MHz component over a whole ripple period, plus the
    peak-to-peak of what the fit leaves. The prescaler's pattern is fitted alongside the sine and left out.
    At ss what is left is 0.09 ps, of which 0.03 ps is the scatter of the 1 ps step and the rest the LDO's
    decaying response to the sine's start (fitted with the sine, a 30 ns decay leaves 6 uV of vdco and a
    second harmonic 18 uV). Neither belongs to the steady ripple, so the figure is an upper bound."""
    spans = periods(edge_times)
    found = np.asarray(edge_times, dtype=float)
    fit = fit_ripple((found[1:] + found[:-1]) / 2, spans, sine_start)
    return 2 * fit.amplitude + fit.residual, fit


def cycle_means(t, v, found):
    """Mean of v over each period between successive edges."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    return np.diff(np.interp(found, t, integral)) / np.diff(found)


def main():
    params = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    crest = params["vdd"] + RIPPLE_PP / 2
    band, legs, load = search_codes(params, folder, crest)

    # settled start: LDO state at the crest and the chosen codes' load, the stopped domain from its snapshot
    state = ldo_state(params, load, folder, crest)
    held = stopped_domain(band, legs, params, folder, state)
    found, t, (vdco,) = oscillator_run(band, legs, params, folder, "ripple", QUIET_STOP + RIPPLE_WINDOW, STEP,
                                       QUIET_STOP, state, held=held, load=load)

    # period at the crest, over one whole pattern before the sine
    quiet_edges = found[(found >= SETTLED) & (found <= QUIET_STOP)][:PATTERN + 1]
    if quiet_edges.size < PATTERN + 1:
        raise SimulationError(f"ripple run: only {quiet_edges.size} edges before the sine, need {PATTERN + 1}")
    offset = start_offset(t, vdco, quiet_edges, state["vdco"])
    if abs(offset) > START_OFFSET:
        raise SimulationError(f"ripple run: vdco sits {offset * 1e3:.3f} mV from the LDO state before the sine")

    # ripple window
    window = found[found >= QUIET_STOP]
    if window.size < 0.8 * RIPPLE_WINDOW / TARGET_PERIOD:
        raise SimulationError(f"ripple run: only {window.size} edges in the window")
    jitter, fit = ripple_jitter(window, QUIET_STOP)
    supply = fit_ripple((window[1:] + window[:-1]) / 2, cycle_means(t, vdco, window), QUIET_STOP)

    print(f"band = {band}")
    print(f"fine_legs = {legs}")
    print(f"period_ps = {np.diff(quiet_edges).mean() * 1e12:.6g}")
    print(f"dco_current_ma = {load * 1e3:.6g}")
    print(f"start_offset_mv = {offset * 1e3:.6g}")
    print(f"ripple_amplitude_ps = {fit.amplitude * 1e12:.6g}")
    print(f"ripple_phase_deg = {fit.phase_deg:.6g}")
    print(f"ripple_residual_ps = {fit.residual * 1e12:.6g}")
    print(f"pattern_pp_ps = {fit.pattern * 1e12:.6g}")
    print(f"vdco_ripple_pp_mv = {2 * supply.amplitude * 1e3:.6g}")
    print(f"period_jitter_pp_ps = {jitter * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, JitterError, RippleError, OSError, ValueError) as failure:
        print(f"ripple bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
