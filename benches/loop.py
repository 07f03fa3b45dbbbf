#!/usr/bin/env python3
"""Whole-loop bench: a settling run on a fitted behavioural oscillator, then ten reference cycles on transistors."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, SimulationError, corner, crossings, header, report, run, workdir  # noqa: E402
import model as system_model  # noqa: E402
import periodjitter  # noqa: E402
import transistors  # noqa: E402

N = 12
T_REF = 4e-9
T_TARGET = T_REF / N
SETTLE_ERROR = 30e-12          # fb late at the first decision of the settling run
TRANSISTOR_ERROR = 7e-12       # fb before the detector's fitted flip point at the first decision of the transistor run
CLEAR = 4e-12                  # an error this far from the lock point is outside the limit cycle
FLIP_ERRORS = (-10e-12, -5e-12, 0.0, 5e-12)    # first trials of the flip search, fb minus reference
FLIP_RESOLUTION = 1.2e-12     # bracket width at which the flip search stops
FLIP_ROUNDS = 5
FLIP_READ = 0.2e-9            # the decision is read this long after the reference edge
FLIP_BUFFER = 22e-12          # reference buffer delay, only to place the trials near their aim
SETTLE_LIMIT = 0.4e-6          # the settling run gives up here, over twice its lock time at every corner
LOCK_HOLD = 12 * T_REF         # lock must stay up this long
TRANSISTOR_CYCLES = 10
JITTER_CYCLES = 4              # the last cycles of the transistor run, where the period jitter is read
DECISION_TAIL = 1.6e-9         # a decision is read this long after its reference edge
# Every run keeps one step of at most 1 ps. A step of 0.5 ps moves the ring's period by 0.3 ps, which is a
# frequency step of 3.6 ps a reference cycle for the loop, twice its proportional correction. At 1 ps the
# periods of a free ring scatter by about 0.1 ps more than at 0.5 ps, which the jitter figure carries.
# These tolerances cut the transistor run's CPU by a tenth and moved the ring's period by 0.014 ps. KLU
# gained 2 % on the transistor deck and halved the speed of the settling deck, so the default solver stays.
OPTIONS = ".options vntol=1e-5 abstol=1e-10 reltol=2e-3"
BOOT_PERIOD = 40e-12           # logic clock through reset and the preset writes
BOOT_CYCLES = 24
RESET_END = 0.1e-9
RAMP = 20e-12                  # reference edge, 0 to 100 %
LOGIC_DELAY = 30e-12           # clock to output of the logic
BRIDGE_EDGE = 15e-12           # rise and fall of logic outputs, like the cells'
CODE_R = 2e3                   # output resistance of a logic driver
FLOP_DELAY = 3e-12             # clock to output of the behavioural divider flop alone
RING_START = 0.2e-9            # enable edge of the fit runs
CLOCK_START = 1e-9             # first reference edge of the fit runs
LOAD_GUESS = 0.35e-3           # vdco domain at 3.0 GHz, for the LDO state that the fits start from
DOMAIN_RUN = 3.0e-9            # fit runs of the whole vdco domain, read from DOMAIN_SETTLE on
FIRST_RUN = 4.8e-9             # runs on to the divider's first edge, a modulus after its release
FLIP_MODULUS = 8               # the shortest modulus brings the flip search's feedback edge soonest
DOMAIN_SETTLE = 1.6e-9
POWER_ON = 0.45e-9             # the bench holds the LDO enabled and the divider cleared until here

LEAVES = ["ldo", "dco_fine", "dco_prop", "dco_coarse", "dco_mux", "prescaler", "capture", "div23",
          "sense_amp", "retime", "refbuf", "outgate", "lvlshift", "outbuf"]
PARENTS = ["dco", "divider", "amadco_analog"]

REG_CONTROL, REG_SET_BAND, REG_SET_FINE, REG_SET_FRAC = 0x10, 0x11, 0x12, 0x13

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

def build_logic(folder, band, legs, fraction, divider_first):
    """Verilator library of the wrapper around the RTL, with the preset writes compiled in."""
    if not 2 <= divider_first <= N + 1:
        raise SimulationError(f"the divider's first edge comes on ring edge {divider_first}, outside 2 to {N + 1}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        shutil.rmtree(stale) if stale.is_dir() else stale.unlink()
    writes = [(REG_SET_BAND, band), (REG_SET_FINE, legs), (REG_SET_FRAC, fraction), (REG_CONTROL, 0b10)]
    entries = ", ".join(f"{{5'd{address}, 16'd{value}}}" for address, value in writes)
    (folder / "loop_preset.svh").write_text(
        f"localparam int PRESET_WRITES = {len(writes)};\n"
        f"localparam logic [3:0] PRESET_N = 4'd{N};\n"
        f"localparam logic [3:0] N_NEW = 4'd{N};\n"
        "localparam int STEP_CYCLE = 0;\n"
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
        f".model to_logic_dco adc_bridge in_low=0.24 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 input_load=1e-15 "
        f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g}",
        f".model logic_core d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.3g} queue_size=512",
        f"Vmode mode 0 {vdd if model_mode else 0}",
        f"Vin_lock in_lock 0 {vdd if in_lock else 0}",
    ]
    sources = {"gate_ack": "ack_hi", "dco": "dco_out", "model_mode": "mode", "pclk": "pclk_hi",
               "strobe": "strobe_hi"}
    for name in INPUTS:
        source = sources.get(name, name.replace("phase", "ph_hi"))
        model = "to_logic_dco" if name == "dco" else "to_logic"
        lines.append(f"Aa_{name} [{source}] [d_{name}] {model}")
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


def control(vdd, t_stop, saves, settle, fit, lead, target, raw):
    """Wait for the ring to start, place the reference so that the first feedback edge comes target after it,
    then run on.

    The feedback edge is placed from the fits, lead after the ring's first edge. The settling run stops once
    lock has held for LOCK_HOLD, the transistor run after TRANSISTOR_CYCLES decisions."""
    half = vdd / 2
    period = fit["period_start"]
    lines = [
        OPTIONS,
        ".control",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"stop when v(l_dco_en) > {half:.4g}",
        f"tran 0.5p {t_stop:.4e} 0 1p uic",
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
    if settle:
        lines += [
            f"stop when v(l_lock) > {half:.4g}",
            "resume",
            "let now = time[length(time) - 1]",
            f"if now < {t_stop * 0.999:.4e}",
            f"  let hold_end = now + {LOCK_HOLD:.4g}",
            "  delete all",
            "  stop when time = $&hold_end",
            "  resume",
            "end",
        ]
    else:
        lines += [
            f"let run_end = feedback_edge + {(TRANSISTOR_CYCLES - 1) * T_REF + DECISION_TAIL:.4g}",
            "stop when time = $&run_end",
            "resume",
        ]
    lines += [f"write {raw} {' '.join(saves)}", "rusage all", ".endc"]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    head = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.M)[:count]
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    if data.size < count * points or points < 2:
        raise SimulationError(f"{path}: {data.size} values for {count} x {points}")
    table = data[:count * points].reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        name = name.lower()
        vectors[name[2:-1] if name.startswith("v(") else name] = table[:, k]
    return vectors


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
    ])


def settling_deck(c, fit, logic_lines, raw):
    """Transistor LDO, reference buffer, detector and output path around the fitted oscillator and dividers."""
    vdd = c["vdd"]
    legs = " + ".join(f"{1 << (i % 4)} * v(l_f{i})" for i in range(32))
    turn = 2 * np.pi * max(fit["divider_delay"] - FLOP_DELAY, 0) / fit["period"]
    centre = fit["legs"] + fit["fraction"] / 16
    period = (f"({fit['period']:.6e} + {fit['per_leg']:.6e} * (v(legs) - {centre:.4f})"
              f" + {fit['prop']:.6e} * min(max(v(l_prop_en) * v(bb_now), 0), {vdd * vdd:.4g}) / {vdd * vdd:.4g})"
              f" * (1 - {fit['per_volt']:.6e} * (v(vdco) - {fit['vdco']:.6e}))")
    body = [
        common(c, logic_lines),
        "* fitted oscillator: a rotating phasor whose rate follows T(b, f, vdco)",
        f"Blegs legs 0 V = ({legs}) / {vdd:.4g}",
        f"Bperiod period 0 V = {period}",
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
             "l_ldo_en", "legs", "period", "i(vdd)", "refsrc"]
    # the fitted oscillator runs at its period from the first edge, and the divider fires on the fitted ring edge
    lead = (fit["divider_first"] - 1) * fit["period_start"] + max(fit["divider_delay"], FLOP_DELAY)
    body.append(control(vdd, SETTLE_LIMIT, saves, True, fit, lead, SETTLE_ERROR, raw))
    return "\n".join(body)


def transistor_deck(c, fit, logic_lines, raw, t_stop):
    """Every analog block on transistors (the analog top), the logic through its bridges."""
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
        "+ clk_ref bb pclk_hi strobe_hi ph_hi0 ph_hi1 ph_hi2 ph_hi3 ack_hi out_clk vdd 0 amadco_analog",
        "Cspine out_clk 0 20f",
        "Cclock_load clk_ref 0 2f",
        "Rtie_dco dco_out 0 1k",
        initial(fit["ldo"], prefix="xana."),
        "* The decision latch powers up either way and sets the proportional leg until the first decision, which",
        "* moved the first feedback edge by 3 ps at ss. It starts with bb_now low, as the preset run ran.",
        f".ic v(xana.bb_now)=0 v(xana.xretime.bbn)={vdd:.4g}",
        reference(vdd),
    ]
    saves = ["clk_ref", "xana.fb", "xana.bb_now", "bb", "xana.dco", "out_clk", "xana.vdco", "l_lock", "l_dco_en",
             "l_div_sync", "l_ldo_en", "pclk_hi", "strobe_hi", "ph_hi0", "ph_hi1", "ph_hi2", "ph_hi3", "xana.q0",
             "xana.q1", "xana.q2", "xana.q3", "i(vdd)", "refsrc", "l_prop_en"]
    # The first feedback edge comes a modulus after the ring starts, through the ring's own start-up, so it is
    # placed from the preset run, which starts the same way at the preset's whole legs.
    lead = fit["first_feedback"]
    deck = "\n".join(body) + "\n" + control(vdd, t_stop, saves, False, fit, lead,
                                               fit["flip_error"] - TRANSISTOR_ERROR, raw)
    return deck.replace("v(fb)", "v(xana.fb)").replace("v(dco_out)", "v(xana.dco)")


def inside(data):
    """Names of the analog top's inner nets as the settling run uses them."""
    for inner, outer in (("xana.fb", "fb"), ("xana.bb_now", "bb_now"), ("xana.dco", "dco_out"),
                         ("xana.vdco", "vdco"), ("xana.q0", "q0"), ("xana.q1", "q1"), ("xana.q2", "q2"),
                         ("xana.q3", "q3")):
        data[outer] = data.pop(inner)
    return data


# fits on transistors

def ring_deck(c, band, steps, vdco, raw, full=False, t_segment=2.4e-9, ldo=None):
    """The ring at one band; each step is (fine legs, bb_now, vdco) held for one segment.

    full adds the LDO and every block on vdco, with dco_en and div_sync released together as the logic does."""
    vdd = c["vdd"]
    lines = [f"Vdd vdd 0 {vdd:.4g}"]
    if full:
        lines += [
            f"Vrefsrc vref_src 0 {c['vref']:.4g}",
            "Rvref vref_src vref 10k",
            f"Vldo_en s_ldo_en 0 {vdd:.4g}",
            "Rldo_en s_ldo_en ldo_en 500",
            "Xldo vdd 0 vref ldo_en ldo_out ldo",
            "Vload ldo_out vdco 0",
            initial(ldo, outputs=("ldo_out", "vdco")),
        ]
    else:
        levels = [v for _, _, v in steps]
        points = " ".join(f"{k * t_segment + 0.3e-9:.5e} {levels[max(k - 1, 0)]:.4g} {k * t_segment + 0.35e-9:.5e} {v:.4g}"
                          for k, v in enumerate(levels))
        lines += [f"Vdco vdco 0 pwl({points})"]

    def code_source(name, values):
        points, previous = [], vdd if values[0] else 0
        for k, value in enumerate(values):
            level = vdd if value else 0
            points += [f"{k * t_segment + 0.02e-9:.5e} {previous:.4g}",
                       f"{k * t_segment + 0.02e-9 + BRIDGE_EDGE:.5e} {level:.4g}"]
            previous = level
        return f"V{name} s_{name} 0 pwl({' '.join(points)})\nR{name} s_{name} {name} {CODE_R:.4g}"

    stages = [legs_to_fine(legs) for legs, _, _ in steps]
    for i in range(32):
        lines.append(code_source(f"f{i}", [(stage[i // 4] >> (i % 4)) & 1 for stage in stages]))
    for i in range(5):
        lines.append(code_source(f"b{i}", [(band >> i) & 1] * len(steps)))
    lines.append(code_source("bbn", [bb for _, bb, _ in steps]))
    start = RING_START
    lines += [
        f"Ven s_en 0 pwl(0 0 {start:.4g} 0 {start + BRIDGE_EDGE:.4g} {vdd:.4g})",
        "Ren s_en dco_en 500",
        f"Vprop s_prop 0 {vdd:.4g}",
        "Rprop s_prop prop_en 500",
        f"Xdco dco_en b0 b1 b2 b3 b4 {' '.join(f'f{i}' for i in range(32))} bbn prop_en out vdco 0 dco",
    ]
    if full:
        lines += [
            f"Vsync s_sync 0 pwl(0 {vdd:.4g} {start:.4g} {vdd:.4g} {start + BRIDGE_EDGE:.4g} 0)",
            "Rsync s_sync sync 500",
            *[f"Vp{i} dp{i} 0 {vdd if ((N - 8) >> i) & 1 else 0:.4g}" for i in range(3)],
            f"Vclock s_clock 0 pulse(0 {vdd:.4g} {CLOCK_START:.4g} {RAMP:.3g} {RAMP:.3g} {T_REF / 2 - RAMP:.4g} {T_REF:.4g})",
            "Rclock s_clock refpad 50",
            "Cpad refpad 0 0.5f",
            "Xrefbuf refpad clk_ref vdd 0 refbuf",
            "Cclock_load clk_ref 0 2f",
            "Xretime_load outp outn clk_ref bb_load bb_late vdd 0 retime",
            "Xprescaler out dco_en q0 q1 q2 q3 pclk vdco 0 prescaler",
            "Xcapture clk_ref out q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco 0 capture",
            "Xdivider out dp0 dp1 dp2 sync fb fb_b vdco 0 divider",
            f"Vgate s_gate 0 {vdd:.4g}",
            "Rgate s_gate gate_en 500",
            "Xgate out gate_en dco_en ack gated vdco 0 outgate",
            "Xshift_out gated gated_hi vdco vdd 0 lvlshift",
            "Cshift gated_hi 0 1f",
            "Xshift_pclk pclk pclk_hi vdco vdd 0 lvlshift",
            "Xshift_strobe strobe strobe_hi vdco vdd 0 lvlshift",
            *[f"Xshift_phase{k} p{k} ph_hi{k} vdco vdd 0 lvlshift" for k in range(4)],
            "Xshift_ack ack ack_hi vdco vdd 0 lvlshift",
            "Xsense_load clk_ref fb fb_b outp outn vdd 0 sense_amp",
        ]
    else:
        lines += ["Nout_p out_load out vdco vdco pmos_lvt l=20n nfin=2", "Nout_n out_load out 0 0 nmos_lvt l=20n nfin=2"]
    saves = ["out", "vdco"] + (["fb", "fb_b", "clk_ref", "i(vload)"] if full else ["i(vdco)"])
    t_stop = len(steps) * t_segment
    lines += [OPTIONS, ".control", "set filetype=binary", f"save {' '.join(saves)}",
              f"tran 0.5p {t_stop:.5e} 0 1p uic", f"write {raw} {' '.join(saves)}", ".endc"]
    return "\n".join(lines)


def transition(t, v, rising):
    """Median 10 to 90 % time of the edges of one direction."""
    swing = v.max()
    start = crossings(t, v, (0.1 if rising else 0.9) * swing, rising)
    finish = crossings(t, v, (0.9 if rising else 0.1) * swing, rising)
    spans = []
    for begin in start:
        end = finish[(finish > begin) & (finish < begin + 50e-12)]
        if end.size:
            spans.append(end[0] - begin)
    if not spans:
        raise SimulationError("no full ring edge in the fit run")
    return float(np.median(spans))


def flip_deck(c, vdco, edges, delay, stop, raw):
    """The divider on a clean clock at the target period with the ring's edges, with the reference buffer,
    detector and capture. A first reference pulse exercises the detector, and the next reference edge comes at
    delay."""
    vdd = c["vdd"]
    pulse = [0, 0, RING_START / 4, 0, RING_START / 4 + RAMP, vdd, 3 * RING_START / 4, vdd, 3 * RING_START / 4 + RAMP, 0,
             delay, 0, delay + RAMP, vdd, delay + T_REF / 2, vdd]
    return "\n".join([
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vdco vdco 0 {vdco:.6g}",
        f"Vclock clock 0 pulse(0 {vdco:.6g} {RING_START:.4g} {edges[0]:.4g} {edges[1]:.4g} "
        f"{T_TARGET / 2 - edges[0]:.6e} {T_TARGET:.6e})",
        f"Vsync s_sync 0 pwl(0 {vdd:.4g} {RING_START / 2:.4g} {vdd:.4g} {RING_START / 2 + BRIDGE_EDGE:.4g} 0)",
        "Rsync s_sync sync 500",
        *[f"Vp{i} dp{i} 0 {vdd if ((FLIP_MODULUS - 8) >> i) & 1 else 0:.4g}" for i in range(3)],
        "Xdivider clock dp0 dp1 dp2 sync fb fb_b vdco 0 divider",
        f"Vslow refsrc 0 pwl({' '.join(f'{value:.6e}' for value in pulse)})",
        "Rsource refsrc refpad 50",
        "Cpad refpad 0 0.5f",
        "Xrefbuf refpad clk_ref vdd 0 refbuf",
        "Xsense clk_ref fb fb_b outp outn vdd 0 sense_amp",
        "Xretime outp outn clk_ref bb_now bb vdd 0 retime",
        "Xcapture clk_ref clock 0 0 0 0 strobe p0 p1 p2 p3 vdco 0 capture",
        "Cclock_load clk_ref 0 2f",
        OPTIONS,
        ".control",
        "set filetype=binary",
        "save fb clk_ref bb_now",
        f"tran 0.5p {stop:.6e} 0 1p uic",
        f"write {raw} fb clk_ref bb_now",
        ".endc",
    ])


def flip_error(c, folder, head, vdco, edges, first_edge):
    """Feedback edge minus reference edge at which the detector's decision flips, on the divider's own outputs.

    Each trial reads its own feedback and reference edges, and the next round is placed from the feedback edge
    and buffer delay that the last one read. A round of four runs side by side brackets the flip, and the next
    narrows it to a fifth. A bracket that misses the flip is widened on the side it points to."""
    vdd = c["vdd"]
    edge, buffer = RING_START + first_edge, FLIP_BUFFER
    known, errors = [], list(FLIP_ERRORS)
    for turn in range(FLIP_ROUNDS):
        stop = edge - min(errors) + FLIP_READ + 0.05e-9
        delays = [edge - error - buffer - RAMP / 2 for error in errors]
        run_all([(head + flip_deck(c, vdco, edges, delay, stop, f"flip{turn}_{k}.raw"), f"flip{turn}_{k}")
                 for k, delay in enumerate(delays)])
        feedbacks, buffers = [], []
        for k, delay in enumerate(delays):
            data = read_raw(folder / f"flip{turn}_{k}.raw")
            feedback = crossings(data["time"], data["fb"], 0.3)
            clock = crossings(data["time"], data["clk_ref"], vdd / 2)
            feedback, clock = feedback[feedback > 2 * RING_START], clock[clock > 2 * RING_START]
            if feedback.size == 0 or clock.size == 0:
                raise SimulationError(f"flip search: no feedback or reference edge in run flip{turn}_{k}")
            feedbacks.append(feedback[0])
            buffers.append(clock[0] - delay - RAMP / 2)
            early = bool(sample(data["time"], data["bb_now"], clock[0] + FLIP_READ) > vdd / 2)
            known.append((float(feedback[0] - clock[0]), early))
        edge, buffer = float(np.median(feedbacks)), float(np.median(buffers))
        known.sort()
        decisions = [decision for _, decision in known]
        turns = sum(first != second for first, second in zip(decisions, decisions[1:]))
        if turns > 1:
            raise SimulationError(f"flip search: decisions {decisions} at {[round(e * 1e12, 2) for e, _ in known]} ps "
                                  "change more than once")
        if turns == 0:
            side = known[-1][0] if decisions[0] else known[0][0]
            step = 12e-12 if decisions[0] else -12e-12
            errors = [side + step * (k + 1) for k in range(4)]
            continue
        last = decisions.index(False) - 1
        low, high = known[last][0], known[last + 1][0]
        if high - low <= FLIP_RESOLUTION:
            return 0.5 * (low + high)
        errors = list(np.linspace(low, high, 6)[1:-1])
    raise SimulationError(f"flip search: no flip within {FLIP_RESOLUTION * 1e12:.1f} ps after {FLIP_ROUNDS} rounds: "
                          f"{[(round(e * 1e12, 2), d) for e, d in known]}")


def segment_periods(data, steps, t_segment, settle=0.9e-9):
    """Mean ring period, vdco and supply current in the steady part of each segment."""
    t = data["time"]
    rising = crossings(t, data["out"], 0.3)
    current = data.get("i(vload)", data.get("i(vdco)"))
    found = []
    for k in range(len(steps)):
        start, stop = k * t_segment + settle, (k + 1) * t_segment
        edges = rising[(rising > start) & (rising < stop)]
        if edges.size < 3:
            raise SimulationError(f"ring segment {k}: {edges.size} edges, the ring did not run")
        span = (t >= edges[0]) & (t <= edges[-1])
        mean = lambda v: float(np.trapezoid(v[span], t[span]) / (t[span][-1] - t[span][0]))
        found.append({"period": float((edges[-1] - edges[0]) / (edges.size - 1)), "vdco": mean(data["vdco"]),
                      "current": abs(mean(current)), "edges": edges})
    return found


def run_all(jobs):
    """ngspice runs side by side; any failure raises."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, deck, name) for deck, name in jobs]
        return [future.result() for future in futures]


def ldo_state(c, head, load):
    """DC state of the LDO alone on a steady load. The loop decks have no operating point that ngspice finds
    reliably (the counters' dynamic nodes with the ring stopped), so they start from this state with uic."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no .subckt ldo in the netlist")
    nets = set()
    for line in found[2].splitlines():
        words = line.split()
        if words and words[0][0] in "NnRrCc":
            nets.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    nets = sorted(nets - set(found[1].split()) - {"0"})
    probes = ["v(vdco)"] + [f"v(xldo.{net})" for net in nets]
    deck = "\n".join([head, f"Vdd vdd 0 {c['vdd']:.4g}", f"Vrefsrc vref_src 0 {c['vref']:.4g}",
                      "Rvref vref_src vref 10k", f"Ven en 0 {c['vdd']:.4g}", "Xldo vdd 0 vref en vdco ldo",
                      f"Iload vdco 0 {load:.6g}", ".control", "op", f"print {' '.join(probes)}", ".endc"])
    log = run(deck, "ldo_state")
    state = {}
    for probe in probes:
        value = re.search(rf"^{re.escape(probe)}\s*=\s*(\S+)", log, re.M)
        if not value:
            raise SimulationError(f"LDO state: {probe} not printed")
        state[probe[2:-1]] = float(value[1])
    if abs(state["vdco"] - c["vref"]) > 0.05:
        raise SimulationError(f"LDO state: vdco {state['vdco']:.3f} V at {load * 1e3:.2f} mA")
    return state


def initial(state, prefix="", outputs=("vdco",)):
    """The LDO's state as initial conditions, for an LDO instance under prefix."""
    values = []
    for net, value in state.items():
        values += [f"v({prefix}{name})={value:.6f}" for name in outputs] if net == "vdco" else \
                  [f"v({prefix}{net})={value:.6f}"]
    return ".ic " + " ".join(values)


def fits(c, folder, head):
    """Light fits of the ring at this corner: the band for 3.0 GHz, then T(f, vdco), the proportional step, the
    load current, the divider's first edge after its release and the reference buffer's delay."""
    # Band nearest 3.0 GHz at mid code, from two bands, on the vdco that the LDO holds at about the domain's
    # load. At ss that is 11 mV above 0.60 V, some 9 ps of period, and a preset found at 0.60 V lands tens of
    # legs away, where the fine line is no longer straight.
    segment = 2.4e-9
    start = ldo_state(c, head, LOAD_GUESS)
    vdco = start["vdco"]
    probe = [(60, 0, vdco)]
    bands = (2, 12)
    run_all([(head + ring_deck(c, band, probe, 0.6, f"band{band}.raw", t_segment=3.2e-9), f"fit_band{band}")
             for band in bands])
    probes = [segment_periods(read_raw(folder / f"band{band}.raw"), probe, 3.2e-9)[0] for band in bands]
    mid = np.array([found["period"] for found in probes])
    per_band = (mid[1] - mid[0]) / (bands[1] - bands[0])
    if per_band <= 0:
        raise SimulationError(f"band {bands[1]} is not slower than band {bands[0]}: {mid * 1e12} ps")
    band = int(round(bands[0] + (T_TARGET - mid[0]) / per_band))
    if not 0 <= band <= 31:
        raise SimulationError(f"no band reaches {T_TARGET * 1e12:.1f} ps: {mid * 1e12} ps at bands {bands}")
    guess = int(np.clip(60 + (T_TARGET - (mid[0] + per_band * (band - bands[0]))) / (per_band / 60), 8, 112))
    first, second = guess - 8, guess + 8

    # Around the preset: the whole vdco domain on the LDO, one run a code so that they run side by side, and
    # the ring alone on two supplies. The ring on the LDO takes about 1.3 ns to settle after its start, and
    # a period read inside that time came out 0.15 to 0.2 ps long, so these runs are read from 1.6 ns on.
    domain = [(first, 0, vdco), (second, 0, vdco), (second, 1, vdco)]
    supply = [(guess, 0, vdco - 0.01), (guess, 0, vdco + 0.01)]
    run_all([(head + ring_deck(c, band, [step], 0.6, f"domain{k}.raw", full=True, ldo=start,
                               t_segment=FIRST_RUN if k == 0 else DOMAIN_RUN), f"fit_domain{k}")
             for k, step in enumerate(domain)]
            + [(head + ring_deck(c, band, supply, 0.6, "supply.raw"), "fit_supply")])
    domain_data = read_raw(folder / "domain0.raw")
    near = [segment_periods(read_raw(folder / f"domain{k}.raw"), [step], DOMAIN_RUN, settle=DOMAIN_SETTLE)[0]
            for k, step in enumerate(domain)]
    rails = segment_periods(read_raw(folder / "supply.raw"), supply, segment)
    per_volt = -(rails[1]["period"] - rails[0]["period"]) / ((rails[1]["vdco"] - rails[0]["vdco"])
                                                             * 0.5 * (rails[0]["period"] + rails[1]["period"]))

    # The loop decks start the LDO from its DC state at the domain's own load, and vdco settles there,
    # while the fit's segments ran a little off it. A millivolt is nearly a picosecond of period, far more
    # than the proportional step, so every fitted period is moved to that vdco.
    load = near[0]["current"]
    state = ldo_state(c, head, load)
    at_run = [found["period"] * (1 - per_volt * (state["vdco"] - found["vdco"])) for found in near]
    per_leg = (at_run[1] - at_run[0]) / (second - first)
    if per_leg <= 0:
        raise SimulationError(f"fine slope {per_leg * 1e12:.3f} ps per leg at band {band} is not positive")
    prop = at_run[2] - at_run[1]

    # In lock bb keeps the proportional leg on about half the time, so the preset puts the target
    # period half a proportional step above the ring's period without it. In the last gear that step, one
    # leg, is all that moves the phase within a cycle, so a preset rounded to whole legs could leave the
    # ring up to half of it off the target, and the loop would drift toward one side. The preset therefore
    # takes the accumulator's four fractional bits too, and the dither centres the ring within 1/32 leg.
    exact = first + (T_TARGET - prop / 2 - at_run[0]) / per_leg
    sixteenths = int(round(exact * 16))
    legs, fraction = divmod(sixteenths, 16)
    if not 0 <= legs <= 119:
        raise SimulationError(f"preset legs {exact:.2f} out of range at band {band}")
    period = at_run[0] + per_leg * (sixteenths / 16 - first)
    # until the first reference edge the ring runs at the whole leg count, as the dither starts there
    period_start = at_run[0] + per_leg * (legs - first)

    # load current of the vdco domain against the period
    i1, i2, t1, t2 = near[0]["current"], near[1]["current"], near[0]["period"], near[1]["period"]
    charge = (i1 - i2) / (1 / t1 - 1 / t2)
    static = i1 - charge / t1
    if charge <= 0 or static < 0:
        charge, static = 0.5 * (i1 * t1 + i2 * t2), 0.0

    # the divider's first edge after the common release, counted in ring edges, and the reference buffer
    divider_first, divider_delay, _ = first_edges(domain_data)
    t = domain_data["time"]
    feedback = crossings(t, domain_data["fb"], 0.3)
    feedback = feedback[feedback > RING_START]
    clock = crossings(t, domain_data["clk_ref"], c["vdd"] / 2)
    clock = clock[clock > CLOCK_START]
    if clock.size == 0:
        raise SimulationError("the reference buffer gave no edge in the fit run")

    # The detector compares fb with fb_b, so it sees the feedback edge where the two cross, not where fb
    # alone crosses mid-rail. The skew between them is recorded with the fit, to watch the divider's
    # matched outputs. The ring's own edges, 0 to 100 %, clock the divider in the search for the detector's flip.
    ring_edges = [1.25 * transition(t, domain_data["out"], rising) for rising in (True, False)]
    complement = crossings(t, domain_data["fb_b"], 0.3, rising=False)
    complement = complement[complement > feedback[0] - T_TARGET / 2]
    if complement.size == 0:
        raise SimulationError("fb_b never fell after the first feedback edge in the fit run")
    flip_edge = (FLIP_MODULUS + divider_first - N - 1) * T_TARGET + divider_delay

    # The preset itself, on the LDO from the state that the loop decks start from, beside the flip search.
    # The fine line bends at the stage boundaries by up to half a proportional step over the 16 legs between
    # the fit runs, so the preset is moved by what this run reads at its whole legs, and the run gives the
    # time from the ring's first edge to the divider's first edge there.
    with ThreadPoolExecutor(max_workers=2) as pool:
        flip_job = pool.submit(flip_error, c, folder, head, state["vdco"], ring_edges, flip_edge)
        preset_job = pool.submit(run, head + ring_deck(c, band, [(legs, 0, state["vdco"])], 0.6, "preset.raw",
                                                       full=True, ldo=state, t_segment=FIRST_RUN), "fit_preset")
        flip, _ = flip_job.result(), preset_job.result()
    preset_data = read_raw(folder / "preset.raw")
    at_legs = segment_periods(preset_data, [(legs, 0, state["vdco"])], FIRST_RUN, settle=DOMAIN_SETTLE)[0]
    preset_first, _, first_feedback = first_edges(preset_data)
    if preset_first != divider_first:
        raise SimulationError(f"the divider's first edge comes on ring edges {divider_first} and {preset_first} "
                              f"at {first} and {legs} legs")
    # Started from uic, the ring's nodes charge from vdco, which then sits a fraction of a millivolt low and
    # takes tens of nanoseconds to come back. The first feedback edge is read as it comes, since the transistor
    # run starts the same way, but the period is moved to the vdco that the LDO holds.
    fitted = period_start
    held = at_legs["period"] * (1 - per_volt * (state["vdco"] - at_legs["vdco"]))
    exact = legs + (T_TARGET - prop / 2 - held) / per_leg
    sixteenths = int(round(exact * 16))
    moved, fraction = divmod(sixteenths, 16)
    if not 0 <= moved <= 119 or abs(moved - legs) > 2:
        raise SimulationError(f"the preset run at {legs} legs puts the preset at {exact:.2f} legs")
    period = held + per_leg * (sixteenths / 16 - legs)
    period_start = held + per_leg * (moved - legs)
    first_feedback += (divider_first - 1) * per_leg * (moved - legs)
    return {
        "band": band, "legs": moved, "fraction": fraction, "period": period, "period_start": period_start,
        "per_leg": per_leg, "prop": prop, "per_volt": per_volt,
        "vdco": state["vdco"], "ldo": state, "load_static": static, "load_charge": charge,
        "divider_first": divider_first, "divider_delay": divider_delay,
        "first_feedback": first_feedback, "preset_run": {"legs": legs, "period": at_legs["period"],
                                                         "held": held, "fitted": fitted,
                                                         "vdco": at_legs["vdco"]},
        "refbuf_delay": float(clock[0] - CLOCK_START - RAMP / 2), "band_mid_ps": [float(x) for x in mid * 1e12],
        "output_skew": float(complement[0] - feedback[0]), "ring_edges": ring_edges, "flip_error": flip,
    }


def first_edges(data):
    """Ring edge that the divider's first feedback edge follows, its delay after that edge, and the time
    from the ring's first edge."""
    t = data["time"]
    feedback = crossings(t, data["fb"], 0.3)
    ring = crossings(t, data["out"], 0.3)
    feedback, ring = feedback[feedback > RING_START], ring[ring > RING_START]
    if feedback.size == 0:
        raise SimulationError("the divider gave no feedback edge in the fit run")
    before = np.nonzero(ring < feedback[0])[0]
    if before.size == 0:
        raise SimulationError("feedback edge before the first ring edge in the fit run")
    return int(before[-1] + 1), float(feedback[0] - ring[before[-1]]), float(feedback[0] - ring[0])


# analysis

JOHNSON = {(0, 0, 0, 0): 0, (1, 0, 0, 0): 1, (1, 1, 0, 0): 2, (1, 1, 1, 0): 3,
           (1, 1, 1, 1): 4, (0, 1, 1, 1): 5, (0, 0, 1, 1): 6, (0, 0, 0, 1): 7}


def sample(t, v, when):
    return np.interp(when, t, v)


def started(data, vdd):
    """Time the logic raised dco_en, once it had taken over the LDO enable and cleared the divider."""
    t = data["time"]
    enable = crossings(t, data["l_dco_en"], vdd / 2)
    if enable.size == 0:
        raise SimulationError("the logic never raised dco_en")
    handed = [name for name in ("l_ldo_en", "l_div_sync") if sample(t, data[name], POWER_ON) < vdd / 2]
    if handed or enable[0] < POWER_ON + BRIDGE_EDGE:
        raise SimulationError(f"the bench's hold ended at {POWER_ON * 1e9:.2f} ns with {handed} still low, "
                              f"or after dco_en rose at {enable[0] * 1e9:.3f} ns")
    return enable[0]


def decisions(data, vdd):
    """Reference edges after the ring started, the feedback edge nearest each, and the latched decision."""
    t = data["time"]
    reference_edges = crossings(t, data["clk_ref"], vdd / 2)
    slow = reference_edges[reference_edges > started(data, vdd)]
    feedback = crossings(t, data["fb"], 0.3)
    if slow.size < 3 or feedback.size < 3:
        raise SimulationError(f"{slow.size} reference and {feedback.size} feedback edges: the loop did not run")
    errors, kept = [], []
    for edge in slow:
        near = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(near - edge) < T_REF / 2 and edge + DECISION_TAIL - 0.1e-9 < t[-1]:
            errors.append(near - edge)
            kept.append(edge)
    kept = np.array(kept)
    if kept.size < 3:
        raise SimulationError("fewer than three decisions with a feedback edge nearby")
    early = sample(t, data["bb_now"], kept + 1.0e-9) > vdd / 2
    return kept, np.array(errors), early


def analyse_settling(data, vdd):
    edges, errors, early = decisions(data, vdd)
    t = data["time"]
    lock = data["l_lock"] > vdd / 2
    rise = np.nonzero(lock[1:] & ~lock[:-1])[0]
    locked = 0
    lock_at = float("nan")
    if rise.size:
        lock_at = t[rise[0] + 1]
        held = bool(lock[rise[0] + 1:].all()) and t[-1] - lock_at >= 0.99 * LOCK_HOLD
        last = errors[edges > lock_at]
        locked = int(held and last.size >= 8 and abs(last.mean()) < 15e-12)
    return {"locked": locked, "initial_error": errors[0], "lock_at": lock_at - edges[0],
            "final_error": errors[-8:].mean(), "cycles": edges.size}


def count_check(data, edges, vdd, period):
    """8 C + J at each strobe from the captured Johnson state and the pclk edges; and ring edges per cycle."""
    t = data["time"]
    ring = crossings(t, data["dco_out"], 0.3)
    per_cycle = np.array([np.count_nonzero((ring > a) & (ring <= b)) for a, b in zip(edges[:-1], edges[1:])])
    strobes = crossings(t, data["strobe_hi"], vdd / 2)
    strobes = strobes[strobes > edges[0]]
    pclk = crossings(t, data["pclk_hi"], vdd / 2)
    state = lambda names, when, level: tuple(int(sample(t, data[n], when) > level) for n in names)

    # the prescaler state that each pclk edge belongs to
    marks = set()
    for edge in pclk[pclk > edges[0]]:
        before = ring[ring < edge]
        if before.size:
            found = state(["q0", "q1", "q2", "q3"], before[-1] + 0.5 * period, 0.3)
            if found not in JOHNSON:
                raise SimulationError(f"prescaler in illegal state {found}")
            marks.add(JOHNSON[found])
    if len(marks) != 1:
        raise SimulationError(f"pclk rises at prescaler states {sorted(marks)}, expected one")
    mark = marks.pop()

    counts = []
    for strobe in strobes:
        if strobe + period > t[-1]:
            break
        found = state([f"ph_hi{k}" for k in range(4)], strobe + period, vdd / 2)
        if found not in JOHNSON:
            raise SimulationError(f"captured an illegal prescaler state {found}")
        j = JOHNSON[found]
        c = np.count_nonzero(pclk < strobe + (4 - (j - mark) % 8) * period)
        counts.append(8 * c + j)
    return per_cycle, np.diff(counts)


def judge(errors, early, prop):
    """The phase errors of the transistor run (fb minus reference) and its decisions against a lock."""
    errors, early = np.asarray(errors), np.asarray(early, dtype=bool)
    # the limit cycle: from the first change of decision to the end
    change = np.nonzero(early[1:] != early[:-1])[0]
    if change.size == 0 or errors.size - (change[0] + 1) < 3:
        return {"sign_right": False, "limit_cycle": False, "started_clear": False, "agree": False, "shrink": False,
                "response": np.nan, "holds": False, "turns": int(change.size), "static_error": np.nan,
                "window": None}
    static = errors[change[0] + 1:].mean()

    # Decisions are judged against the lock point rather than zero, because the detector's own offset
    # moves the point where it flips. The run must start clear of the limit cycle, every clear decision
    # must point the right way, and the first cycles must bring the error toward the lock point. The
    # phase must move the right way with each decision: the mean step after an early decision must
    # exceed the mean step after a late one by half the proportional leg's N periods at least. And once the
    # decision has flipped, the phase must on average move the way each decision asks; a loop whose
    # correction cannot hold the phase flips once and then drifts against its decision.
    offset = errors - static
    clear = np.abs(offset) > CLEAR
    agree = bool(np.all(early[clear] == (offset[clear] < 0)))
    started_clear = bool(clear[0])
    shrink = bool(abs(offset[min(3, change[0] + 1)]) < abs(offset[0]))
    step = np.diff(errors)
    after_early, after_late = step[early[:-1]], step[~early[:-1]]
    response = float(after_early.mean() - after_late.mean()) if after_early.size and after_late.size else np.nan
    responds = bool(response > N * prop / 2)
    after, decided = step[change[0] + 1:], early[change[0] + 1:-1]
    holds = bool((not decided.any() or after[decided].mean() > 0)
                 and (decided.all() or after[~decided].mean() < 0))
    sign_right = started_clear and agree and shrink and responds and holds
    return {"sign_right": sign_right, "limit_cycle": True, "started_clear": started_clear, "agree": agree,
            "shrink": shrink,
            "response": response, "holds": holds, "turns": int(change.size), "static_error": static,
            "window": int(change[0] + 1)}


def analyse_transistor(data, vdd, period, prop):
    edges, errors, early = decisions(data, vdd)
    per_cycle, steps = count_check(data, edges, vdd, period)
    counted = bool(per_cycle.size >= TRANSISTOR_CYCLES - 1 and np.all(per_cycle == N)
                   and steps.size >= TRANSISTOR_CYCLES - 2 and np.all(steps == N))

    # Without a limit cycle there is no lock point, so no static error or jitter; power is read over the
    # same last cycles either way.
    judged = judge(errors, early, prop)
    t = data["time"]
    start = edges[-1] - (JITTER_CYCLES - 0.5) * T_REF
    jitter = np.nan
    if judged["limit_cycle"]:
        start = max(edges[judged["window"]], start)
        out_edges = periodjitter.edges(t, data["out_clk"], vdd / 2)
        jitter = periodjitter.period_jitter_pp(out_edges, start=start, stop=edges[-1])
    span = (t >= start) & (t <= edges[-1])
    power = -vdd * np.trapezoid(data["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
    return {**judged, "locked": int(counted and judged["sign_right"]), "counted": counted,
            "initial_error": errors[0], "jitter": jitter, "power": power, "errors": errors, "early": early,
            "per_cycle": per_cycle, "steps": steps, "window_start": start}


# the model on the same phase step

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


def count_transistors(netlist, top):
    """Devices under each instance, following subcircuits down."""
    table = transistors.parse(netlist)
    return sum(transistors.count(cell, table) for cell in top)


def usage(log):
    found = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    points = re.search(r"Transient timepoints = (\d+)", log)
    if not found or not points:
        raise SimulationError("ngspice printed no run statistics")
    return float(found[1]), int(points[1])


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
