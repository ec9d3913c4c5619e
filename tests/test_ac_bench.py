import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import filterbench
from benches.ac import figures
from measure.ac import Resonance
from measure.trim import TrimError, search

ROOT = Path(__file__).parents[1]


def held(f0, q):
    return Resonance(f0=f0, q=q, gain=1.0, phase_deg=0.0, inverted=False, f_low=f0 * 0.95, f_high=f0 * 1.05)


def rising(code):
    return 5.0 + 0.15 * code, False


def test_figures_of_a_trim():
    trim = search(rising)
    assert (trim.code, trim.q) == (30, pytest.approx(9.5))
    result = figures(trim, held(1.9e6, 8.7))
    assert result == {"f0_mhz": pytest.approx(1.9), "q": 8.7, "q_trim": pytest.approx(9.5), "trim_code": 30,
                      "q_mid": pytest.approx(9.8)}


def test_figures_fail_without_the_middle_code():
    trim = search(rising, lowest=40, highest=63)
    with pytest.raises(TrimError):
        figures(trim, held(1.9e6, 8.7))


# paths from the repository root

def test_run_from_another_folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    run = filterbench.run_from_environment()
    assert run.top == ROOT / "cells" / "klobiquad.spice"
    assert run.header == tmp_path / "header.spice"
    deck = filterbench.write_deck(run, "none", "2m").read_text()
    assert f".include {ROOT / 'cells' / 'klobiquad.spice'}" in deck


@pytest.mark.parametrize("script", ["ac.py", "func.py", "step.py", "hd3.py", "vce.py", "optable.py",
                                    "overload.py", "mode_change.py", "model.py", "model_check.py", "dac.py"])
def test_bench_script_starts_from_another_folder(tmp_path, script):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.pop("PYTHONPATH", None)
    arguments = ["--range", "2m"] if script in ("ac.py", "step.py", "hd3.py", "model_check.py") else []
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    # with no run to work in, each must fail cleanly on the missing environment
    assert done.returncode == 1, done.stderr
    assert "not set: SIGNOFF_DIR" in done.stderr
