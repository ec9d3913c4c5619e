import numpy as np
import pytest

from measure import dac
from measure.dac import MeasureError, read_codes, steps

I3_0 = 93.1e-6


def ramp(lsb_fraction=0.004):
    return I3_0 * (1 + lsb_fraction * np.arange(64))


def write(path, currents, codes=None):
    codes = range(len(currents)) if codes is None else codes
    path.write_text("".join(f" {code:.8e}  {current:.8e}\n" for code, current in zip(codes, currents)))
    return path


# known answers

def test_ideal_ramp_steps_by_its_lsb(tmp_path):
    figures = steps(read_codes(write(tmp_path / "codes.txt", ramp())))
    assert figures["step_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["worst_code"] == 0
    assert figures["lsb_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["span_pct"] == pytest.approx(25.2, abs=1e-5)


def test_doubled_lsb_reads_twice_the_step(tmp_path):
    figures = steps(read_codes(write(tmp_path / "codes.txt", ramp(0.008))))
    assert figures["step_pct"] == pytest.approx(0.8, abs=1e-6)
    assert figures["span_pct"] == pytest.approx(50.4, abs=1e-5)


def test_step_is_relative_to_the_lower_code():
    currents = ramp()
    currents[40:] += 0.002 * I3_0
    expected = (currents[40] - currents[39]) / currents[39] * 100
    assert steps(currents)["step_pct"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.6 / 1.156, rel=1e-6)


# the worst step, wherever it lies

@pytest.mark.parametrize("big, small", [(31, 5), (5, 31)])
def test_worst_step_found_in_either_place(big, small):
    currents = ramp()
    currents[big + 1:] += 0.003 * I3_0
    currents[small + 1:] += 0.001 * I3_0
    figures = steps(currents)
    assert figures["worst_code"] == big
    expected = (currents[big + 1] - currents[big]) / currents[big] * 100
    assert figures["step_pct"] == pytest.approx(expected, rel=1e-9)
    assert figures["step_pct"] > 0.5


def test_falling_step_counts_by_magnitude():
    currents = ramp()
    currents[32:] -= 0.012 * I3_0
    figures = steps(currents)
    assert figures["worst_code"] == 31
    expected = (currents[31] - currents[32]) / currents[31] * 100
    assert expected > 0.5
    assert figures["step_pct"] == pytest.approx(expected, rel=1e-9)


def test_rows_in_any_order(tmp_path):
    currents = ramp()
    order = np.random.default_rng(7).permutation(64)
    path = write(tmp_path / "codes.txt", currents[order], order)
    assert np.allclose(read_codes(path), currents, rtol=1e-8, atol=0)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_codes(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "codes.txt", ramp())
    lines = path.read_text().splitlines()
    lines[17] = " 1.70000000e+01  nan(ind)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_codes(path)


def test_extra_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {current} 0\n" for code, current in enumerate(ramp())))
    with pytest.raises(MeasureError, match="3 columns"):
        read_codes(path)


def test_missing_code_fails(tmp_path):
    currents = ramp()
    codes = [code for code in range(64) if code != 32]
    path = write(tmp_path / "codes.txt", currents[codes], codes)
    with pytest.raises(MeasureError, match=r"codes missing \(32\)"):
        read_codes(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="64 codes missing"):
        read_codes(path)


def test_repeated_code_fails(tmp_path):
    codes = list(range(64))
    codes[33] = 32
    with pytest.raises(MeasureError, match="appears twice"):
        read_codes(write(tmp_path / "codes.txt", ramp(), codes))


def test_fractional_code_fails(tmp_path):
    codes = list(range(64))
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code + 0.5 * (code == 9)} {current}\n" for code, current in zip(codes, ramp())))
    with pytest.raises(MeasureError, match="no code"):
        read_codes(path)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_non_positive_current_fails(tmp_path, value):
    currents = ramp()
    currents[0] = value
    with pytest.raises(MeasureError, match="not positive"):
        read_codes(write(tmp_path / "codes.txt", currents))


def test_dead_reference_fails(tmp_path):
    leakage = np.linspace(1e-12, 3e-12, 64)
    with pytest.raises(MeasureError, match="carries no current"):
        read_codes(write(tmp_path / "codes.txt", leakage))


# command line

def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / dac.DATA_NAME, ramp())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_pct"]) == pytest.approx(0.4, abs=1e-4)
    assert float(printed["span_pct"]) == pytest.approx(25.2, abs=1e-3)
    assert printed["worst_code"] == "0"


def test_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac.main([]) != 0
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "step_pct" not in captured.out


def test_command_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
