import math

import numpy as np
import pytest

from tools import quadbuf

PERIOD = 1 / 3e9
STEP = 0.25e-12


def trapezoid(time, high_share, rise, fall, delay=0.0, vdd=1.2):
    """Periodic trapezoid with linear edges, rising edge centred at delay."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    high = high_share * PERIOD
    wave = np.zeros_like(time)
    rising = phase < rise
    wave[rising] = phase[rising] / rise
    flat = (phase >= rise) & (phase < high + rise / 2 - fall / 2)
    wave[flat] = 1.0
    start = high + rise / 2 - fall / 2
    falling = (phase >= start) & (phase < start + fall)
    wave[falling] = 1 - (phase[falling] - start) / fall
    return vdd * wave


def grid(cycles=8):
    return np.arange(0, cycles * PERIOD, STEP)


def test_duty_known_answer():
    time = grid()
    assert quadbuf.duty(time, trapezoid(time, 0.4, 20e-12, 40e-12), 0.6) == pytest.approx(0.4, abs=0.003)
    assert quadbuf.duty(time, trapezoid(time, 0.6, 40e-12, 20e-12), 0.6) == pytest.approx(0.6, abs=0.003)


@pytest.mark.parametrize("rise, fall", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_transition_keeps_edges_apart(rise, fall):
    time = grid()
    wave = trapezoid(time, 0.5, rise, fall)
    assert quadbuf.transition(time, wave, 0.0, 1.2, True) == pytest.approx(0.8 * rise, rel=0.02)
    assert quadbuf.transition(time, wave, 0.0, 1.2, False) == pytest.approx(0.8 * fall, rel=0.02)


@pytest.mark.parametrize("first, second", [(100e-12, 110e-12), (110e-12, 100e-12)])
def test_delay_and_skew_sign(first, second):
    time = grid()
    omega = 2 * math.pi / PERIOD
    positive = 1.2 + 0.4 * np.sin(omega * time)
    negative = 1.2 - 0.4 * np.sin(omega * time)
    out_first = trapezoid(time, 0.5, 20e-12, 20e-12, delay=first)
    out_second = trapezoid(time, 0.5, 20e-12, 20e-12, delay=second)
    one = quadbuf.delay(time, positive, negative, out_first, 0.6, True)
    two = quadbuf.delay(time, positive, negative, out_second, 0.6, True)
    assert one == pytest.approx(first, abs=0.5e-12)
    assert two - one == pytest.approx(second - first, abs=0.5e-12)
    assert quadbuf.delay(time, positive, negative, out_first, 0.6, False) == pytest.approx(first, abs=0.5e-12)


def test_admittance_capacitor_and_resistor():
    time = grid()
    omega = 2 * math.pi / PERIOD
    voltage = 1.2 + 0.4 * np.sin(omega * time)
    current = 15e-15 * 0.4 * omega * np.cos(omega * time) + 0.4 * np.sin(omega * time) / 20e3
    capacitance, resistance = quadbuf.admittance(time, voltage, current, 3e9)
    assert capacitance == pytest.approx(15e-15, rel=0.01)
    assert resistance == pytest.approx(20e3, rel=0.01)
    inductive, _ = quadbuf.admittance(time, voltage, -current, 3e9)
    assert inductive < 0


def test_worst_either_order():
    assert quadbuf.worst({"a": 1.0, "b": -3.0}) == ("b", -3.0)
    assert quadbuf.worst({"b": -3.0, "a": 1.0}) == ("b", -3.0)
    assert quadbuf.worst({"a": 2.0, "b": -0.5}) == ("a", 2.0)
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.worst({})


def test_flat_output_fails():
    time = grid()
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.duty(time, np.zeros_like(time), 0.6)
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.transition(time, np.full_like(time, 1.2), 0.0, 1.2, True)


def write_record(path, rows=400):
    time = np.arange(rows) * 1e-12
    columns = []
    for index in range(len(quadbuf.COLUMNS)):
        columns += [time, np.sin(time * 1e10 + index)]
    np.savetxt(path, np.column_stack(columns))


def test_load_good_missing_and_garbled(tmp_path):
    path = tmp_path / "quadbuf.dat"
    write_record(path)
    waves = quadbuf.load(path)
    assert set(quadbuf.COLUMNS) <= set(waves) and len(waves["time"]) == 400
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.load(tmp_path / "absent.dat")
    lines = path.read_text().splitlines()
    lines[10] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.load(path)
    path.write_text("\n".join(line.rsplit(None, 2)[0] for line in lines if line != "garbled") + "\n")
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.load(path)


def test_short_record_fails():
    time = grid(cycles=4)
    waves = {name: np.zeros_like(time) for name in quadbuf.COLUMNS}
    waves["time"] = time
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.window(waves, PERIOD)


def test_variant_rewrites_stimulus():
    text = quadbuf.variant(quadbuf.BENCH.read_text(), 3.3e9, 0.6)
    assert ".param freq=3.3e+09 amp=0.6" in text
    assert f"tran 0.5p {quadbuf.CYCLES / 3.3e9:.6g} 0 0.5p" in text
    assert ".param ampq={amp}" in text
    unequal = quadbuf.variant(quadbuf.BENCH.read_text(), 3e9, 0.4, 0.38)
    assert ".param ampq=0.38" in unequal and ".param freq=3e+09 amp=0.4" in unequal
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.variant("no bench here\n", 3e9, 0.4)
    with pytest.raises(quadbuf.MeasureError):
        quadbuf.variant(quadbuf.BENCH.read_text().replace(".param ampq", "* ampq"), 3e9, 0.4, 0.38)
