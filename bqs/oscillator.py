import math
from typing import NamedTuple

import numpy as np

from bqs.measure import MeasureError, crossings


# INPUT CHECKS

def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be a one-dimensional sequence")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _series(t, *signals):
    t = _array("time", t)
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, need two or more")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    arrays = [_array("signal", x) for x in signals]
    for x in arrays:
        if x.shape != t.shape:
            raise MeasureError(f"{x.size} signal samples against {t.size} time points")
    return (t, *arrays)


def _edges(t, edges):
    edges = _array("edges", edges)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges, need two or more to delimit a cycle")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"edges from {edges[0]:g} to {edges[-1]:g} s fall outside the data, "
                           f"{t[0]:g} to {t[-1]:g} s")
    return edges


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _segment(t, x, start, stop):
    """Samples of x from start to stop, with linearly interpolated values at both ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    return times, values


def _time_above(times, values, level):
    """Time in which the piecewise linear waveform is above level."""
    step = np.diff(times)
    before = values[:-1] - level
    after = values[1:] - level
    rising = (before <= 0) & (after > 0)
    falling = (before > 0) & (after <= 0)
    total = np.sum(step[(before > 0) & (after > 0)])
    total += np.sum(step[rising] * after[rising] / (after[rising] - before[rising]))
    total += np.sum(step[falling] * before[falling] / (before[falling] - after[falling]))
    return total


def _bands(bands, fewest):
    try:
        items = list(bands.items())
    except AttributeError:
        raise MeasureError("bands must map a band code to (f at vlow, f at vmid, f at vhigh)") from None
    if len(items) < fewest:
        raise MeasureError(f"{len(items)} bands, need {fewest} or more")
    table = {}
    for code, values in items:
        try:
            f = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"band {code}: frequencies are not numeric") from None
        if f.shape != (3,):
            raise MeasureError(f"band {code}: need f at vlow, vmid and vhigh")
        if not np.all(np.isfinite(f)):
            raise MeasureError(f"band {code}: a frequency is not finite")
        if not f[0] < f[1] < f[2]:
            raise MeasureError(f"band {code}: frequency does not rise with vtune")
        table[code] = f
    return sorted(table.items(), key=lambda item: (item[1][1], item[1][0]))


# WAVEFORM MEASURES

def cycle_peaks(t, v):
    """Peak of v in each cycle between rising zero crossings, as (times of the peaks, peaks)."""
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings, need three or more")
    index = np.searchsorted(t, edges)
    top = np.array([a + np.argmax(v[a:b]) for a, b in zip(index[:-1], index[1:])])
    return t[top], v[top]


def quadrature(t, vi, vq, cycles):
    """Frequency in Hz, phase of Q relative to I in degrees and differential amplitude over the last cycles.

    The phase is taken from rising zero crossings and wrapped to (-180, 180], so -90 means that I leads Q
    by a quarter cycle.
    """
    edges_i = crossings(t, vi, 0.0, "rise")
    edges_q = crossings(t, vq, 0.0, "rise")
    if edges_i.size < cycles + 1 or edges_q.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} rising crossings on I or Q")
    edges_i = edges_i[-(cycles + 1):]
    period = (edges_i[-1] - edges_i[0]) / cycles
    after = np.searchsorted(edges_q, edges_i[:-1])
    if after[-1] >= edges_q.size:
        after, edges_i = after[:-1], edges_i[:-1]
    delay = edges_q[after] - edges_i[:len(after)]
    phase = -360.0 * np.mean(delay) / period
    phase = (phase + 180.0) % 360.0 - 180.0
    if phase == -180.0:
        phase = 180.0
    _, peaks_i = cycle_peaks(t, vi)
    return 1.0 / period, phase, float(np.mean(peaks_i[-cycles:]))


def startup_time(t, v, cycles, share=0.9):
    """Time at which the cycle peak of v first reaches share of its mean over the last cycles."""
    times, peaks = cycle_peaks(t, v)
    final = np.mean(peaks[-cycles:])
    reached = np.flatnonzero(peaks >= share * final)
    return float(times[reached[0]]), float(final)


def phase_track(t, vi, vq):
    """Phase of Q relative to I in degrees for each I cycle, as (times, phases), wrapped to (-180, 180]."""
    edges_i = crossings(t, vi, 0.0, "rise")
    edges_q = crossings(t, vq, 0.0, "rise")
    if edges_i.size < 2 or edges_q.size < 1:
        raise MeasureError("too few crossings to track the phase")
    times, phases = [], []
    for start, stop in zip(edges_i[:-1], edges_i[1:]):
        after = np.searchsorted(edges_q, start)
        if after >= edges_q.size:
            break
        phase = -360.0 * (edges_q[after] - start) / (stop - start)
        phase = (phase + 180.0) % 360.0 - 180.0
        times.append(start)
        phases.append(180.0 if phase == -180.0 else phase)
    return np.array(times), np.array(phases)


def window_phases(t, vi, vq, length):
    """Mean phase of Q relative to I in degrees over each whole window of length from the run's start, as
    (start, degrees). The mean is taken on the circle, so a phase near +-180 degrees does not average to zero."""
    t, vi, vq = _series(t, vi, vq)
    times, phases = phase_track(t, vi, vq)
    found = []
    for start in np.arange(t[0], t[-1] - length + 1e-15, length):
        inside = (times >= start) & (times < start + length)
        if not inside.any():
            raise MeasureError(f"no whole I cycle from {start * 1e9:.1f} to {(start + length) * 1e9:.1f} ns")
        mean = np.mean(np.exp(1j * np.radians(phases[inside])))
        found.append((float(start), float(np.degrees(np.angle(mean)))))
    if not found:
        raise MeasureError(f"the run is shorter than one window of {length * 1e9:.1f} ns")
    return found


def settle_time(times, phases, target, tolerance):
    """First time after which every phase stays within tolerance of target."""
    outside = np.flatnonzero(np.abs(np.asarray(phases) - target) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == len(phases) - 1:
        raise MeasureError(f"phase still more than {tolerance} deg from {target} deg at the end of the run")
    return float(times[outside[-1] + 1])


def gains(freqs, vtunes):
    """Kvco in Hz/V at the low and high end of the window and over the whole window."""
    f = np.asarray(freqs, dtype=float)
    v = np.asarray(vtunes, dtype=float)
    if f.size < 3 or f.size != v.size or np.any(np.diff(v) <= 0):
        raise ValueError("need three or more points at increasing vtune")
    return (f[1] - f[0]) / (v[1] - v[0]), (f[-1] - f[-2]) / (v[-1] - v[-2]), (f[-1] - f[0]) / (v[-1] - v[0])


# CYCLE MEASURES

def conduction_angle(t, current, edges, share=0.01):
    """Mean conduction angle in degrees, the part of each cycle in which current exceeds share of that cycle's peak.

    The threshold crossings are interpolated linearly, so a current with a sharp foot reads wide by up to
    about one sample step. Keep the step fine beside the foot of the pulse.
    """
    t, current = _series(t, current)
    angles = [360.0 * _time_above(times, values, share * peak) / (stop - start)
              for start, stop, times, values, peak in _cycle_peaks(t, current, _edges(t, edges), share)]
    return float(np.mean(angles))


def _cycle_peaks(t, current, edges, share):
    """Each cycle between edges as (start, stop, its times and values, its peak), the peak including the values
    interpolated at the edges. A share outside 0 to 1 or a cycle without positive current fails."""
    if not 0 < share < 1:
        raise ValueError(f"share must lie between 0 and 1, not {share}")
    for start, stop in zip(edges[:-1], edges[1:]):
        times, values = _segment(t, current, start, stop)
        peak = values.max()
        if not peak > 0:
            raise MeasureError(f"no positive current in the cycle from {start:g} s")
        yield start, stop, times, values, peak


def amplitude_single_ended(t, v, edges):
    """Mean over the cycles of half the peak-to-peak swing of v."""
    t, v = _series(t, v)
    edges = _edges(t, edges)
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        _, values = _segment(t, v, start, stop)
        swings.append((values.max() - values.min()) / 2)
    return float(np.mean(swings))


def fundamental(t, x, edges):
    """Complex amplitude of the fundamental of x over the whole cycles from edges[0] to edges[-1].

    The phase is referred to t = 0, so a cos(w t + phi) gives a exp(j phi).
    """
    t, x = _series(t, x)
    edges = _edges(t, edges)
    length = edges[-1] - edges[0]
    period = length / (edges.size - 1)
    times, values = _segment(t, x, edges[0], edges[-1])
    product = values * np.exp(-2j * np.pi * times / period)
    return complex(np.sum((product[1:] + product[:-1]) * np.diff(times)) / length)


def coupling_factor(t, i_coupling, i_core, edges):
    """Coupling factor m, the fundamental of the coupling devices' current into a tank node over the core device's."""
    coupling = abs(fundamental(t, i_coupling, edges))
    core = abs(fundamental(t, i_core, edges))
    if core <= 1e-9 * np.max(np.abs(np.asarray(i_core, dtype=float))):
        raise MeasureError("the core current has no fundamental")
    return coupling / core


def mean_over(t, x, start, stop):
    """Time average of x from start to stop, by trapezoidal integration."""
    t, x = _series(t, x)
    start, stop = _number("start", start), _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data, {t[0]:g} to {t[-1]:g} s")
    held = np.count_nonzero((t >= start) & (t <= stop))
    if held < 2:
        raise MeasureError(f"{held} samples from {start:g} to {stop:g} s, need two or more")
    times, values = _segment(t, x, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def settled_after(times, values, start, tolerance):
    """First time at or after start from which every value stays within tolerance of the final value.

    The final value is the mean of the last 10 % of values. Settling on the last sample alone does not count.
    """
    times, values = _series(times, values)
    start, tolerance = _number("start", start), _number("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance:g} must be above zero")
    final = np.mean(values[-max(1, math.ceil(values.size / 10)):])
    first = np.searchsorted(times, start)
    if first >= times.size:
        raise MeasureError(f"no values at or after {start:g} s")
    outside = np.flatnonzero(np.abs(values[first:] - final) > tolerance)
    settled = first if outside.size == 0 else first + outside[-1] + 1
    if settled >= times.size - 1:
        raise MeasureError(f"not within {tolerance:g} of the final {final:g} before the last sample")
    return float(times[settled])


# TERMINAL VOLTAGES

def peak_difference(t, high, low, start, stop):
    """Largest value of high - low from start to stop. The sign is kept, so a difference that never rises
    above zero reads negative."""
    t, high, low = _series(t, high, low)
    start, stop = _number("start", start), _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data, {t[0]:g} to {t[-1]:g} s")
    _, values = _segment(t, high - low, start, stop)
    return float(values.max())


def peak_magnitude(t, first, second, start, stop):
    """Largest magnitude of first - second from start to stop, of either sign."""
    return max(peak_difference(t, first, second, start, stop), peak_difference(t, second, first, start, stop))


def saturation_margin(t, vds, vdsat, current, edges, share=0.01):
    """Smallest vds - vdsat over the samples at which current exceeds share of its cycle's peak, as (margin, time).

    Each cycle's peak includes the interpolated values at its edges, as in conduction_angle.
    """
    t, vds, vdsat, current = _series(t, vds, vdsat, current)
    margin = vds - vdsat
    worst = (math.inf, math.nan)
    for start, stop, _, _, peak in _cycle_peaks(t, current, _edges(t, edges), share):
        inside = np.flatnonzero((t >= start) & (t < stop) & (current > share * peak))
        if inside.size == 0:
            raise MeasureError(f"no sample above {share:g} of the peak current in the cycle from {start:g} s")
        lowest = inside[np.argmin(margin[inside])]
        if margin[lowest] < worst[0]:
            worst = (float(margin[lowest]), float(t[lowest]))
    return worst


# SETTLING

class Unsettled(MeasureError):
    """A record from which no time constant can be read: too short, no decay, or a decay too slow for it."""


class Decay(NamedTuple):
    tau: float               # s
    offset: float            # the final value a
    step: float              # b, at the first time
    change: float            # the fitted decay over the record, magnitude
    rms: float               # residual of the fit


def cycle_means(t, x, edges):
    """Mean of x over each cycle between edges, as (the cycles' middle times, means). Exact for the piecewise
    linear wave through the samples."""
    t, x = _series(t, x)
    edges = _edges(t, edges)
    area = np.concatenate([[0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(t) / 2)])
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    fraction = (edges - t[index]) / (t[index + 1] - t[index])
    level = x[index] + fraction * (x[index + 1] - x[index])
    # area up to each edge: the samples' area to t[index] and the trapezoid from there to the edge
    reached = area[index] + (x[index] + level) * (edges - t[index]) / 2
    return (edges[1:] + edges[:-1]) / 2, np.diff(reached) / np.diff(edges)


def decay_fit(times, values, longest=2.0, smallest=1e-3, fewest=8):
    """Time constant tau of values = a + b exp(-t/tau) by least squares, as a Decay with b at times[0].

    Unsettled is raised for fewer than fewest values, for a fitted decay over the record under smallest or under
    ten times the fit's rms residual, for tau above longest times the record, and for tau under two sample
    spacings, where the record holds no more than the decay's end.
    """
    times, values = _series(times, values)
    longest, smallest = _number("longest", longest), _number("smallest", smallest)
    if times.size < fewest:
        raise Unsettled(f"{times.size} values, need {fewest} or more for a time constant")
    x = times - times[0]
    span = x[-1]
    spacing = np.max(np.diff(x))

    def fit(tau):
        # exp(-x/tau) - 1 scaled by tau/span tends to -x/span for a slow decay, so the basis stays well conditioned
        shape = np.expm1(-x / tau) * (tau / span)
        basis = np.column_stack([np.ones_like(x), shape])
        coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        error = values - basis @ coefficients
        return float(error @ error), coefficients

    grid = np.geomspace(spacing / 10, span * longest * 50, 400)
    errors = np.array([fit(tau)[0] for tau in grid])
    best = int(np.argmin(errors))
    if best == grid.size - 1:
        raise Unsettled("no decay: the record fits a straight line as well as any exponential")
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if fit(math.exp(left))[0] <= fit(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    error, (offset, scaled) = fit(tau)
    b = scaled * tau / span
    a = offset - b
    change = abs(b) * -math.expm1(-span / tau)
    rms = math.sqrt(error / x.size)
    if change < smallest or change < 10 * rms:
        raise Unsettled(f"no decay that one exponential fits, {change:.3g} over the record against a residual of "
                        f"{rms:.3g} rms and a least decay of {smallest:.3g}")
    if tau > longest * span:
        raise Unsettled(f"tau {tau:.3g} s is over {longest:g} times the record of {span:.3g} s")
    if tau < 2 * spacing:
        raise Unsettled(f"tau {tau:.3g} s is under two sample spacings of {spacing:.3g} s")
    return Decay(tau, float(a), float(b), change, rms)


# BANDS

def band_cover(bands, low=2.925e9, high=3.075e9):
    """Span of the bands and their smallest overlap, as (f_low, f_high, overlap_pct, pair).

    bands maps a band code to (f at vlow, f at vmid, f at vhigh) in Hz. overlap_pct is the smallest overlap
    of two bands adjacent in frequency, in percent of the narrower one and negative for a gap, and pair
    gives their codes with the lower band first. low and high do not enter the result.
    """
    ordered = _bands(bands, 2)
    worst = None
    for (code_below, below), (code_above, above) in zip(ordered[:-1], ordered[1:]):
        narrower = min(below[2] - below[0], above[2] - above[0])
        share = 100.0 * (below[2] - above[0]) / narrower
        if worst is None or share < worst[0]:
            worst = (share, (code_below, code_above))
    f_low = min(f[0] for _, f in ordered)
    f_high = max(f[2] for _, f in ordered)
    return float(f_low), float(f_high), float(worst[0]), worst[1]


def kvco_ends(vtunes, freqs):
    """Kvco in Hz/V over the first two and the last two points, and their spread over their mean."""
    v = _array("vtunes", vtunes)
    f = _array("freqs", freqs)
    if v.size < 3 or f.size != v.size:
        raise MeasureError(f"{v.size} vtunes and {f.size} frequencies, need three or more of each")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("vtune does not rise")
    low = (f[1] - f[0]) / (v[1] - v[0])
    high = (f[-1] - f[-2]) / (v[-1] - v[-2])
    mean = (low + high) / 2
    if not mean > 0:
        raise MeasureError("frequency does not rise with vtune")
    return float(low), float(high), float(abs(high - low) / mean)


def rule_margin(bands, drift, count_error, low=2.925e9, high=3.075e9):
    """Worst margin in Hz of the band and drift rule, the band that gave it, and the table of serving bands.

    The band search keeps the band with the nearest centre, so each band serves the targets between the
    midpoints to its neighbours' centres, clipped to low and high. The chosen band must then reach drift
    plus count_error beyond both ends of that region. The table maps each serving band's code to its
    region, its margin at each end and the smaller of the two.
    """
    ordered = _bands(bands, 1)
    drift, count_error = _number("drift", drift), _number("count error", count_error)
    if drift < 0 or count_error < 0:
        raise MeasureError("drift and count error are magnitudes and must not be negative")
    centres = [f[1] for _, f in ordered]
    reach = drift + count_error
    table = {}
    for k, (code, f) in enumerate(ordered):
        region_low = max(low, (centres[k - 1] + centres[k]) / 2 if k > 0 else -math.inf)
        region_high = min(high, (centres[k] + centres[k + 1]) / 2 if k < len(ordered) - 1 else math.inf)
        if region_low >= region_high:
            continue
        margin_low = (region_low - reach) - f[0]
        margin_high = f[2] - (region_high + reach)
        table[code] = dict(region_low=float(region_low), region_high=float(region_high),
                           margin_low=float(margin_low), margin_high=float(margin_high),
                           margin=float(min(margin_low, margin_high)))
    if not table:
        raise MeasureError(f"no band serves {low:g} to {high:g} Hz")
    band = min(table, key=lambda code: table[code]["margin"])
    return table[band]["margin"], band, table
