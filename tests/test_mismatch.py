from pathlib import Path

import pytest

from measure.ac import MeasureError
from measure.mismatch import EXTRACTED, main, misses, read_values, spread, summary, trim_window

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "mismatch_values.csv"
RANGES = ["2m", "20m"]
CORNERS = ["tt", "slow_cold"]
WINDOWS = {"2m": (8.5, 11.5), "20m": (8.5, 11.5)}


def table():
    return read_values(VALUES, RANGES, CORNERS, 3)


def run_folder(tmp_path, text=None, extracted=True):
    spec = tmp_path / "run" / "spec"
    for bench in ("mismatch_2m", "mismatch_20m"):
        folder = spec / bench / "tt sample 1"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* cells\n{EXTRACTED if extracted else '* kq_core'}\n")
    (spec / "values.csv").write_text(VALUES.read_text() if text is None else text)
    return tmp_path / "run"


def arguments(run, out, samples="3", corners="tt,slow_cold"):
    return [str(run), "--corners", corners, "--samples", samples, "--command", "signoff sim x", "--out", str(out)]


# known answers

def test_rms_of_inverse_q_about_the_mean():
    # 1/Q of 0.2, 0.4 and 0.1: a sample deviation (0.153) or Q itself would not give 0.1247
    inverse = spread([1 / q for q in table()["2m", "tt", "q_mid"]])
    assert inverse.mean == pytest.approx(0.233333, abs=1e-6)
    assert inverse.rms == pytest.approx(0.124722, abs=1e-6)


def test_extremes_in_both_orders():
    for corner in CORNERS:
        inverse = spread([1 / q for q in table()["2m", corner, "q_mid"]])
        assert (inverse.least, inverse.greatest) == (pytest.approx(0.1), pytest.approx(0.4))


def test_misses_of_trimmed_q_and_end_codes():
    values = table()
    assert misses(values["2m", "tt", "q_trim"], values["2m", "tt", "code"], WINDOWS["2m"]) == ([2], [2, 3])
    assert misses(values["2m", "slow_cold", "q_trim"], values["2m", "slow_cold", "code"], WINDOWS["2m"]) == ([1], [])
    # the window's own ends are inside
    assert misses(values["20m", "tt", "q_trim"], values["20m", "tt", "code"], WINDOWS["20m"]) == ([1], [1])


def test_summary_lines():
    text = summary(table(), RANGES, CORNERS, 3, WINDOWS, "signoff sim x", "cells")
    assert "| 2m | tt | 0.2333 | 0.1247 | 0.1000 | 0.4000 |" in text
    assert "| 2m | tt | 2.0000 | 4.08 | -5.00 | +5.00 |" in text
    assert "| 20m | slow_cold | 16.0000 | 0.82 | -1.00 | +1.00 |" in text
    assert "| 2m | slow_cold | 1.6000 | 0.00 | +0.00 | +0.00 |" in text
    assert "| 2m | tt | 33.3 | 25.8 | 0 | 63 | 8.5 to 11.5: 2 | 2, 3 | 2 of 3 |" in text
    assert "| 20m | tt | 41.3 | 15.3 | 30 | 63 | 8.5 to 11.5: 1 | 1 | 1 of 3 |" in text


def test_window_from_the_locked_rows():
    assert trim_window("2m") == (8.5, 11.5)
    assert trim_window("20m") == (8.5, 11.5)


def test_main_writes_and_prints_the_summary(tmp_path, capsys):
    out = tmp_path / "summary.md"
    assert main(arguments(run_folder(tmp_path), out)) == 0
    text = out.read_text()
    assert text == capsys.readouterr().out
    assert "extracted kq_core" in text and "| 20m | slow_cold |" in text


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_values(tmp_path / "values.csv", RANGES, CORNERS, 3)


@pytest.mark.parametrize("old, new, message", [
    ("mismatch_2m_q_mid,tt sample 2,2.5", "mismatch_2m_q_mid,tt sample 2,2.5.1", "not a number"),
    ("mismatch_2m_q_mid,tt sample 2,2.5", "mismatch_2m_q_mid,tt sample 2,nan", "not finite"),
    ("mismatch_2m_q_mid,tt sample 2", "mismatch_2m_q_mid,tt sample two", "no corner and sample"),
    ("mismatch_2m_q_mid,tt sample 2", "mismatch_2m_q_mid,ff sample 2", "not asked for"),
    ("mismatch_2m_q_mid,tt sample 2", "mismatch_2m_q_mid,tt sample 4", "outside 1 to 3"),
    ("mismatch_2m_q_mid,tt sample 2", "mismatch_2m_q_mid,tt sample 1", "appears twice"),
    ("mismatch_2m_q_mid,tt sample 2", "mismatch_2m_q_held,tt sample 2", "none of"),
    ("mismatch_2m_q_mid,tt sample 2,2.5,,schematic\n", "", "lacks sample 2"),
    ("row,where,value", "row,place,value", "columns"),
])
def test_garbled_or_missing_values_fail(tmp_path, old, new, message):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_values(path, RANGES, CORNERS, 3)


def test_a_corner_or_range_never_run_fails():
    with pytest.raises(MeasureError, match="fast_hot lacks sample 1, 2, 3"):
        read_values(VALUES, RANGES, [*CORNERS, "fast_hot"], 3)
    with pytest.raises(MeasureError, match="range 20m was not asked for"):
        read_values(VALUES, ["2m"], CORNERS, 3)


def test_main_fails_and_writes_nothing_on_bad_input(tmp_path, capsys):
    out = tmp_path / "summary.md"
    run = run_folder(tmp_path, text=VALUES.read_text().replace("tt sample 3,10,", "tt sample 3,ten,"))
    assert main(arguments(run, out)) == 1
    assert not out.exists()
    assert "not a number" in capsys.readouterr().err
    assert main(arguments(run, out, samples="1")) == 1
    assert main(arguments(tmp_path / "absent", out)) == 1


def test_mixed_or_missing_cells_fail(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "mismatch_2m" / "tt sample 1" / "cells.spice").write_text("* kq_core\n")
    assert main(arguments(run, tmp_path / "summary.md")) == 1
    for path in (run / "spec").glob("mismatch_*/*/cells.spice"):
        path.unlink()
    assert main(arguments(run, tmp_path / "summary.md")) == 1
