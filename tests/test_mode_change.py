import math

import numpy as np
import pytest

from measure import mode_change, startup
from measure.envelope import windows

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
SWITCH = 2e-6
STEP = 27e-6
F0 = {"up": 20e6, "down": 2e6}


def record(direction, shapes=None, ring=9.5, start_peak=0.02, stop_extra=12e-6, seed=2, start_f_peak=0.015):
    """Signals at their hand values, each times a shape of time; after the step the
    differential output rings at f0 with envelope time constant ring/(pi f0)."""
    rng = np.random.default_rng(seed)
    stop = STEP + stop_extra
    steps = (0.5 + rng.random(40000)) * stop / 20000
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    corner = startup.corner_from_environment(TT)
    hand = startup.hand_values(corner)
    r_p, r_f = startup.resistances(corner)
    shapes = shapes or {}
    flat = np.ones_like(time)
    sense_q = hand["i_q"] * r_p * shapes.get("i_q", lambda t: flat)(time)
    sense_f = hand["i_f"] * r_f * shapes.get("i_f", lambda t: flat)(time)
    common = hand["output_cm"] * shapes.get("output_cm", lambda t: flat)(time)
    after = np.clip(time - STEP, 0, None)
    f0 = F0[direction]
    diff = 1e-3 + 5e-3 * np.exp(-after * math.pi * f0 / ring) * np.sin(2 * np.pi * f0 * after)
    start = np.where((time > SWITCH) & (time < SWITCH + 1e-6), start_peak, 0.01)
    start_f = np.where((time > SWITCH) & (time < SWITCH + 2e-6), start_f_peak, 0.01)
    return np.column_stack([time, sense_q, sense_f, common, diff, start, start_f])


def settling(tau, start=0.5):
    def shape(time):
        after = np.clip(time - SWITCH, 0, None)
        return np.where(time < SWITCH, 1.0, 1 - (1 - start) * np.exp(-after / tau))
    return shape


def write(folder, records, info=None):
    for direction, data in records.items():
        with open(folder / f"mode_change_{direction}.dat", "w") as handle:
            handle.write(" time sense_q sense_f common diff start start_f\n")
            np.savetxt(handle, data, fmt="%.10e")
        text = info if info is not None else f"f0_hz {F0[direction]:g}\nswitch_s {SWITCH:g}\nstep_s {STEP:g}\n"
        (folder / f"mode_change_{direction}.info").write_text(text)
    return dict(TT, SIGNOFF_DIR=str(folder))


def run(environ, capsys):
    code = mode_change.main(environ)
    out = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.out.splitlines()}
    return code, figures, out.err


def test_settle_time_of_an_exponential(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up", {"i_f": settling(2e-6, start=0.3)}),
                               "down": record("down", {"output_cm": settling(1e-6, start=1.2)})})
    code, figures, error = run(environ, capsys)
    assert code == 0, error
    assert figures["settle_us_up"] == pytest.approx(2 * math.log(70), rel=0.01)
    assert figures["settle_us_down"] == pytest.approx(1 * math.log(20), rel=0.01)
    assert figures["settle_us"] == figures["settle_us_up"]
    assert figures["f_core_low_pct_up"] == pytest.approx(30, abs=0.5)


def test_worse_direction_is_taken_in_either_order(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up", {"i_q": settling(1e-6)}),
                               "down": record("down", {"i_q": settling(3e-6)})})
    code, figures, _ = run(environ, capsys)
    assert code == 0
    assert figures["settle_us"] == figures["settle_us_down"]
    assert figures["settle_us_down"] == pytest.approx(3 * math.log(50), rel=0.01)


def test_decay_and_growth_after_the_step(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up", ring=9.5), "down": record("down", ring=-40, stop_extra=40e-6)})
    code, figures, _ = run(environ, capsys)
    assert code == 0
    (early, _), (late, _) = windows(STEP, F0["up"])
    assert figures["envelope_ratio_up"] == pytest.approx(math.exp(-(late - early) * math.pi * 20e6 / 9.5), rel=0.1)
    assert figures["envelope_ratio_down"] > 1
    assert figures["envelope_ratio"] == figures["envelope_ratio_down"]


def test_start_up_kick_is_reported(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up", start_peak=1.7), "down": record("down")})
    code, figures, _ = run(environ, capsys)
    assert code == 0
    assert figures["start_peak_v_up"] == pytest.approx(1.7)
    assert figures["start_peak_v_down"] == pytest.approx(0.02)


def test_signals_settled_before_the_switch_give_zero(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up"), "down": record("down")})
    code, figures, _ = run(environ, capsys)
    assert code == 0
    assert figures["settle_us"] == 0


def test_dead_core_fails(tmp_path, capsys):
    dead = {"i_f": lambda time: np.full_like(time, 0.02)}
    environ = write(tmp_path, {"up": record("up", dead), "down": record("down")})
    code, figures, error = run(environ, capsys)
    assert code == 1
    assert "settle_us" not in figures
    assert "i_f" in error and "hand value" in error


def test_missing_direction_fails(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up")})
    code, _, error = run(environ, capsys)
    assert code == 1
    assert "mode_change_down.info" in error


def test_garbled_row_fails(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up"), "down": record("down")})
    path = tmp_path / "mode_change_up.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(environ, capsys)
    assert code == 1
    assert "columns" in error


def test_step_outside_the_record_fails(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up"), "down": record("down")},
                    info=f"f0_hz 2e6\nswitch_s {SWITCH:g}\nstep_s 90e-6\n")
    code, _, error = run(environ, capsys)
    assert code == 1
    assert "do not fit" in error


def test_garbled_information_fails(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up"), "down": record("down")},
                    info=f"f0_hz fast\nswitch_s {SWITCH:g}\nstep_s {STEP:g}\n")
    code, _, error = run(environ, capsys)
    assert code == 1
    assert "not a number" in error


def test_missing_corner_fails(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up"), "down": record("down")})
    del environ["SIGNOFF_TEMP"]
    code, _, error = run(environ, capsys)
    assert code == 1
    assert "SIGNOFF_TEMP" in error


def test_higher_of_the_two_kick_gates_is_reported(tmp_path, capsys):
    environ = write(tmp_path, {"up": record("up", start_peak=0.4, start_f_peak=1.1),
                               "down": record("down", start_peak=1.1, start_f_peak=0.4)})
    code, figures, _ = run(environ, capsys)
    assert code == 0
    assert figures["start_peak_v_up"] == pytest.approx(1.1)
    assert figures["start_peak_v_down"] == pytest.approx(1.1)
