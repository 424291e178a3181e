"""QVCO testbench with the loads the loop puts on the tanks: start from rest through the start sequence, starts in
the wrong sequence, conduction, coupling, and every band over the corner's tuning window."""
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqs import measure, netlist, plots, presets, spice
from bqs.decks import LEVELS, cells_file, digital, preamble, pwl_lines, run_deck, stepped, supply, word_sources
from bqs.measure import MeasureError
from bqs.netlist import GROUND, NetlistError
from bqs.oscillator import (Unsettled, amplitude_single_ended, band_cover, conduction_angle, coupling_factor,
                            cycle_means, decay_fit, kvco_ends, mean_over, peak_magnitude, phase_track,
                            quadrature, rule_margin, saturation_margin, settled_after, startup_time)

ROOT = Path(__file__).resolve().parent.parent
STEP = 6e-12                 # at least 50 points a cycle up to 3.3 GHz, as in the loop
TRIM_MID = 16
NINT = 24
RESET_BAND = 4               # band code while the amplitude code is chosen
CYCLES = 20                  # cycles read for the steady-state figures
JOBS = int(os.environ.get("QVCO_JOBS", "4"))

# SEQUENCE, as the sequencer drives it
T_RUN = 20e-9                # start-up gate bias until here, then the running bias and the code count
CODE_STEP = 8e-9             # the amplitude code counts up once every CODE_STEP until amphi is high
T_SEQ = 150e-9               # cross pair released here, once the count has ended at code 15 at the latest
SETTLE = 50e-9               # seq low for this long before the steady-state figures are read
QUICK_SEQ = 10e-9            # cross pair released here in runs started at the running bias in the right sequence
WRONG_SEQ = 60e-9            # cross pair held this long after a start in the wrong sequence

# Band steps as (code, dwell). Closing a bank switch waits for its nodes to fall through the 39 kohm bias
# resistors, so those steps dwell longer; the first dwell holds the start and the release of seq.
BAND_ORDER = ((7, 30e-9), (6, 6e-9), (4, 6e-9), (5, 15e-9), (1, 6e-9), (0, 6e-9), (2, 25e-9), (3, 15e-9))
BAND_MEASURE = 4e-9          # the end of each dwell that is measured

# BAND AND DRIFT RULE
DRIFT = 26e6                 # largest drift of a fixed band from -40 to 125 C (QVCO drift over temperature)
COUNT_ERROR = 6e6            # band search counting error

# THE CORE IN THE DECK
SYNTH = ("xsynth ip in qp qn vtune bb0 bb1 bb2 vb2 vb3 seq byp itail amphi iqbuf idiv idum\n"
         "+ oip oin oqp oqn vtune vlow vhigh qclk qchop qsel qen qout seqok vdd 0 synth_load")
CORE = "xsynth.xtank.xvco.xcore"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
CORE_DEVICES = ("xmn_ip", "xmn_in", "xmn_qp", "xmn_qn")
COUPLING = [f"xmc{k}" for k in range(1, 9)]
ON_IP = ["xmc5", "xmc6"]     # the coupling devices whose sources sit on ip
BIAS_PROBES = ("itail", "iqbuf", "idiv", "idum")

# TERMINAL PAIRS
PAIRS = {"dg": ("d", "g"), "ds": ("d", "s"), "gs": ("g", "s"), "db": ("d", "b"), "gb": ("g", "b"),
         "sb": ("s", "b")}
PAIR_NAMES = {"dg": "drain-gate", "ds": "drain-source", "gs": "gate-source", "db": "drain-bulk",
              "gb": "gate-bulk", "sb": "source-bulk"}
CLASS_FIGURES = {"core_vdg_max_v": (CORE_DEVICES, "dg"), "core_vds_max_v": (CORE_DEVICES, "ds"),
                 "core_vgs_max_v": (CORE_DEVICES, "gs"), "coupling_vdg_max_v": (COUPLING, "dg"),
                 "coupling_vds_max_v": (COUPLING, "ds"), "coupling_vgs_max_v": (COUPLING, "gs"),
                 "tank_vbulk_max_v": (CORE_DEVICES, "db")}
LISTED_WORST = 5             # devices named in the note of the largest terminal voltages

# SETTLING
SETTLE_NODES = ("mt", "vo2", "vo3")  # read besides the gates of the core devices and of the varactors
FIT_SKIP = 5                 # cycles after the count's end left out of the fit
FIT_LONGEST = 2.0            # a tau over this many times the fitted record is not read
FIT_SMALLEST = 1e-3          # a decay under this many volts over the record is not read
SATURATION_SHARE = 0.01      # share of the cycle's peak channel current above which a core device conducts


class QvcoBenchError(RuntimeError):
    pass


def channel(device):
    return f"@n.{CORE}.{device}.nsg13_lv_nmos[ids]"


def window(vdd):
    """The tuning window's ends at this supply."""
    return presets.WINDOW_LOW, vdd - presets.WINDOW_HEADROOM


def band_vtunes(vdd):
    """The window's ends and its middle, where the band runs read every band."""
    low, high = window(vdd)
    return low, round((low + high) / 2, 3), high


# DECKS

def start_sequence(run_at=T_RUN, seq_at=T_SEQ):
    """run and seq as the sequencer drives them from reset: start-up bias with the cross pair, then the running
    bias, then the cross pair released. run_at 0 starts at the running bias."""
    run = digital("run", "run", 1) if run_at == 0 else stepped("run", "run", [(0.0, 0), (run_at, 1)])
    return run + "\n" + stepped("seq", "seq", [(0.0, 1), (seq_at, 0)])


def code_counter(start):
    """The sequencer's amplitude search: the code counts up every CODE_STEP from start until amphi is high."""
    lines = ["* SEQUENCER STAND-IN, ideal bench elements in place of the logic",
             f"bcount 0 count i = (time > {start:.4g} && v(amphi) < {{vdd/2}} && v(count) < 15.5) ? "
             f"{1 / CODE_STEP:.6g} : 0",
             "ccount count 0 1", "rcount count 0 1e15"]
    for bit in range(4):
        lines += [f"bamp{bit} amp{bit}_drive 0 v = {{vdd}}*(floor(v(count)/{2 ** bit}) - 2*floor(v(count)/{2 ** (bit + 1)}))",
                  f"ramp{bit} amp{bit}_drive amp{bit} 1k"]
    return "\n".join(lines)


def kicks(kind, frequency=3.0e9, prefix=""):
    """A 2 fC nudge on I from rest, or 2 ns of drive in the right or the wrong sequence. prefix names the instance
    that holds the tank nodes, so a deck can drive them inside the top."""
    ip, in_, qp, qn = (f"{prefix}{node}" for node in ("ip", "in", "qp", "qn"))
    if kind == "rest":
        return f"ikick {ip} {in_} pulse(0 20u 0 20p 20p 100p 1)"
    sign = {"right": 1, "wrong": -1}[kind]
    return (f"bkick_i {ip} {in_} i = 1m*cos(2*pi*{frequency:g}*time)*(time < 2n ? 1 : 0)\n"
            f"bkick_q {qp} {qn} i = {sign}m*sin(2*pi*{frequency:g}*time)*(time < 2n ? 1 : 0)")


def bias_lines(bias, startup=None, tail_unit=None, run_at=T_RUN):
    """The bias block with ammeters on its current outputs, or, given its measured outputs, sources in its place.

    With startup, vb2 and vb3 step from those levels to the running ones at run_at, as run moves them. With
    tail_unit, itail follows the amplitude bits as (8 + code) units, as the tail code does.
    """
    if bias is None:
        lines = ["xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 0 vdd vdd 0 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow",
                 "+ vhigh iref_cp itail_b iqbuf_b idiv_b idum_b bias",
                 "* The pump is not here, so its reference current needs a diode of its own.",
                 "xload_icp iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u"]
        lines += [f"v{name}_probe {name}_b {name} 0" for name in BIAS_PROBES]
        return "\n".join(lines)
    # Sources through the followers' output resistance, at the levels the bias block gave in the start run.
    lines = []
    for name in ("vb2", "vb3"):
        if startup is None:
            lines.append(f"v{name} {name}_src 0 {bias[name]:.6f}")
        else:
            levels = [(0.0, f"{startup[name]:.6f}"), (run_at, f"{startup[name]:.6f}"),
                      (run_at + 1e-9, f"{bias[name]:.6f}")]
            lines.append(pwl_lines(name, levels, f"{name}_src"))
        lines.append(f"r{name} {name}_src {name} 300")
    lines += [f"v{name} {name}_src 0 {bias[name]:.6f}\nr{name} {name}_src {name} 5k" for name in ("vlow", "vhigh")]
    lines += [f"i{name} vdd {name} {bias[name]:.6e}" for name in BIAS_PROBES if name != "itail" or tail_unit is None]
    if tail_unit is not None:
        lines.append(tail_source(tail_unit))
    return "\n".join(lines)


def tail_source(unit):
    """itail from the amplitude bits that the sequencer stand-in drives, unit a step of the code."""
    if not np.isfinite(unit) or not 0 < unit < 1e-3:
        raise QvcoBenchError(f"tail unit of {unit} A")
    code = " + ".join(f"{2 ** bit}*v(amp{bit})" for bit in range(4))
    return f"bitail vdd itail i = {unit:.6e}*(8 + ({code})/{{vdd}})"


def deck(folder, corner, title, vtune, stop, waves, code=None, bias=None, band=RESET_BAND, band_steps=None,
         kick="rest", probes=False, run_at=T_RUN, seq_at=T_SEQ, count_from=None, detector=True, trim=TRIM_MID,
         operating_point=False, temp=None, stop_on_amphi=False, startup=None, tail_unit=None, bypass=True):
    """The oscillator with its tank loads and the bias block (or sources standing in for its measured outputs).

    The amplitude code is fixed (code) or counted by the sequencer stand-in from count_from. The tail filter's
    bypass is closed unless bypass is false, as the sequencer holds it until the band search ends.
    """
    lines = [preamble(folder, corner, title, temp), supply(),
             digital("en", "en", 1), word_sources("trim", trim, 5),
             digital("run", "run", 1) + "\n" + digital("seq", "seq", 0) if operating_point
             else start_sequence(run_at, seq_at),
             digital("byp", "byp", int(bypass)), digital("qen", "qen", int(detector)), digital("qclk", "qclk", 0),
             digital("qchop", "qchop", 0),
             digital("qsel", "qsel", 0),
             f"vvtune vtune_src 0 {vtune:.4f}", "rvtune vtune_src vtune 1k", "cvtune vtune 0 20p"]
    for bit in range(3):
        if band_steps:
            lines.append(stepped(f"bb{bit}", f"bb{bit}", [(time, (value >> bit) & 1) for time, value in band_steps]))
        else:
            lines.append(digital(f"bb{bit}", f"bb{bit}", (band >> bit) & 1))
    lines.append(code_counter(count_from) if count_from is not None else word_sources("amp", code, 4))
    lines += [bias_lines(bias, startup, tail_unit, run_at),
              SYNTH, kicks(kick)]
    name = Path(title).stem
    if operating_point:
        lines += [".control", "op", "print v(vb2) v(vb3)", ".endc", ".end"]
        return "\n".join(lines) + "\n", []
    saved, lets, saves = list(waves), [], list(waves)
    if probes:
        lets = [f"let ids_core = {channel('xmn_ip')}",
                "let ids_couple = " + " + ".join(channel(device) for device in ON_IP),
                "let ids_all = " + " + ".join(channel(device) for device in COUPLING)]
        saved += ["ids_core", "ids_couple", "ids_all"]
        saves += [channel(device) for device in ["xmn_ip"] + COUPLING]
    saves = " ".join(dict.fromkeys(saves))
    # The search ends where the sequencer's would, once amphi is high.
    halt = [f"stop when v(amphi) > {spice.corners()[corner]['vdd'] / 2:.3f}"] if stop_on_amphi else []
    lines += [".option method=trap klu", ".control", f"save {saves}", *halt,
              f"tran {STEP * 1e12:.3f}p {stop * 1e9:.3f}n 0 {STEP * 1e12:.3f}p", *lets,
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def simulate(folder, corner, name, **settings):
    text, saved = deck(folder, corner, name, **settings)
    return run_deck(folder, name, text, saved)


WAVES = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vb2)", "v(vb3)", "v(amphi)", "v(seqok)", "i(vsupply)"]


def printed(log, names):
    """Node voltages printed once each as 'v(name) = value' in an ngspice log, as a dict by name."""
    values = {}
    for name in names:
        found = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().lower().startswith(f"v({name}) ")]
        if len(found) != 1:
            raise QvcoBenchError(f"v({name}) printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise QvcoBenchError(f"v({name}) = {found[0].strip()!r} is not a number") from None
    return values


def rest_bias(folder, corner, code, trim=TRIM_MID):
    """vb2 and vb3 at the running bias with the cores at rest and seq low, from an operating point."""
    text, _ = deck(folder, corner, "rest.sp", 0.6, 0, [], code=code, run_at=0, trim=trim, operating_point=True)
    path = Path(folder) / "rest.sp"
    path.write_text(text)
    return printed(spice.run(path, folder, log_name="rest.log"), ["vb2", "vb3"])


# MEASURES

def final_code(t, count, amphi, vdd):
    """The code the sequencer stand-in kept, which must have ended with amphi high."""
    if not np.all(np.isfinite(count)) or not 0 <= count[-1] < 16:
        raise QvcoBenchError(f"amplitude code counter ended at {count[-1]}")
    code = int(np.floor(min(count[-1], 15.0)))
    if amphi[-1] <= vdd / 2:
        raise QvcoBenchError(f"amphi is still low at code {code}: the amplitude never reached the target")
    if np.any(np.diff(count) < -1e-6):
        raise QvcoBenchError("amplitude code counter ran backwards")
    return code


def per_cycle_frequency(t, v):
    edges = measure.crossings(t, v, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError("too few cycles for a frequency track")
    return edges[1:], 1.0 / np.diff(edges)


def band_schedule(order=BAND_ORDER):
    """Band code steps as (start time, code), and the end of each dwell."""
    steps, ends, time = [], [], 0.0
    for code, dwell in order:
        steps.append((time, code))
        time += dwell
        ends.append(time)
    return steps, ends


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text.replace("=", ":"), flush=True)


def terminal_peaks(data, devices, start, stop):
    """Largest magnitude of each terminal pair of every device from start to stop, as {(device, pair): volts}."""
    if "time" not in data:
        raise QvcoBenchError("no time wave for the terminal voltages")
    t = data["time"]
    waves = {GROUND: np.zeros(len(t))}
    for device in devices.values():
        for vector in device.vectors.values():
            if vector not in waves:
                name = f"v({vector})"
                if name not in data:
                    raise QvcoBenchError(f"no wave {name} for the terminal voltages of {device.name}")
                waves[vector] = data[name]
    peaks = {}
    for device in devices.values():
        for pair, (first, second) in PAIRS.items():
            first, second = device.vectors[first], device.vectors[second]
            peaks[device.name, pair] = (0.0 if first == second
                                        else peak_magnitude(t, waves[first], waves[second], start, stop))
    return peaks


def stress_figures(peaks):
    """worst_terminal_v and the figures of CLASS_FIGURES from terminal_peaks, and the (device, pair) of each."""
    figures, worst = {}, {}
    groups = {"worst_terminal_v": peaks}
    groups.update({name: {(device, pair): peaks[device, pair] for device in members}
                   for name, (members, pair) in CLASS_FIGURES.items()})
    for name, group in groups.items():
        worst[name] = max(group, key=group.get)
        figures[name] = group[worst[name]]
    return figures, worst


def worst_devices(peaks, count):
    """The count devices with the largest terminal voltages, each as (device, its worst pair, volts)."""
    largest = {}
    for (device, pair), value in peaks.items():
        if device not in largest or value > largest[device][1]:
            largest[device] = (pair, value)
    ranked = sorted(largest.items(), key=lambda item: item[1][1], reverse=True)
    return [(device, pair, value) for device, (pair, value) in ranked[:count]]


def saturation_margins(data, hierarchy, devices, edges):
    """Smallest Vds - Vdsat of each core device while it conducts, as {device: (volts, time)}."""
    margins = {}
    for name in CORE_DEVICES:
        vectors = operating_vectors(hierarchy, devices[name])
        missing = [vector for vector in vectors.values() if vector not in data]
        if missing:
            raise QvcoBenchError(f"no wave {missing[0]} for the saturation margin of {name}")
        margins[name] = saturation_margin(data["time"], data[vectors["vds"]], data[vectors["vdss"]],
                                          data[vectors["ids"]], edges, SATURATION_SHARE)
    return margins


def settling(data, nodes, start, stop):
    """Time constant of each node's cycle means from FIT_SKIP cycles after start to the last cycle that ends by
    stop, as {node: Decay, or the Unsettled error that says why none was read}."""
    missing = [f"v({vector})" for vector in ("ip", "in", *nodes.values()) if f"v({vector})" not in data]
    if missing or "time" not in data:
        raise QvcoBenchError(f"no wave {missing[0] if missing else 'time'} for the settling")
    t = data["time"]
    edges = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)][FIT_SKIP:]
    found = {}
    for node, vector in nodes.items():
        times, means = cycle_means(t, data[f"v({vector})"], edges)
        try:
            found[node] = decay_fit(times, means, FIT_LONGEST, FIT_SMALLEST)
        except Unsettled as error:
            found[node] = error
    return found


def settling_figures(found, gates):
    """tau_<node>_ns of each node read, notes for the others, and tau_gate_max_ns over gates if all were read."""
    figures, fits = {}, []
    for node, decay in found.items():
        if isinstance(decay, Unsettled):
            note(f"tau_{node}_ns not read: {decay}")
        else:
            figures[f"tau_{node}_ns"] = decay.tau * 1e9
            fits.append(f"{node} {decay.change * 1e3:.1f} mV with {decay.rms * 1e3:.2f} mV rms")
    if fits:
        note("settling decays and fit residuals: " + ", ".join(fits))
    unread = [gate for gate in gates if isinstance(found[gate], Unsettled)]
    if unread:
        note(f"tau_gate_max_ns not read, as no time constant was read on {', '.join(unread)}")
    else:
        slowest = max(gates, key=lambda gate: found[gate].tau)
        figures["tau_gate_max_ns"] = found[slowest].tau * 1e9
        note(f"slowest core gate {slowest}")
    return figures


# THE CORE'S DEVICES

def netlist_texts(folder):
    """The deck's netlists that hold qvco_core and the levels above it."""
    return [cells_file(folder).read_text(), *(level.read_text() for level in LEVELS)]


def core_netlist(texts, top=SYNTH, path=CORE):
    """qvco_core as the deck places it through the X lines of top and the instance path: the hierarchy, its MOS
    devices by name, and the instances not read."""
    try:
        hierarchy = netlist.Hierarchy(netlist.read_subcircuits(*texts), top, path.split("."))
        devices, unread = hierarchy.devices(MOS_MODELS, PASSIVE_MODELS)
    except NetlistError as error:
        raise QvcoBenchError(f"netlist: {error}") from None
    named = {device.name: device for device in devices}
    missing = [name for name in (*CORE_DEVICES, *COUPLING) if name not in named]
    if missing:
        raise QvcoBenchError(f"no device {', '.join(missing)} in qvco_core")
    return hierarchy, named, unread


def settle_nodes(hierarchy, devices):
    """The nodes whose settling is read, as {node: deck name}: the core devices' gates, the varactors' gates (a MOS
    with rfmode=1 and its drain on its source), then SETTLE_NODES."""
    nodes = [devices[name].terminals["g"] for name in CORE_DEVICES]
    nodes += [device.terminals["g"] for device in devices.values() if "." not in device.name
              and device.terminals["d"] == device.terminals["s"] and device.parameters.get("rfmode") == "1"]
    try:
        return {node: hierarchy.vector(node) for node in dict.fromkeys(nodes + list(SETTLE_NODES))}
    except NetlistError as error:
        raise QvcoBenchError(f"netlist: {error}") from None


def operating_vectors(hierarchy, device):
    """The PSP model's Vds, Vdsat and channel current of a device, by the deck's vector names."""
    base = f"@n.{hierarchy.path}.{device.name}.n{device.model}"
    return {name: f"{base}[{name}]" for name in ("vds", "vdss", "ids")}


def start_waves(hierarchy, devices, nodes):
    """The start run's waves: the tanks, bias and controls, every device terminal and settling node off ground,
    and the core devices' operating variables."""
    terminals = {vector for device in devices.values() for vector in device.vectors.values()}
    terminals = sorted((terminals | set(nodes.values())) - {GROUND})
    waves = WAVES + ["v(count)", "v(vlow)", "v(vhigh)"] + [f"i(v{name}_probe)" for name in BIAS_PROBES]
    waves += [f"v({node})" for node in terminals]
    waves += [vector for name in CORE_DEVICES for vector in operating_vectors(hierarchy, devices[name]).values()]
    return list(dict.fromkeys(waves))


# RUNS

def start_run(folder, corner, vtune, band):
    """From rest through the start sequence, with the code counted as the sequencer does; returns the figures and
    the bias block's measured outputs for the runs that follow."""
    vdd = spice.corners()[corner]["vdd"]
    hierarchy, devices, unread = core_netlist(netlist_texts(folder))
    nodes = settle_nodes(hierarchy, devices)
    data, cpu = simulate(folder, corner, "start.sp", vtune=vtune, stop=T_SEQ + SETTLE,
                         waves=start_waves(hierarchy, devices, nodes), band=band, count_from=T_RUN, probes=True)
    t = data["time"]
    vi, vq = data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"]
    code = final_code(t, data["v(count)"], data["v(amphi)"], vdd)
    f, phase, _ = quadrature(t, vi, vq, CYCLES)
    edges = measure.crossings(t, vi, 0.0, "rise")[-(CYCLES + 1):]
    before = t < T_RUN
    started, _ = startup_time(t[before], vi[before], 5)
    counted = measure.crossings(t, data["v(amphi)"] - vdd / 2, 0.0, "rise")
    figures = {
        "amp_code": code,
        "amp_code_ns": ((counted[0] if counted.size else np.nan) - T_RUN) * 1e9,
        "f_ghz": f / 1e9,
        "phase_rest_deg": phase,
        "amplitude_se_v": amplitude_single_ended(t, data["v(ip)"], edges),
        "conduction_deg": conduction_angle(t, data["ids_core"], edges),
        "coupling_mean_ua": mean_over(t, data["ids_all"], edges[0], edges[-1]) / len(COUPLING) * 1e6,
        "coupling_factor": coupling_factor(t, data["ids_couple"], data["ids_core"], edges),
        "startup_ns": started * 1e9,
        "seqok_rest": float(data["v(seqok)"][-1] > vdd / 2),
        "supply_ma": -mean_over(t, data["i(vsupply)"], edges[0], edges[-1]) * 1e3,
    }

    # STRESS AND SATURATION over the cycles read
    peaks = terminal_peaks(data, devices, edges[0], edges[-1])
    stress, worst = stress_figures(peaks)
    figures.update(stress)
    note("largest terminal voltages: " + ", ".join(f"{device} {PAIR_NAMES[pair]} {value:.3f} V"
                                                   for device, pair, value in worst_devices(peaks, LISTED_WORST)))
    note("terminal figures from " + ", ".join(f"{name} {device} {PAIR_NAMES[pair]}"
                                              for name, (device, pair) in worst.items()))
    if unread:
        note("not read, as their subcircuits are not in the netlists read: "
             + ", ".join(f"{name} ({model})" for name, model in unread))
    margins = saturation_margins(data, hierarchy, devices, edges)
    tightest = min(margins, key=lambda name: margins[name][0])
    figures["core_vds_margin_min_v"] = margins[tightest][0]
    note(f"smallest Vds - Vdsat while conducting on {tightest}, of " + ", ".join(
        f"{name} {margin:.3f} V at {time * 1e9:.3f} ns" for name, (margin, time) in margins.items()))

    # SETTLING from the end of the count to the release of seq. The count steps the tails every CODE_STEP and
    # sags the centre taps, so no single time constant fits from the run step itself.
    if not counted.size:
        raise QvcoBenchError("amphi never rose in the start run, so the count has no end to read the settling from")
    gates = [devices[name].terminals["g"] for name in CORE_DEVICES]
    figures.update(settling_figures(settling(data, nodes, counted[0], T_SEQ), gates))

    # gate bias at rest against oscillating, at the start-up level (the operating point is the rest)
    for name in ("vb2", "vb3"):
        figures[f"{name}_startup_v"] = data[f"v({name})"][0]
        figures[f"{name}_startup_shift_mv"] = (mean_over(t, data[f"v({name})"], T_RUN - 5e-9, T_RUN)
                                               - data[f"v({name})"][0]) * 1e3
    times, frequencies = per_cycle_frequency(t, vi)
    track_t, track = phase_track(t, vi, vq)
    # A settling time is a design figure that no row reads, so a run too short to show it says so and goes on.
    for name, (x, y, tolerance, text) in {"freq_settle_ns": (times, frequencies, 1e6, "frequency by 1 MHz"),
                                          "phase_settle_ns": (track_t, track, 1.0, "phase by 1 degree")}.items():
        try:
            figures[name] = (settled_after(x, y, T_SEQ, tolerance) - T_SEQ) * 1e9
        except MeasureError:
            note(f"the {text} is still moving at the end of the start run")
    bias = {name: mean_over(t, data[f"v({name})"], edges[0], edges[-1]) for name in ("vb2", "vb3", "vlow", "vhigh")}
    # the bias block feeds each ammeter's plus node, so its current reads positive
    bias.update({name: mean_over(t, data[f"i(v{name}_probe)"], edges[0], edges[-1]) for name in BIAS_PROBES})
    return figures, bias, cpu


def wrong_run(folder, corner, vtune, band, code, bias):
    """Started in the wrong sequence at the running bias with seq high, then seq released."""
    vdd = spice.corners()[corner]["vdd"]
    data, cpu = simulate(folder, corner, "wrong.sp", vtune=vtune, stop=WRONG_SEQ + SETTLE, waves=WAVES, band=band,
                         code=code, bias=bias, kick="wrong", run_at=0, seq_at=WRONG_SEQ)
    t = data["time"]
    vi, vq = data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"]
    held = t < WRONG_SEQ
    _, before, _ = quadrature(t[held], vi[held], vq[held], 10)
    _, phase, _ = quadrature(t, vi, vq, CYCLES)
    return {"phase_wrong_seq_high_deg": before, "phase_wrong_deg": phase,
            "seqok_wrong": float(data["v(seqok)"][-1] > vdd / 2)}, cpu


def wrong_start_run(folder, corner, vtune, band, code, bias, startup):
    """Started in the wrong sequence from the start-up level, then the start sequence as the sequencer runs it.

    Sources stand in for the bias block: vb2 and vb3 step from the start run's levels at rest (startup) to its
    running levels at T_RUN, and itail follows the counted code with the unit the start run measured at code.
    """
    vdd = spice.corners()[corner]["vdd"]
    data, cpu = simulate(folder, corner, "wrong_start.sp", vtune=vtune, stop=T_SEQ + SETTLE,
                         waves=WAVES + ["v(count)"], band=band, bias=bias, startup=startup,
                         tail_unit=bias["itail"] / (8 + code), kick="wrong", count_from=T_RUN)
    t = data["time"]
    vi, vq = data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"]
    figures = {"amp_code_wrong_start": final_code(t, data["v(count)"], data["v(amphi)"], vdd)}
    for name, stop in (("phase_wrong_start_startup_deg", T_RUN), ("phase_wrong_start_seq_high_deg", T_SEQ)):
        held = t < stop
        figures[name] = quadrature(t[held], vi[held], vq[held], 10)[1]
    figures["phase_wrong_start_deg"] = quadrature(t, vi, vq, CYCLES)[1]
    figures["seqok_wrong_start"] = float(data["v(seqok)"][-1] > vdd / 2)
    return figures, cpu


def band_run(folder, corner, vtune, code, bias, order=BAND_ORDER, temp=None):
    """Frequency of every band at one vtune, the band code stepped while the varactor gates hold their bias.
    Without bias values the bias block itself runs."""
    steps, ends = band_schedule(order)
    data, cpu = simulate(folder, corner, f"bands_{vtune * 1e3:.0f}mv.sp", vtune=vtune, stop=ends[-1],
                         waves=["v(ip)", "v(in)"], code=code, bias=bias, band_steps=steps, kick="right", run_at=0,
                         seq_at=QUICK_SEQ, detector=False, temp=temp)
    t = data["time"]
    found = {}
    for (_, band), end in zip(steps, ends):
        found[band] = measure.mean_frequency(t, data["v(ip)"], data["v(in)"], end - BAND_MEASURE, end)
    return found, cpu


def write_bands(path, corner, bands, vtunes):
    """The band table that the loop bench's presets and the tuning plot read."""
    with open(path, "w") as out:
        out.write(f"# generated by bqs/qvco_bench.py, corner {corner}, schematic with the loop's tank loads\n")
        out.write("band,vtune_v,f_ghz\n")
        for band, frequencies in sorted(bands.items()):
            for vtune, frequency in zip(vtunes, frequencies):
                out.write(f"{band},{vtune:.3f},{frequency / 1e9:.5f}\n")


def cpu_seconds():
    """CPU time of the finished ngspice runs of this process, which side-by-side runs do not split."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(corner, folder, band=RESET_BAND, jobs=JOBS):
    started = cpu_seconds()
    folder = spice.prepare(Path(folder).resolve(), corner)
    vdd = spice.corners()[corner]["vdd"]
    vtunes = band_vtunes(vdd)
    middle = vtunes[1]

    # START FROM REST, then the bias at rest
    figures, bias, _ = start_run(folder, corner, middle, band)
    code = int(figures["amp_code"])
    resting = rest_bias(folder, corner, code)
    for name in ("vb2", "vb3"):
        figures[f"{name}_running_v"] = resting[name]
        figures[f"{name}_running_shift_mv"] = (bias[name] - resting[name]) * 1e3
    note("bias outputs in the start run: " + ", ".join(f"{name} {value:.4g}" for name, value in bias.items()))

    # WRONG SEQUENCE AND BANDS, side by side
    # The start in the wrong sequence is the longest run, so it goes into the pool first.
    startup = {name: figures[f"{name}_startup_v"] for name in ("vb2", "vb3")}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        wrong_start = pool.submit(wrong_start_run, folder, corner, middle, band, code, bias, startup)
        wrong = pool.submit(wrong_run, folder, corner, middle, band, code, bias)
        tables = [pool.submit(band_run, folder, corner, vtune, code, bias) for vtune in vtunes]
        for case in (wrong, wrong_start):
            found, _ = case.result()
            figures.update(found)
        bands = collect_bands(tables)
    write_bands(folder / "bands.csv", corner, bands, vtunes)

    for name, value in figures.items():
        figure(name, value)
    band_figures(bands, vtunes)
    figure("cpu_minutes", (cpu_seconds() - started) / 60)
    return bands


def collect_bands(tables):
    """band -> frequencies at each vtune, from the band runs' futures in vtune order."""
    bands = {}
    for table in tables:
        frequencies, _ = table.result()
        for code, frequency in frequencies.items():
            bands.setdefault(code, []).append(frequency)
    return bands


def band_figures(bands, vtunes):
    low, middle, high = vtunes
    spreads = []
    for band in sorted(bands):
        lower, upper, spread = kvco_ends(vtunes, bands[band])
        spreads.append(spread)
        note(f"band {band}: {bands[band][0] / 1e9:.4f}, {bands[band][1] / 1e9:.4f}, {bands[band][2] / 1e9:.4f} GHz "
             f"at {low:.2f}, {middle:.2f}, {high:.2f} V")
        figure(f"kvco_b{band}_low_mhz_per_v", lower / 1e6)
        figure(f"kvco_b{band}_high_mhz_per_v", upper / 1e6)
    f_low, f_high, overlap, pair = band_cover({band: tuple(values) for band, values in bands.items()})
    margin, worst_band, _ = rule_margin({band: tuple(values) for band, values in bands.items()}, DRIFT, COUNT_ERROR)
    figure("kvco_spread_pct", 100 * max(spreads))
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    figure("overlap_pct", overlap)
    note(f"smallest overlap between bands {pair[0]} and {pair[1]}")
    figure("rule_margin_mhz", margin / 1e6)
    figure("rule_worst_band", worst_band)


def bands_only(corner, folder, code, jobs=JOBS):
    """The band runs alone at a given amplitude code, with the bias block itself in place of a start run's values,
    and the band table."""
    if not 0 <= code <= 15:
        raise QvcoBenchError(f"amplitude code {code} is outside 0 to 15")
    started = cpu_seconds()
    folder = spice.prepare(Path(folder).resolve(), corner)
    vtunes = band_vtunes(spice.corners()[corner]["vdd"])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        bands = collect_bands([pool.submit(band_run, folder, corner, vtune, code, None) for vtune in vtunes])
    write_bands(folder / "bands.csv", corner, bands, vtunes)
    figure("amp_code", code)
    band_figures(bands, vtunes)
    figure("cpu_minutes", (cpu_seconds() - started) / 60)
    return bands


def amplitude_code(folder, corner, band, vtune, temp=None):
    """The code the sequencer keeps, counted from the running bias on after a start from rest.

    A core at the running bias does not start at code 0, so the search begins at the start-up level as in the
    start run, and ends once amphi is high.
    """
    vdd = spice.corners()[corner]["vdd"]
    folder = Path(folder)
    data, cpu = simulate(folder, corner, "amplitude.sp", vtune=vtune, stop=T_RUN + 16 * CODE_STEP + 1e-9,
                         waves=["v(count)", "v(amphi)"], band=band, count_from=T_RUN, seq_at=1.0, temp=temp,
                         stop_on_amphi=True)
    return final_code(data["time"], data["v(count)"], data["v(amphi)"], vdd), cpu


def trim_sensitivity(corner, folder, band=RESET_BAND, codes=(12, 16, 20), jobs=JOBS):
    """Quadrature phase with seq low against the trim code, and its slope per code and per mV of vb2 - vb3."""
    started = cpu_seconds()
    folder = spice.prepare(Path(folder).resolve(), corner)
    vdd = spice.corners()[corner]["vdd"]
    middle = round(vdd / 2, 3)
    code, _ = amplitude_code(folder, corner, band, middle)
    figure("amp_code", code)

    def one(trim):
        data, _ = simulate(folder, corner, f"trim{trim}.sp", vtune=middle, stop=QUICK_SEQ + 2 * SETTLE, waves=WAVES,
                           band=band, code=code, kick="right", run_at=0, seq_at=QUICK_SEQ, trim=trim,
                           bypass=False)
        t = data["time"]
        vi, vq = data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"]
        f, phase, _ = quadrature(t, vi, vq, CYCLES)
        edges = measure.crossings(t, vi, 0.0, "rise")[-(CYCLES + 1):]
        offset = mean_over(t, data["v(vb2)"] - data["v(vb3)"], edges[0], edges[-1])
        track_t, track = phase_track(t, vi, vq)
        settled = settled_after(track_t, track, QUICK_SEQ, 1.0) - QUICK_SEQ
        return f, phase, offset, settled

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, codes))
    for trim, (f, phase, offset, settled) in zip(codes, results):
        note(f"trim {trim}: vb2 - vb3 {offset * 1e3:+.2f} mV, phase {phase:.3f} deg, f {f / 1e9:.5f} GHz, "
             f"phase within 1 deg {settled * 1e9:.1f} ns after seq falls")
    phases = [result[1] for result in results]
    offsets = [result[2] for result in results]
    figure("trim_deg_per_code", (phases[-1] - phases[0]) / (codes[-1] - codes[0]))
    figure("trim_deg_per_mv", (phases[-1] - phases[0]) / ((offsets[-1] - offsets[0]) * 1e3))
    figure("trim_step_mv", (offsets[-1] - offsets[0]) * 1e3 / (codes[-1] - codes[0]))
    figure("cpu_minutes", (cpu_seconds() - started) / 60)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, default=RESET_BAND, help="band of the start and sequence runs")
    parser.add_argument("--trim", action="store_true", help="only the quadrature phase against the trim code")
    parser.add_argument("--bands-code", type=int, metavar="CODE",
                        help="only the band runs and the band table, at this amplitude code")
    parser.add_argument("--plot", nargs="+", metavar="CORNER=CSV", help="only draw the tuning curves to --png")
    parser.add_argument("--png", default=str(ROOT / "doc" / "plots" / "tuning.png"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder = arguments.dir or str(ROOT / "build" / "qvco" / arguments.corner)
    try:
        if arguments.plot:
            plots.tuning_curves([item.split("=", 1) for item in arguments.plot], arguments.png)
            return
        if not 0 <= arguments.band <= 7:
            raise QvcoBenchError(f"band {arguments.band} is outside 0 to 7")
        if arguments.bands_code is not None:
            bands_only(arguments.corner, folder, arguments.bands_code)
        elif arguments.trim:
            trim_sensitivity(arguments.corner, folder, arguments.band)
        else:
            run(arguments.corner, folder, arguments.band)
    except (QvcoBenchError, spice.SimulationError, MeasureError, FileNotFoundError, ValueError) as error:
        sys.exit(f"qvco bench failed: {error}")


if __name__ == "__main__":
    main()
