"""Behavioural closed loop at a corner: start near lock, reference phase step, frequency and phase error."""
import argparse
import csv
import resource
import string
import sys
from pathlib import Path

import numpy as np

from bqs import mash, measure, presets, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "model" / "loop.sp"
OSDI = ROOT / "build" / "model" / "vco.osdi"
COSIM = ROOT / "build" / "cosim" / "mash111.so"
BLOCKS = ["refbuf", "pfd", "chargepump", "loopfilter", "qvco", "mmd", "bias", "quadbuf", "quaddet"]
TRANSISTOR_FILTER = ROOT / "blocks" / "loopfilter.sp"

T_REF = 8e-9
ICP = 150e-6
ISINK = 15e-6
RESET_SKEW = 0.0              # the model's two flip-flops reset together
PRE_CYCLES = 8
RESET_RELEASE = 1.05e-9       # the modulator leaves reset here, before any divider edge counts
WINDOW = 10


class LoopRunError(RuntimeError):
    pass


# DECK

def includes(transistor=()):
    """Include lines, model blocks except those named in transistor (and the kit filter when it exists)."""
    lines = []
    for block in BLOCKS:
        use_block = block in transistor or (block == "loopfilter" and TRANSISTOR_FILTER.is_file())
        lines.append(f".include {'blocks' if use_block else 'model/blocks'}/{block}.sp")
    return "\n".join(lines)


def reference_source(edges, vdd, stop):
    """PWL reference of 50 % duty whose rising input crosses vdd/2 exactly at each edge.

    Each rising ramp has its corner 1 mV above vdd/2 at the edge time, so the corner is a breakpoint
    and the PFD's input bridge sees the edge at that time point rather than up to a step later.
    """
    if len(edges) == 0:
        return "vref ref_source 0 0"
    ramp = 100e-12
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [(edge - ramp, 0.0), (edge, vdd / 2 + 1e-3), (edge + ramp, vdd),
                   (fall - ramp, vdd), (fall + ramp, 0.0)]
    points = [point for point in points if point[0] <= stop + T_REF]
    text = " ".join(f"{time * 1e9:.6f}n {value:.6g}" for time, value in points)
    lines, line = [], "vref ref_source 0 pwl("
    for token in text.split(" "):
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + token if not line.endswith("(") else token
    lines.append(line + ")")
    return "\n".join(lines)


def modulator(nint, frac_code, p_fixed):
    """The co-simulated mash111 on the divider output, or fixed p sources when p_fixed is given."""
    if p_fixed is not None:
        return "\n".join(f"vp{bit} p{bit} 0 {{vdd*{(p_fixed >> bit) & 1}}}" for bit in range(4))
    nint_bits = [f"n{bit}" for bit in range(4, -1, -1)]
    frac_bits = [f"f{bit}" for bit in range(15, -1, -1)]
    lines = [
        f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE * 1e9 - 0.05:g}n {{vdd}} {RESET_RELEASE * 1e9:g}n 0)",
        "amash_in [div reset_source] [div_d reset_d] loop_edge_in",
        ".model loop_edge_in adc_bridge in_low={vdd/2 - 0.01} in_high={vdd/2 + 0.01} rise_delay=1p fall_delay=1p",
    ]
    for bit, name in zip(range(4, -1, -1), nint_bits):
        lines.append(f"a{name} {name} {'loop_one' if (nint >> bit) & 1 else 'loop_zero'}")
    for bit, name in zip(range(15, -1, -1), frac_bits):
        lines.append(f"a{name} {name} {'loop_one' if (frac_code >> bit) & 1 else 'loop_zero'}")
    lines += [
        ".model loop_one d_pullup",
        ".model loop_zero d_pulldown",
        f"amash [reset_d div_d {' '.join(nint_bits)} {' '.join(frac_bits)}] [pd3 pd2 pd1 pd0] loop_mash",
        f".model loop_mash d_cosim simulation=\"{COSIM}\" delay=100p",
        "ap_out [pd3 pd2 pd1 pd0] [p3 p2 p1 p0] loop_p_out",
        ".model loop_p_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p",
    ]
    return "\n".join(lines)


def enable_source(time, rise):
    """PFD enable that goes high at time, or high from the start when time is None."""
    if time is None:
        return "vpfd_en pfd_en 0 {vdd}"
    return f"vpfd_en pfd_en 0 pwl(0 0 {time} 0 {rise} {{vdd}})"


def write_deck(folder, name, fields):
    text = string.Template(TEMPLATE.read_text()).substitute(fields)
    path = Path(folder) / name
    path.write_text(text)
    return path


# RUN

def simulate(folder, name, fields, log_name):
    deck = write_deck(folder, name, fields)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, log_name=log_name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = measure.read_wrdata(Path(folder) / "waves.txt", ["v(ip)", "v(in)", "v(ref)", "v(div)", "v(vtune)",
                                                               "v(up)", "v(dn)"])
    (Path(folder) / "waves.txt").rename(Path(folder) / f"{Path(name).stem}_waves.txt")
    return waves, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def moduli_from_reset(nint, frac_code, p_fixed, edges, first, count, release=RESET_RELEASE):
    """Moduli that the modulator (or fixed p sources, when p_fixed is given) commands for count divider periods from
    edges[first] on.

    The modulator is clocked by every divider edge after its reset's release and holds RESET_WORD until the
    first, and a period divides by the word on the divider's inputs at its first edge. So the word of the period
    from edges[k] is the modulator's output after the edges between the release and edges[k], which needs no
    pattern of moduli to be matched.
    """
    if p_fixed is not None:
        return [16 + p_fixed] * count
    edges = np.asarray(edges, dtype=float)
    near = edges[np.abs(edges - release) < 0.1e-9]
    if near.size:
        raise LoopRunError(f"a divider edge at {near[0] * 1e9:.3f} ns meets the modulator's release")
    if not 0 <= first < edges.size:
        raise LoopRunError(f"no divider edge {first} among {edges.size}")
    clocks = int(np.count_nonzero((edges > release) & (edges < edges[first])))
    words = [mash.RESET_WORD] + mash.p_sequence(nint, frac_code, clocks + count)
    return [16 + word for word in words[clocks:clocks + count]]


def window_errors(t, ip, in_, t0, cycles, f_target):
    rows = []
    for start in range(0, cycles - WINDOW + 1):
        low, high = t0 + start * T_REF, t0 + (start + WINDOW) * T_REF
        rows.append((start, measure.freq_error_ppm(t, ip, in_, low, high, f_target)))
    return rows


def write_tables(folder, ref_edges, error, moduli, loop_error, windows, vtune=None):
    """phase_error.csv, one row a reference cycle (vtune too when given), and freq_error.csv, one row a window."""
    folder = Path(folder)
    with (folder / "phase_error.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "div_minus_ref_ps", "modulus", "less_swing_and_lead_ps"]
                        + (["vtune_v"] if vtune is not None else []))
        for cycle, edge in enumerate(ref_edges):
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error[cycle] * 1e12:.2f}", moduli[cycle],
                             f"{loop_error[cycle] * 1e12:.2f}"]
                            + ([f"{vtune[cycle]:.5f}"] if vtune is not None else []))
    with (folder / "freq_error.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["first_cycle", "last_cycle", "freq_error_ppm"])
        for start, ppm in windows:
            writer.writerow([start, start + WINDOW, f"{ppm:.2f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--nint", type=int, default=24)
    parser.add_argument("--frac", type=float, default=0.371)
    parser.add_argument("--cycles", type=int, default=70)
    parser.add_argument("--offset-ps", type=float, default=100.0, help="start lead minus locked lead")
    parser.add_argument("--step-cycle", type=int, default=35, help="reference cycle of the phase step, 0 for none")
    parser.add_argument("--step-ps", type=float, default=300.0, help="reference delay from the step on")
    parser.add_argument("--steps-per-cycle", type=int, default=50, help="time steps per oscillator cycle")
    parser.add_argument("--fixed", action="store_true", help="fixed integer modulus instead of mash111")
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "loop"))
    arguments = parser.parse_args()
    try:
        run(arguments)
    except (LoopRunError, spice.SimulationError, measure.MeasureError, presets.PresetError,
            FileNotFoundError) as error:
        sys.exit(f"model: {error}")


def run(arguments):
    folder = Path(arguments.dir)
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI}: build it with make model-osdi")
    if not arguments.fixed and not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM}: build it with make cosim, or run with --fixed")
    spice.prepare(folder, arguments.corner, osdi=[OSDI])
    vdd = spice.corners()[arguments.corner]["vdd"]

    # TARGET AND PRESET
    if arguments.fixed:
        frac_code, p_fixed = 0, round(arguments.nint + arguments.frac) - 16
        n = p_fixed + 16.0
    else:
        frac_code, p_fixed = mash.frac_code(arguments.frac), None
        n = arguments.nint + frac_code / mash.MODULUS
    f_target = n / T_REF
    bands = presets.model_table(vdd)
    band, vtune = presets.preset(f_target, bands, vdd)
    lead = measure.locked_lead(ISINK, ICP, T_REF, RESET_SKEW)
    step = 1 / f_target / arguments.steps_per_cycle
    fields = {"includes": includes(), "modulator": modulator(arguments.nint, frac_code, p_fixed),
              "oscillator": ".model bqs_vco_model bqs_vco", "pump": "", "divider": "", "start": "0.1n",
              "band0": f"{{vdd*{band & 1}}}", "band1": f"{{vdd*{band >> 1 & 1}}}",
              "band2": f"{{vdd*{band >> 2 & 1}}}", "vtune": f"{vtune:.6f}", "step": f"{step * 1e12:.4f}p"}
    print(f"target {f_target / 1e9:.6f} GHz (N {n:.6f}), band {band}, vtune {vtune:.4f} V, "
          f"locked lead {lead * 1e9:.3f} ns, start {arguments.offset_ps:+.0f} ps from it, max step {step * 1e12:.2f} ps")
    print(f"loop filter from {'blocks' if TRANSISTOR_FILTER.is_file() else 'model/blocks'}/loopfilter.sp")

    # PRE-RUN, loop open, for the divider's edge times
    pre_stop = PRE_CYCLES * T_REF
    pre_fields = dict(fields, reference=reference_source([], vdd, pre_stop), enable=enable_source(1.0, 1.001),
                      stop=f"{pre_stop * 1e9:.3f}n")
    waves, pre_cpu = simulate(folder, "prerun.sp", pre_fields, "prerun.log")
    # The first divider edge comes from the flip-flops' start state, not from a whole count, so it is
    # dropped. Reference cycle 0 is compared with the next one, and later edges are predicted from the
    # modulator's sequence at the target frequency, because the open loop droops as the sink discharges
    # the filter through R1.
    all_edges = measure.edge_times(waves["time"], waves["v(div)"], vdd / 2)
    div_edges = all_edges[1:]
    if div_edges.size < 5:
        raise LoopRunError(f"pre-run gave {div_edges.size} whole divider cycles, need 5")
    gaps = np.diff(div_edges) * f_target
    if np.max(np.abs(gaps - np.round(gaps))) > 0.2:
        raise LoopRunError(f"pre-run divider periods {np.round(gaps, 3)} are not whole oscillator cycles")
    measured = [int(round(gap)) for gap in gaps]
    count = arguments.cycles
    moduli = moduli_from_reset(arguments.nint, frac_code, p_fixed, all_edges, 1, count + 2)
    if measured != moduli[:len(measured)]:
        raise LoopRunError(f"pre-run moduli {measured} differ from the modulator's {moduli[:len(measured)]} counted "
                           "from its reset")
    predicted = div_edges[0] + np.concatenate([[0], np.cumsum(moduli)]) / f_target
    t0 = np.mean(predicted[:count] - np.arange(count) * T_REF) - (lead + arguments.offset_ps * 1e-12)

    # MAIN RUN
    ref_edges = t0 + np.arange(count + 1) * T_REF
    if arguments.step_cycle > 0:
        ref_edges[arguments.step_cycle:] += arguments.step_ps * 1e-12
    stop = t0 + (count + 0.5) * T_REF
    main_fields = dict(fields, reference=reference_source(ref_edges, vdd, stop),
                       enable=enable_source(f"{(t0 - T_REF / 2) * 1e9:.4f}n", f"{(t0 - T_REF / 2) * 1e9 + 0.05:.4f}n"),
                       stop=f"{stop * 1e9:.3f}n")
    waves, cpu = simulate(folder, "loop.sp", main_fields, "ngspice.log")
    t = waves["time"]

    # PHASE ERROR, divider edge minus reference edge, positive while the reference leads
    seen_ref = measure.edge_times(t, waves["v(ref)"], vdd / 2)
    seen_div = measure.edge_times(t, waves["v(div)"], vdd / 2)
    seen_ref = seen_ref[seen_ref >= t0 - T_REF / 4]
    if seen_ref.size < count:
        raise LoopRunError(f"{seen_ref.size} reference edges in the run, expected {count}")
    error = measure.phase_error(seen_ref[:count], seen_div, T_REF)
    # the modulator's own swing, which the loop does not correct, leaves the loop's error
    swing = predicted[:count] - np.arange(count) * T_REF
    loop_error = error - (swing - np.mean(swing)) - lead
    # FREQUENCY ERROR
    windows = window_errors(t, waves["v(ip)"], waves["v(in)"], t0, count, f_target)
    write_tables(folder, seen_ref[:count], error, moduli, loop_error, windows)

    print(f"{'cycles':>10} {'freq error ppm':>15} {'phase error ps':>15} {'less swing, lead':>17}")
    for start, ppm in windows[::5]:
        print(f"{start:>4} to {start + WINDOW:<3} {ppm:>15.1f} {error[start] * 1e12:>15.1f} "
              f"{loop_error[start] * 1e12:>17.1f}")
    lock = dict(windows)[25] if arguments.cycles >= 35 else float("nan")
    print(f"freq_error_ppm cycles 25 to 35: {lock:.1f}")
    if arguments.step_cycle > 0 and count > arguments.step_cycle + 5:
        after = loop_error[arguments.step_cycle:]
        print(f"after the {arguments.step_ps:g} ps step, less swing and lead: largest {np.nanmax(np.abs(after)) * 1e12:.1f} ps, "
              f"last {after[-1] * 1e12:.1f} ps")
    print(f"phase error per cycle in {folder / 'phase_error.csv'}")
    print(f"CPU {cpu:.1f} s main run, {pre_cpu:.1f} s pre-run")


if __name__ == "__main__":
    main()
