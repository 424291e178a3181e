"""Band gain of the whole transistor deck, seven points a band, for every band that the presets choose for the budget's
targets (N from 23.4 to 24.6) at one corner."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqs import loop, measure, model_loop, presets, qvco_bench, spice
from bqs.decks import figure, note
from bqs.whole_deck import (LoopBenchError, corner_of, finished_open_run, measured_start, open_run,
                             operating_point, solved_point)

ROOT = Path(__file__).resolve().parent.parent
JOBS = 8                     # ngspice runs at once, one thread each

POINT_CYCLES = 6             # reference cycles of a point, as the tables were made
# Points 0.1 V apart at tt (0.09 at ss, 0.11 at ff): the tuning curve is an S, steepest near the window's middle, and
# a quadratic through the window's ends and middle read the gain there 7 to 13 % below the whole deck's secant.
POINTS = presets.WHOLE_POINTS


class KvcoBandsError(RuntimeError):
    pass


def point_vtunes(vdd, count=POINTS):
    """count vtunes spread evenly over the tuning window, its ends included."""
    low, high = qvco_bench.window(vdd)
    return tuple(round(float(volts), 3) for volts in np.linspace(low, high, count))


def served_bands(bands, vdd, targets=loop.TARGETS):
    """(target, band) for every target, the band chosen from the band table as the presets choose it."""
    try:
        return [(target, presets.preset(target, bands, vdd)[0]) for target in targets]
    except presets.PresetError as error:
        raise KvcoBandsError(str(error)) from None


def divider_setting(target):
    """NINT and FRAC that put the divider's output at the reference for an oscillator at target (Hz)."""
    n = target / presets.REFERENCE
    nint = math.floor(n + 1e-9)
    return nint, max(0.0, n - nint)


def frequency_of(f_target, error_ppm):
    return f_target * (1 + error_ppm * 1e-6)


# RUNS

def point_corner(corner_name, folder, band, code, target, vtune):
    nint, frac = divider_setting(target)
    corner = corner_of(corner_name, folder, nint, frac)
    # The PFD is off and the pump's output is held, so the table's code near the target only sets the pump's bias.
    corner.band, corner.code, corner.vtune = band, code, vtune
    corner.icp_code = loop.pump_code(loop.read_pump_codes(), target)
    return corner


def point(corner_name, folder, band, code, target, vtune, guess=None):
    """The whole deck at one vtune from its own held start, its divider at target: the tank's mean frequency over
    the read divider periods, the CPU seconds of the point's runs and its operating point. guess is another
    vtune's operating point, tried when both solves of its own fail.

    Every point solves its own operating point and held start, because the held values move with vtune (about 2 mV
    on the varactor gates for 60 mV at tt) and the window's ends lie 0.3 V from its middle.
    """
    corner = point_corner(corner_name, folder, band, code, target, vtune)
    spice.prepare(corner.folder, corner.name)
    corner.nodeset, cpu = operating_point(corner, guess)
    corner.state, more = measured_start(corner)
    error, _, last = open_run(corner, "point", vtune, POINT_CYCLES)
    frequency = frequency_of(corner.f_target, error)
    note(f"band {band} at {vtune:.3f} V: {frequency / 1e9:.6f} GHz ({error:+.0f} ppm from {target / 1e9:g} GHz), "
         f"CPU {cpu + more + last:.0f} s")
    return frequency, cpu + more + last, corner.nodeset


def finished_point(corner_name, folder, band, code, target, vtune):
    """The point as an earlier run of this command finished it in folder, read again from its waves: frequency,
    no CPU, operating point. None where the folder holds no finished point run."""
    corner = point_corner(corner_name, folder, band, code, target, vtune)
    if not (corner.folder / "point.txt").is_file():
        return None
    error = finished_open_run(corner, "point", POINT_CYCLES)
    frequency = frequency_of(corner.f_target, error)
    note(f"band {band} at {vtune:.3f} V: {frequency / 1e9:.6f} GHz ({error:+.0f} ppm from {target / 1e9:g} GHz), "
         f"read again from {corner.folder.name}/point.txt")
    return frequency, 0.0, solved_point(corner.folder, corner.vdd)


def nearest_guess(case, solved):
    """The operating point of the solved vtune nearest case's in the same band, or None."""
    band, vtune, _ = case
    near = [(abs(other - vtune), other) for other_band, other in solved if other_band == band]
    return solved[(band, min(near)[1])] if near else None


def measure_bands(corner_name, folder, code, jobs=JOBS, resume=False):
    """{(band, vtune): frequency} of every served band at POINTS vtunes over the window, and the CPU seconds.

    A point whose runs fail is run once more after the others, from the operating point of the nearest vtune that
    solved in its band; the failed attempt's CPU is not counted. With resume, a point that an earlier run finished in
    its folder is read again, not run, and its CPU is not counted either.
    """
    vdd = spice.corners()[corner_name]["vdd"]
    bands, source = presets.table(corner_name, vdd)
    served = {}
    for target, band in served_bands(bands, vdd):
        served.setdefault(band, target)
    note(f"bands {', '.join(f'{band} ({target / 1e9:g} GHz)' for band, target in served.items())} from {source}")
    if not model_loop.COSIM.is_file():
        raise FileNotFoundError(f"{model_loop.COSIM}: build it with make build")
    cases = [(band, vtune, target) for band, target in served.items() for vtune in point_vtunes(vdd)]
    where = {case: Path(folder) / f"b{case[0]}_{case[1] * 1e3:.0f}mv" for case in cases}
    results = {}
    if resume:
        for case in cases:
            finished = finished_point(corner_name, where[case], case[0], code, case[2], case[1])
            if finished:
                results[case] = finished
        note(f"{len(results)} of {len(cases)} points read again from finished runs, their CPU not counted")
    failed = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {case: pool.submit(point, corner_name, where[case], case[0], code, case[2], case[1])
                   for case in cases if case not in results}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (LoopBenchError, spice.SimulationError) as error:
                failed[case] = error
    solved = {(band, vtune): nodeset for (band, vtune, _), (_, _, nodeset) in results.items()}
    for case, error in failed.items():
        guess = nearest_guess(case, solved)
        if guess is None:
            raise error
        note(f"band {case[0]} at {case[1]:.3f} V failed ({error}), so it is run again from the operating point of "
             f"the nearest vtune that solved in its band")
        results[case] = point(corner_name, where[case], case[0], code, case[2], case[1], guess)
    found = {(band, vtune): results[(band, vtune, target)][0] for band, vtune, target in cases}
    return found, sum(cpu for _, cpu, _ in results.values())


# TABLE

def write_table(path, corner_name, found, code, command):
    """The band table in the qvco bench's format, checked to rise with vtune in every band."""
    rows = sorted((band, vtune, frequency) for (band, vtune), frequency in found.items())
    for (band, vtune, frequency), (next_band, next_vtune, next_frequency) in zip(rows, rows[1:]):
        if band == next_band and not next_frequency > frequency:
            raise KvcoBandsError(f"band {band}: {frequency / 1e9:.6f} GHz at {vtune:.3f} V and "
                                 f"{next_frequency / 1e9:.6f} GHz at {next_vtune:.3f} V do not rise")
    lines = [f"# generated by {command} (bqs/kvco_bands.py, corner {corner_name}, the whole deck open loop at amplitude "
             f"code {code}, {POINTS} points a band, each from its own held start, {POINT_CYCLES} reference cycles read "
             f"from the fourth divider edge, schematic)",
             "band,vtune_v,f_ghz"]
    lines += [f"{band},{vtune:.3f},{frequency / 1e9:.6f}" for band, vtune, frequency in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def compare(corner_name, whole, vdd):
    """Kvco at each target's locked vtune in the whole deck's table beside the band table's, printed."""
    bands = presets.read_table(presets.tuning_csv(corner_name))
    for target in loop.TARGETS:
        ours = loop.band_gain(whole, target, vdd)
        theirs = loop.band_gain(bands, target, vdd)
        note(f"{target / 1e9:g} GHz: band {ours['band']} at {ours['vtune_v']:.3f} V, Kvco {ours['kvco'] / 1e6:.1f} "
             f"MHz/V, count {ours['count_hz'] / 1e6:.1f} MHz; band table: band {theirs['band']} at "
             f"{theirs['vtune_v']:.3f} V, {theirs['kvco'] / 1e6:.1f} MHz/V ({ours['kvco'] / theirs['kvco'] - 1:+.1%})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, required=True, help="amplitude code, as the qvco bench kept it")
    parser.add_argument("--dir", help="run folder (default build/kvco/CORNER)")
    parser.add_argument("--out", help="table (default doc/kvco_whole_CORNER.csv)")
    parser.add_argument("--target", default="make kvco-bands", help="command named in the table's first line")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, {JOBS} at most")
    parser.add_argument("--resume", action="store_true",
                        help="read again each point that an earlier run finished in the run folder")
    arguments = parser.parse_args()
    folder = Path(arguments.dir or ROOT / "build" / "kvco" / arguments.corner).resolve()
    out = Path(arguments.out or presets.whole_csv(arguments.corner))
    try:
        if not 0 <= arguments.code <= 15:
            raise KvcoBandsError(f"amplitude code {arguments.code} is outside 0 to 15")
        found, cpu = measure_bands(arguments.corner, folder, arguments.code, arguments.jobs, arguments.resume)
        write_table(out, arguments.corner, found, arguments.code, arguments.target)
        vdd = spice.corners()[arguments.corner]["vdd"]
        compare(arguments.corner, presets.read_table(out), vdd)
    except (KvcoBandsError, LoopBenchError, presets.PresetError, loop.LoopError, spice.SimulationError,
            measure.MeasureError, FileNotFoundError) as error:
        sys.exit(f"kvco-bands: {error}")
    figure("cpu_minutes", cpu / 60)
    print(f"table in {out}")


if __name__ == "__main__":
    main()
