"""LDO bench: dropout, PSRR, loop phase margin, start-up, inrush, output level and output capacitance at one corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SimulationError, corner, header, read_wrdata, report, run  # noqa: E402

RIPPLE_TROUGH = 0.0175
LOADS = {"light": 0.05e-3, "full": 1e-3}
DROPOUT_FALL = 0.006

# Thin-oxide MOS capacitor on ASAP7: EOT 1 nm gives 34.5 fF/um2 of gate, and a 20 nm gate wraps each fin over
# 2 x 32 nm + 6.5 nm, which is 1,410 nm2 of gate in every 54 nm x 27 nm cell (1,458 nm2) of the fin and gate grid.
MOSCAP_FF_PER_UM2 = 33.4
CAP_FREQ = 1e6


def open_loop_cell():
    """The netlisted ldo with its sensing side moved from vdco to a new port fb, so the loop can be broken there.

    The pass device drain, the resistors and the capacitors stay on vdco; every other terminal on vdco senses it."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError("no .subckt ldo in the netlist")
    ports, body = found.group(1).split(), found.group(2).splitlines()
    if ports != ["vdd", "vss", "vref", "en", "vdco"]:
        raise SimulationError(f"ldo ports are {ports}")
    moved = passes = 0
    for k, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0][:1].upper() != "N" or "vdco" not in fields[1:5]:
            continue
        if fields[1] == "vdco" and fields[3] == "vdd":
            passes += 1
            continue
        fields[1:5] = ["fb" if net == "vdco" else net for net in fields[1:5]]
        body[k] = " ".join(fields)
        moved += 1
    if passes < 1 or moved < 1:
        raise SimulationError(f"ldo: found {passes} pass devices and {moved} sensing devices on vdco")
    return "\n".join([".subckt ldo_open vdd vss vref en vdco fb"] + body + [".ends ldo_open"]) + "\n"


def supplies(rail):
    return (f"Vdd vdd 0 dc {rail} ac 1\n"
            "Vref vref_source 0 dc {vref}\n"
            "Rref vref_source vref {10k*rscale}\n"
            f"Ven en_source 0 dc {rail}\n"
            "Ren en_source en 1k\n")


def ac_runs(rail, folder):
    """Closed-loop PSRR and open-loop gain at both loads; returns PSRR (dB), phase margin (deg), amp gain."""
    # The operating point starts from gmin stepping, because at ff, -40 C, light load a plain Newton start took
    # a NaN from its first step as a converged point.
    closed = [f"* ldo psrr at {rail:.4f} V", header(), supplies(rail),
              "Xclosed vdd 0 vref en out_closed ldo",
              f"Iclosed out_closed 0 dc {LOADS['full']}",
              ".options noopiter",
              ".control", "set num_threads=1"]
    opened = [f"* ldo loop gain at {rail:.4f} V", header(), open_loop_cell(), supplies(rail).replace(" ac 1", " ac 0"),
              "Xopen vdd 0 vref en out_open fb ldo_open",
              f"Iopen out_open 0 dc {LOADS['full']}",
              # Voltage injection in series with the sensing gates (Middlebrook): they load vdco with a few fF
              # only, so -v(out)/v(fb) is the loop gain, and the operating point is the closed loop's own.
              "Vinject fb out_open dc 0 ac 1",
              ".options noopiter",
              ".control", "set num_threads=1"]
    for name, load in LOADS.items():
        closed += [f"alter Iclosed dc={load}", "ac dec 50 1 1e10", f"wrdata {name}_psrr.txt v(out_closed)"]
        opened += [f"alter Iopen dc={load}", "ac dec 50 1 1e10",
                   f"wrdata {name}_loop.txt v(out_open) v(fb) v(xopen.gate)"]
    for deck, name in ((closed, "ldo_psrr"), (opened, "ldo_loop")):
        run("\n".join(deck + ["quit", ".endc", ".end"]), name, folder)

    psrr, margins, gains = [], [], []
    for name in LOADS:
        freq, (ripple,) = read_complex(folder / f"{name}_psrr.txt", 1)
        psrr.append(-20 * np.log10(abs(np.interp(1e7, freq, ripple.real) + 1j * np.interp(1e7, freq, ripple.imag))))
        freq, (out, fb, gate) = read_complex(folder / f"{name}_loop.txt", 3)
        loop = -out / fb
        magnitude = np.abs(loop)
        if magnitude[0] <= 1 or magnitude[-1] >= 1:
            raise SimulationError(f"{name} load: loop gain does not cross unity in the sweep")
        cross = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        if phase[0] < -90 or phase[0] > 90:
            raise SimulationError(f"{name} load: loop gain is not positive at low frequency")
        margins.append(min(180 + np.interp(0, -np.log(magnitude[[k, k + 1]]), phase[[k, k + 1]]) for k in cross))
        amp = np.abs(gate / fb)
        gains.append(np.interp(7, np.log10(freq), amp))
    return min(psrr), min(margins), min(gains)


def read_complex(path, columns):
    """wrdata of complex vectors: frequency, then real and imaginary parts of each."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 * columns:
        raise SimulationError(f"{path}: expected {columns} complex signals, found shape {data.shape}")
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: the simulation returned values that are not finite")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def dc_sweep(rail, sweep, name, folder):
    """vdco over one DC sweep at the rail trough and full load; the swept values and vdco."""
    deck = [f"* ldo {name} at {rail:.4f} V", header(), supplies(rail),
            "Xldo vdd 0 vref en vdco ldo", f"Iload vdco 0 dc {LOADS['full']}",
            ".control", "set num_threads=1",
            f"dc {sweep}",
            f"wrdata {name}.txt v(vdco)", "quit", ".endc", ".end"]
    run("\n".join(deck), f"ldo_{name}", folder)
    swept, (vout,) = read_wrdata(folder / f"{name}.txt", 1)
    return swept, vout


def dc_run(rail, folder):
    """Output at the rail trough and full load, and the dropout where the output has fallen by 1 %."""
    # The sweep starts at the trough: from 20 mV above it the first operating point failed to converge at
    # ff, -40 C, with a netlist that converges at the trough.
    vin, vout = dc_sweep(rail, f"Vdd {rail:.4f} 0.55 -0.0005", "dropout", folder)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    regulated = np.interp(rail, vin, vout)
    low = vout < regulated - DROPOUT_FALL
    if not low.any() or low[-1]:
        raise SimulationError("dropout point not found in the rail sweep")
    edge = np.nonzero(low[:-1] & ~low[1:])[0]
    if len(edge) != 1 or vin[edge[0] + 1] > rail:
        raise SimulationError("the output falls out of regulation more than once or above the trough")
    k = edge[0]
    limit = regulated - DROPOUT_FALL
    vin_drop = vin[k] + (limit - vout[k]) * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k])
    return regulated, vin_drop - limit


def load_sweep(rail, vref, folder):
    """Largest |vdco - vref| over the load range at the rail trough."""
    span = f"Iload {LOADS['light']:.6g} {LOADS['full']:.6g} {(LOADS['full'] - LOADS['light']) / 38:.6g}"
    load, vout = dc_sweep(rail, span, "load_sweep", folder)
    return output_error(load, vout, vref)


def output_error(load, vout, vref):
    """Worst |vout - vref| of a load sweep, which must span the light and the full load."""
    if len(load) < 2 or load.min() > LOADS["light"] * 1.001 or load.max() < LOADS["full"] * 0.999:
        raise SimulationError(f"load sweep covers {load.min():.3g} to {load.max():.3g} A only")
    if not np.isfinite(vout).all():
        raise SimulationError("load sweep returned values that are not finite")
    return float(np.max(np.abs(vout - vref)))


def cap_run(rail, folder):
    """Capacitance on vdco with the regulator disabled, from the AC current of a source held at vref."""
    deck = [f"* ldo output capacitance at {rail:.4f} V", header(),
            f"Vdd vdd 0 dc {rail}",
            "Vref vref_source 0 dc {vref}", "Rref vref_source vref {10k*rscale}",
            "Ven en 0 dc 0",
            "Xldo vdd 0 vref en vdco ldo",
            "Vprobe vdco 0 dc {vref} ac 1",
            ".control", "set num_threads=1",
            f"ac lin 3 {CAP_FREQ / 2:.6g} {CAP_FREQ * 1.5:.6g}",
            "wrdata cap.txt i(Vprobe)", "quit", ".endc", ".end"]
    run("\n".join(deck), "ldo_cap", folder)
    freq, (current,) = read_complex(folder / "cap.txt", 1)
    return capacitance(freq, current)


def capacitance(freq, current):
    """Capacitance from the current of a 1 V AC source: the imaginary part over 2 pi f, at the middle point."""
    middle = len(freq) // 2
    farads = abs(current[middle].imag) / (2 * np.pi * freq[middle])
    if not np.isfinite(farads) or farads <= 0:
        raise SimulationError("no capacitance read on vdco")
    return farads


def start_deck(rail, name, load, head):
    """Enable edge at 1 ns into a resistive load, from the disabled operating point with vdco held at zero.

    No uic: the operating point charges the vref filter as it is in the product, where vref is up long
    before the enable. From uic the filter would charge from zero after the enable, over microseconds."""
    return [f"* ldo start-up, {name} load", head,
            f"Vdd vdd 0 dc {rail}",
            "Vref vref_source 0 dc {vref}", "Rref vref_source vref {10k*rscale}",
            f"Ven en_source 0 dc 0 pulse(0 {rail} 1n 20p 20p 1 2)", "Ren en_source en 1k",
            "Xldo vdd 0 vref en vdco ldo",
            f"Rload vdco 0 {0.6 / load:.6g}",
            ".ic v(vdco)=0",
            ".control", "set num_threads=1",
            "tran 1p 151n 0 1p",
            f"wrdata start_{name}.txt v(vdco) v(en) i(Vdd)", "quit", ".endc", ".end"]


def start_run(rail, folder):
    """Enable edge into a resistive load at each current; time to settle within 1 % of the final output, and
    the peak current drawn from the rail after the edge."""
    times, peaks = [], []
    for name, load in LOADS.items():
        run("\n".join(start_deck(rail, name, load, header())), f"ldo_start_{name}", folder)
        t, (vout, enable, supply) = read_wrdata(folder / f"start_{name}.txt", 3)
        edge = enable_edge(t, enable, rail)
        peaks.append(inrush(t, supply, edge))
        final = vout[t > 141e-9].mean()
        outside = np.abs(vout - final) > 0.01 * final
        if not outside.any() or outside[-1] or np.ptp(vout[t > 141e-9]) > 0.01 * final:
            raise SimulationError(f"{name} load: output not settled by the end of the start-up run")
        last = np.nonzero(outside)[0][-1]
        times.append(t[last + 1] - edge)
    return max(times), max(peaks)


def enable_edge(t, enable, rail):
    """Time of the enable's rising crossing of half the rail; a first point above it is not an edge."""
    rising = np.nonzero((enable[:-1] <= rail / 2) & (enable[1:] > rail / 2))[0]
    if len(rising) != 1:
        raise SimulationError(f"expected one rising enable edge, found {len(rising)}")
    return t[rising[0] + 1]


def inrush(t, supply, edge):
    """Peak current out of the rail source from the enable edge on (ngspice counts it negative)."""
    after = t >= edge
    if after.sum() < 2 or not np.isfinite(supply[after]).all():
        raise SimulationError("no rail current recorded after the enable edge")
    return float(np.max(-supply[after]))


def main():
    params = corner()
    rail = params["vdd"] - RIPPLE_TROUGH
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdco, dropout = dc_run(rail, folder)
    error = load_sweep(rail, params["vref"], folder)
    psrr, margin, gain = ac_runs(rail, folder)
    cout = cap_run(rail, folder)
    start, peak = start_run(params["vdd"], folder)
    report(dropout_mv=dropout * 1e3, psrr_10mhz_db=psrr, start_ns=start * 1e9,
           phase_margin_deg=margin, vdco_v=vdco, amp_gain_10mhz=gain, vdco_error_mv=error * 1e3,
           cout_pf=cout * 1e12, cout_area_mm2=cout / (MOSCAP_FF_PER_UM2 * 1e-15) * 1e-6, inrush_ma=peak * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as failure:
        print(f"ldo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
