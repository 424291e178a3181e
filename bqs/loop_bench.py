"""Closed loop on transistors at one corner: tuning point, locked lead, then the whole deck."""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from bqs import mash, measure, model_loop, oscillator, plots, presets, qvco_bench, spice
from bqs.decks import digital, preamble, pwl_lines, run_deck, supply, transient, word_sources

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


def oscillator_controls(band, code):
    """Static controls of the oscillator decks: bias enable, trim, band, amplitude code, the divider's word for
    modulus 24 and the detector held off."""
    return "\n".join([digital("en", "en", 1), word_sources("trim", TRIM_MID, 5), word_sources("icp", ICP_CODE, 4),
                      word_sources("bb", band, 3),
                      word_sources("amp", code, 4), word_sources("pb", NINT - 16, 4)]
                     + [digital(name, name, 0) for name in ("qen", "qclk", "qchop", "qsel")])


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
{oscillator_controls(band, code)}
{qvco_bench.start_sequence(qvco_bench.T_RUN, LOOP_SEQ)}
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


# RUNNING START

# Nodes biased through a resistor and AC-coupled to a tank, with the node that biases each. Once the tanks swing,
# each settles back to its bias node's mean, because no mean current flows in the resistor, but that takes 20 ns
# (varactor gates) to 2.4 us (the tail mirror's filter).
TANKS = ("ip", "in", "qp", "qn")
SLOW_NODES = {"gip": "vb2", "gin": "vb2", "gqp": "vb3", "gqn": "vb3", "mt": "itail",
              **{f"v{tap}{tank}": bias for tank in TANKS for tap, bias in ((1, "vdd"), (2, "vo2"), (3, "vo3"))}}
START_RUN = 8e-9             # open-loop run from the operating point that measures each slow node's offset
# The offsets are read once the tank amplitude has settled (about 3 ns) and before the varactor gates' 20 to 46 ns
# recovery has taken much of them back.
START_WINDOW = (3e-9, 7e-9)
KICK = 3e-3                  # drive on each tank at the running start, A
KICK_CYCLES = 3              # oscillator cycles of that drive


def node_path(name, top):
    """A slow node or bias node as the deck names it, top the path of the synthesiser's level ('' or 'xtop.')."""
    ports = {"vb2": f"{top}vb2", "vb3": f"{top}vb3", "itail": f"{top}itail", "vdd": "vdd"}
    return ports.get(name, f"{top}xsynth.xtank.xvco.xcore.{name}")


def start_waves(top):
    names = sorted(set(SLOW_NODES) | set(SLOW_NODES.values()))
    return [f"v({top}{tank})" for tank in TANKS] + [f"v({node_path(name, top)})" for name in names]


def running_start(state, f_target, top=""):
    """.ic lines for the slow nodes (none for an empty state), and a short drive on both tanks in the right
    sequence.

    No uic: the operating point is solved with these nodes held, so the kit capacitors' internal nodes and every
    node that is not held start consistent with them.
    """
    missing = [name for name in SLOW_NODES if name not in state]
    if state and missing:
        raise LoopBenchError(f"running start has no {', '.join(missing)}")
    pairs = [f"v({node_path(name, top)})={state[name]:.5f}" for name in SLOW_NODES] if state else []
    lines = [(".ic " if k == 0 else "+ ") + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    stop = KICK_CYCLES / f_target
    ip, in_, qp, qn = (f"{top}{node}" for node in TANKS)
    lines += [f"bkick_i {ip} {in_} i = {KICK:g}*cos(2*pi*{f_target:.6g}*time)*(time < {stop:.4g} ? 1 : 0)",
              f"bkick_q {qp} {qn} i = {KICK:g}*sin(2*pi*{f_target:.6g}*time)*(time < {stop:.4g} ? 1 : 0)"]
    return "\n".join(lines)


def start_offsets(data, top, start, stop):
    """Each slow node's value at the start and its mean offset from its bias node over whole I cycles from start to
    stop, as {name: (value, offset)}."""
    t = data["time"]
    edges = measure.crossings(t, data[f"v({top}ip)"] - data[f"v({top}in)"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise LoopBenchError(f"{edges.size} oscillator cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    found = {}
    for name, bias in SLOW_NODES.items():
        node, source = data[f"v({node_path(name, top)})"], data[f"v({node_path(bias, top)})"]
        found[name] = (float(node[0]), oscillator.mean_over(t, node - source, edges[0], edges[-1]))
    return found


def start_state(data, top, start, stop):
    """.ic values from a run from the operating point: each node at its operating point less its offset."""
    return {name: value - offset for name, (value, offset) in start_offsets(data, top, start, stop).items()}


def refined_state(free, held):
    """.ic values where a line through each node's (value, offset) pairs of a free and a held start run crosses zero.

    A node held away from its operating point moves its own offset by 1.0 to 1.6 times the step at tt, so a single
    step from the free run alone overshoots.
    """
    state = {}
    for name, (value, offset) in free.items():
        held_value, held_offset = held[name]
        slope = (held_offset - offset) / (held_value - value) if held_value != value else float("nan")
        if not 0.3 < slope < 3:
            raise LoopBenchError(f"{name}: offset moves {slope:.3g} times the step of its held value")
        state[name] = held_value - held_offset / slope
    return state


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

def loop_deck(folder, corner, band, code, vtune, ref_edges, enable_time, stop, f_target, frac_code, waves,
              state=None, filter_nodes=None, saved=None):
    """The whole deck. Without state it goes through the start sequence with a kick. With the oscillator's settled
    state it starts at the running bias with seq low from it, and filter_nodes (n1, cpout, vtune) start the filter."""
    step = max_step(f_target)
    if state is None:
        start = f"{qvco_bench.start_sequence(qvco_bench.T_RUN, LOOP_SEQ)}\n{qvco_bench.kicks('right', prefix='xtop.')}"
    else:
        start = f"{digital('run', 'run', 1)}\n{digital('seq', 'seq', 0)}\n{running_start(state, f_target, 'xtop.')}"
    nodes = filter_nodes or {"n1": vtune, "cpout": vtune, "vtune": vtune}
    saved = saved or WAVES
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
{start}
.ic v(xtop.xlf.n1)={nodes['n1']:.5f} v(xtop.cpout)={nodes['cpout']:.5f} v(xtop.vtune)={nodes['vtune']:.5f}
{transient(step, stop, waves, saved)}"""
    return text


WAVES = ["v(xtop.ip)", "v(xtop.in)", "v(xtop.ref)", "v(xtop.div)", "v(xtop.vtune)", "i(vsupply)",
         "v(ref_source)"]


# TEN CYCLES IN LOCK

LOCK_PRE = 3                 # reference cycles from the running start to cycle 0
LOCK_CYCLES = 10
PROBE_CYCLES = 5             # open-loop run for the divider's edges, four whole periods after the dropped edge
WORD = [f"v(xtop.pb{bit})" for bit in range(4)]
FILTER_NODES = {"n1": "v(xtop.xlf.n1)", "cpout": "v(xtop.cpout)", "vtune": "v(xtop.vtune)"}
LOCK_WAVES = (["v(oip)", "v(oin)", "v(xtop.ip)", "v(xtop.in)", "v(xtop.ref)", "v(xtop.div)", "v(div)", "i(vsupply)",
               "v(ref_source)"] + WORD + list(FILTER_NODES.values()))
FILTER_PORTS = {"n1": "n1", "in": "cpout", "vtune": "vtune"}    # loopfilter node to its name in the top


def present_lock(vtune, lead, band, code, kvco):
    """The locked state as this bench finds it on its own: the filter at the tuning point and the pump's lead. With
    kvco the lock run moves the filter onto the target by the probe run's own frequency."""
    return {"n1": vtune, "cpout": vtune, "vtune": vtune, "band": band, "amp_code": code, "lead": lead, "kvco": kvco}


def retuned(lock, error_ppm, f_target):
    """The locked state with every filter node moved by the vtune step that takes out error_ppm at the lock's kvco."""
    step = -error_ppm * 1e-6 * f_target / lock["kvco"]
    return {**lock, **{node: lock[node] + step for node in ("n1", "cpout", "vtune")}}


def filter_capacitors(text):
    """Capacitors of the loop filter's netlist as {node: [(kind, value)]}, kind 'cmim' with (w, l) in m or 'c' in F,
    the other terminal being vss."""
    found = {}
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) < 4 or tokens[0][0].lower() not in "cx":
            continue
        if tokens[0][0].lower() == "x" and tokens[3] == "cap_cmim":
            sizes = dict(token.split("=") for token in tokens[4:] if "=" in token)
            value = (spice_number(sizes["w"]), spice_number(sizes["l"]))
            kind = "cmim"
        elif tokens[0][0].lower() == "c":
            kind, value = "c", spice_number(tokens[3])
        else:
            continue
        if tokens[2] != "vss":
            raise LoopBenchError(f"filter capacitor {tokens[0]} is not to vss")
        found.setdefault(tokens[1], []).append((kind, value))
    if set(found) != set(FILTER_PORTS):
        raise LoopBenchError(f"filter capacitors on {sorted(found)}, expected {sorted(FILTER_PORTS)}")
    return found


def spice_number(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    token = token.lower()
    try:
        return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)
    except ValueError:
        raise LoopBenchError(f"{token!r} is not a value") from None


def filter_capacitance(folder, corner):
    """Capacitance on n1, cpout and vtune at the corner: the kit's MIM capacitors charged by 1 uA for 1 ns in a
    small deck, plus the filter's own wire capacitors."""
    capacitors = filter_capacitors((ROOT / "blocks" / "loopfilter.sp").read_text())
    sizes = sorted({value for parts in capacitors.values() for kind, value in parts if kind == "cmim"})
    lines = [preamble(folder, corner, "bitquadsynth loop filter capacitors at the corner")]
    for index, (width, length) in enumerate(sizes):
        lines += [f"xc{index} c{index} 0 cap_cmim w={width * 1e6:.4g}u l={length * 1e6:.4g}u", f"i{index} 0 c{index} 1u"]
    lines += [".control", "tran 10p 1n 0 10p uic", "set wr_singlescale", "set wr_vecnames",
              f"wrdata caps.txt {' '.join(f'v(c{index})' for index in range(len(sizes)))}", ".endc", ".end"]
    data, _ = run_deck(folder, "caps.sp", "\n".join(lines) + "\n", [f"v(c{index})" for index in range(len(sizes))])
    each = {size: 1e-6 * 1e-9 / data[f"v(c{index})"][-1] for index, size in enumerate(sizes)}
    return {FILTER_PORTS[node]: sum(each[value] if kind == "cmim" else value for kind, value in parts)
            for node, parts in capacitors.items()}


def start_run(folder, corner, lock, f_target, frac_code, state, name):
    """An open-loop start of the whole deck, free (empty state) or with the slow nodes held, as each node's value
    and offset, and its CPU seconds."""
    saved = start_waves("xtop.")
    text = loop_deck(folder, corner, lock["band"], lock["amp_code"], lock["vtune"], [START_RUN + T_REF],
                     START_RUN + 1e-9, START_RUN, f_target, frac_code, name, state=state, filter_nodes=lock,
                     saved=saved)
    data, cpu = run_deck(folder, f"{name}.sp", text, saved)
    return start_offsets(data, "xtop.", *START_WINDOW), cpu


def measured_start(folder, corner, lock, f_target, frac_code):
    """The slow nodes' .ic values from two open-loop starts of the whole deck, one from its operating point and one
    held at that run's offsets, and their CPU seconds."""
    free, cpu = start_run(folder, corner, lock, f_target, frac_code, {}, "start")
    held, more = start_run(folder, corner, lock, f_target, frac_code,
                           {name: value - offset for name, (value, offset) in free.items()}, "start_held")
    return refined_state(free, held), cpu + more


def probe_edges(folder, corner, lock, state, f_target, frac_code, vdd):
    """Divider edges of an open-loop run from the running start, matched to the modulator's sequence.

    Returns the dropped first edge, the first kept edge, the moduli from it on, the refbuf delay, the oscillator's
    mean error in ppm over the kept periods and the CPU time.
    """
    stop = PROBE_CYCLES * T_REF
    saved = ["v(xtop.div)", "v(xtop.ref)", "v(ref_source)", "v(xtop.ip)", "v(xtop.in)"]
    text = loop_deck(folder, corner, lock["band"], lock["amp_code"], lock["vtune"],
                     T_REF + np.arange(PROBE_CYCLES) * T_REF, stop + 1e-9, stop, f_target, frac_code, "probe",
                     state=state, filter_nodes=lock, saved=saved)
    data, cpu = run_deck(folder, "probe.sp", text, saved)
    return (*probe_result(data, f_target, frac_code, vdd), cpu)


def probe_result(data, f_target, frac_code, vdd):
    t = data["time"]
    edges = measure.edge_times(t, data["v(xtop.div)"], vdd / 2)
    # The first divider edge comes from the flip-flops' start state, not from a whole count, so it is dropped.
    kept = edges[1:]
    if kept.size < 4:
        raise LoopBenchError(f"probe run gave {kept.size} whole divider edges, need 4")
    counted, error_ppm = probe_periods(t, data["v(xtop.ip)"], data["v(xtop.in)"], kept, f_target)
    moduli = model_loop.moduli_sequence(NINT, frac_code, None, counted, LOCK_PRE + LOCK_CYCLES + 24, first_cycle=1)
    ref_seen = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    falls = measure.edge_times(t, data["v(ref_source)"], vdd / 2, edge="fall")
    delay = float(np.mean([ref_seen[np.argmin(np.abs(ref_seen - fall))] - fall for fall in falls[-3:]]))
    return edges[0], kept[0], moduli, delay, error_ppm


def probe_periods(t, vp, vn, edges, f_target):
    """Oscillator cycles counted on the tank in each divider period, and the oscillator's mean error in ppm over
    them. The count comes from the tank, not from the target, because before the retune the oscillator can sit
    a percent or more off it."""
    # an edge in the run's last oscillator cycle has no tank crossing after it, so it is left out
    last = measure.crossings(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), 0.0, "rise")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges <= last[-1]] if last.size else edges
    counted = measure.divider_counts(t, vp, vn, edges)
    frequencies = counted / np.diff(edges)
    return [int(count) for count in counted], float(np.mean(frequencies / f_target - 1) * 1e6)


def lock_edges(dropped, first, moduli, lead, f_target, count):
    """Reference edges of the lock run, whose mean lead over the run is the locked lead.

    Cycle 0 pairs with the first predicted divider edge whose PFD enable, half a period before, comes after the
    dropped edge, so the PFD never sees that edge.
    """
    predicted = first + np.concatenate([[0], np.cumsum(moduli)]) / f_target
    for skip in range(predicted.size - count - 1):
        edges = predicted[skip:skip + count + 1]
        start = np.mean(edges - np.arange(count + 1) * T_REF) - lead
        if start - T_REF / 2 > dropped + 0.2e-9:
            return start + np.arange(count + 1) * T_REF, edges
    raise LoopBenchError(f"{predicted.size} predicted divider edges do not cover {count} cycles")


def lock_window(ref_edges, pre):
    """The ten cycles that the lock rows read: from half a period before reference edge pre, for ten periods."""
    if len(ref_edges) < pre + LOCK_CYCLES:
        raise LoopBenchError(f"{len(ref_edges)} reference edges, need {pre + LOCK_CYCLES}")
    low = ref_edges[pre] - T_REF / 2
    return low, low + LOCK_CYCLES * T_REF


def lock_figures(data, window, lead, icp, f_target, capacitance, vdd):
    """The lock rows' figures over the window: frequency error on the outputs, divider counts against the applied
    word, correction ratio and power."""
    t = data["time"]
    low, high = window
    ppm = measure.freq_error_ppm(t, data["v(oip)"], data["v(oin)"], low, high, f_target)

    divider = measure.edge_times(t, data["v(div)"], vdd / 2)
    divider = divider[(divider >= low) & (divider <= high)]
    counts = measure.divider_counts(t, data["v(xtop.ip)"], data["v(xtop.in)"], divider)
    commanded = measure.commanded_moduli(t, [data[name] for name in WORD], divider, vdd)
    errors_counted = measure.count_errors(counts, commanded)

    ref = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    ref = ref[(ref >= low - T_REF / 4) & (ref < high - T_REF / 4)]
    if ref.size != LOCK_CYCLES:
        raise LoopBenchError(f"{ref.size} reference edges in the ten cycles, expected {LOCK_CYCLES}")
    phase = measure.phase_error(ref, measure.edge_times(t, data["v(xtop.div)"], vdd / 2), T_REF)
    if not np.all(np.isfinite(phase)):
        raise LoopBenchError("a reference edge of the ten cycles has no divider edge within half a period")
    stored = sum(capacitance[node] * data[wave] for node, wave in FILTER_NODES.items())
    charges = measure.charge_per_cycle(t, stored, ref, T_REF)
    ratio = measure.correction_ratio(charges, icp, phase)
    power = measure.mean_power(t, np.full_like(t, vdd), data["i(vsupply)"], low, high)
    return {"freq_error_ppm": abs(ppm), "freq_error_signed_ppm": ppm, "count_errors": errors_counted,
            "correction_ratio": ratio, "power_mw": power * 1e3, "lock_start_error_ps": (phase[0] - lead) * 1e12,
            "periods_counted": counts.size}, {"counts": counts, "commanded": commanded, "phase": phase,
                                              "charges": charges, "ref": ref}


def read_lock(folder):
    """The lock run's waves from its run folder."""
    return measure.read_wrdata(Path(folder) / "lock.txt", LOCK_WAVES)


def lock_run(folder, corner, lock, state, icp, f_target, frac_code, pre=LOCK_PRE, probe=None):
    """Ten cycles of the whole deck started in lock, after pre cycles of its own from the running start.

    lock holds the locked state (filter nodes n1, cpout and vtune, band, amplitude code, lead at the PFD) and state
    the oscillator's settled slow nodes.
    """
    vdd = spice.corners()[corner]["vdd"]
    capacitance = filter_capacitance(folder, corner)
    start_cpu = 0.0
    if state is None:
        state, start_cpu = measured_start(folder, corner, lock, f_target, frac_code)
        note("running start: " + ", ".join(f"{name} {value:.4f}" for name, value in state.items()) + " V")
    dropped, first, moduli, delay, probe_ppm, probe_cpu = probe or probe_edges(folder, corner, lock, state, f_target,
                                                                               frac_code, vdd)
    note(f"probe run: {probe_ppm:+.0f} ppm over its divider periods")
    # The edges are predicted at the target frequency from the first kept edge on, so a retuned filter moves only
    # that edge, by the error times its time from the start (about 15 ps for 1300 ppm).
    if lock.get("kvco"):
        lock = retuned(lock, probe_ppm, f_target)
        note(f"filter started at {lock['vtune']:.4f} V, retuned by the probe run")
    count = pre + LOCK_CYCLES
    ref_edges, _ = lock_edges(dropped, first, moduli, lock["lead"], f_target, count)
    low, high = lock_window(ref_edges, pre)
    text = loop_deck(folder, corner, lock["band"], lock["amp_code"], lock["vtune"], ref_edges - delay,
                     ref_edges[0] - T_REF / 2, high + 0.3e-9, f_target, frac_code, "lock",
                     state=state, filter_nodes=lock, saved=LOCK_WAVES)
    _, cpu = run_deck(folder, "lock.sp", text, LOCK_WAVES)
    data = read_lock(folder)
    figures, detail = lock_figures(data, (low, high), lock["lead"], icp, f_target, capacitance, vdd)
    figures["refbuf_delay_ps"] = delay * 1e12
    figures["probe_error_ppm"] = probe_ppm
    figures["vtune_start_v"] = lock["vtune"]
    return figures, detail, data, start_cpu + probe_cpu, cpu


def lock_bench(folder, corner, lock, icp, f_target, frac_code, pre, state):
    """The lock rows from the oscillator's settled state and the locked state, printed; returns the CPU seconds."""
    figures, detail, data, probe_cpu, cpu = lock_run(folder, corner, lock, state, icp, f_target, frac_code, pre)
    write_lock_table(folder, detail)
    settling = settling_track(data["time"], data["v(oip)"], data["v(oin)"], f_target)
    write_settling(folder, settling)
    note("output frequency error by reference cycle from the start: "
         + " ".join(f"{ppm:+.0f}" for _, ppm in settling) + " ppm")
    for name in ("freq_error_ppm", "freq_error_signed_ppm", "count_errors", "correction_ratio", "power_mw",
                 "lock_start_error_ps", "periods_counted", "refbuf_delay_ps", "probe_error_ppm", "vtune_start_v"):
        figure(name, figures[name])
    figure("lock_probe_cpu_minutes", probe_cpu / 60)
    figure("lock_run_cpu_minutes", cpu / 60)
    return probe_cpu + cpu


def settling_track(t, vp, vn, f_target, length=T_REF):
    """Frequency error in ppm over each whole window of length from the start of a run, as (start, ppm)."""
    return [(start, measure.freq_error_ppm(t, vp, vn, start, start + length, f_target))
            for start in np.arange(0, t[-1] - length + 1e-15, length)]


def write_settling(folder, settling, name="lock_settling.csv"):
    with (Path(folder) / name).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["start_ns", "freq_error_ppm"])
        writer.writerows([f"{start * 1e9:.3f}", f"{ppm:.1f}"] for start, ppm in settling)


def write_lock_table(folder, detail):
    """lock_cycles.csv: each reference cycle's phase error and filter charge, each divider period's counts."""
    with (Path(folder) / "lock_cycles.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "phase_error_ps", "charge_fc", "counted", "commanded"])
        for cycle, (edge, phase, charge) in enumerate(zip(detail["ref"], detail["phase"], detail["charges"])):
            counted = detail["counts"][cycle] if cycle < len(detail["counts"]) else ""
            commanded = detail["commanded"][cycle] if cycle < len(detail["commanded"]) else ""
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{phase * 1e12:.2f}", f"{charge * 1e15:.3f}", counted,
                             commanded])


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text.replace("=", ":"), flush=True)


def run(arguments, lock=None, state=None):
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
    if not arguments.from_start:
        lock = lock or present_lock(vtune, lead, band, code, kvco)
        cpu_total += lock_bench(folder, corner, lock, icp, f_target, frac_code, arguments.pre_cycles, state)
        figure("cpu_minutes", cpu_total / 60)
        return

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
    parser.add_argument("--from-start", action="store_true",
                        help="the whole deck from the start sequence with a step, in place of the ten cycles in lock")
    parser.add_argument("--pre-cycles", type=int, default=LOCK_PRE,
                        help="reference cycles from the running start to the ten cycles in lock")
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
