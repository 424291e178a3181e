import shutil
import subprocess
from pathlib import Path

import pytest

from bqs import decks, measure, model_loop, settle, spice
from bqs import mmd as mmd_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DIVIDER = ROOT / "model" / "blocks" / "mmd.sp"
T_REF = 8e-9
F_NOMINAL = 24 / T_REF
F_OSCILLATOR = F_NOMINAL * (1 + 30e-6)
STEP = 1 / (50 * F_NOMINAL)   # not the oscillator's, whose grid would carry a bridge-timed edge along with it
STOP = 330e-9                 # 40 periods at modulus 24
DIVIDERS = {20: (50e-12, 0), 24: (120e-12, 1), 28: (250e-12, 1)}   # modulus: delay, latency
VDD = spice.corners()["tt"]["vdd"]


def require_tools(oscillator=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if oscillator and not model_loop.OSDI.is_file():
        pytest.fail(f"{model_loop.OSDI} is missing: make model-osdi")


def divider_run(folder, divider):
    """The behavioural oscillator 30 ppm above 24 reference cycles, vtune held, driving one behavioural divider of the
    given file for each fixed modulus of DIVIDERS. Returns the waves and the run's CPU seconds."""
    require_tools()
    folder = spice.prepare(folder, "tt", osdi=[model_loop.OSDI])
    instances = []
    for modulus, (delay, latency) in DIVIDERS.items():
        word = " ".join("high" if (modulus - 16) >> bit & 1 else "low" for bit in range(4))
        instances.append(f"xmmd{modulus} ip in qp qn {word} div{modulus} idiv{modulus} vdd 0 mmd "
                         f"delay={delay * 1e12:g}p latency={latency} fin={F_OSCILLATOR:.9g}")
    waves = ["v(ip)", "v(in)"] + [f"v(div{modulus})" for modulus in DIVIDERS]
    text = f"""behavioural divider on a drifting oscillator
.param vdd={VDD}
.include {ROOT / 'model' / 'blocks' / 'qvco.sp'}
.include {divider}
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vtune vtune 0 0.6
{decks.word_sources('band', 0, 3)}
xqvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail vdd 0 qvco start=0.1n
.model bqs_vco_model bqs_vco f0={F_OSCILLATOR:.9g} vcentre=0.6
{chr(10).join(instances)}
{decks.transient(STEP, STOP, "divider", waves)}"""
    return decks.run_deck(folder, "divider.sp", text, waves)


def output_edges(data, modulus):
    """Rising edges of one divider after its first, which comes from the flip-flops' start state."""
    edges = measure.edge_times(data["time"], data[f"v(div{modulus})"], VDD / 2)[1:]
    assert edges.size >= STOP / (modulus / F_OSCILLATOR) - 2, f"modulus {modulus} gave {edges.size} edges"
    return edges


@pytest.fixture(scope="module")
def fixed_run(tmp_path_factory):
    return divider_run(tmp_path_factory.mktemp("divider"), DIVIDER)


# EDGES

def test_edges_follow_a_30_ppm_drift_without_steps(fixed_run):
    data, cpu = fixed_run
    drift, step = measure.grid_drift(output_edges(data, 24), T_REF)
    print(f"drift {drift * 1e12:+.4f} ps a period, largest step {step * 1e12:.3f} ps, CPU {cpu:.1f} s")
    assert drift == pytest.approx(24 / F_OSCILLATOR - T_REF, abs=0.01e-12)
    assert step < 0.5e-12


def test_bridge_timed_edges_step_by_a_time_step(tmp_path):
    copy = tmp_path / "model" / "blocks" / "mmd.sp"
    copy.parent.mkdir(parents=True)
    shutil.copy(DIVIDER, copy)
    patch = CASES / "mmd_bug_bridge_edge.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    data, cpu = divider_run(tmp_path / "run", copy)
    drift, step = measure.grid_drift(output_edges(data, 24), T_REF)
    print(f"drift {drift * 1e12:+.4f} ps a period, largest step {step * 1e12:.3f} ps, CPU {cpu:.1f} s")
    assert step > 0.5e-12


def test_moduli_count_whole_input_cycles(fixed_run):
    data, _ = fixed_run
    for modulus in DIVIDERS:
        counts = measure.divider_counts(data["time"], data["v(ip)"], data["v(in)"], output_edges(data, modulus), 0.1)
        assert counts.tolist() == [modulus] * counts.size, modulus


def test_edges_sit_at_the_set_delay_after_the_input(fixed_run):
    data, _ = fixed_run
    for modulus, (delay, _) in DIVIDERS.items():
        seen = settle.input_to_output_delay(data["time"], data["v(ip)"], data["v(in)"], data[f"v(div{modulus})"],
                                            VDD, 2 * T_REF, F_OSCILLATOR)
        assert seen == pytest.approx(delay, abs=0.2e-12), modulus


# P LATENCY

def test_latency_one_counts_a_changed_word_a_cycle_later(tmp_path):
    """The word steps from 23 to 24 3 ns after an output edge, as the mmd bench's p timing run steps it."""
    require_tools(oscillator=False)
    folder = spice.prepare(tmp_path, "tt")
    change = 26.333e-9                      # 3 ns after the fourth edge, which falls at 23.333 ns
    old, new = mmd_bench.modulus_bits(23), mmd_bench.modulus_bits(24)
    bits = "\n".join(decks.pwl_lines(f"p{bit}", [(0.0, f"{{vdd*{old[bit]}}}"), (change, f"{{vdd*{old[bit]}}}"),
                                                 (change + 50e-12, f"{{vdd*{new[bit]}}}")]) for bit in range(4))
    waves = ["v(out0)", "v(out1)"]
    text = f"""behavioural divider p latency
.param vdd={VDD}
.include {DIVIDER}
vdd vdd 0 {{vdd}}
vckp ckp 0 sin({{vdd - 0.3}} 0.5 3e9 0 0 0)
vckn ckn 0 sin({{vdd - 0.3}} 0.5 3e9 0 0 180)
vqp qp 0 sin({{vdd - 0.3}} 0.5 3e9 0 0 -90)
vqn qn 0 sin({{vdd - 0.3}} 0.5 3e9 0 0 90)
{bits}
xdirect ckp ckn qp qn p0 p1 p2 p3 out0 ibias0 vdd 0 mmd latency=0
xregistered ckp ckn qp qn p0 p1 p2 p3 out1 ibias1 vdd 0 mmd latency=1
{decks.transient(2e-12, 50e-9, "latency", waves)}"""
    data, _ = decks.run_deck(folder, "latency.sp", text, waves)
    for latency, outcome in ((0, "new"), (1, "old")):
        edges = measure.edge_times(data["time"], data[f"v(out{latency})"], VDD / 2)
        before = edges[edges < change][-1]
        assert change - before == pytest.approx(3e-9, abs=0.1e-9)
        counts = mmd_bench.cycle_counts(edges[edges >= before], 3e9)
        assert mmd_bench.classify(counts.tolist(), 23, 24) == outcome, (latency, counts.tolist())


# FIT

def test_fit_run_finds_no_delay_error(tmp_path):
    require_tools(oscillator=False)
    folder = spice.prepare(tmp_path, "tt")
    error, _ = settle.model_divider_delay(folder, "tt")
    assert abs(error) < 0.1e-12


def test_every_instance_takes_the_quadrature_inputs():
    line = settle.divider_lines({"delay": 123.4e-12, "latency": 1}, 3.046375e9)
    assert line.split()[1:5] == ["ip", "in", "qp", "qn"]
    assert line.split(" mmd ", 1)[1] == "delay=123.400p latency=1 fin=3.046375e+09"
    template = next(row for row in (ROOT / "model" / "loop.sp").read_text().splitlines() if row.startswith("xmmd "))
    assert template.split()[1:10] == line.split()[1:10]
