"""The whole transistor deck of the synthesiser: its running start, operating point and open-loop runs."""
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bqs import mash, measure, model_loop, oscillator, presets, spice
from bqs.decks import (OP_OPTIONS, OP_SEARCH, STEP_OPTIONS, T_REF, bench_hold, digital, max_step, note, preamble,
                       reference_source, run_deck, supply, transient, word_sources)

TRIM_MID = 16
N_RANGE = (23.4, 24.6)


class LoopBenchError(RuntimeError):
    pass


@dataclass
class Corner:
    """What the bench knows of its corner: the target, and each step's result as it comes."""
    name: str
    folder: Path
    vdd: float
    nint: int
    frac: float
    frac_code: int
    f_target: float
    code: int = 0                # amplitude code
    icp_code: int = 0
    band: int = 0
    vtune: float = 0.0           # the filter's start, the tuning point once it is found
    state: dict = field(default_factory=dict)    # slow oscillator nodes of the running start
    nodeset: dict = field(default_factory=dict)  # the whole deck's operating point reached from run low, V
    lead: float = 0.0            # locked lead at the PFD
    icp: float = 0.0


def corner_of(name, folder, nint, frac):
    """The corner's record for N = nint + frac, which must lie in the specification's 23.4 to 24.6."""
    vdd = spice.corners()[name]["vdd"]
    frac_code = mash.frac_code(frac)
    n = nint + frac_code / mash.MODULUS
    if not N_RANGE[0] - 1 / mash.MODULUS <= n <= N_RANGE[1] + 1 / mash.MODULUS:
        raise LoopBenchError(f"N {n:.5f} is outside {N_RANGE[0]} to {N_RANGE[1]}")
    return Corner(name, Path(folder), vdd, nint, frac, frac_code, n / T_REF)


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


# WHOLE DECK

def loop_deck(corner, name, ref_edges, release, stop, saved, filter_nodes=None, state=None, analysis=None,
              enable=None, from_mid=False):
    """The whole deck from the running start at corner.vtune: seq low at the running bias, the slow oscillator nodes
    held at state (corner.state unless given; none for an empty one), the filter at filter_nodes, the pump output
    held by a bench source until release, en raised at enable (release unless given), and every other node's first
    guess at corner.nodeset. The transient is replaced by analysis when given, and from_mid starts the reference
    with an edge straight from mid supply."""
    state = corner.state if state is None else state
    nodes = filter_nodes or {"n1": corner.vtune, "cpout": corner.vtune, "vtune": corner.vtune}
    held = {f"xtop.{node}" for node in ("xlf.n1", "cpout", "vtune")}
    held |= {node_path(node, "xtop.") for node in SLOW_NODES} if state else set()
    enable = release if enable is None else enable
    on, off = enable * 1e9, enable * 1e9 + 0.05
    text = preamble(corner.folder, corner.name, "bitquadsynth closed loop on transistors")
    text += f"""
{supply()}
{reference_source(ref_edges, 'ref_source', stop, from_mid=from_mid)}
rref ref_source ref_in 50
{digital('bias_en', 'bias_en', 1)}
{digital('run', 'run', 1)}
{digital('seq', 'seq', 0)}
{digital('byp', 'byp', 0)}
vpfd_en pfd_en_drive 0 pwl(0 0 {on:.4f}n 0 {off:.4f}n {{vdd}})
rpfd_en pfd_en_drive pfd_en 1k
{bench_hold('xtop.cpout', f"{nodes['cpout']:.5f}", release)}
{digital('hold', 'hold', 0)}
{word_sources('trim', TRIM_MID, 5)}
{word_sources('icp', corner.icp_code, 4)}
{word_sources('band', corner.band, 3)}
{word_sources('amp', corner.code, 4)}
{digital('qd_en', 'qd_en', 0)}
{digital('qd_clk', 'qd_clk', 0)}
{digital('qd_chop', 'qd_chop', 0)}
{digital('qd_sel', 'qd_sel', 0)}
{model_loop.modulator(corner.nint, corner.frac_code, None)}
xtop ref_in oip oin oqp oqn div p0 p1 p2 p3 band0 band1 band2 trim0 trim1 trim2 trim3 trim4
+ icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 bias_en run seq byp pfd_en hold qd_en qd_clk qd_chop qd_sel qd_out qd_seqok amphi refloss vdd 0 bitquadsynth
ctx_ip oip 0 1f
ctx_in oin 0 1f
ctx_qp oqp 0 1f
ctx_qn oqn 0 1f
{running_start(state, corner.f_target, 'xtop.')}
.ic v(xtop.xlf.n1)={nodes['n1']:.5f} v(xtop.cpout)={nodes['cpout']:.5f} v(xtop.vtune)={nodes['vtune']:.5f}
{nodeset_lines(corner.nodeset, held)}
{analysis or transient(max_step(corner.f_target), stop, name, saved, STEP_OPTIONS + OP_OPTIONS, [OP_SEARCH])}"""
    return text


SWEEP_STEPS = 30


# The quadrature detector's output latch keeps no state while en is low, and a solve can leave it at its metastable
# point, where both gates draw current. Every run starts it with dec low, as the tt and ss solves from scratch did.
DETECTOR_LATCH = ("xtop.xsynth.xtank.xdet.dec", "xtop.xsynth.xtank.xdet.decb")


def nodeset_lines(nodeset, held=()):
    """.nodeset lines for every node of nodeset not in held, six to a line."""
    pairs = [f"v({node})={value:.5f}" for node, value in nodeset.items() if node not in held]
    return "\n".join((".nodeset " if k == 0 else "+ ") + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def sweep_deck(corner, low, raw, guess=None):
    """The whole deck at dc with run swept from low to high, every vector written to raw, from the first guess of
    guess (none unless given). With low at the supply it is the running point alone."""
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
    return loop_deck(replace(corner, nodeset=guess or {}), "sweep", [START_RUN + T_REF], START_RUN + 1e-9, START_RUN,
                     [], state={}, analysis=analysis)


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


# Each way to the operating point, tried in turn: (deck and raw file's name, run swept from low, from the guess).
OP_WAYS = (("op", False, False), ("sweep", True, False), ("guess", False, True))


def operating_point(corner, guess=None):
    """The whole deck's operating point at run high, as the .nodeset of every later run of the band, and its CPU
    seconds. It is solved at run high first and, if ngspice gives up there, reached by the sweep of run from low.
    If that fails too and guess is given (the operating point of another vtune in the same band), run high is solved
    from it: at tt, band 1, 0.60 V both failed, and the solve from 0.70 V's point took 3 CPU-seconds."""
    ways = [way for way in OP_WAYS if guess or not way[2]]
    # only the way that solves leaves a raw file, so solved_point never reads an earlier call's
    for name, _, _ in OP_WAYS:
        (corner.folder / f"{name}.raw").unlink(missing_ok=True)
    for index, (name, from_low, guessed) in enumerate(ways):
        deck = corner.folder / f"{name}.sp"
        deck.write_text(sweep_deck(corner, 0.0 if from_low else corner.vdd, f"{name}.raw", guess if guessed else None))
        try:
            _, spent = spice.run_timed(deck, corner.folder, log_name=f"{name}.log")
        except spice.SimulationError as error:
            if index == len(ways) - 1:
                raise
            note(f"no operating point from {name}.sp ({error}), so it is tried from {ways[index + 1][0]}.sp")
            continue
        nodeset = read_sweep_point(corner.folder / f"{name}.raw", corner.vdd)
        return {**nodeset, **latched(nodeset, corner.vdd)}, spent


def solved_point(folder, vdd):
    """The operating point that a finished run's folder holds, from the raw file of the way that solved it."""
    for name, _, _ in OP_WAYS:
        raw = Path(folder) / f"{name}.raw"
        if raw.is_file():
            nodeset = read_sweep_point(raw, vdd)
            return {**nodeset, **latched(nodeset, vdd)}
    raise LoopBenchError(f"{folder}: no operating point")


def latched(nodeset, vdd):
    """The detector latch's nodes with dec low."""
    low, high = DETECTOR_LATCH
    if low not in nodeset or high not in nodeset:
        raise LoopBenchError(f"the sweep has no {low} or {high}")
    return {low: 0.0, high: vdd}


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


# The frequency is read from the fourth divider edge on. The first comes from the flip-flops' start state, and over
# the next two periods the held start still settles (about 3500 ppm upward over the first 25 ns at ss).
READ_FROM_EDGE = 3
OPEN_WAVES = ["v(xtop.div)", "v(xtop.ref)", "v(ref_source)", "v(xtop.ip)", "v(xtop.in)"]


def open_run(corner, name, vtune, cycles, more=()):
    """The whole deck with the PFD disabled and its pump output held at vtune, the modulator running: the
    oscillator's mean error in ppm over the divider periods it reads, the waves (OPEN_WAVES and more) and the CPU
    seconds."""
    stop = cycles * T_REF
    waves = OPEN_WAVES + [wave for wave in more if wave not in OPEN_WAVES]
    text = loop_deck(replace(corner, vtune=vtune), name, T_REF + np.arange(cycles) * T_REF, stop + 1e-9, stop, waves)
    data, cpu = run_deck(corner.folder, f"{name}.sp", text, waves)
    return open_error(corner, data, name), data, cpu


def finished_open_run(corner, name, cycles):
    """The error in ppm of an open run that an earlier call of open_run finished in corner.folder, read again from
    its waves, which must reach the run's stop."""
    path = corner.folder / f"{name}.txt"
    if not path.is_file():
        raise LoopBenchError(f"{path}: no such file")
    data = measure.read_wrdata(path, OPEN_WAVES)
    if data["time"][-1] < cycles * T_REF * (1 - 1e-6):
        raise LoopBenchError(f"{path} stops at {data['time'][-1] * 1e9:.3f} ns, before the run's "
                             f"{cycles * T_REF * 1e9:.0f} ns")
    return open_error(corner, data, name)


def open_error(corner, data, name):
    edges = measure.edge_times(data["time"], data["v(xtop.div)"], corner.vdd / 2)
    return settled_error(data, edges, corner.f_target, name)


def settled_error(data, edges, f_target, name):
    """The tank's mean error in ppm over the divider periods from edge READ_FROM_EDGE on."""
    if edges.size < READ_FROM_EDGE + 2:
        raise LoopBenchError(f"{name}: {edges.size} divider edges, need {READ_FROM_EDGE} left out and two read")
    return probe_periods(data["time"], data["v(xtop.ip)"], data["v(xtop.in)"], edges[READ_FROM_EDGE:], f_target)[1]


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
