from pathlib import Path
import numpy as np
import pytest

from bqs import drift
from bqs.measure import MeasureError

WINDOW = (0.30, 0.90)
COLD = drift.line(0.60, 3.000e9, 0.90, 3.045e9)          # 150 MHz/V


# TUNING LINES

def test_line_and_inverse():
    assert COLD[2] == pytest.approx(150e6)
    assert drift.f_at(COLD, 0.80) == pytest.approx(3.030e9)
    assert drift.vtune_for(COLD, 2.985e9) == pytest.approx(0.50)


def test_line_rejects_bad_points():
    with pytest.raises(ValueError):
        drift.line(0.60, 3.0e9, 0.90, 2.9e9)
    with pytest.raises(ValueError):
        drift.line(0.60, 3.0e9, 0.60, 3.1e9)
    with pytest.raises(ValueError):
        drift.line(0.60, float("nan"), 0.90, 3.1e9)


# WINDOW MARGIN

def test_warming_lowers_f_target_above_centre_leaves():
    hot = drift.line(0.60, 2.980e9, 0.90, 3.025e9)        # 20 MHz lower
    case = drift.window_case(COLD, hot, 0.60, +30e6, WINDOW)
    assert case["target"] == pytest.approx(3.030e9)
    assert case["v_cold"] == pytest.approx(0.80)
    assert case["v_hot"] == pytest.approx(0.60 + 50 / 150)
    assert case["margin_v"] == pytest.approx(-0.1 / 3)
    assert case["margin_hz"] == pytest.approx(-5e6)


def test_warming_lowers_f_target_below_centre_stays():
    hot = drift.line(0.60, 2.980e9, 0.90, 3.025e9)
    case = drift.window_case(COLD, hot, 0.60, -30e6, WINDOW)
    assert case["v_cold"] == pytest.approx(0.40)
    assert case["v_hot"] == pytest.approx(0.60 - 10 / 150)
    assert case["margin_v"] == pytest.approx(0.10)
    assert case["margin_hz"] == pytest.approx(15e6)


def test_rising_f_target_below_centre_leaves_low():
    hot = drift.line(0.60, 3.020e9, 0.90, 3.065e9)        # 20 MHz higher
    case = drift.window_case(COLD, hot, 0.60, -30e6, WINDOW)
    assert case["v_hot"] == pytest.approx(0.60 - 50 / 150)
    assert case["margin_v"] == pytest.approx(-0.1 / 3)
    assert case["margin_hz"] == pytest.approx(-5e6)


def test_window_case_rejects_centre_outside():
    with pytest.raises(ValueError):
        drift.window_case(COLD, COLD, 0.95, 0.0, WINDOW)


# TUNING TABLE

def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


TABLE = "# made up\nband,vtune_v,f_ghz\n0,0.30,3.10\n0,0.90,3.20\n1,0.30,3.00\n1,0.60,3.05\n1,0.90,3.10\n"


def test_pick_nearest_centre(tmp_path):
    table = drift.read_table(write(tmp_path, TABLE))
    assert drift.pick(table, 3.06e9, 0.60) == (1, 0.66)
    assert drift.pick(table, 3.01e9, 0.60) == (1, 0.36)
    assert drift.pick(table, 3.16e9, 0.60) == (0, 0.66)
    with pytest.raises(ValueError):
        drift.pick(table, 3.25e9, 0.60)


def test_pick_on_a_known_table():
    table = drift.read_table(Path(__file__).parent / "cases" / "drift_two_bands.csv")
    assert drift.pick(table, 3.045e9, 0.60) == (0, 0.60)
    assert drift.pick(table, 3.005e9, 0.60) == (1, 0.60)
    assert drift.pick(table, 3.030e9, 0.60) == (0, 0.5)
    assert drift.pick(table, 3.000e9, 0.60) == (1, 0.57)


@pytest.mark.parametrize("text", [
    "band,vtune_v,f_ghz\n0,0.30,abc\n0,0.90,3.2\n",
    "band,vtune,f\n0,0.30,3.1\n0,0.90,3.2\n",
    "band,vtune_v,f_ghz\n0,0.30,3.2\n0,0.90,3.1\n",
    "band,vtune_v,f_ghz\n0,0.30,3.1\n",
    "band,vtune_v,f_ghz\n0,0.30\n0,0.90,3.2\n",
    "",
])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        drift.read_table(write(tmp_path, text))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        drift.read_table(tmp_path / "none.csv")


# SETTLING

def quadrature_waves(f_of_t, cycles=60, points=100, f0=3.0e9):
    t = np.arange(cycles * points) / (points * f0)
    phase = 2 * np.pi * np.cumsum(f_of_t(t)) * (t[1] - t[0])
    return t, np.sin(phase), np.sin(phase - np.pi / 2)


def test_settled_frequency_known():
    t, vi, vq = quadrature_waves(lambda t: np.full_like(t, 3.0e9))
    f, change = drift.settled_frequency(t, vi, vq)
    assert f == pytest.approx(3.0e9, rel=2e-5)
    assert abs(change) < 1e4


def test_settled_frequency_rejects_drifting_run():
    t, vi, vq = quadrature_waves(lambda t: 3.0e9 + 1e6 * t / 1e-9)      # 1 MHz/ns chirp
    with pytest.raises(MeasureError):
        drift.settled_frequency(t, vi, vq)
