"""Multi-modulus divider benches at a corner: cycle counts of every loop modulus, moduli, supply current, clock input
admittance, TSPC toggle rate and modulus bit timing."""
import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqs import decks, spice
from bqs.measure import MeasureError, edge_times, read_measures, read_wrdata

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


# CYCLE COUNTS

COUNT_MODULI = tuple(range(20, 29))
COUNT_FREQUENCIES = (2.925e9, 3.075e9)
COUNT_AMPLITUDES = (0.47, 0.60)    # single-ended tank amplitude, the qvco bench's range with margin
COUNT_REPEATS = 2                  # output periods held at each modulus
COUNT_SETTLE = 3                   # output periods at the first modulus that are not counted
STEPS_PER_CYCLE = 50
TANK_RESISTANCE = 190              # tank parallel loss resistance a side
TANK_DROP = {"tt": 0.123, "ss": 0.178, "ff": 0.088}  # vdd less the coil centre tap, qvco bench
REGISTER_DELAY = 150e-12           # modulator register, clock to output
COUNT_JOBS = 2
RAMP = 2e-9                        # supply, bias and tank level from zero
START = 30e-9                      # to the first output edge after the ramp, 24 ns at ss and -40 C
COUNT_WAVES = ["v(out)", "v(ckp)", "v(ckn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]

# The codes that the top runs with: trim at mid-range, pump code 5, amplitude code 12
BIAS_CODES = {"trim": (16, 5), "icp": (5, 4), "amp": (12, 4)}
BIAS_RANGE = (20e-6, 400e-6)       # a divider bias current outside this is a broken run


class DeadOutput(MeasureError):
    pass


def modulus_schedule(moduli=COUNT_MODULI, repeats=COUNT_REPEATS, settle=COUNT_SETTLE):
    """Modulus of each output period in order: the settling periods, then every modulus repeats times."""
    return [moduli[0]] * settle + [modulus for modulus in moduli for _ in range(repeats)]


def state_file(schedule):
    """d_state table that steps through the schedule, one state an output edge, and holds the last state."""
    lines = []
    for state, modulus in enumerate(schedule):
        bits = " ".join("1s" if bit else "0s" for bit in modulus_bits(modulus))
        following = min(state + 1, len(schedule) - 1)
        lines += [f"{state} {bits} 0 -> {following}", f"{state} {bits} 1 -> {following}"]
    return "\n".join(lines) + "\n"


def oscillator_cycles(edges, t_from, t_to):
    """Oscillator cycles between two instants, interpolated between the rising zero crossings edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not edges[0] <= t_from < t_to <= edges[-1]:
        raise MeasureError(f"no oscillator edges around {t_from:g} to {t_to:g} s")
    phase = np.interp([t_from, t_to], edges, np.arange(edges.size, dtype=float))
    return float(phase[1] - phase[0])


def commanded_moduli(t, bits, edges, vdd):
    """Modulus commanded for each output period after the first, read on p0..p3 halfway through the period
    before it, since bits registered on an output edge set the period that starts at the next edge."""
    if len(bits) != 4:
        raise MeasureError(f"{len(bits)} modulus bits, need 4")
    middles = (np.asarray(edges[:-1]) + np.asarray(edges[1:])) / 2
    levels = np.array([np.interp(middles, t, bit) / vdd for bit in bits])
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise MeasureError("a modulus bit is between levels halfway through a period")
    weights = np.array([1, 2, 4, 8])[:, None]
    return (16 + np.sum(weights * (levels > 0.5), axis=0)).astype(int)


def period_counts(t, vp, vn, out, bits, vdd, skip, tolerance=0.2):
    """Commanded and counted cycles of every output period from the skip-th on, as two arrays.

    Periods run between rising edges of out. A count further than tolerance from a whole number is kept as
    it is, so it differs from every modulus.
    """
    t = np.asarray(t, dtype=float)
    oscillator = edge_times(t, np.asarray(vp) - np.asarray(vn), 0.0, "rise", 0.1)
    edges = edge_times(t, np.asarray(out, dtype=float), vdd / 2)
    # An output edge lags its oscillator edge, so the last one can fall after the last oscillator crossing.
    if oscillator.size:
        edges = edges[edges <= oscillator[-1]]
    if edges.size < skip + 3:
        raise DeadOutput(f"{edges.size} output edges, need {skip + 3}")
    commanded = commanded_moduli(t, bits, edges[:-1], vdd)[skip - 1:]
    counted = np.array([oscillator_cycles(oscillator, start, stop) for start, stop in zip(edges[skip:-1], edges[skip + 1:])])
    whole = np.rint(counted)
    counted = np.where(np.abs(counted - whole) <= tolerance, whole, counted)
    return commanded, counted


def count_errors(commanded, counted, moduli=COUNT_MODULI, repeats=COUNT_REPEATS):
    """Periods whose count differs from the commanded modulus, and the moduli that were commanded for fewer
    than repeats whole periods, as (errors, missing periods). A missing period is an error too."""
    commanded = np.asarray(commanded)
    counted = np.asarray(counted, dtype=float)
    if commanded.shape != counted.shape or commanded.size == 0:
        raise MeasureError("no periods to count")
    missing = {modulus: repeats - int(np.count_nonzero(commanded == modulus)) for modulus in moduli}
    missing = {modulus: number for modulus, number in missing.items() if number > 0}
    return int(np.count_nonzero(counted != commanded)) + sum(missing.values()), missing


def tank_level(process, vdd):
    return vdd - TANK_DROP[process]


# BIAS CURRENT

def bias_deck(title, header, cells, vdd):
    """Operating point of the bias block as the top runs it, each current output into a copy of the diode that
    takes it there, printing idiv_ua."""
    controls = []
    for name, (code, bits) in BIAS_CODES.items():
        controls += [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0:.4f}" for bit in range(bits)]
    word = " ".join(f"{name}{bit}" for name, (_, bits) in BIAS_CODES.items() for bit in range(bits))
    return f"""{title}
.include {header}
.include {cells}
.include {spice.STDCELL}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vrun run 0 {vdd:.4f}
{chr(10).join(controls)}

xbias vdd 0 en run {word} vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum bias

* LOADS
vmeter idiv idiv_load 0
xdiv idiv_load idiv_load 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; div23_cml's input
xqbuf iqbuf iqbuf 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; quadbuf's input
xdum idum idum 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; the Q core's dummy cell
xtail itail itail 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; the core's tail diode
xcp iref_cp iref_cp 0 0 sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u ; the pump's reference diode

.control
op
let idiv_ua = i(vmeter)*1e6
echo "idiv_ua = $&idiv_ua"
.endc
.end
"""


def bias_current(log_text):
    """idiv in A from the bias deck's log. A missing, garbled or implausible value raises."""
    current = read_measures(log_text, ["idiv_ua"])["idiv_ua"] * 1e-6
    if not BIAS_RANGE[0] <= current <= BIAS_RANGE[1]:
        raise MeasureError(f"divider bias current of {current * 1e6:.2f} uA is outside "
                           f"{BIAS_RANGE[0] * 1e6:g} to {BIAS_RANGE[1] * 1e6:g} uA")
    return current


def divider_bias(folder, corner, temp=None, vdd=None, passives=None):
    """The current that the bias block sources into the divider at this corner, temperature and supply."""
    folder = spice.prepare(folder, corner, temp=temp, vdd=vdd, passives=passives)
    header = os.environ.get("SIGNOFF_HEADER", folder / "header.spice")
    supply = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", spice.corners()[corner]["vdd"]))
    path = folder / "bias.sp"
    path.write_text(bias_deck("bias.sp", header, decks.cells_file(folder), supply))
    output, _ = spice.run_timed(path, folder, log_name="bias.log")
    return bias_current(output)


def count_deck(title, header, cells, frequency, amplitude, tank, vdd, stop, current):
    step = 1 / (frequency * STEPS_PER_CYCLE)
    return f"""{title}
.include {header}
.include {cells}
.include {spice.STDCELL}
.include {ROOT / 'blocks' / 'mmd.sp'}

* SUPPLY AND BIAS
* The supply, bias and tank level ramp up from zero and the tank starts swinging after them. An operating point
* with every latch and the replica inverters at their trip points does not converge at ss and -40 C. ibias is
* the current that the bias block's own operating point gives at this corner, temperature and supply.
vsupply vsource 0 pwl(0 0 {RAMP:.3e} {vdd:.4f})
rsupply vsource vdd 0.2
csupply vdd 0 200p
ibias vdd ibias pwl(0 0 {RAMP:.3e} {current:.4e})

* TANK
* Each tank node through its loss resistance, around the centre-tap level.
vcmp sp swing_p pwl(0 0 {RAMP:.3e} {tank:.4f})
vcmn sn swing_n pwl(0 0 {RAMP:.3e} {tank:.4f})
vckp swing_p 0 sin(0 {amplitude:.4f} {frequency:.6e} {RAMP:.3e} 0 0)
vckn swing_n 0 sin(0 {amplitude:.4f} {frequency:.6e} {RAMP:.3e} 0 180)
rsp sp ckp {TANK_RESISTANCE}
rsn sn ckn {TANK_RESISTANCE}
cw_ckp ckp 0 8f ; est. 50 um
cw_ckn ckn 0 8f ; est. 50 um

* DIVIDER
xmmd ckp ckn p0 p1 p2 p3 out ibias vdd 0 mmd

* NEXT STAGE
* The clock buffer to the logic and the PFD's div flip-flop, whose evaluate gates are copied here.
cw_div out 0 10f ; est. 60 um
xbdiv div_out out vdd 0 sg13g2_buf_2
cw_div_out div_out 0 5f ; est. 30 um
xpfd_p pfd_x out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpfd_n pfd_y out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rpfd_x pfd_x 0 10k
rpfd_y pfd_y vdd 10k

* MODULUS REGISTER
* Clocked by the buffered divider output as the modulator's register is, through standard-cell buffers.
aclock [div_out] [clock] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)
azero zero pulldown
.model pulldown d_pulldown(load=1e-15)
aregister [zero] clock zero [q0 q1 q2 q3] register
.model register d_state(clk_delay={REGISTER_DELAY:.3e} reset_delay={REGISTER_DELAY:.3e} state_file="moduli.txt" reset_state=0)
adrive [q0 q1 q2 q3] [pd0 pd1 pd2 pd3] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=50e-12 t_fall=50e-12)
xbp0 p0 pd0 vdd 0 sg13g2_buf_1
xbp1 p1 pd1 vdd 0 sg13g2_buf_1
xbp2 p2 pd2 vdd 0 sg13g2_buf_1
xbp3 p3 pd3 vdd 0 sg13g2_buf_1
cw_p0 p0 0 2f ; est. 10 um
cw_p1 p1 0 2f ; est. 10 um
cw_p2 p2 0 2f ; est. 10 um
cw_p3 p3 0 2f ; est. 10 um

.option method=trap
.control
save {' '.join(COUNT_WAVES)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {Path(title).stem}.txt {' '.join(COUNT_WAVES)}
.endc
.end
"""


def count_case(folder, corner, frequency, amplitude, current, temp=None, vdd=None, passives=None):
    """One run at one tank frequency and amplitude with ibias at current: commanded and counted cycles of the
    counted periods."""
    folder = spice.prepare(folder, corner, temp=temp, vdd=vdd, passives=passives)
    header = os.environ.get("SIGNOFF_HEADER", folder / "header.spice")
    supply = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", spice.corners()[corner]["vdd"]))
    process = os.environ.get("SIGNOFF_PROCESS", spice.corners()[corner]["process"])
    schedule = modulus_schedule()
    (folder / "moduli.txt").write_text(state_file(schedule))
    stop = RAMP + START + (sum(schedule) + 2) / frequency
    text = count_deck("count.sp", header, decks.cells_file(folder), frequency, amplitude,
                      tank_level(process, supply), supply, stop, current)
    data, _ = decks.run_deck(folder, "count.sp", text, COUNT_WAVES)
    bits = [data[f"v(p{bit})"] for bit in range(4)]
    return period_counts(data["time"], data["v(ckp)"], data["v(ckn)"], data["v(out)"], bits, supply, COUNT_SETTLE)


def count_bench(folder, corner, temp=None, vdd=None, passives=None, jobs=COUNT_JOBS):
    started = _child_cpu()
    current = divider_bias(folder / "bias", corner, temp=temp, vdd=vdd, passives=passives)
    cases = [(frequency, amplitude) for frequency in COUNT_FREQUENCIES for amplitude in COUNT_AMPLITUDES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {case: pool.submit(count_case, folder / f"f{case[0] / 1e6:.0f}_a{case[1] * 1e3:.0f}", corner,
                                  *case, current, temp=temp, vdd=vdd, passives=passives) for case in cases}
        total, periods = 0, 0
        for (frequency, amplitude), run in runs.items():
            name = f"{frequency / 1e9:.3f} GHz, {amplitude:.2f} V"
            # A divider that stops leaves every period of its case unread, and each counts as an error.
            try:
                commanded, counted = run.result()
            except DeadOutput as error:
                total += len(COUNT_MODULI) * COUNT_REPEATS
                print(f"note: {name}, no count: {error}", flush=True)
                continue
            errors, missing = count_errors(commanded, counted)
            total += errors
            periods += commanded.size
            for modulus in COUNT_MODULI:
                wrong = counted[(commanded == modulus) & (counted != commanded)]
                if wrong.size:
                    print(f"note: {name}, modulus {modulus} counted " + " ".join(f"{value:g}" for value in wrong),
                          flush=True)
                if modulus in missing:
                    print(f"note: {name}, modulus {modulus} short of {missing[modulus]} periods", flush=True)
    return {"count_errors": total, "count_periods": periods, "idiv_ua": round(current * 1e6, 2),
            "cpu_minutes": round((_child_cpu() - started) / 60, 2)}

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
            figures["power_n24_mw"] = round((current + 130e-6) * 1.2 * 1e3, 3)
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
    parser.add_argument("bench", choices=("count", "main", "tspc", "ptiming"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="count bench only: temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="count bench only: supply in V instead of the corner's")
    parser.add_argument("--passives", choices=spice.PASSIVES,
                        help="count bench only: resistor, capacitor and HBT corner instead of the corner's")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if arguments.dir is None:
        parser.error("--dir is needed outside sign-off")
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.bench == "count":
            if os.environ.get("SIGNOFF_HEADER") and (arguments.temp, arguments.vdd, arguments.passives) != (None,) * 3:
                raise MeasureError("sign-off sets the temperature, supply and passives itself")
            figures = count_bench(folder, arguments.corner, arguments.temp, arguments.vdd, arguments.passives)
        else:
            figures = {"main": main_bench, "tspc": toggle_bench, "ptiming": timing_bench}[arguments.bench](
                folder, arguments.corner)
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"mmd {arguments.bench}: {error}")
    (folder / f"{arguments.bench}.json").write_text(json.dumps(figures, indent=1) + "\n")
    # The count bench is a sign-off command bench, whose figures are printed without the bench's name.
    prefix = "" if arguments.bench == "count" else "mmd."
    for name, value in figures.items():
        print(f"{prefix}{name} = {value}")


if __name__ == "__main__":
    main()
