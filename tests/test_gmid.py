import math
from pathlib import Path

import pytest

from tools import gmid

ROOT = Path(__file__).resolve().parent.parent
RAW = {"ids": 2e-4, "gm": 2e-3, "gds": 1e-4, "cgg": 4e-15, "cgsol": 3e-15, "cgdol": 3e-15, "vth": 0.4, "fug": 3.18e10}


def log_text(skip=None, pmos_sign=-1):
    lines = ["Circuit: gm/id sweep"]
    for device in gmid.DEVICES:
        sign = pmos_sign if device.endswith("pmos") else 1
        for length_index in range(len(gmid.LENGTHS)):
            for drain_index in range(len(gmid.DRAIN)):
                for step in gmid.GATE_STEPS:
                    if (device, length_index, drain_index, step) == skip:
                        continue
                    values = dict(RAW, ids=sign * RAW["ids"] * (1 + step), vth=sign * RAW["vth"])
                    fields = " ".join(f"{values[name]:g}" for name in gmid.QUANTITIES)
                    lines.append(f"ROW {device} {length_index} {drain_index} {step} {fields}")
    return "\n".join(lines) + "\n"


def test_deck_has_every_device_with_junctions():
    deck = gmid.deck()
    devices = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(devices) == 2 * len(gmid.LENGTHS) * len(gmid.DRAIN)
    for line in devices:
        for name in ("as=", "ad=", "ps=", "pd="):
            assert name in line
    assert "xn_4_2 dn2 gn 0 0 sg13_lv_nmos w=10u l=1u" in deck
    assert "xp_0_0 dp0 gp 0 0 sg13_lv_pmos w=10u l=0.13u" in deck
    assert "vdp2 dp2 0 -1.2" in deck


def test_parse_places_rows_and_derive_known_answer():
    tables = gmid.parse(log_text())
    row = next(r for r in tables["sg13_lv_nmos"] if r["l_um"] == 0.3 and r["vds"] == 0.6 and r["vgs"] == 0.5)
    assert row["ids"] == pytest.approx(2e-4 * 26)
    derived = gmid.derive(dict(row, ids=2e-4))
    assert derived["id_per_w"] == pytest.approx(2e-5)
    assert derived["gm_id"] == pytest.approx(10.0)
    assert derived["gm_gds"] == pytest.approx(20.0)
    assert derived["ft_ghz"] == pytest.approx(2e-3 / (2 * math.pi * 10e-15) / 1e9)
    assert derived["vth"] == pytest.approx(0.4)


def test_pmos_magnitudes():
    tables = gmid.parse(log_text())
    derived = gmid.derive(tables["sg13_lv_pmos"][0])
    assert derived["id_per_w"] > 0 and derived["vth"] == pytest.approx(0.4)


def test_missing_row_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse(log_text(skip=("sg13_lv_pmos", 2, 1, 30)))


def test_garbled_row_fails():
    text = log_text().replace("ROW sg13_lv_nmos 0 0 5 ", "ROW sg13_lv_nmos 0 0 5 x", 1)
    with pytest.raises(gmid.TableError):
        gmid.parse(text)
    with pytest.raises(gmid.TableError):
        gmid.parse("")


def test_zero_current_fails():
    with pytest.raises(gmid.TableError):
        gmid.derive(dict(RAW, ids=0.0, l_um=0.13, vds=0.3, vgs=0.1))


def test_write_read_round_trip(tmp_path):
    rows = [gmid.derive(dict(RAW, l_um=0.13, vds=0.6, vgs=0.6))]
    path = tmp_path / "table.csv"
    gmid.write(path, "sg13_lv_nmos", "tt", rows)
    back = gmid.read(path)
    assert back[0]["gm_id"] == pytest.approx(10.0, rel=1e-3)
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(gmid.TableError):
        gmid.read(path)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_committed_tables(device):
    path = ROOT / "doc" / "gmid" / f"{device}_tt.csv"
    rows = gmid.read(path)
    assert len(rows) == len(gmid.LENGTHS) * len(gmid.DRAIN) * len(gmid.GATE_STEPS)
    assert path.stat().st_size < 100_000
    strong = next(r for r in rows if r["l_um"] == 0.13 and r["vds"] == 0.6 and r["vgs"] == 0.6)
    assert 6 < strong["gm_id"] < 14
    weak = next(r for r in rows if r["l_um"] == 0.13 and r["vds"] == 0.6 and r["vgs"] == 0.2)
    assert weak["gm_id"] > strong["gm_id"]
