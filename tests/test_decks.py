import os
import re
import threading

import pytest

from bqs import cvtune, decks, spice
from bqs.measure import MeasureError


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


# BIAS START

def _printed_op(**changes):
    values = {"vb2": "4.2998e-01", "vb3": "4.2987e-01", "vmid": "6.0004e-01", "vlow": "2.9999e-01",
              "vhigh": "9.0009e-01", "iref_cp": "4.6230e-01", "xbias.vgcp": "7.2399386530e-01",
              "xbias.vbpo": "6.0176e-01", "xbias.xmn1.nsg13_lv_nmos#NOI": "1.0e-03", "ref": "6.0e-01"}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_nodesets_take_the_bias_blocks_inner_nodes_only():
    text = decks.nodesets(_printed_op())
    assert text.startswith(".nodeset ")
    assert " v(xbias.vgcp)=0.723994" in text and " v(xbias.vbpo)=0.60176" in text
    assert "#" not in text and "v(ref)" not in text and "v(vb2)" not in text
    assert all(len(line) <= 110 for line in text.splitlines())


def test_nodesets_fail_on_a_missing_reference_or_a_garbled_value():
    for printed in (_printed_op(**{"xbias.vgcp": None}), _printed_op(**{"xbias.vbpo": None}),
                    _printed_op(**{"xbias.vgcp": "0.72V"}), _printed_op(**{"xbias.vbpo": "nan"}),
                    _printed_op() + "xbias.vbpc 0.35\n", ""):
        with pytest.raises(MeasureError):
            decks.nodesets(printed)


FAKE_SOLVER = """case "$2" in
  *_bias_op.sp) printf 'xbias.vbpo = 0.6\\nxbias.vgcp = 0.72\\n' > "${2%.sp}.txt"; exit 0;;
esac
if grep -q 'optran 1 1 1 10n 2u 0' "$2"; then printf 'time v(a)\\n0 1\\n1e-9 1\\n' > "${2%.sp}.txt"; exit 0; fi
printf '%s\\n' "$FAKE_ERROR" >&2
"""
DECK = f"fake\nv1 a 0 1\n.option method=trap klu\n.control\n{decks.OP_SEARCH}\ntran 1p 1n\n.endc\n.end\n"


def test_run_solving_tries_the_nodesets_then_the_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, FAKE_SOLVER))
    monkeypatch.setenv("FAKE_ERROR", "Error: The operating point could not be simulated successfully.")
    spice.prepare(tmp_path, "tt")
    data, _, way = decks.run_solving(tmp_path, "tt", "lead.sp", DECK, ["v(a)"], (16, 5, 8))
    assert way == "transient" and data["v(a)"].tolist() == [1.0, 1.0]
    assert (tmp_path / "lead_bias_op.sp").is_file()
    deck = (tmp_path / "lead.sp").read_text()
    assert decks.OP_TRANSIENT in deck and decks.OP_SEARCH not in deck and ".nodeset" not in deck


def test_run_solving_stops_at_an_error_that_is_not_the_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, FAKE_SOLVER))
    monkeypatch.setenv("FAKE_ERROR", "Error: unknown model sg13_lv_nmos")
    spice.prepare(tmp_path, "tt")
    with pytest.raises(spice.SimulationError):
        decks.run_solving(tmp_path, "tt", "lead.sp", DECK, ["v(a)"], (16, 5, 8))
    assert not (tmp_path / "lead_bias_op.sp").exists()
    with pytest.raises(ValueError):
        decks.run_solving(tmp_path, "tt", "lead.sp", DECK.replace(decks.OP_SEARCH, "op"), ["v(a)"], (16, 5, 8))


def test_run_solving_solves_the_lead_deck_at_tt_where_the_default_search_failed(tmp_path):
    # The clean-clone CI run on 15e23c4 stopped here: tt, amplitude code 8, pump code 5, vtune 0.64957 V.
    from bqs import loop_bench
    spice.prepare(tmp_path, "tt")
    text = loop_bench.lead_deck(tmp_path, "tt", 0.64957, (0.5e-9, 1.1e-9), 8, 5)
    text = re.sub(r"^tran 2p \S+", "tran 2p 0.1n", text, flags=re.M)
    data, cpu, way = decks.run_solving(tmp_path, "tt", "lead.sp", text, ["v(ref)", "v(div)", "i(vout)"], (16, 5, 8))
    assert data["time"][-1] > 0.09e-9 and cpu > 0
    assert way in ("search", "nodeset", "transient")
