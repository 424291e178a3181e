import re

import numpy as np
import pytest

from bqs import loop_bench


# TUNING POINT

def curve(volts):
    volts = np.asarray(volts)
    return 3.0e9 + 160e6 * (volts - 0.6) + 20e6 * (volts - 0.6) ** 2


def test_vtune_on_a_known_curve():
    target = float(curve(0.637))
    vtune, kvco = loop_bench.solve_vtune([0.45, 0.6, 0.75], curve([0.45, 0.6, 0.75]), target)
    assert vtune == pytest.approx(0.637, abs=1e-6)
    assert kvco == pytest.approx(160e6, rel=1e-9)


def test_vtune_below_the_middle_plateau():
    vtune, _ = loop_bench.solve_vtune([0.45, 0.6, 0.75], curve([0.45, 0.6, 0.75]), float(curve(0.52)))
    assert vtune == pytest.approx(0.52, abs=1e-6)


def test_falling_curve_has_no_tuning_point():
    vtune, kvco = loop_bench.solve_vtune([0.45, 0.6, 0.75], curve([0.75, 0.6, 0.45]), 3.0e9)
    assert vtune is None
    assert kvco < 0


def test_target_far_outside_has_no_tuning_point():
    vtune, _ = loop_bench.solve_vtune([0.45, 0.6, 0.75], curve([0.45, 0.6, 0.75]), 3.3e9)
    assert vtune is None


def test_unreadable_plateaus_fail():
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.solve_vtune([0.45, 0.6, 0.75], [3.0e9, float("nan"), 3.1e9], 3.05e9)
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.solve_vtune([0.45, 0.6], [3.0e9, 3.1e9], 3.05e9)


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


def test_pwl_lines_are_continued():
    text = loop_bench.pwl_lines("src", [(k * 1e-9, "0") for k in range(40)])
    lines = text.split("\n")
    assert lines[0].startswith("vsrc src 0 pwl(")
    assert all(line.startswith("+") for line in lines[1:])
    assert len(re.findall(r"n 0", text)) == 40


# LOCK PLOT

def test_plot_run_reads_a_run_folder(tmp_path):
    (tmp_path / "phase_error.csv").write_text(
        "cycle,ref_edge_ns,div_minus_ref_ps,modulus,less_swing_and_lead_ps,vtune_v\n"
        "0,18.0,650.0,24,-100.0,0.626\n1,26.0,700.0,25,-90.0,0.627\n")
    path = loop_bench.plot_run(tmp_path, tmp_path / "lock.png") or tmp_path / "lock.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_run_fails_without_a_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_bench.plot_run(tmp_path, tmp_path / "lock.png")
    (tmp_path / "phase_error.csv").write_text("cycle,vtune_v\n0,abc\n")
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.plot_run(tmp_path, tmp_path / "lock.png")


def test_tables_round_trip_into_the_plot(tmp_path):
    from bqs import model_loop
    edges = np.array([18e-9, 26e-9])
    model_loop.write_tables(tmp_path, edges, np.array([650e-12, 700e-12]), [24, 25],
                            np.array([-100e-12, -90e-12]), [(0, 12.5)], vtune=np.array([0.626, 0.627]))
    rows = (tmp_path / "phase_error.csv").read_text().splitlines()
    assert rows[0].endswith("vtune_v") and rows[1] == "0,18.0000,650.00,24,-100.00,0.62600"
    assert (tmp_path / "freq_error.csv").read_text().splitlines()[1] == "0,10,12.50"
    loop_bench.plot_run(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"
