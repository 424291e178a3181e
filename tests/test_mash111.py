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


# PLANTED FAULTS
FAULTS = ["mash111_bug_cancel_sign", "mash111_bug_sync_reset"]


class PatchError(ValueError):
    pass


def hunks(patch):
    """(old lines, new lines) of each hunk of a unified diff, read by the counts in its @@ line."""
    lines = Path(patch).read_text().splitlines()
    if not any(line.startswith("--- ") for line in lines):
        raise PatchError(f"{patch}: no diff")
    found, index = [], 0
    while index < len(lines):
        counts = re.match(r"@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@", lines[index])
        index += 1
        if not counts:
            continue
        old_count, new_count = (int(value) if value is not None else 1 for value in counts.groups())
        old, new = [], []
        while len(old) < old_count or len(new) < new_count:
            if index == len(lines):
                raise PatchError(f"{patch}: hunk ends early")
            line = lines[index] or " "
            index += 1
            if line.startswith("\\"):
                continue
            if line[0] not in " -+":
                raise PatchError(f"{patch}: unexpected line {line!r} in a hunk")
            if line[0] in " -":
                old.append(line[1:])
            if line[0] in " +":
                new.append(line[1:])
        found.append((old, new))
    if not found:
        raise PatchError(f"{patch}: no hunk")
    return found


def apply_patch(text, patch):
    """text with each hunk's old lines replaced by its new lines, each found exactly once."""
    lines = text.splitlines()
    for old, new in hunks(patch):
        places = [start for start in range(len(lines) - len(old) + 1) if lines[start:start + len(old)] == old]
        if len(places) != 1:
            first = old[0] if old else ""
            raise PatchError(f"{patch}: the hunk at {first!r} matches {len(places)} places, need exactly one")
        lines[places[0]:places[0] + len(old)] = new
    return "\n".join(lines) + "\n"


def test_patch_that_no_longer_applies_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    text = (CASES / f"{FAULTS[0]}.patch").read_text()
    patch.write_text(text.replace("     assign p_next", "     assign p_word"))
    with pytest.raises(PatchError, match="matches 0 places"):
        apply_patch(SOURCES[0].read_text(), patch)
    patch.write_text(text.split("@@")[0])
    with pytest.raises(PatchError):
        apply_patch(SOURCES[0].read_text(), patch)


# The bench must fail on each fault, applied to a copy of the RTL.
@pytest.mark.parametrize("name", FAULTS)
def test_rtl_bench_catches_faults(tmp_path, name):
    patch = CASES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    source = SOURCES[0].read_text()
    try:
        faulty_text = apply_patch(source, patch)
    except PatchError as error:
        pytest.fail(f"the planted fault no longer applies to rtl/mash111.sv: {error}")
    assert faulty_text != source
    faulty = tmp_path / "mash111.sv"
    faulty.write_text(faulty_text)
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
