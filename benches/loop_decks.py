"""Decks of the loop bench: the logic through d_cosim, the reference, the settling run and the transistor run."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from spicerun import ROOT, SimulationError

N = 12
T_REF = 4e-9
T_TARGET = T_REF / N
SETTLE_ERROR = 30e-12          # fb late at the first decision of the settling run
# fb before the detector's fitted flip point at the first decision of the transistor run. The preset centres the
# ring between its two proportional states, so the loop pulls in at about N P / 2 plus the integral path, 1.4 to
# 1.9 ps a cycle, and 12 ps gives six to eight cycles of pull-in. Thirteen cycles leave four or more after the
# first flip for the jitter.
TRANSISTOR_ERROR = 12e-12
SETTLE_LIMIT = 0.4e-6          # the settling run gives up here, over twice its lock time at every corner
LOCK_HOLD = 12 * T_REF         # lock must stay up this long
# The N-step run is read up to the cycle where the loop is back in tracking, 100 ps after its reference edge, and
# prop_en rises some 40 ps after that edge, so the run stops a little after.
N_STEP_TAIL = 0.5e-9
N_STEP_TO = 13                 # the N step: N changes from N to N_STEP_TO on reference edge N_STEP_CYCLE
N_STEP_CYCLE = 1
N_STEP_CYCLES = 250            # the model's N step runs this many reference cycles
N_STEP_LIMIT = 1.5e-6          # the settling run's N step gives up here
TRANSISTOR_CYCLES = 13
# The transistor run goes on past TRANSISTOR_CYCLES until its decision has changed LIMIT_TURNS times and
# JITTER_CYCLES cycles have followed the first change, which at ff with its slow limit cycle took more than
# thirteen cycles. The control script counts the decisions, so the stop needs no time guessed ahead.
LIMIT_TURNS = 3
JITTER_CYCLES = 4              # the shortest window for period jitter after the first flip
TRANSISTOR_CAP = 24            # reference cycles at most
TRANSISTOR_LIMIT = (TRANSISTOR_CAP + 3) * T_REF
DECISION_READ = 1.0e-9         # bb_now is read this long after its reference edge
DECISION_TAIL = 1.6e-9         # a decision is kept once the run has gone on this long after its reference edge
# Every run keeps one step of at most 1 ps. A step of 0.5 ps moves the ring's period by 0.3 ps, which is a
# frequency step of 3.6 ps a reference cycle for the loop, twice its proportional correction. At 1 ps the
# periods of a free ring scatter by about 0.1 ps more than at 0.5 ps, which the jitter figure carries.
# These tolerances cut the transistor run's CPU by a tenth and moved the ring's period by 0.014 ps. KLU on
# the transistor deck gained 2 % in an earlier measurement and 8 % over the run's first 3 ns at tt on
# 2026-12-24, with the same 3414 time points and 10100 iterations as the default solver and every saved node
# within 1 uV. It halved the speed of the settling deck, and on 2026-12-24 had not finished it in four times
# the default solver's CPU, so only the transistor decks take it.
OPTIONS = ".options vntol=1e-5 abstol=1e-10 reltol=2e-3"
TRANSISTOR_OPTIONS = OPTIONS + " klu"
BOOT_PERIOD = 40e-12           # logic clock through reset and the preset writes
BOOT_CYCLES = 32             # the N-step run writes nine registers before the ring starts, at 0.9 ns
RESET_END = 0.1e-9
RAMP = 20e-12                  # reference edge, 0 to 100 %
LOGIC_DELAY = 30e-12           # clock to output of the logic
BRIDGE_EDGE = 15e-12           # rise and fall of logic outputs, like the cells'
CODE_R = 2e3                   # output resistance of a logic driver
FLOP_DELAY = 3e-12             # clock to output of the behavioural divider flop alone
POWER_ON = 0.45e-9             # the bench holds the LDO enabled and the divider cleared until here
SNAPSHOT = 0.3e-9              # the transistor deck's nodes are read this long after a zero start, ring stopped

LEAVES = ["ldo", "dco_fine", "dco_prop", "dco_coarse", "dco_mux", "prescaler", "capture", "div23",
          "sense_amp", "retime", "refbuf", "outgate", "lvlshift", "outbuf"]
PARENTS = ["dco", "divider", "amadco_analog"]

REG_CONTROL, REG_SET_BAND, REG_SET_FINE, REG_SET_FRAC = 0x10, 0x11, 0x12, 0x13
REG_RESTORE_BIT = 0b1000
REG_CALIBRATION = {"diff": 0x14, "n": 0x15, "period": 0x16, "span_low": 0x17, "span_high": 0x18}

# logic vectors as the wrapper declares them
INPUTS = ["clk_ref", "reset", "bb", "pclk", "strobe", "phase0", "phase1", "phase2", "phase3", "gate_ack", "dco",
          "model_mode", "in_lock", "boot", "boot_clk"]
FINE_BITS = [f"f{i}" for i in range(32)]
CONTROL_BITS = ["b0", "b1", "b2", "b3", "b4", "dco_en", "prop_en", "ldo_en", "div_sync", "gate_en",
                "p0", "p1", "p2", "lock", "halted", "fb_next"]


def legs_to_fine(legs):
    """Stage i gets floor((f + i) / 8) legs, as the logic spreads them."""
    return [(legs + i) // 8 for i in range(8)]


# logic build

def build_logic(folder, band, legs, fraction, divider_first, restore=(), n_new=N, step_cycle=0):
    """Verilator library of the wrapper around the RTL, with the preset writes compiled in.

    restore holds (address, value) writes of a calibration that the start restores; N moves to n_new on
    reference edge step_cycle after the ring starts, and 0 keeps it."""
    if not 2 <= divider_first <= N + 1:
        raise SimulationError(f"the divider's first edge comes on ring edge {divider_first}, outside 2 to {N + 1}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        shutil.rmtree(stale) if stale.is_dir() else stale.unlink()
    control = 0b10 | (REG_RESTORE_BIT if restore else 0)
    writes = [(REG_SET_BAND, band), (REG_SET_FINE, legs), (REG_SET_FRAC, fraction), *restore, (REG_CONTROL, control)]
    entries = ", ".join(f"{{5'd{address}, 16'd{value}}}" for address, value in writes)
    (folder / "loop_preset.svh").write_text(
        f"localparam int PRESET_WRITES = {len(writes)};\n"
        f"localparam logic [3:0] PRESET_N = 4'd{N};\n"
        f"localparam logic [3:0] N_NEW = 4'd{n_new};\n"
        f"localparam int STEP_CYCLE = {step_cycle};\n"
        f"localparam logic [3:0] RESTART_COUNT = 4'd{N + 1 - divider_first};\n"
        f"localparam logic [20:0] PRESET [PRESET_WRITES] = '{{{entries}}};\n")
    sources = [str(ROOT / "benches" / "cosim" / "loop_cosim.sv")]
    for line in (ROOT / "rtl" / "files.f").read_text().split():
        path = Path(line) if Path(line).is_absolute() else ROOT / line
        if not path.exists():
            raise SimulationError(f"rtl/files.f names {line}, which is missing")
        sources.append(str(path))
    command = ["ngspice", "-b", "/usr/local/share/ngspice/scripts/vlnggen", "--", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "loop_cosim", f"+incdir+{folder}", *sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    library = folder / ".so"
    if done.returncode != 0 or not library.exists() or "%Error" in done.stdout + done.stderr:
        raise SimulationError(f"Verilator build failed; see {folder / 'build.log'}")
    library.rename(folder / "loop_cosim.so")
    return folder / "loop_cosim.so", port_order(folder / "_obj_dir")


def port_order(objects):
    """d_cosim lists the output vectors in the order vlnggen found them, each most significant bit first."""
    found = {}
    for kind in ("inputs", "outputs"):
        names = re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", (objects / f"{kind}.h").read_text())
        found[kind] = [(name, int(msb), int(lsb)) for name, msb, lsb in names]
    if found["inputs"] != [("din", len(INPUTS) - 1, 0)]:
        raise SimulationError(f"unexpected wrapper inputs {found['inputs']}")
    bits = {"fine_out": FINE_BITS, "ctl_out": CONTROL_BITS}
    order = []
    for name, msb, lsb in found["outputs"]:
        if name not in bits or msb - lsb + 1 != len(bits[name]):
            raise SimulationError(f"unexpected wrapper output {name}[{msb}:{lsb}]")
        order += list(reversed(bits[name]))
    return order


def logic_block(library, outputs, vdd, model_mode, in_lock=False):
    """The logic between bridges: every delay set, edges like the cells'."""
    low, high = 0.35 * vdd, 0.65 * vdd
    ins = " ".join(f"d_{name}" for name in reversed(INPUTS))
    outs = " ".join(f"d_{name}" for name in outputs)
    # Verilator has two states and starts every output at 0, and d_cosim sends a line only when it
    # changes, so a line still unknown to the bridge is one that the logic has held low since time zero.
    lines = [
        f".model to_logic adc_bridge in_low={low:.4g} in_high={high:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 input_load=1e-15 "
        f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g}",
        f".model logic_core d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.3g} queue_size=512",
        f"Vmode mode 0 {vdd if model_mode else 0}",
        f"Vin_lock in_lock 0 {vdd if in_lock else 0}",
    ]
    sources = {"gate_ack": "ack_hi", "dco": "dco_hi", "model_mode": "mode", "pclk": "pclk_hi",
               "strobe": "strobe_hi"}
    for name in INPUTS:
        source = sources.get(name, name.replace("phase", "ph_hi"))
        lines.append(f"Aa_{name} [{source}] [d_{name}] to_logic")
    lines.append(f"Alogic [{ins}] [{outs}] logic_core")
    for name in outputs:
        lines.append(f"Ad_{name} [d_{name}] [l_{name}] from_logic")
    return "\n".join(lines)


# reference and start-up

def reference(vdd):
    """The 250 MHz reference through 50 ohm, its phase set by the control script once the ring starts."""
    return "\n".join([
        f"Vslow refsrc 0 pulse(0 {vdd:.4g} 1 {RAMP:.3g} {RAMP:.3g} {T_REF / 2 - RAMP:.4g} {T_REF:.4g})",
        "Rsource refsrc refpad 50",
        "Cpad refpad 0 0.5f",
    ])


def boot(vdd):
    """A fast clock for the logic's reset and preset writes, which the wrapper drops once dco_en rises."""
    points, t = ["0 0"], 0.02e-9
    for _ in range(BOOT_CYCLES):
        points += [f"{t:.6e} 0", f"{t + 5e-12:.6e} {vdd:.4g}", f"{t + BOOT_PERIOD / 2:.6e} {vdd:.4g}",
                   f"{t + BOOT_PERIOD / 2 + 5e-12:.6e} 0"]
        t += BOOT_PERIOD
    return "\n".join([
        f"Vboot_clk boot_clk 0 pwl({' '.join(points)})",
        f"Vboot boot 0 pwl(0 {vdd:.4g} {t:.6e} {vdd:.4g} {t + 5e-12:.6e} 0)",
        f"Vreset reset 0 pwl(0 {vdd:.4g} {RESET_END:.4g} {vdd:.4g} {RESET_END + RAMP:.4e} 0)",
    ])


def control(vdd, t_stop, saves, mode, fit, lead, target, raw, start="uic", options=OPTIONS):
    """Wait for the ring to start, place the reference so that the first feedback edge comes target after it,
    then run on.

    The feedback edge is placed from the fits, lead after the ring's first edge. The settling run ("settle")
    stops once lock has held for LOCK_HOLD; the N-step run ("n_step") N_STEP_TAIL after the loop has left
    tracking after the step and come back into the bang-bang window; the transistor run ("transistor") once
    its decisions show the limit cycle (decided_cycles). Every stop tests for a time past its mark, which a
    step cannot jump over."""
    half = vdd / 2
    period = fit["period_start"]
    lines = [
        options,
        ".control",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"stop when v(l_dco_en) > {half:.4g}",
        f"tran 0.5p {t_stop:.4e} 0 1p {start}",
        f"meas tran enable_at when v(l_dco_en)={half:.4g} rise=1",
        "delete all",
        "stop when v(dco_out) > 0.3",
        "resume",
        "meas tran ring_first when v(dco_out)=0.3 rise=1 td=$&enable_at",
        f"let feedback_edge = ring_first + {lead:.6e}",
        f"let slow_delay = feedback_edge - {target:.6e} - {fit['refbuf_delay']:.6e} - {RAMP / 2:.4g}",
        "if slow_delay < ring_first + 50p",
        f"  let feedback_edge = feedback_edge + {N * period:.6e}",
        f"  let slow_delay = slow_delay + {N * period:.6e}",
        "end",
        f"alter @vslow[pulse] = [ 0 {vdd:.4g} $&slow_delay {RAMP:.3g} {RAMP:.3g} {T_REF / 2 - RAMP:.4g} {T_REF:.4g} ]",
        "echo placed $&enable_at $&ring_first $&feedback_edge $&slow_delay",
        "delete all",
    ]

    def run_for(span):
        return ["let now = time[length(time) - 1]", f"let mark = now + {span:.4g}", "delete all",
                "stop when time > $&mark", "resume"]

    if mode == "settle":
        lines += [f"stop when v(l_lock) > {half:.4g}", "resume",
                  "let now = time[length(time) - 1]", f"if now < {t_stop * 0.999:.4e}",
                  *[f"  {line}" for line in run_for(LOCK_HOLD)], "end"]
    elif mode == "n_step":
        lines += [f"let mark = feedback_edge + {(N_STEP_CYCLE + 1) * T_REF:.4g}", "stop when time > $&mark", "resume",
                  "delete all", f"stop when v(l_prop_en) < {half:.4g}", "resume", "delete all",
                  f"stop when v(l_prop_en) > {half:.4g}", "resume",
                  "let now = time[length(time) - 1]", f"if now < {t_stop * 0.999:.4e}",
                  *[f"  {line}" for line in run_for(N_STEP_TAIL)], "end"]
    elif mode == "transistor":
        lines += decided_cycles(half, target)
    else:
        raise ValueError(f"unknown run {mode}")
    lines += [f"write {raw} {' '.join(saves)}", "rusage all", ".endc"]
    return "\n".join(lines)


def decided_cycles(half, target):
    """Control lines that run the transistor run to its first TRANSISTOR_CYCLES decisions, then read each
    decision as the analysis does and run on a cycle at a time until the limit cycle's count is met, or to
    TRANSISTOR_CAP.

    Every stop puts a time point on its mark and moves the run's later steps by a little, so the first
    TRANSISTOR_CYCLES take one stop as before and are read only once it has passed."""
    return [
        f"let mark = feedback_edge + {(TRANSISTOR_CYCLES - 1) * T_REF + DECISION_TAIL:.4g}",
        "stop when time > $&mark",
        "resume",
        f"let reference_edge = feedback_edge - {target:.6e}",
        "let cycle = 0",
        "let turns = 0",
        "let flipped = -1",
        "let last = -1",
        f"while cycle lt {TRANSISTOR_CAP}",
        f"  let mark = feedback_edge + cycle * {T_REF:.4g} + {DECISION_TAIL:.4g}",
        "  if mark gt time[length(time) - 1]",
        "    delete all",
        "    stop when time > $&mark",
        "    resume",
        "  end",
        f"  let read = reference_edge + cycle * {T_REF:.4g} + {DECISION_READ:.4g}",
        "  meas tran decision find v(bb_now) at=$&read",
        f"  let decided = decision gt {half:.4g}",
        "  if last ge 0 and decided ne last",
        "    let turns = turns + 1",
        "    if flipped lt 0",
        "      let flipped = cycle",
        "    end",
        "  end",
        "  let last = decided",
        "  let cycle = cycle + 1",
        f"  if cycle ge {TRANSISTOR_CYCLES} and turns ge {LIMIT_TURNS} and cycle - 1 - flipped ge {JITTER_CYCLES}",
        "    break",
        "  end",
        "end",
        "echo decided $&cycle $&turns",
    ]


# the two decks

def start(c, logic_lines):
    """Supplies, reset and the logic, as both runs start."""
    vdd = c["vdd"]
    return "\n".join([
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vrefsrc vref_src 0 {c['vref']:.4g}",
        "Rvref vref_src vref 10k",
        boot(vdd),
        logic_lines,
        "* The LDO runs from the start, so vdco is at its preset voltage. The logic's reset drops ldo_en",
        "* before its first state raises it again, so the bench holds the enable until then.",
        f"Vpower_on power_on 0 pwl(0 {vdd:.4g} {POWER_ON:.4g} {vdd:.4g} {POWER_ON + BRIDGE_EDGE:.4e} 0)",
        "Bldo_en ldo_en_drive 0 V = max(v(l_ldo_en), v(power_on))",
        "Rldo_en ldo_en_drive ldo_en 500",
    ])


def common(c, logic_lines):
    return "\n".join([
        start(c, logic_lines),
        "Xldo vdd 0 vref ldo_en vdco ldo",
        "Xrefbuf refpad clk_ref vdd 0 refbuf",
        "Xsense clk_ref fb fb_b outp outn vdd 0 sense_amp",
        "Xretime outp outn clk_ref bb_now bb vdd 0 retime",
        "Rgate_en l_gate_en gate_en 500",
        "Xgate dco_out gate_en l_dco_en ack gated vdco 0 outgate",
        "Xshift_out gated gated_hi vdco vdd 0 lvlshift",
        "Xbuffer gated_hi out_clk vdd 0 outbuf",
        "Cspine out_clk 0 20f",
        "Xshift_ack ack ack_hi vdco vdd 0 lvlshift",
        "Xshift_dco dco_out dco_hi vdco vdd 0 lvlshift",
    ])


def settling_deck(c, fit, logic_lines, raw, mode="settle", slope="per_leg", t_stop=SETTLE_LIMIT, target=SETTLE_ERROR):
    """Transistor LDO, reference buffer, detector and output path around the fitted oscillator and dividers.

    slope names the fit's fine slope: the step at the preset's dithered leg, or the 16-leg slope for a run
    that moves far from the preset."""
    vdd = c["vdd"]
    band = " + ".join(f"{1 << i} * v(l_b{i})" for i in range(5))
    turn = 2 * np.pi * max(fit["divider_delay"] - FLOP_DELAY, 0) / fit["period"]
    centre = fit["legs"] + fit["fraction"] / 16
    base = (f"({fit['period']:.6e} + {fit[slope]:.6e} * (v(legs) - {centre:.4f})"
            f" + {fit['per_band']:.6e} * (v(band) - {fit['band']}))"
            f" * (1 - {fit['per_volt']:.6e} * (v(vdco) - {fit['vdco']:.6e}))")
    proportional = (f"{fit['prop']:.6e} * min(max(v(l_prop_en) * v(bb_now), 0), {vdd * vdd:.4g}) / {vdd * vdd:.4g}"
                    f" * (1 - {fit['per_volt']:.6e} * (v(vdco) - {fit['vdco']:.6e}))")
    body = [
        common(c, logic_lines),
        "* fitted oscillator: a rotating phasor whose rate follows T(b, f, vdco)",
        leg_count(vdd),
        f"Bband band 0 V = ({band}) / {vdd:.4g}",
        f"Bbase base 0 V = {base}",
        f"Bperiod period 0 V = v(base) + {proportional}",
        f"Brun run 0 V = min(max(v(l_dco_en) / {vdd:.4g}, 0), 1)",
        "Cx px 0 1p",
        "Cy py 0 1p",
        "Bx 0 px I = 1p * v(run) * (-6.283185307 * v(py) / v(period) + 0.2 / v(period) * v(px) * (1 - v(px)^2 - v(py)^2))",
        "By 0 py I = 1p * v(run) * (6.283185307 * v(px) / v(period) + 0.2 / v(period) * v(py) * (1 - v(px)^2 - v(py)^2))",
        ".ic v(px)=0 v(py)=-1",
        initial(fit["ldo"]),
        f".ic v(bb_now)=0 v(xretime.bbn)={vdd:.4g}",
        "Bhigh high 0 V = 0.5 + 0.5 * tanh(8 * v(py))",
        "Bdco dco_drive 0 V = v(vdco) * v(high)",
        "Rdco dco_drive dco_out 100",
        f"Bload vdco 0 I = v(run) * ({fit['load_static']:.6e} + {fit['load_charge']:.6e} / v(period))",
        "* divider output flop on the fitted count, clocked a fitted delay after the ring edge",
        f"Bsample sample 0 V = 0.5 + 0.5 * tanh(8 * (v(py) * {np.cos(turn):.6f} - v(px) * {np.sin(turn):.6f}))",
        "Cmaster master 0 1f",
        f"Bmaster 0 master I = 1f / 2p * (1 - v(sample)) * (v(l_fb_next) / {vdd:.4g} - v(master))",
        "Cfb fb 0 1f",
        "Cfb_b fb_b 0 1f",
        "Bfb 0 fb I = 1f / 2p * v(sample) * (v(vdco) * v(master) - v(fb))",
        "Bfb_b 0 fb_b I = 1f / 2p * v(sample) * (v(vdco) * (1 - v(master)) - v(fb_b))",
        ".ic v(fb)=0 v(fb_b)=0.6 v(master)=0",
        "* loads: the proportional leg input and the clock inputs of capture and logic",
        "Nbb_p bb_load bb_now vdco vdco pmos_lvt l=20n nfin=1",
        "Nbb_n bb_load bb_now 0 0 nmos_lvt l=20n nfin=1",
        "Cclock_load clk_ref 0 4f",
        reference(vdd),
        "* prescaler and capture are inside the logic wrapper in this run",
        "Rtie_pclk pclk_hi 0 1k",
        "Rtie_strobe strobe_hi 0 1k",
        *[f"Rtie_phase{k} ph_hi{k} 0 1k" for k in range(4)],
    ]
    saves = ["clk_ref", "fb", "bb_now", "bb", "dco_out", "out_clk", "vdco", "l_lock", "l_dco_en", "l_div_sync",
             "l_ldo_en", "l_prop_en", "legs", "band", "base", "period", "i(vdd)", "refsrc"]
    # the fitted oscillator runs at its period from the first edge, and the divider fires on the fitted ring edge
    lead = (fit["divider_first"] - 1) * fit["period_start"] + max(fit["divider_delay"], FLOP_DELAY)
    body.append(control(vdd, t_stop, saves, mode, fit, lead, target, raw))
    return "\n".join(body)


def transistor_deck(c, fit, logic_lines, raw, t_stop, stopped=None):
    """Every analog block on transistors (the analog top), the logic through its bridges.

    stopped holds node voltages of the stopped domain (the analog top's nets below the LDO), which a run
    without it charges from vdco at its start; None gives the snapshot run that reads them."""
    vdd = c["vdd"]
    fine = " ".join(f"f{i}" for i in range(32))
    body = [
        start(c, logic_lines),
        *[f"Rcode_f{i} l_f{i} f{i} {CODE_R:.4g}" for i in range(32)],
        *[f"Rcode_b{i} l_b{i} b{i} {CODE_R:.4g}" for i in range(5)],
        *[f"Rcode_p{i} l_p{i} dp{i} {CODE_R:.4g}" for i in range(3)],
        *[f"Rcontrol_{name} l_{name} {name} 500" for name in ("dco_en", "prop_en", "gate_en")],
        "* The divider is held cleared as the logic's reset holds it; the bridge shows no state before",
        "* its first event, and a divider left counting with its clock stopped has no operating point.",
        "Bdiv_sync div_sync_drive 0 V = max(v(l_div_sync), v(power_on))",
        "Rcontrol_div_sync div_sync_drive div_sync 500",
        f"Xana refpad vref ldo_en dco_en prop_en div_sync gate_en b0 b1 b2 b3 b4 {fine} dp0 dp1 dp2",
        "+ clk_ref bb pclk_hi strobe_hi ph_hi0 ph_hi1 ph_hi2 ph_hi3 ack_hi dco_hi out_clk vdd 0 amadco_analog",
        "Cspine out_clk 0 20f",
        "Cclock_load clk_ref 0 2f",
        initial(fit["ldo"], prefix="xana."),
        "* The decision latch powers up either way and sets the proportional leg until the first decision, which",
        "* moved the first feedback edge by 3 ps at ss. It starts with bb_now low, as the preset run ran.",
        f".ic v(xana.bb_now)=0 v(xana.xretime.bbn)={vdd:.4g}",
        reference(vdd),
        leg_count(vdd),
    ]
    if stopped is None:
        body += [OPTIONS, ".control", "set filetype=binary", f"tran 0.5p {SNAPSHOT:.4g} 0 1p uic",
                 f"write {raw} all", ".endc"]
        return "\n".join(body)
    # A start from initial conditions alone (uic) steps every device's terminals from zero at once. The
    # pass device's gate then started at 1.2 V through its own capacitance and took half a nanosecond to
    # come back, which sagged vdco 0.2 mV, and the LDO took tens of nanoseconds to restore it, a drift
    # through the whole run. The run therefore starts from an operating point with every node held where a
    # short snapshot run of the same deck left it, ring stopped, and the LDO where it holds the running load.
    # Without those values ngspice finds no operating point for this deck.
    body += held_nodes(stopped)
    body.append(boot_load("xana.vdco", "dco_en", fit["domain_current"], vdd))
    saves = ["clk_ref", "xana.fb", "xana.bb_now", "bb", "xana.dco", "out_clk", "xana.vdco", "l_lock", "l_dco_en",
             "l_div_sync", "l_ldo_en", "pclk_hi", "strobe_hi", "ph_hi0", "ph_hi1", "ph_hi2", "ph_hi3", "xana.q0",
             "xana.q1", "xana.q2", "xana.q3", "i(vdd)", "refsrc", "l_prop_en", "legs"]
    # The first feedback edge comes a modulus after the ring starts, through the ring's own start-up, so it is
    # placed from the preset run, which starts the same way at the preset's whole legs.
    lead = fit["first_feedback"]
    deck = "\n".join(body) + "\n" + control(vdd, t_stop, saves, "transistor", fit, lead,
                                               fit["flip_error"] - TRANSISTOR_ERROR, raw, start="",
                                               options=TRANSISTOR_OPTIONS)
    return deck.replace("v(fb)", "v(xana.fb)").replace("v(dco_out)", "v(xana.dco)").replace("v(bb_now)",
                                                                                          "v(xana.bb_now)")


def leg_count(vdd):
    """A node legs that reads the leg count the logic drives, from its 32 fine outputs."""
    weights = " + ".join(f"{1 << (i % 4)} * v(l_f{i})" for i in range(32))
    return f"Blegs legs 0 V = ({weights}) / {vdd:.4g}"


def held_nodes(stopped):
    """Initial conditions that hold every node of a snapshot through the operating point."""
    names = sorted(stopped)
    return [".ic " + " ".join(f"v({name})={stopped[name]:.6f}" for name in names[first:first + 8])
            for first in range(0, len(names), 8)]


def held_values(data, exclude, prefix=""):
    """Node voltages at the end of a snapshot run, less the LDO's and the nets a deck sets itself."""
    found = {}
    for name, values in data.items():
        inner = name[len(prefix):]
        if name.startswith(prefix) and name != "time" and "#" not in name and not name.startswith("i(") \
                and not inner.startswith(exclude):
            found[name] = float(values[-1])
    if len(found) < 100:
        raise SimulationError(f"the snapshot run gave {len(found)} nodes")
    return found


def boot_load(vdco, enable, current, vdd):
    """The running domain's current drawn from vdco until the ring's enable rises. The LDO starts where it holds
    that load, and the ring stays stopped through the logic's boot, which without it let vdco rise 60 uV at ss
    and stay there through the whole run."""
    return (f"Bboot_load {vdco} 0 I = {current:.6e} * min(max(1 - v({enable}) / {vdd:.4g}, 0), 1)")


def initial(state, prefix="", outputs=("vdco",)):
    """The LDO's state as initial conditions, for an LDO instance under prefix.

    vref and the enable are the bench's own nets. From zero they would hold the amplifier and the pass
    device off for the first picoseconds, and the pass gate's recovery through its 0.8 kohm load sagged
    vdco by a fraction of a millivolt at every start."""
    values = []
    for net, value in state.items():
        if net == "vdco":
            values += [f"v({prefix}{name})={value:.6f}" for name in outputs]
        elif net in ("vref", "ldo_en"):
            values.append(f"v({net})={value:.6f}")
        else:
            values.append(f"v({prefix}{net})={value:.6f}")
    return ".ic " + " ".join(values)
