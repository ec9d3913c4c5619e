from pathlib import Path

import pytest

from benches.vce import worst
from benches.filterbench import BenchError
from measure.netlist import NetlistError, devices, read_lines, subcircuits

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


def test_first_definition_of_a_subcircuit_is_kept():
    lines = [".subckt cell a b", "xq1 a b 0 0 npn13G2", ".ends",
             ".subckt cell a b", "xq9 b a 0 0 npn13G2", "xq10 b a 0 0 npn13G2", ".ends"]
    found = subcircuits(lines)
    assert list(found) == ["cell"]
    assert found["cell"][1] == ["xq1 a b 0 0 npn13G2"]
