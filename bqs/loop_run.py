"""make loop: the whole deck from its own tuning point with a phase error for 40 reference cycles."""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from bqs import loop_bench, measure, model_loop, plots
from bqs.decks import T_REF, figure
from bqs.lock_cycles import LOOP_CYCLES, lock_run, predicted_moduli
from bqs.whole_deck import LoopBenchError


def long_run(corner, probe, offset, plot=None):
    """make loop: the whole deck from the tuning point with a phase error for LOOP_CYCLES cycles; the frequency
    error of the last ten, the phase error table and the lock plot."""
    figures, detail, data, (ref_edges, predicted), cpu = lock_run(corner, probe, 0, LOOP_CYCLES, offset, "loop")
    t = data["time"]
    ref = detail["ref"]
    # the predicted lead carries the offset, which is the loop's phase error at the start
    loop_error = detail["phase"] - (predicted[:ref.size] - ref_edges[:ref.size]) + offset
    vtune = np.interp(ref, t, data["v(xtop.vtune)"])
    t0 = ref_edges[0] - T_REF / 2
    windows = model_loop.window_errors(t, data["v(oip)"], data["v(oin)"], t0, LOOP_CYCLES, corner.f_target)
    moduli = predicted_moduli(predicted, corner.f_target)[:ref.size]
    model_loop.write_tables(corner.folder, ref, detail["phase"], moduli, loop_error, windows, vtune)
    last = measure.freq_error_ppm(t, data["v(oip)"], data["v(oin)"], t0 + (LOOP_CYCLES - 10) * T_REF,
                                  t0 + LOOP_CYCLES * T_REF, corner.f_target)
    figure("start_error_ps", (loop_error[0]) * 1e12)
    figure("last_ten_freq_error_ppm", last)
    figure("count_errors", figures["count_errors"])
    figure("power_mw", figures["power_mw"])
    figure("loop_run_cpu_minutes", cpu / 60)
    if plot:
        plot_run(corner.folder, plot)
    return cpu


def plot_run(folder, path):
    """Lock transient of a run folder: loop phase error and vtune against reference cycle."""
    table = Path(folder) / "phase_error.csv"
    if not table.is_file():
        raise FileNotFoundError(f"{table}: no loop run there")
    with table.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise LoopBenchError(f"{table}: no cycles")
    try:
        cycles = [int(row["cycle"]) for row in rows]
        error = [float(row["less_swing_and_lead_ps"]) for row in rows]
        vtune = [float(row["vtune_v"]) for row in rows]
    except (KeyError, ValueError) as problem:
        raise LoopBenchError(f"{table}: cannot read ({problem})") from None
    plots.lock_transient(cycles, error, vtune, path)


def run(arguments):
    """The loop bench's steps up to the locked lead, then the long run."""
    corner = loop_bench.prepared(arguments.corner, arguments.dir, arguments.nint, arguments.frac)
    corner, bands = loop_bench.preset(loop_bench.amplitude_code(corner))
    corner, fit, probe = loop_bench.tuning_point(corner, bands)
    corner = loop_bench.pump_and_lead(corner, fit, bands)
    long_run(corner, probe, arguments.offset_ps * 1e-12, arguments.plot)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--nint", type=int, default=loop_bench.NINT)
    parser.add_argument("--frac", type=float, default=loop_bench.FRAC)
    parser.add_argument("--offset-ps", type=float, default=50.0, help="start phase error of the loop run")
    parser.add_argument("--plot", help="write the loop run's lock transient to this PNG")
    parser.add_argument("--dir")
    parser.add_argument("--replot", metavar="FOLDER", help="only redraw --plot from an earlier run folder")
    arguments = parser.parse_args()
    try:
        if arguments.replot:
            plot_run(arguments.replot, arguments.plot or "lock.png")
        else:
            arguments.dir = arguments.dir or str(loop_bench.ROOT / "build" / "loop" /
                                                 f"{arguments.corner}-{arguments.nint}-{arguments.frac}")
            run(arguments)
    except loop_bench.ERRORS as error:
        sys.exit(f"make loop: {error}")


if __name__ == "__main__":
    main()
