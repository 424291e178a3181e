import numpy as np
import pytest

from bqs.measure import MeasureError
from tools.mmd import classify, cycle_counts, edge_shape, input_admittance, modulus_bits, safe_window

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
