"""Closed loop at one corner: the whole transistor deck's own tuning point, then the settling run beside ten cycles
of the whole deck started in lock."""
import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bqs import mash, measure, model_loop, oscillator, plots, presets, qvco_bench, spice
from bqs.decks import digital, preamble, pwl_lines, run_deck, supply, transient, word_sources

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "mash111.so"

T_REF = 8e-9
NINT = 24
FRAC = 0.371
STEPS_PER_CYCLE = 50
TRIM_MID = 16
ICP_CODE = 6
# Every whole-deck run, the tuning point and the ten cycles alike, steps with these options. The modulator's
# XSPICE devices would otherwise set trtol to 1, and trap's frequency error follows the step.
STEP_OPTIONS = " xtrtol=7"


class LoopBenchError(RuntimeError):
    pass


def max_step(f_target):
    return 1 / f_target / STEPS_PER_CYCLE


@dataclass
class Corner:
    """What the bench knows of its corner: the target, and each step's result as it comes."""
    name: str
    folder: Path
    vdd: float
    frac: float
    frac_code: int
    f_target: float
    code: int = 0                # amplitude code
    band: int = 0
    vtune: float = 0.0           # the filter's start, the tuning point once it is found
    state: dict = field(default_factory=dict)    # slow oscillator nodes of the running start
    nodeset: dict = field(default_factory=dict)  # the whole deck's operating point reached from run low, V
    lead: float = 0.0            # locked lead at the PFD
    icp: float = 0.0


def corner_of(name, folder, frac):
    vdd = spice.corners()[name]["vdd"]
    frac_code = mash.frac_code(frac)
    return Corner(name, Path(folder), vdd, frac, frac_code, (NINT + frac_code / mash.MODULUS) / T_REF)


def window_of(corner):
    return presets.WINDOW_LOW, corner.vdd - presets.WINDOW_HEADROOM


def inside_window(corner, vtune, what):
    """vtune, which must lie inside the corner's tuning window."""
    low, high = window_of(corner)
    if not low - 1e-9 <= vtune <= high + 1e-9:
        raise LoopBenchError(f"{what} at {vtune:.3f} V lies outside the tuning window, {low:.2f} to {high:.2f} V")
    return vtune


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
    sequence, off at t = 0.

    No uic: the operating point is solved with these nodes held, so the kit capacitors' internal nodes and every
    node that is not held start consistent with them. The drive starts after the operating point, because its
    3 mA at t = 0 unbalanced the I tank there and made the ff solve fail.
    """
    missing = [name for name in SLOW_NODES if name not in state]
    if state and missing:
        raise LoopBenchError(f"running start has no {', '.join(missing)}")
    pairs = [f"v({node_path(name, top)})={state[name]:.5f}" for name in SLOW_NODES] if state else []
    lines = [(".ic " if k == 0 else "+ ") + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    stop = KICK_CYCLES / f_target
    ip, in_, qp, qn = (f"{top}{node}" for node in TANKS)
    on = f"(time > 0 && time < {stop:.4g} ? 1 : 0)"
    lines += [f"bkick_i {ip} {in_} i = {KICK:g}*cos(2*pi*{f_target:.6g}*time)*{on}",
              f"bkick_q {qp} {qn} i = {KICK:g}*sin(2*pi*{f_target:.6g}*time)*{on}"]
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
.option method=trap klu{OP_OPTIONS}
.control
{OP_SEARCH}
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


# WHOLE DECK

def loop_deck(corner, name, ref_edges, release, stop, saved, filter_nodes=None, state=None, analysis=None):
    """The whole deck from the running start at corner.vtune: seq low at the running bias, the slow oscillator nodes
    held at state (corner.state unless given; none for an empty one), the filter at filter_nodes, the pump output
    held by a bench source until the PFD is released, and every other node's first guess at corner.nodeset. The
    transient is replaced by analysis when given."""
    state = corner.state if state is None else state
    nodes = filter_nodes or {"n1": corner.vtune, "cpout": corner.vtune, "vtune": corner.vtune}
    held = {f"xtop.{node}" for node in ("xlf.n1", "cpout", "vtune")}
    held |= {node_path(node, "xtop.") for node in SLOW_NODES} if state else set()
    on, off = release * 1e9, release * 1e9 + 0.05
    text = preamble(corner.folder, corner.name, "bitquadsynth closed loop on transistors")
    text += f"""
{supply()}
{reference_source(ref_edges, 'ref_source', stop)}
rref ref_source ref_in 50
{digital('bias_en', 'bias_en', 1)}
{digital('run', 'run', 1)}
{digital('seq', 'seq', 0)}
{digital('byp', 'byp', 0)}
vpfd_en pfd_en_drive 0 pwl(0 0 {on:.4f}n 0 {off:.4f}n {{vdd}})
rpfd_en pfd_en_drive pfd_en 1k
* The bench holds the pump output until the PFD is released, so the pump's sink does not droop the open filter.
vbench_hold bench_hold_level 0 {nodes['cpout']:.5f}
sbench_hold bench_hold_level xtop.cpout bench_hold_on 0 bench_hold
vbench_hold_on bench_hold_on 0 pwl(0 {{vdd}} {on:.4f}n {{vdd}} {off:.4f}n 0)
.model bench_hold sw vt=0.6 vh=0 ron=1 roff=1e12
{digital('hold', 'hold', 0)}
{word_sources('trim', TRIM_MID, 5)}
{word_sources('icp', ICP_CODE, 4)}
{word_sources('band', corner.band, 3)}
{word_sources('amp', corner.code, 4)}
{digital('qd_en', 'qd_en', 0)}
{digital('qd_clk', 'qd_clk', 0)}
{digital('qd_chop', 'qd_chop', 0)}
{digital('qd_sel', 'qd_sel', 0)}
{model_loop.modulator(NINT, corner.frac_code, None)}
xtop ref_in oip oin oqp oqn div p0 p1 p2 p3 band0 band1 band2 trim0 trim1 trim2 trim3 trim4
+ icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 bias_en run seq byp pfd_en hold qd_en qd_clk qd_chop qd_sel qd_out qd_seqok amphi vdd 0 bitquadsynth
ctx_ip oip 0 1f
ctx_in oin 0 1f
ctx_qp oqp 0 1f
ctx_qn oqn 0 1f
{running_start(state, corner.f_target, 'xtop.')}
.ic v(xtop.xlf.n1)={nodes['n1']:.5f} v(xtop.cpout)={nodes['cpout']:.5f} v(xtop.vtune)={nodes['vtune']:.5f}
{nodeset_lines(corner.nodeset, held)}
{analysis or transient(max_step(corner.f_target), stop, name, saved, STEP_OPTIONS + OP_OPTIONS, [OP_SEARCH])}"""
    return text


# OPERATING POINT

# The divider's TSPC cells, the detector and the PFD hold nodes that only leakage defines while their clocks stand
# still, which makes the whole deck's dc point hard for ngspice. Once gmin and source stepping have failed, ngspice
# runs a 10 us transient from t = 0 (optran), and at ff that one ran for 14 CPU-minutes without ending. It is off,
# and each Newton solve stops at these counts, which those nodes need. The lead deck and the settling run's decks
# take the same search: at tt and 0.6476 V the lead deck failed every default search on the bias block's PNP, and
# source stepping completes with these counts.
OP_OPTIONS = " itl1=400 itl2=200"
OP_SEARCH = "optran 1 1 1 0 1n 0"    # Newton, then dynamic gmin and source stepping, and no transient
SWEEP_STEPS = 30
# The quadrature detector's output latch keeps no state while en is low, and a solve can leave it at its metastable
# point, where both gates draw current. Every run starts it with dec low, as the tt and ss solves from scratch did.
DETECTOR_LATCH = ("xtop.xsynth.xtank.xdet.dec", "xtop.xsynth.xtank.xdet.decb")


def nodeset_lines(nodeset, held=()):
    """.nodeset lines for every node of nodeset not in held, six to a line."""
    pairs = [f"v({node})={value:.5f}" for node, value in nodeset.items() if node not in held]
    return "\n".join((".nodeset " if k == 0 else "+ ") + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def sweep_deck(corner, low, raw):
    """The whole deck at dc with run swept from low to high, every vector written to raw. With low at the supply it
    is the running point alone."""
    step = corner.vdd / SWEEP_STEPS
    analysis = f""".option klu{OP_OPTIONS}
.control
{OP_SEARCH}
dc vrun {low:.4f} {corner.vdd:.4f} {step:.6f}
set filetype=ascii
write {raw}
.endc
.end
"""
    return loop_deck(replace(corner, nodeset={}), "sweep", [START_RUN + T_REF], START_RUN + 1e-9, START_RUN, [],
                     state={}, analysis=analysis)


def read_sweep_point(path, end, top="xtop."):
    """Node voltages under top at the last point of an ASCII raw file of a dc sweep, which must have reached end."""
    path = Path(path)
    if not path.is_file():
        raise LoopBenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        if not values or len(values) % (count + 1):
            raise ValueError(f"{len(values)} values for {count} vectors")
        point = [float(value) for value in values[-count:]]
    except (StopIteration, IndexError, ValueError) as problem:
        raise LoopBenchError(f"{path}: not an ASCII raw file ({problem})") from None
    if not np.all(np.isfinite(point)) or abs(point[0] - end) > 1e-6:
        raise LoopBenchError(f"{path}: the sweep ends at {point[0]:.6g}, not {end:.6g}")
    found = {name[2:-1]: value for name, value in zip(names, point)
             if name.startswith(f"v({top}") and name.endswith(")")}
    if not found:
        raise LoopBenchError(f"{path}: no node under {top}")
    return found


def operating_point(corner):
    """The whole deck's operating point at run high, as the .nodeset of every later run of the band, and its CPU
    seconds. It is solved at run high first and, if ngspice gives up there, reached by the sweep of run from low."""
    for name, low in (("op", corner.vdd), ("sweep", 0.0)):
        raw = corner.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        deck = corner.folder / f"{name}.sp"
        deck.write_text(sweep_deck(corner, low, raw.name))
        try:
            _, spent = spice.run_timed(deck, corner.folder, log_name=f"{name}.log")
        except spice.SimulationError as error:
            if name == "sweep":
                raise
            note(f"no operating point at run high ({error}), so run is swept from low")
            continue
        nodeset = read_sweep_point(raw, corner.vdd)
        return {**nodeset, **latched(nodeset, corner.vdd)}, spent


def latched(nodeset, vdd):
    """The detector latch's nodes with dec low."""
    low, high = DETECTOR_LATCH
    if low not in nodeset or high not in nodeset:
        raise LoopBenchError(f"the sweep has no {low} or {high}")
    return {low: 0.0, high: vdd}


def side_by_side(*calls):
    """Run independent steps at once, one thread each, and return their results in order."""
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


# START RUNS

def start_run(corner, state, name):
    """An open-loop start of the whole deck, free (empty state) or with the slow nodes held, as each node's value
    and offset, and its CPU seconds."""
    saved = start_waves("xtop.")
    text = loop_deck(corner, name, [START_RUN + T_REF], START_RUN + 1e-9, START_RUN, saved, state=state)
    data, cpu = run_deck(corner.folder, f"{name}.sp", text, saved)
    return start_offsets(data, "xtop.", *START_WINDOW), cpu


def measured_start(corner):
    """The slow nodes' .ic values from two open-loop starts of the whole deck, one from its operating point and one
    held at that run's offsets, and their CPU seconds."""
    free, cpu = start_run(corner, {}, "start")
    held, more = start_run(corner, {name: value - offset for name, (value, offset) in free.items()}, "start_held")
    return refined_state(free, held), cpu + more


# TUNING POINT

POINT_SPREAD = 0.06          # the two points lie this far either side of the band table's vtune, V
TUNE_CYCLES = 6              # reference cycles of a tuning point or check run, so both read the same span
# The frequency is read from the fourth divider edge on. The first comes from the flip-flops' start state, and over
# the next two periods the held start still settles (about 3500 ppm upward over the first 25 ns at ss).
READ_FROM_EDGE = 3
CHECK_LIMIT = 300            # ppm
REFINE = 100                 # ppm: a check run further off is followed by one more at the fitted quadratic's root
OPEN_WAVES = ["v(xtop.div)", "v(xtop.ref)", "v(ref_source)", "v(xtop.ip)", "v(xtop.in)"]


def open_run(corner, name, vtune, cycles):
    """The whole deck with the PFD disabled and its pump output held at vtune, the modulator running: the
    oscillator's mean error in ppm over the divider periods it reads, the waves and the CPU seconds."""
    stop = cycles * T_REF
    text = loop_deck(replace(corner, vtune=vtune), name, T_REF + np.arange(cycles) * T_REF, stop + 1e-9, stop,
                     OPEN_WAVES)
    data, cpu = run_deck(corner.folder, f"{name}.sp", text, OPEN_WAVES)
    edges = measure.edge_times(data["time"], data["v(xtop.div)"], corner.vdd / 2)
    return settled_error(data, edges, corner.f_target, name), data, cpu


def settled_error(data, edges, f_target, name):
    """The tank's mean error in ppm over the divider periods from edge READ_FROM_EDGE on."""
    if edges.size < READ_FROM_EDGE + 2:
        raise LoopBenchError(f"{name}: {edges.size} divider edges, need {READ_FROM_EDGE} left out and two read")
    return probe_periods(data["time"], data["v(xtop.ip)"], data["v(xtop.in)"], edges[READ_FROM_EDGE:], f_target)[1]


def secant(points, target=0.0):
    """vtune at which the line through two (vtune, error) points meets the target error."""
    (low, error_low), (high, error_high) = sorted(points)
    if not error_high > error_low:
        raise LoopBenchError(f"frequency error {error_low:+.0f} ppm at {low:.3f} V and {error_high:+.0f} ppm at "
                             f"{high:.3f} V does not rise with vtune")
    return low + (target - error_low) * (high - low) / (error_high - error_low)


def check_tuning(error_ppm, limit=CHECK_LIMIT):
    if not np.isfinite(error_ppm) or abs(error_ppm) > limit:
        raise LoopBenchError(f"the check run at the tuning point reads {error_ppm:+.1f} ppm, against {limit} ppm")
    return error_ppm


def oscillator_fit(points, centre):
    """Band frequency at centre, gain there and curvature, from a quadratic through three (vtune, Hz) points."""
    volts, frequencies = (np.array(column, dtype=float) for column in zip(*sorted(points)))
    if volts.size != 3 or not np.all(np.isfinite(frequencies)) or np.any(np.diff(volts) <= 0):
        raise LoopBenchError(f"tuning points {frequencies} Hz at {volts} V can't be fitted")
    if np.any(np.diff(frequencies) <= 0):
        raise LoopBenchError(f"frequency {frequencies / 1e9} GHz does not rise with vtune {volts} V")
    curve, slope, value = np.polyfit(volts - centre, frequencies, 2)
    return {"vcentre": float(centre), "fband": float(value), "kvco": float(slope), "kcurve": float(curve)}


def fitted_vtune(fit, target):
    """vtune at which the fitted band meets the target, the root nearest the fit's centre."""
    roots = np.roots([fit["kcurve"], fit["kvco"], fit["fband"] - target])
    real = [float(root.real) + fit["vcentre"] for root in roots if abs(root.imag) < 1e-9]
    if not real:
        raise LoopBenchError(f"the fitted band never reaches {target / 1e9:.6f} GHz")
    return min(real, key=lambda volts: abs(volts - fit["vcentre"]))


def spread_fit(points, f_target):
    """oscillator_fit through the two tuning points and the last check, (vtune, ppm) in that order, about the check.

    Two checks a few mV apart would make a steep quadratic out of their reading noise (414 MHz/V at ss where the
    tuning points' span gives 255).
    """
    if len(points) < 3:
        raise LoopBenchError(f"{len(points)} tuning points, need two and a check")
    centre = points[-1][0]
    return nearest_fit([*points[:2], points[-1]], centre, f_target)


def nearest_fit(points, centre, f_target):
    """oscillator_fit through the three (vtune, ppm) points nearest centre."""
    nearest = sorted(points, key=lambda point: abs(point[0] - centre))[:3]
    return oscillator_fit([(volts, f_target * (1 + ppm * 1e-6)) for volts, ppm in nearest], centre)


def output_swing(t, ip, start, stop):
    """Single-ended peak amplitude and common mode of a tank node over a window."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise LoopBenchError(f"no samples of the tank between {start:g} and {stop:g} s")
    return float((ip[keep].max() - ip[keep].min()) / 2), float((ip[keep].max() + ip[keep].min()) / 2)


def tuning_point(corner, bands):
    """The whole deck's own tuning point: two held points either side of the band table's vtune, their secant, and a
    check run there, with one more at the fitted root if the first is over REFINE off. Returns the corner at the
    point, the oscillator fit, and the last check run's probe of the divider."""
    low_end, high_end = window_of(corner)
    for _ in range(3):
        points = [corner.vtune - POINT_SPREAD, corner.vtune + POINT_SPREAD]
        runs = side_by_side((open_run, corner, "tune_low", points[0], TUNE_CYCLES),
                            (open_run, corner, "tune_high", points[1], TUNE_CYCLES))
        errors = [error for error, _, _ in runs]
        note(f"band {corner.band}: {errors[0]:+.0f} ppm at {points[0]:.4f} V, {errors[1]:+.0f} ppm at {points[1]:.4f} V "
             f"(CPU {runs[0][2]:.0f} and {runs[1][2]:.0f} s)")
        vtune = secant(list(zip(points, errors)))
        if low_end <= vtune <= high_end:
            break
        # The corner shifts every band alike, so the table less the measured shift picks the next band.
        shift = corner.f_target * np.mean(errors) * 1e-6 + corner.f_target - float(
            np.interp(corner.vtune, *bands[corner.band]))
        following, preset = presets.preset(corner.f_target - shift, bands, corner.vdd)
        if following == corner.band:
            raise LoopBenchError(f"band {corner.band} meets the target at {vtune:.3f} V, outside the window, "
                                 "and no other band is nearer")
        note(f"band {corner.band} meets the target at {vtune:.3f} V, outside the window: band {following} next")
        corner = replace(corner, band=following, vtune=preset)
        corner.nodeset, cpu = operating_point(corner)
        corner.state, more = measured_start(corner)
        cpu += more
        note(f"start runs again for band {following}, CPU {cpu:.0f} s")
    else:
        raise LoopBenchError(f"no band puts {corner.f_target / 1e9:.6f} GHz inside the tuning window")

    corner = replace(corner, vtune=vtune)
    points = list(zip(points, errors))
    for check in range(2):
        probe, data, cpu = probe_run(corner)
        error = probe[-1]
        points.append((corner.vtune, error))
        note(f"check run at {corner.vtune:.4f} V: {error:+.1f} ppm over its read divider periods, CPU {cpu:.0f} s")
        if abs(error) <= REFINE or check == 1:
            break
        root = fitted_vtune(nearest_fit(points, corner.vtune, corner.f_target), corner.f_target)
        corner = replace(corner, vtune=inside_window(corner, root, f"band {corner.band}'s fitted tuning point"))
    figure("tuning_check_ppm", error)
    check_tuning(error)
    fit = spread_fit(points, corner.f_target)
    t = data["time"]
    fit["amplitude"], fit["vcm"] = output_swing(t, data["v(xtop.ip)"], t[-1] - 3e-9, t[-1])
    return corner, fit, probe


def probe_run(corner):
    """The check run at the tuning point, which is also the divider's probe for the ten cycles: the dropped first
    edge, the first kept edge, the moduli from it on, the refbuf delay and the error in ppm; the waves; the CPU."""
    error, data, cpu = open_run(corner, "probe", corner.vtune, TUNE_CYCLES)
    return probe_result(data, corner.f_target, corner.frac_code, corner.vdd), data, cpu


def probe_result(data, f_target, frac_code, vdd):
    t = data["time"]
    edges = measure.edge_times(t, data["v(xtop.div)"], vdd / 2)
    kept = edges[1:]
    if kept.size < 4:
        raise LoopBenchError(f"probe run gave {kept.size} whole divider edges, need 4")
    counted, _ = probe_periods(t, data["v(xtop.ip)"], data["v(xtop.in)"], kept, f_target)
    error_ppm = settled_error(data, edges, f_target, "probe run")
    moduli = model_loop.moduli_sequence(NINT, frac_code, None, counted, LOCK_PRE + LOOP_CYCLES + 24, first_cycle=1)
    ref_seen = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    falls = measure.edge_times(t, data["v(ref_source)"], vdd / 2, edge="fall")
    delay = float(np.mean([ref_seen[np.argmin(np.abs(ref_seen - fall))] - fall for fall in falls[-3:]]))
    return edges[0], kept[0], moduli, delay, error_ppm


# TEN CYCLES IN LOCK

LOCK_PRE = 3                 # reference cycles from the PFD's release to the ten cycles
LOCK_CYCLES = 10
LOOP_CYCLES = 40             # make loop: cycles after the release, the last ten read
WORD = [f"v(xtop.pb{bit})" for bit in range(4)]
FILTER_NODES = {"n1": "v(xtop.xlf.n1)", "cpout": "v(xtop.cpout)", "vtune": "v(xtop.vtune)"}
OUTPUT_PAIRS = (("v(xtop.ip)", "v(xtop.in)"), ("v(oip)", "v(oin)"), ("v(oqp)", "v(oqn)"))
LOCK_WAVES = (["v(oip)", "v(oin)", "v(oqp)", "v(oqn)", "v(xtop.ip)", "v(xtop.in)", "v(xtop.ref)", "v(xtop.div)",
               "v(div)", "i(vsupply)", "v(ref_source)"] + WORD + list(FILTER_NODES.values()))
FILTER_PORTS = {"n1": "n1", "in": "cpout", "vtune": "vtune"}    # loopfilter node to its name in the top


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


def probe_periods(t, vp, vn, edges, f_target):
    """Oscillator cycles counted on the tank in each divider period, and the tank's mean error in ppm from the first
    edge to the last.

    The error counts the tank's cycles between the two edges, interpolated between its crossings, and not whole
    counts over the edges' span, because the divider's delay still drifts early in a run (about 33 ps over three
    periods at tt). The count comes from the tank, not from the target, because the oscillator can sit a percent
    or more off it.
    """
    # an edge in the run's last oscillator cycle has no tank crossing after it, so it is left out
    last = measure.crossings(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), 0.0, "rise")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges <= last[-1]] if last.size else edges
    counted = measure.divider_counts(t, vp, vn, edges)
    cycles = measure.oscillator_cycles(t, vp, vn, edges[[0, -1]])
    frequency = (cycles[1] - cycles[0]) / (edges[-1] - edges[0])
    return [int(count) for count in counted], float((frequency / f_target - 1) * 1e6)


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


def lock_window(ref_edges, pre, cycles=LOCK_CYCLES):
    """The cycles that the lock rows read: from half a period before reference edge pre, for ten periods."""
    if len(ref_edges) < pre + cycles:
        raise LoopBenchError(f"{len(ref_edges)} reference edges, need {pre + cycles}")
    low = ref_edges[pre] - T_REF / 2
    return low, low + cycles * T_REF


def pair_counts(data, divider, tolerance=0.25):
    """Cycles of the tank and of each output pair in each divider period, one row a pair. A period that holds no
    whole count on a pair (a dropped or added edge) counts as -1 there."""
    rows = []
    for plus, minus in OUTPUT_PAIRS:
        cycles = np.diff(measure.oscillator_cycles(data["time"], data[plus], data[minus], divider))
        whole = np.round(cycles)
        rows.append(np.where(np.abs(cycles - whole) <= tolerance, whole, -1).astype(int))
    return np.array(rows)


def lock_figures(data, window, lead, icp, f_target, capacitance, vdd, cycles=LOCK_CYCLES):
    """The lock rows' figures over the window: frequency error on the outputs, divider counts of the tank and both
    output pairs against the applied word, correction ratio and power."""
    t = data["time"]
    low, high = window
    ppm = measure.freq_error_ppm(t, data["v(oip)"], data["v(oin)"], low, high, f_target)

    divider = measure.edge_times(t, data["v(div)"], vdd / 2)
    divider = divider[(divider >= low) & (divider <= high)]
    if divider.size < 2:
        raise LoopBenchError(f"{divider.size} divider edges in the window, need two or more")
    counts = pair_counts(data, divider)
    commanded = measure.commanded_moduli(t, [data[name] for name in WORD], divider, vdd)
    # a period counts once, however many of the three disagree with its word
    errors_counted = int(np.count_nonzero(np.any(counts != commanded, axis=0)))

    ref = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    ref = ref[(ref >= low - T_REF / 4) & (ref < high - T_REF / 4)]
    if ref.size != cycles:
        raise LoopBenchError(f"{ref.size} reference edges in the window, expected {cycles}")
    phase = measure.phase_error(ref, measure.edge_times(t, data["v(xtop.div)"], vdd / 2), T_REF)
    if not np.all(np.isfinite(phase)):
        raise LoopBenchError("a reference edge of the ten cycles has no divider edge within half a period")
    stored = sum(capacitance[node] * data[wave] for node, wave in FILTER_NODES.items())
    charges = measure.charge_per_cycle(t, stored, ref, T_REF)
    ratio = measure.correction_ratio(charges, icp, phase)
    power = measure.mean_power(t, np.full_like(t, vdd), data["i(vsupply)"], low, high)
    return {"cycles_freq_error_ppm": abs(ppm), "cycles_freq_error_signed_ppm": ppm, "count_errors": errors_counted,
            "correction_ratio": ratio, "power_mw": power * 1e3, "lock_start_error_ps": (phase[0] - lead) * 1e12,
            "periods_counted": commanded.size}, {"counts": counts[0], "pairs": counts, "commanded": commanded,
                                                 "phase": phase, "charges": charges, "ref": ref}


def read_lock(folder, name="lock"):
    """A lock run's waves from its run folder."""
    return measure.read_wrdata(Path(folder) / f"{name}.txt", LOCK_WAVES)


def lock_run(corner, probe, pre=LOCK_PRE, cycles=LOCK_CYCLES, offset=0.0, name="lock"):
    """The whole deck started in lock at the tuning point: pre cycles from the PFD's release, then cycles that the
    figures read, with the reference offset from the locked lead (a phase error, positive while the reference
    leads further)."""
    capacitance = filter_capacitance(corner.folder, corner.name)
    dropped, first, moduli, delay, _ = probe
    ref_edges, predicted = lock_edges(dropped, first, moduli, corner.lead + offset, corner.f_target, pre + cycles)
    low = lock_window(ref_edges, pre)[0]
    high = low + cycles * T_REF
    text = loop_deck(corner, name, ref_edges - delay, ref_edges[0] - T_REF / 2, high + 0.3e-9, LOCK_WAVES)
    data, cpu = run_deck(corner.folder, f"{name}.sp", text, LOCK_WAVES)
    figures, detail = lock_figures(data, (low, high), corner.lead, corner.icp, corner.f_target, capacitance,
                                   corner.vdd, cycles)
    figures["refbuf_delay_ps"] = delay * 1e12
    write_lock_table(corner.folder, detail)
    return figures, detail, data, (ref_edges, predicted), cpu


def ten_cycles(corner, probe):
    """The ten cycles' figures, printed."""
    figures, detail, data, _, cpu = lock_run(corner, probe)
    settling = settling_track(data["time"], data["v(oip)"], data["v(oin)"], corner.f_target)
    write_settling(corner.folder, settling)
    note("output frequency error by reference cycle from the start: "
         + " ".join(f"{ppm:+.0f}" for _, ppm in settling) + " ppm")
    for name in ("cycles_freq_error_ppm", "cycles_freq_error_signed_ppm", "count_errors", "correction_ratio",
                 "power_mw", "lock_start_error_ps", "periods_counted", "refbuf_delay_ps"):
        figure(name, figures[name])
    figure("lock_run_cpu_minutes", cpu / 60)
    return cpu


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


def predicted_moduli(predicted, f_target):
    return [int(round(gap)) for gap in np.diff(predicted) * f_target]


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




# SETTLING RUN

def settling(corner, fit, divider):
    """The settling run around the oscillator and divider fitted at the corner, and the model beside it."""
    from bqs import cvtune, loop, settle
    bands, _ = presets.table(corner.name, corner.vdd)
    # the oscillator's load on vtune, from the corner's table of make cvtune
    fit = dict(fit, **cvtune.fit(np.transpose(loop.read_cvtune(loop.cvtune_csv(corner.name))), fit["vcentre"]))
    figure("settle_cvtune_pf", (fit["cv0"]) * 1e12)
    # the settling run starts where its own fitted oscillator meets the target
    vtune = inside_window(corner, fitted_vtune(fit, corner.f_target), "the settling run's fitted oscillator's root")
    figure("settle_vtune_v", vtune)
    fitted = {"band": corner.band, "code": corner.code, "vtune": vtune, "lead": corner.lead,
              "oscillator": settle.oscillator_model(fit, corner.band, bands, fit["amplitude"], fit["vcm"]),
              "pump": {"icp": corner.icp, "isink": corner.icp * corner.lead / T_REF}, "divider": divider}
    cpu = {}
    settle.loop_runs(corner.folder, corner.name, corner.frac, fitted, cpu)
    figure("settling_cpu_minutes", sum(cpu.values()) / 60)


def oscillator_side(corner, bands):
    """The operating point, start runs, the whole deck's tuning point and the locked lead there."""
    corner.nodeset, cpu = operating_point(corner)
    note(f"operating point, {len(corner.nodeset)} nodes, CPU {cpu:.0f} s")
    corner.state, cpu = measured_start(corner)
    note(f"running start, CPU {cpu:.0f} s: " + ", ".join(f"{name} {value:.4f}" for name, value in corner.state.items())
         + " V")
    corner, fit, probe = tuning_point(corner, bands)
    figure("band", corner.band)
    figure("vtune_lock_v", corner.vtune)
    figure("kvco_mhz_per_v", fit["kvco"] / 1e6)
    figure("kcurve_mhz_per_v2", fit["kcurve"] / 1e6)
    corner.lead, corner.icp, cpu = locked_lead(corner.folder, corner.name, corner.vtune, corner.code)
    figure("locked_lead_ns", corner.lead * 1e9)
    figure("icp_ua", corner.icp * 1e6)
    return corner, fit, probe


RUNS = ("settle", "cycles")


def run(arguments):
    from bqs import settle
    corner = corner_of(arguments.corner, Path(arguments.dir).resolve(), arguments.frac)
    spice.prepare(corner.folder, corner.name, osdi=[model_loop.OSDI])
    for path in (COSIM, model_loop.OSDI):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: build it with make build")
    runs = arguments.runs.split(",")
    unknown = set(runs) - {*RUNS, "loop"}
    if unknown:
        raise LoopBenchError(f"unknown runs {', '.join(sorted(unknown))}")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # AMPLITUDE CODE, as the sequencer chooses it before the band search
    middle = sum(qvco_bench.window(corner.vdd)) / 2
    corner.code, cpu = qvco_bench.amplitude_code(corner.folder, corner.name, qvco_bench.RESET_BAND, middle)
    figure("amp_code", corner.code)

    # BAND from the corner's band table
    bands, source = presets.table(corner.name, corner.vdd)
    corner.band, corner.vtune = presets.preset(corner.f_target, bands, corner.vdd)
    note(f"band {corner.band} at {corner.vtune:.4f} V from {source}")

    # TUNING POINT beside the divider's fit
    if "settle" in runs:
        (corner, fit, probe), divider = side_by_side((oscillator_side, corner, bands),
                                                     (settle.divider_side, corner.folder, corner.name))
    else:
        corner, fit, probe = oscillator_side(corner, bands)

    # SETTLING RUN beside the TEN CYCLES
    steps = {"settle": (settling, corner, fit, divider) if "settle" in runs else None,
             "cycles": (ten_cycles, corner, probe),
             "loop": (long_run, corner, probe, arguments.offset_ps * 1e-12, arguments.plot)}
    try:
        side_by_side(*(steps[name] for name in runs))
    finally:
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_minutes", (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60)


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
    parser.add_argument("--runs", default=",".join(RUNS),
                        help="after the tuning point: settle (settling and model runs), cycles (ten cycles in lock), "
                             "loop (the whole deck for 40 cycles from a phase error)")
    parser.add_argument("--offset-ps", type=float, default=50.0, help="start phase error of the loop run")
    parser.add_argument("--plot", help="write the loop run's lock transient to this PNG")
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
    from bqs import cvtune, loop, settle
    try:
        run(arguments)
    except (LoopBenchError, settle.SettleError, settle.pump.MeasureError, spice.SimulationError, measure.MeasureError,
            presets.PresetError, model_loop.LoopRunError, loop.LoopError, cvtune.CvtuneError, FileNotFoundError) as error:
        sys.exit(f"loop bench: {error}")


if __name__ == "__main__":
    main()
