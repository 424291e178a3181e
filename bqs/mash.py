"""MASH 1-1-1 reference model, readers for its sequences, and the co-simulation demo."""
import argparse
import math
import sys
from pathlib import Path

from bqs import spice

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
MODULUS = 1 << BITS
OFFSET_RANGE = (-3, 4)
SHARED_OBJECT = ROOT / "build" / "cosim" / "mash111.so"
DECK = ROOT / "benches" / "mash111_cosim.sp"

# clock of the demo deck
PERIOD = 8e-9
FIRST_EDGE = 36e-9            # first edge after reset
SAMPLE_DELAY = 6e-9           # after each rising edge
RESET_SAMPLE = 26e-9          # during reset, after three edges
RESET_WORD = 8


class FormatError(ValueError):
    pass


def frac_code(fraction):
    """16-bit fraction word for a fraction in [0, 1)."""
    code = round(fraction * MODULUS)
    if not 0 <= code < MODULUS:
        raise ValueError(f"fraction {fraction} is outside 0 to 1 - 2^-16")
    return code


def offsets(frac, cycles):
    """Modulator offsets (-3 to +4) from reset, one per divider cycle, as the RTL computes them."""
    if not 0 <= frac < MODULUS:
        raise ValueError(f"frac {frac} is not a 16-bit word")
    acc1 = acc2 = acc3 = 0
    carry2_d = carry3_d = carry3_dd = 0
    result = []
    for _ in range(cycles):
        sum1 = acc1 + frac
        sum2 = acc2 + (sum1 % MODULUS)
        sum3 = acc3 + (sum2 % MODULUS)
        carry1, carry2, carry3 = sum1 >> BITS, sum2 >> BITS, sum3 >> BITS
        result.append(carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd)
        acc1, acc2, acc3 = sum1 % MODULUS, sum2 % MODULUS, sum3 % MODULUS
        carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3
    return result


def p_sequence(nint, frac, cycles):
    """Registered p words (NINT + offset - 16) after reset."""
    return [nint + offset - 16 for offset in offsets(frac, cycles)]


def read_sequence(path):
    """Read a list of p words, one decimal integer 0 to 15 a line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sequence file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.isdigit() or int(text) > 15:
            raise FormatError(f"{path}:{number}: not a p word: {line!r}")
        values.append(int(text))
    if not values:
        raise FormatError(f"{path}: empty")
    return values


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors (time, value pairs) into time and value lists."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata file")
    time, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise FormatError(f"{path}:{number}: {error}") from None
        if len(numbers) != 2 * columns or not all(map(math.isfinite, numbers)):
            raise FormatError(f"{path}:{number}: expected {2 * columns} numbers, got {line!r}")
        time.append(numbers[0])
        for column in range(columns):
            values[column].append(numbers[2 * column + 1])
    if len(time) < 2:
        raise FormatError(f"{path}: fewer than two points")
    # ngspice prints repeated times at breakpoints, so only a step back is an error
    if any(later < earlier for earlier, later in zip(time, time[1:])) or time[-1] <= time[0]:
        raise FormatError(f"{path}: time does not increase")
    return time, values


def value_at(time, trace, when):
    """Linear interpolation of a trace at one time."""
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when} s is outside the trace")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return trace[high]
    share = (when - time[low]) / (time[high] - time[low])
    return trace[low] + share * (trace[high] - trace[low])


def sample_words(time, bits, threshold, first, period, cycles):
    """p words read from analog bit traces (p3 first) at first + k period, k = 0 .. cycles - 1."""
    words = []
    for cycle in range(cycles):
        when = first + cycle * period
        word = 0
        for trace in bits:
            level = value_at(time, trace, when)
            word = 2 * word + (level > threshold)
        words.append(word)
    return words


def quantisation_bound(cycles):
    """Largest error of the mean offset over `cycles` from reset: the three carries' residues."""
    return 2.0 / cycles


# CO-SIMULATION DEMO
def demo(nint, fraction, cycles, folder, corner, shared_object):
    frac = frac_code(fraction)
    folder = spice.prepare(folder, corner)
    shared_object = Path(shared_object).resolve()
    if not shared_object.is_file():
        raise FileNotFoundError(f"{shared_object}: build it with make cosim")
    (folder / "cosim.spice").write_text(
        f".param nint_word={nint} frac_code={frac} cycles={cycles}\n"
        f".include {spice.STDCELL}\n"
        f".model mash111_cosim d_cosim simulation=\"{shared_object}\" delay=100p\n")
    spice.run(DECK, folder)

    time, bits = read_wrdata(folder / "mash111_cosim.txt", 4)
    vdd = spice.corners()[corner]["vdd"]
    reset_word = sample_words(time, bits, vdd / 2, RESET_SAMPLE, PERIOD, 1)[0]
    words = sample_words(time, bits, vdd / 2, FIRST_EDGE + SAMPLE_DELAY, PERIOD, cycles)
    (folder / "p_per_cycle.txt").write_text("".join(f"{word}\n" for word in words))

    expected = p_sequence(nint, frac, cycles)
    mismatch = [cycle for cycle, (got, want) in enumerate(zip(words, expected)) if got != want]
    mean = sum(word + 16 for word in words) / cycles
    target = nint + frac / MODULUS
    bound = quantisation_bound(cycles)
    print(f"mash111 co-simulation, {cycles} cycles, NINT {nint}, FRAC {frac}")
    print(f"mean_n {mean:.5f} target {target:.5f} error {mean - target:+.5f} bound {bound:.5f}")
    print(f"p in reset {reset_word}, p range {min(words)} to {max(words)}, "
          f"cycles differing from bqs.mash {len(mismatch)}")
    good = not mismatch and abs(mean - target) <= bound and reset_word == RESET_WORD
    print("PASS" if good else "FAIL")
    return good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nint", type=int, default=24)
    parser.add_argument("--frac", type=float, default=0.371)
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "rtl" / "cosim_demo"))
    parser.add_argument("--so", default=str(SHARED_OBJECT))
    arguments = parser.parse_args()
    try:
        good = demo(arguments.nint, arguments.frac, arguments.cycles, arguments.dir, arguments.corner,
                    arguments.so)
    except (spice.SimulationError, FormatError, FileNotFoundError, ValueError) as error:
        sys.exit(f"FAIL {error}")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
