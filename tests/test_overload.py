import math

import numpy as np
import pytest

from measure import overload
from measure.ac import MeasureError
from measure.envelope import envelope_tau
from measure.waves import last_exit, read_info, write_info

F0 = {"20m": 20e6, "2m": 2e6}
START = 1e-6


def burst_end(name):
    return START + 20 / F0[name]


def records(name, decay, common_decay=None, amplitude=50e-3, common_amplitude=20e-3, span_taus=20, seed=5):
    """A quiet run with an offset, and a burst run that returns to it exponentially after the
    burst, on uneven time steps that differ between the two runs."""
    stop = burst_end(name) + span_taus * envelope_tau(F0[name])
    runs = {}
    for index, kind in enumerate(("quiet", "burst")):
        rng = np.random.default_rng(seed + index)
        steps = (0.5 + rng.random(60000)) * stop / 20000
        time = np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time < stop]
        time = np.append(time, stop)
        diff = np.full_like(time, 3e-3)
        common = np.full_like(time, 2.45)
        if kind == "burst":
            end = burst_end(name)
            during = (time > START) & (time < end)
            after = np.clip(time - end, 0, None)
            diff[during] += amplitude * np.sin(2 * np.pi * F0[name] * (time[during] - START))
            diff[time >= end] += amplitude * np.exp(-after[time >= end] / decay)
            if common_decay:
                common[time >= end] += common_amplitude * np.exp(-after[time >= end] / common_decay)
        runs[kind] = (time, diff, common)
    return runs


def write(folder, name, runs, info=None):
    for kind, (time, diff, common) in runs.items():
        with open(folder / f"overload_{name}_{kind}.dat", "w") as handle:
            handle.write(" time diff common\n")
            np.savetxt(handle, np.column_stack([time, diff, common]), fmt="%.10e")
    text = info if info is not None else (f"f0_hz {F0[name]:g}\nburst_start_s {START:g}\nburst_cycles 20\n")
    (folder / f"overload_{name}.info").write_text(text)


def run(folder, capsys):
    code = overload.main({"SIGNOFF_DIR": str(folder)})
    out = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.out.splitlines()}
    return code, figures, out.err


def expected(decay, amplitude, band):
    return decay * math.log(amplitude / band)


def test_exponential_return_gives_its_time(tmp_path, capsys):
    decay = {"20m": envelope_tau(20e6) / 2, "2m": envelope_tau(2e6) / 3}
    for name in overload.RANGES:
        write(tmp_path, name, records(name, decay[name]))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    for name in overload.RANGES:
        seconds = expected(decay[name], 50e-3, overload.DIFFERENTIAL_BAND)
        assert figures[f"recover_us_{name}"] == pytest.approx(seconds * 1e6, rel=0.01)
        assert figures[f"recover_taus_{name}"] == pytest.approx(seconds / envelope_tau(F0[name]), rel=0.01)
    # 2m recovers in fewer of its own time constants, so 20m is the worse
    assert figures["recover_taus"] == figures["recover_taus_20m"]


def test_worse_range_is_taken_in_either_order(tmp_path, capsys):
    decay = {"20m": envelope_tau(20e6) / 3, "2m": envelope_tau(2e6) / 2}
    for name in overload.RANGES:
        write(tmp_path, name, records(name, decay[name]))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["recover_taus"] == figures["recover_taus_2m"]
    assert figures["recover_taus_2m"] > figures["recover_taus_20m"]


def test_common_mode_can_set_the_time(tmp_path, capsys):
    tau = envelope_tau(20e6)
    for name in overload.RANGES:
        write(tmp_path, name, records(name, tau / 4, common_decay=tau))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    seconds = expected(tau, 20e-3, overload.COMMON_BAND)
    assert figures["recover_us_20m"] == pytest.approx(seconds * 1e6, rel=0.01)


def test_common_mode_under_its_band_counts_nothing(tmp_path, capsys):
    tau = envelope_tau(20e6)
    for name in overload.RANGES:
        write(tmp_path, name, records(name, tau / 4, common_decay=tau * 5, common_amplitude=0.9e-3))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["recover_us_20m"] == pytest.approx(expected(tau / 4, 50e-3, 10e-6) * 1e6, rel=0.01)


def test_output_still_away_at_the_end_fails(tmp_path, capsys):
    for name in overload.RANGES:
        write(tmp_path, name, records(name, envelope_tau(F0[name]) * 2, span_taus=12))
    code, figures, error = run(tmp_path, capsys)
    assert code == 1
    assert "recover_taus" not in figures
    assert "end of the record" in error


def test_no_response_to_the_burst_fails(tmp_path, capsys):
    for name in overload.RANGES:
        write(tmp_path, name, records(name, envelope_tau(F0[name]) / 2, amplitude=0.5e-3))
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "did not respond" in error


def test_missing_run_fails(tmp_path, capsys):
    write(tmp_path, "20m", records("20m", envelope_tau(20e6) / 2))
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "overload_2m.info" in error


def test_garbled_row_fails(tmp_path, capsys):
    for name in overload.RANGES:
        write(tmp_path, name, records(name, envelope_tau(F0[name]) / 2))
    path = tmp_path / "overload_2m_burst.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "not a number" in error


def test_wrong_columns_fail(tmp_path, capsys):
    for name in overload.RANGES:
        write(tmp_path, name, records(name, envelope_tau(F0[name]) / 2))
    path = tmp_path / "overload_20m_quiet.dat"
    path.write_text(path.read_text().replace("time diff common", "time common diff", 1))
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "expected time diff common" in error


def test_info_without_frequency_fails(tmp_path, capsys):
    for name in overload.RANGES:
        write(tmp_path, name, records(name, envelope_tau(F0[name]) / 2),
              info="burst_start_s 1e-6\nburst_cycles 20\n")
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "missing f0_hz" in error


def test_quiet_run_shorter_than_the_burst_run_fails(tmp_path, capsys):
    for name in overload.RANGES:
        runs = records(name, envelope_tau(F0[name]) / 2)
        time, diff, common = runs["quiet"]
        keep = time < time[-1] / 2
        runs["quiet"] = (time[keep], diff[keep], common[keep])
        write(tmp_path, name, runs)
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "records span" in error


def test_no_folder_fails(capsys):
    assert overload.main({}) == 2


def test_last_exit_interpolates_and_sees_no_excursion():
    time = np.linspace(0, 10, 11)
    deviation = np.array([0, 5, 5, 5, 3, 1, 0, 0, 0, 0, 0], dtype=float)
    assert last_exit(time, deviation, 2.0, 0.0) == pytest.approx(4.5)
    assert last_exit(time, -deviation, 2.0, 0.0) == pytest.approx(4.5)
    assert last_exit(time, deviation, 2.0, 6.0) == 0.0
    with pytest.raises(MeasureError):
        last_exit(time, deviation, 2.0, 12.0)


def test_information_written_is_read_back(tmp_path):
    values = {"f0_hz": 19223312.7, "burst_start_s": 1e-6, "burst_cycles": 20}
    write_info(tmp_path / "run.info", values)
    assert read_info(tmp_path / "run.info", tuple(values)) == values


def test_information_that_cannot_be_read_back_is_not_written(tmp_path):
    with pytest.raises(MeasureError, match="f0_hz is nan"):
        write_info(tmp_path / "run.info", {"burst_start_s": 1e-6, "f0_hz": math.nan})
    with pytest.raises(MeasureError, match="one word"):
        write_info(tmp_path / "run.info", {"f0 hz": 2e6})
    assert not (tmp_path / "run.info").exists()
