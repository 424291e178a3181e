"""QVCO frequency drift over temperature at a fixed band and vtune, and the vtune window margin when the band is
chosen cold and the loop holds lock while the die warms."""
import argparse
import csv
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqs import qvco_bench as bench
from bqs import spice
from bqs.measure import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "qvco_tuning_tt.csv"
TEMPS = (-40.0, 25.0, 125.0)
CORNER_POINTS = (("ff", -40.0), ("ss", 125.0))   # each corner at its own temperature and supply
EDGE = 0.30                    # window is 0.30 V to vdd - 0.30 V
CYCLES = 300                   # run length, nominal cycles; the bias nodes settle over about 50 ns
MEASURED = 20                  # cycles averaged
SETTLED_HZ = 0.3e6             # last two 20-cycle frequencies must agree


# TUNING TABLE

def read_table(path):
    """Tuning table as {band: (vtunes, frequencies in Hz)}, each band at increasing vtune."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or not {"band", "vtune_v", "f_ghz"} <= set(rows[0]):
        raise ValueError(f"{path}: needs the columns band, vtune_v and f_ghz")
    bands = {}
    try:
        for row in rows:
            bands.setdefault(int(row["band"]), []).append((float(row["vtune_v"]), float(row["f_ghz"]) * 1e9))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable row: {error}") from error
    table = {}
    for band, points in sorted(bands.items()):
        points.sort()
        v, f = np.array(points).T
        if v.size < 2 or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
            raise ValueError(f"{path}: band {band} needs two or more points, f rising with vtune")
        table[band] = (v, f)
    return table


def pick(table, target, centre):
    """Band and vtune (to 10 mV) that put target nearest the window centre, from the tuning table."""
    best = None
    for band, (v, f) in table.items():
        if f[0] <= target <= f[-1]:
            vtune = float(np.interp(target, f, v))
            if best is None or abs(vtune - centre) < abs(best[1] - centre):
                best = (band, vtune)
    if best is None:
        raise ValueError(f"{target / 1e9:.6f} GHz is in no band of the table")
    return best[0], round(best[1], 2)


# LINEAR TUNING AROUND A POINT

def line(v1, f1, v2, f2):
    """Tuning line (v1, f1, Kvco) through two points; f must rise with vtune."""
    if not all(np.isfinite([v1, f1, v2, f2])) or v1 == v2:
        raise ValueError("need two finite points at different vtune")
    k = (f2 - f1) / (v2 - v1)
    if k <= 0:
        raise ValueError(f"Kvco {k / 1e6:.1f} MHz/V is not positive")
    return (float(v1), float(f1), float(k))


def f_at(tuning, vtune):
    v0, f0, k = tuning
    return f0 + k * (vtune - v0)


def vtune_for(tuning, f):
    v0, f0, k = tuning
    return v0 + (f - f0) / k


def window_case(cold, hot, centre, offset, window):
    """Band locked cold with the target offset (Hz, signed) from the band centre, then held hot by vtune alone.

    Returns the target, the cold and hot lock vtune and the margin to the nearer window edge in V and in Hz
    (at the temperature where it is smallest); a negative margin means that vtune leaves the window.
    """
    low, high = window
    if not low < centre < high:
        raise ValueError(f"centre {centre} V is outside the window {low} to {high} V")
    target = f_at(cold, centre) + offset
    v_cold, v_hot = vtune_for(cold, target), vtune_for(hot, target)
    margin_v = min(min(v - low, high - v) for v in (v_cold, v_hot))
    margin_hz = min(min(target - f_at(t, low), f_at(t, high) - target) for t in (cold, hot))
    return dict(target=target, v_cold=v_cold, v_hot=v_hot, margin_v=margin_v, margin_hz=margin_hz)


# RUNS

def settled_frequency(t, vi, vq):
    """Frequency over the last MEASURED cycles and its change from the MEASURED cycles before, which must be
    within SETTLED_HZ."""
    f, _, _ = bench.quadrature(t, vi, vq, MEASURED)
    edges = crossings(t, vi, 0.0, "rise")
    if edges.size < 2 * MEASURED + 1:
        raise MeasureError(f"{edges.size} rising crossings, need {2 * MEASURED + 1}")
    before = MEASURED / (edges[-MEASURED - 1] - edges[-2 * MEASURED - 1])
    if abs(f - before) > SETTLED_HZ:
        raise MeasureError(f"not settled: {f / 1e9:.5f} GHz against {before / 1e9:.5f} GHz the cycles before")
    return f, f - before


def measure(root, corner, temp, band, vtune):
    folder = root / f"{corner}_T{temp:+.0f}_b{band}_vt{vtune:.2f}"
    spice.prepare(folder, corner, temp=temp)
    (folder / "qvco_case.spice").write_text(bench.case(vtune, band, CYCLES, "right"))
    spice.run(bench.DECK, folder)
    data = read_wrdata(folder / "qvco.dat", bench.NAMES)
    vi = data["v(ip)"] - data["v(in)"]
    vq = data["v(qp)"] - data["v(qn)"]
    return settled_frequency(data["time"], vi, vq)


def run_all(root, points, jobs):
    points = sorted(set(points))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda p: measure(root, *p), points))
    change = max(abs(c) for _, c in results)
    print(f"{len(points)} runs of {CYCLES} cycles, largest change between the last two {MEASURED}-cycle "
          f"frequencies {change / 1e3:.0f} kHz")
    return {p: f for p, (f, _) in zip(points, results)}


# REPORT

def plan(band, vtune, corners):
    """Runs for one band: fixed vtune and upper window edge at each temperature, neighbours' centres cold."""
    vdd = {name: corners[name]["vdd"] for name in corners}
    points = []
    for temp in TEMPS:
        points += [("tt", temp, band, vtune), ("tt", temp, band, round(vdd["tt"] - EDGE, 2))]
    for name, temp in CORNER_POINTS:
        points += [(name, temp, band, vtune), (name, temp, band, round(vdd[name] - EDGE, 2))]
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 7:
            points.append(("tt", TEMPS[0], neighbour, round(vdd["tt"] / 2, 2)))
    return points


def tuning_at(results, corners, corner, temp, band, vtune):
    top = round(corners[corner]["vdd"] - EDGE, 2)
    return line(vtune, results[(corner, temp, band, vtune)], top, results[(corner, temp, band, top)])


def report(results, corners, band, vtune):
    vdd = corners["tt"]["vdd"]
    centre, window = round(vdd / 2, 2), (EDGE, round(vdd - EDGE, 2))
    lines = {temp: tuning_at(results, corners, "tt", temp, band, vtune) for temp in TEMPS}
    cold, hot = lines[TEMPS[0]], lines[TEMPS[-1]]
    target = cold[1]
    print(f"\nband {band}, vtune {vtune:.2f} V, tt models at 1.2 V (schematic, estimated loads)")
    print("  temp C   f GHz      Kvco MHz/V  f - f(-40 C) MHz  vtune to hold f(-40 C) V")
    for temp in TEMPS:
        tuning = lines[temp]
        print(f"  {temp:+6.0f}   {tuning[1] / 1e9:.5f}   {tuning[2] / 1e6:6.1f}      {(tuning[1] - target) / 1e6:+7.2f}"
              f"           {vtune_for(tuning, target):.3f} ({vtune_for(tuning, target) - vtune:+.3f})")
    drift = hot[1] - cold[1]
    print(f"  drift -40 to 125 C at fixed vtune: {drift / 1e6:+.2f} MHz, {100 * drift / cold[1]:+.3f} %")

    for name, temp in CORNER_POINTS:
        tuning = tuning_at(results, corners, name, temp, band, vtune)
        same = lines[temp][1]
        print(f"  {name} models at {temp:+.0f} C, {corners[name]['vdd']} V: f {tuning[1] / 1e9:.5f} GHz, "
              f"Kvco {tuning[2] / 1e6:.1f} MHz/V, {(tuning[1] - same) / 1e6:+.2f} MHz from tt at {temp:+.0f} C")
    (fa, ta), (fb, tb) = CORNER_POINTS
    spread = results[(fb, tb, band, vtune)] - results[(fa, ta, band, vtune)]
    print(f"  {fa} {ta:+.0f} C to {fb} {tb:+.0f} C at fixed vtune (process, supply and temperature): "
          f"{spread / 1e6:+.2f} MHz, {100 * spread / results[(fa, ta, band, vtune)]:+.3f} %")

    print(f"  band chosen at -40 C, target half a band spacing from the band centre ({centre:.2f} V), "
          f"held to 125 C; window {window[0]:.2f} to {window[1]:.2f} V")
    worst = None
    for neighbour, sign in ((band - 1, +1), (band + 1, -1)):
        key = ("tt", TEMPS[0], neighbour, centre)
        if key not in results:
            continue
        spacing = abs(results[key] - f_at(cold, centre))
        case = window_case(cold, hot, centre, sign * spacing / 2, window)
        side = "above" if sign > 0 else "below"
        verdict = "stays in the window" if case["margin_v"] >= 0 else "LEAVES the window"
        print(f"    target {side} centre, spacing to band {neighbour} {spacing / 1e6:.1f} MHz: "
              f"{case['target'] / 1e9:.5f} GHz, vtune {case['v_cold']:.3f} V at -40 C, {case['v_hot']:.3f} V at "
              f"125 C, margin {case['margin_v'] * 1e3:+.0f} mV ({case['margin_hz'] / 1e6:+.1f} MHz), {verdict}")
        if worst is None or case["margin_v"] < worst["margin_v"]:
            worst = case
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--vtune", type=float, default=0.60)
    parser.add_argument("--target", type=float, help="also the band and vtune that put this frequency (Hz) "
                        "nearest the window centre in the tt tuning table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--dir", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    start = time.time()
    try:
        corners = spice.corners()
        cases = [(arguments.band, round(arguments.vtune, 2))]
        if arguments.target is not None:
            band, vtune = pick(read_table(arguments.table), arguments.target, round(corners["tt"]["vdd"] / 2, 2))
            print(f"{arguments.target / 1e9:.6f} GHz: band {band} at {vtune:.2f} V in the tt tuning table")
            cases.append((band, vtune))
        for band, vtune in cases:
            if not 0 <= band <= 7 or not EDGE <= vtune <= corners["tt"]["vdd"] - EDGE:
                raise ValueError(f"band {band} or vtune {vtune} V is outside the range")
        points = [p for band, vtune in cases for p in plan(band, vtune, corners)]
        results = run_all(Path(arguments.dir), points, arguments.jobs)
        worst = [report(results, corners, band, vtune) for band, vtune in cases]
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"drift failed: {error}")
    worst = [w for w in worst if w is not None]
    if worst:
        margin = min(w["margin_v"] for w in worst)
        print(f"\nworst window margin {margin * 1e3:+.0f} mV: vtune "
              f"{'stays in' if margin >= 0 else 'leaves'} the window")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(results)} runs, ngspice CPU {used.ru_utime + used.ru_stime:.0f} s, wall {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
