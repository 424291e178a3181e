"""Ten cycles of the whole deck started in lock, and the figures read over them."""
import csv
from pathlib import Path

import numpy as np

from bqs import measure, netlist, pump
from bqs.decks import EN_AFTER_REF, T_REF, figure, note, preamble, run_deck
from bqs.whole_deck import LoopBenchError, loop_deck

ROOT = Path(__file__).resolve().parent.parent


# TEN CYCLES IN LOCK

LOCK_PRE = 3                 # reference cycles from the PFD's release to the ten cycles
LEAD_IN_ROOM = 0.5e-9        # before the lead-in reference edge, for the buffer's delay and the source's ramp
LOCK_CYCLES = 10
LOOP_CYCLES = 40             # make loop: cycles after the release, the last ten read
WORD = [f"v(xtop.pb{bit})" for bit in range(4)]
FILTER_NODES = {"n1": "v(xtop.xlf.n1)", "cpout": "v(xtop.cpout)", "vtune": "v(xtop.vtune)"}
OUTPUT_PAIRS = (("v(xtop.ip)", "v(xtop.in)"), ("v(oip)", "v(oin)"), ("v(oqp)", "v(oqn)"))
LOCK_WAVES = (["v(oip)", "v(oin)", "v(oqp)", "v(oqn)", "v(xtop.ip)", "v(xtop.in)", "v(xtop.ref)", "v(xtop.div)",
               "v(div)", "i(vsupply)", "v(ref_source)", "v(xtop.up)", "v(xtop.dn)", "v(pfd_en)"]
              + WORD + list(FILTER_NODES.values()))
FILTER_PORTS = {"n1": "n1", "in": "cpout", "vtune": "vtune"}    # loopfilter node to its name in the top
RIPPLE_CYCLES = 1           # tank cycles over which each end of a cycle's charge is averaged


def filter_capacitance(folder, corner):
    """Capacitance on n1, cpout and vtune at the corner: the kit's MIM capacitors charged by 1 uA for 1 ns in a
    small deck, plus the filter's own wire capacitors."""
    try:
        capacitors = pump.filter_capacitors((ROOT / "blocks" / "loopfilter.sp").read_text())
    except pump.MeasureError as error:
        raise LoopBenchError(str(error)) from None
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


def lock_edges(dropped, first, moduli, lead, f_target, count):
    """Reference edges of the lock run, whose mean lead over the run is the locked lead.

    Cycle 0 pairs with the first predicted divider edge whose PFD release, half a period before, comes after the
    dropped edge, so the PFD never sees that edge, and which leaves room for the lead-in edge a period before.
    """
    predicted = first + np.concatenate([[0], np.cumsum(moduli)]) / f_target
    for skip in range(predicted.size - count - 1):
        edges = predicted[skip:skip + count + 1]
        start = np.mean(edges - np.arange(count + 1) * T_REF) - lead
        if start - T_REF / 2 > dropped + 0.2e-9 and start - T_REF > LEAD_IN_ROOM:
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
    # The varactors couple the tank's swing onto vtune (up to 38 mV apart at the two ends of a cycle at ss), so each end
    # is a mean over a whole tank cycle.
    charges = measure.charge_per_cycle(t, stored, ref, T_REF, RIPPLE_CYCLES / f_target)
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
    # A lead-in edge from mid supply, en just after it as the sequencer raises it, and the PFD's release on the
    # falling edge before cycle 0.
    lead_in = ref_edges[0] - T_REF
    text = loop_deck(corner, name, np.concatenate([[lead_in], ref_edges]) - delay, ref_edges[0] - T_REF / 2,
                     high + 0.3e-9, LOCK_WAVES, enable=lead_in + EN_AFTER_REF, from_mid=True)
    data, cpu = run_deck(corner.folder, f"{name}.sp", text, LOCK_WAVES)
    try:
        first = pump.first_period(data["time"], corner.vdd, data["v(pfd_en)"], data["v(xtop.ref)"],
                                  data["v(xtop.div)"], data["v(xtop.up)"], data["v(xtop.dn)"], 2 * corner.lead)
    except pump.MeasureError as error:
        raise LoopBenchError(f"{name} run: {error}") from None
    figures, detail = lock_figures(data, (low, high), corner.lead, corner.icp, corner.f_target, capacitance,
                                   corner.vdd, cycles)
    figures["refbuf_delay_ps"] = delay * 1e12
    figures.update({f"lock_{key}": value for key, value in first.items()})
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
                 "power_mw", "lock_start_error_ps", "periods_counted", "refbuf_delay_ps", "lock_release_up_ps",
                 "lock_release_dn_ps", "lock_release_lead_ps"):
        figure(name, figures[name])
    figure("lock_run_cpu_minutes", cpu / 60)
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
