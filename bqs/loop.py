"""Open-loop gain, crossover, phase margin and closed-loop bandwidth of the charge-pump loop."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bqs import spice

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "blocks" / "loopfilter.sp"

# PLANNED LOOP
ICP = 150e-6
KVCO = 140e6
N = 24
DELAY = 4e-9                  # half the 8 ns reference period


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
iin 0 in dc 0 ac 1
* DC path for the floating capacitor nodes; 1 Tohm is far above every impedance in the band
rdc in bias 1e12
vbias bias 0 {vdd/2}
vmid vmid 0 {vdd/2}
vhold hold 0 0

.control
set wr_singlescale
set wr_vecnames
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


def simulated_impedance(folder, corner="tt", netlist=FILTER, start=1e3, stop=1e9, per_decade=200):
    """Z(s) of the loopfilter subcircuit in netlist from an ngspice AC run at a corner."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LoopError(f"{netlist} does not exist yet, so there is no filter to read")
    folder = spice.prepare(folder, corner)
    deck = AC_DECK.replace("FILTER_PATH", str(netlist)).replace("PER_DECADE", str(per_decade))
    deck = deck.replace("START", f"{start:g}").replace("STOP", f"{stop:g}")
    (folder / "loopfilter_ac.sp").write_text(deck)
    spice.run(folder / "loopfilter_ac.sp", folder)
    return read_impedance(folder / "impedance.txt")


def budget(f, z, icp=ICP, kvco=KVCO, n=N, delay=DELAY, spread=(0.8, 1.0, 1.2)):
    rows = []
    for scale in spread:
        g = scale * open_loop(f, z, icp, kvco, n, delay)
        rows.append((scale, summary(f, g)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "budget"))
    parser.add_argument("--filter", default=str(FILTER), help="netlist holding the loopfilter subcircuit")
    parser.add_argument("--icp", type=float, default=ICP, help="pump current, A")
    parser.add_argument("--kvco", type=float, default=KVCO, help="oscillator gain, Hz/V")
    parser.add_argument("--n", type=float, default=N)
    parser.add_argument("--delay", type=float, default=DELAY, help="sampling delay, s")
    arguments = parser.parse_args()
    try:
        f, z = simulated_impedance(arguments.dir, arguments.corner, arguments.filter)
        rows = budget(f, z, arguments.icp, arguments.kvco, arguments.n, arguments.delay)
    except (LoopError, spice.SimulationError) as error:
        sys.exit(f"budget: {error}")

    low = np.abs(z[0]) * 2 * np.pi * f[0]
    print(f"filter {arguments.filter} at {arguments.corner}, AC run in {arguments.dir}")
    print(f"total capacitance {1e12 / low:.1f} pF (from |Z| at {f[0]:g} Hz)")
    print(f"Icp {arguments.icp * 1e6:g} uA, Kvco {arguments.kvco / 1e6:g} MHz/V, N {arguments.n:g}, "
          f"delay {arguments.delay * 1e9:g} ns")
    print(f"{'loop gain':>10} {'crossover MHz':>14} {'margin deg':>11} {'-3 dB MHz':>10} {'peaking dB':>11}")
    for scale, row in rows:
        print(f"{scale:>10.2f} {row['crossover_mhz']:>14.3f} {row['phase_margin_deg']:>11.1f} "
              f"{row['bandwidth_mhz']:>10.3f} {row['peaking_db']:>11.2f}")


if __name__ == "__main__":
    main()
