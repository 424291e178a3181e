import os
import threading

import pytest

from bqs import cvtune, decks, spice


def test_write_once_leaves_an_unchanged_file_alone(tmp_path):
    path = tmp_path / "cells.spice"
    decks.write_once(path, "* cells\n")
    stamp = path.stat().st_mtime_ns
    decks.write_once(path, "* cells\n")
    assert path.stat().st_mtime_ns == stamp
    decks.write_once(path, "* other cells\n")
    assert path.read_text() == "* other cells\n"


def test_write_once_never_shows_a_reader_a_partial_file(tmp_path):
    path = tmp_path / "cells.spice"
    texts = ["a" * 200000, "b" * 200000]
    decks.write_once(path, texts[0])
    seen, stop = [], threading.Event()

    def read():
        while not stop.is_set():
            seen.append(path.read_text())

    reader = threading.Thread(target=read)
    reader.start()
    for index in range(40):
        decks.write_once(path, texts[index % 2])
    stop.set()
    reader.join()
    assert seen and all(text in texts for text in seen)
    assert not [name for name in tmp_path.iterdir() if name.name.startswith(".")]


def test_header_overrides_temperature_and_supply():
    text = spice.header("ff", temp=125, vdd=1.14)
    assert ".temp 125" in text and ".param vdd=1.14\n" in text and "mos_ff" in text
    plain = spice.header("ss")
    assert ".temp 125\n" in plain and ".param vdd=1.14\n" in plain
    assert ".param vdd=1.26\n" in spice.header("ff")


def _fake_ngspice(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return f"{path.parent}:{os.environ['PATH']}"


def test_run_keeps_echoed_lines_whole_when_notes_arrive_mid_line(tmp_path, monkeypatch):
    # The note lands between the two halves of an echoed line, as ngspice's stderr did in a loop bench run.
    script = "printf 'gat'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\nprintf 'es 0.3000 1.5\\n'\n"
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, script))
    (tmp_path / "deck.sp").write_text("fake\n.end\n")
    output = spice.run(tmp_path / "deck.sp", tmp_path)
    assert cvtune.echoed(output, "gates", 1).tolist() == [[0.3, 1.5]]
    assert "Note: Starting dynamic gmin stepping" in (tmp_path / "ngspice.log").read_text()


def test_run_fails_on_an_error_in_either_stream_or_an_exit_code(tmp_path, monkeypatch):
    for number, script in enumerate(("printf 'Error: no convergence\\n' >&2\n", "printf 'Timestep too small\\n'\n",
                                     "exit 3\n")):
        folder = tmp_path / str(number)
        folder.mkdir()
        monkeypatch.setenv("PATH", _fake_ngspice(folder, script))
        (folder / "deck.sp").write_text("fake\n.end\n")
        with pytest.raises(spice.SimulationError):
            spice.run(folder / "deck.sp", folder)
