"""Closed loop at one corner: the whole transistor deck's own tuning point, then the settling run beside ten cycles
of the whole deck started in lock."""
import argparse
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bqs import cvtune, lock_cycles, loop, measure, model_loop, oscillator, presets, qvco_bench, settle, spice
from bqs.decks import (OP_OPTIONS, OP_SEARCH, T_REF, bias_controls, divider_source, figure, note, preamble,
                       reference_source, run_deck, run_solving, side_by_side, supply)
from bqs.whole_deck import (LoopBenchError, corner_of, inside_window, measured_start, open_run,
                            operating_point, probe_periods, settled_error, start_offsets, start_waves)

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "mash111.so"

NINT = 24
FRAC = 0.371
TRIM_MID = 16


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


def lead_deck(folder, corner, vtune, leads, code, icp_code):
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
{bias_controls(TRIM_MID, icp_code, code)}
xpfd ref div en up upb dn dnb refloss vdd 0 pfd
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


def locked_lead(folder, corner, vtune, code, icp_code):
    """Zero of the net pump charge per cycle against the ref to div lead, and Icp from its slope."""
    # The tail code only sets the current that the bias block sends into vtail_load here.
    leads = (0.5e-9, 1.1e-9)
    data, cpu, _ = run_solving(folder, corner, "lead.sp", lead_deck(folder, corner, vtune, leads, code, icp_code),
                               ["v(ref)", "v(div)", "i(vout)"], (TRIM_MID, icp_code, code))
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


# TUNING POINT

POINT_SPREAD = 0.06          # the two points lie this far either side of the band table's vtune, V
# Tuning and check runs span the ten cycles' run, so the tuning point is read over the span that they read.
SPAN_CYCLES = lock_cycles.LOCK_PRE + lock_cycles.LOCK_CYCLES + 1
DRIFT_WINDOW = 20e-9
# A check run that misses the gate is followed by one more at the fit's root. Each spans the ten cycles' run, about
# 20 CPU-minutes of a CI run, so a check inside the gate is not refined further.
CHECK_LIMIT = 300            # ppm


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


def linear_fit(tuning, check, f_target):
    """The oscillator about the check run: its frequency there, and the secant through the two tuning points as
    its gain. Points are (vtune, ppm).

    A check run sets the offset alone, since a slope between two runs a few mV apart is their reading noise
    (337 MHz/V at ss from two runs 0.3 mV apart, against 240 over the tuning points).
    """
    (low, error_low), (high, error_high) = sorted(tuning)
    volts, error = check
    if not high - low >= 0.05:
        raise LoopBenchError(f"tuning points {low:.4f} and {high:.4f} V are under 50 mV apart")
    if not all(np.isfinite([error_low, error_high, error])):
        raise LoopBenchError(f"tuning points {error_low}, {error_high} and check {error} ppm can't be fitted")
    kvco = f_target * (error_high - error_low) * 1e-6 / (high - low)
    if not kvco > 0:
        raise LoopBenchError(f"frequency does not rise from {low:.4f} to {high:.4f} V")
    return {"vcentre": float(volts), "fband": f_target * (1 + error * 1e-6), "kvco": float(kvco), "kcurve": 0.0,
            "secant_vtune": float((low + high) / 2)}


# SLOPE GATE

SLOPE_LIMIT = 0.15           # largest share by which the secant may differ from the whole deck's band fit


def whole_bands(corner):
    """The corner's whole-deck band table of make kvco-bands, with the preset's band in it."""
    bands = presets.read_whole_table(presets.whole_csv(corner.name))
    if corner.band not in bands:
        raise LoopBenchError(f"{presets.whole_csv(corner.name).name} has no band {corner.band}: run make kvco-bands "
                             f"CORNER={corner.name}")
    return bands


def band_fit_kvco(whole, band, vtune):
    """Kvco of the whole deck's band table at vtune, from its local quadratic (Hz/V)."""
    if band not in whole:
        raise LoopBenchError(f"the whole deck's table has no band {band}")
    return loop.kvco_at(*whole[band], vtune)


def slope_gate(kvco, band_kvco, limit=SLOPE_LIMIT):
    """The fit's secant over the band fit at the secant's middle; fails beyond limit either way."""
    ratio = kvco / band_kvco
    if not (np.isfinite(ratio) and abs(ratio - 1) <= limit):
        raise LoopBenchError(f"the tuning points' secant, {kvco / 1e6:.1f} MHz/V, is {ratio - 1:+.1%} from the whole "
                             f"deck's band fit, {band_kvco / 1e6:.1f} MHz/V, against {limit:.0%}")
    return ratio


def check_slope(corner, fit, whole):
    band_kvco = band_fit_kvco(whole, corner.band, fit["secant_vtune"])
    figure("band_fit_kvco_mhz_per_v", band_kvco / 1e6)
    ratio = slope_gate(fit["kvco"], band_kvco)
    figure("kvco_over_band_fit", ratio)


def fitted_vtune(fit, target):
    """vtune at which the fitted band meets the target, the root nearest the fit's centre."""
    roots = np.roots([fit["kcurve"], fit["kvco"], fit["fband"] - target])
    real = [float(root.real) + fit["vcentre"] for root in roots if abs(root.imag) < 1e-9]
    if not real:
        raise LoopBenchError(f"the fitted band never reaches {target / 1e9:.6f} GHz")
    return min(real, key=lambda volts: abs(volts - fit["vcentre"]))


def output_swing(t, ip, start, stop):
    """Single-ended peak amplitude and common mode of a tank node over a window."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise LoopBenchError(f"no samples of the tank between {start:g} and {stop:g} s")
    return float((ip[keep].max() - ip[keep].min()) / 2), float((ip[keep].max() + ip[keep].min()) / 2)


def tuning_point(corner, bands):
    """The operating point and start runs, then the whole deck's own tuning point: two held points either side of
    the band table's vtune, their secant, and a check run there, with one more at the fit's root if the first misses
    the gate. Returns the corner at the point, the oscillator fit and the last check run's probe."""
    corner.nodeset, cpu = operating_point(corner)
    note(f"operating point, {len(corner.nodeset)} nodes, CPU {cpu:.0f} s")
    corner.state, cpu = measured_start(corner)
    note(f"running start, CPU {cpu:.0f} s: " + ", ".join(f"{name} {value:.4f}" for name, value in corner.state.items())
         + " V")

    points = [corner.vtune - POINT_SPREAD, corner.vtune + POINT_SPREAD]
    runs = side_by_side((open_run, corner, "tune_low", points[0], SPAN_CYCLES),
                        (open_run, corner, "tune_high", points[1], SPAN_CYCLES))
    tuning = [(volts, error) for volts, (error, _, _) in zip(points, runs)]
    note(f"band {corner.band}: {tuning[0][1]:+.0f} ppm at {points[0]:.4f} V, {tuning[1][1]:+.0f} ppm at "
         f"{points[1]:.4f} V (CPU {runs[0][2]:.0f} and {runs[1][2]:.0f} s)")
    corner = replace(corner, vtune=inside_window(corner, secant(tuning), f"band {corner.band}'s secant"))

    for check in range(2):
        probe, data, cpu = probe_run(corner)
        error = probe[-1]
        note(f"check run at {corner.vtune:.4f} V: {error:+.1f} ppm over its read divider periods, CPU {cpu:.0f} s")
        fit = linear_fit(tuning, (corner.vtune, error), corner.f_target)
        if abs(error) <= CHECK_LIMIT or check == 1:
            break
        root = fitted_vtune(fit, corner.f_target)
        corner = replace(corner, vtune=inside_window(corner, root, f"band {corner.band}'s fitted tuning point"))
    figure("tuning_check_ppm", error)
    check_tuning(error)
    held_start_drift(data, corner)
    t = data["time"]
    fit["amplitude"], fit["vcm"] = output_swing(t, data["v(xtop.ip)"], t[-1] - 3e-9, t[-1])
    figure("band", corner.band)
    figure("vtune_lock_v", corner.vtune)
    figure("kvco_mhz_per_v", fit["kvco"] / 1e6)
    return corner, fit, probe


def probe_run(corner):
    """The check run at the tuning point, which is also the divider's probe for the ten cycles: the dropped first
    edge, the first kept edge, the moduli from it on, the refbuf delay and the error in ppm; the waves; the CPU."""
    error, data, cpu = open_run(corner, "probe", corner.vtune, SPAN_CYCLES, start_waves("xtop."))
    return probe_result(data, corner), data, cpu


def held_start_drift(data, corner):
    """The check run's tank frequency and phase of Q relative to I over each DRIFT_WINDOW from its start, and each
    held node's offset from its bias node over the last window, printed."""
    t, ip, in_ = data["time"], data["v(xtop.ip)"], data["v(xtop.in)"]
    track = lock_cycles.settling_track(t, ip, in_, corner.f_target, DRIFT_WINDOW)
    note("check run's tank frequency error in each 20 ns from its start: "
         + " ".join(f"{ppm:+.0f}" for _, ppm in track) + " ppm")
    phases = oscillator.window_phases(t, ip - in_, data["v(xtop.qp)"] - data["v(xtop.qn)"], DRIFT_WINDOW)
    note("check run's phase of Q relative to I in each 20 ns from its start (-90 is I leading by a quarter cycle): "
         + " ".join(f"{degrees:+.1f}" for _, degrees in phases) + " deg")
    figure("check_phase_end_deg", phases[-1][1])
    read = [ppm for start, ppm in track if start >= DRIFT_WINDOW]
    if len(read) < 2:
        raise LoopBenchError(f"the check run holds {len(read)} whole 20 ns windows after its first")
    figure("held_start_drift_ppm", max(read) - min(read))
    last = start_offsets(data, "xtop.", t[-1] - DRIFT_WINDOW, t[-1])
    note("held nodes' offsets from their bias over the check run's last 20 ns: "
         + ", ".join(f"{name} {offset * 1e3:+.1f}" for name, (_, offset) in last.items()) + " mV")
    worst = max(last, key=lambda name: abs(last[name][1]))
    figure("held_node_offset_max_mv", abs(last[worst][1]) * 1e3)
    note(f"largest held node offset at the check run's end: {worst}")


def probe_result(data, corner):
    t, vdd = data["time"], corner.vdd
    edges = measure.edge_times(t, data["v(xtop.div)"], vdd / 2)
    kept = edges[1:]
    if kept.size < 4:
        raise LoopBenchError(f"probe run gave {kept.size} whole divider edges, need 4")
    counted, _ = probe_periods(t, data["v(xtop.ip)"], data["v(xtop.in)"], kept, corner.f_target)
    error_ppm = settled_error(data, edges, corner.f_target, "probe run")
    moduli = model_loop.moduli_from_reset(corner.nint, corner.frac_code, None, edges, 1,
                                          lock_cycles.LOCK_PRE + lock_cycles.LOOP_CYCLES + 24)
    if counted != moduli[:len(counted)]:
        raise LoopBenchError(f"the probe's divider counted {counted} where the modulator from its reset commands "
                             f"{moduli[:len(counted)]}")
    ref_seen = measure.edge_times(t, data["v(xtop.ref)"], vdd / 2)
    falls = measure.edge_times(t, data["v(ref_source)"], vdd / 2, edge="fall")
    delay = float(np.mean([ref_seen[np.argmin(np.abs(ref_seen - fall))] - fall for fall in falls[-3:]]))
    return edges[0], kept[0], moduli, delay, error_ppm


# PUMP CODE AND LOCKED LEAD

def pump_code(corner, fit, table):
    """The code that the sequencer takes from the chosen band's count at vmid (vdd/2), with the count read off the
    whole deck's own fit."""
    count = fit["fband"] + fit["kvco"] * (corner.vdd / 2 - fit["vcentre"])
    return loop.pump_code(table, count), count


def budget_product(corner, code, bands):
    """Icp Kvco for the band as make budget stacks it: the code's measured up current and the whole deck's band
    table's Kvco at the locked vtune, in A Hz/V."""
    icp = loop.read_icp_codes(ROOT / "doc" / f"icp_code_{corner.name}.csv")[code]
    points, frequency = bands[corner.band]
    return icp * loop.kvco_at(points, frequency, corner.vtune)


def pump_and_lead(corner, fit, whole):
    corner.icp_code, count = pump_code(corner, fit, loop.read_pump_codes())
    figure("band_count_mhz", count / 1e6)
    figure("icp_code", corner.icp_code)
    corner.lead, corner.icp, _ = locked_lead(corner.folder, corner.name, corner.vtune, corner.code, corner.icp_code)
    figure("locked_lead_ns", corner.lead * 1e9)
    figure("icp_ua", corner.icp * 1e6)
    budget = budget_product(corner, corner.icp_code, whole)
    figure("icp_kvco_ua_mhz_per_v", corner.icp * fit["kvco"])
    figure("budget_icp_kvco_ua_mhz_per_v", budget)
    figure("icp_kvco_over_budget", corner.icp * fit["kvco"] / budget)
    return corner


# C(VTUNE)

def oscillator_load(corner):
    """C(vtune) of the oscillating core in the run's band at its amplitude code, over the window, as (V, F) points."""
    points, details = cvtune.measure_details(corner.folder / "cvtune", corner.name, corner.band, corner.code)
    cvtune.write_table(corner.folder / "cvtune.csv", points, details,
                       f"generated by bqs/loop_bench.py (bqs/cvtune.py, corner {corner.name}, band {corner.band}, "
                       f"amplitude code {corner.code}, schematic with the loop's tank loads)")
    note("C(vtune) at the run's band and code: " + ", ".join(f"{farads * 1e12:.3f} pF at {volts:.3f} V"
                                                             for volts, farads in points))
    return points


# SETTLING RUN

def settling(corner, fit, divider, bands, load):
    """The settling run around the oscillator and divider fitted at the corner, and the model beside it."""
    fit = dict(fit, **cvtune.fit(load, fit["vcentre"]))
    figure("settle_cvtune_pf", (fit["cv0"]) * 1e12)
    # the settling run starts where its own fitted oscillator meets the target
    vtune = inside_window(corner, fitted_vtune(fit, corner.f_target), "the settling run's fitted oscillator's root")
    figure("settle_vtune_v", vtune)
    fitted = {"band": corner.band, "code": corner.code, "vtune": vtune, "lead": corner.lead, "nint": corner.nint,
              "icp_code": corner.icp_code,
              "oscillator": settle.oscillator_model(fit, corner.band, bands, fit["amplitude"], fit["vcm"]),
              "pump": {"icp": corner.icp, "isink": corner.icp * corner.lead / T_REF}, "divider": divider}
    cpu = {}
    settle.loop_runs(corner.folder, corner.name, corner.frac, fitted, cpu)
    figure("settling_cpu_minutes", sum(cpu.values()) / 60)


# BENCH

def prepared(corner_name, folder, nint, frac):
    corner = corner_of(corner_name, Path(folder).resolve(), nint, frac)
    spice.prepare(corner.folder, corner.name, osdi=[model_loop.OSDI])
    for path in (COSIM, model_loop.OSDI):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: build it with make build")
    return corner


def amplitude_code(corner):
    """The tail code, counted as the sequencer counts it before the band search."""
    middle = sum(qvco_bench.window(corner.vdd)) / 2
    corner.code, _ = qvco_bench.amplitude_code(corner.folder, corner.name, qvco_bench.RESET_BAND, middle)
    figure("amp_code", corner.code)
    return corner


def preset(corner):
    """Band and vtune from the corner's band table, and the pump code of that band's count in the table."""
    bands, source = presets.table(corner.name, corner.vdd)
    corner.band, corner.vtune = presets.preset(corner.f_target, bands, corner.vdd)
    corner.icp_code = loop.pump_code(loop.read_pump_codes(), float(np.interp(corner.vdd / 2, *bands[corner.band])))
    note(f"band {corner.band} at {corner.vtune:.4f} V from {source}, pump code {corner.icp_code} until the tuning point")
    return corner, bands


def run(arguments):
    corner = prepared(arguments.corner, arguments.dir, arguments.nint, arguments.frac)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner, bands = preset(amplitude_code(corner))
        whole = whole_bands(corner)
        (corner, fit, probe), divider, load = side_by_side((tuning_point, corner, bands),
                                                           (settle.divider_side, corner.folder, corner.name),
                                                           (oscillator_load, corner))
        check_slope(corner, fit, whole)
        corner = pump_and_lead(corner, fit, whole)
        cycles = () if arguments.settle_only else ((lock_cycles.ten_cycles, corner, probe),)
        side_by_side((settling, corner, fit, divider, bands, load), *cycles)
    finally:
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_minutes", (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60)


ERRORS = (LoopBenchError, settle.SettleError, settle.pump.MeasureError, spice.SimulationError, measure.MeasureError,
          presets.PresetError, model_loop.LoopRunError, loop.LoopError, cvtune.CvtuneError, FileNotFoundError)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--nint", type=int, default=int(os.environ.get("NINT", NINT)))
    parser.add_argument("--frac", type=float, default=float(os.environ.get("FRAC", FRAC)))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle-only", action="store_true", help="leave out the ten cycles on transistors")
    arguments = parser.parse_args()
    if not arguments.dir:
        arguments.dir = str(ROOT / "build" / "loop" / f"{arguments.corner}-{arguments.nint}-{arguments.frac}")
    try:
        run(arguments)
    except ERRORS as error:
        sys.exit(f"loop bench: {error}")


if __name__ == "__main__":
    main()
