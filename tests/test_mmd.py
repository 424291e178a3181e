import numpy as np
import pytest

from bqs.measure import MeasureError, edge_times
from bqs import spice
from bqs.mmd import (COUNT_SETTLE, DeadOutput, bias_current, bias_deck, classify, count_deck, count_errors, cycle_counts,
                     edge_shape, input_admittance, modulus_bits, modulus_schedule, oscillator_cycles, period_counts,
                     safe_window, state_file)

F = 3.0e9


def test_modulus_bits():
    assert modulus_bits(24) == (0, 0, 0, 1)
    assert modulus_bits(23) == (1, 1, 1, 0)
    assert modulus_bits(17) == (1, 0, 0, 0)
    with pytest.raises(ValueError):
        modulus_bits(15)


def test_cycle_counts_known_sequence():
    edges = np.cumsum([1.0e-9, 23 / F, 24 / F, 20 / F])
    assert cycle_counts(edges, F).tolist() == [23, 24, 20]


def test_cycle_counts_rejects_half_cycle_and_garbage():
    with pytest.raises(MeasureError):
        cycle_counts([0.0, 23.5 / F], F)
    with pytest.raises(MeasureError):
        cycle_counts([0.0], F)
    with pytest.raises(MeasureError):
        cycle_counts([0.0, np.nan, 2 / F], F)
    with pytest.raises(MeasureError):
        cycle_counts([1.0e-9, 0.0], F)


def test_input_admittance_recovers_capacitance_and_conductance():
    t = np.linspace(0, 40 / F, 40 * 400 + 1)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * F * t)
    dv = 0.5 * 2 * np.pi * F * np.cos(2 * np.pi * F * t)
    i = 20e-15 * dv + 10e-6 * (v - 0.9)
    c, g = input_admittance(t, v, i, F, 5 / F, 30)
    assert c == pytest.approx(20e-15, rel=0.02)
    assert g == pytest.approx(10e-6, rel=0.02)
    c, g = input_admittance(t, v, -i, F, 5 / F, 30)
    assert c == pytest.approx(-20e-15, rel=0.02)


def test_input_admittance_window_outside_data():
    t = np.linspace(0, 10 / F, 2001)
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        input_admittance(t, v, v, F, 5 / F, 30)


def test_classify_both_directions():
    assert classify([24, 24], 23, 24) == "new"
    assert classify([23, 24], 23, 24) == "old"
    assert classify([24, 23], 23, 24) == "wrong"
    assert classify([16, 24], 23, 24) == "wrong"
    assert classify([23, 23], 24, 23) == "new"
    assert classify([24, 23], 24, 23) == "old"
    assert classify([31, 23], 24, 23) == "wrong"
    assert classify([26], 23, 24) == "wrong"
    with pytest.raises(MeasureError):
        classify([24], 23, 24)
    with pytest.raises(MeasureError):
        classify([], 23, 24)


def test_safe_window_picks_longest_run_of_one_outcome():
    ns = 1e-9
    outcomes = {-0.3 * ns: "new", -0.2 * ns: "new", -0.1 * ns: "wrong", 0.0: "old", 1.0 * ns: "old",
                2.0 * ns: "old", 2.1 * ns: "wrong", 2.2 * ns: "old", 3.0 * ns: "new"}
    assert safe_window(outcomes) == (0.0, 2.0 * ns, "old")
    flipped = {-delay: outcome for delay, outcome in outcomes.items()}
    assert safe_window(flipped) == (-2.0 * ns, 0.0, "old")


def test_safe_window_splits_where_outcome_changes():
    ns = 1e-9
    outcomes = {0.0: "new", 1 * ns: "new", 2 * ns: "old", 3 * ns: "old", 4 * ns: "old"}
    assert safe_window(outcomes) == (2 * ns, 4 * ns, "old")
    swapped = {delay: {"new": "old", "old": "new"}[o] for delay, o in outcomes.items()}
    assert safe_window(swapped) == (2 * ns, 4 * ns, "new")


def test_safe_window_fails_when_all_wrong_or_garbled():
    with pytest.raises(MeasureError):
        safe_window({0.0: "wrong", 1e-9: "wrong"})
    with pytest.raises(MeasureError):
        safe_window({0.0: "new", 1e-9: "maybe"})


def _trapezoid_wave(rise, fall, high, period, cycles=5):
    t = [0.0]
    v = [0.0]
    for k in range(cycles):
        start = 1e-9 + k * period
        t += [start, start + rise, start + rise + high, start + rise + high + fall]
        v += [0.0, 1.2, 1.2, 0.0]
    return np.array(t), np.array(v)


def test_edge_shape_known_wave_and_swapped_edges():
    t, v = _trapezoid_wave(40e-12, 80e-12, 5e-9, 8e-9)
    shape = edge_shape(t, v, 1.2, 0.0)
    assert shape["out_rise_ps"] == pytest.approx(0.6 * 40, abs=0.5)
    assert shape["out_fall_ps"] == pytest.approx(0.6 * 80, abs=0.5)
    assert shape["out_high_ns"] == pytest.approx(5 + 0.02 + 0.04, abs=0.01)
    t, v = _trapezoid_wave(80e-12, 40e-12, 5e-9, 8e-9)
    shape = edge_shape(t, v, 1.2, 0.0)
    assert shape["out_rise_ps"] == pytest.approx(48, abs=0.5)
    assert shape["out_fall_ps"] == pytest.approx(24, abs=0.5)


def test_edge_shape_flat_signal_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        edge_shape(t, np.full(t.shape, 0.6), 1.2, 0.0)


# CYCLE COUNTS

VDD = 1.2


def _counting_waves(schedule, actual=None, high_cycles=None, f=F, delay=0.37, points=40):
    """Oscillator, divider output and modulus bits for a divider that runs actual[j] cycles in period j
    while schedule[j] is commanded. The bits change 0.3 ns after the output edge that starts the period
    before the one they set, as the register drives them."""
    actual = list(schedule) if actual is None else list(actual)
    starts = (delay + np.concatenate(([0.0], np.cumsum(actual)))) / f
    stop = starts[-1] + 3 / f
    t = np.linspace(0.0, stop, int(stop * f * points) + 1)
    vp = 0.9 + 0.5 * np.sin(2 * np.pi * f * t)
    vn = 0.9 - 0.5 * np.sin(2 * np.pi * f * t)
    out = np.zeros_like(t)
    for index, start in enumerate(starts):
        cycles = high_cycles(schedule[min(index, len(schedule) - 1)]) if high_cycles else 5
        out[(t >= start) & (t < start + cycles / f)] = VDD
    bits = [np.zeros_like(t) for _ in range(4)]
    for index, modulus in enumerate(schedule):
        since = starts[index - 1] + 0.3e-9 if index else 0.0
        for bit, value in enumerate(modulus_bits(modulus)):
            bits[bit][t >= since] = value * VDD
    return t, vp, vn, out, bits


def test_schedule_and_state_file():
    schedule = modulus_schedule()
    assert schedule[:3] == [20, 20, 20]
    assert schedule[3:] == [m for m in range(20, 29) for _ in range(2)]
    lines = state_file([20, 27]).splitlines()
    assert lines == ["0 0s 0s 1s 0s 0 -> 1", "0 0s 0s 1s 0s 1 -> 1", "1 1s 1s 0s 1s 0 -> 1", "1 1s 1s 0s 1s 1 -> 1"]


def test_oscillator_cycles_interpolates():
    edges = np.arange(10) / F
    assert oscillator_cycles(edges, 0.25 / F, 7.75 / F) == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        oscillator_cycles(edges, 0.5 / F, 12 / F)
    with pytest.raises(MeasureError):
        oscillator_cycles(edges[:1], 0.0, 0.0)


def test_counts_right():
    schedule = modulus_schedule()
    commanded, counted = period_counts(*_counting_waves(schedule), VDD, COUNT_SETTLE)
    assert commanded.tolist() == schedule[COUNT_SETTLE:]
    assert counted.tolist() == schedule[COUNT_SETTLE:]
    assert count_errors(commanded, counted) == (0, {})


def test_counts_odd_moduli_two_more():
    schedule = modulus_schedule()
    actual = [m + 2 if m % 2 else m for m in schedule]
    commanded, counted = period_counts(*_counting_waves(schedule, actual), VDD, COUNT_SETTLE)
    assert commanded.tolist() == schedule[COUNT_SETTLE:]
    assert counted.tolist() == actual[COUNT_SETTLE:]
    assert count_errors(commanded, counted) == (8, {})


def test_counts_on_rising_edges_only():
    schedule = modulus_schedule()
    t, vp, vn, out, bits = _counting_waves(schedule, high_cycles=lambda m: m - 12)
    commanded, counted = period_counts(t, vp, vn, out, bits, VDD, COUNT_SETTLE)
    assert count_errors(commanded, counted) == (0, {})
    # Falling edges of a high time that follows the modulus put the counts one period late.
    commanded, counted = period_counts(t, vp, vn, VDD - out, bits, VDD, COUNT_SETTLE)
    assert counted.tolist()[:4] == [20, 21, 21, 22]
    assert count_errors(commanded, counted) == (7, {26: 1})


def test_counts_drop_an_output_edge_after_the_last_oscillator_edge():
    schedule = modulus_schedule()
    t, vp, vn, out, bits = _counting_waves(schedule)
    last = edge_times(t, out, VDD / 2)[-1]
    vp, vn = vp.copy(), vn.copy()
    vp[t > last - 0.5 / F] = 0.9
    vn[t > last - 0.5 / F] = 0.9
    commanded, counted = period_counts(t, vp, vn, out, bits, VDD, COUNT_SETTLE)
    assert counted.tolist() == schedule[COUNT_SETTLE:-1]
    assert count_errors(commanded, counted) == (1, {28: 1})


def test_counts_half_cycle_slip_is_an_error():
    schedule = modulus_schedule()
    actual = list(schedule)
    actual[10] += 0.5
    actual[11] -= 0.5
    commanded, counted = period_counts(*_counting_waves(schedule, actual), VDD, COUNT_SETTLE)
    assert count_errors(commanded, counted) == (2, {})
    assert counted[10 - COUNT_SETTLE] == pytest.approx(schedule[10] + 0.5, abs=0.05)


def test_counts_fail_on_missing_or_garbled_input():
    schedule = modulus_schedule()
    t, vp, vn, out, bits = _counting_waves(schedule)
    with pytest.raises(DeadOutput):
        period_counts(t, vp, vn, np.zeros_like(t), bits, VDD, COUNT_SETTLE)
    with pytest.raises(MeasureError):
        period_counts(t, vp, vn, out, bits[:3], VDD, COUNT_SETTLE)
    half = [bit.copy() for bit in bits]
    half[1][:] = VDD / 2
    with pytest.raises(MeasureError):
        period_counts(t, vp, vn, out, half, VDD, COUNT_SETTLE)
    with pytest.raises(MeasureError):
        period_counts(t, np.full_like(t, 0.9), np.full_like(t, 0.9), out, bits, VDD, COUNT_SETTLE)
    with pytest.raises(MeasureError):
        count_errors([], [])
    with pytest.raises(MeasureError):
        count_errors([20, 21], [20])


def test_short_run_counts_missing_periods_as_errors():
    schedule = modulus_schedule()
    commanded, counted = period_counts(*_counting_waves(schedule), VDD, COUNT_SETTLE)
    assert count_errors(commanded[:-1], counted[:-1]) == (1, {28: 1})
    assert count_errors(commanded[:-3], counted[:-3]) == (3, {27: 1, 28: 2})


# BIAS CURRENT

def test_bias_current_reads_the_printed_value_in_amperes():
    log = "Circuit: bias.sp\nDoing analysis at TEMP = -40.000000\nidiv_ua = 6.300030e+01\n"
    assert bias_current(log) == pytest.approx(63.0003e-6, rel=1e-6)
    assert bias_current("idiv_ua = 132.4\n") == pytest.approx(132.4e-6)


def test_bias_current_fails_on_missing_garbled_or_implausible_values():
    for log in ("", "idiv_ua = nan\n", "idiv_ua = 63u\n", "idiv_ua = 63\nidiv_ua = 64\n", "idiv_ua = 0.063\n",
                "idiv_ua = -130\n", "idiv_ua = 4000\n"):
        with pytest.raises(MeasureError):
            bias_current(log)


def test_bias_deck_runs_the_tops_codes_and_meters_idiv_into_the_cells_diode():
    text = bias_deck("bias.sp", "header.spice", "cells.spice", 1.14)
    high = {line.split()[1] for line in text.splitlines() if line.startswith("v") and line.endswith(" 1.1400")}
    assert {"trim4", "icp0", "icp2", "amp2", "amp3", "en", "run"} <= high
    assert not {"trim0", "trim3", "icp1", "icp3", "amp0", "amp1"} & high
    assert "xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3" in text
    assert "vmeter idiv idiv_load 0\nxdiv idiv_load idiv_load 0 0 sg13_lv_nmos w=3u l=0.13u ng=2" in text
    assert 'echo "idiv_ua = $&idiv_ua"' in text and "let idiv_ua = i(vmeter)*1e6" in text


def test_count_deck_feeds_ibias_the_given_current():
    text = count_deck("count.sp", "header.spice", "cells.spice", 3.075e9, 0.47, 0.962, 1.14, 200e-9, 114.4e-6)
    assert "ibias vdd ibias pwl(0 0 2.000e-09 1.1440e-04)" in text
    assert " 100u)" not in text


def test_header_takes_a_passive_corner_of_its_own():
    text = spice.header("ss", temp=-40, vdd=1.14, passives="bcs")
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text and "hbt_bcs" in text and "wcs" not in text
    assert ".temp -40" in text and ".param vdd=1.14" in text
    assert "res_wcs" in spice.header("ss") and "res_bcs" in spice.header("ff")
    with pytest.raises(ValueError):
        spice.header("ss", passives="nokit")
