import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bqs import settle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
T_REF = settle.T_REF
F_TARGET = 3.046375e9


def sine(frequency_of, stop, step=5e-12):
    """Differential sine whose frequency in Hz is frequency_of(t), from its integrated phase."""
    t = np.arange(0, stop, step)
    phase = np.concatenate([[0], np.cumsum(frequency_of(t[:-1]) * step)])
    v = np.sin(2 * np.pi * phase)
    return t, 0.9 + 0.3 * v, 0.9 - 0.3 * v


# OSCILLATOR MODEL

def test_other_bands_move_with_the_fitted_band():
    vtune = np.array([0.3, 0.9])
    bands = {code: (vtune, np.array([3.2e9, 3.3e9]) - code * 50e6) for code in range(8)}
    fit = {"vcentre": 0.6, "fband": 3.13e9, "kvco": 160e6, "kcurve": 0.0}
    card = settle.oscillator_model(fit, 2, bands, 0.5, 0.9)
    values = dict(item.split("=") for item in card.split()[3:])
    assert float(values["f2"]) == pytest.approx(3.13e9)
    assert float(values["f0"]) == pytest.approx(3.23e9)
    assert float(values["f7"]) == pytest.approx(2.88e9)
    assert float(values["kvco"]) == pytest.approx(160e6)
    assert "cv0" not in values
    loaded = dict(item.split("=") for item in settle.oscillator_model(dict(fit, cv0=2e-12, cv1=-2.3e-12, cv2=1.8e-12),
                                                                      2, bands, 0.5, 0.9).split()[3:])
    assert float(loaded["cv0"]) == pytest.approx(2e-12) and float(loaded["cv1"]) == pytest.approx(-2.3e-12)


# DIVIDER FIT

def test_divider_delay_known_answer():
    f_in = 3e9
    t = np.arange(0, 20e-9, 1e-12)
    ckp, ckn = 0.9 + 0.5 * np.sin(2 * np.pi * f_in * t), 0.9 - 0.5 * np.sin(2 * np.pi * f_in * t)
    out = np.where(((t - 140e-12) * f_in / 24) % 1 < 0.5, 1.2, 0.0)
    out = np.convolve(out, np.ones(20) / 20, mode="same")
    delay = settle.input_to_output_delay(t, ckp, ckn, out, 1.2, 1e-9, f_in)
    assert delay == pytest.approx(140e-12, abs=3e-12)


def test_mmd_bench_with_a_wrong_period_fails(tmp_path):
    figures = {f"period_n{modulus}_ns": round(modulus / 3.0, 4) for modulus in (16, 20, 24, 28, 31)}
    figures["period_n24_ns"] = 8.3333
    (tmp_path / "main.json").write_text(json.dumps(figures))
    with pytest.raises(settle.SettleError, match="modulus 24"):
        settle.read_mmd_bench(tmp_path)
    with pytest.raises(settle.SettleError):
        settle.read_mmd_bench(tmp_path / "missing")
    (tmp_path / "main.json").write_text("{ period_n16")
    with pytest.raises(settle.SettleError):
        settle.read_mmd_bench(tmp_path)


# LOCK WINDOW

def test_lock_window_reads_cycles_50_to_60_with_sign():
    t0 = 10e-9

    def frequency(t, inside):
        cycle = (t - t0) / T_REF
        return F_TARGET * (1 + np.where((cycle >= 50) & (cycle <= 60), inside, 1000e-6))

    for inside in (+80e-6, -80e-6):
        t, vp, vn = sine(lambda t: frequency(t, inside), t0 + 65 * T_REF)
        ppm = settle.window_freq_error_ppm(t, vp, vn, t0, F_TARGET)
        assert ppm == pytest.approx(inside * 1e6, abs=2)


def test_slips_are_found():
    ref = 10e-9 + np.arange(12) * T_REF
    div = ref + 0.8e-9
    assert settle.slipped_cycles(ref, div) == []
    assert settle.slipped_cycles(ref, np.delete(div, 5)) == [5]
    assert settle.slipped_cycles(ref, np.sort(np.append(div, div[7] + 2e-9))) == [7]


def test_lock_check_limits():
    error = np.zeros(80)
    error[49] = 80e-12                     # outside the window
    error[60] = -300e-12                   # the step
    error[55] = 49e-12
    assert settle.check_lock(error, []) == pytest.approx(49e-12)
    error[55] = -51e-12
    with pytest.raises(settle.SettleError, match="51.0 ps"):
        settle.check_lock(error, [])
    error[55] = 0
    with pytest.raises(settle.SettleError, match="slip"):
        settle.check_lock(error, [12])
    error[53] = np.nan
    with pytest.raises(settle.SettleError):
        settle.check_lock(error, [])
    with pytest.raises(settle.SettleError):
        settle.check_lock(error[:55], [])
    error[53] = 0
    error[59] = 50e-12
    with pytest.raises(settle.SettleError, match="50.0 ps"):
        settle.check_lock(error, [])


@pytest.mark.parametrize("start, passes", [(50e-12, True), (40e-12, True), (60e-12, True), (-47.4e-12, False),
                                           (39e-12, False), (-61e-12, False), (3.5e-12, False), (np.nan, False)])
def test_start_error_must_lie_40_to_60_ps_on_the_leading_side(start, passes):
    if passes:
        assert settle.check_start(start) == start
    else:
        with pytest.raises(settle.SettleError):
            settle.check_start(start)


def test_start_error_is_the_largest_of_cycles_0_to_10_with_its_sign():
    decaying = 50e-12 * np.exp(-np.arange(120) / 21)
    assert settle.start_error(decaying) == pytest.approx(50e-12)
    assert settle.start_error(-decaying) == pytest.approx(-50e-12)
    # a drained filter grew the 50 ps start to about 109 ps by cycle 10
    growing = 50e-12 + np.minimum(np.arange(120), 10) * 5.9e-12
    assert settle.start_error(growing) == pytest.approx(109e-12)
    with pytest.raises(settle.SettleError):
        settle.check_start(settle.start_error(growing))
    # only cycles 0 to 10 count
    late = decaying.copy()
    late[11] = 80e-12
    assert settle.start_error(late) == pytest.approx(50e-12)
    with pytest.raises(settle.SettleError):
        settle.start_error(decaying[:8])
    broken = decaying.copy()
    broken[4] = np.nan
    with pytest.raises(settle.SettleError):
        settle.start_error(broken)


def test_hold_check_passes_a_held_filter_and_fails_a_drained_one():
    t = np.linspace(0, 30e-9, 3001)
    release = 20e-9
    held = np.full_like(t, 0.6460) + np.where(t > release, 1e-3 * (t - release) / 1e-8, 0.0)
    assert settle.check_hold(t, held, 0.6460, release) == pytest.approx(0.0, abs=1e-9)
    # with the hold removed the pump's sink ran alone: vtune fell 17.6 mV at tt by the release
    drained = 0.6460 - 17.6e-3 * np.minimum(t, release) / release
    with pytest.raises(settle.SettleError, match="-17.60 mV"):
        settle.check_hold(t, drained, 0.6460, release)
    rising = 0.6460 + 2.5e-3 * np.minimum(t, release) / release
    with pytest.raises(settle.SettleError, match="[+]2.50 mV"):
        settle.check_hold(t, rising, 0.6460, release)
    with pytest.raises(settle.SettleError, match="outside the run"):
        settle.check_hold(t, held, 0.6460, 40e-9)


def test_settling_deck_holds_the_pump_output_until_the_release(tmp_path):
    oscillator = ".model bqs_vco_model bqs_vco f0=3e9 f1=3e9 f2=3e9 f3=3e9 f4=3e9 f5=3e9 f6=3e9 f7=3e9 kvco=2.5e8"
    divider = {"delay": 50e-12, "latency": 1, "bench_delay": 50e-12, "periods": []}
    edges = 24e-9 + np.arange(4) * T_REF
    text = settle.settle_deck(tmp_path, "tt", 2, 8, 0.6476, edges, 60e-9, 3.046e9, (23, 26214), oscillator, divider,
                              0.0, "settle", release=20e-9, icp_code=5, enable=16.3e-9)
    lines = text.splitlines()
    assert "vpfd_en pfd_en_drive 0 pwl(0 0 16.3000n 0 16.3100n {vdd})" in lines
    assert "vbench_hold bench_hold_level 0 0.647600" in lines
    assert "sbench_hold bench_hold_level cp bench_hold_on 0 bench_hold" in lines
    control = next(line for line in lines if line.startswith("vbench_hold_on"))
    assert control.split("pwl(")[1].split()[2:4] == ["20.0000n", "{vdd}"]
    # the product's pump code, not a constant one
    assert "vicp0 icp0_drive 0 {vdd*1}" in lines and "vicp1 icp1_drive 0 {vdd*0}" in lines
    assert "vicp2 icp2_drive 0 {vdd*1}" in lines
    # NINT 23 on the modulator's word
    assert any(line.startswith("an4 n4 loop_one") for line in lines)
    assert any(line.startswith("an0 n0 loop_one") for line in lines)
    assert any(line.startswith("an3 n3 loop_zero") for line in lines)


def test_reference_passes_clean_cycles_before_cycle_0():
    reference = 30e-9 + np.arange(4) * T_REF
    delay = np.array([0.21e-9, 0.2e-9, 0.2e-9, 0.2e-9])
    edges = settle.source_edges(reference, delay)
    assert edges.size == 4 + settle.LEAD_IN
    assert np.allclose(edges[:settle.LEAD_IN], reference[0] - np.arange(settle.LEAD_IN, 0, -1) * T_REF - 0.21e-9)
    assert np.allclose(edges[settle.LEAD_IN:], reference - delay)


def test_expected_error_is_lead_plus_swing():
    t0, lead = 9e-9, 0.8e-9
    swing = np.array([0.1, -0.2, 0.3, 0.0]) * 1e-9
    div = t0 + np.arange(4) * T_REF + lead + swing
    assert np.allclose(settle.expected_errors(div, t0, 4), lead + swing)
    with pytest.raises(settle.SettleError):
        settle.expected_errors(div, t0, 5)


# MODEL ERROR

def test_model_error_known_answer_in_both_orders():
    settled = np.zeros(120)
    model = np.zeros(120)
    settled[60:] = -300e-12 * np.exp(-np.arange(60) / 20)
    model[60:] = -300e-12 * np.exp(-np.arange(60) / 25)
    expected = np.max(np.abs(settled - model)) / 300e-12 * 100
    assert settle.model_error_pct(settled, model) == pytest.approx(expected)
    assert settle.model_error_pct(model, settled) == pytest.approx(expected)
    model[59] = 1e-9                       # before the step, not compared
    assert settle.model_error_pct(settled, model) == pytest.approx(expected)


def test_model_error_missing_cycles_fail():
    with pytest.raises(settle.SettleError):
        settle.model_error_pct(np.zeros(119), np.zeros(120))
    broken = np.zeros(120)
    broken[90] = np.nan
    with pytest.raises(settle.SettleError):
        settle.model_error_pct(np.zeros(120), broken)


def test_stored_tables_same_model_passes_half_and_twice_gain_fail():
    settled, settle_moduli = settle.read_table(CASES / "settle_tt_settling.csv")
    for name, passes in (("model", True), ("model_gain_0.5", False), ("model_gain_2", False)):
        model, moduli = settle.read_table(CASES / f"settle_tt_{name}.csv")
        assert moduli == settle_moduli
        assert (settle.model_error_pct(settled, model) < 20) == passes, name


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.read_table(tmp_path / "missing.csv")
    text = [line for line in (CASES / "settle_tt_settling.csv").read_text().splitlines() if not line.startswith("#")]
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(text[:10] + [text[10].replace(",", ";")] + text[11:]) + "\n")
    with pytest.raises(settle.SettleError):
        settle.read_table(garbled)
    header = tmp_path / "header.csv"
    header.write_text("\n".join([text[0].replace("loop_error_ps", "error")] + text[1:]) + "\n")
    with pytest.raises(settle.SettleError):
        settle.read_table(header)
    skipped = tmp_path / "skipped.csv"
    skipped.write_text("\n".join(text[:5] + text[6:]) + "\n")
    with pytest.raises(settle.SettleError):
        settle.read_table(skipped)


# BEHAVIOURAL MODEL

def test_model_starts_without_uic(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bqs.model_loop", "--corner", "tt", "--cycles", "4", "--step-cycle", "0",
                           "--offset-ps", "100", "--dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr + done.stdout
    assert "uic" not in (tmp_path / "loop.sp").read_text()
    rows = (tmp_path / "phase_error.csv").read_text().splitlines()
    assert len(rows) == 5
    start = float(rows[1].split(",")[4])
    assert start == pytest.approx(100, abs=10)


def test_divider_grid_takes_out_the_modulator_and_finds_a_step():
    f = 3.046375e9
    moduli = [0] + [20, 27, 24, 23, 26, 22, 25, 28, 21, 24] * 3
    # the oscillator 30 ppm fast: each edge comes earlier by 30 ppm of its time since the first
    edges = 10e-9 + np.concatenate([[0.0], np.cumsum(moduli[1:])]) / (f * (1 + 30e-6))
    drift, step = settle.divider_grid(edges, moduli, f)
    assert drift == pytest.approx(-0.24e-12, rel=0.05)
    assert step == pytest.approx(0.24e-12, rel=0.3)
    stepped = edges.copy()
    stepped[12:] += 6.5e-12
    assert settle.divider_grid(stepped, moduli, f)[1] == pytest.approx(6.5e-12, abs=0.5e-12)
    with pytest.raises(settle.SettleError):
        settle.divider_grid(edges[:-1], moduli, f)
    with pytest.raises(settle.measure.MeasureError):
        settle.divider_grid(np.delete(edges, 5), moduli[:-1], f)


@pytest.mark.parametrize("name, passes", [("hold_kept", True), ("hold_removed", False)])
def test_stored_settling_start_with_the_hold_removed_fails(name, passes):
    data = settle.measure.read_wrdata(CASES / "settle_hold" / f"{name}.txt", ["v(vtune)", "v(cp)", "v(pfd_en)"])
    t = data["time"]
    release = settle.measure.edge_times(t, data["v(pfd_en)"], 1.14 / 2)[0]
    assert release == pytest.approx(19.955e-9, abs=0.01e-9)
    if passes:
        assert abs(settle.check_hold(t, data["v(vtune)"], 0.536897, release)) < 0.1e-3
    else:
        # vtune fell 12.9 mV and the pump output 28.1 mV before the release at ss
        with pytest.raises(settle.SettleError, match="-12.[89]. mV"):
            settle.check_hold(t, data["v(vtune)"], 0.536897, release)
