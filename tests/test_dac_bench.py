import pytest

from benches import dac as bench
from benches import filterbench

OP_LINES = ["ngspice 12 -> op", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


def test_tail_voltage_is_read_from_the_print():
    assert bench.parse_tail(OP_LINES + ["v(xdut.itail) = 1.899311e+00"], 3.3) == pytest.approx(1.899311)


@pytest.mark.parametrize("lines", [
    [],
    ["v(xdut.itail) = 1.9", "v(xdut.itail) = 1.8"],
    ["v(xdut.itail) = nope"],
    ["v(xdut.itail) = -1.9"],
    ["v(xdut.itail) = 3.4"],
])
def test_missing_repeated_garbled_or_impossible_tail_fails(lines):
    with pytest.raises(filterbench.BenchError):
        bench.parse_tail(OP_LINES + lines, 3.3)


def run_in(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return filterbench.Run(folder, header, netlist, folder / "klobiquad.spice", 27.0, 3.3)


def test_staircase_deck_holds_the_tail_and_the_includes(tmp_path):
    deck = bench.staircase_deck(run_in(tmp_path), 1.8993).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("klobiquad Q trim DAC")
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert ".param tail_v=1.8993" in lines
    assert ".param tail_v=0" not in lines
    assert "vtail TAILSRC 0 dc {tail_v}" in lines


def test_staircase_without_its_placeholder_fails(tmp_path, monkeypatch):
    template = tmp_path / "dac.sp"
    template.write_text("title\nvtail TAILSRC 0 dc 1.9\n.end\n")
    monkeypatch.setattr(bench, "STAIRCASE", template)
    with pytest.raises(filterbench.BenchError):
        bench.staircase_deck(run_in(tmp_path), 1.9)
