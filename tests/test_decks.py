import threading

from bqs import decks, spice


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
