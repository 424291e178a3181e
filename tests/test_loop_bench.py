import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bqs import decks, lock_cycles, loop_bench, loop_run, model_loop, presets, whole_deck


# TUNING POINT

def test_secant_meets_the_target_in_either_order():
    points = [(0.58, -1200.0), (0.70, 2400.0)]
    assert loop_bench.secant(points) == pytest.approx(0.62, abs=1e-12)
    assert loop_bench.secant(points[::-1]) == pytest.approx(0.62, abs=1e-12)
    assert loop_bench.secant([(0.58, 300.0), (0.70, 900.0)]) == pytest.approx(0.52, abs=1e-12)


def test_secant_of_a_falling_or_flat_pair_fails():
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.secant([(0.58, 2400.0), (0.70, -1200.0)])
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.secant([(0.58, 100.0), (0.70, 100.0)])


@pytest.mark.parametrize("error, passes", [(11.0, True), (-299.0, True), (300.0, True), (301.0, False),
                                           (-350.0, False), (float("nan"), False)])
def test_check_run_gate_at_300_ppm(error, passes):
    if passes:
        assert loop_bench.check_tuning(error) == error
    else:
        with pytest.raises(loop_bench.LoopBenchError):
            loop_bench.check_tuning(error)


def curve(volts):
    volts = np.asarray(volts)
    return 3.0e9 + 160e6 * (volts - 0.6) + 20e6 * (volts - 0.6) ** 2


def ppm_of(volts, target=3.0e9):
    return (float(curve(volts)) / target - 1) * 1e6


def test_linear_fit_takes_the_secant_as_gain_and_the_check_as_offset():
    tuning = [(0.68, ppm_of(0.68)), (0.56, ppm_of(0.56))]
    fit = loop_bench.linear_fit(tuning, (0.6227, ppm_of(0.6227)), 3.0e9)
    assert fit["vcentre"] == 0.6227 and fit["kcurve"] == 0.0
    assert fit["fband"] == pytest.approx(float(curve(0.6227)), rel=1e-12)
    assert fit["kvco"] == pytest.approx((float(curve(0.68)) - float(curve(0.56))) / 0.12, rel=1e-9)
    assert loop_bench.fitted_vtune(fit, fit["fband"] + fit["kvco"] * 0.01) == pytest.approx(0.6327, abs=1e-9)


def test_two_checks_a_fraction_of_a_millivolt_apart_leave_the_gain_alone():
    """At ss two runs 0.3 mV apart with a 10 ppm reading error gave 337 MHz/V against a secant of 240."""
    target = 3.0e9
    tuning = [(0.4421, -9475.0), (0.5621, -24.0)]
    secant_gain = target * (-24.0 + 9475.0) * 1e-6 / 0.12
    fit = loop_bench.linear_fit(tuning, (0.5624, -24.0 + 34.0), target)
    assert fit["kvco"] == pytest.approx(secant_gain, rel=1e-12)
    assert abs(fit["kvco"] / secant_gain - 1) < 0.15


def test_linear_fit_of_close_falling_or_garbled_points_fails():
    with pytest.raises(loop_bench.LoopBenchError, match="under 50 mV"):
        loop_bench.linear_fit([(0.60, -100.0), (0.62, 100.0)], (0.61, 0.0), 3e9)
    with pytest.raises(loop_bench.LoopBenchError, match="does not rise"):
        loop_bench.linear_fit([(0.56, 100.0), (0.68, -100.0)], (0.62, 0.0), 3e9)
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.linear_fit([(0.56, -100.0), (0.68, float("nan"))], (0.62, 0.0), 3e9)
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.fitted_vtune({"vcentre": 0.6, "fband": 3e9, "kvco": 0.0, "kcurve": 0.0}, 3.1e9)


# MODULATOR STATE

def edges_from(moduli, start=3e-9, f=3.0e9):
    return start + np.concatenate([[0], np.cumsum(moduli)]) / f


@pytest.mark.parametrize("nint, frac", [(24, 0.0), (24, 0.02), (23, 0.97), (23, 0.4), (24, 0.6)])
def test_moduli_from_reset_follow_the_modulator_at_and_near_an_integer(nint, frac):
    code = model_loop.mash.frac_code(frac)
    words = [model_loop.mash.RESET_WORD] + model_loop.mash.p_sequence(nint, code, 80)
    assert model_loop.moduli_from_reset(nint, code, 4, edges_from([20] * 5), 0, 3) == [20] * 3
    moduli = [16 + word for word in words]
    edges = edges_from(moduli[:60])
    # an edge before the release does not clock the modulator
    early = np.concatenate([[0.4e-9], edges])
    assert model_loop.moduli_from_reset(nint, code, None, edges, 0, 40) == moduli[:40]
    assert model_loop.moduli_from_reset(nint, code, None, edges, 5, 30) == moduli[5:35]
    assert model_loop.moduli_from_reset(nint, code, None, early, 6, 30) == moduli[5:35]


def test_moduli_from_reset_refuse_an_edge_at_the_release_or_a_missing_edge():
    code = model_loop.mash.frac_code(0.371)
    with pytest.raises(model_loop.LoopRunError, match="release"):
        model_loop.moduli_from_reset(24, code, None, [1.06e-9, 9e-9, 17e-9], 1, 4)
    with pytest.raises(model_loop.LoopRunError, match="no divider edge"):
        model_loop.moduli_from_reset(24, code, None, [3e-9, 11e-9], 2, 4)


@pytest.mark.parametrize("nint, frac, passes", [(23, 0.4, True), (24, 0.6, True), (24, 0.0, True), (23, 0.39, False),
                                                (24, 0.61, False), (25, 0.0, False)])
def test_corner_takes_every_n_of_the_range(tmp_path, nint, frac, passes):
    if passes:
        corner = whole_deck.corner_of("tt", tmp_path, nint, frac)
        assert corner.f_target == pytest.approx((nint + frac) * 125e6, rel=2e-5)
    else:
        with pytest.raises(loop_bench.LoopBenchError, match="outside"):
            whole_deck.corner_of("tt", tmp_path, nint, frac)


# PUMP CODE

TABLE = [(2912.5e6, 2973.9e6, 7), (2973.9e6, 3040.8e6, 6), (3040.8e6, 3114.2e6, 5)]


@pytest.mark.parametrize("count, code", [(2912.5e6, 7), (2973.8e6, 7), (2973.9e6, 6), (3040.7e6, 6), (3040.8e6, 5),
                                         (3114.1e6, 5)])
def test_pump_code_at_each_edge_of_a_band(tmp_path, count, code):
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    # the fit's centre sits 40 mV above vmid, so the count is read 40 mV down its gain
    fit = {"vcentre": 0.64, "fband": count + 250e6 * 0.04, "kvco": 250e6, "kcurve": 0.0}
    found, counted = loop_bench.pump_code(corner, fit, TABLE)
    assert counted == pytest.approx(count, abs=1.0)
    assert found == code


def test_pump_code_outside_the_table_fails(tmp_path):
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    with pytest.raises(loop_bench.loop.LoopError):
        loop_bench.pump_code(corner, {"vcentre": 0.6, "fband": 3.2e9, "kvco": 250e6, "kcurve": 0.0}, TABLE)


@pytest.mark.parametrize("corner, vtune, inside", [("tt", 0.30, True), ("tt", 0.90, True), ("tt", 0.29, False),
                                                   ("tt", 0.91, False), ("ss", 0.85, False), ("ff", 0.95, True)])
def test_tuning_points_outside_the_window_fail(tmp_path, corner, vtune, inside):
    record = loop_bench.corner_of(corner, tmp_path, 24, 0.371)
    if inside:
        assert loop_bench.inside_window(record, vtune, "point") == vtune
    else:
        with pytest.raises(loop_bench.LoopBenchError, match="outside the tuning window"):
            loop_bench.inside_window(record, vtune, "point")


def test_tuning_point_and_ten_cycles_come_from_one_deck_builder(tmp_path, monkeypatch):
    decks = {}

    def captured(folder, name, text, waves):
        decks[name] = text
        raise RuntimeError("captured")

    monkeypatch.setattr(whole_deck, "run_deck", captured)
    monkeypatch.setattr(lock_cycles, "run_deck", captured)
    monkeypatch.setattr(lock_cycles, "filter_capacitance", lambda folder, corner: {})
    corner = loop_bench.corner_of("tt", tmp_path, 24, 0.371)
    corner.band, corner.code, corner.vtune, corner.lead = 2, 8, 0.64, 0.8e-9
    corner.state = {name: 0.5 for name in whole_deck.SLOW_NODES}
    for call in (lambda: whole_deck.open_run(corner, "tune_low", 0.58, loop_bench.SPAN_CYCLES),
                 lambda: lock_cycles.lock_run(corner, (1e-9, 6e-9, SEQUENCE * 3, 0.1e-9, 0.0))):
        with pytest.raises(RuntimeError, match="captured"):
            call()
    tuning, lock = decks["tune_low.sp"], decks["lock.sp"]

    def lines(text, start):
        return [line for line in text.splitlines() if line.lower().startswith(start)]

    assert lines(tuning, ".option") == lines(lock, ".option") == [".option method=trap klu xtrtol=7 itl1=400 itl2=200"]
    xspice = lines(tuning, "a")
    assert xspice and xspice == lines(lock, "a")
    assert lines(tuning, ".model") == lines(lock, ".model")
    steps = [line.split()[1] for line in tuning.splitlines() + lock.splitlines() if line.startswith("tran ")]
    assert len(steps) == 2 and steps[0] == steps[1]
    # the tuning point holds vtune through its run; the ten cycles release it with the PFD
    assert "vbench_hold bench_hold_level 0 0.58000" in tuning and "vbench_hold bench_hold_level 0 0.64000" in lock
    netlist = lock.split(".control")[0].splitlines()
    names = [line.split()[0].lower() for line in netlist if line.strip() and line[0].lower() in "vrcsbax"]
    assert len(names) == len(set(names))


# LOCKED LEAD

def charge(lead, icp=150e-6, isink=15e-6, skew=10e-12):
    return icp * (lead + skew) - isink * 8e-9


def test_lead_of_a_known_pump():
    lead, icp = loop_bench.lead_from_charges([(0.5e-9, charge(0.5e-9)), (1.1e-9, charge(1.1e-9))])
    assert lead == pytest.approx(0.79e-9, abs=1e-15)
    assert icp == pytest.approx(150e-6, rel=1e-9)


def test_lead_needs_rising_leads_and_charge():
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.lead_from_charges([(1.1e-9, charge(1.1e-9)), (0.5e-9, charge(0.5e-9))])
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.lead_from_charges([(0.5e-9, -charge(0.5e-9)), (1.1e-9, -charge(1.1e-9))])


# REFERENCE SOURCE

def pwl_points(text, vdd=1.2):
    body = text.split("pwl(", 1)[1].rsplit(")", 1)[0].replace("\n+", " ")
    tokens = body.split()
    times = [float(token[:-1]) * 1e-9 for token in tokens[0::2]]
    values = [{"{vdd}": vdd, "{vdd/2}": vdd / 2}.get(token, None) for token in tokens[1::2]]
    values = [float(token) if value is None else value for token, value in zip(tokens[1::2], values)]
    return np.array(times), np.array(values)


def test_reference_falls_through_mid_supply_at_each_edge():
    edges = 20e-9 + np.arange(5) * 8e-9
    edges[3:] += 300e-12
    times, values = pwl_points(loop_bench.reference_source(edges, "ref_source", edges[-1] + 8e-9))
    assert values[0] == pytest.approx(0.6)
    falls = [times[i] + (times[i + 1] - times[i]) * (values[i] - 0.6) / (values[i] - values[i + 1])
             for i in range(len(values) - 1) if values[i] > 0.6 >= values[i + 1]]
    assert np.allclose(falls, edges, atol=1e-15)



def test_reference_from_mid_supply_falls_at_its_first_edge():
    edges = 2e-9 + np.arange(4) * 8e-9
    times, values = pwl_points(loop_bench.reference_source(edges, "ref_source", edges[-1] + 8e-9, from_mid=True))
    # mid supply until the first edge, with no rise to vdd before it
    assert values[0] == pytest.approx(0.6) and values[1] == pytest.approx(0.6) and values[2] == pytest.approx(0.0)
    assert times[1] == pytest.approx(edges[0] - 50e-12) and np.all(times[:2] < edges[0])
    crossing = [times[i] + (times[i + 1] - times[i]) * (values[i] - 0.6) / (values[i] - values[i + 1])
                for i in range(len(values) - 1) if values[i] >= 0.6 > values[i + 1]]
    # the first fall leaves mid supply where its ramp starts, the others cross it at their edges
    assert crossing[0] == pytest.approx(edges[0] - 50e-12, abs=1e-15)
    assert np.allclose(crossing[1:], edges[1:], atol=1e-15)

def test_pwl_lines_are_continued():
    text = decks.pwl_lines("src", [(k * 1e-9, "0") for k in range(40)])
    lines = text.split("\n")
    assert lines[0].startswith("vsrc src 0 pwl(")
    assert all(line.startswith("+") for line in lines[1:])
    assert len(re.findall(r"n 0", text)) == 40


# LOCK PLOT

def test_plot_run_reads_a_run_folder(tmp_path):
    (tmp_path / "phase_error.csv").write_text(
        "cycle,ref_edge_ns,div_minus_ref_ps,modulus,less_swing_and_lead_ps,vtune_v\n"
        "0,18.0,650.0,24,-100.0,0.626\n1,26.0,700.0,25,-90.0,0.627\n")
    path = loop_run.plot_run(tmp_path, tmp_path / "lock.png") or tmp_path / "lock.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_run_fails_without_a_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_run.plot_run(tmp_path, tmp_path / "lock.png")
    (tmp_path / "phase_error.csv").write_text("cycle,vtune_v\n0,abc\n")
    with pytest.raises(loop_bench.LoopBenchError):
        loop_run.plot_run(tmp_path, tmp_path / "lock.png")


def test_tables_round_trip_into_the_plot(tmp_path):
    from bqs import model_loop
    edges = np.array([18e-9, 26e-9])
    model_loop.write_tables(tmp_path, edges, np.array([650e-12, 700e-12]), [24, 25],
                            np.array([-100e-12, -90e-12]), [(0, 12.5)], vtune=np.array([0.626, 0.627]))
    rows = (tmp_path / "phase_error.csv").read_text().splitlines()
    assert rows[0].endswith("vtune_v") and rows[1] == "0,18.0000,650.00,24,-100.00,0.62600"
    assert (tmp_path / "freq_error.csv").read_text().splitlines()[1] == "0,10,12.50"
    loop_run.plot_run(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"


# TEN CYCLES IN LOCK

T_REF = loop_bench.T_REF
F_TARGET = 24.371 / T_REF
VDD = 1.2
ICP = 150e-6
LEAD = 0.8e-9
CAPACITANCE = {"n1": 130e-12, "cpout": 5.5e-12, "vtune": 3e-12}
SEQUENCE = [24, 25, 23, 26, 24, 22, 27, 24, 25, 24, 23, 25, 26, 24, 22, 25, 24, 23]


def ramps(t, times, steps, rise=40e-12):
    """A sum of steps, each rising over rise from its time."""
    return sum(step * np.clip((t - time) / rise, 0, 1) for time, step in zip(times, steps))


def pulses(t, rises, width=T_REF / 2):
    rises = np.asarray(rises)
    return ramps(t, rises - 20e-12, np.full(rises.size, VDD)) - ramps(t, rises + width - 20e-12, np.full(rises.size, VDD))


def word_bits(t, edges, words, lag=150e-12):
    """The applied word, which changes to words[k + 1] a short lag after edges[k], from bit 0 up."""
    words = np.asarray(words)
    return [((words[0] >> bit) & 1) * VDD + ramps(t - lag, edges[:-1], np.diff((words >> bit) & 1) * VDD, 30e-12)
            for bit in range(4)]


def locked_run(ppm=0.0, before_ppm=None, pre=3, wrong_word=None, charge_sign=1.0, dead_buffer=False, dead_q=False,
               dropped_q=None):
    """A locked run as the lock deck's waves: oscillator, both output pairs, divider on the modulator's moduli, the
    applied word, reference edges at the locked lead less the swing, and filter nodes that take Icp times the phase
    error. dropped_q slides the Q outputs back one cycle inside that divider period, as a channel that drops an
    edge."""
    count = pre + 11
    t = np.arange(0, (count + 1) * T_REF, 8e-12)
    change = T_REF * (pre + 0.5) - 1e-9
    early = F_TARGET * (1 + (ppm if before_ppm is None else before_ppm) * 1e-6)
    late = F_TARGET * (1 + ppm * 1e-6)
    cycles = np.where(t < change, early * t, early * change + late * (t - change))
    crossings = np.interp(np.arange(int(cycles[-1])), cycles, t)
    divider = crossings[30 + np.concatenate([[0], np.cumsum(SEQUENCE)])[:count]] + 180e-12
    ref = np.mean(divider - np.arange(count) * T_REF) - LEAD + np.arange(count) * T_REF
    stored = ramps(t, ref, charge_sign * ICP * (divider - ref - LEAD))
    words = [modulus - 16 for modulus in SEQUENCE[:count]]
    if wrong_word is not None:
        words[wrong_word] ^= 1
    oscillator = 0.5 * np.sin(2 * np.pi * cycles)
    output = (0 if dead_buffer else 0.3) * np.sin(2 * np.pi * cycles - 0.4)
    slip = 0.0 if dropped_q is None else np.clip((t - divider[dropped_q] - 2e-9) / 1e-9, 0, 1)
    quadrature = (0 if dead_q else 0.3) * np.sin(2 * np.pi * (cycles - slip) - 0.4 - np.pi / 2)
    data = {"time": t, "v(xtop.ip)": 0.7 + oscillator, "v(xtop.in)": 0.7 - oscillator,
            "v(oip)": 0.6 + output, "v(oin)": 0.6 - output, "v(oqp)": 0.6 + quadrature, "v(oqn)": 0.6 - quadrature,
            "v(div)": pulses(t, divider), "v(xtop.div)": pulses(t, divider + 30e-12), "v(xtop.ref)": pulses(t, ref),
            "i(vsupply)": np.full_like(t, -10e-3)}
    data.update({f"v(xtop.pb{bit})": wave for bit, wave in enumerate(word_bits(t, divider, words))})
    data.update({wave: 0.64 + stored / sum(CAPACITANCE.values()) for wave in lock_cycles.FILTER_NODES.values()})
    return data, ref


def figures_of(data, ref, pre=3):
    window = lock_cycles.lock_window(ref, pre)
    return lock_cycles.lock_figures(data, window, LEAD, ICP, F_TARGET, CAPACITANCE, VDD)


def test_lock_window_starts_half_a_period_before_cycle_pre():
    ref = 3e-9 + np.arange(14) * T_REF
    low, high = lock_cycles.lock_window(ref, 3)
    assert low == pytest.approx(ref[3] - T_REF / 2)
    assert high - low == pytest.approx(10 * T_REF)
    with pytest.raises(loop_bench.LoopBenchError):
        lock_cycles.lock_window(ref[:12], 3)


def test_locked_run_reads_right():
    figures, detail = figures_of(*locked_run())
    assert figures["cycles_freq_error_ppm"] == pytest.approx(0.0, abs=3)
    assert figures["count_errors"] == 0
    assert figures["periods_counted"] >= 9
    assert figures["correction_ratio"] == pytest.approx(1.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert abs(figures["lock_start_error_ps"]) < 300


@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_frequency_error_on_the_outputs_is_a_magnitude_with_its_sign_beside(ppm):
    figures, _ = figures_of(*locked_run(ppm=ppm))
    assert figures["cycles_freq_error_ppm"] == pytest.approx(abs(ppm), abs=3)
    assert figures["cycles_freq_error_signed_ppm"] == pytest.approx(ppm, abs=3)


def test_frequency_error_reads_only_the_window():
    figures, _ = figures_of(*locked_run(ppm=0.0, before_ppm=3000.0))
    assert figures["cycles_freq_error_ppm"] == pytest.approx(0.0, abs=5)


@pytest.mark.parametrize("dead", ["dead_buffer", "dead_q"])
def test_silent_outputs_fail(dead):
    with pytest.raises(loop_bench.measure.MeasureError):
        figures_of(*locked_run(**{dead: True}))


def test_an_output_edge_dropped_is_a_count_error():
    figures, detail = figures_of(*locked_run(dropped_q=6))
    assert figures["count_errors"] == 1
    tank, in_phase, quadrature = detail["pairs"]
    assert np.array_equal(tank, detail["commanded"]) and np.array_equal(in_phase, detail["commanded"])
    wrong = np.flatnonzero(quadrature != detail["commanded"])
    assert wrong.size == 1 and quadrature[wrong[0]] in (detail["commanded"][wrong[0]] - 1, -1)


def test_a_word_the_divider_did_not_count_is_an_error():
    figures, _ = figures_of(*locked_run(wrong_word=6))
    assert figures["count_errors"] == 1


def test_wrong_pump_sign_reads_negative():
    figures, _ = figures_of(*locked_run(charge_sign=-1.0))
    assert figures["correction_ratio"] == pytest.approx(-1.0, abs=0.02)


def test_pump_of_half_the_current_reads_half():
    figures, _ = figures_of(*locked_run(charge_sign=0.5))
    assert figures["correction_ratio"] == pytest.approx(0.5, abs=0.02)


# PLANTED BUGS

CASES = Path(__file__).resolve().parent / "cases"


def planted(name, tmp_path):
    """A copy of lock_cycles with one deliberate test bug applied from tests/cases, imported under its own name."""
    copy = tmp_path / "bqs" / "lock_cycles.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(Path(lock_cycles.__file__), copy)
    patch = CASES / f"loop_bug_{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"lock_cycles_bug_{name}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reads_only_the_window(module):
    data, ref = locked_run(before_ppm=3000.0)
    figures, _ = module.lock_figures(data, module.lock_window(ref, 3), LEAD, ICP, F_TARGET, CAPACITANCE, VDD)
    return figures["cycles_freq_error_ppm"] < 5


def reads_a_slow_loop_as_its_magnitude(module):
    data, ref = locked_run(ppm=-150.0)
    figures, _ = module.lock_figures(data, module.lock_window(ref, 3), LEAD, ICP, F_TARGET, CAPACITANCE, VDD)
    return abs(figures["cycles_freq_error_ppm"] - 150) < 3


def reads_a_right_pump_as_one(module):
    data, ref = locked_run()
    figures, _ = module.lock_figures(data, module.lock_window(ref, 3), LEAD, ICP, F_TARGET, CAPACITANCE, VDD)
    return abs(figures["correction_ratio"] - 1) < 0.02


@pytest.mark.parametrize("name, check", [("window", reads_only_the_window),
                                         ("signed", reads_a_slow_loop_as_its_magnitude),
                                         ("charge", reads_a_right_pump_as_one)])
def test_planted_bug_fails_its_check(name, check, tmp_path):
    assert check(lock_cycles)
    assert not check(planted(name, tmp_path))


# RUNNING START

def start_run(offsets, top="xtop."):
    """A run whose slow nodes swing with the tank about their bias node plus an offset, from t = 0."""
    t = np.arange(0, 16e-9, 5e-12)
    swing = 0.5 * np.sin(2 * np.pi * F_TARGET * t)
    biases = {"vb2": 0.43, "vb3": 0.425, "itail": 0.455, "vdd": 1.2, "vo2": 0.62, "vo3": 0.48}
    data = {"time": t, f"v({top}ip)": 0.9 + swing, f"v({top}in)": 0.9 - swing,
            f"v({top}qp)": 0.9 + swing, f"v({top}qn)": 0.9 - swing}
    for name, level in biases.items():
        data[f"v({whole_deck.node_path(name, top)})"] = np.full_like(t, level)
    for name, bias in whole_deck.SLOW_NODES.items():
        settled = biases[bias] + offsets.get(name, 0.0)
        # at t = 0 the node sits at its bias, as the operating point leaves it
        data[f"v({whole_deck.node_path(name, top)})"] = np.where(t > 0, settled + 0.4 * swing, biases[bias])
    return data, biases


def test_start_state_takes_each_offset_off_the_operating_point():
    data, biases = start_run({"gip": -0.040, "mt": 0.008, "v2qn": 0.015})
    state = whole_deck.start_state(data, "xtop.", 8e-9, 16e-9)
    assert set(state) == set(whole_deck.SLOW_NODES)
    assert state["gip"] == pytest.approx(0.43 + 0.040, abs=1e-3)
    assert state["mt"] == pytest.approx(0.455 - 0.008, abs=1e-3)
    assert state["v2qn"] == pytest.approx(0.62 - 0.015, abs=1e-3)
    assert state["gqn"] == pytest.approx(0.425, abs=1e-3)


def test_refined_state_crosses_zero_on_the_line_through_two_runs():
    free = {name: (0.43, -0.090) for name in whole_deck.SLOW_NODES}
    # held 90 mV up, each node's offset moves 1.5 times as far
    held = {name: (0.52, -0.090 + 1.5 * 0.090) for name in whole_deck.SLOW_NODES}
    state = whole_deck.refined_state(free, held)
    assert state["gip"] == pytest.approx(0.43 + 0.090 / 1.5, abs=1e-9)
    held["mt"] = (0.52, -0.090 - 0.045)
    with pytest.raises(loop_bench.LoopBenchError):
        whole_deck.refined_state(free, held)
    held["mt"] = (0.43, -0.090)
    with pytest.raises(loop_bench.LoopBenchError):
        whole_deck.refined_state(free, held)


def test_start_state_needs_oscillation():
    data, _ = start_run({})
    data["v(xtop.ip)"] = data["v(xtop.in)"]
    with pytest.raises(loop_bench.LoopBenchError):
        whole_deck.start_state(data, "xtop.", 8e-9, 16e-9)


def test_running_start_holds_every_slow_node_and_drives_in_sequence():
    state = {name: 0.5 for name in whole_deck.SLOW_NODES}
    text = whole_deck.running_start(state, F_TARGET, "xtop.")
    held = re.findall(r"v\((\S+)\)=0\.50000", text)
    assert len(held) == len(whole_deck.SLOW_NODES)
    assert "v(xtop.xsynth.xtank.xvco.xcore.gip)=0.50000" in text and "v(xtop.itail)" not in text
    assert re.search(r"^bkick_i xtop\.ip xtop\.in i = .*cos.*\(time > 0 && time < 9\.848e-10 \? 1 : 0\)$", text, re.M)
    assert re.search(r"^bkick_q xtop\.qp xtop\.qn i = .*sin.*\(time > 0 && time < 9\.848e-10 \? 1 : 0\)$", text, re.M)
    assert ".ic" not in whole_deck.running_start({}, F_TARGET, "xtop.")
    with pytest.raises(loop_bench.LoopBenchError):
        whole_deck.running_start({"gip": 0.5}, F_TARGET, "xtop.")


def test_lock_edges_hold_the_mean_lead_and_skip_the_dropped_edge():
    moduli = SEQUENCE * 2
    first = 10e-9
    ref, divider = lock_cycles.lock_edges(0.5e-9, first, moduli, LEAD, F_TARGET, 12)
    assert ref.size == 13 and np.allclose(np.diff(ref), T_REF)
    assert divider[0] == pytest.approx(first)
    assert np.mean(divider - ref) == pytest.approx(LEAD, abs=1e-15)
    later, divider = lock_cycles.lock_edges(ref[0] - T_REF / 2, first, moduli, LEAD, F_TARGET, 12)
    assert divider[0] == pytest.approx(first + moduli[0] / F_TARGET)
    assert later[0] - T_REF / 2 > ref[0] - T_REF / 2 + 0.2e-9


def test_lock_edges_leave_room_for_the_lead_in_edge():
    moduli = SEQUENCE * 2
    ref, divider = lock_cycles.lock_edges(0.5e-9, 6e-9, moduli, LEAD, F_TARGET, 12)
    assert divider[0] == pytest.approx(6e-9 + moduli[0] / F_TARGET)
    assert ref[0] - T_REF > lock_cycles.LEAD_IN_ROOM


# STORED RUN

RUN = CASES / "loop_lock_run"


def test_stored_lock_run_is_read():
    data = lock_cycles.read_lock(RUN)
    assert set(data) == {"time", *(name.lower() for name in lock_cycles.LOCK_WAVES)}
    assert np.all(np.diff(data["time"]) > 0)
    for bit in range(4):
        levels = data[f"v(xtop.pb{bit})"]
        assert np.all((levels < 0.1) | (levels > 1.1))
    assert 0.3 < np.mean(data["v(xtop.vtune)"]) < 0.9
    word = loop_bench.measure.word_at(data["time"], [data[name] for name in lock_cycles.WORD], data["time"][[0, -1]], 1.2)
    assert np.all((word >= 4) & (word <= 12))
    assert np.ptp(data["v(oip)"]) > 0.2 and np.ptp(data["v(xtop.ip)"]) > 0.5


def test_stored_lock_run_garbled_or_cut_fails(tmp_path):
    lines = (RUN / "lock.txt").read_text().splitlines()
    (tmp_path / "lock.txt").write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(loop_bench.measure.MeasureError):
        lock_cycles.read_lock(tmp_path)
    (tmp_path / "lock.txt").write_text("\n".join([lines[0].replace("v(xtop.pb2)", "v(xtop.pb9)")] + lines[1:]) + "\n")
    with pytest.raises(loop_bench.measure.MeasureError):
        lock_cycles.read_lock(tmp_path)
    (tmp_path / "lock.txt").write_text("\n".join(lines[:3] + [" ".join(lines[3].split()[:-1])] + lines[4:]) + "\n")
    with pytest.raises(loop_bench.measure.MeasureError):
        lock_cycles.read_lock(tmp_path)
    (tmp_path / "lock.txt").unlink()
    with pytest.raises(loop_bench.measure.MeasureError):
        lock_cycles.read_lock(tmp_path)


def _tank_and_divider(f_osc, moduli, steps_per_cycle=40):
    t = np.arange(0, (sum(moduli) + 4) * steps_per_cycle) / (f_osc * steps_per_cycle)
    vp = 0.6 + 0.5 * np.sin(2 * np.pi * f_osc * t)
    edges = (1.3 + np.concatenate([[0], np.cumsum(moduli)])) / f_osc
    return t, vp, 1.2 - vp, edges


def test_probe_periods_count_on_the_tank_a_percent_off_target():
    f_target = 3.0e9
    t, vp, vn, edges = _tank_and_divider(f_target * 0.99, [24, 25, 24, 23])
    counted, error = loop_bench.probe_periods(t, vp, vn, edges, f_target)
    assert counted == [24, 25, 24, 23]
    assert error == pytest.approx(-10000, abs=5)
    t, vp, vn, edges = _tank_and_divider(f_target * 1.002, [24, 23])
    assert loop_bench.probe_periods(t, vp, vn, edges, f_target)[1] == pytest.approx(2000, abs=5)


def test_probe_periods_read_the_tank_while_the_divider_delay_drifts():
    f_target = 3.0e9
    t, vp, vn, edges = _tank_and_divider(f_target * 0.9985, [24, 25, 24, 23])
    # each edge 11 ps later than the one before, as the divider's delay settles
    drifting = edges + np.arange(edges.size) * 11e-12
    counted, error = loop_bench.probe_periods(t, vp, vn, drifting, f_target)
    assert counted == [24, 25, 24, 23]
    assert error == pytest.approx(-1500, abs=5)


def test_probe_periods_fail_on_a_period_that_is_not_whole():
    t, vp, vn, edges = _tank_and_divider(3.0e9, [24, 25, 24])
    edges = edges.copy()
    edges[2] += 0.5 / 3.0e9
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.probe_periods(t, vp, vn, edges, 3.0e9)


def _settling_tank(f_early, f_late, switch, stop, steps=200000):
    """A tank at f_early until switch and at f_late after it, with its phase continuous."""
    t = np.linspace(0, stop, steps)
    phase = 2 * np.pi * np.where(t < switch, f_early * t, f_early * switch + f_late * (t - switch))
    vp = 0.6 + 0.5 * np.sin(phase)
    return {"time": t, "v(xtop.ip)": vp, "v(xtop.in)": 1.2 - vp}


def test_settled_error_leaves_out_the_first_three_divider_edges():
    f_target = 3.0e9
    # 3000 ppm slow until 20 ns, 500 ppm fast after it, divider edges every 8 ns from 3.5 ns
    data = _settling_tank(f_target * 0.997, f_target * 1.0005, 20e-9, 48e-9)
    edges = 3.5e-9 + np.arange(6) * 8e-9
    # edges on the tank's rising crossings, so each period counts whole cycles
    crossings = loop_bench.measure.crossings(data["time"], data["v(xtop.ip)"] - data["v(xtop.in)"], 0.0, "rise")
    edges = np.array([crossings[np.argmin(np.abs(crossings - edge))] + 10e-12 for edge in edges])
    assert whole_deck.READ_FROM_EDGE == 3
    assert loop_bench.settled_error(data, edges, f_target, "run") == pytest.approx(500, abs=20)
    # read from the first kept edge, 8.5 ns of the slow start pull the figure to about -430 ppm
    assert loop_bench.probe_periods(data["time"], data["v(xtop.ip)"], data["v(xtop.in)"], edges[1:],
                                    f_target)[1] == pytest.approx(-430, abs=30)


def test_settled_error_needs_two_periods_after_the_edges_left_out():
    data = _settling_tank(3.0e9, 3.0e9, 0.0, 48e-9)
    crossings = loop_bench.measure.crossings(data["time"], data["v(xtop.ip)"] - data["v(xtop.in)"], 0.0, "rise")
    edges = crossings[[10, 34, 58, 82]] + 10e-12
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.settled_error(data, edges, 3.0e9, "run")
    edges = crossings[[10, 34, 58, 82, 106]] + 10e-12
    assert loop_bench.settled_error(data, edges, 3.0e9, "run") == pytest.approx(0, abs=20)

# OPERATING POINT

CASES = Path(__file__).parent / "cases"


def test_sweep_point_is_the_last_point_under_top():
    found = whole_deck.read_sweep_point(CASES / "sweep_known.txt", 1.2)
    assert found == {"xtop.vb2": pytest.approx(0.42970127591, abs=1e-12),
                     "xtop.xbias.vgcp": pytest.approx(0.72274918805, abs=1e-12)}


def test_sweep_point_cut_short_or_missing_fails(tmp_path):
    with pytest.raises(loop_bench.LoopBenchError, match="ends at 1.2, not 1.26"):
        whole_deck.read_sweep_point(CASES / "sweep_known.txt", 1.26)
    with pytest.raises(loop_bench.LoopBenchError, match="not an ASCII raw file"):
        whole_deck.read_sweep_point(CASES / "sweep_cut.txt", 1.2)
    with pytest.raises(loop_bench.LoopBenchError, match="no such file"):
        whole_deck.read_sweep_point(tmp_path / "sweep.raw", 1.2)
    with pytest.raises(loop_bench.LoopBenchError, match="no node under"):
        whole_deck.read_sweep_point(CASES / "sweep_known.txt", 1.2, top="xbias.")


def test_every_whole_deck_run_starts_from_the_operating_point(tmp_path):
    corner = loop_bench.corner_of("ff", tmp_path, 24, 0.371)
    corner.vtune = 0.57
    corner.nodeset = {"xtop.vb2": 0.40619, "xtop.xbias.vgcp": 0.80521, "xtop.cpout": 0.57369,
                      "xtop.xsynth.xtank.xvco.xcore.gip": 0.40619}

    def deck(state):
        return whole_deck.loop_deck(corner, "start", [16e-9], 9e-9, 8e-9, ["v(xtop.ip)"], state=state)

    free = deck({})
    assert re.search(r"^\.nodeset v\(xtop\.vb2\)=0\.40619 v\(xtop\.xbias\.vgcp\)=0\.80521 "
                     r"v\(xtop\.xsynth\.xtank\.xvco\.xcore\.gip\)=0\.40619$", free, re.M)
    assert free.index(".nodeset") < free.index(".control") and "tran " in free
    # a node held by .ic takes no first guess
    held = deck({name: 0.45 for name in whole_deck.SLOW_NODES})
    assert re.search(r"^\.nodeset v\(xtop\.vb2\)=0\.40619 v\(xtop\.xbias\.vgcp\)=0\.80521$", held, re.M)
    assert "v(xtop.cpout)=0.57369" not in free + held
    corner.nodeset = {}
    assert ".nodeset" not in deck({})


def test_sweep_deck_takes_run_from_low_to_the_supply(tmp_path):
    corner = loop_bench.corner_of("ff", tmp_path, 24, 0.371)
    corner.vtune, corner.nodeset = 0.57, {"xtop.vb2": 0.40619}
    text = whole_deck.sweep_deck(corner, 0.0, "sweep.raw")
    assert re.search(r"^dc vrun 0\.0000 1\.2600 0\.042000$", text, re.M)
    assert re.search(r"^vrun run_drive 0 ", text, re.M)
    assert "write sweep.raw" in text and not re.search(r"^tran ", text, re.M) and ".nodeset" not in text
    alone = whole_deck.sweep_deck(corner, corner.vdd, "op.raw")
    assert re.search(r"^dc vrun 1\.2600 1\.2600 0\.042000$", alone, re.M) and "write op.raw" in alone


def test_every_operating_point_search_is_bounded_by_count(tmp_path):
    corner = loop_bench.corner_of("tt", tmp_path, 24, 0.371)
    corner.vtune = 0.62
    decks = [whole_deck.sweep_deck(corner, 0.0, "sweep.raw"),
             whole_deck.loop_deck(corner, "start", [16e-9], 9e-9, 8e-9, ["v(xtop.ip)"], state={})]
    for text, analysis in zip(decks, ("\ndc vrun", "\ntran ")):
        # the transient operating point is deselected by its zero step, and each Newton solve has its count
        assert re.search(r"^optran 1 1 1 0 1n 0$", text, re.M)
        assert text.index("optran") < text.index(analysis)
        assert re.search(r"^\.option .*klu.* itl1=400 itl2=200$", text, re.M)
    assert "xtrtol=7" in decks[1]


def op_solver(ran, raw_of, cpu):
    """A stand-in for spice.run_timed: each deck named in failing fails, every other writes raw_of(its name)."""
    def solve(failing):
        def run_timed(deck, folder, log_name):
            name = Path(deck).stem
            ran.append(name)
            if name in failing:
                raise loop_bench.spice.SimulationError(f"{name}.sp: simulation(s) aborted")
            shutil.copy(CASES / raw_of(name), Path(folder) / f"{name}.raw")
            return "", cpu
        return run_timed
    return solve


def test_operating_point_is_swept_from_low_only_when_the_direct_solve_fails(tmp_path, monkeypatch):
    corner = loop_bench.corner_of("ff", tmp_path, 24, 0.371)
    corner.vtune = 0.57
    ran = []
    solve = op_solver(ran, lambda name: f"op_{'point' if name == 'op' else 'swept'}.txt", 2.5)

    dec, decb = whole_deck.DETECTOR_LATCH
    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(()))
    nodeset, cpu = loop_bench.operating_point(corner)
    assert ran == ["op"] and cpu == 2.5
    assert nodeset == {"xtop.vb2": pytest.approx(0.40619, abs=1e-9), dec: 0.0, decb: 1.26}

    ran.clear()
    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(("op",)))
    nodeset, _ = loop_bench.operating_point(corner)
    assert ran == ["op", "sweep"] and nodeset["xtop.vb2"] == pytest.approx(0.4112, abs=1e-9)
    # a later call that solves at run high leaves only its own raw file for solved_point
    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(()))
    loop_bench.operating_point(corner)
    assert not (tmp_path / "sweep.raw").exists()
    assert whole_deck.solved_point(tmp_path, corner.vdd)["xtop.vb2"] == pytest.approx(0.40619, abs=1e-9)

    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(("op", "sweep")))
    with pytest.raises(loop_bench.spice.SimulationError, match="sweep.sp"):
        loop_bench.operating_point(corner)


def test_operating_point_is_solved_from_a_guess_only_when_both_solves_fail(tmp_path, monkeypatch):
    corner = loop_bench.corner_of("ff", tmp_path, 24, 0.371)
    corner.vtune = 0.57
    guess = {"xtop.vb2": 0.4321, "xtop.vtune": 0.70, "xtop.xsynth.xtank.xvco.xcore.gip": 0.4012}
    ran = []
    solve = op_solver(ran, lambda name: "op_point.txt", 3.0)

    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(("op",)))
    whole_deck.operating_point(corner, guess)
    assert ran == ["op", "sweep"]

    ran.clear()
    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(("op", "sweep")))
    nodeset, cpu = whole_deck.operating_point(corner, guess)
    assert ran == ["op", "sweep", "guess"] and cpu == 3.0
    assert nodeset["xtop.vb2"] == pytest.approx(0.40619, abs=1e-9)
    text = (tmp_path / "guess.sp").read_text()
    # the guess seeds the solve at run high, but the filter stays at the point's own vtune
    assert "v(xtop.vb2)=0.43210" in text and "v(xtop.xsynth.xtank.xvco.xcore.gip)=0.40120" in text
    assert "v(xtop.vtune)=0.70000" not in text and "v(xtop.vtune)=0.57000" in text
    assert "dc vrun 1.2600 1.2600" in text
    assert whole_deck.solved_point(tmp_path, corner.vdd)["xtop.vb2"] == pytest.approx(0.40619, abs=1e-9)

    ran.clear()
    monkeypatch.setattr(loop_bench.spice, "run_timed", solve(("op", "sweep", "guess")))
    with pytest.raises(loop_bench.spice.SimulationError, match="guess.sp"):
        whole_deck.operating_point(corner, guess)
    with pytest.raises(loop_bench.LoopBenchError, match="no operating point"):
        whole_deck.solved_point(tmp_path, corner.vdd)


def write_open_run(path, f_target, error_ppm, stop, step=2e-12):
    """An open run's waves as wrdata writes them: the tank error_ppm off f_target, divider edges every T_REF."""
    t = np.arange(0, stop + step / 2, step)
    swing = 0.5 * np.sin(2 * np.pi * f_target * (1 + error_ppm * 1e-6) * t)
    div = np.where((t % loop_bench.T_REF) < loop_bench.T_REF / 2, 1.2, 0.0)
    columns = [t, div, np.zeros_like(t), np.zeros_like(t), 0.6 + swing, 0.6 - swing]
    header = " ".join(["time"] + whole_deck.OPEN_WAVES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")


@pytest.mark.parametrize("error_ppm", [+400.0, -900.0])
def test_finished_open_run_is_read_again_with_its_sign(tmp_path, error_ppm):
    corner = loop_bench.corner_of("tt", tmp_path, 24, 0.0)
    write_open_run(tmp_path / "point.txt", corner.f_target, error_ppm, 6 * loop_bench.T_REF)
    assert whole_deck.finished_open_run(corner, "point", 6) == pytest.approx(error_ppm, abs=5)


def test_finished_open_run_that_is_short_or_missing_fails(tmp_path):
    corner = loop_bench.corner_of("tt", tmp_path, 24, 0.0)
    with pytest.raises(loop_bench.LoopBenchError, match="no such file"):
        whole_deck.finished_open_run(corner, "point", 6)
    write_open_run(tmp_path / "point.txt", corner.f_target, 0.0, 5 * loop_bench.T_REF)
    with pytest.raises(loop_bench.LoopBenchError, match="before the run's 48 ns"):
        whole_deck.finished_open_run(corner, "point", 6)


def test_operating_point_that_stops_short_of_run_high_fails(tmp_path, monkeypatch):
    corner = loop_bench.corner_of("ff", tmp_path, 24, 0.371)

    def run_timed(deck, folder, log_name):
        shutil.copy(CASES / "sweep_known.txt", Path(folder) / f"{Path(deck).stem}.raw")
        return "", 1.0

    monkeypatch.setattr(loop_bench.spice, "run_timed", run_timed)
    with pytest.raises(loop_bench.LoopBenchError, match="ends at 1.2, not 1.26"):
        loop_bench.operating_point(corner)


def test_nodeset_lines_are_continued():
    lines = whole_deck.nodeset_lines({f"xtop.n{k}": 0.1 * k for k in range(13)}).splitlines()
    assert len(lines) == 3 and lines[0].startswith(".nodeset v(xtop.n0)=0.00000 ")
    assert lines[1].startswith("+ v(xtop.n6)=0.60000 ") and lines[2] == "+ v(xtop.n12)=1.20000"


def test_detector_latch_starts_with_dec_low():
    dec, decb = whole_deck.DETECTOR_LATCH
    assert whole_deck.latched({dec: 0.642, decb: 0.642, "xtop.vb2": 0.41}, 1.26) == {dec: 0.0, decb: 1.26}
    with pytest.raises(loop_bench.LoopBenchError):
        whole_deck.latched({dec: 0.642, "xtop.vb2": 0.41}, 1.26)


def test_lead_and_settling_decks_take_the_bounded_operating_point_search(tmp_path):
    from bqs import settle
    lead = loop_bench.lead_deck(tmp_path, "tt", 0.6476, (0.5e-9, 1.1e-9), 8, 5)
    oscillator = ".model bqs_vco_model bqs_vco f0=3e9 f1=3e9 f2=3e9 f3=3e9 f4=3e9 f5=3e9 f6=3e9 f7=3e9 kvco=2.5e8"
    divider = {"delay": 50e-12, "latency": 1, "bench_delay": 50e-12, "periods": []}
    edges = 24e-9 + np.arange(4) * loop_bench.T_REF
    for text in (lead, settle.settle_deck(tmp_path, "tt", 2, 8, 0.6476, edges, 60e-9, 3.046e9, (24, 24316),
                                          oscillator, divider, 0.0, "settle", release=20e-9, icp_code=5)):
        lines = text.splitlines()
        assert any(line.startswith(".option") and line.endswith(loop_bench.OP_OPTIONS) for line in lines)
        search = lines.index(loop_bench.OP_SEARCH)
        assert lines[search + 1].startswith("tran ")


# HELD START OVER THE TEN CYCLES' SPAN

def drifting_check_run(ppm_per_ns, offsets, stop=112e-9, step=5e-12, q_degrees=lambda t: np.full_like(t, -90.0)):
    """A check run whose tank drifts by ppm_per_ns from 20 ns on, with its slow nodes at their bias plus offsets and
    the Q tank q_degrees(t) from the I tank."""
    t = np.arange(0, stop, step)
    frequency = F_TARGET * (1 + ppm_per_ns * 1e-6 * np.clip(t - 20e-9, 0, None) * 1e9)
    phase = np.concatenate([[0], np.cumsum(frequency[:-1] * step)])
    swing = 0.5 * np.sin(2 * np.pi * phase)
    swing_q = 0.5 * np.sin(2 * np.pi * phase + np.radians(q_degrees(t)))
    biases = {"vb2": 0.43, "vb3": 0.425, "itail": 0.455, "vdd": 1.2, "vo2": 0.62, "vo3": 0.48}
    data = {"time": t, "v(xtop.ip)": 0.9 + swing, "v(xtop.in)": 0.9 - swing,
            "v(xtop.qp)": 0.9 + swing_q, "v(xtop.qn)": 0.9 - swing_q}
    for name, level in biases.items():
        data[f"v({whole_deck.node_path(name, 'xtop.')})"] = np.full_like(t, level)
    for name, bias in whole_deck.SLOW_NODES.items():
        data[f"v({whole_deck.node_path(name, 'xtop.')})"] = biases[bias] + offsets.get(name, 0.0) + 0.3 * swing
    return data


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
            if " = " in line}


@pytest.mark.parametrize("slope", [10.0, -10.0])
def test_held_start_drift_reads_each_20_ns_and_the_last_offsets(tmp_path, capsys, slope):
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    loop_bench.held_start_drift(drifting_check_run(slope, {"v2qp": -0.006, "mt": 0.0025}), corner)
    figures = printed(capsys)
    # windows from 20 ns to 100 ns: centres 30 and 90 ns, so 60 ns of drift apart
    assert figures["held_start_drift_ppm"] == pytest.approx(600.0, rel=0.02)
    assert figures["held_node_offset_max_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["check_phase_end_deg"] == pytest.approx(-90.0, abs=0.5)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_start_drift_reads_the_phase_of_a_start_that_leaves_quadrature(tmp_path, capsys, sign):
    # Q runs from a quarter cycle behind I (or ahead) to in phase over 100 ns: -9 (or +9) deg over 80 to 100 ns
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    data = drifting_check_run(0.0, {}, q_degrees=lambda t: sign * -90.0 * np.clip(1 - t / 100e-9, 0, None))
    loop_bench.held_start_drift(data, corner)
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert figures["check_phase_end_deg"] == pytest.approx(sign * -9.0, abs=0.6)
    printed_phases = out.split("phase of Q relative to I")[1].splitlines()[0].split(": ")[1].split()[:-1]
    # window centres at 10, 30, 50, 70 and 90 ns
    assert [float(value) for value in printed_phases] == pytest.approx([sign * -81.0, sign * -63.0, sign * -45.0,
                                                                        sign * -27.0, sign * -9.0], abs=0.6)


def test_held_start_drift_needs_the_span(tmp_path):
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    with pytest.raises(loop_bench.LoopBenchError, match="20 ns windows"):
        loop_bench.held_start_drift(drifting_check_run(0.0, {}, stop=45e-9), corner)
    data = drifting_check_run(0.0, {})
    del data[f"v({whole_deck.node_path('gip', 'xtop.')})"]
    with pytest.raises(KeyError):
        loop_bench.held_start_drift(data, corner)


def test_budget_product_is_the_codes_current_times_the_band_tables_gain(tmp_path):
    corner = whole_deck.corner_of("tt", tmp_path, 24, 0.371)
    corner.band, corner.vtune = 2, 0.64
    icp = loop_bench.loop.read_icp_codes(loop_bench.ROOT / "doc" / "icp_code_tt.csv")
    volts = np.array([0.3, 0.6, 0.9])
    bands = {2: (volts, 3.0e9 + 250e6 * (volts - 0.6))}
    assert loop_bench.budget_product(corner, 6, bands) == pytest.approx(icp[6] * 250e6, rel=1e-9)
    assert loop_bench.budget_product(corner, 5, bands) < loop_bench.budget_product(corner, 6, bands)
    with pytest.raises(KeyError):
        loop_bench.budget_product(corner, 6, {1: bands[2]})


# SLOPE GATE

TUNING_POINTS = Path(__file__).parent / "cases" / "loop_tuning_points.csv"
KNOWN_WHOLE = Path(__file__).parent / "cases" / "kvco_whole_known.csv"


def stored_points(corner):
    rows = [line.split(",") for line in TUNING_POINTS.read_text().splitlines()[2:]]
    points = [(float(volts), float(ppm)) for name, _, volts, ppm in rows if name == corner]
    band = {int(band) for name, band, _, _ in rows if name == corner}
    assert len(points) == 2 and len(band) == 1
    return band.pop(), points


@pytest.mark.parametrize("kvco, passes", [(200e6, True), (229e6, True), (171e6, True), (240e6, False),
                                          (160e6, False), (float("nan"), False)])
def test_slope_gate_at_15_percent_either_way(kvco, passes):
    if passes:
        assert loop_bench.slope_gate(kvco, 200e6) == pytest.approx(kvco / 200e6)
    else:
        with pytest.raises(loop_bench.LoopBenchError):
            loop_bench.slope_gate(kvco, 200e6)


def test_band_fit_is_the_whole_tables_local_slope():
    whole = presets.read_whole_table(KNOWN_WHOLE)
    assert loop_bench.band_fit_kvco(whole, 3, 0.6) == pytest.approx(200e6, rel=1e-6)
    assert loop_bench.band_fit_kvco(whole, 5, 0.7) == pytest.approx(180e6, rel=1e-6)
    with pytest.raises(loop_bench.LoopBenchError, match="band 2"):
        loop_bench.band_fit_kvco(whole, 2, 0.6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_stored_secants_pass_the_gate_and_a_secant_20_percent_off_fails(corner):
    # the CI run's tuning points against the committed whole-deck table of the same corner
    band, points = stored_points(corner)
    fit = loop_bench.linear_fit(points, (points[0][0], 0.0), 3.046375e9)
    band_kvco = loop_bench.band_fit_kvco(presets.read_whole_table(presets.whole_csv(corner)), band,
                                         fit["secant_vtune"])
    assert loop_bench.slope_gate(fit["kvco"], band_kvco) == pytest.approx(fit["kvco"] / band_kvco)
    for scale in (0.8, 1.2):
        with pytest.raises(loop_bench.LoopBenchError, match="band fit"):
            loop_bench.slope_gate(band_kvco * scale, band_kvco)
