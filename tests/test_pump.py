import math
from pathlib import Path

import numpy as np
import pytest

from bqs import measure, pump


def pfd_log(up_rise=18.10e-9, up_width=200e-12, dn_rise=18.10e-9, dn_width=205e-12):
    found = {}
    for when, offset in (("zero", 0.0), ("lead", 100e-12), ("lag", -100e-12)):
        found[f"up_rise_{when}"] = up_rise
        found[f"up_fall_{when}"] = up_rise + up_width + max(offset, 0)
        found[f"dn_rise_{when}"] = dn_rise + offset
        found[f"dn_fall_{when}"] = dn_rise + offset + dn_width - min(offset, 0)
    found.update(upb_fall_zero=up_rise + 10e-12, dnb_fall_zero=dn_rise + 12e-12,
                 up_max_disabled=1e-3, dn_max_disabled=2e-3, half_v=0.6)
    return "\n".join(f"pfd figure {name} {value:.6e}" for name, value in found.items())


def test_pfd_widths_and_skew():
    values = pump.pfd(pump.figures(pfd_log(), "pfd"))
    assert values["reset_ps"] == pytest.approx(200, abs=0.01)
    assert values["skew_ps"] == pytest.approx(5, abs=0.01)
    assert values["up_lead100_ps"] == pytest.approx(300, abs=0.01)
    assert values["dn_lag100_ps"] == pytest.approx(305, abs=0.01)
    assert values["upb_lag_ps"] == pytest.approx(10, abs=0.01)
    assert values["disabled_max_mv"] == pytest.approx(2, abs=1e-6)


def test_pfd_skew_sign_follows_the_longer_pulse():
    values = pump.pfd(pump.figures(pfd_log(up_width=230e-12, dn_width=200e-12), "pfd"))
    assert values["skew_ps"] == pytest.approx(-30, abs=0.01)
    assert values["reset_ps"] == pytest.approx(200, abs=0.01)


def test_pfd_missing_or_garbled_fails():
    text = pfd_log()
    with pytest.raises(pump.MeasureError):
        pump.pfd(pump.figures(text.replace("pfd figure dn_fall_lag", "pfd figure other"), "pfd"))
    with pytest.raises(pump.MeasureError):
        pump.figures(text + "\npfd figure up_rise_zero", "pfd")
    with pytest.raises(pump.MeasureError):
        pump.figures(text + "\npfd figure up_rise_zero 1.2e-8x", "pfd")


def square(t, pulses, vdd=1.2, edge=20e-12):
    """A record of pulses (start, width) with linear edges centred on the given times."""
    v = np.zeros_like(t)
    for start, width in pulses:
        rising = np.clip((t - start) / edge + 0.5, 0, 1)
        falling = np.clip((t - start - width) / edge + 0.5, 0, 1)
        v += vdd * (rising - falling)
    return v


RELEASE_WAVES = ["v(vdd)", "v(en)", "v(ref)", "v(div)", "v(up)", "v(dn)"]


def release_record(up=((14.1e-9, 1.0e-9),), dn=((14.9e-9, 0.2e-9),), vdd=1.2):
    t = np.arange(0, 24e-9, 5e-12)
    return {"time": t, "v(vdd)": np.full_like(t, vdd), "v(en)": square(t, [(10.1e-9, 1)], vdd),
            "v(ref)": square(t, [(5.9e-9, 4e-9), (13.9e-9, 4e-9), (21.9e-9, 4e-9)], vdd),
            "v(div)": square(t, [(6.7e-9, 4e-9), (14.7e-9, 4e-9), (22.7e-9, 4e-9)], vdd),
            "v(up)": square(t, up, vdd), "v(dn)": square(t, dn, vdd)}


def release(record, lead_limit=2 * pump.LOCKED_LEAD):
    return pump.first_period(record["time"], float(np.median(record["v(vdd)"])), record["v(en)"], record["v(ref)"],
                             record["v(div)"], record["v(up)"], record["v(dn)"], lead_limit)


def test_release_known_answer():
    values = release(release_record())
    assert values["release_up_ps"] == pytest.approx(1000, abs=0.5)
    assert values["release_dn_ps"] == pytest.approx(200, abs=0.5)
    assert values["release_lead_ps"] == pytest.approx(800, abs=0.5)
    assert values["release_to_ref_ns"] == pytest.approx(3.8, abs=1e-3)
    assert values["release_up_max_mv"] < 1


@pytest.mark.parametrize("up, dn", [(1.5e-9, 0.3e-9), (0.3e-9, 1.5e-9)])
def test_release_keeps_up_and_dn_apart(up, dn):
    values = release(release_record(up=[(14.1e-9, up)], dn=[(14.9e-9, dn)]))
    assert values["release_up_ps"] == pytest.approx(up * 1e12, abs=0.5)
    assert values["release_dn_ps"] == pytest.approx(dn * 1e12, abs=0.5)


@pytest.mark.parametrize("up, dn", [(1.7e-9, 0.2e-9), (0.2e-9, 1.7e-9)])
def test_release_over_twice_the_lead_fails(up, dn):
    record = release_record(up=[(14.1e-9, up)], dn=[(14.9e-9, dn)])
    with pytest.raises(pump.MeasureError, match="first period"):
        release(record)
    # without a limit the figures are read and not judged
    assert release(record, None)["release_up_ps"] == pytest.approx(up * 1e12, abs=0.5)


def test_release_counts_an_up_pulse_before_the_reference_edge():
    with pytest.raises(pump.MeasureError, match="UP 4400 ps"):
        release(release_record(up=[(10.5e-9, 4.4e-9)]))
    with pytest.raises(pump.MeasureError, match="rose to"):
        release(release_record(up=[(11e-9, 0.01e-9), (14.1e-9, 1e-9)]))


def test_release_missing_or_garbled_fails(tmp_path):
    record = release_record()
    path = tmp_path / "release.txt"
    rows = np.column_stack([record[name] for name in ["time"] + RELEASE_WAVES])
    lines = ["time " + " ".join(RELEASE_WAVES)] + [" ".join(f"{x:.6e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    assert release(measure.read_wrdata(path, RELEASE_WAVES))["release_dn_ps"] == pytest.approx(200, abs=0.5)
    lines[100] = lines[100].replace(lines[100].split()[5], "garbled", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, RELEASE_WAVES)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", RELEASE_WAVES)
    for name, broken in (("v(en)", 0.0), ("v(ref)", 0.0), ("v(div)", 0.0), ("v(vdd)", 0.0)):
        with pytest.raises(pump.MeasureError):
            release(dict(record, **{name: np.full_like(record["time"], broken)}))
    short = {name: values[record["time"] < 16e-9] for name, values in record.items()}
    with pytest.raises(pump.MeasureError, match="record ends"):
        release(short)


# STORED RELEASES
STORED = Path(__file__).parent / "cases" / "pfd_release"


def stored(name):
    return measure.read_wrdata(STORED / f"{name}.txt", RELEASE_WAVES)


def test_stored_clean_release_passes():
    values = release(stored("guarded_tt"))
    assert values["release_up_ps"] == pytest.approx(941.5, abs=3)
    assert values["release_dn_ps"] == pytest.approx(200.5, abs=3)
    assert 7.5 < values["release_to_ref_ns"] < 8


def test_stored_release_with_dn_held_fails():
    with pytest.raises(pump.MeasureError, match="DN 10"):
        release(stored("unguarded_tt"))


def test_stored_release_with_up_held_fails():
    record = stored("guarded_tt")
    t = record["time"]
    vdd = float(np.median(record["v(vdd)"]))
    held = np.where((t > 14.4e-9) & (t < 19e-9), vdd, record["v(up)"])
    with pytest.raises(pump.MeasureError, match="release: UP 5"):
        release(dict(record, **{"v(up)": held}))


def test_stored_release_without_its_reference_edge_fails():
    record = stored("guarded_tt")
    t = record["time"]
    dropped = np.where(t > record["time"][0] + 1e-9, 0.0, record["v(ref)"])
    with pytest.raises(pump.MeasureError, match="no reference edge after the release"):
        release(dict(record, **{"v(ref)": dropped}))


# STOPPED REFERENCE
def stopped_record(dn_until=62.7e-9 + 0.5e-9, refloss_at=62.9e-9, vdd=1.2, stop=4, up_late=None):
    """Reference edges at 5.9 + 8 k ns up to k = stop, divider edges 0.8 ns after each and on to the end, the
    locked pulses, DN from the first divider edge without a reference edge until dn_until."""
    t = np.arange(0, 80e-9, 5e-12)
    ref = [(5.9e-9 + k * 8e-9, 4e-9) for k in range(stop + 1)]
    div = [(6.7e-9 + k * 8e-9, 4e-9) for k in range(10)]
    up = [(5.9e-9 + k * 8e-9, 1.0e-9) for k in range(stop + 1)] + ([up_late] if up_late else [])
    dn = [(6.7e-9 + k * 8e-9, 0.2e-9) for k in range(stop + 1)]
    dn.append((6.7e-9 + (stop + 1) * 8e-9, dn_until - (6.7e-9 + (stop + 1) * 8e-9)))
    level = 0.6 - 0.07e6 * np.clip(t - 40e-9, 0, None)
    return t, vdd, square(t, ref, vdd), square(t, div, vdd), square(t, up, vdd), square(t, dn, vdd), \
        square(t, [(refloss_at, 1)], vdd), level, level


def test_stopped_known_answer():
    values = pump.stopped(*stopped_record())
    # the divider edge at 38.7 ns pairs with the last reference edge, so 46.7 ns is the first without one
    assert values["edges_after"] == 5
    assert values["held_edge"] == 3
    assert values["held_after_edge_ps"] == pytest.approx(500, abs=10)
    assert values["refloss_after_edge"] == 3
    assert values["stop_dn_ps"] == pytest.approx(16500, abs=10)
    assert values["drift_mv_per_us"] == pytest.approx(-70, rel=1e-3)
    # 0.6 V less 70 mV/us reaches 0.3 V 4.29 us after 40 ns, counted from the last reference edge at 37.9 ns
    assert values["level_leave_us"] == pytest.approx(0.3 / 0.07 + 0.0021, rel=1e-3)
    assert values["level_move_mv"] == pytest.approx(-70 * 0.04, rel=1e-3)
    assert values["vtune_out_ns"] == math.inf and values["vtune_out_for_ns"] == 0
    pump.check_stopped(values, "known", 1.2)


def test_stopped_reads_the_later_of_up_and_dn():
    values = pump.stopped(*stopped_record(up_late=(70.7e-9, 0.3e-9)))
    assert values["held_edge"] == 4
    with pytest.raises(pump.MeasureError, match="divider edge 4"):
        pump.check_stopped(values, "late up", 1.2)
    values = pump.stopped(*stopped_record(dn_until=78.7e-9 + 0.3e-9))
    assert values["held_edge"] == 5
    with pytest.raises(pump.MeasureError, match="divider edge 5"):
        pump.check_stopped(values, "late dn", 1.2)


def test_stopped_reads_vtune_outside_the_window():
    t, vdd, ref, div, up, dn, refloss, level, _ = stopped_record()
    dip = np.where((t > 50e-9) & (t < 56e-9), 0.25, 0.6)
    values = pump.stopped(t, vdd, ref, div, up, dn, refloss, dip, level)
    assert values["vtune_out_ns"] == pytest.approx(50 - 37.9, abs=0.02)
    assert values["vtune_out_for_ns"] == pytest.approx(6, abs=0.02)


def test_stopped_dn_held_to_the_end_fails():
    values = pump.stopped(*stopped_record(dn_until=90e-9))
    assert values["high_at_end"] == 1
    with pytest.raises(pump.MeasureError, match="at the end"):
        pump.check_stopped(values, "held", 1.2)


def test_stopped_without_refloss_or_edges_fails():
    with pytest.raises(pump.MeasureError, match="refloss"):
        pump.check_stopped(pump.stopped(*stopped_record(refloss_at=100e-9)), "no flag", 1.2)
    with pytest.raises(pump.MeasureError, match="need 4"):
        pump.check_stopped(pump.stopped(*stopped_record(stop=7, dn_until=79e-9 + 0.5e-9, refloss_at=79.6e-9)),
                           "short", 1.2)
    t, vdd, ref, *rest = stopped_record()
    with pytest.raises(pump.MeasureError, match="no reference edge"):
        pump.stopped(t, vdd, np.zeros_like(t), *rest)


def test_filter_weights_from_the_netlist():
    weights = pump.filter_weights(pump.FILTER.read_text())
    # C1 200 pF, C2 4.5 pF, C3 1.0 pF and their wires
    assert weights["n1"] == pytest.approx(200 / 205.5, rel=0.01)
    assert weights["in"] == pytest.approx(4.5 / 205.5, rel=0.03)
    assert weights["vtune"] == pytest.approx(1.0 / 205.5, rel=0.03)
    with pytest.raises(pump.MeasureError):
        pump.filter_weights(pump.FILTER.read_text().replace("xc3 vtune vss", "xc3 vtune vdd"))
    with pytest.raises(pump.MeasureError):
        pump.filter_weights(pump.FILTER.read_text().replace(".subckt loopfilter", ".subckt other"))


def test_drift_leave_toward_either_edge():
    t = np.linspace(0, 100e-9, 1001)
    slope, leave = pump.drift_leave(t, 0.6 - 0.1e6 * t, 1.2, 0.0)
    assert slope == pytest.approx(-0.1e6, rel=1e-6)
    assert leave == pytest.approx(3e-6, rel=1e-6)
    slope, leave = pump.drift_leave(t, 0.6 + 0.2e6 * t, 1.2, 0.0)
    assert leave == pytest.approx(1.5e-6, rel=1e-6)
    assert pump.drift_leave(t, np.full_like(t, 0.6), 1.2, 0.0)[1] == math.inf


def test_period_widths_known_answer():
    record = release_record()
    rows = pump.period_widths(record["time"], 1.2, record["v(div)"], record["v(up)"], record["v(dn)"])
    assert len(rows) == 2
    assert rows[1][0] == pytest.approx(14.7e-9, abs=1e-12)
    assert rows[1][1] == pytest.approx(1.0e-9, abs=1e-12)
    assert rows[1][2] == pytest.approx(0.2e-9, abs=1e-12)


def test_pfd_main_needs_the_cases(tmp_path):
    text = pfd_log() + "\n" + "\n".join(f"pfd small {lead:.1e} 2.1e-10 2.0e-10" for lead in (-2e-11, -5e-12, 5e-12, 2e-11))
    (tmp_path / "ngspice.log").write_text(text)
    with pytest.raises(SystemExit) as stop:
        pump.main(["pfd", str(tmp_path)])
    assert "--cases" in str(stop.value.code)
    with pytest.raises(SystemExit) as stop:
        pump.main(["pfd", str(tmp_path), "--cases", str(tmp_path)])
    assert "pfd_cases.txt" in str(stop.value.code)


def refbuf_log(high=3.6e-9, rise=40e-12, fall=30e-12):
    lines = []
    for kind in ("sq", "sine"):
        start = 165e-9
        found = {"in_fall": start - 250e-12, "rise": start, "fall": start + high - 8e-9, "next_rise": start + 8e-9,
                 "t20": start - rise / 2, "t80": start + rise / 2, "f80": start + high - 8e-9 - fall / 2,
                 "f20": start + high - 8e-9 + fall / 2}
        lines += [f"refbuf figure {name}_{kind} {value:.9e}" for name, value in found.items()]
    return "\n".join(lines)


def test_refbuf_duty_and_edges():
    values = pump.refbuf(pump.figures(refbuf_log(), "refbuf"))
    assert values["square_duty_pct"] == pytest.approx(45, abs=1e-3)
    assert values["sine_rise_ps"] == pytest.approx(40, abs=1e-3)
    assert values["sine_fall_ps"] == pytest.approx(30, abs=1e-3)
    assert values["square_delay_ps"] == pytest.approx(250, abs=1e-3)


def test_refbuf_wrong_period_fails():
    text = refbuf_log().replace("refbuf figure next_rise_sq 1.730000000e-07", "refbuf figure next_rise_sq 1.690000000e-07")
    with pytest.raises(pump.MeasureError):
        pump.refbuf(pump.figures(text, "refbuf"))


def lead_log(icp=150e-6, isink=15e-6, leads=(0.5e-9, 0.7e-9, 0.9e-9, 1.1e-9), offset=0.0):
    lines = [f"pump_lead figure {name} {value:.9e}" for name, value in (
        ("ref_zero", 45.4e-9), ("div_zero", 45.4e-9 + offset), ("up_rise_zero", 45.5e-9),
        ("up_fall_zero", 45.7e-9 + max(offset, 0)), ("dn_rise_zero", 45.5e-9 + offset),
        ("dn_fall_zero", 45.71e-9 + max(offset, 0)), ("charge_disabled", -isink * 8e-9),
        ("refin_fall", 45.1e-9), ("ref_rise", 45.4e-9))]
    for lead in leads:
        charge = icp * lead - isink * 8e-9
        lines.append(f"pump_lead point 4.54e-08 {45.4e-9 + lead:.9e} {charge:.9e}")
    return "\n".join(lines)


def test_pump_lead_known_answer():
    text = lead_log()
    values = pump.pump_lead(pump.figures(text, "pump_lead"), pump.points(text))
    assert values["locked_lead_ns"] == pytest.approx(0.8, abs=1e-4)
    assert values["icp_ua"] == pytest.approx(150, rel=1e-4)
    assert values["isink_ua"] == pytest.approx(15, rel=1e-6)
    assert values["reset_skew_ps"] == pytest.approx(10, abs=0.01)
    assert values["predicted_lead_ns"] == pytest.approx(0.81, abs=1e-4)
    assert values["refbuf_delay_ps"] == pytest.approx(300, abs=0.01)


def test_pump_lead_unordered_points_and_offset_zero_run():
    text = lead_log(icp=75e-6, leads=(1.9e-9, 1.1e-9, 1.5e-9), offset=-4e-12)
    values = pump.pump_lead(pump.figures(text, "pump_lead"), pump.points(text))
    assert values["locked_lead_ns"] == pytest.approx(1.6, abs=1e-4)
    assert values["reset_skew_ps"] == pytest.approx(10, abs=0.01)


def test_pump_lead_without_crossing_fails():
    text = lead_log(leads=(0.9e-9, 1.0e-9, 1.1e-9))
    with pytest.raises(pump.MeasureError):
        pump.pump_lead(pump.figures(text, "pump_lead"), pump.points(text))
    with pytest.raises(pump.MeasureError):
        pump.points("pump_lead point 4.54e-08 4.6e-08")


def sweeps(up_current, down_current):
    volts = [0.3, 0.6, 0.9]
    idle = [(v, -15e-6) for v in volts]
    up = [(v, current - 15e-6) for v, current in zip(volts, up_current)]
    down = [(v, -current - 15e-6) for v, current in zip(volts, down_current)]
    return idle, up, down


@pytest.mark.parametrize("order", [0, 1])
def test_dc_worst_mismatch_either_order(order):
    up = [150e-6, 150e-6, 145e-6]
    down = [147e-6, 150e-6, 150e-6]
    if order:
        up, down = down, up
    summary = pump.dc_summary(pump.dc_table(*sweeps(up, down)))
    expected = 200 * (145 - 150) / 295
    assert summary["worst_mismatch_pct"] == pytest.approx(expected if not order else -expected, rel=1e-6)
    assert summary["worst_mismatch_at_v"] == pytest.approx(0.9)
    assert summary["icp_min_ua"] == pytest.approx(145)
    assert summary["icp_spread_pct"] == pytest.approx(100 * 5 / 150)
    assert summary["isink_max_ua"] == pytest.approx(15)


def test_dc_wrong_sign_or_garbled_fails(tmp_path):
    with pytest.raises(pump.MeasureError):
        pump.dc_table(*sweeps([150e-6, -150e-6, 150e-6], [150e-6] * 3))
    bad = tmp_path / "sweep.txt"
    bad.write_text(" 3.0e-01 1.2e-04\n 3.1e-01 garbage\n")
    with pytest.raises(pump.MeasureError):
        pump.read_sweep(bad)
    with pytest.raises(FileNotFoundError):
        pump.read_sweep(tmp_path / "absent.txt")


def test_dc_csv_names_its_target(tmp_path):
    tables = {0: pump.dc_table(*sweeps([90e-6] * 3, [89e-6] * 3)),
              6: pump.dc_table(*sweeps([150e-6] * 3, [149e-6] * 3))}
    path = tmp_path / "table.csv"
    pump.write_csv(path, tables, "chargepump_dc CORNER=tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by make chargepump_dc CORNER=tt")
    assert lines[1].split(",")[:2] == ["code", "out_v"]
    assert lines[2].split(",")[:4] == ["0", "0.300", "90.000", "89.000"]
    assert lines[5].split(",")[:4] == ["6", "0.300", "150.000", "149.000"]


# CODE AND SUPPLY SWEEPS
def code_rows(law=lambda code: (90 + 10 * code) * 1e-6, sink_ratio=0.1):
    """The code sweep's lines: code, then the out current idle, with up on and with dn on."""
    rows = []
    for code in range(16):
        icp = law(code)
        idle = -sink_ratio * icp
        rows.append((code, idle, idle + icp, idle - icp))
    return rows


def test_code_table_known_answer():
    table = pump.code_table(code_rows())
    assert [row[0] for row in table] == list(range(16))
    assert table[6][1] == pytest.approx(150e-6)
    assert table[6][2] == pytest.approx(150e-6)
    assert table[6][3] == pytest.approx(15e-6)
    summary = pump.code_summary(table)
    assert summary["code0_icp_ua"] == pytest.approx(90)
    assert summary["code15_icp_ua"] == pytest.approx(240)
    assert summary["step_min_ua"] == pytest.approx(10)
    assert summary["law_error_max_pct"] == pytest.approx(0, abs=1e-9)
    assert summary["sink_ratio_max"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_code_law_error_keeps_the_worst_sign_either_order(order):
    errors = {3: 0.02, 12: -0.03}
    if order:
        errors = {3: -0.03, 12: 0.02}
    summary = pump.code_summary(pump.code_table(code_rows(
        lambda code: (90 + 10 * code) * 1e-6 * (1 + errors.get(code, 0)))))
    assert summary["law_error_max_pct"] == pytest.approx(-3, rel=1e-6)
    assert summary["step_max_ua"] > 10


def test_code_table_missing_swapped_or_flat_fails():
    rows = code_rows()
    with pytest.raises(pump.MeasureError):
        pump.code_table(rows[:15])
    with pytest.raises(pump.MeasureError):
        pump.code_table([rows[1], rows[0]] + rows[2:])
    flat = code_rows(lambda code: 150e-6)
    with pytest.raises(pump.MeasureError):
        pump.code_table(flat)
    swapped = [(code, idle, down, up) for code, idle, up, down in rows]
    with pytest.raises(pump.MeasureError):
        pump.code_table(swapped)


def supply_rows(icp=(149e-6, 150e-6, 151e-6), r1=4700.0):
    return [(vdd, -0.1 * current, 0.9 * current, -1.1 * current, r1) for vdd, current in zip((1.14, 1.2, 1.26), icp)]


def test_supply_known_answer_in_any_order():
    rows = supply_rows()
    for ordered in (rows, rows[::-1]):
        values = pump.supply_summary(ordered)
        assert values["icp_low_vdd_ua"] == pytest.approx(149)
        assert values["icp_high_vdd_ua"] == pytest.approx(151)
        assert values["icp_r1_nominal_vdd_v"] == pytest.approx(150e-6 * 4700)
        # 2/150 of Icp over 0.12/1.2 of supply
        assert values["icp_r1_per_supply"] == pytest.approx((2 / 150) / 0.1)


def test_supply_following_vdd_reads_one():
    values = pump.supply_summary(supply_rows(icp=(142.5e-6, 150e-6, 157.5e-6)))
    assert values["icp_r1_per_supply"] == pytest.approx(1.0)


def test_supply_short_garbled_or_wrong_sign_fails(tmp_path):
    with pytest.raises(pump.MeasureError):
        pump.supply_summary(supply_rows()[:2])
    with pytest.raises(pump.MeasureError):
        pump.supply_summary(supply_rows(r1=-1.0))
    bad = [(vdd, idle, down, up, r1) for vdd, idle, up, down, r1 in supply_rows()]
    with pytest.raises(pump.MeasureError):
        pump.supply_summary(bad)
    path = tmp_path / "supply.txt"
    path.write_text("1.14 -1.4e-05 1.3e-04 -1.6e-04\n")
    with pytest.raises(pump.MeasureError):
        pump.read_rows(path, 5)
    path.write_text("\n\n")
    with pytest.raises(pump.MeasureError):
        pump.read_rows(path, 5)


def write_run(folder, mismatch=None):
    """A chargepump_dc run folder with every file the bench writes, from made-up currents."""
    mismatch = mismatch or {}
    for code in pump.SWEPT_CODES:
        icp = pump.nominal_icp(code)
        low = icp * (1 + mismatch.get(code, 0))
        idle, up, down = sweeps([icp, icp, low], [icp] * 3)
        for name, rows in (("idle", idle), ("up", up), ("dn", down)):
            (folder / f"chargepump_dc_{name}_c{code}.txt").write_text(
                "".join(f" {volts:.10e} {current:.10e}\n" for volts, current in rows))
    (folder / "chargepump_dc_codes.txt").write_text(
        "\n" + "".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in code_rows()))
    (folder / "chargepump_dc_supply.txt").write_text(
        "\n" + "".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in supply_rows()))
    (folder / "chargepump_dc_figures.txt").write_text(
        "chargepump_dc figure vdd_v 1.2\nchargepump_dc figure r1_ohm 4700\n")


@pytest.mark.parametrize("order", [0, 1])
def test_chargepump_dc_worst_over_codes_either_order(tmp_path, order):
    mismatch = {0: -0.02, 15: 0.01} if not order else {0: 0.01, 15: -0.02}
    write_run(tmp_path, mismatch)
    values = pump.chargepump_dc(tmp_path, tmp_path / "window.csv", tmp_path / "codes.csv", "chargepump_dc CORNER=ss")
    assert values["worst_mismatch_pct"] == pytest.approx(200 * -0.02 / 1.98, rel=1e-6)
    assert values["code6_worst_mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert values["code15_icp_max_ua"] == pytest.approx(240 * (1.01 if not order else 1), rel=1e-6)
    assert values["r1_ohm"] == pytest.approx(4700)
    codes = (tmp_path / "codes.csv").read_text().splitlines()
    assert codes[0].startswith("# generated by make chargepump_dc CORNER=ss")
    assert codes[1] == "code,icp_up_ua,icp_down_ua,sink_ua"
    assert codes[8] == "6,150.000,150.000,15.000"
    assert len(codes) == 18
    window = (tmp_path / "window.csv").read_text().splitlines()
    assert len(window) == 2 + 3 * len(pump.SWEPT_CODES)


def test_chargepump_dc_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "chargepump_dc_supply.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        pump.main(["chargepump_dc", str(tmp_path)])
    assert stop.value.code != 0


def loopfilter_figures():
    return {"zin_10khz_ohm": 1 / (2 * math.pi * 1e4 * 207.5e-12), "zin_100mhz_ohm": 285.0,
            "r3c3_pole_hz": 9.3e6, "leak_at_low_a": -1e-13, "leak_at_high_a": 3e-12, "vmid_v": 0.6,
            "hold_above_ohm": 320.0, "hold_below_ohm": 280.0}


def test_loopfilter_capacitance_from_impedance():
    found = loopfilter_figures()
    values = pump.loopfilter(found)
    assert values["c_total_pf"] == pytest.approx(207.5, rel=1e-6)
    assert values["r3c3_pole_mhz"] == pytest.approx(9.3)
    assert values["hold_leak_pa"] == pytest.approx(3)
    del found["hold_below_ohm"]
    with pytest.raises(pump.MeasureError):
        pump.loopfilter(found)


@pytest.mark.parametrize("order", [0, 1])
def test_loopfilter_switch_takes_the_higher_side(order):
    found = loopfilter_figures()
    if order:
        found["hold_above_ohm"], found["hold_below_ohm"] = found["hold_below_ohm"], found["hold_above_ohm"]
    assert pump.loopfilter(found)["hold_on_ohm"] == pytest.approx(320)


def test_loopfilter_switch_of_the_wrong_sign_fails():
    found = loopfilter_figures()
    found["hold_above_ohm"] = -416.0
    with pytest.raises(pump.MeasureError):
        pump.loopfilter(found)


def test_cli_fails_on_missing_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        pump.main(["pfd", str(tmp_path)])
    assert stop.value.code != 0


def small_log(gain=1.0, skew=2e-12, dead=0.0, leads=(-20e-12, -5e-12, -2e-12, 2e-12, 5e-12, 20e-12)):
    lines = []
    for lead in leads:
        net = gain * (lead - math.copysign(min(abs(lead), dead), lead)) - skew
        lines.append(f"pfd small {lead:g} {205e-12 + max(net, 0):.6e} {205e-12 + max(-net, 0):.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("reverse", [False, True])
def test_small_leads_gain_either_order(reverse):
    text = small_log()
    if reverse:
        text = "\n".join(reversed(text.splitlines()))
    values = pump.dead_zone(pump.small_leads(text))
    assert values["small_gain"] == pytest.approx(1.0, abs=1e-4)
    assert values["small_gain_min"] == pytest.approx(1.0, abs=1e-4)


def test_small_leads_show_a_dead_zone_and_a_doubled_gain():
    values = pump.dead_zone(pump.small_leads(small_log(dead=3e-12)))
    assert values["small_gain_min"] == pytest.approx(0.0, abs=1e-4)
    assert pump.dead_zone(pump.small_leads(small_log(gain=2.0)))["small_gain"] == pytest.approx(2.0, abs=1e-4)


def test_small_leads_garbled_or_one_sided_fails():
    with pytest.raises(pump.MeasureError):
        pump.small_leads(small_log() + "\npfd small 1e-12 2e-10 nonsense")
    with pytest.raises(pump.MeasureError):
        pump.small_leads(small_log(leads=(2e-12, 5e-12, 10e-12, 20e-12)))
    with pytest.raises(pump.MeasureError):
        pump.small_leads("")
