import math

import numpy as np
import pytest

from bqs import loop


def planned(icp, r1, c1, c2, pole, kvco):
    f = loop.frequencies()
    z = loop.filter_impedance(f, r1, c1, c2, pole=pole)
    return f, loop.open_loop(f, z, icp, kvco, 24, 4e-9)


def second_order(fn, zeta):
    f = loop.frequencies()
    s = 2j * np.pi * f
    wn = 2 * np.pi * fn
    return f, wn ** 2 * (1 + 2 * zeta * s / wn) / s ** 2


# KNOWN ANSWERS

def test_first_plan():
    result = loop.summary(*planned(100e-6, 3.6e3, 140e-12, 7e-12, 20e6, 105e6))
    assert result["crossover_mhz"] == pytest.approx(0.33, abs=0.01)
    assert result["phase_margin_deg"] == pytest.approx(42, abs=1)


def test_corrected_plan():
    result = loop.summary(*planned(150e-6, 6.8e3, 130e-12, 5.5e-12, 11e6, 140e6))
    assert result["crossover_mhz"] == pytest.approx(0.90, abs=0.02)
    assert result["phase_margin_deg"] == pytest.approx(61, abs=1)
    assert result["bandwidth_mhz"] == pytest.approx(1.49, abs=0.03)
    assert result["peaking_db"] == pytest.approx(1.4, abs=0.2)


def test_second_order_bandwidth_differs_from_crossover():
    fn, zeta = 1e6, 1 / math.sqrt(2)
    a = 1 + 2 * zeta ** 2
    f3 = fn * math.sqrt(a + math.sqrt(a ** 2 + 1))
    fc = fn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * fc / fn))
    result = loop.summary(*second_order(fn, zeta))
    assert result["bandwidth_mhz"] == pytest.approx(f3 / 1e6, rel=0.005)
    assert result["crossover_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["bandwidth_mhz"] / result["crossover_mhz"] == pytest.approx(1.32, abs=0.01)


def test_loaded_third_pole_matches_hand_form_when_light():
    f = loop.frequencies()
    loaded = loop.filter_impedance(f, 6.8e3, 130e-12, 5.5e-12, r3=1e6, c3=1e-15)
    bare = loop.filter_impedance(f, 6.8e3, 130e-12, 5.5e-12, pole=1 / (2 * np.pi * 1e6 * 1e-15))
    low = f < 100e6
    assert np.allclose(loaded[low], bare[low], rtol=1e-3)


def test_gain_spread_orders_bandwidth():
    f, g = planned(150e-6, 6.8e3, 130e-12, 5.5e-12, 11e6, 140e6)
    low, high = loop.summary(f, 0.8 * g), loop.summary(f, 1.2 * g)
    assert low["bandwidth_mhz"] < 1.49 < high["bandwidth_mhz"]
    assert low["crossover_mhz"] < high["crossover_mhz"]


# BAD INPUT

def test_no_crossover_fails():
    f = loop.frequencies(1e3, 1e4)
    with pytest.raises(loop.LoopError):
        loop.crossover(*planned_slice(f))


def planned_slice(f):
    z = loop.filter_impedance(f, 6.8e3, 130e-12, 5.5e-12, pole=11e6)
    return f, loop.open_loop(f, z)


def test_garbled_input_fails():
    f, g = planned(150e-6, 6.8e3, 130e-12, 5.5e-12, 11e6, 140e6)
    with pytest.raises(loop.LoopError):
        loop.summary(f[::-1], g)
    bad = g.copy()
    bad[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.summary(f, bad)
    with pytest.raises(loop.LoopError):
        loop.summary(f[:-1], g)


def test_impedance_file(tmp_path):
    path = tmp_path / "impedance.txt"
    path.write_text(" frequency v(vtune) v(vtune)\n 1e3 1 -2\n 1e4 0.5 -1\n 1e5 0.1 -0.2\n")
    f, z = loop.read_impedance(path)
    assert z[0] == 1 - 2j and f[-1] == 1e5
    path.write_text(" frequency v(vtune) v(vtune)\n 1e3 1 -2\n 1e4 0.5\n 1e5 0.1 -0.2\n")
    with pytest.raises(loop.LoopError):
        loop.read_impedance(path)
    with pytest.raises(loop.LoopError):
        loop.read_impedance(tmp_path / "missing.txt")
