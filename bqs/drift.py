"""QVCO drift over temperature at a fixed band and amplitude code, and the band and drift rule with that drift, at
every corner's process and supply."""
import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bqs import presets, qvco_bench, spice
from bqs.measure import MeasureError
from bqs.oscillator import rule_margin

ROOT = Path(__file__).resolve().parent.parent
COLD, HOT = -40.0, 125.0


def drifts(cold, hot):
    """Frequency change of each band from cold to hot, for the bands run at both."""
    missing = sorted(set(cold) ^ set(hot))
    if missing or not cold:
        raise MeasureError(f"bands {missing} were run at one temperature only" if missing else "no bands")
    return {band: hot[band] - cold[band] for band in sorted(cold)}


def rule_with_drift(table, drift, count_error=qvco_bench.COUNT_ERROR):
    """The rule's worst margin and band over the corner's band table, with the largest drift of any band."""
    bands = {band: tuple(frequency) for band, (_, frequency) in table.items()}
    if any(len(values) != 3 for values in bands.values()):
        raise MeasureError("the band table needs f at the window's ends and middle for every band")
    worst = max(abs(value) for value in drift.values())
    margin, band, _ = rule_margin(bands, worst, count_error)
    return margin, band, worst


def corner_drift(root, corner):
    """The code is chosen cold and kept, as the sequencer keeps it while the die warms."""
    vdd = spice.corners()[corner]["vdd"]
    low, high = qvco_bench.window(vdd)
    middle = round((low + high) / 2, 3)
    cold_folder = spice.prepare(root / f"{corner}_cold", corner, temp=COLD)
    hot_folder = spice.prepare(root / f"{corner}_hot", corner, temp=HOT)
    code, _ = qvco_bench.amplitude_code(cold_folder, corner, qvco_bench.RESET_BAND, middle, temp=COLD)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(qvco_bench.band_run, folder, corner, middle, code, None, temp=temp)
                for folder, temp in ((cold_folder, COLD), (hot_folder, HOT))]
        (cold, _), (hot, _) = (run.result() for run in runs)
    return code, middle, cold, hot


def report(corner, code, middle, cold, hot):
    table = presets.read_table(presets.tuning_csv(corner))
    change = drifts(cold, hot)
    margin, band, worst = rule_with_drift(table, change)
    print(f"{corner}, {spice.corners()[corner]['vdd']} V, code {code} chosen at {COLD:.0f} C, vtune {middle:.2f} V:")
    for code_, value in change.items():
        print(f"  band {code_}: {cold[code_] / 1e9:.4f} GHz at {COLD:.0f} C, {hot[code_] / 1e9:.4f} GHz at {HOT:.0f} C, "
              f"drift {value / 1e6:+.1f} MHz")
    print(f"  rule margin with the largest drift ({worst / 1e6:.1f} MHz) over the band table in "
          f"{presets.tuning_csv(corner).relative_to(ROOT)}: {margin / 1e6:+.1f} MHz in band {band}")
    return margin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="tt, ss or ff, repeat for more (default all three)")
    parser.add_argument("--dir", default=str(ROOT / "build" / "drift"))
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "ss", "ff"]
    start = time.time()
    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            results = list(pool.map(lambda corner: corner_drift(Path(arguments.dir).resolve(), corner), corners))
        margins = [report(corner, *result) for corner, result in zip(corners, results)]
    except (spice.SimulationError, MeasureError, presets.PresetError, qvco_bench.QvcoBenchError) as error:
        sys.exit(f"drift failed: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst rule margin {min(margins) / 1e6:+.1f} MHz; ngspice CPU {used.ru_utime + used.ru_stime:.0f} s, "
          f"wall {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
