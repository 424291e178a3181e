"""ngspice runs at a named corner, outside signoff, with the same models and start-up file."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bitquadsynth.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# ngspice lines that make a run worthless
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


PASSIVES = ("typ", "bcs", "wcs")


def header(corner_name, seed=None, temp=None, vdd=None, passives=None):
    """Model sections of a corner. passives sets the resistors, capacitors and HBTs to one corner of their own,
    for the crossings of passives against transistors."""
    corner = corners()[corner_name]
    process = corner["process"]
    if passives is not None and passives not in PASSIVES:
        raise ValueError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    res, cap, hbt = (passives,) * 3 if passives else (corner.get(name, "typ") for name in ("res", "cap", "hbt"))
    end = "_mismatch" if seed else ""
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{res}{end}", "CAP": f"cap_{cap}{end}", "HBT": f"hbt_{hbt}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f"* {corner_name}" + (f" with {passives} passives" if passives else "")]
    lines += [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed={seed or 1}",
              f".temp {corner['temp'] if temp is None else temp}",
              f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(extra=()):
    osdi = sorted((PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi] + [f"osdi '{path}'" for path in extra]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def prepare(folder, corner_name, seed=None, osdi=(), temp=None, vdd=None, passives=None):
    """Write header.spice and .spiceinit into a run folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner_name, seed, temp, vdd, passives))
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    return folder


def run(deck, folder, log_name="ngspice.log"):
    """Run one deck in batch mode in its folder. Any error line in the log raises."""
    return run_timed(deck, folder, log_name)[0]


def run_timed(deck, folder, log_name="ngspice.log"):
    """run, returning the output and the run's own CPU seconds."""
    folder = Path(folder)
    deck = Path(deck)
    if deck.parent.resolve() != folder.resolve():
        shutil.copy(deck, folder / deck.name)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / log_name
    # ngspice writes its notes to stderr at once and its echoed lines to stdout in blocks, so one pipe for both split
    # echoed lines wherever a block ended. The two streams go to files of their own and the log holds stdout, then
    # stderr. Runs are bounded by their stop time and step, not by the clock, so a slow machine only takes longer.
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=stdout,
                                   stderr=stderr, text=True)
        # wait4 gives this run's own CPU time, which the children's total can't while runs go side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        output = stdout.read()
        errors = stderr.read()
    if output and errors and not output.endswith("\n"):
        output += "\n"
    output += errors
    log.write_text(output)
    cpu = usage.ru_utime + usage.ru_stime
    bad = ERRORS.search(output)
    if process.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {process.returncode}"
        error = SimulationError(f"{deck.name}: {where}; see {log}")
        error.cpu = cpu
        raise error
    return output, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--passives", choices=PASSIVES, help="resistor, capacitor and HBT corner instead of the corner's")
    arguments = parser.parse_args()
    deck = Path(arguments.deck)
    folder = Path(arguments.dir or ROOT / "build" / "run" / f"{deck.stem}-{arguments.corner}")
    prepare(folder, arguments.corner, arguments.seed, temp=arguments.temp, vdd=arguments.vdd, passives=arguments.passives)
    try:
        output = run(deck.resolve(), folder)
    except SimulationError as error:
        sys.exit(str(error))
    sys.stdout.write(output)


if __name__ == "__main__":
    main()
