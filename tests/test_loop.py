import math
from pathlib import Path

import numpy as np
import pytest

from bqs import loop

CASES = Path(__file__).parent / "cases"
CVTUNE = CASES / "cvtune_falling.csv"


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


# BUDGET

def ideal_rc(icp, kvco, n, r1=4.7e3, c1=200e-12):
    """Crossover (Hz) and margin (deg) of Icp Kvco (R1 + 1 / s C1) / (s N), with no other pole or delay."""
    a = icp * kvco / n
    w = math.sqrt((a ** 2 * r1 ** 2 + math.sqrt(a ** 4 * r1 ** 4 + 4 * a ** 2 / c1 ** 2)) / 2)
    return w / (2 * math.pi), math.degrees(math.atan(w * r1 * c1))


def rc_rows(icp_of_code, gains=None):
    f = loop.frequencies(1e3, 1e9, 800)
    z = loop.filter_impedance(f, 4.7e3, 200e-12, 0.0)
    gains = gains or [{"target_hz": 3e9, "band": 3, "vtune_v": 0.6, "kvco": 220e6, "count_hz": 3e9, "code": 6}]
    return loop.stack(f, z, gains, icp_of_code, n_ends=(24,), steps=(0.0,), delay=0.0)


def test_known_loop_crossover_and_margin():
    row, = rc_rows(lambda code: 150e-6)
    crossover, margin = ideal_rc(150e-6, 220e6, 24)
    assert row["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.002)
    assert row["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


def test_doubled_icp_moves_crossover_as_the_formula():
    right, = rc_rows(lambda code: 150e-6)
    wrong, = rc_rows(lambda code: 300e-6)
    expected = ideal_rc(300e-6, 220e6, 24)[0] / ideal_rc(150e-6, 220e6, 24)[0]
    assert wrong["crossover_mhz"] / right["crossover_mhz"] == pytest.approx(expected, rel=0.003)
    assert expected > 1.9


def test_stack_covers_every_term_and_steps_half_a_code():
    f, g = planned(150e-6, 6.8e3, 130e-12, 5.5e-12, 11e6, 140e6)
    z = loop.filter_impedance(f, 4.7e3, 200e-12, 5.5e-12, 8e3, 2.1e-12)
    gains = [{"target_hz": t, "band": 0, "vtune_v": 0.6, "kvco": 220e6, "count_hz": 3e9, "code": 6}
             for t in loop.TARGETS]
    rows = loop.stack(f, z, gains, loop.icp_law)
    assert len(rows) == len(loop.TARGETS) * 2 * 3
    assert sorted({round(row["icp"] * 1e6, 6) for row in rows}) == [145, 150, 155]
    assert {row["n"] for row in rows} == {23.4, 24.6}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_extremes_in_either_order(reverse):
    rows = [{"name": "a", "phase_margin_deg": 61.0, "crossover_mhz": 0.8, "bandwidth_mhz": 1.6},
            {"name": "b", "phase_margin_deg": 58.0, "crossover_mhz": 1.0, "bandwidth_mhz": 1.2},
            {"name": "c", "phase_margin_deg": 60.0, "crossover_mhz": 0.9, "bandwidth_mhz": 1.9}]
    found = loop.worst(rows[::-1] if reverse else rows)
    assert found["margin"]["name"] == "b"
    assert found["crossover_low"]["name"] == "a" and found["crossover_high"]["name"] == "b"
    assert found["bandwidth_low"]["name"] == "b" and found["bandwidth_high"]["name"] == "c"
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_bandwidth_scaling_reaches_the_target():
    f, g = planned(150e-6, 6.8e3, 130e-12, 5.5e-12, 11e6, 140e6)
    scale = loop.scaled_to_bandwidth(f, g, 1.2e6)
    assert loop.bandwidth(f, scale * g)[0] == pytest.approx(1.2e6, rel=1e-3)
    assert scale < 1


# BAND GAIN

def test_kvco_of_a_known_quadratic():
    vtune = np.array([0.3, 0.6, 0.9])
    frequency = 3e9 + 200e6 * (vtune - 0.6) - 100e6 * (vtune - 0.6) ** 2
    assert loop.kvco_at(vtune, frequency, 0.6) == pytest.approx(200e6)
    assert loop.kvco_at(vtune, frequency, 0.8) == pytest.approx(160e6)
    assert loop.kvco_at(vtune[:2], frequency[:2], 0.4) == pytest.approx(230e6)


def test_band_gain_from_a_table():
    bands = loop.read_bands(CASES / "qvco_tuning_two_bands.csv")
    gain = loop.band_gain(bands, 3.0e9, 1.2)
    assert gain["band"] == 1 and gain["vtune_v"] == pytest.approx(0.6 + 0.018 / 0.14)
    assert gain["kvco"] == pytest.approx(140e6) and gain["count_hz"] == pytest.approx(2.982e9)
    with pytest.raises(loop.LoopError):
        loop.band_gain(bands, 3.2e9, 1.2)


def test_missing_or_garbled_band_table_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="absent"):
        loop.corner_budget("tt", tmp_path / "run", tuning=tmp_path / "absent.csv", cvtune=CVTUNE)
    bad = tmp_path / "garbled.csv"
    bad.write_text((CASES / "qvco_tuning_two_bands.csv").read_text().replace("0,0.6,3.032", "0,0.6,3.O32"))
    with pytest.raises(loop.LoopError, match="3.O32"):
        loop.corner_budget("tt", tmp_path / "run", tuning=bad, cvtune=CVTUNE)


# PUMP CODE AND DAC TABLES

def test_pump_code_rows(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("# generated\nf_from_mhz,f_to_mhz,code,icp_ua\n2900,3000,7,160\n3000,3100,6,150\n")
    table = loop.read_pump_codes(path)
    assert loop.pump_code(table, 2999.9e6) == 7 and loop.pump_code(table, 3000e6) == 6
    with pytest.raises(loop.LoopError):
        loop.pump_code(table, 3100e6)
    for text in ("2900,3000,7,160\n3010,3100,6,150\n", "2900,3000,7,160\n3000,3100,16,250\n",
                 "2900,3000,7,160\n3000,3100,six,150\n", "2900,3000,7\n"):
        path.write_text("f_from_mhz,f_to_mhz,code,icp_ua\n" + text)
        with pytest.raises(loop.LoopError):
            loop.read_pump_codes(path)
    with pytest.raises(loop.LoopError):
        loop.read_pump_codes(tmp_path / "absent.csv")


def test_icp_codes(tmp_path):
    path = tmp_path / "icp.csv"
    rows = [f"{code},{90 + 10 * code + 1},{90 + 10 * code},{9 + code}" for code in range(16)]
    path.write_text("# generated\ncode,icp_up_ua,icp_down_ua,sink_ua\n" + "\n".join(rows) + "\n")
    assert loop.read_icp_codes(path)[6] == pytest.approx(151e-6)
    path.write_text("code,icp_up_ua,icp_down_ua,sink_ua\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_icp_codes(path)
    path.write_text("code,icp_up_ua,icp_down_ua,sink_ua\n" + "\n".join(rows).replace("151", "-151") + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_icp_codes(path)


def test_r1_from_the_netlist_and_the_log():
    assert loop.r1_parameters(loop.FILTER).startswith("w=")
    assert loop.read_r1("x\nbudget r1_ohm 4.70e+03\n") == pytest.approx(4700)
    for text in ("", "budget r1_ohm nan\n", "budget r1_ohm -1\n", "budget r1_ohm 1\nbudget r1_ohm 2\n"):
        with pytest.raises(loop.LoopError):
            loop.read_r1(text)


def fake_filter(r1):
    def simulated(folder, corner, varactor, netlist=None):
        f = loop.frequencies(1e3, 1e9, 200)
        return f, loop.filter_impedance(f, 4.7e3, 200e-12, 5.5e-12, 8e3, 1.5e-12 + varactor), r1
    return simulated


def test_planned_icp_follows_r1_and_measured_icp_is_read(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(loop, "simulated_filter", fake_filter(1.1 * loop.R1))
    result = loop.corner_budget("tt", tmp_path / "run", icp_codes=tmp_path / "absent.csv", cvtune=CVTUNE)
    for row in result["rows"]:
        assert row["icp"] == pytest.approx(loop.icp_law(row["code"]) / 1.1 + row["step"] * loop.ICP_STEP)
    loop.print_budget("tt", result)
    assert "Icp planned" in capsys.readouterr().out

    path = tmp_path / "icp.csv"
    rows = [f"{code},{2 * (90 + 10 * code)},{90 + 10 * code},{9 + code}" for code in range(16)]
    path.write_text("code,icp_up_ua,icp_down_ua,sink_ua\n" + "\n".join(rows) + "\n")
    measured = loop.corner_budget("tt", tmp_path / "run", icp_codes=path, cvtune=CVTUNE)["rows"]
    for planned_row, row in zip(result["rows"], measured):
        assert row["icp"] == pytest.approx(2 * loop.icp_law(row["code"]) + row["step"] * loop.ICP_STEP)
        assert row["crossover_mhz"] > 1.5 * planned_row["crossover_mhz"]


# OSCILLATOR LOAD ON VTUNE

def test_cvtune_table_is_read_and_interpolated():
    table = loop.read_cvtune(CVTUNE)
    assert table[0][0] == pytest.approx(0.3) and table[1][-1] == pytest.approx(1.2e-12)
    assert loop.cvtune_at(table, 0.55) == pytest.approx(2.25e-12)
    for outside in (0.29, 0.91):
        with pytest.raises(loop.LoopError):
            loop.cvtune_at(table, outside)


@pytest.mark.parametrize("change", [("0.500,2.400", "0.500,2.4OO"), ("0.500,2.400", "0.500,-2.400"),
                                    ("0.500,2.400", "0.500,nan"), ("0.500,2.400,2.300", "0.500,2.400"),
                                    ("0.500,", "0.350,"), ("vtune_v,c_pf", "vtune,c")])
def test_garbled_cvtune_table_fails(tmp_path, change):
    path = tmp_path / "cvtune.csv"
    text = CVTUNE.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(loop.LoopError):
        loop.read_cvtune(path)


def test_short_or_missing_cvtune_table_fails_the_budget(tmp_path, monkeypatch):
    path = tmp_path / "short.csv"
    path.write_text("\n".join(CVTUNE.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_cvtune(path)
    monkeypatch.setattr(loop, "simulated_filter", fake_filter(loop.R1))
    with pytest.raises(loop.LoopError, match="make cvtune"):
        loop.corner_budget("tt", tmp_path / "run", cvtune=tmp_path / "absent.csv")


def test_each_row_carries_its_locked_capacitance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(loop, "simulated_filter", fake_filter(loop.R1))
    result = loop.corner_budget("tt", tmp_path / "run", cvtune=CVTUNE)
    table = loop.read_cvtune(CVTUNE)
    for row in result["rows"]:
        assert row["cvtune"] == pytest.approx(loop.cvtune_at(table, row["vtune_v"]))
    loop.print_budget("tt", result)
    out = capsys.readouterr().out
    assert "cvtune_falling.csv" in out and "1.200 to 3.000 pF" in out

    # the same rows with a tenth of the load keep more margin
    light = tmp_path / "light.csv"
    light.write_text("vtune_v,c_pf\n" + "".join(f"{0.3 + 0.1 * k:.1f},{(3.0 - 0.3 * k) / 10:.3f}\n" for k in range(7)))
    lighter = loop.corner_budget("tt", tmp_path / "run", cvtune=light)["rows"]
    for heavy, row in zip(result["rows"], lighter):
        assert row["phase_margin_deg"] > heavy["phase_margin_deg"] + 1
