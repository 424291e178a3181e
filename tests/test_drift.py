import numpy as np
import pytest

from bqs import drift
from bqs.measure import MeasureError


def table(centres, width=120e6):
    """A band table in the presets form: band -> (vtunes, frequencies at the window's ends and middle)."""
    return {band: (np.array([0.3, 0.6, 0.9]), np.array([c - width / 2, c, c + width / 2]))
            for band, c in centres.items()}


def test_drifts_hot_minus_cold():
    change = drift.drifts({3: 3.00e9, 4: 2.96e9}, {3: 2.98e9, 4: 2.95e9})
    assert change == {3: pytest.approx(-20e6), 4: pytest.approx(-10e6)}


def test_drifts_need_the_same_bands():
    with pytest.raises(MeasureError):
        drift.drifts({3: 3.0e9}, {3: 2.98e9, 4: 2.95e9})
    with pytest.raises(MeasureError):
        drift.drifts({}, {})


def test_rule_uses_the_largest_drift_either_sign():
    bands = table({0: 3.10e9, 1: 3.06e9, 2: 3.02e9, 3: 2.98e9, 4: 2.94e9, 5: 2.90e9})
    small, _, worst = drift.rule_with_drift(bands, {0: -5e6, 1: -10e6}, count_error=6e6)
    assert worst == pytest.approx(10e6)
    large, _, worst = drift.rule_with_drift(bands, {0: +30e6, 1: -10e6}, count_error=6e6)
    assert worst == pytest.approx(30e6)
    # each MHz more of drift costs a MHz of margin
    assert small - large == pytest.approx(20e6)
    # a served band 120 MHz wide, spacing 40 MHz: 60 - 20 - (10 + 6) = 24 MHz of margin
    assert small == pytest.approx(24e6)


def test_rule_needs_three_points_a_band():
    bands = {0: (np.array([0.3, 0.9]), np.array([3.0e9, 3.1e9])), 1: (np.array([0.3, 0.9]), np.array([2.96e9, 3.06e9]))}
    with pytest.raises(MeasureError):
        drift.rule_with_drift(bands, {0: -10e6})


def test_saved_drift_reads_back(tmp_path):
    path = tmp_path / "tt.csv"
    drift.save(path, 11, 0.6, {3: 3.0e9, 4: 2.96e9}, {3: 2.98e9, 4: 2.95e9})
    code, middle, cold, hot = drift.load(path)
    assert (code, middle) == (11, 0.6)
    assert drift.drifts(cold, hot) == {3: pytest.approx(-20e6), 4: pytest.approx(-10e6)}


def test_saved_drift_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.load(tmp_path / "missing.csv")
    path = tmp_path / "ss.csv"
    path.write_text("band,code,vtune_v,f_cold_hz,f_hot_hz\n3,14,0.57,2.9e9,oops\n")
    with pytest.raises(MeasureError):
        drift.load(path)
    path.write_text("band,code,vtune_v,f_cold_hz,f_hot_hz\n3,14,0.57,2.9e9,nan\n")
    with pytest.raises(MeasureError):
        drift.load(path)
