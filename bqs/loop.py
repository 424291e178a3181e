"""Open-loop gain, crossover, phase margin and closed-loop bandwidth of the charge-pump loop."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from bqs import presets, spice

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "blocks" / "loopfilter.sp"
PUMP_CODES = ROOT / "doc" / "pump_code.csv"

# PLANNED LOOP
ICP = 188e-6
KVCO = 161e6
N = 24
DELAY = 4e-9                  # half the 8 ns reference period
R1 = 4.7e3

# PUMP DAC
ICP_ZERO = 90e-6
ICP_STEP = 10e-6
CODES = range(16)

# BUDGET CASES
N_ENDS = (23.4, 24.6)
# N from 23.4 to 24.6 in steps of 0.15 at the reference (2.925 to 3.075 GHz), so that every band the presets choose
# over the range has its rows
TARGETS = tuple(round(presets.REFERENCE * (N_ENDS[0] + 0.15 * step), -3) for step in range(9))
DAC_STEPS = (-0.5, 0.0, 0.5)
BANDWIDTH = 1.5e6


class LoopError(ValueError):
    pass


def frequencies(start=1e3, stop=1e9, per_decade=400):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def filter_impedance(f, r1, c1, c2, r3=0.0, c3=0.0, pole=None):
    """Transimpedance from pump current to vtune of the third-order passive filter, in ohm.

    C2 sits on the pump node beside the R1 C1 branch, and R3 C3 follows. pole (Hz) replaces R3 C3 by an
    unloaded first-order pole, as a hand calculation takes it.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    branch = r1 + 1 / (s * c1)
    if c3 > 0:
        tail = r3 + 1 / (s * c3)
        node = 1 / (1 / branch + s * c2 + 1 / tail)
        z = node / tail / (s * c3)
    else:
        z = 1 / (1 / branch + s * c2)
    if pole is not None:
        z = z / (1 + s / (2 * np.pi * pole))
    return z


def open_loop(f, z, icp=ICP, kvco=KVCO, n=N, delay=DELAY):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s delay), with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * np.asarray(z) * 2 * np.pi * kvco / s / n * np.exp(-s * delay)


def _check(f, g):
    f = np.asarray(f, dtype=float)
    g = np.asarray(g, dtype=complex)
    if f.ndim != 1 or f.shape != g.shape or f.size < 3:
        raise LoopError("frequency and gain must be one-dimensional, of equal length, three points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise LoopError("frequency or gain is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must be positive and increasing")
    return f, g


def _falling_through(f, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = magnitude < level
    if below[0]:
        raise LoopError(f"already below {level:g} at the first frequency {f[0]:g} Hz")
    if not below.any():
        raise LoopError(f"never falls below {level:g} up to {f[-1]:g} Hz")
    index = int(np.argmax(below))
    x = np.log(f[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    share = (math.log(level) - y[0]) / (y[1] - y[0])
    return float(math.exp(x[0] + share * (x[1] - x[0]))), index, share


def crossover(f, g):
    """Unity-gain frequency (Hz) and the phase margin there (degrees)."""
    f, g = _check(f, g)
    fc, index, share = _falling_through(f, np.abs(g), 1.0)
    phase = np.degrees(np.unwrap(np.angle(g)))
    # G is an integrator squared at low frequency, so the unwrapped phase must start near -180
    phase -= 360 * round((phase[0] + 180) / 360)
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return fc, float(180 + at)


def closed_loop(g):
    """Transfer from reference phase to output phase divided by N."""
    g = np.asarray(g, dtype=complex)
    return g / (1 + g)


def bandwidth(f, g):
    """Closed-loop -3 dB frequency (Hz) and the peaking above 0 dB (dB)."""
    f, g = _check(f, g)
    h = np.abs(closed_loop(g))
    if abs(h[0] - 1) > 0.01:
        raise LoopError(f"closed-loop gain at {f[0]:g} Hz is {h[0]:.3f}, not 1: start lower")
    f3, _, _ = _falling_through(f, h, 10 ** (-3 / 20))
    return f3, float(max(0.0, 20 * np.log10(h.max())))


def summary(f, g):
    fc, margin = crossover(f, g)
    f3, peaking = bandwidth(f, g)
    return {"crossover_mhz": fc / 1e6, "phase_margin_deg": margin, "bandwidth_mhz": f3 / 1e6,
            "peaking_db": peaking}


# FILTER FROM THE NETLIST

AC_DECK = """loop filter transimpedance
.include header.spice
.include FILTER_PATH

xfilter in vtune hold vmid 0 loopfilter
cvaractor vtune 0 VARACTOR
iin 0 in dc 0 ac 1
* DC path for the floating capacitor nodes; 1 Tohm is far above every impedance in the band
rdc in bias 1e12
vbias bias 0 {vdd/2}
vmid vmid 0 {vdd/2}
vhold hold 0 0

* copy of R1, for a pump reference matched to it
vr1 r1top 0 0.1
xr1copy r1top 0 0 rppd R1_PARAMETERS

.control
set wr_singlescale
set wr_vecnames
op
let r1 = 0.1 / -i(vr1)
echo "budget r1_ohm $&r1"
ac dec PER_DECADE START STOP
wrdata impedance.txt v(vtune)
.endc
.end
"""


def read_impedance(path):
    """Frequency and complex impedance from wrdata of one AC vector (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no impedance file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or (number == 1 and fields[0] == "frequency"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if len(values) != 3:
            raise LoopError(f"{path}:{number}: expected 3 columns, got {len(values)}")
        rows.append(values)
    if len(rows) < 3:
        raise LoopError(f"{path}: fewer than three points")
    table = np.array(rows)
    f, z = _check(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return f, z


def r1_parameters(netlist):
    """Instance parameters of R1 (the rppd from in to n1) in the loopfilter subcircuit."""
    found = re.search(r"^xr1\s+in\s+n1\s+\S+\s+rppd\s+([^;\n]+)", Path(netlist).read_text(), re.M | re.I)
    if not found:
        raise LoopError(f"{netlist}: no rppd R1 from in to n1")
    return found.group(1).strip()


def read_r1(text):
    values = re.findall(r"^budget r1_ohm (\S+)$", text, re.M)
    if len(values) != 1:
        raise LoopError("the AC run printed no R1 line")
    try:
        value = float(values[0])
    except ValueError:
        raise LoopError(f"R1 reads {values[0]!r}") from None
    if not value > 0:
        raise LoopError(f"R1 reads {value:g} ohm")
    return value


def simulated_filter(folder, corner, varactor, netlist=FILTER, start=1e3, stop=1e9, per_decade=200):
    """Z(s) of the loopfilter subcircuit with varactor farads on vtune, and R1, from ngspice runs at a corner."""
    if not 0 < varactor < 1e-9:
        raise LoopError(f"varactor capacitance {varactor!r} F is not a capacitance on vtune")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LoopError(f"{netlist} does not exist yet, so there is no filter to read")
    folder = spice.prepare(folder, corner)
    deck = AC_DECK.replace("FILTER_PATH", str(netlist)).replace("PER_DECADE", str(per_decade))
    deck = deck.replace("START", f"{start:g}").replace("STOP", f"{stop:g}").replace("VARACTOR", f"{varactor:g}")
    deck = deck.replace("R1_PARAMETERS", r1_parameters(netlist))
    (folder / "loopfilter_ac.sp").write_text(deck)
    spice.run(folder / "loopfilter_ac.sp", folder)
    f, z = read_impedance(folder / "impedance.txt")
    return f, z, read_r1((folder / "ngspice.log").read_text())


def scaled_to_bandwidth(f, g, target=BANDWIDTH):
    """Factor on g that puts the closed-loop -3 dB point at target (Hz), by bisection in log."""
    low, high = 0.05, 20.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bandwidth(f, middle * g)[0] < target:
            low = middle
        else:
            high = middle
    scale = math.sqrt(low * high)
    if not 0.06 < scale < 19:
        raise LoopError(f"no gain within 0.05 to 20 of the given one reaches {target / 1e6:g} MHz")
    return scale


# OSCILLATOR LOAD ON VTUNE

def cvtune_csv(corner):
    return ROOT / "doc" / f"cvtune_{corner}.csv"


def read_cvtune(path):
    """vtune (V) and capacitance (F) of the oscillating core from a table written by make cvtune."""
    points = []
    for number, fields in _columns(path, "C(vtune) table (make cvtune CORNER=...)", ("vtune_v", "c_pf")):
        vtune, picofarads = (_number(path, number, field) for field in fields)
        if not (math.isfinite(vtune) and math.isfinite(picofarads) and 0 < picofarads < 100):
            raise LoopError(f"{path}: row {number}: {picofarads!r} pF at {vtune!r} V")
        points.append((vtune, picofarads * 1e-12))
    table = np.array(points)
    if table.shape[0] < 5 or np.any(np.diff(table[:, 0]) <= 0):
        raise LoopError(f"{path}: needs five or more rows at rising vtune")
    return table[:, 0], table[:, 1]


def cvtune_at(table, vtune):
    """The table's capacitance at vtune, linear between its points. Outside them nothing was measured."""
    volts, farads = table
    if not volts[0] - 1e-6 <= vtune <= volts[-1] + 1e-6:
        raise LoopError(f"vtune {vtune:.3f} V lies outside the C(vtune) table, {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(vtune, volts, farads))


# OSCILLATOR GAIN FROM THE BAND TABLES

def kvco_at(vtune, frequency, at):
    """dF/dvtune (Hz/V) at vtune at, from a quadratic through the three table points nearest it."""
    vtune = np.asarray(vtune, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vtune.size < 2:
        raise LoopError("a band needs two points or more")
    if vtune.size == 2:
        return float((frequency[1] - frequency[0]) / (vtune[1] - vtune[0]))
    nearest = np.sort(np.argsort(np.abs(vtune - at))[:3])
    curve = np.polyfit(vtune[nearest], frequency[nearest], 2)
    return float(np.polyval(np.polyder(curve), at))


def band_gain(bands, target, vdd):
    """Band, locked vtune, Kvco there, and the band's frequency at vmid (vdd/2) that the band search counts."""
    try:
        band, vtune = presets.preset(target, bands, vdd)
    except presets.PresetError as error:
        raise LoopError(str(error)) from None
    points, frequency = bands[band]
    return {"target_hz": target, "band": band, "vtune_v": vtune, "kvco": kvco_at(points, frequency, vtune),
            "count_hz": float(np.interp(vdd / 2, points, frequency))}


def read_bands(path):
    try:
        return presets.read_table(path)
    except presets.PresetError as error:
        raise LoopError(str(error)) from None


def gain_bands(corner):
    """The corner's bands for Kvco: the whole deck's table where there is one, otherwise the band table, and the
    file they came from."""
    try:
        return presets.gain_table(corner)
    except presets.PresetError as error:
        raise LoopError(str(error)) from None


# PUMP CODE

def icp_law(code):
    return ICP_ZERO + ICP_STEP * code


def _rows(path, what):
    """Header and data rows of a CSV table, with # comment lines left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise LoopError(f"{path}: no {what}") from None
    rows = list(csv.reader(line for line in lines if line.strip() and not line.lstrip().startswith("#")))
    if len(rows) < 2:
        raise LoopError(f"{path}: no data rows")
    return [name.strip().lower() for name in rows[0]], rows[1:]


def _columns(path, what, names):
    """(row number, fields of the named columns) for each data row of a CSV table."""
    header, rows = _rows(path, what)
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopError(f"{path}: header {','.join(header)} lacks {', '.join(missing)}")
    found = []
    for number, row in enumerate(rows, 1):
        if len(row) != len(header):
            raise LoopError(f"{path}: row {number} has {len(row)} fields for {len(header)} columns")
        found.append((number, [row[header.index(name)] for name in names]))
    return found


def _number(path, number, text, kind=float):
    try:
        return kind(text)
    except ValueError:
        raise LoopError(f"{path}: row {number}: cannot read {text!r}") from None


def read_pump_codes(path=PUMP_CODES):
    """Sorted (from Hz, to Hz, code) rows of the table from a band's counted frequency to its pump code."""
    table = []
    for number, fields in _columns(path, "pump-code table", ("f_from_mhz", "f_to_mhz", "code")):
        low, high = (_number(path, number, field) * 1e6 for field in fields[:2])
        code = _number(path, number, fields[2], int)
        if code not in CODES or not low < high:
            raise LoopError(f"{path}: row {number}: code {code} from {low:g} to {high:g} Hz")
        table.append((low, high, code))
    table.sort()
    for (_, high, _), (low, _, _) in zip(table, table[1:]):
        if not math.isclose(high, low):
            raise LoopError(f"{path}: rows leave a gap or overlap at {high / 1e6:g} MHz")
    return table


def pump_code(table, count_hz):
    for low, high, code in table:
        if low <= count_hz < high:
            return code
    raise LoopError(f"the pump-code table has no row for {count_hz / 1e6:.1f} MHz")


def read_icp_codes(path):
    """code -> up current (A) at mid-window from the pump DAC's table."""
    table = {}
    for number, (code, current) in _columns(path, "pump DAC table", ("code", "icp_up_ua")):
        code = _number(path, number, code, int)
        current = _number(path, number, current) * 1e-6
        if code not in CODES or not current > 0:
            raise LoopError(f"{path}: row {number}: code {code}, {current * 1e6:g} uA")
        table[code] = current
    missing = [code for code in CODES if code not in table]
    if missing:
        raise LoopError(f"{path}: no row for codes {', '.join(map(str, missing))}")
    return table


# BUDGET

def stack(f, z, gains, icp_of_code, n_ends=N_ENDS, steps=DAC_STEPS, delay=DELAY):
    """One row for every band gain, N end and DAC step, with the loop's crossover, margin and bandwidth."""
    rows = []
    for gain in gains:
        for n in n_ends:
            for step in steps:
                icp = icp_of_code(gain["code"]) + step * ICP_STEP
                g = open_loop(f, z, icp, gain["kvco"], n, delay)
                rows.append(dict(gain, n=n, step=step, icp=icp, **summary(f, g)))
    return rows


def worst(rows):
    """The rows with the lowest margin, the lowest and highest crossover, and the lowest and highest bandwidth."""
    if not rows:
        raise LoopError("no budget rows")
    return {
        "margin": min(rows, key=lambda row: row["phase_margin_deg"]),
        "crossover_low": min(rows, key=lambda row: row["crossover_mhz"]),
        "crossover_high": max(rows, key=lambda row: row["crossover_mhz"]),
        "bandwidth_low": min(rows, key=lambda row: row["bandwidth_mhz"]),
        "bandwidth_high": max(rows, key=lambda row: row["bandwidth_mhz"]),
    }


def spread(f, z, kvco, icp, n=N, delay=DELAY, scales=(0.7, 1.0, 1.3)):
    return [(scale, summary(f, scale * open_loop(f, z, icp, kvco, n, delay))) for scale in scales]


def describe(row):
    return (f"{row['target_hz'] / 1e9:>6.3f} {row['band']:>4d} {row['vtune_v']:>6.3f} {row['cvtune'] * 1e12:>6.3f} "
            f"{row['kvco'] / 1e6:>7.1f} "
            f"{row['count_hz'] / 1e6:>8.1f} {row['code']:>4d} {row['icp'] * 1e6:>6.1f} {row['n']:>5.1f} "
            f"{row['step']:>+5.1f} {row['crossover_mhz']:>7.3f} {row['phase_margin_deg']:>7.1f} "
            f"{row['bandwidth_mhz']:>7.3f} {row['peaking_db']:>6.2f}")


HEADING = (f"{'GHz':>6} {'band':>4} {'vtune':>6} {'Cv pF':>6} {'Kvco':>7} {'count':>8} {'code':>4} {'Icp':>6} {'N':>5} "
           f"{'step':>5} {'fc MHz':>7} {'PM deg':>7} {'f3 MHz':>7} {'pk dB':>6}")


def corner_budget(corner, folder, netlist=FILTER, tuning=None, pump_codes=PUMP_CODES, icp_codes=None,
                  delay=DELAY, cvtune=None):
    vdd = spice.corners()[corner]["vdd"]
    cvtune = Path(cvtune or cvtune_csv(corner))
    load = read_cvtune(cvtune)
    bands, tuning = (read_bands(tuning), Path(tuning)) if tuning else gain_bands(corner)
    table = read_pump_codes(pump_codes)
    gains = []
    for target in TARGETS:
        gain = band_gain(bands, target, vdd)
        gain["code"] = pump_code(table, gain["count_hz"])
        gain["cvtune"] = cvtune_at(load, gain["vtune_v"])
        gains.append(gain)

    # one AC run for each capacitance on vtune, the table's ends among them
    filters = {}
    for farads in sorted({gain["cvtune"] for gain in gains} | {float(load[1].min()), float(load[1].max())}):
        filters[farads] = simulated_filter(Path(folder) / f"c{farads * 1e15:.0f}f", corner, farads, netlist)
    f, _, r1 = filters[gains[0]["cvtune"]]
    icp_codes = Path(icp_codes or ROOT / "doc" / f"icp_code_{corner}.csv")
    if icp_codes.is_file():
        measured = read_icp_codes(icp_codes)
        source = f"measured, up current at mid-window from {icp_codes.name}"
        icp_of_code = measured.__getitem__
    else:
        # The pump reference is a fixed voltage across an rppd matched to R1, so Icp R1 holds the plan's product.
        source = f"planned, Icp R1 = (90 uA + 10 uA x code) x {R1 / 1e3:g} kohm, R1 {r1:.0f} ohm at {corner}"
        icp_of_code = lambda code: icp_law(code) * R1 / r1
    rows = []
    for gain in gains:
        rows += stack(f, filters[gain["cvtune"]][1], [gain], icp_of_code, delay=delay)
    ends = {"low": filters[float(load[1].min())][1], "high": filters[float(load[1].max())][1]}
    return {"vdd": vdd, "r1": r1, "f": f, "ends": ends, "load": load, "cvtune_source": cvtune.name,
            "bands_source": tuning.name, "source": source, "rows": rows}


def print_budget(corner, result):
    volts, farads = result["load"]
    print(f"budget at {corner} (vdd {result['vdd']:g} V), filter blocks/loopfilter.sp, AC runs at {corner}, with the "
          f"oscillator's C(vtune) from {result['cvtune_source']} at each row's locked vtune "
          f"({farads.min() * 1e12:.3f} to {farads.max() * 1e12:.3f} pF over {volts[0]:.2f} to {volts[-1]:.2f} V)")
    print(f"bands, locked vtune, count and Kvco from {result['bands_source']}")
    print(f"Icp {result['source']}")
    print(f"delay {DELAY * 1e9:g} ns, DAC steps {', '.join(f'{step:+g}' for step in DAC_STEPS)} of "
          f"{ICP_STEP * 1e6:g} uA, N {', '.join(f'{n:g}' for n in N_ENDS)}")
    print(HEADING)
    for row in result["rows"]:
        print(describe(row))
    found = worst(result["rows"])
    products = [row["icp"] * result["r1"] * row["kvco"] for row in result["rows"] if row["step"] == 0]
    print(f"Icp R1 Kvco at the chosen codes {min(products) / 1e6:.1f} to {max(products) / 1e6:.1f} MHz "
          f"(ratio {max(products) / min(products):.3f})")
    print(f"worst margin {found['margin']['phase_margin_deg']:.1f} deg")
    print(f"crossover {found['crossover_low']['crossover_mhz']:.3f} to "
          f"{found['crossover_high']['crossover_mhz']:.3f} MHz")
    print(f"bandwidth {found['bandwidth_low']['bandwidth_mhz']:.3f} to "
          f"{found['bandwidth_high']['bandwidth_mhz']:.3f} MHz")
    for name in ("margin", "bandwidth_low", "bandwidth_high"):
        print(f"worst {name.replace('_', ' ')}: {describe(found[name]).strip()}")
    for end, load in (("low", farads.min()), ("high", farads.max())):
        print(f"filter alone with the table's {end}est C(vtune), {load * 1e12:.3f} pF, the plan's Icp Kvco "
              f"({ICP * 1e6:g} uA x {KVCO / 1e6:g} MHz/V) at N {N} scaled:")
        for scale, row in spread(result["f"], result["ends"][end], KVCO, ICP):
            print(f"  x{scale:.1f}: crossover {row['crossover_mhz']:.3f} MHz, margin {row['phase_margin_deg']:.1f} "
                  f"deg, -3 dB {row['bandwidth_mhz']:.3f} MHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "budget"))
    parser.add_argument("--filter", default=str(FILTER), help="netlist holding the loopfilter subcircuit")
    parser.add_argument("--tuning", help="band table, doc/kvco_whole_CORNER.csv if there is one, otherwise "
                        "doc/qvco_tuning_CORNER.csv")
    parser.add_argument("--pump-codes", default=str(PUMP_CODES), help="table from counted frequency to pump code")
    parser.add_argument("--icp-codes", help="pump DAC table, doc/icp_code_CORNER.csv by default")
    parser.add_argument("--cvtune", help="oscillator's C(vtune) table, doc/cvtune_CORNER.csv by default")
    arguments = parser.parse_args()
    try:
        result = corner_budget(arguments.corner, arguments.dir, arguments.filter, arguments.tuning,
                               arguments.pump_codes, arguments.icp_codes, cvtune=arguments.cvtune)
    except (LoopError, spice.SimulationError, OSError) as error:
        sys.exit(f"budget: {error}")
    print_budget(arguments.corner, result)


if __name__ == "__main__":
    main()
