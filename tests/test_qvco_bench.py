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
