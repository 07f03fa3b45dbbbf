"""Detector bench: aperture offset, mismatch offset over seeds, and latency to bb_now and bb."""

import os
import re
import sys

import numpy as np

from spicerun import SimulationError, corner, crossings, header, read_wrdata, report, run, workdir

# Mismatch: 15 mV of threshold for one fin, over the square root of the fin count
SIGMA_ONE_FIN = 15e-3
SEEDS = 100
FIRST_SEED = 20261

# Sources and loads
REF_RISE = 30e-12
REF_PERIOD = 4e-9
REF_START = 5e-12
FB_RISE = 15e-12
FB_OHMS = 2e3
FB_SWING = 0.6
VDCO = 0.6
CLOCK_LOAD = 30e-15

# Search and run lengths
WINDOW = 25e-12
SEED_WINDOW = 1.55e-12
RESOLUTION = 0.1e-12
STOP_AFTER_CLOCK = 120e-12
STEP = 1e-12
LATENCY_MARGIN = 20e-12

DETECTOR_CELLS = {"sense_amp": "xsa_0", "retime": "xrt_0"}
WIRED_NETS = ("ref", "clk", "fb", "fbb", "outp", "outn", "bbnow", "bb", "prop", "logic")


def devices_of(netlist, name):
    """Device names and fin counts of one cell in the netlist that signoff wrote."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"subcircuit {name} is not in the netlist that signoff wrote")
    devices = []
    for line in re.sub(r"\n\+", " ", found.group(0)).splitlines():
        if re.match(r"(?i)^n\S*\s", line):
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
            if not fins:
                raise SimulationError(f"{name}: no fin count on '{line.strip()}'")
            devices.append((line.split()[0].lower(), int(fins.group(1))))
    if not devices:
        raise SimulationError(f"{name}: no devices found")
    return devices


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def feedback_points(rises, falls):
    """fb at 0.6 V swing, rising at each time in rises and falling at each in falls; fb_b is its complement."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points, level = [(0.0, 0.0)], 0
    for start, target in events:
        points += [(start, level * FB_SWING), (start + FB_RISE, target * FB_SWING)]
        level = target
    points.append((1.0, level * FB_SWING))
    return points, [(t, FB_SWING - v) for t, v in points]


def copy_lines(k, fb_points, fbb_points):
    """One detector with its own reference buffer, clock load, feedback sources and loads.

    bb_now drives an inverter on vdco with the gate load of the proportional leg's NAND input,
    and bb an inverter of three fins on vdd standing for one logic input.
    """
    lines = f"""
Rref_{k} refsrc ref_{k} 50
Xbuf_{k} ref_{k} clk_{k} vdd 0 refbuf
Cclk_{k} clk_{k} 0 {CLOCK_LOAD:g}
Vfb_{k} fbs_{k} 0 {pwl(fb_points)}
Vfbb_{k} fbbs_{k} 0 {pwl(fbb_points)}
Rfb_{k} fbs_{k} fb_{k} {FB_OHMS:g}
Rfbb_{k} fbbs_{k} fbb_{k} {FB_OHMS:g}
Xsa_{k} clk_{k} fb_{k} fbb_{k} outp_{k} outn_{k} vdd 0 sense_amp
Xrt_{k} outp_{k} outn_{k} clk_{k} bbnow_{k} bb_{k} vdd 0 retime
Nprop_n_{k} prop_{k} bbnow_{k} 0 0 nmos_lvt l=20n nfin=1
Nprop_p_{k} prop_{k} bbnow_{k} vdco vdco pmos_lvt l=20n nfin=1
Nlogic_n_{k} logic_{k} bb_{k} 0 0 nmos_lvt l=20n nfin=3
Nlogic_p_{k} logic_{k} bb_{k} vdd vdd pmos_lvt l=20n nfin=3
"""
    return lines + "".join(f"Cw_{net}_{k} {net}_{k} 0 {{cwire}}\n" for net in WIRED_NETS)


class Bench:
    def __init__(self):
        self.vdd = corner()["vdd"]
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
        self.devices = [(f"{instance}.{device}", fins)
                        for cell, instance in DETECTOR_CELLS.items() for device, fins in devices_of(netlist, cell)]
        self.head = header()
        self.runs = 0
        self.draws = {}
        self.nodeset = None

    def ref_wave(self, edges):
        """Reference at the source: alternating rising and falling edges, each starting at the given time."""
        points, level = [(0.0, 0.0)], 0.0
        for start in edges:
            target = self.vdd - level
            points += [(start, level), (start + REF_RISE, target)]
            level = target
        return pwl(points)

    def initial_guess(self, count):
        if self.nodeset is None:
            # both decisions low to start with, so no latch has to be solved at its balance point
            return "\n".join(f".nodeset v(bbnow_{k})=0 v(bb_{k})=0" for k in range(count))
        lines = []
        for line in self.nodeset:
            copied = [re.sub(r"_0(?=[).])", f"_{k}", line) for k in range(count)]
            lines += copied if copied[-1] != line else [line]
        return "\n".join(lines)

    def deck(self, copies, ref_edges, control):
        return "\n".join([
            "* detector bench", self.head, ".options method=trap klu",
            "Vdd vdd 0 {vdd}", f"Vdco vdco 0 {VDCO}", f"Vref refsrc 0 {self.ref_wave(ref_edges)}",
            "".join(copy_lines(k, *copies[k]) for k in range(len(copies))),
            self.initial_guess(len(copies)), ".control", *control, ".endc", ".end"])

    def simulate(self, name, copies, ref_edges, stop, probes, keep_state=False):
        """One transient of nominal copies."""
        self.runs += 1
        name = f"{name}{self.runs:02d}"
        control = [f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata {name}.dat {' '.join(probes)}"]
        if keep_state:
            control.append("wrnodev state.ic")
        run(self.deck(copies, ref_edges, control), name)
        if keep_state:
            text = (workdir() / "state.ic").read_text()
            self.nodeset = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines()
                            if line.startswith(".ic ")]
            if not self.nodeset:
                raise SimulationError("no state was written")
        return read_wrdata(workdir() / f"{name}.dat", len(probes))

    def mismatch_lines(self, seed):
        """Draw every device's threshold offset with ngspice's own generator, seeded per sample."""
        if seed == 0:
            return [f"alter @n.{device}[delvtrand] = 0" for device, _ in self.devices]
        lines = [f"setseed {FIRST_SEED + seed}", f"echo mismatch-seed {seed}"]
        for device, fins in self.devices:
            lines += [f"let offset = {SIGMA_ONE_FIN / np.sqrt(fins):.6g} * sgauss(0)",
                      f"alter @n.{device}[delvtrand] = $&offset", f"print @n.{device}[delvtrand]"]
        return lines

    def check_draws(self, log, seeds):
        """Offsets read back from the devices; a seed must give the same set in every run."""
        found = {}
        for block in log.split("mismatch-seed ")[1:]:
            seed = int(block.split()[0])
            found[seed] = dict(re.findall(r"^@n\.(\S+)\[delvtrand\]\s*=\s*(\S+)", block, re.M))
        for seed in seeds:
            if seed == 0:
                continue
            values = found.get(seed, {})
            try:
                draws = np.array([(float(values[device]), fins) for device, fins in self.devices])
            except (KeyError, ValueError):
                raise SimulationError(f"seed {seed}: mismatch was not read back for every device") from None
            if seed in self.draws and not np.array_equal(draws, self.draws[seed]):
                raise SimulationError(f"seed {seed}: mismatch draws changed between runs")
            self.draws[seed] = draws

    def decide(self, seeds, fb_starts):
        """One reference edge per seed, all in one ngspice process; returns decisions, offsets and
        the time the sense amplifier took to resolve."""
        self.runs += 1
        name = f"decide{self.runs:02d}"
        stop = self.clock_time + STOP_AFTER_CLOCK
        probes = "v(clk_0) v(fb_0)-v(fbb_0) v(outp_0)-v(outn_0) v(bbnow_0)"
        control = []
        for seed, start in zip(seeds, fb_starts):
            fb, fbb = feedback_points([start], [])
            flat = " ".join(f"{t:.6e} {v:.6g}" for t, v in fb)
            flat_b = " ".join(f"{t:.6e} {v:.6g}" for t, v in fbb)
            control += self.mismatch_lines(seed)
            control += [f"alter @vfb_0[pwl] = [ {flat} ]", f"alter @vfbb_0[pwl] = [ {flat_b} ]",
                        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata {name}_{seed}.dat {probes}", "destroy all"]
        fb, fbb = feedback_points([fb_starts[0]], [])
        log = run(self.deck([(fb, fbb)], [REF_START], control), name)
        self.check_draws(log, seeds)

        half = self.vdd / 2
        decisions, offsets, resolved = [], [], []
        for seed in seeds:
            t, (clk, diff_in, diff_out, bbnow) = read_wrdata(workdir() / f"{name}_{seed}.dat", 4)
            clock = crossings(t, clk, half)
            feedback = crossings(t, diff_in, 0.0)
            if len(clock) != 1 or len(feedback) != 1:
                raise SimulationError(f"{name} seed {seed}: expected one clock and one feedback edge")
            final = bbnow[-1]
            if 0.3 * self.vdd < final < 0.7 * self.vdd or abs(diff_out[-1]) < half:
                raise SimulationError(f"{name} seed {seed}: no decision by the end of the run")
            early = final > half
            if early != (diff_out[-1] > 0):
                raise SimulationError(f"{name} seed {seed}: bb_now disagrees with the sense amplifier")
            settle = np.nonzero((t > clock[0]) & (np.abs(diff_out) >= half))[0]
            decisions.append(early)
            offsets.append(feedback[0] - clock[0])
            resolved.append(t[settle[0]] - clock[0])
        return np.array(decisions), np.array(offsets), np.array(resolved)

    def clock_edge(self):
        """Buffered clock time at the sense amplifier from one nominal copy with the feedback held low.

        The run goes on through the falling edge, so every latch has been written, and its final state
        is the starting guess for the operating point of later runs. From an operating point alone the
        retiming flop sits balanced at mid-rail, where Newton's method converges slowly or not at all.
        """
        edges = [REF_START, REF_START + REF_PERIOD / 2]
        t, (clk, bbnow, bb) = self.simulate("start", [feedback_points([], [])], edges, edges[1] + 400e-12,
                                            ["v(clk_0)", "v(bbnow_0)", "v(bb_0)"], keep_state=True)
        clock = crossings(t, clk, self.vdd / 2)
        if len(clock) != 1 or max(bbnow[-1], bb[-1]) > 0.3 * self.vdd:
            raise SimulationError("start run: no single clock edge, or a late feedback did not give 0")
        self.clock_time = clock[0]

    def flip_points(self, seeds, centre, width):
        """Bisection of every seed's feedback time at once, from centre +- width.

        The outer ends of the first bracket are simulated only for a seed that ends up against one,
        and a seed whose flip lies beyond that end moves its bracket outward.
        """
        count = len(seeds)
        low, high = np.full(count, centre - width), np.full(count, centre + width)
        low_known, high_known = np.zeros(count, bool), np.zeros(count, bool)
        step = np.full(count, 2 * width)
        tried, offsets, resolved = np.zeros(count), np.zeros(count), np.zeros(count)
        while True:
            narrow = high - low <= RESOLUTION
            if (narrow & low_known & high_known).all():
                break
            if low.min() < REF_START or high.max() > self.clock_time + STOP_AFTER_CLOCK - 2 * FB_RISE:
                raise SimulationError("a flip point lies outside the simulated window")
            check_low = narrow & ~low_known
            check_high = narrow & ~high_known & ~check_low
            bisecting = ~narrow
            active = check_low | check_high | bisecting
            probe = np.where(check_low, low, np.where(check_high, high, (low + high) / 2))
            decisions = np.zeros(count, bool)
            measured, settle = np.zeros(count), np.zeros(count)
            decisions[active], measured[active], settle[active] = self.decide(
                [seeds[i] for i in np.nonzero(active)[0]], probe[active])

            tried = np.where(bisecting, probe, tried)
            offsets = np.where(bisecting, measured, offsets)
            resolved = np.where(bisecting, settle, resolved)
            low_known |= (bisecting | check_low) & decisions
            high_known |= (bisecting | check_high) & ~decisions
            low = np.where(bisecting & decisions, probe, low)
            high = np.where(bisecting & ~decisions, probe, high)

            # an outer end that decided the other way: the flip lies beyond it
            beyond_low = check_low & ~decisions
            beyond_high = check_high & decisions
            high = np.where(beyond_low, low, np.where(beyond_high, high + step, high))
            low = np.where(beyond_low, low - step, np.where(beyond_high, probe, low))
            high_known |= beyond_low
            low_known |= beyond_high
            step = np.where(beyond_low | beyond_high, 2 * step, step)

        flips = (low + high) / 2
        # the last bisection step tried each seed within one resolution step of its flip point
        return offsets + flips - tried, flips, resolved

    def spread(self):
        """Drawn offsets in units of the stated sigma, for each fin count: mean near 0 and sigma near 1,
        or the draw is not the one asked for."""
        draws = np.concatenate(list(self.draws.values()))
        z = draws[:, 0] * np.sqrt(draws[:, 1]) / SIGMA_ONE_FIN
        for fins in np.unique(draws[:, 1]):
            group = z[draws[:, 1] == fins]
            n = len(group)
            if abs(group.mean()) > 5 / np.sqrt(n) or abs(group.std(ddof=1) - 1) > 5 / np.sqrt(2 * n):
                raise SimulationError(f"mismatch draws on {fins:.0f}-fin devices have mean {group.mean():.3f} "
                                      f"and sigma {group.std(ddof=1):.3f} of the stated sigma over {n} devices")
        return z.std(ddof=1)

    def latency(self, flip):
        """Two reference cycles, nominal copies: one decides late then early, the other early then late."""
        period = REF_PERIOD
        edges = [REF_START, REF_START + period / 2, REF_START + period, REF_START + 1.5 * period]
        early, late = flip - LATENCY_MARGIN, flip + LATENCY_MARGIN
        hold = period / 4
        copies = [feedback_points([late, early + period], [late + hold, early + period + hold]),
                  feedback_points([early, late + period], [early + hold, late + period + hold])]
        probes = ["v(ref_0)", "v(clk_0)", "i(Vref)"]
        for k in range(2):
            probes += [f"v(bbnow_{k})", f"v(bb_{k})"]
        t, waves = self.simulate("latency", copies, edges, edges[-1] + 300e-12, probes)
        ref, clk, supply = waves[:3]
        half = self.vdd / 2
        ref_rise = crossings(t, ref, half)
        ref_fall = crossings(t, ref, half, rising=False)
        clk_rise = crossings(t, clk, half)
        if len(ref_rise) != 2 or len(ref_fall) != 2 or len(clk_rise) != 2:
            raise SimulationError("latency run: expected two reference cycles")

        def level(wave, time):
            value = np.interp(time, t, wave)
            if 0.3 * self.vdd < value < 0.7 * self.vdd:
                raise SimulationError(f"latency run: output undecided at {time * 1e12:.0f} ps")
            return value > half

        delays_now, delays_bb = [], []
        for k, first in ((0, False), (1, True)):
            bbnow, bb = waves[3 + 2 * k:5 + 2 * k]
            before_second = ref_rise[1] - 50e-12
            expected = [(bbnow, ref_fall[0] - 50e-12, first), (bbnow, before_second, first),
                        (bb, before_second, first), (bbnow, ref_fall[1] + 100e-12, not first),
                        (bb, t[-1], not first)]
            for wave, time, value in expected:
                if level(wave, time) != value:
                    raise SimulationError(f"latency run: copy {k} holds the wrong decision at {time * 1e12:.0f} ps")
            now = crossings(t, bbnow, half, rising=not first)
            retimed = crossings(t, bb, half, rising=not first)
            now, retimed = now[now > ref_rise[1]], retimed[retimed > ref_rise[1]]
            if len(now) != 1 or len(retimed) != 1:
                raise SimulationError(f"latency run: copy {k} toggles more than once in the second cycle")
            delays_now.append(now[0] - ref_rise[1])
            delays_bb.append(retimed[0] - ref_rise[1])

        # charge into one reference input over the first rising edge, its wire load included
        window = (t >= edges[0]) & (t <= edges[0] + 150e-12)
        charge = -np.trapezoid(supply[window], t[window]) / 2
        return {"latency_bb_now_ps": max(delays_now) * 1e12, "latency_bb_ps": max(delays_bb) * 1e12,
                "refbuf_delay_ps": (clk_rise[1] - ref_rise[1]) * 1e12, "refbuf_input_ff": charge / self.vdd * 1e15}


def main():
    bench = Bench()
    bench.clock_edge()
    nominal, flips, _ = bench.flip_points([0], bench.clock_time - FB_RISE / 2, WINDOW)
    aperture, flip = nominal[0], flips[0]
    offsets, _, resolved = bench.flip_points(list(range(1, SEEDS + 1)), flip, SEED_WINDOW)
    ratio = bench.spread()
    timing = bench.latency(flip)
    mean = offsets.mean()
    sigma = offsets.std(ddof=1)
    report(offset_3sigma_ps=(abs(mean) + 3 * sigma) * 1e12, offset_mean_ps=mean * 1e12,
           offset_sigma_ps=sigma * 1e12, aperture_offset_ps=aperture * 1e12,
           resolve_worst_ps=resolved.max() * 1e12, mismatch_sigma_ratio=ratio, **timing)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as failure:
        print(f"detector: {failure}", file=sys.stderr)
        sys.exit(1)
