import numpy as np
import pytest

from bqs import model_loop, presets

CASES = presets.ROOT / "tests" / "cases"


def oscillator_file(path, **values):
    lines = [f"    parameter real {name} = {value!r};" for name, value in values.items()]
    path.write_text("module bqs_vco(vtune);\n" + "\n".join(lines) + "\nendmodule\n")
    return path


def test_model_table_evaluates_the_band_polynomial(tmp_path):
    bands = {f"f{code}": 3.2e9 - code * 50e6 for code in range(8)}
    model = oscillator_file(tmp_path / "vco.va", **bands, kvco=200e6, kcurve=-100e6, vcentre=0.5)
    table = presets.model_table(1.2, model, points=13)
    vtune, frequency = table[3]
    assert vtune[2] == pytest.approx(0.2) and vtune[8] == pytest.approx(0.8)
    # f3 + kvco x + kcurve x^2 with x = -0.3 and +0.3 V
    assert frequency[2] == pytest.approx(2.981e9, abs=1e3)
    assert frequency[8] == pytest.approx(3.101e9, abs=1e3)
    assert table[0][1][5] - table[7][1][5] == pytest.approx(350e6, abs=1e3)


def test_model_table_needs_every_parameter(tmp_path):
    bands = {f"f{code}": 3.2e9 - code * 50e6 for code in range(8)}
    with pytest.raises(presets.PresetError, match="kcurve"):
        presets.model_table(1.2, oscillator_file(tmp_path / "vco.va", **bands, kvco=200e6, vcentre=0.5))
    with pytest.raises(presets.PresetError):
        presets.model_table(1.2, tmp_path / "missing.va")
    assert sorted(presets.model_table(1.2)) == list(range(8))


def test_preset_solves_vtune():
    bands = presets.read_table(CASES / "qvco_tuning_two_bands.csv")
    band, vtune = presets.preset(3.011e9, bands, 1.2)
    assert band == 0
    assert vtune == pytest.approx(0.3 + 0.3 * 21 / 42, abs=1e-6)


def test_preset_takes_band_nearest_centre_in_either_order():
    bands = presets.read_table(CASES / "qvco_tuning_two_bands.csv")
    assert presets.preset(3.000e9, bands, 1.2)[0] == 1
    swapped = {0: bands[1], 1: bands[0]}
    assert presets.preset(3.000e9, swapped, 1.2)[0] == 0
    assert presets.preset(3.020e9, bands, 1.2)[0] == 0


def test_preset_outside_window_fails():
    bands = presets.read_table(CASES / "qvco_tuning_two_bands.csv")
    with pytest.raises(presets.PresetError):
        presets.preset(3.1e9, bands, 1.2)


def test_table_units_and_bad_files(tmp_path):
    path = tmp_path / "mhz.csv"
    path.write_text("band,vtune,freq_mhz\n2,0.3,2990\n2,0.9,3074\n")
    assert presets.read_table(path)[2][1][1] == pytest.approx(3.074e9)
    path.write_text("band,vtune,f_ghz\n2,0.3,2.99\n2,0.9,x\n")
    with pytest.raises(presets.PresetError):
        presets.read_table(path)
    path.write_text("band,vtune,level\n2,0.3,2.99\n2,0.9,3.0\n")
    with pytest.raises(presets.PresetError):
        presets.read_table(path)
    with pytest.raises(presets.PresetError):
        presets.read_table(tmp_path / "missing.csv")


def test_reference_crosses_half_supply_at_each_edge():
    text = model_loop.reference_source([10e-9, 18e-9], 1.2, 30e-9)
    tokens = text.replace("+", " ").replace("vref ref_source 0 pwl(", " ").replace(")", " ").split()
    times = np.array([float(token[:-1]) * 1e-9 for token in tokens[0::2]])
    values = np.array([float(token) for token in tokens[1::2]])
    assert np.all(np.diff(times) > 0)
    for edge in (10e-9, 18e-9):
        at = np.argmin(np.abs(times - edge))
        assert times[at] == pytest.approx(edge, abs=1e-15)
        assert values[at] == pytest.approx(0.601)
        assert values[at - 1] < 0.6
