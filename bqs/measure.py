import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# NGSPICE OUTPUT

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read a file written by wrdata with wr_singlescale set, as a dict of arrays keyed by 'time' and names.

    names are the vectors given to wrdata, in order (a leading 'time' is allowed). With wr_vecnames the
    header selects the columns by name, so names may be a subset. Without it the columns must be exactly
    time followed by names. Every value must be finite and time must be strictly increasing.
    """
    path = Path(path)
    names = [name.lower() for name in names]
    if names and names[0] == "time":
        names = names[1:]
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = path.read_text(errors="replace").splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    if _is_number(rows[0][1][0]):
        header = ["time"] + names
    else:
        header = [token.lower() for token in rows[0][1]]
        rows = rows[1:]
        if header[0] != "time":
            raise MeasureError(f"{path}: header starts with {header[0]!r}, not time")
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(f"{path}: {', '.join(missing)} not in header {' '.join(header)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    for number, tokens in rows:
        if len(tokens) != len(header):
            raise MeasureError(f"{path} line {number}: {len(tokens)} columns, expected {len(header)}")
    try:
        table = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        number, token = next((number, token) for number, tokens in rows for token in tokens
                             if not _is_number(token))
        raise MeasureError(f"{path} line {number}: {token!r} is not a number") from None
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path} line {rows[bad[0]][0]}: value is not finite")
    steps = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if steps.size:
        raise MeasureError(f"{path} line {rows[steps[0] + 1][0]}: time does not increase")

    return {name: table[:, header.index(name)] for name in ["time"] + names}


def read_measures(log_text, names):
    """Values of named measures from an ngspice log, as a dict of floats.

    A name that is missing, printed more than once, or reported as failed raises, because ngspice
    keeps the old value of a failed measure.
    """
    values = {}
    for name in names:
        key = re.escape(name.lower())
        failed = re.search(rf"^\s*(\S*meas\S*\s+\w+\s+{key}\s.*failed|{key}\s*=\s*failed)|"
                           rf"^error: measure\s+{key}\s", log_text, re.I | re.M)
        if failed:
            raise MeasureError(f"measure {name} failed: {failed.group(0).strip()}")
        found = re.findall(rf"^\s*{key}\s*=\s*(\S+)", log_text, re.I | re.M)
        if not found:
            raise MeasureError(f"measure {name} not in log")
        if len(found) > 1:
            raise MeasureError(f"measure {name} printed {len(found)} times")
        if not _is_number(found[0]) or not math.isfinite(float(found[0])):
            raise MeasureError(f"measure {name} = {found[0]!r} is not a number")
        values[name] = float(found[0])
    return values


# WAVEFORMS

def _window(t, t_start, t_stop):
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the data, {t[0]:g} to {t[-1]:g} s")


def crossings(t, v, level=0.0, edge="rise", hysteresis=0.0):
    """Linearly interpolated times at which v crosses level on the chosen edge ('rise' or 'fall').

    A rising crossing counts only once v has been below level - hysteresis/2 and then reaches
    level + hysteresis/2 (mirrored for falling). The time given is the last crossing of level before the
    upper threshold is reached, so ringing around level within the hysteresis band counts once.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be one-dimensional and of equal length")
    if edge == "fall":
        v, level = -v, -level

    low, high = level - hysteresis / 2, level + hysteresis / 2
    state = np.where(v >= high, 1, np.where(v < low, -1, 0))
    known = np.flatnonzero(state)
    if known.size < 2:
        return np.empty(0)
    state = state[known]
    fires = known[1:][(state[1:] == 1) & (state[:-1] == -1)]

    raw = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    before = raw[np.searchsorted(raw, fires) - 1]
    fraction = (level - v[before]) / (v[before + 1] - v[before])
    return t[before] + fraction * (t[before + 1] - t[before])


def mean_frequency(t, vp, vn, t_start, t_stop, hysteresis=0.0):
    """Mean frequency of vp - vn from its rising zero crossings inside the window, in Hz."""
    t = np.asarray(t, dtype=float)
    _window(t, t_start, t_stop)
    times = crossings(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), 0.0, "rise", hysteresis)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < 2:
        raise MeasureError(f"{times.size} rising crossings between {t_start:g} and {t_stop:g} s, need two or more")
    return (times.size - 1) / (times[-1] - times[0])


def freq_error_ppm(t, vp, vn, t_start, t_stop, f_target, hysteresis=0.0):
    return (mean_frequency(t, vp, vn, t_start, t_stop, hysteresis) / f_target - 1.0) * 1e6


def edge_times(t, v, threshold, edge="rise", hysteresis=None):
    """Edge times of a CMOS signal at threshold (normally vdd/2).

    The default hysteresis is half the threshold, so an edge must pass 0.75 and 1.25 times threshold.
    """
    if hysteresis is None:
        hysteresis = 0.5 * threshold
    return crossings(t, v, threshold, edge, hysteresis)


def phase_error(ref_edges, div_edges, t_ref):
    """Phase error in s for each reference cycle, where cycle k is the k-th reference rising edge.

    The value is the nearest divider edge time minus the reference edge time, so it is positive when the
    reference leads and negative when it lags. A cycle with no divider edge within t_ref/2 is NaN.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    error = np.full(ref_edges.size, np.nan)
    if div_edges.size == 0:
        return error

    after = np.searchsorted(div_edges, ref_edges)
    earlier = div_edges[np.clip(after - 1, 0, div_edges.size - 1)] - ref_edges
    later = div_edges[np.clip(after, 0, div_edges.size - 1)] - ref_edges
    nearest = np.where(np.abs(earlier) < np.abs(later), earlier, later)
    matched = np.abs(nearest) <= t_ref / 2
    error[matched] = nearest[matched]
    return error


def grid_drift(edges, period):
    """Drift of edges against a grid of the given period: the least-squares slope of edge k less k periods, in s a
    period, and the largest change of that residual from one edge to the next.

    Every gap must lie within a tenth of a period of the period, so a missing or extra edge raises.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasureError(f"{edges.size} edges, need three or more")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edges are not finite")
    gaps = np.diff(edges)
    off = np.flatnonzero(np.abs(gaps - period) > period / 10)
    if off.size:
        raise MeasureError(f"gap {off[0]} is {gaps[off[0]]:g} s against a period of {period:g} s")
    count = np.arange(edges.size)
    residual = edges - count * period
    slope = np.polyfit(count, residual - residual[0], 1)[0]
    return float(slope), float(np.max(np.abs(np.diff(residual))))


def mean_power(t, v_supply, i_supply, t_start, t_stop):
    """Mean power in W delivered by a supply over the window, by trapezoidal integration.

    ngspice gives a voltage source's current as flowing into its positive terminal, which is negative
    while the source delivers power. The product is negated so that delivered power is positive.
    v_supply can be an array or a constant.
    """
    t = np.asarray(t, dtype=float)
    _window(t, t_start, t_stop)
    power = -np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape) * np.asarray(i_supply, dtype=float)
    return _mean(t, power, t_start, t_stop)


# LOOP ESTIMATES

def locked_lead(i_sink, i_cp, t_ref, reset_skew):
    """Reference lead in s at lock, where the pump's up pulse cancels the sink's charge each cycle."""
    if i_cp <= 0 or i_sink < 0:
        raise ValueError(f"currents must be given as magnitudes, got i_sink {i_sink:g} A and i_cp {i_cp:g} A")
    return i_sink / i_cp * t_ref + reset_skew


# LOCKED LOOP

def oscillator_cycles(t, vp, vn, times):
    """Oscillator cycles of vp - vn elapsed at each of times, counted on rising zero crossings and interpolated
    linearly between them, from the first crossing on."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    rising = crossings(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), 0.0, "rise")
    if rising.size < 2 or times.size == 0 or times[0] < rising[0] or times[-1] > rising[-1]:
        raise MeasureError(f"times {times[0] if times.size else 'none'} to {times[-1] if times.size else 'none'} s "
                           f"are not inside the oscillator's crossings")
    return np.interp(times, rising, np.arange(rising.size, dtype=float))


def divider_counts(t, vp, vn, edges, tolerance=0.25):
    """Oscillator cycles in each divider period from edges[k] to edges[k + 1], as whole numbers.

    A period whose count lies more than tolerance from a whole number raises, because its edges do not follow
    the oscillator and no count can be read.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} divider edges, need two or more")
    counts = np.diff(oscillator_cycles(t, vp, vn, edges))
    whole = np.round(counts)
    off = np.flatnonzero(np.abs(counts - whole) > tolerance)
    if off.size:
        raise MeasureError(f"divider period {off[0]} holds {counts[off[0]]:.3f} oscillator cycles, not a whole number")
    return whole.astype(int)


def word_at(t, bits, times, vdd, settle=0.2):
    """Value of a word (bits listed from bit 0 up) at each of times. A bit within settle * vdd of mid supply raises."""
    t = np.asarray(t, dtype=float)
    word = np.zeros(np.size(times), dtype=int)
    for bit, wave in enumerate(bits):
        levels = np.interp(times, t, np.asarray(wave, dtype=float))
        unsure = np.flatnonzero(np.abs(levels - vdd / 2) < settle * vdd)
        if unsure.size:
            raise MeasureError(f"bit {bit} is at {levels[unsure[0]]:.3f} V at {np.asarray(times)[unsure[0]]:g} s")
        word += (levels > vdd / 2).astype(int) << bit
    return word


def commanded_moduli(t, bits, edges, vdd, offset=16, before=0.5e-9):
    """Modulus the word commands for each divider period from edges[k] to edges[k + 1].

    The divider samples its word in the last nanosecond before an output edge, and that word sets the period
    that starts at the edge, so each period's word is read before from its first edge.
    """
    edges = np.asarray(edges, dtype=float)
    return offset + word_at(t, bits, edges[:-1] - before, vdd)


def count_errors(counts, commanded):
    """Divider periods whose count of oscillator cycles differs from the commanded modulus."""
    counts, commanded = np.asarray(counts), np.asarray(commanded)
    if counts.shape != commanded.shape or counts.size == 0:
        raise MeasureError(f"{counts.size} counts against {commanded.size} commanded moduli")
    return int(np.count_nonzero(counts != commanded))


def charge_per_cycle(t, charge, edges, t_ref, span=0.0):
    """Change of a stored charge over each reference cycle, from half a period before each edge to half after.

    With span above zero the charge at each end is its mean over span about that end, which takes out a ripple of
    that period (the tank's, which the varactors couple onto vtune).
    """
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    charge = np.asarray(charge, dtype=float)
    _window(t, edges[0] - t_ref / 2 - span / 2, edges[-1] + t_ref / 2 + span / 2)

    def level(when):
        return _mean(t, charge, when - span / 2, when + span / 2) if span > 0 else float(np.interp(when, t, charge))

    return np.array([level(edge + t_ref / 2) - level(edge - t_ref / 2) for edge in edges])


def _mean(t, x, start, stop):
    """Mean of x over start to stop, with x interpolated at both ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    return float(np.trapezoid(values, times) / (stop - start))


def correction_ratio(charges, icp, errors, spread=20e-12):
    """Slope of the net charge per cycle against icp times the phase error, by least squares with an intercept.

    The phase error is positive while the reference leads. Its range must reach spread, or the slope is not
    decided.
    """
    charges, errors = np.asarray(charges, dtype=float), np.asarray(errors, dtype=float)
    if charges.shape != errors.shape or charges.size < 3:
        raise MeasureError(f"{charges.size} charges against {errors.size} phase errors, need three or more of each")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors)) and np.isfinite(icp) and icp > 0):
        raise MeasureError("charges, phase errors and Icp must be finite, Icp above zero")
    if np.ptp(errors) < spread:
        raise MeasureError(f"phase errors span {np.ptp(errors) * 1e12:.1f} ps, under {spread * 1e12:.0f} ps")
    slope, _ = np.polyfit(icp * errors, charges, 1)
    return float(slope)
