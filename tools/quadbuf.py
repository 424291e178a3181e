"""Runs the quadrature buffer testbench and reduces its waveforms to the block figures."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from bqs import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "quadbuf.sp"
COLUMNS = ("tank_ip", "tank_in", "tank_qp", "tank_qn", "i_ip", "i_in", "i_qp", "i_qn",
           "wire_ip", "wire_in", "wire_qp", "wire_qn", "out_ip", "i_vdd")
CHANNELS = {"oip": ("tank_ip", "tank_in", "wire_ip"), "oin": ("tank_in", "tank_ip", "wire_in"),
            "oqp": ("tank_qp", "tank_qn", "wire_qp"), "oqn": ("tank_qn", "tank_qp", "wire_qn")}
INPUTS = {"ip": ("tank_ip", "i_ip"), "in": ("tank_in", "i_in"), "qp": ("tank_qp", "i_qp"), "qn": ("tank_qn", "i_qn")}
CYCLES = 42  # simulated
MEASURED = 20  # last cycles used


class MeasureError(ValueError):
    pass


def load(path):
    """wrdata output (time, value pairs) as a dict of arrays keyed by COLUMNS plus time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time not increasing or values not finite")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    waves["time"] = time
    return waves


def window(waves, period, cycles=MEASURED):
    """The last whole cycles of every waveform."""
    time = waves["time"]
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError("waveform shorter than the measuring window")
    keep = time >= start - 1e-15
    return {name: wave[keep] for name, wave in waves.items()}


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, by linear interpolation."""
    above = wave >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    step = wave[index + 1] - wave[index]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / step


def duty(time, wave, level):
    """Mean high fraction over the whole cycles in the record."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError("edges out of order: not one fall between two rises")
        shares.append((fall[0] - first) / (second - first))
    if len(shares) < 2:
        raise MeasureError("fewer than two whole cycles")
    return float(np.mean(shares))


def transition(time, wave, low, high, rising):
    """Mean 10-90 % (rising) or 90-10 % (falling) time between the levels low and high."""
    start_level, end_level = (low + 0.1 * (high - low), low + 0.9 * (high - low))
    if not rising:
        start_level, end_level = end_level, start_level
    starts = crossings(time, wave, start_level, rising)
    ends = crossings(time, wave, end_level, rising)
    spans = []
    for end in ends:
        before = starts[starts < end]
        if len(before):
            spans.append(end - before[-1])
    if len(spans) < 2:
        raise MeasureError("fewer than two whole edges")
    return float(np.mean(spans))


def delay(time, positive, negative, output, level, rising):
    """Mean delay from the differential input zero crossing to the output crossing of level."""
    inputs = crossings(time, positive - negative, 0.0, rising)
    outputs = crossings(time, output, level, rising)
    period = float(np.median(np.diff(inputs))) if len(inputs) > 1 else 0.0
    delays = []
    for edge in inputs:
        after = outputs[(outputs > edge) & (outputs < edge + period)]
        if len(after):
            delays.append(after[0] - edge)
    if len(delays) < 2:
        raise MeasureError("fewer than two input-to-output edge pairs")
    return float(np.mean(delays))


def admittance(time, voltage, current, frequency):
    """Capacitance (F) and parallel resistance (ohm) from the fundamental of V and I."""
    turn = np.exp(-2j * math.pi * frequency * time)
    span = time[-1] - time[0]
    volts = np.trapezoid((voltage - np.mean(voltage)) * turn, time) / span
    amps = np.trapezoid((current - np.mean(current)) * turn, time) / span
    if abs(volts) == 0:
        raise MeasureError("no input swing")
    value = amps / volts
    resistance = 1 / value.real if value.real > 0 else math.inf
    return value.imag / (2 * math.pi * frequency), resistance


def worst(values):
    """Name and value of the entry farthest from zero."""
    if not values:
        raise MeasureError("nothing to pick from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def figures(waves, frequency, vdd):
    period = 1 / frequency
    part = window(waves, period)
    time = part["time"]
    result = {"supply_ma": -1e3 * float(np.mean(part["i_vdd"]))}
    result["power_mw"] = vdd * result["supply_ma"]
    delays = {}
    for channel, (positive, negative, wire) in CHANNELS.items():
        wave = part[wire]
        result[f"{channel}.duty_pct"] = 100 * duty(time, wave, vdd / 2)
        result[f"{channel}.rise_ps"] = 1e12 * transition(time, wave, 0.0, vdd, True)
        result[f"{channel}.fall_ps"] = 1e12 * transition(time, wave, 0.0, vdd, False)
        result[f"{channel}.low_v"] = float(np.min(wave))
        result[f"{channel}.high_v"] = float(np.max(wave))
        for edge, rising in (("rise", True), ("fall", False)):
            delays[channel, edge] = delay(time, part[positive], part[negative], wave, vdd / 2, rising)
            result[f"{channel}.delay_{edge}_ps"] = 1e12 * delays[channel, edge]
    skews = {f"{q}-{i}.{edge}": 1e12 * (delays[q, edge] - delays[i, edge])
             for i, q in (("oip", "oqp"), ("oin", "oqn")) for edge in ("rise", "fall")}
    result.update({f"skew.{name}_ps": value for name, value in skews.items()})
    result["skew_worst_ps"] = worst(skews)[1]
    result["duty_worst_pct"] = 50 + worst({name: result[f"{name}.duty_pct"] - 50 for name in CHANNELS})[1]
    for name, (node, current) in INPUTS.items():
        capacitance, resistance = admittance(time, part[node], part[current], frequency)
        result[f"{name}.cin_ff"] = 1e15 * capacitance
        result[f"{name}.rin_kohm"] = resistance / 1e3
    return result


def variant(text, frequency, amplitude, quadrature=None):
    """The bench text with its stimulus frequency, amplitudes and run length changed."""
    text, count = re.subn(r"^\.param freq=\S+ amp=\S+", f".param freq={frequency:g} amp={amplitude:g}", text, flags=re.M)
    if quadrature is not None:
        text, found = re.subn(r"^\.param ampq=\S+", f".param ampq={quadrature:g}", text, flags=re.M)
        count *= found
    stop = CYCLES / frequency
    text, runs = re.subn(r"^tran 0\.5p \S+ 0 0\.5p", f"tran 0.5p {stop:.6g} 0 0.5p", text, flags=re.M)
    if count != 1 or runs != 1:
        raise MeasureError("bench stimulus or tran line not found")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "quadbuf"))
    parser.add_argument("--freq", type=float, default=3e9)
    parser.add_argument("--amp", type=float, default=0.4, help="peak amplitude per tank node (V)")
    parser.add_argument("--amp-q", type=float, help="peak amplitude of the Q tank nodes if unequal to I (V)")
    arguments = parser.parse_args()
    folder = spice.prepare(arguments.dir, arguments.corner)
    deck = folder / "quadbuf.sp"
    deck.write_text(variant(BENCH.read_text(), arguments.freq, arguments.amp, arguments.amp_q))
    vdd = spice.corners()[arguments.corner]["vdd"]
    try:
        spice.run(deck, folder)
        result = figures(load(folder / "quadbuf.dat"), arguments.freq, vdd)
    except (spice.SimulationError, MeasureError) as error:
        sys.exit(str(error))
    lines = [f"quadbuf.{name} = {value:.4g}" for name, value in result.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    quadrature = arguments.amp if arguments.amp_q is None else arguments.amp_q
    print(f"corner {arguments.corner}, {arguments.freq / 1e9:g} GHz, {arguments.amp:g} V (I) and {quadrature:g} V (Q) peak per tank node")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
