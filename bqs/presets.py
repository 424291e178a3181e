"""Band and locked vtune for a target frequency, from the oscillator's f(vtune, band) table."""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VCO_MODEL = ROOT / "model" / "vco.va"
REFERENCE = 125e6
WINDOW_LOW = 0.30             # V above vss
WINDOW_HEADROOM = 0.30        # V below vdd


class PresetError(ValueError):
    pass


def tuning_csv(corner):
    return ROOT / "doc" / f"qvco_tuning_{corner}.csv"


def model_parameters(path=VCO_MODEL):
    """Default parameter values of the Verilog-A oscillator, by name."""
    path = Path(path)
    if not path.is_file():
        raise PresetError(f"{path}: no oscillator model")
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", path.read_text())
    return {name: float(value) for name, value in found}


def model_table(vdd, path=VCO_MODEL, points=61):
    """band -> (vtune array, frequency array in Hz) from the oscillator model's polynomial."""
    values = model_parameters(path)
    missing = [name for name in [f"f{band}" for band in range(8)] + ["kvco", "kcurve", "vcentre"]
               if name not in values]
    if missing:
        raise PresetError(f"{path}: parameters {', '.join(missing)} not found")
    vtune = np.linspace(0.0, vdd, points)
    offset = vtune - values["vcentre"]
    return {band: (vtune, values[f"f{band}"] + values["kvco"] * offset + values["kcurve"] * offset ** 2)
            for band in range(8)}


def _column(header, *keys):
    for key in keys:
        for index, name in enumerate(header):
            if name.strip().lower() == key:
                return index
    for key in keys:
        for index, name in enumerate(header):
            if name.strip().lower().startswith(key):
                return index
    raise PresetError(f"no column for {keys[0]} in header {', '.join(header)}")


def read_table(path):
    """band -> (vtune, frequency in Hz) from a CSV with band, vtune and frequency columns.

    The frequency column may be in GHz, MHz or Hz, as its name says (f_ghz, freq_mhz, f_hz).
    """
    path = Path(path)
    if not path.is_file():
        raise PresetError(f"{path}: no tuning table")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].lstrip().startswith("#")]
    if len(rows) < 3:
        raise PresetError(f"{path}: no data rows")
    header = [name.strip().lower() for name in rows[0]]
    band_at = _column(header, "band")
    vtune_at = _column(header, "vtune", "v_tune")
    frequency_at = _column(header, "f_ghz", "freq_ghz", "f_mhz", "freq_mhz", "f_hz", "freq_hz", "f", "freq",
                           "frequency")
    name = header[frequency_at]
    scale = 1e9 if "ghz" in name else 1e6 if "mhz" in name else 1.0 if "hz" in name else None
    if scale is None:
        raise PresetError(f"{path}: frequency column {name!r} gives no unit")
    table = {}
    for number, row in enumerate(rows[1:], 2):
        try:
            band = int(row[band_at])
            vtune = float(row[vtune_at])
            frequency = float(row[frequency_at]) * scale
        except (ValueError, IndexError):
            raise PresetError(f"{path}:{number}: cannot read {','.join(row)!r}") from None
        table.setdefault(band, []).append((vtune, frequency))
    result = {}
    for band, points in table.items():
        points.sort()
        vtune, frequency = (np.array(column) for column in zip(*points))
        if vtune.size < 2 or np.any(np.diff(vtune) <= 0) or np.any(np.diff(frequency) <= 0):
            raise PresetError(f"{path}: band {band} needs two or more points with frequency rising with vtune")
        result[band] = (vtune, frequency)
    return result


def table(corner, vdd):
    """The measured table when the qvco bench has written one, otherwise the model's."""
    path = tuning_csv(corner)
    if path.is_file():
        return read_table(path), str(path.relative_to(ROOT))
    return model_table(vdd), str(VCO_MODEL.relative_to(ROOT))


def preset(target, bands, vdd):
    """Band and vtune for a target frequency in Hz: the band whose vtune is nearest the window centre.

    Fails when no band reaches the target inside the tuning window.
    """
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    centre = (low + high) / 2
    choices = []
    for band, (vtune, frequency) in sorted(bands.items()):
        if not frequency[0] <= target <= frequency[-1]:
            continue
        needed = float(np.interp(target, frequency, vtune))
        if low <= needed <= high:
            choices.append((abs(needed - centre), band, needed))
    if not choices:
        raise PresetError(f"no band reaches {target / 1e9:.6f} GHz with vtune from {low:.2f} to {high:.2f} V")
    _, band, needed = min(choices)
    return band, needed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=float, required=True, help="NINT + FRAC")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()
    try:
        bands, source = table(arguments.corner, arguments.vdd)
        band, vtune = preset(arguments.n * REFERENCE, bands, arguments.vdd)
    except PresetError as error:
        sys.exit(f"preset: {error}")
    print(f"target {arguments.n * REFERENCE / 1e9:.6f} GHz from {source}: band {band}, vtune {vtune:.4f} V")


if __name__ == "__main__":
    main()
