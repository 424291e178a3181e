"""Multi-modulus divider benches at a corner: moduli, supply current, clock input admittance, TSPC toggle rate and modulus bit timing."""
import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from bqs import spice
from bqs.measure import MeasureError, edge_times, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
F_IN = 3.0e9
MODULI = (16, 20, 24, 28, 31)
SETTLE = 20e-9  # start-up of the AC-coupled bias points
ADMITTANCE_CYCLES = 90
TIMING_EDGE = 1  # index of the output edge after which the bits change
COARSE_STEP = 0.5e-9
FINE_STEP = 0.1e-9
TOGGLE_RATES = (1.6e9, 2.0e9, 2.4e9, 2.8e9, 3.2e9)


def modulus_bits(modulus):
    """p0..p3 for a modulus of 16 to 31."""
    if not 16 <= modulus <= 31:
        raise ValueError(f"modulus {modulus} is outside 16 to 31")
    return tuple((modulus - 16) >> bit & 1 for bit in range(4))


def cycle_counts(edges, f_in, tolerance=0.05):
    """Input cycles between successive output edges, as integers. A count far from an integer raises."""
    counts = np.diff(np.asarray(edges, dtype=float)) * f_in
    if counts.size == 0:
        raise MeasureError("fewer than two output edges")
    if not np.all(np.isfinite(counts)) or np.any(counts <= 0):
        raise MeasureError("output edges are not finite and increasing")
    whole = np.rint(counts)
    off = np.flatnonzero(np.abs(counts - whole) > tolerance)
    if off.size:
        raise MeasureError(f"output period {counts[off[0]]:.3f} input cycles is not a whole number")
    return whole.astype(int)


def input_admittance(t, v, i, f, t_start, cycles):
    """Capacitance and conductance seen by a clock source at f, from the fundamental of v and i.

    i is the current flowing from the source into the input. The window is a whole number of cycles.
    """
    t = np.asarray(t, dtype=float)
    t_stop = t_start + cycles / f
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"admittance window {t_start:g} to {t_stop:g} s is outside the data")
    grid = np.linspace(t_start, t_stop, cycles * 200 + 1)
    rotor = np.exp(-2j * np.pi * f * grid)
    voltage = np.trapezoid(np.interp(grid, t, v) * rotor, grid)
    current = np.trapezoid(np.interp(grid, t, i) * rotor, grid)
    if abs(voltage) == 0:
        raise MeasureError("no clock at the input")
    admittance = current / voltage
    return admittance.imag / (2 * np.pi * f), admittance.real


def classify(counts, old, new):
    """Outcome of a bit change made in the cycle whose count is counts[0]: 'new', 'old' or 'wrong'.

    'new' needs counts new, new. 'old' needs old, new. Anything else is wrong, and a first count that is
    neither old nor new is wrong on its own.
    """
    if len(counts) >= 1 and counts[0] not in (old, new):
        return "wrong"
    if len(counts) < 2:
        raise MeasureError(f"{len(counts)} cycle counts after the change, need two")
    first, second = counts[0], counts[1]
    if first == new and second == new:
        return "new"
    if first == old and second == new:
        return "old"
    return "wrong"


def safe_window(outcomes):
    """Longest unbroken run of one outcome other than 'wrong', from a dict of delay to outcome.

    Returns its first delay, last delay and outcome. 'new' means the change counts in the cycle that
    starts at the output edge, 'old' that it counts one cycle later.
    """
    best, run = None, []
    for delay in sorted(outcomes):
        outcome = outcomes[delay]
        if outcome not in ("new", "old", "wrong"):
            raise MeasureError(f"unknown outcome {outcome!r} at {delay:g} s")
        if outcome == "wrong" or (run and outcomes[run[-1]] != outcome):
            run = []
        if outcome != "wrong":
            run.append(delay)
            if best is None or len(run) > len(best):
                best = list(run)
    if best is None:
        raise MeasureError("every delay gives a wrong modulus")
    return best[0], best[-1], outcomes[best[0]]


def edge_shape(t, v, supply, t_start):
    """Mean 20 to 80 % rise and fall times and mean high time of a CMOS signal after t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t_start
    t, v = t[keep], v[keep]
    low, mid, high = 0.2 * supply, 0.5 * supply, 0.8 * supply
    band = 0.1 * supply
    rise_low, rise_high = edge_times(t, v, low, "rise", band), edge_times(t, v, high, "rise", band)
    fall_high, fall_low = edge_times(t, v, high, "fall", band), edge_times(t, v, low, "fall", band)
    rise_mid, fall_mid = edge_times(t, v, mid, "rise", band), edge_times(t, v, mid, "fall", band)
    if min(rise_low.size, rise_high.size, fall_low.size, fall_high.size, rise_mid.size, fall_mid.size) < 2:
        raise MeasureError("fewer than two full output edges")
    rise = [rise_high[rise_high > edge][0] - edge for edge in rise_low[:-1]]
    fall = [fall_low[fall_low > edge][0] - edge for edge in fall_high[:-1]]
    highs = [fall_mid[fall_mid > edge][0] - edge for edge in rise_mid if np.any(fall_mid > edge)]
    if not highs:
        raise MeasureError("no falling edge after a rising edge")
    return {"out_rise_ps": round(float(np.mean(rise)) * 1e12, 1), "out_fall_ps": round(float(np.mean(fall)) * 1e12, 1),
            "out_high_ns": round(float(np.mean(highs)) * 1e9, 3)}


# RUNS

def _run(deck, folder, corner):
    spice.prepare(folder, corner)
    start = time.process_time()
    children = _child_cpu()
    spice.run(ROOT / "benches" / deck, folder)
    return _child_cpu() - children + time.process_time() - start


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main_bench(folder, corner):
    cpu = _run("mmd.sp", folder, corner)
    figures = {"cpu_s": round(cpu, 1)}
    for modulus in MODULI:
        data = read_wrdata(folder / f"mmd_n{modulus}", ["v(out)", "i(vdd)", "i(vckp)", "v(ckp)", "i(vckn)", "v(ckn)"])
        t = data["time"]
        edges = edge_times(t, data["v(out)"], 0.6)
        edges = edges[edges > SETTLE]
        counts = cycle_counts(edges, F_IN)
        if counts.size < 3 or np.any(counts != modulus):
            raise MeasureError(f"modulus {modulus}: counted {counts.tolist()}")
        figures[f"period_n{modulus}_ns"] = round(float(np.mean(np.diff(edges))) * 1e9, 4)
        window = (t >= edges[0]) & (t <= edges[-1])
        current = -np.trapezoid(data["i(vdd)"][window], t[window]) / (edges[-1] - edges[0])
        figures[f"supply_n{modulus}_ma"] = round(current * 1e3, 3)
        if modulus == 24:
            for side in ("ckp", "ckn"):
                c, g = input_admittance(t, data[f"v({side})"], -data[f"i(v{side})"], F_IN, SETTLE, ADMITTANCE_CYCLES)
                figures[f"cin_{side}_ff"] = round(c * 1e15, 2)
                figures[f"gin_{side}_us"] = round(g * 1e6, 2)
            figures["power_n24_mw"] = round((current + 100e-6) * 1.2 * 1e3, 3)
            figures.update(edge_shape(t, data["v(out)"], 1.2, SETTLE))
    return figures


def toggle_bench(folder, corner):
    figures = {}
    cpu = 0.0
    for rate in TOGGLE_RATES:
        for mode, (modin, p, ratio) in {"div2": (0, 0, 2), "div3": (1, 1, 3)}.items():
            spice.prepare(folder, corner)
            (folder / "tspc_case.spice").write_text(f".param fck={rate:g} modin={modin} pbit={p}\n")
            cpu += _run("mmd_tspc.sp", folder, corner)
            data = read_wrdata(folder / "tspc.txt", ["v(fo)"])
            edges = edge_times(data["time"], data["v(fo)"], 0.6)
            edges = edges[edges > 4 / rate]
            try:
                counts = cycle_counts(edges, rate)
                good = counts.size >= 4 and bool(np.all(counts == ratio))
            except MeasureError:
                good = False
            figures[f"toggle_{mode}_{rate / 1e9:g}ghz"] = "pass" if good else "fail"
    figures["cpu_s"] = round(cpu, 1)
    return figures


def timing_case(folder, corner, old, new, t_change, t_stop):
    (folder / "ptiming_case.spice").write_text(
        f".param nfrom={old} nto={new} tchange={t_change:.6e} tstop={t_stop:.6e}\n")
    cpu = _run("mmd_ptiming.sp", folder, corner)
    data = read_wrdata(folder / "ptiming.txt", ["v(out)"])
    return edge_times(data["time"], data["v(out)"], 0.6), cpu


def timing_bench(folder, corner):
    cpu = 0.0
    period = 24 / F_IN
    figures = {}
    for old, new in ((23, 24), (24, 23)):
        # The reference edge comes from a run that stays at the old modulus, because the edge times
        # depend on the modulus from the start.
        base, used = timing_case(folder, corner, old, old, 1.0, 4 * period)
        cpu += used
        t_edge = base[TIMING_EDGE]
        t_stop = t_edge + 2 * period + 1.0e-9
        figures[f"out_edge_{old}to{new}_ns"] = round(t_edge * 1e9, 3)
        outcomes = {}

        def trial(delay):
            nonlocal cpu
            key = round(delay * 1e10) / 1e10
            if key not in outcomes:
                edges, used = timing_case(folder, corner, old, new, t_edge + key, t_stop)
                cpu += used
                after = edges[edges > t_edge - period / 2]
                counts = cycle_counts(after, F_IN).tolist()
                # A cycle longer than both moduli runs past the end of the run, so it is wrong.
                if len(counts) < 2 and t_stop - after[-1] > max(old, new) / F_IN + 0.3e-9:
                    counts.append(0)
                if not counts:
                    raise MeasureError(f"no output edge after the change at {key * 1e9:+.1f} ns")
                outcomes[key] = classify(counts, old, new)
                print(f"{old}->{new} delay {key * 1e9:+.1f} ns counts {counts} {outcomes[key]}", flush=True)
            return outcomes[key]

        coarse = np.arange(-1.0e-9, 7.5e-9 + 1e-12, COARSE_STEP)
        for delay in coarse:
            trial(delay)
        for left, right in zip(coarse[:-1], coarse[1:]):
            if trial(left) != trial(right):
                for delay in np.arange(left + FINE_STEP, right - 1e-12, FINE_STEP):
                    trial(delay)
        start, end, outcome = safe_window(outcomes)
        tag = f"{old}to{new}"
        figures[f"latency_{tag}_cycles"] = 0 if outcome == "new" else 1
        figures[f"p_setup_{tag}_start_ns"] = round(start * 1e9, 2)
        figures[f"p_setup_{tag}_end_ns"] = round(end * 1e9, 2)
        figures[f"wrong_{tag}_ns"] = [round(d * 1e9, 2) for d, o in sorted(outcomes.items()) if o == "wrong"]
    if figures["latency_23to24_cycles"] != figures["latency_24to23_cycles"]:
        raise MeasureError("the two directions have different latencies")
    figures["p_setup_start_ns"] = max(figures["p_setup_23to24_start_ns"], figures["p_setup_24to23_start_ns"])
    figures["p_setup_end_ns"] = min(figures["p_setup_23to24_end_ns"], figures["p_setup_24to23_end_ns"])
    figures["cpu_s"] = round(cpu, 1)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("main", "tspc", "ptiming"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    arguments = parser.parse_args()
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = {"main": main_bench, "tspc": toggle_bench, "ptiming": timing_bench}[arguments.bench]
    try:
        figures = bench(folder, arguments.corner)
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"mmd {arguments.bench}: {error}")
    (folder / f"{arguments.bench}.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"mmd.{name} = {value}")


if __name__ == "__main__":
    main()
