"""Settling run of the loop bench and the model beside it: behavioural oscillator and divider fitted at the corner."""
import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from bqs import mash, measure, model_loop, pump, spice
from bqs.decks import (EN_AFTER_REF, OP_OPTIONS, OP_SEARCH, STEPS_PER_CYCLE, T_REF, bench_hold, bias_controls,
                       cells_file, digital, figure, header_file, note, reference_source, run_deck, run_solving, supply,
                       transient, word_sources)
from bqs import mmd as mmd_bench



class SettleError(RuntimeError):
    pass


# OSCILLATOR MODEL

def oscillator_model(fit, band, bands, amplitude, vcm):
    """.model card of the behavioural oscillator: the fitted band, and the table's other bands moved by the
    fitted band's shift from the table."""
    centre = fit["vcentre"]
    shift = fit["fband"] - float(np.interp(centre, *bands[band]))
    values = {f"f{code}": (fit["fband"] if code == band else float(np.interp(centre, *bands[code])) + shift)
              for code in range(8)}
    values.update(kvco=fit["kvco"], kcurve=fit["kcurve"], vcentre=centre, amplitude=amplitude, vcm=vcm)
    # C(vtune) about vcentre, where the fit carries it
    values.update({name: fit[name] for name in ("cv0", "cv1", "cv2") if name in fit})
    return ".model bqs_vco_model bqs_vco " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


# DIVIDER FIT

MODEL_DELAY_LIMIT = 1e-12      # the behavioural divider's edge from its set delay

def input_to_output_delay(t, ckp, ckn, out, vdd, after, f_in):
    """Mean delay from the last rising input crossing before each rising out edge, modulo the input period."""
    inputs = measure.crossings(t, np.asarray(ckp) - np.asarray(ckn), 0.0, "rise")
    outputs = measure.edge_times(t, out, vdd / 2)
    outputs = outputs[outputs > after]
    if outputs.size < 2 or inputs.size < 2:
        raise SettleError(f"{outputs.size} out edges and {inputs.size} input edges after {after:g} s")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    delays = (outputs - before) % (1 / f_in)
    return float(np.mean(delays))


def read_mmd_bench(folder, moduli=mmd_bench.MODULI, f_in=mmd_bench.F_IN):
    """Periods of the mmd bench's figures, checked against the moduli, and its input to output delay at 24."""
    folder = Path(folder)
    path = folder / "main.json"
    if not path.is_file():
        raise SettleError(f"{path}: no mmd bench figures")
    try:
        figures = json.loads(path.read_text())
        periods = {modulus: float(figures[f"period_n{modulus}_ns"]) * 1e-9 for modulus in moduli}
    except (ValueError, KeyError, TypeError) as problem:
        raise SettleError(f"{path}: cannot read the periods ({problem})") from None
    for modulus, period in periods.items():
        if abs(period * f_in - modulus) > 0.01:
            raise SettleError(f"{path}: modulus {modulus} has a period of {period * f_in:.3f} input cycles")
    data = measure.read_wrdata(folder / "mmd_n24", ["v(out)", "i(vdd)", "i(vckp)", "v(ckp)", "v(ckn)", "i(vckn)"])
    delay = input_to_output_delay(data["time"], data["v(ckp)"], data["v(ckn)"], data["v(out)"], 1.2,
                                  mmd_bench.SETTLE, f_in)
    return periods, delay


def p_latency(folder, corner, period=24 / mmd_bench.F_IN):
    """Cycles of p latency from two mmd_ptiming runs: 23 held, then 23 to 24 changed 3 ns after an out edge."""
    base, cpu = mmd_bench.timing_case(folder, corner, 23, 23, 1.0, 4 * period)
    t_edge = base[mmd_bench.TIMING_EDGE]
    edges, used = mmd_bench.timing_case(folder, corner, 23, 24, t_edge + 3e-9, t_edge + 2 * period + 1e-9)
    counts = mmd_bench.cycle_counts(edges[edges > t_edge - period / 2], mmd_bench.F_IN).tolist()
    outcome = mmd_bench.classify(counts, 23, 24)
    if outcome == "wrong":
        raise SettleError(f"p changed 3 ns after the out edge gave counts {counts}")
    return (0 if outcome == "new" else 1), cpu + used


def model_divider_delay(folder, corner, f_in=mmd_bench.F_IN):
    """Input to output delay of the behavioural divider less the quarter cycle it is set to, driven as the mmd bench
    drives, with Q a quarter cycle behind."""
    vdd = spice.corners()[corner]["vdd"]
    probe = 0.25 / f_in
    text = f"""bitquadsynth behavioural divider delay
.include header.spice
.include model/blocks/mmd.sp
vdd vdd 0 {{vdd}}
vckp ckp 0 sin({{vdd - 0.3}} 0.5 {f_in:g} 0 0 0)
vckn ckn 0 sin({{vdd - 0.3}} 0.5 {f_in:g} 0 0 180)
vqp qp 0 sin({{vdd - 0.3}} 0.5 {f_in:g} 0 0 -90)
vqn qn 0 sin({{vdd - 0.3}} 0.5 {f_in:g} 0 0 90)
{word_sources('p', 8, 4)}
xmmd ckp ckn qp qn p0 p1 p2 p3 out ibias vdd 0 mmd delay={probe * 1e12:.4f}p latency=0 fin={f_in:.9g}
.control
tran 2p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata mmd_model.txt v(out) v(ckp) v(ckn)
.endc
.end
"""
    data, cpu = run_deck(folder, "mmd_model.sp", text, ["v(out)", "v(ckp)", "v(ckn)"])
    delay = input_to_output_delay(data["time"], data["v(ckp)"], data["v(ckn)"], data["v(out)"], vdd, 10e-9, f_in)
    error = delay - probe
    if abs(error) > MODEL_DELAY_LIMIT:
        raise SettleError(f"the behavioural divider's edge lies {error * 1e12:+.2f} ps from its delay")
    return error, cpu


def divider_fit(folder, corner, mmd_folder):
    """mmd model parameters: the delay that makes the model's delay the bench's, and the p latency."""
    periods, bench_delay = read_mmd_bench(mmd_folder)
    error, cpu = model_divider_delay(folder, corner)
    # the mmd bench writes a start-up file of its own, without the oscillator model, so it runs in a folder of its own
    timing = Path(folder) / "ptiming"
    timing.mkdir(exist_ok=True)
    latency, used = p_latency(timing, corner)
    delay = (bench_delay - error) % (1 / mmd_bench.F_IN)
    return {"delay": delay, "latency": latency, "bench_delay": bench_delay, "periods": periods}, cpu + used


# LOOP DECKS

STEP_CYCLE = 60
STEP = 300e-12
FOLLOWED = 60                 # cycles compared after the step
CYCLES = STEP_CYCLE + FOLLOWED
LOCK_FIRST, LOCK_LAST = 50, 60
LOCK_LIMIT = 50e-12
START_OFFSET = 50e-12         # the reference starts this much further ahead of the divider than the locked lead
START_RANGE = (40e-12, 60e-12)   # on the reference's leading side
START_CYCLES = 11             # cycles 0 to 10, over which the start error is the largest
HOLD_LIMIT = 2e-3             # vtune's move from the preset before the release, V
EDGE_STEP_LIMIT = 0.5e-12     # largest step of the held run's divider edges, modulator swing taken out
LEAD_IN = 2                   # clean reference cycles through the buffer before cycle 0, en after the last
TRIM_MID = 16
RAMP = 100e-12
WAVES = ["v(ip)", "v(in)", "v(ref)", "v(div)", "v(vtune)", "v(cp)", "v(xlf.n1)"]
LOOP_WAVES = WAVES + ["v(up)", "v(dn)", "v(pfd_en)"]


def oscillator_lines(band, start, model_card):
    return f"""{word_sources('band', band, 3)}
xqvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail_model vdd 0 qvco start={start * 1e9:.4f}n
{model_card}"""


def divider_lines(divider, f_in):
    return (f"xmmd ip in qp qn p0 p1 p2 p3 div idiv_model vdd 0 mmd delay={divider['delay'] * 1e12:.3f}p "
            f"latency={divider['latency']} fin={f_in:.9g}")


def settle_deck(folder, corner, band, code, vtune, source_edges, stop, f_target, word, oscillator, divider,
                start, waves, release=None, icp_code=None, enable=None):
    """refbuf, pfd, pump, filter and bias on transistors around the fitted oscillator and divider, with en raised
    at enable (release unless given) and the filter held until release, where the PFD takes en.

    Without release the loop is replaced by a source at vtune, for the divider's locked edges and the buffer's delay.
    """
    held = release is None
    enable = release if enable is None else enable
    if held:
        # the PFD stays as refbuf's load, disabled, so the buffer's delay is the settling run's
        loop = f"""vheld vtune 0 {vtune:.6f}
vcp cp 0 {vtune:.6f}
vn1 xlf.n1 0 {vtune:.6f}
vpfd_en pfd_en 0 0"""
    else:
        loop = f"""* en rises just after a rising reference edge, as the sequencer raises it
vpfd_en pfd_en_drive 0 pwl(0 0 {enable * 1e9:.4f}n 0 {enable * 1e9 + 0.01:.4f}n {{vdd}})
rpfd_en pfd_en_drive pfd_en 1k
{bench_hold('cp', f'{vtune:.6f}', release)}
{digital('hold', 'hold', 0)}
{bias_controls(TRIM_MID, icp_code, code)}
xcp up upb dn dnb iref_cp cp vdd 0 chargepump
xlf cp vtune hold vmid 0 loopfilter
.ic v(cp)={vtune:.6f} v(xlf.n1)={vtune:.6f} v(vtune)={vtune:.6f}"""
    # the leaf cells only, since the levels above them hold the transistor qvco and mmd
    return f"""bitquadsynth settling run, behavioural oscillator and divider
.include {header_file(folder, corner)}
.include {cells_file(folder)}
.include {spice.STDCELL}
.include {model_loop.ROOT / 'model' / 'blocks' / 'qvco.sp'}
.include {model_loop.ROOT / 'model' / 'blocks' / 'mmd.sp'}
{supply()}
{reference_source(source_edges, 'ref_source', stop)}
rref ref_source ref_in 50
xref ref_in ref vdd 0 refbuf
cw_ref ref 0 10f
xpfd ref div pfd_en up upb dn dnb refloss vdd 0 pfd
{loop}
{oscillator_lines(band, start, oscillator)}
{divider_lines(divider, f_target)}
cw_div div 0 10f
{model_loop.modulator(*word, None)}
{transient(1 / f_target / STEPS_PER_CYCLE, stop, waves, WAVES if held else LOOP_WAVES, OP_OPTIONS,
           [OP_SEARCH])}"""


def model_fields(band, vtune, ref_edges, stop, f_target, word, oscillator, divider, pump, start, vdd):
    return {"includes": model_loop.includes(), "modulator": model_loop.modulator(*word, None),
            "oscillator": oscillator, "pump": f"icp={pump['icp'] * 1e6:.4f}u isink={pump['isink'] * 1e6:.4f}u",
            "divider": divider_lines(divider, f_target).split(" mmd ", 1)[1], "start": f"{start * 1e9:.4f}n",
            "band0": f"{{vdd*{band & 1}}}", "band1": f"{{vdd*{band >> 1 & 1}}}", "band2": f"{{vdd*{band >> 2 & 1}}}",
            "vtune": f"{vtune:.6f}", "step": f"{1 / f_target / STEPS_PER_CYCLE * 1e12:.4f}p",
            "reference": model_loop.reference_source(ref_edges, vdd, stop), "enable": model_loop.enable_source(None, None),
            "stop": f"{stop * 1e9:.3f}n"}


# MEASURES

def expected_errors(div_edges, t0, count):
    """Locked divider minus reference per cycle, from the divider's edges with vtune held: lead plus the
    modulator's swing about its mean."""
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < count:
        raise SettleError(f"{div_edges.size} held divider edges, need {count}")
    return div_edges[:count] - (t0 + np.arange(count) * T_REF)


def divider_grid(div_edges, moduli, f_target):
    """Drift a period and largest step of the divider's edges once the modulator's swing is taken out, from edges
    and their moduli (moduli[k] the cycles from edge k - 1 to k, moduli[0] unused)."""
    div_edges = np.asarray(div_edges, dtype=float)
    if len(moduli) != div_edges.size or div_edges.size < 3:
        raise SettleError(f"{div_edges.size} divider edges against {len(moduli)} moduli")
    periods = np.arange(div_edges.size)
    swing = np.concatenate([[0.0], np.cumsum(moduli[1:])]) / f_target - periods * T_REF
    return measure.grid_drift(div_edges - swing, T_REF)


def slipped_cycles(ref_edges, div_edges):
    """Cycles whose reference edge does not have exactly one divider edge within half a period."""
    ref_edges, div_edges = np.asarray(ref_edges, dtype=float), np.asarray(div_edges, dtype=float)
    low = np.searchsorted(div_edges, ref_edges - T_REF / 2)
    high = np.searchsorted(div_edges, ref_edges + T_REF / 2)
    return [int(cycle) for cycle in np.flatnonzero(high - low != 1)]


def window_freq_error_ppm(t, vp, vn, t0, f_target, first=LOCK_FIRST, last=LOCK_LAST):
    """Mean output frequency over reference cycles first to last against the target, in ppm."""
    return measure.freq_error_ppm(t, vp, vn, t0 + first * T_REF, t0 + last * T_REF, f_target)


def check_lock(loop_error, slipped, first=LOCK_FIRST, last=LOCK_LAST, limit=LOCK_LIMIT):
    """Raise when a cycle slipped or the loop phase error over the lock window reaches the limit.

    The errors read are those of cycles first to last - 1, since the reference edge of cycle last may carry the step.
    """
    loop_error = np.asarray(loop_error, dtype=float)
    if slipped:
        raise SettleError(f"cycle slip at reference cycles {slipped[:5]}")
    window = loop_error[first:last]
    if window.size != last - first or not np.all(np.isfinite(window)):
        raise SettleError(f"loop phase error over cycles {first} to {last} is missing")
    worst = float(np.max(np.abs(window)))
    if worst >= limit:
        raise SettleError(f"loop phase error reaches {worst * 1e12:.1f} ps over cycles {first} to {last}, "
                          f"against {limit * 1e12:.0f} ps")
    return worst


def model_error_pct(settled, model, step_cycle=STEP_CYCLE, followed=FOLLOWED, step=STEP):
    """Largest cycle-by-cycle difference of the loop phase errors after the step, as a share of the step."""
    settled, model = np.asarray(settled, dtype=float), np.asarray(model, dtype=float)
    end = step_cycle + followed
    if settled.size < end or model.size < end:
        raise SettleError(f"phase error tables of {settled.size} and {model.size} cycles, need {end}")
    difference = settled[step_cycle:end] - model[step_cycle:end]
    if not np.all(np.isfinite(difference)):
        raise SettleError("a phase error after the step is missing")
    return float(np.max(np.abs(difference)) / step * 100)


TABLE = ["cycle", "ref_edge_ns", "div_minus_ref_ps", "locked_ps", "loop_error_ps", "modulus"]


def write_table(path, ref_edges, error, expected, moduli, source):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# generated by bqs/settle.py, {source}\n")
        writer = csv.writer(handle)
        writer.writerow(TABLE)
        for cycle, edge in enumerate(ref_edges):
            writer.writerow([cycle, f"{edge * 1e9:.5f}", f"{error[cycle] * 1e12:.3f}", f"{expected[cycle] * 1e12:.3f}",
                             f"{(error[cycle] - expected[cycle]) * 1e12:.3f}", moduli[cycle]])


def read_table(path):
    """Loop phase error in s and modulus per cycle from a phase error table."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path}: no phase error table")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or list(rows[0].keys()) != TABLE:
        raise SettleError(f"{path}: header is not {','.join(TABLE)}")
    try:
        cycles = [int(row["cycle"]) for row in rows]
        error = np.array([float(row["loop_error_ps"]) for row in rows]) * 1e-12
        moduli = [int(row["modulus"]) for row in rows]
    except (TypeError, ValueError) as problem:
        raise SettleError(f"{path}: cannot read ({problem})") from None
    if cycles != list(range(len(rows))):
        raise SettleError(f"{path}: cycles are not 0 to {len(rows) - 1} in order")
    return error, moduli


def locked_state(t, data, ref_edges, div_edges, expected, cycle, band, code, lead):
    """The loop's state half a period before reference edge cycle, for a run started in lock from it."""
    when = ref_edges[cycle] - T_REF / 2
    edge = ref_edges[cycle]
    rising = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
    last = rising[rising <= edge]
    if last.size < 2:
        raise SettleError(f"no oscillator edge before reference cycle {cycle}")
    error = measure.phase_error(ref_edges[cycle - 9:cycle + 1], div_edges, T_REF)
    return {"cycle": cycle, "time_s": float(when),
            "n1_v": float(np.interp(when, t, data["v(xlf.n1)"])), "cp_v": float(np.interp(when, t, data["v(cp)"])),
            "vtune_v": float(np.interp(when, t, data["v(vtune)"])), "band": band, "amp_code": code,
            "lead_s": float(lead + np.mean(error - expected[cycle - 9:cycle + 1])),
            "ref_edge_s": float(edge), "ref_phase_cycles": float((edge - last[-1]) / (last[-1] - last[-2]))}


# RUNS

# The oscillator starts after the modulator leaves reset at 1.05 ns, so moving its start moves every divider
# edge alike and keeps the modulator's sequence.
PRE_START = 2e-9
BUFFER_GUESS = 0.2e-9


def edges_of(data, vdd):
    t = data["time"]
    return measure.edge_times(t, data["v(ref)"], vdd / 2), measure.edge_times(t, data["v(div)"], vdd / 2)


def moduli_of(div_edges, count, f_target):
    """Oscillator cycles from divider edge k - 1 to k, for k from 1 to count - 1 (0 for the first edge)."""
    gaps = np.diff(div_edges[:count]) * f_target
    return [0] + [int(round(gap)) for gap in gaps]


def follow(ref_seen, div_seen, expected, count):
    """Phase error, loop phase error and slipped cycles of one run."""
    ref_seen = ref_seen[:count]
    if ref_seen.size < count:
        raise SettleError(f"{ref_seen.size} reference edges in the run, expected {count}")
    error = measure.phase_error(ref_seen, div_seen, T_REF)
    return error, error - expected, slipped_cycles(ref_seen, div_seen)


def divider_side(folder, corner):
    """The mmd bench at the corner in a folder of its own, and the behavioural divider fitted to it."""
    mmd_folder = Path(folder) / "mmd"
    mmd_folder.mkdir(parents=True, exist_ok=True)
    figures = mmd_bench.main_bench(mmd_folder, corner)
    (mmd_folder / "main.json").write_text(json.dumps(figures, indent=1) + "\n")
    divider, cpu = divider_fit(folder, corner, mmd_folder)
    figure("mmd_delay_ps", divider["bench_delay"] * 1e12)
    figure("mmd_latency_cycles", divider["latency"])
    return divider


def start_error(loop_error, cycles=START_CYCLES):
    """The largest loop phase error over the first cycles, with its sign (positive while the reference leads)."""
    first = np.asarray(loop_error, dtype=float)[:cycles]
    if first.size != cycles or not np.all(np.isfinite(first)):
        raise SettleError(f"loop phase error over cycles 0 to {cycles - 1} is missing")
    return float(first[np.argmax(np.abs(first))])


def check_start(error, bounds=START_RANGE):
    """The start error, which must lie within bounds of the locked lead on the reference's leading side."""
    low, high = bounds
    if not low <= error <= high:
        raise SettleError(f"the run's largest phase error over cycles 0 to {START_CYCLES - 1} is "
                          f"{error * 1e12:+.1f} ps, against {low * 1e12:+.0f} to {high * 1e12:+.0f} ps")
    return error


def check_hold(t, vtune, preset, release, limit=HOLD_LIMIT):
    """vtune's move from the preset at the PFD's release, which must stay within limit."""
    if not t[0] <= release <= t[-1]:
        raise SettleError(f"the release at {release * 1e9:.3f} ns lies outside the run")
    move = float(np.interp(release, t, vtune)) - preset
    if not abs(move) <= limit:
        raise SettleError(f"vtune moved {move * 1e3:+.2f} mV from the preset before the release, against "
                          f"{limit * 1e3:.0f} mV")
    return move


def source_edges(reference, buffer_delay):
    """Reference source edges: LEAD_IN clean cycles before cycle 0, then the run's, each less the buffer's delay."""
    lead_in = reference[0] - np.arange(LEAD_IN, 0, -1) * T_REF
    return np.concatenate([lead_in - buffer_delay[0], reference - buffer_delay])


def loop_runs(folder, corner, frac, fitted, cpu):
    """Held run, settling run and model run from the fitted parameters; prints the figures."""
    folder = Path(folder)
    vdd = spice.corners()[corner]["vdd"]
    word = fitted["nint"], mash.frac_code(frac)
    f_target = (word[0] + word[1] / mash.MODULUS) / T_REF
    band, code, vtune, oscillator = fitted["band"], fitted["code"], fitted["vtune"], fitted["oscillator"]
    lead, divider = fitted["lead"], fitted["divider"]

    # HELD RUN for the divider's locked edges and the buffer delay
    # The buffer's delay drifts by some ps over the first cycles after its input leaves mid supply, so the held
    # run passes the settling run's clean cycles before cycle 0 too, and each cycle's delay is read after the same
    # history.
    count = CYCLES + 1
    nominal = (LEAD_IN + 1) * T_REF + np.arange(count) * T_REF
    nominal[STEP_CYCLE:] += STEP
    stop = nominal[-1] + T_REF / 2
    text = settle_deck(folder, corner, band, code, vtune, source_edges(nominal, np.full(count, BUFFER_GUESS)), stop,
                       f_target, word, oscillator, divider, PRE_START, "held")
    data, cpu["held run"] = run_deck(folder, "held.sp", text, WAVES)
    ref_held, div_held = edges_of(data, vdd)
    if ref_held.size < LEAD_IN + count or div_held.size < count:
        raise SettleError(f"held run gave {ref_held.size} reference and {div_held.size} divider edges, need "
                          f"{LEAD_IN + count} and {count}")
    buffer_delay = ref_held[LEAD_IN:LEAD_IN + count] - (nominal - BUFFER_GUESS)
    t0 = float(np.mean(div_held[:count] - np.arange(count) * T_REF)) - lead
    # room for the clean cycles before cycle 0, with the source resting half a period before the first
    shift = max((LEAD_IN + 1) * T_REF - t0, 0.0)
    start = PRE_START + shift
    div_locked, t0 = div_held + shift, t0 + shift
    expected = expected_errors(div_locked, t0, count)
    held_moduli = moduli_of(div_locked, count, f_target)
    drift, step = divider_grid(div_locked[:count], held_moduli, f_target)
    figure("held_divider_drift_ps", drift * 1e12)
    figure("held_divider_step_ps", step * 1e12)
    if step > EDGE_STEP_LIMIT:
        raise SettleError(f"the held run's divider edges step {step * 1e12:.2f} ps, against {EDGE_STEP_LIMIT * 1e12:g} ps")
    figure("settle_refbuf_delay_ps", float(np.mean(buffer_delay[-10:])) * 1e12)

    # SETTLING RUN from the phase error of the start
    reference = t0 - START_OFFSET + np.arange(count) * T_REF
    reference[STEP_CYCLE:] += STEP
    # the PFD takes en on the falling edge before cycle 0
    enable = reference[0] - T_REF + EN_AFTER_REF
    release = reference[0] - T_REF / 2
    stop = reference[-1] + T_REF / 2
    text = settle_deck(folder, corner, band, code, vtune, source_edges(reference, buffer_delay), stop, f_target,
                       word, oscillator, divider, start, "settle", release, fitted["icp_code"], enable)
    data, cpu["settling run"], _ = run_solving(folder, corner, "settle.sp", text, LOOP_WAVES,
                                               (TRIM_MID, fitted["icp_code"], code))
    t = data["time"]
    first = pump.first_period(t, vdd, data["v(pfd_en)"], data["v(ref)"], data["v(div)"], data["v(up)"], data["v(dn)"],
                              2 * lead)
    for name in ("release_up_ps", "release_dn_ps", "release_lead_ps"):
        figure(name, first[name])
    ref_seen, div_seen = edges_of(data, vdd)
    ref_seen = ref_seen[ref_seen > release]
    error, settled, slipped = follow(ref_seen, div_seen, expected, count)
    moduli = moduli_of(div_seen[div_seen > t0 - T_REF / 2], count, f_target)
    write_table(folder / "settle_phase_error.csv", ref_seen[:count], error, expected, moduli,
                f"settling run at {corner}, FRAC {frac}")
    move = check_hold(t, data["v(vtune)"], vtune, release)
    figure("release_vtune_move_mv", move * 1e3)
    figure("release_cp_move_mv", (float(np.interp(release, t, data["v(cp)"])) - vtune) * 1e3)
    start_ps = start_error(settled)
    figure("start_error_ps", start_ps * 1e12)
    ppm = window_freq_error_ppm(t, data["v(ip)"], data["v(in)"], t0, f_target)
    figure("freq_error_ppm", abs(ppm))
    figure("freq_error_signed_ppm", ppm)
    check_start(start_ps)
    worst = check_lock(settled, slipped)
    note(f"freq_error_ppm from the settling run at {corner}, cycles {LOCK_FIRST} to {LOCK_LAST}, "
         f"signed {ppm:+.2f} ppm, largest loop phase error there {worst * 1e12:.1f} ps, no slip")
    state = {"before_step": locked_state(t, data, ref_seen, div_seen, expected, STEP_CYCLE, band, code, lead),
             "end": locked_state(t, data, ref_seen, div_seen, expected, CYCLES, band, code, lead)}
    (folder / "locked_state.json").write_text(json.dumps(state, indent=1) + "\n")

    # MODEL RUN
    saved = dict(fitted, corner=corner, frac=frac, start=start, t0=t0, stop=stop, reference=reference.tolist(),
                 expected=expected.tolist(), moduli=held_moduli)
    (folder / "fitted.json").write_text(json.dumps(saved, indent=1) + "\n")
    modelled, cpu["model run"] = model_run(folder, saved)
    if moduli[1:] != held_moduli[1:]:
        raise SettleError("the settling run and the held run divided by different moduli")
    figure("model_error_pct", model_error_pct(settled, modelled))
    note(f"model_error_pct from the model run against the settling run at {corner}, cycles {STEP_CYCLE} to "
         f"{STEP_CYCLE + FOLLOWED - 1} after the {STEP * 1e12:.0f} ps step, tables settle_phase_error.csv and "
         "model_phase_error.csv")
    return state


def model_run(folder, saved, gain=1.0, name="model"):
    """The behavioural loop of model/ with the fitted parameters and the settling run's reference, its pump
    current scaled by gain; writes NAME_phase_error.csv and returns the loop phase error and CPU seconds."""
    folder = Path(folder)
    vdd = spice.corners()[saved["corner"]]["vdd"]
    word = saved["nint"], mash.frac_code(saved["frac"])
    f_target = (word[0] + word[1] / mash.MODULUS) / T_REF
    pump = {key: value * gain for key, value in saved["pump"].items()}
    reference, expected = np.array(saved["reference"]), np.array(saved["expected"])
    count = reference.size
    fields = model_fields(saved["band"], saved["vtune"], reference, saved["stop"], f_target, word,
                          saved["oscillator"], saved["divider"], pump, saved["start"], vdd)
    waves, cpu = model_loop.simulate(folder, f"{name}.sp", fields, f"{name}.log")
    ref_seen, div_seen = edges_of(waves, vdd)
    ref_seen = ref_seen[ref_seen > saved["t0"] - T_REF / 4]
    error, modelled, slipped = follow(ref_seen, div_seen, expected, count)
    moduli = moduli_of(div_seen[div_seen > saved["t0"] - T_REF / 2], count, f_target)
    write_table(folder / f"{name}_phase_error.csv", ref_seen[:count], error, expected, moduli,
                f"model run at {saved['corner']}, FRAC {saved['frac']}, loop gain {gain:g} times the fitted one")
    if slipped:
        raise SettleError(f"the model run slipped at reference cycles {slipped[:5]}")
    if moduli[1:] != saved["moduli"][1:]:
        raise SettleError("the model run and the held run divided by different moduli")
    return modelled, cpu


def gain_case(folder, gain):
    """Model run beside an earlier settling run with the loop gain scaled, and its model_error_pct."""
    folder = Path(folder).resolve()
    path = folder / "fitted.json"
    if not path.is_file():
        raise SettleError(f"{path}: no settling run there")
    saved = json.loads(path.read_text())
    name = f"model_gain_{gain:g}"
    modelled, cpu = model_run(folder, saved, gain, name)
    settled, _ = read_table(folder / "settle_phase_error.csv")
    note(f"model run with {gain:g} times the loop gain, {name}_phase_error.csv, CPU {cpu:.1f} s")
    figure(f"model_error_gain_{gain:g}_pct", model_error_pct(settled, modelled))


def main():
    parser = argparse.ArgumentParser(description="model runs beside an earlier settling run of the loop bench")
    parser.add_argument("--dir", required=True, help="the loop bench's run folder")
    parser.add_argument("--model-gain", type=float, required=True, help="loop gain of the model, times the fitted")
    arguments = parser.parse_args()
    try:
        gain_case(arguments.dir, arguments.model_gain)
    except (SettleError, spice.SimulationError, measure.MeasureError, FileNotFoundError) as error:
        sys.exit(f"settle: {error}")


if __name__ == "__main__":
    main()
