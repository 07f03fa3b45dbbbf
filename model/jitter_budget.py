"""Random-jitter budget: phase noise of each source from impulse sensitivity and .noise, noise sequences for
the model, and rms jitter integrated over a band. Every result is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient."""

import numpy as np

BOLTZMANN = 1.380649e-23


class BudgetError(ValueError):
    pass


def _array(values, name, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BudgetError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise BudgetError(f"{name} must be positive")
    return values


# sources

def thermal_floor(power_w, f0, offset, temp_c):
    """Phase noise of an ideal ring at this power (7.33 kT/P (f0/offset)^2), as a ratio per Hz."""
    power_w, f0 = _array(power_w, "power", True), _array(f0, "f0", True)
    offset = _array(offset, "offset", True)
    return 7.33 * BOLTZMANN * (temp_c + 273.15) / power_w * (f0 / offset) ** 2


def ring_coefficients(period, groups):
    """White-FM and flicker-FM coefficients of a ring from its nodes' impulse sensitivity and noise.

    Each group stands for count nodes that share one ISF shape (its representative node's). Its samples give,
    at times within the period, the lasting shift per charge h (s/C), the white current noise A (A^2/Hz,
    one-sided) and the flicker coefficient K (A^2, so the density is K/f), and the edge ("rise" or "fall") that
    each sample belongs to. The white part accumulates c = (1/T) sum count int h^2 A/2 dt seconds squared a
    second. For flicker the device that drives an edge is taken as one source over that edge, and the two
    edges as independent, so D^2 = sum count (D_rise^2 + D_fall^2) with D = (1/T) int h sqrt(K) dt."""
    period = float(_array(period, "period", True))
    white, flicker = 0.0, 0.0
    for group in groups:
        count = group["count"]
        if count < 0:
            raise BudgetError(f"group {group.get('name')} has a negative node count")
        times = _array(group["time"], "sample times")
        sensitivity = _array(group["isf"], "ISF")
        thermal = _array(group["thermal"], "thermal noise")
        corner = _array(group["flicker"], "flicker noise")
        edge = np.asarray(group["edge"])
        if not (times.size == sensitivity.size == thermal.size == corner.size == edge.size):
            raise BudgetError(f"group {group.get('name')}: sample lists differ in length")
        if np.any(thermal < 0) or np.any(corner < 0):
            raise BudgetError(f"group {group.get('name')}: negative noise density")
        for side in ("rise", "fall"):
            chosen = edge == side
            if chosen.sum() < 2:
                raise BudgetError(f"group {group.get('name')}: fewer than two samples on the {side} edge")
            order = np.argsort(times[chosen])
            t, h = times[chosen][order], sensitivity[chosen][order]
            a, k = thermal[chosen][order], corner[chosen][order]
            # The ISF is taken as zero one sample spacing beyond the outer kicks of each edge.
            pad = np.diff(t).mean()
            t = np.concatenate([[t[0] - pad], t, [t[-1] + pad]])
            h = np.concatenate([[0.0], h, [0.0]])
            a = np.concatenate([[a[0]], a, [a[-1]]])
            k = np.concatenate([[k[0]], k, [k[-1]]])
            grid = np.linspace(t[0], t[-1], 2001)
            hg = np.interp(grid, t, h)
            white += count * np.trapezoid(hg ** 2 * np.interp(grid, t, a) / 2, grid) / period
            flicker += count * (np.trapezoid(hg * np.sqrt(np.interp(grid, t, k)), grid) / period) ** 2
    return white, flicker


def ring_phase_noise(offsets, f0, white, flicker):
    """Single-sideband phase noise (ratio per Hz) of white FM c and flicker FM D^2."""
    offsets = _array(offsets, "offsets", True)
    if white < 0 or flicker < 0:
        raise BudgetError("negative noise coefficient")
    return f0 ** 2 * white / offsets ** 2, f0 ** 2 * flicker / (2 * offsets ** 3)


def supply_phase_noise(offsets, supply_psd, f0, kv):
    """Phase noise from a supply noise density (V^2/Hz) on a ring whose frequency moves by kv per volt
    (fractional)."""
    offsets = _array(offsets, "offsets", True)
    supply_psd = _array(supply_psd, "supply noise")
    if offsets.size != supply_psd.size:
        raise BudgetError("supply noise and offsets differ in length")
    return f0 ** 2 * kv ** 2 * supply_psd / (2 * offsets ** 2)


def sampled_phase_noise(offsets, sigma_t, rate, f0):
    """Phase noise of white timing noise of sigma_t on every edge of a clock at rate, seen at f0."""
    offsets = _array(offsets, "offsets", True)
    if not sigma_t >= 0:
        raise BudgetError("edge jitter must be a number at least zero")
    return np.full(offsets.shape, (2 * np.pi * f0) ** 2 * sigma_t ** 2 / rate)


def to_dbc(ratio):
    return 10 * np.log10(_array(ratio, "phase noise", True))


# integration

def integrated_jitter(offsets, phase_noise, f0, low, high):
    """rms jitter in seconds of a single-sideband phase noise (ratio per Hz) from low to high.

    Between grid points the density is taken as a power law, so a 1/f^2 spectrum integrates exactly."""
    offsets = _array(offsets, "offsets", True)
    phase_noise = _array(phase_noise, "phase noise", True)
    if offsets.size != phase_noise.size or offsets.size < 2:
        raise BudgetError("phase noise needs two or more points, as many as offsets")
    if np.any(np.diff(offsets) <= 0):
        raise BudgetError("offsets must rise")
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or not low < high:
        raise BudgetError(f"band {low:g} to {high:g} Hz is not inside the spectrum")
    low, high = max(low, offsets[0]), min(high, offsets[-1])
    grid = np.unique(np.concatenate([[low, high], offsets[(offsets > low) & (offsets < high)]]))
    level = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(phase_noise)))
    total = 0.0
    for f1, f2, l1, l2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = np.log(l2 / l1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * np.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(2 * total) / (2 * np.pi * f0))


def timing_spectrum(samples, rate):
    """One-sided density (s^2/Hz) of timing samples taken at rate, Hann window, mean and slope removed."""
    samples = _array(samples, "timing samples")
    if samples.size < 64:
        raise BudgetError(f"{samples.size} timing samples are too few for a spectrum")
    index = np.arange(samples.size)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (rate * np.sum(window ** 2))
    spectrum[0] /= 2
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return np.fft.rfftfreq(samples.size, 1 / rate), spectrum


def band_rms(frequencies, spectrum, low, high):
    """rms of a one-sided density over low to high, bins summed, the top bin included."""
    frequencies, spectrum = _array(frequencies, "frequencies"), _array(spectrum, "spectrum")
    if frequencies.size != spectrum.size or frequencies.size < 2:
        raise BudgetError("spectrum and frequencies differ in length")
    if high > frequencies[-1] * (1 + 1e-9) or low < frequencies[1]:
        raise BudgetError(f"band {low:g} to {high:g} Hz is not inside the spectrum")
    chosen = (frequencies >= low) & (frequencies <= high * (1 + 1e-9))
    return float(np.sqrt(np.sum(spectrum[chosen]) * (frequencies[1] - frequencies[0])))


def phase_noise_of_timing(spectrum, f0):
    """Single-sideband phase noise (ratio per Hz) of a timing density at the carrier f0."""
    return (2 * np.pi * f0) ** 2 * np.asarray(spectrum) / 2


def rss(figures):
    """Root sum of squares of named figures; every one must be a number."""
    if not figures:
        raise BudgetError("no figures to sum")
    values = []
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BudgetError(f"figure {name} is missing")
        values.append(value)
    return float(np.sqrt(np.sum(np.square(values))))


# sequences for the model

def noise_sequence(psd, rate, count, seed):
    """Real sequence of count samples at rate whose one-sided density follows psd(f), from a fixed seed."""
    if count < 16:
        raise BudgetError("a noise sequence needs 16 or more samples")
    frequencies = np.fft.rfftfreq(count, 1 / rate)
    density = np.zeros(frequencies.size)
    density[1:] = _array(psd(frequencies[1:]), "noise density")
    if np.any(density < 0):
        raise BudgetError("negative noise density")
    generator = np.random.default_rng(seed)
    scale = np.sqrt(density * rate * count / 2)
    spectrum = scale * (generator.standard_normal(frequencies.size)
                        + 1j * generator.standard_normal(frequencies.size)) / np.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = scale[-1] * generator.standard_normal() / np.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


# impulse sensitivity

def _crossing_row(j, count, n, u, started):
    """One row of the crossing fit: the series' offset, the period times the cycle index, the drift and the
    kicks already started."""
    offsets = np.zeros(count)
    offsets[j] = 1.0
    return np.concatenate([offsets, [n, u ** 2, u ** 3], np.asarray(started, dtype=float)])


def fit_crossings(series, starts, spans, reference):
    """Least-squares fit of crossing times from several nodes around a train of kicks.

    series maps a node and direction to its crossing times. Each kick k shifts every crossing after starts[k];
    crossings inside any span (kick time, start) are left out. Each series has its own offset, and all share
    the period and a cubic drift over time, so a slow drift of the supply is not read as a shift. Returns the
    fit, from which lasting_shifts and unperturbed_crossing read."""
    starts = _array(starts, "kick starts")
    rows, times = [], []
    names = list(series)
    if not names:
        raise BudgetError("no crossing series")
    every = np.concatenate([_array(series[name], f"crossings of {name}") for name in names])
    scale = max(every.max() - reference, reference - every.min(), 1e-15)
    layout = {}
    for j, name in enumerate(names):
        crossings = np.sort(_array(series[name], f"crossings of {name}"))
        if crossings.size < 3:
            raise BudgetError(f"{name}: {crossings.size} crossings")
        period = np.median(np.diff(crossings))
        layout[name] = (j, crossings[0], period)
        index = np.rint((crossings - crossings[0]) / period)
        for t, n in zip(crossings, index):
            if any(low < t <= high for low, high in spans):
                continue
            rows.append(_crossing_row(j, len(names), n, (t - reference) / scale, t > starts))
            times.append(t)
    matrix, times = np.array(rows), np.array(times)
    unknowns = matrix.shape[1]
    if matrix.shape[0] < 2 * unknowns:
        raise BudgetError(f"{matrix.shape[0]} crossings for {unknowns} unknowns")
    if np.linalg.matrix_rank(matrix) < unknowns:
        raise BudgetError("some kick has no crossing between it and the next, so its shift is not defined")
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = times - matrix @ solution
    return {"solution": solution, "layout": layout, "starts": starts, "reference": reference, "scale": scale,
            "count": len(names), "residual": float(np.sqrt(np.mean(residual ** 2)))}


def lasting_shifts(series, starts, spans, reference):
    """Lasting shift of every kick from the crossing times of several nodes, and the rms residual of the fit."""
    fit = fit_crossings(series, starts, spans, reference)
    return fit["solution"][-fit["starts"].size:], fit["residual"]


def unperturbed_crossing(fit, name, observed):
    """Where the fit puts the crossing of series name nearest to observed, with the shifts of the kicks that
    started before it and without the kick that may be moving it."""
    if name not in fit["layout"]:
        raise BudgetError(f"{name} is not a fitted series")
    j, first, period = fit["layout"][name]
    n = np.rint((observed - first) / period)
    u = (observed - fit["reference"]) / fit["scale"]
    return float(_crossing_row(j, fit["count"], n, u, observed > fit["starts"]) @ fit["solution"])


def sensitivity_at(times, isf, moments):
    """A node's ISF at the given moments, from its kick samples on one edge, linear between them and falling to
    zero one sample spacing beyond the outer samples, as ring_coefficients takes it."""
    times, isf = _array(times, "sample times"), _array(isf, "ISF")
    if times.size != isf.size or times.size < 2:
        raise BudgetError("an edge needs two or more ISF samples, as many times as values")
    order = np.argsort(times)
    times, isf = times[order], isf[order]
    pad = np.diff(times).mean()
    if not pad > 0:
        raise BudgetError("ISF samples share one moment")
    times = np.concatenate([[times[0] - pad], times, [times[-1] + pad]])
    isf = np.concatenate([[0.0], isf, [0.0]])
    return np.interp(_array(moments, "moments"), times, isf, left=0.0, right=0.0)
