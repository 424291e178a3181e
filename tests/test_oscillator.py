import numpy as np
import pytest

from bqs import oscillator
from bqs.measure import MeasureError, crossings

F = 3.0e9


def jittered_time(t_stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(t_stop / step * 1.2))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop]


# QUADRATURE, START-UP AND GAIN

def waves(phase_q_deg, amplitude=0.8, cycles=40, points=200):
    t = np.arange(cycles * points) / (points * F)
    vi = amplitude * np.sin(2 * np.pi * F * t)
    vq = amplitude * np.sin(2 * np.pi * F * t + np.radians(phase_q_deg))
    return t, vi, vq


def test_quadrature_i_leading():
    t, vi, vq = waves(-90.0)
    f, phase, amplitude = oscillator.quadrature(t, vi, vq, 20)
    assert f == pytest.approx(F, rel=1e-4)
    assert phase == pytest.approx(-90.0, abs=0.2)
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_quadrature_q_leading_and_error():
    t, vi, vq = waves(+87.0, amplitude=0.4)
    f, phase, amplitude = oscillator.quadrature(t, vi, vq, 20)
    assert phase == pytest.approx(87.0, abs=0.2)
    assert amplitude == pytest.approx(0.4, rel=1e-3)


def test_quadrature_needs_oscillation():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError):
        oscillator.quadrature(t, np.zeros_like(t), np.zeros_like(t), 20)


def test_startup_time_of_growing_envelope():
    t = np.arange(100 * 100) / (100 * F)
    envelope = 1 - np.exp(-t / 5e-9)
    v = envelope * np.sin(2 * np.pi * F * t)
    start, final = oscillator.startup_time(t, v, 10)
    assert final == pytest.approx(1.0, abs=0.01)
    assert start == pytest.approx(-5e-9 * np.log(1 - 0.9 * final), abs=1.5 / F)


def test_gains_both_orders():
    low, high, mean = oscillator.gains([2.90e9, 2.95e9, 2.98e9], [0.3, 0.6, 0.9])
    assert low == pytest.approx(50e6 / 0.3)
    assert high == pytest.approx(30e6 / 0.3)
    assert mean == pytest.approx(80e6 / 0.6)
    low, high, _ = oscillator.gains([2.90e9, 2.93e9, 2.98e9], [0.3, 0.6, 0.9])
    assert low < high


def test_gains_reject_bad_input():
    with pytest.raises(ValueError):
        oscillator.gains([2.9e9, 3.0e9], [0.3, 0.9])
    with pytest.raises(ValueError):
        oscillator.gains([2.9e9, 3.0e9, 3.1e9], [0.9, 0.6, 0.3])


def test_phase_track_and_settle():
    t = np.arange(60 * 200) / (200 * F)
    shift = np.where(t < 30 / F, np.radians(90.0), np.radians(-90.0))
    vi = np.sin(2 * np.pi * F * t)
    vq = np.sin(2 * np.pi * F * t + shift)
    times, phases = oscillator.phase_track(t, vi, vq)
    assert phases[0] == pytest.approx(90.0, abs=0.5)
    assert phases[-1] == pytest.approx(-90.0, abs=0.5)
    settled = oscillator.settle_time(times, phases, -90.0, 1.0)
    assert settled == pytest.approx(30 / F, abs=1.5 / F)


@pytest.mark.parametrize("degrees", [-90.0, 90.0])
def test_window_phases_read_each_window_with_its_sign(degrees):
    t = np.arange(61 * 200) / (200 * F)
    vi = np.sin(2 * np.pi * F * t)
    ahead = np.where(t < 30 / F, np.radians(degrees), np.radians(-degrees))
    found = oscillator.window_phases(t, vi, np.sin(2 * np.pi * F * t + ahead), 20 / F)
    assert [start * F for start, _ in found] == pytest.approx([0.0, 20.0, 40.0])
    assert found[0][1] == pytest.approx(degrees, abs=0.5)
    assert found[2][1] == pytest.approx(-degrees, abs=0.5)


def test_window_phases_average_on_the_circle():
    # alternate cycles at +179 and -179 deg: their mean is 180, not 0
    t = np.arange(40 * 400) / (400 * F)
    shift = np.where(np.floor(t * F) % 2 == 0, np.radians(179.0), np.radians(-179.0))
    found = oscillator.window_phases(t, np.sin(2 * np.pi * F * t), np.sin(2 * np.pi * F * t + shift), 20 / F)
    assert abs(found[0][1]) == pytest.approx(180.0, abs=1.0)


def test_window_phases_fail_on_a_short_or_garbled_run():
    t = np.arange(10 * 200) / (200 * F)
    vi, vq = np.sin(2 * np.pi * F * t), np.cos(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        oscillator.window_phases(t, vi, vq, 20 / F)
    vq[50] = np.nan
    with pytest.raises(MeasureError):
        oscillator.window_phases(t, vi, vq, 5 / F)


def test_settle_time_fails_when_not_settled():
    times = np.arange(5.0)
    with pytest.raises(MeasureError):
        oscillator.settle_time(times, np.array([-90.0, -90.0, -90.0, -90.0, 90.0]), -90.0, 1.0)



# PULSES AND SWING

def cycle_time(cycles=10, points=200):
    t = np.arange(cycles * points + 1) / (points * F)
    return t, np.arange(cycles + 1) / F


def cosine_pulses(t, widths):
    """Cosine-topped pulses centred in each cycle, with the given width in degrees per cycle."""
    cycle = np.minimum(np.floor(t * F).astype(int), len(widths) - 1)
    angle = 360.0 * (t * F - cycle) - 180.0
    width = np.asarray(widths, dtype=float)[cycle]
    return np.where(np.abs(angle) < width / 2, np.cos(np.radians(angle * 180.0 / width)), 0.0)


def pulse_angle(width, share=0.01):
    return width * np.degrees(np.arccos(share)) / 90.0


@pytest.mark.parametrize("width", [120.0, 160.0])
def test_conduction_angle_of_cosine_pulses(width):
    t, edges = cycle_time(points=3600)
    current = 4e-3 * cosine_pulses(t, [width] * 10)
    assert oscillator.conduction_angle(t, current, edges) == pytest.approx(pulse_angle(width), abs=0.05)
    assert oscillator.conduction_angle(t, current, edges, 0.5) == pytest.approx(width * 2 / 3, abs=0.05)


def test_conduction_angle_averages_the_cycles():
    t, edges = cycle_time(points=3600)
    current = 4e-3 * cosine_pulses(t, [120.0, 160.0] * 5)
    assert oscillator.conduction_angle(t, current, edges) == pytest.approx(pulse_angle(140.0), abs=0.05)
    assert oscillator.conduction_angle(t, current, edges[:2]) == pytest.approx(pulse_angle(120.0), abs=0.05)


def test_conduction_angle_of_half_wave_sine_is_under_180():
    t, edges = cycle_time()
    current = np.maximum(np.sin(2 * np.pi * F * t), 0.0)
    angle = oscillator.conduction_angle(t, current, edges)
    assert angle < 180.0
    assert angle == pytest.approx(180.0 - 2 * np.degrees(np.arcsin(0.01)), abs=0.02)


def test_conduction_angle_of_class_ab_is_over_180():
    t, edges = cycle_time()
    current = 1e-3 * (0.3 + np.sin(2 * np.pi * F * t))
    level = 0.01 * 1.3 - 0.3
    angle = oscillator.conduction_angle(t, current, edges)
    assert angle > 180.0
    assert angle == pytest.approx(180.0 - 2 * np.degrees(np.arcsin(level)), abs=0.02)


def test_conduction_angle_on_uneven_samples_and_measured_edges():
    t = jittered_time(12 / F, 1 / (60 * F))
    current = 1e-3 * (0.3 + np.sin(2 * np.pi * F * t))
    edges = crossings(t, np.sin(2 * np.pi * F * t), 0.0, "rise")
    angle = oscillator.conduction_angle(t, current, edges)
    assert angle == pytest.approx(180.0 - 2 * np.degrees(np.arcsin(0.01 * 1.3 - 0.3)), abs=0.1)


def test_conduction_angle_rejects_bad_share():
    t, edges = cycle_time()
    with pytest.raises(ValueError):
        oscillator.conduction_angle(t, np.sin(2 * np.pi * F * t), edges, 0.0)


def test_amplitude_single_ended_per_cycle():
    t, edges = cycle_time()
    swing = np.where(t < 5 / F, 0.4, 0.6)
    v = 0.9 + swing * np.sin(2 * np.pi * F * t)
    assert oscillator.amplitude_single_ended(t, v, edges) == pytest.approx(0.5, rel=1e-3)
    assert oscillator.amplitude_single_ended(t, v, edges[5:]) == pytest.approx(0.6, rel=1e-3)


# FUNDAMENTAL AND COUPLING

@pytest.mark.parametrize("amplitude, phase", [(0.7, 0.6), (2e-3, -2.1)])
def test_fundamental_of_cosine(amplitude, phase):
    t = np.arange(12 * 50 + 1) / (50 * F)
    edges = (np.arange(11) + 0.37) / F
    x = 0.4 + amplitude * np.cos(2 * np.pi * F * t + phase) + 0.2 * amplitude * np.cos(6 * np.pi * F * t)
    value = oscillator.fundamental(t, x, edges)
    assert abs(value) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(value) == pytest.approx(phase, abs=1e-3)


def test_fundamental_of_sine_lags_by_a_quarter():
    t, edges = cycle_time(points=50)
    value = oscillator.fundamental(t, np.sin(2 * np.pi * F * t), edges)
    assert abs(value) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_coupling_factor_and_its_inverse():
    t, edges = cycle_time(points=50)
    core = 2e-3 + 3e-3 * np.cos(2 * np.pi * F * t + 0.2)
    coupling = 0.5e-3 + 0.9e-3 * np.cos(2 * np.pi * F * t + 1.3)
    assert oscillator.coupling_factor(t, coupling, core, edges) == pytest.approx(0.3, rel=1e-3)
    assert oscillator.coupling_factor(t, core, coupling, edges) == pytest.approx(1 / 0.3, rel=1e-3)


def test_coupling_factor_against_class_c_pulses():
    t, edges = cycle_time()
    core = 4e-3 * cosine_pulses(t, [150.0] * 10)
    first = abs(oscillator.fundamental(t, core, edges))
    coupling = 0.3 * first * np.sin(2 * np.pi * F * t)
    assert oscillator.coupling_factor(t, coupling, core, edges) == pytest.approx(0.3, rel=1e-3)


def test_coupling_factor_without_core_fundamental():
    t, edges = cycle_time()
    with pytest.raises(MeasureError, match="no fundamental"):
        oscillator.coupling_factor(t, np.sin(2 * np.pi * F * t), np.zeros_like(t), edges)


# WINDOWS AND SETTLING

def test_mean_over_window():
    t = np.linspace(0, 10e-9, 101)
    assert oscillator.mean_over(t, t * 1e9, 1.05e-9, 3.05e-9) == pytest.approx(2.05)
    t, _ = cycle_time()
    x = 2.0 + np.sin(2 * np.pi * F * t)
    assert oscillator.mean_over(t, x, 2 / F, 7 / F) == pytest.approx(2.0, abs=1e-6)
    assert oscillator.mean_over(t, x, 2 / F, 2.25 / F) == pytest.approx(2.0 + 2 / np.pi, rel=1e-4)


def test_mean_over_needs_two_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError, match="1 samples"):
        oscillator.mean_over(t, t, 0.9e-9, 1.9e-9)
    with pytest.raises(MeasureError, match="outside"):
        oscillator.mean_over(t, t, 1e-9, 4e-9)
    with pytest.raises(MeasureError, match="outside"):
        oscillator.mean_over(t, t, 2e-9, 1e-9)
    for start, stop in ((None, 2e-9), (0.0, "end"), (np.nan, 2e-9)):
        with pytest.raises(MeasureError):
            oscillator.mean_over(t, t, start, stop)


SETTLING = [9.0, 9.0, 5.0, 1.5, 0.6, 1.2, 0.9, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.95, 1.05]


def test_settled_after():
    times = np.arange(20.0)
    assert oscillator.settled_after(times, SETTLING, 0.0, 0.1) == 6.0
    assert oscillator.settled_after(times, SETTLING, 0.0, 0.2) == 5.0
    assert oscillator.settled_after(times, SETTLING, 6.5, 0.1) == 7.0
    assert oscillator.settled_after(times, SETTLING, 8.0, 0.1) == 8.0
    values = [3.0e9 + 1e6 * v for v in SETTLING]
    assert oscillator.settled_after(times * 1e-9, values, 2e-9, 0.1e6) == pytest.approx(6e-9)


def test_settled_after_final_is_mean_of_last_tenth():
    times = np.arange(20.0)
    values = [1.0] * 18 + [0.9, 1.1]
    assert oscillator.settled_after(times, values, 0.0, 0.15) == 0.0
    with pytest.raises(MeasureError):
        oscillator.settled_after(times, values, 0.0, 0.05)


def test_settled_after_not_settled():
    times = np.arange(20.0)
    with pytest.raises(MeasureError, match="before the last sample"):
        oscillator.settled_after(times, [1.0, -1.0] * 10, 0.0, 0.5)
    with pytest.raises(MeasureError, match="before the last sample"):
        oscillator.settled_after(times[:10], [0.0] * 9 + [1.0], 0.0, 0.5)
    with pytest.raises(MeasureError, match="no values"):
        oscillator.settled_after(times, SETTLING, 20.5, 0.1)



# TERMINAL VOLTAGES

def tank_and_gate(cycles=10, points=400):
    """A drain swinging 0.5 V about 0.9 V and a gate swinging 0.45 V against it about 0.6 V."""
    t = np.arange(cycles * points + 1) / (points * F)
    drain = 0.9 + 0.5 * np.sin(2 * np.pi * F * t)
    gate = 0.6 - 0.45 * np.sin(2 * np.pi * F * t)
    return t, drain, gate


def test_peak_difference_known_answer_and_sign():
    t, drain, gate = tank_and_gate()
    assert oscillator.peak_difference(t, drain, gate, 0.0, t[-1]) == pytest.approx(1.25, abs=1e-4)
    assert oscillator.peak_difference(t, gate, drain, 0.0, t[-1]) == pytest.approx(0.65, abs=1e-4)
    assert oscillator.peak_difference(t, gate - 1.0, drain, 0.0, t[-1]) == pytest.approx(-0.35, abs=1e-4)


def test_peak_difference_reads_only_its_window():
    t, drain, gate = tank_and_gate()
    spike = drain + np.where(np.abs(t - 2.25 / F) < 1e-12, 0.4, 0.0)
    assert oscillator.peak_difference(t, spike, gate, 2e-9, t[-1]) == pytest.approx(1.25, abs=1e-4)
    assert oscillator.peak_difference(t, spike, gate, 0.0, t[-1]) == pytest.approx(1.65, abs=1e-4)
    # a window inside one falling half cycle peaks at its interpolated start
    start = 0.3 / F
    expected = 0.3 + 0.95 * np.sin(2 * np.pi * 0.3)
    assert oscillator.peak_difference(t, drain, gate, start, 0.45 / F) == pytest.approx(expected, abs=1e-6)


def test_peak_magnitude_takes_either_sign_in_either_order():
    t, drain, gate = tank_and_gate()
    assert oscillator.peak_magnitude(t, drain, gate, 0.0, t[-1]) == pytest.approx(1.25, abs=1e-4)
    assert oscillator.peak_magnitude(t, gate, drain, 0.0, t[-1]) == pytest.approx(1.25, abs=1e-4)
    # the gate far above the drain gives the larger magnitude below zero
    assert oscillator.peak_magnitude(t, drain, gate + 1.5, 0.0, t[-1]) == pytest.approx(2.15, abs=1e-4)
    assert oscillator.peak_magnitude(t, gate + 1.5, drain, 0.0, t[-1]) == pytest.approx(2.15, abs=1e-4)


@pytest.mark.parametrize("change", ["nan", "inf", "short", "text", "none"])
def test_peak_difference_rejects_bad_waves(change):
    t, drain, gate = tank_and_gate()
    bad = {"nan": np.where(t > 1e-9, np.nan, drain), "inf": np.where(t > 1e-9, np.inf, drain),
           "short": drain[:-5], "text": ["high"] * t.size, "none": None}[change]
    with pytest.raises(MeasureError):
        oscillator.peak_difference(t, bad, gate, 0.0, t[-1])
    with pytest.raises(MeasureError):
        oscillator.peak_difference(t, drain, bad, 0.0, t[-1])


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0.0, 1.0), (2e-9, 1e-9), (np.nan, 1e-9), (None, 1e-9)])
def test_peak_difference_rejects_bad_windows(start, stop):
    t, drain, gate = tank_and_gate()
    with pytest.raises(MeasureError):
        oscillator.peak_difference(t, drain, gate, start, stop)


def test_peak_magnitude_rejects_a_bad_wave():
    t, drain, gate = tank_and_gate()
    with pytest.raises(MeasureError):
        oscillator.peak_magnitude(t, drain, np.full(t.size, np.nan), 0.0, t[-1])
    with pytest.raises(MeasureError):
        oscillator.peak_magnitude(t, drain[:-1], gate, 0.0, t[-1])


# SATURATION MARGIN

def saturation_waves(dips=(), points=3600, width=140.0):
    """Pulses of 4 mA centred in each cycle, where Vds falls to Vdsat, and dips as (cycle, angle from the pulse's
    centre in degrees, depth in V) on Vds."""
    t, edges = cycle_time(points=points)
    current = 4e-3 * cosine_pulses(t, [width] * 10)
    vds = 0.7 + 0.5 * np.cos(2 * np.pi * F * t)
    vdsat = 0.15 + 0.05 * current / 4e-3
    cycle = np.floor(t * F)
    angle = 360.0 * (t * F - cycle) - 180.0
    for where, at, depth in dips:
        vds = vds - np.where((cycle == where) & (np.abs(angle - at) < 0.05), depth, 0.0)
    return t, vds, vdsat, current, edges


def test_saturation_margin_known_answer():
    t, vds, vdsat, current, edges = saturation_waves()
    margin, _ = oscillator.saturation_margin(t, vds, vdsat, current, edges)
    assert margin == pytest.approx(0.0, abs=1e-6)
    # a device in triode at the peak reads negative, at the pulse's centre
    t, vds, vdsat, current, edges = saturation_waves([(2, 0.0, 0.05)])
    margin, when = oscillator.saturation_margin(t, vds, vdsat, current, edges)
    assert margin == pytest.approx(-0.05, abs=1e-6)
    assert when == pytest.approx(2.5 / F, abs=1e-13)


def test_saturation_margin_worst_cycle_in_either_order():
    for first, second in ((0.05, 0.08), (0.08, 0.05)):
        t, vds, vdsat, current, edges = saturation_waves([(3, 0.0, first), (7, 0.0, second)])
        margin, when = oscillator.saturation_margin(t, vds, vdsat, current, edges)
        assert margin == pytest.approx(-0.08, abs=1e-6)
        assert when == pytest.approx((3.5 if first > second else 7.5) / F, abs=1e-13)


def test_saturation_margin_ignores_a_dip_below_the_share():
    # 69.8 degrees from the centre of a 140 degree pulse the current is 0.45 % of its peak, and at 120 it is off
    t, vds, vdsat, current, edges = saturation_waves([(6, 69.8, 0.5), (4, 120.0, 0.9), (2, 0.0, 0.05)])
    assert oscillator.saturation_margin(t, vds, vdsat, current, edges)[0] == pytest.approx(-0.05, abs=1e-6)
    # at 69 degrees it is 2.3 %, so the dip counts
    t, vds, vdsat, current, edges = saturation_waves([(6, 69.0, 0.5), (2, 0.0, 0.05)])
    margin, when = oscillator.saturation_margin(t, vds, vdsat, current, edges)
    assert margin < -0.05 and when == pytest.approx(6.5 / F + 69.0 / 360 / F, abs=1e-13)


def test_saturation_margin_rejects_bad_input():
    t, vds, vdsat, current, edges = saturation_waves()
    with pytest.raises(MeasureError, match="not finite"):
        oscillator.saturation_margin(t, vds, np.where(t > 3e-9, np.nan, vdsat), current, edges)
    with pytest.raises(MeasureError):
        oscillator.saturation_margin(t, vds[:-1], vdsat, current, edges)
    with pytest.raises(MeasureError, match="no positive current"):
        oscillator.saturation_margin(t, vds, vdsat, np.where(t < 5 / F, current, 0.0), edges)
    with pytest.raises(ValueError):
        oscillator.saturation_margin(t, vds, vdsat, current, edges, 0.0)


# SETTLING FIT

def riding(tau, stop=150e-9, points=60, offset=0.45, step=0.12, ripple=0.0):
    """A 0.3 V oscillation on offset + step exp(-t/tau), sampled unevenly, with the zero crossings of its own
    differential pair and, given ripple, seeded noise of that rms on the cycle means."""
    t = jittered_time(stop, 1 / (points * F))
    slow = offset + step * np.exp(-t / tau) if tau else np.full(t.size, offset)
    v = slow + 0.3 * np.sin(2 * np.pi * F * t + 0.7)
    edges = crossings(t, np.sin(2 * np.pi * F * t), 0.0, "rise")
    times, means = oscillator.cycle_means(t, v, edges)
    return times, means + ripple * np.random.default_rng(3).standard_normal(means.size)


def test_cycle_means_of_a_ramp_are_its_middle_values():
    t = jittered_time(10 / F, 1 / (50 * F))
    v = 0.2 + 1e7 * t + 0.3 * np.sin(2 * np.pi * F * t)
    edges = crossings(t, np.sin(2 * np.pi * F * t), 0.0, "rise")
    times, means = oscillator.cycle_means(t, v, edges)
    assert times == pytest.approx((edges[1:] + edges[:-1]) / 2)
    assert means == pytest.approx(0.2 + 1e7 * times, abs=1e-4)


def test_decay_fit_reads_tau():
    decay = oscillator.decay_fit(*riding(47e-9))
    assert decay.tau == pytest.approx(47e-9, rel=0.01)
    assert decay.offset == pytest.approx(0.45, abs=1e-3)
    assert decay.rms < 1e-4
    decay = oscillator.decay_fit(*riding(94e-9, step=-0.12))
    assert decay.tau == pytest.approx(94e-9, rel=0.01)
    assert decay.step < 0
    decay = oscillator.decay_fit(*riding(47e-9, ripple=0.5e-3))
    assert decay.tau == pytest.approx(47e-9, rel=0.05)
    assert decay.rms == pytest.approx(0.5e-3, rel=0.2)


def test_decay_fit_on_a_late_record():
    times, means = riding(47e-9)
    late = times > 40e-9
    decay = oscillator.decay_fit(times[late], means[late])
    assert decay.tau == pytest.approx(47e-9, rel=0.01)
    step = 0.12 * np.exp(-times[late][0] / 47e-9)
    assert decay.step == pytest.approx(step, rel=0.02)
    span = times[late][-1] - times[late][0]
    assert decay.change == pytest.approx(step * (1 - np.exp(-span / 47e-9)), rel=0.02)


@pytest.mark.parametrize("tau, why", [(None, "no decay"), (500e-9, "over 2 times the record"),
                                      (0.2e-9, "no decay|under two sample")])
def test_decay_fit_unsettled(tau, why):
    with pytest.raises(oscillator.Unsettled, match=why):
        oscillator.decay_fit(*riding(tau))


def test_decay_fit_unsettled_on_a_ramp_a_small_step_or_a_short_record():
    times = np.linspace(0, 150e-9, 400)
    with pytest.raises(oscillator.Unsettled, match="no decay"):
        oscillator.decay_fit(times, 0.4 + 3e5 * times)
    with pytest.raises(oscillator.Unsettled, match="no decay"):
        oscillator.decay_fit(*riding(47e-9, step=0.5e-3))
    with pytest.raises(oscillator.Unsettled, match="no decay"):
        oscillator.decay_fit(*riding(47e-9, ripple=30e-3))
    with pytest.raises(oscillator.Unsettled, match="7 values"):
        oscillator.decay_fit(times[:7], np.exp(-times[:7] / 1e-9))


@pytest.mark.parametrize("change", ["nan", "text", "short", "backwards"])
def test_decay_fit_fails_on_garbled_input(change):
    times, means = riding(47e-9)
    bad = {"nan": (times, np.where(times > 50e-9, np.nan, means)), "text": (times, ["x"] * times.size),
           "short": (times, means[:-1]), "backwards": (times[::-1], means)}[change]
    with pytest.raises(MeasureError) as caught:
        oscillator.decay_fit(*bad)
    assert not isinstance(caught.value, oscillator.Unsettled)


def test_cycle_means_fail_on_bad_input():
    t, edges = cycle_time()
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        oscillator.cycle_means(t, np.where(t > 2e-9, np.nan, v), edges)
    with pytest.raises(MeasureError):
        oscillator.cycle_means(t, v, edges[:1])


# BANDS

HIGH_FIRST = {0: (3.00e9, 3.05e9, 3.10e9),
              1: (2.97e9, 3.02e9, 3.07e9),
              2: (2.93e9, 2.97e9, 3.01e9),           # narrow, 80 MHz
              3: (2.88e9, 2.93e9, 2.98e9)}


def reverse(bands):
    return {len(bands) - 1 - code: f for code, f in bands.items()}


def mirror(bands):
    """Bands reflected about 3.0 GHz, so the band order and the range's two ends swap."""
    return {code: tuple(6.0e9 - f for f in reversed(values)) for code, values in bands.items()}


def test_band_cover_either_code_order():
    f_low, f_high, overlap, pair = oscillator.band_cover(HIGH_FIRST)
    assert f_low == pytest.approx(2.88e9)
    assert f_high == pytest.approx(3.10e9)
    assert overlap == pytest.approx(50.0)
    assert pair == (2, 1)
    f_low, f_high, overlap, pair = oscillator.band_cover(reverse(HIGH_FIRST))
    assert (f_low, f_high, overlap) == pytest.approx((2.88e9, 3.10e9, 50.0))
    assert pair == (1, 2)


def test_band_cover_worst_pair_in_both_orders():
    bands = {"a": (2.90e9, 2.95e9, 3.00e9), "b": (2.96e9, 3.01e9, 3.06e9), "c": (3.00e9, 3.05e9, 3.10e9)}
    _, _, overlap, pair = oscillator.band_cover(bands)
    assert overlap == pytest.approx(40.0)
    assert pair == ("a", "b")
    f_low, f_high, overlap, pair = oscillator.band_cover(mirror(bands))
    assert overlap == pytest.approx(40.0)
    assert pair == ("b", "a")
    assert (f_low, f_high) == pytest.approx((2.90e9, 3.10e9))


def test_band_cover_gap():
    bands = {0: (2.90e9, 2.95e9, 3.00e9), 1: (2.96e9, 3.01e9, 3.06e9), 2: (3.08e9, 3.13e9, 3.18e9)}
    _, f_high, overlap, pair = oscillator.band_cover(bands)
    assert overlap == pytest.approx(-20.0)
    assert pair == (1, 2)
    assert f_high == pytest.approx(3.18e9)


def test_kvco_ends():
    low, high, flatness = oscillator.kvco_ends([0.3, 0.6, 0.9], [2.90e9, 2.95e9, 2.98e9])
    assert low == pytest.approx(50e6 / 0.3)
    assert high == pytest.approx(30e6 / 0.3)
    assert flatness == pytest.approx(0.5)
    low, high, flatness = oscillator.kvco_ends([0.3, 0.4, 0.6, 0.8, 0.9], [2.90e9, 2.92e9, 2.95e9, 2.98e9, 3.005e9])
    assert low == pytest.approx(200e6)
    assert high == pytest.approx(250e6)
    assert flatness == pytest.approx(50 / 225)


# Four bands at a 40 MHz spacing and 100 MHz wide, against 20 MHz of drift and 6 MHz of counting error.
# Every region end has 4 MHz to spare except the top, where the highest band serves up to 3.075 GHz and
# reaches only 3.100 GHz.
RULE = {0: (3.00e9, 3.05e9, 3.10e9),
        1: (2.96e9, 3.01e9, 3.06e9),
        2: (2.92e9, 2.97e9, 3.02e9),
        3: (2.88e9, 2.93e9, 2.98e9)}


def test_rule_margin_table():
    worst, band, table = oscillator.rule_margin(RULE, 20e6, 6e6)
    assert worst == pytest.approx(-1e6, abs=1)
    assert band == 0
    assert table[3]["region_low"] == pytest.approx(2.925e9)
    assert table[3]["region_high"] == pytest.approx(2.95e9)
    assert table[3]["margin_low"] == pytest.approx(19e6, abs=1)
    assert table[3]["margin_high"] == pytest.approx(4e6, abs=1)
    assert table[0]["region_low"] == pytest.approx(3.03e9)
    assert table[0]["region_high"] == pytest.approx(3.075e9)
    assert table[0]["margin_low"] == pytest.approx(4e6, abs=1)
    for code in (1, 2):
        assert table[code]["margin"] == pytest.approx(4e6, abs=1)


def test_rule_margin_either_code_order_and_end():
    assert oscillator.rule_margin(reverse(RULE), 20e6, 6e6)[:2] == (pytest.approx(-1e6, abs=1), 3)
    worst, band, table = oscillator.rule_margin(mirror(RULE), 20e6, 6e6)
    assert (worst, band) == (pytest.approx(-1e6, abs=1), 0)
    assert table[0]["margin_low"] == pytest.approx(-1e6, abs=1)
    assert table[0]["margin_high"] == pytest.approx(4e6, abs=1)
    worst, band, _ = oscillator.rule_margin(reverse(mirror(RULE)), 20e6, 6e6)
    assert (worst, band) == (pytest.approx(-1e6, abs=1), 3)


def test_rule_margin_drift_and_count_error_add():
    worst, _, _ = oscillator.rule_margin(RULE, 10e6, 6e6)
    assert worst == pytest.approx(9e6, abs=1)
    worst, _, _ = oscillator.rule_margin(RULE, 20e6, 0.0)
    assert worst == pytest.approx(5e6, abs=1)


def test_rule_margin_skips_a_band_outside_the_range():
    bands = dict(RULE)
    bands[7] = (3.20e9, 3.25e9, 3.30e9)
    worst, band, table = oscillator.rule_margin(bands, 20e6, 6e6)
    assert 7 not in table
    assert (worst, band) == (pytest.approx(-1e6, abs=1), 0)
    assert table[0]["region_high"] == pytest.approx(3.075e9)


def test_rule_margin_one_band():
    worst, band, table = oscillator.rule_margin({5: (2.80e9, 3.00e9, 3.20e9)}, 20e6, 6e6)
    assert band == 5
    assert table[5]["margin_low"] == pytest.approx(2.925e9 - 26e6 - 2.80e9)
    assert worst == pytest.approx(3.20e9 - 3.075e9 - 26e6)


# BAD INPUT

def bad_series():
    t, edges = cycle_time()
    v = np.sin(2 * np.pi * F * t)
    nan = v.copy()
    nan[7] = np.nan
    return {
        "one edge": (t, v, edges[:1]),
        "no edges": (t, v, []),
        "edges missing": (t, v, None),
        "edges backwards": (t, v, edges[::-1]),
        "edges outside": (t, v, edges + 1 / F),
        "nan in signal": (t, nan, edges),
        "nan edge": (t, v, np.append(edges[:-1], np.nan)),
        "signal missing": (t, None, edges),
        "garbled signal": (t, ["0.1", "x"] * (t.size // 2) + ["0"], edges),
        "short signal": (t, v[:-1], edges),
        "empty": ([], [], edges),
        "time backwards": (t[::-1], v, edges),
        "time repeated": (np.repeat(t[::2], 2)[:t.size], v, edges),
    }


BAD_SERIES = bad_series()


@pytest.mark.parametrize("name", BAD_SERIES)
@pytest.mark.parametrize("measure", [oscillator.conduction_angle, oscillator.amplitude_single_ended,
                                     oscillator.fundamental])
def test_cycle_measures_reject_bad_input(measure, name):
    with pytest.raises(MeasureError):
        measure(*BAD_SERIES[name])


@pytest.mark.parametrize("name", BAD_SERIES)
def test_coupling_factor_rejects_bad_input(name):
    t, v, edges = BAD_SERIES[name]
    good = np.cos(2 * np.pi * F * cycle_time()[0])
    with pytest.raises(MeasureError):
        oscillator.coupling_factor(t, v, good, edges)
    with pytest.raises(MeasureError):
        oscillator.coupling_factor(t, good, v, edges)


def test_conduction_angle_rejects_cycle_without_current():
    t, edges = cycle_time()
    current = np.where(t < 5 / F, np.maximum(np.sin(2 * np.pi * F * t), 0.0), 0.0)
    assert oscillator.conduction_angle(t, current, edges[:6]) == pytest.approx(178.85, abs=0.02)
    with pytest.raises(MeasureError, match="no positive current"):
        oscillator.conduction_angle(t, current, edges)
    with pytest.raises(MeasureError, match="no positive current"):
        oscillator.conduction_angle(t, -np.abs(np.sin(2 * np.pi * F * t)), edges)


@pytest.mark.parametrize("t, x", [
    ([], []),
    (None, None),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, "x", 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, np.inf], [0.0, 1.0, 2.0]),
])
def test_window_measures_reject_bad_input(t, x):
    with pytest.raises(MeasureError):
        oscillator.mean_over(t, x, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        oscillator.settled_after(t, x, 0.0, 0.1)


def test_settled_after_rejects_bad_arguments():
    times = np.arange(20.0)
    for start, tolerance in ((np.nan, 0.1), (0.0, np.nan), (0.0, 0.0), (0.0, -0.1), (None, 0.1), (0.0, "x")):
        with pytest.raises(MeasureError):
            oscillator.settled_after(times, SETTLING, start, tolerance)


BAD_BANDS = [
    {},
    None,
    [(2.9e9, 3.0e9, 3.1e9), (3.0e9, 3.1e9, 3.2e9)],
    {0: (3.00e9, 3.05e9, 3.10e9), 1: (2.95e9, 3.00e9)},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: ()},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: None},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: (2.95e9, np.nan, 3.05e9)},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: (2.95e9, "3.0 GHz", 3.05e9)},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: (3.05e9, 3.00e9, 2.95e9)},
    {0: (3.00e9, 3.05e9, 3.10e9), 1: (2.95e9, 3.05e9, 3.05e9)},
]


@pytest.mark.parametrize("bands", BAD_BANDS)
def test_band_measures_reject_bad_tables(bands):
    with pytest.raises(MeasureError):
        oscillator.band_cover(bands)
    with pytest.raises(MeasureError):
        oscillator.rule_margin(bands, 20e6, 6e6)


def test_band_cover_needs_two_bands():
    with pytest.raises(MeasureError, match="1 bands"):
        oscillator.band_cover({0: (2.9e9, 3.0e9, 3.1e9)})
    assert oscillator.band_cover({0: (2.9e9, 3.0e9, 3.1e9), 1: (3.0e9, 3.1e9, 3.2e9)})[2] == pytest.approx(50.0)


def test_rule_margin_rejects_bad_arguments():
    with pytest.raises(MeasureError, match="no band serves"):
        oscillator.rule_margin(RULE, 20e6, 6e6, 3.0e9, 3.0e9)
    for drift, error in ((np.nan, 6e6), (20e6, None), (-20e6, 6e6)):
        with pytest.raises(MeasureError):
            oscillator.rule_margin(RULE, drift, error)


@pytest.mark.parametrize("vtunes, freqs", [
    ([0.3, 0.9], [2.9e9, 3.0e9]),
    ([], []),
    (None, None),
    ([0.3, 0.6, 0.9], [2.9e9, 3.0e9]),
    ([0.3, 0.6, 0.9], [2.9e9, np.nan, 3.0e9]),
    ([0.3, 0.6, 0.9], [2.9e9, "fast", 3.0e9]),
    ([0.9, 0.6, 0.3], [2.9e9, 2.95e9, 3.0e9]),
    ([0.3, 0.6, 0.9], [3.0e9, 2.95e9, 2.9e9]),
])
def test_kvco_ends_rejects_bad_input(vtunes, freqs):
    with pytest.raises(MeasureError):
        oscillator.kvco_ends(vtunes, freqs)
