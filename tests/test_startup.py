import math

import numpy as np
import pytest

from measure import startup

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
SLOW_COLD = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40",
             "SIGNOFF_VDD": "3.0", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs"}
TIME = np.linspace(0, 100e-6, 10001)


def settling(tau, start=0.5, scale=1.0):
    """1 at the end, start at the ramp's end, exponential with tau after it."""
    after = np.clip(TIME - startup.RAMP_END_S, 0, None)
    shape = 1 - (1 - start) * np.exp(-after / tau)
    shape[TIME < startup.RAMP_END_S] = start * TIME[TIME < startup.RAMP_END_S] / startup.RAMP_END_S
    return scale * shape


def write(folder, environ, shapes=None, header=None):
    corner = startup.corner_from_environment(environ)
    hand = startup.hand_values(corner)
    r_p, r_f = startup.resistances(corner)
    shapes = shapes or {}
    flat = np.ones_like(TIME)
    sense_q = hand["i_q"] * r_p * shapes.get("i_q", flat)
    sense_f = hand["i_f"] * r_f * shapes.get("i_f", flat)
    output = hand["output_cm"] * shapes.get("output_cm", flat)
    vcc = np.full_like(TIME, corner["vdd"])
    columns = np.column_stack([TIME, vcc, sense_q, sense_f, output, output])
    path = folder / "startup.dat"
    with open(path, "w") as handle:
        handle.write((header or " ".join(startup.COLUMNS)) + "\n")
        np.savetxt(handle, columns, fmt="%.9e")
    return dict(environ, SIGNOFF_DIR=str(folder))


def figure(capsys):
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("settle_us = ")]
    assert len(lines) == 1, out
    return float(lines[0].split("=")[1])


def test_exponential_gives_its_settle_time(tmp_path, capsys):
    environ = write(tmp_path, TT, {"i_q": settling(2e-6)})
    assert startup.main(environ) == 0
    assert figure(capsys) == pytest.approx(2 * math.log(50), rel=0.02)


def test_approach_from_above_counts_the_same(tmp_path, capsys):
    environ = write(tmp_path, TT, {"output_cm": settling(2e-6, start=1.5)})
    assert startup.main(environ) == 0
    assert figure(capsys) == pytest.approx(2 * math.log(50), rel=0.02)


def test_signal_settled_before_the_ramp_end_gives_zero(tmp_path, capsys):
    environ = write(tmp_path, TT)
    assert startup.main(environ) == 0
    assert figure(capsys) == 0


@pytest.mark.parametrize("slow", ["i_q", "i_f"])
def test_slowest_signal_sets_the_figure(tmp_path, capsys, slow):
    fast = "i_f" if slow == "i_q" else "i_q"
    environ = write(tmp_path, TT, {slow: settling(3e-6), fast: settling(1e-6)})
    assert startup.main(environ) == 0
    assert figure(capsys) == pytest.approx(3 * math.log(50), rel=0.02)


def test_late_excursion_is_caught(tmp_path, capsys):
    shape = np.ones_like(TIME)
    shape[(TIME > 50e-6) & (TIME < 51e-6)] = 1.05
    environ = write(tmp_path, TT, {"i_q": shape})
    assert startup.main(environ) == 0
    assert figure(capsys) == pytest.approx(41.0, abs=0.05)


def test_dead_core_fails_the_hand_gate(tmp_path, capsys):
    environ = write(tmp_path, SLOW_COLD, {"i_f": np.full_like(TIME, 1e-4)})
    assert startup.main(environ) != 0
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "i_f" in captured.err


def test_value_just_outside_twenty_percent_fails(tmp_path, capsys):
    environ = write(tmp_path, TT, {"output_cm": np.full_like(TIME, 0.79)})
    assert startup.main(environ) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_corner_sheet_resistance_moves_the_hand_current():
    typical = startup.hand_values(startup.corner_from_environment(TT))
    worst = startup.hand_values(startup.corner_from_environment(dict(TT, SIGNOFF_RES="wcs")))
    assert worst["i_q"] / typical["i_q"] == pytest.approx(7.0 / 7.98, rel=1e-6)
    assert worst["i_f"] / typical["i_f"] == pytest.approx(260.0 / 286.0, rel=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert startup.main(dict(TT, SIGNOFF_DIR=str(tmp_path))) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_wrong_header_fails(tmp_path, capsys):
    environ = write(tmp_path, TT, header="time vcc a b c d")
    assert startup.main(environ) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_garbled_row_fails(tmp_path, capsys):
    environ = write(tmp_path, TT)
    with open(tmp_path / "startup.dat", "a") as handle:
        handle.write("1.0e-4 3.3 oops 0.05 2.5 2.5\n")
    assert startup.main(environ) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_run_ending_early_fails(tmp_path, capsys):
    environ = write(tmp_path, TT)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    (tmp_path / "startup.dat").write_text("\n".join(lines[:5000]) + "\n")
    assert startup.main(environ) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_missing_corner_fails(tmp_path, capsys):
    environ = write(tmp_path, TT)
    del environ["SIGNOFF_TEMP"]
    assert startup.main(environ) != 0


def test_unknown_resistor_corner_fails(tmp_path, capsys):
    environ = write(tmp_path, TT)
    environ["SIGNOFF_RES"] = "nokit"
    assert startup.main(environ) != 0


def settling_after(time, ramp_end, tau, start=0.5):
    after = np.clip(time - ramp_end, 0, None)
    shape = 1 - (1 - start) * np.exp(-after / tau)
    shape[time < ramp_end] = start * time[time < ramp_end] / ramp_end
    return shape


def write_ramp(folder, environ, time, shape):
    corner = startup.corner_from_environment(environ)
    hand = startup.hand_values(corner)
    r_p, r_f = startup.resistances(corner)
    flat = np.ones_like(time)
    columns = np.column_stack([time, np.full_like(time, corner["vdd"]), hand["i_q"] * r_p * shape,
                               hand["i_f"] * r_f * flat, hand["output_cm"] * flat, hand["output_cm"] * flat])
    with open(folder / "startup.dat", "w") as handle:
        handle.write(" ".join(startup.COLUMNS) + "\n")
        np.savetxt(handle, columns, fmt="%.9e")
    return dict(environ, SIGNOFF_DIR=str(folder))


def test_slow_ramp_counts_from_its_own_end(tmp_path, capsys):
    time = np.linspace(0, 1.1e-3, 22001)
    environ = write_ramp(tmp_path, TT, time, settling_after(time, 1e-3, 4e-6))
    assert startup.main(environ, ["--ramp-us", "1000", "--final-us", "1100"]) == 0
    assert figure(capsys) == pytest.approx(4 * math.log(50), rel=0.02)


def test_fast_ramp_counts_from_its_own_end(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 20001)
    environ = write_ramp(tmp_path, TT, time, settling_after(time, 1e-6, 3e-6))
    assert startup.main(environ, ["--ramp-us", "1"]) == 0
    assert figure(capsys) == pytest.approx(3 * math.log(50), rel=0.02)


def test_slow_ramp_judged_at_100_us_fails(tmp_path):
    time = np.linspace(0, 1.1e-3, 22001)
    environ = write_ramp(tmp_path, TT, time, settling_after(time, 1e-3, 4e-6))
    assert startup.main(environ) != 0


def test_run_shorter_than_the_final_time_fails(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    environ = write_ramp(tmp_path, TT, time, settling_after(time, 10e-6, 2e-6))
    assert startup.main(environ, ["--ramp-us", "1000", "--final-us", "1100"]) != 0


@pytest.mark.parametrize("argv", [["--ramp-us", "200"], ["--ramp-us", "0"], ["--ramp-us", "nan"]])
def test_ramp_not_before_the_final_time_fails(tmp_path, argv):
    environ = write(tmp_path, TT)
    assert startup.main(environ, argv) != 0
