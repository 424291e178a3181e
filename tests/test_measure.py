import math
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from bqs import measure, plots, spice

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(out)", "i(vdd)"]


def jittered_time(t_stop, step, seed=1):
    """Uneven time points, as ngspice's own step control gives."""
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(t_stop / step * 1.2))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop]


def cmos(t, rises, width, vdd=1.2, edge=50e-12):
    """Trapezoid pulses whose rising edges cross vdd/2 at the given times."""
    corners_t, corners_v = [t[0]], [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


# WRDATA FILES

def test_wrdata_with_header():
    data = measure.read_wrdata(CASES / "wrdata_header.txt", NAMES)
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["v(out)"] == pytest.approx([0.0, 0.6, 1.2])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


def test_wrdata_header_selects_by_name():
    data = measure.read_wrdata(CASES / "wrdata_header.txt", ["i(vdd)"])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])
    data = measure.read_wrdata(CASES / "wrdata_header.txt", ["time", "I(VDD)", "V(OUT)"])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])
    assert data["v(out)"] == pytest.approx([0.0, 0.6, 1.2])


def test_wrdata_without_header():
    data = measure.read_wrdata(CASES / "wrdata_no_header.txt", NAMES)
    assert data["v(out)"] == pytest.approx([0.0, 0.6, 1.2])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("path, names, message", [
    ("wrdata_no_header.txt", ["v(out)"], "columns"),
    ("wrdata_header.txt", ["v(nowhere)"], "not in header"),
    ("wrdata_missing.txt", NAMES, "no such file"),
    ("wrdata_empty.txt", NAMES, "empty"),
    ("wrdata_header_only.txt", NAMES, "fewer than two rows"),
    ("wrdata_garbled.txt", NAMES, "line 3"),
    ("wrdata_nan.txt", NAMES, "line 3"),
    ("wrdata_short_row.txt", NAMES, "line 4"),
    ("wrdata_time_back.txt", NAMES, "line 4"),
])
def test_wrdata_bad_files_raise(path, names, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / path, names)


# MEASURES IN A LOG

def test_measures_read():
    values = measure.read_measures((CASES / "meas_good.log").read_text(), ["vmax", "tr", "vmaxout"])
    assert values == {"vmax": 5.173378e-01, "tr": 1.349308e-09, "vmaxout": -0.25}


@pytest.mark.parametrize("log, name, message", [
    ("meas_good.log", "fall", "not in log"),
    ("meas_failed.log", "tr", "failed"),
    ("meas_failed_value.log", "tr", "failed"),
])
def test_measures_missing_or_failed_raise(log, name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_measures((CASES / log).read_text(), [name])


def test_measures_repeated_raise():
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.read_measures("vmax = 1.0\nvmax = 2.0\n", ["vmax"])


# CROSSINGS

def test_crossings_rise_and_fall():
    f = 1e9
    t = jittered_time(10e-9, 5e-12)
    v = np.sin(2 * np.pi * f * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx((np.arange(10) + 1 / 12) / f, abs=0.1e-12)
    assert falls == pytest.approx((np.arange(10) + 5 / 12) / f, abs=0.1e-12)


def test_crossings_hysteresis_ignores_ringing():
    t = np.arange(10.0)
    v = np.array([0.0, 0.0, 0.55, 0.45, 0.55, 1.0, 1.0, 0.45, 0.55, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1 + 0.5 / 0.55, 3.5, 7.5])
    assert measure.crossings(t, v, 0.5, hysteresis=0.2) == pytest.approx([3.5])
    assert measure.crossings(t, v, 0.5, "fall", hysteresis=0.2) == pytest.approx([8.0 + 0.05 / 0.55])


def test_crossings_start_above_level_is_no_edge():
    t = np.arange(4.0)
    assert measure.crossings(t, [1.0, 1.0, 0.0, 1.0], 0.5) == pytest.approx([2.5])


def test_crossings_bad_edge_raises():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# FREQUENCY

def differential(t, f, amplitude=0.3, common=0.6, phase=0.4):
    wave = amplitude * np.sin(2 * np.pi * f * t + phase)
    return common + wave, common - wave


def test_frequency_error_plus_100_ppm():
    t = jittered_time(300e-9, 1 / 3e9 / 40)
    vp, vn = differential(t, 3.0003e9)
    assert measure.mean_frequency(t, vp, vn, 200e-9, 280e-9) == pytest.approx(3.0003e9, abs=3e3)
    assert measure.freq_error_ppm(t, vp, vn, 200e-9, 280e-9, 3.0e9) == pytest.approx(100.0, abs=1.0)
    assert measure.freq_error_ppm(t, vn, vp, 200e-9, 280e-9, 3.0e9) == pytest.approx(100.0, abs=1.0)


def test_frequency_error_minus_100_ppm():
    t = jittered_time(300e-9, 1 / 3e9 / 40, seed=2)
    vp, vn = differential(t, 2.9997e9)
    assert measure.freq_error_ppm(t, vp, vn, 200e-9, 280e-9, 3.0e9) == pytest.approx(-100.0, abs=1.0)


def test_frequency_counts_only_the_window():
    t = jittered_time(40e-9, 10e-12)
    f = np.where(t < 20e-9, 1e9, 2e9)
    wave = np.sin(2 * np.pi * np.concatenate([[0.0], np.cumsum(f[1:] * np.diff(t))]))
    assert measure.mean_frequency(t, wave, 0.0, 22e-9, 38e-9) == pytest.approx(2e9, rel=1e-4)
    assert measure.mean_frequency(t, wave, 0.0, 2e-9, 18e-9) == pytest.approx(1e9, rel=1e-4)


def test_frequency_without_crossings_raises():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.mean_frequency(t, np.full(t.size, 0.6), 0.5, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError, match="1 rising"):
        measure.mean_frequency(t, np.sin(2 * np.pi * 1e8 * (t - 6e-9)), 0.0, 5e-9, 9e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_frequency(t, np.sin(2 * np.pi * 1e9 * t), 0.0, 1e-9, 20e-9)


# EDGES AND PHASE ERROR

def test_edge_times_takes_rising_edges():
    t = jittered_time(50e-9, 5e-12)
    rises = 5e-9 + 8e-9 * np.arange(5)
    v = cmos(t, rises, 2e-9)
    assert measure.edge_times(t, v, 0.6) == pytest.approx(rises, abs=0.1e-12)
    assert measure.edge_times(t, v, 0.6, edge="fall") == pytest.approx(rises + 2e-9, abs=0.1e-12)


def test_edge_times_ignores_a_glitch():
    t = np.linspace(0, 10e-9, 10001)
    v = cmos(t, [5e-9], 2e-9) + np.interp(t, [2e-9, 2.1e-9, 2.2e-9], [0.0, 0.7, 0.0], left=0.0, right=0.0)
    assert measure.edge_times(t, v, 0.6) == pytest.approx([5e-9], abs=0.1e-12)


@pytest.mark.parametrize("lead", [0.8e-9, -0.8e-9])
def test_phase_error_sign(lead):
    t = jittered_time(90e-9, 5e-12)
    ref_rises = 4e-9 + 8e-9 * np.arange(10)
    ref = measure.edge_times(t, cmos(t, ref_rises, 4e-9), 0.6)
    div = measure.edge_times(t, cmos(t, ref_rises + lead, 2e-9), 0.6)
    assert measure.phase_error(ref, div, 8e-9) == pytest.approx(np.full(10, lead), abs=1e-12)

    # a 2 ns divider pulse: its falling edges give the wrong answer
    falls = measure.edge_times(t, cmos(t, ref_rises + lead, 2e-9), 0.6, edge="fall")
    assert np.all(np.abs(measure.phase_error(ref, falls, 8e-9) - lead) > 1e-9)


def test_phase_error_by_cycle():
    ref = 8e-9 * np.arange(8)
    div = ref + np.where(np.arange(8) < 5, 0.8e-9, 0.5e-9)
    error = measure.phase_error(ref, div, 8e-9)
    assert error[4] == pytest.approx(0.8e-9)
    assert error[5] == pytest.approx(0.5e-9)


def test_phase_error_takes_nearest_in_both_orders():
    assert measure.phase_error([10e-9], [9.7e-9, 10.9e-9], 8e-9) == pytest.approx([-0.3e-9])
    assert measure.phase_error([10e-9], [9.1e-9, 10.2e-9], 8e-9) == pytest.approx([0.2e-9])


def test_phase_error_unmatched_cycle_is_nan():
    error = measure.phase_error([0.0, 8e-9, 16e-9, 24e-9], [8.3e-9, 16.3e-9], 8e-9)
    assert error[1:3] == pytest.approx([0.3e-9, 0.3e-9])
    assert np.isnan(error[0]) and np.isnan(error[3])


def drifting_edges(count=36, drift=-0.24e-12, quantum=0.0, seed=3):
    """Edges on an 8 ns grid that drift by drift a period, with 0.02 ps of scatter, rounded up to quantum if given."""
    edges = 10.123e-9 + np.arange(count) * (8e-9 + drift)
    edges += np.random.default_rng(seed).normal(0, 0.02e-12, count)
    return np.ceil(edges / quantum) * quantum if quantum else edges


def test_grid_drift_reads_the_drift_and_the_largest_step():
    drift, step = measure.grid_drift(drifting_edges(), 8e-9)
    assert drift == pytest.approx(-0.24e-12, abs=0.005e-12)
    assert step == pytest.approx(0.24e-12, abs=0.1e-12)
    drift, _ = measure.grid_drift(drifting_edges(drift=0.48e-12), 8e-9)
    assert drift == pytest.approx(0.48e-12, abs=0.005e-12)


def test_grid_drift_of_edges_on_time_steps_shows_the_step():
    quantum = 8e-9 / 1200
    drift, step = measure.grid_drift(drifting_edges(quantum=quantum), 8e-9)
    assert drift == pytest.approx(-0.24e-12, abs=0.05e-12)
    assert step == pytest.approx(quantum, abs=0.01e-12)


def test_grid_drift_needs_every_edge():
    edges = drifting_edges()
    with pytest.raises(measure.MeasureError, match="gap 4"):
        measure.grid_drift(np.delete(edges, 5), 8e-9)
    with pytest.raises(measure.MeasureError, match="gap"):
        measure.grid_drift(np.sort(np.append(edges, edges[7] + 2e-9)), 8e-9)
    with pytest.raises(measure.MeasureError, match="gap"):
        measure.grid_drift(edges, 4e-9)
    edges[9] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.grid_drift(edges, 8e-9)
    with pytest.raises(measure.MeasureError, match="2 edges"):
        measure.grid_drift(edges[:2], 8e-9)


# POWER AND LEAD

def test_power_sign():
    t = np.linspace(0, 10e-9, 11)
    assert measure.mean_power(t, 1.2, np.full(11, -1.2e-3), 0, 10e-9) == pytest.approx(1.44e-3)
    assert measure.mean_power(t, 1.2, np.full(11, 1.2e-3), 0, 10e-9) == pytest.approx(-1.44e-3)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_power(t, 1.2, np.full(11, -1.2e-3), 0, 11e-9)


def test_power_trapezoid_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.2, 0.3, 4.0]) * 1e-9
    i = -np.array([1.0, 1.0, 1.0, 1.0, 3.0]) * 1e-3
    assert measure.mean_power(t, 1.0, i, 0, 4e-9) == pytest.approx(7.7e-3 / 4)
    assert measure.mean_power(t, 1.0, i, 1e-9, 3e-9) == pytest.approx((1 + 3.4 / 3.7) * 1e-3)


def test_power_of_varying_supply():
    t = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * 1e9 * t)
    power = measure.mean_power(t, 1.2 + 0.1 * wave, -(1 + 0.5 * wave) * 1e-3, 1e-9, 9e-9)
    assert power == pytest.approx(1.225e-3, rel=1e-4)


def test_locked_lead():
    assert measure.locked_lead(15e-6, 150e-6, 8e-9, 0.2e-9) == pytest.approx(1.0e-9)
    assert measure.locked_lead(15e-6, 300e-6, 8e-9, 0.2e-9) == pytest.approx(0.6e-9)
    with pytest.raises(ValueError):
        measure.locked_lead(-15e-6, 150e-6, 8e-9, 0.2e-9)


# PLOTS

def test_lock_transient_png(tmp_path):
    cycles = np.arange(70)
    phase = 100 * np.exp(-cycles / 10)
    path = plots.lock_transient(cycles, phase, 0.6 + 0.01 * np.sin(cycles), tmp_path / "lock.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)
    with pytest.raises(ValueError):
        plots.lock_transient(cycles, cycles[:-1], cycles, tmp_path / "short.png")


# NGSPICE

def test_real_wrdata_from_ngspice(tmp_path):
    folder = spice.prepare(tmp_path / "rc", "tt")
    log = spice.run(CASES / "wrdata_rc.sp", folder)
    data = measure.read_wrdata(folder / "rc.txt", ["v(in)", "v(out)", "i(vin)"])
    t = data["time"]
    assert 300 <= t.size <= 1000
    assert t[-1] == pytest.approx(40e-9)

    # 0.6 V at 100 MHz into 1 kohm and 1 pF
    omega, r, c, amplitude = 2 * np.pi * 1e8, 1e3, 1e-12, 0.6
    assert measure.mean_frequency(t, data["v(out)"], 0.0, 15e-9, 40e-9) == pytest.approx(1e8, rel=1e-4)
    rises = {name: measure.crossings(t, data[name]) for name in ("v(in)", "v(out)")}
    rises = {name: times[(times > 15e-9) & (times < 35e-9)] for name, times in rises.items()}
    assert rises["v(in)"] == pytest.approx([20e-9, 30e-9], abs=2e-12)
    assert rises["v(out)"] - rises["v(in)"] == pytest.approx([math.atan(omega * r * c) / omega] * 2, abs=2e-12)
    peak = measure.read_measures(log, ["vpeak"])["vpeak"]
    assert peak == pytest.approx(amplitude / math.hypot(1, omega * r * c), rel=2e-3)
    power = amplitude**2 / 2 * r / (r**2 + 1 / (omega * c) ** 2)
    assert measure.mean_power(t, data["v(in)"], data["i(vin)"], 20e-9, 40e-9) == pytest.approx(power, rel=1e-2)


# LOCKED LOOP

F_OSC = 3.0464e9


def tank(t, frequency=F_OSC, phase=0.1):
    return 0.5 * np.sin(2 * np.pi * frequency * t + phase), -0.5 * np.sin(2 * np.pi * frequency * t + phase)


def divider_edges(moduli, frequency=F_OSC, phase=0.1, delay=180e-12, first=3):
    """Edges a fixed delay after the rising crossing that ends each count, from crossing number first on."""
    crossings = (np.arange(first + sum(moduli) + 2) - phase / (2 * np.pi)) / frequency
    ends = first + np.concatenate([[0], np.cumsum(moduli)])
    return crossings[ends] + delay


MODULI = [24, 25, 23, 26, 24, 22, 27, 24, 25]


def test_divider_counts_read_each_modulus():
    t = jittered_time(80e-9, 6e-12)
    vp, vn = tank(t)
    counts = measure.divider_counts(t, vp, vn, divider_edges(MODULI))
    assert list(counts) == MODULI
    assert measure.count_errors(counts, MODULI) == 0


def test_one_miscount_is_one_error():
    t = jittered_time(80e-9, 6e-12)
    vp, vn = tank(t)
    wrong = list(MODULI)
    wrong[4] += 1
    counts = measure.divider_counts(t, vp, vn, divider_edges(wrong))
    assert measure.count_errors(counts, MODULI) == 1
    assert measure.count_errors(MODULI, counts) == 1


def test_counts_shifted_by_one_period_are_errors():
    assert measure.count_errors(MODULI[1:], MODULI[:-1]) >= len(MODULI) - 2


def test_count_needs_edges_that_follow_the_oscillator():
    t = jittered_time(80e-9, 6e-12)
    vp, vn = tank(t)
    edges = divider_edges(MODULI)
    edges[3] += 0.5 / F_OSC
    with pytest.raises(measure.MeasureError):
        measure.divider_counts(t, vp, vn, edges)
    with pytest.raises(measure.MeasureError):
        measure.divider_counts(t, vp, vn, edges[:1])
    with pytest.raises(measure.MeasureError):
        measure.divider_counts(t, vp, vn, [edges[0], t[-1] + 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.count_errors([24, 25], [24])


def word_waves(t, edges, words, vdd=1.2, lag=150e-12):
    """Bits that change to words[k + 1] a short lag after edges[k], as the modulator drives them."""
    bits = []
    for bit in range(4):
        levels = [(word >> bit) & 1 for word in words]
        times, values = [t[0]], [levels[0] * vdd]
        for edge, before, after in zip(edges, levels[:-1], levels[1:]):
            times += [edge + lag, edge + lag + 30e-12]
            values += [before * vdd, after * vdd]
        times.append(t[-1])
        values.append(values[-1])
        bits.append(np.interp(t, times, values))
    return bits


def test_commanded_moduli_read_the_word_before_each_edge():
    t = jittered_time(80e-9, 6e-12)
    edges = divider_edges(MODULI)
    words = [modulus - 16 for modulus in MODULI] + [8]
    bits = word_waves(t, edges[:-1], words)
    assert list(measure.commanded_moduli(t, bits, edges, 1.2)) == MODULI
    # read after each edge, the word is the next period's, one cycle off
    shifted = measure.commanded_moduli(t, bits, edges, 1.2, before=-1e-9)
    assert list(shifted[:-1]) == MODULI[1:]
    assert measure.count_errors(shifted, MODULI) > 4


def test_word_mid_supply_fails():
    t = np.linspace(0, 10e-9, 101)
    bits = [np.full_like(t, 1.2), np.full_like(t, 0.6), np.zeros_like(t), np.zeros_like(t)]
    with pytest.raises(measure.MeasureError):
        measure.word_at(t, bits, [5e-9], 1.2)


# CORRECTION RATIO

ICP = 150e-6
LEAD = 0.8e-9
PHASES = LEAD + np.array([120, -80, 260, 30, -150, 90, 210, -40, 10, 170]) * 1e-12


def test_correction_ratio_of_a_right_pump_is_one():
    charges = ICP * (PHASES - LEAD) + np.linspace(-1, 1, PHASES.size) * 0.2e-15
    assert measure.correction_ratio(charges, ICP, PHASES) == pytest.approx(1.0, abs=0.01)


def test_correction_ratio_of_a_wrong_sign_is_negative():
    assert measure.correction_ratio(-ICP * (PHASES - LEAD), ICP, PHASES) == pytest.approx(-1.0)


def test_correction_ratio_of_a_factor_of_two():
    assert measure.correction_ratio(2 * ICP * (PHASES - LEAD), ICP, PHASES) == pytest.approx(2.0)
    assert measure.correction_ratio(ICP * (PHASES - LEAD), 2 * ICP, PHASES) == pytest.approx(0.5)


def test_correction_ratio_needs_a_swing_and_clean_inputs():
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(np.zeros(5), ICP, LEAD + np.arange(5) * 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(ICP * PHASES[:4], ICP, PHASES)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(np.where(PHASES > 1e-9, np.nan, PHASES), ICP, PHASES)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(ICP * PHASES, 0.0, PHASES)


def test_charge_per_cycle_from_half_before_to_half_after():
    t = np.linspace(0, 40e-9, 4001)
    edges = np.array([8e-9, 16e-9, 24e-9])
    charge = 1e-15 * np.floor(t / 8e-9) * 3 + 1e-16 * t / 1e-9
    assert measure.charge_per_cycle(t, charge, edges, 8e-9) == pytest.approx([3.8e-15] * 3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, charge, np.array([2e-9]), 8e-9)


def test_charge_per_cycle_averages_out_the_tank_ripple():
    f = 3.0464e9
    t = np.arange(0, 60e-9, 2e-12)
    edges = 12e-9 + np.arange(5) * 8e-9
    steps = np.array([5e-15, -20e-15, 40e-15, 0.0, -10e-15])
    charge = sum(step * (t > edge) for step, edge in zip(steps, edges))
    # 1 pF of C3 under 30 mV of the tank's swing, with a phase that moves from cycle to cycle
    rippled = charge + 1e-12 * 0.03 * np.sin(2 * np.pi * f * t + 0.7)
    assert measure.charge_per_cycle(t, rippled, edges, 8e-9, 1 / f) == pytest.approx(steps, abs=0.05e-15)
    plain = measure.charge_per_cycle(t, rippled, edges, 8e-9)
    assert np.max(np.abs(plain - steps)) > 10e-15
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, rippled, np.array([edges[0], 57e-9]), 8e-9, 1 / f)
