from pathlib import Path

import numpy as np
import pytest

from bqs import measure
from bqs import qvco_bench as bench
from bqs.measure import MeasureError
from bqs.netlist import NetlistError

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


# THE CORE'S DEVICES

CASES = Path(__file__).resolve().parent / "cases"
TOP = "xdut ip in qp qn vtune bb0 vb2 seq amphi vdd 0 case_top"
PATH = "xdut.xosc.xcore"
INNER = f"{PATH}."


def case_netlist(text=None):
    return bench.core_netlist([text or (CASES / "stress_cells.sp").read_text()], TOP, PATH)


def test_devices_read_from_the_netlist():
    hierarchy, devices, unread = case_netlist()
    assert hierarchy.path == PATH
    assert list(devices) == [*bench.CORE_DEVICES, "xmt_i", "xmt_q", *bench.COUPLING, "xmsw0", "xmv1_ip", "xmdec",
                             "xmlo", "xsw.xm"]
    assert devices["xmlo"].model == "sg13_lv_pmos"
    assert devices["xmn_qn"].vectors == {"d": "qn", "g": f"{INNER}gqn", "s": f"{INNER}tq", "b": "0"}
    assert devices["xmc8"].vectors == {"d": "vdd", "g": "qn", "s": "in", "b": "0"}
    assert unread == [("xampinv", "sg13g2_inv_1")]


def test_node_mapping():
    hierarchy, devices, _ = case_netlist()
    assert hierarchy.vector("band0") == "bb0"            # a port renamed at the top
    assert hierarchy.vector("ip") == "ip"
    assert hierarchy.vector("ctap") == "xdut.xosc.tap"   # a port that is internal one level up
    assert hierarchy.vector("gip") == f"{INNER}gip"
    assert hierarchy.vector("vss") == hierarchy.vector("0") == "0"
    assert devices["xsw.xm"].vectors == {"d": f"{INNER}x1", "g": "bb0", "s": f"{INNER}xsw.mid", "b": "0"}
    assert devices["xmdec"].vectors == {"d": "0", "g": "xdut.xosc.tap", "s": "0", "b": "0"}
    with pytest.raises(NetlistError, match="no node"):
        hierarchy.vector("nowhere")


@pytest.mark.parametrize("line", [
    "xmsw0 x0 band0 y0 sg13_lv_nmos w=11.6u l=0.13u ng=4",          # no bulk
    "xmsw0 x0 band0 y0 vss sg13_lv_nmos w=11.6u l 0.13u ng=4",      # a node after the parameters
    "xmsw0 x0 band0 sg13_lv_nmos y0 vss w=11.6u",                    # the model among the nodes
    "xmsw0 x0 band0 y0 vss sg13_lv_nmos w= l=0.13u",                 # an empty parameter
    "xmsw0 sg13_lv_nmos",                                             # no nodes
    "mmsw0 x0 band0 y0 vss sg13_lv_nmos w=11.6u",                    # a bare device line
    "xmsw0 x0 band0 y0 vss case_missing w=11.6u\n.subckt case_missing a b c d\n.ends\n.subckt x",
])
def test_malformed_netlist_fails(line):
    text = (CASES / "stress_cells.sp").read_text()
    text = text.replace("xmsw0 x0 band0 y0 vss sg13_lv_nmos w=11.6u l=0.13u ng=4", line)
    with pytest.raises(bench.QvcoBenchError, match="netlist"):
        case_netlist(text)


def test_a_repeated_identical_subcircuit_is_read_once():
    # sign-off's netlist repeats each standard cell once for every block that uses it
    text = (CASES / "stress_cells.sp").read_text()
    _, once, _ = bench.core_netlist([text], TOP, PATH)
    _, twice, _ = bench.core_netlist([text, text], TOP, PATH)
    assert sorted(twice) == sorted(once)


def test_hierarchy_fails_on_a_wrong_path_or_port_count():
    text = (CASES / "stress_cells.sp").read_text()
    with pytest.raises(bench.QvcoBenchError, match="no subcircuit case_nothing"):
        bench.core_netlist([text], TOP.replace("case_top", "case_nothing"), PATH)
    with pytest.raises(bench.QvcoBenchError, match="0 lines for instance xother"):
        bench.core_netlist([text], TOP, "xdut.xother.xcore")
    with pytest.raises(bench.QvcoBenchError, match="11 ports"):
        bench.core_netlist([text], TOP.replace(" vdd 0 ", " 0 "), PATH)
    with pytest.raises(bench.QvcoBenchError, match="defined twice, differently"):
        bench.core_netlist([text, text.replace("xmc3 ", "xmx3 ")], TOP, PATH)
    with pytest.raises(bench.QvcoBenchError, match="xmc3"):
        bench.core_netlist([text.replace("xmc3 ", "xmx3 ")], TOP, PATH)


def test_the_present_core_reads_whole():
    from bqs.decks import LEVELS
    texts = [(bench.ROOT / "blocks" / "qvco_core.sp").read_text(), *(level.read_text() for level in LEVELS)]
    hierarchy, devices, unread = bench.core_netlist(texts)
    assert devices["xmn_ip"].vectors == {"d": "ip", "g": f"{bench.CORE}.gip", "s": f"{bench.CORE}.ti", "b": "0"}
    assert unread and all(model.startswith("sg13g2_") for _, model in unread)
    nodes = bench.settle_nodes(hierarchy, devices)
    assert list(nodes)[:4] == ["gip", "gin", "gqp", "gqn"] and {"v1ip", "mt", "vo2", "vo3"} <= set(nodes)
    waves = bench.start_waves(hierarchy, devices, nodes)
    assert len(waves) == len(set(waves))
    for device in devices.values():
        assert all(vector == "0" or f"v({vector})" in waves for vector in device.vectors.values())
    assert f"@n.{bench.CORE}.xmn_qn.nsg13_lv_nmos[vdss]" in waves


# TERMINAL VOLTAGES

def terminal_waves(cycles=10, points=400, devices=None):
    """Tanks about 0.9 V with qp swinging 0.55 V and the rest 0.5 V, each gate at 0.9 of the opposite tank, and
    every other node a 0.1 V swing on 0.6 V."""
    f = 3e9
    t = np.arange(cycles * points + 1) / (points * f)
    s, c = np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t)
    tank = {"ip": 0.9 + 0.5 * s, "in": 0.9 - 0.5 * s, "qp": 0.9 - 0.55 * c, "qn": 0.9 + 0.5 * c}
    data = {"time": t, "v(vdd)": np.full(t.size, 1.26), f"v({INNER}ti)": np.full(t.size, 0.2),
            f"v({INNER}tq)": np.full(t.size, 0.15)}
    data.update({f"v({node})": wave for node, wave in tank.items()})
    for gate, opposite in (("gip", "in"), ("gin", "ip"), ("gqp", "qn"), ("gqn", "qp")):
        data[f"v({INNER}{gate})"] = 0.5 + 0.9 * (tank[opposite] - 0.9)
    for device in (devices or case_netlist()[1]).values():
        for vector in device.vectors.values():
            data.setdefault(f"v({vector})", 0.6 + 0.1 * s)
    data.pop("v(0)", None)
    return data


def test_terminal_class_figures_known_answer():
    _, devices, _ = case_netlist()
    data = terminal_waves()
    peaks = bench.terminal_peaks(data, devices, 0.0, data["time"][-1])
    assert len(peaks) == 6 * len(devices)
    figures, worst = bench.stress_figures(peaks)
    expected = {"core_vdg_max_v": (1.40, ["xmn_qp"], "dg"), "core_vds_max_v": (1.30, ["xmn_qp"], "ds"),
                "core_vgs_max_v": (0.845, ["xmn_qn"], "gs"), "coupling_vdg_max_v": (0.91, ["xmc6", "xmc7"], "dg"),
                "coupling_vds_max_v": (0.91, ["xmc1", "xmc2"], "ds"),
                "coupling_vgs_max_v": (np.hypot(0.5, 0.55), ["xmc1", "xmc2", "xmc6", "xmc7"], "gs"),
                "tank_vbulk_max_v": (1.45, ["xmn_qp"], "db"), "worst_terminal_v": (1.45, ["xmn_qp"], "db")}
    assert set(figures) == set(expected)
    for name, (value, names, pair) in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
        assert worst[name][0] in names and worst[name][1] == pair, name


@pytest.mark.parametrize("switch_peak, varactor_peak, device, pair, value", [
    (1.9, 1.7, "xmsw0", "dg", 2.0),      # x0 to 1.9 V against bb0 at -0.1 V
    (1.6, 2.0, "xmv1_ip", "gb", 2.0),    # the larger now on the varactor's gate to bulk
])
def test_worst_terminal_follows_the_larger(switch_peak, varactor_peak, device, pair, value):
    _, devices, _ = case_netlist()
    data = terminal_waves()
    s = np.sin(2 * np.pi * 3e9 * data["time"])
    data[f"v({INNER}x0)"] = switch_peak / 2 + switch_peak / 2 * s
    data["v(bb0)"] = np.full(s.size, -0.1)
    data[f"v({INNER}v1ip)"] = varactor_peak / 2 + varactor_peak / 2 * s
    figures, worst = bench.stress_figures(bench.terminal_peaks(data, devices, 0.0, data["time"][-1]))
    assert worst["worst_terminal_v"] == (device, pair)
    assert figures["worst_terminal_v"] == pytest.approx(value, abs=1e-3)
    listed = bench.worst_devices(bench.terminal_peaks(data, devices, 0.0, data["time"][-1]), 2)
    assert [name for name, _, _ in listed] == ([device, "xmv1_ip"] if device == "xmsw0" else [device, "xmsw0"])


def test_worst_terminal_reaches_a_nested_device_and_either_sign():
    _, devices, _ = case_netlist()
    data = terminal_waves()
    data[f"v({INNER}x1)"] = np.full(data["time"].size, 0.1)
    data[f"v({INNER}xsw.mid)"] = np.full(data["time"].size, -2.2)
    data["v(bb0)"] = np.zeros(data["time"].size)
    figures, worst = bench.stress_figures(bench.terminal_peaks(data, devices, 0.0, data["time"][-1]))
    assert worst["worst_terminal_v"] == ("xsw.xm", "ds") and figures["worst_terminal_v"] == pytest.approx(2.3)


def test_terminal_peaks_read_the_window():
    _, devices, _ = case_netlist()
    data = terminal_waves()
    t = data["time"]
    # qp a volt higher for one sample before the window, where only the window's start interpolates it
    data["v(qp)"] = data["v(qp)"] + np.where(np.abs(t - 0.5e-9) < 1e-13, 1.0, 0.0)
    figures, _ = bench.stress_figures(bench.terminal_peaks(data, devices, 1e-9, t[-1]))
    assert figures["tank_vbulk_max_v"] == pytest.approx(1.45, abs=1e-3)
    figures, worst = bench.stress_figures(bench.terminal_peaks(data, devices, 0.0, t[-1]))
    assert figures["tank_vbulk_max_v"] > 2.0 and worst["tank_vbulk_max_v"] == ("xmn_qp", "db")


@pytest.mark.parametrize("node", ["v(vdd)", f"v({INNER}gqn)", f"v({INNER}xsw.mid)", f"v({INNER}x0)", "v(in)",
                                  "time"])
def test_terminal_peaks_fail_on_a_missing_wave(node):
    _, devices, _ = case_netlist()
    data = terminal_waves()
    del data[node]
    with pytest.raises(bench.QvcoBenchError, match="terminal"):
        bench.terminal_peaks(data, devices, 0.0, 1e-9)


def test_terminal_peaks_fail_on_a_wave_that_is_not_finite():
    _, devices, _ = case_netlist()
    data = terminal_waves()
    data[f"v({INNER}y0)"] = np.where(data["time"] > 1e-9, np.nan, 0.5)
    with pytest.raises(MeasureError, match="not finite"):
        bench.terminal_peaks(data, devices, 0.0, data["time"][-1])


# SATURATION MARGIN

def margin_run(path, dips, cycles=8, points=720):
    """A stored run of the core devices' operating variables, each with a 4 mA half-sine pulse in every cycle
    during which Vds falls to 0.05 V above Vdsat, and dips as {device: (cycle, phase in degrees, depth in V)}."""
    _, devices, _ = case_netlist()
    hierarchy = case_netlist()[0]
    f = 3e9
    t = np.arange(cycles * points + 1) / (points * f)
    phase = np.degrees(2 * np.pi * f * t) % 360
    cycle = np.floor(t * f)
    columns = {"v(ip)": 0.5 * np.sin(2 * np.pi * f * t), "v(in)": -0.5 * np.sin(2 * np.pi * f * t)}
    for name in bench.CORE_DEVICES:
        vectors = bench.operating_vectors(hierarchy, devices[name])
        current = 4e-3 * np.maximum(np.sin(2 * np.pi * f * t), 0.0)
        vds = 0.75 - 0.45 * np.sin(2 * np.pi * f * t)
        if name in dips:
            where, at, depth = dips[name]
            vds = vds - np.where((cycle == where) & (np.abs(phase - at) < 0.3), depth, 0.0)
        columns[vectors["vds"]] = vds
        columns[vectors["vdss"]] = np.full(t.size, 0.25)
        columns[vectors["ids"]] = current
    with open(path, "w") as out:
        out.write(" ".join(["time", *columns]) + "\n")
        for row in np.column_stack([t, *columns.values()]):
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return hierarchy, devices, measure.read_wrdata(path, list(columns))


def test_saturation_margins_from_a_stored_run(tmp_path):
    dips = {"xmn_qn": (3, 90.0, 0.08), "xmn_in": (5, 90.0, 0.03)}
    hierarchy, devices, data = margin_run(tmp_path / "start.txt", dips)
    edges = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
    margins = bench.saturation_margins(data, hierarchy, devices, edges)
    assert margins["xmn_ip"][0] == pytest.approx(0.05, abs=1e-4)
    assert margins["xmn_in"][0] == pytest.approx(0.02, abs=1e-4)
    assert margins["xmn_qn"] == (pytest.approx(-0.03, abs=1e-4), pytest.approx(3.25 / 3e9, abs=1e-13))
    # swapped, the deeper dip moves to the other device
    hierarchy, devices, data = margin_run(tmp_path / "swapped.txt", {"xmn_in": (3, 90.0, 0.08),
                                                                     "xmn_qn": (5, 90.0, 0.03)})
    margins = bench.saturation_margins(data, hierarchy, devices, edges)
    assert margins["xmn_in"][0] == pytest.approx(-0.03, abs=1e-4)
    assert margins["xmn_qn"][0] == pytest.approx(0.02, abs=1e-4)


def test_saturation_margins_ignore_a_dip_without_current(tmp_path):
    # at 270 degrees the half sine is off, at 179.5 it is at 0.9 % of its peak and at 175 at 8.7 %
    hierarchy, devices, data = margin_run(tmp_path / "start.txt", {"xmn_qp": (2, 270.0, 1.5),
                                                                   "xmn_ip": (4, 179.7, 0.6),
                                                                   "xmn_in": (4, 175.0, 0.6)})
    edges = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
    margins = bench.saturation_margins(data, hierarchy, devices, edges)
    assert margins["xmn_qp"][0] == pytest.approx(0.05, abs=1e-4)
    assert margins["xmn_ip"][0] == pytest.approx(0.05, abs=1e-4)
    assert margins["xmn_in"] == (pytest.approx(0.75 - 0.45 * np.sin(np.radians(175.0)) - 0.25 - 0.6, abs=1e-4),
                                 pytest.approx((4 + 175.0 / 360) / 3e9, abs=1e-13))


def test_saturation_margins_fail_on_a_missing_or_garbled_wave(tmp_path):
    hierarchy, devices, data = margin_run(tmp_path / "start.txt", {})
    edges = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
    name = bench.operating_vectors(hierarchy, devices["xmn_qp"])["vdss"]
    broken = dict(data)
    del broken[name]
    with pytest.raises(bench.QvcoBenchError, match="xmn_qp"):
        bench.saturation_margins(broken, hierarchy, devices, edges)
    broken[name] = np.where(data["time"] > 1e-9, np.nan, 0.25)
    with pytest.raises(MeasureError, match="not finite"):
        bench.saturation_margins(broken, hierarchy, devices, edges)


# SETTLING

def settling_waves(taus, f=3e9, points=60, stop=150e-9):
    """Each node steps by 0.1 V at T_RUN and decays with its tau (None: no step), under a 0.3 V oscillation."""
    t = np.arange(int(stop * f * points) + 1) / (f * points)
    s = np.sin(2 * np.pi * f * t)
    data = {"time": t, "v(ip)": 0.9 + 0.3 * s, "v(in)": 0.9 - 0.3 * s}
    after = np.maximum(t - bench.T_RUN, 0.0)
    for node, tau in taus.items():
        slow = 0.45 + (0.1 * np.exp(-after / tau) if tau else 0.0)
        data[f"v({INNER}{node})"] = slow + 0.2 * np.sin(2 * np.pi * f * t + 1.0)
    return data


GATES = ["gip", "gin", "gqp", "gqn"]


def case_nodes(taus):
    return {node: f"{INNER}{node}" for node in taus}


@pytest.mark.parametrize("slowest, tau", [("gqn", 80e-9), ("gip", 80e-9)])
def test_settling_reads_each_tau_and_the_slowest_gate(slowest, tau, capsys):
    taus = {"gip": 47e-9, "gin": 60e-9, "gqp": 30e-9, "gqn": 47e-9, "v1ip": None, "mt": 600e-9, "vo2": 20e-9}
    taus[slowest] = tau
    found = bench.settling(settling_waves(taus), case_nodes(taus), bench.T_RUN, bench.T_SEQ)
    figures = bench.settling_figures(found, GATES)
    for node in ("gip", "gin", "gqp", "gqn", "vo2"):
        assert figures[f"tau_{node}_ns"] == pytest.approx(taus[node] * 1e9, rel=0.02), node
    assert figures["tau_gate_max_ns"] == pytest.approx(80.0, rel=0.02)
    assert "tau_v1ip_ns" not in figures and "tau_mt_ns" not in figures
    printed = capsys.readouterr().out
    assert f"slowest core gate {slowest}" in printed
    assert "tau_v1ip_ns not read: no decay" in printed and "tau_mt_ns not read: tau" in printed
    assert "gip " in printed.split("settling decays and fit residuals: ")[1]


def test_settling_without_a_gate_has_no_slowest(capsys):
    taus = {"gip": 47e-9, "gin": None, "gqp": 30e-9, "gqn": 47e-9}
    figures = bench.settling_figures(bench.settling(settling_waves(taus), case_nodes(taus), bench.T_RUN,
                                                    bench.T_SEQ), GATES)
    assert "tau_gate_max_ns" not in figures and "tau_gin_ns" not in figures
    assert "tau_gate_max_ns not read" in capsys.readouterr().out


def test_settling_fails_on_a_missing_or_garbled_wave():
    taus = {"gip": 47e-9, "gin": 60e-9}
    data = settling_waves(taus)
    nodes = case_nodes(taus)
    broken = dict(data)
    del broken[f"v({INNER}gin)"]
    with pytest.raises(bench.QvcoBenchError, match="gin"):
        bench.settling(broken, nodes, bench.T_RUN, bench.T_SEQ)
    broken[f"v({INNER}gin)"] = np.where(data["time"] > 60e-9, np.nan, data[f"v({INNER}gin)"])
    with pytest.raises(MeasureError, match="not finite"):
        bench.settling(broken, nodes, bench.T_RUN, bench.T_SEQ)


def test_settle_nodes_are_the_gates_of_the_core_and_varactors():
    hierarchy, devices, _ = case_netlist()
    assert bench.settle_nodes(hierarchy, devices) == {node: f"{INNER}{node}" for node in
                                                      ["gip", "gin", "gqp", "gqn", "v1ip", "mt", "vo2", "vo3"]}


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
