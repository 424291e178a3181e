"""Low-frequency capacitance on vtune of the oscillating core at a corner, and its quadratic fit."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqs import netlist, presets, qvco_bench, spice, whole_deck
from bqs.decks import (cells_file, digital, header_file, preamble, pwl_lines, run_deck, supply, transient,
                       word_sources)
from bqs.measure import MeasureError, crossings
from bqs.oscillator import amplitude_single_ended, mean_over

ROOT = Path(__file__).resolve().parent.parent
POINTS = 7
JOBS = 2
TARGET = 3.0e9               # the default band is the one that serves this
KICK_HZ = 3.0e9
SWING_STOP = 6.2e-9
SWING_WINDOW = (3e-9, 6e-9)
AC_HZ = 1e3                  # 1 / (2 pi RC) of the slowest varactor gate is 3.5 MHz
REPLAY_STEP = 2e-12
REPLAY_GAP = 0.2e-9          # ramp from one point's levels to the next
OTHER_FLOOR = -0.02          # share of the rest capacitance that the copies may exceed it by

# DIRECT CHECK
DIRECT_STEP = 0.02
DIRECT_AT = 5e-9
DIRECT_SETTLE = 5 * 46e-9    # five time constants of the slowest varactor gate
DIRECT_TAIL = 10e-9
DIRECT_TRACE = 10e-9

CORE = qvco_bench.CORE


class CvtuneError(RuntimeError):
    pass


# NETLIST

def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined, comments dropped and case folded."""
    try:
        cells = netlist.read_subcircuits(text)
    except netlist.NetlistError as error:
        raise CvtuneError(f"cells netlist: {error}") from None
    if name not in cells:
        raise CvtuneError(f"no complete subcircuit {name} in the cells netlist")
    return cells[name].lines


def varactors(text):
    """(instance, gate node, instance parameters) of every rfmode MOS varactor of qvco_core with drain and source
    on vtune."""
    found = []
    for line in subcircuit(text, "qvco_core"):
        tokens = line.split()
        if len(tokens) < 6 or tokens[5].lower() != "sg13_lv_nmos":
            continue
        if tokens[1] == tokens[3] == "vtune" and re.search(r"\brfmode=1\b", line):
            found.append((tokens[0], tokens[2], " ".join(tokens[6:])))
    if not found:
        raise CvtuneError("qvco_core holds no rfmode varactor on vtune")
    unknown = [gate for _, gate, _ in found if gate not in whole_deck.SLOW_NODES]
    if unknown:
        raise CvtuneError(f"varactor gates {', '.join(unknown)} have no bias node in the running start")
    return found


# DECKS

def oscillator_lines(folder, corner, band, code, title):
    """The oscillator with every tank load, the bias block, the running bias, seq low and a fixed amplitude code."""
    return [preamble(folder, corner, title), supply(), digital("en", "en", 1),
            word_sources("trim", qvco_bench.TRIM_MID, 5), digital("run", "run", 1), digital("seq", "seq", 0),
            digital("byp", "byp", 0),
            *[digital(name, name, 0) for name in ("qen", "qclk", "qchop", "qsel")],
            word_sources("bb", band, 3), word_sources("amp", code, 4), qvco_bench.bias_lines(None),
            "xsynth ip in qp qn vtune bb0 bb1 bb2 vb2 vb3 seq byp itail amphi iqbuf idiv idum",
            "+ oip oin oqp oqn vtune vlow vhigh qclk qchop qsel qen qout seqok vdd 0 synth_load"]


def swing_deck(folder, corner, band, code, vtune, state, stop, name, waves, step_at=None):
    """The oscillator from a running start, vtune held by the bench, or stepped by DIRECT_STEP at step_at."""
    if step_at is None:
        source = f"vvtune vtune 0 {vtune:.4f}"
    else:
        source = (f"vvtune vtune 0 pwl(0 {vtune:.4f} {step_at * 1e9:.4f}n {vtune:.4f} "
                  f"{step_at * 1e9 + 0.1:.4f}n {vtune + DIRECT_STEP:.4f})")
    lines = oscillator_lines(folder, corner, band, code, f"bitquadsynth C(vtune), {name}")
    lines += [source, whole_deck.running_start(state, KICK_HZ, ""), transient(qvco_bench.STEP, stop, name, waves)]
    return "\n".join(lines)


def copies_deck(folder, corner, found, vtunes, levels):
    """Copies of every varactor with the gate held at its rest level, and at each vtune point the AC capacitance of
    all of them on vtune at AC_HZ."""
    lines = ["bitquadsynth C(vtune), varactor copies at rest", f".include {header_file(folder, corner)}"]
    for point, vtune in enumerate(vtunes):
        for index, (_, _, parameters) in enumerate(found):
            name = f"{point}_{index}"
            lines += [f"vg{name} g{name} 0 {levels[point][index]:.6f}",
                      f"xcopy{name} t{name} g{name} t{name} 0 sg13_lv_nmos {parameters}",
                      f"vt{name} t{name} 0 dc {vtune:.4f} ac 1"]
    lines += [".control", "op", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for point, vtune in enumerate(vtunes):
        total = " + ".join(f"i(vt{point}_{index})" for index in range(len(found)))
        lines += [f"let c{point} = -imag({total})/(2*pi*{AC_HZ:g})", f"echo \"copies {vtune:.4f} $&c{point}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def replay_deck(folder, corner, found, segments):
    """Copies of every varactor driven by the core's own waveforms: each gate by its recorded swing and vtune by each
    point's level in turn, with REPLAY_GAP of ramp between points. segments holds (vtune, times from 0, waveform of
    each gate). Returns the deck and each point's window."""
    gates, levels, windows, start = [[] for _ in found], [], [], 0.0
    for vtune, times, waveforms in segments:
        begin = start + REPLAY_GAP
        levels += [(begin, f"{vtune:.4f}"), (begin + times[-1], f"{vtune:.4f}")]
        for points, waveform in zip(gates, waveforms):
            points += [(time, f"{value:.6f}") for time, value in zip(begin + times, waveform)]
        windows.append((begin, begin + times[-1]))
        start = begin + times[-1]
    levels.insert(0, (0.0, f"{segments[0][0]:.4f}"))
    lines = ["bitquadsynth C(vtune), varactor copies on the core's waveforms", f".include {header_file(folder, corner)}",
             pwl_lines("tcopy", levels)]
    for index, ((_, _, parameters), points) in enumerate(zip(found, gates)):
        lines += [pwl_lines(f"g{index}", [(0.0, points[0][1])] + points),
                  f"xcopy{index} tcopy g{index} tcopy 0 sg13_lv_nmos {parameters}"]
    lines.append(transient(REPLAY_STEP, start + REPLAY_STEP, "replay", ["i(vtcopy)"]))
    return "\n".join(lines), windows


def rest_deck(folder, corner, band, code, vtunes, gates):
    """The loaded oscillator at rest: at every vtune its gate levels and the AC capacitance on vtune at AC_HZ."""
    lines = oscillator_lines(folder, corner, band, code, "bitquadsynth C(vtune) at rest")
    lines.append(f"vvtune vtune 0 dc {vtunes[0]:.4f} ac 1")
    lets = [f"let g{index} = v({CORE}.{gate})" for index, gate in enumerate(gates)]
    lines += [".control", "foreach level " + " ".join(f"{vtune:.4f}" for vtune in vtunes),
              "alter vvtune dc = $level", "op", *lets,
              "echo \"gates $level " + " ".join(f"$&g{index}" for index in range(len(gates))) + "\"",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let c = -imag(i(vvtune))/(2*pi*{AC_HZ:g})",
              "echo \"rest $level $&c\"", "destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def echoed(log, key, width):
    """Rows of floats echoed as 'key first values...', each with width values after the first."""
    rows = []
    for line in log.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != key:
            continue
        try:
            values = [float(token) for token in tokens[1:]]
        except ValueError:
            raise CvtuneError(f"echoed line is not numeric: {line.strip()!r}") from None
        if len(values) != width + 1 or not all(np.isfinite(values)):
            raise CvtuneError(f"echoed line has {len(values)} values, expected {width + 1}: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise CvtuneError(f"no '{key}' lines in the log")
    return np.array(rows)


# MEASURES

def window_points(vdd, count=POINTS):
    low, high = qvco_bench.window(vdd)
    return [round(float(value), 3) for value in np.linspace(low, high, count)]


def whole_cycles(t, vp, vn, start, stop):
    """First and last rising crossing of vp - vn inside start to stop, with three whole cycles or more between."""
    edges = crossings(t, np.asarray(vp) - np.asarray(vn), 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles between {start:g} and {stop:g} s, need three")
    return float(edges[0]), float(edges[-1])


def settled_swing(t, gate, bias, span):
    """A gate's waveform over the span of whole cycles, with its cycle mean moved onto its bias node's mean, as
    (times from the span's start, waveform, offset taken out). Once the core has settled no mean current flows in
    the gate resistor, so the gate's mean sits on its bias node whatever the run's start left on it."""
    start, stop = span
    offset = mean_over(t, np.asarray(gate) - np.asarray(bias), start, stop)
    # samples closer than two femtoseconds could print as one PWL time
    inside = (t > start + 2e-15) & (t < stop - 2e-15)
    times = np.concatenate([[start], t[inside], [stop]])
    times = times[np.concatenate([[True], np.diff(times) > 2e-15])]
    return times - start, np.interp(times, t, gate) - offset, offset


def segment_charges(t, current, windows):
    """Mean over each window of the charge a source has delivered into the circuit, from its current in ngspice's
    sign (positive into its plus node)."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    delivered = -np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
    return np.array([mean_over(t, delivered, start, stop) for start, stop in windows])


def capacitance(vtunes, charges, rest, copies):
    """C(vtune) on the oscillating core: the slope of the varactors' cycle-mean charge, plus what the whole
    oscillator holds at rest beyond its varactor copies. Returns it and that rest part."""
    vtunes, charges = np.asarray(vtunes, dtype=float), np.asarray(charges, dtype=float)
    if vtunes.size < 3 or vtunes.shape != charges.shape or np.any(np.diff(vtunes) <= 0):
        raise CvtuneError(f"{charges.size} charges at {vtunes.size} vtunes, need three or more at rising vtune")
    other = np.asarray(rest, dtype=float) - np.asarray(copies, dtype=float)
    if np.any(other < OTHER_FLOOR * np.asarray(rest)):
        raise CvtuneError(f"the varactor copies hold {np.max(-other) * 1e12:.3f} pF more than the whole oscillator "
                          "at rest: the copies do not match the core")
    return np.gradient(charges, vtunes, edge_order=2) + other, other


def fit(points, vcentre):
    """Least-squares C(v) = cv0 + cv1 (v - vcentre) + cv2 (v - vcentre)^2 over (vtune, farads) points."""
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise CvtuneError("points must be (vtune, farads) pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3:
        raise CvtuneError(f"need three or more (vtune, farads) pairs, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.unique(table[:, 0]).size != table.shape[0]:
        raise CvtuneError("points must be finite, at distinct vtune")
    cv2, cv1, cv0 = np.polyfit(table[:, 0] - vcentre, table[:, 1], 2)
    return {"cv0": float(cv0), "cv1": float(cv1), "cv2": float(cv2)}


# RUNS

def start_offsets(folder, corner, band, code, vtune, state, name):
    waves = whole_deck.start_waves("")
    text = swing_deck(folder, corner, band, code, vtune, state, whole_deck.START_RUN, name, waves)
    data, cpu = run_deck(folder, f"{name}.sp", text, waves)
    return whole_deck.start_offsets(data, "", *whole_deck.START_WINDOW), cpu


def running_state(folder, corner, band, code, vtune):
    """The slow nodes' settled values from a free start and one held at its offsets, as the loop bench takes them."""
    free, cpu = start_offsets(folder, corner, band, code, vtune, {}, "start")
    held, more = start_offsets(folder, corner, band, code, vtune,
                               {name: value - offset for name, (value, offset) in free.items()}, "start_held")
    return whole_deck.refined_state(free, held), cpu + more


def swing_run(folder, corner, band, code, vtune, state, gates):
    name = f"swing_{vtune * 1e3:.0f}mv"
    waves = sorted(set(whole_deck.start_waves("")) | {f"v({CORE}.{gate})" for gate in gates})
    data, _ = run_deck(folder, f"{name}.sp", swing_deck(folder, corner, band, code, vtune, state, SWING_STOP, name,
                                                         waves), waves)
    return data


def measure(folder, corner, band, code, count=POINTS, jobs=JOBS):
    """C(vtune) of the oscillating core as [(vtune_v, farads)], with the tanks at the amplitude of code in band."""
    points, _ = measure_details(folder, corner, band, code, count, jobs)
    return points


def measure_details(folder, corner, band, code, count=POINTS, jobs=JOBS):
    folder = spice.prepare(Path(folder).resolve(), corner)
    vdd = spice.corners()[corner]["vdd"]
    vtunes = window_points(vdd, count)
    found = varactors(cells_file(folder).read_text())
    gates = [gate for _, gate, _ in found]

    def at_rest():
        (folder / "rest.sp").write_text(rest_deck(folder, corner, band, code, vtunes, gates))
        log = spice.run(folder / "rest.sp", folder, "rest.log")
        levels, rest = echoed(log, "gates", len(gates)), echoed(log, "rest", 1)
        check_points(("gate levels", levels), ("rest capacitance", rest))
        (folder / "copies.sp").write_text(copies_deck(folder, corner, found, vtunes, levels[:, 1:]))
        copies = echoed(spice.run(folder / "copies.sp", folder, "copies.log"), "copies", 1)
        check_points(("copies", copies))
        return rest[:, 1], copies[:, 1]

    def check_points(*tables):
        for name, rows in tables:
            if rows.shape[0] != len(vtunes) or not np.allclose(rows[:, 0], vtunes, atol=1e-4):
                raise CvtuneError(f"the rest runs gave {name} at {rows[:, 0]}, not at {vtunes}")

    # The slow nodes start where they settle at mid-window for every point, as they sit at the loop's frequencies.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        small = pool.submit(at_rest)
        state, _ = running_state(folder, corner, band, code, vtunes[len(vtunes) // 2])
        runs = [pool.submit(swing_run, folder, corner, band, code, vtune, state, gates) for vtune in vtunes]
        rest, copies = small.result()
        records = [run.result() for run in runs]

    segments, details = [], []
    for vtune, data in zip(vtunes, records):
        t = data["time"]
        span = whole_cycles(t, data["v(ip)"], data["v(in)"], *SWING_WINDOW)
        waveforms, offsets = [], []
        for gate in gates:
            bias = data[f"v({whole_deck.node_path(whole_deck.SLOW_NODES[gate], '')})"]
            times, waveform, offset = settled_swing(t, data[f"v({CORE}.{gate})"], bias, span)
            waveforms.append(waveform)
            offsets.append(offset)
        segments.append((vtune, times, waveforms))
        residual = whole_deck.start_offsets(data, "", *span)
        details.append({"vtune_v": vtune, "gate_offset_v": max(offsets, key=abs),
                        "core_offset_v": max((residual[name][1] for name in ("gip", "gin", "gqp", "gqn", "mt")), key=abs),
                        "amplitude_v": amplitude_single_ended(t, data["v(ip)"], np.array(span))})
    text, windows = replay_deck(folder, corner, found, segments)
    data, _ = run_deck(folder, "replay.sp", text, ["i(vtcopy)"])
    charges = segment_charges(data["time"], data["i(vtcopy)"], windows)
    farads, other = capacitance(vtunes, charges, rest, copies)
    for detail, value, at_rest_value, beyond in zip(details, farads, rest, other):
        detail.update(farads=float(value), rest_farads=float(at_rest_value), other_farads=float(beyond))
    return [(vtune, float(value)) for vtune, value in zip(vtunes, farads)], details


def direct(folder, corner, band, code, vtune, jobs=JOBS):
    """The capacitance from vtune to vtune + DIRECT_STEP read as charge five gate time constants after the step,
    against a run held at vtune from the same running start, and its course after the step as (s, farads)."""
    folder = spice.prepare(Path(folder).resolve(), corner)
    state, _ = running_state(folder, corner, band, code, vtune)
    stop = DIRECT_AT + DIRECT_SETTLE + DIRECT_TAIL
    starts = np.arange(DIRECT_AT + 0.5e-9, stop - DIRECT_TAIL - 2e-9, DIRECT_TRACE)
    spans = [(SWING_WINDOW[0], DIRECT_AT)] + [(start, start + 2e-9) for start in starts] + [(stop - DIRECT_TAIL, stop)]
    waves = ["v(ip)", "v(in)", "i(vvtune)"]

    def one(name, step_at):
        text = swing_deck(folder, corner, band, code, vtune, state, stop, name, waves, step_at)
        data, _ = run_deck(folder, f"{name}.sp", text, waves)
        t = data["time"]
        windows = [whole_cycles(t, data["v(ip)"], data["v(in)"], *span) for span in spans]
        return segment_charges(t, data["i(vvtune)"], windows)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        held, stepped = pool.submit(one, "direct_held", None), pool.submit(one, "direct_step", DIRECT_AT)
        change = stepped.result() - held.result()
    farads = (change - change[0]) / DIRECT_STEP
    return float(farads[-1]), [(start + 1e-9 - DIRECT_AT, float(value)) for start, value in zip(starts, farads[1:-1])]


# TABLE

def write_table(path, points, details, heading):
    lines = [f"# {heading}", "vtune_v,c_pf,rest_pf"]
    lines += [f"{vtune:.3f},{farads * 1e12:.4f},{detail['rest_farads'] * 1e12:.4f}"
              for (vtune, farads), detail in zip(points, details)]
    Path(path).write_text("\n".join(lines) + "\n")


def default_band(corner, vdd):
    try:
        band, _ = presets.preset(TARGET, presets.read_table(presets.tuning_csv(corner)), vdd)
    except presets.PresetError as error:
        raise CvtuneError(f"no band for {TARGET / 1e9:g} GHz at {corner}: {error}") from None
    return band


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, required=True, help="amplitude code of the corner")
    parser.add_argument("--band", type=int, help="band, by default the one that serves 3.0 GHz in the band table")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--out", help="write the table here")
    parser.add_argument("--target", default="bqs/cvtune.py", help="command named in the table's first line")
    parser.add_argument("--direct", type=float, metavar="VTUNE",
                        help="only the direct check: a vtune step read five gate time constants later")
    arguments = parser.parse_args()
    folder = Path(arguments.dir or ROOT / "build" / "cvtune" / arguments.corner)
    started = qvco_bench.cpu_seconds()
    try:
        vdd = spice.corners()[arguments.corner]["vdd"]
        band = default_band(arguments.corner, vdd) if arguments.band is None else arguments.band
        if not 0 <= band <= 7 or not 0 <= arguments.code <= 15:
            raise CvtuneError(f"band {band} or amplitude code {arguments.code} is out of range")
        if arguments.direct is not None:
            farads, trace = direct(folder, arguments.corner, band, arguments.code, arguments.direct)
            for after, value in trace:
                print(f"after the step {after * 1e9:6.1f} ns: {value * 1e12:.4f} pF")
            figure(f"direct_pf_{arguments.direct + DIRECT_STEP / 2:.3f}", farads * 1e12)
        else:
            points, details = measure_details(folder, arguments.corner, band, arguments.code, arguments.points)
            print(f"{'vtune':>6} {'C pF':>7} {'rest pF':>8} {'other pF':>9} {'amp V':>6} {'gate mV':>8} "
                  f"{'core mV':>8}")
            for detail in details:
                print(f"{detail['vtune_v']:>6.3f} {detail['farads'] * 1e12:>7.4f} {detail['rest_farads'] * 1e12:>8.4f} "
                      f"{detail['other_farads'] * 1e12:>9.4f} {detail['amplitude_v']:>6.3f} "
                      f"{detail['gate_offset_v'] * 1e3:>+8.1f} {detail['core_offset_v'] * 1e3:>+8.1f}")
            if arguments.out:
                write_table(arguments.out, points, details,
                            f"generated by {arguments.target} (bqs/cvtune.py, corner {arguments.corner}, band {band}, "
                            f"amplitude code {arguments.code}, schematic with the loop's tank loads)")
    except (CvtuneError, MeasureError, whole_deck.LoopBenchError, spice.SimulationError, OSError) as error:
        sys.exit(f"cvtune: {error}")
    figure("cpu_minutes", (qvco_bench.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    main()
