import numpy as np
import pytest

from bqs import qvco_bench as bench
from bqs.measure import MeasureError

VDD = 1.2
STEP = 6e-9


def counter_trace(final, amphi_high=True):
    """The sequencer stand-in's count rising one a CODE_STEP to final, with amphi at its end."""
    t = np.linspace(0, 200e-9, 2001)
    count = np.clip((t - 20e-9) / bench.CODE_STEP, 0, final)
    amphi = np.where(t > t[-1] - 5e-9, VDD if amphi_high else 0.0, 0.0)
    return t, count, amphi


def test_final_code_is_the_count_where_amphi_rose():
    assert bench.final_code(*counter_trace(8.4), VDD) == 8
    assert bench.final_code(*counter_trace(14.99), VDD) == 14
    assert bench.final_code(*counter_trace(0.0), VDD) == 0


def test_final_code_clamps_at_fifteen_and_needs_amphi():
    assert bench.final_code(*counter_trace(15.5), VDD) == 15
    with pytest.raises(bench.QvcoBenchError):
        bench.final_code(*counter_trace(15.5, amphi_high=False), VDD)


def test_final_code_fails_on_a_garbled_counter():
    t, count, amphi = counter_trace(8.4)
    count[500] = 0.0
    with pytest.raises(bench.QvcoBenchError):
        bench.final_code(t, count, amphi, VDD)
    count[-1] = np.nan
    with pytest.raises(bench.QvcoBenchError):
        bench.final_code(t, count, amphi, VDD)


def test_band_schedule_dwells_add_up():
    steps, ends = bench.band_schedule(((7, 45e-9), (6, 6e-9), (4, 15e-9)))
    assert steps == [(0.0, 7), (45e-9, 6), (pytest.approx(51e-9), 4)]
    assert ends == [45e-9, pytest.approx(51e-9), pytest.approx(66e-9)]
    assert sorted(code for code, _ in bench.BAND_ORDER) == list(range(8))
    assert all(dwell > bench.BAND_MEASURE for _, dwell in bench.BAND_ORDER)


def test_per_cycle_frequency():
    t = np.arange(40 * 100) / (100 * 3.0e9)
    times, frequencies = bench.per_cycle_frequency(t, np.sin(2 * np.pi * 3.0e9 * t))
    assert frequencies == pytest.approx(3.0e9, rel=1e-4)
    assert times.size == frequencies.size
    with pytest.raises(MeasureError):
        bench.per_cycle_frequency(t[:150], np.sin(2 * np.pi * 3.0e9 * t[:150]))


def test_printed_reads_each_node_once():
    log = "Note: text\nv(vb2) = 4.512000e-01\nv(vb3) = 4.490000e-01\n"
    assert bench.printed(log, ["vb2", "vb3"]) == {"vb2": pytest.approx(0.4512), "vb3": pytest.approx(0.449)}


def test_printed_fails_on_missing_twice_or_garbled():
    with pytest.raises(bench.QvcoBenchError):
        bench.printed("v(vb2) = 0.45\n", ["vb2", "vb3"])
    with pytest.raises(bench.QvcoBenchError):
        bench.printed("v(vb2) = 0.45\nv(vb2) = 0.46\n", ["vb2"])
    with pytest.raises(bench.QvcoBenchError):
        bench.printed("v(vb2) = nope\n", ["vb2"])


def test_band_table_round_trip(tmp_path):
    from bqs import presets
    bands = {0: [3.10e9, 3.15e9, 3.20e9], 1: [3.05e9, 3.10e9, 3.15e9]}
    bench.write_bands(tmp_path / "bands.csv", "tt", bands, (0.3, 0.6, 0.9))
    table = presets.read_table(tmp_path / "bands.csv")
    assert table[1][1] == pytest.approx([3.05e9, 3.10e9, 3.15e9])
    assert table[0][0] == pytest.approx([0.3, 0.6, 0.9])


def test_start_sequence_order():
    text = bench.start_sequence()
    assert "vrun run_drive 0 pwl(0.000000n {vdd*0}" in text
    assert "vseq seq_drive 0 pwl(0.000000n {vdd*1}" in text
    assert bench.T_RUN + 16 * bench.CODE_STEP < bench.T_SEQ
    assert "vrun run_drive 0 {vdd*1}" in bench.start_sequence(0, bench.QUICK_SEQ)


def test_code_counter_bits():
    text = bench.code_counter(20e-9)
    assert "floor(v(count)/8) - 2*floor(v(count)/16)" in text
    assert "time > 2e-08" in text


def test_tuning_plot_from_band_tables(tmp_path):
    from bqs import plots, presets
    bands = {0: [3.10e9, 3.15e9, 3.20e9], 1: [3.05e9, 3.10e9, 3.15e9]}
    bench.write_bands(tmp_path / "tt.csv", "tt", bands, (0.3, 0.6, 0.9))
    bench.write_bands(tmp_path / "ss.csv", "ss", bands, (0.3, 0.57, 0.84))
    plots.tuning_curves([("tt", tmp_path / "tt.csv"), ("ss", tmp_path / "ss.csv")], tmp_path / "tuning.png")
    assert (tmp_path / "tuning.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(presets.PresetError):
        plots.tuning_curves([("ff", tmp_path / "ff.csv")], tmp_path / "missing.png")


def tail_current(line, code, vdd=VDD):
    """The current that a tail_source line gives at one code, its bits at logic levels."""
    expression = line.split(" i = ", 1)[1].replace("{vdd}", repr(vdd))
    for bit in range(4):
        expression = expression.replace(f"v(amp{bit})", repr(vdd * ((code >> bit) & 1)))
    return eval(expression)


def test_tail_source_follows_the_code():
    line = bench.tail_source(10e-6)
    assert line.startswith("bitail vdd itail ")
    assert tail_current(line, 0) == pytest.approx(80e-6)
    assert tail_current(line, 11) == pytest.approx(190e-6)
    assert tail_current(line, 15) == pytest.approx(230e-6)
    for unit in (0.0, -10e-6, float("nan")):
        with pytest.raises(bench.QvcoBenchError):
            bench.tail_source(unit)


def test_bias_sources_step_at_run():
    bias = {"vb2": 0.43, "vb3": 0.42, "vlow": 0.3, "vhigh": 0.9, "itail": 190e-6, "iqbuf": 99e-6, "idiv": 99e-6,
            "idum": 99e-6}
    steady = bench.bias_lines(bias)
    assert "vvb2 vb2_src 0 0.430000" in steady and "iitail vdd itail 1.900000e-04" in steady
    stepped = bench.bias_lines(bias, {"vb2": 0.65, "vb3": 0.64}, 10e-6)
    assert "vvb2 vb2_src 0 pwl(0.000000n 0.650000 20.000000n 0.650000 21.000000n 0.430000)" in stepped
    assert "vvb3 vb3_src 0 pwl(0.000000n 0.640000 20.000000n 0.640000 21.000000n 0.420000)" in stepped
    assert "iitail" not in stepped and "bitail vdd itail" in stepped
    with pytest.raises(KeyError):
        bench.bias_lines(bias, {"vb2": 0.65}, 10e-6)


def wrong_start_waves(flip_at, amphi_high=True, f=3.0e9, points=60):
    """Q leading until flip_at and I leading after, the code counted to 11 from T_RUN, seqok high at the end."""
    t = np.arange(int((bench.T_SEQ + bench.SETTLE) * f * points)) / (f * points)
    q_phase = np.where(t < flip_at, np.pi / 2, -np.pi / 2)
    count = np.clip((t - bench.T_RUN) / bench.CODE_STEP, 0, 11.4)
    high = t > bench.T_RUN + 11.4 * bench.CODE_STEP
    zero = np.zeros_like(t)
    return {"time": t, "v(ip)": 0.3 * np.sin(2 * np.pi * f * t), "v(in)": -0.3 * np.sin(2 * np.pi * f * t),
            "v(qp)": 0.3 * np.sin(2 * np.pi * f * t + q_phase), "v(qn)": -0.3 * np.sin(2 * np.pi * f * t + q_phase),
            "v(count)": count, "v(amphi)": np.where(high & amphi_high, VDD, 0.0),
            "v(seqok)": np.where(t > 190e-9, VDD, 0.0), "v(vb2)": zero, "v(vb3)": zero, "i(vsupply)": zero}


def test_wrong_start_run_reads_each_phase(monkeypatch):
    given = {}

    def fake(folder, corner, name, **settings):
        given.update(settings)
        return wrong_start_waves(60e-9), 1.0

    monkeypatch.setattr(bench, "simulate", fake)
    bias = {"itail": 190e-6}
    figures, _ = bench.wrong_start_run("unused", "tt", 0.6, 4, 11, bias, {"vb2": 0.65, "vb3": 0.65})
    assert figures["amp_code_wrong_start"] == 11
    assert figures["phase_wrong_start_startup_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["phase_wrong_start_seq_high_deg"] == pytest.approx(-90.0, abs=0.5)
    assert figures["phase_wrong_start_deg"] == pytest.approx(-90.0, abs=0.5)
    assert figures["seqok_wrong_start"] == 1.0
    assert given["tail_unit"] == pytest.approx(10e-6)
    assert given["kick"] == "wrong" and given["count_from"] == bench.T_RUN
    assert given["startup"] == {"vb2": 0.65, "vb3": 0.65} and given["stop"] == bench.T_SEQ + bench.SETTLE
    assert "seq_at" not in given and "run_at" not in given


def test_wrong_start_run_fails_without_amphi_or_q(monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda *args, **settings: (wrong_start_waves(60e-9, False), 1.0))
    with pytest.raises(bench.QvcoBenchError):
        bench.wrong_start_run("unused", "tt", 0.6, 4, 11, {"itail": 190e-6}, {"vb2": 0.65, "vb3": 0.65})
    dead = wrong_start_waves(60e-9)
    dead["v(qp)"] = dead["v(qn)"] = np.zeros_like(dead["time"])
    monkeypatch.setattr(bench, "simulate", lambda *args, **settings: (dead, 1.0))
    with pytest.raises(MeasureError):
        bench.wrong_start_run("unused", "tt", 0.6, 4, 11, {"itail": 190e-6}, {"vb2": 0.65, "vb3": 0.65})


# TERMINAL VOLTAGES

def terminal_waves(cycles=10, points=400):
    """Tanks about 0.9 V with qp swinging 0.55 V and the rest 0.5 V, each gate at 0.9 of the opposite tank."""
    f = 3e9
    t = np.arange(cycles * points + 1) / (points * f)
    s, c = np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t)
    tank = {"ip": 0.9 + 0.5 * s, "in": 0.9 - 0.5 * s, "qp": 0.9 - 0.55 * c, "qn": 0.9 + 0.5 * c}
    core = bench.CORE
    data = {"time": t, "v(vdd)": np.full(t.size, 1.26), f"v({core}.ti)": np.full(t.size, 0.2),
            f"v({core}.tq)": np.full(t.size, 0.15)}
    data.update({f"v({node})": wave for node, wave in tank.items()})
    for gate, opposite in (("gip", "in"), ("gin", "ip"), ("gqp", "qn"), ("gqn", "qp")):
        data[f"v({core}.{gate})"] = 0.5 + 0.9 * (tank[opposite] - 0.9)
    return data


def test_terminal_peaks_known_answer():
    data = terminal_waves()
    figures, worst = bench.terminal_peaks(data, 0.0, data["time"][-1])
    expected = {"core_vdg_max_v": (1.40, "xmn_qp"), "core_vds_max_v": (1.30, "xmn_qp"),
                "core_vgs_max_v": (0.845, "xmn_qn"), "coupling_vdg_max_v": (0.91, ("xmc6", "xmc7")),
                "coupling_vds_max_v": (0.91, ("xmc1", "xmc2")),
                "coupling_vgs_max_v": (np.hypot(0.5, 0.55), ("xmc1", "xmc2", "xmc6", "xmc7")),
                "tank_vbulk_max_v": (1.45, "qp")}
    assert set(figures) == set(expected)
    for name, (value, devices) in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
        assert worst[name] in devices, name


def test_terminal_peaks_read_the_window():
    data = terminal_waves()
    t = data["time"]
    # qp a volt higher for one sample before the window, where only the window's start interpolates it
    data["v(qp)"] = data["v(qp)"] + np.where(np.abs(t - 0.5e-9) < 1e-13, 1.0, 0.0)
    figures, worst = bench.terminal_peaks(data, 1e-9, t[-1])
    assert figures["tank_vbulk_max_v"] == pytest.approx(1.45, abs=1e-3)
    figures, worst = bench.terminal_peaks(data, 0.0, t[-1])
    assert figures["tank_vbulk_max_v"] > 2.0 and worst["tank_vbulk_max_v"] == "qp"


@pytest.mark.parametrize("node", ["v(vdd)", f"v({bench.CORE}.gqn)", f"v({bench.CORE}.ti)", "v(in)", "time"])
def test_terminal_peaks_fail_on_a_missing_wave(node):
    data = terminal_waves()
    del data[node]
    with pytest.raises(bench.QvcoBenchError, match="terminal"):
        bench.terminal_peaks(data, 0.0, 1e-9)


def test_terminal_peaks_fail_on_a_wave_that_is_not_finite():
    data = terminal_waves()
    data[f"v({bench.CORE}.gip)"] = np.where(data["time"] > 1e-9, np.nan, 0.5)
    with pytest.raises(MeasureError, match="not finite"):
        bench.terminal_peaks(data, 0.0, data["time"][-1])


def test_start_waves_hold_every_terminal():
    for terminals in (*bench.CORE_DEVICES.values(), *bench.COUPLING_DEVICES.values()):
        for node in terminals:
            assert f"v({node})" in bench.START_WAVES


class Done:
    def __init__(self, frequencies):
        self.frequencies = frequencies

    def result(self):
        return self.frequencies, 0.0


def test_collect_bands_keeps_the_vtune_order():
    tables = [Done({0: 3.10e9, 1: 3.05e9}), Done({0: 3.16e9, 1: 3.11e9}), Done({0: 3.22e9, 1: 3.17e9})]
    assert bench.collect_bands(tables) == {0: [3.10e9, 3.16e9, 3.22e9], 1: [3.05e9, 3.11e9, 3.17e9]}


@pytest.mark.parametrize("code", [-1, 16])
def test_bands_only_refuses_a_code_outside_the_tail_code(code, tmp_path):
    with pytest.raises(bench.QvcoBenchError):
        bench.bands_only("tt", tmp_path, code)


def test_band_vtunes_are_the_corner_window_ends_and_middle():
    assert bench.band_vtunes(1.2) == pytest.approx((0.30, 0.60, 0.90))
    assert bench.band_vtunes(1.14) == pytest.approx((0.30, 0.57, 0.84))
    assert bench.band_vtunes(1.26)[1] == pytest.approx(0.63)
