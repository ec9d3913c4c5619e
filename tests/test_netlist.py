from pathlib import Path

import pytest

from benches.vce import worst
from benches.filterbench import BenchError
from measure.netlist import NetlistError, devices, locate, read_lines, read_own_lines, subcircuits

CASES = Path(__file__).parent / "cases"
TOP = ["vcc", "0", "inp", "inn", "outp", "outn", "range"] + [f"qtrim{bit}" for bit in range(6)]


def found():
    definitions = subcircuits(read_lines(CASES / "netlist_two_levels.spice"))
    return devices(definitions, "klobiquad", TOP, "xdut.", "npn13g2")


def test_every_npn_with_flat_nodes():
    assert found() == [
        ("xdut.xpair.xqa", ["vcc", "inp", "xdut.t", "0"]),
        ("xdut.xpair.xqb", ["xdut.xpair.out", "inn", "xdut.t", "0"]),
        ("xdut.xpair.xleaf.xq", ["xdut.xpair.out", "xdut.xpair.out", "0", "0"]),
    ]


def test_continuation_and_comments_are_read():
    lines = read_lines(CASES / "netlist_two_levels.spice")
    assert "xr VCC T GND rsil w=1u l=10u" in lines
    assert not any(line.startswith("*") for line in lines)


def test_worst_picks_the_largest_in_either_order():
    low, high = (1.1, "xq1", "a"), (1.3, "xq2", "b")
    assert worst([low, high]) == high
    assert worst([high, low]) == high


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        worst([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_lines(tmp_path / "none.spice")


def test_wrong_port_count_fails():
    definitions = subcircuits(read_lines(CASES / "netlist_two_levels.spice"))
    with pytest.raises(NetlistError):
        devices(definitions, "klobiquad", TOP[:-1], "xdut.", "npn13g2")


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open A B\nxq A B 0 0 npn13G2\n")
    with pytest.raises(NetlistError):
        subcircuits(read_lines(path))


def test_unknown_top_fails():
    definitions = subcircuits(read_lines(CASES / "netlist_two_levels.spice"))
    with pytest.raises(NetlistError):
        devices(definitions, "nothere", TOP, "xdut.", "npn13g2")


def test_a_subcircuit_defined_twice_fails():
    lines = [".subckt cell a b", "xq1 a b 0 0 npn13G2", ".ends",
             ".subckt CELL a b", "xq9 b a 0 0 npn13G2", ".ends"]
    with pytest.raises(NetlistError, match="cell is defined twice"):
        subcircuits(lines)


def test_a_subcircuit_repeated_by_an_include_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf C GND\nxq C C GND GND npn13G2\n.ends leaf\n")
    path = tmp_path / "top.spice"
    path.write_text(".include leaf.spice\n.subckt leaf C GND\nxq GND C C GND npn13G2\n.ends leaf\n")
    with pytest.raises(NetlistError, match="leaf is defined twice"):
        subcircuits(read_lines(path))


def test_own_lines_leave_the_includes_out():
    lines = read_own_lines(CASES / "netlist_two_levels.spice")
    assert not any(line.lower().startswith(".include") for line in lines)
    assert list(subcircuits(lines)) == ["pair", "klobiquad"]
    assert list(subcircuits(read_lines(CASES / "netlist_two_levels.spice"))) == ["leaf", "pair", "klobiquad"]


def test_own_lines_of_a_missing_file_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_own_lines(tmp_path / "none.spice")


def test_locate_gives_the_raw_body():
    text = (CASES / "netlist_two_levels.spice").read_text()
    header, first, last = locate(text, "KLOBIQUAD")
    lines = text.split("\n")
    assert header.split()[:2] == [".subckt", "klobiquad"]
    assert lines[first:last] == ["xpair VCC GND INP INN T pair", "xr VCC T GND rsil w=1u", "+ l=10u"]


def test_locate_fails_on_a_missing_or_repeated_name():
    text = (CASES / "netlist_two_levels.spice").read_text()
    with pytest.raises(NetlistError, match="no .subckt leaf"):
        locate(text, "leaf")
    with pytest.raises(NetlistError, match="pair is defined twice"):
        locate(text + text, "pair")
