"""QVCO testbench driver: frequency, gain, quadrature, amplitude, current and start-up of one band, or the tuning of all bands."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bqs import spice
from bqs.measure import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "qvco.sp"
STEP = 5e-12                       # under 1/50 of the shortest period, 305 ps
PERIOD = 1 / 3.0e9                 # nominal cycle used to size runs by count
NAMES = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vsupply)"]
WINDOW = (0.30, 0.60, 0.90)
SWEEP = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90)


# WAVEFORM MEASURES

def cycle_peaks(t, v):
    """Peak of v in each cycle between rising zero crossings, as (times of the peaks, peaks)."""
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings, need three or more")
    index = np.searchsorted(t, edges)
    top = np.array([a + np.argmax(v[a:b]) for a, b in zip(index[:-1], index[1:])])
    return t[top], v[top]


def quadrature(t, vi, vq, cycles):
    """Frequency in Hz, phase of Q relative to I in degrees and differential amplitude over the last cycles.

    The phase is taken from rising zero crossings and wrapped to (-180, 180], so -90 means that I leads Q
    by a quarter cycle.
    """
    edges_i = crossings(t, vi, 0.0, "rise")
    edges_q = crossings(t, vq, 0.0, "rise")
    if edges_i.size < cycles + 1 or edges_q.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} rising crossings on I or Q")
    edges_i = edges_i[-(cycles + 1):]
    period = (edges_i[-1] - edges_i[0]) / cycles
    after = np.searchsorted(edges_q, edges_i[:-1])
    if after[-1] >= edges_q.size:
        after, edges_i = after[:-1], edges_i[:-1]
    delay = edges_q[after] - edges_i[:len(after)]
    phase = -360.0 * np.mean(delay) / period
    phase = (phase + 180.0) % 360.0 - 180.0
    if phase == -180.0:
        phase = 180.0
    _, peaks_i = cycle_peaks(t, vi)
    return 1.0 / period, phase, float(np.mean(peaks_i[-cycles:]))


def startup_time(t, v, cycles, share=0.9):
    """Time at which the cycle peak of v first reaches share of its mean over the last cycles."""
    times, peaks = cycle_peaks(t, v)
    final = np.mean(peaks[-cycles:])
    reached = np.flatnonzero(peaks >= share * final)
    return float(times[reached[0]]), float(final)


def phase_track(t, vi, vq):
    """Phase of Q relative to I in degrees for each I cycle, as (times, phases), wrapped to (-180, 180]."""
    edges_i = crossings(t, vi, 0.0, "rise")
    edges_q = crossings(t, vq, 0.0, "rise")
    if edges_i.size < 2 or edges_q.size < 1:
        raise MeasureError("too few crossings to track the phase")
    times, phases = [], []
    for start, stop in zip(edges_i[:-1], edges_i[1:]):
        after = np.searchsorted(edges_q, start)
        if after >= edges_q.size:
            break
        phase = -360.0 * (edges_q[after] - start) / (stop - start)
        phase = (phase + 180.0) % 360.0 - 180.0
        times.append(start)
        phases.append(180.0 if phase == -180.0 else phase)
    return np.array(times), np.array(phases)


def settle_time(times, phases, target, tolerance):
    """First time after which every phase stays within tolerance of target."""
    outside = np.flatnonzero(np.abs(np.asarray(phases) - target) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == len(phases) - 1:
        raise MeasureError(f"phase still more than {tolerance} deg from {target} deg at the end of the run")
    return float(times[outside[-1] + 1])


def gains(freqs, vtunes):
    """Kvco in Hz/V at the low and high end of the window and over the whole window."""
    f = np.asarray(freqs, dtype=float)
    v = np.asarray(vtunes, dtype=float)
    if f.size < 3 or f.size != v.size or np.any(np.diff(v) <= 0):
        raise ValueError("need three or more points at increasing vtune")
    return (f[1] - f[0]) / (v[1] - v[0]), (f[-1] - f[-2]) / (v[-1] - v[-2]), (f[-1] - f[0]) / (v[-1] - v[0])


# RUNS

def case(vtune, band, cycles, kick, fkick=3.0e9, vb2=0.65, vb3=0.65):
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [f".param vb2_v={vb2} vb3_v={vb3} band0_v={bits[0]} band1_v={bits[1]} band2_v={bits[2]}",
             f".param tstep={STEP:g} tstop={cycles * PERIOD:.4g}",
             f"vtune_s vtune_src 0 {vtune}"]
    if kick == "rest":
        # a 2 fC nudge on I only, so Q starts through the coupling
        lines.append("ikick ip in pulse(0 20u 0 20p 20p 100p 1)")
    elif kick == "right":
        lines.append(f"bkick_i ip in i = 1m*cos(2*pi*{fkick:g}*time)*(time < 2n ? 1 : 0)")
        lines.append(f"bkick_q qp qn i = 1m*sin(2*pi*{fkick:g}*time)*(time < 2n ? 1 : 0)")
    elif kick == "wrong":
        lines.append(f"bkick_i ip in i = 1m*cos(2*pi*{fkick:g}*time)*(time < 2n ? 1 : 0)")
        lines.append(f"bkick_q qp qn i = -1m*sin(2*pi*{fkick:g}*time)*(time < 2n ? 1 : 0)")
    else:
        raise ValueError(f"unknown kick {kick!r}")
    return "\n".join(lines) + "\n"


def simulate(folder, corner, text):
    folder = spice.prepare(folder, corner)
    (folder / "qvco_case.spice").write_text(text)
    spice.run(DECK, folder)
    data = read_wrdata(folder / "qvco.dat", NAMES)
    return data["time"], data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"], -data["i(vsupply)"]


def point(folder, corner, band, vtune, cycles=60, kick="right", fkick=3.0e9, vb2=0.65, vb3=0.65):
    t, vi, vq, supply = simulate(folder, corner, case(vtune, band, cycles, kick, fkick, vb2, vb3))
    f, phase, amplitude = quadrature(t, vi, vq, 20)
    current = float(np.mean(supply[t > t[-1] - 20 / f]))
    return dict(t=t, vi=vi, vq=vq, f=f, phase=phase, amplitude=amplitude, current=current)


def bench(corner, band, root):
    rows = []
    for vtune in WINDOW:
        kick = "rest" if vtune == 0.60 else "right"
        cycles = 150 if kick == "rest" else 60
        result = point(root / f"band{band}_vt{vtune:.2f}", corner, band, vtune, cycles, kick)
        if kick == "rest":
            result["startup"], _ = startup_time(result["t"], result["vi"], 20)
        rows.append(result)
    middle = rows[1]
    wrong = point(root / f"band{band}_wrong", corner, band, 0.60, 200, "wrong", middle["f"])
    times, phases = phase_track(wrong["t"], wrong["vi"], wrong["vq"])
    low, high, mean = gains([r["f"] for r in rows], WINDOW)

    print(f"qvco bench, corner {corner}, band {band} (band code 0 is the highest frequency)")
    for vtune, r in zip(WINDOW, rows):
        print(f"  f at vtune {vtune:.2f} V: {r['f'] / 1e9:.4f} GHz")
    print(f"  Kvco low end {low / 1e6:.1f} MHz/V, high end {high / 1e6:.1f} MHz/V, mean {mean / 1e6:.1f} MHz/V")
    print("  phase of Q relative to I, I leading is negative:")
    for vtune, r in zip(WINDOW, rows):
        sequence = "I leads Q" if r["phase"] < 0 else "Q leads I"
        print(f"    vtune {vtune:.2f} V: {r['phase']:.2f} deg ({sequence}), quadrature error {abs(r['phase']) - 90:+.2f} deg")
    print(f"  differential amplitude at 0.60 V: {middle['amplitude']:.3f} V peak")
    print(f"  supply current at 0.60 V: {middle['current'] * 1e3:.2f} mA")
    print(f"  start-up from rest to 90 % of final amplitude: {middle['startup'] * 1e9:.2f} ns")
    sequence = "I leads Q" if wrong["phase"] < 0 else "Q leads I"
    print(f"  started with Q leading I: settles at {wrong['phase']:.2f} deg ({sequence}), "
          f"f {wrong['f'] / 1e9:.4f} GHz")
    if phases[0] > 0 and wrong["phase"] < 0:
        print(f"  it starts at {phases[0]:.1f} deg and stays within 1 deg of -90 from "
              f"{settle_time(times, phases, -90.0, 1.0) * 1e9:.1f} ns")
    return rows, wrong


def trim(corner, band, root, step=0.005):
    """Quadrature error and frequency against vb2 - vb3 around the nominal gate bias, at vtune 0.60 V."""
    results = []
    for offset in (-step, 0.0, step):
        r = point(root / f"trim_b{band}_{offset * 1e3:+.0f}mV", corner, band, 0.60, 80, "right",
                  vb2=0.65 + offset / 2, vb3=0.65 - offset / 2)
        results.append(r)
        print(f"vb2 - vb3 = {offset * 1e3:+.0f} mV: phase {r['phase']:.3f} deg, f {r['f'] / 1e9:.5f} GHz", flush=True)
    slope = (results[2]["phase"] - results[0]["phase"]) / (2 * step * 1e3)
    shift = (results[2]["f"] - results[0]["f"]) / (2 * step * 1e3)
    print(f"quadrature error sensitivity {slope:.3f} deg/mV, frequency shift {shift / 1e3:.1f} kHz/mV of vb2 - vb3")
    for name, vb in (("vb2 and vb3 together", (0.655, 0.655)),):
        r = point(root / f"trim_b{band}_common", corner, band, 0.60, 80, "right", vb2=vb[0], vb3=vb[1])
        print(f"{name} +5 mV: f shift {(r['f'] - results[1]['f']) / 5e3:.1f} kHz/mV")


def tuning(corner, root, csv, png):
    table = []
    for band in range(8):
        for vtune in SWEEP:
            r = point(root / f"tune_b{band}_vt{vtune:.2f}", corner, band, vtune, 60, "right")
            table.append((band, vtune, r["f"], r["phase"], r["amplitude"], r["current"]))
            print(f"band {band} vtune {vtune:.2f} V: {r['f'] / 1e9:.4f} GHz, {r['phase']:.2f} deg", flush=True)
    with open(csv, "w") as out:
        out.write(f"# generated by bqs/qvco_bench.py (make tuning), corner {corner}, schematic with estimated loads\n")
        out.write("band,vtune_v,f_ghz,phase_deg,amplitude_v,supply_ma\n")
        for band, vtune, f, phase, amplitude, current in table:
            out.write(f"{band},{vtune:.2f},{f / 1e9:.5f},{phase:.2f},{amplitude:.4f},{current * 1e3:.3f}\n")
    plot(table, png, corner)
    summary(table)


def summary(table):
    bands = {}
    for band, vtune, f, *_ in table:
        bands.setdefault(band, []).append((vtune, f))
    spans = {}
    for band, points in sorted(bands.items()):
        points.sort()
        v = [p[0] for p in points]
        f = [p[1] for p in points]
        low, high, mean = gains(f, v)
        spans[band] = (min(f), max(f))
        print(f"band {band}: {min(f) / 1e9:.4f} to {max(f) / 1e9:.4f} GHz, width {(max(f) - min(f)) / 1e6:.1f} MHz, "
              f"Kvco {mean / 1e6:.1f} MHz/V mean, {low / 1e6:.1f} low end, {high / 1e6:.1f} high end")
    for band in sorted(spans)[:-1]:
        upper, lower = spans[band], spans[band + 1]
        overlap = lower[1] - upper[0]
        narrower = min(upper[1] - upper[0], lower[1] - lower[0])
        print(f"overlap of bands {band} and {band + 1}: {overlap / 1e6:.1f} MHz, {100 * overlap / narrower:.1f} %")


def plot(table, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(8):
        points = sorted((v, f) for b, v, f, *_ in table if b == band)
        axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], marker=".", label=f"band {band}")
    axes.axhspan(2.925, 3.075, color="0.85", label="2.925 to 3.075 GHz")
    axes.axvline(0.30, color="0.5", linestyle="--")
    axes.axvline(0.90, color="0.5", linestyle="--", label="tuning window")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"QVCO tuning, {corner}, schematic")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--dir", default=str(ROOT / "build" / "qvco"))
    parser.add_argument("--tuning", action="store_true")
    parser.add_argument("--trim", action="store_true", help="sensitivity to vb2 - vb3 at vtune 0.60 V")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "qvco_tuning_tt.csv"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "plots" / "tuning_tt.png"))
    arguments = parser.parse_args()
    root = Path(arguments.dir)
    try:
        if arguments.trim:
            trim(arguments.corner, arguments.band, root / f"trim-{arguments.corner}")
        elif arguments.tuning:
            tuning(arguments.corner, root / f"tuning-{arguments.corner}", arguments.csv, arguments.png)
        else:
            if not 0 <= arguments.band <= 7:
                raise ValueError(f"band {arguments.band} is outside 0 to 7")
            bench(arguments.corner, arguments.band, root / f"bench-{arguments.corner}")
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"qvco bench failed: {error}")


if __name__ == "__main__":
    main()
