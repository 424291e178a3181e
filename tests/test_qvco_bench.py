import numpy as np
import pytest

from bqs import qvco_bench as bench
from bqs.measure import MeasureError

F = 3.0e9


def waves(phase_q_deg, amplitude=0.8, cycles=40, points=200):
    t = np.arange(cycles * points) / (points * F)
    vi = amplitude * np.sin(2 * np.pi * F * t)
    vq = amplitude * np.sin(2 * np.pi * F * t + np.radians(phase_q_deg))
    return t, vi, vq


def test_quadrature_i_leading():
    t, vi, vq = waves(-90.0)
    f, phase, amplitude = bench.quadrature(t, vi, vq, 20)
    assert f == pytest.approx(F, rel=1e-4)
    assert phase == pytest.approx(-90.0, abs=0.2)
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_quadrature_q_leading_and_error():
    t, vi, vq = waves(+87.0, amplitude=0.4)
    f, phase, amplitude = bench.quadrature(t, vi, vq, 20)
    assert phase == pytest.approx(87.0, abs=0.2)
    assert amplitude == pytest.approx(0.4, rel=1e-3)


def test_quadrature_needs_oscillation():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError):
        bench.quadrature(t, np.zeros_like(t), np.zeros_like(t), 20)


def test_startup_time_of_growing_envelope():
    t = np.arange(100 * 100) / (100 * F)
    envelope = 1 - np.exp(-t / 5e-9)
    v = envelope * np.sin(2 * np.pi * F * t)
    start, final = bench.startup_time(t, v, 10)
    assert final == pytest.approx(1.0, abs=0.01)
    assert start == pytest.approx(-5e-9 * np.log(1 - 0.9 * final), abs=1.5 / F)


def test_gains_both_orders():
    low, high, mean = bench.gains([2.90e9, 2.95e9, 2.98e9], [0.3, 0.6, 0.9])
    assert low == pytest.approx(50e6 / 0.3)
    assert high == pytest.approx(30e6 / 0.3)
    assert mean == pytest.approx(80e6 / 0.6)
    low, high, _ = bench.gains([2.90e9, 2.93e9, 2.98e9], [0.3, 0.6, 0.9])
    assert low < high


def test_gains_reject_bad_input():
    with pytest.raises(ValueError):
        bench.gains([2.9e9, 3.0e9], [0.3, 0.9])
    with pytest.raises(ValueError):
        bench.gains([2.9e9, 3.0e9, 3.1e9], [0.9, 0.6, 0.3])


def test_phase_track_and_settle():
    t = np.arange(60 * 200) / (200 * F)
    shift = np.where(t < 30 / F, np.radians(90.0), np.radians(-90.0))
    vi = np.sin(2 * np.pi * F * t)
    vq = np.sin(2 * np.pi * F * t + shift)
    times, phases = bench.phase_track(t, vi, vq)
    assert phases[0] == pytest.approx(90.0, abs=0.5)
    assert phases[-1] == pytest.approx(-90.0, abs=0.5)
    settled = bench.settle_time(times, phases, -90.0, 1.0)
    assert settled == pytest.approx(30 / F, abs=1.5 / F)


def test_settle_time_fails_when_not_settled():
    times = np.arange(5.0)
    with pytest.raises(MeasureError):
        bench.settle_time(times, np.array([-90.0, -90.0, -90.0, -90.0, 90.0]), -90.0, 1.0)


def test_case_rejects_unknown_kick():
    assert "band2_v=1" in bench.case(0.6, 4, 60, "right")
    assert "band0_v=1 band1_v=0 band2_v=1" in bench.case(0.6, 5, 60, "rest")
    with pytest.raises(ValueError):
        bench.case(0.6, 4, 60, "sideways")
