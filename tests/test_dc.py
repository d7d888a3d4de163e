# ------------------------------------------------------------------
# test_dc.py   Composition of network and buffer curves
# ------------------------------------------------------------------

import numpy
import pytest

from coeda import dc, lin
from coeda.testmode import BenchError

WIDTH12 = dc.WIDTHS[12]


def test_buffer_error_is_interpolated():
    inputs = numpy.linspace(0.19, 0.77, 59)
    outputs = inputs * 0.999 + 1e-4
    out = dc.compose({0: 0.2, 5: 0.4321}, inputs, outputs)
    assert out[5] == pytest.approx(0.4321 * 0.999 + 1e-4, abs=1e-12)


def test_network_outside_the_buffer_sweep_fails():
    inputs = numpy.linspace(0.19, 0.77, 59)
    with pytest.raises(BenchError, match="leave"):
        dc.compose({0: 0.1}, inputs, inputs)


@pytest.mark.parametrize("choice, count", [(None, 516), ("carries", 516), ("all", 4096)])
def test_codes_read(monkeypatch, choice, count):
    if choice is None:
        monkeypatch.delenv("COEDA12_CODES", raising=False)
    else:
        monkeypatch.setenv("COEDA12_CODES", choice)
    codes = dc.codes_to_read(WIDTH12)
    assert len(codes) == count and set(WIDTH12.check) <= set(codes)
    assert dc.codes_to_read(dc.WIDTHS[8]) == list(range(256))


def test_unknown_code_choice_fails(monkeypatch):
    monkeypatch.setenv("COEDA12_CODES", "some")
    with pytest.raises(BenchError):
        dc.codes_to_read(WIDTH12)


def test_feeds(monkeypatch):
    text = WIDTH12.ladder.read_text()
    monkeypatch.delenv("COEDA12_SOURCE_OHMS", raising=False)
    assert dc.feeds(text, WIDTH12) == text
    monkeypatch.setenv("COEDA12_SOURCE_OHMS", "20")
    fed = dc.feeds(text, WIDTH12)
    assert sum(line.startswith("RREF") and line.endswith(" 20") for line in fed.split("\n")) == 2
    with pytest.raises(BenchError):
        dc.feeds(text.replace("vrefh   1", "vrefh   2"), WIDTH12)
    with pytest.raises(BenchError):
        dc.feeds(dc.WIDTHS[8].ladder.read_text(), dc.WIDTHS[8])


def test_core_record(tmp_path):
    path = tmp_path / "core.txt"
    codes = dc.WIDTHS[8].check
    path.write_text("".join(f"{code} {code + 0.5} {0.2 + code * 0.001}\n" for code in codes))
    assert dc.core_levels(path, codes)[128] == pytest.approx(0.328)
    path.write_text("".join(f"{code} {code + 0.5} {0.2}\n" for code in codes[:-1]))
    with pytest.raises(BenchError):
        dc.core_levels(path, codes)


def test_decks_drop_the_templates_control(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = dc.deck(dc.WIDTHS[8].core, header, netlist, dc.WIDTHS[8].analog, dc.core_body(dc.WIDTHS[8], "core.txt"))
    assert text.count(".control") == 1 and "alter VCODE = 128.5" in text
    assert "../cells/coeda_analog.spice" not in text
    assert len(lin.carry_codes(12)) == 516
