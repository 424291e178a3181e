import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bqs import mash

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = [ROOT / "rtl" / "mash111.sv", ROOT / "rtl" / "tb_mash111.sv"]


def run_bench(folder, nint, frac, cycles, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = folder / "tb_mash111.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                   check=True, timeout=120)
    sequence = folder / "p.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+nint={nint}", f"+frac={frac}", f"+cycles={cycles}",
                           f"+out={sequence}"], capture_output=True, text=True, timeout=300)
    return done, sequence


# RTL AGAINST THE MODEL
@pytest.mark.parametrize("nint, frac", [(24, mash.frac_code(0.371)), (23, 65535), (24, 1)])
def test_rtl_bench_and_model(tmp_path, nint, frac):
    done, sequence = run_bench(tmp_path, nint, frac, 1 << 16)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAIL" not in done.stdout, done.stdout
    assert re.search(r"^PASS tb_mash111$", done.stdout, re.M), done.stdout
    words = mash.read_sequence(sequence)
    assert len(words) == 1 << 16
    assert words == mash.p_sequence(nint, frac, 1 << 16)


# The bench must fail on a flipped sign in the cancellation network and on a
# synchronous reset.
@pytest.mark.parametrize("old, new", [
    ("- $signed({3'b0, carry2_d})", "+ $signed({3'b0, carry2_d})"),
    ("always_ff @(posedge clk or posedge reset)", "always_ff @(posedge clk)"),
])
def test_rtl_bench_catches_faults(tmp_path, old, new):
    text = SOURCES[0].read_text()
    assert text.count(old) == 1
    faulty = tmp_path / "mash111.sv"
    faulty.write_text(text.replace(old, new))
    done, _ = run_bench(tmp_path, 24, 24314, 1 << 16, [faulty, SOURCES[1]])
    assert "FAIL tb_mash111" in done.stdout
    assert "PASS" not in done.stdout


# MODEL
def test_model_half():
    assert mash.offsets(32768, 8) == [0, 2, -1, 1, 0, 2, -1, 1]


def test_model_zero_and_range():
    assert set(mash.offsets(0, 1000)) == {0}
    for frac in (1, 24314, 40000, 65535):
        values = mash.offsets(frac, 1 << 16)
        assert abs(sum(values) - frac) < 2
        assert mash.OFFSET_RANGE[0] <= min(values) and max(values) <= mash.OFFSET_RANGE[1]
    assert min(mash.offsets(24314, 1 << 16)) == -3
    assert max(mash.offsets(24314, 1 << 16)) == 4


def test_model_mean_bound():
    for frac in (24314, 1000, 60000):
        values = mash.offsets(frac, 256)
        assert abs(sum(values) / 256 - frac / 65536) < mash.quantisation_bound(256)


def test_frac_code():
    assert mash.frac_code(0.371) == 24314
    assert mash.frac_code(0.5) == 32768
    with pytest.raises(ValueError):
        mash.frac_code(1.0)
    with pytest.raises(ValueError):
        mash.offsets(65536, 4)


# READERS
def test_read_sequence_bad(tmp_path):
    with pytest.raises(mash.FormatError):
        mash.read_sequence(CASES / "mash111_sequence_garbled.txt")
    with pytest.raises(mash.FormatError):
        mash.read_sequence(CASES / "mash111_sequence_range.txt")
    with pytest.raises(FileNotFoundError):
        mash.read_sequence(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(mash.FormatError):
        mash.read_sequence(tmp_path / "empty.txt")


def test_sample_words_known():
    time, bits = mash.read_wrdata(CASES / "mash111_wrdata_known.txt", 4)
    assert mash.sample_words(time, bits, 0.6, 6e-9, 8e-9, 3) == [10, 5, 3]
    assert mash.sample_words(time, list(reversed(bits)), 0.6, 6e-9, 8e-9, 3) == [5, 10, 12]
    assert mash.value_at(time, bits[0], 8.05e-9) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        mash.sample_words(time, bits, 0.6, 6e-9, 8e-9, 4)


@pytest.mark.parametrize("name", ["mash111_wrdata_garbled.txt", "mash111_wrdata_backward.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(mash.FormatError):
        mash.read_wrdata(CASES / name, 4)


def test_read_wrdata_missing_and_wrong_width(tmp_path):
    with pytest.raises(FileNotFoundError):
        mash.read_wrdata(tmp_path / "missing.txt", 4)
    with pytest.raises(mash.FormatError):
        mash.read_wrdata(CASES / "mash111_wrdata_known.txt", 3)


def test_demo_needs_the_shared_object(tmp_path):
    with pytest.raises(FileNotFoundError):
        mash.demo(24, 0.371, 16, tmp_path / "run", "tt", tmp_path / "none.so")
