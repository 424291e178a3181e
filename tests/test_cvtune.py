from pathlib import Path

import numpy as np
import pytest

from bqs import cvtune, model_loop, spice
from bqs.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F = 3.0e9
LEVELS = np.round(np.arange(-0.3, 2.1, 0.01), 4)


def cycles(count, per_cycle=200):
    return np.arange(count * per_cycle + 1) / (per_cycle * F)


def tank(t):
    """A differential tank pair whose rising crossings fall a quarter cycle after each whole period."""
    return 0.5 * np.sin(2 * np.pi * F * t - np.pi / 2), -0.5 * np.sin(2 * np.pi * F * t - np.pi / 2)


# SETTLED SWING AND CHARGE

def test_the_settled_swing_sits_on_its_bias():
    t = cycles(12)
    bias = 1.2 + 1e-3 * np.sin(2 * np.pi * F * t)
    gate = 1.2 - 0.08 + 0.45 * np.cos(2 * np.pi * F * t)
    span = cvtune.whole_cycles(t, *tank(t), 0.5e-9, 3.9e-9)
    times, waveform, offset = cvtune.settled_swing(t, gate, bias, span)
    assert offset == pytest.approx(-0.08, abs=1e-6)
    assert times[0] == 0 and times[-1] == pytest.approx(span[1] - span[0])
    assert np.all(np.diff(times) > 0)
    assert np.sum((waveform[1:] + waveform[:-1]) / 2 * np.diff(times)) / times[-1] == pytest.approx(1.2, abs=1e-6)
    assert waveform.max() == pytest.approx(1.2 + 0.45, abs=1e-4)


def segments_of_a_capacitor(farads, vtunes, ripple=1e-3):
    """Source current of a linear capacitor driven through vtune levels, one 3 ns segment each with a 0.2 ns ramp
    before it, and an RF current on top, as (t, current, windows)."""
    t = np.arange(int(len(vtunes) * 3.2e-9 * 400 * F) + 1) / (400 * F)
    levels, windows = np.full_like(t, vtunes[0]), []
    for index, vtune in enumerate(vtunes):
        begin = index * 3.2e-9 + 0.2e-9
        before = vtunes[index - 1] if index else vtune
        ramp = (t >= begin - 0.2e-9) & (t < begin)
        levels[ramp] = before + (vtune - before) * (t[ramp] - begin + 0.2e-9) / 0.2e-9
        levels[t >= begin] = vtune
        windows.append((begin, begin + 3e-9))
    # ngspice's sign: a source charging its load carries a negative current
    current = -farads * np.gradient(levels, t) + ripple * np.cos(2 * np.pi * F * t)
    return t, current, windows


def test_segment_charges_of_a_known_capacitor():
    vtunes = [0.3, 0.4, 0.5, 0.6, 0.7]
    t, current, windows = segments_of_a_capacitor(2.2e-12, vtunes)
    charges = cvtune.segment_charges(t, current, windows)
    assert np.diff(charges) / 0.1 == pytest.approx(2.2e-12, rel=2e-3)
    assert np.diff(cvtune.segment_charges(t, -current, windows)) / 0.1 == pytest.approx(-2.2e-12, rel=2e-3)


def test_capacitance_is_the_slope_of_the_charge_plus_the_rest_beyond_the_copies():
    vtunes = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    charges = 2e-12 * (vtunes - 0.6) - 1e-12 * (vtunes - 0.6) ** 2
    rest = np.full(7, 2.0e-12)
    found, other = cvtune.capacitance(vtunes, charges, rest, rest - 5e-15)
    assert found == pytest.approx(2e-12 - 2e-12 * (vtunes - 0.6) + 5e-15, rel=1e-9)
    assert other == pytest.approx(np.full(7, 5e-15))
    with pytest.raises(cvtune.CvtuneError):
        cvtune.capacitance(vtunes, charges, rest, rest * 1.1)
    with pytest.raises(cvtune.CvtuneError):
        cvtune.capacitance(vtunes[::-1], charges, rest, rest)


def test_too_few_cycles_fail():
    t = cycles(12)
    with pytest.raises(MeasureError):
        cvtune.whole_cycles(t, *tank(t), 0.5e-9, 1.0e-9)


def test_replay_deck_drives_each_gate_and_steps_vtune(tmp_path, monkeypatch):
    monkeypatch.setattr(cvtune, "header_file", lambda folder, corner: Path(folder) / "corner.spice")
    found = [("xmv1", "v1ip", "w=1u l=0.3u ng=1 rfmode=1"), ("xmv2", "v2ip", "w=2u l=0.3u ng=1 rfmode=1")]
    times = np.linspace(0, 1e-9, 5)
    segments = [(0.3, times, [np.full(5, 1.1), np.full(5, 0.8)]), (0.4, times, [np.full(5, 1.2), np.full(5, 0.9)])]
    text, windows = cvtune.replay_deck(tmp_path, "tt", found, segments)
    assert windows == [pytest.approx((0.2e-9, 1.2e-9)), pytest.approx((1.4e-9, 2.4e-9))]
    assert "xcopy1 tcopy g1 tcopy 0 sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1" in text
    assert "1.400000n 0.4000" in text and "1.200000n 0.3000" in text
    assert "vg0 g0 0 pwl(0.000000n 1.100000 0.200000n 1.100000" in text


# FIT

def test_fit_of_a_known_quadratic():
    volts = np.linspace(0.3, 0.9, 7)
    farads = 2e-12 - 2.5e-12 * (volts - 0.6) + 1.2e-12 * (volts - 0.6) ** 2
    found = cvtune.fit(list(zip(volts, farads)), 0.6)
    assert found["cv0"] == pytest.approx(2e-12, rel=1e-9)
    assert found["cv1"] == pytest.approx(-2.5e-12, rel=1e-9)
    assert found["cv2"] == pytest.approx(1.2e-12, rel=1e-9)
    shifted = cvtune.fit(list(zip(volts, farads)), 0.5)
    assert shifted["cv0"] == pytest.approx(2e-12 + 0.25e-12 + 0.012e-12, rel=1e-9)


def test_fit_is_least_squares_over_noisy_points():
    volts = np.linspace(0.3, 0.9, 7)
    wobble = 1e-14 * np.array([1, -1, 1, -1, 1, -1, 1])
    found = cvtune.fit(list(zip(volts, 2e-12 + wobble)), 0.6)
    assert found["cv0"] == pytest.approx(2e-12, abs=1e-14)
    assert abs(found["cv1"]) < 1e-13


@pytest.mark.parametrize("points", [[(0.3, 1e-12), (0.6, 2e-12)], [(0.3, 1e-12), (0.3, 2e-12), (0.6, 1e-12)],
                                    [(0.3, 1e-12), (0.6, np.nan), (0.9, 1e-12)], [(0.3, "2p"), (0.6, 1), (0.9, 1)]])
def test_fit_fails_on_too_few_or_garbled_points(points):
    with pytest.raises(cvtune.CvtuneError):
        cvtune.fit(points, 0.6)


# NETLIST AND LOGS

def test_varactors_of_the_core():
    found = cvtune.varactors((ROOT / "blocks" / "qvco_core.sp").read_text())
    assert len(found) == 12
    assert {gate for _, gate, _ in found} == {f"v{tap}{tank}" for tap in (1, 2, 3) for tank in ("ip", "in", "qp", "qn")}
    assert len({parameters for _, _, parameters in found}) == 3
    assert all("rfmode=1" in parameters and ";" not in parameters for _, _, parameters in found)


def test_a_netlist_without_varactors_fails():
    with pytest.raises(cvtune.CvtuneError):
        cvtune.varactors(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(cvtune.CvtuneError):
        cvtune.varactors(".subckt qvco_core vtune g vss\nr1 vtune g 1k\n.ends\n")
    with pytest.raises(cvtune.CvtuneError):
        cvtune.varactors(".subckt qvco_core vtune g vss\nxmv vtune g vtune vss sg13_lv_nmos w=1u rfmode=1\n.ends\n")


def test_echoed_rows_and_garbled_ones():
    log = "Note: x\ngates 0.3 1.19 0.82\ngates 0.4 1.18 0.81\nrest 0.3 2e-12\n"
    rows = cvtune.echoed(log, "gates", 2)
    assert rows.shape == (2, 3) and rows[1, 2] == pytest.approx(0.81)
    for bad in ("gates 0.3 1.19\n", "gates 0.3 1.19 nan\n", "gates 0.3 1.19 x\n", "rest 0.3 2e-12\n"):
        with pytest.raises(cvtune.CvtuneError):
            cvtune.echoed(bad, "gates", 2)


# MODEL

def test_model_carries_the_charge_on_vtune(tmp_path):
    """A ramp of 0.1 V/ns on vtune draws C(v) times the ramp from the source."""
    if not model_loop.OSDI.is_file():
        pytest.fail(f"{model_loop.OSDI} is missing: make model-osdi")
    folder = spice.prepare(tmp_path, "tt", osdi=[model_loop.OSDI])
    (folder / "model.sp").write_text("""vco vtune load
vdd vdd 0 1.2
vrun run 0 0
vtune vtune 0 pwl(0 0.3 1n 0.3 7n 0.9 8n 0.9)
nosc ip in qp qn vtune 0 0 0 run phase vdd 0 vco_model
.model vco_model bqs_vco cv0=2p cv1=-2.5p cv2=1.2p vcentre=0.6
.option method=trap
.control
tran 10p 8n 0 10p
set wr_singlescale
set wr_vecnames
wrdata load.txt v(vtune) i(vtune)
.endc
.end
""")
    spice.run(folder / "model.sp", folder)
    data = np.loadtxt(folder / "load.txt", skiprows=1)
    for volts in (0.4, 0.6, 0.8):
        row = np.argmin(np.abs(data[:, 1] - volts) + (data[:, 0] < 1.5e-9) + (data[:, 0] > 6.5e-9))
        expected = 2e-12 - 2.5e-12 * (volts - 0.6) + 1.2e-12 * (volts - 0.6) ** 2
        assert -data[row, 2] / 0.1e9 == pytest.approx(expected, rel=1e-3)
