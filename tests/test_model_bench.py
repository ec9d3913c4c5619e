import math
from pathlib import Path

import numpy as np
import pytest

from benches.filterbench import BenchError, Noise
from benches.model import (curve, held_pair, lag, netlist_wire_capacitance, open_core, read_half,
                           read_nodes, response, slope, spice_number, sweep)
from measure.ac import MeasureError
from measure.session import Session

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


# wire capacitance

def test_wire_capacitance_of_both_nodes():
    wires = netlist_wire_capacitance(CASES / "model_bench_wires.spice")
    # node 1: 150 fF floating, 40 + 20 + 40 fF to other nets; node 2: 100 fF floating, 40 fF to n1p
    assert wires["n1"] == pytest.approx(175e-15, rel=1e-9, abs=0)
    assert wires["n2"] == pytest.approx(110e-15, rel=1e-9, abs=0)


def test_schematic_core_has_no_wire_capacitance():
    assert netlist_wire_capacitance(ROOT / "cells" / "kq_core.spice") == {"n1": 0.0, "n2": 0.0}


def test_spice_numbers():
    assert spice_number("37f") == pytest.approx(3.7e-14, abs=0)
    assert spice_number("1.5p") == pytest.approx(1.5e-12, abs=0)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3.7e-14") == pytest.approx(3.7e-14, abs=0)


@pytest.mark.parametrize("line", ["Cw0 n1p n1n lots", "Cw0 n1p n1n"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "core.spice"
    path.write_text(f".subckt kq_core VCC GND\n{line}\n.ends kq_core\n")
    with pytest.raises(BenchError):
        netlist_wire_capacitance(path)


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text(".subckt kq_bias VCC GND\nCw0 VCC GND 1f\n.ends kq_bias\n")
    with pytest.raises(BenchError):
        netlist_wire_capacitance(path)
    with pytest.raises(BenchError):
        netlist_wire_capacitance(tmp_path / "none.spice")


# open core

def test_open_core_known_answer():
    text = open_core((CASES / "model_bench_core.spice").read_text())
    assert text == (CASES / "model_bench_core_open.spice").read_text()


def test_open_core_of_the_schematic():
    original = (ROOT / "cells" / "kq_core.spice").read_text().split("\n")
    lines = open_core("\n".join(original)).split("\n")
    assert lines[0] == (".subckt kq_core_open VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL "
                        "EH FH N1P N1N N2P N2N E F C D")
    changed = [line for line in lines[1:-2] if line not in original]
    assert changed == ["xbiquad VCC GND EH FH N1P N1N N2P N2N T1A T1B T2 T3A T3B TCM TF kq_biquad"]
    assert lines[-2] == ".ends kq_core_open"


@pytest.mark.parametrize("old, new", [
    ("xbiquad VCC GND E F", "xbiquad VCC GND F E"),
    ("xbiquad VCC GND E F", "xbiquad VCC GND E1 F"),
    ("xcb1 N2P N2N", "xcb1 E N2N"),
    (".ends kq_core", ""),
    (" C D ", " CX DX "),
])
def test_garbled_core_fails(old, new):
    text = (CASES / "model_bench_core.spice").read_text()
    assert old in text
    with pytest.raises(BenchError):
        open_core(text.replace(old, new))


def test_core_without_biquad_or_twice_fails():
    text = (CASES / "model_bench_core.spice").read_text()
    biquad = next(line for line in text.split("\n") if line.startswith("xbiquad"))
    with pytest.raises(BenchError):
        open_core(text.replace(biquad, ""))
    with pytest.raises(BenchError):
        open_core(text + text)


# held pair and differential current, through ngspice

class Bench:
    """solve and data_file as Filterbench has them, on a deck without pins."""

    def __init__(self, session, folder):
        self.session, self.folder, self.count = session, folder, 0

    def data_file(self, kind):
        self.count += 1
        return self.folder / f"{kind}_{self.count}.txt"

    def solve(self, code, vdd, temp, commands, **parameters):
        return self.session.run(*(f"alterparam {name}={value}" for name, value in parameters.items()),
                                "reset", *commands)


class Point:
    vdd, temp = 3.3, 27


@pytest.fixture
def node(tmp_path):
    deck = tmp_path / "node.cir"
    deck.write_text("\n".join(["held node 1", f".include {CASES / 'model_bench_node.spice'}",
                               ".param ac_n1=0", *held_pair("n1", {"n1p": 1.2, "n1n": 1.0}), ".end", ""]))
    with Session(deck, tmp_path) as session:
        yield Bench(session, tmp_path)


def test_node_current_sweep(node):
    data = sweep(node, 0, Point, "n1", 0.1, ["i1"])
    x = data["x"]
    # one floating source holds P - N at 0.2 V + x and leaves the common mode to the loads, so
    # 1k and 2k carry one current in series; sources held to ground would give 0.375 mS
    assert x[0] == pytest.approx(-0.1) and x[-1] == pytest.approx(0.1)
    expected = -(0.2 + x) / 3e3
    assert data["i1"] == pytest.approx(expected, rel=1e-6, abs=1e-12)
    assert slope(x, data["i1"]) == pytest.approx(-1 / 3e3, rel=1e-6, abs=0)


def test_node_capacitance(node):
    frequency = 1e5
    values = response(node, 0, Point, "n1", frequency, ["i1"])
    # floating 1 nF beside 1k || 2 nF and 2k || 2 nF to ground in series
    s = 2j * math.pi * frequency
    plus, minus = 1 / 1e3 + s * 2e-9, 1 / 2e3 + s * 2e-9
    admittance = s * 1e-9 + plus * minus / (plus + minus)
    assert -values["i1"][1] == pytest.approx(admittance, rel=1e-6, abs=0)
    assert -values["i1"][1].imag / (2 * math.pi * frequency) == pytest.approx(1.9e-9, rel=0.1, abs=0)


# curve assembly

def test_curve_about_the_operating_point():
    drive = np.linspace(-0.1, 0.1, 21)
    result = curve(drive, 2 * drive + 0.5, 3 * drive + 1)
    assert result["x"] == pytest.approx((2 * drive).tolist(), abs=1e-12)
    assert result["y"] == pytest.approx((3 * drive + 1).tolist())


def test_curve_cut_where_x_folds_back():
    drive = np.linspace(-1, 1, 41)
    x = np.tanh(3 * drive)
    x[2], x[-2] = x[3], x[-3]
    result = curve(drive, x, drive)
    assert len(result["x"]) == 41 - 3 - 2
    assert result["y"][0] == pytest.approx(drive[3]) and result["y"][-1] == pytest.approx(drive[-3])


@pytest.mark.parametrize("drive, x", [
    (np.linspace(-0.1, 0.1, 21), -np.linspace(-0.1, 0.1, 21)),
    (np.linspace(0.0, 0.2, 21), np.linspace(0.0, 0.2, 21)),
    (np.linspace(0.1, -0.1, 21), np.linspace(0.1, -0.1, 21)),
    (np.linspace(-0.1, 0.1, 5), np.linspace(-0.1, 0.1, 5)),
    (np.linspace(-0.1, 0.1, 21), np.where(np.arange(21) == 4, np.nan, np.linspace(-0.1, 0.1, 21))),
])
def test_bad_curve_fails(drive, x):
    with pytest.raises(BenchError):
        curve(drive, x, drive)


def test_slope_at_zero():
    x = np.linspace(-0.01, 0.01, 21)
    assert slope(x, 2 * x + 5 * x ** 3 + 1) == pytest.approx(2, rel=1e-9)
    assert slope(x, -3 * x) == pytest.approx(-3, rel=1e-9)
    with pytest.raises(BenchError):
        slope(x[:5], x[:5])


def test_lag_from_phase():
    omega0, tau = 2 * math.pi * 2e6, 100e-12
    delayed = np.exp(-1j * math.atan(omega0 * tau))
    assert lag(2.0, 2.0 * delayed, omega0) == pytest.approx(tau, rel=1e-9, abs=0)
    # a stage of negative slope keeps its lag
    assert lag(-1.0, -delayed, omega0) == pytest.approx(tau, rel=1e-9, abs=0)
    assert lag(1.0, np.conj(delayed), omega0) == 0.0


def test_node_voltages_of_an_op(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vcc  XDUT.XCORE.N1P  vinp0#branch  n.xdut.xbias.xm1.nmos#BI  inp\n"
                    " 3.3  2.667752e+00  -1e-6  1.2  2.35\n")
    assert read_nodes(path) == {"vcc": 3.3, "xdut.xcore.n1p": 2.667752, "inp": 2.35}


@pytest.mark.parametrize("text", ["", " vcc inp\n 3.3\n", " vcc inp\n 3.3 2.3.5\n", " vcc inp\n 3.3 nan\n",
                                  " vcc\n 3.3\n 3.4\n"])
def test_garbled_op_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_nodes(path)
    with pytest.raises(BenchError):
        read_nodes(tmp_path / "none.txt")


# whole-filter noise

def test_noise_split():
    frequency = np.linspace(1e5, 1e7, 101)
    density, gain = np.full(101, 30e-9), np.full(101, 2.0 + 0j)
    own, source = Noise(2e5, 8e6, frequency, density, gain).split(300.0)
    source_density = 2.0 * math.sqrt(4 * 1.380649e-23 * 300.0 * 2e3)
    assert source == pytest.approx(source_density * math.sqrt(7.8e6), rel=1e-9, abs=0)
    assert own == pytest.approx(math.sqrt(30e-9 ** 2 - source_density ** 2) * math.sqrt(7.8e6), rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="source noise"):
        Noise(2e5, 8e6, frequency, density / 10, gain).split(300.0)


def test_sweep_half_runs_from_zero(tmp_path):
    path = tmp_path / "half.txt"
    down = np.column_stack([-0.01 * np.arange(10), np.arange(10.0)])
    np.savetxt(path, down)
    assert read_half(path, 2, -1)[-1, 0] == pytest.approx(-0.09)
    with pytest.raises(MeasureError, match="rise"):
        read_half(path, 2, 1)
    np.savetxt(path, down[1:])
    with pytest.raises(BenchError, match="from 0"):
        read_half(path, 2, -1)
    np.savetxt(path, down[:5])
    with pytest.raises(BenchError, match="rows"):
        read_half(path, 2, -1)
    path.write_text("0 1\n-0.01 x\n")
    with pytest.raises(MeasureError):
        read_half(path, 2, -1)
    with pytest.raises(MeasureError):
        read_half(tmp_path / "none.txt", 2, -1)
