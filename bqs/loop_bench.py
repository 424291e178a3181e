"""Closed loop on transistors at one corner: tuning point, locked lead, then the whole deck."""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from bqs import mash, measure, model_loop, plots, presets, qvco_bench, spice
from bqs.decks import digital, preamble, pwl_lines, run_deck, supply, word_sources

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "mash111.so"

T_REF = 8e-9
NINT = 24
FRAC = 0.371
START_OFFSET = -100e-12       # start lead minus locked lead
STEP = 300e-12                # reference delay from the step cycle on
WINDOW_FIRST = 50             # first cycle of the ten-cycle window that the figures read
STEP_CYCLE = 60
CYCLES = 66
# The operating point of the whole deck converges only at the start-up bias, so every deck starts there with a kick
# in the right sequence, moves to the running bias at T_RUN and releases the cross pair at LOOP_SEQ. The gate bias
# keeps settling for about 100 ns after that (the cores' 10 kohm into 10.5 pF).
LOOP_SEQ = 30e-9
PRE_CYCLES = 10               # length of the open-loop pre-run, in reference cycles
SETTLE = LOOP_SEQ + 10e-9     # cross pair released and quadrature settled before cycle 0
STEPS_PER_CYCLE = 50
TRIM_MID = 16
ICP_CODE = 6
VTUNE_POINTS = (0.45, 0.60, 0.75)
PLATEAU = 10e-9
FIRST_PLATEAU = LOOP_SEQ + 26e-9
MEASURE = 6e-9               # end of each plateau that is measured


class LoopBenchError(RuntimeError):
    pass


def max_step(f_target):
    return 1 / f_target / STEPS_PER_CYCLE


# TUNING POINT

# Without the divider, its bias currents still need their diodes, or the operating point fails.
LOADS_WITHOUT_DIVIDER = """xload_idiv idiv idiv 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xload_idum idum idum 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u"""

def solve_vtune(volts, frequencies, target):
    """vtune at which a quadratic through the plateaus meets the target, and the mean gain.

    The root is None when the frequency does not rise with vtune or the target lies more than
    0.3 V beyond the plateaus.
    """
    volts, frequencies = np.asarray(volts, dtype=float), np.asarray(frequencies, dtype=float)
    if volts.size < 3 or volts.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise LoopBenchError(f"tuning plateaus {frequencies} at {volts} V can't be read")
    kvco = (frequencies[-1] - frequencies[0]) / (volts[-1] - volts[0])
    if np.any(np.diff(frequencies) <= 0):
        return None, kvco
    fit = np.polyfit(volts, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if volts[0] - 0.3 <= root <= volts[-1] + 0.3]
    # the quadratic's other root lies far outside, so the nearest one to the middle plateau is the crossing
    return (min(inside, key=lambda root: abs(root - volts[1])) if inside else None), kvco


def tuning_deck(folder, corner, band, code, f_target, divider=True):
    """The oscillator with every load it has in the loop, vtune stepped through plateaus after the start sequence."""
    level = "synth_vco" if divider else "synth_tank"
    ports = ("ip in qp qn vtune bb0 bb1 bb2 vb2 vb3 seq itail amphi iqbuf idiv idum pb0 pb1 pb2 pb3 div oip oin oqp oqn "
             "vtune vlow vhigh qclk qchop qsel qen qout qseqok vdd 0" if divider else
             "ip in qp qn vtune bb0 bb1 bb2 vb2 vb3 seq itail amphi iqbuf oip oin oqp oqn vtune vlow vhigh qclk qchop qsel "
             "qen qout qseqok vdd 0")
    points, time = [], 0.0
    for index, volts in enumerate(VTUNE_POINTS):
        length = FIRST_PLATEAU if index == 0 else PLATEAU
        points += [(time + (0 if index == 0 else 0.5e-9), volts), (time + length, volts)]
        time += length
    pwl = " ".join(f"{t * 1e9:.3f}n {v:.4f}" for t, v in points)
    step = max_step(f_target)
    text = preamble(folder, corner, f"bitquadsynth tuning point, {'loop loads' if divider else 'no divider load'}")
    text += f"""
{supply()}
{digital('en', 'en', 1)}
{word_sources('trim', TRIM_MID, 5)}
{word_sources('icp', ICP_CODE, 4)}
{word_sources('bb', band, 3)}
{word_sources('amp', code, 4)}
{qvco_bench.start_sequence(qvco_bench.T_RUN, LOOP_SEQ)}
{word_sources('pb', NINT - 16, 4)}
{digital('qen', 'qen', 0)}
{digital('qclk', 'qclk', 0)}
{digital('qchop', 'qchop', 0)}
{digital('qsel', 'qsel', 0)}
vtune vtune 0 pwl({pwl})
xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow vhigh
+ iref_cp itail iqbuf idiv idum bias
xsynth {ports} {level}
{'cload_div div 0 10f' if divider else LOADS_WITHOUT_DIVIDER}
{qvco_bench.kicks("right")}
.option method=trap klu
.control
tran {step * 1e12:.4f}p {time * 1e9 + 0.2:.3f}n 0 {step * 1e12:.4f}p
set wr_singlescale
set wr_vecnames
wrdata {'tune' if divider else 'tune_nodiv'}.txt v(ip) v(in) v(vtune)
.endc
.end
"""
    return text


def tuning_point(folder, corner, band, code, f_target, divider=True):
    """vtune that puts the band on the target, from three plateaus at the loop's time step."""
    name = "tune.sp" if divider else "tune_nodiv.sp"
    data, cpu = run_deck(folder, name, tuning_deck(folder, corner, band, code, f_target, divider),
                         ["v(ip)", "v(in)", "v(vtune)"])
    t = data["time"]
    frequencies, time = [], 0.0
    for index, _ in enumerate(VTUNE_POINTS):
        length = FIRST_PLATEAU if index == 0 else PLATEAU
        stop = time + length
        frequencies.append(measure.mean_frequency(t, data["v(ip)"], data["v(in)"], stop - MEASURE, stop))
        time = stop
    vtune, kvco = solve_vtune(VTUNE_POINTS, frequencies, f_target)
    if vtune is None and not np.all(np.diff(frequencies) > 0):
        raise LoopBenchError(f"band {band}: frequency {np.array(frequencies) / 1e9} GHz does not rise with vtune")
    return vtune, frequencies, kvco, cpu


# LOCKED LEAD

def lead_from_charges(points):
    """Lead at which the net pump charge a cycle is zero, and the pump current, from two (lead, charge) points."""
    (lead_a, charge_a), (lead_b, charge_b) = points
    if not lead_b > lead_a:
        raise LoopBenchError(f"leads {lead_a:.3e} s and {lead_b:.3e} s must rise")
    icp = (charge_b - charge_a) / (lead_b - lead_a)
    if not icp > 0:
        raise LoopBenchError(f"pump charge {charge_a:.3e} C, {charge_b:.3e} C does not rise with lead")
    return lead_a - charge_a / icp, icp


def lead_deck(folder, corner, vtune, leads, code=0):
    """refbuf, pfd and pump with out held at the locked vtune, one lead a pair of reference cycles."""
    ref_edges, div_edges, cycle = [], [], 0
    for lead in leads:
        for _ in range(4):
            edge = 20e-9 + cycle * T_REF
            ref_edges.append(edge)
            div_edges.append(edge + lead)
            cycle += 1
    stop = 20e-9 + cycle * T_REF
    text = preamble(folder, corner, "bitquadsynth locked lead, refbuf pfd chargepump")
    text += f"""
{supply()}
{reference_source(ref_edges, 'ref_source', stop)}
rref ref_source ref_in 50
xref ref_in ref vdd 0 refbuf
{divider_source(div_edges, 'div_source', stop)}
xdivbuf div div_source vdd 0 sg13g2_buf_2
{digital('en', 'en', 1)}
{word_sources('trim', TRIM_MID, 5)}
{word_sources('icp', ICP_CODE, 4)}
{word_sources('amp', code, 4)}
{digital('run', 'run', 1)}
xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow vhigh
+ iref_cp itail iqbuf idiv idum bias
vtail_load itail 0 0
viqbuf_load iqbuf 0 0
vidiv_load idiv 0 0
vidum_load idum 0 0
xpfd ref div en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iref_cp out vdd 0 chargepump
vout out 0 {vtune:.5f}
.option method=trap klu
.control
tran 2p {stop * 1e9:.3f}n 0 5p
set wr_singlescale
set wr_vecnames
wrdata lead.txt v(ref) v(div) i(vout)
.endc
.end
"""
    return text


def locked_lead(folder, corner, vtune, code=0):
    """Zero of the net pump charge per cycle against the ref to div lead, and Icp from its slope."""
    # The tail code only sets the current that the bias block sends into vtail_load here.
    leads = (0.5e-9, 1.1e-9)
    data, cpu = run_deck(folder, "lead.sp", lead_deck(folder, corner, vtune, leads, code), ["v(ref)", "v(div)", "i(vout)"])
    t, vdd = data["time"], spice.corners()[corner]["vdd"]
    ref = measure.edge_times(t, data["v(ref)"], vdd / 2)
    div = measure.edge_times(t, data["v(div)"], vdd / 2)
    points = []
    for pair in range(len(leads)):
        cycle = pair * 4 + 3
        start = ref[cycle] - T_REF / 2
        window = (t >= start) & (t <= start + T_REF)
        # ngspice's source current flows in at the plus node, so pump charge into out is +i(vout)
        charge = np.trapezoid(data["i(vout)"][window], t[window])
        lead = div[np.argmin(np.abs(div - ref[cycle]))] - ref[cycle]
        points.append((lead, charge))
    lead, icp = lead_from_charges(points)
    return lead, icp, cpu


# SOURCES

def reference_source(edges, name, stop, vdd_name="vdd"):
    """Reference PWL that rests at mid supply, so the buffer's coupling capacitor starts centred.

    refbuf inverts, so each reference edge at the PFD follows a falling source edge.
    """
    ramp = 100e-12
    first = edges[0] - T_REF / 2
    points = [(0.0, "{vdd/2}"), (first - ramp, "{vdd/2}"), (first, "{vdd}")]
    for edge in edges:
        points += [(edge - ramp / 2, "{vdd}"), (edge + ramp / 2, "0"),
                   (edge + T_REF / 2 - ramp / 2, "0"), (edge + T_REF / 2 + ramp / 2, "{vdd}")]
    points = [point for point in points if point[0] <= stop + T_REF]
    return pwl_lines(name, points)


def divider_source(edges, name, stop):
    ramp = 60e-12
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - ramp / 2, "0"), (edge + ramp / 2, "{vdd}"),
                   (edge + T_REF / 2 - ramp / 2, "{vdd}"), (edge + T_REF / 2 + ramp / 2, "0")]
    return pwl_lines(name, [point for point in points if point[0] <= stop + T_REF])


# LOOP

def loop_deck(folder, corner, band, code, vtune, ref_edges, enable_time, stop, f_target, frac_code, waves):
    step = max_step(f_target)
    text = preamble(folder, corner, "bitquadsynth closed loop on transistors")
    text += f"""
{supply()}
{reference_source(ref_edges, 'ref_source', stop)}
rref ref_source ref_in 50
{digital('bias_en', 'bias_en', 1)}
vpfd_en pfd_en_drive 0 pwl(0 0 {enable_time * 1e9:.4f}n 0 {enable_time * 1e9 + 0.05:.4f}n {{vdd}})\nrpfd_en pfd_en_drive pfd_en 1k
{digital('hold', 'hold', 0)}
{word_sources('trim', TRIM_MID, 5)}
{word_sources('icp', ICP_CODE, 4)}
{word_sources('band', band, 3)}
{word_sources('amp', code, 4)}
{qvco_bench.start_sequence(qvco_bench.T_RUN, LOOP_SEQ)}
{digital('qd_en', 'qd_en', 0)}
{digital('qd_clk', 'qd_clk', 0)}
{digital('qd_chop', 'qd_chop', 0)}
{digital('qd_sel', 'qd_sel', 0)}
{model_loop.modulator(NINT, frac_code, None)}
xtop ref_in oip oin oqp oqn div p0 p1 p2 p3 band0 band1 band2 trim0 trim1 trim2 trim3 trim4
+ icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 bias_en run seq pfd_en hold qd_en qd_clk qd_chop qd_sel qd_out qd_seqok amphi vdd 0 bitquadsynth
ctx_ip oip 0 1f
ctx_in oin 0 1f
ctx_qp oqp 0 1f
ctx_qn oqn 0 1f
{qvco_bench.kicks("right", prefix="xtop.")}
.ic v(xtop.xlf.n1)={vtune:.5f} v(xtop.cpout)={vtune:.5f} v(xtop.vtune)={vtune:.5f}
.option method=trap klu
.control
tran {step * 1e12:.4f}p {stop * 1e9:.3f}n 0 {step * 1e12:.4f}p
set wr_singlescale
set wr_vecnames
wrdata {waves}.txt v(xtop.ip) v(xtop.in) v(xtop.ref) v(xtop.div) v(xtop.vtune) i(vsupply) v(ref_source)
.endc
.end
"""
    return text


WAVES = ["v(xtop.ip)", "v(xtop.in)", "v(xtop.ref)", "v(xtop.div)", "v(xtop.vtune)", "i(vsupply)",
         "v(ref_source)"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text.replace("=", ":"), flush=True)


def run(arguments):
    corner = arguments.corner
    folder = Path(arguments.dir).resolve()
    spice.prepare(folder, corner)
    vdd = spice.corners()[corner]["vdd"]
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM}: build it with make cosim")
    frac_code = mash.frac_code(arguments.frac)
    n = NINT + frac_code / mash.MODULUS
    f_target = n / T_REF
    cpu_total = 0.0
    if arguments.window_first + arguments.window_cycles > arguments.cycles:
        raise LoopBenchError(f"window from cycle {arguments.window_first} runs past the {arguments.cycles} cycles "
                             "of the run")

    middle = sum(qvco_bench.window(vdd)) / 2
    if corner not in arguments.loop_corners.split(","):
        # Only the pump's locked lead at mid-window; the tuning point and the loop come with the loop at this corner.
        lead, icp, _ = locked_lead(folder, corner, middle)
        figure("locked_lead_ns", lead * 1e9)
        figure("icp_ua", icp * 1e6)
        note(f"the loop is not run at {corner}: it is asked for at {arguments.loop_corners} only")
        return

    # AMPLITUDE CODE, chosen as the sequencer does before the band search
    code, cpu = qvco_bench.amplitude_code(folder, corner, qvco_bench.RESET_BAND, middle)
    cpu_total += cpu
    figure("amp_code", code)

    # TUNING POINT with the loop's loads
    bands, source = presets.table("tt", vdd)
    band, _ = presets.preset(f_target, bands, vdd)
    for _ in range(3):
        vtune, frequencies, kvco, cpu = tuning_point(folder, corner, band, code, f_target)
        cpu_total += cpu
        note(f"band {band}: {' '.join(f'{f / 1e9:.5f}' for f in frequencies)} GHz at vtune "
             f"{' '.join(f'{v:.2f}' for v in VTUNE_POINTS)} V")
        if vtune is not None and presets.WINDOW_LOW <= vtune <= vdd - presets.WINDOW_HEADROOM:
            break
        # The corner shifts every band alike, so the tt table less the measured shift picks the next band.
        shift = frequencies[1] - float(np.interp(VTUNE_POINTS[1], *bands[band]))
        try:
            following, _ = presets.preset(f_target - shift, bands, vdd)
        except presets.PresetError:
            following = band
        if following == band:
            higher = min(bands, key=lambda code: -np.mean(bands[code][1]))
            following = band + (1 if higher == max(bands) else -1) * (1 if f_target > frequencies[1] else -1)
        band = following
        if band not in bands:
            raise LoopBenchError(f"no band reaches {f_target / 1e9:.6f} GHz at {corner}")
    else:
        raise LoopBenchError(f"no band puts {f_target / 1e9:.6f} GHz inside the tuning window at {corner}")
    figure("band", band)
    figure("vtune_lock_v", vtune)
    figure("kvco_mhz_per_v", kvco / 1e6)
    if arguments.tuning_only:
        bare, _, _, cpu = tuning_point(folder, corner, band, code, f_target, divider=False)
        cpu_total += cpu
        if bare is None:
            raise LoopBenchError(f"band {band} does not reach the target without the divider load")
        figure("vtune_lock_no_divider_v", bare)
        figure("cpu_minutes", cpu_total / 60)
        return

    # LOCKED LEAD from pfd and pump
    lead, icp, cpu = locked_lead(folder, corner, vtune, code)
    cpu_total += cpu
    figure("locked_lead_ns", lead * 1e9)
    figure("icp_ua", icp * 1e6)

    # PRE-RUN, pfd disabled, for the divider's edges
    pre_edges = T_REF + np.arange(PRE_CYCLES) * T_REF
    pre_stop = (PRE_CYCLES + 0.5) * T_REF
    text = loop_deck(folder, corner, band, code, vtune, pre_edges, pre_stop + 1e-9, pre_stop, f_target, frac_code, "prerun")
    data, cpu = run_deck(folder, "prerun.sp", text, WAVES)
    cpu_total += cpu
    t = data["time"]
    div_edges = measure.edge_times(t, data["v(xtop.div)"], vdd / 2)
    ref_seen = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    source_falls = measure.edge_times(t, data["v(ref_source)"], vdd / 2, edge="fall")
    # The first divider edge comes from the flip-flops' start state, so it is dropped, and cycle 0 waits
    # until the oscillator has settled. The pump's sink droops the open filter until the PFD is enabled
    # half a period before cycle 0, so cycle 0 is kept early.
    skipped = 1 + int(np.count_nonzero(div_edges[1:] < SETTLE))
    kept = div_edges[skipped:]
    if kept.size < 4:
        raise LoopBenchError(f"pre-run gave {kept.size} divider edges after {SETTLE * 1e9:.0f} ns, need 4")
    gaps = np.diff(kept) * f_target
    measured = [int(round(gap)) for gap in gaps]
    if np.max(np.abs(gaps - np.round(gaps))) > 0.25:
        raise LoopBenchError(f"pre-run divider periods {np.round(gaps, 3)} are not whole oscillator cycles")
    delays = [ref_seen[np.argmin(np.abs(ref_seen - fall))] - fall for fall in source_falls[-3:]]
    buffer_delay = float(np.mean(delays))
    figure("refbuf_delay_ps", buffer_delay * 1e12)

    # REFERENCE EDGES for the main run
    count = arguments.cycles
    moduli = model_loop.moduli_sequence(NINT, frac_code, None, measured, count + 8, first_cycle=skipped)
    predicted = kept[0] + np.concatenate([[0], np.cumsum(moduli)])[:count] / f_target
    start = lead + arguments.offset_ps * 1e-12
    t0 = np.mean(predicted - np.arange(count) * T_REF) - start
    ref_edges = t0 + np.arange(count + 1) * T_REF
    if arguments.step_cycle > 0:
        ref_edges[arguments.step_cycle:] += STEP
    stop = t0 + (count + 0.5) * T_REF

    # MAIN RUN
    text = loop_deck(folder, corner, band, code, vtune, ref_edges - buffer_delay, t0 - T_REF / 2, stop, f_target,
                     frac_code, "loop")
    data, cpu = run_deck(folder, "loop.sp", text, WAVES)
    cpu_total += cpu
    t = data["time"]
    ref_seen = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    ref_seen = ref_seen[ref_seen >= t0 - T_REF / 4]
    div_seen = measure.edge_times(t, data["v(xtop.div)"], vdd / 2)
    if ref_seen.size < count:
        raise LoopBenchError(f"{ref_seen.size} reference edges in the run, expected {count}")
    error = measure.phase_error(ref_seen[:count], div_seen, T_REF)
    swing = predicted - np.arange(count) * T_REF
    loop_error = error - (swing - np.mean(swing)) - lead
    vtune_at = np.interp(ref_seen[:count], t, data["v(xtop.vtune)"])
    windows = model_loop.window_errors(t, data["v(xtop.ip)"], data["v(xtop.in)"], t0, count, f_target)
    model_loop.write_tables(folder, ref_seen[:count], error, moduli, loop_error, windows, vtune_at)

    # FIGURES
    first = arguments.window_first
    low, high = t0 + first * T_REF, t0 + (first + arguments.window_cycles) * T_REF
    ppm = measure.freq_error_ppm(t, data["v(xtop.ip)"], data["v(xtop.in)"], low, high, f_target)
    power = measure.mean_power(t, np.full_like(t, vdd), data["i(vsupply)"], low, high)
    figure("start_error_ps", loop_error[0] * 1e12)
    # The lock rows read ten cycles started in lock from a settling run, which this whole-deck run is not,
    # so its error goes under a name of its own, as a magnitude with the sign beside it.
    figure("whole_deck_freq_error_ppm", abs(ppm))
    figure("whole_deck_freq_error_signed_ppm", ppm)
    figure("power_mw", power * 1e3)
    figure("cpu_minutes", cpu_total / 60)
    if arguments.plot:
        plot_run(folder, arguments.plot)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--frac", type=float, default=float(os.environ.get("FRAC", FRAC)))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--offset-ps", type=float, default=START_OFFSET * 1e12)
    parser.add_argument("--step-cycle", type=int, default=STEP_CYCLE, help="cycle of the reference step, 0 for none")
    parser.add_argument("--window-first", type=int, default=WINDOW_FIRST,
                        help="first cycle of the window for the frequency error and power")
    parser.add_argument("--window-cycles", type=int, default=model_loop.WINDOW, help="length of that window")
    parser.add_argument("--tuning-only", action="store_true",
                        help="find the tuning point with and without the divider load, and stop")
    parser.add_argument("--loop-corners", default="tt,ss,ff",
                        help="corners at which the whole-deck loop runs after the tuning point and lead")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--replot", metavar="FOLDER", help="only redraw --plot from an earlier run folder")
    arguments = parser.parse_args()
    if arguments.replot:
        try:
            plot_run(arguments.replot, arguments.plot or "lock.png")
        except (LoopBenchError, FileNotFoundError) as error:
            sys.exit(f"loop bench: {error}")
        return
    if not arguments.dir:
        arguments.dir = str(ROOT / "build" / "loop" / f"{arguments.corner}-{arguments.frac}")
    try:
        run(arguments)
    except (LoopBenchError, spice.SimulationError, measure.MeasureError, presets.PresetError,
            model_loop.LoopRunError, FileNotFoundError) as error:
        sys.exit(f"loop bench: {error}")


if __name__ == "__main__":
    main()
