"""Pieces shared by the decks that the loop and qvco benches write: models, cells, supply and controls."""
import math
import os
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bqs import measure, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bitquadsynth.toml"
LEVELS = [ROOT / "blocks" / name for name in ("qvco.sp", "mmd.sp", "top.sp")]


# NETLISTS

def leaf_cells():
    """Leaf blocks and their schematics, as the sign-off configuration lists them."""
    table = tomllib.loads(CONFIG.read_text())
    return [(cell["name"], ROOT / cell["schematic"]) for cell in table["cell"]]


def cells_file(folder):
    """The leaf netlist: sign-off's own when it runs us, otherwise the schematics joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(folder) / "cells.spice"
    write_once(path, "\n".join(schematic.read_text() for _, schematic in leaf_cells()))
    return path


def write_once(path, text):
    """Write a shared include of a run folder. Runs side by side read it while others write their decks, so it is
    replaced whole and only when its text changes."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    scratch = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text(text)
    os.replace(scratch, path)


def header_file(folder, corner, temp=None):
    """The corner's models: sign-off's own when it runs us, otherwise written here, at temp if given."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if temp is not None:
            raise ValueError("sign-off sets the temperature itself")
        return Path(given)
    path = Path(folder) / "corner.spice"
    write_once(path, spice.header(corner, temp=temp))
    return path


def preamble(folder, corner, title, temp=None):
    """Title, models, cells and the levels above them."""
    lines = [title, f".include {header_file(folder, corner, temp)}", f".include {cells_file(folder)}",
             f".include {spice.STDCELL}"]
    lines += [f".include {level}" for level in LEVELS]
    return "\n".join(lines) + "\n"


# SOURCES

def supply():
    """The supply with its package resistance and on-chip decoupling. XSPICE events on an ideal rail
    can stall ngspice's time step, and a real rail has both."""
    return "vsupply vsource 0 {vdd}\nrsupply vsource vdd 0.2\ncsupply vdd 0 200p"


def digital(name, node, level):
    """A static control from a logic output cell, about 1 kohm strong."""
    return f"v{name} {node}_drive 0 {{vdd*{level}}}\nr{name} {node}_drive {node} 1k"


def stepped(name, node, levels, rise=50e-12):
    """A control from a logic output cell that steps through (time, level) pairs, level 0 or 1."""
    points = [(0.0, f"{{vdd*{levels[0][1]}}}")]
    for (time, level), (_, before) in zip(levels[1:], levels[:-1]):
        points += [(time, f"{{vdd*{before}}}"), (time + rise, f"{{vdd*{level}}}")]
    return pwl_lines(name, points, f"{node}_drive") + f"\nr{name} {node}_drive {node} 1k"


def bench_hold(node, level, release):
    """A bench switch of 1 ohm that holds node at level (as written in the deck) until release, so the pump's sink
    does not drain the open filter before the PFD is released."""
    on, off = release * 1e9, release * 1e9 + 0.05
    return f"""vbench_hold bench_hold_level 0 {level}
sbench_hold bench_hold_level {node} bench_hold_on 0 bench_hold
vbench_hold_on bench_hold_on 0 pwl(0 {{vdd}} {on:.4f}n {{vdd}} {off:.4f}n 0)
.model bench_hold sw vt=0.6 vh=0 ron=1 roff=1e12"""


def word_sources(prefix, value, bits):
    return "\n".join(digital(f"{prefix}{bit}", f"{prefix}{bit}", (value >> bit) & 1) for bit in range(bits))


def pwl_lines(name, points, node=None):
    """A PWL source v{name} from node (default: name) to ground, folded into lines of about 100 characters."""
    tokens = [f"{time * 1e9:.6f}n {value}" for time, value in points]
    lines, line = [], f"v{name} {node or name} 0 pwl("
    for token in tokens:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += (" " if not line.endswith("(") else "") + token
    return "\n".join(lines + [line + ")"])


# RUNS

def transient(step, stop, waves, names, options="", commands=()):
    """Trap transient at a fixed maximum step that writes names into the wrdata file named by waves, and the deck's end.
    commands are control lines run before it."""
    before = "".join(f"{command}\n" for command in commands)
    return f""".option method=trap klu{options}
.control
{before}tran {step * 1e12:.4f}p {stop * 1e9:.3f}n 0 {step * 1e12:.4f}p
set wr_singlescale
set wr_vecnames
wrdata {waves}.txt {' '.join(names)}
.endc
.end
"""


def run_deck(folder, name, text, waves):
    """Write and run one deck, read its wrdata table, and return it with the CPU seconds it took."""
    folder = Path(folder)
    path = folder / name
    path.write_text(text)
    _, cpu = spice.run_timed(path, folder, log_name=f"{path.stem}.log")
    return measure.read_wrdata(folder / f"{path.stem}.txt", waves), cpu


# LOOP DECKS

T_REF = 8e-9
# The sequencer moves the PFD's en from a flip-flop on the buffered reference, so en rises this long after a rising
# reference edge, and the PFD takes it on the falling edge that follows.
EN_AFTER_REF = 0.3e-9
STEPS_PER_CYCLE = 50


# Every whole-deck run, the tuning point and the ten cycles alike, steps with these options. The modulator's
# XSPICE devices would otherwise set trtol to 1, and trap's frequency error follows the step.
STEP_OPTIONS = " xtrtol=7"


def max_step(f_target):
    return 1 / f_target / STEPS_PER_CYCLE


# SOURCES

def reference_source(edges, name, stop, vdd_name="vdd", from_mid=False):
    """Reference PWL that rests at mid supply, so the buffer's coupling capacitor starts centred.

    refbuf inverts, so each reference edge at the PFD follows a falling source edge. With from_mid the first edge
    falls straight from mid supply, a period shorter than a whole first cycle.
    """
    ramp = 100e-12
    if from_mid:
        points = [(0.0, "{vdd/2}"), (edges[0] - ramp / 2, "{vdd/2}"), (edges[0] + ramp / 2, "0"),
                  (edges[0] + T_REF / 2 - ramp / 2, "0"), (edges[0] + T_REF / 2 + ramp / 2, "{vdd}")]
        edges = edges[1:]
    else:
        first = edges[0] - T_REF / 2
        points = [(0.0, "{vdd/2}"), (first - ramp, "{vdd/2}"), (first, "{vdd}")]
    for edge in edges:
        points += [(edge - ramp / 2, "{vdd}"), (edge + ramp / 2, "0"),
                   (edge + T_REF / 2 - ramp / 2, "0"), (edge + T_REF / 2 + ramp / 2, "{vdd}")]
    points = [point for point in points if point[0] <= stop + T_REF]
    return pwl_lines(name, points)


def divider_source(edges, name, stop):
    ramp = 60e-12
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - ramp / 2, "0"), (edge + ramp / 2, "{vdd}"),
                   (edge + T_REF / 2 - ramp / 2, "{vdd}"), (edge + T_REF / 2 + ramp / 2, "0")]
    return pwl_lines(name, [point for point in points if point[0] <= stop + T_REF])


# OPERATING POINT SEARCH

# The divider's TSPC cells, the detector and the PFD hold nodes that only leakage defines while their clocks stand
# still, which makes the whole deck's dc point hard for ngspice. Once gmin and source stepping have failed, ngspice
# runs a 10 us transient from t = 0 (optran), and at ff that one ran for 14 CPU-minutes without ending. It is off,
# and each Newton solve stops at these counts, which those nodes need. The lead deck and the settling run's decks
# take the same search: at tt and 0.6476 V the lead deck failed every default search on the bias block's PNP, and
# source stepping completes with these counts.
OP_OPTIONS = " itl1=400 itl2=200"
OP_SEARCH = "optran 1 1 1 0 1n 0"    # Newton, then dynamic gmin and source stepping, and no transient


# BIAS START
# From zero the bias block's bandgap PNP, its beta multiplier and the PFD's flip-flops make ngspice's Newton wander
# in the decks that hold them beside the PFD. Over vtunes of 0.50 to 0.70 V in the lead deck at tt, ss and ff the
# default search failed at some points and passed at others, on the blocks before and after the CML currents moved
# to the bandgap, and every point solved one of these ways: the default search, the same with the bias block's own
# operating point as nodesets, or with a transient from zero supplies after the default search. They are tried in
# that order, so a deck that solved before solves the same way. The nodesets leave out the block's ports, because
# KLU cannot take a nodeset on a node that only rppd terminals reach (vhigh in the lead deck).
OP_TRANSIENT = "optran 1 1 1 10n 2u 0"
OP_FAILED = ("The operating point could not be simulated", "Transient op failed")
BIAS_REFERENCES = ("xbias.vbpo", "xbias.vgcp")   # the beta multiplier's and the bandgap's PMOS gates


def bias_controls(trim, icp_code, code):
    """The bias block as the loop's decks run it: en and run high, its codes, and the current outputs into 0 V."""
    return f"""{digital('en', 'en', 1)}
{digital('run', 'run', 1)}
{word_sources('trim', trim, 5)}
{word_sources('icp', icp_code, 4)}
{word_sources('amp', code, 4)}
xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow vhigh
+ iref_cp itail iqbuf idiv idum bias
{chr(10).join(f"v{output}_load {output} 0 0" for output in ("itail", "iqbuf", "idiv", "idum"))}"""


def nodesets(printed):
    """.nodeset lines for the bias block's inner nodes from ngspice's 'print all' of an operating point. Device nodes
    (with '#') and every other node are left out. A missing or garbled value raises."""
    values = {}
    for number, line in enumerate(printed.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise measure.MeasureError(f"operating point line {number} is not 'node = value': {line.strip()!r}")
        name, value = parts[0].strip(), parts[1].strip()
        if "#" in name or not name.startswith("xbias."):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"operating point of {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"operating point of {name} is not finite")
    missing = [name for name in BIAS_REFERENCES if name not in values]
    if missing:
        raise measure.MeasureError(f"the bias block's operating point lacks {', '.join(missing)}")
    lines, line = [], ".nodeset"
    for name, value in values.items():
        token = f" v({name})={value:.6g}"
        if len(line) + len(token) > 110:
            lines.append(line)
            line = "+"
        line += token
    return "\n".join(lines + [line])


def bias_nodesets(folder, corner, trim, icp_code, code, name):
    """The bias block's operating point alone at this corner, as .nodeset lines for the deck name that holds it, and
    the CPU seconds of its run."""
    folder = Path(folder)
    text = f"""bitquadsynth bias block operating point
.include {header_file(folder, corner)}
.include {cells_file(folder)}
.include {spice.STDCELL}
{supply()}
{bias_controls(trim, icp_code, code)}
.option{OP_OPTIONS}
.control
op
print all > {name}_bias_op.txt
.endc
.end
"""
    path = folder / f"{name}_bias_op.sp"
    path.write_text(text)
    printed = folder / f"{name}_bias_op.txt"
    printed.unlink(missing_ok=True)
    _, cpu = spice.run_timed(path, folder, log_name=f"{name}_bias_op.log")
    if not printed.is_file():
        raise measure.MeasureError(f"{printed} was not written")
    return nodesets(printed.read_text()), cpu


def run_solving(folder, corner, name, text, waves, bias_codes):
    """run_deck for a deck that holds the bias block with bias_codes (trim, pump code, amplitude code) and the
    default operating point search, tried the ways above in turn. Returns the table, the CPU seconds of every try
    and the way that solved."""
    folder = Path(folder)
    if OP_SEARCH not in text.splitlines():
        raise ValueError(f"{name} does not run the default operating point search")
    spent = 0.0
    for way in ("search", "nodeset", "transient"):
        if way == "nodeset":
            lines = text.splitlines()
            option = next(index for index, line in enumerate(lines) if line.startswith(".option"))
            nodeset, cpu = bias_nodesets(folder, corner, *bias_codes, Path(name).stem)
            spent += cpu
            deck = "\n".join(lines[:option] + [nodeset] + lines[option:]) + "\n"
        elif way == "transient":
            deck = "\n".join(OP_TRANSIENT if line == OP_SEARCH else line for line in text.splitlines()) + "\n"
        else:
            deck = text
        path = folder / name
        path.write_text(deck)
        log = folder / f"{path.stem}.log"
        try:
            _, cpu = spice.run_timed(path, folder, log_name=log.name)
        except spice.SimulationError as error:
            spent += error.cpu
            if way == "transient" or not any(text_ in log.read_text() for text_ in OP_FAILED):
                raise
            note(f"no operating point for {name} by the {way} way, so the next is tried")
            continue
        return measure.read_wrdata(folder / f"{path.stem}.txt", waves), spent + cpu, way


# RUNS SIDE BY SIDE AND FIGURES

def side_by_side(*calls):
    """Run independent steps at once, one thread each, and return their results in order."""
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text.replace("=", ":"), flush=True)
